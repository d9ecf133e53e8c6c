Crossing records
================

These runs cover the crossings of the corners, outside CI, on the design of two-tone run a4 (``doc/records/two_tone.rst``). Every figure is from the schematic. The NF figures are estimates from ``.noise``. The crossings are corners of ``records/crossings.toml``, a configuration outside ``signoff/`` that CI never runs. Where a crossing leaves the supply or temperature open, it is 1.35 V or 27 C, and where it leaves the passives open, they are typical.

Made by ``make crossings``, which runs:

.. code-block:: sh

   signoff sim records/crossings.toml cmfb --corner CROSSINGS -j 4 --samples 30 --out build/records/crossings_cmfb
   signoff sim records/crossings.toml conversion noise startup --corner CROSSINGS -j 4 --samples 0 --out build/records/crossings_rest

Every locked row of these benches is met at every crossing. No block stopped working, so no case was added as a row.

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
     - 12.64
     - 12.96
     - 0.32
     - 17.59
     - 13.23
     - 0.720 / 0.719
   * - ff_cold_low
     - ff, 1.45 V, 0 C, res and cap low
     - 10.52
     - 10.74
     - 0.21
     - 17.72
     - 13.36
     - 0.720 / 0.719
   * - ff_low_hot
     - ff, 1.25 V, 70 C, typical passives
     - 10.66
     - 11.06
     - 0.39
     - 19.38
     - 14.93
     - 0.618 / 0.618
   * - ss_high_supply
     - ss, 1.45 V, 27 C, typical passives
     - 10.81
     - 11.10
     - 0.30
     - 18.62
     - 14.20
     - 0.720 / 0.720
   * - ss_high_passives
     - ss, 1.35 V, 27 C, res and cap high
     - 11.65
     - 12.08
     - 0.43
     - 18.56
     - 14.13
     - 0.670 / 0.669
   * - tt_low_supply
     - tt, 1.25 V, 27 C
     - 10.90
     - 11.35
     - 0.45
     - 18.47
     - 14.06
     - 0.619 / 0.619
   * - tt_high_supply
     - tt, 1.45 V, 27 C
     - 11.10
     - 11.37
     - 0.27
     - 18.48
     - 14.07
     - 0.720 / 0.720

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
     - 76.1 (24)
     - 80.9 (27)
     - 14.6 (27)
     - 16.7 (27)
     - 0.706 to 0.735
   * - ff_cold_low
     - 72.6 (24)
     - 78.8 (27)
     - 15.3 (27)
     - 17.2 (27)
     - 0.706 to 0.735
   * - ff_low_hot
     - 75.5 (24)
     - 80.6 (27)
     - 16.1 (27)
     - 18.2 (27)
     - 0.604 to 0.634
   * - ss_high_supply
     - 77.0 (24)
     - 81.4 (24)
     - 16.6 (27)
     - 18.5 (27)
     - 0.705 to 0.737
   * - ss_high_passives
     - 78.8 (24)
     - 82.5 (24)
     - 16.7 (27)
     - 18.7 (27)
     - 0.654 to 0.687
   * - tt_low_supply
     - 76.8 (24)
     - 81.3 (24)
     - 16.7 (27)
     - 18.7 (27)
     - 0.604 to 0.636
   * - tt_high_supply
     - 75.8 (24)
     - 80.8 (24)
     - 15.8 (27)
     - 17.8 (27)
     - 0.705 to 0.736

The lowest phase margin is at ff_cold_low, which is ff_hot moved to 0 C. The rows pm_lp_mismatch and pm_ln_mismatch in ``signoff/jujam.toml`` run their samples there. The lowest gain margin is at ff_cold_high, which no locked corner reaches.
