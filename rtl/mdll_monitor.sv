// Frequency monitor: mon_clk counted over 256 reference cycles against 32N.
// A window is flagged when 32 |count - 32N| > limit * N, so the limit field is in steps of 1/1024 of the expected
// count. Windows run back to back while the monitor runs, and freq_err keeps the verdict of the last window.

module mdll_monitor (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        run,
    input  logic [4:0]  n_code,
    input  logic [5:0]  limit,
    input  logic        counter_busy,
    input  logic        counter_done,
    input  logic        counter_stopped,
    input  logic [11:0] counter_count,
    output logic        counter_start,
    output logic        counter_cancel,
    output logic        freq_err,
    output logic        flag,
    output logic [11:0] count
);

    logic        counting;
    logic [11:0] expected;
    logic [11:0] deviation;
    logic [16:0] scaled_deviation;
    logic [16:0] scaled_limit;
    logic        outside;

    assign expected = {2'd0, n_code, 5'd0};
    assign deviation = counter_count > expected ? counter_count - expected : expected - counter_count;
    assign scaled_deviation = {deviation, 5'd0};
    assign scaled_limit = {6'd0, limit} * {12'd0, n_code};
    assign outside = counter_stopped || scaled_deviation > scaled_limit;
    assign counter_cancel = counting && !run;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            counter_start <= 1'b0;
            freq_err <= 1'b0;
            flag <= 1'b0;
            count <= '0;
        end else begin
            counter_start <= 1'b0;
            flag <= 1'b0;
            if (!run) begin
                counting <= 1'b0;
            end else if (counting && counter_done) begin
                counting <= 1'b0;
                count <= counter_count;
                freq_err <= outside;
                flag <= outside;
            end else if (!counting && !counter_busy && !counter_start) begin
                counting <= 1'b1;
                counter_start <= 1'b1;
            end
        end
    end

endmodule
