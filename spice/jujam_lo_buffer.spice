* JUJAM LO buffer
.subckt jujam_lo_buffer in out vdd vss

* one inverter
* The core's gated paths load OUT with only 7.5 um of gate, so one stage drives it.
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ fanout 1.7
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* wire estimates
cw_out out vss 10f
.ends
