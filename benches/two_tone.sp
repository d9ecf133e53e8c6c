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

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rfp_source) v(rfn_source)

* each mode at two levels
* The 1 us window holds whole periods of every tone, and of the IF products at 4 to 7 MHz.
foreach mode 0 1
  foreach level 25m 50m
    alterparam mode = $mode
    alterparam level = $level
    reset
    tran 5p 1.3u 300n 5p
    wrdata two_tone_{$mode}_{$level}.txt v(outp) v(outn) v(rfp_source) v(rfn_source)
  end
end
.endc
.end
