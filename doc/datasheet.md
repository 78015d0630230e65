# PONAR: 1.2 V capacitor-free LDO for SKY130

PONAR regulates a 1.2 V rail from a 1.6 to 1.95 V input for loads of 0 to 10 mA, over −40 to 125 °C, with no capacitor of its own on the output. It is meant for the clock and data recovery domain of an optical-link transceiver, whose 100 pF of on-chip MIM capacitance is the only load capacitance it needs. The loop is the adaptively biased LDO with simple Miller compensation and an adaptive nulling resistor (SMCANR) of "An Output-Capacitor-Free Adaptively Biased LDO Regulator with Robust Frequency Compensation in 0.13 µm CMOS for SoC Application" (Han, Burger and Huang, Section II), built with nfet_01v8 and pfet_01v8. It holds at least 45° of phase margin from no load to full load at every corner.

Every figure below names the run that made it. "Extracted" means the drawn pass array, error amplifier and adaptive-bias mirror extracted from their layouts (capacitance only) with the nuller and the divider from their schematics, "model" means the Verilog-A loop of model/ponar.va with its parameters taken from that same netlist, and "estimate" marks a figure that rests on an assumption stated beside it.

## Block diagram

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

The OTA compares vout/4 with half of vref at 0.3 V and drives the gate of the PMOS pass device Mp, 200 units of 6/0.18 µm. The sense copy M4 (two units, so B = 100) carries I_pass/100 through the cascode M5, which holds M4's drain at the output voltage, into M6. M7, M8 and M8' return 0.9 of that current to the OTA's tail (D = 0.9), so the amplifier's bias, and with it the loop's bandwidth, follows the load on top of an 8 µA fixed tail. M9 feeds the replica TA and RA, which set the gate of the triode transistor TM, so the resistance in series with the 3 pF Miller capacitor CM falls roughly as 1/gmp and the compensating zero follows the output pole. A 20 pF feed-forward capacitor across the upper divider resistor makes the feedback factor close to 1 above a few hundred kilohertz.

The regulator has no slew-enhancement path. The path ponar_slew, kept in ip/, compares ref_half with fb in two small pairs of its own and kicks the pass gate down, or pulls it up and shunts vout, when a fast excursion trips one of them. At light load its two sides fired in turn for good after en returned or a line step, in some corners and mismatch samples even after ten attempts to bound them, so it is not instantiated (design notes, Slew-enhancement path).

## Pins

| pin | direction | description |
|---|---|---|
| vin | supply | 1.6 to 1.95 V |
| vout | output | 1.2 V, 0 to 10 mA, with 100 pF on the rail |
| vss | ground | |
| vref | input | 0.6 V reference into the 120 kΩ halver (about 102 kΩ at the low resistor corner). Its source resistance must be 200 Ω or less, which costs at most 0.2 % (2.3 mV) at the output; every bench drives it through 200 Ω |
| ibias | input | 2 µA drawn out of the pin to vss. The pin is a PMOS diode on vin, so this current counts in the quiescent current |
| en | input | high at vin − 0.2 V or above. Low (0.2 V or below) ties the pass gate to vin and turns off the fixed and the adaptive tail |

## Operating conditions

| quantity | min | typical | max | note |
|---|---|---|---|---|
| input vin | 1.6 V | 1.8 V | 1.95 V | |
| load current | 0 | | 10 mA | the adaptive loop and the stability check cover up to 11 mA |
| temperature | −40 °C | 27 °C | 125 °C | |
| output capacitance | | 100 pF | | cap_mim_m3_1 on the rail, part of the supplied domain. Only this value, with the kit's capacitor corners, is covered |
| vref | | 0.6 V | | source resistance 200 Ω or less |
| ibias | | 2 µA | | |
| input slope at start-up | | 10 µs ramp | | as the start-up rows run it |

## Results at every corner

The corners are tt (1.8 V, 27 °C), ss_cold (1.6 V, −40 °C), ss_hot (1.6 V, 125 °C), ff_cold (1.95 V, −40 °C) and ff_hot (1.95 V, 125 °C), with high resistors and capacitors on the slow corners and low ones on the fast corners. The rows from `enable_off` to `efficiency_mismatch` are the project's own: `enable_off` judges the output with en low and `enable_return` the output over the last 10 µs of the 25 µs after en returns, and the six rows after them were written for the slew-enhancement path, which is not instantiated, so `slew_idle_na` has no devices to read. The sense ratio comes from the drawn array's own configuration, which simulates the array alone with a servo on its gate.

