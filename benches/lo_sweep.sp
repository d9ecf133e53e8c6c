* JUJAM gain against LO frequency

.param flo=900e6 fif=10e6 frf={flo+fif} low_noise=0

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode 0 {low_noise*vdd}

* LO, 50 ohm, 60 ps edges
vlop lop_source 0 pulse(0 {vdd} 0 60p 60p {0.5/flo-60p} {1/flo})
vlon lon_source 0 pulse({vdd} 0 0 60p 60p {0.5/flo-60p} {1/flo})
rlop lop_source lop 50
rlon lon_source lon 50

* RF 10 MHz above the LO, 10 mV peak differential from 2 x 100 ohm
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
save v(outp) v(outn) v(rfp) v(rfn)

* each mode, LP then LN
foreach mode_bit 0 1
  set mode = lp
  if $mode_bit > 0
    set mode = ln
  end
  alterparam low_noise = $mode_bit

  * each LO frequency
  * Keep each LO a multiple of 10 MHz, so that the 300 ns window holds whole LO, RF and IF periods.
  foreach lo 300 500 700 900 1100 1400 1700 2000
    alterparam flo = {$lo}meg
    reset

    * choose the step: 5 ps as in the conversion bench, finer above 1.67 GHz of RF
    * At 2010 MHz a 5 ps step leaves 99.5 points a period. 120 points leave margin over the post script's 100.
    let step = 1 / (120 * ($lo + 10) * 1e6)
    if step > 5e-12
      let step = 5e-12
    end

    * run and write
    tran $&step 600n 300n $&step
    wrdata lo_sweep_{$mode}_{$lo}.txt v(outp) v(outn) v(rfp) v(rfn)
  end
end
.endc
.end
