JUJAM datasheet
===============

JUJAM is a double-balanced switched-transconductor downconversion mixer for a sub-GHz low-power receiver on SKY130. It takes a 910 MHz RF input from a 200 ohm differential source and a 900 MHz full-swing LO, and gives a 10 MHz differential IF into 0.5 pF a side. Each transconductor pair has its common source switched to VSS or VDD by a CMOS inverter, so the switches sit at the rails and their noise reaches the outputs as common mode. You choose between a low-power mode and a low-noise mode with one pin.

The core (``jujam_core``) is drawn and every figure marked "extracted" comes from its Magic extraction with capacitance only, simulated in place with the other blocks as SPICE schematics. Noise figures are estimates from ``.noise`` with the LO held, weighted by alpha = 1 - (4/3) tau_sw f_LO, because ngspice has no periodic noise analysis.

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
     - 10 uA into the pin, from a reference that follows the supply
   * - OUTP, OUTN
     - out
     - Differential IF, common mode 0.5 VDD, at most 0.5 pF a side
   * - VDD, VSS
     - supply
     - 1.25 to 1.45 V

Stop the LO with LOP and LON complementary. With both low, every pair is off and the core carries no current. When the LO stops, the core draws more current at once, and the outputs' common mode dips for up to 40 ns before the CMFB loop catches up, to 0.380 V at the slow corner at 1.25 V and 0 C in low-noise mode. It rises by as much when the LO restarts, and settles within 2 mV in at most 124 ns (schematic, Abnormal-condition records).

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
     - 900 MHz nominal. From 300 MHz to 1.7 GHz the gain is at least 8.89 dB at every locked corner, and at 2 GHz the LO path stalls at the slow corner at 1.25 V and 0 C, from the schematic (LO frequency and mode change records).
   * - RF level
     - Input 1 dB compression at -16.99 dBm available power at worst (slow corner, 1.25 V, 0 C, LP), from the schematic (Abnormal-condition records)
   * - IF
     - 10 MHz
   * - Source
     - 200 ohm differential
   * - Load
     - 0.5 pF a side, no resistive load

Results by corner
-----------------

The corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, res high, cap low), ss_hot (1.25 V, 70 C, res and cap low) and ff_hot (1.45 V, 70 C, res and cap low). Figures marked "extracted" come from CI run 6 (``.ci/run`` on a clean clone on 2026-12-25, ``signoff run signoff/jujam.toml``), with the core extracted and the other blocks as schematics. The two-tone figures come from the schematic (run a8 of the Two-tone records).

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
     - 11.30
     - 11.44
     - 8.79
     - 10.13
     - extracted
   * - Conversion gain LN (dB)
     - at least 8
     - 11.72
     - 12.09
     - 9.28
     - 10.44
     - extracted
   * - Gain step (dB)
     - at most 1
     - 0.43
     - 0.64
     - 0.49
     - 0.31
     - extracted
   * - SSB NF LP, estimate from .noise (dB)
     - at most 20
     - 17.96
     - 17.28
     - 19.36
     - 18.99
     - extracted
   * - SSB NF LN, estimate from .noise (dB)
     - at most 16
     - 13.63
     - 13.00
     - 14.95
     - 14.61
     - extracted
   * - IIP3 LP, model (dBm)
     - at least -6
     - -1.14
     - -1.98
     - -1.09
     - -0.40
     - model, on the extracted core
   * - IIP3 LN, model (dBm)
     - at least -6
     - -1.16
     - -2.07
     - -1.11
     - -0.36
     - model, on the extracted core
   * - IIP3 LP, two-tone (dBm)
     - none (project target -5)
     - -2.95
     - -4.92
     - -3.73
     - -2.13
     - schematic
   * - IIP3 LN, two-tone (dBm)
     - none (project target -5)
     - -2.94
     - -3.46
     - -3.15
     - -1.02
     - schematic
   * - Model gain error LP / LN (dB)
     - at most 1
     - 0.13 / 0.16
     - 0.37 / 0.28
     - 0.05 / 0.05
     - 0.14 / 0.16
     - model against extracted
   * - CMFB phase margin LP / LN (deg)
     - at least 50
     - 72.4 / 79.9
     - 72.6 / 80.0
     - 73.7 / 80.2
     - 69.6 / 78.3
     - extracted
   * - CMFB gain margin LP / LN (dB)
     - at least 10 (project)
     - 15.5 / 18.2
     - 15.8 / 18.5
     - 17.4 / 20.0
     - 15.3 / 18.1
     - extracted
   * - IF common mode LP (V)
     - 0.5 to 0.8
     - 0.666
     - 0.615
     - 0.616
     - 0.715
     - extracted
   * - Power LP / LN (mW)
     - at most 1.6 / 4.0, at tt
     - 1.27 / 3.31
     -
     -
     -
     - extracted

