Abnormal-condition records
==========================

In JUJAM the LO switches the common sources of four nfet pairs, a five-transistor CMFB amplifier holds the IF common mode near 0.5 VDD through the PMOS sources of the IF load, and every bias current follows IREF: the transconductor units through a one-finger replica and VB, the CMFB tail through a copy of IREF. These records show what the outputs do when the LO stops, when IREF is absent and when the RF input is large, and whether the mixer comes back, in both modes at the four locked corners. Use them when you need to know how long the IF is unusable after such an event, or how large a signal the mixer takes.

Every figure here is from the schematic: all four blocks are simulated from their SPICE netlists, and the configuration has no layout key. The runs are outside CI. Make them with:

.. code-block:: sh

   signoff sim records/abnormal.toml lo_stopped iref_absent compression --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/abnormal
   python3 doc/plot_abnormal.py build/records/abnormal

The tables below are from that run, on the design of commit e0bff33, and the figure is from its lo_stopped run at tt. The run took 45 minutes of wall time on two cores: 5 to 6 minutes for each lo_stopped run, 6 to 9 for each iref_absent run and 7 to 10 for each compression run.

How the benches read
--------------------

Each bench keeps the set-up of the conversion bench: a 900 MHz LO with 60 ps edges through 50 ohm, RF at 910 MHz from 100 ohm a side around 0.6 V, and 0.5 pF on each output. The gain is read as in the conversion bench: the 10 MHz IF amplitude of OUTP - OUTN over the 910 MHz amplitude of RFP - RFN, over a window of 300 ns (200 ns on each step of the compression sweep), after a check that the common mode moves less than 2 mV across the window. A window that fails the check fails the run.

The common mode is (OUTP + OUTN)/2. For its extremes you get its mean over one LO period, which removes the LO ripple. For settling, the posts use its mean over 20 LO periods (22 ns): with 50 ps steps, the one-period mean still wanders by 2 mV at ss_hot in low-noise mode. A settling time runs from the event until the common mode stays within 2 mV of its running value up to the next event or the end of the record, and the gain after it is read in the 300 ns that follow.

Every bench holds its maximum step at 50 ps. ngspice keeps one maximum step for a whole transient, and 5 ps over records of 6.5 to 9 us would take over half an hour a run. On the conversion bench at tt in low-power mode, 50 ps read the gain 0.010 dB below 5 ps and the common mode 1 mV higher. Each comparison below is made within one run, or against a reference run at the same step, so that offset cancels.

Rows
----

The rows are in ``records/abnormal.toml``. A row takes the worst of both modes, and for the LO, of both stops.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Why this limit
     - Worst
     - Status
   * - lo_stopped_vcm, common mode while the LO is stopped
     - 0.5 to 0.8 V
     - The specification's range for the untrimmed IF common mode
     - 0.380 V, ss_cold, LN
     - missed at ss_cold and ss_hot
   * - lo_restart_settle, settling after an LO restart
     - at most 300 ns
     - The conversion bench gives the circuit 300 ns from its operating point before it reads, so a restart gets no more
     - 124 ns, ss_cold, LN
     - met
   * - iref_settle, settling after IREF returns, into 0.5 to 0.8 V and within 2 mV
     - at most 4 us
     - The start-up bench reads the common mode 4 us after its ramp of VDD and IREF ends, so a return of IREF alone gets no more
     - 2.68 us, tt, LN
     - met
   * - iref_gain_after, gain in the 300 ns after that settling
     - at least 8 dB
     - The specification's conversion gain
     - 9.22 dB, ss_hot, LP
     - met
   * - p1db, input 1 dB compression point, available power from 200 ohm
     - at least -15.6 dBm
     - A cubic nonlinearity compresses by 1 dB at 9.6 dB below its IIP3, so the specification's IIP3 of -6 dBm implies -15.6 dBm
     - -16.99 dBm, ss_cold, LP
     - missed at tt and ss_cold
   * - compression_recovery, gain at 10 mV after 0 dBm, against before
     - within 0.1 dB
     - The small-signal gain again, to the tenth of a dB
     - +0.045 dB, ff_hot, LN
     - met

