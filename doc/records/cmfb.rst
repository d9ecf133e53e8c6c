CMFB loop records
=================

The common-mode loop of JUJAM runs from the load's centre tap CT through the five-transistor CMFB amplifier to PG, the gate of the PMOS current sources, and back to CT through the outputs. A 1.17 pF MIM Miller capacitor from CT to PG sets the crossing near 6 MHz, and the load halves in parallel (R_L/4) are its nulling resistor. The amplifier's tail carries about 4 uA, half the NBIAS reference.

The cmfb bench breaks the loop between CMFB and PG and reads the loop gain T by double injection. The phase margin is 180 degrees plus the phase of T where |T| crosses one. The gain margin is how far |T| lies below 0 dB where the phase of T crosses -180 degrees, the least over all such crossings. If the phase stays above -180 degrees up to the top of the sweep (10 GHz), the bench prints the attenuation there as the gain margin, which is a lower bound. If |T| never crosses one, the bench prints neither margin, so both rows read as not measured and fail.

Every figure below is from the schematic, on the core before the IIP3 attempts of the two-tone records. The crossings on the current design are in the Crossing records. A sample is one of the fixed-seed mismatch samples, 1 to 30. UGF is the unity-gain frequency.

Locked corners
--------------

Made by ``signoff sim signoff/jujam.toml cmfb --corner CORNER``, with CORNER as in the first column. The figures are from the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - PM LP (deg)
     - PM LN (deg)
     - GM LP (dB)
     - GM LN (dB)
     - UGF LP (MHz)
     - UGF LN (MHz)
   * - tt
     - 80.3
     - 83.5
     - 17.4
     - 19.8
     - 5.80
     - 5.65
   * - ss_cold
     - 80.6
     - 83.3
     - 17.6
     - 19.9
     - 5.77
     - 5.61
   * - ss_hot
     - 80.2
     - 83.1
     - 19.0
     - 21.4
     - 5.37
     - 5.22
   * - ff_hot
     - 78.0
     - 82.1
     - 17.0
     - 19.3
     - 6.72
     - 6.53

Mismatch where the margin is lowest
-----------------------------------

The rows pm_lp_mismatch and pm_ln_mismatch run 30 samples at ff_hot moved to 0 C, which is the crossing ff_cold_low below. The bench command at each locked corner also runs 30 samples at that corner. Each cell gives the worst value over the 30 samples and, in parentheses, the sample that gave it.

.. list-table::
   :header-rows: 1

   * - Command
     - Corner
     - PM LP (deg)
     - PM LN (deg)
     - GM LP (dB)
     - GM LN (dB)
     - UGF LP (MHz)
     - UGF LN (MHz)
   * - ``signoff sim signoff/jujam.toml cmfb --corner ff_hot``
     - ff_hot at 0 C
     - 76.8 (24)
     - 81.5 (24)
     - 15.6 (27)
     - 17.8 (27)
     - 5.8 to 8.8
     - 5.7 to 8.6
   * - ``signoff sim signoff/jujam.toml cmfb --corner tt``
     - tt
     - 79.3 (24)
     - 82.9 (24)
     - 16.4 (27)
     - 18.7 (27)
     - 4.6 to 6.7
     - 4.5 to 6.6
   * - ``signoff sim signoff/jujam.toml cmfb --corner ss_cold``
     - ss_cold
     - 79.5 (24)
     - 82.6 (23)
     - 16.6 (24)
     - 19.0 (27)
     - 4.5 to 6.6
     - 4.4 to 6.4
   * - ``signoff sim signoff/jujam.toml cmfb --corner ss_hot``
     - ss_hot
     - 79.2 (24)
     - 82.6 (24)
     - 18.1 (24)
     - 20.5 (27)
     - 4.4 to 6.0
     - 4.3 to 5.9
   * - ``signoff sim signoff/jujam.toml cmfb --corner ff_hot``
     - ff_hot
     - 76.9 (24)
     - 81.6 (24)
     - 16.1 (27)
     - 18.3 (27)
     - 5.4 to 7.8
     - 5.3 to 7.6

Crossings
---------

Made by ``signoff sim records/crossings.toml cmfb --corner CORNER --samples 30``, with CORNER as in the first column. That configuration is outside CI and holds the crossing corners. Each cell gives the worst value over the 30 samples and, in parentheses, the sample that gave it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - PM LP (deg)
     - PM LN (deg)
     - GM LP (dB)
     - GM LN (dB)
     - UGF LP (MHz)
     - UGF LN (MHz)
   * - ff_cold_high
     - ff, 1.45 V, 0 C, res and cap high
     - 79.3 (24)
     - 83.1 (24)
     - 14.8 (27)
     - 17.2 (27)
     - 4.7 to 7.1
     - 4.6 to 6.9
   * - ff_cold_low
     - ff, 1.45 V, 0 C, res and cap low
     - 76.8 (24)
     - 81.5 (24)
     - 15.6 (27)
     - 17.8 (27)
     - 5.8 to 8.8
     - 5.7 to 8.6
   * - ff_low_hot
     - ff, 1.25 V, 70 C
     - 78.8 (24)
     - 82.7 (24)
     - 16.3 (27)
     - 18.7 (27)
     - 4.5 to 6.4
     - 4.4 to 6.2
   * - ss_high_supply
     - ss, 1.45 V, 27 C
     - 79.8 (24)
     - 83.2 (24)
     - 16.8 (27)
     - 19.1 (27)
     - 4.4 to 6.5
     - 4.3 to 6.4
   * - ss_high_passives
     - ss, 1.35 V, 27 C, res and cap high
     - 81.0 (24)
     - 83.9 (24)
     - 16.9 (27)
     - 19.2 (27)
     - 3.8 to 5.6
     - 3.7 to 5.5
   * - tt_low_supply
     - tt, 1.25 V, 27 C
     - 79.7 (24)
     - 83.0 (24)
     - 16.9 (27)
     - 19.2 (27)
     - 4.4 to 6.3
     - 4.3 to 6.1
   * - tt_high_supply
     - tt, 1.45 V, 27 C
     - 79.0 (24)
     - 82.8 (24)
     - 16.1 (27)
     - 18.3 (27)
     - 4.7 to 7.0
     - 4.6 to 6.9

The lowest phase margin is at ff, 1.45 V, 0 C with res and cap low, where the mismatch rows sit. The lowest gain margin, 14.8 dB in low-power mode, is at the same corner with res and cap high, which no locked corner reaches, so you find it here and not in the sign-off table.
