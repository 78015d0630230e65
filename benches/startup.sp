* PONAR start-up from a 10 us input ramp
.include ../ip/ponar.spice

.param iload=10m
.param rsupply=0.5
.param rref=200

* resistive load, nearly open at zero load
.param rload={1.2/max(iload, 1e-9)}
.csparam load_resistance={rload}

* input ramp, reference, bias and enable present from the start
vsupply supply 0 pwl(0 0 10u {vdd})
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
rload vout 0 {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vout) i(v.xdut.vadaptive)
* The settling time and the peak stop moving 24 us after the ramp starts (ss_cold, zero load),
* so the run ends 6 us later. The settling script measures against the record's last value.
tran 10n 30u 0 20n

* output for the settling script
let vout = v(vout)
wrdata startup_vout.txt vout

* adaptive tail current against I_load/100
* vadaptive is the 0 V source that scripts/startup_bench.py puts in the wire from the mirror's
* tail pin to the amplifier's, so the drawn mirror's current is read without a device name.
let tail_current = i(v.xdut.vadaptive)
let expected_current = v(vout) / load_resistance / 100
meas tran tail_average avg tail_current from=25u to=30u
meas tran expected_average avg expected_current from=25u to=30u
let iab_ratio = tail_average / expected_average
print iab_ratio
.endc
.end
