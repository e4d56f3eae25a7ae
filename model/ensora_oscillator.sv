`timescale 1ns/1ps

// Real-number model of the Ensora oscillator core. Each half starts when its stacked T node joins the
// sensor node, which still holds what the last half left on it:
//
//   S0    = (Cs Vstack + Csns Vsns) / Ctot                  sensor node just after the join
//   T(t)  = (1 + Rs/R) S0 exp(-t / (R Ctot))               T sits above SNS by the switch's drop
//   half  = R Ctot ln((1 + Rs/R) S0 / a) + td + tg         crossing, loop delay, restack gap
//   Vsns' = a / (1 + Rs/R) exp(-td / (R Ctot)) exp(-tg / (R Csns))
//
// with Ctot = Cs + Csns. A half never ends before the other half is ready, the ready time after its
// start, and a half that would have ended sooner raises shorted until EN falls. The first half after the
// release is not held, since the other half has been ready since the wake pulse. At wake Vsns is 0. The
// loop delay td follows the slope a / (R Ctot) at the crossing. The threshold a carries a white part
// drawn at every crossing and a slow part that a first-order process shares between crossings.
// Every value comes from the block benches of the model bench; the defaults are the typical corner's.
module ensora_oscillator (
    input  logic en,
    output logic osc,
    output logic shorted
);

    `include "ensora_oscillator_typical.svh"

    // Set by the bench; at or above OPEN_OHM the sensor is open, and below 1 Ohm it counts as 1 Ohm.
    real resistance_ohm = 100.0e3;
    localparam real OPEN_OHM = 1.0e12;

    real cs_farads        [2];
    real stack_volts      [2];
    real total_farads     [2];
    real sensor_farads;
    real switch_ohm;
    real threshold_volts  [2];
    real delay_slope      [3];
    real delay_ns         [3];
    real gap_ns;
    real ready_ns;
    real release_ns;
    real white_volts;
    real slow_volts;
    real slow_ns;
    integer seed;

    real slow_part;
    real last_crossing_ns;

    function automatic real setting(input string name, input real typical);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return typical;
    endfunction

    initial begin
        cs_farads[0]       = setting("cs_a_farads", `TYPICAL_CS_A_FARADS);
        cs_farads[1]       = setting("cs_b_farads", `TYPICAL_CS_B_FARADS);
        stack_volts[0]     = setting("stack_a_volts", `TYPICAL_STACK_A_VOLTS);
        stack_volts[1]     = setting("stack_b_volts", `TYPICAL_STACK_B_VOLTS);
        sensor_farads      = setting("sensor_farads", `TYPICAL_SENSOR_FARADS);
        switch_ohm         = setting("switch_ohm", `TYPICAL_SWITCH_OHM);
        threshold_volts[0] = setting("threshold_a_volts", `TYPICAL_THRESHOLD_A_VOLTS);
        threshold_volts[1] = setting("threshold_b_volts", `TYPICAL_THRESHOLD_B_VOLTS);
        delay_slope[0]     = setting("delay_slope_0", `TYPICAL_DELAY_SLOPE_0);
        delay_slope[1]     = setting("delay_slope_1", `TYPICAL_DELAY_SLOPE_1);
        delay_slope[2]     = setting("delay_slope_2", `TYPICAL_DELAY_SLOPE_2);
        delay_ns[0]        = setting("delay_ns_0", `TYPICAL_DELAY_NS_0);
        delay_ns[1]        = setting("delay_ns_1", `TYPICAL_DELAY_NS_1);
        delay_ns[2]        = setting("delay_ns_2", `TYPICAL_DELAY_NS_2);
        gap_ns             = setting("gap_ns", `TYPICAL_GAP_NS);
        ready_ns           = setting("ready_ns", `TYPICAL_READY_NS);
        release_ns         = setting("release_ns", `TYPICAL_RELEASE_NS);
        white_volts        = setting("white_volts", `TYPICAL_WHITE_VOLTS);
        slow_volts         = setting("slow_volts", `TYPICAL_SLOW_VOLTS);
        slow_ns            = setting("slow_ns", `TYPICAL_SLOW_NS);
        seed               = $rtoi(setting("seed", 1.0));
        total_farads[0]    = cs_farads[0] + sensor_farads;
        total_farads[1]    = cs_farads[1] + sensor_farads;
        slow_part          = 0.0;
        last_crossing_ns   = 0.0;
    end

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // Loop delay, linear in the log of the slope between the measured slopes (V/us, ascending)
    function automatic real loop_delay_ns(input real slope);
        real x;
        if (slope <= delay_slope[0])
            return delay_ns[0];
        if (slope >= delay_slope[2])
            return delay_ns[2];
        if (slope <= delay_slope[1]) begin
            x = $ln(slope / delay_slope[0]) / $ln(delay_slope[1] / delay_slope[0]);
            return delay_ns[0] + x * (delay_ns[1] - delay_ns[0]);
        end
        x = $ln(slope / delay_slope[1]) / $ln(delay_slope[2] / delay_slope[1]);
        return delay_ns[1] + x * (delay_ns[2] - delay_ns[1]);
    endfunction

    // Threshold noise
    function automatic real threshold(input integer half);
        real keep;
        keep = (slow_ns > 0.0) ? $exp(-($realtime - last_crossing_ns) / slow_ns) : 0.0;
        slow_part = keep * slow_part + $sqrt(1.0 - keep * keep) * slow_volts * gaussian();
        last_crossing_ns = $realtime;
        return threshold_volts[half] + slow_part + white_volts * gaussian();
    endfunction

    // One half, from its join to the next; returns its length and leaves the sensor node's memory
    real sensor_volts;

    function automatic real half_ns(input integer half);
        real start_volts;
        real tau_ns;
        real lift;
        real a;
        real crossing_ns;
        real delay;
        real resistance;
        resistance = (resistance_ohm > 1.0) ? resistance_ohm : 1.0;
        start_volts = (cs_farads[half] * stack_volts[half] + sensor_farads * sensor_volts) / total_farads[half];
        tau_ns = resistance * total_farads[half] * 1.0e9;
        lift = 1.0 + switch_ohm / resistance;
        a = threshold(half);
        crossing_ns = (lift * start_volts > a) ? tau_ns * $ln(lift * start_volts / a) : 0.0;
        delay = loop_delay_ns(a / tau_ns * 1.0e3);
        sensor_volts = a / lift * $exp(-delay / tau_ns)
                       * $exp(-gap_ns / (resistance * sensor_farads * 1.0e9));
        return crossing_ns + delay + gap_ns;
    endfunction

    event never;

    task automatic oscillate();
        integer half;
        real    length;
        real    ready;
        #(release_ns);
        half = 0;
        ready = 0.0;
        sensor_volts = 0.0;
        forever begin
            osc = (half == 0);
            if (resistance_ohm >= OPEN_OHM) begin
                @(never);
            end else begin
                length = half_ns(half);
                if (length < ready) begin
                    #(length);
                    shorted = 1'b1;
                    #(ready - length);
                end else begin
                    #(length);
                end
                ready = ready_ns;
                half = 1 - half;
            end
        end
    endtask

    initial begin
        osc = 1'b0;
        shorted = 1'b0;
    end

    always begin
        wait (en === 1'b1);
        fork
            oscillate();
            wait (en !== 1'b1);
        join_any
        disable fork;
        osc = 1'b0;
        shorted = 1'b0;
    end

endmodule
