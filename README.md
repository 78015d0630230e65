# PONAR

PONAR is a capacitor-free low-dropout regulator for SKY130 that supplies 1.2 V at 0 to 10 mA to the clock and data recovery domain of an optical-link transceiver, from a 1.6 to 1.95 V input and over -40 to 125 C. Its only output capacitor is the 100 pF of cap_mim_m3_1 on the supplied rail. The loop is the adaptively biased LDO with simple Miller compensation and an adaptive nulling resistor (SMCANR) of "An Output-Capacitor-Free Adaptively Biased LDO Regulator with Robust Frequency Compensation in 0.13 µm CMOS for SoC Application" (Han, Burger and Huang, Section II), built with nfet_01v8 and pfet_01v8 and held to 45 degrees of phase margin from no load to full load.

```
 vref ──► ponar_divider ──ref_half──► ponar_ota ──gate──────► ponar_pass ──► vout
              ▲     │                  ▲   ▲                  │ (Mp, M4, M5)
              │     └──fb (vout/4)─────┘   │ tail             │ sense
              │                            │                  ▼
              │                        ponar_abl ◄────────────┘
              │                        (M6, M7, M7c, M8, M8', M9)
              │                            │ i9
              │                            ▼
            vout ◄──── ponar_nuller (CM, RM ∥ TM, TA, RA) ◄──── gate
```

The sense copy M4 carries I_pass/100 through the cascode M5 into M6, and M8' returns 0.9 of that current to the OTA tail (D = 0.9), so the amplifier's bandwidth follows the load. M9 biases the replica TA, which sets the gate of the triode nulling transistor TM, so the resistance in series with CM falls roughly as 1/gmp. The sizes and their reasons are beside each device in `ip/`, and doc/design_notes.md explains them.

The slew-enhancement path ponar_slew is kept in ip/ but not instantiated in ponar_core, because at light load its two sides can fire in turn for good after en returns or a line step. Its rows stand in signoff/pending.

## Pins

| pin | direction | meaning |
|---|---|---|
| vin | supply | 1.6 to 1.95 V |
| vout | output | 1.2 V, 0 to 10 mA, with 100 pF on the rail |
| vss | ground | |
| vref | input | 0.6 V reference. It drives the 120 kΩ halver (about 102 kΩ at the low resistor corner), so its source resistance must be 200 Ω or less, which costs at most 0.2 % (2.3 mV) at the output. Every bench drives it through 200 Ω |
| ibias | input | 2 µA drawn out of the pin to vss. The pin is a PMOS diode on vin, so the current counts in the quiescent current |
| en | input | high at vin − 0.2 V or above; low at 0.2 V or below ties the pass gate to vin and turns off both amplifier tails, the fixed one and the adaptive one |

## Results

Every row from one `signoff run` of each configuration, from `.ci/run` on a clean clone of commit 67d3b2c. The pass array, the error amplifier and the adaptive-bias mirror are drawn and extracted (capacitance only), and every bench of the regulator simulates them extracted with the nuller and the divider from their schematics; signoff's own table calls such a mixed run "on the schematic". The typical column is the tt corner (1.8 V, 27 C) and the worst column is the worst over the five corners and, for the mismatch rows, over 30 fixed-seed samples at each corner. The regulator's run ends SIGNOFF OPEN, because the six rows of the slew-enhancement path's benches that miss or cannot be measured without the path stand in signoff/pending, and the runs of the three drawn blocks end SIGNOFF PASS. doc/crossings.md gives the rows at six corner crossings from an earlier run, with the path in place.

