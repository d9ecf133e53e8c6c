# JUJAM

JUJAM is a double-balanced switched-transconductor downconversion mixer on SKY130 for a sub-GHz low-power receiver. It converts a 910 MHz RF input to a 10 MHz IF with a 900 MHz LO, from a supply of 1.25 to 1.45 V over 0 to 70 C.

Four nfet_01v8_lvt differential pairs share two outputs with crossed drains. The common source of each pair is switched by a CMOS inverter to VSS (pair on) or to VDD (pair off), so the only switches sit at the rails and no gate is driven past the supply. The noise of the switches and the LO path reaches the outputs as common mode, which the differential IF rejects (Klumperink et al., "A CMOS Switched Transconductor Mixer", Section III). In low-noise mode a segment of twice the base transconductor is switched in and the load falls to a third, so the gain holds while the input-referred noise of the transconductors falls. The bias generator feeds the units' replica from a Widlar source on IREF, whose current rises where the mobility and the poly resistor fall, so the unit current grows at the hot and res-low corners, where gm and R_L are lowest, and the gain spreads by less than 2 dB over the locked corners.

The core (`jujam_core`) is drawn with a klayout.db script, passes DRC and LVS, and is simulated extracted in every bench. The LO buffer, the bias block, the IF load and the input network are still SPICE schematics.

## Block diagram

```
 LOP --[jujam_lo_buffer]-- DA --+                  MODE ------------+----------+
 LON --[jujam_lo_buffer]-- DB --+                                   |          |
                                v                                   v          v
 RFP --Cc-- GP --> +-----------------------------------+  OUTP  +-------------------+
 RFN --Cc-- GN --> | jujam_core                        |------->| jujam_if_load     |
           |   |   | gated LO paths, four source       |  OUTN  | R_L and LN branch,|
           Rb  Rb  | switches, 12 unit transconductors |------->| PMOS sources, 5T  |
           |   |   +-----------------------------------+        | CMFB, VCM divider |
 IREF --[jujam_vb_gen]-- VB                          NBIAS ----->+-------------------+
```

| Block | File | Contents |
|---|---|---|
| `jujam_lo_buffer` | `spice/jujam_lo_buffer.spice` | One inverter for each LO phase |
| `jujam_core` | `spice/jujam_core.spice`, layout `layout/jujam_core.py` | Four gated LO paths (a small NOR2, two inverters and a source-switch inverter with W_P = 2 W_N; the segment's NOR2 is held by MODE_B, so nothing of the segment's path toggles in low-power mode), 4 base and 8 segment transconductor units (12 fingers of 1 um, L = 0.5 um, 120 uA) |
| `jujam_vb_gen` | `spice/jujam_vb_gen.spice` | IREF into a long reference diode, a Widlar source on it whose current rises where the mobility and the poly resistor fall, and a 1:16 PMOS mirror that feeds an eight-finger replica of a unit in series with 8/24 of a base switch, so each unit carries 1.5 times the replica's current (117 uA at tt); the same mirror feeds the CMFB tail's reference diode |
| `jujam_if_load` | `spice/jujam_if_load.spice` | res_high_po load of 13 kohm with centre tap, low-noise branch of 6.5 kohm with an lvt switch split in two halves, pfet_01v8_lvt sources with 0.5 kohm degeneration, five-transistor CMFB amplifier, VCM divider, and a 1.17 pF Miller capacitor from CT to PG nulled by R_L/4 |
| `jujam_mixer` | `spice/jujam_mixer.spice` | The blocks with the 4 pF coupling capacitors, 20 kohm bias resistors and VB decoupling. `jujam_mixer_open` has the CMFB loop open between CMFB and PG. |

## Ports

| Pin | Direction | Use |
|---|---|---|
| RFP, RFN | in | RF from a 200 ohm differential source, AC coupled on chip |
| LOP, LON | in | Complementary full-swing CMOS LO at 900 MHz, 50 % duty |
| MODE | in | 0 selects low power, 1 selects low noise. Static during reception. |
| IREF | in | 10 uA reference current into the pin |
| OUTP, OUTN | out | Differential IF, common mode 0.5 VDD. Each output drives 0.5 pF. |
| VDD, VSS | supply | 1.25 to 1.45 V |

