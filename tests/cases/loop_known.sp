* JUJAM known loop for the double-injection test

* driver: sinks 1 mS times v(a) from node x, 100 kohm and 1 pF
gdrive x 0 a 0 1m
rdrive x 0 100k
cdrive x 0 1p

* load: 20 kohm and 2 pF at node y, which drives node a with 1 mS
rload y 0 20k
cload y 0 2p
gstage 0 a y 0 1m
rstage a 0 10k
cstage a 0 0.5p

* break between x (driver) and y (load), as in benches/cmfb.sp
vinject junction x dc 0 ac 0
vsense junction y dc 0
iinject 0 junction dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter vinject acmag = 1
ac dec 10 10k 10g
let vx = v(x)
let vy = v(junction)
wrdata loop_known_v.dat vx vy
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 10 10k 10g
let ix = -i(vinject)
let iy = i(vsense)
wrdata loop_known_i.dat ix iy
.endc
.end
