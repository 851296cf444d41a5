// ----------------------------------------------------------------------------
// uwb_lna_model.sv    Real-number model of the LNA against trim code
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The RF figures hold at 4 GHz. The defaults are the model bench's fit to the
// drawn core at tt (signoff sim signoff/uwb_lna.toml model --corner tt), and
// the bench passes its own fit at every corner. Each block figure is a
// quadratic in u = (I_S - I_MID) / I_MID, written as X_0 + X_1 u + X_2 u^2.

module uwb_lna_model #(
    // Bias and trim
    parameter real I_STAGE_ZERO  =  2.1181e-3,   // I_S at code 0 (A)
    parameter real I_STAGE_STEP  =  0.1104e-3,   // I_S per code (A)
    parameter real REPLICA_RATIO =  0.5,         // replica over I_S while trim_en is high
    parameter real R_SENSE       =  251.0,       // RSP (ohm)
    parameter real SENSE_RATIO   =  1.016,       // RSM over RSP
    parameter real CMP_OFFSET    =  0.0,         // comparator offset, irep side (V)

    // Ports and tone
    parameter real FREQUENCY     =  4.0e9,       // Hz
    parameter real R_PORT        =  50.0,        // ohm
    parameter real C_BLOCK       =  100.0e-12,   // source DC block of the benches (F)
    parameter real I_MID         =  2.9277e-3,   // centre of the fits (A)

    // Input impedance at rf_in (ohm)
    parameter real Z_IN_RE_0 =  4.3141e+1,  parameter real Z_IN_RE_1 = -1.9602e+1,  parameter real Z_IN_RE_2 =  1.7220e+1,
    parameter real Z_IN_IM_0 =  9.6255e+0,  parameter real Z_IN_IM_1 = -3.5462e+0,  parameter real Z_IN_IM_2 =  2.0632e+0,

    // Input stage, v(d1) / v(rf_in)
    parameter real A1_RE_0   =  2.0817e+0,  parameter real A1_RE_1   = -2.2934e-1,  parameter real A1_RE_2   = -2.7059e-1,
    parameter real A1_IM_0   = -1.2210e+0,  parameter real A1_IM_1   = -7.8470e-1,  parameter real A1_IM_2   =  6.8971e-1,

    // Gain stage, v(d2) / v(d1)
    parameter real A2_RE_0   = -5.0973e-1,  parameter real A2_RE_1   = -6.1428e-1,  parameter real A2_RE_2   =  2.1197e-2,
    parameter real A2_IM_0   =  1.3372e+0,  parameter real A2_IM_1   =  6.5385e-1,  parameter real A2_IM_2   = -2.7893e-1,

    // Buffer with L7, v(rf_out) / v(d2)
    parameter real A3_RE_0   =  1.6502e+0,  parameter real A3_RE_1   =  9.2464e-4,  parameter real A3_RE_2   = -3.7143e-3,
    parameter real A3_IM_0   = -1.8212e-1,  parameter real A3_IM_1   = -2.2128e-3,  parameter real A3_IM_2   = -1.0551e-3,

    // Noise density at d1 with a noiseless source (V^2/Hz)
    parameter real N_D1_0    =  1.2071e-18, parameter real N_D1_1    = -9.1850e-19, parameter real N_D1_2    =  6.1325e-19,

    // Gain compression, |G(P)| = |G0| (1 + CUBIC_PER_MW P), P available (mW)
    parameter real CUBIC_PER_MW  = -4.2786
) (
    input  logic [3:0] code,
    input  real        i_ref,
    input  real        vdd,

    output real        i_stage,
    output real        i_replica,
    output real        v_irep,
    output real        v_iref,
    output logic       cmp,

    output real        s21_db,
    output real        s11_db,
    output real        nf_db,
    output real        iip3_dbm
);

    localparam real PI        = 3.141592653589793;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T_NOISE   = 290.0;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic real quadratic(input real x0, input real x1, input real x2, input real u);
        return x0 + x1 * u + x2 * u * u;
    endfunction

    function automatic real db10(input real x);
        return 10.0 * $log10(x);
    endfunction

    task automatic multiply(input real ar, input real ai, input real br, input real bi,
                            output real cr, output real ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task automatic divide(input real ar, input real ai, input real br, input real bi,
                          output real cr, output real ci);
        real norm;
        norm = br * br + bi * bi;
        cr = (ar * br + ai * bi) / norm;
        ci = (ai * br - ar * bi) / norm;
    endtask

    // ------------------------------------------------------------------------
    // Bias and trim
    // ------------------------------------------------------------------------

    // The DAC is binary-weighted, so I_S is linear in the code.
    function automatic real stage_current(input logic [3:0] value);
        return I_STAGE_ZERO + I_STAGE_STEP * real'(value);
    endfunction

    // cmp is high while the replica drop across RSP exceeds the reference
    // drop across RSM, which clears the bit under trial.
    always @* begin
        i_stage   = stage_current(code);
        i_replica = REPLICA_RATIO * i_stage;
        v_irep    = vdd - R_SENSE * i_replica + CMP_OFFSET;
        v_iref    = vdd - SENSE_RATIO * R_SENSE * i_ref;
        cmp       = (v_irep < v_iref);
    end

    // ------------------------------------------------------------------------
    // RF figures at FREQUENCY
    // ------------------------------------------------------------------------

    real u;
    real z_in_re, z_in_im, a1_re, a1_im, a2_re, a2_im, a3_re, a3_im;
    real z_c_im, z_s_re, z_s_im;
    real t_re, t_im, h1_re, h1_im, h_re, h_im, s21_re, s21_im, s11_re, s11_im;
    real gain_d1, noise_in, noise_factor;

    always @* begin
        u = (i_stage - I_MID) / I_MID;

        z_in_re = quadratic(Z_IN_RE_0, Z_IN_RE_1, Z_IN_RE_2, u);
        z_in_im = quadratic(Z_IN_IM_0, Z_IN_IM_1, Z_IN_IM_2, u);
        a1_re   = quadratic(A1_RE_0, A1_RE_1, A1_RE_2, u);
        a1_im   = quadratic(A1_IM_0, A1_IM_1, A1_IM_2, u);
        a2_re   = quadratic(A2_RE_0, A2_RE_1, A2_RE_2, u);
        a2_im   = quadratic(A2_IM_0, A2_IM_1, A2_IM_2, u);
        a3_re   = quadratic(A3_RE_0, A3_RE_1, A3_RE_2, u);
        a3_im   = quadratic(A3_IM_0, A3_IM_1, A3_IM_2, u);

        // Source of R_PORT behind C_BLOCK
        z_c_im = -1.0 / (2.0 * PI * FREQUENCY * C_BLOCK);
        z_s_re = R_PORT;
        z_s_im = z_c_im;

        // v(rf_in) / v_source = Z_in / (Z_in + Z_s), with v_source the open EMF
        divide(z_in_re, z_in_im, z_in_re + z_s_re, z_in_im + z_s_im, t_re, t_im);

        // S21 = 2 v(rf_out) / v_source
        multiply(t_re, t_im, a1_re, a1_im, h1_re, h1_im);
        multiply(h1_re, h1_im, a2_re, a2_im, h_re, h_im);
        multiply(h_re, h_im, a3_re, a3_im, h_re, h_im);
        s21_re = 2.0 * h_re;
        s21_im = 2.0 * h_im;
        s21_db = db10(s21_re * s21_re + s21_im * s21_im);

        // S11 at the source side of C_BLOCK
        divide(z_in_re - R_PORT, z_in_im + z_c_im, z_in_re + R_PORT, z_in_im + z_c_im, s11_re, s11_im);
        s11_db = db10(s11_re * s11_re + s11_im * s11_im);

        // NF from the noise at d1 referred to v_source. Noise added after d1
        // is left out, because a block run that holds d1 or d2 overstates it.
        // The gain stage shares node x with the input stage, and the
        // follower's gate swings with its source.
        gain_d1      = h1_re * h1_re + h1_im * h1_im;
        noise_in     = quadratic(N_D1_0, N_D1_1, N_D1_2, u) / gain_d1;
        noise_factor = 1.0 + noise_in / (4.0 * BOLTZMANN * T_NOISE * R_PORT);
        nf_db        = db10(noise_factor);

        // For y = a1 x + a3 x^3 the gain goes as 1 + (3/4)(a3/a1) A^2 and the
        // third-order intercept lies at A^2 = (4/3)|a1/a3|, so IIP3 = 1/|c| mW.
        iip3_dbm = -db10(CUBIC_PER_MW < 0.0 ? -CUBIC_PER_MW : CUBIC_PER_MW);
    end

endmodule
