// Receiver mode controller with TST_EN left out of reset (test case)

module rx_ctrl #(
    parameter int DEAD_CYCLES = 4
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    output logic LO_EN,
    output logic TST_EN
);

    localparam int COUNT_BITS = $clog2(DEAD_CYCLES + 1);

    logic [1:0] reset_sync;
    logic reset_n;
    logic [1:0] test_sync;
    logic test_request;
    logic [COUNT_BITS-1:0] elapsed;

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

    // check the parameter
    initial begin
        if (DEAD_CYCLES < 1)
            $fatal(1, "rx_ctrl: DEAD_CYCLES must be at least 1");
    end

endmodule
