* mode_mirror: mode currents of the LNA from the reference, with enable and fast charge
.subckt mode_mirror iref en_a hi_a fast vg vca vcb vbf vdda vss

* Pmos unit is a 2 um by 0.5 um finger at 5 uA. Nmos replicas keep the
* 5 um fingers of the devices they copy, so the current density matches.

* Control inverters
xienp enb en_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xienn enb en_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xihip hib hi_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xihin hib hi_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifp fastb fast vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xifn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference input and turn-around
* iref (about 10 uA) lands on an l = 1 diode, mirrored 1:1 into the pmos diode.
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* pgate kick while fast is high
* Every burst starts with pgate at vdda and its whole gate load (about 1.2 pF)
* to pull down. From iref alone that took 70 ns at ss_cold, most of the fast
* window. While fast is high, Rk sinks about seven times iref from pgate and
* a diode seven times MP0 takes it, so pgate lands near its final value within
* about 10 ns, before the reference is even up.
xmkn pk fast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrk pgate pk vss sky130_fd_pr__res_high_po w=1 l=27.8
xmpk pgk pgate vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=14 ad=4.06 as=4.64 pd=36.12 ps=41.28
xspk pgate fastb pgk vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Off state
* en_a low lifts pgate to vdda and grounds iref and every output, so each burst
* starts from the rails.
xmpoff pgate en_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnoff iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgoff vg enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaoff vca enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfoff vbf enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcb also grounds in low mode, which turns stage B off at its cascode.
xmboff vcb hib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vg leg: cascoded replica of stage A
* 35 uA into 10 um of 5 um fingers copies M1a (360 um, 1.26 mA) at 1:36. The
* replica's own cascode holds its drain where M1a's sits, because at l = 0.15
* drain-induced barrier lowering would otherwise cost M1a a third of its current.
xpg vg pgate vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmrgc vg vca xr vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrg xr vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* vca leg: cascode replica over 0.3 V
* M2a copy at 1:36 above 8.6 kohm, so M1a keeps about 0.3 V across it.
xpa vca pgate vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.9 pd=18.32 ps=22.9
xmra vca vca ra vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xra ra vss vss sky130_fd_pr__res_high_po w=1 l=24.4

* vcb leg: own copy, enabled by hi_a
* A separate leg keeps vca untouched when stage B turns on.
xpb pb pgate vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsb vcb hib pb vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb vcb vcb rb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrrb rb vss vss sky130_fd_pr__res_high_po w=1 l=24.4

* vbf leg: follower sink at 40:1
* 25 uA always (1 mA in the sink) and 25 uA more in high mode (2 mA).
xpf0 vbf pgate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xpf1 pf1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
xsf1 vbf hib pf1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrf vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Fast-charge legs
* While fast is high each leg gets four times its current into four times its
* replica width, so the node is driven hard but aims at the same voltage.
xpgf pgf pgate vdda vdda sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=28 ad=8.12 as=8.7 pd=69.72 ps=74.7
xsgf vg fastb pgf vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xngf vg fast ngf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmrgf ngf vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

xpaf paf pgate vdda vdda sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=28 ad=8.12 as=8.7 pd=69.72 ps=74.7
xsaf vca fastb paf vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnaf vca fast naf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmraf naf vca raf vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xraf raf vss vss sky130_fd_pr__res_high_po w=1 l=4.52

* vcb's fast leg passes only with hi_a, through two pmos switches in series.
xpbf pbf pgate vdda vdda sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=28 ad=8.12 as=8.7 pd=69.72 ps=74.7
xsbf1 pbf2 fastb pbf vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsbf2 vcb hib pbf2 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnbf vcb fast nbf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmrbf nbf vcb rbf vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrbf rbf vss vss sky130_fd_pr__res_high_po w=1 l=4.52

* vbf's fast leg matches the low-mode density; in high mode the sink dips a
* little for the two periods, which the gain recovers from within ns.
xpff pff pgate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=27.48 ps=32.48
xsff vbf fastb pff vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnff vbf fast nff vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrff nff vbf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Estimated wire loads
cwpg pgate vss 20f
cwvg vg vss 15f
cwva vca vss 15f
cwvb vcb vss 15f
cwvf vbf vss 15f
.ends mode_mirror
