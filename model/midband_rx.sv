// midband-rx channel model
`timescale 1ps/1fs

module midband_rx #(
    // update step in seconds; clk must run at exactly this period
    parameter real STEP_S = 100e-12,
    // transconductor current into the mixer tap held at AC ground, per RF pin volt, S
    // (model_check front-end .ac at 6.02 GHz, tt)
    parameter real GM_S = 77.61e-3,
    // the transconductance falls with the RF offset above the LO as a first-order lowpass of the
    // envelope with this corner (model_check front-end .ac from +20 to +200 MHz, tt)
    parameter real FG_HZ = 885.4e6,
    // mixer Norton current at baseband over the tap current; 2/pi for an ideal 50% single-balanced
    // mixer, lower with finite LO edges and the RF node load (model_check mixer transient, tt)
    parameter real MIX_GAIN = 0.5082,
    // input 1 dB compression amplitude of the front end, V peak at the pin (model_check front-end
    // transient, tt)
    parameter real V1DB_V = 0.1055,
    // TIA with the switching mixer as its source: passband transimpedance in ohm, natural
    // frequency and quality factor, and the pair of real zeros above the passband where the
    // OTA's loop gain runs out, a negative frequency for a zero in the right half plane
    // (model_check mixer transient, tt)
    parameter real ZT_OHM = 1417.0,
    parameter real F0_HZ = 48.83e6,
    parameter real Q = 0.8319,
    parameter real FZ1_HZ = 653.7e6,
    parameter real FZ2_HZ = -433.2e6,
    // the same TIA through the test path (model_check test-path .ac fit, tt)
    parameter real TEST_ZT_OHM = 1410.4,
    parameter real TEST_F0_HZ = 47.36e6,
    parameter real TEST_Q = 0.8955,
    // test path from the tester EMF to the TIA input per side, ohm, with both paths on the tester
    // pins (model_check test-path .ac, tt)
    parameter real RT_OHM = 395.6,
    // the same two TIA sets in the BW20 and BW80 modes, where C_in, C1 - C2 and the Miller
    // capacitance move f0, the zeros and the OTA's unity-gain frequency with the baseband edge
    // (model_check at tt with --at bw=20 and --at bw=80, mixer transient and test-path .ac)
    parameter real BW20_ZT_OHM = 1413.9,
    parameter real BW20_F0_HZ = 24.43e6,
    parameter real BW20_Q = 0.8633,
    parameter real BW20_FZ1_HZ = 288.0e6,
    parameter real BW20_FZ2_HZ = -331.8e6,
    parameter real BW20_TEST_ZT_OHM = 1413.2,
    parameter real BW20_TEST_F0_HZ = 24.51e6,
    parameter real BW20_TEST_Q = 0.8933,
    parameter real BW80_ZT_OHM = 1436.5,
    parameter real BW80_F0_HZ = 92.45e6,
    parameter real BW80_Q = 0.8621,
    parameter real BW80_FZ1_HZ = 879.0e6,
    parameter real BW80_FZ2_HZ = -634.6e6,
    parameter real BW80_TEST_ZT_OHM = 1422.8,
    parameter real BW80_TEST_F0_HZ = 89.60e6,
    parameter real BW80_TEST_Q = 0.9779,
    // input-referred noise density of each envelope component at the pin, V/rtHz, so that each
    // output carries the gain times this density; an estimate from .noise (model_check, tt)
    parameter real VN_V_RTHZ = 0.764e-9,
    // time from LO_EN rising until the conversion gain is within 0.5 dB of its final value, while
    // VGB and the switch gates charge to their bias (lo_on, ss_cold, the slower of its two corners)
    parameter real LO_RECOVERY_S = 33.2e-9,
    // noise generator seed
    parameter longint unsigned SEED = 64'h2545F4914F6CDD1D
) (
    input  logic clk,
    input  logic lo_en,
    input  logic tst_en,
    // baseband mode lines, one-hot from rx_ctrl; both low is the default mode
    input  logic bw20,
    input  logic bw80,
    input  real  rf_re,
    input  real  rf_im,
    input  real  tst_v,
    output real  bbi,
    output real  bbq
);

    localparam real PI = 3.14159265358979323846;
    localparam real H = STEP_S / 2.0;

    // tanh(x)/x is 1 dB down at x = 0.61246, which sets the saturation amplitude from V1DB_V
    localparam real X1DB = 0.61246;
    localparam real VSAT = V1DB_V / X1DB;

    // noise per sample and envelope component for a one-sided density VN_V_RTHZ
    localparam real NOISE_SIGMA = VN_V_RTHZ * $sqrt(0.5 / STEP_S);

    // The gain recovers as 1 - exp(-t/tau), which is 0.5 dB short at t = LO_RECOVERY_S
    localparam real RECOVERY_TAU_S = LO_RECOVERY_S / $ln(1.0 / (1.0 - 10.0 ** (-0.5 / 20.0)));
    localparam real RECOVERY_STEP = LO_RECOVERY_S > 0.0 ? 1.0 - $exp(-STEP_S / RECOVERY_TAU_S) : 1.0;

    // TIA sets by mode (default, BW20, BW80): RF path, then test path
    localparam logic [1:0] DEFAULT = 2'd0;
    localparam logic [1:0] NARROW = 2'd1;
    localparam logic [1:0] WIDE = 2'd2;
    localparam real MODE_ZT [3] = '{ZT_OHM, BW20_ZT_OHM, BW80_ZT_OHM};
    localparam real MODE_F0 [3] = '{F0_HZ, BW20_F0_HZ, BW80_F0_HZ};
    localparam real MODE_Q [3] = '{Q, BW20_Q, BW80_Q};
    localparam real MODE_FZ1 [3] = '{FZ1_HZ, BW20_FZ1_HZ, BW80_FZ1_HZ};
    localparam real MODE_FZ2 [3] = '{FZ2_HZ, BW20_FZ2_HZ, BW80_FZ2_HZ};
    localparam real MODE_TEST_ZT [3] = '{TEST_ZT_OHM, BW20_TEST_ZT_OHM, BW80_TEST_ZT_OHM};
    localparam real MODE_TEST_F0 [3] = '{TEST_F0_HZ, BW20_TEST_F0_HZ, BW80_TEST_F0_HZ};
    localparam real MODE_TEST_Q [3] = '{TEST_Q, BW20_TEST_Q, BW80_TEST_Q};

    localparam real WG = 2.0 * PI * FG_HZ;

    longint unsigned state;
    real recovery;
    real ire_last, iim_last, gre, gim;
    real ui_last, uq_last;
    real yi, wi, yq, wq;
    real out_i, out_q;

    initial begin
        state = SEED;
        recovery = 0.0;
        ire_last = 0.0;
        iim_last = 0.0;
        gre = 0.0;
        gim = 0.0;
        ui_last = 0.0;
        uq_last = 0.0;
        yi = 0.0;
        wi = 0.0;
        yq = 0.0;
        wq = 0.0;
        out_i = 0.0;
        out_q = 0.0;
    end

    assign bbi = out_i;
    assign bbq = out_q;

    // uniform deviate in (0, 1) from xorshift64*
    function automatic real uniform(inout longint unsigned s);
        longint unsigned product;
        s = s ^ (s >> 12);
        s = s ^ (s << 25);
        s = s ^ (s >> 27);
        product = s * 64'h2545F4914F6CDD1D;
        return (real'(product >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Trapezoidal step of y'' + (w0/q) y' + w0^2 y = -w0^2 zt u on the state {y, w}, with input u
    // now and u_last one step ago. The TIA's damping depends on its source, so the mode picks
    // the set of w0, q and zt.
    function automatic void tia_step(inout real y, inout real w, input real u, input real u_last,
                                     input real w0, input real q, input real zt);
        real r0, r1, det;
        r0 = y + H * w;
        r1 = w - H * (w0 * w0 * y + (w0 / q) * w) - H * w0 * w0 * zt * (u + u_last);
        det = 1.0 + H * w0 / q + H * H * w0 * w0;
        y = ((1.0 + H * w0 / q) * r0 + H * r1) / det;
        w = (-H * w0 * w0 * r0 + r1) / det;
    endfunction

    // Output y + b1 y' + b2 y'' of the state, with y'' taken from the TIA's equation
    function automatic real zeros_out(input real y, input real w, input real u, input real w0,
                                      input real q, input real zt, input real b1, input real b2);
        return y + b1 * w + b2 * (-w0 * w0 * zt * u - (w0 / q) * w - w0 * w0 * y);
    endfunction

    always @(posedge clk) begin
        longint unsigned next_state;
        real vre, vim, magnitude, scale, radius, angle;
        real ire, iim, itest, ui, uq, w0, q, zt, conversion;
        logic [1:0] mode;
        real b1, b2, gre_next, gim_next;
        real yi_next, wi_next, yq_next, wq_next;

        // pin envelope with input-referred noise (Box-Muller)
        next_state = state;
        radius = $sqrt(-2.0 * $ln(uniform(next_state)));
        angle = 2.0 * PI * uniform(next_state);
        vre = rf_re + NOISE_SIGMA * radius * $cos(angle);
        vim = rf_im + NOISE_SIGMA * radius * $sin(angle);

        // front end, envelope tanh compression
        magnitude = $sqrt(vre * vre + vim * vim);
        scale = magnitude > 1e-12 * VSAT ? VSAT * tanh(magnitude / VSAT) / magnitude : 1.0;

        // conversion, cut while LO_EN is low and recovering after it rises
        conversion = lo_en ? recovery + (1.0 - recovery) * RECOVERY_STEP : 0.0;
        ire = GM_S * conversion * scale * vre;
        iim = GM_S * conversion * scale * vim;

        // transconductance falling with the offset, trapezoidal step of g' = wg (i - g)
        gre_next = ((1.0 - H * WG) * gre + H * WG * (ire + ire_last)) / (1.0 + H * WG);
        gim_next = ((1.0 - H * WG) * gim + H * WG * (iim + iim_last)) / (1.0 + H * WG);

        // commutation, Q taking -Im so that Q leads I for RF above the LO, and the test path
        itest = tst_en ? tst_v / RT_OHM : 0.0;
        ui = MIX_GAIN * gre_next + itest;
        uq = -MIX_GAIN * gim_next + itest;

        // TIA update in the selected mode; rx_ctrl never raises both lines, and BW20 wins if both are
        mode = bw20 ? NARROW : bw80 ? WIDE : DEFAULT;
        w0 = 2.0 * PI * (tst_en ? MODE_TEST_F0[mode] : MODE_F0[mode]);
        q = tst_en ? MODE_TEST_Q[mode] : MODE_Q[mode];
        zt = tst_en ? MODE_TEST_ZT[mode] : MODE_ZT[mode];
        b1 = tst_en ? 0.0 : 1.0 / (2.0 * PI * MODE_FZ1[mode]) + 1.0 / (2.0 * PI * MODE_FZ2[mode]);
        b2 = tst_en ? 0.0 : 1.0 / (4.0 * PI * PI * MODE_FZ1[mode] * MODE_FZ2[mode]);
        yi_next = yi;
        wi_next = wi;
        yq_next = yq;
        wq_next = wq;
        tia_step(yi_next, wi_next, ui, ui_last, w0, q, zt);
        tia_step(yq_next, wq_next, uq, uq_last, w0, q, zt);
        state <= next_state;
        recovery <= conversion;
        ire_last <= ire;
        iim_last <= iim;
        gre <= gre_next;
        gim <= gim_next;
        out_i <= zeros_out(yi_next, wi_next, ui, w0, q, zt, b1, b2);
        out_q <= zeros_out(yq_next, wq_next, uq, w0, q, zt, b1, b2);
        yi <= yi_next;
        wi <= wi_next;
        yq <= yq_next;
        wq <= wq_next;
        ui_last <= ui;
        uq_last <= uq;
    end

    function automatic real tanh(input real x);
        real e;
        e = $exp(-2.0 * (x < 0.0 ? -x : x));
        return (x < 0.0 ? -1.0 : 1.0) * (1.0 - e) / (1.0 + e);
    endfunction

endmodule
