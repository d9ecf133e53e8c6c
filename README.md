# JUJAM

JUJAM is a double-balanced switched-transconductor downconversion mixer on SKY130 for a sub-GHz low-power receiver. It converts a 910 MHz RF input to a 10 MHz IF with a 900 MHz LO, from a supply of 1.25 to 1.45 V over 0 to 70 C.

Four nfet_01v8_lvt differential pairs share two outputs with crossed drains. The common source of each pair is switched by a CMOS inverter to VSS (pair on) or to VDD (pair off), so the only switches sit at the rails and no gate is driven past the supply. The noise of the switches and the LO path reaches the outputs as common mode, which the differential IF rejects (Klumperink et al., "A CMOS Switched Transconductor Mixer", Section III). In low-noise mode a segment of twice the base transconductor is switched in and the load falls to a third, so the gain holds while the input-referred noise of the transconductors falls. The bias generator feeds the units' replica from a Widlar source on IREF, whose current rises where the mobility and the poly resistor fall, so the unit current grows at the hot and res-low corners, where gm and R_L are lowest, and the gain spreads by less than 2 dB over the locked corners.

Every block is drawn with a short klayout.db script, passes DRC and LVS, and is simulated from its extraction in every bench. The assembly script joins the drawn blocks into one hard macro, `jujam_mixer_open`, of 169.89 um x 196.31 um, which passes DRC and LVS as one cell and meets gain_lp extracted whole, with the wires between blocks.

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
| `jujam_lo_buffer` | `spice/jujam_lo_buffer.spice`, layout `layout/jujam_lo_buffer.py` | One inverter for each LO phase |
| `jujam_core` | `spice/jujam_core.spice`, layout `layout/jujam_core.py` | Four gated LO paths (a small NOR2, two inverters and a source-switch inverter with W_P = 2 W_N; the segment's NOR2 is held by MODE_B, so nothing of the segment's path toggles in low-power mode), 4 base and 8 segment transconductor units (12 fingers of 1 um, L = 0.5 um, 120 uA) |
| `jujam_vb_gen` | `spice/jujam_vb_gen.spice`, layout `layout/jujam_vb_gen.py` | IREF into a long reference diode, a Widlar source on it whose current rises where the mobility and the poly resistor fall, and a 1:16 PMOS mirror that feeds an eight-finger replica of a unit in series with 8/24 of a base switch, so each unit carries 1.5 times the replica's current (117 uA at tt); the same mirror feeds the CMFB tail's reference diode |
| `jujam_if_load` | `spice/jujam_if_load.spice`, layout `layout/jujam_if_load.py` | res_high_po load of 13 kohm with centre tap, low-noise branch of 6.5 kohm with an lvt switch split in two halves, pfet_01v8_lvt sources with 0.5 kohm degeneration, five-transistor CMFB amplifier, VCM divider, and a 1.17 pF Miller capacitor from CT to PG nulled by R_L/4 |
| `jujam_input` | `spice/jujam_input.spice`, layout `layout/jujam_input.py` | The 4 pF coupling capacitors with their top plates on the gates, the 20 kohm gate-bias resistors from VB, and VB's 1.8 pF decoupling |
| `jujam_mixer` | `spice/jujam_mixer.spice`, assembly `layout/jujam_mixer.py` | The blocks joined. `jujam_mixer_open`, the drawn macro, has the CMFB loop open between its CMFB and PG pins; `jujam_mixer` joins them. |

## Ports

| Pin | Direction | Use |
|---|---|---|
| RFP, RFN | in | RF from a 200 ohm differential source, AC coupled on chip |
| LOP, LON | in | Complementary full-swing CMOS LO at 900 MHz, 50 % duty |
| MODE | in | 0 selects low power, 1 selects low noise. Static during reception. |
| IREF | in | 10 uA reference current into the pin |
| OUTP, OUTN | out | Differential IF, common mode 0.5 VDD. Each output drives 0.5 pF. |
| CMFB, PG | out, in | The CMFB amplifier's output and the PMOS sources' gate. Join them next to the macro; they are separate pins so that you can open the loop for a test. |
| VDD, VSS | supply | 1.25 to 1.45 V |

