* JUJAM IREF absent, then restored

.param flo=900e6 frf=910e6 mode=0
.param restore=1.5u ramp=100n present=0

* supplies
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}

* reference, absent until RESTORE and then 10 uA over RAMP, through an ammeter
* PRESENT = 1 holds 10 uA throughout, for the reference run.
iref vdd iref_meter pwl(0 {present*10u} {restore} {present*10u} {restore+ramp} 10u)
vmeter iref_meter iref 0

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
save v(outp) v(outn) v(rfp) v(rfn) i(vdd) i(vmeter)

* each mode, IREF restored and then present throughout
* Hold the step at 50 ps: one maximum step holds for a whole transient, and 5 ps over 6.5 us would take over 15 minutes a mode.
* The reference run uses the same step, so that its gain and common mode compare with the restored run's.
foreach mode 0 1
  set name = lp
  if $mode > 0
    set name = ln
  end
  alterparam mode = $mode
  alterparam present = 0
  reset
  tran 50p 6.5u 0 50p
  wrdata iref_absent_{$name}.txt v(outp) v(outn) v(rfp) v(rfn) i(vdd) i(vmeter)

  alterparam present = 1
  reset
  tran 50p 600n 300n 50p
  wrdata iref_present_{$name}.txt v(outp) v(outn) v(rfp) v(rfn) i(vdd) i(vmeter)
end
.endc
.end
