* PONAR error amplifier: input offset with the gate held at the regulator's own voltage
.include ../ip/ponar_ota.spice

.param iload=0
.param vgate={iload > 5m ? vgate_full : vgate_zero}
.param iadaptive={iload > 5m ? itail_full : itail_zero}

* supply, enable, bias and reference
vsupply vin 0 {vdd}
venable en 0 {vdd-0.2}
ibias ibias 0 2u
vref ref_half 0 {vref_half}

* adaptive share of the tail, as the mirror feeds it at this load
itail vin tail {iadaptive}

* servo: the feedback input moves until the gate sits at its operating voltage
bfb fb_amp 0 v = v(ref_half) + {vgate} - v(gate)

xdut vin 0 ref_half fb_amp gate tail ibias en ponar_ota

.control
set num_threads=1
option numdgt=8
op
let offset_mv = 1000 * (v(fb_amp) - v(ref_half))
let gate_v = v(gate)
let tail_v = v(tail)
print gate_v tail_v
print offset_mv
.endc
.end
