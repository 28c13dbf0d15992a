// Reset test of lna_ctrl from an unknown state, for the RTL and for the gate netlist

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam realtime Period = 31.25;
    localparam int Cases = 4;
    localparam int PrintLimit = 25;

    // The kit's unit-delay cell models take 1 ns from rst_n to the flop outputs.
    localparam realtime ResetDelay = 2.0;

    logic clk = 1'b0;
    always #(Period / 2) clk = ~clk;

    // Every pin of every case starts unknown, and so does every flop.
    logic [Cases-1:0] rst_n;
    logic [Cases-1:0] en;
    logic [Cases-1:0] mode;
    logic [Cases-1:0] clk_known = '1;
    wire  [Cases-1:0] case_clk;
    wire  [Cases-1:0] en_a;
    wire  [Cases-1:0] hi_a;
    wire  [Cases-1:0] fast;
    wire  [Cases-1:0] rdy;

    for (genvar i = 0; i < Cases; i++) begin : cases
        assign case_clk[i] = clk_known[i] ? clk : 1'bx;

        lna_ctrl dut (
            .clk  (case_clk[i]),
            .rst_n(rst_n[i]),
            .en   (en[i]),
            .mode (mode[i]),
            .en_a (en_a[i]),
            .hi_a (hi_a[i]),
            .fast (fast[i]),
            .rdy  (rdy[i])
        );
    end

    // counts
    int x_after_reset = 0;
    int failures = 0;
    int samples = 0;
    int printed = 0;

    task automatic report(input int index, input string what);
        if (printed < PrintLimit) begin
            printed++;
            $display("FAIL case %0d at %0.3f ns: %s", index, $realtime, what);
        end
    endtask

    // Checks one case: every output known, and 0 while rst_n is low.
    task automatic sample(input int index);
        logic [3:0] outputs;
        outputs = {en_a[index], hi_a[index], fast[index], rdy[index]};
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                x_after_reset++;
        if (^outputs === 1'bx)
            report(index, $sformatf("en_a hi_a fast rdy are %b", outputs));
        else if (rst_n[index] === 1'b0 && outputs !== 4'b0000) begin
            failures++;
            report(index, $sformatf("en_a hi_a fast rdy are %b in reset", outputs));
        end
    endtask

    // A case is checked from the first clk edge that its reset has passed or from its release, whichever
    // comes first. The RTL only sees a reset that starts low at time 0 at its first clk edge.
    bit [Cases-1:0] checking = '0;
    bit [Cases-1:0] reset_held = '0;

    always @(negedge rst_n[0]) #(ResetDelay) reset_held[0] = 1'b1;
    always @(negedge rst_n[1]) #(ResetDelay) reset_held[1] = 1'b1;
    always @(negedge rst_n[2]) #(ResetDelay) reset_held[2] = 1'b1;

    always @(posedge clk)
        if (rst_n[3] === 1'b0) reset_held[3] = 1'b1;

    always @(posedge rst_n[0]) checking[0] = 1'b1;
    always @(posedge rst_n[1]) checking[1] = 1'b1;
    always @(posedge rst_n[2]) checking[2] = 1'b1;
    always @(posedge rst_n[3]) checking[3] = 1'b1;

    // every clk edge reads the values of the half period before it
    always @(clk) begin
        for (int index = 0; index < Cases; index++) begin
            if (checking[index]) sample(index);
            if (reset_held[index]) checking[index] = 1'b1;
        end
    end

    // A reset shorter than half a period may see no clk edge, so each reset is also read on its own.
    always @(negedge rst_n[2]) begin
        #(ResetDelay);
        sample(2);
    end

    // Pins are placed off the clk edges unless a case says otherwise.
    task automatic after_edge(input int edges, input realtime skew);
        repeat (edges) @(posedge clk);
        #(skew);
    endtask

    // case 0: cold start, pins low through reset
    initial begin
        #40.0;
        rst_n[0] = 1'b0;
        #5.0;
        en[0] = 1'b0;
        mode[0] = 1'b0;
        after_edge(2, 7.3);
        rst_n[0] = 1'b1;

        after_edge(3, 2.0);
        en[0] = 1'b1;
        mode[0] = 1'b1;
        after_edge(14, 11.0);
        mode[0] = 1'b0;
        after_edge(14, 2.0);
        en[0] = 1'b0;
        after_edge(5, 23.0);
        en[0] = 1'b1;
        after_edge(6, 5.0);
        rst_n[0] = 1'b0;
        #(Period / 2);
        rst_n[0] = 1'b1;
        after_edge(14, 2.0);
    end

    // case 1: pins unknown in reset and high at release, which falls on a clk edge
    initial begin
        #20.0;
        rst_n[1] = 1'b0;
        after_edge(5, 7.0);
        en[1] = 1'b1;
        mode[1] = 1'b1;
        after_edge(2, 0.0);
        rst_n[1] = 1'b1;

        after_edge(14, 2.0);
        mode[1] = 1'b0;
        after_edge(4, 2.0);
        mode[1] = 1'b1;
        after_edge(14, 2.0);
        en[1] = 1'b0;
        after_edge(5, 2.0);
    end

    // case 2: clk unknown at first, then a reset of 6 ns between two clk edges, with the pins known from
    // the start of the reset only
    initial begin
        clk_known[2] = 1'b0;
        #30.0;
        clk_known[2] = 1'b1;
        #82.0;
        rst_n[2] = 1'b0;
        en[2] = 1'b0;
        mode[2] = 1'b1;
        #6.0;
        rst_n[2] = 1'b1;

        after_edge(3, 9.0);
        en[2] = 1'b1;
        after_edge(14, 2.0);
        mode[2] = 1'b0;
        after_edge(4, 2.0);
        en[2] = 1'b0;
        after_edge(5, 2.0);
    end

    // case 3: rst_n low from time 0 and released between clk edges
    initial begin
        rst_n[3] = 1'b0;
        after_edge(1, 4.0);
        en[3] = 1'b0;
        mode[3] = 1'b0;
        after_edge(3, 3.0);
        rst_n[3] = 1'b1;

        after_edge(2, 2.0);
        en[3] = 1'b1;
        after_edge(14, 2.0);
        mode[3] = 1'b1;
        after_edge(14, 2.0);
        en[3] = 1'b0;
        after_edge(5, 2.0);
    end

    initial begin
        #(60 * Period);
        for (int index = 0; index < Cases; index++)
            if (!checking[index])
                report(index, "never checked");
        if (checking !== '1)
            failures++;
        $display("%0d samples over %0d cases and %0.0f clk periods", samples, Cases, $realtime / Period);
        $display("x_after_reset = %0d", x_after_reset);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
