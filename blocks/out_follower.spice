* out_follower: nfet source follower into the 50 ohm output
.subckt out_follower in out vbf vdda vss

* Follower
* 200 um at 17.5 uA/um in high mode, about -5 dB into 50 ohm. Its 3.5 mA sets the
* high-mode IIP3. At 4 mA the low mode's 2 mA put low-mode power within 0.04 mW
* of its limit in 200 mismatch samples.
xmf vdda in o vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* Current sink
* l = 0.5 for output resistance. Mirrors the 5 um vbf diode of mode_mirror at 70:1.
xms o vbf vss vss sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.88

* Output DC block
* 8 pF is 8 ohm at 2.45 GHz, under 0.1 dB of loss into 50 ohm.
xcout o out sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* Estimated wire loads
cwo o vss 40f
cwout out vss 30f
.ends out_follower
