// Trim of the static phase offset through the charge pump's signed bleed DAC, judged by the arbiter's early decision.
// At start-up a successive approximation sets the five bits from the top, each judged by the majority of 8
// decisions after 16 settling cycles. It then walks one code at a time until two decisions in a row at adjacent
// codes fall on opposite sides, which is the detector's flip, and ends at the lower of the two. The first code of
// the walk repeats the approximation's last decision from the other side after 24 settling cycles, so that what
// is left of the large early steps has died away, and each further code settles for 16. Walking past either end of the code reports an offset beyond the trim's range. Tracking
// then moves the code by one LSB per 64 compares, only when at least 48 of them agree, and holds it at either end.

module mdll_trim (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start,
    input  logic       track,
    input  logic       early,
    output logic [4:0] trim,
    output logic       closing,
    output logic       finished,
    output logic       out_of_range
);

    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, JUDGE = 2'd2;
    localparam logic [4:0] SETTLE_CYCLES = 5'd16;
    localparam logic [4:0] REDUNDANT_SETTLE_CYCLES = 5'd24;
    localparam logic [3:0] JUDGE_CYCLES = 4'd8;
    localparam logic [6:0] TRACK_CYCLES = 7'd64;
    localparam logic [6:0] TRACK_AGREE = 7'd48;

    // The code is kept in offset binary (0 for -16, 31 for +15), which is the trim with its sign bit inverted
    logic [4:0] code;
    assign trim = code ^ 5'b10000;

    logic [1:0] phase;
    logic [4:0] timer;
    logic [2:0] bit_index;
    logic [3:0] early_votes;
    logic       early_majority;
    logic       walking;
    logic       redundant;
    logic       last_early;
    logic [4:0] settle_end;

    assign early_majority = early_votes + {3'd0, early} > JUDGE_CYCLES / 2;
    assign settle_end = redundant ? REDUNDANT_SETTLE_CYCLES - 5'd1 : SETTLE_CYCLES - 5'd1;

    logic [6:0] track_timer;
    logic [6:0] track_votes;

    // A lower code sinks more bleed current and moves the ring later, so an early majority clears the bit and
    // walks the code down
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            code <= 5'd16;
            phase <= IDLE;
            timer <= '0;
            bit_index <= 3'd4;
            early_votes <= '0;
            walking <= 1'b0;
            redundant <= 1'b0;
            last_early <= 1'b0;
            closing <= 1'b0;
            finished <= 1'b0;
            out_of_range <= 1'b0;
            track_timer <= '0;
            track_votes <= '0;
        end else begin
            closing <= 1'b0;
            finished <= 1'b0;

            if (clear) begin
                code <= 5'd16;
                phase <= IDLE;
                walking <= 1'b0;
                redundant <= 1'b0;
                out_of_range <= 1'b0;
                track_timer <= '0;
                track_votes <= '0;
            end else begin
                case (phase)
                    IDLE: begin
                        // The first trial is the code that the loop settled at, so it is judged at once
                        if (start) begin
                            code <= 5'b10000;
                            bit_index <= 3'd4;
                            walking <= 1'b0;
                            redundant <= 1'b0;
                            out_of_range <= 1'b0;
                            timer <= '0;
                            early_votes <= '0;
                            phase <= JUDGE;
                        end
                    end

                    SETTLE: begin
                        timer <= timer + 5'd1;
                        if (timer == settle_end) begin
                            timer <= '0;
                            early_votes <= '0;
                            phase <= JUDGE;
                        end
                    end

                    JUDGE: begin
                        timer <= timer + 5'd1;
                        early_votes <= early_votes + {3'd0, early};
                        if (timer == {1'b0, JUDGE_CYCLES} - 5'd1) begin
                            timer <= '0;
                            last_early <= early_majority;
                            redundant <= 1'b0;
                            phase <= SETTLE;

                            // Successive approximation
                            if (!walking && bit_index != 3'd0) begin
                                if (early_majority) code[bit_index] <= 1'b0;
                                code[bit_index - 3'd1] <= 1'b1;
                                bit_index <= bit_index - 3'd1;
                                closing <= bit_index == 3'd1;

                            // Flip: the lower code of the two is the last one judged late
                            end else if (walking && early_majority != last_early) begin
                                if (early_majority) code <= code - 5'd1;
                                finished <= 1'b1;
                                phase <= IDLE;

                            // Walk on, or stop beyond an end
                            end else if (early_majority ? code == 5'd0 : code == 5'd31) begin
                                out_of_range <= 1'b1;
                                finished <= 1'b1;
                                phase <= IDLE;
                            end else begin
                                walking <= 1'b1;
                                redundant <= !walking;
                                code <= early_majority ? code - 5'd1 : code + 5'd1;
                            end
                        end
                    end

                    default: phase <= IDLE;
                endcase

                // Tracking
                if (track && phase == IDLE) begin
                    if (track_timer == TRACK_CYCLES - 7'd1) begin
                        track_timer <= '0;
                        track_votes <= '0;
                        if (track_votes + {6'd0, early} >= TRACK_AGREE && code != 5'd0)
                            code <= code - 5'd1;
                        else if (track_votes + {6'd0, early} <= TRACK_CYCLES - TRACK_AGREE && code != 5'd31)
                            code <= code + 5'd1;
                    end else begin
                        track_timer <= track_timer + 7'd1;
                        track_votes <= track_votes + {6'd0, early};
                    end
                end else begin
                    track_timer <= '0;
                    track_votes <= '0;
                end
            end
        end
    end

endmodule
