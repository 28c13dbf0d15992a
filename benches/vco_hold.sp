* hold: drift of the held tail bias with the settling window closed, each mode
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/vco_analog.spice

* Supplies and pins, held
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 0.9
ven ens 0 {vddd}
vhi his 0 {vddd}
vfast fss 0 0
ren ens eni 50
xenbuf eni 0 0 vddd vddd en_a sky130_fd_sc_hd__buf_2
rhi his hii 50
xhibuf hii 0 0 vddd vddd hi_a sky130_fd_sc_hd__buf_2
rfast fss fsi 50
xfastbuf fsi 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2

* vco_analog's wiring, with vtail forced
* With fast low the window is shut, and the OTA's output vloop is the voltage
* that the switch last sampled. vforce holds vtail there, so its current is
* what the hold capacitor would integrate, and its ac current gives that
* capacitance. The tank is shorted for the balanced operating point, and the
* nodesets keep Newton's first steps inside the varactor model's range.
xref en_a iref vdda 0 bias_ref
xbias iref en_a hi_a fast vtail vbb vdda 0 vco_bias
xcore vo_p vo_n vtune vtail vdda 0 vco_core
xlt vo_p vo_n coil l={vco_tank_l}
vbal vo_p vo_n 0
xbuf vo_p vo_n lo_p lo_n vbb vddb 0 vco_buffer
rlp lo_p 0 50
rln lo_n 0 50
vforce vtail vsample dc 0 ac 1
esample vsample 0 xbias.vloop 0 1
.nodeset v(vo_p)=0.6 v(xcore.vt)=1.2 v(xbias.vloop)=0.65

.control
op
ac lin 1 1meg 1meg
alter vhi dc = 0
op
ac lin 1 1meg 1meg

* Current into vtail over the node's capacitance, in mV/us (a rise weakens the tail)
let c_high = -imag(ac1.vforce#branch) / (2 * pi * 1e6)
let c_low = -imag(ac2.vforce#branch) / (2 * pi * 1e6)
let drift_high = 1e-3 * op1.vforce#branch / c_high
let drift_low = 1e-3 * op2.vforce#branch / c_low
let drift_high_abs = abs(drift_high)
let drift_low_abs = abs(drift_low)
let vtail_high = op1.v(vtail)
let vtail_low = op2.v(vtail)
let cnode_pf = 1e12 * c_high
echo "drift_high_mv_per_us = $&drift_high"
echo "drift_low_mv_per_us = $&drift_low"
echo "drift_mv_per_us = $&drift_high_abs"
echo "drift_mv_per_us = $&drift_low_abs"
echo "vtail_high_v = $&vtail_high"
echo "vtail_low_v = $&vtail_low"
echo "cnode_pf = $&cnode_pf"
.endc
.end