<!-- results: generated by scripts/datasheet_results.py (make datasheet), do not edit -->

From `signoff run signoff/ponar.toml` (SIGNOFF OPEN, report written 2026-12-26 01:39 UTC), `signoff run signoff/ponar_pass.toml` (SIGNOFF PASS, report written 2026-12-26 01:23 UTC), `signoff run signoff/ponar_ota.toml` (SIGNOFF PASS, report written 2026-12-26 01:46 UTC), `signoff run signoff/ponar_abl.toml` (SIGNOFF PASS, report written 2026-12-26 01:44 UTC), read from build/signoff/NAME/spec/values.csv when this table was generated at commit d8ee078. Each cell is the value nearest the limit at that corner over the row's loads and supplies (and, for the mismatch rows, their 3σ bounds over 30 samples). The regulator's transistor rows simulate the extracted pass array, error amplifier and adaptive-bias mirror with the nuller and the divider from their schematics, which signoff's own table calls "schematic". The amplifier's and the mirror's own rows simulate that block alone, extracted, at the regulator's operating point of each corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| function_typical | ≤ 3 % | 0.162 |  |  |  |  | extracted pass array, amplifier and mirror | met |
| function | ≤ 3 % | 0.162 | 0.572 | 0.643 | 0.162 | 0.235 | extracted pass array, amplifier and mirror | met |
| phase_margin | ≥ 45 deg | 54.0 | 52.3 | 53.2 | 55.8 | 56.5 | extracted pass array, amplifier and mirror | met |
| gain_margin | ≥ 10 dB | 19.5 | 20.7 | 19.4 | 16.6 | 17.3 | extracted pass array, amplifier and mirror | met |
| undershoot | ≤ 150 mV | 110.1 | 88.4 | 146.9 | 82.7 | 142.0 | extracted pass array, amplifier and mirror | met |
| undershoot_stretch | ≤ 60 mV | 110.1 | 88.4 | 146.9 | 82.7 | 142.0 | extracted pass array, amplifier and mirror | missed (stretch, gates nothing) |
| vout_accuracy | 1.164 to 1.236 V | 1.1984 to 1.1984 | 1.1984 to 1.2008 | 1.2016 to 1.2017 | 1.1981 to 1.1990 | 1.2023 to 1.2028 | extracted pass array, amplifier and mirror | met |
| vout_mismatch | 1.164 to 1.236 V | 1.1780 to 1.2221 | 1.1777 to 1.2236 | 1.1792 to 1.2227 | 1.1771 to 1.2224 | 1.1785 to 1.2249 | extracted pass array, amplifier and mirror | met |
| dropout | ≤ 300 mV | 90.5 | 128.0 | 87.1 | 89.4 | 70.3 | extracted pass array, amplifier and mirror | met |
| psr | ≥ 18 dB | 23.3 | 23.1 | 20.9 | 25.6 | 22.7 | extracted pass array, amplifier and mirror | met |
| psr_stretch | ≥ 28 dB | 23.3 | 23.1 | 20.9 | 25.6 | 22.7 | extracted pass array, amplifier and mirror | missed (stretch, gates nothing) |
| efficiency | ≥ 97 % | 97.420 | 97.580 | 97.441 | 97.425 | 97.362 | extracted pass array, amplifier and mirror | met |
| quiescent_current | ≤ 90 uA | 26.1 |  |  |  |  | extracted pass array, amplifier and mirror | met |
| startup_settle | ≤ 20 us | 11.4 | 14.6 | 13.4 | 10.4 | 11.2 | extracted pass array, amplifier and mirror | met |
| startup_overshoot | ≤ 1.32 V | 1.2135 | 1.2008 | 1.2015 | 1.2342 | 1.2657 | extracted pass array, amplifier and mirror | met |
| startup_adaptive | ≥ 0.5 | 0.851 | 0.760 | 0.847 | 0.845 | 0.879 | extracted pass array, amplifier and mirror | met |
| model_agreement | ≤ 5 deg | 2.83 | 2.86 | 1.86 | 2.49 | 3.19 | model, parameters from the extracted pass array, amplifier and mirror | met |
| routh_hurwitz | ≤ 0 | 0 | 0 | 0 | 0 | 0 | model, parameters from the extracted pass array, amplifier and mirror | met |
| enable_off | ≤ 50 mV | 2.8 | 5.8 | 6.5 | 1.2 | 13.2 | extracted pass array, amplifier and mirror | met |
| enable_return | ≤ 3 % | 0.170 | 0.282 | 0.400 | 0.165 | 0.109 | extracted pass array, amplifier and mirror | met |
| step_zero_dip | ≤ 200 mV | 744.7 | 593.4 | 935.4 | 558.4 | 915.6 | extracted pass array, amplifier and mirror | missed |
| step_zero_small_dip | ≤ 100 mV | 369.7 | 298.9 | 450.5 | 277.8 | 458.8 | extracted pass array, amplifier and mirror | missed |
| release_peak | ≤ 1.32 V | 1.4284 | 1.3879 | 1.4839 | 1.3808 | 1.4826 | extracted pass array, amplifier and mirror | missed |
| step_ringing | ≤ 5 mV | 4.3 | 3.9 | 23.3 | 1.5 | 8.4 | extracted pass array, amplifier and mirror | missed |
| line_step | ≤ 60 mV | 143.2 | 152.8 | 129.9 | 167.8 | 140.9 | extracted pass array, amplifier and mirror | missed |
| line_step_settle | ≤ 5 us | 3.6 | 3.9 | 4.1 | 3.0 | 2.9 | extracted pass array, amplifier and mirror | met |
| slew_idle_na | ≤ 10 nA |  |  |  |  |  | extracted pass array, amplifier and mirror | not measured, pending |
| efficiency_mismatch | ≥ 97 % | 97.226 | 97.388 | 97.285 | 97.196 | 97.191 | extracted pass array, amplifier and mirror | met |
| sense_ratio | 95 to 105 | 101.056 to 101.710 | 102.366 to 102.543 | 100.118 to 101.176 | 103.099 to 103.327 | 97.977 to 100.399 | extracted array | met |
| ota_offset | -7 to 7 mV | -4.8 to 4.9 | -4.9 to 5.4 | -4.6 to 4.7 | -5.1 to 5.3 | -4.5 to 5.1 | extracted amplifier alone | met |
| abl_ratio | 0.5 to 1.2 | 0.689 to 1.117 | 0.607 to 1.072 | 0.738 to 1.082 | 0.644 to 1.153 | 0.740 to 1.091 | extracted mirror alone | met |

