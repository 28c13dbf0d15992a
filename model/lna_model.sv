// Real-number model of lna_top: lna_ctrl's RTL around the model of lna_analog, with the RF pins as reals
// and the supplies as their voltages.

`timescale 1ns / 1ps

module lna_model (
    input  real  rf_in,
    output real  rf_out,
    input  logic en,
    input  logic mode,
    input  logic clk,
    input  logic rst_n,
    output logic rdy,
    input  real  vdda,
    input  real  vddd,
    input  real  vss
);

    logic en_a;
    logic hi_a;
    logic fast;

    lna_ctrl xctrl (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .mode (mode),
        .en_a (en_a),
        .hi_a (hi_a),
        .fast (fast),
        .rdy  (rdy)
    );

    lna_analog_model xana (
        .rf_in (rf_in),
        .rf_out(rf_out),
        .en_a  (en_a),
        .hi_a  (hi_a),
        .fast  (fast),
        .vdda  (vdda),
        .vss   (vss)
    );

endmodule
