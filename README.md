# JUJAM

JUJAM is a double-balanced switched-transconductor downconversion mixer on SKY130 for a sub-GHz low-power receiver. It converts a 910 MHz RF input to a 10 MHz IF with a 900 MHz LO, from a supply of 1.25 to 1.45 V over 0 to 70 C.

Four nfet_01v8_lvt differential pairs share two outputs with crossed drains. The common source of each pair is switched by a CMOS inverter to VSS (pair on) or to VDD (pair off), so the only switches sit at the rails and no gate is driven past the supply. The noise of the switches and the LO path reaches the outputs as common mode, which the differential IF rejects (Klumperink et al., "A CMOS Switched Transconductor Mixer", Section III). In low-noise mode a segment of twice the base transconductor is switched in and the load falls to a third, so the gain holds while the input-referred noise of the transconductors falls.

The design is first-cut transistors. Every block is a SPICE schematic, and the core is not drawn yet.

## Block diagram

```
 LOP --[jujam_lo_buffer]-- DA --+                  MODE ------------+----------+
 LON --[jujam_lo_buffer]-- DB --+                                   |          |
                                v                                   v          v
 RFP --Cc-- GP --> +-----------------------------------+  OUTP  +-------------------+
 RFN --Cc-- GN --> | jujam_core                        |------->| jujam_if_load     |
           |   |   | NOR2 final LO gates, four source  |  OUTN  | R_L and LN branch,|
           Rb  Rb  | switches, 12 unit transconductors |------->| PMOS sources, 5T  |
           |   |   +-----------------------------------+        | CMFB, VCM divider |
 IREF --[jujam_vb_gen]-- VB                          NBIAS ----->+-------------------+
```

| Block | File | Contents |
|---|---|---|
| `jujam_lo_buffer` | `spice/jujam_lo_buffer.spice` | Three inverters, one chain for each LO phase |
| `jujam_core` | `spice/jujam_core.spice` | NOR2 final LO gates, four source-switch inverters (W_P = 2 W_N), 4 base and 8 segment transconductor units (W = 20 um, L = 0.5 um) |
| `jujam_vb_gen` | `spice/jujam_vb_gen.spice` | One-finger replica of a unit in series with a 1/20 switch, fed IREF, and a copy of IREF for the CMFB tail |
| `jujam_if_load` | `spice/jujam_if_load.spice` | res_high_po load of 12 kohm with centre tap, low-noise branch of 6 kohm with an lvt switch, pfet_01v8_lvt sources, five-transistor CMFB amplifier, VCM divider and Miller capacitor |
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

Every figure below is from the schematic, in run 1: `signoff run signoff/jujam.toml` on 2026-12-24, which ended SIGNOFF OPEN. The corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, res high, cap low), ss_hot (1.25 V, 70 C, res and cap low) and ff_hot (1.45 V, 70 C, res and cap low). The worst value is the one nearest its limit over the corners that the row names, or over the 30 fixed-seed mismatch samples at tt. Noise figures are estimates from `.noise`, weighted by alpha = 1 - (4/3) tau_sw f_LO.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| function_tt, conversion gain LP | at least 8 dB | 11.81 dB | 11.81 dB | tt | met |
| gain_lp, conversion gain LP | at least 8 dB | 11.81 dB | 9.51 dB | ss_hot | met |
| gain_ln, conversion gain LN | at least 8 dB | 12.08 dB | 9.99 dB | ss_hot | met |
| gain_step | at most 1 dB | 0.26 dB | 0.56 dB | ss_cold | met |
| nf_lp, SSB NF estimate from .noise | at most 20 dB | 17.51 dB | 18.61 dB | ss_hot | met |
| nf_ln, SSB NF estimate from .noise | at most 16 dB | 13.23 dB | 14.29 dB | ss_hot | met |
| nf_ln_stretch (stretch) | at most 13 dB | 13.23 dB | 14.29 dB | ss_hot | missed, gates nothing |
| iip3_lp, iip3_ln (model) | at least -6 dBm | | | | not measured, pending |
| iip3_lp_stretch, iip3_ln_stretch (model) | at least 0 dBm | | | | not measured, gates nothing |
| model_gain_lp, model_gain_ln | at most 1 dB | | | | not measured, pending |
| pm_lp, CMFB phase margin | at least 50 deg | 73.9 deg | 64.8 deg | ff_hot | met |
| pm_ln, CMFB phase margin | at least 50 deg | 90.1 deg | 82.2 deg | ff_hot | met |
| vcm_lp, IF common mode | 0.5 to 0.8 V | 0.674 V | 0.724 V | ff_hot | met |
| vcm_ln, IF common mode | 0.5 to 0.8 V | 0.674 V | 0.724 V | ff_hot | met |
| vcm_lp_mismatch | 0.5 to 0.8 V | | 0.685 V | tt, sample 10 | met |
| vcm_ln_mismatch | 0.5 to 0.8 V | | 0.685 V | tt, sample 10 | met |
| startup_lp, common mode after power-up | 0.5 to 0.8 V | 0.674 V | 0.724 V | ff_hot | met |
| startup_ln, common mode after power-up | 0.5 to 0.8 V | 0.674 V | 0.724 V | ff_hot | met |
| power_lp | at most 1.6 mW | 1.18 mW | | tt only | met |
| power_ln | at most 4.0 mW | 2.55 mW | | tt only | met |
| load_ratio (project row) | 2.7 to 3.3 | 2.96 | 2.91 | ss_hot | met |
| tail_vds_lp (project row) | at least 0.1 V | 0.207 V | 0.124 V | ss_cold | met |
| tail_vds_ln (project row) | at least 0.1 V | 0.207 V | 0.123 V | ss_cold | met |

The planted fault, the CMFB amplifier's sense and reference inputs swapped (`tests/faults/cmfb_inputs_swapped.patch`), was caught by vcm_lp in the same run.

What is not built yet stands in `signoff/pending`: the model and its check (the IIP3 and model-gain rows), the drawn and extracted core, the model and layout faults, and the conversion and noise benches at the crossings. Until the core is drawn, the rows are judged on the schematic, and the specification's conversion-gain rows ask for the extracted core.

## Using it

You need these tools on the PATH:
- `signoff`, the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the SKY130 kit under `$PDK_ROOT`.
- Python 3 with numpy, scipy and pytest (`requirements.txt`).

| Command | What it does |
|---|---|
| `make` | Runs the conversion bench at tt and prints the gain and power of both modes |
| `make sim BENCH=noise CORNER=ss_hot` | Runs one bench at one corner |
| `make test` | Runs the measurement tests, prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/` |

CI runs `.ci/run`, which installs the Python packages and calls `make test`. On 8 cores the whole of `signoff run` took about 2 minutes in run 1.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| conversion | `benches/conversion.sp`, post `jujam/post_conversion.py` | Gain from two 600 ns transients with real LO edges, read over the last three IF periods after a check that the common mode moves less than 2 mV; power from VDD with IREF |
| noise | `benches/noise.sp`, post `jujam/post_noise.py` | NF estimate from `.noise` at 10 MHz and 910 MHz with the LO held, tau_sw from the source-node edges, the source term referred to 290 K |
| cmfb | `benches/cmfb.sp`, post `jujam/post_cmfb.py` | Common mode, tail Vds, load ratio, and the phase margin from Middlebrook's double injection at the CMFB-PG break |
| startup | `benches/startup.sp` | Common mode 5 us after VDD and IREF ramp from zero, with the LO stopped |

The design review is in `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.rst`.
