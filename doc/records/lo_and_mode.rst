LO frequency and mode change records
====================================

JUJAM converts a 910 MHz RF input to a 10 MHz IF with a 900 MHz LO, and its MODE pin selects low power (LP, MODE low) or low noise (LN, MODE high). The specification holds the LO at 900 MHz and MODE static during reception. These two records tell you how far the conversion gain holds when the LO moves from 300 MHz to 2 GHz, and what the outputs do when MODE changes while the LO runs. Neither bench is in CI.

Every figure on this page is from the schematic (the configuration has no layout key), on the design whose IF load is built of 3.26 kohm units, and comes from run ``build/records/lo_and_mode`` unless it says otherwise. With the macro drawn, the mixer stops converting at lower LO frequencies at the slow corners than this page shows (datasheet, section Operating conditions). On the same netlists the conversion bench gives 11.67 dB in LP and 12.01 dB in LN at tt (``signoff sim records/crossings.toml conversion --corner tt``, schematic).

Running the records
-------------------

You run both benches at the locked corners, and then draw the picture, with ``make lo-sweep``, which runs:

.. code-block:: sh

   signoff sim records/lo_and_mode.toml lo_sweep mode_change --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/lo_and_mode
   python3 doc/plot_lo_sweep.py build/records/lo_and_mode

The first command took 65 minutes on two cores, and ends with a non-zero exit while a row is missed or not measured. The second reads each corner's ``post.log`` under ``build/records/lo_and_mode/spec/lo_sweep`` and needs matplotlib. The rows of ``records/lo_and_mode.toml`` are project targets, not the specification's.

Gain against LO frequency
-------------------------

The lo_sweep bench keeps the conversion bench's method at eight LO frequencies in each mode. The RF tone lies 10 MHz above the LO, at 10 mV peak differential from 2 x 100 ohm, and the LO has 60 ps edges through 50 ohm. The gain is the 10 MHz DFT amplitude of v(outp,outn) over the RF DFT amplitude of v(rfp,rfn), over 300 ns after 300 ns of settling, and the common mode must drift less than 2 mV across that window. Because the gain is referred to the voltage at the RF pins, the input network's loading of the source stays out of it.

Each LO is a multiple of 10 MHz, so the window holds whole LO, RF and IF periods. The step is 5 ps, as the conversion bench stepped then, and 1/(120 f_RF) above 1.67 GHz of RF; the post script fails any point with fewer than 100 points in an RF period. At 900 MHz the bench is the conversion bench and gives the same figures. The post script goes on past a point that fails its checks and prints no figure for it. It then prints no lowest gain, since the failed point may be the lowest, and fails the run.

Low-power mode:

.. list-table::
   :header-rows: 1

   * - LO (MHz)
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_hot (dB)
   * - 300
     - 11.70
     - 12.66
     - 9.58
     - 10.35
   * - 500
     - 11.71
     - 12.62
     - 9.55
     - 10.35
   * - 700
     - 11.70
     - 12.54
     - 9.51
     - 10.34
   * - 900
     - 11.67
     - 12.40
     - 9.43
     - 10.33
   * - 1100
     - 11.64
     - 12.18
     - 9.32
     - 10.30
   * - 1400
     - 11.54
     - 11.81
     - 9.10
     - 10.26
   * - 1700
     - 11.42
     - 12.10 (LO path at its limit)
     - 8.89
     - 10.20
   * - 2000
     - 11.23
     - no figure: not settled
     - 9.23 (LO path at its limit)
     - 10.11
   * - Lowest
     - 11.23
     - not measured
     - 8.89
     - 10.11

Low-noise mode:

.. list-table::
   :header-rows: 1

   * - LO (MHz)
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_hot (dB)
   * - 300
     - 12.04
     - 13.16
     - 10.02
     - 10.60
   * - 500
     - 12.04
     - 13.15
     - 10.01
     - 10.60
   * - 700
     - 12.03
     - 13.08
     - 9.97
     - 10.60
   * - 900
     - 12.01
     - 12.96
     - 9.89
     - 10.59
   * - 1100
     - 11.97
     - 12.73
     - 9.78
     - 10.57
   * - 1400
     - 11.92
     - 12.30
     - 9.52
     - 10.53
   * - 1700
     - 11.77
     - 11.13
     - 9.25
     - 10.46
   * - 2000
     - 11.57
     - no figure: not settled
     - 9.43 (LO path at its limit)
     - 10.42
   * - Lowest
     - 11.57
     - not measured
     - 9.25
     - 10.42

