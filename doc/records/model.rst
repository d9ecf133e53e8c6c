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
     - a3 = g3/4 - g2^2 R_sw,on/(1 + 2 g1 R_sw,on), Section IV-D, eq. 14, summed over the sections, plus the drain terms (k12/6) G^2 - (pi/12) k21 G below, then taken through the LO cycle with the output node's cubic added (section IIP3 against the converged two-tone); the intercept at the gates is sqrt((4/3) g1/a3), referred to the source EMF through the gate-over-EMF divider at 910 MHz, and quoted as V_emf^2/(8 x 200 ohm)
     - g1, g2, g3 are the Taylor coefficients of the OUTN pin current (the GP device of pair A) against V(GP) - V(SA), from a DC sweep of the core with pair A held on and the outputs held at VDD/2. R_sw,on is V(SA) over the pair current. The segment's coefficients are what low-noise mode adds, against V(SAS). k21 and k12 come from a second sweep that also moves OUTN by up to 160 mV, and G is the model's gain from the gates to the outputs.

The tables of the sections Drain terms and Parameters are from ``signoff sim signoff/jujam.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2`` on the design before the tracking bias, with the core extracted as in CI, and were not remade on the tracking bias. The sections Gain over mismatch, IIP3 against the converged two-tone and Gain against the transistors are on the tracking-bias design.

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

IIP3 against the converged two-tone
-----------------------------------

The fourth attempt adds two terms that eq. 14 and the drain terms leave out (``jujam/model.py`` and ``jujam/model_bench.py``):

- The pairs' coefficients through the LO cycle. The core runs with the LO on and its gates held apart by -60, -30, +30 and +60 mV. At each time point the bench fits g1(t), g2(t) and a3(t), where a3 already holds eq. 14's g2^2 R_sw,on term as the source node follows it, and the IIP3 takes their Fourier coefficients at f_LO as phasors. The figure cycle_loss says what this costs against the hard-switched eq. 14.
- The output node's cubic. A DC sweep of the IF load with its CMFB loop closed and its outputs forced apart, sinking the core's mean current, gives the load's cubic in the output voltage over about the IF swing of the two-tone (±0.2 V). The units' own cubic in drain voltage comes from the drain sweep at the bias gate voltage. Both are referred to the gates through the gain. The figures load_loss and output_loss say what each costs.

The model's figures are from the model bench on the extracted core (``signoff sim signoff/jujam.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0``, equal to CI run 7), and the two-tone's from the Two-tone records, section On the extracted core (run c2). The gap is the model less the two-tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model LP (dBm)
     - Two-tone LP (dBm)
     - Gap LP (dB)
     - Model LN (dBm)
     - Two-tone LN (dBm)
     - Gap LN (dB)
   * - tt
     - -2.58
     - -3.45
     - 0.87
     - -2.82
     - -3.09
     - 0.27
   * - ss_cold
     - -4.03
     - -4.59
     - 0.57
     - -4.19
     - -4.85
     - 0.66
   * - ss_hot
     - -3.27
     - -4.08
     - 0.81
     - -3.52
     - -3.87
     - 0.35
   * - ff_hot
     - -1.91
     - -2.84
     - 0.93
     - -2.13
     - -2.34
     - 0.21

The model reads within 1 dB of the converged two-tone at every locked corner in both modes, so ``model_iip3_gap`` is off the pending list. It still reads high everywhere, by up to 0.93 dB in low-power mode. The IM3 slopes of 2.97 to 3.12 in LP show little fifth order, so most of that is in the model. The drain and output terms are taken with the pair fully on rather than through the LO cycle, and the DC gate offsets treat the squared signal as slow, so the source node's response at twice the RF and the CMFB at the IF sum frequencies are not modelled. The cycle term grows with the source-node edge (1.6 dB at ss_cold on the extracted core, with 108 ps edges), while the ideal-switch runs of the Two-tone records showed the edge rate barely mattering, so part of it may stand in for something else.

On the design of run a8, before the tracking bias, the same model read -4.40 and -4.94 dBm at ss_cold on the extracted core against -5.01 and -5.31 dBm from the converged two-tone, and within 0.14 to 0.84 dB of the converged two-tone at every locked corner on the schematic (``--out build/work/iip3/final2_ext`` and ``final2_sch``).

The planted model fault (``tests/faults/replica_finger_ten_wide.patch``) types the finger width of all eight replica fingers as 10 um for 1.0 um. In CI run 7 the model then reads iip3_lp -7.66, -7.56, -4.38 and -6.25 dBm at tt, ss_cold, ss_hot and ff_hot, with a model gain of -1.5 to -3.6 dB, so the row fails and the fault is caught.

IIP3 against the two-tone at the default tolerance
--------------------------------------------------

This section is kept as the record of the first three attempts. Its two-tone figures are at the default tolerance of 1e-3 and are not converged (Two-tone records, section Convergence), and its design is the one before the tracking bias. The section IIP3 against the converged two-tone replaces it.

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

Gain over mismatch
------------------

