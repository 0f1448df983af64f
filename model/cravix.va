// ==================================================================================================
// cravix.va: Cravix bias generator, DC behaviour
// ==================================================================================================
`include "constants.vams"
`include "disciplines.vams"

module cravix(avdd, vee, vreset, vcc, vref, ib0, ib1);
  inout avdd, vee, vreset, vcc, vref, ib0, ib1;
  electrical avdd, vee, vreset, vcc, vref, ib0, ib1;
  branch (vreset, vee) out_reset;
  branch (vcc, vee) out_vcc;

  // ---- Conditions of the fit
  parameter real tnom    = 27.0                  ; // C
  parameter real vdd_nom = 5.0                   ; // V

  // ---- Resistor unit, res_high_po w=1.41 l=20.5
  parameter real ru      = 5.0e3  from (0:inf)   ; // Ohm at tnom
  parameter real ru_tc1  = 0.0                   ; // 1/K
  parameter real ru_tc2  = 0.0                   ; // 1/K^2
  parameter integer n_r1   = 74  from [1:inf)    ; // units
  parameter integer n_r2   = 4   from [1:inf)    ;
  parameter integer n_r0   = 53  from [1:inf)    ;
  parameter integer n_rvcc = 55  from [1:inf)    ;
  parameter integer n_r3   = 25  from [1:inf)    ;
  parameter real k_r1    = 1.0    from (0:inf)   ; // as built over n x unit
  parameter real k_r2    = 1.0    from (0:inf)   ;
  parameter real k_r0    = 1.0    from (0:inf)   ;
  parameter real k_rvcc  = 1.0    from (0:inf)   ;

  // ---- Loop A: VEB of Q_a over R1
  parameter real veb_g0    = 1.2  from (0:inf)   ; // V, extrapolated to 0 K
  parameter real veb_nom   = 0.65 from (0:inf)   ; // V at tnom
  parameter real veb_xti   = 3.0                 ; // curvature, VT units
  parameter real vos_a     = 0.0                 ; // V
  parameter real vos_a_tc1 = 0.0                 ; // V/K
  parameter real vos_a_tc2 = 0.0                 ; // V/K^2

  // ---- Loop P: VT ln(8 I_Qb/I_P) over R2
  parameter real area      = 8.0  from (0:inf)   ; // Q_c over Q_b
  parameter real kb        = 1.95 from (0:inf)   ; // I_Qb over I_A
  parameter real kb_tc     = 0.0                 ; // 1/K
  parameter real n_e       = 1.0  from (0:inf)   ; // emission coefficient
  parameter real n_e_tc1   = 0.0                 ; // 1/K
  parameter real n_e_tc2   = 0.0                 ; // 1/K^2
  parameter real vos_p     = 0.0                 ; // V
  parameter real vos_p_tc1 = 0.0                 ; // V/K
  parameter real vos_p_tc2 = 0.0                 ; // V/K^2

  // ---- Gate line and copies
  parameter real k_a       = 1.0                 ; // copy of I_A in IREF, through pb
  parameter real k_p       = 1.0                 ; // copy of I_P in IREF, through pb
  parameter real iref_sv   = 0.0                 ; // 1/V
  parameter real k_vcc     = 1.0  from (0:inf)   ; // ir_vcc over IREF
  parameter real k_vref    = 1.0  from (0:inf)   ; // VREF branch over IREF
  parameter real k_vref_tc = 0.0                 ; // 1/K
  parameter real k_vref_sv = 0.0                 ; // 1/V

  // ---- Column sinks
  parameter integer n_ib   = 6   from [1:inf)    ; // units of IREF
  parameter real k_ib      = 1.0  from (0:inf)   ;
  parameter real k_ib_tc   = 0.0                 ; // 1/K
  parameter real k_ib_sv   = 0.0                 ; // 1/V
  parameter real g_ib      = 0.0                 ; // 1/V, output conductance over IB
  parameter real v_ib_ref  = 2.5                 ; // V, pin voltage of k_ib
  parameter real v_knee    = 0.05 from (0:inf)   ; // V

  // ---- VRESET regulator
  parameter real stack_reset     = 2.0  from (0:inf) ; // VRESET over vfb
  parameter real vos_reset       = 0.0               ; // V, vfb - vr
  parameter real vos_reset_tc1   = 0.0               ; // V/K
  parameter real vos_reset_tc2   = 0.0               ; // V/K^2
  parameter real vos_reset_sv    = 0.0               ; // V/V
  parameter real a_ea_reset      = 100  from (0:inf) ; // V/V, EA gain to the pass gate
  parameter real a_ea_reset_tc   = 0.0               ; // 1/K, rise of 1/gain
  parameter real s_pass_reset    = 0.1  from (0:inf) ; // V, pass VSG rise per ln
  parameter real s_pass_reset_tc = 0.0               ; // 1/K
  parameter real i_knee_reset    = 1e-5 from (0:inf) ; // A

  // ---- VCC regulator
  parameter real stack_vcc       = 3.0  from (0:inf) ;
  parameter real vos_vcc         = 0.0               ;
  parameter real vos_vcc_tc1     = 0.0               ;
  parameter real vos_vcc_tc2     = 0.0               ;
  parameter real vos_vcc_sv      = 0.0               ;
  parameter real a_ea_vcc        = 100  from (0:inf) ;
  parameter real a_ea_vcc_tc     = 0.0               ;
  parameter real s_pass_vcc      = 0.1  from (0:inf) ;
  parameter real s_pass_vcc_tc   = 0.0               ;
  parameter real i_knee_vcc      = 1e-5 from (0:inf) ;

  real tk, dt, vt, dv, unit, r1, r2, r3;
  real veb, ia, ip, ratio_qb, emission, offset_p, residual, iref;
  real vr_reset, vr_vcc, load_reset, load_vcc, swing_reset, swing_vcc;
  real err_reset, err_vcc, ifeed_vref, isink, pin;
  integer step;

  analog function real log_load;
    input x;
    real x;
    begin
      // ln(1 + x) for a sourcing pin; a sinking pin continues with slope 1
      if (x >= 0)
        log_load = ln(1 + x);
      else
        log_load = x;
    end
  endfunction

  analog begin
    // ---- Temperature and supply
    tk = $temperature;
    dt = tk - (tnom + `P_CELSIUS0);
    vt = `P_K * tk / `P_Q;
    dv = V(avdd, vee) - vdd_nom;

    // ---- Resistor unit
    unit = ru * (1 + ru_tc1 * dt + ru_tc2 * dt * dt);
    r1 = k_r1 * n_r1 * unit;
    r2 = k_r2 * n_r2 * unit;
    r3 = n_r3 * unit;

    // ---- Loop A: I_A = (VEB + vos_a) / R1
    veb = veb_g0 * (1 - tk / (tnom + `P_CELSIUS0)) + veb_nom * tk / (tnom + `P_CELSIUS0)
          - veb_xti * vt * ln(tk / (tnom + `P_CELSIUS0));
    ia = (veb + vos_a + vos_a_tc1 * dt + vos_a_tc2 * dt * dt) / r1;

    // ---- Loop P: I_P R2 = n_e VT ln(area kb I_A / I_P) + vos_p
    ratio_qb = kb * (1 + kb_tc * dt);
    emission = n_e * (1 + n_e_tc1 * dt + n_e_tc2 * dt * dt);
    offset_p = vos_p + vos_p_tc1 * dt + vos_p_tc2 * dt * dt;
    ip = ia;
    for (step = 0; step < 12; step = step + 1) begin
      residual = ip * r2 - emission * vt * ln(area * ratio_qb * ia / ip) - offset_p;
      ip = ip - residual / (r2 + emission * vt / ip);
    end

    // ---- IREF on the gate line
    iref = (k_a * ia + k_p * ip) * (1 + iref_sv * dv);

    // ---- VRESET: stack x (R0 IREF + offset - pass swing / EA gain)
    vr_reset = k_r0 * n_r0 * unit * iref;
    load_reset = -I(out_reset);
    swing_reset = s_pass_reset * (1 + s_pass_reset_tc * dt) * log_load(load_reset / i_knee_reset);
    err_reset = vos_reset + vos_reset_tc1 * dt + vos_reset_tc2 * dt * dt + vos_reset_sv * dv
                - swing_reset * (1 + a_ea_reset_tc * dt) / a_ea_reset;
    V(out_reset) <+ stack_reset * (vr_reset + err_reset);
    I(avdd, vee) <+ load_reset;

    // ---- VCC: the same with R_VCC and three diodes
    vr_vcc = k_rvcc * n_rvcc * unit * k_vcc * iref;
    load_vcc = -I(out_vcc);
    swing_vcc = s_pass_vcc * (1 + s_pass_vcc_tc * dt) * log_load(load_vcc / i_knee_vcc);
    err_vcc = vos_vcc + vos_vcc_tc1 * dt + vos_vcc_tc2 * dt * dt + vos_vcc_sv * dv
              - swing_vcc * (1 + a_ea_vcc_tc * dt) / a_ea_vcc;
    V(out_vcc) <+ stack_vcc * (vr_vcc + err_vcc);
    I(avdd, vee) <+ load_vcc;

    // ---- VREF: the VREF copy into R3
    ifeed_vref = k_vref * (1 + k_vref_tc * dt + k_vref_sv * dv) * iref;
    I(avdd, vref) <+ ifeed_vref;
    I(vref, vee) <+ V(vref, vee) / r3;

    // ---- IB0 and IB1
    isink = n_ib * k_ib * (1 + k_ib_tc * dt + k_ib_sv * dv) * iref;
    pin = V(ib0, vee);
    I(ib0, vee) <+ isink * (1 + g_ib * (pin - v_ib_ref)) * (1 - exp(-max(pin, 0) / v_knee));
    pin = V(ib1, vee);
    I(ib1, vee) <+ isink * (1 + g_ib * (pin - v_ib_ref)) * (1 - exp(-max(pin, 0) / v_knee));
  end
endmodule