| row | limit | tt | worst (corner) | netlist | status |
|---|---|---|---|---|---|
| function_typical: output error, enable and load sequence | ≤ 3 % | 0.16 % | | three blocks extracted | met |
| function | ≤ 3 % | 0.16 % | 0.64 % (ss_hot) | three blocks extracted | met |
| phase_margin at 0, 0.1, 1, 10 mA | ≥ 45° | 54.0° (0 mA) | 52.3° (ss_cold, 0 mA) | three blocks extracted | met |
| gain_margin at 0, 0.1, 1, 10 mA | ≥ 10 dB | 19.5 dB (0.1 mA) | 16.6 dB (ff_cold, 0.1 mA) | three blocks extracted | met |
| undershoot, 1 to 10 mA in 100 ns at 1.6 V | ≤ 150 mV | 110.1 mV | 146.9 mV (ss_hot) | three blocks extracted | met |
| undershoot_stretch | ≤ 60 mV | 110.1 mV | 146.9 mV (ss_hot) | three blocks extracted | missed, stretch |
| vout_accuracy at 0 and 10 mA, 1.6 and 1.95 V | 1.164 to 1.236 V | 1.1984 V | 1.2028 V (ff_hot) | three blocks extracted | met |
| vout_mismatch, mean ± 3σ | 1.164 to 1.236 V | 1.1780 to 1.2220 V | 1.1771 V (ff_cold), 1.2249 V (ff_hot) | three blocks extracted | met |
| dropout at 10 mA | ≤ 300 mV | 90.5 mV | 128.0 mV (ss_cold) | three blocks extracted | met |
| psr at 1 MHz, 10 mA | ≥ 18 dB | 23.3 dB | 20.9 dB (ss_hot) | three blocks extracted | met |
| psr_stretch | ≥ 28 dB | 23.3 dB | 20.9 dB (ss_hot) | three blocks extracted | missed, stretch |
| efficiency at 10 mA | ≥ 97 % | 97.42 % | 97.36 % (ff_hot) | three blocks extracted | met |
| quiescent_current at 0 mA, tt only | ≤ 90 µA | 26.1 µA | | three blocks extracted | met |
| startup_settle, 10 µs ramp, 0 and 10 mA | ≤ 20 µs | 11.4 µs (10 mA) | 14.6 µs (ss_cold, 10 mA) | three blocks extracted | met |
| startup_overshoot | ≤ 1.32 V | 1.213 V | 1.266 V (ff_hot, 0 mA) | three blocks extracted | met |
| startup_adaptive, I_AB over I_pass/100 | ≥ 0.5 | 0.85 | 0.76 (ss_cold) | three blocks extracted | met |
| sense_ratio B at 1 and 10 mA (drawn array alone) | 95 to 105 | 101.1 to 101.7 | 97.98 (ff_hot, 1 mA), 103.33 (ff_cold, 10 mA) | extracted array | met |
| model_agreement: model against transistors, PM at 1 and 10 mA | ≤ 5° | 2.83° (1 mA) | 3.19° (ff_hot, 1 mA) | model, parameters from the three blocks extracted | met |
| routh_hurwitz: failing points from 0 to 11 mA, sink and resistor | 0 | 0 | 0 | model, parameters from the three blocks extracted | met |

The project's own rows follow. enable_off judges the output with en low, and enable_return the output over the last 10 µs of the 25 µs after en returns. The next seven were written for the slew-enhancement path and now judge the regulator without it: steps from true zero load and the release back to zero at 1.6 V, an input step from 1.6 to 1.95 V and back in 100 ns, and the idle current of the path's output devices, which has nothing to read. efficiency_mismatch takes the efficiency over mismatch, and the last two rows judge the amplifier and the mirror alone, extracted, at the regulator's own operating point of each corner.

