Design notes
============

These notes keep each design failure met while building JUJAM, with its cause and fix. Figures are from the schematic. A scratch run is plain ngspice outside signoff, and a bench run is ``signoff sim signoff/jujam.toml BENCH --corner CORNER``.

Note that signoff runs ngspice with ``ngbehavior=hsa``, and plain ngspice does not. The MOSFET currents differ between the two by up to 15 %, so a scratch run needs ``set ngbehavior=hsa`` in its ``.spiceinit`` before its figures can be compared with a bench run.

Slow final LO gates
-------------------

The first core had NOR2 gates with 8 um series PMOS driving the 42 um gate of a base source switch. Their output rose in 345 ps at tt, and the source nodes SA and SB switched in about 80 ps against the 60 ps budget. The NOR2 PMOS were doubled to 16 um (32 um in the segment) and the NMOS to 4 um, and the last LO buffer stage grew to 10/20 um to drive the 60 um of NOR2 gates. SA then rose in 59 ps and fell in 56 ps at tt (scratch run of the core with a stand-in load).

Unit current above ten times IREF
---------------------------------

The bias replica is one 2 um finger of a ten-finger unit, so each unit should carry 100 uA. A scratch run without ``ngbehavior=hsa`` gave 118 uA at tt, and the bench runs give 103 uA, inside the 100 to 130 uA budget. In the scratch run gm was 1.46 mS, rds 44 kohm and R_sw,on 77 ohm, so g1 R_sw,on was 0.11. With the IF load in place, rds of a unit and of its PMOS source are 63 and 78 kohm at tt, together 35 kohm or 5.8 R_L/2, which meets the output-resistance budget (operating point of the cmfb bench's tt deck, rerun with a print of gds).

Source-node edge at ss_cold
---------------------------

In a scratch run at ss, 1.25 V, 0 C the source node rose in 126 ps and fell in 98 ps, against the 100 ps budget. The slow side is the PMOS of the source switch, whose gate is pulled down by the NOR2's NMOS. The noise bench at ss_cold, which reads each edge's end levels a quarter LO period from its middle so that the overshoot above VDD does not count, gives tau_sw of 94 ps. The sizes were kept.

CMFB phase margin with R_L/4 as the nulling resistor
----------------------------------------------------

With the Miller capacitor on the centre tap through R_L/4 alone, the best margin found in scratch runs was 61 degrees at 19.6 MHz at tt, because the zero sat above 100 MHz. Two more 3 kohm units in series with the capacitor bring the zero near 30 MHz, and the margin is 74 degrees at 27 MHz (cmfb bench, tt). They carry no DC current and put no load on the differential outputs.

CMFB gain margin with the zero at the crossing
----------------------------------------------

With 0.59 pF of Miller capacitance behind three 3 kohm units, the zero sat near the 27 MHz crossing and |T| stayed nearly flat through unity. The phase reached -180 degrees at 70 to 100 MHz, where |T| was only 8.4 to 11.1 dB below one at the locked corners (``signoff sim signoff/jujam.toml cmfb --corner CORNER`` at each corner, with the earlier IF load). At ff, 1.45 V, 0 C with res and cap high, 30 samples gave a phase margin as low as 47.0 degrees and a gain margin as low as 6.4 dB in low-power mode, both at sample 27, with the crossing anywhere from 22.7 to 48.5 MHz (``signoff sim records/crossings.toml cmfb --corner ff_cold_high --samples 30`` with the earlier IF load).

The frequency where the phase reaches -180 degrees is set by the capacitance at PG and the outputs and by the resistance between CT and the capacitor, and |T| there scales with the amplifier's gm and that resistance. The two extra units were removed, so R_L/4 alone nulls the capacitor and the zero sits near 50 MHz by hand. The CMFB tail was halved to W = 1 um (4.1 uA at tt), which halves the gm of the input pair in weak inversion and gains 6 dB of gain margin, and the capacitor grew to 1.17 pF. The crossing is now near 6 MHz, a decade below the -180 degree point, and the tail has 30 mV more headroom at ss_cold (0.154 V against 0.124 V in low-power mode, from the same bench). Over the locked corners and the crossings, each with 30 samples, the phase margin is at least 76.8 degrees and the gain margin at least 14.8 dB (CMFB loop records).

The loop change leaves the differential path alone. At ss_hot the conversion gain is 9.94 dB in low-power mode and 10.47 dB in low-noise mode, with a step of 0.53 dB, against 9.94 dB, 10.48 dB and 0.54 dB with the earlier IF load (``signoff sim signoff/jujam.toml conversion --corner ss_hot``).

CMFB reference disturbed through the input pair
-----------------------------------------------

Without decoupling, the tail moved the VCM divider through the reference device's Cgs, and the loop lost about 18 degrees of margin in scratch runs. Each half of the 150 kohm divider now has 0.5 pF MIM to its rail, which keeps the node at 0.5 VDD.

Low-noise load switch at L = 0.15 um
------------------------------------

An nfet_01v8_lvt switch at L = 0.15 um has a threshold of 0.65 V at ss_cold, which leaves it nearly off with the common mode at 0.625 V. At L = 0.35 um the threshold is lower, and a 60 um switch has R_on of 361 ohm at ss_cold and 159 ohm at tt (scratch runs). Its body sits on its OUTP-side terminal in an isolated p-well. Note that this junction forward-biases in low-power mode only if OUTN falls about 0.5 V below OUTP.

Planted CMFB fault voided the run
---------------------------------

With the CMFB inputs swapped, the loop latches with both outputs near a rail, and its loop gain never reaches one. The post script first failed the whole run there, so signoff dropped the deck's common-mode figures as well and read vcm_lp as not measured. The post now leaves out the margin figures of a loop gain that has no unity crossing, and still fails on a missing or garbled file. The margin rows then read as not measured, and vcm_lp is missed with its value (0.118 V at tt).

Noise analysis in ngspice-45
----------------------------

Two bench failures were met in the noise bench. ``.noise`` does not run while a ``save`` list is set, so the deck clears it with ``delete all`` first. ``set noise_detail`` has no effect, and device contributions appear only when ``noise`` is given its last argument (points per summary). Those contributions are in V/sqrt(Hz), and the post script squares them.

Wire-load capacitors left in the drawn core's schematic
-------------------------------------------------------

The first LVS of the drawn core (``signoff run signoff/jujam_core.toml --only lvs``) failed before any matching, with "the schematic holds ideal elements, which can't be drawn: cw_na, cw_nb, ...". The twelve ``cw_*`` wire estimates in ``spice/jujam_core.spice`` have no layout counterpart. They were deleted, since the extraction now gives the wiring (502 fF in all on the present layout, from the pex check of the same configuration), and LVS then matched 54 devices and 9 ports.

Source-node edge slowed by the drawn wiring
-------------------------------------------

The noise bench at tt gives tau_sw of 50 ps on the schematic, which no longer holds wire estimates, and 78 ps on the first drawn core (``signoff sim signoff/jujam.toml noise --corner tt``, with and without ``--schematic``). With the extracted capacitors moved off the nets one group at a time (scratch extractions run through the same bench), those on SA, SB, SAS and SBS alone add 18 ps, and those on the switch gates NA to NBS alone add 11 ps. Each source node carries about 28 fF of wiring, spread over VSS, VDD, the other source buses, the outputs and the inputs, because its bus runs from the switch to the array centre. Narrower source buses, contact regions of 0.29 um as in the kit's area formula, and the driver-to-switch column moved into the gap between the NMOS and PMOS groups brought tau_sw only to 74 ps. These runs were on the core before the IIP3 attempts, with 14 um switches. With 20 um switches and the 5/10 um last drivers of that time, the extracted core gave tau_sw of 62 ps at tt and 103 ps at ss_cold (``signoff sim signoff/jujam.toml noise --corner tt,ss_cold,ss_hot,ff_hot``), just over the 60 and 100 ps budgets. The budgets are the plan's, not rows, and the gain and NF rows are read on the extracted core, so those sizes were kept. The LO path was resized later (section LO path at 2 GHz and at an LO stop).

LO path stopped at ss_cold by the drawn wiring
----------------------------------------------

On the first drawn core, gain_lp read -35.9 dB at ss_cold (``signoff run signoff/jujam_core.toml``), while tt gave 11.7 dB. On the present layout the same run gives -31.5 dB at ss_cold, and ``signoff sim signoff/jujam.toml conversion --corner ss_cold`` gives gain_lp of -31.5 dB and gain_ln of -11.5 dB. A scratch run of the same deck with the source nodes and LO nets saved showed DA and GA switching, FA rising to only 0.40 V in each half period, and NA and SA standing still. The base path's NOR2 and first inverter have no margin at ss, 1.25 V, 0 C: on the schematic, 4 fF added on GA and FA, with 4 fF from FA to NA, stops the path in the same way (scratch run). The drawn core puts about 4 fF on GA and 5 fF on FA. Part of it was Miller coupling, because each inverter's input and output tracks lay side by side (1.6 fF from FA to GA and 2.0 fF from FA to NA). The tracks were reordered and FA now leaves by the rail side, which cut those couplings to 0.3 and 0.4 fF, but the path still stops at ss_cold. With the base NOR2 and first inverter doubled to the segment's sizes (NMOS 1 um, PMOS 4 um in two fingers; first inverter 2 and 4 um) in the schematic and the layout script, the extracted core switches fully at ss_cold in low-power mode (scratch run). In low-noise mode that is not enough: DA then peaks at 1.20 V and SAS stays low. With the LO buffer's inverter doubled as well (3 and 6 um), SA, SB and SAS all switch fully at ss_cold in low-noise mode (scratch run, 20 ns). The base NOR2 and first inverter then got twice their first sizes (NMOS 1 um, PMOS 4 um; 2 and 4 um), the segment's path kept twice the base's, and the LO buffer's inverter became 3 and 6 um. On the extracted core gain_lp was then 10.82 dB at ss_cold (``signoff sim signoff/jujam.toml conversion --corner ss_cold``).

Two-tone IIP3 set by the output swing
-------------------------------------

The first core with the gated LO path gave a two-tone IIP3 of -6.2 dBm in low-power mode at ss_cold, against the project's -5 dBm, while a quasi-static reading of eq. 14 gave about -3.4 dBm. Scratch runs showed that the LO rate and the source-node edges don't set the gap, and that about 1.6 dB of it comes from the IF swing on the units' drains. Units of 12 fingers of 1 um at 120 uA, 20 um switches and PMOS sources of 102/1.5 um give -4.31 dBm there (Two-tone records), at about 1.1 dB of gain.

PMOS sources at higher overdrive lost IIP3
------------------------------------------

PMOS sources of 45/1.5 um, meant to cut their noise, lowered the NF estimate from ``.noise`` by 0.46 dB in low-power mode at ss_hot, but the two-tone IIP3 fell from -4.42 to -5.36 dBm at ss_cold (run a3 of the Two-tone records). At the higher overdrive the sources come near the edge of saturation at the peaks of the IF swing. The sources went back to a low overdrive, at 102/1.5 um.

Extracted conversion past its time limit
----------------------------------------

The first run of the conversion bench on the extracted core at four corners at once stopped at its limit of 10 minutes at every corner (``signoff sim signoff/jujam.toml conversion --corner ss_cold,tt,ss_hot,ff_hot -j 4``), because the core's finger-by-finger netlist runs about five times slower than the schematic. The bench now has ``minutes = 30``, and the same command took 10 min 35 s of wall time with eight simulations on eight cores.

NF of the extracted core at its limit
-------------------------------------

On the extracted core the NF estimate from ``.noise`` read 19.94 dB in low-power mode at ss_hot, against the limit of 20 dB (``signoff sim signoff/jujam.toml noise --corner ss_hot``), and gain_lp read 8.22 dB there. About a third of the noise came from the PMOS current sources. With about 1 kohm of res_high_po in each source's lead, near 1/gm, the same run read 19.27 dB, but the two-tone IIP3 at ss_cold fell to -5.04 dBm (run a5 of the Two-tone records), because the 0.12 V drop takes headroom from the sources. Each source now has about 0.5 kohm there: the NF estimate is 19.40 dB at ss_hot on the extracted core (``signoff sim signoff/jujam.toml noise --corner ss_hot``) and the two-tone IIP3 is -4.55 dBm at ss_cold (run a6).

Noise bench stopped at ff in the cold
-------------------------------------

On the final design the noise bench gave no NF at ff, 1.45 V, 0 C with either passive setting (``make crossings``): its post script found the source resistors' noise, referred through the bench's gain, reading 276.0 K against the circuit's 273.1 K, outside its 1 % check. The two resistors' noise reached the outputs unequally. The low-noise branch switch of the IF load had its isolated p-well tied to its OUTP-side terminal only, so in low-power mode the off switch's gate capacitance (about 180 fF to MODE) hung on one side. The common-mode gain from each output's source to the outputs, about 5.3 V/V at 10 MHz, then differed by 1 % between the two sides, and 3.6 % of the common mode turned differential (a scratch AC run at ff, 1.45 V, 0 C, res and cap high: 0.19 V/V of common mode to differential, against 6.77 V/V of differential gain). The switch is now two halves in parallel, each in its own p-well with its body on its own source, on opposite sides. The same scratch run reads 4.5e-11 V/V of common mode to differential, and the noise bench reads 16.98 and 17.20 dB in low-power mode at the two passive settings (``signoff sim records/crossings.toml noise --corner ff_cold_high,ff_cold_low``, schematic, estimates from ``.noise``).

Contact resistance of the drawn core
------------------------------------

The core is simulated in CI from a capacitance-only extraction. The first layout, extracted with resistance by signoff (``parasitics = "rc"``), drew 23 uA less supply current in low-power mode at ss_hot, and its static gain with the LO held fell by 0.47 dB in low-power mode and 0.66 dB in low-noise mode (scratch operating-point and AC decks on the conversion bench's ss_hot set-up, with the core's netlist swapped). That operating point put the switch's VSS terminals 5.5 mV above the VSS pin and the units' sources 4 to 10 mV above the ideal source node. Shorting groups of the extracted resistors in scratch copies of the netlist showed where the loss sits. Shorting the VSS net or the four source nets each recovered about half of it. On the widened layout below, shorting only the resistors that join a device terminal brought the static gain within 0.03 dB of the capacitance-only core. Those resistors hold the licon contacts, which Magic's tech file rates at 185 ohm each on n-diffusion, so a 1 um finger edge with two contacts carries about 90 ohm, in series with each unit's source and each switch finger.

The source buses were widened from 0.4 to 1.0 um and the outer VSS rails from 0.6 to 2.0 um, which removes what the wiring itself cost but not the contacts, and adds about 0.03 mW in low-power mode at tt for the buses' capacitance. The static gain with resistance then still reads 0.38 dB (LP) and 0.50 dB (LN) below the capacitance-only core at ss_hot (``make resistance``). To restore the margin of gain_lp at ss_hot (8.28 dB on the capacitance-only core), every load unit went from 5.25 to 5.7 um (3.0 to 3.3 kohm), which adds 0.5 dB of gain in both modes. The two-tone IIP3 at ss_cold in low-power mode fell from -4.54 to -4.92 dBm for it (schematic, two-tone run a8), because the drains swing more.

The static gain did not tell the whole loss. The conversion bench's low-power deck on the core extracted with resistance (``make resistance-conversion``, 94 minutes of one core at ss_hot with 20 ps steps) reads 7.83 dB at ss_hot, below the specification's 8 dB, against 8.79 dB on the capacitance-only core (``signoff sim signoff/jujam_core.toml conversion --corner ss_hot``), and draws 1.009 mW against 1.075 mW. The 0.5 dB raise of the load covered the static loss only.

Scratch copies of that resistive netlist, each with one group of nets' resistors set to 0.01 ohm and run on the same deck at ss_hot, split the 0.96 dB (one run each):

.. list-table::
   :header-rows: 1

   * - Resistors shorted
     - gain_lp (dB)
     - Power (mW)
   * - none (the full extraction)
     - 7.83
     - 1.009
   * - the outputs and the units' gates (gp, gn, outp, outn)
     - 7.84
     - not read
   * - the LO path's gate nets
     - 8.03
     - not read
   * - VDD and VSS
     - 8.37
     - 1.052
   * - the capacitance-only extraction, for comparison
     - 8.79
     - 1.075

So the supplies cost 0.54 dB, the LO path 0.2 dB, and the signal nets nothing. The resistive netlist's DC supply current is 263 uA against 281 uA on the capacitance-only core, and the model bench run on it reads R_sw,on 114 ohm against 84 ohm and tau_sw 114 ps against 95 ps: the switches lose drive through their supply returns. A scratch solve of the extracted mesh (numpy and scipy, with the terminals of one switch's fingers tied together and driven against the port) puts 12.7 ohm between the base NMOS switch's sources and the VSS pin and 29.0 ohm between the base PMOS switch's sources and the VDD pin. By the tech file's rates (via1 4.5 ohm, via2 3.4 ohm a cut) about 8 ohm of a supply path is the single via1 and via2 where each supply column lands on a rail. The kit's LVT NMOS model already holds a source and drain series resistance (rdsw), so Magic's licon resistance may count part of it twice; that is not checked. Fingers of 2 um would not help, because the licons are set by their pitch along the finger, three per um of width either way.