<!-- results end -->

## Typical performance

The tables behind these plots, with the command line of every run, are in doc/datasheet_runs.md (transistors, generated by scripts/datasheet.py) and doc/datasheet_model.md (model, generated by scripts/model_sweeps.py). Both are remade by `make datasheet`.

### Loop gain

![Loop gain and phase at 0, 0.1, 1 and 10 mA](datasheet_loop_gain.png)

Return ratio of the main loop at the probe between fb_div and fb_amp, tt, extracted (loop bench). The crossover moves from about 0.5 MHz at no load to about 14 MHz at 10 mA as the adaptive tail and gmp grow, and the phase margin is lowest at no load. Between 1 and 10 mA the model agrees with the transistors within 3.2° of phase margin at every corner (the model_agreement row above).

### Load step

![1 to 10 mA load step and release in 100 ns](datasheet_load_step.png)

1 to 10 mA and back in 100 ns with 100 pF on the output, at 1.6 V, at tt and at ss_hot, the worst corner of the undershoot row (extracted).

### Start-up

![Start-up at 0 and 10 mA](datasheet_startup.png)

Input ramped from 0 to 1.8 V in 10 µs with vref, ibias and en present, at tt, with a resistive load that draws 0 or 10 mA at 1.2 V (extracted, start-up bench).

### Supply rejection

![Supply rejection from 1 kHz to 100 MHz](datasheet_psr.png)

From 1 kHz to 100 MHz at 0, 1 and 10 mA, tt. The solid curves are the model, the dashed ones the extracted transistors. Rejection rests on loop gain, so it is weakest at light load, where the crossover is low. At 1 and 10 mA the model and the transistors agree within about 1 dB over the whole range. At no load the model reads up to 9 dB more rejection below 500 kHz and more above 20 MHz, so the transistor curve is the one to use there. The row is judged at 1 MHz and 10 mA on the transistors.

### Line and load regulation

![Line regulation](datasheet_line.png)

![Load regulation](datasheet_load.png)

Line regulation from 1.6 to 1.95 V at 0, 1 and 10 mA, and load regulation from 0 to 11 mA at 1.8 V, tt. The model gives the slopes (its DC supply gain, and its DC output impedance at 18 loads, integrated), around the transistors' output at 1.8 V and at no load. The dashed curves are DC sweeps of the extracted transistors in the same run. The model's line slopes are 0.21 to 0.32 mV/V against the transistors' 0.14 to 0.24 mV/V, and its output falls by 2.3 mV from 0 to 10 mA against the transistors' 1.9 mV.

