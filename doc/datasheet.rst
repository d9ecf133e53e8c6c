JUJAM datasheet
===============

JUJAM is a double-balanced switched-transconductor downconversion mixer for a sub-GHz low-power receiver on SKY130. It takes a 910 MHz RF input from a 200 ohm differential source and a 900 MHz full-swing LO, and gives a 10 MHz differential IF into 0.5 pF a side. Each transconductor pair has its common source switched to VSS or VDD by a CMOS inverter, so the switches sit at the rails and their noise reaches the outputs as common mode. You choose between a low-power mode and a low-noise mode with one pin.

Every block is drawn, and the blocks are joined into one hard macro, ``jujam_mixer_open``. Every figure marked "extracted" comes from the blocks' Magic extractions with capacitance only, each simulated in place, and a figure marked "whole macro extracted" from the macro's own extraction, wires between blocks included (``signoff/jujam_mixer.toml``). Noise figures are estimates from ``.noise`` with the LO held, weighted by alpha = 1 - (4/3) tau_sw f_LO, because ngspice has no periodic noise analysis.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - RFP, RFN
     - in
     - RF from a 200 ohm differential source, around 0.6 V, coupled on chip through 4 pF
   * - LOP, LON
     - in
     - Complementary full-swing CMOS LO, 50 % duty, edges near 60 ps
   * - MODE
     - in
     - 0 for low power, 1 for low noise. Static while you receive; after a change, allow 0.2 us for the outputs' common mode to settle.
   * - IREF
     - in
     - 10 uA into the pin, from a source that leaves at least 0.35 V across itself: the pin sits at 0.84 to 0.90 V over the locked corners (schematic, ``signoff sim`` of a scratch operating-point deck of the V_B generator)
   * - OUTP, OUTN
     - out
     - Differential IF, common mode 0.5 VDD, at most 0.5 pF a side
   * - CMFB, PG
     - out, in
     - The CMFB amplifier's output and the PMOS sources' gate. Join them next to the macro. They are separate pins so that you can open the loop for a test.
   * - VDD, VSS
     - supply
     - 1.25 to 1.45 V. After power-up, allow 4 us from the moment VDD and IREF reach their values before you receive (start-up bench). With the LO running from the start, the outputs' common mode falls as low as 0.14 V in low-noise mode and comes within 5 mV of its final value only 2.04 us after the ramp (scratch runs of the start-up deck with VDD and IREF ramped in 5 ns and the LO running, on the whole macro extracted, at tt and ss_cold, 2026-12-26).

The macro is 169.89 um x 196.31 um (33351 um2), with its origin at the lower left corner. Each pin is a label on the metal named, at the position given, on the edge named; ``python3 layout/jujam_mixer.py`` prints them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - x (um)
     - y (um)
   * - RFP
     - bottom
     - met3, 2 um wide
     - 31.20
     - 1.00
   * - IREF
     - bottom
     - met3
     - 82.06
     - 0.20
   * - RFN
     - bottom
     - met3, 2 um wide
     - 151.20
     - 1.00
   * - VSS
     - left
     - met1, 2 um wide
     - 1.20
     - 87.15
   * - MODE
     - left
     - met3
     - 0.40
     - 91.25
   * - LOP
     - left
     - met3
     - 0.40
     - 104.60
   * - VDD
     - left
     - met2, 2 um wide
     - 1.20
     - 121.83
   * - LON
     - right
     - met3
     - 169.39
     - 104.60
   * - OUTP
     - right
     - met4
     - 169.29
     - 125.38
   * - OUTN
     - right
     - met4
     - 169.29
     - 126.58
   * - PG
     - right
     - met4
     - 169.29
     - 127.78
   * - CMFB
     - top
     - met3
     - 107.98
     - 196.11

Stop the LO with LOP and LON complementary. With both low, every pair is off and the core carries no current. When the LO stops, the core draws more current at once, and the outputs' common mode dips for up to 40 ns before the CMFB loop catches up, to 0.380 V at the slow corner at 1.25 V and 0 C in low-noise mode. It rises by as much when the LO restarts, and settles within 2 mV in at most 124 ns (schematic, on the design before the tracking bias, Abnormal-condition records).

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - MODE
     - Transconductors on
     - Load, differential
     - Use it for
   * - Low power (LP)
     - 0
     - base pair, 1 unit a side
     - 13 kohm
     - the lowest supply current
   * - Low noise (LN)
     - 1
     - base and segment, 3 units a side
     - 13 kohm with a 6.5 kohm branch across, a third of LP
     - about 4.3 dB less NF at nearly the same gain

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.25 to 1.45 V
   * - Temperature
     - 0 to 70 C
   * - LO
     - 900 MHz. Only 900 MHz is specified. With the macro drawn, the mixer does not convert with a 1.3 GHz LO at the slow corner at 1.25 V and 0 C, nor with a 1.7 GHz LO at the slow corner at 1.25 V and 70 C: in either mode the IF tone there lies 51.5 to 58.2 dB below the RF, and in low-noise mode the common mode still drifts 7 to 8 mV across the window, more than the bench's 2 mV check allows. At 1.3 GHz at the slow corner at 70 C the low-noise gain is 7.11 dB. At 1.0 GHz both slow corners still convert, at 9.08 dB or more (scratch runs of the lo_sweep deck at 1.0, 1.3 and 1.7 GHz on the whole macro extracted, 2026-12-26). The LO sweep in the records ran on the schematic.
   * - RF level
     - Input 1 dB compression at -16.99 dBm available power at worst (slow corner, 1.25 V, 0 C, LP), from the schematic on the design before the tracking bias (Abnormal-condition records, not rerun since)
   * - IF
     - 10 MHz
   * - Source
     - 200 ohm differential
   * - Load
     - 0.5 pF a side, no resistive load

