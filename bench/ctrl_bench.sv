// rx_ctrl bench around the channel model

`timescale 1ps / 1fs

module ctrl_bench;

    // shortest dead time allowed, in CLK cycles
    parameter int DEAD_CYCLES = 4;

    localparam real CLK_PERIOD_PS = 25000.0;
    localparam real DEAD_PS = DEAD_CYCLES * CLK_PERIOD_PS;
    localparam real SETTLE_PS = 2.0e6;
    localparam real WINDOW_PS = 400.0e3;
    localparam real PI = 3.141592653589793;
    // Tones of 5 mV at the pin keep the model's input noise near 0.01 dB on a
    // window's level, and its compression under 0.03 dB.
    localparam real RF_PEAK = 5.0e-3;
    localparam real TEST_PEAK = 10.0e-3;
    localparam real LEVEL_TOLERANCE_DB = 0.2;
    // The conversion is more than 0.5 dB short until LO_RECOVERY_S after LO_EN rises. Over the
    // first 50 ns window the model's default 50 ns recovery leaves it about 3 dB short.
    localparam real RECOVERY_TOLERANCE_DB = 0.5;
    localparam real EARLY_WINDOW_PS = 50.0e3;
    localparam real MATCH_TOLERANCE_DB = 1.5;
    localparam real RF_FLOOR_DB = 0.0;
    localparam real TEST_FLOOR_DB = -20.0;
    localparam int REPORT_LIMIT = 10;
    // The sequencer acts on the third rising CLK edge after TEST changes, and the
    // mode lines follow on the fourth after BW changes (two synchroniser flops,
    // then two cycles of hold).
    localparam int TEST_EDGES = 3;
    localparam int MODE_EDGES = 4;
    // A mode halves or doubles f0, which moves a second-order response by 6 dB or
    // more at 40 MHz in BW20 and at 80 MHz in BW80.
    localparam real MODE_SEPARATION_DB = 3.0;

    // instances, outputs and tones of the measurement arrays
    localparam int CHANNEL = 0;
    localparam int RF_REFERENCE = 1;
    localparam int TEST_REFERENCE = 2;
    localparam int PROMPT_REFERENCE = 3;
    localparam int MODE_RF_REFERENCE = 4;
    localparam int MODE_TEST_REFERENCE = 5;
    localparam int INSTANCES = 6;
    localparam int OUT_I = 0;
    localparam int OUT_Q = 1;
    localparam int TONE_20M = 0;
    localparam int TONE_40M = 1;
    localparam int TONE_80M = 2;
    localparam int TONES = 3;
    localparam real TONE_HZ [TONES] = '{20.0e6, 40.0e6, 80.0e6};

    logic clk = 1'b0;
    logic clk_glitch = 1'b0;
    logic clk_pin;
    logic step_clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic [1:0] bw = 2'b00;
    logic lo_en;
    logic tst_en;
    logic bw20;
    logic bw80;
    logic reference_bw20 = 1'b0;
    logic reference_bw80 = 1'b0;
    real step_half_ps;

    real rf_re = 0.0;
    real rf_im = 0.0;
    real tst_v = 0.0;
    real bbi [INSTANCES];
    real bbq [INSTANCES];

    int failures = 0;

    assign clk_pin = clk ^ clk_glitch;

    rx_ctrl controller (
        .CLK(clk_pin),
        .RST_N(rst_n),
        .TEST(test),
        .BW(bw),
        .LO_EN(lo_en),
        .TST_EN(tst_en),
        .BW20(bw20),
        .BW80(bw80)
    );

    midband_rx channel (
        .clk(step_clk), .lo_en(lo_en), .tst_en(tst_en), .bw20(bw20), .bw80(bw80),
        .rf_re(rf_re), .rf_im(rf_im), .tst_v(tst_v),
        .bbi(bbi[CHANNEL]), .bbq(bbq[CHANNEL])
    );

    midband_rx rf_reference (
        .clk(step_clk), .lo_en(1'b1), .tst_en(1'b0), .bw20(1'b0), .bw80(1'b0),
        .rf_re(rf_re), .rf_im(rf_im), .tst_v(tst_v),
        .bbi(bbi[RF_REFERENCE]), .bbq(bbq[RF_REFERENCE])
    );

    midband_rx test_reference (
        .clk(step_clk), .lo_en(1'b0), .tst_en(1'b1), .bw20(1'b0), .bw80(1'b0),
        .rf_re(rf_re), .rf_im(rf_im), .tst_v(tst_v),
        .bbi(bbi[TEST_REFERENCE]), .bbq(bbq[TEST_REFERENCE])
    );

    // the channel as it would be with no LO recovery time
    midband_rx #(.LO_RECOVERY_S(0.0)) prompt_reference (
        .clk(step_clk), .lo_en(lo_en), .tst_en(tst_en), .bw20(bw20), .bw80(bw80),
        .rf_re(rf_re), .rf_im(rf_im), .tst_v(tst_v),
        .bbi(bbi[PROMPT_REFERENCE]), .bbq(bbq[PROMPT_REFERENCE])
    );

    // both paths held in the mode that the channel should be in
    midband_rx mode_rf_reference (
        .clk(step_clk), .lo_en(1'b1), .tst_en(1'b0), .bw20(reference_bw20), .bw80(reference_bw80),
        .rf_re(rf_re), .rf_im(rf_im), .tst_v(tst_v),
        .bbi(bbi[MODE_RF_REFERENCE]), .bbq(bbq[MODE_RF_REFERENCE])
    );

    midband_rx mode_test_reference (
        .clk(step_clk), .lo_en(1'b0), .tst_en(1'b1), .bw20(reference_bw20), .bw80(reference_bw80),
        .rf_re(rf_re), .rf_im(rf_im), .tst_v(tst_v),
        .bbi(bbi[MODE_TEST_REFERENCE]), .bbq(bbq[MODE_TEST_REFERENCE])
    );

    // run the reference and the model step clocks
    initial forever #(CLK_PERIOD_PS / 2.0) clk = ~clk;

    initial begin
        step_half_ps = channel.STEP_S * 1.0e12 / 2.0;
        if (!(step_half_ps > 0.0)) begin
            $display("ctrl_bench: the model's STEP_S is %g s", channel.STEP_S);
            $fatal(1, "ctrl_bench: no model step");
        end
        forever #(step_half_ps) step_clk = ~step_clk;
    end

    // drive both tones into the RF pin and the tester pins
    always @(negedge step_clk) begin
        real seconds;
        real phase;
        seconds = ($realtime + step_half_ps) * 1.0e-12;
        rf_re = 0.0;
        rf_im = 0.0;
        tst_v = 0.0;
        for (int tone = 0; tone < TONES; tone++) begin
            phase = 2.0 * PI * TONE_HZ[tone] * seconds;
            rf_re += RF_PEAK * $cos(phase);
            rf_im += RF_PEAK * $sin(phase);
            tst_v += TEST_PEAK * $cos(phase);
        end
    end

    // checks

    function automatic real db(real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic real abs_real(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(bit passed, string name, string detail);
        if (passed) begin
            $display("pass  %s: %s", name, detail);
        end else begin
            failures++;
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    // watch for both outputs high

    int overlaps = 0;
    real first_overlap_ps = -1.0;

    task automatic note_overlap(string where);
        overlaps++;
        if (first_overlap_ps < 0.0)
            first_overlap_ps = $realtime;
        if (overlaps <= REPORT_LIMIT)
            $display("both LO_EN and TST_EN high at %0.3f ns (%s)", $realtime / 1000.0, where);
    endtask

    always @(lo_en or tst_en) if (lo_en && tst_en) note_overlap("output change");
    always @(posedge step_clk) if (lo_en && tst_en) note_overlap("model step");
    always @(posedge clk_pin) if (lo_en && tst_en) note_overlap("CLK edge");

    // time every rising output against the last fall

    logic lo_before = 1'b0;
    logic tst_before = 1'b0;
    real last_fall_ps = 0.0;
    string last_fallen = "reset";
    real release_ps = -1.0;
    int lo_rises = 0;
    int lo_falls = 0;
    int tst_rises = 0;
    int entries = 0;
    int exits = 0;
    int short_lo_rises = 0;
    int short_tst_rises = 0;
    int short_releases = 0;
    int reset_releases = 0;
    real shortest_lo_ps = 1.0e30;
    real shortest_tst_ps = 1.0e30;
    real shortest_release_ps = 1.0e30;

    always @(lo_en or tst_en) begin
        real gap;
        if (lo_before && !lo_en) begin
            lo_falls++;
            last_fall_ps = $realtime;
            last_fallen = "LO_EN";
        end
        if (tst_before && !tst_en) begin
            last_fall_ps = $realtime;
            last_fallen = "TST_EN";
        end
        if ((!lo_before && lo_en) || (!tst_before && tst_en)) begin
            gap = $realtime - last_fall_ps;
            if (release_ps >= 0.0) begin
                reset_releases++;
                if ($realtime - release_ps < shortest_release_ps)
                    shortest_release_ps = $realtime - release_ps;
                if ($realtime - release_ps < DEAD_PS - 1.0) begin
                    short_releases++;
                    $display("%s rose %0.3f ns after RST_N released", lo_en ? "LO_EN" : "TST_EN",
                             ($realtime - release_ps) / 1000.0);
                end
                release_ps = -1.0;
            end
        end
        if (!lo_before && lo_en) begin
            lo_rises++;
            if (last_fallen == "TST_EN")
                exits++;
            if (gap < shortest_lo_ps)
                shortest_lo_ps = gap;
            if (gap < DEAD_PS - 1.0) begin
                short_lo_rises++;
                $display("LO_EN rose at %0.3f ns, %0.3f ns after %s fell", $realtime / 1000.0,
                         gap / 1000.0, last_fallen);
            end
        end
        if (!tst_before && tst_en) begin
            tst_rises++;
            if (last_fallen == "LO_EN")
                entries++;
            if (gap < shortest_tst_ps)
                shortest_tst_ps = gap;
            if (gap < DEAD_PS - 1.0) begin
                short_tst_rises++;
                $display("TST_EN rose at %0.3f ns, %0.3f ns after %s fell", $realtime / 1000.0,
                         gap / 1000.0, last_fallen);
            end
        end
        lo_before = lo_en;
        tst_before = tst_en;
    end

    int enable_changes = 0;

    always @(lo_en or tst_en) enable_changes++;

    // watch the outputs while reset is asserted

    int reset_highs = 0;

    always @(lo_en or tst_en or posedge clk_pin or posedge step_clk) begin
        if (!rst_n && (lo_en || tst_en)) begin
            reset_highs++;
            if (reset_highs <= REPORT_LIMIT)
                $display("output high in reset at %0.3f ns: LO_EN=%b TST_EN=%b", $realtime / 1000.0,
                         lo_en, tst_en);
        end
    end

    // mode lines

    typedef enum {DEFAULT_MODE, BW20_MODE, BW80_MODE, BOTH_HIGH} mode_t;

    function automatic mode_t line_mode(logic narrow, logic wide);
        if (narrow && wide)
            return BOTH_HIGH;
        return narrow ? BW20_MODE : wide ? BW80_MODE : DEFAULT_MODE;
    endfunction

    function automatic mode_t output_mode();
        return line_mode(bw20, bw80);
    endfunction

    function automatic mode_t reference_mode();
        return line_mode(reference_bw20, reference_bw80);
    endfunction

    function automatic mode_t code_mode(logic [1:0] code);
        return code == 2'd1 ? BW20_MODE : code == 2'd2 ? BW80_MODE : DEFAULT_MODE;
    endfunction

    function automatic string mode_name(mode_t mode);
        case (mode)
            DEFAULT_MODE: return "default";
            BW20_MODE: return "BW20";
            BW80_MODE: return "BW80";
            default: return "both lines";
        endcase
    endfunction

    // watch for both mode lines high

    int mode_overlaps = 0;
    real first_mode_overlap_ps = -1.0;

    task automatic note_mode_overlap(string where);
        mode_overlaps++;
        if (first_mode_overlap_ps < 0.0)
            first_mode_overlap_ps = $realtime;
        if (mode_overlaps <= REPORT_LIMIT)
            $display("both BW20 and BW80 high at %0.3f ns (%s)", $realtime / 1000.0, where);
    endtask

    always @(bw20 or bw80) if (bw20 && bw80) note_mode_overlap("output change");
    always @(posedge step_clk) if (bw20 && bw80) note_mode_overlap("model step");
    always @(posedge clk_pin) if (bw20 && bw80) note_mode_overlap("CLK edge");

    // Log every mode the lines show. Changes of both lines within one time step
    // count as one, so the log holds what the channel sees.
    real mode_change_ps [$];
    mode_t mode_change_to [$];

    always @(bw20 or bw80) begin
        mode_t mode;
        mode = output_mode();
        if (mode_change_ps.size() > 0 && mode_change_ps[$] == $realtime) begin
            void'(mode_change_ps.pop_back());
            void'(mode_change_to.pop_back());
        end
        if (mode != (mode_change_to.size() > 0 ? mode_change_to[$] : DEFAULT_MODE)) begin
            mode_change_ps.push_back($realtime);
            mode_change_to.push_back(mode);
        end
    end

    // modes shown from one log entry on, as text
    function automatic string modes_since(int first, mode_t start);
        string text;
        text = mode_name(start);
        for (int index = first; index < mode_change_to.size(); index++)
            text = {text, " to ", mode_name(mode_change_to[index])};
        return text;
    endfunction

    // true if the lines went from one log entry on straight to one mode
    function automatic bit straight_to(int first, mode_t mode);
        return mode_change_to.size() == first + 1 && mode_change_to[first] == mode;
    endfunction

    // watch the mode lines while reset is asserted

    int reset_mode_highs = 0;

    always @(bw20 or bw80 or posedge clk_pin or posedge step_clk) begin
        if (!rst_n && (bw20 || bw80)) begin
            reset_mode_highs++;
            if (reset_mode_highs <= REPORT_LIMIT)
                $display("mode line high in reset at %0.3f ns: BW20=%b BW80=%b", $realtime / 1000.0,
                         bw20, bw80);
        end
    end

    // single-bin transforms of every output at every tone

    bit measuring = 1'b0;
    int samples = 0;
    real sum_re [INSTANCES][2][TONES];
    real sum_im [INSTANCES][2][TONES];
    real amplitude [INSTANCES][2][TONES];

    always @(negedge step_clk) begin
        real seconds;
        real phase;
        real value;
        if (measuring) begin
            seconds = $realtime * 1.0e-12;
            for (int instance_index = 0; instance_index < INSTANCES; instance_index++) begin
                for (int output_index = 0; output_index < 2; output_index++) begin
                    value = output_index == OUT_I ? bbi[instance_index] : bbq[instance_index];
                    for (int tone = 0; tone < TONES; tone++) begin
                        phase = 2.0 * PI * TONE_HZ[tone] * seconds;
                        sum_re[instance_index][output_index][tone] += value * $cos(phase);
                        sum_im[instance_index][output_index][tone] -= value * $sin(phase);
                    end
                end
            end
            samples++;
        end
    end

    task automatic measure(real window_ps = WINDOW_PS);
        int count;
        count = int'(window_ps / (2.0 * step_half_ps));
        @(posedge step_clk);
        for (int i = 0; i < INSTANCES; i++)
            for (int o = 0; o < 2; o++)
                for (int t = 0; t < TONES; t++) begin
                    sum_re[i][o][t] = 0.0;
                    sum_im[i][o][t] = 0.0;
                end
        samples = 0;
        measuring = 1'b1;
        wait (samples == count);
        measuring = 1'b0;
        for (int i = 0; i < INSTANCES; i++)
            for (int o = 0; o < 2; o++)
                for (int t = 0; t < TONES; t++)
                    amplitude[i][o][t] = 2.0 / count
                        * $sqrt(sum_re[i][o][t] ** 2 + sum_im[i][o][t] ** 2);
    endtask

    // largest level difference of the channel from one reference, over I, Q and every tone
    function automatic real level_error_db(int reference);
        real worst;
        real error;
        worst = 0.0;
        for (int o = 0; o < 2; o++)
            for (int t = 0; t < TONES; t++) begin
                if (!(amplitude[CHANNEL][o][t] > 0.0) || !(amplitude[reference][o][t] > 0.0))
                    return 1.0e3;
                error = abs_real(db(amplitude[CHANNEL][o][t] / amplitude[reference][o][t]));
                if (error > worst)
                    worst = error;
            end
        return worst;
    endfunction

    function automatic real gain_db(int instance_index, int output_index, int tone, real peak);
        if (!(amplitude[instance_index][output_index][tone] > 0.0))
            return -1.0e3;
        return db(amplitude[instance_index][output_index][tone] / peak);
    endfunction

    function automatic string reference_name(int reference);
        case (reference)
            RF_REFERENCE: return "RF path";
            TEST_REFERENCE: return "test path";
            MODE_RF_REFERENCE: return {"RF path in ", mode_name(reference_mode())};
            MODE_TEST_REFERENCE: return {"test path in ", mode_name(reference_mode())};
            default: return "channel without LO recovery";
        endcase
    endfunction

    task automatic check_level(string name, int reference);
        real error;
        error = level_error_db(reference);
        check(error <= LEVEL_TOLERANCE_DB, name,
              $sformatf("channel within %0.4f dB of the %s (limit %0.1f dB)", error,
                        reference_name(reference), LEVEL_TOLERANCE_DB));
    endtask

    // smallest gain of the channel over the default RF path at one tone, over I and Q
    function automatic real gain_over_default_db(int tone);
        real least;
        real difference;
        least = 1.0e3;
        for (int o = 0; o < 2; o++) begin
            difference = gain_db(CHANNEL, o, tone, RF_PEAK) - gain_db(RF_REFERENCE, o, tone, RF_PEAK);
            if (difference < least)
                least = difference;
        end
        return least;
    endfunction

    task automatic settle_and_measure();
        #(SETTLE_PS);
        measure();
    endtask

    // pseudo-random TEST activity with a fixed seed

    int unsigned seed = 32'h2c9a_71e5;

    function automatic real random_ps(real shortest, real longest);
        seed = seed * 32'd1664525 + 32'd1013904223;
        return shortest + (longest - shortest) * real'(seed >> 8) / 16777216.0;
    endfunction

    task automatic glitch_test(real length_ps, logic final_level);
        real stop_ps;
        stop_ps = $realtime + length_ps;
        while ($realtime < stop_ps) begin
            #(random_ps(300.0, 40.0e3));
            test = ~test;
        end
        test = final_level;
    endtask

    task automatic glitch_clock(real length_ps);
        real stop_ps;
        stop_ps = $realtime + length_ps;
        while ($realtime < stop_ps) begin
            #(random_ps(2.0e3, 30.0e3));
            clk_glitch = 1'b1;
            #(random_ps(200.0, 3.0e3));
            clk_glitch = 1'b0;
        end
    endtask

    // wait for an output state, giving up after AWAIT_CYCLES
    localparam int AWAIT_CYCLES = 64;
    typedef enum {LO_LOW, LO_HIGH, TST_LOW, TST_HIGH, EITHER_HIGH} state_t;
    int stalls = 0;

    function automatic bit reached(state_t state);
        case (state)
            LO_LOW: return !lo_en;
            LO_HIGH: return lo_en;
            TST_LOW: return !tst_en;
            TST_HIGH: return tst_en;
            default: return lo_en || tst_en;
        endcase
    endfunction

    task automatic await(state_t state);
        int cycles;
        cycles = 0;
        #(1.0);
        while (!reached(state)) begin
            if (cycles == AWAIT_CYCLES) begin
                stalls++;
                $display("no %s within %0d CLK cycles at %0.3f ns", state.name(), AWAIT_CYCLES,
                         $realtime / 1000.0);
                return;
            end
            @(posedge clk);
            #(1.0);
            cycles++;
        end
    endtask

    // toggle TEST after each run of CLK cycles
    task automatic flip_test(int runs [5]);
        foreach (runs[run]) begin
            after_clock_edge(9.0e3);
            test = ~test;
            repeat (runs[run] - 1) @(posedge clk);
        end
    endtask

    int releases = 0;

    task automatic release_reset();
        rst_n = 1'b1;
        release_ps = $realtime;
        releases++;
    endtask

    // wait for a time offset from the next rising CLK edge
    task automatic after_clock_edge(real offset_ps);
        @(posedge clk);
        #(offset_ps);
    endtask

    // bandwidth mode changes

    task automatic set_code(logic [1:0] code);
        bw = code;
        reference_bw20 = code == 2'd1;
        reference_bw80 = code == 2'd2;
    endtask

    // count rising CLK edges until the mode lines show a mode
    task automatic count_mode_edges(mode_t mode, output int edges);
        edges = 0;
        while (output_mode() != mode && edges < AWAIT_CYCLES) begin
            @(posedge clk);
            #(1.0);
            edges++;
        end
    endtask

    // change BW off the clock edge and time the new mode
    task automatic timed_mode_change(string name, logic [1:0] code);
        int first;
        int edges;
        mode_t start;
        start = output_mode();
        first = mode_change_ps.size();
        after_clock_edge(9.0e3);
        set_code(code);
        count_mode_edges(code_mode(code), edges);
        check(edges == MODE_EDGES && straight_to(first, code_mode(code)), name,
              $sformatf("code %0d: %s on CLK edge %0d after BW changed (expected edge %0d)", code,
                        modes_since(first, start), edges, MODE_EDGES));
    endtask

    // Change one BW bit before a CLK edge and the other after it, so the edge
    // samples a code that was never asked for.
    task automatic skewed_change(logic [1:0] code, int first_bit, real before_ps, real after_ps,
                                 output int edges);
        after_clock_edge(CLK_PERIOD_PS - before_ps);
        bw[first_bit] = code[first_bit];
        #(before_ps + after_ps);
        set_code(code);
        count_mode_edges(code_mode(code), edges);
        repeat (MODE_EDGES + 4) @(posedge clk);
    endtask

    task automatic skewed_mode_change(logic [1:0] code, int first_bit);
        int first;
        int edges;
        mode_t start;
        logic [1:0] from;
        logic [1:0] passing;
        start = output_mode();
        first = mode_change_ps.size();
        from = bw;
        passing = bw;
        passing[first_bit] = code[first_bit];
        skewed_change(code, first_bit, 1.0e3, 1.0e3, edges);
        check(edges == MODE_EDGES && straight_to(first, code_mode(code)),
              $sformatf("code %0d to %0d passing %0d", from, code, passing),
              $sformatf("%s on CLK edge %0d after the later bit (expected edge %0d)",
                        modes_since(first, start), edges, MODE_EDGES));
    endtask

    // toggle the BW bits at random, then rest on one code
    task automatic glitch_bw(real length_ps, logic [1:0] final_code);
        real stop_ps;
        int bit_index;
        stop_ps = $realtime + length_ps;
        while ($realtime < stop_ps) begin
            #(random_ps(300.0, 40.0e3));
            bit_index = random_ps(0.0, 2.0) < 1.0 ? 0 : 1;
            bw[bit_index] = ~bw[bit_index];
        end
        set_code(final_code);
    endtask

    // Change TEST and BW together off the clock edge, then time both outputs of
    // the sequencer and the mode lines.
    task automatic test_with_mode_change(string name, logic request, logic [1:0] code);
        int first;
        int fall_edge;
        int rise_edge;
        int mode_edge;
        mode_t start;
        string falling;
        string rising;
        falling = request ? "LO_EN" : "TST_EN";
        rising = request ? "TST_EN" : "LO_EN";
        start = output_mode();
        first = mode_change_ps.size();
        fall_edge = 0;
        rise_edge = 0;
        mode_edge = 0;
        after_clock_edge(9.0e3);
        test = request;
        set_code(code);
        for (int edge_index = 1; edge_index <= AWAIT_CYCLES && rise_edge == 0; edge_index++) begin
            @(posedge clk);
            #(1.0);
            if (fall_edge == 0 && !(request ? lo_en : tst_en))
                fall_edge = edge_index;
            if (rise_edge == 0 && (request ? tst_en : lo_en))
                rise_edge = edge_index;
            if (mode_edge == 0 && output_mode() == code_mode(code))
                mode_edge = edge_index;
        end
        check(fall_edge == TEST_EDGES && rise_edge == TEST_EDGES + DEAD_CYCLES
              && mode_edge == MODE_EDGES && straight_to(first, code_mode(code)), name,
              $sformatf("%s fell on CLK edge %0d, %s rose on edge %0d, mode lines %s on edge %0d (expected %0d, %0d, %0d)",
                        falling, fall_edge, rising, rise_edge, modes_since(first, start), mode_edge,
                        TEST_EDGES, TEST_EDGES + DEAD_CYCLES, MODE_EDGES));
    endtask

    // stop a run that hangs
    initial begin
        #(200.0e6);
        $fatal(1, "ctrl_bench: the scenario did not finish within 200 us");
    end

    // scenario

    real rf_gain [2][2];
    real test_gain [2][2];
    real rf_gain_before [2];
    int stalls_before;
    int lo_falls_before;
    int tst_rises_before;
    real worst_match;
    real worst_return;
    real least_shortfall;
    real lo_rise_ps;
    real error;
    real separation;
    int enable_changes_before;
    int mode_changes_before;
    int skewed_changes;
    int edges;

    initial begin
        $display("ctrl_bench: dead time at least %0d CLK cycles, model step %0.1f ps", DEAD_CYCLES,
                 2.0 * step_half_ps);

        // power up in reset, release off the clock edge
        $display("phase: reset at power-up, release with TEST low");
        #(200.0e3 + 3.7e3);
        release_reset();
        settle_and_measure();
        check(gain_db(RF_REFERENCE, OUT_I, TONE_20M, RF_PEAK) > RF_FLOOR_DB
              && gain_db(RF_REFERENCE, OUT_Q, TONE_20M, RF_PEAK) > RF_FLOOR_DB,
              "RF reference", $sformatf("20 MHz gain I %0.2f dB, Q %0.2f dB (floor %0.1f dB)",
              gain_db(RF_REFERENCE, OUT_I, TONE_20M, RF_PEAK),
              gain_db(RF_REFERENCE, OUT_Q, TONE_20M, RF_PEAK), RF_FLOOR_DB));
        check(gain_db(TEST_REFERENCE, OUT_I, TONE_20M, TEST_PEAK) > TEST_FLOOR_DB
              && gain_db(TEST_REFERENCE, OUT_Q, TONE_20M, TEST_PEAK) > TEST_FLOOR_DB,
              "test reference", $sformatf("20 MHz gain I %0.2f dB, Q %0.2f dB (floor %0.1f dB)",
              gain_db(TEST_REFERENCE, OUT_I, TONE_20M, TEST_PEAK),
              gain_db(TEST_REFERENCE, OUT_Q, TONE_20M, TEST_PEAK), TEST_FLOOR_DB));
        check_level("RF level out of reset", RF_REFERENCE);
        for (int o = 0; o < 2; o++) begin
            for (int t = 0; t < 2; t++)
                rf_gain[o][t] = gain_db(CHANNEL, o, t, RF_PEAK);
            rf_gain_before[o] = rf_gain[o][TONE_20M];
        end

        // enter test mode
        $display("phase: enter test mode");
        after_clock_edge(7.1e3);
        test = 1'b1;
        settle_and_measure();
        check_level("test level", TEST_REFERENCE);
        for (int o = 0; o < 2; o++)
            for (int t = 0; t < 2; t++)
                test_gain[o][t] = gain_db(CHANNEL, o, t, TEST_PEAK);
        worst_match = 0.0;
        for (int o = 0; o < 2; o++) begin
            error = abs_real((test_gain[o][TONE_40M] - test_gain[o][TONE_20M])
                             - (rf_gain[o][TONE_40M] - rf_gain[o][TONE_20M]));
            if (error > worst_match)
                worst_match = error;
        end
        check(worst_match <= MATCH_TOLERANCE_DB, "test-mode response",
              $sformatf("40 MHz against 20 MHz: RF I %0.3f dB, test I %0.3f dB, worst I/Q difference %0.3f dB (limit %0.1f dB)",
                        rf_gain[OUT_I][TONE_40M] - rf_gain[OUT_I][TONE_20M],
                        test_gain[OUT_I][TONE_40M] - test_gain[OUT_I][TONE_20M],
                        worst_match, MATCH_TOLERANCE_DB));

        // leave test mode, first window right after LO_EN rises
        $display("phase: leave test mode");
        after_clock_edge(19.3e3);
        test = 1'b0;
        await(LO_HIGH);
        lo_rise_ps = $realtime;
        measure(EARLY_WINDOW_PS);
        least_shortfall = 1.0e3;
        for (int o = 0; o < 2; o++) begin
            error = gain_db(PROMPT_REFERENCE, o, TONE_20M, RF_PEAK) - gain_db(CHANNEL, o, TONE_20M, RF_PEAK);
            if (error < least_shortfall)
                least_shortfall = error;
        end
        check(least_shortfall > RECOVERY_TOLERANCE_DB, "gain short after LO_EN rises",
              $sformatf("20 MHz gain %0.3f dB below a channel without LO recovery over the first %0.0f ns (at least %0.1f dB)",
                        least_shortfall, EARLY_WINDOW_PS / 1000.0, RECOVERY_TOLERANCE_DB));

        // Wait out the recovery time, then measure at once
        if ($realtime < lo_rise_ps + channel.LO_RECOVERY_S * 1.0e12)
            #(lo_rise_ps + channel.LO_RECOVERY_S * 1.0e12 - $realtime);
        measure();
        worst_return = 0.0;
        for (int o = 0; o < 2; o++) begin
            error = abs_real(gain_db(CHANNEL, o, TONE_20M, RF_PEAK) - rf_gain_before[o]);
            if (error > worst_return)
                worst_return = error;
        end
        check(worst_return <= RECOVERY_TOLERANCE_DB, "normal gain back",
              $sformatf("20 MHz gain within %0.4f dB of its value before test mode from %0.1f ns after LO_EN rose (limit %0.1f dB)",
                        worst_return, channel.LO_RECOVERY_S * 1.0e9, RECOVERY_TOLERANCE_DB));
        settle_and_measure();
        check_level("RF level after test mode", RF_REFERENCE);

        // pulses shorter than the synchroniser
        $display("phase: short TEST pulses");
        lo_falls_before = lo_falls;
        tst_rises_before = tst_rises;
        for (int pulse = 0; pulse < 4; pulse++) begin
            after_clock_edge(3.0e3 + 5.0e3 * pulse);
            test = 1'b1;
            #(4.0e3);
            test = 1'b0;
        end
        #(10 * CLK_PERIOD_PS);
        check(lo_falls == lo_falls_before && lo_en, "pulses between clock edges",
              $sformatf("LO_EN fell %0d times over four 4 ns pulses that no edge sampled",
                        lo_falls - lo_falls_before));
        for (int pulse = 0; pulse < 8; pulse++) begin
            after_clock_edge(CLK_PERIOD_PS - 1.0e3 - 2.5e3 * pulse);
            test = 1'b1;
            #(5.0e3 + 5.0e3 * pulse);
            test = 1'b0;
            #(12 * CLK_PERIOD_PS);
        end
        check(tst_rises == tst_rises_before && lo_falls > lo_falls_before, "pulses across clock edges",
              $sformatf("LO_EN fell %0d times, TST_EN rose %0d times over eight pulses of 5 to 40 ns",
                        lo_falls - lo_falls_before, tst_rises - tst_rises_before));
        settle_and_measure();
        check_level("RF level after short pulses", RF_REFERENCE);

        // a request that flips inside the dead time
        $display("phase: request flipping in the dead time");
        stalls_before = stalls;
        for (int hold = 1; hold <= DEAD_CYCLES + 4; hold++) begin
            after_clock_edge(11.0e3);
            test = 1'b1;
            repeat (hold) @(posedge clk);
            #(6.0e3);
            test = 1'b0;
            await(LO_HIGH);
        end
        flip_test('{3, 1, 1, 1, 2});
        await(TST_HIGH);
        flip_test('{3, 1, 1, 1, 2});
        await(LO_HIGH);
        check(stalls == stalls_before, "request flipping in the dead time",
              $sformatf("%0d waits for an output ran out of %0d CLK cycles", stalls - stalls_before, AWAIT_CYCLES));

        // glitching TEST that comes to rest high, then low
        $display("phase: glitching TEST");
        glitch_test(3.0e6, 1'b1);
        settle_and_measure();
        check_level("test level after glitching TEST", TEST_REFERENCE);
        glitch_test(3.0e6, 1'b0);
        settle_and_measure();
        check_level("RF level after glitching TEST", RF_REFERENCE);

        // reset from test mode with TEST and CLK active, release with TEST high
        $display("phase: reset from test mode, TEST and CLK active");
        test = 1'b1;
        settle_and_measure();
        after_clock_edge(9.9e3);
        rst_n = 1'b0;
        #(1.0);
        check(!lo_en && !tst_en, "reset asserted from test mode",
              $sformatf("1 ps after RST_N fell: LO_EN=%b TST_EN=%b", lo_en, tst_en));
        fork
            glitch_test(1.0e6, 1'b1);
            glitch_clock(1.0e6);
        join
        #(4 * CLK_PERIOD_PS + 5.3e3);
        release_reset();
        settle_and_measure();
        check_level("test level out of reset with TEST high", TEST_REFERENCE);

        // reset from the RF path, release with TEST low
        $display("phase: reset from the RF path, TEST and CLK active");
        test = 1'b0;
        settle_and_measure();
        after_clock_edge(21.2e3);
        rst_n = 1'b0;
        #(1.0);
        check(!lo_en && !tst_en, "reset asserted from the RF path",
              $sformatf("1 ps after RST_N fell: LO_EN=%b TST_EN=%b", lo_en, tst_en));
        fork
            glitch_test(1.0e6, 1'b0);
            glitch_clock(1.0e6);
        join
        #(4 * CLK_PERIOD_PS + 17.1e3);
        release_reset();
        settle_and_measure();
        check_level("RF level out of reset with TEST low", RF_REFERENCE);

        // each code in turn on the RF path
        $display("phase: bandwidth modes on the RF path");
        timed_mode_change("code 1 selects BW20", 2'd1);
        settle_and_measure();
        check_level("RF level in BW20", MODE_RF_REFERENCE);
        separation = -gain_over_default_db(TONE_40M);
        check(separation >= MODE_SEPARATION_DB, "BW20 narrows the band",
              $sformatf("40 MHz gain %0.2f dB below the default mode, the less of I and Q (at least %0.1f dB)",
                        separation, MODE_SEPARATION_DB));
        timed_mode_change("code 3 selects the default mode", 2'd3);
        settle_and_measure();
        check_level("RF level with code 3", RF_REFERENCE);
        timed_mode_change("code 2 selects BW80", 2'd2);
        settle_and_measure();
        check_level("RF level in BW80", MODE_RF_REFERENCE);
        separation = gain_over_default_db(TONE_80M);
        check(separation >= MODE_SEPARATION_DB, "BW80 widens the band",
              $sformatf("80 MHz gain %0.2f dB above the default mode, the less of I and Q (at least %0.1f dB)",
                        separation, MODE_SEPARATION_DB));

        // BW bits sampled on different edges
        $display("phase: BW bits skewed across a clock edge");
        skewed_mode_change(2'd1, 0);
        skewed_mode_change(2'd2, 0);
        skewed_mode_change(2'd1, 1);
        skewed_mode_change(2'd2, 1);
        timed_mode_change("code 0 selects the default mode", 2'd0);
        mode_changes_before = mode_change_ps.size();
        skewed_changes = 0;
        for (int skew = 0; skew < 3; skew++) begin
            for (int first_bit = 0; first_bit < 2; first_bit++) begin
                skewed_change(2'd3, first_bit, 200.0 + 4.0e3 * skew, 300.0 + 3.0e3 * skew, edges);
                skewed_change(2'd0, first_bit, 300.0 + 3.0e3 * skew, 200.0 + 4.0e3 * skew, edges);
                skewed_changes += 2;
            end
        end
        check(mode_change_ps.size() == mode_changes_before && output_mode() == DEFAULT_MODE,
              "codes 0 and 3 skewed across an edge",
              $sformatf("%0d mode changes over %0d changes between codes 0 and 3 that passed codes 1 and 2",
                        mode_change_ps.size() - mode_changes_before, skewed_changes));
        settle_and_measure();
        check_level("RF level after skewed codes", RF_REFERENCE);

        // BW glitching on the RF path, coming to rest on BW20
        $display("phase: glitching BW");
        enable_changes_before = enable_changes;
        glitch_bw(3.0e6, 2'd1);
        settle_and_measure();
        check(enable_changes == enable_changes_before && lo_en && !tst_en, "LO_EN held while BW glitches",
              $sformatf("%0d changes of LO_EN or TST_EN, LO_EN=%b TST_EN=%b at the end",
                        enable_changes - enable_changes_before, lo_en, tst_en));
        check_level("RF level in BW20 after glitching BW", MODE_RF_REFERENCE);

        // mode changes with test mode
        $display("phase: bandwidth modes with test mode");
        test_with_mode_change("test mode entered with a mode change", 1'b1, 2'd2);
        settle_and_measure();
        check_level("test level in BW80", MODE_TEST_REFERENCE);
        enable_changes_before = enable_changes;
        timed_mode_change("code 1 selects BW20 in test mode", 2'd1);
        settle_and_measure();
        check_level("test level in BW20", MODE_TEST_REFERENCE);
        check(enable_changes == enable_changes_before && tst_en && !lo_en, "TST_EN held through a mode change",
              $sformatf("%0d changes of LO_EN or TST_EN, LO_EN=%b TST_EN=%b at the end",
                        enable_changes - enable_changes_before, lo_en, tst_en));
        test_with_mode_change("test mode left with a mode change", 1'b0, 2'd0);
        settle_and_measure();
        check_level("RF level after test mode with mode changes", RF_REFERENCE);

        // reset from BW20, BW glitching in reset, release on BW80
        $display("phase: reset from BW20 and BW80");
        set_code(2'd1);
        count_mode_edges(BW20_MODE, edges);
        after_clock_edge(13.33e3);
        rst_n = 1'b0;
        #(1.0);
        check(!bw20 && !bw80, "reset asserted from BW20",
              $sformatf("1 ps after RST_N fell: BW20=%b BW80=%b", bw20, bw80));
        fork
            glitch_bw(1.0e6, 2'd2);
            glitch_clock(1.0e6);
        join
        #(4 * CLK_PERIOD_PS + 8.3e3);
        release_reset();
        settle_and_measure();
        check_level("RF level in BW80 out of reset", MODE_RF_REFERENCE);

        // reset from BW80, release with code 0
        after_clock_edge(6.67e3);
        rst_n = 1'b0;
        #(1.0);
        check(!bw20 && !bw80, "reset asserted from BW80",
              $sformatf("1 ps after RST_N fell: BW20=%b BW80=%b", bw20, bw80));
        fork
            glitch_bw(1.0e6, 2'd0);
            glitch_clock(1.0e6);
        join
        #(4 * CLK_PERIOD_PS + 11.9e3);
        release_reset();
        settle_and_measure();
        check_level("RF level in the default mode out of reset", RF_REFERENCE);

        // sequencing over the whole run
        check(overlaps == 0, "never both high",
              overlaps == 0 ? "no output change, model step or CLK edge with LO_EN and TST_EN high"
                            : $sformatf("%0d events, the first at %0.3f ns", overlaps, first_overlap_ps / 1000.0));
        check(short_tst_rises == 0 && entries > 0, "dead time entering test mode",
              $sformatf("%0d entries, %0d TST_EN rises, shortest %0.3f ns after an output fell (at least %0.1f ns)",
                        entries, tst_rises, shortest_tst_ps / 1000.0, DEAD_PS / 1000.0));
        check(short_lo_rises == 0 && exits > 0, "dead time leaving test mode",
              $sformatf("%0d exits, %0d LO_EN rises, shortest %0.3f ns after an output fell (at least %0.1f ns)",
                        exits, lo_rises, shortest_lo_ps / 1000.0, DEAD_PS / 1000.0));
        check(short_releases == 0 && reset_releases == releases, "dead time out of reset",
              $sformatf("%0d releases, first output up %0.3f ns after RST_N at the soonest (at least %0.1f ns)",
                        reset_releases, shortest_release_ps / 1000.0, DEAD_PS / 1000.0));
        check(reset_highs == 0, "outputs low in reset",
              $sformatf("%0d samples with an output high while RST_N was low", reset_highs));
        check(mode_overlaps == 0, "BW20 and BW80 never both high",
              mode_overlaps == 0 ? "no output change, model step or CLK edge with BW20 and BW80 high"
                                 : $sformatf("%0d events, the first at %0.3f ns", mode_overlaps,
                                             first_mode_overlap_ps / 1000.0));
        check(reset_mode_highs == 0, "default mode in reset",
              $sformatf("%0d samples with a mode line high while RST_N was low", reset_mode_highs));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