The locked rows gain_lp_mismatch and gain_ln_mismatch read the model's gain over 30 fixed-seed mismatch samples at ss_hot in CI, from the model_gain bench (``python3 -m jujam.model_gain``). It runs only what the model's gain needs: the gate sweep of the core in each mode for g1, a 5 ns transient for tau_sw, the gate divider at 910 MHz and the load at 10 MHz. On the extracted core its figures equal the model bench's model_gain_lp_db and model_gain_ln_db to 0.0002 dB at tt and ss_hot, and one sample takes about 22 s.

Outside CI, ``make gain-mismatch`` runs the low-power conversion bench's deck and the model_gain bench over the same 30 samples at ss_hot on the extracted core (``signoff sim records/extracted.toml conversion model_gain --corner ss_hot --samples 30 -j 2 --out build/records/gain_mismatch``, 58 minutes of wall time on a shared machine). The figures below are from that run, on the final design, and read from its ``spec/values.csv``.

A sample number is a seed, and each deck draws its devices' mismatch in its own order, so sample k of the conversion deck and sample k of the model_gain decks are not the same circuit: the two columns correlate by 0.06. Compare the two columns as distributions.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest (dB)
     - Highest (dB)
     - Mean (dB)
     - Sigma (dB)
   * - Conversion, LP, transistors
     - 8.95 (sample 28)
     - 9.55
     - 9.21
     - 0.127
   * - Model gain, LP
     - 9.06 (sample 9)
     - 9.49
     - 9.22
     - 0.125
   * - Model gain, LN
     - 9.47
     - 9.92
     - 9.66
     - 0.127

The conversion with the core's wiring resistance reads 8.50 dB in low-power mode and 8.84 dB in low-noise mode at ss_hot, nominal (``make resistance-conversion`` and ``make resistance-conversion-ln``), against 9.21 and 9.67 dB with capacitance only (``signoff sim signoff/jujam.toml conversion --corner ss_hot --samples 0``). Taking the lowest capacitance-only sample's distance below the mean (0.26 dB from the transistors in LP, 0.19 dB from the model in LN) off the resistive nominal gives about 8.24 dB in LP and 8.65 dB in LN for the worst of 30 samples with resistance, above the specification's 8 dB. This is a sum of two runs, not a run of the resistive core over mismatch, which would take about 30 hours of one core.

The sections' currents come from the same gate sweeps, at the bias point: the base section's mean is 283.9 uA and the segment's 567.3 uA, with a sigma of 3.1 % and 3.0 % over the 30 samples. That is above the architecture's budget of 2 %, because the Widlar source and the feed mirror add their own mismatch to the eight replica fingers (Design review, R34). The gain rows are met with the tracking bias instead, and the budget stays listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Sample
     - Conversion LP, transistors (dB)
     - Model gain LP (dB)
   * - 1
     - 9.19
     - 9.07
   * - 2
     - 9.22
     - 9.21
   * - 3
     - 9.22
     - 9.18
   * - 4
     - 9.10
     - 9.20
   * - 5
     - 9.03
     - 9.09
   * - 6
     - 9.19
     - 9.11
   * - 7
     - 9.26
     - 9.10
   * - 8
     - 9.28
     - 9.34
   * - 9
     - 9.32
     - 9.06
   * - 10
     - 9.02
     - 9.14
   * - 11
     - 9.31
     - 9.39
   * - 12
     - 9.22
     - 9.07
   * - 13
     - 9.09
     - 9.15
   * - 14
     - 9.19
     - 9.29
   * - 15
     - 9.25
     - 9.14
   * - 16
     - 9.32
     - 9.09
   * - 17
     - 9.10
     - 9.27
   * - 18
     - 9.39
     - 9.45
   * - 19
     - 9.20
     - 9.25
   * - 20
     - 9.33
     - 9.14
   * - 21
     - 9.25
     - 9.45
   * - 22
     - 9.29
     - 9.18
   * - 23
     - 9.22
     - 9.49
   * - 24
     - 9.30
     - 9.36
   * - 25
     - 9.26
     - 9.13
   * - 26
     - 9.12
     - 9.32
   * - 27
     - 9.55
     - 9.26
   * - 28
     - 8.95
     - 9.36
   * - 29
     - 8.97
     - 9.27
   * - 30
     - 9.31
     - 9.15

Gain against the transistors
----------------------------

The model_check bench runs the model and its own conversion transients (``python3 -m jujam.model_bench --check``), the conversion bench's deck with at most 20 ps steps. In CI run 3 the conversion bench still stepped 5 ps, and the two read the gain within 0.06 dB of each other at every locked corner in both modes, so the conversion bench now steps 20 ps as well. The table is from CI run 7 (``.ci/run`` on a clean clone on 2026-12-25), on the tracking-bias design with the core extracted.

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
     - 10.92
     - 11.04
     - 0.12
     - 11.36
     - 11.51
     - 0.15
   * - ss_cold
     - 10.87
     - 10.47
     - 0.40
     - 11.47
     - 11.14
     - 0.33
   * - ss_hot
     - 9.21
     - 9.21
     - 0.00
     - 9.65
     - 9.67
     - 0.02
   * - ff_hot
     - 10.50
     - 10.67
     - 0.17
     - 10.81
     - 11.00
     - 0.20

The model agrees with the transistors within 0.40 dB at every locked corner in both modes, against the limit of 1 dB.
