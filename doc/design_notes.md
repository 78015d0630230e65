# PONAR design notes

PONAR regulates 1.2 V from a 1.6 to 1.95 V input with a 200-unit PMOS pass device, a class-A current-mirror OTA that compares vout/4 with vref/2 at 0.3 V, and the adaptive-bias loop of "An Output-Capacitor-Free Adaptively Biased LDO Regulator with Robust Frequency Compensation in 0.13 µm CMOS for SoC Application" (Section II). The sense copy M4 returns I_pass/100 through M6, M7 and M8 to the OTA tail, so the amplifier's bandwidth grows with the load. The Miller capacitor CM reaches the output through RM in parallel with the triode PMOS TM, whose gate follows the replica TA, so the nulling resistor falls with load as 1/gmp does. These notes keep the reasoning behind the sizes, the sweep that chose the compensation, and every design failure met on the way, with its cause and fix.

The pass array, the error amplifier and the adaptive-bias mirror are drawn (layout/) and every bench of the sign-off runs on their extracted netlists, with the nuller and the divider from their schematics. The slew-enhancement path stays in ip/ but is not instantiated (Slew-enhancement path, below), and figures from before that say it was in place. Until the amplifier and the mirror were drawn only the array was extracted, and figures of that time say so. Figures before failure 9 below are from the schematic netlists of that time. Later figures say which netlist they come from. Unless a line says otherwise a figure was made by `signoff sim signoff/ponar.toml BENCH --corner CORNER` for one bench (`--schematic` where the line says schematic), or by `signoff run signoff/ponar.toml` for the table of all corners, and variants ran the same way on edited copies of `ip/`. Figures marked (plain) come from exploratory ngspice decks that load the kit's corner files the way signoff does, around edited copies of the blocks. Figures marked (plain, first) come from the first exploratory decks, which loaded the kit's process section directly with typical resistors and capacitors and had ideal sources on vin, vref and ibias. Neither kind is a sign-off figure.

## Headroom with the device sheet

The device sheet (`make devices`, doc/device_sheet.md) was made before the stacks below were redone. It agrees with the plan within 60 mV: pfet_01v8 at ss_cold reads 0.96 V at L = 0.15 µm (the plan says 0.9 V) and 1.12 V at L = 0.5 µm, and nfet_01v8 at L = 1 µm reads 0.61 V. Where the stacks moved, the sheet and the assembled circuit were followed.

| stack at ss_cold, 1.6 V, 10 mA | from the sheet | assembled circuit (loop bench op) |
|---|---|---|
| pair source (tail): 0.3 V + Vsg of 200/0.25 µm at 0.07 µA/sq | 1.34 V | 1.30 V (plain, first) |
| room left for the fixed tail and M8' | 0.25 V | 0.29 V (plain, first) |
| Mp Vsd − Vdsat at 1.5 µA/sq, 0.4 V across it | 0.21 V (0.14 V at ss_hot) | 0.20 V |
| `casc` (TA gate) and TM gate | about 0.15 V | 0.23 V and 0.20 V |

The assembled column was the loop bench at 10 mA (`pass_margin_v`, `casc_v`, `tm_gate_v`) on the schematic of that time, except where marked. After failures 10 and 13 the same point reads a tail of 1.27 V (0.33 V of room, plain), `casc` at 0.20 V and the TM gate at 0.16 V (loop bench, extracted array, sign-off run). The pair at 400/0.25 µm needs less Vsg, while TA at L = 0.18 µm needs more. The loop bench now prints the pass device's Vsd, Vsg and Vgd from node voltages (`pass_vsd_v`, `pass_vsg_v`, `pass_vgd_v`), because device paths do not survive extraction, and the saturation margin is read from the device sheet.

The plan put the tail near 1.25 V with 0.35 V to spare. With 0.29 V across it and 1.16 V across its diode M8, the short-channel M8' loses about 30 % of its current to drain-induced barrier lowering, so D is 0.71 at ss_cold (startup bench, `iab_ratio` 0.72). The row needs 0.5, and the main loop stays stable there (phase margin 57 degrees at zero load and 75 degrees at 10 mA, `signoff run`).

## Compensation sweep

The sweep was first run before failures 9 to 13 below and run again after them. Its table and the one below are from the second run, which, like every sweep, simulates all five blocks from their schematics, because the sweep edits the pass device's unit width and so leaves out the drawn array. CM, b, the fixed tail and the pass-device unit width were chosen together in one transistor-level sweep of 36 points (`make sweep`, generated table in doc/compensation_sweep.md). Each point ran the load step at ss_hot, the zero-load loop at ss_hot and ff_cold, the 1 mA loop at ff_cold, the quiescent bench at ff_hot and the rejection bench at ss_hot, on the present netlists with only those four sizes changed.

| choice | undershoot ss_hot | zero-load PM | GM ff_cold 1 mA | efficiency ff_hot | PSR ss_hot |
|---|---|---|---|---|---|
| CM 3 pF, b 0.5, 8 µA, 6 µm (chosen) | 129.9 mV | 54.5° | 19.1 dB | 97.05 % | 21.8 dB |
| CM 2 pF, same | 137.5 mV | 41.6° | 16.5 dB | 97.05 % | 24.9 dB |
| CM 4 pF, same | 126.6 mV | 64.8° | 20.1 dB | 97.05 % | 19.5 dB |
| CM 3 pF, tail 12 µA | 124.1 mV | 50.1° | 17.8 dB | 96.99 % | 22.1 dB |
| CM 3 pF, b 0.75 | 119.3 mV | 47.1° | 15.4 dB | 96.80 % | 24.9 dB |

b = 0.75 fails the efficiency at every point and the 12 µA tail reaches 97.00 % at best, and CM = 2 pF fails the zero-load phase margin. CM = 4 pF leaves only 1.5 dB of rejection margin for 3 mV less undershoot, so the chosen point keeps 3 pF. The unit width moves the undershoot by a few millivolts only, and the sweep does not judge dropout or start-up, so the unit stays at 6 µm. On the first netlists the same choice held with 126.0 mV, 55.7°, 14.1 dB, 97.08 % and 21.5 dB.

## Design failures