## Results

The extracted column is run 10: `.ci/run` on a clean clone of the design with every block drawn, on 2026-12-25, in which `signoff run` ended SIGNOFF PASS on all seven configurations in `signoff/`. In `signoff/jujam.toml` each block is simulated from its own layout, extracted by Magic with capacitance only, and the wires between blocks are left out (section Wires between blocks). The whole macro, wires included, is simulated in `signoff/jujam_mixer.toml` (the last rows). The schematic column is `signoff sim signoff/jujam.toml conversion noise cmfb startup --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0 -j 2` on the same design and day, where every block is a schematic. The model rows come from the model on the extracted blocks. The corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, res high, cap low), ss_hot (1.25 V, 70 C, res and cap low) and ff_hot (1.45 V, 70 C, res and cap low). The worst value is the one nearest its limit over the corners that the row names, or over its 30 fixed-seed mismatch samples. Noise figures are estimates from `.noise`, weighted by alpha = 1 - (4/3) tau_sw f_LO.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| function_tt, conversion gain LP | at least 8 dB | 11.40 dB |  | 10.92 dB |  | met |
| gain_lp, conversion gain LP | at least 8 dB | 11.40 dB | 9.77 dB, ss_hot | 10.92 dB | 9.16 dB, ss_hot | met |
| gain_ln, conversion gain LN | at least 8 dB | 11.77 dB | 10.18 dB, ss_hot | 11.56 dB | 9.72 dB, ss_hot | met |
| gain_step | at most 1 dB | 0.38 dB | 0.57 dB, ss_cold | 0.64 dB | 0.87 dB, ss_cold | met |
| nf_lp, SSB NF estimate from .noise | at most 20 dB | 17.97 dB | 18.81 dB, ss_hot | 18.09 dB | 18.97 dB, ss_hot | met |
| nf_ln, SSB NF estimate from .noise | at most 16 dB | 13.61 dB | 14.42 dB, ss_hot | 13.75 dB | 14.59 dB, ss_hot | met |
| nf_ln_stretch (stretch) | at most 13 dB | 13.61 dB | 14.42 dB, ss_hot | 13.75 dB | 14.59 dB, ss_hot | missed, gates nothing |
| iip3_lp, model | at least -6 dBm |  |  | -2.50 dBm | -3.98 dBm, ss_cold | met |
| iip3_ln, model | at least -6 dBm |  |  | -2.81 dBm | -4.21 dBm, ss_cold | met |
| iip3_lp_stretch (model, stretch) | at least 0 dBm |  |  | -2.50 dBm | -3.98 dBm, ss_cold | missed, gates nothing |
| iip3_ln_stretch (model, stretch) | at least 0 dBm |  |  | -2.81 dBm | -4.21 dBm, ss_cold | missed, gates nothing |
| model_gain_lp, model against transistors | at most 1 dB |  |  | 0.12 dB | 0.34 dB, ss_cold | met |
| model_gain_ln, model against transistors | at most 1 dB |  |  | 0.20 dB | 0.24 dB, ff_hot | met |
| pm_lp, CMFB phase margin | at least 50 deg | 74.3 deg | 71.2 deg, ff_hot | 73.7 deg | 70.9 deg, ff_hot | met |
| pm_ln, CMFB phase margin | at least 50 deg | 80.9 deg | 79.1 deg, ff_hot | 80.0 deg | 78.4 deg, ff_hot | met |
| vcm_lp, IF common mode | 0.5 to 0.8 V | 0.665 V | 0.714 V, ff_hot | 0.665 V | 0.714 V, ff_hot | met |
| vcm_ln, IF common mode | 0.5 to 0.8 V | 0.665 V | 0.713 V, ff_hot | 0.665 V | 0.713 V, ff_hot | met |
| startup_lp, common mode after power-up | 0.5 to 0.8 V | 0.665 V | 0.714 V, ff_hot | 0.665 V | 0.714 V, ff_hot | met |
| startup_ln, common mode after power-up | 0.5 to 0.8 V | 0.665 V | 0.713 V, ff_hot | 0.665 V | 0.713 V, ff_hot | met |
| power_lp, at tt only | at most 1.6 mW | 1.01 mW |  | 1.32 mW |  | met |
| power_ln, at tt only | at most 4.0 mW | 2.64 mW |  | 3.36 mW |  | met |
| power_lp_stretch (project, stretch) | at most 0.8 mW | 1.01 mW |  | 1.32 mW |  | missed, gates nothing |
| load_ratio (project) | 2.7 to 3.3 | 2.98 | 2.96, ss_cold | 2.98 | 2.96, ss_cold | met |
| tail_vds_lp (project) | at least 0.1 V | 0.244 V | 0.160 V, ss_cold | 0.244 V | 0.160 V, ss_cold | met |
| tail_vds_ln (project) | at least 0.1 V | 0.244 V | 0.159 V, ss_cold | 0.244 V | 0.159 V, ss_cold | met |
| gain_margin_lp, CMFB (project) | at least 10 dB | 16.6 dB | 15.9 dB, ff_hot | 16.5 dB | 15.8 dB, ff_hot | met |
| gain_margin_ln, CMFB (project) | at least 10 dB | 19.2 dB | 18.6 dB, ff_hot | 19.5 dB | 18.9 dB, ff_hot | met |
| vcm_lp_mismatch, 30 samples at tt | 0.5 to 0.8 V |  |  |  | 0.649 to 0.682 V | met |
| vcm_ln_mismatch, 30 samples at tt | 0.5 to 0.8 V |  |  |  | 0.649 to 0.681 V | met |
| pm_lp_mismatch, 30 samples at ff_hot and 0 C (project) | at least 50 deg |  |  |  | 68.9 deg, sample 4 | met |
| pm_ln_mismatch, 30 samples at ff_hot and 0 C (project) | at least 50 deg |  |  |  | 77.3 deg, sample 6 | met |
| gain_lp_mismatch, model, 30 samples at ss_hot | at least 8 dB |  |  |  | 8.91 dB, sample 5 | met |
| gain_ln_mismatch, model, 30 samples at ss_hot | at least 8 dB |  |  |  | 9.50 dB, sample 5 | met |
| gain_lp in signoff/jujam_core.toml (extracted core) | at least 8 dB |  |  | 11.05 dB | 9.18 dB, ss_hot | met |
| gain_lp in signoff/jujam_mixer.toml (whole macro extracted) | at least 8 dB |  |  | 10.92 dB | 9.19 dB, ss_hot | met |
| pm_lp in signoff/jujam_if_load.toml (IF load extracted) | at least 50 deg |  |  | 73.7 deg | 70.8 deg, ff_hot | met |
| startup_lp in signoff/jujam_vb_gen.toml (V_B generator extracted) | 0.5 to 0.8 V |  |  | 0.665 V | 0.714 V, ff_hot | met |
| nf_lp in signoff/jujam_lo_buffer.toml (LO buffer extracted) | at most 20 dB |  |  | 17.97 dB | 18.81 dB, ss_hot | met |
| nf_ln in signoff/jujam_input.toml (input network extracted) | at most 16 dB |  |  | 13.63 dB | 14.44 dB, ss_hot | met |

