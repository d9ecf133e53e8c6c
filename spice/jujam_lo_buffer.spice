* JUJAM LO buffer
.subckt jujam_lo_buffer in out vdd vss

* one inverter
* The core's gated paths load OUT with only 15 um of gate, so one stage drives it.
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16       $ fanout 1.7; half this left DA short of VDD at ss_cold
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends
