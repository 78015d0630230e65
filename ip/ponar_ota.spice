* ponar_ota: class-A current-mirror OTA, PMOS pair at 0.3 V

.subckt ponar_ota vin vss ref_half fb_amp gate tail ibias en
* bias diode on the ibias pin and the fixed tail, 2 uA to 8 uA
xmb0 ibias ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xmb1 tail ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xmb2 tail ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xmb3 tail ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xmb4 tail ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* input pair, well on the tail, 0.07 uA/sq at 55 uA for headroom at ss_cold
* 50 um2 each for offset
* ref_half on M1 and fb_amp on M1' set the loop polarity
xm1 d1 ref_half tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=20 ad=29 as=31.9 pd=232 ps=255.2
xm1b d1b fb_amp tail tail sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=20 ad=29 as=31.9 pd=232 ps=255.2

* NMOS loads, two units each, L = 1 for matching
xm2a d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=1 nf=2 ad=3.99 as=7.98 pd=29.08 ps=58.16
xm2b d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=1 nf=2 ad=3.99 as=7.98 pd=29.08 ps=58.16
xm2c d1b d1b vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=1 nf=2 ad=3.99 as=7.98 pd=29.08 ps=58.16
xm2d d1b d1b vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=1 nf=2 ad=3.99 as=7.98 pd=29.08 ps=58.16

* output mirrors, one unit each: b = 0.5
xm3 sflip d1 vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=1 nf=2 ad=3.99 as=7.98 pd=29.08 ps=58.16
xm3b sgate d1b vss vss sky130_fd_pr__nfet_01v8 w=27.5 l=1 nf=2 ad=3.99 as=7.98 pd=29.08 ps=58.16

* output cascodes hold both mirror drains near the diodes' Vds
xm11 dflip vcas sflip vss sky130_fd_pr__nfet_01v8 w=27.5 l=0.5 nf=2 ad=3.99 as=7.98 pd=29.08 ps=58.16
xm11b gate vcas sgate vss sky130_fd_pr__nfet_01v8 w=27.5 l=0.5 nf=2 ad=3.99 as=7.98 pd=29.08 ps=58.16

* cascode bias: replicas of M2 and M11 stacked at 1 uA
xmb5 vcas ibias vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc0 vcas vcas cmid vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 nf=1 ad=3.92 as=3.92 pd=27.58 ps=27.58
xmc1 cmid cmid vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* flip mirror, long L for gain
xm10 dflip dflip vin vin sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xm10b gate dflip vin vin sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* enable low: pass gate, tail bias and flip mirror to vin
* 1/1 um keeps the pull-up off at vin - 0.2 V on ff_hot
xmen0 gate en vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen1 ibias en vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmen2 dflip en vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ponar_ota
