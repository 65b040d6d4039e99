// rx_ctrl reset test

`timescale 1ns / 1ps

module ctrl_reset;

    localparam real CLK_HALF_NS = 12.5;
    localparam int SETTLE_CYCLES = 24;
    localparam int REPORT_LIMIT = 20;

    logic clk;
    logic rst_n;
    logic test;
    logic lo_en;
    logic tst_en;

    int unknown_outputs = 0;
    int samples = 0;
    bit checking = 0;
    string phase = "power-up";

    rx_ctrl dut (
        .CLK(clk),
        .RST_N(rst_n),
        .TEST(test),
        .LO_EN(lo_en),
        .TST_EN(tst_en)
    );

    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // count unknown outputs
    task automatic sample(string where);
        samples++;
        if (!known(lo_en) || !known(tst_en)) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT)
                $display("unknown output at %0.3f ns (%s, %s): LO_EN=%b TST_EN=%b",
                         $realtime, phase, where, lo_en, tst_en);
        end
    endtask

    // sample on every output change and both clock edges
    always @(lo_en or tst_en) if (checking) #0 sample("output change");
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

    // toggle TEST a few times within each half cycle
    task automatic clock_cycles_test_toggling(int count);
        repeat (count) begin
            clk = 1'b1;
            #3 test = 1'b1;
            #4 test = 1'b0;
            #5.5;
            clk = 1'b0;
            #2 test = 1'bx;
            #6 test = 1'b1;
            #4.5;
        end
    endtask

    task automatic release_reset(logic request);
        phase = $sformatf("release with TEST=%b", request);
        test = request;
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

        // assert reset with every input unknown
        #10;
        rst_n = 1'b0;
        checking = 1;
        phase = "reset, CLK and TEST unknown";
        #40;

        // run the clock in reset with TEST unknown
        phase = "reset, CLK running, TEST unknown";
        clock_cycles(4);

        // toggle TEST in reset
        phase = "reset, CLK and TEST toggling";
        clock_cycles_test_toggling(4);

        // glitch CLK to unknown in reset
        phase = "reset, CLK glitching";
        repeat (4) begin
            #3 clk = 1'bx;
            #3 clk = 1'b1;
            #3 clk = 1'b0;
            #3 test = ~test;
        end
        release_reset(1'b0);

        // reassert mid-cycle from the RF path, TEST unknown in reset
        #5.3;
        rst_n = 1'b0;
        phase = "second reset, from the RF path";
        sample("assertion");
        test = 1'bx;
        clock_cycles(3);
        clock_cycles_test_toggling(3);
        release_reset(1'b1);

        // reassert from the test path with an unknown clock
        #7.9;
        rst_n = 1'b0;
        phase = "third reset, from the test path";
        sample("assertion");
        clk = 1'bx;
        test = 1'bx;
        #50;
        clock_cycles_test_toggling(2);
        release_reset(1'b0);

        checking = 0;
        $display("%0d samples of the outputs", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
