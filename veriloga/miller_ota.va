// Behavioural model of the Miller OTA for system simulation. Written by veriloga/generate.py from
// the sizing record and the figures of the CI run at 61571d6, with the parameters of tt as defaults.
// veriloga/miller_ota.models.spice gives a card for each corner. Do not edit it.
`include "disciplines.vams"
`include "constants.vams"

module miller_ota(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical noise_in, first, pair, pair_rate, zeroed;

    parameter real gain_db = 55.733;  // dc gain
    parameter real p1_hz = 119251;  // first pole
    parameter real p2_hz = 1.08118e+08;  // natural frequency of the second pole pair
    parameter real p2_damping = 0.7949;  // damping of the second pole pair
    parameter real zero_hz = -6.353e+07;  // zero, negative in the left half-plane
    parameter real offset_v = 0.000113264;  // input offset at the follower's 0.3 V
    parameter real cc = 1.08e-12;  // Cc, from the sizing record
    parameter real rise_current = 3.81108e-05;  // slewing tail current on a rising output
    parameter real fall_current = 4.87078e-05;  // tail current on a falling output
    parameter real source_current = 0.000108013;  // current of M7 less the rising edge's current in Cc
    parameter real supply_current = 0.000211067;  // supply current
    parameter real swing_low = 0.139956;  // lowest output above vss
    parameter real swing_high = 0.470428;  // least output headroom below vdd
    parameter real noise_white = 1.1069e-08;  // white input noise in V/sqrt(Hz)
    parameter real noise_flicker = 7.19998e-08;  // flicker input noise at 10 kHz in V/sqrt(Hz)
    // The follower's level in the benches, where the output sits at zero differential input.
    parameter real zero_level = 0.3;
    // M6 pulls the output down far harder than any load of the specification asks.
    parameter real sink_current = 1e-3;
    parameter real output_conductance = 1;
    // the devices' own output conductance, which keeps a saturated output defined
    parameter real output_floor = 1e-6;
    parameter real clamp_conductance = 0.01;
    parameter real clamp_knee = 0.002;

    real a0, gm1, r1, wn, wz, vid, low, high, error, iout, isource;

    analog function real limited;
        input x, positive, negative;
        real x, positive, negative;
        limited = x > 0 ? positive * tanh(x / positive) : negative * tanh(x / negative);
    endfunction

    analog function real softplus;
        input x, knee;
        real x, knee;
        softplus = max(x, 0) + knee * ln(1 + exp(-abs(x) / knee));
    endfunction

    analog begin
        a0 = pow(10, gain_db / 20);
        gm1 = a0 * `M_TWO_PI * p1_hz * cc;
        r1 = a0 / gm1;
        wn = `M_TWO_PI * p2_hz;
        wz = `M_TWO_PI * zero_hz;

        // input noise and offset
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(noise_white * noise_white, "white");
        I(noise_in) <+ flicker_noise(noise_flicker * noise_flicker * 1e4, 1, "flicker");
        vid = V(inp, inn) + offset_v + V(noise_in);

        // first stage: the pair's current into Cc, limited by the slewing tail
        I(first) <+ -limited(gm1 * vid, rise_current, fall_current) + V(first) / r1 + ddt(cc * V(first));

        // swing between the rails' limits, relative to zero_level
        low = swing_low - zero_level;
        high = V(vdd, vss) - swing_high - zero_level;
        I(first) <+ clamp_conductance * (softplus(V(first) - high, clamp_knee) - softplus(low - V(first), clamp_knee));

        // second pole pair and the zero
        I(pair) <+ 1e-3 * (ddt(V(pair)) / wn - V(pair_rate));
        I(pair_rate) <+ 1e-3 * (ddt(V(pair_rate)) / wn - V(first) + V(pair) + 2 * p2_damping * V(pair_rate));
        I(zeroed) <+ 1e-3 * (V(zeroed) - V(pair) + ddt(V(pair)) / wz);

        // output stage: M7 sources what Cc leaves of its current, and M6 sinks
        error = V(vss) + zero_level + V(zeroed) - V(out);
        iout = limited(output_conductance * error, source_current, sink_current) + output_floor * error;
        isource = 0.5 * (iout + sqrt(iout * iout + 1e-14));
        I(vdd, out) <+ isource;
        I(out, vss) <+ isource - iout;
        I(vdd, vss) <+ supply_current * tanh(V(vdd, vss) / 0.1);
    end
endmodule