Two rows are missed, and both are written down under Failures.

LO stopped and restarted
------------------------

The bench ``benches/lo_stopped.sp`` (post ``jujam/post_lo_stopped.py``) runs the mixer for 600 ns, stops the LO for 2 us with LOP high and LON low, runs it for 1.2 us, stops it for 2 us with LOP low and LON high, and runs it to 7 us. A gate switches each LO input between the running pulse and its held level a quarter period into a flat phase, where the two are equal, so a stop or a restart makes no glitch of its own. Stop the LO with LOP and LON complementary: with both low, every pair is off and the core carries no current, which this bench does not try.

The running gain and common mode are read in the 300 ns before the first stop. The gain change is the gain after each restart less that.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Running common mode (V)
     - Lowest while stopped, LOP high / LOP low (V)
     - Highest after the restart, LOP high / LOP low (V)
     - Settling after the restart, LOP high / LOP low (ns)
     - Running gain (dB)
     - Gain change after the restart, LOP high / LOP low (dB)
   * - tt
     - LP
     - 0.667
     - 0.600 / 0.600
     - 0.733 / 0.733
     - 76 / 78
     - 11.665
     - -0.004 / -0.004
   * - tt
     - LN
     - 0.667
     - 0.552 / 0.552
     - 0.781 / 0.781
     - 97 / 97
     - 12.001
     - +0.002 / +0.002
   * - ss_cold
     - LP
     - 0.617
     - 0.469 / 0.469
     - 0.762 / 0.762
     - 98 / 98
     - 12.304
     - -0.001 / -0.001
   * - ss_cold
     - LN
     - 0.616
     - 0.380 / 0.380
     - 0.851 / 0.851
     - 124 / 124
     - 12.838
     - -0.005 / -0.005
   * - ss_hot
     - LP
     - 0.617
     - 0.509 / 0.509
     - 0.723 / 0.723
     - 96 / 96
     - 9.391
     - +0.001 / +0.001
   * - ss_hot
     - LN
     - 0.617
     - 0.440 / 0.440
     - 0.796 / 0.796
     - 120 / 120
     - 9.819
     - +0.003 / +0.004
   * - ff_hot
     - LP
     - 0.716
     - 0.656 / 0.656
     - 0.775 / 0.775
     - 62 / 62
     - 10.295
     - -0.005 / -0.005
   * - ff_hot
     - LN
     - 0.716
     - 0.628 / 0.628
     - 0.804 / 0.804
     - 78 / 78
     - 10.580
     - +0.003 / +0.003

The common mode only falls while the LO is stopped. When the LO stops, it is lowest 5 to 12 ns later, stays below 0.5 V for up to 40 ns (ss_cold, low-noise mode), and comes within 2 mV of its stopped value in 65 to 150 ns; the stopped value lies 1 to 4 mV below the running one. A restart gives the mirror image: a rise of the same size, to 0.851 V at ss_cold in low-noise mode, gone within the settling times of the table. Both stops read alike, as the symmetry of the core says they should. Both excursions are deeper in low-noise mode and at the ss corners. The runs fit a rise of the units' mean current when the source switches stop toggling, which the PMOS sources meet only once the CMFB loop has moved PG; this reading was not tested further. The gain after a restart is within 0.005 dB of the running gain everywhere.

.. figure:: ../if_output_time.png

   IF output OUTP - OUTN and the common mode (mean over one LO period) through both stops, from the schematic, tt, low-power mode: lo_stopped run of build/records/abnormal. The shaded spans are the stops.

IREF absent, then restored
--------------------------

