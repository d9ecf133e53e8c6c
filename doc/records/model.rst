Model records
=============

The model (``jujam/model.py``) follows the switched-transconductor mixer paper by Klumperink, Louwsma, Wienk and Nauta, "A CMOS Switched Transconductor Mixer" (IEEE Journal of Solid-State Circuits, 2004), Section IV. The model bench (``jujam/model_bench.py``) takes its parameters at each corner from block runs on the extracted core, then applies the equations:

.. list-table::
   :header-rows: 1

   * - Figure
     - Equation
     - Parameters and where they come from
   * - Conversion gain
     - (2/pi) sinc(pi f_LO tau_sw) g_m0 R_L/2, Section IV-A, eq. 10, times the gate-over-pin divider at 910 MHz
     - g_m0 is g1 of the GP device, summed over the sections that are on. R_L is the magnitude of the differential impedance between the outputs at 10 MHz, from a current injected with the LO held. tau_sw is the 10-90 % time of the source-node edges in a 20 ns transient (the noise bench's measure).
   * - SSB NF
     - Section IV-B, eq. 13, with alpha of eq. 12
     - gamma is read from ``.noise``: the transconductors' output noise at 10 MHz over 2 kT g_m0 R_L^2, so it holds their flicker noise at 10 MHz too. The model leaves out the IF load's current sources and the input network, so it reads below the noise bench's estimate.
   * - IIP3
     - a3 = g3/4 - g2^2 R_sw,on/(1 + 2 g1 R_sw,on), Section IV-D, eq. 14, summed over the sections, plus the drain terms (k12/6) G^2 - (pi/12) k21 G below; the intercept at the gates is sqrt((4/3) g1/a3), referred to the source EMF through the gate-over-EMF divider at 910 MHz, and quoted as V_emf^2/(8 x 200 ohm)
     - g1, g2, g3 are the Taylor coefficients of the OUTN pin current (the GP device of pair A) against V(GP) - V(SA), from a DC sweep of the core with pair A held on and the outputs held at VDD/2. R_sw,on is V(SA) over the pair current. The segment's coefficients are what low-noise mode adds, against V(SAS). k21 and k12 come from a second sweep that also moves OUTN by up to 160 mV, and G is the model's gain from the gates to the outputs.

The parameters are made by ``signoff sim signoff/jujam.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2`` on the final design, with the core extracted as in CI, before the drain terms were added. The IIP3 figures with the drain terms are from CI run 5.

Drain terms
-----------

Eq. 14 holds the drains still, but the IF output swings them: at -34 dBm a tone the differential output carries about 0.1 V a tone. With x and y the offsets of a unit's Vgs and Vds, the unit's current holds k21 x^2 y and k12 x y^2. Across a pair, with the gates at +v/2 and -v/2 and the drains at -v_o/2 and +v_o/2, the differential current gains k12 v v_o^2/4, which reverses with the pair as g1 v does, and -k21 v^2 v_o/4, which does not. With v_o = G v at the IF and the LO's fundamental of 2/pi, both fall on the IM3 products, and they add (k12/6) G^2 - (pi/12) k21 G to a3 (``jujam/model.py``, ``drain_cubic``). The bench fits k21 and k12 by least squares over every term up to fourth order, within 60 mV of Vgs and 150 mV of Vds of the bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - k21 LP (mA/V3)
     - k12 LP (mA/V3)
     - G LP
     - k21 LN (mA/V3)
     - k12 LN (mA/V3)
     - G LN
   * - tt
     - 0.287
     - -0.105
     - 3.80
     - 0.860
     - -0.313
     - 4.02
   * - ss_cold
     - 0.345
     - -0.138
     - 4.12
     - 1.032
     - -0.413
     - 4.45
   * - ss_hot
     - 0.344
     - -0.165
     - 2.93
     - 1.013
     - -0.479
     - 3.13
   * - ff_hot
     - 0.246
     - -0.085
     - 3.34
     - 0.738
     - -0.254
     - 3.50

Both terms have the sign of a3 at every corner, so the drains lower the model's IIP3 by 1.8 to 2.8 dB.

Parameters
----------

The segment's coefficients are twice the base's and its R_sw,on half, to four figures, at every corner, as the drawn 2x segment should give.

.. list-table::
   :header-rows: 1

   * - Corner
     - g1 (mS)
     - g2 (mA/V2)
     - g3 (mA/V3)
     - R_sw,on (ohm)
     - g1 R_sw,on
     - tau_sw LP (ps)
     - Gates over EMF, LP
     - R_L LP / LN (ohm)
     - gamma
   * - tt
     - 1.111
     - 2.626
     - -1.914
     - 56.6
     - 0.063
     - 65.6
     - 0.940
     - 10815 / 3809
     - 1.94
   * - ss_cold
     - 1.135
     - 2.711
     - -2.011
     - 69.8
     - 0.079
     - 109.0
     - 0.934
     - 11590 / 4164
     - 1.91
   * - ss_hot
     - 0.985
     - 1.934
     - -1.783
     - 83.5
     - 0.082
     - 94.5
     - 0.932
     - 9466 / 3370
     - 2.02
   * - ff_hot
     - 1.068
     - 2.425
     - -1.917
     - 50.3
     - 0.054
     - 50.9
     - 0.933
     - 9866 / 3438
     - 2.01

g1 R_sw,on stays below 0.15 at every corner, as design review R9 asks.

IIP3 against the two-tone
-------------------------

The model's figures are from CI run 5, on the extracted core, with eq. 14 alone beside them. The two-tone figures are run a8 of the Two-tone records on the schematic, and the extracted core's runs of the same records, at -34 dBm a tone. The gap is the model less the extracted core's two-tone.

Low-power mode:

.. list-table::
   :header-rows: 1

   * - Corner
     - Eq. 14 alone (dBm)
     - Model (dBm)
     - Two-tone, schematic (dBm)
     - Two-tone, extracted (dBm)
     - Gap (dB)
   * - tt
     - 1.04
     - -1.14
     - -2.95
     - -3.18
     - 2.04
   * - ss_cold
     - 0.59
     - -1.98
     - -4.92
     - -4.78
     - 2.80
   * - ss_hot
     - 1.22
     - -1.09
     - -3.73
     - -3.23
     - 2.14
   * - ff_hot
     - 1.36
     - -0.40
     - -2.13
     - -0.76
     - 0.36

Low-noise mode:

.. list-table::
   :header-rows: 1

   * - Corner
     - Eq. 14 alone (dBm)
     - Model (dBm)
     - Two-tone, schematic (dBm)
     - Two-tone, extracted (dBm)
     - Gap (dB)
   * - tt
     - 1.16
     - -1.16
     - -2.94
     - -2.63
     - 1.47
   * - ss_cold
     - 0.72
     - -2.07
     - -3.46
     - -4.18
     - 2.11
   * - ss_hot
     - 1.33
     - -1.11
     - -3.15
     - -2.25
     - 1.14
   * - ff_hot
     - 1.49
     - -0.36
     - -1.02
     - -1.61
     - 1.25

Against the extracted core the gap is 0.36 to 2.80 dB, and more than 1 dB at seven of the eight corners and modes (all but ff_hot in LP), so it stands in ``signoff/pending`` as ``model_iip3_gap``. Three attempts to explain it are recorded:

1. Eq. 14 alone (CI run 3) read 2.5 to 5.5 dB above the two-tone on the schematic.
2. Weighting g1 and a3 through the source nodes' edges, as the conversion gain is weighted: a scratch version of the model bench held each source switch's input at each step of its edge (a source on ``xcore.na``), fitted the pair's differential g1 and a3 there, and weighted both by the LO's fundamental along the source nodes of the 20 ns transient. It read 0.44 dB (ff_hot, 51 ps edges) to 2.73 dB (ss_cold, 109 ps edges) below eq. 14. It was not kept, because the transistors do not follow it: with ideal source switches, 20 and 100 ps edges gave two-tone figures 0.04 dB apart (Two-tone records, section What sets the IIP3), and a scratch copy of run a8's ss_cold deck with a 100 MHz LO and tones at 105 and 106 MHz read -6.54 dBm in LP, 1.6 dB lower than at 900 MHz with the IF tones 0.2 dB larger, where edges nine times rarer would lift the weighted figure by about 2.4 dB. The quasi-static weighting lets the source node follow the g2^2 R_sw term through each edge, which its capacitance does not allow.
3. The drain terms above (kept): they bring the model 1.8 to 2.8 dB down, and the gap against the schematic's two-tone from 2.5 to 5.5 dB to 0.7 to 2.9 dB, and against the extracted core's to 0.4 to 2.8 dB.

Part of what is left is in the two-tone itself. Its IM3 slopes of 3.14 to 3.72 show higher orders adding at -34 dBm. Taking each slope as a fifth-order term in phase with the third, the schematic's cubic intercept lies 0.15 dB (ff_hot, LP) to 1.06 dB (ss_cold, LN) above its reading, which leaves 0.3 to 2.5 dB between the model and the cubic part. The rest is not explained.

The model's iip3_lp and iip3_ln rows are met at every corner, and so are the two-tone figures against the specification's -6 dBm (worst -4.92 dBm, LP at ss_cold, schematic). The stretch rows of 0 dBm are missed with the drain terms. The model still reads above the transistors, so you should read the two-tone figures where the margin matters.

Gain against the transistors
----------------------------

The model_check bench runs the model and its own conversion transients (``python3 -m jujam.model_bench --check``), the conversion bench's deck with at most 20 ps steps. In CI run 3 the conversion bench still stepped 5 ps, and the two read the gain within 0.06 dB of each other at every locked corner in both modes, so the conversion bench now steps 20 ps as well. The table is from CI run 5 (``.ci/run`` on a clean clone on 2026-12-25), on the final design with the core extracted. CI run 3 read the same figures to 0.01 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model LP (dB)
     - Transistors LP (dB)
     - Error LP (dB)
     - Model LN (dB)
     - Transistors LN (dB)
     - Error LN (dB)
   * - tt
     - 11.17
     - 11.30
     - 0.13
     - 11.56
     - 11.72
     - 0.16
   * - ss_cold
     - 11.81
     - 11.44
     - 0.37
     - 12.37
     - 12.09
     - 0.28
   * - ss_hot
     - 8.84
     - 8.79
     - 0.05
     - 9.33
     - 9.28
     - 0.05
   * - ff_hot
     - 9.99
     - 10.13
     - 0.14
     - 10.28
     - 10.44
     - 0.16

The model agrees with the transistors within 0.37 dB at every locked corner in both modes, against the limit of 1 dB.
