* PONAR operating point seen by the error amplifier and the adaptive-bias mirror
.include ../../ip/ponar.spice

.param iload=0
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
iload vout 0 {iload}

.control
set num_threads=1
option numdgt=8
op
let gate_v = v(xdut.xcore.gate)
let tail_v = v(xdut.xcore.tail)
let ref_half_v = v(xdut.xcore.ref_half)
let adaptive_ua = 1e6 * @m.xdut.xcore.xabl.xm8a.msky130_fd_pr__pfet_01v8[id]
print gate_v tail_v ref_half_v adaptive_ua
.endc
.end
