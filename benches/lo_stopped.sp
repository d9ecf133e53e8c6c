* JUJAM LO stopped and restarted

.param flo=900e6 frf=910e6 mode=0

* stops and restarts, in LO periods
* Each stop and restart falls a quarter period into a flat phase, where the held level equals the running LO.
.param stop_high={540.25/flo} restart_high={2340.25/flo}
.param stop_low={3420.75/flo} restart_low={5220.75/flo}
.param swap={3000/flo} gate_edge=10p

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode 0 {mode*vdd}

* running LO, 60 ps edges
vlop_running lop_running 0 pulse(0 {vdd} 0 60p 60p {0.5/flo-60p} {1/flo})
vlon_running lon_running 0 pulse({vdd} 0 0 60p 60p {0.5/flo-60p} {1/flo})

* LO gate, 1 while the LO runs
vlo_run lo_run 0 pwl(0 1 {stop_high} 1 {stop_high+gate_edge} 0 {restart_high} 0 {restart_high+gate_edge} 1
+ {stop_low} 1 {stop_low+gate_edge} 0 {restart_low} 0 {restart_low+gate_edge} 1)

* held LOP level, high for the first stop and low for the second
vlop_held lop_held 0 pwl(0 {vdd} {swap} {vdd} {swap+gate_edge} 0)

* gated LO, 50 ohm
blop lop_source 0 v = v(lo_run) * v(lop_running) + (1 - v(lo_run)) * v(lop_held)
blon lon_source 0 v = v(lo_run) * v(lon_running) + (1 - v(lo_run)) * ({vdd} - v(lop_held))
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
save v(outp) v(outn) v(rfp) v(rfn) v(lop) v(lon) v(lo_run)

* low-power mode
* Hold the step at 50 ps: one maximum step holds for a whole transient, and 5 ps over 7 us would take over 15 minutes a mode.
* On the conversion bench at tt, 50 ps read the gain 0.01 dB below 5 ps.
tran 50p 7u 0 50p
wrdata lo_stopped_lp.txt v(outp) v(outn) v(rfp) v(rfn) v(lop) v(lon) v(lo_run)

* low-noise mode
alterparam mode=1
reset
tran 50p 7u 0 50p
wrdata lo_stopped_ln.txt v(outp) v(outn) v(rfp) v(rfn) v(lop) v(lon) v(lo_run)
.endc
.end
