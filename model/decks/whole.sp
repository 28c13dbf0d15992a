* model whole: S21 of the whole LNA at 2.4 GHz in high mode, which the model is compared with
.include header.spice
.include cells.spice
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice

vdda vdda 0 {vdd}
ven en_a 0 {vdd}
vhi hi_a 0 {vdd}
vfast fast 0 0

vs src 0 dc 0 ac 1
rsrc src rf_in 50
rload rf_out 0 50
xdut rf_in rf_out en_a hi_a fast vdda 0 lna_analog

.control
set wr_vecnames
set wr_singlescale
ac lin 1 2.4e9 2.4e9
let s21 = 2 * v(rf_out) / v(src)
wrdata whole.txt s21
.endc
.end
