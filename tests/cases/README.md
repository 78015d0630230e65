# Test inputs

Small files in ngspice's `wrdata` layout (`wr_singlescale`, `wr_vecnames`), computed with numpy from a closed form rather than simulated, so that the readers' tests have an exact answer.

| file | contents |
|---|---|
| rc_lowpass_ac.txt | complex `vout` = 1/(1 + jf/1 kHz) and `vin` = 1, at 11 frequencies from 10 Hz to 1 MHz, two per decade |
| rc_step_tran.txt | `vout` = 1 − exp(−t/1 µs), 21 points from 0 to 10 µs |
