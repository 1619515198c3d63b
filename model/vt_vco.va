// ---------------------------------------------------------------------------
//  vt_vco.va   behavioural model of the valtank oscillator
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module vt_vco(OUTP, OUTN, VTUNE, CODE0, CODE1, CODE2, CODE3, CODE4, VSS);
  inout OUTP, OUTN, VTUNE, CODE0, CODE1, CODE2, CODE3, CODE4, VSS;
  electrical OUTP, OUTN, VTUNE, CODE0, CODE1, CODE2, CODE3, CODE4, VSS;
  electrical env, ctl, slope;
  branch (OUTP, OUTN) coil;

  // code inputs
  parameter real vth      = 0.6;
  parameter real vth_w    = 0.01     from (0:inf);

  // coil: series L and R with its winding capacitance across
  parameter real l_coil   = 2e-9     from (0:inf);
  parameter real r_coil   = 1.0      from [0:inf);
  parameter real c_coil   = 0        from [0:inf);

  // bank, differential capacitance at each code
  parameter real c0  = 1e-12, c1  = 1e-12, c2  = 1e-12, c3  = 1e-12;
  parameter real c4  = 1e-12, c5  = 1e-12, c6  = 1e-12, c7  = 1e-12;
  parameter real c8  = 1e-12, c9  = 1e-12, c10 = 1e-12, c11 = 1e-12;
  parameter real c12 = 1e-12, c13 = 1e-12, c14 = 1e-12, c15 = 1e-12;
  parameter real c16 = 1e-12, c17 = 1e-12, c18 = 1e-12, c19 = 1e-12;
  parameter real c20 = 1e-12, c21 = 1e-12, c22 = 1e-12, c23 = 1e-12;
  parameter real c24 = 1e-12, c25 = 1e-12, c26 = 1e-12, c27 = 1e-12;
  parameter real c28 = 1e-12, c29 = 1e-12, c30 = 1e-12, c31 = 1e-12;

  // varactor, one gate against its well
  parameter real cv_min   = 50e-15   from [0:inf);
  parameter real cv_max   = 150e-15  from [0:inf);
  parameter real cv_v0    = 0        ;
  parameter real cv_w     = 0.3      from (0:inf);
  parameter real cv_k     = 0        ;

  // core at codes 0, 16 and 31, linear between
  parameter real a_set0   = 0.7      from (0:inf);
  parameter real a_set16  = 0.7      from (0:inf);
  parameter real a_set31  = 0.7      from (0:inf);
  parameter real c_core0  = 0;
  parameter real c_core16 = 0;
  parameter real c_core31 = 0;
  parameter real c_core_a = 0;
  parameter real vcm0     = 0.6;
  parameter real vcm16    = 0.6;
  parameter real vcm31    = 0.6;
  parameter real vcm_a    = 0;

  // negative conductance and amplitude loop
  parameter real gm_max   = 20e-3    from (0:inf);
  parameter real v_sat    = 0.2      from (0:inf);
  parameter real r_cm     = 10e3     from (0:inf);
  parameter real tau_env  = 1e-9     from (0:inf);
  parameter real tau_loop = 2e-9     from (0:inf);

  real b0, b1, b2, b3, b4, code, w16, w31;
  real m0_0, m0_1, m0_2, m0_3, m0_4, m0_5, m0_6, m0_7;
  real m0_8, m0_9, m0_10, m0_11, m0_12, m0_13, m0_14, m0_15;
  real m1_0, m1_1, m1_2, m1_3, m1_4, m1_5, m1_6, m1_7;
  real m2_0, m2_1, m2_2, m2_3, m3_0, m3_1, c_bank;
  real vd, vt, amp, a_set, c_core, vcm, c_var, gain, clamp;

  analog function real cv;
    input v, c_lo, c_hi, v0, w, k;
    real v, c_lo, c_hi, v0, w, k;
    begin
      cv = c_lo + 0.5 * (c_hi - c_lo) * (1 + tanh((v - v0) / w)) + k * v;
    end
  endfunction

  analog begin

    // code bits, smooth so that a code change is a ramp of capacitance
    b0 = 0.5 * (1 + tanh((V(CODE0, VSS) - vth) / vth_w));
    b1 = 0.5 * (1 + tanh((V(CODE1, VSS) - vth) / vth_w));
    b2 = 0.5 * (1 + tanh((V(CODE2, VSS) - vth) / vth_w));
    b3 = 0.5 * (1 + tanh((V(CODE3, VSS) - vth) / vth_w));
    b4 = 0.5 * (1 + tanh((V(CODE4, VSS) - vth) / vth_w));
    code = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4;

    // bank: C = sum over codes n of c_n times the weight of n
    m0_0  = c0  + b0 * (c1  - c0);    m0_1  = c2  + b0 * (c3  - c2);
    m0_2  = c4  + b0 * (c5  - c4);    m0_3  = c6  + b0 * (c7  - c6);
    m0_4  = c8  + b0 * (c9  - c8);    m0_5  = c10 + b0 * (c11 - c10);
    m0_6  = c12 + b0 * (c13 - c12);   m0_7  = c14 + b0 * (c15 - c14);
    m0_8  = c16 + b0 * (c17 - c16);   m0_9  = c18 + b0 * (c19 - c18);
    m0_10 = c20 + b0 * (c21 - c20);   m0_11 = c22 + b0 * (c23 - c22);
    m0_12 = c24 + b0 * (c25 - c24);   m0_13 = c26 + b0 * (c27 - c26);
    m0_14 = c28 + b0 * (c29 - c28);   m0_15 = c30 + b0 * (c31 - c30);
    m1_0  = m0_0  + b1 * (m0_1  - m0_0);    m1_1 = m0_2  + b1 * (m0_3  - m0_2);
    m1_2  = m0_4  + b1 * (m0_5  - m0_4);    m1_3 = m0_6  + b1 * (m0_7  - m0_6);
    m1_4  = m0_8  + b1 * (m0_9  - m0_8);    m1_5 = m0_10 + b1 * (m0_11 - m0_10);
    m1_6  = m0_12 + b1 * (m0_13 - m0_12);   m1_7 = m0_14 + b1 * (m0_15 - m0_14);
    m2_0  = m1_0 + b2 * (m1_1 - m1_0);      m2_1 = m1_2 + b2 * (m1_3 - m1_2);
    m2_2  = m1_4 + b2 * (m1_5 - m1_4);      m2_3 = m1_6 + b2 * (m1_7 - m1_6);
    m3_0  = m2_0 + b3 * (m2_1 - m2_0);      m3_1 = m2_2 + b3 * (m2_3 - m2_2);
    c_bank = m3_0 + b4 * (m3_1 - m3_0);

    // core against code and amplitude
    vd  = V(OUTP, OUTN);
    vt  = V(VTUNE, VSS);
    amp = V(env, VSS);
    w16 = min(code, 16) / 16;
    w31 = max(code - 16, 0) / 15;
    a_set  = a_set0  + w16 * (a_set16  - a_set0)  + w31 * (a_set31  - a_set16);
    c_core = c_core0 + w16 * (c_core16 - c_core0) + w31 * (c_core31 - c_core16)
             + c_core_a * (amp - a_set);
    vcm    = vcm0    + w16 * (vcm16    - vcm0)    + w31 * (vcm31    - vcm16)
             + vcm_a * (amp - a_set);

    // varactor gates at vcm +- vd/2 against the well, in series across the tank
    c_var = 0.25 * (cv(vcm + 0.5 * vd - vt, cv_min, cv_max, cv_v0, cv_w, cv_k)
                  + cv(vcm - 0.5 * vd - vt, cv_min, cv_max, cv_v0, cv_w, cv_k));

    // tank
    V(coil) <+ r_coil * I(coil) + l_coil * ddt(I(coil));
    I(slope) <+ V(slope) - 1e-9 * ddt(vd);
    I(OUTP, OUTN) <+ (c_coil + c_bank + c_core + c_var) * V(slope) / 1e-9;
    I(OUTP, VSS) <+ (V(OUTP, VSS) - vcm) / r_cm;
    I(OUTN, VSS) <+ (V(OUTN, VSS) - vcm) / r_cm;

    // Envelope: the mean of |vd| is 2A/pi.
    I(env) <+ 1e-3 * (tau_env * ddt(V(env)) + V(env) - `M_PI / 2 * sqrt(vd * vd + 1e-6));

    // Amplitude loop: an integrator held between -3 and 3 by a stiff soft clamp.
    // Its error fades out at zero amplitude and a slight leak pulls it to 0
    // there, so that it starts at half gain instead of wound up to full.
    clamp = 0.05 * (ln(1 + limexp((V(ctl) - 3) / 0.05)) - ln(1 + limexp((-3 - V(ctl)) / 0.05)));
    I(ctl) <+ 1e-3 * (tau_loop * ddt(V(ctl)) - (a_set - amp) / a_set * amp / (amp + 0.05)
                      + 1e-3 * V(ctl) + 100 * clamp);
    gain = 0.5 * gm_max * (1 + tanh(V(ctl)));
    I(OUTP, OUTN) <+ -gain * v_sat * tanh(vd / v_sat);
  end
endmodule
