* PONAR enable: off for 10 us under a resistive load, then on again
.include ../ip/ponar.spice

.param iload=10m
.param rsupply=0.5
.param rref=200

* resistive load, nearly open at zero load
.param rload={1.2/max(iload, 1e-9)}

* enable timing
* The output holds its operating point from the first step, so the disable comes after 2 us. The
* 25 us after the rising edge leave a 10 us window for the return row after the slowest
* settling, 10.7 us at ss_hot and 0.1 mA.
.param en_fall=2u
.param en_rise=12.1u
.param edge=100n
.csparam en_rise={en_rise}

* supply, reference and bias
vsupply supply 0 {vdd}
rsupply supply vin {rsupply}
vrefsrc refsrc 0 0.6
rrefsrc refsrc vref {rref}
ibias ibias 0 2u
ribias ibias 0 10meg

* enable high, low from 2.1 to 12.1 us, high again
venable ensrc 0 pwl(0 {vdd-0.2} {en_fall} {vdd-0.2} {en_fall+edge} 0 {en_rise} 0 {en_rise+edge} {vdd-0.2})
renable ensrc en 1k

xdut vin vout 0 vref ibias en ponar

* load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
rload vout 0 {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vout)
tran 10n 37.1u 0 50n

* settled disabled window, the last 2 us before the rising edge
meas tran vout_off_max max v(vout) from=10u to=12.1u
let vout_off_mv = vout_off_max * 1000
print vout_off_mv

* output error after en returns, the last 10 us of the record
meas tran return_high max v(vout) from=27.1u to=37.1u
meas tran return_low min v(vout) from=27.1u to=37.1u
let return_error_pct = max(abs(return_high - 1.2), abs(return_low - 1.2)) / 1.2 * 100
print return_error_pct

* output for the settling script, time counted from the rising edge
* wrdata always writes the plot's own scale, so the shifted time goes into a new plot as its scale.
let vout_record = v(vout)
let time_record = time - en_rise
setplot new
let time = tran1.time_record
let vout = tran1.vout_record
setscale time
wrdata enable_vout.txt vout
.endc
.end
