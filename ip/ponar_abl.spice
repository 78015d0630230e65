* ponar_abl: adaptive-bias mirror loop

.subckt ponar_abl vin vss sense tail i9 en ibias
* sense diode, 100 uA at 10 mA
xm6 sense sense vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=20 ad=7.25 as=7.975 pd=55.8 ps=61.38

* turn-round M7 = M6/10 into the PMOS diode M8, 10 uA at 10 mA
* keeps the M8 node fast enough for the load step
xm7 n7 sense vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* M7 cascode, same unit as M7
* It holds M7's drain 0.10 to 0.15 V below sense at 10 mA. With its drain on the M8 node, 0.47 V
* above sense on ff_hot, barrier lowering put 7.6 % into D. On ss_cold the M8 node is below sense
* and M7c sits in triode.
xm7c pdiode nb n7 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* cascode bias: ibias/10 into replicas of M7c and M6
* Taken from the ibias diode, so it has no zero-current state and turns off with en low. The
* replicas run at a fifth of M7's density at 10 mA. That sets M7's drain below sense, and the
* current M7 loses there offsets most of what the drain voltage of M8' adds to D.
xmr0 nb ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1 nb nb nx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 nx nx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* M8 diode, two 1.25/1 units
* At 7/0.35, in weak inversion, its mismatch gave D a sigma of 6 to 9 % and most of the
* efficiency spread at 10 mA. The same area at W/L = 2.5 runs nearer strong inversion, where a
* threshold step moves the current less than half as much. More area slowed the M8 node and the
* 1 to 10 mA step.
xm8 pdiode pdiode vin vin sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16

* M8' = 9 M8 returns 0.9 I_sense to the tail
* D = 0.9 keeps the efficiency at 10 mA above 97 % with 3 sigma of mismatch on ff_hot, where
* the sense ratio alone spreads the input current by 6 uA (sigma). L = 1 holds the PMOS share
* of D within 0.85 to 0.90 over the corners, where barrier lowering at L = 0.35 gave 0.83 to 1.11.
xm8a tail pdiode vin vin sky130_fd_pr__pfet_01v8 w=22.5 l=1 nf=18 ad=3.263 as=3.625 pd=27.72 ps=30.8

* enable low: M8 and M8' gates to vin, so the adaptive tail cannot hold the loop on
* 4/0.5 passes 28 uA at 0.1 V on ss_cold against M7's 10 uA at 10 mA, and leaks
* 23 pA at vin - 0.2 V on ff_hot against M7's 10 nA at zero load
xmen3 pdiode en vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nulling bias M9 = M6/20
xm9 i9 sense vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends ponar_abl
