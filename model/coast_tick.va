`include "constants.vams"
`include "disciplines.vams"

// States are node voltages, with currents in units of i_unit (1 mA reads as 1 V), so that the
// simulator's voltage tolerance resolves nanoamperes. Only continuous-time constructs are used,
// because OpenVAF compiles the event and delay operators but gives wrong results with them.

`define SMOOTH_STEP(x, width) (0.5 * (1 + tanh((x) / (width))))
`define SQUARE_LAW(v, threshold, smooth, gain) \
  ((gain) * pow(0.5 * ((v) - (threshold) + sqrt(((v) - (threshold)) * ((v) - (threshold)) + (smooth) * (smooth))), 2))

module ct_conveyor_va(in, iout, vss);
  inout in, iout, vss;
  electrical in, iout, vss;
  electrical loop, y, z;

  parameter real v_in = 1.2 from (0:inf);
  parameter real r_in = 1 from (0:inf);
  parameter real l_in = 1e-8 from (0:inf);
  parameter real g_cg = 0.01 from [0:inf);
  parameter real c_in = 1e-12 from [0:inf);
  parameter real i_bias = 1e-4;
  parameter real gain = 1 from (0:inf);
  parameter real f_out = 1e9 from (0:inf);
  parameter real q_out = 0.7 from (0:inf);
  parameter real i_unit = 1e-3 from (0:inf);

  real w, i_total;

  analog begin
    w = 2 * `M_PI * f_out;

    // input: the loop's r_in + s l_in beside the common gate's own g_cg and the node capacitance
    i_total = c_in * ddt(V(in, vss)) + g_cg * (V(in, vss) - v_in) + i_unit * V(loop, vss);
    I(in, vss) <+ i_total;
    I(loop, vss) <+ (i_unit * (r_in * V(loop, vss) + l_in * ddt(V(loop, vss))) - V(in, vss) + v_in) / r_in;

    // output current, second order in the whole input current
    I(y, vss) <+ ddt(V(y, vss)) / w - V(z, vss);
    I(z, vss) <+ ddt(V(z, vss)) / w + V(z, vss) / q_out + V(y, vss) - gain * i_total / i_unit;
    I(iout, vss) <+ -(i_unit * V(y, vss) + i_bias);
  end
endmodule

module ct_mean_va(iout, in, vss);
  inout iout, in, vss;
  electrical iout, in, vss;
  electrical loop;

  // loop and sink
  parameter real i_standing = 0.58e-3 from (0:inf);
  parameter real tau_loop = 10e-6 from (0:inf);
  parameter real i_sink = 1.45e-3;
  parameter real g_sink = 0;
  parameter real c_out = 0.5e-12 from [0:inf);

  // shunt
  parameter real i_knee = 0.2e-3 from (0:inf);
  parameter real v_knee = 0.23;
  parameter real v_slope = 0.077 from (0:inf);
  parameter real power = 2 from (0:inf);

  // the dled's input diode, as its own card gives it
  parameter real beta = 0.02 from (0:inf);
  parameter real v_t = 0.5;
  parameter real v_smooth = 0.01 from (0:inf);
  parameter real i_unit = 1e-3 from (0:inf);

  real overdrive, v_set, u, soft;

  analog begin
    // diode voltage at the standing current, the square law inverted
    overdrive = sqrt(i_standing / beta);
    v_set = v_t + overdrive - v_smooth * v_smooth / (4 * overdrive);

    // The state is the sink's departure from i_sink, so a record that starts at the dark mean
    // starts with the loop at rest.
    I(loop, vss) <+ tau_loop * ddt(V(loop, vss))
                    - (`SQUARE_LAW(V(iout, vss), v_t, v_smooth, beta) - i_standing) / i_unit;

    // shunt, a soft knee v_knee under in
    u = (V(iout, in) + v_knee) / v_slope;
    soft = max(u, 0) + ln(1 + exp(-abs(u)));

    I(iout, vss) <+ i_sink + i_unit * V(loop, vss) + g_sink * (V(iout, vss) - v_set)
                    + i_knee * pow(soft, power) + c_out * ddt(V(iout, vss));
  end
endmodule