The bench ``benches/iref_absent.sp`` (post ``jujam/post_iref_absent.py``) holds IREF at 0 for 1.5 us with the LO and the 10 mV tone running, then ramps it to 10 uA over 100 ns and runs to 6.5 us. An ammeter in series with IREF gives the return: the instant IREF reaches 1 % of its final value, 1 ns into the ramp. A second run in each mode holds IREF throughout and gives the running common mode and gain at the same step. The state without IREF is the mean over the last microsecond before the return; the supply current includes the LO drivers.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - OUTP and OUTN without IREF (V)
     - Supply without IREF (uA)
     - Lowest common mode after the return (V)
     - Settling (us)
     - Gain after settling (dB)
     - Running gain (dB)
     - Change (dB)
   * - tt
     - LP
     - 1.345
     - 472
     - 0.128
     - 2.47
     - 11.372
     - 11.665
     - -0.29
   * - tt
     - LN
     - 1.346
     - 1269
     - 0.181
     - 2.68
     - 11.788
     - 12.001
     - -0.21
   * - ss_cold
     - LP
     - 0.645
     - 420
     - 0.057
     - 2.31
     - 12.011
     - 12.303
     - -0.29
   * - ss_cold
     - LN
     - 0.699
     - 1132
     - 0.013
     - 2.48
     - 12.625
     - 12.837
     - -0.21
   * - ss_hot
     - LP
     - 1.245
     - 436
     - 0.103
     - 2.17
     - 9.224
     - 9.391
     - -0.17
   * - ss_hot
     - LN
     - 1.243
     - 1178
     - 0.068
     - 2.43
     - 9.714
     - 9.816
     - -0.10
   * - ff_hot
     - LP
     - 1.450
     - 522
     - 0.432
     - 2.12
     - 10.054
     - 10.295
     - -0.24
   * - ff_hot
     - LN
     - 1.450
     - 1422
     - 0.526
     - 2.30
     - 10.415
     - 10.580
     - -0.17

Without IREF the units and the CMFB tail carry no current. At tt, ss_hot and ff_hot both outputs sit within 7 mV of VDD. At ss_cold they rest at 0.64 to 0.70 V instead: with every bias current off only leakage holds them, so where they rest follows the corner. The supply current is then mostly the LO drivers', the segment's path toggling as well in low-noise mode. When IREF returns, the common mode first falls far below 0.5 V (to 13 mV at ss_cold in low-noise mode), then climbs back and settles in 2.1 to 2.7 us. The gain is then still 0.1 to 0.3 dB short of its running value. Read from 300 ns windows along a scratch run of the same deck at tt in low-power mode, with IREF restored at 3 us, the shortfall falls with a time constant of about 0.55 us and is within 0.1 dB about 3 us after the return. That time constant fits VB, which sets the units' current: it charges through the 33 kohm filter and the 20 kohm bias resistors into the VB and coupling capacitors, about 10 pF in all. VB was not probed.

Large RF input
--------------

The bench ``benches/compression.sp`` (post ``jujam/post_compression.py``) drives the 910 MHz tone from the 200 ohm source as a staircase of peak differential EMF. It holds 10 mV (-42.04 dBm available) for 600 ns and reads the small-signal gain over 300 to 600 ns, as the conversion bench does. Then it steps every 250 ns from -40 to 0 dBm, in 1 dB steps from -20 to -12 dBm and in 2 dB steps elsewhere, and reads each step over its last 200 ns. At 8.1 us it drops back to 10 mV. The available power is V_emf^2/(8 x 200 ohm). The post checks the source's level in every window against the staircase to 0.05 dB, and the settling check up to the first step 1 dB down, on which the compression point rests. The compression point is interpolated linearly, in dB against dBm, between the two steps about 1 dB down. The RF at the pins stays within 0.03 dB of a fixed fraction of the EMF at every level (the figures pin_spread_lp_db and pin_spread_ln_db), so the input network does not compress.

