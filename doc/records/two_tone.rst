Two-tone records
================

The two-tone bench (``benches/two_tone.sp``, post ``jujam/post_two_tone.py``) drives the mixer with two tones at 905 and 906 MHz from the 200 ohm source, each at 25 mV and then 50 mV of peak differential EMF (-34 and -28 dBm available). The LO is 900 MHz with 60 ps edges. After 300 ns of settling it reads a 1 us window, which holds whole periods of the IF tones at 5 and 6 MHz and of the IM3 products at 4 and 7 MHz. The IIP3 is the available source power at which the worse IM3 product would reach the IF tones, P_in + (P_IF - P_IM3)/2, read at -34 dBm. The slope is the rise of the worse product in dB per dB of input between the two levels. A slope near 3 says the small-signal reading holds.

The bench sets ``.options reltol=1e-5`` and steps at most 10 ps, and its post script prints both IM3 products of each mode at each level and fails a run whose products differ by more than 1 dB. At the default tolerance of 1e-3 the IM3 products near -60 dBc are below what the transient resolves: the products differed by up to 1.2 dB, and the figure moved by up to 0.7 dB against a run at 1e-5 (Design notes, section Two-tone at the default tolerance). The sections Converged runs and On the extracted core hold the figures at 1e-5. The sections What sets the IIP3 and Attempts keep the earlier runs at the default tolerance, which explain the design's sizes but are not converged.

The bench runs outside CI:

.. code-block:: sh

   make two-tone
   make two-tone-extracted

The first runs ``signoff sim records/crossings.toml two_tone --corner tt,ss_cold,ss_hot,ff_hot -j 4`` on the schematic. The second runs ``signoff sim records/extracted.toml two_tone --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/two_tone_extracted`` on the core extracted as in CI, with capacitance only, and the other blocks as schematics. The runs below used ``--out build/records/two_tone_NAME`` or the folder named with them. Power is power_lp and power_ln at tt from the conversion bench on the same netlists (``signoff sim signoff/jujam.toml conversion --corner tt``).

The project's target is at least -5 dBm at every locked corner in both modes, 1 dB above the specification's -6 dBm for the model.

Convergence
-----------

These runs are on the design of run a8, at ss_cold, the corner that sets the IIP3. Each figure is IIP3 at -34 dBm a tone, then the two IM3 products (lower and upper) in dBc.

.. list-table::
   :header-rows: 1

   * - Run
     - IIP3 LP (dBm), IM3 (dBc)
     - IIP3 LN (dBm), IM3 (dBc)
   * - Schematic, 1e-5, 10 ps
     - -5.591, -56.98 / -57.01
     - -5.591, -56.98 / -57.28
   * - Schematic, 1e-5, 5 ps (scratch copy of the deck with the step halved)
     - -5.597, -56.97 / -57.02
     - -5.593, -56.98 / -57.29
   * - Extracted core, 1e-5, 10 ps
     - -5.012, -58.14 / -58.16
     - -5.305, -57.56 / -58.01

The runs are ``--out build/work/twotone/schematic_ss_cold_10ps_a``, ``schematic_ss_cold_5ps_a`` and ``extracted_ss_cold_saved`` under the same folder. Halving the step moves the figure by 0.006 dB in LP and 0.002 dB in LN, well inside 0.3 dB. The tighter tolerance, not the step, sets the time points, so 10 ps saves only about 10 % of the run time against 5 ps. A ``reset`` after ``alterparam`` forgets the deck's ``save``, so the deck now saves after each reset and destroys each run's vectors after writing them. That keeps an extracted run at 0.32 GB against 6.49 GB before, with byte-identical output files, and all four corners now run at once.

What sets the IIP3
------------------

These runs are at the default tolerance. They were scratch copies of the ss_cold deck of run a0, low-power mode only, at both levels. One thing changed in each.

