* PONAR load step from zero load: 0 to istep in 100 ns at 10 us, back to 0 in 100 ns at 35 us
.include ../../ip/ponar.spice

.param istep=10m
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

* load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 0 10u 0 10.1u {istep} 35u {istep} 35.1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vout)
tran 1n 60u 0 2n

let vout = v(vout)
wrdata load_step_zero_vout.txt vout

* settled levels and excursions, a cross-check of the datasheet script
meas tran vout_zero_v avg v(vout) from=9u to=10u
meas tran vout_loaded_v avg v(vout) from=34u to=35u
meas tran vout_released_v avg v(vout) from=59u to=60u
meas tran vout_low_v min v(vout) from=10u to=35u
meas tran vout_high_v max v(vout) from=35u to=60u
let dip_mv = (vout_zero_v - vout_low_v) * 1000
let release_overshoot_mv = (vout_high_v - vout_loaded_v) * 1000
print vout_zero_v
print vout_loaded_v
print vout_released_v
print dip_mv
print release_overshoot_mv
.endc
.end