## Results

The extracted column is run 7: `.ci/run` on a clean clone of the tracking-bias design on 2026-12-25, in which `signoff run` ended SIGNOFF PASS on both `signoff/jujam.toml` and `signoff/jujam_core.toml`. There the core is simulated from its layout, extracted by Magic with capacitance only, and the other blocks from their SPICE schematics. The schematic column is `signoff sim signoff/jujam.toml conversion noise cmfb startup --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0 -j 2` on the same design and day, where every block is a schematic. The model rows come from the model on the extracted core. The corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, res high, cap low), ss_hot (1.25 V, 70 C, res and cap low) and ff_hot (1.45 V, 70 C, res and cap low). The worst value is the one nearest its limit over the corners that the row names, or over its 30 fixed-seed mismatch samples. Noise figures are estimates from `.noise`, weighted by alpha = 1 - (4/3) tau_sw f_LO.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted core, tt | Extracted core, worst | Status |
|---|---|---|---|---|---|---|
| function_tt, conversion gain LP | at least 8 dB | 11.40 dB |  | 11.04 dB |  | met |
| gain_lp, conversion gain LP | at least 8 dB | 11.40 dB | 9.82 dB, ss_hot | 11.04 dB | 9.21 dB, ss_hot | met |
| gain_ln, conversion gain LN | at least 8 dB | 11.79 dB | 10.22 dB, ss_hot | 11.51 dB | 9.67 dB, ss_hot | met |
| gain_step | at most 1 dB | 0.39 dB | 0.51 dB, ss_cold | 0.47 dB | 0.67 dB, ss_cold | met |
| nf_lp, SSB NF estimate from .noise | at most 20 dB | 17.97 dB | 18.81 dB, ss_hot | 18.07 dB | 19.00 dB, ss_hot | met |
| nf_ln, SSB NF estimate from .noise | at most 16 dB | 13.61 dB | 14.42 dB, ss_hot | 13.73 dB | 14.62 dB, ss_hot | met |
| nf_ln_stretch (stretch) | at most 13 dB | 13.61 dB | 14.42 dB, ss_hot | 13.73 dB | 14.62 dB, ss_hot | missed, gates nothing |
| iip3_lp, model | at least -6 dBm |  |  | -2.58 dBm | -4.03 dBm, ss_cold | met |
| iip3_ln, model | at least -6 dBm |  |  | -2.82 dBm | -4.19 dBm, ss_cold | met |
| iip3_lp_stretch (model, stretch) | at least 0 dBm |  |  | -2.58 dBm | -4.03 dBm, ss_cold | missed, gates nothing |
| iip3_ln_stretch (model, stretch) | at least 0 dBm |  |  | -2.82 dBm | -4.19 dBm, ss_cold | missed, gates nothing |
| model_gain_lp, model against transistors | at most 1 dB |  |  | 0.12 dB | 0.40 dB, ss_cold | met |
| model_gain_ln, model against transistors | at most 1 dB |  |  | 0.15 dB | 0.33 dB, ss_cold | met |
| pm_lp, CMFB phase margin | at least 50 deg | 74.1 deg | 71.0 deg, ff_hot | 74.0 deg | 71.3 deg, ff_hot | met |
| pm_ln, CMFB phase margin | at least 50 deg | 80.8 deg | 79.0 deg, ff_hot | 80.6 deg | 79.0 deg, ff_hot | met |
| vcm_lp, IF common mode | 0.5 to 0.8 V | 0.665 V | 0.714 V, ff_hot | 0.665 V | 0.713 V, ff_hot | met |
| vcm_ln, IF common mode | 0.5 to 0.8 V | 0.665 V | 0.713 V, ff_hot | 0.665 V | 0.713 V, ff_hot | met |
| startup_lp, common mode after power-up | 0.5 to 0.8 V | 0.665 V | 0.714 V, ff_hot | 0.665 V | 0.713 V, ff_hot | met |
| startup_ln, common mode after power-up | 0.5 to 0.8 V | 0.665 V | 0.713 V, ff_hot | 0.665 V | 0.713 V, ff_hot | met |
| power_lp, at tt only | at most 1.6 mW | 1.06 mW |  | 1.35 mW |  | met |
| power_ln, at tt only | at most 4.0 mW | 2.69 mW |  | 3.38 mW |  | met |
| power_lp_stretch (project, stretch) | at most 0.8 mW | 1.06 mW |  | 1.35 mW |  | missed, gates nothing |
| load_ratio (project) | 2.7 to 3.3 | 2.98 | 2.96, ss_cold | 2.98 | 2.96, ss_cold | met |
| tail_vds_lp (project) | at least 0.1 V | 0.244 V | 0.160 V, ss_cold | 0.244 V | 0.160 V, ss_cold | met |
| tail_vds_ln (project) | at least 0.1 V | 0.244 V | 0.159 V, ss_cold | 0.244 V | 0.160 V, ss_cold | met |
| gain_margin_lp, CMFB (project) | at least 10 dB | 16.6 dB | 15.9 dB, ff_hot | 16.7 dB | 16.1 dB, ff_hot | met |
| gain_margin_ln, CMFB (project) | at least 10 dB | 19.1 dB | 18.5 dB, ff_hot | 19.3 dB | 18.9 dB, ff_hot | met |
| vcm_lp_mismatch, 30 samples at tt | 0.5 to 0.8 V |  |  |  | 0.657 to 0.677 V | met |
| vcm_ln_mismatch, 30 samples at tt | 0.5 to 0.8 V |  |  |  | 0.656 to 0.676 V | met |
| pm_lp_mismatch, 30 samples at ff_hot and 0 C (project) | at least 50 deg |  |  |  | 69.3 deg, sample 1 | met |
| pm_ln_mismatch, 30 samples at ff_hot and 0 C (project) | at least 50 deg |  |  |  | 78.0 deg, sample 1 | met |
| gain_lp_mismatch, model, 30 samples at ss_hot | at least 8 dB |  |  |  | 9.06 dB, sample 9 | met |
| gain_ln_mismatch, model, 30 samples at ss_hot | at least 8 dB |  |  |  | 9.46 dB, sample 9 | met |
| gain_lp in signoff/jujam_core.toml (extracted core) | at least 8 dB |  |  | 11.04 dB | 9.21 dB, ss_hot | met |

