// crisp-chop real-number model

`timescale 1ns / 1ps

module crisp_chop_model #(
    // Time step, in ns
    parameter real DT_NS = 100.0,

    // Supply and temperature
    parameter real VDD = 1.8,
    parameter real TEMP = 27.0,

    // Source and feedback network
    parameter real RS = 10.0e3,
    parameter real RF = 900.0e3,
    parameter real RG = 100.0e3,
    parameter real CLOAD = 20.0e-12,

    // Wideband path
    parameter real GM1 = 14.0e-6,
    parameter real I1_SINK = 3.0e-6,
    parameter real I1_SOURCE = 0.5e-6,
    parameter real VOS1 = 0.0,
    parameter real G1 = 10.0e-9,
    parameter real C1 = 0.2e-12,
    parameter real CIN = 1.0e-12,
    parameter real GM2 = 100.0e-6,
    parameter real G2 = 0.1e-6,
    parameter real I2_MAX = 5.0e-6,
    parameter real C2 = 0.2e-12,
    parameter real CC = 9.0e-12,
    parameter real RNULL = 50.0e3,

    // Chopped path
    parameter real GM3 = 7.0e-6,
    parameter real I3_MAX = 0.2e-6,
    parameter real VOS3 = 0.0,
    parameter real R3_STAGE = 2.0e9,
    parameter real CP = 40.0e-15,
    parameter real FCHOP = 20.0e3,

    // Integrator and zero
    parameter real GMI = 45.0e-6,
    parameter real GI = 20.0e-9,
    parameter real RZ = 1.9e6,
    parameter real CINT = 40.0e-12,
    parameter real CMATCH = 40.0e-12,
    parameter real C_INT_IN = 2.0e-12,
    parameter real C_INT_OUT = 0.5e-12,

    // Input-referred white noise densities, in V/rtHz
    parameter real EN1 = 0.0,
    parameter real EN3 = 0.0,
    parameter integer NOISE = 0,
    parameter integer SEED = 1
) (
    input  real  sig,
    input  real  ref_level,
    input  logic phi1,
    input  logic phi2,
    output real  out
);

    localparam real DT = DT_NS * 1.0e-9;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KT = BOLTZMANN * (TEMP + 273.15);

    // Companion conductances of the fixed capacitors
    localparam real CT_IN = CIN / DT;
    localparam real CT_N1 = C1 / DT;
    localparam real CT_OUT = (C2 + CLOAD) / DT;
    localparam real CT_PLUS = (CMATCH + C_INT_IN) / DT;
    localparam real CT_MINUS = C_INT_IN / DT;
    localparam real CT_INT = CINT / DT;
    localparam real CT_INT_OUT = C_INT_OUT / DT;

    // Miller branch: Rnull in series with Cc, stepped by backward Euler
    localparam real GC = 1.0 / (RNULL + DT / CC);

    // Feedback tap: Thevenin resistance of the network and its node sum
    localparam real R_TAP = RF * RG / (RF + RG);
    localparam real D_TAP = CT_IN + 1.0 / RF + 1.0 / RG;

    // chop_out swaps Cp on each stage output twice a period, a resistance 1 / (2 fchop Cp)
    localparam real G3 = 1.0 / R3_STAGE + 2.0 * FCHOP * CP;

    // Source node, solved exactly over one step
    localparam real SOURCE_WEIGHT = 1.0 - $exp(-DT / (RS * CIN));

    // Per-sample deviation of a white density over the step's Nyquist band
    localparam real SAMPLE_SCALE = $sqrt(1.0 / (2.0 * DT));

    // Output stage level with n1 at its operating point
    localparam real VQ = VDD / 2.0;

    // States: input and tap in volts, n1 and the integrator as deviations
    real v_in;
    real v_tap;
    real v_n1;
    real v_out;
    real v_cc;
    real v_plus;
    real v_minus;
    real v_int;

    // Chopper sign: +1 in phase 1, -1 in phase 2, 0 while both are open
    real chop;

    integer seed;

    // Large-signal currents
    // The input stage clips at I1_SINK drawing out of n1 and at I1_SOURCE driving into it,
    // both with the slope GM1 at zero.
    function automatic real input_limit(input real x);
        input_limit = (x >= 0.0) ? I1_SINK : I1_SOURCE;
    endfunction

    function automatic real input_current(input real x);
        input_current = input_limit(x) * $tanh(GM1 * x / input_limit(x));
    endfunction

    function automatic real input_slope(input real x);
        real t;
        t = $tanh(GM1 * x / input_limit(x));
        input_slope = GM1 * (1.0 - t * t);
    endfunction

    // Class-A stage: the source gives I2_MAX, the weak-inversion driver sinks I2_MAX e^(gm2 v / I2_MAX)
    function automatic real stage_current(input real v);
        stage_current = I2_MAX * (1.0 - $exp(GM2 * v / I2_MAX));
    endfunction

    function automatic real stage_slope(input real v);
        stage_slope = -GM2 * $exp(GM2 * v / I2_MAX);
    endfunction

    // The gm stage clips at its top loads' current
    function automatic real chopped_current(input real x);
        chopped_current = I3_MAX * $tanh(GM3 * x / I3_MAX);
    endfunction

    // Unit normal draw from the model's own seed
    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Operating point with chop_out in phase 1 and no noise
    task automatic operating_point;
        real beta, integrator_gain, k_total, k_offset, g_n1, g_out;
        real gain_open, level, v_diff, v_id;
        begin
            beta = RG / (RF + RG);
            integrator_gain = GMI / (GI + 1.0 / RZ);
            k_total = GM1 + GM3 * (1.0 / G3) * integrator_gain / RZ;
            k_offset = GM1 * VOS1 + GM3 * (1.0 / G3) * integrator_gain / RZ * VOS3;
            g_n1 = 1.0 / RZ + G1 - 1.0 / (RZ * RZ * (GI + 1.0 / RZ));
            g_out = G2 + (1.0 - beta) / RF;
            gain_open = GM2 * k_total / (g_n1 * g_out);
            level = (GM2 * k_offset / g_n1 + G2 * VQ + (1.0 - beta) * ref_level / RF) / g_out;

            v_out = (gain_open * (sig - (1.0 - beta) * ref_level) + level) / (1.0 + gain_open * beta);
            v_tap = beta * v_out + (1.0 - beta) * ref_level;
            v_in = sig;
            v_id = v_in - v_tap;
            v_n1 = -(k_total * v_id + k_offset) / g_n1;
            v_cc = v_n1 - v_out;

            v_diff = -GM3 * (v_id + VOS3) / G3;
            v_minus = 0.0;
            v_plus = v_diff;
            v_int = (GMI * v_diff + v_n1 / RZ) / (GI + 1.0 / RZ);
        end
    endtask

    // One backward-Euler step of every node
    task automatic advance;
        real noise_source, noise_tap, noise_wide, noise_chopped;
        real x_wide, i_wide, g_wide, i_stage, g_stage;
        real e_tap, a11, a1o, b1, ao1, aoo, bo, det;
        real i_plus, x_chopped;
        real p_diag, m_plus, m_minus, m_int, m_rhs, o_plus, o_minus, o_int, o_rhs;
        real v_plus_old, v_minus_old, v_int_old;
        begin
            // Draw the step's noise
            noise_source = 0.0;
            noise_tap = 0.0;
            noise_wide = 0.0;
            noise_chopped = 0.0;
            if (NOISE != 0) begin
                noise_source = $sqrt(4.0 * KT * RS) * SAMPLE_SCALE * gaussian();
                noise_tap = $sqrt(4.0 * KT * R_TAP) * SAMPLE_SCALE * gaussian();
                noise_wide = EN1 * SAMPLE_SCALE * gaussian();
                noise_chopped = EN3 * SAMPLE_SCALE * gaussian();
            end

            // Source resistor into the input capacitance
            v_in = v_in + (sig + noise_source - v_in) * SOURCE_WEIGHT;

            // Linearise the two stages about the last step
            x_wide = v_in - v_tap + VOS1 + noise_wide;
            i_wide = input_current(x_wide);
            g_wide = input_slope(x_wide);
            i_stage = stage_current(v_n1);
            g_stage = stage_slope(v_n1);

            // Tap: CT_IN (v_tap - v_tap') = (v_out - v_tap) / RF + (ref - v_tap) / RG + noise
            e_tap = (CT_IN * v_tap + ref_level / RG + noise_tap / R_TAP) / D_TAP;

            // n1: C1 dv/dt = -i1(v_in - v_tap) + (v_int - v_n1) / RZ - G1 v_n1 - i_cc
            a11 = CT_N1 + 1.0 / RZ + G1 + GC;
            a1o = -GC - g_wide / (RF * D_TAP);
            b1 = CT_N1 * v_n1 - i_wide - g_wide * (v_in + VOS1 + noise_wide - x_wide)
                 + v_int / RZ + GC * v_cc + g_wide * e_tap;

            // out: (C2 + CL) dv/dt = i2(v_n1) - G2 (v_out - VQ) + i_cc - (v_out - v_tap) / RF
            ao1 = -(g_stage + GC);
            aoo = CT_OUT + G2 + GC + 1.0 / RF - 1.0 / (RF * RF * D_TAP);
            bo = CT_OUT * v_out + i_stage - g_stage * v_n1 + G2 * VQ - GC * v_cc + e_tap / RF;

            det = a11 * aoo - a1o * ao1;
            v_n1 = (b1 * aoo - a1o * bo) / det;
            v_out = (a11 * bo - ao1 * b1) / det;
            v_tap = e_tap + v_out / (RF * D_TAP);

            // Hold the output inside the rails
            if (v_out > VDD) v_out = VDD;
            if (v_out < 0.0) v_out = 0.0;

            // Cc: Cc dv/dt = (v_n1 - v_out - v_cc) GC
            v_cc = v_cc + DT / CC * GC * (v_n1 - v_out - v_cc);

            // Input chopper and chop_out; the stage's n output drives the integrator's plus input
            x_chopped = chop * (v_in - v_tap) + VOS3 + noise_chopped;
            i_plus = -chop * chopped_current(x_chopped);

            // Integrator plus: (CMATCH + Cg) dv/dt = i_plus - G3 (v_plus - v_minus)
            v_plus_old = v_plus;
            v_minus_old = v_minus;
            v_int_old = v_int;
            p_diag = CT_PLUS + G3;

            // Integrator minus: Cg dv/dt + CINT d(v_minus - v_int)/dt = -i_plus + G3 (v_plus - v_minus)
            m_plus = -G3;
            m_minus = CT_MINUS + CT_INT + G3;
            m_int = -CT_INT;
            m_rhs = CT_MINUS * v_minus_old + CT_INT * (v_minus_old - v_int_old) - i_plus;

            // Integrator output: Co dv/dt + CINT d(v_int - v_minus)/dt = GMI (v_plus - v_minus) - GI v_int - (v_int - v_n1) / RZ
            o_plus = -GMI;
            o_minus = GMI - CT_INT;
            o_int = CT_INT_OUT + CT_INT + GI + 1.0 / RZ;
            o_rhs = CT_INT_OUT * v_int_old + CT_INT * (v_int_old - v_minus_old) + v_n1 / RZ;

            // Eliminate v_plus = (CT_PLUS v_plus' + i_plus + G3 v_minus) / p_diag
            m_rhs = m_rhs - m_plus * (CT_PLUS * v_plus_old + i_plus) / p_diag;
            m_minus = m_minus + m_plus * G3 / p_diag;
            o_rhs = o_rhs - o_plus * (CT_PLUS * v_plus_old + i_plus) / p_diag;
            o_minus = o_minus + o_plus * G3 / p_diag;

            det = m_minus * o_int - m_int * o_minus;
            v_minus = (m_rhs * o_int - m_int * o_rhs) / det;
            v_int = (m_minus * o_rhs - o_minus * m_rhs) / det;
            v_plus = (CT_PLUS * v_plus_old + i_plus + G3 * v_minus) / p_diag;
        end
    endtask

    // Step at mid-interval, so that clock edges on the grid are never sampled
    initial begin
        seed = SEED;
        chop = 1.0;
        #0.001;
        operating_point();
        out = v_out;
        #(DT_NS / 2.0 - 0.001);
        forever begin
            chop = phi1 ? 1.0 : (phi2 ? -1.0 : 0.0);
            advance();
            out = v_out;
            #(DT_NS);
        end
    end

endmodule
