// Register block on clk_ref: read data follows one cycle after reg_sel with reg_we low.
// A CONTROL write with n_code outside 14 to 18 is refused whole, so no field changes and no start is taken, and
// n_refused holds until the next CONTROL write that is taken.

module mdll_regs (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        reg_sel,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // Control
    output logic        enable,
    output logic        start,
    output logic        monitor_free,
    output logic        band_fixed,
    output logic        trim_fixed,
    output logic [4:0]  n_code,
    output logic [7:0]  bias_settle,
    output logic [7:0]  loop_settle,
    output logic [7:0]  count_floor,
    output logic [5:0]  freq_limit,
    output logic [4:0]  band_set,
    output logic [4:0]  trim_set,

    // Status
    input  logic        lock,
    input  logic        freq_err,
    input  logic        cal_fail,
    input  logic [3:0]  fail_cause,
    input  logic [2:0]  restarts,
    input  logic [3:0]  state,
    input  logic [4:0]  band,
    input  logic [4:0]  trim,
    input  logic [11:0] monitor_count,
    input  logic [11:0] search_count
);

    localparam logic [3:0] CONTROL = 4'h0, TIMING = 4'h1, LIMITS = 4'h2, CODES_SET = 4'h3,
                           STATUS = 4'h4, CODES = 4'h5, MONITOR = 4'h6, SEARCH = 4'h7;

    localparam logic [4:0] N_LOW = 5'd14, N_HIGH = 5'd18;

    logic n_refused;
    logic n_allowed;

    assign n_allowed = reg_wdata[12:8] >= N_LOW && reg_wdata[12:8] <= N_HIGH;

    // Writes
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            start <= 1'b0;
            monitor_free <= 1'b0;
            band_fixed <= 1'b0;
            trim_fixed <= 1'b0;
            n_code <= 5'd16;
            bias_settle <= 8'd24;
            loop_settle <= 8'd32;
            count_floor <= 8'd16;
            freq_limit <= 6'd13;
            band_set <= 5'd0;
            trim_set <= 5'd0;
            n_refused <= 1'b0;
        end else begin
            start <= 1'b0;
            if (reg_sel && reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        n_refused <= !n_allowed;
                        if (n_allowed) begin
                            enable <= reg_wdata[0];
                            start <= reg_wdata[1];
                            monitor_free <= reg_wdata[2];
                            band_fixed <= reg_wdata[3];
                            trim_fixed <= reg_wdata[4];
                            n_code <= reg_wdata[12:8];
                        end
                    end
                    TIMING: begin
                        bias_settle <= reg_wdata[7:0];
                        loop_settle <= reg_wdata[15:8];
                    end
                    LIMITS: begin
                        count_floor <= reg_wdata[7:0];
                        freq_limit <= reg_wdata[13:8];
                    end
                    CODES_SET: begin
                        band_set <= reg_wdata[4:0];
                        trim_set <= reg_wdata[12:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Reads
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else if (reg_sel && !reg_we) begin
            case (reg_addr)
                CONTROL:   reg_rdata <= {3'd0, n_code, 3'd0, trim_fixed, band_fixed, monitor_free, 1'b0, enable};
                TIMING:    reg_rdata <= {loop_settle, bias_settle};
                LIMITS:    reg_rdata <= {2'd0, freq_limit, count_floor};
                CODES_SET: reg_rdata <= {3'd0, trim_set, 3'd0, band_set};
                STATUS:    reg_rdata <= {state, 1'b0, restarts, n_refused, fail_cause, cal_fail, freq_err, lock};
                CODES:     reg_rdata <= {3'd0, trim, 3'd0, band};
                MONITOR:   reg_rdata <= {4'd0, monitor_count};
                SEARCH:    reg_rdata <= {4'd0, search_count};
                default:   reg_rdata <= '0;
            endcase
        end
    end

endmodule
