// gustharvest, cycle-averaged: SSHI flip, bridge conduction, storage balance and the mode-1 multiplier

`include "disciplines.vams"
`include "constants.vams"

module gustharvest(storage, common, amplitude, efficiency);
    inout storage, common;
    input amplitude;
    output efficiency;
    electrical storage, common, amplitude, efficiency;

    // circuit facts
    parameter real inductance = 1m from (0:inf);
    parameter real quality = 10 from (0:inf);
    parameter real transducer_capacitance = 40n from (0:inf);
    parameter real frequency = 200 from (0:inf);
    parameter real pump_capacitance = 100n from (0:inf);

    // block simulations at the same corner
    parameter real multiplier_drop = 0.5 from [0:inf);
    parameter real bridge_drop = 0.5 from [0:inf);
    parameter real catch_drop_low = 1.0 from [0:inf);
    parameter real catch_current_low = 1m from (0:inf);
    parameter real catch_drop_high = 2.0 from [0:inf);
    parameter real catch_current_high = 10m from (0:inf);
    parameter real switch_level_low = 1.4 from (0:inf);
    parameter real switch_resistance_low = 8 from (0:inf);
    parameter real switch_level = 2.5 from (0:inf);
    parameter real switch_resistance = 4 from (0:inf);
    parameter real switch_level_high = 3.0 from (0:inf);
    parameter real switch_resistance_high = 3 from (0:inf);
    parameter real pulse_width = 20u from (0:inf);
    parameter real quiescent_current = 1u from [0:inf);
    parameter real standby_current = 0.3u from [0:inf);
    parameter real ready_level = 1.6 from (0:inf);

    // flip 0 is a plain full bridge of the same diodes; cold_start 1 adds mode 1 below Rdy
    (* type="instance" *) parameter integer flip = 1 from [0:1];
    (* type="instance" *) parameter integer cold_start = 0 from [0:1];

    // capacitor voltage, about the loop's own offset, when a series RLC's current first returns to zero
    analog function real ring_out;
        input offset, current, resistance, inductance, resonance;
        real offset, current, resistance, inductance, resonance;
        real alpha, omega, cosine, sine, t;
        begin
            alpha = resistance / (2 * inductance);
            omega = sqrt(resonance * resonance - alpha * alpha);
            cosine = current;
            sine = (offset / inductance - alpha * current) / omega;
            t = atan2(-cosine, sine) / omega;
            if (t < 0)
                t = t + `M_PI / omega;
            ring_out = inductance * exp(-alpha * t)
                * ((omega * sine - alpha * cosine) * cos(omega * t) - (alpha * sine + omega * cosine) * sin(omega * t));
        end
    endfunction

    real vs, voc, drive, conductance;
    real impedance, resonance, coil_resistance, damping, ringing, decay, even, odd;
    real start, open_voltage, open_current;
    real release_current, release_drop, centre, flipped, eta;
    real charge, harvest, pump_resistance, pump, ready;

    analog begin
        vs = V(storage, common);
        voc = V(amplitude, common);

        // flip loop: L and C_P with the coil's loss, Q at their resonance
        impedance = sqrt(inductance / transducer_capacitance);
        resonance = 1 / sqrt(inductance * transducer_capacitance);
        coil_resistance = impedance / quality;

        // switch conductance linear in its gate drive, which is VS, through the three measured levels
        // and held at the end values outside the storage range, where mode 2 does not run
        drive = min(max(vs, switch_level_low), switch_level_high);
        if (drive < switch_level)
            conductance = 1 / switch_resistance_low + (1 / switch_resistance - 1 / switch_resistance_low)
                * (drive - switch_level_low) / (switch_level - switch_level_low);
        else
            conductance = 1 / switch_resistance + (1 / switch_resistance_high - 1 / switch_resistance)
                * (drive - switch_level) / (switch_level_high - switch_level);

        // switch closed for pulse_width, from rest at the bridge's clamp level
        start = vs + 2 * bridge_drop;
        damping = (coil_resistance + 1 / conductance) / (2 * inductance);
        decay = exp(-damping * pulse_width);
        ringing = sqrt(abs(resonance * resonance - damping * damping));
        if (ringing * pulse_width < 1e-6) begin
            even = 1;
            odd = pulse_width;
        end else if (damping < resonance) begin
            even = cos(ringing * pulse_width);
            odd = sin(ringing * pulse_width) / ringing;
        end else begin
            // a loop too lossy to ring decays without crossing zero
            even = cosh(ringing * pulse_width);
            odd = sinh(ringing * pulse_width) / ringing;
        end
        open_voltage = start * decay * (even + damping * odd);
        open_current = start / inductance * decay * odd;

        // release through a catch diode on LX and a bridge diode into VS
        // The current runs through C_P, around an offset of VS plus those two drops, when it pulls the voltage
        // back after an overrun or pushes it on before the zero crossing; in the second case it stops at zero,
        // where a low bridge diode takes over. A pulse cut short after the crossing lets that diode carry the
        // current around C_P, so the flip keeps its level. The drops go as the root of the current (MOS diodes in
        // strong inversion), taken at the charge-weighted mean (0.64) of a current that falls linearly to zero.
        release_current = 0.64 * abs(open_current);
        release_drop = catch_drop_low + (catch_drop_high - catch_drop_low)
            * (sqrt(release_current) - sqrt(catch_current_low)) / (sqrt(catch_current_high) - sqrt(catch_current_low));
        release_drop = max(release_drop, 0);
        flipped = open_voltage;
        if (open_voltage < 0 && open_current < 0) begin
            centre = -(vs + release_drop);
            flipped = centre + ring_out(open_voltage - centre, open_current, coil_resistance, inductance, resonance);
        end else if (open_voltage > 0 && open_current > 0) begin
            centre = vs + release_drop;
            flipped = max(centre + ring_out(open_voltage - centre, open_current, coil_resistance, inductance, resonance), 0);
        end
        eta = flip ? -flipped / start : 0;

        // charge into storage per half cycle, once the transducer has swung from its flipped level to the clamp;
        // the IP's own draw goes with the SSHI, and the plain bridge draws nothing
        if (flip)
            charge = transducer_capacitance * (2 * voc - (1 - eta) * start);
        else
            charge = 2 * transducer_capacitance * (voc - start);
        harvest = 2 * frequency * max(charge, 0) - (flip ? quiescent_current : 0);

        // mode 1: two-stage multiplier, 4 (V_OC - V_D) behind C_P and the pump ladder
        pump_resistance = 4 / (frequency * transducer_capacitance) + 7 / (frequency * pump_capacitance);
        pump = max(4 * (voc - multiplier_drop) - vs, 0) / pump_resistance - standby_current;

        // Rdy as a 10 mV smooth step, free of events; a cold start only rises through it
        ready = cold_start ? 0.5 * (1 + tanh((vs - ready_level) / 10m)) : 1;

        // storage balance
        I(storage, common) <+ -(ready * harvest + (1 - ready) * pump);
        V(efficiency, common) <+ eta;
    end
endmodule
