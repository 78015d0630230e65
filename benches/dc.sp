* PONAR DC output at zero and full load
.include ../ip/ponar.spice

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

* load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 {iload}

.control
set num_threads=1
option numdgt=8

* both load ends, whatever iload the row sets
alter iload dc=0
op
let vout_zero_v = v(vout)
alter iload dc=10m
op
let vout_full_v = v(vout)
let vout_zero_v = op1.vout_zero_v
print vout_zero_v
print vout_full_v

* the end farther from 1.2 V
if abs(vout_zero_v - 1.2) gt abs(vout_full_v - 1.2)
  let vout_v = vout_zero_v
else
  let vout_v = vout_full_v
end
print vout_v
.endc
.end
