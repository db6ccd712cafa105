// Start-up sequencer: bias and core reset, band search, injection, loop settling, trim, a count of the locked
// output, then lock and tracking. Every start and restart holds rstb low for 4 reference cycles and vctrl at
// vpreset while the bias settles. A stopped ring, a wrong count or a loss of lock restarts the sequence, and the
// fifth failed attempt in a row stops with cal_fail, as does a search with no band fast enough or an offset beyond
// the start-up trim's range. The outputs are registered from the state, and they freeze where the sequence stopped.

module mdll_sequencer (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       start,
    input  logic       band_fixed,
    input  logic       trim_fixed,
    input  logic [7:0] bias_settle,
    input  logic [7:0] loop_settle,
    input  logic       search_found,
    input  logic       search_slow,
    input  logic       search_stopped,
    input  logic       trim_finished,
    input  logic       trim_out_of_range,
    input  logic       check_valid,
    input  logic       check_match,
    input  logic       lost,
    output logic [3:0] state,
    output logic       search_start,
    output logic       search_abort,
    output logic       trim_clear,
    output logic       trim_start,
    output logic       check_start,
    output logic       tracking,
    output logic       inject,
    output logic       enb,
    output logic       preset,
    output logic       cp_en,
    output logic       rstb,
    output logic       lock,
    output logic       cal_fail,
    output logic [3:0] fail_cause,
    output logic [2:0] restarts
);

    localparam logic [3:0] IDLE = 4'd0, START = 4'd1, SEARCH = 4'd2, INJECT = 4'd3, SETTLE = 4'd4,
                           TRIM = 4'd5, CHECK = 4'd6, TRACK = 4'd7, FAIL = 4'd8;

    localparam logic [8:0] RESET_CYCLES = 9'd4;
    localparam logic [8:0] INJECT_CYCLES = 9'd2;
    localparam logic [2:0] MAX_RESTARTS = 3'd4;

    // fail_cause bits
    localparam int SLOW = 0, STOPPED = 1, TRIM_RANGE = 2, COUNT = 3;

    logic [3:0] state_next;
    logic [8:0] timer;
    logic [2:0] restarts_next;
    logic [3:0] fail_next;
    logic [8:0] start_cycles;
    logic       begin_sequence;

    // The bias settles from enb low, and rstb must be high again before the first count
    assign start_cycles = {1'b0, bias_settle} > RESET_CYCLES ? {1'b0, bias_settle} : RESET_CYCLES + 9'd1;

    assign begin_sequence = enable && (start || state == IDLE);

    // Next state
    always_comb begin
        state_next = state;
        restarts_next = restarts;
        fail_next = fail_cause;

        if (!enable) begin
            state_next = IDLE;
        end else if (begin_sequence) begin
            state_next = START;
            restarts_next = '0;
            fail_next = '0;
        end else begin
            case (state)
                START:
                    if (timer + 9'd1 >= start_cycles)
                        state_next = band_fixed ? INJECT : SEARCH;

                SEARCH:
                    if (search_found) begin
                        state_next = INJECT;
                    end else if (search_slow) begin
                        state_next = FAIL;
                        fail_next[SLOW] = 1'b1;
                    end else if (search_stopped) begin
                        if (restarts == MAX_RESTARTS) begin
                            state_next = FAIL;
                            fail_next[STOPPED] = 1'b1;
                        end else begin
                            state_next = START;
                            restarts_next = restarts + 3'd1;
                        end
                    end

                INJECT:
                    if (timer == INJECT_CYCLES - 9'd1) state_next = SETTLE;

                SETTLE:
                    if (timer + 9'd1 >= {1'b0, loop_settle}) state_next = trim_fixed ? CHECK : TRIM;

                TRIM:
                    if (trim_finished) begin
                        if (trim_out_of_range) begin
                            state_next = FAIL;
                            fail_next[TRIM_RANGE] = 1'b1;
                        end else begin
                            state_next = CHECK;
                        end
                    end

                // The count was started during the trim's last bits, or on entry with a fixed trim
                CHECK:
                    if (check_valid) begin
                        if (check_match) begin
                            state_next = TRACK;
                            restarts_next = '0;
                        end else if (restarts == MAX_RESTARTS) begin
                            state_next = FAIL;
                            fail_next[COUNT] = 1'b1;
                        end else begin
                            state_next = START;
                            restarts_next = restarts + 3'd1;
                        end
                    end

                TRACK:
                    if (lost) begin
                        state_next = START;
                        restarts_next = restarts + 3'd1;
                    end

                FAIL: ;

                default: state_next = IDLE;
            endcase
        end
    end

    // Strobes to the search and the trim
    assign search_start = state_next == SEARCH && state != SEARCH;
    assign search_abort = state_next != SEARCH;
    assign trim_clear = state_next == START || state_next == IDLE;
    assign trim_start = state_next == TRIM && state != TRIM;
    assign check_start = state_next == CHECK && state != CHECK && trim_fixed;
    assign tracking = state == TRACK && !trim_fixed;

    // State, timer and registered outputs
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            restarts <= '0;
            fail_cause <= '0;
            inject <= 1'b0;
            enb <= 1'b1;
            preset <= 1'b1;
            cp_en <= 1'b0;
            rstb <= 1'b0;
            lock <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= state_next;
            timer <= state_next != state || begin_sequence ? 9'd0 : timer + {8'd0, timer != 9'h1ff};
            restarts <= restarts_next;
            fail_cause <= fail_next;

            lock <= state == TRACK;
            cal_fail <= state == FAIL;
            if (state != FAIL) begin
                inject <= state == INJECT || state == SETTLE || state == TRIM || state == CHECK || state == TRACK;
                enb <= state == IDLE;
                preset <= !(state == SETTLE || state == TRIM || state == CHECK || state == TRACK);
                cp_en <= state == SETTLE || state == TRIM || state == CHECK || state == TRACK;
                rstb <= !(state == IDLE || (state == START && timer < RESET_CYCLES));
            end
        end
    end

endmodule
