* bias_ref: constant-gm beta-multiplier reference with start-up and power-down
.subckt bias_ref en iref vdda vss

* enable inverter
* l=0.5 keeps its off leakage well below the power-down budget at 85 C.
Xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nmos pair, 1:8
* Unit 2/1, M2 is eight repeated units. K = 8 rather than 4 raises the drop on R,
* which makes iref less sensitive to the pair's offset. l=1 keeps the gate area on vn
* small, so the loop settles quickly after the kick.
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2a vp vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2b vp vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2c vp vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2d vp vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2e vp vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2f vp vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2g vp vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2h vp vn vr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current-setting resistor
* About 12 kohm, sized for 10 uA at tt. iref goes roughly as 1/R^1.5 here, so a 1%
* change of l moves it by about 1.5%.
XR vr vss vss sky130_fd_pr__res_high_po w=1.41 l=52

* pmos mirror and output
* The mirror sets most of the mismatch of iref (about 4% sigma at tt). 6/1.5 is the
* largest that keeps the start-up at ss_cold near 25 ns, since these gates load vp.
* Source-gate drop is 1.22 to 1.35 V, which leaves M2 at least 0.2 V and M5 0.7 V
* above saturation at 1.7 V and -40 C. M5 sources iref 1:1.
XM3 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5 iref vp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* start-up kick
* S3 copies M1, so st falls as soon as the reference carries more than the 0.4 to
* 0.8 uA that S2 sources, and until then S1 pulls vp down. st rests at vdda through
* power-down, so S1 is already on when en rises. A wider S1 gains under a nanosecond,
* because the loop's own settling after the kick sets the start-up time.
XS1 vp st sx vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1en sx en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 st vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
XPup vp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPdn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_ref
