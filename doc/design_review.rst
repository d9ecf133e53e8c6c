Design review
=============

The plan of JUJAM was reviewed before design work by reviewers who had no part in it, and again after a second reading of the plan and the specification. The first cut was then reviewed from its netlists and runs (R11 to R13), its changed plan by hand (R14 to R18), and the plan as changed for the LO path, the IIP3 and the CMFB loop by one fresh reviewer given only the specification and that plan (R19 to R25). The signed-off design was then read again from its netlists, layout and records, with its benches rerun outside CI (R26 to R31), and the plan as changed for the whole mixer drawn and the I/Q pair was reviewed by one fresh reviewer by hand (R32 to R35, and part of R31). R32 and R35 belong to the I/Q pair and are pending until that work. R33 is covered by the drawn assembly, and the part of it that signoff can't serve stands in ``signoff/pending``. Each case below was worked by hand from the plan. The table gives the failing case, its severity, the fix now in the design, and the run or test that covers it. A case marked pending has no covering run yet, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The NF recipe counted the bias resistors' gate noise at 10 MHz, where Cc is about 4 kohm, so Rb's noise read 8 to 11 times the source's. The mixer chops gate noise at 10 MHz away. Low-noise NF read 16.9 dB at ss_hot.
     - blocks nf_ln
     - The input network is left out of the 10 MHz sum. Its gate noise comes from a second ``.noise`` at 910 MHz as the ratio N_in, weighted like the source term.
     - noise bench (prints n_in_lp and n_in_ln); ``tests/test_noise.py``
   * - R2
     - A transmission gate at the common mode in the low-noise branch stays off at ss, 1.25 V, 0 C under body effect, so the branch floats and the gain step reaches 8 to 9.5 dB.
     - blocks gain_step
     - One nfet_01v8_lvt switch with its body on the branch, gate to VDD in low-noise mode.
     - gain_step at every corner; the project row load_ratio on the cmfb bench
   * - R3
     - Miller capacitors from each output to PG load the differential outputs, which puts the low-power pole at 21 to 33 MHz and costs up to 0.85 dB.
     - margin on gain_lp, gain_step
     - The Miller capacitor runs from the centre tap CT to PG, with R_L/4 as its nulling resistor. Each output node is held to 0.8 pF.
     - pm_lp and pm_ln at every corner; gain_lp and gain_ln on the conversion bench
   * - R4
     - The gain budget left out rds. An lvt unit at L = 0.35 um has about 43 kohm, which costs 1.6 dB and puts ss_hot with res low near 7.3 dB.
     - blocks gain_lp, gain_ln
     - Units are L = 0.5 um, with the output resistance budgeted, and 11.5 dB at tt is the design target.
     - gain_lp and gain_ln at ss_hot; the rds found is in the design notes
   * - R5
     - The dynamic power of source nodes, switch gates, NOR2s and buffers was left out of the low-power budget.
     - margin on power_lp, power_ln
     - Each switched node is counted as C V^2 f plus 10 %.
     - power_lp and power_ln at tt
   * - R6
     - Quoting IIP3 as V_pin^2/(2 x 200 ohm) reads 6 dB above the source's available power, because the input is unterminated.
     - could hide a miss of iip3_lp, iip3_ln
     - IIP3 is quoted as V_emf^2/(8 x 200 ohm).
     - ``tests/test_model.py``: a cubic whose IIP3 was worked by hand reads 5.23 dBm as available power and 11.25 dBm as pin power, and the test fails unless they differ by 6.02 dB
   * - R7
     - The corners missed the CMFB phase-margin worst case (ss, 1.25 V, 0 C, cap low) and the highest PG (ff, 1.45 V, 70 C).
     - margin on pm_lp, pm_ln
     - ss_cold has cap low and ff_hot is a locked corner.
     - pm_lp and pm_ln at ss_cold and ff_hot
   * - R8
     - The CMFB tail had 0.04 to 0.07 V of headroom at ss_cold with VCM at 0.60 V, and pfet_01v8 sources needed more Vsg than 1.25 V leaves.
     - margin on vcm_lp, vcm_ln, start-up
     - VCM is 0.5 VDD, the input pair is long-L lvt in weak inversion, and the sources are pfet_01v8_lvt.
     - vcm and start-up rows at ss_cold; the cmfb bench prints the tail Vds
   * - R9
     - 30 mV at 200 uA is 150 ohm, so g1 R_sw,on was 0.15, not 0.1, and about 0.2 at ss_hot.
     - minor, margin on IIP3
     - R_sw,on at most 100 ohm at tt, g1 R_sw,on at most 0.15 at every corner.
     - the model bench prints R_sw,on and g1 R_sw,on: 50 to 84 ohm and 0.054 to 0.082 over the locked corners (Model records)
   * - R10
     - CI time left out the planted faults and the repeat of the conversion transients in the model check.
     - CI time
     - Faults are aimed at the cmfb bench and the model bench, the conversion bench and the model check step at most 20 ps, and the CI log prints the time of each configuration.
     - the CI log
   * - T0
     - NF referred to the source at the corner temperature reads about 0.7 dB low at 70 C (343 K): a printed 16.0 dB in low-noise mode is really 16.7 dB.
     - could hide a miss of nf_ln, nf_lp
     - The source term uses T0 = 290 K at every corner, and N_in is referred to a 290 K source, while the circuit stays at the corner temperature.
     - noise bench; ``tests/test_noise.py`` has a known case at 343 K
   * - R11
     - On the cmfb bench at ff, 1.45 V, 0 C with res and cap high, 30 mismatch samples gave a phase margin down to 47 degrees and a gain margin near 6.4 dB, with the crossing anywhere from 23 to 49 MHz. The nulling zero sat near the crossing, so \|T\| was nearly flat through unity.
     - blocks pm_lp at a crossing; margin on pm_lp
     - R_L/4 alone nulls a 1.17 pF Miller capacitor from CT to PG, and the CMFB tail is halved to about 4 uA. The crossing is near 6 MHz, a decade below the -180 degree point.
     - project rows gain_margin_lp and gain_margin_ln at every corner; the CMFB loop records and the Crossing records (worst 66.6 degrees and 12.9 dB over the crossings, 30 samples each)
   * - R12
     - Low-power mode took 1.18 mW at tt, 0.86 mW of it in the LO path, because the idle segment's NOR2 inputs made 40 of the 60 um of gate on DA and DB, toggling at 900 MHz.
     - margin on power_lp; the 0.8 mW budget
     - Each source switch has its own path: a small NOR2, two inverters and the switch inverter. The segment's NOR2 is held low by MODE_B with its PMOS on the VDD side, so no node after DA and DB toggles in the segment's path. The LO buffer is one inverter.
     - power_lp and power_ln at tt, and the stretch row power_lp_stretch (0.8 mW). With the same sizes as the first cut the schematic read 0.85 mW.
   * - R13
     - The two-tone IIP3 had no margin at ss_cold: -6.2 dBm in low-power mode against the specification's -6 dBm for the model.
     - blocks IIP3 on transistors
     - Units of 12 fingers of 1 um at 120 uA (more overdrive at nearly the same gm), 20 um base switches, and PMOS sources of 102/1.5 um. With 0.5 kohm of degeneration added to the PMOS sources for noise, the worst two-tone IIP3 is -4.92 dBm (LP, ss_cold, run a8, with the load raised to 3.3 kohm units for the contact resistance of R22).
     - ``make two-tone``; the Two-tone records (three recorded attempts). The model's IIP3, with the drain terms added to eq. 14, reads 0.7 to 2.9 dB above the two-tone on the schematic and stands in ``signoff/pending`` as ``model_iip3_gap`` (Model records).
   * - R14
     - The gap between the two-tone and eq. 14 was not known, so sizing by eq. 14 alone could miss.
     - blocks R13's target
     - Found in scratch runs: the LO rate and the edge rate don't set it; about 1.6 dB of it is the output swing acting through the units' drains, which eq. 14 leaves out, and R_sw,on has an optimum. Every lever that keeps the output swing trades about 1.1 to 1.3 dB of IIP3 for each dB of gain. The model now carries the output swing as two drain terms, which lower its IIP3 by 1.8 to 2.8 dB.
     - Two-tone records, section What sets the IIP3; Model records, section Drain terms (CI run 5)
   * - R15
     - A model step that reads device currents fails on the extracted core, a model fault in the core never reaches a bench once the core is extracted, and a layout fault without a build leaves the clean GDS.
     - blocks the model bench and two faults
     - The layout fault's build reruns the layout script. The model's sweep reads the OUTN pin's current through a 0 V source against V(GP) - V(SA), both labelled nets. The model fault types the V_B replica's finger 10 um wide, in the bias block, which stays a schematic.
     - ``signoff/jujam_core.toml`` fault ``tests/faults/unit_drains_swapped.patch``, caught by lvs; the model bench on the extracted core in ``signoff/jujam.toml``, and its fault ``tests/faults/replica_finger_ten_wide.patch``, caught by iip3_lp
   * - R16
     - The 0.8 mW budget and the IIP3 margin pull against each other.
     - margin on power_lp, power_ln
     - Low-power mode is budgeted near 1.0 mW, with 0.8 mW as a printed stretch row. Every IIP3 attempt read power_lp and power_ln.
     - power_lp and power_ln at tt; power_lp_stretch; the Two-tone records
   * - R17
     - The extracted core runs several times slower than the schematic, so a conversion deck could pass its time limit and CI could pass 150 CPU-minutes.
     - CI time; a time-out fails rows
     - One extracted conversion run at tt was timed first (8 min 19 s wall at tt with the first drawn core, ``time signoff sim signoff/jujam.toml conversion --corner tt``, against 1 min 40 s on the schematic). The core's configuration runs an LP-only deck, and the conversion bench has ``minutes = 30``.
     - the CI log's time for each configuration; README
   * - R18
     - A loop-margin mismatch row at tt alone passes the unmended loop.
     - could hide a miss of R11
     - pm_lp_mismatch and pm_ln_mismatch run 30 samples at ff_hot moved to 0 C, where the phase margin is lowest.
     - those rows; the Crossing records
   * - R19
     - With the wider units gone, gain_lp at ss_hot is about 0.3 dB above 8 dB by hand, and the extracted core may lose more.
     - margin on gain_lp
     - Kept: a larger R_L adds gain but costs IIP3 at ss_cold at the same rate as the other levers (R14). The schematic reads 8.93 dB at ss_hot.
     - gain_lp on the extracted core at every corner (8.31 dB at ss_hot in CI's ``signoff run signoff/jujam.toml`` and ``signoff/jujam_core.toml``)
   * - R20
     - Every unit's current follows one replica finger of 0.5 um^2, so its mismatch (about 7 % sigma by hand) moves the whole gain, which only the cmfb bench samples.
     - margin on gain_lp
     - Checked before any change: 30 fixed-seed samples of the low-power conversion at ss_hot.
     - ``signoff sim records/crossings.toml conversion_lp --corner ss_hot --samples 30`` on the schematic: 8.41 to 9.08 dB, sigma 0.17 dB, on the design before the PMOS degeneration
   * - R21
     - The plan's power lines still had the first cut's switch and core figures, and the schematic may miss junction and wiring capacitance.
     - margin on power_ln
     - The extracted core gives the wiring; power_lp and power_ln are read on it.
     - power_lp and power_ln at tt on the extracted core (1.27 mW and 3.31 mW in CI run 5, against 0.97 mW and 2.63 mW on the schematic)
   * - R22
     - The base units can't share one centroid as four 12-finger blocks, and the long source buses add resistance that a capacitance-only extraction doesn't show, which could cost about 1 dB of IIP3.
     - margin on IIP3; the layout
     - Each unit is drawn as two half-units in a two-row array whose second row is the first reversed, so all twelve units share the array centre. The first layout, extracted with resistance, lost 0.47 dB (LP) and 0.66 dB (LN) of static gain at ss_hot in scratch AC runs, most of it in the licon contacts at each finger, not in the buses. The source buses went to 1.0 um and the outer VSS rails to 2.0 um, and the load units to 3.3 kohm, which adds 0.5 dB of gain. The conversion with resistance still missed, so the supply columns got via arrays where they land, and the VDD line from the pin went from 0.6 to 2.0 um (Design notes, section Contact resistance of the drawn core).
     - ``make resistance``: the static gain with resistance is 0.38 dB (LP) and 0.50 dB (LN) below the capacitance-only core at ss_hot, and on the final layout 0.33 and 0.38 dB at ss_hot and 0.38 and 0.43 dB at ss_cold, and gain_lp on the capacitance-only core is 8.79 dB there (``signoff sim signoff/jujam.toml conversion --corner ss_hot``). ``make resistance-conversion``: the conversion bench's low-power deck on the core extracted with resistance reads gain_lp 7.83 dB at ss_hot with the load raise alone, 7.99 dB with the via arrays, and 8.06 dB with the wider VDD line as well, against the specification's 8 dB, where the capacitance-only core reads 8.79 dB (``signoff sim signoff/jujam_core.toml conversion --corner ss_hot``). A scratch copy of that deck with MODE high reads gain_ln 8.43 dB with resistance at ss_hot. The IIP3 with resistance is not measured.
   * - R23
     - The CMFB break at CMFB-PG leaves a local loop through the PMOS gates closed, which by hand has a complex pole pair near 90 MHz with a damping factor near 0.5.
     - margin, seen by no row
     - Checked: a 5 uA common-mode current step into each output in low-noise mode peaks at 11 mV after 4 ns and settles with no undershoot at ss, 1.35 V, res and cap high, and at ff, 1.45 V, 0 C, res and cap high (scratch transients on the cmfb bench deck).
     - the scratch step transients described here; no row
   * - R24
     - The source-node edge stands in for tau_sw and overstates it, which makes the NF estimate read 0.1 to 0.3 dB low rather than high.
     - minor, margin on nf_lp
     - Kept as the plan's recipe, with the bench printing the tau_sw it used. The margin of nf_lp at ss_hot is read with this in mind.
     - noise bench; listed: alpha from the pair current is not measured
   * - R25
     - The segment NOR2's inner node floats in low-power mode and is kicked by the LO through the DA gate's overlap, and an LO stopped with both phases low turns every pair off.
     - minor
     - The inner node is never driven, so it draws no supply charge. The datasheet says to stop the LO with LOP and LON complementary, as the start-up bench does.
     - start-up bench (LOP high, LON low)
   * - R26
     - The gain has no margin at ss_hot once the drawn wiring's resistance and mismatch are both counted. Eight fixed-seed samples of the low-power conversion on the extracted core at ss_hot read 8.64 to 9.08 dB (nominal 8.79 dB), and with resistance the nominal read 8.06 dB, so the lowest sample falls near 7.9 dB. One replica finger set every unit's current, and a fixed bias current into a corner-varying load spread the gain by 2.65 dB (LP) and 2.81 dB (LN) over the locked corners.
     - blocks gain_lp over mismatch with the drawn wiring
     - The V_B generator feeds eight replica fingers from a Widlar source on IREF, whose current rises where the mobility and the poly resistor fall, through a 1:16 PMOS mirror (Design notes, section Gain spread from a fixed bias). On the extracted core the low-power gain at ss_hot rises from 8.79 to 9.21 dB, and the spread falls to 1.83 dB (LP) and 1.84 dB (LN) (CI run 7). The worst of 30 samples reads 9.06 dB (LP) and 9.47 dB (LN) from the model in CI, and 8.95 dB (LP) from the transistors outside CI. With resistance the nominal reads 8.50 dB (LP) and 8.84 dB (LN).
     - Locked rows gain_lp_mismatch and gain_ln_mismatch (the model_gain bench, 30 samples at ss_hot, in CI); ``make gain-mismatch`` and ``make resistance-conversion`` outside CI (Model records, section Gain over mismatch)
   * - R27
     - The two-tone IIP3 was not converged at the default relative tolerance of 1e-3: its two IM3 products differed by up to 1.2 dB, and the figure moved by up to 0.7 dB against a run at 1e-5. The project's -5 dBm target was missed at ss_cold on the extracted core once converged (-5.01 dBm LP, -5.30 dBm LN).
     - could hide a miss of the project's IIP3 target
     - The two-tone bench sets ``reltol=1e-5`` and a 10 ps step, and its post script fails a run whose two IM3 products differ by more than 1 dB. Every two-tone record was remade with it.
     - Two-tone records, at the four locked corners in both modes, on the schematic and the extracted core (worst -4.85 dBm, LN at ss_cold, extracted); ``tests/test_two_tone.py``
   * - R28
     - The model's IIP3 read 3.0 to 3.2 dB above the converged two-tone at ss_cold on the extracted core, so the specification's IIP3 row was judged by a figure that was too high.
     - could hide a miss of iip3_lp and iip3_ln
     - A fourth attempt adds the pairs' coefficients through the LO cycle (from core transients at four gate offsets) and the cubic of the output node (the IF load's and the units' own, from DC sweeps) to eq. 14 and the drain terms.
     - Model records, section IIP3 against the converged two-tone: the model reads 0.21 to 0.93 dB above the extracted core's two-tone at every locked corner in both modes
   * - R29
     - Drawing the core added 0.30 mW in low-power mode at tt, nearly all of it on the LO path.
     - margin on the 0.8 mW budget
     - power_lp at tt is held at 1.40 mW at most. The tracking bias draws 91 uA at tt against 30 uA. The LO buffers sit beside the core's ends and drive its gate columns over 23.3 um of met4, 2.6 fF a side in the assembly's extraction.
     - power_lp at tt with every block extracted (CI run 10: 1.321 mW), and on the whole macro extracted (1.333 mW, ``signoff/jujam_mixer.toml`` in CI run 10)
   * - R30
     - The four rows for which out_of_reach was asked are the project's own rows, not the lock's.
     - minor
     - The lock is unchanged. The rows stay listed in ``signoff/pending`` with their best figures.
     - ``signoff/pending``
   * - R31
     - A planted circuit fault whose patch edits only a drawn block's schematic reaches no bench, and with a replica of several fingers one finger typed 10 um wide only halves the unit current.
     - blocks the faults check once the blocks are drawn
     - The model fault types the shared width of all eight replica fingers as 10 um for 1.0 um, which cuts the unit current about tenfold. Each planted circuit fault patches its block's schematic and its layout script alike, and the faults check rebuilds the drawn block before it runs.
     - The faults check of ``signoff/jujam.toml`` on the drawn blocks (CI run 10): the CMFB fault caught by vcm_lp, the model fault by iip3_lp
   * - R32
     - A deck that holds the LO by holding the divider's clock leaves the latches metastable at the operating point.
     - blocks the I/Q pair's noise and IRR rows
     - Pending: the latch nets get ``.nodeset`` in every such deck, and its post script checks the held phases.
     - Pending, with the I/Q pair
   * - R33
     - Once every leaf is drawn, the nets between blocks carry no wiring.
     - margin; could hide a miss of lo_quadrature
     - ``layout/jujam_mixer.py`` draws the wires, and ``signoff/jujam_mixer.toml`` simulates the whole macro extracted, wires included. Their capacitances can't go into the parent netlist, because signoff's LVS refuses ideal elements under the assembly's cell, so they are listed in the README (section Wires between blocks) and the item stays in ``signoff/pending`` with a reason that starts with 'tool:'.
     - gain_lp on the whole macro extracted, 9.19 dB at ss_hot (``signoff/jujam_mixer.toml`` in CI run 10); the wire loads in the parent netlist are pending (jujam_mixer_wire_loads)
   * - R34
     - A section's mean current at 2 % sigma takes about nine replica fingers at about 0.12 mW.
     - margin on power_lp
     - Eight replica fingers, with the gain margin from the tracking bias. The section current's sigma is 3.1 % at ss_hot (see Model records, section Gain over mismatch), above the 2 % budget, because the feed mirror and the Widlar source add their own mismatch; the gain rows over mismatch are met.
     - power_lp at tt; the gain rows over mismatch
   * - R35
     - The I/Q pair's second path loads the RF pins, which costs about 0.3 dB of NF at ss_hot.
     - margin on iq_nf_lp
     - Pending, with the I/Q pair.
     - Pending, with the I/Q pair
   * - R36
     - The LO range came from the schematic; the drawn macro stops converting at 1.3 GHz (ss_cold) and 1.7 GHz (ss_hot). No power-up time was given.
     - misleads a user
     - 900 MHz only; allow 4 us after power-up.
     - Scratch runs; start-up bench
