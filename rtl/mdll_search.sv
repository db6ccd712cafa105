// Binary search of the band from the top bit down.
// Each step sets one more band bit (a slower band) and keeps it only when mon_clk still reaches 4N + 1 counts in
// 32 reference cycles, or 8N + 1 in 64 for the last bit, so the kept band is never slow even with the count's
// error of one. A code with a kept bit has passed its own count, but band 0 has never been counted, so a sixth
// count confirms band 0 or ends the search as slow. A count under the floor means that the ring has stopped.

module mdll_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [4:0]  n_code,
    input  logic [7:0]  floor,
    input  logic        counter_busy,
    input  logic        counter_done,
    input  logic        counter_stopped,
    input  logic [11:0] counter_count,
    output logic        counter_start,
    output logic [8:0]  counter_cycles,
    output logic [4:0]  band,
    output logic        active,
    output logic        found,
    output logic        slow,
    output logic        stopped,
    output logic [11:0] last_count
);

    localparam logic [1:0] IDLE = 2'd0, WAIT = 2'd1, COUNT = 2'd2;

    logic [1:0]  phase;
    logic [2:0]  bit_index;
    logic        confirm;
    logic [4:0]  kept;
    logic        long_window;
    logic [11:0] threshold;
    logic [11:0] minimum;
    logic        keep;
    logic [4:0]  next_kept;

    // Keep and floor limits
    assign long_window = confirm || bit_index == 3'd0;
    assign threshold = long_window ? {4'd0, n_code, 3'd0} + 12'd1 : {5'd0, n_code, 2'd0} + 12'd1;
    assign minimum = long_window ? {3'd0, floor, 1'b0} : {4'd0, floor};
    assign counter_cycles = long_window ? 9'd64 : 9'd32;
    assign active = phase != IDLE;
    assign keep = counter_count >= threshold;
    assign next_kept = keep ? band : kept;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            bit_index <= 3'd4;
            confirm <= 1'b0;
            kept <= '0;
            band <= '0;
            counter_start <= 1'b0;
            found <= 1'b0;
            slow <= 1'b0;
            stopped <= 1'b0;
            last_count <= '0;
        end else begin
            counter_start <= 1'b0;
            found <= 1'b0;
            slow <= 1'b0;
            stopped <= 1'b0;

            if (abort) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    IDLE: begin
                        if (start) begin
                            phase <= WAIT;
                            bit_index <= 3'd4;
                            confirm <= 1'b0;
                            kept <= '0;
                            band <= 5'b10000;
                        end
                    end

                    // The monitor's window may still be draining
                    WAIT: begin
                        if (!counter_busy) begin
                            counter_start <= 1'b1;
                            phase <= COUNT;
                        end
                    end

                    COUNT: begin
                        if (counter_done) begin
                            last_count <= counter_count;
                            if (counter_stopped || counter_count < minimum) begin
                                stopped <= 1'b1;
                                phase <= IDLE;
                            end else if (confirm) begin
                                found <= keep;
                                slow <= !keep;
                                phase <= IDLE;
                            end else begin
                                kept <= next_kept;
                                band <= next_kept;
                                if (bit_index != 3'd0) begin
                                    band <= next_kept | (5'd1 << (bit_index - 3'd1));
                                    bit_index <= bit_index - 3'd1;
                                    counter_start <= 1'b1;
                                end else if (next_kept == 5'd0) begin
                                    confirm <= 1'b1;
                                    counter_start <= 1'b1;
                                end else begin
                                    found <= 1'b1;
                                    phase <= IDLE;
                                end
                            end
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