.. list-table::
   :header-rows: 1

   * - Change
     - IIP3 LP at ss_cold (dBm)
     - What it shows
   * - None (run a0)
     - -6.20
     -
   * - LO at 100 MHz, tones at 105 and 106 MHz
     - -6.29
     - The switching transitions don't set the IIP3
   * - Source switches replaced by pulses through 75 ohm, 20 ps edges
     - -4.47
     - The real switch costs about 1.7 dB
   * - The same with 100 ps edges
     - -4.51
     - The edge rate doesn't matter
   * - The same, 20 ps, through 10 ohm
     - -5.57
     - R_sw,on has an optimum: the g3 term and the g2^2 R_sw,on term of eq. 14 have opposite signs
   * - The same, 20 ps, through 150 ohm
     - -5.84
     -
   * - 4 kohm across the outputs (12 dB less IF swing)
     - -4.60
     - The output swing costs about 1.6 dB
   * - Ideal PMOS current sources, centre tap held at VDD/2
     - -6.06
     - The PMOS sources and the CMFB are not the cause

Splitting the IM3 power between the two output loadings puts the transconductor stage near -4.5 dBm and the output near -1.4 dBm at ss_cold. The output part scales with the gain, and with the PMOS sources ruled out, it lies in the units' drains: their current moves with the IF swing through channel-length modulation and DIBL. Eq. 14 leaves this out, which is most of the gap to the quasi-static reading of eq. 14 (about -3.4 dBm there).

More scratch runs on the same deck moved the unit's overdrive (at 10 uA of replica current a finger, unless noted) and the switch:

.. list-table::
   :header-rows: 1

   * - Unit and switch
     - IIP3 LP at ss_cold (dBm)
     - IF tone against run a0
   * - 6 fingers of 2 um at 120 uA
     - -5.28
     - -0.65 dB
   * - 5 fingers of 2 um at 125 uA
     - -4.77
     - -1.3 dB
   * - 6 fingers of 2 um at 150 uA
     - -6.20
     - -0.05 dB
   * - 8 fingers of 2 um at 120 uA
     - -6.07
     - +0.3 dB
   * - Switch 28/56 um, drivers unchanged
     - -6.75
     - -1.0 dB
   * - 6 fingers of 2 um at 120 uA, switch 20/40 um, drivers 1.4 times
     - -4.67
     - -0.65 dB
   * - 12 fingers of 1 um at 120 uA, switch 20/40 um, drivers 1.4 times
     - -4.45
     - -1.0 dB
   * - 12 fingers of 0.8 um at 120 uA, switch 20/40 um, drivers 1.4 times
     - -3.54
     - -2.2 dB

On the netlists of attempt 1, a unit L of 0.6 um gave -3.18 dBm with 0.9 dB less IF tone, 14 fingers (140 uA) gave -5.44 dBm with 0.9 dB more, and PMOS sources of 102/1.5 um gave -4.30 dBm with 0.24 dB more. Every lever that keeps the output swing trades IIP3 against gain at about 1.1 to 1.3 dB for each dB.

Attempts
--------

These runs are at the default tolerance.

