// Bias sequencing of the LNA from the radio's en and mode pins, which are asynchronous to clk. Each pin
// passes a two-flop synchroniser, and en_a and hi_a are the second stage itself. fast is a registered
// two-period pulse from every edge that moves en_a up or changes hi_a, and rdy rises ten periods after the
// last such edge. rdy also drops through gates straight from the pins whenever a pin disagrees with its
// synchronised copy, so a radio that samples rdy right after changing a pin never reads a stale 1.

`timescale 1ns / 1ps

module lna_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic mode,
    output logic en_a,
    output logic hi_a,
    output logic fast,
    output logic rdy
);

    localparam int SettlePeriods = 10;

    logic       en_meta;
    logic       mode_meta;
    logic       en_next;
    logic       hi_next;
    logic       moving;
    logic       hi_seen;
    logic       fast_late;
    logic [3:0] settle_count;
    logic       settled;

    // first synchroniser stage
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta   <= 1'b0;
            mode_meta <= 1'b0;
        end else begin
            en_meta   <= en;
            mode_meta <= mode;
        end
    end

    // The enable gate on hi_a sits between the stages so that hi_a leaves a flop with no gate after it.
    // It costs the first stage one gate delay of settling time, which is nothing against 31.25 ns.
    assign en_next = en_meta;
    assign hi_next = mode_meta & en_meta;
    assign moving  = (en_next != en_a) || (hi_next != hi_a);

    // second stage and the copy that rdy compares against
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_a    <= 1'b0;
            hi_a    <= 1'b0;
            hi_seen <= 1'b0;
        end else begin
            en_a    <= en_next;
            hi_a    <= hi_next;
            hi_seen <= hi_a;
        end
    end

    // fast-charge pulse
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast      <= 1'b0;
            fast_late <= 1'b0;
        end else if (!en_next) begin
            fast      <= 1'b0;
            fast_late <= 1'b0;
        end else if (moving) begin
            fast      <= 1'b1;
            fast_late <= 1'b0;
        end else begin
            fast      <= fast & ~fast_late;
            fast_late <= fast;
        end
    end

    // settle timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
            settled      <= 1'b0;
        end else if (!en_next || moving) begin
            settle_count <= '0;
            settled      <= 1'b0;
        end else if (!settled) begin
            settle_count <= settle_count + 4'd1;
            settled      <= (settle_count == 4'(SettlePeriods - 1));
        end
    end

    // rdy compares mode with hi_a one period late. settled has then been low for a full period when the
    // copy catches up with the pin, so the two never race and rdy cannot pulse high. en needs no copy
    // because settled is low whenever en_a is.
    assign rdy = settled & en & (mode ~^ hi_seen);

endmodule
