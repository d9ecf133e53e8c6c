Crossing records
================

These runs cover the crossings of the corners, outside CI, on the final design (two-tone run a6 of ``doc/records/two_tone.rst``, with the LO path sized for the drawn wiring). Every figure is from the schematic: the configuration has no layout key. The NF figures are estimates from ``.noise``. The crossings are corners of ``records/crossings.toml``, a configuration outside ``signoff/`` that CI never runs. Where a crossing leaves the supply or temperature open, it is 1.35 V or 27 C, and where it leaves the passives open, they are typical.

Made by ``make crossings``, which runs:

.. code-block:: sh

   signoff sim records/crossings.toml cmfb --corner CROSSINGS -j 4 --samples 30 --out build/records/crossings_cmfb
   signoff sim records/crossings.toml conversion noise startup --corner CROSSINGS -j 4 --samples 0 --out build/records/crossings_rest

Every locked row of these benches that was measured is met at every crossing. At ff, 1.45 V, 0 C (both passive settings) the noise bench gave no NF: its post script stops when the source resistors' noise, referred through the bench's gain, does not read the circuit's temperature within 1 %, and there it read 276.0 K against 273.1 K. The same bench read 17.59 and 17.72 dB there on the design of run a4, and it passes at ss_cold (0 C) in CI. The cause is not found yet, and the case stands in ``signoff/pending`` as ``crossing_noise_ff_cold``.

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
     - 12.88
     - 13.19
     - 0.31
     - not measured
     - not measured
     - 0.716 / 0.715
   * - ff_cold_low
     - ff, 1.45 V, 0 C, res and cap low
     - 10.71
     - 10.90
     - 0.19
     - not measured
     - not measured
     - 0.717 / 0.716
   * - ff_low_hot
     - ff, 1.25 V, 70 C, typical passives
     - 10.78
     - 11.17
     - 0.38
     - 18.88
     - 14.45
     - 0.614 / 0.614
   * - ss_high_supply
     - ss, 1.45 V, 27 C, typical passives
     - 11.00
     - 11.30
     - 0.30
     - 18.01
     - 13.62
     - 0.716 / 0.716
   * - ss_high_passives
     - ss, 1.35 V, 27 C, res and cap high
     - 11.82
     - 12.25
     - 0.43
     - 17.90
     - 13.51
     - 0.665 / 0.664
   * - tt_low_supply
     - tt, 1.25 V, 27 C
     - 11.03
     - 11.41
     - 0.39
     - 17.90
     - 13.53
     - 0.615 / 0.615
   * - tt_high_supply
     - tt, 1.45 V, 27 C
     - 11.27
     - 11.55
     - 0.28
     - 17.92
     - 13.53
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
     - 67.2 (9)
     - 77.7 (9)
     - 12.7 (9)
     - 15.2 (9)
     - 0.701 to 0.726
   * - ff_cold_low
     - 64.4 (9)
     - 75.8 (9)
     - 13.5 (9)
     - 16.0 (9)
     - 0.702 to 0.727
   * - ff_low_hot
     - 68.8 (9)
     - 78.2 (9)
     - 14.3 (9)
     - 17.0 (9)
     - 0.600 to 0.625
   * - ss_high_supply
     - 69.7 (9)
     - 78.8 (9)
     - 14.5 (9)
     - 17.0 (9)
     - 0.700 to 0.728
   * - ss_high_passives
     - 71.8 (9)
     - 79.9 (9)
     - 14.5 (9)
     - 17.1 (9)
     - 0.649 to 0.678
   * - tt_low_supply
     - 70.2 (9)
     - 78.8 (9)
     - 14.7 (9)
     - 17.3 (9)
     - 0.600 to 0.627
   * - tt_high_supply
     - 68.1 (9)
     - 77.9 (9)
     - 13.9 (9)
     - 16.4 (9)
     - 0.701 to 0.728

The lowest phase margin is at ff_cold_low, which is ff_hot moved to 0 C. The rows pm_lp_mismatch and pm_ln_mismatch in ``signoff/jujam.toml`` run their samples there. The lowest gain margin is at ff_cold_high, which no locked corner reaches.
