// Counts mon_clk edges over a window of reference cycles, exact to one count.
// The window is opened and closed by a gate on clk_ref that crosses into the mon_clk domain through two flops,
// and the gate's image comes back through two more flops as the acknowledge. The count is taken once the
// acknowledge has fallen, when the mon_clk side has stopped counting, and a ring that never acknowledges or
// stops during the window reads as a count of zero with the stopped flag.

module mdll_window_counter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        mon_clk,
    input  logic        start,
    input  logic        cancel,
    input  logic [8:0]  cycles,
    output logic        busy,
    output logic        done,
    output logic        stopped,
    output logic [11:0] count
);

    localparam logic [1:0] IDLE = 2'd0, GATE = 2'd1, DRAIN = 2'd2;

    // Cycles allowed for the acknowledge to fall after the gate closes
    localparam logic [3:0] DRAIN_LIMIT = 4'd8;

    logic [1:0]  phase;
    logic        gate;
    logic        acknowledge;
    logic        seen;
    logic        discard;
    logic [8:0]  remaining;
    logic [3:0]  drain_timer;

    // mon_clk side
    logic        gate_mon;
    logic        gate_last;
    logic [11:0] count_mon;

    mdll_sync gate_sync (.clk(mon_clk), .rst_n(rst_n), .in(gate), .out(gate_mon));

    // The count changes only on edges where gate_mon was high, and saturates
    always_ff @(posedge mon_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_last <= 1'b0;
            count_mon <= '0;
        end else begin
            gate_last <= gate_mon;
            if (gate_mon) begin
                if (!gate_last) count_mon <= 12'd1;
                else if (count_mon != 12'hfff) count_mon <= count_mon + 12'd1;
            end
        end
    end

    mdll_sync acknowledge_sync (.clk(clk_ref), .rst_n(rst_n), .in(gate_mon), .out(acknowledge));

    // clk_ref side
    assign busy = phase != IDLE;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            gate <= 1'b0;
            seen <= 1'b0;
            discard <= 1'b0;
            remaining <= '0;
            drain_timer <= '0;
            done <= 1'b0;
            stopped <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start && !cancel) begin
                        phase <= GATE;
                        gate <= 1'b1;
                        seen <= 1'b0;
                        discard <= 1'b0;
                        remaining <= cycles - 9'd1;
                    end
                end

                GATE: begin
                    if (acknowledge) seen <= 1'b1;
                    if (cancel || remaining == 9'd0) begin
                        phase <= DRAIN;
                        gate <= 1'b0;
                        discard <= cancel;
                        drain_timer <= DRAIN_LIMIT;
                    end else begin
                        remaining <= remaining - 9'd1;
                    end
                end

                DRAIN: begin
                    if (acknowledge) seen <= 1'b1;
                    if (!acknowledge || drain_timer == 4'd0) begin
                        phase <= IDLE;
                        if (!discard) begin
                            done <= 1'b1;
                            stopped <= acknowledge || !seen;
                            count <= (acknowledge || !seen) ? 12'd0 : count_mon;
                        end
                    end else begin
                        drain_timer <= drain_timer - 4'd1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
