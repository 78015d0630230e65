* ponar_abl: adaptive-bias mirror loop

.subckt ponar_abl vin vss sense tail i9 en ibias
* sense diode, 100 uA at 10 mA
xm6 sense sense vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=60.8 ps=72.96

* turn-round M7 = M6/10 into the PMOS diode M8, 10 uA at 10 mA
* keeps the M8 node fast enough for the load step
xm7 n7 sense vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M7 cascode, same unit as M7
* It holds M7's drain 0.10 to 0.15 V below sense at 10 mA. With its drain on the M8 node, 0.47 V
* above sense on ff_hot, barrier lowering put 7.6 % into D. On ss_cold the M8 node is below sense
* and M7c sits in triode.
xm7c pdiode nb n7 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias: ibias/10 into replicas of M7c and M6
* Taken from the ibias diode, so it has no zero-current state and turns off with en low. The
* replicas run at a fifth of M7's density at 10 mA. That sets M7's drain below sense, and the
* current M7 loses there offsets most of what the drain voltage of M8' adds to D.
xmr0 nb ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1 nb nb nx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
