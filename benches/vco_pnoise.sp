* vco_pnoise: oscillating VCO with charge injections into the tank and impulses on vtail
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice

* Supplies and static control
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
ven en_a 0 {vdd}
vhi hi_a 0 $HI
vfast fast 0 {vdd}
vtune vtune 0 0.9
rlp lo_p 0 50
rln lo_n 0 50

* VCO, wired as vco_analog
* The leaf blocks are wired here rather than through vco_analog, so that vinj can
* sit between the bias's vtail output and the core's vtail input.
xref en_a iref vdda 0 bias_ref
xbias iref en_a hi_a fast vtail vbb vdda 0 vco_bias
vinj vtail_core vtail pwl(0 0 $TAIL)
xcore vo_p vo_n vtune vtail_core vdda 0 vco_core
xlt vo_p vo_n coil l={vco_tank_l}
xbuf vo_p vo_n lo_p lo_n vbb vddb 0 vco_buffer

* Held vtail
* vco_bias samples vtail onto a capacitor while its window is open and holds it
* after. With fast low, the DC operating point would leave vtail to the clamp's
* leakage (1.59 V at tt). The control block takes the sample in an op with fast
* high and rfeed open, then holds it through lfeed with fast low: 1 MH is a short
* at DC and 6 Tohm at 1 MHz.
vfeed vheld 0 0
lfeed vheld feed 1meg
rfeed feed vtail 1e15

* Without a start near the balanced point, the op's first Newton steps overflow
* the varactor model's cosh and ngspice reports an error. At ff_cold in low
* mode they still did with the default gmin of 1e-12 S, and not at 1e-11 S,
* which moves the held vtail by under 2 uV.
.options sparse gmin=1e-11
.nodeset v(vo_p)=0.7 v(vo_n)=0.7 v(vtail)=0.55

* Start-up kick and injections
* The operating point is the balanced, non-oscillating one. 0.2 pC into vo_p
* starts the oscillation within a few ns.
ikick 0 vo_p pwl(0 0 0.1n 0 0.11n 1m 0.3n 1m 0.31n 0)
iinjp 0 vo_p pwl(0 0 $CHARGE_P)
iinjn 0 vo_n pwl(0 0 $CHARGE_N)

.control
set wr_vecnames
set wr_singlescale
op
let held = v(vtail)
print held @l.xlt.lcoil[inductance] @r.xlt.rloss[resistance]
alter vfast dc = 0
alter vfeed dc = $&held
alter rfeed = 1e-3
save $SAVE
tran 1p $STOP 0 $STEP
wrdata $OUT $SAVE
.endc
.end
