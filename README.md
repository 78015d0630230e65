# PONAR

PONAR is a capacitor-free low-dropout regulator for SKY130 that supplies 1.2 V at 0 to 10 mA to the clock and data recovery domain of an optical-link transceiver, from a 1.6 to 1.95 V input and over -40 to 125 C. Its only output capacitor is the 100 pF of cap_mim_m3_1 on the supplied rail. The loop is the adaptively biased LDO with simple Miller compensation and an adaptive nulling resistor (SMCANR) of "An Output-Capacitor-Free Adaptively Biased LDO Regulator with Robust Frequency Compensation in 0.13 µm CMOS for SoC Application" (Han, Burger and Huang, Section II), built with nfet_01v8 and pfet_01v8 and held to 45 degrees of phase margin from no load to full load.

```
 vref ──► ponar_divider ──ref_half──► ponar_ota ──gate──────► ponar_pass ──► vout
              ▲     │                  ▲   ▲                  │ (Mp, M4, M5)
              │     └──fb (vout/4)─────┘   │ tail             │ sense
              │                            │                  ▼
              │                        ponar_abl ◄────────────┘
              │                        (M6, M7, M8, M8', M9)
              │                            │ i9
              │                            ▼
            vout ◄──── ponar_nuller (CM, RM ∥ TM, TA, RA) ◄──── gate
```

The sense copy M4 carries I_pass/100 through the cascode M5 into M6, and M8' returns the same current to the OTA tail, so the amplifier's bandwidth follows the load. M9 biases the replica TA, which sets the gate of the triode nulling transistor TM, so the resistance in series with CM falls roughly as 1/gmp. The sizes and their reasons are beside each device in `ip/`, and doc/design_notes.md explains them.

## Pins

| pin | direction | meaning |
|---|---|---|
| vin | supply | 1.6 to 1.95 V |
| vout | output | 1.2 V, 0 to 10 mA, with 100 pF on the rail |
| vss | ground | |
| vref | input | 0.6 V reference. It drives the 120 kΩ halver (about 102 kΩ at the low resistor corner), so its source resistance must be 200 Ω or less, which costs at most 0.2 % (2.3 mV) at the output. Every bench drives it through 200 Ω |
| ibias | input | 2 µA drawn out of the pin to vss. The pin is a PMOS diode on vin, so the current counts in the quiescent current |
| en | input | high at vin − 0.2 V or above; low at 0.2 V or below ties the pass gate to vin and turns off the amplifier's tails |

## Results

Every row of the specification, from one `signoff run signoff/ponar.toml` on the schematic netlists of all five blocks. The typical column is the tt corner (1.8 V, 27 C) and the worst column is the worst over the five corners and, for the mismatch row, over 30 fixed-seed samples at each corner. No layout is extracted yet.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| function_typical: output error, enable and load sequence | ≤ 3 % | 0.21 % | | met |
| function | ≤ 3 % | 0.21 % | 0.62 % (ff_hot) | met |
| phase_margin at 0, 0.1, 1, 10 mA | ≥ 45° | 57.7° (0 mA) | 55.7° (ss_hot, 0 mA) | met |
| gain_margin at 0, 0.1, 1, 10 mA | ≥ 10 dB | 21.4 dB (10 mA) | 14.1 dB (ff_cold, 1 mA) | met |
| undershoot, 1 to 10 mA in 100 ns at 1.6 V | ≤ 150 mV | 94.4 mV | 126.0 mV (ss_hot) | met |
| undershoot_stretch | ≤ 60 mV | 94.4 mV | 126.0 mV (ss_hot) | missed, stretch |
| vout_accuracy at 0 and 10 mA, 1.6 and 1.95 V | 1.164 to 1.236 V | 1.2028 V | 1.2074 V (ff_hot) | met |
| vout_mismatch, mean ± 3σ | 1.164 to 1.236 V | 1.1751 to 1.2278 V | 1.2341 V (ff_hot) | met |
| dropout at 10 mA | ≤ 300 mV | 92.4 mV | 131.2 mV (ss_cold) | met |
| psr at 1 MHz, 10 mA | ≥ 18 dB | 23.8 dB | 21.5 dB (ss_hot) | met |
| psr_stretch | ≥ 28 dB | 23.8 dB | 21.5 dB (ss_hot) | missed, stretch |
| efficiency at 10 mA | ≥ 97 % | 97.38 % | 97.08 % (ff_hot) | met |
| quiescent_current at 0 mA, tt only | ≤ 90 µA | 25.8 µA | | met |
| startup_settle, 10 µs ramp, 0 and 10 mA | ≤ 20 µs | 11.5 µs | 14.8 µs (ss_cold, 0 mA) | met |
| startup_overshoot | ≤ 1.32 V | 1.210 V | 1.270 V (ff_hot, 0 mA) | met |
| startup_adaptive, I_AB over I_pass/100 | ≥ 0.5 | 0.90 | 0.72 (ss_cold) | met |
| model_agreement | ≤ 5° | | | not built |
| routh_hurwitz | 0 | | | not built |

signoff/pending lists what is not built or not met, with the reason, and CI prints it on every run.

## Running it

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, control, pytest and matplotlib, and the sign-off command `signoff`, which is installed on the project's machines and judges every row at every corner. Only a last line of SIGNOFF PASS from `signoff run` is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | runs every bench once at the typical corner and prints its figures |
| `make check` | the project's tests, then `signoff run` on every configuration in signoff/, then signoff/pending |
| `make devices` | the device sheet at the five corners, written to doc/device_sheet.md |
| `make sweep` | the compensation sweep of doc/compensation_sweep.md, a few minutes |

One bench at one corner runs with `signoff sim signoff/ponar.toml BENCH --corner tt`. CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit for each block, `ponar_core` with the wire loads, and the top cell `ponar` |
| `benches/` | the ngspice benches named by the rows, and the device-sheet deck |
| `scripts/` | loop-gain, start-up, device-sheet and sweep scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, plan review, device sheet and sweep table |
| `tests/` | tests of the measurement scripts |
