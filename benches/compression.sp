* compression: high-mode gain of the whole LNA against input power, a tone stepped from -50 dBm in 2 dB steps
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice
.option klu

.param fc = 2.4e9
.param tstep = {16 / fc}
.func stepped(a0, db) {a0 * pow(10, floor(time / tstep) * db / 20) * sin(2 * pi * fc * time)}

vdda vdda 0 {vdd}
ven en_a 0 {vdd}
vhi hi_a 0 {vdd}
vfast fast 0 0

* The source EMF starts at 2 mV, which is -50 dBm available from 50 ohm.
bsrc src 0 v = stepped(2e-3, 2)
rsrc src rf_in 50
rload rf_out 0 50
xdut rf_in rf_out en_a hi_a fast vdda 0 lna_analog

.control
set wr_vecnames
set wr_singlescale
tran 20p 173.4n 0 20p
wrdata compression.txt v(src) v(rf_out)
.endc
.end
