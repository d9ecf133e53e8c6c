* JUJAM IF load and CMFB
.subckt jujam_if_load outp outn cmfb pg nbias mode vdd vss

* load R_L, centre tap CT
* Every load resistor is the same 3.26 kohm unit, so the LP/LN ratio holds at the res corners.
xload_p1 outp load_p vss sky130_fd_pr__res_high_po_0p69 l=5.7      $ R_L/4 unit, 0.69 um for matching; 5.7 um leaves gain for the drawn core's contact resistance
xload_p2 load_p ct vss sky130_fd_pr__res_high_po_0p69 l=5.7
xload_n2 ct load_n vss sky130_fd_pr__res_high_po_0p69 l=5.7
xload_n1 load_n outn vss sky130_fd_pr__res_high_po_0p69 l=5.7

* low-noise branch R_L/2
xbranch_p outp branch_p vss sky130_fd_pr__res_high_po_0p69 l=5.7   $ R_L/4 unit
xbranch_n branch_n outn vss sky130_fd_pr__res_high_po_0p69 l=5.7
* Each half sits in an isolated p-well with its body on its own source, so it sees no body effect at the common mode.
* The halves tie their bodies to opposite sides. With one body tie, the off switch's gate loaded one side only,
* and in low-power mode at ff, 1.45 V, 0 C, 3.6 % of the common mode at the outputs turned differential.
xswitch_p branch_n mode branch_p branch_p sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ R_on of the halves about 0.18 kohm at ss_cold; 30 um cost 0.2 dB of IIP3 there in low-noise mode
xswitch_n branch_p mode branch_n branch_n sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* base current sources
xsource_p outp pg degenerate_p vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=1.5 nf=12 ad=14.79 as=17.25 pd=105.5 ps=123.1   $ 120 uA; L 1.5 for rds, W/L kept low in Vov for IIP3
xsource_n outn pg degenerate_n vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=1.5 nf=12 ad=14.79 as=17.25 pd=105.5 ps=123.1
* Degeneration in each source lead cuts the sources' noise current.
xdegenerate_p vdd degenerate_p vdd sky130_fd_pr__res_high_po_0p69 l=0.8   $ about 0.5 kohm; 1 kohm cost 0.5 dB of IIP3 at ss_cold
xdegenerate_n vdd degenerate_n vdd sky130_fd_pr__res_high_po_0p69 l=0.8

* segment current sources, 2x
xsegment_p1 outp pg segment_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=1.5 nf=12 ad=14.79 as=17.25 pd=105.5 ps=123.1   $ unit of the base
xsegment_p2 outp pg segment_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=1.5 nf=12 ad=14.79 as=17.25 pd=105.5 ps=123.1
xsegment_n1 outn pg segment_n1 vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=1.5 nf=12 ad=14.79 as=17.25 pd=105.5 ps=123.1
xsegment_n2 outn pg segment_n2 vdd sky130_fd_pr__pfet_01v8_lvt w=102 l=1.5 nf=12 ad=14.79 as=17.25 pd=105.5 ps=123.1

xdegenerate_p1 rail segment_p1 vdd sky130_fd_pr__res_high_po_0p69 l=0.8   $ as the base
xdegenerate_p2 rail segment_p2 vdd sky130_fd_pr__res_high_po_0p69 l=0.8
xdegenerate_n1 rail segment_n1 vdd sky130_fd_pr__res_high_po_0p69 l=0.8
xdegenerate_n2 rail segment_n2 vdd sky130_fd_pr__res_high_po_0p69 l=0.8

* segment rail switch
xrail rail mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06   $ 45 ohm at tt, 17 mV at 390 uA

* mode inverter
xmode_n mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ static, minimum
xmode_p mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ static, minimum

* CMFB amplifier
* CT drives the mirror's diode side, so PG rises with the common mode.
* The input pair sits in an isolated p-well tied to the tail, which gains about 15 mV of tail headroom at ss_cold.
xsense mirror ct tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ weak inversion at 2 uA; small, to keep CT light
xreference cmfb vcm tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ Vsg near the sources' Vsg, so a small offset
xmirror_out cmfb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the NBIAS diode, 4.1 uA at tt: half the OTA gm, for gain margin

* VCM reference, 0.5 VDD
* Each resistor is drawn as 12 equal pieces in series under the decoupling plates. Every piece adds a head,
* so 12 x 11.61 um give the 150 kohm of one 150 um piece; both resistors are identical, so VCM stays 0.5 VDD.
xdivider_h1 vdd divider_h1 vss sky130_fd_pr__res_high_po_0p35 l=11.61   $ 150 kohm in all, 4.5 uA at 1.35 V
xdivider_h2 divider_h1 divider_h2 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h3 divider_h2 divider_h3 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h4 divider_h3 divider_h4 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h5 divider_h4 divider_h5 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h6 divider_h5 divider_h6 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h7 divider_h6 divider_h7 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h8 divider_h7 divider_h8 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h9 divider_h8 divider_h9 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h10 divider_h9 divider_h10 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h11 divider_h10 divider_h11 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_h12 divider_h11 vcm vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l1 vcm divider_l1 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l2 divider_l1 divider_l2 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l3 divider_l2 divider_l3 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l4 divider_l3 divider_l4 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l5 divider_l4 divider_l5 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l6 divider_l5 divider_l6 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l7 divider_l6 divider_l7 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l8 divider_l7 divider_l8 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l9 divider_l8 divider_l9 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l10 divider_l9 divider_l10 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l11 divider_l10 divider_l11 vss sky130_fd_pr__res_high_po_0p35 l=11.61
xdivider_l12 divider_l11 vss vss sky130_fd_pr__res_high_po_0p35 l=11.61
* Without decoupling, the tail moves VCM through the reference device's Cgs and the loop loses about 18 degrees of margin.
xdecouple_l vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16      $ 0.5 pF, one to each rail to keep 0.5 VDD
xdecouple_h vdd vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Miller capacitor, nulled by R_L/4
* The load halves in parallel are the nulling resistor, which puts the zero near 50 MHz, well above the crossing.
* A larger resistor pulls the zero down to the crossing, where |T| goes flat and the gain margin falls below 10 dB.
xmiller ct pg sky130_fd_pr__cap_mim_m3_1 w=24 l=24   $ 1.17 pF: UGF about 6 MHz at tt, a decade below the -180 degree point
.ends
