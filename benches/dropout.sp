* PONAR dropout: supply stepped down from vdd to 1.25 V, the 2% point found coarse to fine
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

* coarse sweep in steps of about 50 mV, ending at 1.25 V
* Under the kit's HSPICE compatibility mode ngspice solves every point of a dc sweep from scratch,
* with gmin stepping, so the search takes 50, 5 and 1 mV steps in place of one 1 mV sweep.
let coarse_count = ceil((vstart - 1.25) / 50m - 1e-6)
let coarse_step = -(vstart - 1.25) / coarse_count
dc vsupply $&vstart 1.25 $&coarse_step
set coarse = $curplot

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

  * bracket of the crossing
  let before = index - 1
  let supply_high = vstart + before * coarse_step
  let supply_low = supply_high + coarse_step
  let vout_high = vout[before]
  let vout_low = vout[index]
  let headroom_high = headroom[before]
  let headroom_low = headroom[index]

  * narrow it with 5 mV and then 1 mV steps inside
  foreach step 5m 1m
    let sweep_start = supply_high - $step
    let sweep_stop = supply_low + $step / 2
    dc vsupply $&sweep_start $&sweep_stop -$step
    set fine = $curplot
    setplot $coarse
    let fine_vout = {$fine}.v(vout)
    let fine_headroom = {$fine}.v(vin) - fine_vout
    let fine_points = length(fine_vout)
    let index = 0
    while index lt fine_points
      if fine_vout[index] lt threshold
        break
      end
      let index = index + 1
    end
    if index lt fine_points
      let supply_low = sweep_start - index * $step
      let vout_low = fine_vout[index]
      let headroom_low = fine_headroom[index]
    end
    if index gt 0
      let before = index - 1
      let supply_high = sweep_start - before * $step
      let vout_high = fine_vout[before]
      let headroom_high = fine_headroom[before]
    end
  end

  let fraction = (vout_high - threshold) / (vout_high - vout_low)
  let dropout_mv = (headroom_high + fraction * (headroom_low - headroom_high)) * 1000
end
print dropout_mv
.endc
.end