.. list-table::
   :header-rows: 1

   * - Run
     - Design
     - LP tt / ss_cold / ss_hot / ff_hot (dBm)
     - LN tt / ss_cold / ss_hot / ff_hot (dBm)
     - power_lp, power_ln at tt (mW)
   * - a0
     - Gated LO path; units 10 fingers of 2 um at 100 uA; switches 14/28 um
     - -4.39 / -6.20 / -5.22 / -2.84
     - -2.43 / -3.85 / -2.77 / -2.70
     - 0.850, 2.305
   * - a1
     - a0 with the mended CMFB loop
     - -4.38 / -6.19 / -5.21 / -2.98
     - -2.49 / -3.79 / -2.84 / -2.02
     - not read (same core as a0)
   * - a2, attempt 1
     - Units 12 fingers of 1 um at 120 uA, replica one 1 um finger; switches 20/40 um; last drivers 5/10 um
     - -2.88 / -4.42 / -3.22 / -1.48
     - -1.85 / -3.20 / -2.32 / -1.37
     - 0.986, 2.735
   * - a3, attempt 2
     - a2 with PMOS sources 45/1.5 um, for noise
     - -3.78 / -5.36 / -3.99 / -2.29
     - -2.86 / -4.51 / -3.86 / -2.08
     - 0.986, 2.735
   * - a4, attempt 3
     - a2 with PMOS sources 102/1.5 um
     - -2.78 / -4.31 / -3.19 / -1.29
     - -1.66 / -3.03 / -2.32 / -1.15
     - 0.986, 2.735
   * - a5
     - a4 with the last drivers' inputs doubled for the drawn wiring (base NOR2 1/4 um, first inverter 2/4 um, LO buffer 3/6 um), and about 1 kohm of degeneration in each PMOS source, for noise
     - -2.95 / -5.04 / -3.92 / -2.00
     - -2.92 / -3.65 / -3.25 / -0.92
     - 1.238, 3.258 on the extracted core
   * - a6
     - a5 with about 0.5 kohm of degeneration; ss_cold only
     - ss_cold -4.55
     - ss_cold -3.10
     - as a5 (the degeneration carries no extra current)
   * - a7
     - a6 with the IF load's low-noise branch switch split into two halves, bodies on opposite sides (Design notes, section Noise bench stopped at ff in the cold); ss_cold only, made by ``signoff sim records/crossings.toml two_tone --corner ss_cold``
     - ss_cold -4.54
     - ss_cold -3.10
     - as a5
   * - a8
     - a7 with the load units at 5.7 um (3.3 kohm), to leave gain for the drawn core's contact resistance (Design notes, section Contact resistance of the drawn core)
     - -2.95 / -4.92 / -3.73 / -2.13
     - -2.94 / -3.46 / -3.15 / -1.02
     - 1.267, 3.318 on the extracted core
   * - a9
     - a8 with every PMOS ahead of the source switches doubled and the last drivers' NMOS at 4 and 8 um, for the LO at 2 GHz and at a stop (Design notes, section LO path at 2 GHz and at an LO stop); not kept
     - -3.39 / -5.87 / -4.16 / -1.91
     - -3.06 / -5.10 / -3.65 / -0.03
     - 1.459, 3.781 on the extracted core

Run a8 is the design. Its slopes lie between 3.14 and 3.72, and at ss_cold, the corner that sets the IIP3, its IIP3 at -28 dBm a tone is -6.13 dBm in LP, because higher orders add there. Run a9 (``--out build/records/two_tone_a9``) lost about 0.9 dB in LP and 1.6 dB in LN at ss_cold, which puts it below the project's -5 dBm. With less time between the pairs, the core draws more current while the LO runs, so the PMOS sources carry more and lose headroom. Run a7 differs from a6 only in the IF load's branch switch. Runs a5 and a6 came after the core was drawn: on the extracted core, the NF estimate from ``.noise`` read 19.94 dB in low-power mode at ss_hot against the limit of 20 dB, and degeneration of the PMOS sources brought it to 19.40 dB with 0.5 kohm (Design notes). Attempt 2 lowered the sources' gm for noise and lost about 1 dB of IIP3, because the sources came nearer the edge of saturation at the IF swing; 1 kohm of degeneration in run a5 did the same through its 0.12 V drop. Attempt 1 cost about 1.1 dB of gain. The gain and NF of the design on the extracted core are in the README.

Converged runs
--------------

These runs are at ``reltol=1e-5`` with a 10 ps step. Each one's two IM3 products agree within 0.5 dB at both levels. They are the attempts that brought the converged IIP3 to the project's -5 dBm (Design notes, sections Gain spread from a fixed bias and IIP3 at ss_cold in low-noise mode).

