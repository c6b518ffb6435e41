// leopix pixel, behavioural: CSA with Krummenacher feedback, follower, threshold follower, DAC and discriminator

`include "constants.vams"
`include "disciplines.vams"

module leopix_pixel(IN, VTH, INJ, VCALH, VCALL, CODE4, CODE3, CODE2, CODE1, CODE0, HIT, VSF, VDD, VSS);
  inout IN;
  input VTH, INJ, VCALH, VCALL, CODE4, CODE3, CODE2, CODE1, CODE0;
  output HIT, VSF;
  inout VDD, VSS;
  electrical IN, VTH, INJ, VCALH, VCALL, CODE4, CODE3, CODE2, CODE1, CODE0, HIT, VSF, VDD, VSS;

  // integrator, rise, Krummenacher tail and K, follower output, discriminator stages, inverter after X, Schmitt trigger
  electrical charge, slope, csa, tail, k, follower, coupled, first, second, shift, schmitt;

  // CSA
  parameter real cf = 10e-15 from (0:inf);          // feedback capacitance as the loop sees it
  parameter real tau_rise = 6e-9 from (0:inf);      // closed-loop rise time constant
  parameter real tau_rise2 = 0 from [0:inf);        // second-order term of the rise, over tau_rise
  parameter real slew_rate = 1e12 from (0:inf);     // fastest rise of VCSA, which the load branch sets
  parameter real vin = 0.45;                        // input node, held by the loop

  // Krummenacher network
  parameter real ik = 20e-9 from (0:inf);           // tail current
  parameter real n_ut = 34e-3 from (0:inf);         // slope factor times UT of the pair
  parameter real c_tail = 0 from [0:inf);           // capacitance on the pair's tail, its n-well included
  parameter real c_gate = 0 from [0:inf);           // right gate to the tail
  parameter real sink_error = 0 from (-1:1);        // sink over half the tail, less one
  parameter real cl = 1e-12 from (0:inf);           // capacitor on node K
  parameter real n_ut_sink = 34e-3 from (0:inf);    // slope factor times UT of M4

  // followers
  parameter real a_sf = 0.82 from (0:inf);          // VSF per volt of VCSA
  parameter real vsf0 = 0.40;                       // VSF with VCSA at VREF
  parameter real tau_sf = 1e-9 from (0:inf);        // band limit of the follower and its load
  parameter real n_ut_sf = 10 from (0:inf);         // slope factor times UT of the follower, as its load sees it
  parameter real a_vth = 0.82 from (0:inf);         // VTHF per volt of VTH
  parameter real vthf0 = 0.0;                       // VTHF at VTH = 0
  parameter real couple = 0 from [0:1);             // share of a fast VSF step that the pair's tail puts on VTHF
  parameter real tau_couple = 10e-9 from (0:inf);   // time in which the threshold follower restores VTHF

  // threshold and DAC, as VSF over VTHF at the pair
  parameter real vt16 = 0.0;                        // DC threshold at code 16
  parameter real lsb = 3.5e-3 from (0:inf);         // threshold step per code; a higher code lowers it
  parameter real offset = 0.0;                      // input-referred offset of this pixel
  parameter real step_error0 = 0, step_error1 = 0, step_error2 = 0, step_error3 = 0, step_error4 = 0;

  // discriminator
  parameter real tau_disc = 5e-9 from (0:inf);      // first-stage pole
  parameter real miller = 0 from [0:1);             // first stage's pull per volt of X, by the second stage's gates
  parameter real tau_second = 0 from [0:inf);       // second-stage pole
  parameter real second_width = 1e-3 from (0:inf);  // overdrive per half swing of the second stage, at its middle
  parameter real second_trip = 0 from (-1:1);       // X where HIT falls at DC, in half swings below its middle
  parameter real shift_width = 0.1 from (0:inf);    // second stage, in half swings, that takes Z from 12% to 88%
  parameter real tau_shift = 0.3e-9 from (0:inf);   // output pole of the inverter after X
  parameter real schmitt_rise = 0.6 from (0:1);     // Z over the supply where HIT rises
  parameter real schmitt_fall = 0.4 from (0:1);     // Z over the supply where HIT falls
  parameter real tau_schmitt = 0.3e-9 from (0:inf); // Schmitt trigger and output inverter
  parameter real schmitt_width = 0.01 from (0:inf); // sharpness of the Schmitt's trips, over the supply

  // injection
  parameter real cinj = 5.12e-15 from [0:inf);      // test capacitor

  // pins
  parameter real logic_width = 0.05 from (0:inf);   // CODE and INJ read as logic
  parameter real g_pin = 1e-2 from (0:inf);         // conductance that holds IN, HIT and VSF

  real supply, i_signal, i_inject, bottom, i_left, i_right, i_sink, i_m4;
  real code, vthf, threshold, trip, x, z_target, schmitt_trip;

  // value held within about limit, and unchanged well below it
  analog function real limited;
    input value, limit;
    real value, limit;
    limited = value / pow(1 + pow(value / limit, 8), 0.125);
  endfunction

  analog function real level;
    input value, rail, width;
    real value, rail, width;
    level = 0.5 * (1 + tanh((value - rail / 2) / width));
  endfunction

  analog begin
    supply = V(VDD, VSS);

    // Input and test charge, as currents leaving IN
    i_signal = -g_pin * (V(IN, VSS) - vin);
    I(IN, VSS) <+ g_pin * (V(IN, VSS) - vin);
    bottom = V(VCALH, VSS) + V(VCALL, VCALH) * level(V(INJ, VSS), supply, logic_width);
    i_inject = -cinj * ddt(bottom);

    // Krummenacher pair: left branch into IN, right branch into K against the sink. With no tail capacitance
    // the left branch takes (ik/2)(1 + tanh(V(csa)/(2 n_ut))). The right gate couples VCSA into the tail, which
    // the left branch then empties into IN.
    i_left = 0.5 * ik * limexp(V(tail) / n_ut);
    i_right = 0.5 * ik * limexp((V(tail) - V(csa)) / n_ut);
    I(tail) <+ c_tail * ddt(V(tail)) + c_gate * ddt(V(tail) - V(csa)) + i_left + i_right - ik;
    i_sink = 0.5 * ik * (1 + sink_error);
    i_m4 = 0.5 * ik * limexp(V(k) / n_ut_sink);
    I(k) <+ cl * ddt(V(k)) - (i_right - i_sink);

    // CSA: integrator on Cf, then the closed-loop rise, V(charge) = V(csa) (1 + s tau_rise + s^2 tau_rise tau_rise2),
    // whose rate is limited to slew_rate
    I(charge) <+ cf * ddt(V(charge)) - (i_signal + i_inject + i_m4 - i_left);
    I(slope) <+ tau_rise * ddt(V(csa)) - tau_rise * limited(V(slope) / tau_rise, slew_rate);
    I(csa) <+ V(csa) + V(slope) + tau_rise2 * ddt(V(slope)) - V(charge);

    // Follower to the pair, a source follower in weak inversion: it rises exponentially faster with the step and
    // falls no faster than its sink current allows, n_ut_sf / tau_sf
    I(follower) <+ tau_sf * ddt(V(follower)) - n_ut_sf * (limexp((vsf0 + a_sf * V(csa) - V(follower)) / n_ut_sf) - 1);
    I(VSF, VSS) <+ g_pin * (V(VSF, VSS) - V(follower));

    // Threshold: follower on VTH, then the DAC code counted from code 16, whose threshold is vt16 plus the offset
    code = 16 * (1 + step_error4) * level(V(CODE4, VSS), supply, logic_width)
         + 8 * (1 + step_error3) * level(V(CODE3, VSS), supply, logic_width)
         + 4 * (1 + step_error2) * level(V(CODE2, VSS), supply, logic_width)
         + 2 * (1 + step_error1) * level(V(CODE1, VSS), supply, logic_width)
         + (1 + step_error0) * level(V(CODE0, VSS), supply, logic_width);
    vthf = vthf0 + a_vth * V(VTH, VSS);
    threshold = vt16 + offset - (code - 16 * (1 + step_error4)) * lsb;

    // Discriminator. VTHF follows a fast step of VSF by couple through the pair's tail, and its follower pulls it
    // back in tau_couple.
    I(coupled) <+ tau_couple * ddt(V(coupled)) + V(coupled) - couple * tau_couple * ddt(V(follower));

    // The second stage's node integrates the first stage's output against its own output conductance and flattens
    // at its rails. V(second) is that output over second_width, shifted so that X stands at second_trip at the DC
    // threshold, and X stands at x = V(second) / (1 + V(second)^4)^(1/4) half swings below its middle. The first
    // stage is one pole, and X pulls on it through the second stage's gates as X moves.
    x = V(second) / pow(1 + pow(V(second), 4), 0.25);
    trip = second_trip / pow(1 - pow(second_trip, 4), 0.25);
    I(second) <+ tau_second * ddt(x) + V(second) - (V(first) / second_width + trip);
    I(first) <+ tau_disc * ddt(V(first)) + V(first) - (V(follower) - vthf - V(coupled) - threshold)
              + tau_disc * miller * supply / 2 * (V(first) / second_width + trip - V(second)) / tau_second;

    // Inverter after X, on the analog supply: V(shift) is Z over the supply, which rises as X falls and stands at
    // schmitt_fall at the DC threshold. 1.317 = atanh(0.76) spreads 12% to 88% over shift_width.
    z_target = 0.5 * (1 + tanh(1.317 * 2 * (x - second_trip) / shift_width + atanh(2 * schmitt_fall - 1)));
    I(shift) <+ tau_shift * ddt(V(shift)) + V(shift) - z_target;

    // Schmitt trigger and output inverter, on the digital supply, which take Z across to it; the model has one
    // supply for both, as its parameters are measured. V(schmitt) is HIT over the supply. Its own state moves the
    // trip from schmitt_rise to schmitt_fall, so it holds either state between them. Nothing feeds back ahead of Z.
    // An operating point and a DC sweep use schmitt_fall alone, where the DC threshold lies: with the hysteresis a
    // DC sweep of many model pixels stepped gmin at nearly every point.
    if (analysis("static"))
      schmitt_trip = schmitt_fall;
    else
      schmitt_trip = schmitt_rise + (schmitt_fall - schmitt_rise) * V(schmitt);
    I(schmitt) <+ tau_schmitt * ddt(V(schmitt)) + V(schmitt)
                  - 0.5 * (1 + tanh((V(shift) - schmitt_trip) / schmitt_width));
    I(HIT, VSS) <+ g_pin * (V(HIT, VSS) - supply * V(schmitt));
  end
endmodule