| row | limit | tt | worst (corner) | netlist | status |
|---|---|---|---|---|---|
| enable_off: output with en low at 0.1 and 10 mA | ≤ 50 mV | 2.8 mV | 13.2 mV (ff_hot, 0.1 mA) | three blocks extracted | met |
| enable_return: output error after en returns, 0.1 and 10 mA | ≤ 3 % | 0.17 % (10 mA) | 0.40 % (ss_hot, 0.1 mA) | three blocks extracted | met |
| step_zero_dip, 0 to 10 mA in 100 ns | ≤ 200 mV | 744.7 mV | 935.4 mV (ss_hot) | three blocks extracted | missed, pending |
| step_zero_small_dip, 0 to 1 mA in 100 ns | ≤ 100 mV | 369.7 mV | 458.8 mV (ff_hot) | three blocks extracted | missed, pending |
| release_peak, 10 mA to zero in 100 ns | ≤ 1.32 V | 1.428 V | 1.484 V (ss_hot) | three blocks extracted | missed, pending |
| step_ringing, from 5 µs after each edge, 1 and 10 mA | ≤ 5 mV | 4.3 mV (10 mA) | 23.3 mV (ss_hot, 10 mA) | three blocks extracted | missed, pending |
| line_step, 0 and 10 mA | ≤ 60 mV | 143.2 mV | 167.8 mV (ff_cold, 0 mA) | three blocks extracted | missed, pending |
| line_step_settle, within 1 % | ≤ 5 µs | 3.6 µs | 4.1 µs (ss_hot, 0 mA) | three blocks extracted | met |
| slew_idle_na, mean + 3σ of 30 samples, 0 and 10 mA | ≤ 10 nA | | | no path devices | not measured, pending |
| efficiency_mismatch, mean − 3σ of 30 samples at 10 mA | ≥ 97 % | 97.23 % | 97.19 % (ff_hot) | three blocks extracted | met |
| ota_offset, mean ± 3σ of 30 samples at the zero-load and full-load tails | −7 to 7 mV | −4.77 to 4.93 mV | −5.06 mV (ff_cold, 0 mA), 5.43 mV (ss_cold, 0 mA) | extracted amplifier alone | met |
| abl_ratio D, mean ± 3σ of 30 samples at 10 and 100 µA of sense current | 0.5 to 1.2 | 0.689 to 1.117 | 0.607 (ss_cold, 10 µA), 1.153 (ff_cold, 10 µA) | extracted mirror alone | met |

The regulator has no slew-enhancement path, so the zero-load steps, the release and the line step are the loop's own. After a release at zero load the output comes down through the divider's 10 µA alone, which step_ringing misses at ss_hot and ff_hot. The attempts at these rows are in doc/design_notes.md (Slew-enhancement path).

Three blocks are drawn, each by a short klayout.db script in layout/, and every bench of the regulator simulates their extracted netlists (capacitance only). Each passes the kit's KLayout DRC deck, Magic's full DRC and netgen LVS in its own configuration. The areas are signoff's figures from `signoff run signoff/BLOCK.toml`.

| block | what is drawn | area |
|---|---|---|
| ponar_pass | Mp and M4 as one common-centroid array of the 6/0.18 µm unit, M5 beside it | 1772.4 µm² (48.7 × 36.4 µm) |
| ponar_ota | the pair as ABBA rows with dummies on its own well, loads and mirrors as rows of the 55/1 µm unit that draw b = 0.5, the flip mirror as one interdigitated array, bias and enable beside them | 4113.0 µm² (37.7 × 109.0 µm) |
| ponar_abl | M6, M7, M7c and M9 as one row of the 2.5/0.5 µm unit, M8 and M8' as one row of the 1.25/1 µm unit with M8 at the centre, enable and replica bias beside them | 505.9 µm² |

The nuller and the divider are not drawn, and their areas are estimates summed from their netlists by scripts/datasheet.py (doc/datasheet_runs.md).

| ponar_pass | ponar_ota | ponar_abl |
|---|---|---|
| ![ponar_pass layout](doc/ponar_pass_layout.png) | ![ponar_ota layout](doc/ponar_ota_layout.png) | ![ponar_abl layout](doc/ponar_abl_layout.png) |

Each picture was made by `$PYTHON_EXE layout/BLOCK.py --png doc/BLOCK_layout.png`. The arrangement that matching needs (coinciding centroids, symmetric neighbours, dummies at both ends) is checked by tests/test_layout_ota.py and tests/test_layout_abl.py on the GDS that each script writes.

The datasheet, doc/datasheet.md, gives every row at every corner, the main curves, the area and the changes from the published design.

Five planted faults are run by signoff in copies of the project on every sign-off run. tests/faults/cf_on_ground.patch puts CF between fb_div and vss and must fail the psr row. tests/faults/abl_mirror_decade.patch gives M8' ten times its units in the schematic and the layout script, which raises the adaptive-loop gain that the model bench extracts, and must fail the routh_hurwitz row. tests/faults/layout_sense_unit_on_vout.patch draws the sense pair's drain onto the vout bus and must fail LVS. tests/faults/ota_pair_grouped.patch draws each row of the amplifier's input pair as ten M1 units and then ten M1' units, and tests/faults/abl_m8_grouped.patch moves M8 to one end of its row. Both still pass DRC and LVS, and the layout tests must fail on them.

