// Real-number model of the aarfvfregulator LDO, integrated by forward Euler at a fixed time step.
`timescale 1ns / 1ps

module ldo_model (
  input  real vin,        // V
  input  real vref,       // V
  input  real iload,      // A, drawn from VOUT
  input  bit  ibias_ok,   // the 2 uA bias current is present
  input  bit  force_2st,
  input  bit  force_fvf,
  output real vout,       // V
  output real iin,        // A, drawn from VIN
  output bit  mode        // high in two-stage mode
);

  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;  // V/K

  // PARAMETERS
  // Written by the testbench from the parameter file, in SI units, before configured is set.
  // Arrays of two hold FVF mode at index 0 and two-stage mode at index 1.
  real step;                   // s
  real cload;                  // F
  real temperature;            // C
  real bleed;                  // A, VOUT's own load less the control current
  real offset[2];              // V, output less VREF at zero load
  real x_zero[2];              // V, x at zero load
  real reg_x[2];               // output change per volt of x, from the DC sweeps
  real ctrl_ispec[2];          // A, control current of the Mc1 units
  real ctrl_von[2];            // V, against VREF
  real ctrl_slope[2];
  real x_charge_max[2];        // A, largest current that charges x
  real miller;                 // F, C_M
  real zero[2];                // ohm, R_Z
  real x_cap;                  // F, x to ground
  real sub_ispec, sub_vth, sub_slope, sub_theta;      // M_SUB
  real main_ispec, main_vth, main_slope, main_theta;  // M_MAIN
  real main_ratio;             // M_MAIN over its diode Mpd
  real stage2_gain;            // stage 2 sink current per M_SUB current
  real stage2_offset;          // A, I_off
  real keeper;                 // A, mg's idle sink
  real mg_cap;                 // F, effective, from the takeover time
  real kick_trip;              // A, x's charging current just after the mode rises, M_SUB at the rising trip
  real kick;                   // A, the same with M_SUB at twice the entry current of stage 2
  real kick_time;              // s
  real trip_up, trip_dn;       // A, pass current
  real delay_up, delay_dn;     // s
  real iq[2];                  // A, input current at zero load
  real ground_full;            // A, ground current at 20 mA in two-stage mode
  bit  configured = 0;

  // STATE
  real x;                      // gate of M_SUB
  real miller_v;               // voltage across C_M
  real vsg_main;               // VIN less mg
  real vout_state;
  bit  mode_state;
  real mode_since;             // s, time of the last rise of the mode
  real kick_since;             // A, the kick of that rise
  real pending_since;          // s, time since the comparator has asked for the other mode
  bit  pending;

  real now;
  real thermal;

  // DEVICE EQUATIONS
  // EKV channel current with mobility reduction, source and bulk at VIN. Its drain term sets the dropout.
  function automatic real softplus_squared(real z);
    if (z > 40.0) return z * z;
    return $ln(1.0 + $exp(z)) ** 2;
  endfunction

  function automatic real channel(real ispec, real vth, real slope, real theta, real vsg, real vsd);
    real pinch;
    pinch = (vsg - vth) / slope;
    return ispec * (softplus_squared(pinch / (2.0 * thermal)) - softplus_squared((pinch - vsd) / (2.0 * thermal)))
           / (1.0 + theta * ((vsg > vth) ? vsg - vth : 0.0));
  endfunction

  function automatic real control_current(bit m, real vsense);
    return ctrl_ispec[m] * softplus_squared((vsense - vref - ctrl_von[m]) / ctrl_slope[m] / (2.0 * thermal));
  endfunction

  // The kick grows with the M_SUB current at the mode change, straight through the two measured points.
  function automatic real kick_at(real sub);
    real entry, share;
    entry = stage2_offset / stage2_gain;
    share = (sub - trip_up) / (2.0 * entry - trip_up);
    return (share < 0.0) ? kick_trip : kick_trip + share * (kick - kick_trip);
  endfunction

  function automatic real diode_current(real vsg);
    return channel(main_ispec, main_vth, main_slope, main_theta, vsg, vsg) / main_ratio;
  endfunction

  // EQUATIONS
  real i_sub, i_main, i_pass;
  real i_ctrl, v_settle, i_fold, i_kick, i_x;
  real i_miller;
  real i_diode, i_sink, i_offset;
  real i_bleed, i_ground;
  real own_2st, gain_ground;
  bit  request_2st;

  always_comb begin
    i_sub   = ibias_ok ? channel(sub_ispec, sub_vth, sub_slope, sub_theta, vin - x, vin - vout_state) : 0.0;
    i_main  = ibias_ok ? channel(main_ispec, main_vth, main_slope, main_theta, vsg_main, vin - vout_state) : 0.0;
    i_pass  = i_sub + i_main;

    // Control stage: Mc1 against the fold difference, given by the output that the loop settles to at this x
    i_ctrl   = ibias_ok ? control_current(mode_state, vout_state) : 0.0;
    v_settle = vref + offset[mode_state] + reg_x[mode_state] * (x - x_zero[mode_state]);
    i_fold   = ibias_ok ? control_current(mode_state, v_settle) : 0.0;
    i_kick   = mode_state ? kick_since * $exp(-(now - mode_since) / kick_time) : 0.0;
    i_x      = i_ctrl - i_fold + i_kick;
    if (i_x > x_charge_max[mode_state]) i_x = x_charge_max[mode_state];

    i_miller = (x - miller_v - vout_state) / zero[mode_state];

    // Stage 2 and the mg node
    i_diode  = diode_current(vsg_main);
    i_sink   = mode_state ? stage2_gain * i_sub : 0.0;
    i_offset = mode_state ? stage2_offset : 0.0;

    i_bleed  = ibias_ok ? bleed : 0.0;

    // Ground current: the zero-load current of the mode, which in two-stage mode grows with the load
    own_2st     = bleed + control_current(1, vref + offset[1]);
    gain_ground = (ground_full - iq[1]) / 20e-3;
    i_ground = !ibias_ok ? 0.0
             : mode_state ? iq[1] - own_2st + gain_ground * (i_pass - own_2st)
             : iq[0] - bleed - control_current(0, vref + offset[0]);

    request_2st = force_2st || (!force_fvf && i_pass > (mode_state ? trip_dn : trip_up));
  end

  assign vout = vout_state;
  assign iin  = i_pass + i_ground;
  assign mode = mode_state;

  // INITIAL STATE
  // Settled at zero load in FVF mode: mg where Mpd carries the keeper's current, and x where the pass
  // devices carry the output's own load at the output that the loop settles to.
  task automatic rest();
    real low, high, middle, settle, idle;
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15);
    low = 0.0;
    high = vin;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (diode_current(middle) > keeper) high = middle; else low = middle;
    end
    vsg_main = ibias_ok ? low : 0.0;
    low = 0.0;
    high = vin;
    repeat (60) begin
      middle = 0.5 * (low + high);
      settle = vref + offset[0] + reg_x[0] * (middle - x_zero[0]);
      idle = channel(main_ispec, main_vth, main_slope, main_theta, vsg_main, vin - settle);
      if (channel(sub_ispec, sub_vth, sub_slope, sub_theta, vin - middle, vin - settle) + idle
          > bleed + control_current(0, settle) + iload) low = middle; else high = middle;
    end
    x          = ibias_ok ? low : vin;
    vout_state = ibias_ok ? vref + offset[0] + reg_x[0] * (x - x_zero[0]) : 0.0;
    miller_v   = x - vout_state;
    mode_state = 0;
    pending    = 0;
    mode_since = 0.0;
    kick_since = 0.0;
  endtask

  // INTEGRATION
  always begin
    wait (configured);
    now = 0.0;
    rest();
    forever begin
      #(step * 1e9);
      now = now + step;

      if (!ibias_ok) begin
        // The bias-good holds both pass gates at VIN and the comparator in FVF mode. The bleed is off as well,
        // so the output would float at zero load: the model empties C_L at the bleed's current at least, so that
        // VOUT reaches 0 at any load.
        x          = vin;
        vsg_main   = 0.0;
        miller_v   = x - vout_state;
        mode_state = 0;
        pending    = 0;
        vout_state = vout_state - step * ((iload > bleed) ? iload : bleed) / cload;
        if (vout_state < 0.0) vout_state = 0.0;
      end else begin
        x          = x + step * (i_x - i_miller) / x_cap;
        miller_v   = miller_v + step * i_miller / miller;
        vsg_main   = vsg_main + step * (i_sink - i_offset - i_diode + keeper) / mg_cap;
        vout_state = vout_state + step * (i_pass + i_miller - iload - i_bleed - i_ctrl) / cload;
        if (x < 0.0) x = 0.0;
        if (x > vin) x = vin;
        if (vsg_main < 0.0) vsg_main = 0.0;
        if (vsg_main > vin) vsg_main = vin;
        if (vout_state < 0.0) vout_state = 0.0;

        // Mode comparator: a request must stand for the whole delay before the mode follows it
        if (request_2st != mode_state) begin
          if (!pending) begin
            pending = 1;
            pending_since = now;
          end
          if (now - pending_since >= (mode_state ? delay_dn : delay_up)) begin
            mode_state = !mode_state;
            pending = 0;
            if (mode_state) begin
              mode_since = now;
              kick_since = kick_at(i_sub);
            end
          end
        end else begin
          pending = 0;
        end
      end
    end
  end

endmodule
