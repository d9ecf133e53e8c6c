* JUJAM static gain with the LO held

.param mode=0

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
vmode mode 0 {mode*vdd}

* LO held, pair A on
vlop lop_source 0 dc {vdd}
vlon lon_source 0 dc 0
rlop lop_source lop 50
rlon lon_source lon 50

* RF, 200 ohm differential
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
* low-power mode
op
let supply_lp_ua = -i(vdd) * 1e6
print supply_lp_ua
ac lin 1 10meg 10meg
let static_gain_lp_db = db(mag(v(outp) - v(outn)))
print static_gain_lp_db

* low-noise mode
alterparam mode=1
reset
op
let supply_ln_ua = -i(vdd) * 1e6
print supply_ln_ua
ac lin 1 10meg 10meg
let static_gain_ln_db = db(mag(v(outp) - v(outn)))
print static_gain_ln_db
.endc

.end
