* PONAR supply rejection
.include ../ip/ponar.spice

.param iload=10m
.param rsupply=0.5
.param rref=200

* supply with the AC drive, reference, bias and enable
vsupply supply 0 dc {vdd} ac 1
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
save v(supply) v(vout)
ac dec 20 1k 100meg

* rejection in dB, positive when the output moves less than the supply
let rejection = -db(v(vout) / v(supply))
meas ac psr_10k_db find rejection at=10k
meas ac psr_100k_db find rejection at=100k
meas ac psr_db find rejection at=1meg
.endc
.end