### Output noise

![Output noise density](datasheet_noise.png)

Output noise density at 0, 1 and 10 mA, tt, an estimate from `.noise` with every block from its schematic, because the shares below are read by device name. It is about 1.1 to 1.3 µV/√Hz at 1 kHz, and 110 to 140 µV rms from 10 Hz to 100 kHz. About half of the noise power comes from the OTA's output mirrors M3 and M3', mostly as flicker noise. The poly resistors make noise in ngspice: one 30 kΩ divider unit contributes about 24 µV rms, and switching its noise off lowers the total by the same amount in quadrature. The values and the check are in doc/datasheet_runs.md. Supply, reference and bias noise are not included beyond the bench's own source resistors.

### Load steps from zero load and line steps

![Load steps from zero load](datasheet_zero_step.png)

From zero load the loop is slow (tail 8 µA, crossover about 0.5 MHz), so a step out of zero load dips far more than the judged 1 to 10 mA step. The regulator has no slew-enhancement path, and the project's own rows for these steps are missed and stand in signoff/pending: a 0 to 10 mA step in 100 ns at 1.6 V dips 558 to 935 mV (200 mV aim), a 0 to 1 mA step 278 to 459 mV (100 mV aim), and the release from 10 mA to zero peaks at 1.381 to 1.484 V (1.32 V aim), the worst at ss_hot except the 0 to 1 mA dip, worst at ff_hot (extracted, the sign-off run of the results table). After the release the output comes down from its peak through the divider's 10 µA alone, so from 5 µs after the edge it still moves by 23.3 mV at ss_hot and 8.4 mV at ff_hot, over the 5 mV of the step_ringing row (same run). Once the pass gate has caught up, the 0 to 10 mA step peaks at 1.207 V at tt and 1.203 V at ss_hot, within 9 mV of its level at 10 mA (1.6 V; a copy of the step_zero bench with a maximum taken from 2.1 to 5 µs, `signoff sim signoff/ponar.toml step_zero --corner tt --at vdd=1.6 --at iload=10m` and the same at ss_hot, commit 84bfa64). A domain that switches on from zero load must tolerate the dip or keep a minimum load. doc/datasheet_runs.md has the waveforms' table at the input of each corner.

![Line step](datasheet_line_step.png)

An input step from 1.6 to 1.95 V in 100 ns moves the output by 130 to 168 mV at zero load and by 37 to 56 mV at 10 mA, and the output is back within 1 % by 4.1 µs (extracted, the sign-off run of the results table). The zero-load figure misses the project's 60 mV row.

## Loop model

model/ponar.va carries the paper's small-signal loop (gm1, ro3, CAB, gmp, Ro, K, R'M, CM, CL and β) with the divider as drawn, a supply path (ro3, CAB and Ro return to vin), and one lag pole for the OTA's mirrors, which the paper neglects but which costs about 20° at PONAR's crossover. The model bench takes every parameter from the extracted netlist at the corner and load it runs at, including K from a return-ratio run of the adaptive loop, and compares the model's phase margin with the transistors' at 1 and 10 mA. The same bench checks the Routh-Hurwitz sign condition of the closed loop from 0 to 11 mA with the current sink and with a 1.2 V/iload resistor, and fails any point whose adaptive-loop gain exceeds 0.8. The adaptive-loop gain stays below 0.13 with the sink and reaches 0.74 with the resistor (ss_cold) in the sign-off run of the results table, so K stays positive everywhere. doc/design_notes.md gives the extraction tests, the figures at each corner and the attempts.

## Area

| block | basis | area |
|---|---|---|
| ponar_pass | drawn layout, signoff's area figure | 1772.4 µm² (48.7 × 36.4 µm) |
| ponar_ota | drawn layout, signoff's area figure | 4113.0 µm² (37.7 × 109.0 µm) |
| ponar_abl | drawn layout, signoff's area figure | 505.9 µm² |
| ponar_nuller | estimate, gates, poly resistors and MIM | 1745 µm² |
| ponar_divider | estimate, poly resistors and MIM | 13914 µm² |

The drawn figures are from `signoff run signoff/BLOCK.toml` for each drawn block, and the estimates are device areas summed from the netlists in ip/ by scripts/datasheet.py, without wiring, spacing, wells or guard rings (doc/datasheet_runs.md).

