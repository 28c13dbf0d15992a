* vco_pnoise_noise: noise at the core's vtail input with vtail held, at the balanced operating point
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice

* KLU gives wrong .noise results in this ngspice, so Sparse is used. gmin is
* 1e-11 S, as in vco_pnoise.sp, since the default overflowed the varactor
* model's cosh at ff_cold.
.options sparse gmin=1e-11

* Supplies and static control
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
ven en_a 0 {vdd}
vhi hi_a 0 {vdd}
vfast fast 0 {vdd}
vtune vtune 0 0.9
rlp lo_p 0 50
rln lo_n 0 50

* VCO, wired as in vco_pnoise.sp
* The coil shorts the tank's differential mode at 1 MHz, so the core sits at its
* balanced point and the bias sees the core's DC load.
xref en_a iref vdda 0 bias_ref
xbias iref en_a hi_a fast vtail vbb vdda 0 vco_bias
vinj vtail_core vtail 0 ac 1
xcore vo_p vo_n vtune vtail_core vdda 0 vco_core
xlt vo_p vo_n coil l={vco_tank_l}
xbuf vo_p vo_n lo_p lo_n vbb vddb 0 vco_buffer

* Held vtail, sampled and held as in vco_pnoise.sp
vfeed vheld 0 0
lfeed vheld feed 1meg
rfeed feed vtail 1e15

* Without a start near the balanced point, the op's first Newton steps overflow
* the varactor model's cosh and ngspice reports an error.
.nodeset v(vo_p)=0.7 v(vo_n)=0.7 v(vtail)=0.55

.control
set wr_vecnames
set wr_singlescale
op
set supply = $&v(vdda)
let held = v(vtail)
alter vfast dc = 0
alter vfeed dc = $&held
alter rfeed = 1e-3
noise v(vtail_core) vinj lin 1 $OFFSET $OFFSET
wrdata noise_high.txt onoise_spectrum

alter rfeed = 1e15
alter vfast dc = $supply
alter vhi dc = 0
op
let held = v(vtail)
alter vfast dc = 0
alter vfeed dc = $&held
alter rfeed = 1e-3
noise v(vtail_core) vinj lin 1 $OFFSET $OFFSET
wrdata noise_low.txt onoise_spectrum
.endc
.end
