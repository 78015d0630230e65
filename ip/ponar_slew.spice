* ponar_slew: slew-enhancement path, dip and rise detectors on the loop error

.subckt ponar_slew vin vss vout gate ibias en ref_half fb_amp
* dip side
* bias from the ibias diode, 0.1 to 0.15 uA into nb
xmb nb ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* detector tail, 0.4 to 0.6 uA
xmt s ibias vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* detector pair, wells on s
xmr r ref_half s s sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmd d fb_amp s s sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* reservoir on the tail, about 1 pF
* It holds s through a fast dip, so that xmd can draw several times the tail current from it.
xcs vss s vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* threshold: d sinks 2.5 times the ref_half side
* d rises once fb_amp is 40 to 60 mV below ref_half (static, ss_cold to ff_hot)
xnr1 r r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 r r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 d r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 d r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns3 d r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns4 d r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns5 d r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive switch and its bounded source
* The capacitor on lim passes the first charge at the switch's own current, and xlim then
* bounds the sustained current, so one dip gets a limited charge.
xsw p d lim vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclim lim vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
xlim lim nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* turn-round mirror into the vss side
* xpb keeps about 20 nA in the diode, so p rests near its threshold and not at vin.
* xqb sinks up to 0.2 uA from q, so q rests within a millivolt of vss.
xpd p p vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo q p vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb p nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb q nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=4.58 ps=6.87

* gate pull-down, 20 times the diode
* One finger: at L = 0.15 four fingers leak 6.7 nA at Vgs = 0 on ff_hot, one finger 0.33 nA
xmdd q q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo_dn gate q vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=1 ad=4.87 as=4.87 pd=34.38 ps=34.38

* rise side
* bias from the ibias diode, in units of 1/3 um
* The narrow unit carries several times its W/L share of the 20/1 diode's 2 uA, so the tail
* and the sink are set as counts of one unit, 70 to 100 nA each. A 10 % error in the sink
* moves the threshold by about 12 mV.
xrt rtail ibias vin vin sky130_fd_pr__pfet_01v8 w=8 l=3 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xrc rsink ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=3 nf=2 ad=0.29 as=0.435 pd=2.58 ps=3.87
xrsd rsink rsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.435 pd=2.58 ps=3.87

* detector pair, well on the tail, weak inversion
* The fb side is twice as wide and carries two thirds of the tail at balance.
xra rdet ref_half rtail rtail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=5.16 ps=9.16
xrb vss fb_amp rtail rtail sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=10.32 ps=13.48

* sink on the ref side, five eighths of the tail
* rdet rises once the ref side carries 5/8 of the tail, ln 3.3 times n UT above balance.
xrsk rdet rsink vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=5 ad=0.725 as=0.87 pd=6.45 ps=7.74

* pull-up bound after a dip kick
* For about half a microsecond after each dip kick, xce lets xcl hold the pass gate down to vg0,
* the zero-load gate level of a replica of Mp. Without it, a pull-up right after a kick at light
* load lifts the gate far past the load's own point, the output sags, and the two sides keep
* firing in turn.

* kick detector: a copy of the turn-round diode against a sink of ten times its rest current
* The copy is minimum size, because every femtofarad on p delays the dip kick.
xlk kick p vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb kick rsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlh kick renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold timer: blkb recharges through about 10 nA
xlq blkb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp blkb ibias vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip blk blkb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin blk blkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* zero-load level: 14 units of Mp at its zero-load density, about 0.65 uA
* At ss_cold and 1.6 V the stack runs out of headroom, vg0 sits 0.13 V above the zero-load gate
* and the bound is looser there.
xgr vg0 vg0 vin vin sky130_fd_pr__pfet_01v8 w=84 l=0.18 nf=14 ad=12.18 as=13.92 pd=92.12 ps=105.28
xcr vcl vcl vg0 vin sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb vcl rsink vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* en low holds vcl at vin, so the clamp stays off whatever the hold timer drifts to
xvh vcl en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp, 24 times its replica xcr, and its switch
xcl pcd vcl gate vin sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=6 ad=3.48 as=4.64 pd=27.48 ps=36.64
xce pcd blk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* class-B driver, off while rdet rests near vss
xrd rup rdet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* regeneration into rdet, held to about 50 nA by rf1 so that the detector turns off near balance
xrf1 rfb ibias vin vin sky130_fd_pr__pfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrf2 rdet rup rfb vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vin-side diode and the gate pull-up, 1:2
xrp rup rup vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_up gate rup vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shunt from vout, 1:20 from its own diode
xrs rsh rup vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn rsh rsh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ratio-set dead zones: 20 nA on rup and about 20 nA on rsh absorb the driver's leakage
xrbu rup ibias vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbs rsh rsink vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo_sh vout rsh vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9

* enable low holds the driver and the shunt gate at vss
* The tail and the reference go with the bias, but rdet would then float.
xrei renb en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xren renb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrh1 rdet renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrh2 rsh renb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ponar_slew