.. figure:: ../gain_vs_lo.png

   Conversion gain against LO frequency, both modes, the four locked corners. Schematic, run ``build/records/lo_and_mode``.

At tt and ff_hot the gain falls smoothly, by 0.47 dB in LP and 0.46 dB in LN at tt from 300 MHz to 2 GHz. At ss_cold and ss_hot the LO path reaches its limit inside the sweep:

- At ss_cold and 2 GHz, neither mode gives a figure: the common mode moves 11.92 mV (LP) and 10.60 mV (LN) across the window. Read from the run's LP file, the common mode sits near 0.42 V and the IF amplitude is 0.3 mV, so the mixer does not convert. Scratch copies of the ss_cold deck of this run, in LP over 40 ns with a 2 ps step and the LO path's nodes saved, show why: at 2 GHz the base source nodes SA and SB stay at 0 V, so both pairs stay on. At 1.7 GHz they swing only from 0 to 0.53 V, against the full supply at 1.4 GHz, so the LP figure of 12.10 dB there, 0.29 dB above the one at 1.4 GHz, is not that of a fully switching mixer.
- At ss_hot the gain turns up again at 2 GHz. The same scratch copies of the ss_hot deck show SA and SB swinging fully, but both below half the supply, both pairs on, for 16 % of each LO period at 2 GHz, against none at 1.7 GHz.

The lowest gain at ss_hot is 8.89 dB in LP at 1.7 GHz, 0.89 dB above the 8 dB row. The rows gain_lp_worst and gain_ln_worst are not measured, because ss_cold has no figure at 2 GHz; tt, ss_hot and ff_hot meet them. Five LO paths were tried for it (Design notes, section LO path at 2 GHz and at an LO stop). Three of them convert at 2 GHz at ss_cold, and one of those met both rows at every locked corner through this record, with a lowest gain of 9.57 dB (ss_hot, LP, 300 MHz; ``make lo-sweep`` on that path). None was kept. With those paths the core draws more current while the LO runs, which takes the two-tone IIP3 at ss_cold below the project's -5 dBm, and taking the current back costs 0.33 dB of the gain at ss_hot, which the conversion with wiring resistance needs. The rows stay open in ``signoff/pending``.

Mode change
-----------

The mode_change bench runs one 5.5 us transient with the conversion bench's LO and 910 MHz RF tone. MODE comes through 1 kohm with 100 ps edges, steps from LP to LN at 1.5 us, and steps back to LP at 3.5 us.

The common mode (v(outp)+v(outn))/2 carries about 11 mV peak to peak of LO ripple, more than the 2 mV settling band, so the post script uses its mean over each LO period (1.11 ns), taken from the running integral that the deck writes on an LO-period grid. The final value after a step is the mean over the 300 ns before the next step, or over the last 300 ns. The settling time runs from the step until the LO-period mean stays inside 0.5 to 0.8 V and within 2 mV of the final value. The peak excursion is the mean's largest departure from the final value, with its sign. The gain is read as in the conversion bench, with the same 2 mV drift check, over the 300 ns before each step and the last 300 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling into LN (ns)
     - Settling into LP (ns)
     - Peak excursion into LN (mV)
     - Peak excursion into LP (mV)
     - LO-period mean after the steps (V)
     - Settled, LN / LP (V)
   * - tt
     - 153
     - 114
     - -295
     - +269
     - 0.372 to 0.936
     - 0.666 / 0.667
   * - ss_cold
     - 160
     - 111
     - -283
     - +239
     - 0.333 to 0.856
     - 0.616 / 0.617
   * - ss_hot
     - 189
     - 133
     - -313
     - +276
     - 0.303 to 0.893
     - 0.617 / 0.617
   * - ff_hot
     - 149
     - 158
     - -320
     - +312
     - 0.396 to 1.028
     - 0.716 / 0.716

Gain before each step and at the end, against the sweep's 900 MHz point at the same corner, which is the conversion bench's reading:

.. list-table::
   :header-rows: 1

   * - Corner
     - LP before the first step (dB)
     - LN before the second step (dB)
     - LP at the end (dB)
     - LP end less LP before (dB)
     - Sweep at 900 MHz, LP / LN (dB)
   * - tt
     - 11.69
     - 12.01
     - 11.70
     - +0.009
     - 11.67 / 12.01
   * - ss_cold
     - 12.42
     - 12.99
     - 12.43
     - +0.011
     - 12.40 / 12.96
   * - ss_hot
     - 9.44
     - 9.90
     - 9.44
     - +0.005
     - 9.43 / 9.89
   * - ff_hot
     - 10.33
     - 10.59
     - 10.33
     - +0.004
     - 10.33 / 10.59

