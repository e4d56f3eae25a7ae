`timescale 1ns/1ps

// Self-checking testbench for ensora_ctrl with a behavioural oscillator.
module ctrl_bench;

    localparam real CLOCK_NS     = 31.25;
    localparam real WAKE_NS      = 600.0;
    localparam real FIRST_SCALE  = 0.6;
    localparam real SECOND_SCALE = 0.9;
    localparam int  MIN_EN_LOW   = 64;
    localparam int  EDGE_TIMEOUT = 512;
    localparam real JITTER_NS    = 0.1;

    // A code may be off by one count from quantisation, plus the jitter of the two edges that
    // bound the window.
    localparam real CODE_LIMIT = 1.0 + 2.0 * JITTER_NS / CLOCK_NS;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        continuous = 1'b0;
    logic [3:0]  window = 4'd0;
    logic        osc = 1'b0;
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
        .en         (en),
        .code       (code),
        .valid      (valid),
        .busy       (busy),
        .fault      (fault)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Oscillator model
    // A period of 0 stands for an open sensor, which gives no edge at all. Each rising edge sits
    // on an ideal grid plus a uniform jitter drawn from a fixed seed, so the jitter does not
    // accumulate over a window. The first two periods after wake are short, so that counting
    // from any edge before the third one misses by more than a count.
    real    period_ns = 1000.0;
    real    jitter_ns = JITTER_NS;
    integer seed = 1729;
    real    next_edge;
    real    target;
    integer wake_edges;

    function automatic real draw_jitter();
        return jitter_ns * $dist_uniform(seed, -1000, 1000) / 1000.0;
    endfunction

    initial begin
        forever begin
            osc = 1'b0;
            wait (en === 1'b1);
            next_edge = $realtime + WAKE_NS;
            wake_edges = 0;
            while (en === 1'b1 && period_ns > 0.0) begin
                target = next_edge + draw_jitter();
                if (target > $realtime)
                    #(target - $realtime);
                if (en !== 1'b1)
                    break;
                osc = 1'b1;
                #(period_ns / 2.0);
                osc = 1'b0;
                wake_edges = wake_edges + 1;
                if (wake_edges == 1)
                    next_edge = next_edge + FIRST_SCALE * period_ns;
                else if (wake_edges == 2)
                    next_edge = next_edge + SECOND_SCALE * period_ns;
                else
                    next_edge = next_edge + period_ns;
            end
            wait (en !== 1'b1);
        end
    end

    // EN low time monitor
    // Every low interval after the first rise must last MIN_EN_LOW reference cycles.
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

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed = passed + 1;
            $display("PASS %-28s %s", name, detail);
        end else begin
            failed = failed + 1;
            $display("FAIL %-28s %s", name, detail);
        end
    endtask

    // Watchdog
    integer clock_count = 0;

    always @(posedge clk) begin
        clock_count = clock_count + 1;
        if (clock_count == 1_000_000) begin
            $display("FAIL %-28s %s", "watchdog", "the cases did not finish in 1M cycles");
            $display("%0d passed, %0d failed", passed, failed + 1);
            $finish;
        end
    end

    function automatic bit outputs_known();
        return (^{en, code, valid, busy, fault}) !== 1'bx;
    endfunction

    function automatic bit outputs_zero();
        return {en, code, valid, busy, fault} === 24'd0;
    endfunction

    function automatic real expected_code(input integer periods, input real period);
        return periods * period / CLOCK_NS;
    endfunction

    // Stimulus helpers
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

    task automatic convert(input integer window_setting, input real period, input real jitter,
                           output bit done);
        window = window_setting[3:0];
        period_ns = period;
        jitter_ns = jitter;
        pulse_start();
        wait_idle(2 * (1 << 10) * EDGE_TIMEOUT, done);
    endtask

    task automatic check_single(input string name, input integer window_setting,
                                input real period);
        bit     done;
        integer periods;
        real    expected;
        real    error;
        string  detail;

        periods = 1 << ((window_setting > 10) ? 10 : window_setting);
        expected = expected_code(periods, period);
        convert(window_setting, period, JITTER_NS, done);
        error = code - expected;
        $sformat(detail, "window %0d, T %.1f ns: code %0d, expected %.2f", window_setting, period,
                 code, expected);
        report(name, done && valid === 1'b1 && fault === 1'b0 && en === 1'b0
                     && error <= CODE_LIMIT && error >= -CODE_LIMIT, detail);
    endtask

    task automatic check_fault(input string name, input real period, input real jitter);
        bit    done;
        real   rise_time;
        real   stop_time;
        string detail;

        window = 4'd4;
        period_ns = period;
        jitter_ns = jitter;
        pulse_start();
        wait (en === 1'b1);
        wait (en === 1'b0);
        rise_time = en_rise_time;
        stop_time = $realtime;
        wait_idle(4 * MIN_EN_LOW, done);
        $sformat(detail, "T %.1f ns: fault %b, valid %b, EN high for %.2f us", period, fault,
                 valid, (stop_time - rise_time) / 1000.0);
        report(name, done && fault === 1'b1 && valid === 1'b0 && en === 1'b0, detail);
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
    string  detail;

    initial begin
        // Reset
        rst_n = 1'b0;
        #1;
        ok = outputs_known() && outputs_zero();
        cycles(8);
        ok = ok && outputs_known() && outputs_zero();
        rst_n = 1'b1;
        cycles(100);
        ok = ok && outputs_known() && outputs_zero();
        report("reset", ok, "every output 0 during and after reset");

        // Single conversions
        check_single("single_window_0", 0, 1000.0);
        check_single("single_window_4", 4, 1003.0);
        check_single("single_window_10", 10, 1000.0);
        check_single("window_15_clamped_to_10", 15, 440.0);
        check_single("window_10_slow_200k", 10, 2300.0);

        // Faults
        check_fault("fault_shorted_sensor", 4.0, 0.3);
        check_fault("fault_10k", 100.0, 0.1);

        window = 4'd2;
        period_ns = 0.0;
        pulse_start();
        wait (en === 1'b1);
        wait (en === 1'b0);
        open_time = $realtime - en_rise_time;
        wait_idle(4 * MIN_EN_LOW, done);
        $sformat(detail, "no edges: fault %b, valid %b, EN high for %.2f us", fault, valid,
                 open_time / 1000.0);
        report("fault_open_sensor", done && fault === 1'b1 && valid === 1'b0
               && open_time >= EDGE_TIMEOUT * CLOCK_NS
               && open_time <= (EDGE_TIMEOUT + 8) * CLOCK_NS, detail);

        check_single("recovery_after_fault", 2, 1000.0);

        // Restart request during the EN-low time
        window = 4'd0;
        period_ns = 1000.0;
        jitter_ns = JITTER_NS;
        pulse_start();
        wait (en === 1'b1);
        wait (en === 1'b0);
        fall_time = $realtime;
        rises_before = en_rises;
        cycles(3);
        pulse_start();
        ok = valid === 1'b1;
        while (en !== 1'b1 && $realtime - fall_time < 4.0 * MIN_EN_LOW * CLOCK_NS) begin
            ok = ok && busy === 1'b1;
            @(negedge clk);
        end
        low_ns = $realtime - fall_time;
        ok = ok && valid === 1'b0;
        wait_idle(4 * EDGE_TIMEOUT, done);
        $sformat(detail, "EN low for %.0f ns (minimum %.0f), shortest in the run %.0f ns",
                 low_ns, MIN_EN_LOW * CLOCK_NS, shortest_low_ns);
        report("restart_waits", done && ok && valid === 1'b1 && en_rises == rises_before + 1
               && low_ns >= MIN_EN_LOW * CLOCK_NS - 0.01
               && low_ns <= (MIN_EN_LOW + 8) * CLOCK_NS
               && shortest_low_ns >= MIN_EN_LOW * CLOCK_NS - 0.01, detail);

        // Continuous conversions
        window = 4'd2;
        period_ns = 1000.0;
        jitter_ns = JITTER_NS;
        continuous = 1'b1;
        rises_before = en_rises;
        @(negedge clk);
        start = 1'b1;
        wait (en === 1'b1);
        wait (valid === 1'b1);
        ok = 1'b1;
        for (i = 0; i < 12; i = i + 1) begin
            cycles(32);
            error = code - expected_code(4, 1000.0);
            ok = ok && en === 1'b1 && valid === 1'b1 && error <= CODE_LIMIT
                 && error >= -CODE_LIMIT;
        end
        period_ns = 1250.0;
        cycles(3 * 4 * 40 + 100);
        for (i = 0; i < 12; i = i + 1) begin
            cycles(32);
            error = code - expected_code(4, 1250.0);
            ok = ok && en === 1'b1 && valid === 1'b1 && error <= CODE_LIMIT
                 && error >= -CODE_LIMIT;
        end
        start = 1'b0;
        wait_idle(8 * 40 + 4 * MIN_EN_LOW, done);
        expected = expected_code(4, 1250.0);
        $sformat(detail, "window 2: code %0d after a step to 1250 ns, expected %.2f, %0d wake",
                 code, expected, en_rises - rises_before);
        report("continuous_window_2", done && ok && en_rises == rises_before + 1
               && en === 1'b0 && valid === 1'b1, detail);
        continuous = 1'b0;

        // Reset during a conversion
        window = 4'd4;
        period_ns = 1000.0;
        pulse_start();
        wait (en === 1'b1);
        cycles(200);
        rst_n = 1'b0;
        #1;
        ok = outputs_known() && outputs_zero();
        cycles(4);
        rst_n = 1'b1;
        cycles(20);
        ok = ok && outputs_known() && outputs_zero();
        report("reset_during_conversion", ok, "every output 0 after reset");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