After the drop, the recovery is the gain in the 300 ns after the common mode settles, less the small-signal gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Small-signal gain (dB)
     - 1 dB compression point (dBm)
     - Loss at 0 dBm (dB)
     - Common mode farthest from 0.65 V, sweep and drop (V)
     - Settling after the drop (ns)
     - Recovery (dB)
   * - tt
     - LP
     - 11.661
     - -15.94
     - 15.6
     - 0.932
     - 180
     - +0.032
   * - tt
     - LN
     - 11.997
     - -15.11
     - 12.8
     - 1.125
     - 401
     - +0.017
   * - ss_cold
     - LP
     - 12.300
     - -16.99
     - 17.3
     - 0.457
     - 64
     - +0.041
   * - ss_cold
     - LN
     - 12.835
     - -16.75
     - 14.2
     - 0.992
     - 191
     - +0.028
   * - ss_hot
     - LP
     - 9.388
     - -15.48
     - 15.3
     - 0.487
     - 80
     - +0.032
   * - ss_hot
     - LN
     - 9.818
     - -14.82
     - 11.8
     - 0.994
     - 211
     - +0.011
   * - ff_hot
     - LP
     - 10.291
     - -15.14
     - 13.7
     - 1.114
     - 254
     - +0.030
   * - ff_hot
     - LN
     - 10.576
     - -13.18
     - 11.0
     - 1.229
     - 390
     - +0.045

At tt the gain falls like this, in dB below the small-signal gain:

.. list-table::
   :header-rows: 1

   * - Available power (dBm)
     - -40
     - -30
     - -24
     - -20
     - -18
     - -17
     - -16
     - -15
     - -14
     - -12
     - -10
     - -6
     - 0
   * - LP
     - 0.00
     - 0.02
     - 0.09
     - 0.23
     - 0.43
     - 0.64
     - 0.97
     - 1.41
     - 1.94
     - 3.21
     - 4.74
     - 8.46
     - 15.62
   * - LN
     - 0.00
     - 0.02
     - 0.08
     - 0.22
     - 0.39
     - 0.53
     - 0.74
     - 1.03
     - 1.42
     - 2.46
     - 3.79
     - 7.03
     - 12.78

At ss_cold in low-power mode the two-tone IIP3 is -4.54 dBm (run a7 of the Two-tone records), which for a cubic would put the 1 dB point near -14.1 dBm; this run reads -16.99 dBm, about 3 dB earlier. Past -20 dBm the loss grows faster than the square law of a cubic term. At -16 dBm at tt in low-power mode the IF output is already about 0.68 V peak differential, 0.34 V on each output around 0.67 V, which leaves the PMOS sources and the units little headroom; these runs do not separate that from the transconductors' own compression. Low-noise mode compresses 0.2 to 2 dB later than low-power mode.

From 0 dBm the mixer comes back. After the drop the common mode swings up, past 0.8 V at every corner in low-noise mode and at tt and ff_hot in low-power mode, to 1.229 V at ff_hot in low-noise mode. It settles within 400 ns, and the gain at 10 mV is then within 0.05 dB of its value before the sweep. During the sweep itself the common mode leaves 0.5 to 0.8 V only from -6 dBm up, to 0.455 V at the lowest and 0.899 V at the highest, and not at all at ff_hot in low-power mode. No row holds either.

Failures
--------

lo_stopped_vcm is missed at ss_cold and ss_hot. When the LO stops, the common mode falls to 0.380 V at ss_cold and 0.440 V at ss_hot in low-noise mode, and to 0.469 V at ss_cold in low-power mode, against the specification's 0.5 V. It is a dip below 0.5 V of at most 40 ns at each stop, not a new steady state: the common mode then holds within 4 mV of its running value until the restart, and the gain after the restart is unchanged.

