`timescale 1ns/1ps

// Self-checking bench of ensora_ctrl around the oscillator's real-number model
module controller_bench;

    localparam real CLOCK_NS     = 31.25;
    localparam int  MIN_EN_LOW   = 64;
    localparam int  EDGE_TIMEOUT = 512;
    localparam int  SKIP_EDGES   = 2;
    localparam int  MAX_WINDOW   = 10;
    localparam real OPEN_OHM     = 1.0e13;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        continuous = 1'b0;
    logic [3:0]  window = 4'd0;
    logic        osc;
    logic        shorted;
    logic        en;
    logic [19:0] code;
    logic        valid;
    logic        busy;
    logic        fault;

    ensora_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .continuous (continuous),
        .window     (window),
        .osc        (osc),
        .shorted    (shorted),
        .en         (en),
        .code       (code),
        .valid      (valid),
        .busy       (busy),
        .fault      (fault)
    );

    ensora_oscillator oscillator (
        .en      (en),
        .osc     (osc),
        .shorted (shorted)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Edges of osc since EN last rose
    real    rises [0:4095];
    integer rise_count = 0;

    always @(posedge en)
        rise_count = 0;

    always @(posedge osc) begin
        if (rise_count < 4096)
            rises[rise_count] = $realtime;
        rise_count = rise_count + 1;
    end

    // EN low times
    real    en_fall_time = -1.0;
    real    en_rise_time = -1.0;
    real    shortest_low_ns = 1.0e9;
    integer en_rises = 0;

    always @(negedge en)
        en_fall_time = $realtime;

    always @(posedge en) begin
        en_rise_time = $realtime;
        en_rises = en_rises + 1;
        if (en_fall_time >= 0.0 && $realtime - en_fall_time < shortest_low_ns)
            shortest_low_ns = $realtime - en_fall_time;
    end

    // Results
    integer passed = 0;
    integer failed = 0;
    integer unknown_outputs = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed = passed + 1;
            $display("PASS %-28s %s", name, detail);
        end else begin
            failed = failed + 1;
            $display("FAIL %-28s %s", name, detail);
        end
    endtask

    // Watchdog, by reference cycles
    integer clock_count = 0;

    always @(posedge clk) begin
        clock_count = clock_count + 1;
        if (clock_count == 2_000_000) begin
            $display("FAIL %-28s %s", "watchdog", "the cases did not finish in 2M cycles");
            $display("failures = %0d", failed + 1);
            $display("unknown_outputs = %0d", unknown_outputs);
            $finish;
        end
    end

    function automatic integer unknown_bits();
        integer i;
        logic [23:0] outputs;
        unknown_bits = 0;
        outputs = {en, code, valid, busy, fault};
        for (i = 0; i < 24; i = i + 1)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits = unknown_bits + 1;
    endfunction

    function automatic bit outputs_zero();
        return {en, code, valid, busy, fault} === 24'd0;
    endfunction

    // Reference cycles between the first counted edge and the edge N periods later
    function automatic real expected_code(input integer periods);
        if (rise_count < SKIP_EDGES + periods + 1)
            return -1.0;
        return (rises[SKIP_EDGES + periods] - rises[SKIP_EDGES]) / CLOCK_NS;
    endfunction

    // Stimulus
    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        cycles(4);
        start = 1'b0;
    endtask

    // Waits for busy to be set and then cleared, at most limit cycles in all.
    task automatic wait_idle(input integer limit, output bit done);
        integer i;
        bit     seen_busy;
        done = 1'b0;
        seen_busy = 1'b0;
        for (i = 0; i < limit; i = i + 1) begin
            @(negedge clk);
            seen_busy = seen_busy || busy === 1'b1;
            if (seen_busy && busy === 1'b0) begin
                done = 1'b1;
                break;
            end
        end
    endtask

    task automatic check_single(input string name, input integer window_setting, input real resistance);
        bit     done;
        integer periods;
        real    expected;
        real    error;
        string  detail;

        periods = 1 << ((window_setting > MAX_WINDOW) ? MAX_WINDOW : window_setting);
        window = window_setting[3:0];
        oscillator.resistance_ohm = resistance;
        pulse_start();
        wait_idle(2 * (periods + 8) * EDGE_TIMEOUT, done);
        expected = expected_code(periods);
        error = code - expected;
        $sformat(detail, "window %0d, %.0f kOhm: code %0d, %0d periods of osc give %.2f", window_setting,
                 resistance / 1.0e3, code, periods, expected);
        report(name, done && expected > 0.0 && valid === 1'b1 && fault === 1'b0 && en === 1'b0
                     && error <= 1.0 && error >= -1.0, detail);
    endtask

    task automatic check_fault(input string name, input real resistance);
        bit    done;
        real   high_ns;
        string detail;

        window = 4'd4;
        oscillator.resistance_ohm = resistance;
        pulse_start();
        wait (en === 1'b1);
        wait (en === 1'b0);
        high_ns = $realtime - en_rise_time;
        wait_idle(4 * MIN_EN_LOW, done);
        $sformat(detail, "%.0f kOhm: fault %b, valid %b, EN high for %.2f us", resistance / 1.0e3, fault, valid,
                 high_ns / 1000.0);
        report(name, done && fault === 1'b1 && valid === 1'b0 && en === 1'b0
                     && high_ns <= (EDGE_TIMEOUT + 8) * CLOCK_NS * 1.5, detail);
    endtask

    // Holds reset for a number of cycles and checks that every output is known and 0 as it begins,
    // at its end when asked, and some cycles after its release.
    task automatic check_reset(input string name, input integer held, input integer after, input bit check_held);
        bit     ok;
        integer unknown_here;
        string  detail;

        rst_n = 1'b0;
        #1;
        unknown_here = unknown_bits();
        ok = outputs_zero();
        cycles(held);
        if (check_held) begin
            unknown_here = unknown_here + unknown_bits();
            ok = ok && outputs_zero();
        end
        rst_n = 1'b1;
        cycles(after);
        unknown_here = unknown_here + unknown_bits();
        ok = ok && outputs_zero();
        unknown_outputs = unknown_outputs + unknown_here;
        if (check_held)
            $sformat(detail, "every output 0 during and after reset, %0d unknown bits", unknown_here);
        else
            $sformat(detail, "every output 0 after reset, %0d unknown bits", unknown_here);
        report(name, ok && unknown_here == 0, detail);
    endtask

    // Cases
    bit     done;
    bit     ok;
    integer i;
    integer rises_before;
    real    fall_time;
    real    low_ns;
    real    expected;
    real    error;
    real    open_time;
    real    short_time;
    real    fall_ns;
    real    worst;
    integer checked;
    integer edge_index;
    string  detail;

    initial begin
        // Reset
        check_reset("reset", 8, 100, 1'b1);

        // Conversions over the range and the windows
        check_single("single_50k_window_4", 4, 50.0e3);
        check_single("single_100k_window_0", 0, 100.0e3);
        check_single("single_100k_window_4", 4, 100.0e3);
        check_single("single_100k_window_10", 10, 100.0e3);
        check_single("single_200k_window_6", 6, 200.0e3);
        check_single("single_200k_window_10", 10, 200.0e3);
        check_single("window_15_clamped_to_10", 15, 50.0e3);

        // Faults
        check_fault("fault_shorted_sensor", 0.0);
        check_fault("fault_10k", 10.0e3);

        // A sensor that shorts while the controller counts: the period stays above 8 cycles, so only the
        // core's flag can end the conversion.
        window = 4'd4;
        oscillator.resistance_ohm = 100.0e3;
        pulse_start();
        wait (en === 1'b1);
        wait (rise_count == SKIP_EDGES + 4);
        oscillator.resistance_ohm = 0.0;
        short_time = $realtime;
        wait (en === 1'b0);
        fall_ns = $realtime - short_time;
        wait_idle(4 * MIN_EN_LOW, done);
        $sformat(detail, "shorted after 4 counted periods: fault %b, valid %b, EN fell %.2f us later", fault, valid,
                 fall_ns / 1000.0);
        report("fault_shorted_while_counting", done && fault === 1'b1 && valid === 1'b0 && fall_ns < 2000.0, detail);

        window = 4'd2;
        oscillator.resistance_ohm = OPEN_OHM;
        pulse_start();
        wait (en === 1'b1);
        wait (en === 1'b0);
        // The timeout counts from the last edge, and the model's osc rises once as the core releases.
        open_time = $realtime - ((rise_count > 0) ? rises[rise_count - 1] : en_rise_time);
        wait_idle(4 * MIN_EN_LOW, done);
        $sformat(detail, "open: fault %b, valid %b, EN fell %.2f us after the last edge", fault, valid, open_time / 1000.0);
        report("fault_open_sensor", done && fault === 1'b1 && valid === 1'b0
               && open_time >= EDGE_TIMEOUT * CLOCK_NS
               && open_time <= (EDGE_TIMEOUT + 8) * CLOCK_NS, detail);

        check_single("recovery_after_fault", 2, 100.0e3);

        // Restart requested at once after a conversion: EN stays low exactly the shortest time, and the
        // conversion after it is whole.
        window = 4'd0;
        oscillator.resistance_ohm = 100.0e3;
        pulse_start();
        wait (en === 1'b1);
        wait (en === 1'b0);
        fall_time = $realtime;
        rises_before = en_rises;
        cycles(3);
        window = 4'd3;
        pulse_start();
        ok = valid === 1'b1;
        while (en !== 1'b1 && $realtime - fall_time < 4.0 * MIN_EN_LOW * CLOCK_NS) begin
            ok = ok && busy === 1'b1;
            @(negedge clk);
        end
        low_ns = $realtime - fall_time;
        ok = ok && valid === 1'b0;
        wait_idle(16 * EDGE_TIMEOUT, done);
        expected = expected_code(8);
        error = code - expected;
        $sformat(detail, "EN low for %.0f ns (minimum %.0f), code %0d for %.2f, shortest low in the run %.0f ns",
                 low_ns, MIN_EN_LOW * CLOCK_NS, code, expected, shortest_low_ns);
        report("restart_at_shortest_low", done && ok && valid === 1'b1 && en_rises == rises_before + 1
               && low_ns >= MIN_EN_LOW * CLOCK_NS - 0.01
               && low_ns <= (MIN_EN_LOW + 8) * CLOCK_NS
               && shortest_low_ns >= MIN_EN_LOW * CLOCK_NS - 0.01
               && error <= 1.0 && error >= -1.0, detail);

        // Continuous conversions, with a step of the sensor after four codes. Each code is checked
        // against the four periods that end on the edge that updates it.
        window = 4'd2;
        oscillator.resistance_ohm = 100.0e3;
        continuous = 1'b1;
        rises_before = en_rises;
        @(negedge clk);
        start = 1'b1;
        wait (en === 1'b1);
        ok = 1'b1;
        checked = 0;
        worst = 0.0;
        while (checked < 12) begin
            @(posedge osc);
            #1;
            edge_index = rise_count - 1;
            if (edge_index >= SKIP_EDGES + 4 && (edge_index - SKIP_EDGES) % 4 == 0) begin
                cycles(5);
                expected = (rises[edge_index] - rises[edge_index - 4]) / CLOCK_NS;
                error = code - expected;
                worst = (error > worst) ? error : ((-error > worst) ? -error : worst);
                ok = ok && en === 1'b1 && valid === 1'b1 && error <= 1.0 && error >= -1.0;
                checked = checked + 1;
                if (checked == 4)
                    oscillator.resistance_ohm = 125.0e3;
            end
        end
        start = 1'b0;
        wait_idle(8 * 45 + 4 * MIN_EN_LOW, done);
        $sformat(detail, "window 2: 12 codes, a step to 125 kOhm after 4, worst error %.2f counts, %0d wake",
                 worst, en_rises - rises_before);
        report("continuous_window_2", done && ok && en === 1'b0 && valid === 1'b1
               && en_rises == rises_before + 1, detail);
        continuous = 1'b0;

        // START held high in single mode gives one conversion
        window = 4'd1;
        oscillator.resistance_ohm = 100.0e3;
        rises_before = en_rises;
        @(negedge clk);
        start = 1'b1;
        cycles(40 * 20);
        ok = en_rises == rises_before + 1 && en === 1'b0 && busy === 1'b0 && valid === 1'b1;
        start = 1'b0;
        cycles(4 * MIN_EN_LOW);
        $sformat(detail, "%0d conversions while START was high for 25 us", en_rises - rises_before);
        report("start_held_high", ok && en_rises == rises_before + 1, detail);

        // Reset during a conversion
        window = 4'd4;
        oscillator.resistance_ohm = 100.0e3;
        pulse_start();
        wait (en === 1'b1);
        cycles(200);
        check_reset("reset_during_conversion", 4, 20, 1'b0);

        // A conversion after that reset
        check_single("conversion_after_reset", 2, 100.0e3);

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
