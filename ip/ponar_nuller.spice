* ponar_nuller: Miller capacitor with adaptive nulling resistor

.subckt ponar_nuller gate vout casc i9
* CM 3 pF sets the 10 mA crossover for supply rejection
xcm gate mid sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 mult=1 m=1

* RM 50 kohm puts the zero-load zero above the output pole, on an nwell at vout
xrm mid vout vout sky130_fd_pr__res_high_po w=1 l=152.7 mult=1 m=1

* TM in triode across RM, its gate from TA and RA
* 300/0.15 gives R'M near (1 + CL/CM)/gmp from 1 to 10 mA
xtm mid i9 vout vout sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=348 ps=371.2

* TA replica: source on vout, 0.6 uA/sq at 4 uA
xta casc casc vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra casc i9 vout sky130_fd_pr__res_high_po w=1 l=29.6 mult=1 m=1
.ends ponar_nuller
