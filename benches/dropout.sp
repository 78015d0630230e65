* PONAR dropout: supply swept down from vdd to 1.25 V
.include ../ip/ponar.spice

.param iload=10m
.param rsupply=0.5
.param rref=200
.csparam vstart={vdd}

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
save v(vin) v(vout)
dc vsupply $&vstart 1.25 -1m

* threshold 2% below the regulated output
let vout = v(vout)
let headroom = v(vin) - v(vout)
let vout_regulated_v = vout[0]
let threshold = 0.98 * vout_regulated_v
let points = length(vout)
let last = points - 1
let headroom_end_mv = headroom[last] * 1000
print vout_regulated_v
print headroom_end_mv

* first point below the threshold
let index = 1
while index lt points
  if vout[index] lt threshold
    break
  end
  let index = index + 1
end

* no 2% drop in the sweep: report 1 V to fail the row rather than pass unmeasured
if index ge points
  echo "note: the output stays within 2% down to 1.25 V, dropout not measured"
  let dropout_mv = 1000
else
  let before = index - 1
  let fraction = (vout[before] - threshold) / (vout[before] - vout[index])
  let dropout_mv = (headroom[before] + fraction * (headroom[index] - headroom[before])) * 1000
end
print dropout_mv
.endc
.end
