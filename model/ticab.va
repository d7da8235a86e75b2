// TICAB behavioural model

`include "constants.vams"
`include "disciplines.vams"

module ticab(inp, inn, out, cmp, trim0, trim1, trim2, trim3, trim4, trim5, cal, comp_off, search, strobe, pd, vdd,
             dvdd, vss);
    inout inp, inn, out, cmp, trim0, trim1, trim2, trim3, trim4, trim5, cal, comp_off, search, strobe, pd, vdd, dvdd,
          vss;
    electrical inp, inn, out, cmp, trim0, trim1, trim2, trim3, trim4, trim5, cal, comp_off, search, strobe, pd, vdd,
               dvdd, vss;
    electrical gate, plate, held, kick;

    // Offset and trim
    parameter real vos = 0.0;                        // offset at the middle of the trim range, normal mode (V)
    parameter real step = 0.46e-3 from (0:inf);      // input-referred trim step (V)
    parameter real error_bit0 = 0.0 from (-1:inf);   // relative current error of each unit group
    parameter real error_bit1 = 0.0 from (-1:inf);
    parameter real error_bit2 = 0.0 from (-1:inf);
    parameter real error_segment0 = 0.0 from (-1:inf);
    parameter real error_segment1 = 0.0 from (-1:inf);
    parameter real error_segment2 = 0.0 from (-1:inf);
    parameter real error_segment3 = 0.0 from (-1:inf);
    parameter real error_segment4 = 0.0 from (-1:inf);
    parameter real error_segment5 = 0.0 from (-1:inf);
    parameter real error_segment6 = 0.0 from (-1:inf);
    parameter real error_half = 0.0 from (-1:inf);

    // Input stage and gain over common mode
    parameter real gm1 = 60e-6 from (0:inf);         // input transconductance (S)
    parameter real slew_up = 8e-6 from (0:inf);      // largest current of the input stage, out rising (A)
    parameter real slew_down = 8e-6 from (0:inf);    // the same, out falling (A)
    parameter real r1 = 1e9 from (0:inf);            // resistance of the gate node at mid-supply (Ohm)
    parameter real c1 = 1e-12 from (0:inf);          // capacitance of the gate node (F)
    parameter real knee_low = 0.5 from (0:inf);      // common mode above vss where the gain has fallen 6 dB (V)
    parameter real knee_high = 0.5 from (0:inf);     // the same below vdd (V)
    parameter real knee_width = 0.2 from (0:inf);    // width of each roll-off (V)
    parameter real r_clamp = 10e3 from (0:inf);      // clamp of the gate node at either rail (Ohm)
    parameter real v_clamp = 0.05 from (0:inf);      // rounding of that clamp (V)

    // Miller capacitors and their switches
    parameter real cc = 12e-12 from (0:inf);         // both Miller capacitors together (F)
    parameter real r_switch = 2e3 from (0:inf);      // on-resistance of a Miller or hold switch (Ohm)

    // Class-AB output stage
    parameter real gm2 = 2e-3 from (0:inf);          // output transconductance at the quiescent point (S)
    parameter real r2 = 1e6 from (0:inf);            // output resistance (Ohm)
    parameter real iq_out = 120e-6 from (0:inf);     // quiescent current of the output devices at mid-supply (A)
    parameter real iq_slope = 0.0;                   // rise of that current with common mode (1/V)
    parameter real i_source_max = 30e-3 from (0:inf); // largest current that out can source (A)
    parameter real i_sink_max = 20e-3 from (0:inf);  // largest current that out can sink (A)
    parameter real r_on_p = 50 from (0:inf);         // output PMOS in triode, out near vdd (Ohm)
    parameter real r_on_n = 50 from (0:inf);         // output NMOS in triode, out near vss (Ohm)
    parameter real i_smooth = 1e-6 from (0:inf);     // rounding of the change into triode (A)

    // Supply, start-up, logic and sense
    parameter real i_bias = 68e-6 from [0:inf);      // supply current besides the output devices (A)
    parameter real v_start = 3.0 from (0:inf);       // supply at which the bias is half on (V)
    parameter real v_logic = 0.05 from (0:inf);      // width of a logic transition (V)
    parameter real v_sense = 0.02 from (0:inf);      // width of the sense threshold (V)
    parameter real r_cmp = 2e3 from (0:inf);         // output resistance of cmp (Ohm)
    parameter real tau_track = 20e-9 from (0:inf);   // time constant of the latch following the sense, strobe low (s)
    parameter real tau_latch = 36e-9 from (0:inf);   // regeneration time constant of the latch, strobe high (s)

    // Power-down
    parameter real i_pd = 10e-9 from [0:inf);        // supply current in power-down (A)
    parameter real tau_wake = 0.7e-6 from (0:inf);   // time constant of the start-up kick, ln 2 of it to wake (s)
    parameter real tau_off = 20e-9 from (0:inf);     // time for the power-down switches to take the bias off (s)
    parameter real kick_width = 0.05 from (0:inf);   // width of the bias turning on, as a share of the kick
    parameter real r_off_p = 100e9 from (0:inf);     // leakage of out to vdd with the output devices off (Ohm)
    parameter real r_off_n = 100e9 from (0:inf);     // the same to vss (Ohm)

    // Smooth step of 0 to 1 centred on x0
    analog function real level;
        input x, x0, width;
        real x, x0, width;
        level = 0.5 * (1.0 + tanh((x - x0) / width));
    endfunction

    // Smooth minimum of two currents
    analog function real lesser;
        input a, b, round;
        real a, b, round;
        lesser = 0.5 * (a + b - sqrt((a - b) * (a - b) + round * round));
    endfunction

    // Smooth max(x, 0), written so that exp never overflows
    analog function real beyond;
        input x, width;
        real x, width;
        if (x > 0.0)
            beyond = x + width * ln(1.0 + exp(-x / width));
        else
            beyond = width * ln(1.0 + exp(x / width));
    endfunction

    // Current limit with a separate bound on each side
    analog function real bounded;
        input x, up, down;
        real x, up, down;
        if (x > 0.0)
            bounded = up * tanh(x / up);
        else
            bounded = down * tanh(x / down);
    endfunction

    real supply, mid, half_dvdd, on, asleep, started, bias, held_off;
    real t0, t1, t2, t3, t4, t5, c, off, hold_mid, strobe_on;
    real vp, vn, sensed, latch, rate;
    real s0, s1, s2, s3, s4, s5, s6;
    real unit, steering, v_trim, v_offset;
    real vd, vcm, roll_off, i_in;
    real drive, iq, spread, i_p, i_n;

    analog begin
        supply = V(vdd, vss);
        mid = 0.5 * supply;
        half_dvdd = 0.5 * V(dvdd, vss);
        on = level(supply, v_start, 0.1);

        // Logic levels
        t0 = level(V(trim0, vss), half_dvdd, v_logic);
        t1 = level(V(trim1, vss), half_dvdd, v_logic);
        t2 = level(V(trim2, vss), half_dvdd, v_logic);
        t3 = level(V(trim3, vss), half_dvdd, v_logic);
        t4 = level(V(trim4, vss), half_dvdd, v_logic);
        t5 = level(V(trim5, vss), half_dvdd, v_logic);
        c = level(V(cal, vss), half_dvdd, v_logic);
        off = level(V(comp_off, vss), half_dvdd, v_logic);
        hold_mid = level(V(search, vss), half_dvdd, v_logic);
        strobe_on = level(V(strobe, vss), half_dvdd, v_logic);
        asleep = level(V(pd, vss), half_dvdd, v_logic);

        // Start-up: the kick charges towards 1 once pd falls and the supply is up, and the power-down switches
        // discharge it at once; the beta multiplier turns on as the kick passes half-way
        started = (1.0 - asleep) * (on - V(kick, vss)) - asleep * (tau_wake / tau_off) * V(kick, vss);
        I(kick, vss) <+ 1e-3 * (tau_wake * ddt(V(kick, vss)) - started);
        bias = level(V(kick, vss), 0.5, kick_width);

        // Segment decoding of bits 3 to 5: segment k is steered left while the upper bits exceed k
        s0 = 1.0 - (1.0 - t3) * (1.0 - t4) * (1.0 - t5);
        s1 = 1.0 - (1.0 - t4) * (1.0 - t5);
        s2 = 1.0 - (1.0 - t5) * (1.0 - t3 * t4);
        s3 = t5;
        s4 = t5 * (1.0 - (1.0 - t3) * (1.0 - t4));
        s5 = t4 * t5;
        s6 = t3 * t4 * t5;

        // Trim injection: each unit steered left lowers the offset by half a step, steered right raises it
        unit = 0.5 * step;
        steering = 1.0 * (1.0 + error_bit0) * (2.0 * t0 - 1.0)
                 + 2.0 * (1.0 + error_bit1) * (2.0 * t1 - 1.0)
                 + 4.0 * (1.0 + error_bit2) * (2.0 * t2 - 1.0)
                 + 8.0 * (1.0 + error_segment0) * (2.0 * s0 - 1.0)
                 + 8.0 * (1.0 + error_segment1) * (2.0 * s1 - 1.0)
                 + 8.0 * (1.0 + error_segment2) * (2.0 * s2 - 1.0)
                 + 8.0 * (1.0 + error_segment3) * (2.0 * s3 - 1.0)
                 + 8.0 * (1.0 + error_segment4) * (2.0 * s4 - 1.0)
                 + 8.0 * (1.0 + error_segment5) * (2.0 * s5 - 1.0)
                 + 8.0 * (1.0 + error_segment6) * (2.0 * s6 - 1.0);
        v_trim = unit * steering - c * unit * (1.0 + error_half);
        v_offset = vos - v_trim;

        // Input switches: search holds the non-inverting input at mid-supply, cal the inverting one too
        vp = (1.0 - hold_mid) * V(inp, vss) + hold_mid * mid;
        vn = (1.0 - c) * V(inn, vss) + c * mid;
        vd = vp - vn;
        vcm = 0.5 * (vp + vn);

        // Input stage into the gate node, its gain falling near either rail
        roll_off = 1.0 / (1.0 + exp((knee_low - vcm) / knee_width) + exp((vcm - supply + knee_high) / knee_width));
        i_in = bias * bounded(gm1 * (vd + v_offset), slew_up, slew_down);
        I(gate, vss) <+ i_in;
        I(gate, vss) <+ (V(gate, vss) - mid) / (r1 * roll_off);
        I(gate, vss) <+ c1 * ddt(V(gate, vss));

        // The summing stage cannot drive the gate node past either rail
        I(gate, vss) <+ (beyond(V(gate, vdd), v_clamp) - beyond(V(vss, gate), v_clamp)) / r_clamp;

        // Power-down holds the gate node at mid-supply, where neither output device is driven
        I(gate, vss) <+ asleep * (V(gate, vss) - mid) / r_switch;

        // Miller capacitors: on the gate node, or held off it while comp_off or pd is high
        held_off = 1.0 - (1.0 - off) * (1.0 - asleep);
        I(plate, out) <+ cc * ddt(V(plate, out));
        I(plate, gate) <+ (1.0 - held_off) * V(plate, gate) / r_switch;
        I(plate, vss) <+ held_off * (V(plate, vss) - mid) / r_switch;

        // Class-AB output: the devices' currents multiply to iq squared, each limited, and in triode near its rail.
        // Both devices and their output resistance carry current only while the bias is on.
        drive = gm2 * (mid - V(gate, vss));
        iq = iq_out * exp(iq_slope * (vcm - mid));
        spread = sqrt(drive * drive + 4.0 * iq * iq);
        i_p = 0.5 * (spread + drive);
        i_n = 0.5 * (spread - drive);
        I(vdd, out) <+ bias * lesser(i_source_max * tanh(i_p / i_source_max), V(vdd, out) / r_on_p, i_smooth);
        I(out, vss) <+ bias * lesser(i_sink_max * tanh(i_n / i_sink_max), V(out, vss) / r_on_n, i_smooth);
        I(out, vss) <+ bias * (V(out, vss) - mid) / r2;

        // Leakage of the devices on out, which is all that is left of it in power-down
        I(vdd, out) <+ V(vdd, out) / r_off_p;
        I(out, vss) <+ V(out, vss) / r_off_n;

        // Supply current of the bias, input stage and summing stage, or the leakage in power-down
        I(vdd, vss) <+ bias * i_bias + on * (1.0 - bias) * i_pd;

        // Sense: +1 when out is above mid-supply while cal is high, -1 otherwise or in power-down
        sensed = 2.0 * c * (1.0 - asleep) * level(V(out, vss), mid, v_sense) - 1.0;

        // Latch on held, from -1 to +1: it follows the sense while strobe is low and regenerates while strobe is high.
        // Near zero the regeneration grows as exp(t / tau_latch); tanh(3 x) - x settles at 0.995 either side.
        latch = V(held, vss);
        rate = (1.0 - strobe_on) * (sensed - latch)
             + strobe_on * (tau_track / tau_latch) * (tanh(3.0 * latch) - latch) / 2.0;
        I(held, vss) <+ 1e-3 * (tau_track * ddt(latch) - rate);
        I(cmp, vss) <+ (V(cmp, vss) - half_dvdd * (1.0 + latch)) / r_cmp;
    end
endmodule
