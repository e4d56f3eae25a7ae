`timescale 1ns/1ps

// Conversion controller for the Ensora oscillator. A request raises EN, the oscillator output is
// synchronised to the reference clock, and after two skipped periods we count reference cycles
// between rising edge k and edge k + 2^window, which becomes the code. A period shorter than
// 8 cycles, 512 cycles without an edge or the core's shorted-sensor flag ends the conversion as a
// fault, and EN always stays low for MIN_EN_LOW cycles before it may rise again.
module ensora_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        continuous,
    input  logic [3:0]  window,
    input  logic        osc,
    input  logic        shorted,
    output logic        en,
    output logic [19:0] code,
    output logic        valid,
    output logic        busy,
    output logic        fault
);

    localparam int SKIP_EDGES   = 2;
    localparam int MIN_PERIOD   = 8;
    localparam int EDGE_TIMEOUT = 512;
    localparam int MAX_WINDOW   = 10;

    // After EN falls the core lets a 40 ns CHARGE pulse finish, shares and then grounds its
    // capacitors and lets its bias fall, about 0.3 us in all, so we hold EN low for 64 cycles
    // (2 us) before a restart.
    localparam int MIN_EN_LOW = 64;

    typedef enum logic [1:0] {
        IDLE,
        REST,
        SKIP,
        COUNT
    } state_t;

    state_t      state;
    logic        osc_meta, osc_sync, osc_last;
    logic        start_meta, start_sync, start_last;
    logic        shorted_meta, shorted_sync;
    logic        pending;
    logic        halted;
    logic [5:0]  rest_count;
    logic [9:0]  period_count;
    logic [1:0]  edges_seen;
    logic [10:0] periods_left;
    logic [19:0] count;

    logic        osc_rise;
    logic        start_rise;
    logic        rest_done;
    logic        timeout;
    logic        short_period;
    logic        request;
    logic        run_on;
    logic [3:0]  window_clamped;
    logic [10:0] window_periods;

    // Synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta     <= 1'b0;
            osc_sync     <= 1'b0;
            osc_last     <= 1'b0;
            start_meta   <= 1'b0;
            start_sync   <= 1'b0;
            start_last   <= 1'b0;
            shorted_meta <= 1'b0;
            shorted_sync <= 1'b0;
        end else begin
            osc_meta     <= osc;
            osc_sync     <= osc_meta;
            osc_last     <= osc_sync;
            start_meta   <= start;
            start_sync   <= start_meta;
            start_last   <= start_sync;
            shorted_meta <= shorted;
            shorted_sync <= shorted_meta;
        end
    end

    assign osc_rise   = osc_sync & ~osc_last;
    assign start_rise = start_sync & ~start_last;

    assign rest_done    = (rest_count == 6'(MIN_EN_LOW - 1));
    assign timeout      = (period_count == 10'(EDGE_TIMEOUT));
    assign short_period = (period_count < 10'(MIN_PERIOD));

    // A fault stops continuous running until START rises again, so a dead sensor is not
    // retried every 18 us and fault stays steady for the host.
    assign run_on  = continuous & start_sync & ~halted;
    assign request = pending | start_rise | run_on;

    assign window_clamped = (window > 4'(MAX_WINDOW)) ? 4'(MAX_WINDOW) : window;
    assign window_periods = 11'd1 << window_clamped;

    // Conversion sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            en           <= 1'b0;
            code         <= '0;
            valid        <= 1'b0;
            busy         <= 1'b0;
            fault        <= 1'b0;
            pending      <= 1'b0;
            halted       <= 1'b0;
            rest_count   <= '0;
            period_count <= '0;
            edges_seen   <= '0;
            periods_left <= '0;
            count        <= '0;
        end else begin
            if (start_rise) begin
                pending <= 1'b1;
                halted  <= 1'b0;
            end

            // Reset also restarts the EN-low time, as it may have cut EN short.
            if (en)
                rest_count <= '0;
            else if (!rest_done)
                rest_count <= rest_count + 6'd1;

            if (osc_rise)
                period_count <= 10'd1;
            else if (!timeout)
                period_count <= period_count + 10'd1;

            case (state)
                IDLE: begin
                    if (request) begin
                        busy  <= 1'b1;
                        state <= REST;
                    end
                end

                REST: begin
                    if (rest_done) begin
                        if (request) begin
                            en           <= 1'b1;
                            valid        <= 1'b0;
                            fault        <= 1'b0;
                            pending      <= 1'b0;
                            edges_seen   <= '0;
                            period_count <= 10'd1;
                            state        <= SKIP;
                        end else begin
                            busy  <= 1'b0;
                            state <= IDLE;
                        end
                    end
                end

                SKIP: begin
                    if (shorted_sync) begin
                        en     <= 1'b0;
                        fault  <= 1'b1;
                        halted <= 1'b1;
                        state  <= REST;
                    end else if (osc_rise) begin
                        if (edges_seen == 2'(SKIP_EDGES)) begin
                            count        <= 20'd1;
                            periods_left <= window_periods;
                            state        <= COUNT;
                        end else begin
                            edges_seen <= edges_seen + 2'd1;
                        end
                    end else if (timeout) begin
                        en     <= 1'b0;
                        fault  <= 1'b1;
                        halted <= 1'b1;
                        state  <= REST;
                    end
                end

                COUNT: begin
                    count <= count + 20'd1;

                    if ((osc_rise && short_period) || timeout || shorted_sync) begin
                        en     <= 1'b0;
                        fault  <= 1'b1;
                        halted <= 1'b1;
                        state  <= REST;
                    end else if (osc_rise) begin
                        if (periods_left == 11'd1) begin
                            code  <= count;
                            valid <= 1'b1;
                            if (run_on) begin
                                pending      <= 1'b0;
                                count        <= 20'd1;
                                periods_left <= window_periods;
                            end else begin
                                en    <= 1'b0;
                                state <= REST;
                            end
                        end else begin
                            periods_left <= periods_left - 11'd1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
