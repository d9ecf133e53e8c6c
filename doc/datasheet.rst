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
     - 10 uA into the pin, from a source that leaves at least 0.35 V across itself: the pin sits at 0.84 to 0.90 V over the locked corners (schematic, ``signoff sim`` of a scratch operating-point deck of the V_B generator)
   * - OUTP, OUTN
     - out
     - Differential IF, common mode 0.5 VDD, at most 0.5 pF a side
   * - VDD, VSS
     - supply
     - 1.25 to 1.45 V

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
     - 900 MHz nominal. From 300 MHz to 1.7 GHz the gain is at least 8.89 dB at every locked corner, and at 2 GHz the LO path stalls at the slow corner at 1.25 V and 0 C, from the schematic on the design before the tracking bias (LO frequency and mode change records, not rerun since).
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

The corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, res high, cap low), ss_hot (1.25 V, 70 C, res and cap low) and ff_hot (1.45 V, 70 C, res and cap low). Figures marked "extracted" come from CI run 7 (``.ci/run`` on a clean clone on 2026-12-25, ``signoff run signoff/jujam.toml``), with the core extracted and the other blocks as schematics. The two-tone figures come from the same netlists outside CI (run c2 of the Two-tone records, at ``reltol=1e-5``).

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
     - 11.04
     - 10.47
     - 9.21
     - 10.67
     - extracted
   * - Conversion gain LN (dB)
     - at least 8
     - 11.51
     - 11.14
     - 9.67
     - 11.00
     - extracted
   * - Gain step (dB)
     - at most 1
     - 0.47
     - 0.67
     - 0.46
     - 0.34
     - extracted
   * - SSB NF LP, estimate from .noise (dB)
     - at most 20
     - 18.07
     - 17.85
     - 19.00
     - 18.58
     - extracted
   * - SSB NF LN, estimate from .noise (dB)
     - at most 16
     - 13.73
     - 13.52
     - 14.62
     - 14.23
     - extracted
   * - IIP3 LP, model (dBm)
     - at least -6
     - -2.58
     - -4.03
     - -3.27
     - -1.91
     - model, on the extracted core
   * - IIP3 LN, model (dBm)
     - at least -6
     - -2.82
     - -4.19
     - -3.52
     - -2.13
     - model, on the extracted core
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
     - 0.12 / 0.15
     - 0.40 / 0.33
     - 0.00 / 0.02
     - 0.17 / 0.20
     - model against extracted
   * - CMFB phase margin LP / LN (deg)
     - at least 50
     - 74.0 / 80.6
     - 73.5 / 80.3
     - 73.7 / 80.0
     - 71.3 / 79.0
     - extracted
   * - CMFB gain margin LP / LN (dB)
     - at least 10 (project)
     - 16.7 / 19.3
     - 16.9 / 19.5
     - 17.3 / 19.8
     - 16.1 / 18.9
     - extracted
   * - IF common mode LP (V)
     - 0.5 to 0.8
     - 0.665
     - 0.616
     - 0.615
     - 0.713
     - extracted
   * - Power LP / LN (mW)
     - at most 1.6 / 4.0, at tt
     - 1.35 / 3.38
     -
     -
     -
     - extracted

Over 30 fixed-seed mismatch samples the CMFB phase margin is at least 69.3 degrees (LP) at ff, 1.45 V, 0 C, and the common mode stays within 0.656 to 0.677 V at tt (CI run 7). At ss_hot the model's gain over 30 samples is at least 9.06 dB (LP) and 9.47 dB (LN), and the low-power conversion on transistors over 30 samples reads 8.95 to 9.55 dB (``make gain-mismatch``, Model records, section Gain over mismatch). On the schematic the two-tone gives, at tt, ss_cold, ss_hot and ff_hot, -3.81, -4.82, -4.86 and -3.10 dBm in LP, and -3.46, -4.80, -4.63 and -2.72 dBm in LN (``make two-tone``).

CI extracts the core with capacitance only. Extracted with resistance too, the core reads 8.50 dB of conversion gain in low-power mode and 8.84 dB in low-noise mode at ss_hot (``make resistance-conversion`` and ``make resistance-conversion-ln``), against 9.21 and 9.67 dB with capacitance only. If your design has no gain to spare at the slow, hot, low-supply end, allow 0.75 dB less than the table's gain_lp and 0.85 dB less than its gain_ln at ss_hot, and 0.26 dB less again for the worst of 30 mismatch samples.

Power by block
--------------

At tt (1.35 V, 27 C) on the extracted core, from ``signoff sim records/extracted.toml power_split --corner tt --out build/records/power_split``, on the tracking-bias design. The bias draws 91 uA at tt against 30 uA before it, so its share rose from 0.040 to 0.136 mW. The core's share is its LO gates, its source switches and the source nodes they charge. The transconductors' DC current is drawn through the load's PMOS sources, so it counts with the load. The bias includes IREF times VDD.

.. list-table::
   :header-rows: 1

   * - Block
     - LP (mW)
     - LN (mW)
   * - LO buffers
     - 0.141
     - 0.153
   * - Core: LO gates, switches, source nodes
     - 0.799
     - 2.265
   * - IF load and CMFB
     - 0.277
     - 0.828
   * - Bias and IREF
     - 0.136
     - 0.136
   * - Total
     - 1.353
     - 3.382

Curves
------

.. figure:: cmfb_loop_gain.png

   CMFB loop gain in each mode at tt, extracted core (``python3 doc/plot_datasheet.py build/records/datasheet``, from ``signoff sim signoff/jujam.toml cmfb noise --corner tt,ss_hot -j 2 --samples 0 --out build/records/datasheet``).

.. figure:: nf_split.png

   SSB NF estimate from ``.noise``, split by source, at tt and ss_hot, extracted core (same run).

.. figure:: jujam_core_layout.png

   Layout of the core, 149.20 um x 37.43 um (``make picture``).

.. figure:: gain_vs_lo.png

   Conversion gain against LO frequency at the four locked corners, schematic, on the design before the tracking bias (``make lo-sweep``, LO frequency and mode change records).

.. figure:: if_output_time.png

   IF output and common mode through an LO stop and restart at tt in low-power mode, schematic, on the design before the tracking bias (Abnormal-condition records).

Model
-----

The model follows Sections IV-A, IV-B and IV-D of Klumperink et al., "A CMOS Switched Transconductor Mixer", with its parameters from block runs on the extracted core at each corner (Model records). Its gain agrees with the transistors within 0.40 dB at every locked corner in both modes. Its IIP3 follows eq. 14 with terms added for the IF swing on the units' drains, the pairs' coefficients through the LO cycle and the output node's cubic, and reads 0.21 to 0.93 dB above the converged two-tone on the extracted core. When you budget linearity, use the two-tone figures: -4.59 dBm (LP) and -4.85 dBm (LN) at worst on the extracted core, both at ss_cold.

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
     - The core extracted with resistance: the static gain (``make resistance``) and the conversion at ss_hot in each mode (``make resistance-conversion`` and ``make resistance-conversion-ln``)