.. list-table::
   :header-rows: 1

   * - Run
     - Design
     - LP tt / ss_cold / ss_hot / ff_hot (dBm)
     - LN tt / ss_cold / ss_hot / ff_hot (dBm)
   * - c0, schematic (``--out build/work/iip3/two_tone_sch``)
     - Run a8's design: one replica finger fed IREF
     - -3.94 / -5.59 / -4.08 / -2.55
     - -3.67 / -5.59 / -4.17 / -2.30
   * - c0, extracted core (``build/work/twotone/extracted_ss_cold_saved``)
     - the same
     - ss_cold -5.01
     - ss_cold -5.31
   * - c1, schematic (scratch copy of the deck, ``build/work/lead/tt_sch``)
     - Tracking bias: a Widlar source on IREF feeds eight replica fingers through a 1:16 mirror
     - ss_cold -4.81, ss_hot -4.87
     - ss_cold -4.99, ss_hot -4.85
   * - c1, extracted core (``build/work/lead/tt_ext_sc`` and ``tt_ext_sh``)
     - the same
     - ss_cold -4.58, ss_hot -4.10
     - ss_cold -5.03, ss_hot -4.07
   * - c2, schematic (``make two-tone``, ``--out build/records/two_tone_final``)
     - c1 with the low-noise load switch halves at 60 um instead of 30 um
     - -3.81 / -4.82 / -4.86 / -3.10
     - -3.46 / -4.80 / -4.63 / -2.72

Run c2 is the design. Run c0 missed -5 dBm at ss_cold in both modes on the schematic and on the extracted core. The tracking bias of c1 gives each unit 12 % less current at ss_cold and 26 % more at ss_hot, which moved the IIP3 up by 0.3 to 0.8 dB at ss_cold and down by 0.7 to 0.8 dB at ss_hot (schematic). c1 still missed in low-noise mode at ss_cold on the extracted core by 0.03 dB, and the wider load switch of c2 gained 0.2 dB there. The scratch copy of c1's runs differs from the committed deck only in its ``save`` lines and in its post script, which printed the worse product alone, so both products were read from its output files afterwards.

The convergence check on c2 at ss_cold on the schematic, with the step halved to 5 ps in a scratch copy of the deck (``--out build/records/two_tone_5ps_ss_cold``), reads -4.83 dBm (LP) and -4.82 dBm (LN), within 0.02 dB of the 10 ps run.

On the extracted core
---------------------

The same bench ran on the core extracted as in CI, with capacitance only, and the other blocks as schematics, with ``make two-tone-extracted`` (``--out build/records/two_tone_extracted``) on the design of run c2. The four corners ran at once in 86 minutes of wall time on a machine shared with other runs. IM3 is the lower and the upper product at -34 dBm a tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 LP (dBm)
     - IM3 LP (dBc)
     - Slope LP
     - IIP3 LN (dBm)
     - IM3 LN (dBc)
     - Slope LN
     - Schematic, run c2, LP / LN (dBm)
   * - tt
     - -3.45
     - -61.36 / -61.26
     - 3.06
     - -3.09
     - -61.99 / -62.05
     - 3.03
     - -3.81 / -3.46
   * - ss_cold
     - -4.59
     - -59.08 / -58.98
     - 2.97
     - -4.85
     - -58.47 / -58.87
     - 2.82
     - -4.82 / -4.80
   * - ss_hot
     - -4.08
     - -60.00 / -60.00
     - 3.11
     - -3.87
     - -60.42 / -60.68
     - 3.04
     - -4.86 / -4.63
   * - ff_hot
     - -2.84
     - -62.49 / -62.55
     - 3.12
     - -2.34
     - -63.49 / -63.48
     - 3.06
     - -3.10 / -2.72

Every figure meets the project's target of -5 dBm and the specification's -6 dBm. The worst is LN at ss_cold, 0.15 dB above -5 dBm. The extracted core reads from 0.05 dB below the schematic (ss_cold, LN) to 0.78 dB above it (ss_hot, LP). At ss_cold in LN the slope of 2.82 and the higher reading at -28 dBm (-4.33 dBm) show higher orders working against the third, so that reading is the least certain of the table. The model's figures at the same corners are in the Model records, section IIP3 against the converged two-tone.
