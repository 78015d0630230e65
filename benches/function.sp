* PONAR function: enable, then 0, 1 and 10 mA
.include ../ip/ponar.spice

.param rsupply=0.5
.param rref=200

* supply, reference and bias
vsupply supply 0 {vdd}
rsupply supply vin {rsupply}
vrefsrc refsrc 0 0.6
rrefsrc refsrc vref {rref}
ibias ibias 0 2u
ribias ibias 0 10meg

* enable rises at 2 us
venable ensrc 0 pwl(0 0 2u 0 2.1u {vdd-0.2})
renable ensrc en 1k

xdut vin vout 0 vref ibias en ponar

* load sequence
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 0 20u 0 20.1u 1m 38u 1m 38.1u 10m)

.control
set num_threads=1
option numdgt=8
save v(vout)
tran 5n 56u 0 20n

* settled windows
* At the ss corners the output is still settling in the zero-load window, so that segment keeps
* its length. The loaded figures stop moving 16 us after their edges, and the segments end 2 us later.
meas tran high_0ma max v(vout) from=15u to=20u
meas tran low_0ma min v(vout) from=15u to=20u
meas tran high_1ma max v(vout) from=33u to=38u
meas tran low_1ma min v(vout) from=33u to=38u
meas tran high_10ma max v(vout) from=51u to=56u
meas tran low_10ma min v(vout) from=51u to=56u

* dip on the step from zero load, no row
meas tran step_min_v min v(vout) from=20u to=25u
let zero_load_step_mv = ((high_0ma + low_0ma) / 2 - step_min_v) * 1000

* error against 1.2 V
let error_0ma_pct = max(abs(high_0ma - 1.2), abs(low_0ma - 1.2)) / 1.2 * 100
let error_1ma_pct = max(abs(high_1ma - 1.2), abs(low_1ma - 1.2)) / 1.2 * 100
let error_10ma_pct = max(abs(high_10ma - 1.2), abs(low_10ma - 1.2)) / 1.2 * 100
let vout_error_pct = max(error_0ma_pct, max(error_1ma_pct, error_10ma_pct))
print error_0ma_pct
print error_1ma_pct
print error_10ma_pct
print vout_error_pct
print zero_load_step_mv
.endc
.end
