* PONAR input current and current efficiency from one settled transient
.include ../ip/ponar.spice

.param iload=10m
.param rsupply=0.5
.param rref=200
.csparam load={iload}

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
iload vout 0 {iload}

.control
set num_threads=1
option numdgt=8
save i(vsupply) v(vout)

* From the operating point that gmin stepping finds, the input current and the output stay within
* 0.05 uA and 0.05 mV of their values at 40 us from the first step on, at every corner and both
* loads. The window starts 2 us in as a margin.
tran 10n 5u 0 50n

* settled input current, the bias pin's included
meas tran supply_current avg i(vsupply) from=2u to=5u
meas tran vout_v avg v(vout) from=2u to=5u
let input_current = -supply_current
let iq_ua = (input_current - load) * 1e6
let efficiency_pct = 100 * load / input_current
print iq_ua
print efficiency_pct

* a run that has not settled is void, since a failed operating point silently becomes a transient one
meas tran vout_low min v(vout) from=2u to=5u
meas tran vout_high max v(vout) from=2u to=5u
let drift_mv = (vout_high - vout_low) * 1000
echo settled window moves by $&drift_mv mV
if drift_mv gt 0.1
  echo error: the output moves by more than 0.1 mV in the settled window
end
.endc
.end
