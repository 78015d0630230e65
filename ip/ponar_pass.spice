* ponar_pass: pass device, 100:1 sense copy and drain-aligning cascode

.subckt ponar_pass vin gate vout sense casc
* unit 6/0.18, Mp 200 units, M4 2 units: B = 100
* W/L 6667 keeps Mp saturated at 10 mA, 0.4 V across it, on the ss corners
xmp vout gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 m=200 mult=200 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 dsense gate vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* M5 is 20 times TA at the same current density, so dsense follows vout
xm5 sense casc dsense dsense sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
.ends ponar_pass
