// Receiver mode controller

module rx_ctrl #(
    parameter int DEAD_CYCLES = 4
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    input  logic [1:0] BW,
    output logic LO_EN,
    output logic TST_EN,
    output logic BW20,
    output logic BW80
);

    localparam int COUNT_BITS = $clog2(DEAD_CYCLES + 1);

    logic [1:0] reset_sync;
    logic reset_n;
    logic [1:0] test_sync;
    logic test_request;
    logic [COUNT_BITS-1:0] elapsed;
    logic [1:0] bw_meta;
    logic [1:0] bw_code;
    logic [1:0] bw_previous;

    // assert reset at once, release it on a clock edge
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // synchronise the tester request
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            test_sync <= 2'b00;
        else
            test_sync <= {test_sync[0], TEST};
    end
    assign test_request = test_sync[1];

    // break before make
    // elapsed counts the clock cycles since both outputs went low. It is loaded
    // with 1 on the edge that drops an output, so the other output rises exactly
    // DEAD_CYCLES cycles later, and a request that flips meanwhile waits as long.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            LO_EN <= 1'b0;
            TST_EN <= 1'b0;
            elapsed <= COUNT_BITS'(1);
        end else if (LO_EN) begin
            if (test_request) begin
                LO_EN <= 1'b0;
                elapsed <= COUNT_BITS'(1);
            end
        end else if (TST_EN) begin
            if (!test_request) begin
                TST_EN <= 1'b0;
                elapsed <= COUNT_BITS'(1);
            end
        end else if (elapsed >= COUNT_BITS'(DEAD_CYCLES)) begin
            LO_EN <= !test_request;
            TST_EN <= test_request;
        end else begin
            elapsed <= elapsed + 1'b1;
        end
    end

    // synchronise the mode pins
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            bw_meta <= 2'b00;
            bw_code <= 2'b00;
        end else begin
            bw_meta <= BW;
            bw_code <= bw_meta;
        end
    end

    // load the mode register
    // A code is taken only after it has held for two cycles. The two BW bits can
    // be sampled on different edges, and a change from 0 to 3 or from 1 to 2
    // would otherwise switch the TIA banks for one cycle.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            bw_previous <= 2'b00;
            BW20 <= 1'b0;
            BW80 <= 1'b0;
        end else begin
            bw_previous <= bw_code;
            if (bw_code == bw_previous) begin
                BW20 <= bw_code == 2'd1;
                BW80 <= bw_code == 2'd2;
            end
        end
    end

    // check the parameter
    initial begin
        if (DEAD_CYCLES < 1)
            $fatal(1, "rx_ctrl: DEAD_CYCLES must be at least 1");
    end

endmodule