The planted faults were caught in the same run: the CMFB amplifier's inputs swapped (`tests/faults/cmfb_inputs_swapped.patch`) by vcm_lp, the finger width of the V_B replica's eight fingers typed 10 um for 1.0 um (`tests/faults/replica_finger_ten_wide.patch`) by the model's iip3_lp, and two segment units' drains swapped in the layout script (`tests/faults/unit_drains_swapped.patch`) by lvs.

The transistors' IIP3 comes from the two-tone outside CI, at `reltol=1e-5` with both IM3 products checked (Two-tone records). On the extracted core (`make two-tone-extracted`, run c2) the worst is -4.59 dBm in low-power mode and -4.85 dBm in low-noise mode, both at ss_cold, against the project's target of -5 dBm, and on the schematic (`make two-tone`) -4.86 dBm (LP, ss_hot) and -4.80 dBm (LN, ss_cold). The model's IIP3 reads 0.21 to 0.93 dB above the extracted two-tone at every locked corner in both modes (Model records, section IIP3 against the converged two-tone).

The gain over mismatch at ss_hot was also read on transistors outside CI (`make gain-mismatch`): the low-power conversion on the extracted core reads 8.95 to 9.55 dB over 30 samples, beside the model's 9.06 to 9.49 dB. With the core's wiring resistance the nominal gain at ss_hot reads 8.50 dB (LP) and 8.84 dB (LN) (`make resistance-conversion` and `make resistance-conversion-ln`), so the worst of 30 samples with resistance comes to about 8.24 and 8.65 dB, a sum of the two runs (Model records, section Gain over mismatch). Every locked row of the conversion, cmfb, noise and start-up benches is met at the crossings on the schematic with the tracking bias, without mismatch (Crossing records). The CMFB loop's 30 samples at each crossing, the CMFB loop records, the LO frequency and mode change records and the abnormal-condition records were not rerun on the tracking bias, and their figures are from the design before it. The power split was remade on it (datasheet, section Power by block).