Results by corner
-----------------

The corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, res high, cap low), ss_hot (1.25 V, 70 C, res and cap low) and ff_hot (1.45 V, 70 C, res and cap low). Figures marked "extracted" come from CI run 10 (``.ci/run`` on a clean clone on 2026-12-25, ``signoff run signoff/jujam.toml``), with every block extracted on its own and the wires between blocks left out. The two-tone figures come from the extracted core with the other blocks as schematics, outside CI (run c2 of the Two-tone records, at ``reltol=1e-5``), and were not rerun with every block drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - From
   * - Conversion gain LP (dB)
     - at least 8
     - 10.92
     - 10.51
     - 9.16
     - 10.48
     - extracted
   * - Conversion gain LN (dB)
     - at least 8
     - 11.56
     - 11.38
     - 9.72
     - 10.97
     - extracted
   * - Gain step (dB)
     - at most 1
     - 0.64
     - 0.87
     - 0.56
     - 0.49
     - extracted
   * - SSB NF LP, estimate from .noise (dB)
     - at most 20
     - 18.09
     - 17.79
     - 18.97
     - 18.67
     - extracted
   * - SSB NF LN, estimate from .noise (dB)
     - at most 16
     - 13.75
     - 13.46
     - 14.59
     - 14.31
     - extracted
   * - IIP3 LP, model (dBm)
     - at least -6
     - -2.50
     - -3.98
     - -3.27
     - -1.76
     - model, on the extracted blocks
   * - IIP3 LN, model (dBm)
     - at least -6
     - -2.81
     - -4.21
     - -3.59
     - -2.04
     - model, on the extracted blocks
   * - IIP3 LP, two-tone (dBm)
     - none (project target -5)
     - -3.45
     - -4.59
     - -4.08
     - -2.84
     - extracted, run c2
   * - IIP3 LN, two-tone (dBm)
     - none (project target -5)
     - -3.09
     - -4.85
     - -3.87
     - -2.34
     - extracted, run c2
   * - Model gain error LP / LN (dB)
     - at most 1
     - 0.12 / 0.20
     - 0.34 / 0.22
     - 0.03 / 0.00
     - 0.17 / 0.24
     - model against extracted
   * - CMFB phase margin LP / LN (deg)
     - at least 50
     - 73.7 / 80.0
     - 73.5 / 79.8
     - 73.6 / 79.6
     - 70.9 / 78.4
     - extracted
   * - CMFB gain margin LP / LN (dB)
     - at least 10 (project)
     - 16.5 / 19.5
     - 16.8 / 19.8
     - 17.0 / 20.0
     - 15.8 / 18.9
     - extracted
   * - IF common mode LP (V)
     - 0.5 to 0.8
     - 0.665
     - 0.615
     - 0.615
     - 0.714
     - extracted
   * - Conversion gain LP, whole macro extracted (dB)
     - at least 8
     - 10.92
     - 10.66
     - 9.19
     - 10.47
     - whole macro extracted
   * - Power LP / LN (mW)
     - at most 1.6 / 4.0, at tt
     - 1.32 / 3.36
     -
     -
     -
     - extracted

Over 30 fixed-seed mismatch samples the CMFB phase margin is at least 68.9 degrees (LP) at ff, 1.45 V, 0 C, and the common mode stays within 0.649 to 0.682 V at tt (CI run 10). At ss_hot the model's gain over 30 samples is at least 8.91 dB (LP) and 9.50 dB (LN) (CI run 10), and the low-power conversion on transistors over 30 samples read 8.95 to 9.55 dB when only the core was drawn (``make gain-mismatch``, Model records, section Gain over mismatch; not rerun since). On the schematic the two-tone gives, at tt, ss_cold, ss_hot and ff_hot, -3.81, -4.82, -4.86 and -3.10 dBm in LP, and -3.46, -4.80, -4.63 and -2.72 dBm in LN (``make two-tone``).

