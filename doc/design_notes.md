# PONAR design notes

PONAR regulates 1.2 V from a 1.6 to 1.95 V input with a 200-unit PMOS pass device, a class-A current-mirror OTA that compares vout/4 with vref/2 at 0.3 V, and the adaptive-bias loop of "An Output-Capacitor-Free Adaptively Biased LDO Regulator with Robust Frequency Compensation in 0.13 µm CMOS for SoC Application" (Section II). The sense copy M4 returns I_pass/100 through M6, M7 and M8 to the OTA tail, so the amplifier's bandwidth grows with the load. The Miller capacitor CM reaches the output through RM in parallel with the triode PMOS TM, whose gate follows the replica TA, so the nulling resistor falls with load as 1/gmp does. These notes keep the reasoning behind the sizes, the sweep that chose the compensation, and every design failure met on the way, with its cause and fix.

Every figure here is from the schematic netlists. Unless a line says otherwise it was made by `signoff sim signoff/ponar.toml BENCH --corner CORNER` for one bench, or by `signoff run signoff/ponar.toml` for the table of all corners, and variants ran the same way on edited copies of `ip/`. Figures marked (plain) come from the first exploratory decks, which loaded the kit's process section directly with typical resistors and capacitors and had ideal sources on vin, vref and ibias; they guided the sizing and are not sign-off figures.

## Headroom with the device sheet

The device sheet (`make devices`, doc/device_sheet.md) was made before the stacks below were redone. It agrees with the plan within 60 mV: pfet_01v8 at ss_cold reads 0.96 V at L = 0.15 µm (the plan says 0.9 V) and 1.12 V at L = 0.5 µm, and nfet_01v8 at L = 1 µm reads 0.61 V. Where the stacks moved, the sheet and the assembled circuit were followed.

| stack at ss_cold, 1.6 V, 10 mA | from the sheet | assembled circuit (loop bench op) |
|---|---|---|
| pair source (tail): 0.3 V + Vsg of 200/0.25 µm at 0.07 µA/sq | 1.34 V | 1.30 V (plain) |
| room left for the fixed tail and M8' | 0.25 V | 0.29 V (plain) |
| Mp Vsd − Vdsat at 1.5 µA/sq, 0.4 V across it | 0.21 V (0.14 V at ss_hot) | 0.20 V |
| `casc` (TA gate) and TM gate | about 0.15 V | 0.23 V and 0.20 V |

The assembled column is the loop bench at 10 mA (`pass_margin_v`, `casc_v`, `tm_gate_v`) except where marked.

The plan put the tail near 1.25 V with 0.35 V to spare. With 0.29 V across it and 1.16 V across its diode M8, the short-channel M8' loses about 30 % of its current to drain-induced barrier lowering, so D is 0.71 at ss_cold (startup bench, `iab_ratio` 0.72). The row needs 0.5, and the main loop stays stable there (phase margin 57 degrees at zero load and 75 degrees at 10 mA, `signoff run`).

## Compensation sweep

CM, b, the fixed tail and the pass-device unit width were chosen together in one transistor-level sweep of 36 points (`make sweep`, generated table in doc/compensation_sweep.md). Each point ran the load step at ss_hot, the zero-load loop at ss_hot and ff_cold, the 1 mA loop at ff_cold, the quiescent bench at ff_hot and the rejection bench at ss_hot, on the present netlists with only those four sizes changed.

| choice | undershoot ss_hot | zero-load PM | GM ff_cold 1 mA | efficiency ff_hot | PSR ss_hot |
|---|---|---|---|---|---|
| CM 3 pF, b 0.5, 8 µA, 6 µm (chosen) | 126.0 mV | 55.7° | 14.1 dB | 97.08 % | 21.5 dB |
| CM 2 pF, same | 131.3 mV | 44.3° | 13.4 dB | 97.08 % | 24.6 dB |
| CM 4 pF, same | 124.8 mV | 65.0° | 14.3 dB | 97.08 % | 19.3 dB |
| CM 3 pF, tail 12 µA | 120.0 mV | 50.4° | 13.1 dB | 97.02 % | 21.9 dB |
| CM 3 pF, b 0.75 | 112.4 mV | 48.9° | 10.3 dB | 96.81 % | 24.9 dB |

b = 0.75 fails the efficiency at every point, and CM = 2 pF fails the zero-load phase margin. CM = 4 pF leaves 1.3 dB of rejection margin. The 12 µA tail gains 6 mV of undershoot for 5 degrees of phase margin and 0.06 % of efficiency, which is the one margin already thin, so the chosen point keeps 8 µA. The unit width moves the undershoot by a few millivolts only, and the sweep does not judge dropout or start-up, so the unit stays at 6 µm.

## Design failures