module ct_dled_va(iin, sum, vss);
  inout iin, sum, vss;
  electrical iin, sum, vss;
  electrical gdd, gdl, mirror1, mirror2, out;

  // square-law diode and copies
  parameter real beta = 0.02 from (0:inf);
  parameter real v_t = 0.5;
  parameter real v_smooth = 0.01 from (0:inf);
  parameter real c_gate = 1e-12 from [0:inf);
  parameter real k_direct = 0.5 from (0:inf);
  parameter real k_delayed = 0.5 from (0:inf);
  parameter real i_offset = 0;

  // gate networks: the direct one, the four taps, and the disabled path
  parameter real r_direct = 500 from (0:inf);
  parameter real c_direct = 1e-12 from (0:inf);
  parameter real r_gate = 500 from (0:inf);
  parameter real c_tap0 = 0.5e-12 from (0:inf);
  parameter real c_tap1 = 1e-12 from (0:inf);
  parameter real c_tap2 = 2e-12 from (0:inf);
  parameter real c_tap3 = 3e-12 from (0:inf);
  parameter real tau_off = 2e-6 from (0:inf);
  (* type="instance" *) parameter integer code = 2 from [0:3];
  (* type="instance" *) parameter integer enable = 1 from [0:1];

  // inverting mirror (two equal poles) and the common output pole
  parameter real tau_mirror = 0.2e-9 from (0:inf);
  parameter real tau_out = 0.1e-9 from (0:inf);
  parameter real i_unit = 1e-3 from (0:inf);

  real c_delay, i_direct, i_delayed;

  analog begin
    case (code)
      0: c_delay = c_tap0;
      1: c_delay = c_tap1;
      2: c_delay = c_tap2;
      default: c_delay = c_tap3;
    endcase

    // input diode and its gate
    I(iin, vss) <+ `SQUARE_LAW(V(iin, vss), v_t, v_smooth, beta) + c_gate * ddt(V(iin, vss));

    // rc networks
    // The disabled path's 500 kOhm does not load the gate, and the port data fix only its time
    // constant, so it is a lag of tau_off driven by the gate.
    I(iin, gdd) <+ V(iin, gdd) / r_direct;
    I(gdd, vss) <+ c_direct * ddt(V(gdd, vss));
    if (enable == 0) begin
      I(gdl, vss) <+ (V(gdl, vss) - V(iin, vss) + tau_off * ddt(V(gdl, vss))) / r_gate;
    end else begin
      I(iin, gdl) <+ V(iin, gdl) / r_gate;
      I(gdl, vss) <+ c_delay * ddt(V(gdl, vss));
    end

    // copies
    i_direct = k_direct * `SQUARE_LAW(V(gdd, vss), v_t, v_smooth, beta);
    i_delayed = k_delayed * `SQUARE_LAW(V(gdl, vss), v_t, v_smooth, beta);

    // inverting mirror
    I(mirror1, vss) <+ V(mirror1, vss) - i_delayed / i_unit + tau_mirror * ddt(V(mirror1, vss));
    I(mirror2, vss) <+ V(mirror2, vss) - V(mirror1, vss) + tau_mirror * ddt(V(mirror2, vss));

    // sum: the delayed copy sources, the direct copy sinks
    I(out, vss) <+ V(out, vss) - V(mirror2, vss) + i_direct / i_unit + tau_out * ddt(V(out, vss));
    I(sum, vss) <+ -(i_unit * V(out, vss) + i_offset);
  end
endmodule

module ct_tia_va(sum, vo, vbl, vss);
  inout sum, vo, vbl, vss;
  electrical sum, vo, vbl, vss;
  electrical y, z;

  parameter real v_sum = 0.7;
  parameter real r_sum = 500 from (0:inf);
  parameter real r_t = 3000 from (0:inf);
  parameter real f_t = 5e8 from (0:inf);
  parameter real q_t = 0.7 from (0:inf);
  parameter real v_out = 0.7;
  parameter real v_bl = 0.7;
  parameter real i_unit = 1e-3 from (0:inf);

  real w, i_in;

  analog begin
    w = 2 * `M_PI * f_t;
    i_in = (V(sum, vss) - v_sum) / r_sum;
    I(sum, vss) <+ i_in;

    // transimpedance, second order
    I(y, vss) <+ ddt(V(y, vss)) / w - V(z, vss);
    I(z, vss) <+ ddt(V(z, vss)) / w + V(z, vss) / q_t + V(y, vss) - i_in / i_unit;
    V(vo, vss) <+ v_out - r_t * i_unit * V(y, vss);
    V(vbl, vss) <+ v_bl;
  end
endmodule

module ct_dac_va(sum, vss);
  inout sum, vss;
  electrical sum, vss;

  (* type="instance" *) parameter integer code = 0 from [0:63];
  parameter real i_lsb = 1e-6;
  parameter real i_pedestal = 1e-5;

  analog begin
    I(sum, vss) <+ i_pedestal - code * i_lsb;
  end
endmodule

module ct_disc_va(vo, vbl, hit, vss);
  inout vo, vbl, hit, vss;
  electrical vo, vbl, hit, vss;
  electrical state, hold;

  parameter real v_trip = 0;
  parameter real v_hyst = 0.036 from [0:inf);
  parameter real v_width = 1e-3 from (0:inf);
  parameter real tau = 0.5e-9 from (0:inf);
  parameter real t_hold = 30e-9 from (0:inf);
  parameter real vdd = 1.8 from (0:inf);

  // widths of the smooth logic inside the model, not of the circuit
  parameter real state_width = 0.03 from (0:inf);
  parameter real timer_width = 0.02 from (0:inf);

  real fired, expired, x;

  analog begin
    fired = `SMOOTH_STEP(V(state, vss) - 0.5, state_width);
    expired = `SMOOTH_STEP(V(hold, vss) - 1, timer_width);

    // the hysteresis holds while fired and until the timer runs out
    x = V(vo, vbl) - v_trip + v_hyst * fired * (1 - expired);
    I(state, vss) <+ tau * ddt(V(state, vss)) + V(state, vss) - `SMOOTH_STEP(x, v_width);

    // the timer ramps to 1 over t_hold while fired, stops at 1.2, and resets at the rate 1/tau
    I(hold, vss) <+ t_hold * ddt(V(hold, vss))
                     - fired * (1 - `SMOOTH_STEP(V(hold, vss) - 1.2, timer_width))
                     + (1 - fired) * V(hold, vss) * t_hold / tau;

    V(hit, vss) <+ vdd * V(state, vss);
  end
endmodule
