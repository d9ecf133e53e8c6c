* JUJAM transconductor bias
.subckt jujam_vb_gen iref vb nbias vdd vss

* reference diode for IREF
xreference iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ strong inversion, so its overdrive grows as the mobility falls

* tracking current
* A Widlar source from the reference: its current rises as the mobility and the poly resistor fall,
* so the unit current grows at the hot and res-low corners, where gm and R_L are lowest.
xtrack feed iref track_s vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ 16 times the reference
* The drawing folds the resistor, and each piece has its own head resistance in the kit's model.
xtrack_r1 track_s track_m vss sky130_fd_pr__res_high_po_0p35 l=32   $ with its twin about 66 kohm, 5 uA at tt
xtrack_r2 track_m vss vss sky130_fd_pr__res_high_po_0p35 l=32

* feed mirror
xfeed feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ W/L 4 keeps Vsg near 0.6 V at ss_cold
xfeed_out rep feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22   $ 16 times the feed for the replica
xfeed_nbias nbias feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=2 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16   $ 8 uA for the CMFB tail's reference

* replica of eight fingers and their switch
xrep rep rep rep_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9   $ eight 1 um fingers of a unit, so each unit carries 1.5 times the replica
xrep_sw rep_s vdd vss vss sky130_fd_pr__nfet_01v8 w=6.66 l=0.15 nf=3 ad=1.2876 as=1.2876 pd=10.04 ps=10.04   $ 8/24 of a base switch, which carries 24 fingers

* filter the replica noise
xfilter rep vb vss sky130_fd_pr__res_high_po_0p35 l=35   $ about 36 kohm with its heads, with the VB capacitor a pole near 2 MHz

* CMFB tail reference
xndio nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the tail is half of it
.ends
