// Count of the locked output before lock: mon_clk over 32 reference cycles must read 4N to within the counter's one

module mdll_count_check (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        clear,
    input  logic [4:0]  n_code,
    input  logic        counter_busy,
    input  logic        counter_done,
    input  logic        counter_stopped,
    input  logic [11:0] counter_count,
    output logic        counter_start,
    output logic        active,
    output logic        valid,
    output logic        match
);

    localparam logic [1:0] IDLE = 2'd0, WAIT = 2'd1, COUNT = 2'd2;

    logic [1:0]  phase;
    logic [11:0] expected;

    assign expected = {5'd0, n_code, 2'd0};
    assign active = phase != IDLE;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            counter_start <= 1'b0;
            valid <= 1'b0;
            match <= 1'b0;
        end else begin
            counter_start <= 1'b0;
            if (clear) begin
                phase <= IDLE;
                valid <= 1'b0;
                match <= 1'b0;
            end else begin
                case (phase)
                    IDLE: begin
                        if (start) begin
                            phase <= WAIT;
                            valid <= 1'b0;
                            match <= 1'b0;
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
                            valid <= 1'b1;
                            match <= !counter_stopped && counter_count + 12'd1 >= expected
                                     && counter_count <= expected + 12'd1;
                            phase <= IDLE;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