| # | seen | cause | fix | after |
|---|---|---|---|---|
| 1 | Loop at 1 mA with the first nuller (TM 100/0.15, TA 7.5/0.15, RA 20 kΩ): gain flat near 0 dB from 1 to 20 MHz, PM 43.7°, GM 8.5 dB at ff_cold | TM at zero drain voltage has a higher threshold than TA at Vds = Vsg (barrier lowering at L = 0.15 µm), so R'M stayed near RM: 13.7 kΩ at 1 mA against 2.2 kΩ wanted | TA to 2/0.15 (later 1/0.15), TM to 200/0.15, RA to 10 kΩ; M5 follows TA's density | with TA at 2/0.15: R'M 3.6 kΩ at 1 mA and 382 Ω at 10 mA (tt, plain); GM 11.8 dB at ff_cold 1 mA |
| 2 | Undershoot 148.5 mV at ss_hot (plain) | the adaptive tail lagged the step: the turn-round M7 at 1/20 of the sense current left the M8 node slow | M7 = M6/10, M8 and M8' at L = 0.35 µm | 124.5 mV (plain) |
| 3 | Input current 325 µA at 10 mA on ff_hot at 1.95 V, 96.9 % (plain) | M8' at L = 0.25 µm with 0.25 V more across it than its diode gave D = 1.15 | M8 and M8' at L = 0.35 µm, ratio 10 | 300 µA (plain); 97.08 % in `signoff run` |
| 4 | Zero-load output 1.2217 V at tt and 1.2347 V at ff_hot and 1.95 V (plain) | M3' sat at 1.27 V against 0.53 V on its diode; in weak inversion that adds 11 % to its current, so the pair needed 5 mV of input error. L = 2 µm mirrors removed only 0.4 mV of it and added 16 mV of undershoot | NMOS cascodes M11 and M11' on both output mirrors, biased by a replica stack of M2 and M11 | 1.2052 V (tt) and 1.2138 V (ff_hot), plain, before the pair change |
| 5 | Supply rejection 14.6 dB at 1 MHz, ss_hot (plain) | with CF = 2 pF the feedback factor is only 0.4 at 1 MHz | CF to 6 pF (19.5 dB, plain), then 20 pF | 21.5 dB worst |
| 6 | Start-up overshoot at zero load: 1.41 V at tt with CF = 2 pF, 1.46 V at ss_hot with CF = 6 pF | the OTA lifts the pass gate with only b times the 8 µA tail into about 5 pF while vin keeps rising | CF = 20 pF, whose current leads the rising output into fb_div, so the loop starts to close before vout reaches 1.2 V | 1.27 V worst (ff_hot) |
| 7 | Output σ of 9 mV at zero load (tt, 30 samples) | the pair was 100/0.18 µm, 18 µm² | pair 200/0.25 µm | 7.6 mV; the mismatch row is met at every corner, 1.2341 V worst against 1.236 V |
| 8 | GM 11.1 dB at ff_cold 1 mA after the changes above | R'M still above its optimum between 1 and 10 mA | TM to 300/0.15 µm | 14.1 dB; PM at ss_hot zero load 57.3° to 55.7°, undershoot 124.1 to 126.0 mV |

## Open points

No row of the specification that the transistors carry is missed on the schematic. These points are known and no row judges them:

- The 0 to 1 mA step of the function bench, 100 ns edge from zero load, dips by 349 mV at tt and 411 mV at ss_hot (`zero_load_step_mv`). At zero load the tail is 8 µA and the crossover 0.3 to 0.7 MHz, so the loop is slow to pick up the first milliampere. The slew-enhancement path of later work is the fix.
- At ss_cold, M9 sits at 0.20 V and carries 3.1 µA rather than 4.7 µA, so M5 runs denser than TA and M4's drain sits 0.1 V above vout. B is then 106 rather than 100.
- The mismatch row takes, for each sample, whichever of the zero-load and full-load outputs lies farther from 1.2 V, because the row allows one value a sample. The nominal outputs of the two loads lie 7.7 mV apart at ff_hot and 1.95 V (1.2074 V and 1.1998 V), so the σ of that mix is wider than either load's own (9.7 mV against 6.9 and 6.4 mV there).
- The efficiency margin is 0.075 % at ff_hot (7 µA). A turn-round at 1/20 gives 97.43 % there but 139 mV of undershoot at ss_hot, so it was not taken.

## Stretch rows

The stretch rows gate nothing and are printed by every sign-off run. The attempts so far:

| row | attempt | figure | run |
|---|---|---|---|
| psr_stretch (28 dB) | CF 2 pF | 14.6 dB at ss_hot | plain AC deck on vin, 10 mA, ss_hot |
| | CF 6 pF | 19.5 dB | same |
| | CF 20 pF | 21.5 dB | `signoff run` |
| | CM 2 pF, b 0.75 (sweep point 8) | 27.9 dB, but PM 38.1°, GM 9.6 dB and 96.81 % | `make sweep` |
| undershoot_stretch (60 mV) | M7 = M6/10 | 124.5 mV at ss_hot | plain load-step deck, ss_hot |
| | b = 1 | 91.6 mV, but GM 4.5 dB at ff_cold 1 mA | plain load-step deck at ss_hot, loop bench at ff_cold |
| | CM 3 pF, tail 12 µA, 5 µm units (sweep point 16) | 119.8 mV | `make sweep` |
