Two-tone records
================

The two-tone bench (``benches/two_tone.sp``, post ``jujam/post_two_tone.py``) drives the mixer with two tones at 905 and 906 MHz from the 200 ohm source, each at 25 mV and then 50 mV of peak differential EMF (-34 and -28 dBm available). The LO is 900 MHz with 60 ps edges. After 300 ns of settling it reads a 1 us window, which holds whole periods of the IF tones at 5 and 6 MHz and of the IM3 products at 4 and 7 MHz. The IIP3 is the available source power at which the worse IM3 product would reach the IF tones, P_in + (P_IF - P_IM3)/2, read at -34 dBm. The slope is the rise of the worse product in dB per dB of input between the two levels. A slope near 3 says the small-signal reading holds.

Every figure here is from the schematic. The bench runs outside CI:

.. code-block:: sh

   make two-tone

which runs ``signoff sim records/crossings.toml two_tone --corner tt,ss_cold,ss_hot,ff_hot -j 4``. The runs below used ``--out build/records/two_tone_NAME`` with the name in the table. Power is power_lp and power_ln at tt from the conversion bench on the same netlists (``signoff sim signoff/jujam.toml conversion --corner tt``).

The project's target is at least -5 dBm at every locked corner in both modes, 1 dB above the specification's -6 dBm for the model.

What sets the IIP3
------------------

These were scratch copies of the ss_cold deck of run a0, low-power mode only, at both levels. One thing changed in each.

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

On the extracted core
---------------------

The same bench ran on the core extracted as in CI, with capacitance only, and the other blocks as schematics:

.. code-block:: sh

   make two-tone-extracted

which runs ``signoff sim records/extracted.toml two_tone --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/two_tone_extracted``. Each run holds about 8 GB and takes 35 to 70 minutes of one core, about five times the schematic, so the figures below came from that configuration one or two corners at a time, on the final layout and the design of run a8: ss_cold with ``--corner ss_cold --out build/records/two_tone_extracted_final_ss_cold``, tt and ss_hot with ``--corner tt,ss_hot,ff_hot -j 2 --out build/records/two_tone_extracted_final_rest`` (its ff_hot run was stopped unread), and ff_hot with ``--corner ff_hot --out build/records/two_tone_extracted_final_ff_hot``. The earlier layout, before the supply columns' via arrays and the wider VDD line (Design notes, section Contact resistance of the drawn core), read within 0.26 dB of these at every corner and mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 LP (dBm)
     - Slope LP
     - IIP3 LN (dBm)
     - Slope LN
     - Schematic, run a8, LP / LN (dBm)
   * - tt
     - -3.18
     - 3.18
     - -2.63
     - 3.08
     - -2.95 / -2.94
   * - ss_cold
     - -4.78
     - 3.08
     - -4.18
     - 3.19
     - -4.92 / -3.46
   * - ss_hot
     - -3.23
     - 3.12
     - -2.25
     - 3.32
     - -3.73 / -3.15
   * - ff_hot
     - -0.76
     - 3.46
     - -1.61
     - 2.79
     - -2.13 / -1.02

Every figure meets the project's target of -5 dBm and the specification's -6 dBm, and the worst is LP at ss_cold, as on the schematic. The extracted core reads from 0.72 dB below the schematic (ss_cold, LN) to 1.37 dB above it (ff_hot, LP). At ff_hot in LN the slope of 2.79 and the higher reading at -28 dBm (-1.00 dBm) show higher orders working against the third, so that reading is the least certain of the table. The model's figures at the same corners are in the Model records, section IIP3 against the two-tone.
