* PONAR slew path idle: largest current of an output device, settled transient of 15 us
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
iload vout 0 {iload}

.control
set num_threads=1
option numdgt=8
save v(vout) @m.xdut.xcore.xslew.xmo_dn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xslew.xmo_up.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xslew.xmo_sh.msky130_fd_pr__nfet_01v8[id]
tran 10n 15u 0 50n

* output devices over the last 5 us
let dn = abs(@m.xdut.xcore.xslew.xmo_dn.msky130_fd_pr__nfet_01v8[id])
let up = abs(@m.xdut.xcore.xslew.xmo_up.msky130_fd_pr__pfet_01v8[id])
let sh = abs(@m.xdut.xcore.xslew.xmo_sh.msky130_fd_pr__nfet_01v8[id])
meas tran dn_max max dn from=10u to=15u
meas tran up_max max up from=10u to=15u
meas tran sh_max max sh from=10u to=15u
meas tran vout_v avg v(vout) from=10u to=15u
let dn_na = dn_max * 1e9
let up_na = up_max * 1e9
let sh_na = sh_max * 1e9
let slew_idle_na = max(max(dn_na, up_na), sh_na)
print vout_v
print dn_na
print up_na
print sh_na
print slew_idle_na
.endc
.end