signoff/pending lists what is not built or not met, with the reason, and CI prints it on every run.

## Running it

The project needs ngspice, OpenVAF (for the Verilog-A model), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, control, pytest, matplotlib and klayout, and the sign-off command `signoff`, which is installed on the project's machines and judges every row at every corner. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | runs every bench once at the typical corner and prints its figures |
| `make layout` | draws the pass array, the error amplifier and the adaptive-bias mirror into build/gds/ |
| `make model` | compiles the Verilog-A loop into build/model/ponar.osdi |
| `make check` | the project's tests, the layout, then `signoff run` on every configuration in signoff/ (the drawn blocks' beside the regulator's), then signoff/pending |
| `make crossings` | every row at six corner crossings in temporary configurations, the drawn blocks' own rows included, written to doc/crossings.md, about 25 minutes on 8 cores |
| `python3 scripts/block_oppoints.py` | writes the regulator's operating point at each corner into the corner params of signoff/ponar_ota.toml and signoff/ponar_abl.toml, after a change that moves the gate, the tail or ref_half |
| `make devices` | the device sheet at the five corners, written to doc/device_sheet.md |
| `make sweep` | the compensation sweep of doc/compensation_sweep.md, a few minutes |
| `make times` | every bench of every configuration timed at each corner, one bench at a time, with the table sorted by CPU time, about 11 minutes on 8 cores |
| `make datasheet` | the datasheet's plots and generated tables (doc/datasheet_runs.md, doc/datasheet_model.md and the results table in doc/datasheet.md), about 25 minutes on 3 cores; run `make signoff` first, because the results table is read from its reports |

One bench at one corner runs with `signoff sim signoff/ponar.toml BENCH --corner tt`, and `signoff extract signoff/BLOCK.toml` checks a drawn block against its schematic in seconds. CI runs `.ci/run`, which installs the Python packages and calls `make check`. A clean clone of commit 67d3b2c with an empty HOME took 13 min 29 s on 8 cores and 76.5 CPU-minutes of user time (`/usr/bin/time` on the whole of `.ci/run`). The regulator's rows took 536 s of it and its two planted faults 262 s, while the drawn blocks' configurations ran beside them on one core each. The clean-clone runs at commits 0945422 and e1fb98c, with the same netlists, wrote the same value for every row and took 17 min 9 s and 99.6 CPU-minutes (rows 689 s, faults 327 s), and 17 min 19 s and 100.4 CPU-minutes (rows 696 s, faults 335 s), so the machine's speed moves these times by about a quarter. The last of them is 0.4 CPU-minutes over the 100 that CI is held to, and stands in signoff/pending. The costliest benches at their slowest corner are model (139 s at ss_cold for its sweep and two agreement runs), dc (40 s at ss_cold for two supplies with two samples each), line_step (37 s at ss_hot), load_step (35 s at ss_cold) and loop (34 s at ss_cold for four loads), and enable takes 21 s (`make times` at commit 67d3b2c, CPU seconds). The whole table, and what was done to shorten sign-off, are in doc/design_notes.md (Sign-off time).

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each block, `ponar_core` with the wire loads between blocks, and the top cell `ponar` |
| `layout/` | the klayout.db scripts that draw the pass array, the error amplifier and the adaptive-bias mirror |
| `model/` | the Verilog-A loop model, compiled by OpenVAF |
| `benches/` | the ngspice benches named by the rows, the device-sheet deck, and the datasheet's decks in benches/datasheet/ |
| `scripts/` | the model bench and its Routh-Hurwitz check, the start-up command bench, the loop-gain, start-up and enable post scripts with their common readers, the blocks' operating points, and the device-sheet, sweep, crossing and datasheet scripts |
| `signoff/` | the four sign-off configurations (the regulator and its three drawn blocks), the locked limits and the pending list |
| `doc/` | datasheet with its plots, design notes, plan review, device sheet, sweep and crossing tables, layout pictures |
| `tests/` | tests of the measurement scripts and of the layouts' arrangement, and the planted faults in tests/faults/ |
