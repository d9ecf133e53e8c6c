* JUJAM mode change with the LO running

.param flo=900e6 frf=910e6 t_ln=1.5u t_lp=3.5u edge=100p

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* MODE: LP, LN from 1.5 us, LP again from 3.5 us
* Drive MODE through 1 kohm, about a small logic gate's output, so that the pin's gate load shapes the edge.
vmode mode_source 0 pwl(0 0 {t_ln} 0 {t_ln+edge} {vdd} {t_lp} {vdd} {t_lp+edge} 0)
rmode mode_source mode 1k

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
save v(outp) v(outn) v(rfp) v(rfn) v(mode)

* run through both steps
* Keep the 5 ps step of the conversion bench throughout, so that each gain window samples the RF tone as it does.
tran 5p 5.5u 0 5p

* common mode on a grid of LO periods
* The common mode carries about 11 mV of LO ripple, more than the 2 mV settling band. Write its running integral,
* so that the post script takes the mean over each LO period; keep the grid at 1/flo, 4950 periods in 5.5 us.
let common_area = integ((v(outp) + v(outn)) / 2)
let mode_level = v(mode)
setplot new
let time = vector(4951) / 900e6
setscale time
let common_area = interpolate(tran1.common_area)
let mode_level = interpolate(tran1.mode_level)
wrdata mode_change_common.txt common_area mode_level
setplot tran1

* gain windows: 300 ns before each step and at the end
* Keep these ends equal to t_ln, t_lp and the stop time. Each window takes one more point at each end,
* and the post script cuts it to the exact 300 ns.
set names = ( lp_before ln_before lp_end )
let index = 0
foreach stop 1.5e-6 3.5e-6 5.5e-6
  let index = index + 1
  set name = $names[$&index]

  * find the points around the window
  let first = floor(mean(time lt ($stop - 300e-9)) * length(time) + 0.5) - 1
  let last = floor(mean(time le $stop) * length(time) + 0.5)
  if last > length(time) - 1
    let last = length(time) - 1
  end

  * copy them into a plot of their own
  let window_time = time[first, last]
  let window_outp = v(outp)[first, last]
  let window_outn = v(outn)[first, last]
  let window_rfp = v(rfp)[first, last]
  let window_rfn = v(rfn)[first, last]
  setplot new
  let time = tran1.window_time
  setscale time
  let outp = tran1.window_outp
  let outn = tran1.window_outn
  let rfp = tran1.window_rfp
  let rfn = tran1.window_rfn
  wrdata mode_change_{$name}.txt outp outn rfp rfn
  setplot tran1
end
.endc
.end
