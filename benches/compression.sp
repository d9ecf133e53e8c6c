* JUJAM gain compression and recovery

.param flo=900e6 frf=910e6 mode=0

* peak differential EMF of an available power from 200 ohm
.func emf(dbm) {sqrt(8 * 200 * 1e-3 * 10**(dbm/10))}

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode 0 {mode*vdd}

* LO, 50 ohm, 60 ps edges
vlop lop_source 0 pulse(0 {vdd} 0 60p 60p {0.5/flo-60p} {1/flo})
vlon lon_source 0 pulse({vdd} 0 0 60p 60p {0.5/flo-60p} {1/flo})
rlop lop_source lop 50
rlon lon_source lon 50

* RF level, peak differential EMF
* Hold 10 mV for 600 ns, step from -40 to 0 dBm every 250 ns, in 1 dB from -20 to -12 dBm and in 2 dB elsewhere,
* then drop back to 10 mV for 1 us.
vlevel level 0 pwl(0 10m 599n 10m
+ 600n {emf(-40)} 849n {emf(-40)}
+ 850n {emf(-38)} 1099n {emf(-38)}
+ 1100n {emf(-36)} 1349n {emf(-36)}
+ 1350n {emf(-34)} 1599n {emf(-34)}
+ 1600n {emf(-32)} 1849n {emf(-32)}
+ 1850n {emf(-30)} 2099n {emf(-30)}
+ 2100n {emf(-28)} 2349n {emf(-28)}
+ 2350n {emf(-26)} 2599n {emf(-26)}
+ 2600n {emf(-24)} 2849n {emf(-24)}
+ 2850n {emf(-22)} 3099n {emf(-22)}
+ 3100n {emf(-20)} 3349n {emf(-20)}
+ 3350n {emf(-19)} 3599n {emf(-19)}
+ 3600n {emf(-18)} 3849n {emf(-18)}
+ 3850n {emf(-17)} 4099n {emf(-17)}
+ 4100n {emf(-16)} 4349n {emf(-16)}
+ 4350n {emf(-15)} 4599n {emf(-15)}
+ 4600n {emf(-14)} 4849n {emf(-14)}
+ 4850n {emf(-13)} 5099n {emf(-13)}
+ 5100n {emf(-12)} 5349n {emf(-12)}
+ 5350n {emf(-10)} 5599n {emf(-10)}
+ 5600n {emf(-8)} 5849n {emf(-8)}
+ 5850n {emf(-6)} 6099n {emf(-6)}
+ 6100n {emf(-4)} 6349n {emf(-4)}
+ 6350n {emf(-2)} 6599n {emf(-2)}
+ 6600n {emf(0)} 6849n {emf(0)}
+ 6850n 10m)

* RF at that level from 2 x 100 ohm
brfp rfp_source 0 v = 0.6 + 0.5 * v(level) * sin({2*pi*frf} * time)
brfn rfn_source 0 v = 0.6 - 0.5 * v(level) * sin({2*pi*frf} * time)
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
save v(outp) v(outn) v(rfp) v(rfn) v(rfp_source) v(rfn_source)

* low-power mode
* Hold the step at 50 ps: one maximum step holds for a whole transient, and 5 ps over 7.85 us would take over 15 minutes a mode.
* On the conversion bench at tt, 50 ps read the gain 0.01 dB below 5 ps.
tran 50p 7.85u 0 50p
wrdata compression_lp.txt v(outp) v(outn) v(rfp) v(rfn) v(rfp_source) v(rfn_source)

* low-noise mode
alterparam mode=1
reset
tran 50p 7.85u 0 50p
wrdata compression_ln.txt v(outp) v(outn) v(rfp) v(rfn) v(rfp_source) v(rfn_source)
.endc
.end
