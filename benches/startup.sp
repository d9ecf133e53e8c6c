* JUJAM start-up of the output common mode

.param low_noise = 0

* supply and reference, ramped from 0 over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)        $ into the IREF pin
vmode mode 0 pwl(0 0 1u {low_noise*vdd})

* LO stopped with pair A on, 50 ohm; LOP follows the supply ramp
vlop lop_source 0 pwl(0 0 1u {vdd})
rlop lop_source lop 50
vlon lon_source 0 0
rlon lon_source lon 50

* RF at a DC level, 100 ohm per side
vrf rf 0 0
rrfp rf rfp 100
rrfn rf rfn 100

* mixer
.include ../spice/jujam_mixer.spice
xdut rfp rfn lop lon iref mode outp outn vdd 0 jujam_mixer

* loads
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
save v(outp) v(outn)
foreach step 0 1
  set mode = lp
  if $step > 0
    set mode = ln
    alterparam low_noise = 1
    reset
  end
  tran 2n 5u

  * common mode at 5 us, and how far it strays in the last 0.5 us
  let vcm = (v(outp) + v(outn))/2
  let vcm_end = vcm[length(vcm) - 1]
  let stray = vecmax(abs(vcm - vcm_end) * (time ge 4.5u))
  if stray > 0.005
    echo "error: $mode common mode still moves $&stray V in the last 0.5 us"
  else
    echo "vcm_{$mode}_v = $&vcm_end"
  end
end
.endc
.end
