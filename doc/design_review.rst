Design review
=============

The plan of JUJAM was reviewed before design work by reviewers who had no part in it, and again after a second reading of the plan and the specification. Each case below was worked by hand from the plan. The table gives the failing case, its severity, the fix now in the design, and the run or test that covers it. A case marked pending has no covering run yet, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The NF recipe counted the bias resistors' gate noise at 10 MHz, where Cc is about 4 kohm, so Rb's noise read 8 to 11 times the source's. The mixer chops gate noise at 10 MHz away. Low-noise NF read 16.9 dB at ss_hot.
     - blocks nf_ln
     - The input network is left out of the 10 MHz sum. Its gate noise comes from a second ``.noise`` at 910 MHz as the ratio N_in, weighted like the source term.
     - noise bench (prints n_in_lp and n_in_ln); ``tests/test_noise.py``
   * - R2
     - A transmission gate at the common mode in the low-noise branch stays off at ss, 1.25 V, 0 C under body effect, so the branch floats and the gain step reaches 8 to 9.5 dB.
     - blocks gain_step
     - One nfet_01v8_lvt switch with its body on the branch, gate to VDD in low-noise mode.
     - gain_step at every corner; the project row load_ratio on the cmfb bench
   * - R3
     - Miller capacitors from each output to PG load the differential outputs, which puts the low-power pole at 21 to 33 MHz and costs up to 0.85 dB.
     - margin on gain_lp, gain_step
     - The Miller capacitor runs from the centre tap CT to PG, with R_L/4 as its nulling resistor. Each output node is held to 0.8 pF.
     - pm_lp and pm_ln at every corner; gain_lp and gain_ln on the conversion bench
   * - R4
     - The gain budget left out rds. An lvt unit at L = 0.35 um has about 43 kohm, which costs 1.6 dB and puts ss_hot with res low near 7.3 dB.
     - blocks gain_lp, gain_ln
     - Units are L = 0.5 um, with the output resistance budgeted, and 11.5 dB at tt is the design target.
     - gain_lp and gain_ln at ss_hot; the rds found is in the design notes
   * - R5
     - The dynamic power of source nodes, switch gates, NOR2s and buffers was left out of the low-power budget.
     - margin on power_lp, power_ln
     - Each switched node is counted as C V^2 f plus 10 %.
     - power_lp and power_ln at tt
   * - R6
     - Quoting IIP3 as V_pin^2/(2 x 200 ohm) reads 6 dB above the source's available power, because the input is unterminated.
     - could hide a miss of iip3_lp, iip3_ln
     - IIP3 is quoted as V_emf^2/(8 x 200 ohm).
     - pending: the model and its tests are not built yet
   * - R7
     - The corners missed the CMFB phase-margin worst case (ss, 1.25 V, 0 C, cap low) and the highest PG (ff, 1.45 V, 70 C).
     - margin on pm_lp, pm_ln
     - ss_cold has cap low and ff_hot is a locked corner.
     - pm_lp and pm_ln at ss_cold and ff_hot
   * - R8
     - The CMFB tail had 0.04 to 0.07 V of headroom at ss_cold with VCM at 0.60 V, and pfet_01v8 sources needed more Vsg than 1.25 V leaves.
     - margin on vcm_lp, vcm_ln, start-up
     - VCM is 0.5 VDD, the input pair is long-L lvt in weak inversion, and the sources are pfet_01v8_lvt.
     - vcm and start-up rows at ss_cold; the cmfb bench prints the tail Vds
   * - R9
     - 30 mV at 200 uA is 150 ohm, so g1 R_sw,on was 0.15, not 0.1, and about 0.2 at ss_hot.
     - minor, margin on IIP3
     - R_sw,on at most 100 ohm at tt, g1 R_sw,on at most 0.15 at every corner.
     - pending: the model prints R_sw,on and g1 R_sw,on once it is built
   * - R10
     - CI time left out the planted faults and the repeat of the conversion transients in the model check.
     - CI time
     - Faults are aimed at the cmfb bench, and the CI log prints the time of each configuration.
     - the CI log
   * - T0
     - NF referred to the source at the corner temperature reads about 0.7 dB low at 70 C (343 K): a printed 16.0 dB in low-noise mode is really 16.7 dB.
     - could hide a miss of nf_ln, nf_lp
     - The source term uses T0 = 290 K at every corner, and N_in is referred to a 290 K source, while the circuit stays at the corner temperature.
     - noise bench; ``tests/test_noise.py`` has a known case at 343 K