The planted faults were caught in the same run on the drawn blocks: the CMFB amplifier's inputs swapped in the IF load's schematic and layout script alike (`tests/faults/cmfb_inputs_swapped.patch`) by vcm_lp, the finger width of the V_B replica's eight fingers typed 10 um for 1.0 um in the V_B generator's schematic and layout script alike (`tests/faults/replica_finger_ten_wide.patch`) by the model's iip3_lp, and two segment units' drains swapped in the core's layout script (`tests/faults/unit_drains_swapped.patch`) by lvs. Each fault's run redraws its block from the patched script before it simulates.

The transistors' IIP3 comes from the two-tone outside CI, at `reltol=1e-5` with both IM3 products checked (Two-tone records). On the extracted core (`make two-tone-extracted`, run c2, when only the core was drawn; not rerun with every block drawn) the worst is -4.59 dBm in low-power mode and -4.85 dBm in low-noise mode, both at ss_cold, against the project's target of -5 dBm, and on the schematic (`make two-tone`) -4.86 dBm (LP, ss_hot) and -4.80 dBm (LN, ss_cold). The model's IIP3 reads 0.21 to 0.93 dB above the extracted two-tone at every locked corner in both modes (Model records, section IIP3 against the converged two-tone).

The gain over mismatch at ss_hot was also read on transistors outside CI (`make gain-mismatch`): the low-power conversion on the extracted core reads 8.95 to 9.55 dB over 30 samples, beside the model's 9.06 to 9.49 dB (when only the core was drawn; not rerun with every block drawn). With the whole macro's wiring resistance the nominal low-power gain at ss_hot reads 8.91 dB (`make resistance-conversion`), so with the model's worst mismatch sample 0.28 dB below its nominal gain at ss_hot (8.91 against 9.19 dB, CI run 10) the worst of 30 samples with resistance comes to about 8.63 dB, a sum of the two runs. Every locked row of the conversion, cmfb, noise and start-up benches is met at the crossings on the schematic with the tracking bias, without mismatch, on the design before every block was drawn (Crossing records). The CMFB loop's 30 samples at each crossing, the CMFB loop records, the LO frequency and mode change records and the abnormal-condition records were not rerun on the tracking bias, and their figures are from the design before it. The power split was remade with every block drawn (datasheet, section Power by block).