| ponar_pass | ponar_ota | ponar_abl |
|---|---|---|
| ![ponar_pass layout](ponar_pass_layout.png) | ![ponar_ota layout](ponar_ota_layout.png) | ![ponar_abl layout](ponar_abl_layout.png) | 12521 µm² of the estimate is MIM capacitance (CF alone is 10000 µm²), which sits between metal 3 and metal 4 and can be placed over the devices. The 100 pF on the rail belongs to the supplied domain and is not counted.

## Changes from the published design

The published figures are those of Section III of the paper.

| item | published design | PONAR | why |
|---|---|---|---|
| process and supply | 0.13 µm CMOS, 1.4 to 1.5 V input | SKY130, 1.6 to 1.95 V input, −40 to 125 °C | the transceiver's kit and rail |
| comparison voltage | not stated | 0.3 V: the divider taps vout/4 and a poly halver brings vref to 0.3 V | a PMOS pair comparing at 0.6 V has no headroom for its tail at ss_cold and 1.6 V, where pfet_01v8 needs about 1 V of Vsg |
| input pair | not stated | PMOS 400/0.25 µm with its well on the tail | headroom, and the offset budget of the accuracy row |
| pass device | sized for 200 mV of dropout | 200 units of 6/0.18 µm (W/L 6667) in a common-centroid array with 148 dummies | stays saturated at 10 mA with 0.4 V across it on the slow corners; smaller devices fall into triode and lose gmp |
| output mirror ratio b and CM | not stated | b = 0.5, CM 3 pF | chosen in one transistor sweep against undershoot, zero-load phase margin, efficiency and rejection |
| fixed tail | 20 µA | 8 µA | the current efficiency row at 10 mA and the quiescent current |
| turn-round of the adaptive loop | M6 to M7 with ratio D | M7 = M6/10 into M8, and M8' = 9·M8 in 1.25/1 µm units, so D = 0.9 | the turn-round carries a tenth of the sense current, which helps efficiency, and is still fast enough for the load step. D = 0.9 keeps the efficiency at 10 mA above 97 % with 3σ of mismatch |
| output cascodes | none | NMOS cascodes on both output mirrors, biased by a replica stack | zero-load accuracy: without them M3' sat at 1.27 V against 0.53 V on its diode |
| flip mirror | not stated | 80/2 µm | zero-load accuracy at ff_hot; it puts a mirror pole near the crossover, which the model carries as a lag pole |
| feed-forward capacitor CF | present, value not stated | 20 pF | supply rejection at 1 MHz and the start-up overshoot |
| nulling resistor | RM with TM in triode | RM 50 kΩ, TM 360/0.18 µm, TA two 1/0.18 µm units (the unit of M5) | R'M near (1 + CL/CM)/gmp from 1 to 10 mA, and TA matches M5 so that M4's drain follows the output |
| adaptive-loop gain K | changes sign between 10 and 11 mA (Fig. 3) | between 1.03 and 1.17 with a current sink, up to 3.7 with a resistive load, never negative | M8' returns the sense current to the common tail, so it reaches the gate only through the difference between the OTA's halves |
| enable | none | en pin: pass gate, both tails, flip mirror and the adaptive mirror to vin | the domain is switched off under load |
| slew enhancement | none | none; ponar_slew, dip and rise detectors on the loop error, is in ip/ but not instantiated | its two sides fired in turn for good at light load |
| phase margin at 10 mA | 74° | 62.8° at tt, 61.6° worst (loop bench, extracted) | the OTA's mirror pole (see flip mirror) |
| crossover at 10 mA | 59 MHz | about 14 MHz at tt | CM 3 pF and b = 0.5 for undershoot and rejection with an 8 µA tail |
| undershoot, 1 to 10 mA in 100 ns | 30.3 mV | 110.1 mV at tt, 146.9 mV worst | lower crossover; within the 150 mV row, not the 60 mV stretch row |
| rejection at 1 MHz, 10 mA | 29.9 dB | 23.3 dB at tt, 20.9 dB worst | lower crossover; within the 18 dB row, not the 28 dB stretch row |
| current efficiency at 10 mA | 98.2 % | 97.42 % at tt, 97.36 % worst, 97.19 % at mean − 3σ | sense and adaptive currents at B = 100 and D = 0.9, with the 8 µA tail |

The PONAR figures in the last five lines are from the sign-off run of the results table above (extracted).
