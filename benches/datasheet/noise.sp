* PONAR output noise density, 10 Hz to 100 MHz
.include ../../ip/ponar.spice

.param iload=1m
.param rsupply=0.5
.param rref=200

* supply, reference, bias and enable
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin {rsupply}
vrefsrc refsrc 0 0.6
rrefsrc refsrc vref {rref}
ibias ibias 0 2u
ribias ibias 0 10meg
venable ensrc 0 {vdd-0.2}
renable ensrc en 1k

xdut vin vout 0 vref ibias en ponar

* load, a noiseless current sink
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* one summary point a frequency keeps each device's contribution
noise v(vout) vsupply dec 20 10 100meg 1
setplot noise1
let onoise_v = onoise_spectrum
wrdata noise_vout.txt onoise_v

* totals over the sweep, ngspice's own integration
setplot noise2
let total_noise_v = onoise_total

* poly resistors: bottom divider unit, one halver unit, RM and RA of the nuller (body and head)
let divider_unit_noise_v = sqrt(onoise_total_r.xdut.xcore.xdiv.xrf2.rbody^2 + onoise_total_r.xdut.xcore.xdiv.xrf2.rhead^2)
let halver_unit_noise_v = sqrt(onoise_total_r.xdut.xcore.xdiv.xrh1.rbody^2 + onoise_total_r.xdut.xcore.xdiv.xrh1.rhead^2)
let rm_noise_v = sqrt(onoise_total_r.xdut.xcore.xnull.xrm.rbody^2 + onoise_total_r.xdut.xcore.xnull.xrm.rhead^2)
let ra_noise_v = sqrt(onoise_total_r.xdut.xcore.xnull.xra.rbody^2 + onoise_total_r.xdut.xcore.xnull.xra.rhead^2)
print total_noise_v divider_unit_noise_v halver_unit_noise_v rm_noise_v ra_noise_v

* OTA output mirrors M3 and M3', and their flicker part
let mirror_noise_v = sqrt(onoise_total.m.xdut.xcore.xota.xm3.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xcore.xota.xm3b.msky130_fd_pr__nfet_01v8^2)
let mirror_flicker_v = sqrt(onoise_total.m.xdut.xcore.xota.xm3.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xdut.xcore.xota.xm3b.msky130_fd_pr__nfet_01v8.1overf^2)
print mirror_noise_v mirror_flicker_v

* the same sweep with the bottom divider unit noiseless
alter @r.xdut.xcore.xdiv.xrf2.rbody[noisy]=0
alter @r.xdut.xcore.xdiv.xrf2.rhead[noisy]=0
noise v(vout) vsupply dec 20 10 100meg
let quiet_divider_noise_v = onoise_total
let divider_unit_removed_v = sqrt(noise2.total_noise_v^2 - quiet_divider_noise_v^2)
print quiet_divider_noise_v divider_unit_removed_v
.endc
.end