| # | seen | cause | fix | after |
|---|---|---|---|---|
| 1 | Loop at 1 mA with the first nuller (TM 100/0.15, TA 7.5/0.15, RA 20 kΩ): gain flat near 0 dB from 1 to 20 MHz, PM 43.7°, GM 8.5 dB at ff_cold | TM at zero drain voltage has a higher threshold than TA at Vds = Vsg (barrier lowering at L = 0.15 µm), so R'M stayed near RM: 13.7 kΩ at 1 mA against 2.2 kΩ wanted | TA to 2/0.15 (later 1/0.15), TM to 200/0.15, RA to 10 kΩ; M5 follows TA's density | with TA at 2/0.15: R'M 3.6 kΩ at 1 mA and 382 Ω at 10 mA (tt, plain, first); GM 11.8 dB at ff_cold 1 mA |
| 2 | Undershoot 148.5 mV at ss_hot (plain, first) | the adaptive tail lagged the step: the turn-round M7 at 1/20 of the sense current left the M8 node slow | M7 = M6/10, M8 and M8' at L = 0.35 µm | 124.5 mV (plain, first) |
| 3 | Input current 325 µA at 10 mA on ff_hot at 1.95 V, 96.9 % (plain, first) | M8' at L = 0.25 µm with 0.25 V more across it than its diode gave D = 1.15 | M8 and M8' at L = 0.35 µm, ratio 10 | 300 µA (plain, first); 97.08 % in `signoff run` |
| 4 | Zero-load output 1.2217 V at tt and 1.2347 V at ff_hot and 1.95 V (plain, first) | M3' sat at 1.27 V against 0.53 V on its diode; in weak inversion that adds 11 % to its current, so the pair needed 5 mV of input error. L = 2 µm mirrors removed only 0.4 mV of it and added 16 mV of undershoot | NMOS cascodes M11 and M11' on both output mirrors, biased by a replica stack of M2 and M11 | 1.2052 V (tt) and 1.2138 V (ff_hot), plain, first, before the pair change |
| 5 | Supply rejection 14.6 dB at 1 MHz, ss_hot (plain, first) | with CF = 2 pF the feedback factor is only 0.4 at 1 MHz | CF to 6 pF (19.5 dB, plain, first), then 20 pF | 21.5 dB worst |
| 6 | Start-up overshoot at zero load: 1.41 V at tt with CF = 2 pF, 1.46 V at ss_hot with CF = 6 pF | the OTA lifts the pass gate with only b times the 8 µA tail into about 5 pF while vin keeps rising | CF = 20 pF, whose current leads the rising output into fb_div, so the loop starts to close before vout reaches 1.2 V | 1.27 V worst (ff_hot) |
| 7 | Output σ of 9 mV at zero load (tt, 30 samples) | the pair was 100/0.18 µm, 18 µm² | pair 200/0.25 µm | 7.6 mV; the mismatch row is met at every corner, 1.2341 V worst against 1.236 V |
| 8 | GM 11.1 dB at ff_cold 1 mA after the changes above | R'M still above its optimum between 1 and 10 mA | TM to 300/0.15 µm | 14.1 dB; PM at ss_hot zero load 57.3° to 55.7°, undershoot 124.1 to 126.0 mV |
| 9 | With en low and a 120 Ω load, the output stays at 1197.9 mV on ss_cold (enable bench, schematic) | en cut the fixed tail and the flip mirror, but not the adaptive tail M8'. The pass current fed the pair through the sense path, and M3'/M11' sank more from the gate than the 1/1 µm pull-up supplied | `ponar_abl` gets an `en` port and a 4/0.5 µm PMOS from the M8 gates to vin. It passes 28 µA at 0.1 V on ss_cold against M7's 10 µA at 10 mA, and leaks 23 pA at vin − 0.2 V on ff_hot against M7's 16 nA at zero load | 0.0001 mV on ss_cold at 10 mA; `enable_off` 13.2 mV worst (ff_hot, 0.1 mA, pass leakage into 12 kΩ), extracted |
| 10 | B from 98.8 (ff_hot, 1 mA) to 108.5 (ff_cold, 1 mA) in the sense bench, M4's drain 15 mV below to 102 mV above vout (schematic) | Three causes, found by forcing M4's drain to vout (B = 100.0 at every corner, plain) and changing one device at a time. M5's 10 µm fingers against TA's single 1 µm finger gave them different thresholds (narrow-width effect), about 40 mV of the offset. At L = 0.15 µm the Vsd of M5 (vout minus M6's Vgs) and of the diode TA differ by up to 0.4 V, and barrier lowering turns that into ±50 mV. M9 sits near triode at ss_cold (0.21 V), where it carried 3.1 µA rather than 4.7 µA | M5 is 40 units and TA 2 units of one 1/0.18 µm device: same finger, half the barrier lowering. TM goes to 360/0.18 µm, the length of its replica TA. M9 is left as it is | B 97.98 (ff_hot, 1 mA) to 103.33 (ff_cold, 10 mA) on the extracted array. The change also raised GM at ff_cold 1 mA from 14.1 to 17.8 dB and the zero-load PM at ss_hot from 55.7° to 59.1° (schematic, before failures 11 to 13) |
| 11 | Zero-load output 1.2080 V at ff_hot and 1.95 V, input error 2.5 mV (plain) | With 10 µA in the huge pass device the gate sits 0.20 V below vin, so M10b has 0.2 V across it against 0.78 V on its diode M10 and loses about 6 % of its current at L = 1 µm | M10 and M10b to 80/2 µm | 1.2036 V, input error 1.46 mV (plain). The gain at 10 mA rises 6 dB, the 10 mA PM falls from 74° to 66° and the undershoot at ss_hot rises by 4 mV |
| 12 | Zero-load output 1.2049 V at ss_cold and 1.6 V, input error 1.7 mV (plain) | The flip diode drops 1.12 V at ss_cold, so dflip sits at 0.48 V, while the cascode bias held M3' at 0.60 V. M11 had 2 mV across it, and M3 ran 0.13 V below M3' | The cascode replica on a wider diode (mc0 54/0.5 µm, mc1 100/1 µm). The mirror drains sit 0.1 to 0.4 V below the M2 diodes: 0.46 and 0.49 V at ss_cold and zero load, 0.15 V at ff_hot and 10 mA, the lowest. At ss_cold and 10 mA (dflip 0.36 V) M11 still closes up, with 0.4 mV of input error | 1.2008 V (plain) |
| 13 | Mismatch row 1.2325 V at ss_cold and 1.2283 V at ff_hot (schematic, 30 samples). With 300 samples at ff_hot the output σ is 7.9 mV for each load (1.2307 V), and the first extracted run read 1.2371 V with its own 30 draws | The pair gave close to half the output variance and the 1/91 µm divider units a quarter (doubling each alone: 7.9 to 7.0 mV and 7.9 to 7.5 mV, schematic, 300 samples) | Pair 400/0.25 µm, M2 and M3 units 55/1 µm, divider and halver units 2/182.2 µm | σ 5.5 mV for each load at ff_hot (300 samples, schematic, 1.2229 V). The row reads 1.2275 V in the sign-off run (extracted, 30 samples). Worst PM 54.0°, undershoot 132.5 mV |
| 14 | The first sense bench swept the gate in 1 mV steps and took 2 min 48 s at one corner on the extracted array, whose 390 devices include 148 dummies. Its first replacement, a linear servo on the gate, found a false operating point with the gate at −110 V at tt and 10 mA | a 1.8 V sweep of 1800 points; a servo with no bound on its output | A servo bounded between the rails (tanh of 1000 times the vout error), one operating point a run | 26 s for all five corners, extracted, same B as the sweep to within 0.04 |
| 15 | The loop bench read Mp's Vdsat through `@m.xdut.xpass.xmp...`, which is gone once the array is extracted and renumbered | a device path in a figure | The loop bench prints Vsd, Vsg and Vgd of the pass device from node voltages; the saturation margin stays in the device sheet | the loop bench runs on the extracted array |
| 16 | The first loop model read 84.9° of phase margin at tt and 10 mA against the transistors' 64.6°, with the crossover within 3 % | the paper's first-order OTA leaves out the mirror poles, and PONAR's OTA loses 15° of phase at 10 MHz in its 80/2 µm flip mirror and 55/1 µm loads | one lag pole fa in the model, set from the OTA's measured phase at 10 MHz | model_agreement 2.95° worst (ff_hot, 1 mA) |
| 17 | D of 1.107 at ff_hot and 10 mA (`iab_ratio`), 97.050 % efficiency there, a margin of about 5 µA | Measured device by device at 10 mA (settled transient, schematic blocks, a temporary configuration under build/): the turn-round M7 had its drain on the M8 node, 0.47 V above M6's drain on ff_hot, and barrier lowering gave it 7.6 % more current than M6/10. M8' had 0.22 V more across it than M8 and added 3.1 %. On ss_cold both go the other way (M7 −6.8 %, M8' −17 %), and the sense current itself is right at every corner (I6 97 to 100 µA) | A cascode M7c on M7, the unit of M7, biased from about M8/10 through replicas of M7c and M6, so that M7's drain sits within 30 mV of `sense`. The bias has a state with no current at all, so a long diode M7s from the M8 node starts it | D 1.042 and 97.134 % at ff_hot (about 14 µA of margin); undershoot at ss_hot 132.5 to 135.0 mV, because D at 1 mA on ss_hot also falls (1.060 to 1.013) and the adaptive tail is smaller; PM unchanged |
| 18 | After failure 17 the dropout bench took 58 s at tt with every block from its schematic and 18.5 min with the array extracted, and its tt log counted dynamic gmin stepping at 488 of 551 points, true gmin at 222 and source stepping at 59 | signoff runs ngspice with the kit's start-up file, whose HSPICE compatibility mode makes ngspice solve every point of a dc sweep from scratch with the whole operating-point sequence (a one-diode deck took 9 iterations a point with it and 2 without; raising itl1 or itl2 did not help). Before the cascode each fresh solve needed dynamic gmin stepping, which succeeded. The self-biased cascode bias of failure 17 has a zero-current solution, so dynamic gmin failed at about 220 points and true gmin and source stepping followed | The cascode bias is about ibias/10 (0.2 µA) from a 2/1 µm PMOS on the ibias diode into the 0.5/0.5 µm replicas of M7c and M6, and the start-up diode M7s is gone. The bias has no zero-current state and turns off with en low. The dropout bench searches in about 50, 5 and 1 mV steps inside the 2 % bracket, 21 to 28 points in place of 551 | Dropout 7 to 10 s at every corner on the extracted array, with the figure of the 1 mV sweep to the last digit (90.73602 mV at tt, 127.9006 mV at ss_cold; the 1 mV sweep on the new circuit took 174 s and 95 s). M7's drain now sits 0.10 to 0.15 V below `sense` at 10 mA, D at ff_hot is 1.022 and the efficiency there 97.170 % (`quiescent --corner ff_hot --at iload=10m`), startup_adaptive 0.757 at ss_cold, undershoot at ss_hot 134.5 mV. PM and GM at ff_hot and ss_cold moved by 0.4° and 0.1 dB at most |
| 29 | The start-up bench read the adaptive tail through `@m.xdut.xcore.xabl.xm8a...`, which is gone once the mirror is extracted, and the run failed ("no such vector") | a device path in a figure, as in failure 15 | startup is a command bench (scripts/startup_bench.py). It runs benches/startup.sp on the corner's netlists with ponar_core's `tail` split at the mirror's pin and a 0 V source vadaptive between the pieces, the way the model bench splits its nets | iab_ratio 0.758 at ss_cold with the drawn mirror, 17 s for both loads |
| 30 | With the amplifier and mirror extracted the transient benches took twice as long or more: load_step 66 s at ss_hot, step_zero about 74 s a point, line_step about 47 s a point | 210 more devices and their capacitors, stepped at a 2 ns maximum over 23 to 35 µs | maximum step 5 ns in load_step and 10 ns in step_zero and line_step | figures within 0.1 mV: undershoot 148.05 to 147.96 mV (ss_hot), step_zero dip 676.52 to 676.39 mV and ringing 3.081 to 3.069 mV (ss_hot, 10 mA), line step 130.66 to 130.69 mV (ss_hot, 0 mA); 24 to 40 s a point |
| 31 | The first runs of the amplifier's and mirror's rows judged tt alone ("2 of 2 items" in 6 s) | a sampled row without a corner list runs at the typical corner only | each block row lists the five corners | the rows run at every corner |
| 32 | The datasheet's noise deck reads M3's and M3''s share by device name, which the extracted amplifier does not keep | device names in a figure | the noise runs take every block from its schematic (`--schematic`), and the datasheet says so | |

## Bench times

Every bench of the regulator was timed at its slowest corner with the pass array extracted, before and after failure 18 (`signoff sim signoff/ponar.toml BENCH --corner CORNER --samples 0 -j 1`, one bench a run, with other simulations on the machine at the same time, so a few seconds of spread is noise). "Before" is commit b910a03. The times of runs inside one multi-bench command were read from the run folders' file times.

| bench | slowest corner and point | before | after | slowest after |
|---|---|---|---|---|
| function | ff_hot, sequence | 7.2 s | 7.9 s | ff_cold 8.3 s |
| loop | tt, 1 mA | 7.8 s | 3.5 s | ff_cold 1 mA 7.6 s |
| load_step | tt, 1.6 V | 29.8 s | 29.8 s | ss_cold 34.6 s |
| dc | tt, 1.6 V | 4.3 s | 2.8 s | ss_cold 1.95 V 3.5 s |
| dropout | tt, 10 mA | 18.5 min (ff_hot 533 s) | 7.8 s | ff_hot 10.1 s |
| psr | tt, 10 mA | 2.9 s | 1.3 s | ff_hot 2.0 s |
| quiescent | tt, 10 mA | 4.0 s | 3.0 s | ss_cold 3.5 s |
| startup | ss_hot, 0 mA | 13.1 s | 11.0 s | ss_cold 0 mA 12.8 s |
| enable | ss_cold, 0.1 mA | 18.9 s | 23.3 s | same |
| model | tt, whole sweep | 205 s | 93 s | ff_cold 108 s |
| step_zero | ss_cold, 10 mA | 24.5 s | 22.5 s | ff_cold 22.7 s |

With ponar_slew in place the new benches take about 30 s (step_zero, 10 mA), 16 to 23 s (line_step) and 4.4 s a sample (slew_idle, 15 µs settled transient) at their slowest corners, and the others move by a second or less. The model bench is the one bench still over a minute. Every `ac` in ngspice solves its operating point afresh, so one corner needs 27 points times seven solves, and under the kit's HSPICE mode each takes the whole operating-point sequence. It was not shortened here.

With the amplifier and the mirror drawn and extracted as well, each bench was timed again at one point of its slowest corners (`signoff sim signoff/ponar.toml BENCH --corner CORNER --samples 0 --at POINT -j 1`, four at a time beside three datasheet runs, so the figures are upper bounds), after failure 30 raised the maximum step of three transients. The model bench was timed on its own (`signoff sim signoff/ponar.toml model --corner ff_cold -j 3`).

| bench | point | time |
|---|---|---|
| function | ff_cold, sequence | 33.4 s |
| loop | ff_cold, 1 mA | 11.6 s |
| load_step | ss_hot, 1.6 V | 36.8 s |
| dc | ss_cold, 1.95 V | 8.3 s |
| dropout | ff_hot, 10 mA | 21.8 s |
| psr | ff_hot, 10 mA | 6.0 s |
| quiescent | ss_cold, 10 mA | 8.7 s |
| startup | ss_cold, 0 mA | 21.2 s |
| enable | ff_hot, 0.1 mA | 40.9 s |
| step_zero | ss_cold, 10 mA | 23.3 s |
| line_step | ff_cold, 0 mA | 27.0 s |
| slew_idle | ff_hot, 0 mA, one sample | 8.0 s |
| model | ff_cold, Routh-Hurwitz sweep | about 219 s (263 s before its AC sweep was cut to one point a decade) |

The block rows take seconds: `signoff run` spent 22 s on the amplifier's row and 12 s on the mirror's, 300 operating points each, on 8 cores.

## Sign-off time

Sign-off had grown with each block, to 2300 s and 9998 CPU-seconds for a clean-clone `.ci/run` at commit d7e00f4, and every later design waits on it. The changes below make it shorter without dropping a corner, sample, load point or supply point from any row. A clean-clone `.ci/run` at commit 04179ff, with an empty HOME and `/usr/bin/time` on the whole command, took 14 min 31 s on 8 cores with 4961 s (82.7 CPU-minutes) of user time and 355 s of system time. The regulator's rows took 601 s of it (978 s at d7e00f4) and its three planted faults 261 s (1188 s). Every configuration gave the verdict it gave before, and every row's worst figure is the one in the README's results tables to its printed digits.

### Bench times

Each bench of each configuration was timed with `python3 scripts/bench_times.py`, which runs `signoff sim CONFIG BENCH --corner C -j 1` for the five corners side by side, one bench at a time, and takes wall and CPU time from `/usr/bin/time`. A bench with a sampled row ran with `--samples 2`, so its seconds include two samples a point, and the last column is the longest sample run, read from the file times of its run folder. signoff also runs a bench's points side by side at `-j 1`, so wall times of benches with several points include that sharing, and CPU seconds are the measure to compare. The "before" table ran at commit d7e00f4 while up to four other simulations shared the machine; the "after" table ran at commit 04179ff on a quiet machine. Both are sorted by CPU seconds of the slowest corner.

| bench | before: corner | s | CPU s | one sample, s | after: corner | s | CPU s | one sample, s | points |
|---|---|---|---|---|---|---|---|---|---|
| model | ss_cold | 406.7 | 369.9 | | ss_cold | 107.9 | 107.9 | | 3 |
| enable | ff_cold | 223.2 | 221.2 | | ff_cold | 185.4 | 184.8 | | 2 |
| load_step | ss_cold | 63.8 | 63.5 | | tt | 20.9 | 21.1 | | 1 |
| line_step | ff_hot | 45.6 | 44.1 | | tt | 35.3 | 35.2 | | 2 |
| dc | ss_cold | 43.1 | 42.4 | 18.5 | ss_cold | 25.4 | 25.2 | 10.8 | 2 |
| startup | ss_cold | 43.0 | 42.2 | | ss_cold | 23.9 | 23.8 | | 2 |
| quiescent | ss_cold | 36.7 | 36.6 | 19.7 | ss_cold | 28.8 | 28.1 | 12.1 | 2 |
| step_zero | ff_hot | 36.8 | 36.4 | | ss_hot | 35.7 | 35.4 | | 2 |
| function | ff_cold | 31.2 | 31.1 | | ff_cold | 20.7 | 20.6 | | 1 |
| loop | ss_cold | 28.7 | 28.1 | | ss_cold | 23.5 | 23.3 | | 4 |
| slew_idle | ss_cold | 30.1 | 27.9 | 16.6 | merged into quiescent | | | | |
| dropout | ff_hot | 25.3 | 25.3 | | ff_hot | 24.9 | 24.4 | | 1 |
| psr | ss_cold | 7.5 | 7.5 | | ss_hot | 7.2 | 7.0 | | 1 |
| sense (ponar_pass) | ss_cold | 5.3 | 5.1 | | ff_cold | 4.4 | 4.6 | | 2 |
| devices | ff_cold | 4.4 | 4.3 | | ss_cold | 4.7 | 5.0 | | 1 |
| ota_offset (ponar_ota) | ff_cold | 4.1 | 3.8 | 1.3 | tt | 3.0 | 2.9 | 0.7 | 2 |
| abl_ratio (ponar_abl) | ff_cold | 2.5 | 2.4 | 0.9 | ss_hot | 1.8 | 1.7 | 0.4 | 2 |

A sample of a sampled row costs what a nominal run of its bench costs, and most of that is loading the extracted netlists (about 1 s) and the operating point, not the transient. The rows over 30 samples at five corners are therefore the bulk of the CPU time: 300 dc runs of vout_mismatch, and now 300 quiescent runs for slew_idle_na and efficiency_mismatch together, where there were 300 slew_idle runs and 150 quiescent runs before.

### What changed

| change | what it saves | figures |
|---|---|---|
| The model bench's sweep solves each of its 27 points once with the loop closed, then holds gate, vout, sense, tail, ref_half and fb_div at that solution through 1 mΩ and a 1e14 H inductor for the six `ac` runs, whose own solves then converge directly. The agreement runs at 1 and 10 mA hold nothing | the sweep from 221 s to 52 s at ss_hot (45 to 78 s over the corners in runs that shared the machine), and the decade fault's five sweeps with it | every printed figure of the bench the same at all five corners, the agreement runs' to the last digit |
| The sweep's first solves skip the direct Newton try (`option noopiter`, set back before the `ac` runs) | about 0.3 s a point | same |
| The slew path's idle figures come from the quiescent bench's settled transient, one run a load point and sample, and the slew_idle bench is gone | 150 runs a sign-off | the 30-sample lines at ff_hot identical (slew_idle_na 4.8622 to 6.458 nA at zero load, efficiency 97.267 to 97.489 %) |
| The quiescent transient is 5 µs long and measures from 2 to 5 µs. From the operating point every figure stays within 0.05 µA, 0.05 mV and 0.005 nA of its 40 µs value from the first step at every corner and load, so the 2 µs are all margin. A run whose output moves by more than 0.1 mV in the window is void, because a failed operating point silently becomes a transient one | 25 µs a run | same to the printed digits |
| load_step, step_zero and line_step have their first edge at 2 µs (a 1 µs level window and 1 µs of margin), the function bench's 1 and 10 mA segments end 2 µs after their figures stop moving (15.7 µs), the enable bench's disable starts at 2 µs, and start-up ends at 30 µs, 6 µs after its figures stop moving (ss_cold, zero load) | 2 to 18 µs a run | every row's worst figure the same to its printed digits. The largest moves elsewhere: function error at ss_hot and 10 mA 0.11083 to 0.11225 %, step_ringing at ff_hot and 1 mA 2.585 to 2.594 mV, startup_settle at ss_cold 14.650 to 14.648 µs |
| The three drawn blocks' configurations run on one core each beside the regulator's (`make signoff`) | the blocks' own time, which now hides in the regulator's last minutes | unchanged |

The later segments of the transients could not be cut. Levels still move until 9.5 µs after their edge (load_step, ss_hot), step_zero's ringing grows until the next edge at ss_hot, and the line step's settling figure moves until 13.4 µs (ss_hot, zero load). Those benches run at the same lengths as before.

### Why every operating point steps

Newton's method fails from ngspice's junction guess because of the pass gate. It is the amplifier's high-impedance output driving the 200-unit pass device, and the loop's gain leaves Newton a narrow, lopsided basin around its solution. At ss_cold and zero load a `.nodeset` of the gate alone converges directly from about 10 mV below its solution to 40 to 180 mV above it (0.82 and 0.86 V converge, 0.81 and 1.0 V step). With vout, sense, tail, fb and ref_half set as well the basin widens to 0.6 to 0.9 V, and holding all six nets converged directly at each of five load points tried, in 31 to 41 iterations. Opening the main loop (fb_amp held at 0.3 V) converges directly in 27 iterations, while removing the slew path, the nuller and the adaptive loop with the main loop closed still steps, and so does a run without the kit's HSPICE mode. `itl1=2000` does not help, because Newton cycles. No fault of the circuit was found, so the mend is in the bench: the model bench's holds above, which need a first solve of the same point, are the one that works.

Two further tries were not taken:
- Source stepping first (`option noopiter gminsteps=0`) halved the dc bench at ss_cold over 30 samples (132.6 to 74.7 s) with every figure the same. At ff_hot, 1.6 V and zero load it failed, and ngspice silently took its transient operating point, which gave 1.2015 V against the true 1.2023 V. In the loop bench it moved the gain margin at ff_cold by 0.4 dB at 0 and 0.1 mA with the same operating point to five digits, so those AC figures depend on where inside the tolerance each fresh solve lands.
- A gate nodeset that follows the load (`.param` in the nodeset, `alterparam` and `reset`, which keeps the mismatch draw) converged both dc solves directly at ss_cold, but it needs a guess within about 10 mV below the gate's solution at every corner, sample and supply point, and none was built.

So dc, loop, psr and dropout still step on every solve, and at ss_cold dynamic and true gmin stepping fail on some dc samples before source stepping succeeds (10 to 18 s a sample there, against about 3 s elsewhere).

### Faults

Each planted fault already sits on the shortest row that a designer would read for its slip: CF on ground on psr (7 s a corner), the wide gate pull-up on step_ringing, and the layout slips on their configurations' arrangement tests (2 to 4 s). The mirror's decade fault stays on routh_hurwitz, a figure of the model, and rides on the shorter sweep. Its sweep reads 10 failing points at tt, 14 at ss_cold, 11 at ss_hot, 8 at ff_cold and 11 at ff_hot (scratch copies with the patch, `signoff sim signoff/ponar.toml model --corner C`, the tt and ss_hot figures from the same sweep without `noopiter`). The wide pull-up fails step_ringing at tt and ss_cold on the shortened step_zero bench, with the same figures as on the old one.

### Cores

In the clean-clone run at commit 04179ff (`.ci/run`, 14 min 31 s), a sampler of /proc/stat every 2 s found the eight cores busy from the end of the first minute (installs and tests) until the regulator's rows ended after 601 s, with less than 0.1 core idle on average. The drawn blocks' configurations, on one core each beside it, ended within the first five minutes. The regulator's three planted faults then ran one after another for 261 s, each at its five corners, with 3.4 to 7.5 cores idle and about 1,470 core-seconds idle in all. The decade fault came last and set the end: its five sweeps took 164 s, against 45 to 72 s for the nominal ones, which was not traced. Nothing else in `make check` is left to run beside them, so that idle time stays.

### Still slow

The model bench's sweep is the one bench still over the minute (pending list). The enable bench's record after en returns is now 25 µs with a 50 ns maximum step. With the slew-enhancement path out of ponar_core, `make times` at commit 67d3b2c gave these CPU seconds at each bench's slowest corner, with up to three datasheet simulations on the machine at the same time:

| bench | corner | CPU s | points | one sample, s |
|---|---|---|---|---|
| model | ss_cold | 138.7 | 3 | |
| dc | ss_cold | 39.6 | 2 | 13.1 |
| line_step | ss_hot | 36.1 | 2 | |
| load_step | ss_cold | 34.4 | 1 | |
| loop | ss_cold | 33.9 | 4 | |
| quiescent | ss_cold | 29.4 | 2 | 11.8 |
| step_zero | ss_cold | 28.8 | 2 | |
| function | ss_hot | 27.0 | 1 | |
| dropout | ff_hot | 24.4 | 1 | |
| startup | ff_cold | 23.4 | 2 | |
| enable | ss_hot | 20.7 | 2 | |
| psr | ss_cold | 9.1 | 1 | |
| sense (ponar_pass) | tt | 6.3 | 2 | |
| devices | ss_cold | 6.1 | 1 | |
| ota_offset (ponar_ota) | tt | 5.7 | 2 | 2.2 |
| abl_ratio (ponar_abl) | ff_hot | 3.2 | 2 | 1.3 |

The same machine ran the old line_step at 87.3 CPU-seconds on the same day (ss_cold, with the path), against 35.2 s at commit 04179ff, so these figures compare with each other and not with the tables above.

## Slew-enhancement path

ponar_slew is not instantiated in ponar_core. At light load its two sides fired in turn for good after en returned, after a 1 µs input ramp and after a line step, so the regulator had a second operating state (failure 33). Ten attempts to mend it are recorded below (The cycle at light load). The last met every nominal mode change but one and still left cycles in mismatch samples at ff_cold, so the instance and its wire loads left ponar_core, and the block stays in ip/ with that last attempt. The description and the figures in this section are of the path while it was in place.

ponar_slew takes the loop's own error, ref_half against fb_amp, into two small PMOS pairs of its own, one for each direction, and drives the pass gate and the output with class-B mirrors that are off at rest. CF makes a fast output excursion appear at fb almost one to one, while a DC error appears at a quarter, so a threshold of a few tens of millivolts at the pair is far outside regulation but close to a fast dip. Nothing in the path stores a copy of the output. Both sides take their bias from the ibias diode, so en low removes it, and the rise side also clamps its detector node and shunt gate to vss through a small inverter on en.

The dip side's pair (8/0.5 µm each) runs on a 0.4 to 0.6 µA tail with about 1 pF of gate capacitance on the tail node, so that a fast dip can draw several times the tail from it. Its node `d` sinks 2.5 times the ref_half side's current and rises once fb_amp is 40 to 60 mV below ref_half. It drives a small switch whose current passes a 50 fF charge at once and is then held to a bias mirror, and a PMOS turn-round into a ×20 NMOS mirror whose output xmo_dn pulls the pass gate down. The rise side's pair has its fb side twice as wide, and its ref side drives `rdet` against a sink of 5/8 of the tail, so `rdet` rests at vss and rises once the output is above regulation. A minimum NMOS then drives a PMOS diode on vin, which mirrors 1:2 into the gate pull-up xmo_up and, through a copy and an NMOS diode, 1:20 into the vout shunt xmo_sh. Two dead zones of about 20 nA keep the driver's leakage out of both outputs.

The last attempt adds a bound after each dip kick. A minimum copy of the turn-round diode works against a sink of ten times its rest current, and when a kick pulls the diode down it discharges a timer node that recharges through about 10 nA, so the inverter after it holds `blk` high until 0.3 to 0.8 µs after a 0 to 1 mA edge (plain). While `blk` is high a switch lets the clamp xcl (24 µm at L = 0.18 µm) hold the pass gate down to `vg0`, the gate level of 14 units of Mp at its zero-load density (about 0.65 µA), level-shifted through the clamp's own replica. The bound is off at rest and after a release from load, so the pull-up lifts the gate there as before, and en low holds the clamp's bias at vin.

### Figures

All from the extracted pass array with the other blocks from their schematics. The step rows run at 1.6 V at every corner (`signoff sim signoff/ponar.toml step_zero line_step --samples 0 -j 8`), and the phase margins come from doc/slew_margin.md (`make slew_margin`).

| figure | worst | corner | aim |
|---|---|---|---|
| dip, 0 to 10 mA from zero load | 674.3 mV (937.5 mV without the path) | ss_hot | 200 mV |
| dip, 0 to 1 mA | 240.5 mV | ss_hot | 100 mV |
| peak after the release from 10 mA | 1.448 V (1.480 V without the path) | ss_hot | 1.32 V |
| ringing from 5 µs after each edge | 3.6 mV | ss_hot, 1 mA | 5 mV |
| line step, largest excursion | 144.8 mV at zero load, 51.2 mV at 10 mA | ff_cold, ss_hot | 60 mV |
| line step, settling within 1 % | 4.09 µs | ss_hot, zero load | 5 µs |
| idle current of an output device | 5.5 nA (xmo_sh), nominal | ff_hot, zero load | 10 nA |
| supply current of the path | 0.7 to 0.8 µA at 10 mA (ff_hot) and zero load (tt) | | 2 µA, 15 µA |
| phase margin with the path against without | 0.17° at most | every corner and load | 2° |

The idle figure over 30 samples at ff_hot reads 4.7 to 6.7 nA at zero load and 4.7 to 7.6 nA at 10 mA (`slew_idle --samples 30`). Over 30 fixed-seed samples at ff_hot and 10 mA the efficiency now spreads from 96.925 to 97.331 % (σ 0.092 %, nominal 97.158 %; `signoff sim signoff/ponar.toml quiescent --corner ff_hot --at iload=10m --samples 30`), against 96.914 to 97.276 % before failure 18 and the path. The path leaves the small-signal loop alone, so the model and its Routh-Hurwitz check carry no term for it. During the design, single-bench runs on the final netlist read 17.3 mV for enable_off at ff_hot and 0.1 mA (13.2 mV before the path), 97.158 % efficiency at ff_hot and 135.6 mV of undershoot at ss_hot, and the start-up peak stayed at 1.267 V (ff_hot, zero load, dip side alone). The sign-off run at commit c20717c gave every row with the path in place.

The dip, the small dip, the release peak and the zero-load line step are missed. In both detectors a sub-µA current must charge the detector node by about half a volt before the output devices turn on, which takes 25 to 100 ns, while a 100 ns load edge on 100 pF has taken 50 mV within 10 ns and 200 mV within 20 ns. The budgets that keep the path out of the regulator's figures (10 nA of idle per output device, 2 µA of supply at 10 mA, a threshold of 3σ plus 30 mV) are what hold the bias there.

### Design failures of the path

| # | seen | cause | fix | after |
|---|---|---|---|---|
| 19 | With a pair and no tail reservoir the dip side fired only at 0.3 V of error: 628 mV dip at 10 mA, 379 mV at 1 mA (ss_hot, plain) | the tail node followed fb_amp down | about 1 pF of gate capacitance on the tail node | fires at 0.1 to 0.16 V of error at ss_hot |
| 20 | A flipped-voltage-follower tail left its reference device in triode at ss_hot (0.02 V across it) and had no headroom at 1.95 V (plain) | stack height | dropped for the reservoir | |
| 21 | A directly mirrored output from 0.1 µA of rest current needed about 200 mV of error at 125 C (plain) | a decade of weak-inversion current costs about 125 mV there | switch and turn-round stage ahead of the output mirror | |
| 22 | An unbounded dip pull-down (up to 526 µA) pulled the gate past the 10 mA point on a 1 mA step, vout to 1.55 to 1.59 V, ringing 10 to 15 mV (plain) | the slow detector stays on after the output has recovered | a limited first charge and a bounded sustained current | ringing within 5 mV |
| 23 | xmo_dn at four fingers of L = 0.15 µm leaked 6.6 nA at zero load on ff_hot (`slew_idle --corner ff_hot --at iload=0`) | short-channel leakage | one finger, 0.33 nA | |
| 24 | Exploratory decks without the kit's start-up file sized the dip side, and every size had to be redone | the HSPICE mode of failure 18 also treats short multi-finger devices differently | exploratory decks use the sign-off settings | |
| 25 | xmo_sh idled at 55 nA at ss_hot and 10 mA (schematic) | the driver's leakage, multiplied by the 1:20 shunt mirror | dead zones of about 20 nA on `rup` and `rsh` | 5.5 nA at ff_hot, 7.6 nA at most over 30 samples |
| 26 | The rise detector fired 50 to 60 ns after fb_amp crossed its threshold (schematic) | its node charged from about 0.1 µA through a slow mirror diode | `rdet` on the ref-side drain against a sink, minimum driver, bounded positive feedback | release peak 1.455 to 1.416 V at ss_hot (schematic, small devices) |
| 27 | The rise threshold spread from 20 to 140 mV over 30 samples at ff_cold | sub-µA comparison in narrow, short devices | pair 4/1 and 8/1 µm, sink units 1/2 µm, bias units 1/3 µm | σ 7.6 mV, mean 52 mV, and a delay of 34 to 96 ns |
| 28 | Released ringing 20.3 mV at ss_cold and 8.7 mV at tt with a 1:10 gate pull-up (3.6 and 3.3 mV without the path) | the pull-up drove the gate past its zero-load point | pull-up 1:2 of its diode | 1.6 mV at ss_cold, 1.9 mV at tt. The planted fault tests/faults/slew_pullup_wide.patch puts the 1:10 pull-up back and reads 20.4 mV at ss_cold |
| 33 | After en returned at 0.1 mA the output swung 1.16 to 1.49 V at 5.2 MHz for good at tt and 1.21 to 1.62 V at ff_cold (enable_return 24.37 % and 34.94 %). 12 of the 275 mode changes below ended the same way (plain) | A dip kick at light load drives the gate to about the 3 mA point and the output rises past the rise level. The pull-up then lifts the gate to 1.45 V, 0.34 V past the 0.1 mA point, and the amplifier, biased for 0.1 mA, needs about 0.25 µs to bring it back while the load takes the output below the dip level. The output averages 1.30 V, so the amplifier holds the gate up and never regains it | ten attempts (below); the last bounds the pull-up at the zero-load level after each kick | every nominal mode change but one returns, but cycles remain in mismatch samples at ff_cold, so the path is not instantiated |

The rise threshold at ff_cold, 52 mV nominal with σ 7.6 mV, is 1 mV short of 3σ plus 30 mV (53 mV), measured on the block alone in an exploratory deck. The other corners sit at 61 to 82 mV. The dip side's 3σ offset was not measured.

### Attempts at the missed rows

Each ran `signoff sim signoff/ponar.toml step_zero --corner CORNER --at iload=LOAD` on the extracted array (ff corners with `--at vdd=1.6`), on edited copies of ip/ponar_slew.spice. Lines D1 to D3 ran with the dip side alone, D4 to D7 with both sides. Lines L1 to L3 are attempts at the line step and the release on the final netlist, each with `line_step --corner ss_hot,ff_cold --at iload=0`, `step_zero --corner ss_hot,ss_cold --at iload=10m --at vdd=1.6` and `slew_idle --corner ff_hot --at iload=0`.

| # | change | dip 10 mA / 1 mA, ss_hot | other | kept |
|---|---|---|---|---|
| D1 | limiter xlim 10/0.15 µm | 298 / 160 mV (plain) | ringing 11.6 mV at 1 mA | no |
| D2 | xlim 4/0.15 µm | 479 / 194 mV (plain) | ringing 5.2 mV at 1 mA | no |
| D3 | xlim 3/0.15 µm | 673 / 238 mV | ringing 1.7 mV | yes |
| D4 | xlim 10/0.15 µm with the rise side in | 344.5 / 200.8 mV | ringing 13.9 mV at 1 mA; ff_hot 311.2 / 175.8 mV | no |
| D5 | xlim 6/0.15 µm | 430.0 / 221.0 mV | ringing 8.9 mV at 1 mA | no |
| D6 | first-charge capacitor 10 × 10 µm (four times the charge) | 327.3 / 195.8 mV | ringing 8.8 mV at 1 mA | no |
| D7 | first-charge capacitor 7 × 7 µm | 380.7 / 194.2 mV | ringing 7.6 mV at 1 mA | no |
| R1 | rise side, first cut: comparator on the mirrored fb-side current, 1:5 pull-up, 1:20 shunt | release 1.455 V (schematic) | | no |
| R2 | cross-coupled load, positive feedback, 1:10 pull-up, 1:40 shunt | 1.411 V (schematic) | the 4 mA shunt drove vout down to 0.7 V | no |
| R3 | matched devices, 1:2 pull-up | 1.448 V | ringing 3.2 mV | yes |
| R4 | 0.2 pF from fb_amp to `rdet` | 1.482 V | ringing 23.6 mV after the release | no |
| R5 | follower from vin holding `rdet` just below the driver's threshold, 1/0.5 µm | 1.409 V, ff_hot 1.392 V | one of 30 samples put 34 µA into xmo_sh (ff_hot, zero load) | no |
| R6 | same follower at 0.42/6 µm | 1.430 V, ff_hot 1.418 V | idle 7.7 nA at most, but after re-enable at ff_hot and 0.1 mA the output stayed 60 mV low for 40 µs (enable bench) | no |
| L1 | rise detector's tail and sink reference doubled (0.7 to 1.4 µA), same threshold ratio | release 1.428 V, ss_cold 1.360 V; line step at zero load 127.6 mV (ss_hot), 129.2 mV (ff_cold) | idle 4.7 nA at ff_hot | no |
| L2 | rise threshold lowered: the sink takes half the tail in place of 5/8 | release 1.404 V; line step 115.5 mV (ss_hot) | at ff_cold the shunt fires at rest: line step 334 mV, not settled in 15 µs | no |
| L3 | L1 and L2 together | release 1.371 V, ss_cold 1.307 V; line step 106.5 mV (ss_hot), 91.3 mV (ff_cold), settling 1.7 µs | idle 4.7 nA at ff_hot; 30 samples at ff_cold read below 0.001 nA | no |

Every stronger or earlier dip pull-down pulls the gate past the 1 mA point, because the detector takes 25 to 100 ns to turn off, so the charge it delivers is not matched to the error and the 1 mA step rings. The way forward is a detector that turns off within a few nanoseconds of the output's recovery: more bias at light load, where the quiescent row has room (about 12 µA at zero load at tt), or a class-AB input stage whose output current is not bounded by its idle current. Neither was tried. The cause of the stuck re-enable in R6 was not found. L3 is the best rise side found so far, but it meets no row, its threshold at ff_cold sits close to the point where L2 fired at rest, and its 3σ offset was not measured, so it was not taken without a whole sign-off run.

### The cycle at light load

Each attempt is an edited copy of ip/ponar_slew.spice. The screening decks (plain) ran the enable bench's sources and a 12 kΩ load on the netlists that `signoff sim` writes for signoff/ponar.toml, with the pass array, amplifier and mirror extracted and the kit's start-up file: en low for 10 µs, and the output error over the last 5 µs of the 20 µs after en returns at 0.1 mA. The mode-change matrix (plain) runs the same way: en returns after 10 and 1 µs off at 0, 30 µA, 0.1, 1 and 10 mA, start-up from 10 and 1 µs input ramps at 0, 0.1 and 10 mA, load pulses between 0 and 0.1, 0 and 1, 0 and 10, 0.1 and 10, and 1 and 10 mA with 100 and 10 ns edges, each followed by two more 0.5 µs apart, all at both input ends, and line steps between 1.6 and 1.95 V in 100 ns at 0, 0.1 and 10 mA, at the five corners, 275 cases. A case returns when the output over its last 5 µs is within 1 % of 1.2 V and 5 mV peak to peak. With the path as it was, 12 cases did not: en return at 0.1 mA and 1.95 V at tt, ss_hot and ff_cold after both off times, the 1 µs ramp at 0.1 mA and 1.95 V at tt, ss_cold and ff_cold, the line step at 0.1 mA at tt and ss_hot, and the 0.1 to 10 mA pulses with 10 ns edges at ss_cold and 1.95 V. step_ringing and the dips come from `signoff sim signoff/ponar.toml step_zero line_step` on a copy of the project, or from a copy of the step_zero deck (plain). Mismatch runs used a temporary configuration under build/ with the enable and line_step benches at 0.1 mA over 10 or 20 fixed-seed samples.

| # | change | en return at 0.1 mA, tt / ff_cold | other | kept |
|---|---|---|---|---|
| C1 | gate pull-up taken out | 0.11 / 0.09 %, and all 40 en returns at 0 to 10 mA, both input ends, settle | step_ringing 6.35 mV at ss_hot, 10 mA | no |
| C2 | the dip side's `d` and `q` held at vss with en low | 24.30 / 35.12 % | | no |
| C3 | the shunt's gate `rsh` sinks `q` | 24.35 % at tt | | no |
| C4 | pull-up sourced through a copy of Mp's unit whose gate is the pass gate, 4 to 64 µm | 0.11 / 0.09 % | step_ringing 5.08 to 6.53 mV at ss_hot, because the pull-up fades before the zero-load level; dip up to 693 mV | no |
| C5 | clamp of the pass gate to the zero-load level of 7 units of Mp, switched on by `rsh`, 16 µm | 0.10 / 0.09 %, and all 275 cases return | step_ringing 4.33 mV at ss_hot; with 8 µm, or with a 1:3 pull-up and 24 µm, the cycle returns at tt | no, margin |
| C6 | `rsh` holds `d` low | 20.7 / 35.6 % | dip 12 mV worse | no |
| C7 | the pull-up switched off for about 1 µs after each dip kick by a copy of the turn-round diode | 0.11 / 0.09 %, and all 275 cases return | dip 682.1 mV at ss_hot; the peak after en returns at ff_hot, zero load and 1.95 V rises from 1.39 to 1.74 V | no |
| C8 | C7 with the hold taken from `q` through an inverter | 0.11 / 0.09 % | dip 691.7 mV, from the capacitance on `q` | no |
| C9 | C5's clamp (14 units, 24 µm) switched on by C7's hold, the pull-up left as it was | all 275 cases return; step_ringing 3.46 mV, dip 677.0 mV at ss_hot | the copy's rest current, 15 to 27 nA at 1.6 V, was within two to five times its sink, and in one of 10 samples at ff_cold it outran it: the clamp idled at 470 nA and the output sat at 1.2449 V (enable_return 3.75 %) | no |
| C10 | C9 with a two-stage hold: the copy against a sink of ten times its rest current, a timer node and an inverter; en low holds the clamp's bias at vin | 0.12 / 0.09 % | the line step at 0.1 mA cycles at ff_cold (15.7 %); over 20 samples at ff_cold and 0.1 mA two en returns (15.6 and 30.9 %) and six line steps never settle, one of them a 28 MHz cycle with both sides on at once. A PMOS that lifts the turn-round diode while the rise side conducts ended that one but left the line steps | block kept in ip/, not instantiated |

Every attempt moves where the cycle starts without removing it, because the path's answer at light load is a kick far larger than the error, from a detector that takes 25 to 100 ns to turn off, and the two kicks cross each other's thresholds. Without the path the same 20 samples settle (enable_return 1.41 % at most, the line steps within 3.03 µs), and all 275 cases return, eight zero-load pulses at ss_cold and ss_hot still settling monotonically 7 µs after the last edge. The path's rows then read as follows, three drawn blocks extracted.

| row | without the path (sign-off run at commit 67d3b2c) | with the path (sign-off run at commit c20717c) | limit |
|---|---|---|---|
| step_zero_dip | 935.4 mV (ss_hot) | 676.4 mV | 200 mV |
| step_zero_small_dip | 458.8 mV (ff_hot) | 236.8 mV | 100 mV |
| release_peak | 1.484 V (ss_hot) | 1.451 V | 1.32 V |
| step_ringing | 23.3 mV (ss_hot, 10 mA) | 3.6 mV | 5 mV |
| line_step | 167.8 mV (ff_cold, zero load) | 146.2 mV | 60 mV |
| line_step_settle | 4.07 µs (ss_hot, zero load) | 4.09 µs | 5 µs |
| enable_return | 0.40 % (ss_hot, 0.1 mA) | 34.94 % (ff_cold, 0.1 mA; `signoff sim` at commit a494e77, the row's first commit) | 3 % |

step_ringing misses without the path because the output returns from the release peak through the divider's 10 µA alone. The missed rows stand in the pending list. enable_return runs at the enable bench's two loads, 0.1 and 10 mA. At zero load, which the row does not run, the same error reads 0.02 to 0.24 % over the corners, worst at ff_hot (`signoff sim signoff/ponar.toml enable --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=0`, commit 9e88f42, 49 CPU-seconds for the five runs).

## Drawn pass array

The pass array (`make layout`, layout/ponar_pass.py, picture in doc/ponar_pass_layout.png) is five rows of 70 gate positions of the 6/0.18 µm unit at a 0.48 µm gate pitch, with shared diffusion along each row. The middle three rows hold the 200 pass units and the 2 sense units. The sense pair shares one dsense drain stripe at the exact centre of the array, so its centroid is the array's, and a dummy gate on each side keeps pass-unit current out of the sense sources. The sense sources go to the vin pin on their own met2 line, so no pass current flows in their source connection. Full dummy rows above and below and one dummy at each row end make the ring, 148 dummies in all, each with gate, source and drain on vin. An n-tap strip runs between the rows, because taps only at the row ends would leave the middle of a 34 µm row out of latch-up reach. M5 sits to the right in its own n-well, tied to dsense, as 5 rows of 8 units of 1/0.18 µm.

The vin and vout trunks are 7 µm of met3, and each row's vin bus on met2 is sized for its share of the 10 mA. The current densities used are 0.65 mA/µm on met1 and met2 and 1.5 mA/µm on met3, the open_pdks maintainers' estimates, because the kit publishes no electromigration figure. The vias on each 100 µA drain stripe were not checked against a via current limit, since none was found.

`signoff run signoff/ponar_pass.toml` gives no DRC error in the kit's KLayout deck or Magic's full rules, an LVS match (3 devices and 5 ports, after netgen merges the units and drops the dummies), and an area of 1772.4 µm² (48.7 × 36.4 µm). The extracted netlist keeps all 390 devices, the dummies included, so every bench simulates them. The whole regulator sign-off run took 9 min on 8 cores with the extracted array.

Extraction is capacitance only, so the strap drops that the Kelvin line keeps out of the sense ratio never appear in simulation. The sense bench gives the same B on the extracted array as on the schematic, to five digits.

### Effect of extraction

Worst figure of each row over the five corners, on the schematic of every block (`signoff sim signoff/ponar.toml BENCH --schematic`, every corner) and with the extracted array (`signoff run signoff/ponar.toml`), same netlists otherwise.

| row | schematic | extracted array | corner |
|---|---|---|---|
| function | 0.627 % | 0.634 % | ss_hot |
| phase_margin | 54.27° | 54.02° | ss_cold, 0 mA |
| gain_margin | 15.59 dB | 15.87 dB | ff_cold, 0.1 mA |
| undershoot | 129.9 mV | 132.5 mV | ss_hot |
| vout_accuracy | 1.2028 V | 1.2028 V | ff_hot, 1.95 V |
| vout_mismatch | 1.2208 V | 1.2275 V | ff_hot, 1.95 V |
| dropout | 127.9 mV | 127.9 mV | ss_cold |
| psr | 21.77 dB | 21.70 dB | ss_hot |
| efficiency | 97.050 % | 97.050 % | ff_hot |
| quiescent_current | 25.83 µA | 25.83 µA | tt |
| startup_settle | 14.63 µs | 14.64 µs | ss_cold, 10 mA |
| startup_overshoot | 1.2646 V | 1.2652 V | ff_hot, 0 mA |
| startup_adaptive | 0.758 | 0.758 | ss_cold |
| enable_off | 13.27 mV | 13.18 mV | ff_hot, 0.1 mA |
| sense_ratio | 97.98 to 103.33 | 97.98 to 103.33 | ff_hot 1 mA, ff_cold 10 mA |

The undershoot grows by 2.6 mV with the array's own wiring and junction capacitance. Signoff gives 548 fF of wiring (wiring_fF), where the schematic carried 300 fF of estimated gate and vout wire load. The mismatch row moves by 6.7 mV for another reason: the extracted netlist has 390 devices, each with its own mismatch draw, so the 30 fixed-seed samples of the OTA and divider are different draws. With 300 samples the same row reads 1.2229 V on the schematic.

## Drawn amplifier and adaptive-bias mirror

The error amplifier and the adaptive-bias mirror are drawn by their own scripts (`make layout`, layout/ponar_ota.py and layout/ponar_abl.py, pictures in doc/ponar_ota_layout.png and doc/ponar_abl_layout.png). Each ratio is drawn as a count of one unit. Every bench of the regulator simulates both extracted, with the pass array, and the wire loads between blocks stay in ponar_core.

### Error amplifier

One column of three regions, 37.7 × 109.0 µm:

| region | devices | arrangement |
|---|---|---|
| substrate, bottom | cascode-bias diodes Mc1 (10 × 10/1) and Mc0 (4 × 13.5/0.5); loads M2, mirrors M3/M3', cascodes M11/M11' | two rows of the 55/1 unit in four 13.75 µm fingers: M2 M2' M3 M3' M2' M2 and the same reversed, M11 and M11' at the row ends, dummies on vss |
| pair well, middle | M1/M1' | two rows of 20 two-finger units of 10/0.25, each row ABBA five times, one dummy on tail at each end, its own n-well on tail 1.5 µm from the vin well |
| vin well, top | flip mirror M10/M10b, bias Mb0 to Mb5, enable switches | two rows of M10 M10b M10b M10 in 10/2 units with dummies on vin; Mb0 between Mb1 to Mb4 with dummies |

The M1 and M1' centroids fall on the array's centre, and the array is symmetric under a half turn. All four load and mirror centroids fall on their array's centre, and the counts 8 : 8 : 4 : 4 fingers draw b = 0.5. Every net leaves its band on a met2 track to a met3 trunk in a channel on the left, and each port's pin sits on met2 at the left edge. Each n-well has an n-tap ring on its own body net, and a tap strip runs between every two rows.

### Adaptive-bias mirror

Two rows, each in its own tap ring, 505.9 µm² in all:

| row | unit | order |
|---|---|---|
| NMOS, bottom | 2.5/0.5 | dummy, 10 M6, M7, M7c, M9, M7c, M7, 10 M6, dummy |
| PMOS, top, in the n-well | 1.25/1 | dummy, 9 M8', M8, M8, 9 M8', dummy |

M9 and the M8 pair stand at the centre of their rows on diffusion of their own, since no neighbour shares their drain stripe. The replica stack Mr1 and Mr2 sits right of the NMOS row, and the enable switch Men3 and the replica PMOS Mr0 right of the PMOS row. Every vertical position follows from the unit sizes, so a unit or count change is one edit and a new DRC and LVS run. The schematic carries the drawn fingers: M6 as w=50 nf=20, M7 and M7c as w=5 nf=2, M8 as w=2.5 nf=2 and M8' as w=22.5 nf=18.

### Sign-off of the blocks

`signoff run signoff/ponar_ota.toml` and `signoff run signoff/ponar_abl.toml` each give SIGNOFF PASS.

| figure | ponar_ota | ponar_abl |
|---|---|---|
| area_um2 | 4113.0 | 505.9 |
| wiring_fF | 696.2 | 84.3 |
| devices in the extracted netlist | 166, 14 of them dummies | 53, 4 of them dummies |
| DRC, KLayout deck and Magic's full rules | no error | no error |
| LVS | 18 devices and 8 ports after merging | 10 devices and 7 ports |
| own row, mean ± 3σ of 30 samples at every corner | input offset −5.06 to 5.43 mV, limit ±7 mV (ff_cold and ss_cold, 0 mA) | D 0.607 to 1.153, limit 0.5 to 1.2 (ss_cold and ff_cold, 10 µA) |

Extraction is capacitance only and ngspice's mismatch has no position term, so the rows judge the extracted block at the regulator's own operating point and say nothing of the arrangement. Each block's row bench (benches/ota_offset.sp, benches/abl_ratio.sp) holds the block where the regulator holds it. The corner params of each configuration (gate voltage, adaptive tail current and ref_half for the amplifier; tail voltage at 1 and 10 mA for the mirror) are written by `python3 scripts/block_oppoints.py` from the regulator's schematics at each corner. The amplifier's servo moves fb_amp until the gate sits at its operating voltage, and the offset is fb_amp minus ref_half.

The arrangement is checked by tests/test_layout_ota.py and tests/test_layout_abl.py. Each writes the GDS, reads every gate back as poly over diffusion, names it from the script's record of its units, and checks unit sizes and counts against ip/, coinciding centroids, symmetry about the array's centre and a dummy at both ends of every row. Two planted grouping slips go with them. tests/faults/ota_pair_grouped.patch draws each pair row as ten M1 units and then ten M1' units, and tests/faults/abl_m8_grouped.patch moves M8 to the end of its row. Both still pass DRC and LVS, and the tests fail on them ("centroids apart", 11.0 µm; "m8 centroid off m8a", 13.0 µm). signoff's faults check applies each patch to a copy and passes.

Two limits remain. M9 and the M8 pair stand on short diffusion with its edge 0.3 µm from the gate, while the other units sit inside long runs, so diffusion-edge stress can shift them against their references, and the extracted netlist carries nothing that shows it. The amplifier's ad and as in ip/ assume 0.29 µm stripes against the drawn 0.30 µm, so the extracted junctions are about 3 % larger.

### Against the previous run

Worst figure of each row over the five corners and the mismatch samples, in the sign-off run before the amplifier and mirror were drawn (`.ci/run` at commit fd58d30: the pass array extracted, the mirror with M8 7/0.35 and D = 1) and in the run with both drawn and extracted (`.ci/run` at commit c20717c: the mirror with M8 in 1.25/1 units and D = 0.9). The two runs differ in the mirror's sizes as well as in extraction, so a move is not extraction alone.

| row | fd58d30 | c20717c | corner now |
|---|---|---|---|
| function | 0.65 % | 0.66 % | ss_hot |
| phase_margin | 53.8° | 52.1° | ss_cold, 0 mA |
| gain_margin | 16.0 dB | 16.5 dB | ff_cold, 0.1 mA |
| undershoot | 135.6 mV | 147.9 mV | ss_hot |
| vout_accuracy | 1.2028 V | 1.2028 V | ff_hot, 1.95 V |
| vout_mismatch | 1.1747 to 1.2277 V | 1.1771 to 1.2249 V | ff_cold, ff_hot |
| dropout | 127.9 mV | 128.0 mV | ss_cold |
| psr | 21.6 dB | 20.9 dB | ss_hot |
| efficiency | 97.16 % | 97.35 % | ff_hot |
| efficiency_mismatch | no row (96.87 % from 30 samples) | 97.18 % | ff_hot |
| quiescent_current | 27.6 µA | 27.6 µA | tt |
| startup_settle | 14.6 µs | 14.6 µs | ss_cold, 10 mA |
| startup_overshoot | 1.267 V | 1.268 V | ff_hot, 0 mA |
| startup_adaptive | 0.76 | 0.76 | ss_cold |
| model_agreement | 3.04° | 3.16° | ff_hot, 1 mA |
| routh_hurwitz | 0 | 0 | |
| enable_off | 17.2 mV | 17.3 mV | ff_hot, 0.1 mA |
| step_zero_dip | 674.3 mV | 676.4 mV | ss_hot |
| step_zero_small_dip | 240.5 mV | 236.8 mV | ss_hot |
| release_peak | 1.448 V | 1.451 V | ss_hot |
| step_ringing | 3.6 mV | 3.6 mV | ss_hot, 1 mA |
| line_step | 144.8 mV | 146.2 mV | ff_cold, 0 mA |
| line_step_settle | 4.1 µs | 4.1 µs | ss_hot, 0 mA |
| slew_idle_na | 7.17 nA | 6.94 nA | ff_hot, 0 mA |
| sense_ratio | 97.98 to 103.33 | 97.98 to 103.33 | ff_hot 1 mA, ff_cold 10 mA |

The undershoot moved most, by 12.3 mV, and it is the row with the least margin now. The mismatch row narrowed on both sides. The extracted amplifier's 166 devices each carry their own draw, so the 30 samples are other draws, as with the pass array (Effect of extraction). The efficiency rose by 0.19 % with D = 0.9.

### Failures met in the layouts

| # | seen | cause | fix |
|---|---|---|---|
| 1 | 30 licon.9 and psdm.5a errors in the amplifier's NMOS gate bars | poly contacts 0.20 µm from the p-tap strip above, where Magic wants 0.235 µm | strip 0.66 µm above the diffusion, band gap 1.60 to 1.64 µm |
| 2 | li spacing errors at the mirror's ring corners | side li stopped 0.03 µm short of the top and bottom pieces | side li through the corners |
| 3 | li enclosure of licon short on the 2 µm Mr0 | contacts started 0.06 µm from the diffusion edge | contacts 0.12 µm in |
| 4 | met2 enclosure of via1 short on 0.30 µm met2 verticals | 0.075 µm at the sides, 0.06 µm at the end | verticals 0.32 µm wide, ending 0.085 µm past the via |
| 5 | With the 1.25/1 PMOS unit, DRC errors near the PMOS row, LVS with vin shorted to vss and ibias through the substrate, and 40 via.4a errors | the n-well ring's top followed the PMOS row's height and ran through Men3 (4 µm) and Mr0 (2 µm), and the tail track stood at a fixed height above the old 7 µm row | ring from the tallest device of its band, tail track at the unit's middle |
| 6 | With a 5/0.5 NMOS unit (a step of the efficiency attempts below), 32 failing rule groups and vin shorted to vss | the p-tap ring's top and the n-well ring's bottom were fixed numbers inside the wider row | every ring, row and track position derived from the unit sizes |
| 7 | The mirror's count test failed after D went to 0.9 | the ratio 10 was written into the test | unit sizes, counts and ratios read from ip/ponar_abl.spice |

## Efficiency over mismatch

The project's row efficiency_mismatch takes the efficiency at 10 mA over 30 fixed-seed samples at each corner and requires mean − 3σ ≥ 97 %. Before the blocks were drawn the samples at ff_hot spread from 96.925 to 97.331 % (mean 97.150 %, σ 0.092 %, mean − 3σ 96.87 %, `signoff sim signoff/ponar.toml quiescent --corner ff_hot --at iload=10m --samples 30` at commit b577955, extracted array). The mirror's row asks D within 0.5 to 1.2 as mean ± 3σ at 10 and 100 µA of sense current. On that netlist it read 0.517 to 1.420 (`signoff sim signoff/ponar_abl.toml abl_ratio --at isense=10u --schematic`, ss_cold and ff_hot).

Two sources carry the spread. A copy of the quiescent deck with current probes on M6, M7, M8' and M3/M3' (30 samples, ff_hot, 10 mA, schematic blocks, a temporary configuration under build/) put the sense current's σ at 2.26 µA. The sense bench gives B a σ of 2.36 at ff_hot and 10 mA (`signoff sim signoff/ponar_pass.toml sense --corner ff_hot --at iload=10m --samples 30`), and M4's drain offset explains 2 % of that variance, so it is M4's own threshold on its 2.2 µm² of gate. Every branch of the quiescent current scales with I_sense by about 2.65, so B alone spreads the input current by 6 µA (σ). The rest was D. At 7/0.35 µm M8 runs in weak inversion and gave D a σ of 6 to 9 %, and barrier lowering moved the PMOS half of D from 0.83 (ss_cold) to 1.11 (ff_hot, 10 µA). B's part is fixed by the drawn array, so the attempts worked on D and its mean.

The attempts ran on edited copies of ip/ponar_abl.spice through temporary configurations under build/. Until the mirror was drawn its schematic ran with the other blocks as the line says. The efficiency column is mean − 3σ over 30 samples at 10 mA (`quiescent --samples 30`; signoff's row figure in lines 4 to 6, and in lines 0 to 3 computed from the 30 samples' printed values with the sample σ), the undershoot is `load_step --corner ss_hot --at vdd=1.6`, and D is the mirror's row at ff_hot 10 µA and ss_cold 10 µA (`abl_ratio`, 30 samples, schematic mirror alone until line 5).

| # | change | efficiency, ff_hot | D, ff_hot / ss_cold at 10 µA | undershoot, ss_hot | netlists | kept |
|---|---|---|---|---|---|---|
| 0 | as before | 96.87 % | 1.420 / 0.517 | 135.6 mV | extracted array | |
| 1 | M8 4 × 7/1, M8' 40 units, M6, M7 and M9 at L = 1 with twice the width | 96.974 % | 1.132 / 0.817 | 157.2 mV (38 M8' units) | extracted array, schematic blocks | no |
| 2 | M8 7/0.7, M8' 70/0.7, NMOS as line 1 | 96.975 % | 1.187 / 0.724 | 145.4 mV, of which the PMOS alone 143.2 mV and the NMOS alone 138.3 mV | same | no |
| 3 | M8 2 × 1.25/1, M8' 18 units (D = 0.9), NMOS as line 1 | 97.136 % | 1.062 / 0.656 | 146.0 mV | same | no |
| 4 | line 3 with the NMOS unit 5/0.5 (M6 100/0.5) | 97.102 % (ff_cold 97.095 %) | 1.051 / 0.681, ff_cold 1.087 | 149.1 mV | three blocks extracted | taken, then line 6 |
| 5 | line 4 with the PMOS unit 1.75/0.7 | 97.086 % (ff_cold 97.079 %) | 1.118 / 0.601, ff_cold 1.171 | 146.9 mV | three blocks extracted, in a scratch clone | no |
| 6 | line 3 with the NMOS unit 2.5/0.5 as before (M6 50/0.5) | 97.179 % (ff_cold 97.180 %) | 1.091 / 0.607, ff_cold 1.153 | 147.9 mV | three blocks extracted | yes |

Line 1 shows the trade. More gate area on M8 slows the M8 node, which the adaptive tail waits on during the 1 to 10 mA step, and the undershoot limit of 150 mV sets how far the area can go. Line 3 keeps M8's area at that of the 7/0.35 device and runs it nearer strong inversion (W/L = 2.5), where a threshold step moves the current less than half as much, and L = 1 holds the PMOS half of D within 0.85 to 0.90 over the corners. D = 0.9 takes 15 µA off the input current at ff_hot and lets mean − 3σ clear 97 % despite B's 6 µA. With D at 0.95 (M8' 19 units) the same copy with the schematic mirror read 145.8 mV and 97.052 %, against 147.1 mV and 97.126 % at 0.9, so 0.9 was kept. Line 4 took the larger NMOS unit for its D margin at ff_cold, and cost 1.2 mV of undershoot against line 6, which the drawn mirror no longer needs: each drawn unit carries its own mismatch draw, and the extracted mirror's D spreads less than its schematic at every corner (ff_cold 10 µA: σ 0.058 drawn, 0.079 schematic, line 4's sizes).

D = 0.9 also lowers the tail at light load, and the loop at 10 mA. On the final netlists the lowest phase margin is 52.1° (ss_cold, 0 mA; 53.8° before), startup_adaptive reads 0.758 at ss_cold, and the undershoot at ss_hot has 2.1 mV left to its limit.

## Corner crossings

`make crossings` runs every row outside CI at six crossings of the corners in temporary configurations under build/: ss_cold at 1.95 V, ff_hot at 1.6 V, and ss at both temperatures with low resistors and capacitors against ff at both temperatures with high ones. The generated table is doc/crossings.md, from commit 519087e's netlists, with the pass array, the amplifier and the mirror extracted. It also runs the amplifier's and the mirror's own rows at each crossing, each block held at the operating point that scripts/block_oppoints.py takes from the regulator's schematics at that crossing. The review of the first landing ran the same crossings on the landed schematic and read 1.23592 V for the mismatch row at ff_hot with high passives, and 50.9° of zero-load phase margin there. After failures 9 to 13 every row of the specification is met at every crossing, and no block stops working there.

| row | worst at a crossing | crossing | before the blocks were drawn |
|---|---|---|---|
| function | 0.643 % | ss_cold_1v95 | 0.640 % |
| phase_margin | 51.5° | ss_cold_1v95, 0 mA | 53.2° |
| gain_margin | 16.7 dB | ss_hot_rc_low, 0.1 mA | 16.6 dB |
| undershoot | 149.95 mV | ss_hot_rc_low | 137.4 mV |
| vout_accuracy | 1.2039 V | ff_hot_rc_high, 1.95 V | 1.2039 V |
| vout_mismatch | 1.1770 to 1.2265 V | ff_hot_rc_high, 1.95 V | 1.1746 to 1.2293 V |
| dropout | 128.3 mV | ss_cold_rc_low | 128.2 mV |
| psr | 21.0 dB | ff_hot_rc_high | 21.9 dB |
| efficiency | 97.377 % | ff_hot_rc_high | 97.185 % |
| efficiency_mismatch | 97.197 % | ss_cold_1v95, 3σ of 30 samples | no row |
| startup_settle | 13.4 µs | ss_cold_1v95, 10 mA | 13.4 µs |
| startup_overshoot | 1.2954 V | ss_hot_rc_low, 0 mA | 1.2924 V |
| startup_adaptive | 0.761 | ss_cold_rc_low | 0.758 |
| model_agreement | 4.29° | ss_cold_rc_low, 1 mA | 3.72° |
| routh_hurwitz | 0 | every crossing | 0 |
| enable_off | 24.8 mV | ff_hot_rc_high, 0.1 mA | 24.8 mV |
| step_zero_dip | 799.9 mV (missed) | ss_hot_rc_low | 799.3 mV |
| step_zero_small_dip | 284.3 mV (missed) | ss_hot_rc_low | 283.2 mV |
| release_peak | 1.460 V (missed) | ss_hot_rc_low | 1.456 V |
| step_ringing | 5.54 mV (missed) | ff_hot_rc_high, 1 mA | 6.68 mV |
| line_step | 153.9 mV (missed) | ss_cold_rc_low, zero load | 151.9 mV |
| line_step_settle | 4.03 µs | ff_cold_rc_high, zero load | 4.03 µs |
| slew_idle_na | 6.95 nA | ff_hot_rc_high, zero load, 3σ of 30 samples | 7.18 nA |
| ota_offset (amplifier alone) | −5.13 to 5.41 mV | upper end at ss_cold_rc_low, zero load, 3σ of 30 samples | no row |
| abl_ratio (mirror alone) | 0.607 to 1.153 | ss_cold_rc_low and ff_cold_rc_high, 10 µA, 3σ of 30 samples | no row |

The undershoot row holds at every crossing, but at ss_hot with low passives it has 0.05 mV left, against 2.1 mV at the sign-off corner ss_hot, which differs from it only in its high resistors and capacitors. The mirror alone reads the same at a crossing as at the sign-off corner of its process and temperature, because the passives do not reach it and its operating point barely moves.

One row that holds at every sign-off corner is missed at a crossing. step_ringing reads 5.54 mV at ff_hot with high passives and 1 mA, against 2.6 mV at ff_hot: the 1 mA step from zero load leaves a slow tail after the dip side's pull-down. It is listed here and not mended. enable_off rose from 18.2 to 24.8 mV at ff_hot_rc_high and 0.1 mA when the slew path came in, and from 13.2 to 17.3 mV at ff_hot; its cause in the path was not traced.

Two runs of the earlier crossings needed a second pass. The routh_hurwitz row read no value at ss_hot_rc_low, because the model bench's ngspice grew to 4 GB and was killed by the kernel's memory guard while the datasheet runs shared the machine. The bench now destroys its AC plots after each test (0.45 GB at most), and the crossing read rh_failures 0 when run again. The line-step rows were not measured in that run, because scripts/crossings.py dropped every row's `reason`. The script now keeps a reason where the row lists no corners, and this run measured them.

The sense-ratio row belongs to the drawn array's own configuration, so it was run at the same six crossings by hand before the path was added, in a temporary copy of signoff/ponar_pass.toml under build/ with the crossings as its corners (`signoff run build/crossings/ponar_pass_crossings.toml --only spec`). signoff refuses that configuration's corner set, which has no typical corner, but it ran the row: B from 97.78 (ff_hot at 1.6 V, 1 mA) to 103.34 (ff_cold with high passives, 10 mA), all within 95 to 105. Neither the path nor the newly drawn blocks touch the array, and that run was not repeated.

## Loop model

model/ponar.va is the small-signal loop of the paper's Fig. 2 ("An Output-Capacitor-Free Adaptively Biased LDO Regulator with Robust Frequency Compensation in 0.13 µm CMOS for SoC Application", Section II), compiled by OpenVAF (`make model`). The OTA drives V_AB through gm1 into ro3 and CAB, the adaptive loop appears as the negative conductance gmab = (1 − 1/K)/ro3 so that ro3 becomes ro3·K, and gmp drives Ro and CL with CM in series with R'M from the gate to the output. Two things are added to the paper's figure. The divider is carried as it is drawn (RF1, RF2, CF and the tap's own capacitance, and the pair's input capacitance at fb_amp), so the same model gives the loop, the DC gain with β = 0.25 and the supply path. And the OTA has one lag pole fa, explained below. Ro, ro3 and CAB return to vin, which is where the pass device and the flip mirror put them, and that gives the model its supply path.

The model bench (`model`, scripts/model_bench.py) takes every parameter from the regulator at the corner and load that it is given, in one deck. It splits the gate net between the OTA, the pass array and the nuller, and the sense net between M5 and M6, with 0 V sources, opens the main loop above a few mHz with 1 GH and 1 F, and then runs six AC tests at the same operating point. A 1 F capacitor switched in by `alter` holds or drives the gate or the output, and another opens the adaptive loop by holding `sense`.

| parameter | test | tt, 10 mA |
|---|---|---|
| gm1 | OTA output current into the held gate per volt on fb_amp, 1 Hz. It includes b | 373 µS |
| fa | the single pole that gives the same OTA phase at 10 MHz | 37.1 MHz |
| ro3, CAB | OTA and pass-gate admittance with the gate driven, the output held and the adaptive loop open; CAB less Cgd | 2.87 MΩ, 1.11 pF |
| gmp, Cgd | current into the held output per volt on the gate, less the nuller branch | 80.7 mS, 0.51 pF |
| R'M, CM | the nuller branch's impedance at 10 MHz | 177 Ω, 3.14 pF |
| Ro, CL | output admittance with the gate held, less the divider, the nuller branch and the load resistor | 206 Ω, 100.3 pF |
| RF1, RF2, CF | the divider's ratio at 1 Hz and 10 MHz with the output driven, and its admittance from fb_div | β = 0.25 |
| K | 1/(1 − T), T the adaptive loop's return ratio at 1 Hz (Middlebrook's two injections at `sense`), main loop open | 1.066 |

The figures are from `signoff sim signoff/ponar.toml model --corner tt` (extracted array). The bench then runs the Verilog-A loop and the loop bench's own deck on the transistors, both through the same probe and scripts/loopgain.py, and prints the absolute difference of the two phase margins.

### Agreement with the transistors

| attempt | model | worst pm_error_deg | run |
|---|---|---|---|
| 1 | the paper's first-order OTA (gm1, ro3, CAB alone) | 20.3° at tt, 10 mA: model 84.9°, transistors 64.6°, crossovers 14.0 and 14.4 MHz | extraction and model decks of scripts/model_bench.py run directly at tt, before the bench existed |
| 2 | with the measured OTA response in place of gm1 (Python only) | 3.5° at tt, 10 mA | same |
| 3 | one lag pole fa, from the OTA's phase at 10 MHz | 2.95° at ff_hot, 1 mA; 0.46 to 2.95° over the ten points | `signoff sim signoff/ponar.toml model -j 5` |

The paper drops the first stage's mirror poles because they lie far above the crossover. In PONAR they do not. The OTA's short-circuit transconductance has lost 3.4° at 1 MHz, 15° at 10 MHz and 68° at 100 MHz (tt, 10 mA), because the 80/2 µm flip mirror and the 55/1 µm loads were sized for gain and matching (failures 11 and 13). At the 10 to 15 MHz crossover that is about 20° of phase, which the transistors' phase margin already carries and which is why it is 54° to 65° and not 75° to 85°. The model's crossover is 5 to 10 % below the transistors' at every point, and it reads 0.5 to 3° more margin.

| corner | PM at 1 mA, model / transistors | PM at 10 mA, model / transistors | error |
|---|---|---|---|
| tt | 75.6° / 73.1° | 65.3° / 64.0° | 2.44°, 1.30° |
| ss_cold | 78.7° / 76.4° | 66.5° / 65.4° | 2.29°, 1.14° |
| ss_hot | 71.1° / 69.4° | 66.3° / 64.8° | 1.73°, 1.48° |
| ff_cold | 80.3° / 78.8° | 64.2° / 63.8° | 1.54°, 0.46° |
| ff_hot | 70.3° / 67.4° | 63.4° / 61.9° | 2.95°, 1.56° |

### Routh-Hurwitz and the adaptive-loop gain

Without SIGNOFF_ILOAD the bench extracts the parameters at 0, 0.1, 0.5 and 1 to 11 mA in 1 mA steps, once with the current sink and once with a resistor of 1.2 V/iload (27 points), builds the closed loop's characteristic polynomial from the same nodal equations as the Verilog-A module (fifth order: gate, mid, output, feedback tap and the lag node), and applies the Routh-Hurwitz sign condition (scripts/routh.py). A point also fails when the adaptive loop's return ratio is above 0.8, the limit that the second review set. The tests check the sign condition against numpy's roots on both sides of K = 0, including the paper's extended condition for K < 0 (equation 12), which the polynomial reproduces: with the tt figures the loop stays stable for K < 0 down to |K| near 1/(gm1·gmp·ro3·Ro·β).

| corner | largest adaptive-loop gain, sink | same, resistor (where) | rh_failures |
|---|---|---|---|
| tt | 0.067 | 0.345 (11 mA) | 0 |
| ss_cold | 0.086 | 0.720 (2 mA) | 0 |
| ss_hot | 0.067 | 0.434 | 0 |
| ff_cold | 0.070 | 0.254 | 0 |
| ff_hot | 0.146 | 0.726 (11 mA) | 0 |

The table is from the runs before the amplifier and mirror were drawn. With both drawn and D = 0.9 (`.ci/run` at commit c20717c) the largest gains read 0.067, 0.095, 0.070, 0.070 and 0.126 with the sink and 0.333, 0.737, 0.405, 0.246 and 0.576 with the resistor (tt, ss_cold, ss_hot, ff_cold, ff_hot), and no point fails.

K stays positive everywhere, between 1.03 and 1.17 with the sink. The plan's gmp/(2BD·gm3) does not describe this amplifier. M8' returns the sense current to the common tail, so a change of it reaches the gate only through the difference between the two halves of the current-mirror OTA, and with a current sink the pass current, and with it the sense current, can move at DC only by the divider's share and through the sense ratio's dependence on the output. With the resistor the output, and so the pass current, follows the gate, and the gain rises to 0.72 at ss_cold and 2 mA, where ro3 is still high, and 0.73 at ff_hot and 11 mA. That left a margin of about 10 % to 0.8, and 8 % with the drawn blocks (0.737 at ss_cold). The model bench was also run at two supply crossings (`signoff sim signoff/ponar.toml model --corner ff_hot --at vdd=1.6`, and ss_cold at 1.95 V): the largest resistor-load gains were 0.62 and 0.33, no point failed, and pm_error_deg was 3.00° and 1.53° at most. The four crossings with swapped passives were not run for the model bench.

The planted fault tests/faults/abl_mirror_decade.patch draws M8' ten times too large. Its first form, on the schematic M8' of that time, read an adaptive-loop gain with the resistor of 2.8 (ff_cold) to 13.4 (tt), with 8 to 11 failing points a corner (`signoff run signoff/ponar.toml --only faults`). At ss_cold the amplifier's output resistance with the adaptive loop open came out negative, and the bench stopped with an error there. signoff does not count a run that gives no value as the fault being caught, so the bench now counts such a point as a failing point with its reason, and keeps going. Once the mirror was drawn and extracted in every bench, a patch of the schematic alone no longer reached the simulation, so the fault now sets 180 units of M8' in the schematic and in the layout script alike (its build is `make layout`). The mirror with 180 units still matches its schematic in LVS. In a scratch copy with the patch, `signoff sim signoff/ponar.toml model --corner tt` read a largest resistor-load gain of 10.58 and 10 failing points. The long PMOS row breaks two ring-corner rules (li.5, licon.7) in that copy, which the fault does not need.

## Open points

No row of the specification that the transistors carry is missed, with the three drawn blocks extracted, at the sign-off corners or at the crossings. These points are known:

- The steps from zero load and the zero-load line step miss the project's own rows written for the slew-enhancement path, which is not instantiated (Slew-enhancement path above). After the dip of the 0 to 10 mA step from zero load the output peaks at 1.207 V at tt and 1.203 V at ss_hot, within 9 mV of its level at 10 mA (1.6 V; a copy of benches/step_zero.sp with a maximum taken from 2.1 to 5 µs, `signoff sim signoff/ponar.toml step_zero --corner tt --at vdd=1.6 --at iload=10m` and the same at ss_hot, commit 84bfa64). With the path in place it read 1.423 V at ss_hot and 1.355 V at tt (from 3 to 5 µs), over the 1.32 V of the release and start-up rows.
- The output noise is 1.1 to 1.3 µV/√Hz at 1 kHz, and about half of its power is the flicker noise of the OTA's output mirrors M3 and M3' (`.noise` estimate, tt, `make datasheet`). No row judges it, and the clock and data recovery domain's own budget for it is not known here.
- The efficiency over mismatch is now a row (efficiency_mismatch, Efficiency over mismatch above), met at every corner with about 0.18 % of margin at ff_hot and ff_cold. Its largest part is B's spread from M4's 2.2 µm² of gate, 6 µA of input current (σ), which only a redrawn array could narrow.
- The undershoot at ss_hot has 3.1 mV left to its 150 mV limit with D = 0.9 and the drawn blocks (146.9 mV, `.ci/run` at commit 67d3b2c; 147.9 mV while the slew-enhancement path was in ponar_core, `signoff sim signoff/ponar.toml load_step --corner ss_hot --at vdd=1.6`). It was 135.6 mV before the blocks were drawn and D lowered.
- The model bench's Routh-Hurwitz sweep took about 220 s a corner until each point's AC runs held the nets between the blocks at its first solve (Sign-off time above). It now takes 45 to 79 s, still over the minute at ff_cold and ss_cold (72 to 79 s with six model runs at once on a quiet machine), and the bench at ss_cold 108 CPU-seconds for its three runs. It stands in signoff/pending for its time. The 27 first solves still step, and so does every solve of the dc, loop, psr and dropout benches.
- The sense-ratio row has no mismatch samples. With 300 samples at tt and 10 mA on the extracted array, B spreads from 95.5 to 113.2 with σ 2.9, `casc` with σ 10 mV and M4's drain offset with σ 9 mV (`signoff sim signoff/ponar_pass.toml sense --corner tt --samples 300`). Most of it is expected from M4, whose two units have 2.2 µm² of gate between them, and from TA's two 0.18 µm² units; the spread was not split further. The adaptive current and the efficiency move with it, and no row judges that either.
- M9 still runs near triode at ss_cold (0.21 V). In a trial with an ideal sink in its place it moved B by about 2 at 10 mA there (plain), which the sense-ratio row includes.
- The mismatch row takes, for each sample, whichever of the zero-load and full-load outputs lies farther from 1.2 V, because the row allows one value a sample, so its σ is wider than either load's own. With 30 samples the row also moves by several millivolts whenever a device is added anywhere, because the draws shift: an inert extra PMOS on vin moved it by 4.4 mV. The 300-sample figure (1.2229 V) is the better estimate of the margin.

### Attempts at D on ff_hot

Each line ran `signoff sim signoff/ponar.toml quiescent --corner ff_hot --at iload=10m`, `startup --corner ff_hot` and `--corner ss_cold --at iload=10m`, `load_step --corner ss_hot --at vdd=1.6`, and `loop --corner ss_cold --at iload=0` and `--corner ff_hot --at iload=10m`, on edited copies of `ip/ponar_abl.spice`. Lines 1 and 2 ran with `--schematic`, the others with the extracted array. The D and efficiency figures of line 5 come from copies of the quiescent deck with current probes (schematic), its undershoot and phase margins from the benches with the extracted array.

| # | change | efficiency ff_hot | D ff_hot / ss_cold | undershoot ss_hot | PM ss_cold 0 mA / ff_hot 10 mA |
|---|---|---|---|---|---|
| 0 | as before | 97.050 % | 1.107 / 0.759 | 132.5 mV | 54.0° / 61.9° |
| 1 | M6, M7 and M9 at L = 1 µm, W doubled | 97.071 % | 1.086 / 0.785 | 132.7 mV | 53.4° / 61.5° |
| 2 | cascode on M7, its drain 0.10 to 0.15 V below `sense` | 97.170 % | 1.022 / 0.757 | 133.8 mV | 54.3° / 62.4° |
| 3 | cascode with M7's drain matched to `sense`, start-up device 0.5/0.5 µm into M7's drain | 97.134 % | 1.042 / 0.758 | 134.9 mV | 54.0° / 62.3° |
| 4 | as 3, start-up device 0.42/4 µm into the bias (taken, then replaced by line 5) | 97.134 % | 1.042 / 0.758 | 135.0 mV | 54.0° / 62.3° |
| 5 | bias of the M7 cascode from the ibias diode, no start-up device, bias PMOS 2, 4, 6 and 10 µm at L = 1 µm (0.2 to 1 µA); 0.2 µA taken (failure 18) | 97.170, 97.158, 97.149, 97.133 % | 1.022, 1.030, 1.035, 1.043 / 0.757 | 134.5 mV (0.2 µA) | 54.03° / 62.46° (0.2 µA) |

Line 1 left most of M7's error in place and raised M9's current from 4.6 to 5.07 µA, which would move the nulling bias. Line 2 buys more efficiency for more undershoot, because the two trade through D at 1 mA. In line 3 the start-up device carried up to 80 % of M7's current at ff_hot and 1 mA. With the taken version the ss_cold start-up settles in 14.99 µs (14.64 µs before) and peaks at 1.1996 V, and the gain margin reads 26.5 dB at ss_cold and 0 mA and 19.0 dB at ff_hot and 10 mA (extracted). With `--schematic`, the enable bench reads 13.25 mV (ff_hot, 0.1 mA), the function bench 0.628 % (ss_hot), start-up settles at both loads on every corner with 1.264 V at most (ff_hot, 0 mA), and the model bench finds no Routh-Hurwitz failure at ff_hot and ss_cold, with the largest resistor-load adaptive-loop gain 0.687 and 0.7245 (0.720 before). The whole sign-off run with the change is in the results tables of the README and the datasheet.

## Stretch rows

The stretch rows gate nothing and are printed by every sign-off run. They now read 146.9 mV and 20.9 dB at ss_hot (three drawn blocks extracted, slew-enhancement path not instantiated, `.ci/run` at commit 67d3b2c), and read 147.9 mV and 20.9 dB with the path (`.ci/run` at commit c20717c). Before the amplifier and mirror were drawn they read 135.6 mV and 21.6 dB (`.ci/run` at commit fd58d30; 132.5 mV before failure 17, 135.0 mV before failure 18 and the slew-enhancement path). The extracted amplifier added about 3 mV of undershoot, and the mirror's lower D and longer M8 about 9 mV (Efficiency over mismatch). The path trips only after 40 to 80 mV at the pair and answers too late to shorten the 1 to 10 mA step. The attempts so far:

| row | attempt | figure | run |
|---|---|---|---|
| psr_stretch (28 dB) | CF 2 pF | 14.6 dB at ss_hot | first plain AC deck on vin, 10 mA, ss_hot |
| | CF 6 pF | 19.5 dB | same |
| | CF 20 pF | 21.5 dB | `signoff run` |
| | CM 2 pF, b 0.75 (sweep point 8) | 27.9 dB, but PM 38.1°, GM 9.6 dB and 96.81 % | `make sweep`, first netlists |
| undershoot_stretch (60 mV) | M7 = M6/10 | 124.5 mV at ss_hot | first plain load-step deck, ss_hot |
| | b = 1 | 91.6 mV, but GM 4.5 dB at ff_cold 1 mA | first plain load-step deck at ss_hot, loop bench at ff_cold |
| | CM 3 pF, tail 12 µA, 5 µm units (sweep point 16) | 119.8 mV | `make sweep`, first netlists |
| | slew-enhancement path (ponar_slew) | 135.6 mV at ss_hot | `.ci/run` at commit fd58d30 |
| | amplifier and mirror drawn, D = 0.9 with M8 at L = 1 | 147.9 mV at ss_hot | `.ci/run` at commit c20717c |
