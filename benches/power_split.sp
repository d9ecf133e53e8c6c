* JUJAM power by block

.param flo=900e6 frf=910e6 mode=0

* one supply for each block
* The blocks are wired as in jujam_mixer, with each VDD pin on its own 0 V sense source.
vdd vdd 0 {vdd}
vsense_buffer vdd vdd_buffer 0
vsense_core vdd vdd_core 0
vsense_bias vdd vdd_bias 0
vsense_load vdd vdd_load 0
iref vdd iref 10u
vmode mode 0 {mode*vdd}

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

* blocks and input network, as in jujam_mixer
xbuffer_a lop da vdd_buffer 0 jujam_lo_buffer
xbuffer_b lon db vdd_buffer 0 jujam_lo_buffer
xinput rfp rfn gp gn vb 0 jujam_input
xcore da db gp gn outp outn mode vdd_core 0 jujam_core
xbias iref vb nbias vdd_bias 0 jujam_vb_gen
xload outp outn cmfb cmfb nbias mode vdd_load 0 jujam_if_load

* loads
cop outp 0 0.5p
con outn 0 0.5p

.control
save i(vsense_buffer) i(vsense_core) i(vsense_bias) i(vsense_load) i(vdd) v(vdd)
foreach mode 0 1
  alterparam mode = $mode
  reset
  tran 5p 600n 300n 5p
  set name = lp
  if $mode > 0
    set name = ln
  end

  * average power over the 300 ns window; IREF's current counts with the bias
  let total = -i(vdd) * v(vdd) * 1e3
  let buffer = i(vsense_buffer) * v(vdd) * 1e3
  let core = i(vsense_core) * v(vdd) * 1e3
  let bias = (i(vsense_bias) + 10u) * v(vdd) * 1e3
  let load = i(vsense_load) * v(vdd) * 1e3
  meas tran total_mw avg total from=300n to=600n
  meas tran buffer_mw avg buffer from=300n to=600n
  meas tran core_mw avg core from=300n to=600n
  meas tran bias_mw avg bias from=300n to=600n
  meas tran load_mw avg load from=300n to=600n
  echo "total_{$name}_mw = $&total_mw"
  echo "buffer_{$name}_mw = $&buffer_mw"
  echo "core_{$name}_mw = $&core_mw"
  echo "bias_{$name}_mw = $&bias_mw"
  echo "load_{$name}_mw = $&load_mw"
end
.endc
.end