CI extracts the blocks with capacitance only. Extracted whole with resistance, the macro reads 8.91 dB of conversion gain in low-power mode at ss_hot (``make resistance-conversion``), against 9.19 dB with capacitance only (whole macro extracted, ``signoff/jujam_mixer.toml`` in CI run 10). Low-noise mode with resistance was not rerun on the whole macro; on the core alone, drawn before the other blocks, it read 8.84 dB against 9.67 dB with capacitance only (``make resistance-conversion-ln``). If your design has no gain to spare at the slow, hot, low-supply end, allow 0.3 dB less than the table's gain_lp at ss_hot, and 0.28 dB less again for the worst of 30 mismatch samples (the model's spread at ss_hot, CI run 10).

Power by block
--------------

At tt (1.35 V, 27 C) with every block extracted, from ``signoff sim records/extracted.toml power_split --corner tt --out build/records/power_split``. The blocks are extracted one by one, so the wires between them are left out; the LO wires add 2.6 fF a side (README, section Wires between blocks). The LO buffers, at 2 um and 4 um into their drawn load, take 0.107 mW in low-power mode against 0.141 mW at 3 um and 6 um with the schematic's 10 fF wire estimate (Design notes, section LO buffer edge with its drawn load). The core's share is its LO gates, its source switches and the source nodes they charge. The transconductors' DC current is drawn through the load's PMOS sources, so it counts with the load. The bias includes IREF times VDD.

.. list-table::
   :header-rows: 1

   * - Block
     - LP (mW)
     - LN (mW)
   * - LO buffers
     - 0.107
     - 0.119
   * - Core: LO gates, switches, source nodes
     - 0.799
     - 2.263
   * - IF load and CMFB
     - 0.279
     - 0.847
   * - Bias and IREF
     - 0.136
     - 0.136
   * - Total
     - 1.321
     - 3.365

Curves
------

.. figure:: cmfb_loop_gain.png

   CMFB loop gain in each mode at tt, extracted blocks (``python3 doc/plot_datasheet.py build/records/datasheet``, from ``signoff sim signoff/jujam.toml cmfb noise --corner tt,ss_hot -j 2 --samples 0 --out build/records/datasheet``).

.. figure:: nf_split.png

   SSB NF estimate from ``.noise``, split by source, at tt and ss_hot, extracted blocks (same run).

.. figure:: jujam_mixer_layout.png

   Layout of the macro ``jujam_mixer_open``, 169.89 um x 196.31 um: the IF load at the top, the core with an LO buffer at each end, the input network and the V_B generator below (``make picture``).

.. figure:: jujam_core_layout.png

   Layout of the core, 149.20 um x 37.43 um (``make picture``).

.. figure:: if_output_time.png

   IF output and common mode through an LO stop and restart at tt in low-power mode, schematic, on the design before the tracking bias (Abnormal-condition records).

Model
-----

The model follows Sections IV-A, IV-B and IV-D of Klumperink et al., "A CMOS Switched Transconductor Mixer", with its parameters from block runs on the extracted blocks at each corner (Model records). Its gain agrees with the transistors within 0.34 dB at every locked corner in both modes (CI run 10). Its IIP3 follows eq. 14 with terms added for the IF swing on the units' drains, the pairs' coefficients through the LO cycle and the output node's cubic, and read 0.21 to 0.93 dB above the converged two-tone on the extracted core when only the core was drawn (run c2, not rerun since). When you budget linearity, use the two-tone figures: -4.59 dBm (LP) and -4.85 dBm (LN) at worst on that extracted core, both at ss_cold.

Records
-------

These runs are too long for CI and are kept with their commands, failures too:

.. list-table::
   :header-rows: 1

   * - Record
     - What it holds
   * - Two-tone records
     - The bench's convergence at ``reltol=1e-5``, IIP3, IM3 products and slope at the locked corners, the attempts that raised it, and the four locked corners on the extracted core
   * - Crossing records
     - Every bench at the crossings of the corners, the CMFB loop over 30 mismatch samples
   * - CMFB loop records
     - The loop's margins on the first cut and its mend
   * - Model records
     - The model's parameters, its IIP3 against the converged two-tone, the gain over mismatch on the model and the transistors, and its gain against the transistors
   * - LO frequency and mode change records
     - Gain from a 300 MHz to a 2 GHz LO, and a MODE change with the LO running
   * - Abnormal-condition records
     - The LO stopped in either state, IREF absent and restored, and the 1 dB compression point
   * - Design notes, section Contact resistance of the drawn core
     - The whole macro extracted with resistance: the static gain (``make resistance``) and the conversion at ss_hot (``make resistance-conversion``)
