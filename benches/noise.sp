* JUJAM noise estimate

.param flo=900e6 mode=0

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode 0 {mode*vdd}

* LO, 50 ohm, 60 ps edges
* The DC values hold pair A on (LOP high) for the op, AC and noise runs. Only the transient runs the pulses.
vlop lop_source 0 dc {vdd} pulse(0 {vdd} 0 60p 60p {0.5/flo-60p} {1/flo})
vlon lon_source 0 dc 0 pulse({vdd} 0 0 60p 60p {0.5/flo-60p} {1/flo})
rlop lop_source lop 50
rlon lon_source lon 50

* RF, 200 ohm differential
* One floating source carries the EMF, so that .noise refers to it.
* The source resistors stay at the corner temperature. The post script refers the noise to a 290 K source.
vrfn rfn_source 0 dc 0.6
vrf rfp_source rfn_source dc 0 ac 1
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
set filetype=ascii

* low-power mode
* source-node edges over the last 18 LO periods
save v(xdut.xopen.xcore.sa) v(xdut.xopen.xcore.sb)
tran 2p 30n 10n 2p
wrdata noise_edges_lp.txt v(xdut.xopen.xcore.sa) v(xdut.xopen.xcore.sb)

* LO held, pair A on
* Clear the save list, because .noise does not run while one is set.
delete all
op
write noise_bias_lp.raw v(xdut.xopen.xcore.sa) v(xdut.xopen.xcore.sb) v(xdut.xopen.xcore.sas) v(xdut.xopen.xcore.sbs)

* gain from the gates to the output at the IF
ac lin 1 10meg 10meg
wrdata noise_load_lp.txt v(outp) v(outn) v(xdut.xopen.gp) v(xdut.xopen.gn)

* output noise at the IF, gate noise at the RF
* The last argument makes ngspice list every device's contribution.
noise v(outp,outn) vrf lin 1 10meg 10meg 1
write noise_output_lp.raw all
noise v(xdut.xopen.gp,xdut.xopen.gn) vrf lin 1 910meg 910meg 1
write noise_gate_lp.raw all

* low-noise mode
alterparam mode=1
reset
save v(xdut.xopen.xcore.sa) v(xdut.xopen.xcore.sb) v(xdut.xopen.xcore.sas) v(xdut.xopen.xcore.sbs)
tran 2p 30n 10n 2p
wrdata noise_edges_ln.txt v(xdut.xopen.xcore.sa) v(xdut.xopen.xcore.sb) v(xdut.xopen.xcore.sas) v(xdut.xopen.xcore.sbs)
delete all
op
write noise_bias_ln.raw v(xdut.xopen.xcore.sa) v(xdut.xopen.xcore.sb) v(xdut.xopen.xcore.sas) v(xdut.xopen.xcore.sbs)
ac lin 1 10meg 10meg
wrdata noise_load_ln.txt v(outp) v(outn) v(xdut.xopen.gp) v(xdut.xopen.gn)
noise v(outp,outn) vrf lin 1 10meg 10meg 1
write noise_output_ln.raw all
noise v(xdut.xopen.gp,xdut.xopen.gn) vrf lin 1 910meg 910meg 1
write noise_gate_ln.raw all
.endc
.end
