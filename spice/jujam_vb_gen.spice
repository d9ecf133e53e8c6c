* JUJAM transconductor bias
.subckt jujam_vb_gen iref vb nbias vdd vss

* replica of one finger and its switch
xrep iref iref rep_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one 1 um finger of a unit, so 12 x IREF a unit
xrep_sw rep_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 nf=1 ad=0.2407 as=0.2407 pd=2.24 ps=2.24   $ 1/24 of a base switch, which carries 24 fingers

* filter the replica noise
xfilter iref vb vss sky130_fd_pr__res_high_po_0p35 l=35                                                  $ about 33 kohm, with the VB capacitor a pole near 2 MHz

* copy IREF for the CMFB tail
xcopy pmir iref copy_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as the replica, 10 uA
xcopy_sw copy_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 nf=1 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
xpdio pmir pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ long L for matching, Vsg about 0.5 V
xpout nbias pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndio nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 10 uA reference for the CMFB tail

* wire estimates
cw_vb vb vss 10f
cw_nbias nbias vss 10f
.ends
