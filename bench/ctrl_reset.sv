// rx_ctrl reset test

`timescale 1ns / 1ps

module ctrl_reset;

    localparam real CLK_HALF_NS = 12.5;
    localparam int SETTLE_CYCLES = 24;
    localparam int REPORT_LIMIT = 20;

    logic clk;
    logic rst_n;
    logic test;
    logic [1:0] bw;
    logic lo_en;
    logic tst_en;
    logic bw20;
    logic bw80;

    int unknown_outputs = 0;
    int samples = 0;
    bit checking = 0;
    string phase = "power-up";

    rx_ctrl dut (
        .CLK(clk),
        .RST_N(rst_n),
        .TEST(test),
        .BW(bw),
        .LO_EN(lo_en),
        .TST_EN(tst_en),
        .BW20(bw20),
        .BW80(bw80)
    );

    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // count unknown outputs
    task automatic sample(string where);
        samples++;
        if (!known(lo_en) || !known(tst_en) || !known(bw20) || !known(bw80)) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT)
                $display("unknown output at %0.3f ns (%s, %s): LO_EN=%b TST_EN=%b BW20=%b BW80=%b",
                         $realtime, phase, where, lo_en, tst_en, bw20, bw80);
        end
    endtask

    // sample on every output change and both clock edges
    always @(lo_en or tst_en or bw20 or bw80) if (checking) #0 sample("output change");
    always @(clk) if (checking) #0.1 sample("clock edge");
    initial forever begin
        #1.7;
        if (checking) sample("periodic");
    end

    task automatic clock_cycles(int count);
        repeat (count) begin
            clk = 1'b1;
            #(CLK_HALF_NS);
            clk = 1'b0;
            #(CLK_HALF_NS);
        end
    endtask

    // toggle TEST and BW a few times within each half cycle
    task automatic clock_cycles_test_toggling(int count);
        repeat (count) begin
            clk = 1'b1;
            #3 test = 1'b1;
            bw = 2'b01;
            #4 test = 1'b0;
            bw = 2'b10;
            #5.5;
            clk = 1'b0;
            #2 test = 1'bx;
            bw = 2'bx1;
            #6 test = 1'b1;
            bw = 2'b11;
            #4.5;
        end
    endtask

    task automatic release_reset(logic request, logic [1:0] code);
        phase = $sformatf("release with TEST=%b, BW=%0d", request, code);
        test = request;
        bw = code;
        clk = 1'b0;
        #(CLK_HALF_NS);
        rst_n = 1'b1;
        sample("release");
        clock_cycles(SETTLE_CYCLES);
    endtask

    initial begin
        clk = 1'bx;
        rst_n = 1'bx;
        test = 1'bx;
        bw = 2'bxx;

        // assert reset with every input unknown
        #10;
        rst_n = 1'b0;
        checking = 1;
        phase = "reset, CLK, TEST and BW unknown";
        #40;

        // run the clock in reset with TEST and BW unknown
        phase = "reset, CLK running, TEST and BW unknown";
        clock_cycles(4);

        // toggle TEST and BW in reset
        phase = "reset, CLK, TEST and BW toggling";
        clock_cycles_test_toggling(4);

        // glitch CLK to unknown in reset
        phase = "reset, CLK glitching";
        repeat (4) begin
            #3 clk = 1'bx;
            #3 clk = 1'b1;
            #3 clk = 1'b0;
            #3 test = ~test;
            bw = ~bw;
        end
        release_reset(1'b0, 2'd1);

        // reassert mid-cycle from the RF path, TEST and BW unknown in reset
        #5.3;
        rst_n = 1'b0;
        phase = "second reset, from the RF path";
        sample("assertion");
        test = 1'bx;
        bw = 2'bxx;
        clock_cycles(3);
        clock_cycles_test_toggling(3);
        release_reset(1'b1, 2'd2);

        // reassert from the test path with an unknown clock
        #7.9;
        rst_n = 1'b0;
        phase = "third reset, from the test path";
        sample("assertion");
        clk = 1'bx;
        test = 1'bx;
        bw = 2'bxx;
        #50;
        clock_cycles_test_toggling(2);
        release_reset(1'b0, 2'd3);

        checking = 0;
        $display("%0d samples of the outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