Two layout changes then went after the supplies, each run on the same deck at ss_hot (``make resistance-conversion``, about 75 minutes of one core each):

.. list-table::
   :header-rows: 1

   * - Layout
     - gain_lp (dB)
     - Power (mW)
   * - the 0.5 dB raise of the load alone
     - 7.83
     - 1.009
   * - via arrays where the supply columns land: the VSS and VDD columns widened from 0.4 to 1.0 um, with 3 by 2 via1 and 2 by 2 via2 on each local rail and 3 by 6 via1 and 2 by 5 via2 on each outer VSS rail
     - 7.99
     - 1.021
   * - the via arrays, and the VDD line from the pin to both columns widened from 0.6 to 2.0 um of met2
     - 8.06
     - 1.027

The same solve of the mesh showed why the VDD line mattered. Magic puts the VDD port at the middle pin, so every block's supply ran about 75 um along the 0.6 um line, 17 and 27 ohm each way. With both changes the base NMOS switch sees 6.6 ohm to the VSS pin (12.7 before), the base PMOS switch 11.0 ohm to the VDD pin (29.0), and the base path's final LO inverter 11.4 ohm to VSS and 20.2 ohm to VDD (17.5 and 38.2). The model bench, run on the resistive netlist from a scratch configuration, reads R_sw,on 105 ohm (114 before) and tau_sw 108 ps (114). The capacitance-only core still reads 8.79 dB at ss_hot (``signoff sim signoff/jujam_core.toml conversion --corner ss_hot``, and CI run 5), and the core grew from 36.08 to 37.43 um in height. With capacitance only the extraction has no via or wire resistance, so CI's figures barely move.

