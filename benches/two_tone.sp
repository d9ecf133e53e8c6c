* JUJAM two-tone intermodulation

.param flo=900e6 f1=905e6 f2=906e6 mode=0 level=25m

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode 0 {mode*vdd}

* LO, 50 ohm, 60 ps edges
vlop lop_source 0 pulse(0 {vdd} 0 60p 60p {0.5/flo-60p} {1/flo})
vlon lon_source 0 pulse({vdd} 0 0 60p 60p {0.5/flo-60p} {1/flo})
rlop lop_source lop 50
rlon lon_source lon 50

* two tones, LEVEL peak differential EMF each, from 2 x 100 ohm
vrfp1 rfp_mid 0 dc 0.6 sin(0.6 {level/2} {f1})
vrfp2 rfp_source rfp_mid dc 0 sin(0 {level/2} {f2})
vrfn1 rfn_mid 0 dc 0.6 sin(0.6 {-level/2} {f1})
vrfn2 rfn_source rfn_mid dc 0 sin(0 {-level/2} {f2})
rsp rfp_source rfp 100
rsn rfn_source rfn 100

* mixer and its loads
xdut rfp rfn lop lon iref mode outp outn vdd 0 jujam_mixer
cop outp 0 0.5p
con outn 0 0.5p

.include ../spice/jujam_mixer.spice

* resolve IM3 near -60 dBc
* At the default reltol of 1e-3 the two IM3 products disagree and the IIP3 moves with the step.
* At 1e-5 a 10 ps step reads as 5 ps does.
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames

* each mode at two levels
* The 1 us window holds whole periods of every tone, and of the IF products at 4 to 7 MHz.
* A reset after alterparam reloads the circuit and forgets every save, so each run saves after it
* and drops its vectors once written. Saving every node held about 6.5 GB on the extracted core.
foreach mode 0 1
  foreach level 25m 50m
    alterparam mode = $mode
    alterparam level = $level
    reset
    save v(outp) v(outn) v(rfp_source) v(rfn_source)
    tran 10p 1.3u 300n 10p
    wrdata two_tone_{$mode}_{$level}.txt v(outp) v(outn) v(rfp_source) v(rfn_source)
    destroy all
  end
end
.endc
.end
