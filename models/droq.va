// ============================================================================
// droq.va : continuous behavioural model of DROQ
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// smooth switching, never a hard edge
`define step(x, width)  (0.5 * (1.0 + tanh((x) / (width))))
`define plus(x, width)  (0.5 * ((x) + sqrt((x) * (x) + (width) * (width))))

module droq_model(vdd, vss, en, boost_dis, iref, iout_i, iout_q);

    inout vdd, vss, en, boost_dis, iref, iout_i, iout_q;
    electrical vdd, vss, en, boost_dis, iref, iout_i, iout_q;

    // z nodes, held relative to vr
    electrical z_i, z_q;

    // control states, each an integrator on its own node
    electrical ready_state, arm_state, latch_state, join_state;
    electrical hold_pi, hold_ni, hold_pq, hold_nq;
    electrical agc_state;

    // ------------------------------------------------------------------------
    // Integrators
    // ------------------------------------------------------------------------

    parameter real gm_iq   = 126e-6  from (0:inf);     // main gm, z_i into the z_q node (S)
    parameter real gm_qi   = 126e-6  from (0:inf);     // main gm, z_q into the z_i node (S)
    parameter real i_m     = 30e-6   from (0:inf);     // large-signal limit of the main pair (A)
    parameter real c_z_i   = 10e-12  from (0:inf);     // z capacitance of CDTA1 (F)
    parameter real c_z_q   = 10e-12  from (0:inf);     // z capacitance of CDTA2 (F)
    parameter real phi_iq  = 2.0     from (-45:45);    // excess phase of the I to Q path (deg)
    parameter real phi_qi  = 2.0     from (-45:45);    // excess phase of the Q to I path (deg)
    parameter real f_phi   = 2e6     from (0:inf);     // frequency at which phi is given (Hz)
    parameter real g_p     = 0.5e-6  from (-inf:inf);  // parasitic conductance of a z node (S)
    parameter real g_l     = 25e-6   from [0:inf);     // loss pair gL (S)
    parameter real i_l     = 5e-6    from (0:inf);     // loss pair tail (A)
    parameter real g_c     = 17e-6   from (0:inf);     // condition pair gC at the preset I_C (S)
    parameter real alpha_c = 0.85    from (0:2);       // gC follows I_C to this power
    parameter real c_kick  = 70e-15  from [0:inf);     // kick capacitance into z_i (F)
    parameter real g_clamp = 0.5e-3  from (0:inf);     // z clamp until ready (S)

    // ------------------------------------------------------------------------
    // Outputs and reference
    // ------------------------------------------------------------------------

    parameter real a_out   = 2.0     from (0:inf);     // output copy ratio against the z current
    parameter real r_out   = 51e3    from (0:inf);     // output DC resistor to vo (ohm)
    parameter real v_r     = 1.2     from (0:inf);     // vr and vo against vss (V)
    parameter real r_iref  = 65e3    from (0:inf);     // iref pin as a diode at 10 uA (ohm)

    // ------------------------------------------------------------------------
    // Start-up timing
    // ------------------------------------------------------------------------

    parameter real t_ready = 0.6e-6  from (0:inf);     // enable edge to ready (s)
    parameter real t_arm   = 0.4e-6  from (0:inf);     // enable edge to the latch armed (s)
    parameter real t_join  = 0.45e-6 from (0:inf);     // latch set to err joined (s)
    parameter real t_fast  = 20e-9   from (0:inf);     // set, clear and preset time constant (s)

    // ------------------------------------------------------------------------
    // Detector, boost and latch
    // ------------------------------------------------------------------------

    parameter real i_b     = 1.5e-6  from [0:inf);     // boost current I_B into I_C (A)
    parameter real a_0     = 19e-6   from (0:inf);     // detector offset, amplitude at err = vr (A)
    parameter real g_det   = -15e3   from (-inf:inf);  // detector gain, err per amplitude (V/A)
    parameter real a_trip  = 20e-6   from (0:inf);     // amplitude that sets the boost latch (A)
    parameter real h_pre   = 1.7e-6  from [0:inf);     // hold preset until armed (A)
    parameter real r_droop = 0.18e6  from [0:inf);     // hold droop rate (1/s)
    parameter real t_hold  = 10e-9   from (0:inf);     // hold charge time constant (s)

    // ------------------------------------------------------------------------
    // AGC integrator
    // ------------------------------------------------------------------------

    parameter real i_c_pre = 1.3e-6  from [0:inf);     // I_C preset until joined (A)
    parameter real k_i     = -0.6    from (-inf:inf);  // integral gain, dI_C/dt per volt of err (A/s/V)
    parameter real k_p     = -1e-6   from (-inf:inf);  // proportional gain through the series zero (A/V)
    parameter real v_os    = 0.0     from (-inf:inf);  // AGC input offset, err against vr (V)
    parameter real v_ota_up   = 0.07 from (0:inf);     // OTA linear range, err above the offset (V)
    parameter real v_ota_down = 0.07 from (0:inf);     // OTA linear range, err below the offset (V)

    // state scaling
    localparam real unit_i = 1e-6;
    localparam real c_s    = 1e-12;

    real en_on, bdis_on, vdd_level;
    real ready, armed, latched, joined, boost_on;
    real tau_iq, tau_qi;
    real z_ii, z_qq, i_zi, i_zq, i_c, i_boost;
    real x_pi, x_ni, x_pq, x_nq, hpi, hni, hpq, hnq, reading, droop_norm, period;
    real tripped, set_drive, err, ota, agc, i_agc, v_c, v_ota;

    analog begin

        // --------------------------------------------------------------------
        // Enable and timers
        // --------------------------------------------------------------------

        vdd_level = V(vdd, vss);
        en_on     = `step(V(en, vss) - 0.5 * vdd_level, 0.05);
        bdis_on   = `step(V(boost_dis, vss) - 0.5 * vdd_level, 0.05);
        boost_on  = 1.0 - bdis_on;

        // each timer charges towards 1.5 while enabled and crosses 1 after
        // t ln 3, so the time constant is the delay over ln 3
        I(ready_state) <+ c_s * ddt(V(ready_state))
                          - c_s * (en_on * (1.5 - V(ready_state)) * ln(3.0) / t_ready
                                   - (1.0 - en_on) * V(ready_state) / t_fast);
        I(arm_state)   <+ c_s * ddt(V(arm_state))
                          - c_s * (en_on * (1.5 - V(arm_state)) * ln(3.0) / t_arm
                                   - (1.0 - en_on) * V(arm_state) / t_fast);
        ready = `step(V(ready_state) - 1.0, 0.02);
        armed = `step(V(arm_state) - 1.0, 0.02);

        // --------------------------------------------------------------------
        // States and detector reading
        // --------------------------------------------------------------------

        z_ii = V(z_i);
        z_qq = V(z_q);
        tau_iq = tan(phi_iq * `M_PI / 180.0) / (2.0 * `M_PI * f_phi);
        tau_qi = tan(phi_qi * `M_PI / 180.0) / (2.0 * `M_PI * f_phi);

        latched = V(latch_state);
        i_boost = i_b * boost_on * en_on * `plus(1.0 - latched, 1e-3);

        agc   = V(agc_state) * unit_i;
        hpi   = V(hold_pi) * unit_i;
        hni   = V(hold_ni) * unit_i;
        hpq   = V(hold_pq) * unit_i;
        hnq   = V(hold_nq) * unit_i;

        // held peaks against the mean over a period, so that the reading
        // equals the amplitude once settled
        period     = 2.0 * `M_PI * sqrt(c_z_i * c_z_q / (gm_iq * gm_qi));
        droop_norm = (r_droop * period > 1e-6) ? r_droop * period / (1.0 - exp(-r_droop * period)) : 1.0;
        reading    = 0.25 * (hpi + hni + hpq + hnq) * droop_norm;

        // --------------------------------------------------------------------
        // AGC and condition current
        // --------------------------------------------------------------------

        joined = `step(V(join_state) - 1.0, 0.02);
        err    = joined * g_det * (reading - a_0);
        v_ota  = v_ota_down + (v_ota_up - v_ota_down) * `step(err - v_os, 1e-3);
        ota    = v_ota * tanh((err - v_os) / v_ota);
        i_agc  = `plus(agc + joined * k_p * ota, 1e-9);
        i_c    = i_agc + i_boost;

        // The condition pair runs in moderate inversion, so gC rises slower
        // than I_C. Its tanh law keeps gC = g_c (I_C / i_c_pre)^alpha_c.
        v_c    = i_c_pre / g_c * pow(i_c / i_c_pre, 1.0 - alpha_c);

        // --------------------------------------------------------------------
        // Integrators
        // --------------------------------------------------------------------

        // transconductor currents into each z node: main path with its
        // excess phase as a first-order delay, loss pair and condition pair
        i_zi = -i_m * tanh(gm_qi * z_qq / i_m) + gm_qi * tau_qi * ddt(z_qq)
               - i_l * tanh(g_l * z_ii / i_l) + i_c * tanh(z_ii / v_c);
        i_zq =  i_m * tanh(gm_iq * z_ii / i_m) - gm_iq * tau_iq * ddt(z_ii)
               - i_l * tanh(g_l * z_qq / i_l) + i_c * tanh(z_qq / v_c);

        I(z_i) <+ c_z_i * ddt(z_ii) + g_p * z_ii - i_zi + g_clamp * (1.0 - ready) * z_ii
                  - c_kick * vdd_level * ddt(ready);
        I(z_q) <+ c_z_q * ddt(z_qq) + g_p * z_qq - i_zq + g_clamp * (1.0 - ready) * z_qq;

        // --------------------------------------------------------------------
        // Peak holds of the rectified detector copies
        // --------------------------------------------------------------------

        x_pi = `plus( a_out * i_zi, 1e-9);
        x_ni = `plus(-a_out * i_zi, 1e-9);
        x_pq = `plus( a_out * i_zq, 1e-9);
        x_nq = `plus(-a_out * i_zq, 1e-9);

        I(hold_pi) <+ c_s * ddt(V(hold_pi)) - c_s / unit_i * (`plus(x_pi - hpi, 1e-9) / t_hold
                      - r_droop * hpi + (1.0 - armed) * (h_pre - hpi) / t_fast);
        I(hold_ni) <+ c_s * ddt(V(hold_ni)) - c_s / unit_i * (`plus(x_ni - hni, 1e-9) / t_hold
                      - r_droop * hni + (1.0 - armed) * (h_pre - hni) / t_fast);
        I(hold_pq) <+ c_s * ddt(V(hold_pq)) - c_s / unit_i * (`plus(x_pq - hpq, 1e-9) / t_hold
                      - r_droop * hpq + (1.0 - armed) * (h_pre - hpq) / t_fast);
        I(hold_nq) <+ c_s * ddt(V(hold_nq)) - c_s / unit_i * (`plus(x_nq - hnq, 1e-9) / t_hold
                      - r_droop * hnq + (1.0 - armed) * (h_pre - hnq) / t_fast);

        // --------------------------------------------------------------------
        // Boost latch and join delay
        // --------------------------------------------------------------------

        // Set once armed when the reading reaches the trip level, or at once
        // when no boost arrives; cleared until armed, and so in power-down.
        tripped   = `step(reading - a_trip, 0.02 * a_trip);
        set_drive = armed * (1.0 - (1.0 - tripped) * boost_on);
        I(latch_state) <+ c_s * ddt(latched)
                          - c_s * (set_drive * (1.0 - latched) - (1.0 - armed) * latched) / t_fast;

        I(join_state)  <+ c_s * ddt(V(join_state))
                          - c_s * (latched * (1.5 - V(join_state)) * ln(3.0) / t_join
                                   - (1.0 - latched) * V(join_state) / t_fast);

        // --------------------------------------------------------------------
        // AGC integrator, preset until joined
        // --------------------------------------------------------------------

        I(agc_state) <+ c_s * ddt(V(agc_state))
                        - c_s / unit_i * ((1.0 - joined) * (i_c_pre - agc) / t_fast + joined * k_i * ota);

        // --------------------------------------------------------------------
        // Pins
        // --------------------------------------------------------------------

        I(iout_i, vss) <+ (V(iout_i, vss) - v_r) / r_out - a_out * i_zi;
        I(iout_q, vss) <+ (V(iout_q, vss) - v_r) / r_out - a_out * i_zq;
        I(iref, vss)   <+ V(iref, vss) / r_iref;
    end

endmodule
