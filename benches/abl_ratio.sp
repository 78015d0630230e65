* PONAR adaptive-bias mirror: ratio D of tail current to sense current
.include ../ip/ponar_abl.spice

.param isense=100u
.param vtail={isense > 50u ? vtail_full : vtail_low}
.csparam sense_current={isense}

* supply, enable and bias
vsupply vin 0 {vdd}
venable en 0 {vdd-0.2}
ibias ibias 0 2u
xmb0 ibias ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* sense current in, tail held where the regulator holds it
* M9's drain sits at 0.5 V, which D does not see.
isense vin sense {isense}
vtail tail 0 {vtail}
vnull i9 0 0.5

xdut vin 0 sense tail i9 en ibias ponar_abl

.control
set num_threads=1
option numdgt=8
op
let abl_ratio = i(vtail) / sense_current
let tail_v = v(tail)
let sense_v = v(sense)
print tail_v sense_v
print abl_ratio
.endc
.end
