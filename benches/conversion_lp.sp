* JUJAM conversion gain and power, low-power mode only

.param flo=900e6 frf=910e6 mode=0

* Solve with KLU: the same equations, in a fifth less CPU time on a 40 ns run of the whole macro.
* ngspice refuses KLU for .noise, so the noise decks keep the default solver.
.option klu

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode 0 {mode*vdd}

* LO, 50 ohm, 60 ps edges
vlop lop_source 0 pulse(0 {vdd} 0 60p 60p {0.5/flo-60p} {1/flo})
vlon lon_source 0 pulse({vdd} 0 0 60p 60p {0.5/flo-60p} {1/flo})
rlop lop_source lop 50
rlon lon_source lon 50

* RF, 10 mV peak differential from 2 x 100 ohm
vrfp rfp_source 0 dc 0.6 sin(0.6 5m {frf})
vrfn rfn_source 0 dc 0.6 sin(0.6 -5m {frf})
rsp rfp_source rfp 100
rsn rfn_source rfn 100

* mixer and its loads
xdut rfp rfn lop lon iref mode outp outn vdd 0 jujam_mixer
cop outp 0 0.5p
con outn 0 0.5p

.include ../spice/jujam_mixer.spice

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rfp) v(rfn) i(vdd)

* low-power mode
* Step at most 20 ps: in CI run 3 it read the gain within 0.06 dB of 5 ps at each locked corner, in a quarter of the steps.
tran 20p 600n 300n 20p
wrdata conversion_lp.txt v(outp) v(outn) v(rfp) v(rfn) i(vdd)
.endc
.end
