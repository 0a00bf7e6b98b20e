// ---------------------------------------------------------------------------
// hoyvec.va    behavioural model of the phase shifter
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// ---------------------------------------------------------------------------
// Third-order compression and logic levels
// ---------------------------------------------------------------------------

// y = x - k*x^3, where a tone of amplitude u1db loses 1 dB. The input is
// clipped at the peak of the cubic, so the output holds its peak beyond it.
`define CUBIC_K(u1db)         ((1 - pow(10, -0.05)) / (0.75 * (u1db) * (u1db)))
`define CLIP(x, peak)         min(max(x, -(peak)), peak)
`define COMPRESS(x, k, peak)  (`CLIP(x, peak) - (k) * pow(`CLIP(x, peak), 3))

// a complex gain (re, im) on a signal x and its quadrature y
`define IN_PHASE(re, im, x, y)    ((re) * (x) + (im) * (y))
`define QUADRATURE(re, im, x, y)  ((re) * (y) - (im) * (x))

// 0 or 1 at the rails, smooth between them
`define LEVEL(pin)            (0.5 * (1 + tanh((V(pin, VSS) - 0.5 * supply) / logic_swing)))

module hoyvec_model(VDD, VSS, RFIN_P, RFIN_N, RFOUT_P, RFOUT_N,
                    I_B0, I_B1, I_B2, I_B3, I_SGN, I_SGN_B,
                    Q_B0, Q_B1, Q_B2, Q_B3, Q_SGN, Q_SGN_B);

inout  VDD, VSS, RFIN_P, RFIN_N, RFOUT_P, RFOUT_N;
input  I_B0, I_B1, I_B2, I_B3, I_SGN, I_SGN_B;
input  Q_B0, Q_B1, Q_B2, Q_B3, Q_SGN, Q_SGN_B;
electrical VDD, VSS, RFIN_P, RFIN_N, RFOUT_P, RFOUT_N;
electrical I_B0, I_B1, I_B2, I_B3, I_SGN, I_SGN_B;
electrical Q_B0, Q_B1, Q_B2, Q_B3, Q_SGN, Q_SGN_B;

// ---------------------------------------------------------------------------
// Parameters
// ---------------------------------------------------------------------------

// Every signal travels with its quadrature, formed once from the input as
// ddt(x)/(2*pi*f0), which is exact at f0 and only there. Compression acts on
// both, which keeps their fundamentals in quadrature.
parameter real f0          = 2.44e9;
parameter real logic_swing = 0.05;

// supply
parameter real idd_fixed   = 0;
parameter real idd_slice   = 0;

// input admittance
parameter real in_g        = 10e-3;
parameter real in_c        = 0;

// LNA
parameter real lna_re      = 1;
parameter real lna_im      = 0;
parameter real lna_u1db    = 1e3;

// filter, and its pull by the gate load of conducting slices
parameter real ppf_i_re    = 1;
parameter real ppf_i_im    = 0;
parameter real ppf_q_re    = 1;
parameter real ppf_q_im    = 0;
parameter real load_ii_re  = 0;
parameter real load_ii_im  = 0;
parameter real load_iq_re  = 0;
parameter real load_iq_im  = 0;
parameter real load_qi_re  = 0;
parameter real load_qi_im  = 0;
parameter real load_qq_re  = 0;
parameter real load_qq_im  = 0;

// VGA bit gains to the summing node, and the summing-node pull per slice
parameter real vga_i0_re   = 0;
parameter real vga_i0_im   = 0;
parameter real vga_i1_re   = 0;
parameter real vga_i1_im   = 0;
parameter real vga_i2_re   = 0;
parameter real vga_i2_im   = 0;
parameter real vga_i3_re   = 0;
parameter real vga_i3_im   = 0;
parameter real vga_q0_re   = 0;
parameter real vga_q0_im   = 0;
parameter real vga_q1_re   = 0;
parameter real vga_q1_im   = 0;
parameter real vga_q2_re   = 0;
parameter real vga_q2_im   = 0;
parameter real vga_q3_re   = 0;
parameter real vga_q3_im   = 0;
parameter real sum_load_re = 0;
parameter real sum_load_im = 0;
parameter real vga_u1db    = 1e3;

// output stage, Norton form
parameter real out_gm_re   = 0;
parameter real out_gm_im   = 0;
parameter real out_g       = 0;
parameter real out_c       = 0;
parameter real out_u1db    = 1e3;
parameter real out_vcm     = 1.2;
parameter real out_rcm     = 10e3;

// ---------------------------------------------------------------------------
// Behaviour
// ---------------------------------------------------------------------------

real w0, supply;
real k_lna, k_vga, k_out, peak_lna, peak_vga, peak_out;
real bi0, bi1, bi2, bi3, bq0, bq1, bq2, bq3;
real sign_i, sign_q, slices_i, slices_q;
real den_re, den_im, den;
real pi_re, pi_im, pq_re, pq_im;
real ki_re, ki_im, kq_re, kq_im, si_re, si_im, sq_re, sq_im;
real in_x, in_y, lna_in_x, lna_in_y, lna_x, lna_y, gate_i_x, gate_i_y, gate_q_x, gate_q_y;
real drive_i_x, drive_i_y, drive_q_x, drive_q_y, sum_x, sum_y, out_x, out_y;
real vout;

analog begin
    w0 = 2 * `M_PI * f0;
    supply = V(VDD, VSS);

    k_lna = `CUBIC_K(lna_u1db);
    k_vga = `CUBIC_K(vga_u1db);
    k_out = `CUBIC_K(out_u1db);
    peak_lna = 1 / sqrt(3 * k_lna);
    peak_vga = 1 / sqrt(3 * k_vga);
    peak_out = 1 / sqrt(3 * k_out);

    // codes and signs
    bi0 = `LEVEL(I_B0);
    bi1 = `LEVEL(I_B1);
    bi2 = `LEVEL(I_B2);
    bi3 = `LEVEL(I_B3);
    bq0 = `LEVEL(Q_B0);
    bq1 = `LEVEL(Q_B1);
    bq2 = `LEVEL(Q_B2);
    bq3 = `LEVEL(Q_B3);
    sign_i = `LEVEL(I_SGN) - `LEVEL(I_SGN_B);
    sign_q = `LEVEL(Q_SGN) - `LEVEL(Q_SGN_B);
    slices_i = bi0 + 2 * bi1 + 4 * bi2 + 8 * bi3;
    slices_q = bq0 + 2 * bq1 + 4 * bq2 + 8 * bq3;

    // supply
    I(VDD, VSS) <+ idd_fixed + idd_slice * (slices_i + slices_q);

    // input, and its quadrature
    in_x = V(RFIN_P, RFIN_N);
    in_y = ddt(in_x) / w0;
    I(RFIN_P, RFIN_N) <+ in_g * in_x + in_c * ddt(in_x);

    // LNA, compressed at its input as every block is
    lna_in_x = `COMPRESS(in_x, k_lna, peak_lna);
    lna_in_y = `COMPRESS(in_y, k_lna, peak_lna);
    lna_x = `IN_PHASE(lna_re, lna_im, lna_in_x, lna_in_y);
    lna_y = `QUADRATURE(lna_re, lna_im, lna_in_x, lna_in_y);

    // filter, P = P0 / (1 + load_i*slices_i + load_q*slices_q), Q from j*x
    den_re = 1 + load_ii_re * slices_i + load_iq_re * slices_q;
    den_im = load_ii_im * slices_i + load_iq_im * slices_q;
    den = den_re * den_re + den_im * den_im;
    pi_re = (ppf_i_re * den_re + ppf_i_im * den_im) / den;
    pi_im = (ppf_i_im * den_re - ppf_i_re * den_im) / den;
    gate_i_x = `IN_PHASE(pi_re, pi_im, lna_x, lna_y);
    gate_i_y = `QUADRATURE(pi_re, pi_im, lna_x, lna_y);

    den_re = 1 + load_qi_re * slices_i + load_qq_re * slices_q;
    den_im = load_qi_im * slices_i + load_qq_im * slices_q;
    den = den_re * den_re + den_im * den_im;
    pq_re = (ppf_q_re * den_re + ppf_q_im * den_im) / den;
    pq_im = (ppf_q_im * den_re - ppf_q_re * den_im) / den;
    gate_q_x = `IN_PHASE(pq_re, pq_im, lna_y, -lna_x);
    gate_q_y = `QUADRATURE(pq_re, pq_im, lna_y, -lna_x);

    // input pairs
    drive_i_x = `COMPRESS(gate_i_x, k_vga, peak_vga);
    drive_i_y = `COMPRESS(gate_i_y, k_vga, peak_vga);
    drive_q_x = `COMPRESS(gate_q_x, k_vga, peak_vga);
    drive_q_y = `COMPRESS(gate_q_y, k_vga, peak_vga);

    // VGAs summed in the shared load, S = (k_i*I + k_q*Q) / (1 + sum_load*slices)
    ki_re = sign_i * (bi0 * vga_i0_re + bi1 * vga_i1_re + bi2 * vga_i2_re + bi3 * vga_i3_re);
    ki_im = sign_i * (bi0 * vga_i0_im + bi1 * vga_i1_im + bi2 * vga_i2_im + bi3 * vga_i3_im);
    kq_re = sign_q * (bq0 * vga_q0_re + bq1 * vga_q1_re + bq2 * vga_q2_re + bq3 * vga_q3_re);
    kq_im = sign_q * (bq0 * vga_q0_im + bq1 * vga_q1_im + bq2 * vga_q2_im + bq3 * vga_q3_im);
    den_re = 1 + sum_load_re * (slices_i + slices_q);
    den_im = sum_load_im * (slices_i + slices_q);
    den = den_re * den_re + den_im * den_im;
    si_re = (ki_re * den_re + ki_im * den_im) / den;
    si_im = (ki_im * den_re - ki_re * den_im) / den;
    sq_re = (kq_re * den_re + kq_im * den_im) / den;
    sq_im = (kq_im * den_re - kq_re * den_im) / den;
    sum_x = `IN_PHASE(si_re, si_im, drive_i_x, drive_i_y) + `IN_PHASE(sq_re, sq_im, drive_q_x, drive_q_y);
    sum_y = `QUADRATURE(si_re, si_im, drive_i_x, drive_i_y) + `QUADRATURE(sq_re, sq_im, drive_q_x, drive_q_y);

    // output stage
    out_x = `COMPRESS(sum_x, k_out, peak_out);
    out_y = `COMPRESS(sum_y, k_out, peak_out);
    vout = V(RFOUT_P, RFOUT_N);
    I(RFOUT_P, RFOUT_N) <+ -`IN_PHASE(out_gm_re, out_gm_im, out_x, out_y) + out_g * vout + out_c * ddt(vout);
    I(RFOUT_P, VSS) <+ (V(RFOUT_P, VSS) - out_vcm) / out_rcm;
    I(RFOUT_N, VSS) <+ (V(RFOUT_N, VSS) - out_vcm) / out_rcm;
end

endmodule
