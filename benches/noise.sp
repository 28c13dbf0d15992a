* noise: noise figure of the LNA in high mode at 2.4 GHz, from .noise
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice

vdda vdda 0 {vdd}
ven en_a 0 {vdd}
vhi hi_a 0 {vdd}
vfast fast 0 0

* Source and load
* The 50 ohm load is made noiseless, so only the amplifier's own noise is counted.
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50
rload rf_out 0 50 noisy=0

xdut rf_in rf_out en_a hi_a fast vdda 0 lna_analog

.control
set wr_vecnames
set wr_singlescale
noise v(rf_out) vsrc lin 7 2.3e9 2.6e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