After both steps the gain returns to within 0.03 dB of the static reading, and the common mode settles within 0.19 us at every corner, against the project's target of 1 us. That target keeps the bench's gain windows, which start 1.7 us after each step, 0.7 us clear of the settling.

During each step the common mode leaves 0.5 to 0.8 V. It dips by 0.28 to 0.32 V when MODE rises, and rises by 0.24 to 0.31 V when MODE falls, to 1.03 V at ff_hot. Read from the run's common-mode files with the post script's LO-period means, it stays outside the range for 24, 42, 63 and 26 ns after the step into LN, and for 38, 18, 36 and 63 ns after the step into LP, at tt, ss_cold, ss_hot and ff_hot. The stretch rows vcm_during_mode_low and vcm_during_mode_high, which ask it to stay inside, are missed at every corner.

Scratch copies of the tt deck of this run, with the first step moved to 0.5 us, run to 250 ns after it and inner nodes saved, narrow down the cause. With a 20 ns MODE edge instead of 100 ps, the dip goes deeper, to 0.233 V against 0.373 V, so the edge rate does not set it. The segment's rail switch charges its rail within 2 ns of the step, and the transconductors' gate common mode moves by less than 8 mV.

A later scratch copy of the same tt deck, with 0 V sources in the core's output leads, the load's segment rail and the base sources' supply lead, a 20 ps step and the LO-period means of each, shows the cause of the dip into LN:

.. list-table::
   :header-rows: 1

   * - After the step (ns)
     - Common mode (V)
     - PG (V)
     - Segment rail (V)
     - Core (uA)
     - Base sources (uA)
     - Segment sources (uA)
   * - before
     - 0.667
     - 0.522
     - 0.693
     - 216
     - 214
     - 0
   * - 1
     - 0.589
     - 0.580
     - 1.207
     - 583
     - 156
     - 329
   * - 2
     - 0.450
     - 0.596
     - 1.335
     - 594
     - 157
     - 293
   * - 5
     - 0.379
     - 0.540
     - 1.334
     - 597
     - 203
     - 373
   * - 30
     - 0.517
     - 0.521
     - 1.333
     - 607
     - 217
     - 396
   * - 180
     - 0.667
     - 0.515
     - 1.332
     - 625
     - 221
     - 404

In low-power mode the segment's rail floats near 0.69 V. When MODE rises, the core's segment draws its current within 1 ns, while the rail switch lifts the rail by 0.64 V. The rail's step reaches PG, the CMFB output, through the gate capacitance of the four segment sources (102/1.5 um each), and lifts it by 74 mV for about 3 ns. All the PMOS sources then carry less current, the base sources 58 uA less a side, and the outputs lose about 100 to 140 uA for those nanoseconds. The common mode falls by 0.29 V, and the CMFB loop, which crosses near 6 MHz, brings it back into range in 30 ns and to its final value in about 150 ns. The step back into LP runs the other way: the rail falls and pulls PG down, and the sources push the common mode up.

Holding the rail at VDD in low-power mode, and switching the segment sources off at their gates, would remove the kick. It is not done: MODE is static during reception, the common mode settles within 0.19 us at every corner, and the datasheet tells you to allow 0.2 us after a MODE change.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Status
   * - gain_lp_worst
     - at least 8 dB
     - 8.89 dB, ss_hot
     - not measured: no figure at ss_cold, 2 GHz
   * - gain_ln_worst
     - at least 8 dB
     - 9.25 dB, ss_hot
     - not measured: no figure at ss_cold, 2 GHz
   * - mode_settle
     - at most 1 us
     - 0.189 us, ss_hot
     - met
   * - vcm_after_mode_ln
     - 0.5 to 0.8 V
     - 0.716 V, ff_hot
     - met
   * - vcm_after_mode_lp
     - 0.5 to 0.8 V
     - 0.716 V, ff_hot
     - met
   * - vcm_during_mode_low (stretch)
     - at least 0.5 V
     - 0.303 V, ss_hot
     - missed at every corner, gates nothing
   * - vcm_during_mode_high (stretch)
     - at most 0.8 V
     - 1.028 V, ff_hot
     - missed at every corner, gates nothing
