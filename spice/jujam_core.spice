* JUJAM switched-transconductor core
.subckt jujam_core da db gp gn outp outn mode vdd vss

* mode inverter
xmode_n mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static, minimum
xmode_p mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ static, minimum

* base final LO gates
* Tie the enable input to VSS so that the base and segment paths see the same gate delay.
xna_n1 na da vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16             $ fall of NA into 42 um of switch gate
xna_n2 na vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16            $ enable, always off
xna_p1 na_m vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74         $ enable, always on
xna_p2 na da na_m vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74           $ 2x the NMOS again for the series pair
xnb_n1 nb db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnb_n2 nb vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnb_p1 nb_m vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnb_p2 nb db nb_m vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* segment final LO gates
xnas_n1 nas da vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74          $ twice the base, for twice the switch
xnas_n2 nas mode_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74      $ holds NAS low in low-power mode
xnas_p1 nas_m mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnas_p2 nas da nas_m vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnbs_n1 nbs db vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xnbs_n2 nbs mode_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xnbs_p1 nbs_m mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xnbs_p2 nbs db nbs_m vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* base source switches
xsa_n sa na vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32          $ R_on about 75 ohm at tt, 15 mV at 200 uA
xsa_p sa na vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64        $ W_P = 2 W_N
xsb_n sb nb vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xsb_p sb nb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64

* segment source switches
xsas_n sas nas vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64     $ twice the base for 400 uA
xsas_p sas nas vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=28 ad=8.12 as=8.7 pd=64.12 ps=68.7       $ W_P = 2 W_N
xsbs_n sbs nbs vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64
xsbs_p sbs nbs vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=28 ad=8.12 as=8.7 pd=64.12 ps=68.7

* base transconductors, pair A
* Each unit is 10 fingers of 2 um, so that the bias replica can be one finger.
xa1 outn gp sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48   $ 100 uA, g3 near zero; L 0.5 for rds
xa2 outp gn sa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* base transconductors, pair B
xb1 outp gp sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xb2 outn gn sb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* segment transconductors, pair A
xas1 outn gp sas vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xas2 outn gp sas vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xas3 outp gn sas vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xas4 outp gn sas vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* segment transconductors, pair B
xbs1 outp gp sbs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xbs2 outp gp sbs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xbs3 outn gn sbs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xbs4 outn gn sbs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* wire estimates
cw_na na vss 6f
cw_nb nb vss 6f
cw_nas nas vss 10f
cw_nbs nbs vss 10f
cw_sa sa vss 12f            $ source strap to the array centre
cw_sb sb vss 12f
cw_sas sas vss 20f
cw_sbs sbs vss 20f
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_gp gp vss 15f
cw_gn gn vss 15f
.ends
