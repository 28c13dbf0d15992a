// Model bench: S21 of both modes, the two-tone IIP3 of high mode and a gain sweep, from the model alone

`timescale 1ns / 1ps

module lna_model_tb;

    localparam real SampleNs = 0.01;
    localparam real WindowNs = 200.0;        // whole periods of every tone below
    localparam real SweepWindowNs = 50.0;    // whole periods of the carrier
    localparam real CarrierGhz = 2.4;
    localparam real ToneSpacingGhz = 0.005;
    localparam real ToneDbm = -40.0;
    localparam real SourceOhms = 50.0;
    localparam real Pi = 3.141592653589793;

    real  rf_in = 0.0;
    real  rf_out;
    logic en_a = 1'b0;
    logic hi_a = 1'b0;
    logic fast = 1'b0;
    real  vdda = 1.8;
    real  vss = 0.0;

    lna_analog_model dut (
        .rf_in (rf_in),
        .rf_out(rf_out),
        .en_a  (en_a),
        .hi_a  (hi_a),
        .fast  (fast),
        .vdda  (vdda),
        .vss   (vss)
    );

`ifdef MODEL_PARAMETERS
    `include "model_parameters.svh"
`endif

    function automatic real amplitude_of_dbm(input real dbm);
        return $sqrt(2.0 * SourceOhms * 1e-3 * (10.0 ** (dbm / 10.0)));
    endfunction

    function automatic real dbm_of_amplitude(input real amplitude);
        return 10.0 * $log10(amplitude * amplitude / (2.0 * SourceOhms) / 1e-3);
    endfunction

    // Tones in, and the output's amplitude at up to four frequencies by a discrete Fourier sum
    real probe_ghz[4];
    real probe_amplitude[4];

    task automatic run_tones(input real amplitude1, input real ghz1, input real amplitude2, input real ghz2,
                             input real window_ns);
        real sum_cos[4], sum_sin[4];
        real t, phase;
        int  samples;
        samples = $rtoi(window_ns / SampleNs + 0.5);
        for (int k = 0; k < 4; k++) begin
            sum_cos[k] = 0.0;
            sum_sin[k] = 0.0;
        end
        for (int n = 0; n < samples; n++) begin
            t = n * SampleNs;
            rf_in = amplitude1 * $cos(2.0 * Pi * ghz1 * t) + amplitude2 * $cos(2.0 * Pi * ghz2 * t);
            #(SampleNs);
            // rf_out now answers the sample of time t
            for (int k = 0; k < 4; k++) begin
                phase = 2.0 * Pi * probe_ghz[k] * t;
                sum_cos[k] += rf_out * $cos(phase);
                sum_sin[k] += rf_out * $sin(phase);
            end
        end
        rf_in = 0.0;
        for (int k = 0; k < 4; k++)
            probe_amplitude[k] = 2.0 * $sqrt(sum_cos[k] ** 2 + sum_sin[k] ** 2) / samples;
    endtask

    real f1, f2, a_tone, s21_high, s21_low, fundamental, intermod, iip3;
    integer sweep_file;

    initial begin
        f1 = CarrierGhz;
        f2 = CarrierGhz + ToneSpacingGhz;
        a_tone = amplitude_of_dbm(ToneDbm);

        // Settle into high mode
        en_a = 1'b1;
        hi_a = 1'b1;
        #2000;

        // Small-signal S21
        probe_ghz = '{f1, f2, 2.0 * f1 - f2, 2.0 * f2 - f1};
        run_tones(a_tone, f1, 0.0, f2, WindowNs);
        s21_high = 20.0 * $log10(probe_amplitude[0] / a_tone);

        // Two tones
        run_tones(a_tone, f1, a_tone, f2, WindowNs);
        fundamental = 0.5 * (probe_amplitude[0] + probe_amplitude[1]);
        intermod = 0.5 * (probe_amplitude[2] + probe_amplitude[3]);
        if (!(intermod > 0.0)) begin
            $display("model: no third-order product in the two-tone run");
            $fatal(1);
        end
        iip3 = ToneDbm + (dbm_of_amplitude(fundamental) - dbm_of_amplitude(intermod)) / 2.0;

        // Gain against input power
        sweep_file = $fopen("model_sweep.txt", "w");
        $fdisplay(sweep_file, "pin_dbm gain_db");
        for (real p = -50.0; p <= 0.01; p += 2.0) begin
            run_tones(amplitude_of_dbm(p), f1, 0.0, f2, SweepWindowNs);
            $fdisplay(sweep_file, "%.3f %.4f", p, 20.0 * $log10(probe_amplitude[0] / amplitude_of_dbm(p)));
        end
        $fclose(sweep_file);

        // Low mode
        hi_a = 1'b0;
        #2000;
        run_tones(a_tone, f1, 0.0, f2, WindowNs);
        s21_low = 20.0 * $log10(probe_amplitude[0] / a_tone);

        $display("s21_high_db = %.4f", s21_high);
        $display("s21_low_db = %.4f", s21_low);
        $display("iip3_dbm = %.4f", iip3);
        $finish;
    end

endmodule
