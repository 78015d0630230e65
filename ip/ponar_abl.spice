* ponar_abl: adaptive-bias mirror loop

.subckt ponar_abl vin vss sense tail i9 en
* sense diode, 100 uA at 10 mA
xm6 sense sense vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=60.8 ps=72.96

* turn-round M7 = M6/10 into the PMOS diode M8, 10 uA at 10 mA
* keeps the M8 node fast enough for the load step
xm7 n7 sense vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M7 cascode, same unit as M7
* It holds M7's drain within 30 mV of sense. Without it the M8 node sat 0.47 V above sense on
* ff_hot, and barrier lowering put 7.6 % into D. On ss_cold the M8 node is below sense and M7c
* sits in triode.
xm7c pdiode nb n7 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up of the cascode bias, which has no current until M8 conducts
* Below 1 nA from 1 mA up and 20 nA at zero load on ff_hot. L = 4 because it passes 0.23 uA
* there with en low.
xm7s pdiode pdiode nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias: about M8/10 into replicas of M7c and M6 at their current densities
* 0.5/0.5 passes about 1 uA at 10 mA (narrow-width gain)
xmr0 nb pdiode vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1 square at 1 uA, as M7c
xmr1 nb nb nx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1 square at 1 uA, as M6
xmr2 nx nx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

xm8 pdiode pdiode vin vin sky130_fd_pr__pfet_01v8 w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* M8' = 10 M8 returns I_sense to the tail (D = 1), weak inversion for headroom
* L = 0.35 keeps D near 1 at the high input
xm8a tail pdiode vin vin sky130_fd_pr__pfet_01v8 w=70 l=0.35 nf=10 ad=10.15 as=12.18 pd=84.2 ps=101.04

* enable low: M8 and M8' gates to vin, so the adaptive tail cannot hold the loop on
* 4/0.5 passes 28 uA at 0.1 V on ss_cold against M7's 10 uA at 10 mA, and leaks
* 23 pA at vin - 0.2 V on ff_hot against M7's 10 nA at zero load
xmen3 pdiode en vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nulling bias M9 = M6/20
xm9 i9 sense vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends ponar_abl
