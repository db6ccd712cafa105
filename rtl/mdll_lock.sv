// Loss of lock: one sign for 256 compares, or a monitor window out of its limit

module mdll_lock (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic watch,
    input  logic early,
    input  logic monitor_flag,
    output logic lost
);

    localparam logic [8:0] RUN_LIMIT = 9'd256;

    logic       last_early;
    logic [8:0] run;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            last_early <= 1'b0;
            run <= '0;
            lost <= 1'b0;
        end else begin
            lost <= 1'b0;
            last_early <= early;
            if (!watch) begin
                run <= '0;
            end else if (run == 9'd0 || early != last_early) begin
                run <= 9'd1;
            end else if (run == RUN_LIMIT - 9'd1) begin
                run <= '0;
                lost <= 1'b1;
            end else begin
                run <= run + 9'd1;
            end
            if (watch && monitor_flag) lost <= 1'b1;
        end
    end

endmodule
