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

* load steps from 1 mA to iload at 2 us and back at 12 us
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 1m 2u 1m 2.1u {iload} 12u {iload} 12.1u 1m)

.control
set num_threads=1
option numdgt=8
save v(vout)
tran 1n 22u 0 5n

* settled levels before each edge
* The output holds its operating point to 0.05 mV from the first step, so the first edge needs
* no more than the 1 us window and 1 us of margin. The later levels move until 9.5 us after their edge.
meas tran vout_1ma_v avg v(vout) from=1u to=2u
meas tran vout_full_v avg v(vout) from=11u to=12u
meas tran vout_return_v avg v(vout) from=21u to=22u

* excursions after each edge
meas tran vout_min_v min v(vout) from=2u to=7u
meas tran vout_max_v max v(vout) from=12u to=17u
let undershoot_mv = (vout_1ma_v - vout_min_v) * 1000
let overshoot_mv = (vout_max_v - vout_full_v) * 1000
print vout_1ma_v
print vout_full_v
print vout_return_v
print undershoot_mv
print overshoot_mv
.endc
.end
