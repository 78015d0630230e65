* PONAR load step from true zero load: 0 to iload in 100 ns at 2 us, back to 0 at 12 us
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

* load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 pwl(0 0 2u 0 2.1u {iload} 12u {iload} 12.1u 0)

.control
set num_threads=1
option numdgt=8
save v(vout)
tran 1n 22u 0 10n

* settled levels before each edge
meas tran vout_zero_v avg v(vout) from=1u to=2u
meas tran vout_loaded_v avg v(vout) from=11u to=12u

* excursions after each edge
meas tran vout_low_v min v(vout) from=2u to=12u
meas tran release_peak_v max v(vout) from=12u to=22u
let dip_mv = (vout_zero_v - vout_low_v) * 1000

* ringing: peak to peak from 5 us after each edge to the next
meas tran loaded_high max v(vout) from=7.1u to=12u
meas tran loaded_low min v(vout) from=7.1u to=12u
meas tran released_high max v(vout) from=17.1u to=22u
meas tran released_low min v(vout) from=17.1u to=22u
let ringing_loaded_mv = (loaded_high - loaded_low) * 1000
let ringing_released_mv = (released_high - released_low) * 1000
let ringing_mv = max(ringing_loaded_mv, ringing_released_mv)
print vout_zero_v
print vout_loaded_v
print dip_mv
print release_peak_v
print ringing_loaded_mv
print ringing_released_mv
print ringing_mv
.endc
.end
