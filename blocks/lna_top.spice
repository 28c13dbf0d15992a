* lna_top: the bamboo-switch two-mode LNA with its control logic
.subckt lna_top rf_in rf_out en mode clk rst_n rdy vdda vddd vss
xctrl clk rst_n en mode en_a hi_a fast rdy vddd vss lna_ctrl
xana rf_in rf_out en_a hi_a fast vdda vss lna_analog
.ends lna_top
