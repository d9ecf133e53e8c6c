* JUJAM LO buffer
.subckt jujam_lo_buffer in out vdd vss

* one inverter
* The core's gated paths load OUT with only 15 um of gate, so one stage drives it.
* A faster DA edge leaves a gap between the pairs and costs gain at ss_cold, so the drive is matched to the drawn load.
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16       $ fanout 2.5; a stronger buffer cost gain at ss_cold, and 1.5 um left DA short of VDD there
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends
