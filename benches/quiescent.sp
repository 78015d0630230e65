* PONAR input current, current efficiency and slew-path idle from one settled transient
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
save i(vsupply) v(vout) @m.xdut.xcore.xslew.xmo_dn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xslew.xmo_up.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xslew.xmo_sh.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xslew.xce.msky130_fd_pr__nfet_01v8[id]

* From the operating point that gmin stepping finds, the input current, the output and the slew
* path's currents stay within 0.05 uA, 0.05 mV and 0.005 nA of their values at 40 us from the
* first step on, at every corner and both loads. The window starts 2 us in as a margin.
tran 10n 5u 0 50n

* settled input current, the bias pin's included
meas tran supply_current avg i(vsupply) from=2u to=5u
meas tran vout_v avg v(vout) from=2u to=5u
let input_current = -supply_current
let iq_ua = (input_current - load) * 1e6
let efficiency_pct = 100 * load / input_current
print iq_ua
print efficiency_pct

* largest current of each slew-path output device
let dn = abs(@m.xdut.xcore.xslew.xmo_dn.msky130_fd_pr__nfet_01v8[id])
let up = abs(@m.xdut.xcore.xslew.xmo_up.msky130_fd_pr__pfet_01v8[id])
let sh = abs(@m.xdut.xcore.xslew.xmo_sh.msky130_fd_pr__nfet_01v8[id])
let cl = abs(@m.xdut.xcore.xslew.xce.msky130_fd_pr__nfet_01v8[id])
meas tran dn_max max dn from=2u to=5u
meas tran up_max max up from=2u to=5u
meas tran sh_max max sh from=2u to=5u
meas tran cl_max max cl from=2u to=5u
let dn_na = dn_max * 1e9
let up_na = up_max * 1e9
let sh_na = sh_max * 1e9
let cl_na = cl_max * 1e9
let slew_idle_na = max(max(dn_na, up_na), max(sh_na, cl_na))
print dn_na
print up_na
print sh_na
print cl_na
print slew_idle_na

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