What is open stands in `signoff/pending`. Three findings outside CI (an LO range that ends short of 2 GHz at the slow corners, the common mode's dip below 0.5 V for up to 40 ns when the LO stops, and the 1 dB compression point) each have three recorded attempts on the schematic that show them out of reach without losing the two-tone IIP3 at ss_cold or the gain at ss_hot (Design notes, section LO path at 2 GHz and at an LO stop; Abnormal-condition records, section Failures). Only a 900 MHz LO is specified: with the macro drawn the mixer already stops converting with a 1.3 GHz LO at ss_cold and a 1.7 GHz LO at ss_hot, where the schematic failed only at 2 GHz at ss_cold (datasheet, section Operating conditions). A section's mean current has a sigma of 3.1 % over mismatch against the 2 % budget, with the gain margin given by the tracking bias instead. The wires' capacitances can't stand in the parent netlist as loads, because signoff's LVS refuses ideal elements under the assembly's cell; that item is open with a reason that starts with 'tool:', and the whole macro's own configuration stands in. The I/Q pair is not built yet. The datasheet is `doc/datasheet.rst`.

JUJAM has no logic: MODE and the LO drive transistors directly, and nothing is clocked or stored. So it has no logic bench, no synthesis or place-and-route flow, and no logic fault.


## Layout

![Layout of jujam_mixer_open](doc/jujam_mixer_layout.png)

The macro `jujam_mixer_open` is 169.89 um x 196.31 um, 33351 um2 (`python3 layout/jujam_mixer.py`). The script `layout/jujam_mixer.py` reads each block's GDS, places the blocks and draws straight wires between them, with no router. The IF load sits over the core, its outputs dropping on met3 onto the core's output buses. The input network sits under the core, its gate pads under the core's gate buses, and the V_B generator under it, its VB under the network's VB pad. Each LO buffer sits beside the core's end and drives its gates' column over 23.3 um of met4. MODE and NBIAS run up a met4 channel at the left edge. The datasheet gives each pin's position.

Every block is drawn with klayout.db alone, with each size a constant at the top of its script and the matching line in its schematic. The table gives each block's size from its script and the results of its own configuration in `signoff/`, all from CI run 10.

| Block | Size | Area | Matching drawn | DRC, both decks | LVS, matched | Its row, extracted |
|---|---|---|---|---|---|---|
| `jujam_core` | 149.20 um x 37.43 um | 5585 um2 | 24 half-units in two rows, row 2 the reverse of row 1, dummies at the row ends | clean | 54 devices, 9 ports | gain_lp 9.18 dB at ss_hot |
| `jujam_if_load` | 111.78 um x 66.73 um | 7459 um2 | six R_L/4 units in one row mirrored about CT with a dummy at each end; PMOS sources interdigitated in two rows, each side's base and segment on one centroid; CMFB pair as an ABBA quad in its own p-well | clean | 55 devices, 8 ports | pm_lp 70.83 deg at ff_hot |
| `jujam_vb_gen` | 53.72 um x 31.32 um | 1683 um2 | replica drawn as the core's unit fingers (1 um, L = 0.5 um), with three dummy fingers each side | clean | 11 devices, 5 ports | startup_lp 0.614 to 0.714 V |
| `jujam_lo_buffer`, twice | 2.17 um x 12.42 um | 27 um2 | | clean | 2 devices, 4 ports | nf_lp 18.81 dB at ss_hot |
| `jujam_input` | 129.74 um x 48.83 um | 6335 um2 | the two halves mirrored about VB's capacitor | clean | 5 devices, 6 ports | nf_ln 14.44 dB at ss_hot |
| `jujam_mixer_open`, the assembly | 169.89 um x 196.31 um | 33351 um2 | | clean | 129 devices, 12 ports | gain_lp 9.19 dB at ss_hot |

### Wires between blocks

The nets between blocks are drawn only in the assembly. signoff/jujam_mixer.toml simulates the whole macro extracted, so its gain_lp sees them, but `signoff/jujam.toml` simulates the blocks extracted one by one and does not: signoff's LVS refuses ideal capacitors anywhere under `jujam_mixer_open`, which is the assembly's schematic, so the wires' capacitances can't sit in `spice/jujam_mixer.spice` as loads. That item stays open in `signoff/pending` as `jujam_mixer_wire_loads`. In their place, this table gives each wire's capacitance: the net's total in the assembly's extraction (`signoff/jujam_mixer.toml`), less the totals of that net's ports in the blocks' own extractions (`signoff/jujam.toml`), both from CI run 10, extracted by Magic with capacitance only and summed from the netlists that signoff wrote there. A total counts coupling to every other net.

| Net | Wire | Between |
|---|---|---|
| DA, DB | 2.6 fF, 2.5 fF | LO buffer and core, met4 |
| GP, GN | 1.8 fF, 1.9 fF | input network and core, met3 |
| VB | 0.3 fF | V_B generator and input network |
| NBIAS | 37.2 fF | V_B generator and IF load, up the left channel |
| MODE | 23.5 fF | pin, core and IF load, up the left channel |
| OUTP, OUTN | 14.6 fF, 15.8 fF | core, IF load and the right edge |
| PG | 6.7 fF | IF load and the right edge |
| LOP, LON | 1.2 fF, 0.2 fF | pins and LO buffers |

The block schematics hold no wire estimates any more. At tt the whole macro extracted draws 1.333 mW in low-power mode (conversion bench of `signoff/jujam_mixer.toml`, CI run 10), within the 1.40 mW that the design holds for power_lp.

### The whole macro extracted

The locked rows of the conversion, cmfb and start-up benches were also run on the whole macro extracted, wires between blocks included, outside CI (`make assembly`, `records/assembly.toml`, with the LO buffer at its final size):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain_lp | at least 8 dB | 10.92 dB | 10.66 dB | 9.19 dB | 10.47 dB |
| gain_ln | at least 8 dB | 11.54 dB | 11.52 dB | 9.76 dB | 10.94 dB |
| gain_step | at most 1 dB | 0.62 dB | 0.86 dB | 0.57 dB | 0.47 dB |
| pm_lp / pm_ln | at least 50 deg | 73.7 / 80.0 deg | 73.5 / 79.8 deg | 73.6 / 79.6 deg | 70.9 / 78.4 deg |
| vcm_lp / vcm_ln | 0.5 to 0.8 V | 0.665 / 0.665 V | 0.615 / 0.615 V | 0.615 / 0.614 V | 0.714 / 0.713 V |
| startup_lp / startup_ln | 0.5 to 0.8 V | 0.665 / 0.665 V | 0.615 / 0.615 V | 0.615 / 0.614 V | 0.714 / 0.713 V |
| power_lp / power_ln, at tt only | at most 1.6 / 4.0 mW | 1.333 / 3.373 mW | | | |

gain_step at ss_cold has 0.14 dB of margin on the whole macro, against 0.33 dB when only the core was drawn. Part of it is the drawn IF load, which cost low-power mode 0.18 dB of gain at ss_cold in a scratch configuration with only the core and the IF load drawn; low-noise mode was not run that way (Design notes, section LO buffer edge with its drawn load). The noise bench did not run on the macro: its deck probes the core's source nodes by their hierarchical names, which the macro's flat extraction renames, so in that run ngspice found no vector to save and gave no value, and the configuration now leaves the noise bench out. The power figures are the conversion bench's at tt. nf_lp and nf_ln are met with each block extracted (CI run 10) and in the LO buffer's and the input network's own configurations.

### The core

![Layout of jujam_core](doc/jujam_core_layout.png)

The script `layout/jujam_core.py` draws the core with klayout.db alone: no PCell library and no router. Every size is a constant in the table at its top (`UNIT`, `BASE_PATH`, `SEGMENT_PATH` and more), so a resize is one line there and the matching line in `spice/jujam_core.spice`.

| Item | Value |
|---|---|
| Size | 149.20 um x 37.43 um, 5585 um2 (`python3 layout/jujam_core.py`; the figure jujam_core.area_um2 of `signoff run signoff/jujam_core.toml`) |
| Array | 24 half-units (6 fingers of 1 um each) in two rows; row 2 is row 1 reversed, so all twelve units share the array centre. Dummy fingers at each row end. |
| Buses | Source buses of 1.0 um between the rows, in the order SA, SAS, SBS, SB; OUTP, OUTN, GP and GN outside each row; VSS rails of 2.0 um above and below, and a VDD line of 2.0 um on met2 above |
| Side blocks | Pair A's switches and LO paths on the left, pair B's on the right, mirrored through the centre |
| Checks | DRC clean in KLayout's and Magic's decks, LVS matched (`signoff run signoff/jujam_core.toml`) |

CI simulates the blocks extracted with capacitance only. Extracted with resistance as well, the core alone lost 0.33 dB of static gain in low-power mode and 0.38 dB in low-noise mode at ss_hot on the design before the tracking bias, most of it in the licon contacts of the fingers, because the V_B replica, then a schematic, did not see them (Design notes, section Contact resistance of the drawn core). With every block drawn, the replica is drawn like the units' fingers with the same contacts, and the whole macro extracted with resistance loses only 0.035 dB (LP) and 0.021 dB (LN) of static gain at ss_hot, and 0.033 and 0.011 dB at ss_cold, against its capacitance-only extraction, with the supply current within 0.1 % in low-power mode and 0.9 % in low-noise mode (`make resistance`, run before the LO buffer was resized, which the held LO does not see). No run isolated the replica's part in that. The low-power conversion on the whole macro extracted with resistance reads 8.91 dB at ss_hot against the specification's 8 dB, and 9.19 dB with capacitance only (`make resistance-conversion`).

## Using it

You need these tools on the PATH:
- `signoff`, the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the SKY130 kit under `$PDK_ROOT`.
- Python 3 with numpy, scipy, pytest and klayout (`requirements.txt`).

| Command | What it does |
|---|---|
| `make` | Draws every block and the assembly, and runs the conversion bench at tt on the extracted blocks |
| `make layout` | Writes each block's GDS and then the assembly's, `build/gds/jujam_mixer.gds` |
| `make picture` | Draws `doc/jujam_core_layout.png` and `doc/jujam_mixer_layout.png` |
| `make sim BENCH=noise CORNER=ss_hot` | Runs one bench at one corner |
| `make test` | Runs the measurement tests, draws every block and the assembly, prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/` |
| `make two-tone` | Runs the two-tone at the four locked corners on the schematic, outside CI (Two-tone records) |
| `make two-tone-extracted` | Runs the two-tone at the four locked corners on the blocks extracted as in CI, outside CI (Two-tone records) |
| `make gain-mismatch` | Runs the low-power conversion and the model's gain over the 30 mismatch samples at ss_hot on the extracted blocks, outside CI (Model records) |
| `make crossings` | Runs the benches at the crossings on the schematic, outside CI (Crossing records) |
| `make assembly` | Runs the locked conversion, cmfb and start-up rows on the whole macro extracted, outside CI (section The whole macro extracted) |
| `make resistance` | Runs the static gain of the whole macro extracted with resistance against its capacitance-only extraction, outside CI (Design notes) |
| `make resistance-conversion` | Runs the low-power conversion on the whole macro extracted with resistance at ss_hot, outside CI, in about an hour of one core (Design notes) |
| `make resistance-conversion-ln` | Runs the same deck with MODE high, so its gain_lp_db is the low-noise gain, outside CI (Design notes) |
| `make lo-sweep` | Runs gain against LO frequency and a MODE change at the locked corners on the schematic, outside CI (LO frequency and mode change records) |
| `make abnormal` | Runs the LO stopped, IREF absent and the compression sweep at the locked corners on the schematic, outside CI (Abnormal-condition records) |

CI runs `.ci/run`, which installs the Python packages and calls `make test`. Run 10, on a clean clone of this design with an empty HOME, ended SIGNOFF PASS on all seven configurations and took 126.6 CPU-minutes (user 7504 s plus sys 94 s, from `/usr/bin/time -v`) and 24.3 minutes of wall time on 8 cores, with no other run beside it: 946 s for `signoff/jujam.toml`, 134 s for `signoff/jujam_core.toml`, 198 s for `signoff/jujam_mixer.toml` and 5 to 20 s for each block's own configuration. Run 9, the same design before the conversion decks moved to KLU and the model check to the model_gain runs, took 166.1 CPU-minutes, past the budget of 150 (Design notes, section CI past its CPU budget). Run 8, with only the core drawn, took 123.8 CPU-minutes. The model_gain bench runs 30 samples at ss_hot in about 20 CPU-minutes.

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
| model_check | command `python3 -m jujam.model_bench --check` | The model's gain, from the same runs as model_gain, against its own conversion transients, gain_error_lp_db and gain_error_ln_db |
| model_gain | command `python3 -m jujam.model_gain` | The model's gain alone in each mode, from the core's gate sweep, a 5 ns edge transient, the gate divider at 910 MHz and the load at 10 MHz, for the gain rows over 30 mismatch samples at ss_hot |
| static_gain, outside CI | `benches/static_gain.sp` | Gain with the LO held and supply current, for the core extracted with and without resistance |
| power_split, outside CI | `benches/power_split.sp` | Power of the LO buffers, the core, the bias and the load |

The datasheet, the Design review, the Design notes (the failures met on the way) and the records of the runs outside CI (Two-tone, Crossing, CMFB loop, Model, LO frequency and mode change, and Abnormal-condition records) are under `doc/`.

Stop the LO with LOP and LON complementary: with both low, every pair is off and the core carries no current.