Over 30 fixed-seed mismatch samples the CMFB phase margin is at least 65.8 degrees (LP) at ff, 1.45 V, 0 C, and the common mode stays within 0.645 to 0.672 V at tt (CI run 6). The two-tone on the extracted core (``make two-tone-extracted``, Two-tone records, section On the extracted core) gives, at tt, ss_cold, ss_hot and ff_hot, -3.18, -4.78, -3.23 and -0.76 dBm in LP, and -2.63, -4.18, -2.25 and -1.61 dBm in LN.

CI extracts the core with capacitance only. Extracted with resistance too, the core reads gain_lp 8.06 dB at ss_hot in the conversion bench's low-power deck (``make resistance-conversion``), 0.06 dB above the specification's 8 dB, against 8.79 dB with capacitance only. In low-noise mode a scratch copy of the deck with MODE high reads 8.43 dB with resistance against 9.28 dB. If your design has no gain to spare at the slow, hot, low-supply end, allow 0.75 dB less than the table's gain_lp and 0.85 dB less than its gain_ln at ss_hot.

Power by block
--------------

At tt (1.35 V, 27 C) on the extracted core, from ``signoff sim records/extracted.toml power_split --corner tt --out build/records/power_split``. The core's share is its LO gates, its source switches and the source nodes they charge. The transconductors' DC current is drawn through the load's PMOS sources, so it counts with the load. The bias includes IREF times VDD.

.. list-table::
   :header-rows: 1

   * - Block
     - LP (mW)
     - LN (mW)
   * - LO buffers
     - 0.141
     - 0.153
   * - Core: LO gates, switches, source nodes
     - 0.798
     - 2.263
   * - IF load and CMFB
     - 0.288
     - 0.862
   * - Bias and IREF
     - 0.040
     - 0.040
   * - Total
     - 1.267
     - 3.317

Curves
------

.. figure:: cmfb_loop_gain.png

   CMFB loop gain in each mode at tt, extracted core (``python3 doc/plot_datasheet.py build/records/datasheet``, from ``signoff sim signoff/jujam.toml cmfb noise --corner tt,ss_hot -j 2 --samples 0 --out build/records/datasheet``).

.. figure:: nf_split.png

   SSB NF estimate from ``.noise``, split by source, at tt and ss_hot, extracted core (same run).

.. figure:: jujam_core_layout.png

   Layout of the core, 149.20 um x 37.43 um (``make picture``).

.. figure:: gain_vs_lo.png

   Conversion gain against LO frequency at the four locked corners, schematic (``make lo-sweep``, LO frequency and mode change records).

.. figure:: if_output_time.png

   IF output and common mode through an LO stop and restart at tt in low-power mode, schematic (Abnormal-condition records).

Model
-----

The model follows Sections IV-A, IV-B and IV-D of Klumperink et al., "A CMOS Switched Transconductor Mixer", with its parameters from block runs on the extracted core at each corner (Model records). Its gain agrees with the transistors within 0.37 dB at every locked corner in both modes. Its IIP3 follows eq. 14 with two terms added for the IF swing on the units' drains, and still reads 0.7 to 2.9 dB above the two-tone on transistors, so when you budget linearity, use the two-tone figures: -4.92 dBm at worst on the schematic (LP, ss_cold) and -4.78 dBm on the extracted core at that corner.

Records
-------

These runs are too long for CI and are kept with their commands, failures too:

.. list-table::
   :header-rows: 1

   * - Record
     - What it holds
   * - Two-tone records
     - IIP3 and IM3 slope at the locked corners, the three attempts that raised it, and the four locked corners on the extracted core
   * - Crossing records
     - Every bench at the crossings of the corners, the CMFB loop over 30 mismatch samples
   * - CMFB loop records
     - The loop's margins on the first cut and its mend
   * - Model records
     - The model's parameters, its IIP3 against the two-tone, and its gain against the transistors
   * - LO frequency and mode change records
     - Gain from a 300 MHz to a 2 GHz LO, and a MODE change with the LO running
   * - Abnormal-condition records
     - The LO stopped in either state, IREF absent and restored, and the 1 dB compression point
   * - Design notes, section Contact resistance of the drawn core
     - The core extracted with resistance: the static gain (``make resistance``) and the low-power conversion at ss_hot (``make resistance-conversion``)
