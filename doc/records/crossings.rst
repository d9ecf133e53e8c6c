Crossing records
================

These runs cover the crossings of the corners, outside CI, on the final design (two-tone run a8 of the Two-tone records: the LO path sized for the drawn wiring, the IF load's low-noise branch switch split into two halves with their bodies on opposite sides, and the load units at 3.3 kohm). Every figure is from the schematic: the configuration has no layout key. The NF figures are estimates from ``.noise``. The crossings are corners of ``records/crossings.toml``, a configuration outside ``signoff/`` that CI never runs. Where a crossing leaves the supply or temperature open, it is 1.35 V or 27 C, and where it leaves the passives open, they are typical.

Made by ``make crossings``, which runs:

.. code-block:: sh

   signoff sim records/crossings.toml cmfb --corner CROSSINGS -j 4 --samples 30 --out build/records/crossings_cmfb
   signoff sim records/crossings.toml conversion noise startup --corner CROSSINGS -j 4 --samples 0 --out build/records/crossings_rest

Every locked row of these benches is met at every crossing. On the design before the branch switch was split, the noise bench gave no NF at ff, 1.45 V, 0 C: one off switch's gate capacitance hung on one output only, so part of the common mode turned differential and the two source resistors' noise reached the outputs unequally (Design notes, section Noise bench stopped at ff in the cold). This run is on the mended design.

With the tracking bias
----------------------

The V_B generator changed after the runs below (Design notes, section Gain spread from a fixed bias), and the IF load's low-noise switch halves went from 30 to 60 um. On that design each bench of these records ran once at every crossing without mismatch, on the schematic:

.. code-block:: sh

   signoff sim records/crossings.toml conversion noise startup cmfb --corner CROSSINGS -j 6 --samples 0 --out build/records/crossings_bias

Every locked row of these benches is met at every crossing. The lowest figures are gain_lp 11.19 dB and gain_ln 11.62 dB (tt_low_supply), nf_lp 18.81 dB and nf_ln 14.42 dB, estimates from ``.noise`` (ff_low_hot), pm_lp 71.0 degrees and a gain margin of 15.9 dB in LP (ff_cold_low), and the common mode lies within 0.612 to 0.716 V in both modes and after start-up. The 30 mismatch samples of the CMFB loop at each crossing were not rerun on this design, and the tables below are from the design before it.

Conversion, noise and start-up
------------------------------

One run at each crossing, without mismatch: these benches have no mismatch rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - gain_lp (dB)
     - gain_ln (dB)
     - gain_step (dB)
     - NF LP estimate (dB)
     - NF LN estimate (dB)
     - Start-up LP / LN (V)
   * - ff_cold_high
     - ff, 1.45 V, 0 C, res and cap high
     - 13.36
     - 13.71
     - 0.35
     - 16.97
     - 12.68
     - 0.716 / 0.715
   * - ff_cold_low
     - ff, 1.45 V, 0 C, res and cap low
     - 11.22
     - 11.43
     - 0.21
     - 17.18
     - 12.89
     - 0.717 / 0.716
   * - ff_low_hot
     - ff, 1.25 V, 70 C, typical passives
     - 11.28
     - 11.69
     - 0.41
     - 18.84
     - 14.44
     - 0.614 / 0.614
   * - ss_high_supply
     - ss, 1.45 V, 27 C, typical passives
     - 11.50
     - 11.83
     - 0.33
     - 17.96
     - 13.61
     - 0.716 / 0.716
   * - ss_high_passives
     - ss, 1.35 V, 27 C, res and cap high
     - 12.30
     - 12.77
     - 0.47
     - 17.86
     - 13.50
     - 0.665 / 0.664
   * - tt_low_supply
     - tt, 1.25 V, 27 C
     - 11.52
     - 11.93
     - 0.41
     - 17.86
     - 13.51
     - 0.615 / 0.615
   * - tt_high_supply
     - tt, 1.45 V, 27 C
     - 11.77
     - 12.08
     - 0.31
     - 17.87
     - 13.52
     - 0.716 / 0.716

CMFB loop over mismatch
-----------------------

Thirty fixed-seed mismatch samples at each crossing. Each cell gives the worst value over the samples and, in parentheses, the sample that gave it. The common mode is the range over both modes and every sample.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PM LP (deg)
     - PM LN (deg)
     - GM LP (dB)
     - GM LN (dB)
     - Common mode (V)
   * - ff_cold_high
     - 69.2 (27)
     - 78.6 (27)
     - 12.9 (27)
     - 15.5 (27)
     - 0.705 to 0.727
   * - ff_cold_low
     - 66.6 (27)
     - 76.9 (27)
     - 13.8 (27)
     - 16.3 (27)
     - 0.706 to 0.728
   * - ff_low_hot
     - 70.7 (27)
     - 79.0 (27)
     - 14.6 (27)
     - 17.4 (27)
     - 0.604 to 0.626
   * - ss_high_supply
     - 71.6 (27)
     - 79.6 (27)
     - 14.9 (27)
     - 17.4 (27)
     - 0.704 to 0.729
   * - ss_high_passives
     - 73.6 (27)
     - 80.7 (27)
     - 15.0 (27)
     - 17.6 (27)
     - 0.653 to 0.678
   * - tt_low_supply
     - 72.2 (27)
     - 79.7 (27)
     - 15.2 (27)
     - 17.8 (27)
     - 0.603 to 0.628
   * - tt_high_supply
     - 70.0 (27)
     - 78.9 (27)
     - 14.2 (27)
     - 16.8 (27)
     - 0.705 to 0.728

The lowest phase margin is at ff_cold_low, which is ff_hot moved to 0 C. The rows pm_lp_mismatch and pm_ln_mismatch in ``signoff/jujam.toml`` run their samples there. The lowest gain margin is at ff_cold_high, which no locked corner reaches.