What is open stands in `signoff/pending`. Three findings of the records outside CI (no conversion at ss_cold with a 2 GHz LO, the common mode's dip below 0.5 V for up to 40 ns when the LO stops, and the 1 dB compression point) each have three recorded attempts that show them out of reach without losing the two-tone IIP3 at ss_cold or the gain at ss_hot (Design notes, section LO path at 2 GHz and at an LO stop; Abnormal-condition records, section Failures). A section's mean current has a sigma of 3.1 % over mismatch against the 2 % budget, with the gain margin given by the tracking bias instead. The drawings of the other blocks, their configurations, the faults' layout parts and the I/Q pair are not built yet. The datasheet is `doc/datasheet.rst`.

JUJAM has no logic: MODE and the LO drive transistors directly, and nothing is clocked or stored. So it has no logic bench, no synthesis or place-and-route flow, and no logic fault.


## Layout of the core

![Layout of jujam_core](doc/jujam_core_layout.png)

The script `layout/jujam_core.py` draws the core with klayout.db alone: no PCell library and no router. Every size is a constant in the table at its top (`UNIT`, `BASE_PATH`, `SEGMENT_PATH` and more), so a resize is one line there and the matching line in `spice/jujam_core.spice`.

| Item | Value |
|---|---|
| Size | 149.20 um x 37.43 um, 5585 um2 (`python3 layout/jujam_core.py`; the figure jujam_core.area_um2 of `signoff run signoff/jujam_core.toml`) |
| Array | 24 half-units (6 fingers of 1 um each) in two rows; row 2 is row 1 reversed, so all twelve units share the array centre. Dummy fingers at each row end. |
| Buses | Source buses of 1.0 um between the rows, in the order SA, SAS, SBS, SB; OUTP, OUTN, GP and GN outside each row; VSS rails of 2.0 um above and below, and a VDD line of 2.0 um on met2 above |
| Side blocks | Pair A's switches and LO paths on the left, pair B's on the right, mirrored through the centre |
| Checks | DRC clean in KLayout's and Magic's decks, LVS matched (`signoff run signoff/jujam_core.toml`) |

CI simulates the core extracted with capacitance only. Extracted with resistance as well, the core lost 0.33 dB of static gain in low-power mode and 0.38 dB in low-noise mode at ss_hot on the design before the tracking bias, most of it in the licon contacts of the fingers (`make resistance`, not rerun since). With the tracking bias the low-power conversion with resistance at ss_hot reads 8.50 dB against the specification's 8 dB, and 9.21 dB with capacitance only (`make resistance-conversion`). Low-noise mode reads 8.84 dB (`make resistance-conversion-ln`) against 9.67 dB. The load carries 0.5 dB of gain for the contacts, and the supply columns land through via arrays on the rails (Design notes, section Contact resistance of the drawn core).

## Using it

You need these tools on the PATH:
- `signoff`, the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the SKY130 kit under `$PDK_ROOT`.
- Python 3 with numpy, scipy, pytest and klayout (`requirements.txt`).

| Command | What it does |
|---|---|
| `make` | Draws the core and runs the conversion bench at tt on the extracted core |
| `make layout` | Writes `build/gds/jujam_core.gds` |
| `make picture` | Draws `doc/jujam_core_layout.png` |
| `make sim BENCH=noise CORNER=ss_hot` | Runs one bench at one corner |
| `make test` | Runs the measurement tests, draws the core, prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/` |
| `make two-tone` | Runs the two-tone at the four locked corners on the schematic, outside CI (Two-tone records) |
| `make two-tone-extracted` | Runs the two-tone at the four locked corners on the core extracted as in CI, outside CI (Two-tone records) |
| `make gain-mismatch` | Runs the low-power conversion and the model's gain over the 30 mismatch samples at ss_hot on the extracted core, outside CI (Model records) |
| `make crossings` | Runs the benches at the crossings on the schematic, outside CI (Crossing records) |
| `make resistance` | Runs the core extracted with resistance against the capacitance-only core, outside CI (Design notes) |
| `make resistance-conversion` | Runs the low-power conversion on the core extracted with resistance at ss_hot, outside CI, in 45 to 95 minutes of one core (Design notes) |
| `make resistance-conversion-ln` | Runs the same deck with MODE high, so its gain_lp_db is the low-noise gain, outside CI (Design notes) |
| `make lo-sweep` | Runs gain against LO frequency and a MODE change at the locked corners on the schematic, outside CI (LO frequency and mode change records) |
| `make abnormal` | Runs the LO stopped, IREF absent and the compression sweep at the locked corners on the schematic, outside CI (Abnormal-condition records) |

CI runs `.ci/run`, which installs the Python packages and calls `make test`. In run 7 it took 109.5 CPU-minutes (user 6487 s plus sys 86 s, from `/usr/bin/time -v`) and 22.5 minutes of wall time on 8 cores, with records outside CI running beside it: 973 s for `signoff/jujam.toml` and 198 s for `signoff/jujam_core.toml`. The model check repeats the two conversion transients at every corner, at 20 ps steps, and the model_gain bench runs 30 samples at ss_hot in about 11 CPU-minutes.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| conversion | `benches/conversion.sp`, post `jujam/post_conversion.py` | Gain from two 600 ns transients with real LO edges, read over the last three IF periods after a check that the common mode moves less than 2 mV; power from VDD with IREF |
| noise | `benches/noise.sp`, post `jujam/post_noise.py` | NF estimate from `.noise` at 10 MHz and 910 MHz with the LO held, tau_sw from the source-node edges, the source term referred to 290 K |
| cmfb | `benches/cmfb.sp`, post `jujam/post_cmfb.py` | Common mode, tail Vds, load ratio, and the phase and gain margins from Middlebrook's double injection at the CMFB-PG break |
| startup | `benches/startup.sp` | Common mode 5 us after VDD and IREF ramp from zero, with the LO stopped (LOP high, LON low) |
| conversion, in `signoff/jujam_core.toml` | `benches/conversion_lp.sp`, post `jujam/post_conversion_lp.py` | The low-power half of the conversion bench, for the core's one row |
| two_tone, outside CI | `benches/two_tone.sp`, post `jujam/post_two_tone.py` | IIP3 from tones at 905 and 906 MHz at -34 and -28 dBm each, and the IM3 slope, at `reltol=1e-5` and 10 ps steps; a run whose two IM3 products differ by more than 1 dB fails |
| model | command `python3 -m jujam.model_bench` | The model's IIP3, gain and NF in each mode, with g1, g2, g3, R_sw,on, g1 R_sw,on and tau_sw from a DC sweep of the extracted core, a 20 ns transient and AC runs at the same corner (Model records) |
| model_check | command `python3 -m jujam.model_bench --check` | The model's gain against its own conversion transients, gain_error_lp_db and gain_error_ln_db |
| model_gain | command `python3 -m jujam.model_gain` | The model's gain alone in each mode, from the core's gate sweep, a 5 ns edge transient, the gate divider at 910 MHz and the load at 10 MHz, for the gain rows over 30 mismatch samples at ss_hot |
| static_gain, outside CI | `benches/static_gain.sp` | Gain with the LO held and supply current, for the core extracted with and without resistance |
| power_split, outside CI | `benches/power_split.sp` | Power of the LO buffers, the core, the bias and the load |

The datasheet, the Design review, the Design notes (the failures met on the way) and the records of the runs outside CI (Two-tone, Crossing, CMFB loop, Model, LO frequency and mode change, and Abnormal-condition records) are under `doc/`.

Stop the LO with LOP and LON complementary: with both low, every pair is off and the core carries no current.
