* PONAR load step: 1 to 10 mA and back in 100 ns
.include ../ip/ponar.spice

.param iload=10m
.param rsupply=0.5
.param rref=200

* supply, reference, bias and enable
vsupply supply 0 {vdd}
rsupply supply vin {rsupply}
vrefsrc refsrc 0 0.6
rrefsrc refsrc vref {rref}
ibias ibias 0 2u
ribias ibias 0 10meg
venable ensrc 0 {vdd-0.2}
renable ensrc en 1k

xdut vin vout 0 vref ibias en ponar

* load steps from 1 mA to iload at 10 us and back at 20 us
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 1m 10u 1m 10.1u {iload} 20u {iload} 20.1u 1m)

.control
set num_threads=1
option numdgt=8
save v(vout)
tran 1n 30u 0 5n

* settled levels before each edge
meas tran vout_1ma_v avg v(vout) from=9u to=10u
meas tran vout_full_v avg v(vout) from=19u to=20u
meas tran vout_return_v avg v(vout) from=29u to=30u

* excursions after each edge
meas tran vout_min_v min v(vout) from=10u to=15u
meas tran vout_max_v max v(vout) from=20u to=25u
let undershoot_mv = (vout_1ma_v - vout_min_v) * 1000
let overshoot_mv = (vout_max_v - vout_full_v) * 1000
print vout_1ma_v
print vout_full_v
print vout_return_v
print undershoot_mv
print overshoot_mv
.endc
.end
