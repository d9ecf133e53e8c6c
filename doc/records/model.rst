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
     - a3 = g3/4 - g2^2 R_sw,on/(1 + 2 g1 R_sw,on), Section IV-D, eq. 14, summed over the sections; the intercept at the gates is sqrt((4/3) g1/a3), referred to the source EMF through the gate-over-EMF divider at 910 MHz, and quoted as V_emf^2/(8 x 200 ohm)
     - g1, g2, g3 are the Taylor coefficients of the OUTN pin current (the GP device of pair A) against V(GP) - V(SA), from a DC sweep of the core with pair A held on and the outputs held at VDD/2. R_sw,on is V(SA) over the pair current. The segment's coefficients are what low-noise mode adds, against V(SAS).

Made by ``signoff sim signoff/jujam.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2`` on the final design, with the core extracted as in CI.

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

The two-tone figures are run a8 of the Two-tone records, on the schematic, at -34 dBm a tone. The model's figures are from the extracted core.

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
     - 1.04
     - -2.95
     - 3.99
     - 1.16
     - -2.94
     - 4.10
   * - ss_cold
     - 0.59
     - -4.92
     - 5.51
     - 0.73
     - -3.46
     - 4.19
   * - ss_hot
     - 1.22
     - -3.73
     - 4.95
     - 1.33
     - -3.15
     - 4.48
   * - ff_hot
     - 1.37
     - -2.13
     - 3.50
     - 1.49
     - -1.02
     - 2.51

At ss_cold the extracted core's two-tone gives -4.78 dBm in LP and -4.20 dBm in LN (Two-tone records, section On the extracted core), so the gaps there are 5.37 and 4.93 dB against the extracted core. Eq. 14 reads 2.5 to 5.5 dB above the transistors. The model does not explain the gap, and it stands in ``signoff/pending`` as ``model_iip3_gap``. Two parts of it are known from the scratch runs of the Two-tone records (section What sets the IIP3): the LO rate and the edge rate don't set it, and about 1.6 dB at ss_cold came from the IF swing on the units' drains, which eq. 14 leaves out because it holds the drains at a fixed voltage. The model's iip3_lp and iip3_ln rows are met, and so are the two-tone figures against the specification's -6 dBm at every locked corner (worst -4.92 dBm, LP at ss_cold), so you should read the transistors' figure where the margin matters.

Gain against the transistors
----------------------------

The model_check bench runs the model and its own conversion transients (``python3 -m jujam.model_bench --check``), the conversion bench's deck with at most 20 ps steps. In CI run 3 the conversion bench still stepped 5 ps, and the two read the gain within 0.06 dB of each other at every locked corner in both modes, so the conversion bench now steps 20 ps as well. The table is from CI run 3 (``.ci/run`` on a clean clone on 2026-12-24), on the final design with the core extracted.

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