A scratch copy of the ss_cold deck in low-noise mode, with 0 V sources in the core's output leads and a 20 ps step to 100 ns after the first stop, shows why. While the LO runs, the source nodes spend part of each period in their edges and sit at 0.66 V on average, and the core draws 556 uA. Held with pair A on, it draws 734 uA within 1 ns. The PMOS sources still give what PG set for the running mixer, so the outputs lose about 180 uA until the CMFB loop lowers PG from 0.296 to 0.233 V. The common mode falls to 0.387 V in 5 ns and climbs back at the loop's rate, to 0.504 V 40 ns after the stop. At the restart the core's current falls again by the same amount, which is the rise to 0.851 V. A faster CMFB loop or sharper source-node edges would shrink both. A hand estimate bounds the first. The outputs hold about 1.2 pF of common-mode capacitance, so the 180 uA step spends the 0.11 V of margin at ss_cold in under 1 ns, while the CMFB loop drives about 7 pF of PMOS gate area on PG and crosses near 5 MHz there. Holding the dip with capacitance alone would take tens of pF. So the dip can be removed only in the core, by keeping its current the same with the LO running and stopped. Five LO paths that do that were tried (Design notes, section LO path at 2 GHz and at an LO stop). The best, with every PMOS ahead of the source switches doubled and the last drivers' NMOS at 4 and 8 um, holds the common mode at 0.518 V or more at every locked corner through this record, but the core then draws more current while the LO runs, and the two-tone IIP3 at ss_cold falls to -5.87 dBm, below the project's -5 dBm. Taking the units' current back restores the IIP3 and costs the 0.33 dB of gain at ss_hot that the conversion with wiring resistance needs. The row stays missed, with these attempts named in ``signoff/pending``.

p1db is missed at tt and ss_cold: -15.94 dBm at tt in low-power mode, -16.99 and -16.75 dBm at ss_cold, against -15.6 dBm. The limit is what the specification's IIP3 implies for a cubic, and the mixer compresses earlier than a cubic, as the Large RF input section shows. The specification itself sets no compression point.

A scratch copy of the compression deck at ss_cold in low-power mode, with the internal nodes saved, shows where it compresses. At -16 dBm each output swings from 0.265 to 0.948 V. At the bottom the units' drains sit 0.25 V above their sources while their gates peak at 0.90 V, and at the top the PMOS sources keep only 0.205 V from source to drain, so both ends are near the edge of saturation. Three attempts each freed one end, in scratch copies of the compression deck at ss_cold with one change each, run once, and a fourth combined them:

.. list-table::
   :header-rows: 1

   * - Change
     - Small-signal gain, LP (dB)
     - p1db, LP (dBm)
     - p1db plus gain (dBm)
   * - none (reads as this record)
     - 12.30
     - -16.99
     - -4.69
   * - 1: the PMOS sources' degeneration halved, to about 0.25 kohm
     - 12.28
     - -16.80
     - -4.52
   * - 2: PMOS sources of 153/1.5 um in place of 102/1.5 um
     - 12.25
     - -16.74
     - -4.49
   * - 3: units of 18 fingers of 1 um at 120 uA, with a 1.5 um replica finger
     - 13.38
     - -17.64
     - -4.26
   * - 1, 2 and 3 together, with the load units at 5.04 um in place of 5.7 um to give back gain
     - 12.59
     - -16.63
     - -4.04

Each change gains 0.2 to 0.4 dB at the output, and the swing at the other end then sets the compression. All three together gain 0.65 dB there, which at the design's 12.30 dB of gain would still put p1db near -16.3 dBm. Meeting -15.6 dBm at 12.3 dB of gain would take about 1.4 dB more output swing from the 1.25 V supply, or 1.4 dB less gain at ss_cold. The gain at ss_hot is 2.9 dB lower on the schematic and has 0.79 dB over the specification's 8 dB on the extracted core (0.06 dB with wiring resistance), so it can't give 1.4 dB. The row stays missed, with these attempts named in ``signoff/pending``. An LO path that switches faster lowers p1db further (-17.72 dBm at ss_cold with path 2 of the Design notes' section LO path at 2 GHz and at an LO stop).

No row holds the common mode after an LO restart, during the recovery from IREF absent or during the compression sweep, and there it leaves 0.5 to 0.8 V: up to 0.851 V after a restart at ss_cold in low-noise mode, down to 13 mV as IREF returns, and up to 1.229 V after the drop from 0 dBm. It is recorded in the tables above.
