* JUJAM CMFB loop gain, common mode and load ratio

* supplies and references
vdd vdd 0 {vdd}
iref vdd iref 10u                    $ into the IREF pin, so the supply current includes it
vmode mode 0 0                       $ MODE = 0, raised to VDD for the low-noise runs

* LO held with pair A on, 50 ohm
vlop lop_source 0 {vdd}
rlop lop_source lop 50
vlon lon_source 0 0
rlon lon_source lon 50

* RF at a DC level, 100 ohm per side
vrf rf 0 0
rrfp rf rfp 100
rrfn rf rfn 100

* mixer with the CMFB loop broken between CMFB and PG
.include ../spice/jujam_mixer.spice
xdut rfp rfn lop lon iref mode outp outn cmfb pg vdd 0 jujam_mixer_open

* break: voltage injection in series, current injection into the junction
* Both sources are 0 at DC, so every analysis keeps the loop closed.
vinject junction cmfb dc 0 ac 0
vsense junction pg dc 0
iinject 0 junction dc 0 ac 0

* differential test current for the load resistance
itest outn outp dc 0 ac 0

* loads
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
save v(outp) v(outn) v(cmfb) v(junction) v(xdut.xload.tail) i(vinject) i(vsense)
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
foreach step 0 1
  set mode = lp
  if $step > 0
    set mode = ln
    alter vmode dc = $&supply
  end

  * operating point
  op
  let vcm = (v(outp) + v(outn))/2
  let offset = abs(v(outp) - v(outn))
  let tail = v(xdut.xload.tail)
  * With the LO held and no RF, the outputs differ only by mismatch.
  if offset > 0.1
    echo "error: $mode outputs differ by $&offset V at the operating point"
  else
    echo "vcm_{$mode}_v = $&vcm"
    echo "tail_vds_{$mode}_v = $&tail"
  end

  * differential load at 1 kHz, 1 A into OUTP and out of OUTN
  alter itest acmag = 1
  ac lin 1 1k 1k
  let rdiff = v(outp) - v(outn)
  wrdata cmfb_{$mode}_r.dat rdiff
  alter itest acmag = 0

  * voltage injection
  alter vinject acmag = 1
  ac dec 20 10k 10g
  let vx = v(cmfb)
  let vy = v(junction)
  wrdata cmfb_{$mode}_v.dat vx vy
  alter vinject acmag = 0

  * current injection
  alter iinject acmag = 1
  ac dec 20 10k 10g
  let ix = -i(vinject)
  let iy = i(vsense)
  wrdata cmfb_{$mode}_i.dat ix iy
  alter iinject acmag = 0
end
.endc
.end