What is left of the loss sits in the source path and the switches' gates, which neither change touched. Between the base switch's drains and the base units' sources the mesh has 18.8 ohm, nearly all of it in licons, and between the base LO inverter's drains and its switch gates 56.6 ohm. The units' DC current is 266.6 uA with resistance against 281.0 uA with capacitance only (static gain bench at ss_hot), because the V_B replica does not see the source path's resistance. That costs 0.33 dB of static gain in low-power mode and 0.38 dB in low-noise mode at ss_hot (0.38 and 0.50 dB before), and 0.38 and 0.43 dB at ss_cold (``make resistance``). A scratch copy of the V_B replica and the tail copy, each with a 600 ohm res_generic_po in its source (24 times the source path's 25 ohm), brought the current back to 278.2 uA and half of the static gain, and the conversion with resistance to 8.24 dB at ss_hot (one run), but raised the current of the capacitance-only core by 4.5 % and moved the offset of one mismatch sample at ss_cold past the cmfb bench's 0.1 V check. It is not kept, because it would change the bias under every record that has been run.

The conversion with resistance is now met at ss_hot with 0.06 dB to spare in low-power mode. The record's deck is the low-power half of the conversion bench, so low-noise mode ran from a scratch copy of it with MODE high: 8.43 dB and 2.621 mW with resistance at ss_hot, against 9.28 dB with capacitance only, which matches CI's gain_ln there (one run each).

Gain spread from a fixed bias
-----------------------------

The V_B replica was one 1 um finger fed IREF, so every unit carried 120 uA at every corner while R_L and gm moved with the corner. The low-power gain on the extracted core then ran from 8.79 dB at ss_hot to 11.44 dB at ss_cold (2.65 dB, and 2.81 dB in low-noise mode), and one finger of 0.5 um^2 set the current of every unit, so the gain followed its mismatch (Design review, R26 and R34).

A scratch sweep of IREF by 10 % either way (static gain deck, extracted core) moves the static gain by 0.30 to 0.40 dB at every locked corner, so the bias alone can't follow R_L, which falls by 15 % from tt to ss_hot. The new generator feeds the replica from a Widlar source on the IREF diode: the reference device runs in strong inversion at L = 4 um, so its overdrive grows as the mobility falls, and the tracking device's current falls with the res_high_po resistor. In scratch operating points of the generator alone its supply current moves by -12 % at ss_cold, +26 % at ss_hot and +18 % at ff_hot against tt. A reference in moderate inversion (8/4 um) gave only +23 % at ss_hot, and no resistor or width ratio that was tried took the cold side past -12 %. A 1:16 PMOS mirror feeds eight replica fingers, so each unit carries 1.5 times the replica's current, 117 uA at tt, and the mirror also feeds the CMFB tail's reference diode.

On the extracted core, with the low-noise load switch of the next section but one, the low-power gain reads 11.04, 10.47, 9.21 and 10.67 dB at tt, ss_cold, ss_hot and ff_hot, a spread of 1.83 dB, and the low-noise gain 11.51, 11.14, 9.67 and 11.00 dB, a spread of 1.84 dB (``signoff sim signoff/jujam.toml conversion --corner tt,ss_cold,ss_hot,ff_hot --samples 0``). power_lp at tt is 1.353 mW against 1.267 mW before, because the bias now draws 91 uA at tt against 30 uA, and each unit carries 117 uA against 120 uA. With the core's wiring resistance the gain at ss_hot reads 8.50 dB in low-power mode and 8.84 dB in low-noise mode (``make resistance-conversion`` and ``make resistance-conversion-ln``), against 8.06 and 8.43 dB before. With the 30 um load switch the low-power figure was 8.58 dB, so the wider switch's capacitance costs 0.08 dB even in low-power mode, where it is off.

Two-tone at the default tolerance
---------------------------------

The two-tone records at the default relative tolerance of 1e-3 read up to 0.7 dB high, because IM3 near -60 dBc is below what the transient resolves there: at ss_cold in low-power mode the schematic read -4.92 dBm with its two IM3 products 1.2 dB apart, and -5.59 dBm at 1e-5 with both products equal. The bench now sets ``reltol=1e-5`` with a 10 ps step, its post script fails a run whose products differ by more than 1 dB, and every record was remade (Two-tone records, section Convergence). The converged figures missed the project's -5 dBm at ss_cold on the extracted core (-5.01 dBm LP, -5.31 dBm LN), which the bias of the next section mends. A ``reset`` after ``alterparam`` also forgot the deck's ``save``, so each extracted run held 6.5 GB. The deck now saves after each reset.

IIP3 at ss_cold in low-noise mode
---------------------------------

With the tracking bias the converged two-tone on the extracted core read -4.58 dBm (LP) and -5.03 dBm (LN) at ss_cold (``signoff sim`` of the two-tone deck at ss_cold on a scratch copy of ``records/extracted.toml``), so low-noise mode still missed -5 dBm. Scratch runs of the low-noise half of the deck at -34 dBm a tone on the schematic at ss_cold (``--at`` on a parameter of the scratch netlist) tried two levers against -4.99 dBm:

.. list-table::
   :header-rows: 1

   * - Change
     - IIP3 LN (dBm)
     - IF tone
   * - Tracking resistor 72 um instead of 65 um, about 7 % less current
     - -4.88
     - -0.34 dB
   * - The same at 80 um
     - -4.81
     - -0.71 dB
   * - Low-noise load switch halves 60 um instead of 30 um
     - -4.81
     - -0.11 dB
   * - The same at 120 um
     - -4.73
     - -0.17 dB

Less bias costs the gain at ss_hot for little IIP3. The load switch sits in the IF path in low-noise mode, with its gate at VDD and its source near the common mode, so at ss, 0 C and 1.25 V its on-resistance moves with the IF swing. The halves are now 60 um wide, which costs 0.1 dB of low-noise gain.

A model fault that the model can't see
--------------------------------------

The planned model fault typed the V_B replica's finger twice as wide, which halves every unit's current. In a scratch copy it moved the model's IIP3 by less than 0.3 dB (0.80 dBm at ss_cold and 2.22 dBm at ff_hot, ``signoff sim signoff/jujam.toml model``), because eq. 14's intercept hardly changes with the units' overdrive in moderate inversion, so no model row could catch it. The gain rows would catch it: the model's gain fell to 7.3 dB at ff_hot. The planted fault instead types the replica's finger 10 um wide in place of 1.0 um, which puts the units in weak inversion, and the model's IIP3 falls to -8.6 dBm at ss_cold, below its limit of -6 dBm.

Common mode kicked at a MODE step
---------------------------------

With the LO running, each MODE step took the output common mode out of 0.5 to 0.8 V for 18 to 63 ns (LO frequency and mode change records). The segment's PMOS sources hang from a rail that floats near 0.69 V in low-power mode. When MODE rises, the rail switch lifts it to VDD, and the step reaches PG through the gate capacitance of the four 102/1.5 um segment sources: PG rises 74 mV for about 3 ns, every PMOS source gives less current while the core's segment already draws its own, and the common mode falls 0.29 V before the CMFB loop brings it back (scratch copy of the mode_change deck at tt with current probes). Holding the rail at VDD and switching the segment sources at their gates would remove it. That is not done, because MODE is static during reception and the common mode settles within 0.19 us; the datasheet asks for 0.2 us after a MODE change.

LO path at 2 GHz and at an LO stop
----------------------------------

Two records outside CI fail on the LO path. At ss_cold with a 2 GHz LO the mixer does not convert (LO frequency and mode change records), and when the LO stops, the common mode dips to 0.380 V at ss_cold in low-noise mode for up to 40 ns (Abnormal-condition records). Both come from the PMOS of the LO path, which at ss, 0 C and 1.25 V has little overdrive and sets every slow edge.

At 2 GHz each stage shortens the pulses of one phase. In a scratch run of the lo_sweep deck at ss_cold (low-power mode, 40 ns with 2 ps steps, nodes saved), DA is high for 40 % of each period, FA peaks at 0.73 V, and NA and SA do not move, so both base pairs stay on.

At 900 MHz a pair conducts only while its source node is within about 0.1 V of VSS, and each source node spends part of each period in its edges. The two base source nodes are both above 0.1 V for 16 % of each period at ss_cold in low-noise mode (18 % for the segment's). The core therefore draws less current with the LO running than stopped, and the PMOS sources, set by the CMFB loop for the running mixer, can't follow a stop. That is the dip.

Five LO paths were tried in scratch copies at ss_cold, and one of them through the records at every locked corner:

.. list-table::
   :header-rows: 1

   * - LO path
     - 2 GHz, LP
     - Time with a base / segment pair on, 900 MHz, LN
     - Lowest common mode at an LO stop, LN
     - Two-tone IIP3, LP / LN
     - gain_lp at ss_hot
   * - the design
     - stalls
     - 84 / 82 %
     - 0.380 V
     - -4.92 / -3.46 dBm (run a8)
     - 9.42 dB
   * - 1: every PMOS ahead of the source switches doubled, in the core and in the LO buffer
     - converts, 12.57 dB
     - 93 / 90 %
     - 0.476 V
     - -5.84 / -5.27 dBm
     - not run
   * - 2: as 1, with the last drivers' NMOS at 4 and 8 um instead of 5 and 10 um
     - converts at every corner, lowest gain of the sweep 9.57 dB (ss_hot)
     - 98 / 94 %
     - 0.518 V, and at least 0.518 V at every corner
     - -5.87 / -5.10 dBm (run a9)
     - 9.59 dB, from its lo_sweep run at 900 MHz
   * - 3: as 1, with those NMOS at 3 and 6 um
     - stalls
     - 104 / 102 %
     - 0.570 V
     - not run
     - not run
   * - 4: as 1, with the last drivers' PMOS at 30 and 60 um instead of 20 and 40 um
     - stalls
     - 102 / 100 %
     - not run
     - not run
     - not run
   * - 5: as 2, with the V_B replica's finger 1.16 um wide, so each unit carries 14 % less
     - converts, 11.68 dB
     - not run
     - 0.538 V
     - -4.98 / -4.21 dBm
     - 9.09 dB

Every figure is from the schematic at ss_cold, except the last column (ss_hot) and where a figure of path 2 names every corner. The time with a pair on is the sum over both pairs of the time that each source node sits below 0.1 V, read over the last 20 ns of a 60 ns scratch run of the lo_sweep deck at 900 MHz, so 100 % means no gap between the pairs. The gain at 2 GHz is from the lo_sweep deck cut to its top points, the common mode from the lo_stopped deck, the IIP3 from the two-tone bench and the gain at ss_hot from the conversion bench, each run once with ``ngbehavior=hsa``. Path 2 also ran through the lo_sweep bench of ``records/lo_and_mode.toml``, the three benches of ``records/abnormal.toml`` and the two-tone of ``records/crossings.toml`` at the four locked corners (``--out build/records/two_tone_a9``). Its mode_change run was stopped unread. A weaker NMOS in the last driver delays the edge that turns a pair off, so each source node falls before the other rises, but a stronger skew stalls the path at 2 GHz again.

No path was kept. Each one that switches at 2 GHz or holds the common mode at a stop leaves less time between the pairs, so the core draws more current while the LO runs. The PMOS sources then carry 14 % more at ss_cold with path 1 and 18 % more with path 2 (111.1 and 115.2 mV across each source's degeneration resistor in a scratch run of the conversion deck, against 97.8 mV for the design), with PG 30 to 40 mV lower, and the two-tone IIP3 at ss_cold falls below the project's -5 dBm (Two-tone records). The input 1 dB compression point at ss_cold falls with it, from -16.99 to -17.72 dBm with path 2. Path 5 takes the current back and restores the IIP3, but it costs 0.33 dB of gain at ss_hot, and the low-power conversion with wiring resistance has only 0.06 dB over the specification's 8 dB there (section Contact resistance of the drawn core). Path 2 also adds 0.19 mW in low-power mode and 0.47 mW in low-noise mode at tt on the extracted core (``signoff sim signoff/jujam.toml conversion --corner tt``: 1.459 and 3.781 mW). With the gain at ss_hot and the two-tone IIP3 at ss_cold both at their edges, neither record can be met by the LO path alone, so lo_sweep_ss_cold_2ghz and lo_stopped_vcm stay in ``signoff/pending`` with these attempts.

Folded Widlar resistor of the V_B generator
-------------------------------------------

The Widlar source's 65 um resistor was too long for the block, so the drawing folds it into two pieces joined on met1. Each piece of res_high_po carries its own head resistance in the models that signoff runs, 963 ohm plus the resistance of 0.25 um of body, not the 590 ohm of the kit's reference notes, so two drawn pieces of 32.5 um read about 1 kohm more than one schematic resistor of 65 um. The first fix drew two pieces of 32.02 um, so that the drawn resistance matched the schematic's. LVS then failed: signoff compares a resistor's length merged over its series pieces, to 1 %, and 64.04 um is 1.5 % short of 65 um (``signoff run signoff/jujam_vb_gen.toml --only drc,lvs``). The schematic now lists the resistor as it is drawn, two pieces of l = 32 um in series, each with its heads, about 66 kohm in all and 5 uA at tt. The block then passes DRC and LVS, and start-up reads 0.614 to 0.714 V over the locked corners (``signoff run signoff/jujam_vb_gen.toml``, extracted).

Drawing the IF load
-------------------

The IF load's drawing met these failures on its way to DRC and LVS (``signoff run signoff/jujam_if_load.toml --only drc,lvs``), each mended in ``layout/jujam_if_load.py``:

- Both rows of PMOS source halves sat on the same x grid, so the source stubs of the two rows met in the channel between them (segment_n1 with segment_p2). Row 2 now sits one strip pitch (1.79 um) over, with its sources facing row 1's drains, and the array stays point-symmetric.
- The rail switch's p-diffusion, centred on the channel, lay 16.3 um from the nearest n-tap, past Magic's latch-up rule LU.3. An upright n-tap now stands beside each switch half, tied to the VDD line, and the n-well grew by 0.5 um.
- Three via1 cuts laid across an upright 0.26 um divider head broke the via and met1 rules. The cuts now run along the head.
- The met2 patch at the VCM join was narrower than its three via1 cuts. It was widened.
- With the switch halves over the load row, their stubs and the load's branch stubs fell on the same x. The halves now sit outboard, with the CMFB quad's p-well between them, and the branch heads reach their tracks in that gap.
- The n-tap of the ring round the deep n-well ran along its bottom, where the switch stubs cross. It now runs along the top, where it is also the band's VDD rail.

The 150 kohm divider resistors are drawn as 12 equal pieces each, and the schematic lists the pieces (12 x 11.61 um, 150.2 kohm in all, because each piece adds a head), since signoff's LVS compares a resistor's merged length to 1 %. With the block extracted, pm_lp reads 73.70, 73.47, 73.62 and 70.83 degrees at tt, ss_cold, ss_hot and ff_hot (``signoff run signoff/jujam_if_load.toml``), about 0.3 degrees below the schematic with its wire estimates.

Drawing the assembly
--------------------

The first assembly failed DRC in both decks: 144 via1 cuts under the right LO buffer's VSS strip had no met1 round them (via.4a_a in KLayout, via.5a in Magic; ``signoff run signoff/jujam_mixer.toml --only drc``). The met1 patch that joins the buffer's strip to the core's bottom VSS rail was drawn from the buffer's inner edge to the core's edge, which on the left side spans the strip and on the mirrored right side stops short of it. The patch now runs from the core's edge across the whole strip on both sides, and the assembly passes DRC and LVS as one cell.

signoff's LVS refuses ideal elements anywhere under the listed cell, so the wires' capacitances could not go into ``jujam_mixer_open`` as loads while it is the assembly's schematic. They are listed in the README instead (section Wires between blocks), and the item stands in ``signoff/pending`` as jujam_mixer_wire_loads.

LO buffer edge with its drawn load
----------------------------------

The LO buffer was sized at 3 um (NMOS) and 6 um (PMOS) with a 10 fF wire estimate on its output. Drawn, its output net carries its own wiring and, in the assembly, 2.6 fF of met4 to the core's gate column, and the estimate was deleted. With every block drawn, the low-power gain at ss_cold fell from 10.47 to 9.98 dB and the low-noise gain from 11.14 to 10.88 dB, so gain_step at ss_cold rose from 0.67 to 0.89 dB (``signoff sim signoff/jujam.toml conversion --corner ss_cold``, blocks extracted one by one), and to 0.97 dB on the whole macro extracted (``make assembly``), against the specification's 1 dB.

Scratch configurations with only the core drawn found the cause at ss_cold with the conversion bench's low-power deck. With the estimate deleted the gain read 9.88 dB, and the supply 0.995 mW against 1.050 mW. Putting back the single Widlar resistor (9.88 dB) or the IF load's wire estimates (9.86 dB) changed nothing, and putting back the 10 fF alone gave 10.49 dB. Drawing one more block beside the core moved the gain by +0.16 dB (LO buffer, whose own drawn wiring slows its edge), +0.13 dB (V_B generator), 0.00 dB (input network) and -0.18 dB (IF load). The faster edge on DA and DB leaves a gap between the pairs, as in the section LO path at 2 GHz and at an LO stop, so the core carries less current on average and the gain falls, most in low-power mode.

The buffer is now 2 um and 4 um, a fanout of 2.5, which slows its edge into the drawn load and brings the gain at ss_cold back to where the records ran it; the edge itself was not measured against the old one. With only the core drawn and no wire on the buffer, the low-power gain reads 10.44, 11.05 and 9.18 dB at ss_cold, tt and ss_hot, and 1.313 mW at tt (scratch configuration). On the whole macro extracted it reads 10.66, 10.92 and 9.19 dB, and 1.333 mW at tt (``signoff run signoff/jujam_mixer.toml``), and nf_lp is unchanged at 18.81 dB at ss_hot (``signoff run signoff/jujam_lo_buffer.toml``, estimate from ``.noise``). The smaller buffer's edge still reaches the rails at ss_cold: DA and DB swing from -0.06 to 1.30 V on the 1.25 V supply (a scratch transient of the whole macro's extraction from that run, 40 ns at 5 ps steps). At 1.5 um and 3 um, with the estimate, DA had stopped short of VDD there.

CI past its CPU budget
----------------------

With every block drawn and its own configuration added, CI run 9 (``.ci/run`` on a clean clone, every configuration SIGNOFF PASS) took 166.1 CPU-minutes (user 9864 s plus sys 102 s), past the 150 CPU-minutes that CI may take. Most of it was in ``signoff/jujam.toml``: four conversion runs of about 500 s each, and four model checks of about 610 s each, which repeated the model bench's full set of runs (about 166 s a corner) before the same two conversion transients. Two changes cut it without touching a limit, a corner or a sample count. The conversion decks now solve with KLU, which gave the same figures to the last printed digit at tt and ss_cold (gain_lp 10.921 and 10.511 dB, gain_error_lp 0.119 and 0.344 dB, ``signoff sim signoff/jujam.toml model_check conversion --corner tt,ss_cold``) in about a third less time. The model check now takes the model's gain from the runs that the model_gain bench makes for the mismatch rows (a 5 ns edge transient in place of 20 ns, which held tau_sw within 0.1 ps at tt and ss_hot), so the gain rows over mismatch and the check use one model path. The noise decks keep the default solver, because ngspice refuses KLU for ``.noise``.

Wiring resistance with every block drawn
----------------------------------------

``make resistance`` and ``make resistance-conversion`` now extract the whole macro with resistance. The static gain with the LO held falls by only 0.035 dB (LP) and 0.021 dB (LN) at ss_hot against the capacitance-only extraction, where the core alone lost 0.33 and 0.38 dB, and the low-power supply current moves by 0.07 %, where the core alone drew 23 uA less. The V_B replica is now drawn like the units' fingers, with the same licon contacts, so it may now see the contact resistance that the units see; no run isolated that. The low-power conversion with resistance at ss_hot reads 8.91 dB and 1.175 mW, against 9.19 dB and 1.211 mW with capacitance only (one run each, the second from ``signoff/jujam_mixer.toml``). The run took about an hour of one core. The low-noise conversion with resistance was not rerun on the whole macro.
