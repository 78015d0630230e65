* PONAR line step: input 1.6 to 1.95 V in 100 ns at 2 us, back to 1.6 V at 17 us
.include ../ip/ponar.spice

.param iload=10m
.param rsupply=0.5
.param rref=200
.param vlow=1.6
.param vhigh=1.95

* input steps, en following vin - 0.2 V
vsupply supply 0 pwl(0 {vlow} 2u {vlow} 2.1u {vhigh} 17u {vhigh} 17.1u {vlow})
rsupply supply vin {rsupply}
vrefsrc refsrc 0 0.6
rrefsrc refsrc vref {rref}
ibias ibias 0 2u
ribias ibias 0 10meg
venable ensrc 0 pwl(0 {vlow-0.2} 2u {vlow-0.2} 2.1u {vhigh-0.2} 17u {vhigh-0.2} 17.1u {vlow-0.2})
renable ensrc en 1k

xdut vin vout 0 vref ibias en ponar

* load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 {iload}

.control
set num_threads=1
option numdgt=8
save v(vout)
tran 2n 32u 0 10n

* settled levels before each edge and at the end of each window
meas tran before_up_v avg v(vout) from=1u to=2u
meas tran before_down_v avg v(vout) from=16u to=17u
meas tran after_down_v avg v(vout) from=31u to=32u

* largest excursion from the level before each edge
meas tran up_high max v(vout) from=2u to=17u
meas tran up_low min v(vout) from=2u to=17u
meas tran down_high max v(vout) from=17u to=32u
meas tran down_low min v(vout) from=17u to=32u
let up_mv = max(up_high - before_up_v, before_up_v - up_low) * 1000
let down_mv = max(down_high - before_down_v, before_down_v - down_low) * 1000
let line_step_mv = max(up_mv, down_mv)

* settling: last time outside 1 % of the level the output settles to after each edge
* A window that never leaves the band reads 0.
let outside_up = (abs(v(vout) - before_down_v) gt 0.01 * before_down_v) * (time ge 2u) * (time lt 17u)
let outside_down = (abs(v(vout) - after_down_v) gt 0.01 * after_down_v) * (time ge 17u)
let up_settle_us = max(vecmax(outside_up * time) - 2u, 0) * 1e6
let down_settle_us = max(vecmax(outside_down * time) - 17u, 0) * 1e6
let line_settle_us = max(up_settle_us, down_settle_us)
print up_mv
print down_mv
print line_step_mv
print up_settle_us
print down_settle_us
print line_settle_us
.endc
.end
