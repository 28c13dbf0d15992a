* vco_top: the VCO with its own instance of the control logic
.subckt vco_top vtune lo_p lo_n en mode clk rst_n rdy vdda vddb vddd vss
xctrl clk rst_n en mode en_a hi_a fast rdy vddd vss lna_ctrl
xana vtune en_a hi_a fast lo_p lo_n vdda vddb vss vco_analog
.ends vco_top
