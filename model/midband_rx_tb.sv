// midband-rx model testbench
`timescale 1ps/1fs

`ifndef MODEL_PARAMS
`define MODEL_PARAMS
`endif

module midband_rx_tb;

    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic lo_en = 1'b0;
    logic tst_en = 1'b0;
    logic bw20 = 1'b0;
    logic bw80 = 1'b0;
    real rf_re = 0.0;
    real rf_im = 0.0;
    real tst_v = 0.0;
    real bbi, bbq;

    midband_rx #(`MODEL_PARAMS) dut (
        .clk(clk), .lo_en(lo_en), .tst_en(tst_en), .bw20(bw20), .bw80(bw80),
        .rf_re(rf_re), .rf_im(rf_im), .tst_v(tst_v),
        .bbi(bbi), .bbq(bbq)
    );

    string mode = "rf";
    string out = "model.dat";
    int bw = 40;
    real f1 = 20e6, a1 = 1e-3, f2 = 0.0, a2 = 0.0;
    real settle = 40e-9, window = 50e-9;
    real step, time_s;
    integer file, samples, skip;

    initial begin
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("out=%s", out));
        void'($value$plusargs("bw=%d", bw));
        void'($value$plusargs("f1=%g", f1));
        void'($value$plusargs("a1=%g", a1));
        void'($value$plusargs("f2=%g", f2));
        void'($value$plusargs("a2=%g", a2));
        void'($value$plusargs("settle=%g", settle));
        void'($value$plusargs("window=%g", window));
        step = dut.STEP_S;
        skip = $rtoi(settle / step + 0.5);
        samples = $rtoi(window / step + 0.5);
        if (mode != "rf" && mode != "test" && mode != "parked") begin
            $display("midband_rx_tb: unknown mode %s", mode);
            $fatal(1);
        end
        if (bw != 20 && bw != 40 && bw != 80) begin
            $display("midband_rx_tb: unknown baseband mode %0d MHz", bw);
            $fatal(1);
        end
        bw20 = bw == 20;
        bw80 = bw == 80;
        lo_en = mode == "rf";
        tst_en = mode == "test";

        // open the record
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("midband_rx_tb: cannot write %s", out);
            $fatal(1);
        end
        $fdisplay(file, " time rf_re rf_im tst bbi bbq");
        $display("midband_rx_tb: mode %s, baseband %0d MHz, %0d samples after %0d, step %g s", mode, bw, samples, skip, step);

        // drive each sample between clock edges, record it after the edge
        for (integer n = 0; n < skip + samples; n++) begin
            time_s = n * step;
            rf_re = 0.0;
            rf_im = 0.0;
            tst_v = 0.0;
            if (mode == "rf") begin
                rf_re = a1 * $cos(2.0 * PI * f1 * time_s) + a2 * $cos(2.0 * PI * f2 * time_s);
                rf_im = a1 * $sin(2.0 * PI * f1 * time_s) + a2 * $sin(2.0 * PI * f2 * time_s);
            end else if (mode == "test") begin
                tst_v = a1 * $cos(2.0 * PI * f1 * time_s) + a2 * $cos(2.0 * PI * f2 * time_s);
            end
            // the half period is read from the model at run time
            /* verilator lint_off ZERODLY */
            #(step * 0.5e12) clk = 1'b1;
            #(step * 0.5e12) clk = 1'b0;
            /* verilator lint_on ZERODLY */
            if (n >= skip) begin
                $fdisplay(file, "%.12e %.12e %.12e %.12e %.12e %.12e", time_s, rf_re, rf_im, tst_v, bbi, bbq);
            end
        end
        $fclose(file);
        $display("midband_rx_tb: wrote %s", out);
        $finish;
    end

endmodule
