* sp_low: two-port S-parameters of the LNA in low mode, 0.1 to 10 GHz
.include $ROOT/blocks/coil.spice
.include $ROOT/blocks/lna_analog.spice

* Supplies and static control
* en_a, hi_a and fast are held where lna_ctrl leaves them once low mode has settled.
vdda vdda 0 {vdd}
ven en_a 0 {vdd}
vhi hi_a 0 0
vfast fast 0 0

* Ports
vp1 rf_in 0 dc 0 ac 1 portnum=1 z0=50
vp2 rf_out 0 dc 0 ac 0 portnum=2 z0=50

xdut rf_in rf_out en_a hi_a fast vdda 0 lna_analog

.control
set wr_vecnames
set wr_singlescale
sp dec 100 1e8 1e10
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
