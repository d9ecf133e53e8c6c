* JUJAM switched-transconductor core
.subckt jujam_core da db gp gn outp outn mode vdd vss

* mode inverter
xmode_n mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static, minimum
xmode_p mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ static, minimum

* base gates, pair A
* The enable input is tied off, so that the base and segment paths see the same gate delay.
xga_n1 ga da vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 0.5 um stalled the path at ss_cold under the drawn wiring
xga_n2 ga vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ enable, always off
xga_p1 ga_m vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16       $ enable, always on
xga_p2 ga da ga_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16         $ 4x the NMOS for the series pair
xfa_n fa ga vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ fanout 2.5, for margin at ss_cold
xfa_p fa ga vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xna_n na fa vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16      $ fanout 4 into 60 um of switch gate
xna_p na fa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* base gates, pair B
xgb_n1 gb db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgb_n2 gb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgb_p1 gb_m vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xgb_p2 gb db gb_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfb_n fb gb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_p fb gb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnb_n nb fb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xnb_p nb fb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* segment gates, pair A
* MODE_B holds GAS low in low-power mode, and its PMOS sits on the VDD side, so no node after DA toggles.
xgas_n1 gas da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ twice the base path throughout
xgas_n2 gas mode_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgas_p1 gas_m mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xgas_p2 gas da gas_m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xfas_n fas gas vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfas_p fas gas vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xnas_n nas fas vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xnas_p nas fas vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9

* segment gates, pair B
xgbs_n1 gbs db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbs_n2 gbs mode_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbs_p1 gbs_m mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xgbs_p2 gbs db gbs_m vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xfbs_n fbs gbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfbs_p fbs gbs vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xnbs_n nbs fbs vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xnbs_p nbs fbs vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9

* base source switches
xsa_n sa na vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48          $ R_on about 55 ohm at tt; narrower switches cost IIP3 at ss_cold
xsa_p sa na vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38        $ W_P = 2 W_N
xsb_n sb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xsb_p sb nb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* segment source switches
xsas_n sas nas vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38     $ twice the base for 480 uA
xsas_p sas nas vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18       $ W_P = 2 W_N
xsbs_n sbs nbs vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xsbs_p sbs nbs vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
* base transconductors, pair A
* Each unit is 12 fingers of 1 um, so that the bias replica is one finger of the same shape.
xa1 outn gp sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06   $ 120 uA at 10 uA a finger: more overdrive at nearly the same gm, for IIP3; L 0.5 for rds
xa2 outp gn sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06

* base transconductors, pair B
xb1 outp gp sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
xb2 outn gn sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06

* segment transconductors, pair A
xas1 outn gp sas vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
xas2 outn gp sas vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
xas3 outp gn sas vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
xas4 outp gn sas vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06

* segment transconductors, pair B
xbs1 outp gp sbs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
xbs2 outp gp sbs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
xbs3 outn gn sbs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06
xbs4 outn gn sbs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06

.ends
