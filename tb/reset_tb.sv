// Reset bench: every output sampled from Icarus's unknown start through reset, a run to lock, and a second reset
`timescale 1ps/1fs

module reset_tb;

    localparam real REF_PERIOD = 4000.0;
    localparam integer RUN_CYCLES = 700;
    localparam integer AGAIN_CYCLES = 100;

    // Nothing is initialised, so every input and every flop starts unknown
    logic        clk_ref;
    logic        rst_n;
    logic        mon_clk;
    logic        early;
    logic [4:0]  band;
    logic [4:0]  n_code;
    logic [4:0]  trim;
    logic [4:0]  bleed_source_n;
    logic [5:0]  bleed_sink;
    logic        inj_en;
    logic        preset;
    logic        cp_en;
    logic        rstb;
    logic        enb;
    logic        lock;
    logic        freq_err;
    logic        cal_fail;
    logic        reg_sel;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;

    mdll_ctrl dut (.*);

    string  phase = "start";
    integer cycle = 0;
    integer locks = 0;

    task automatic sample;
        $display("sample cycle=%0d phase=%s band=%b n_code=%b trim=%b bleed_source_n=%b bleed_sink=%b inj_en=%b preset=%b cp_en=%b rstb=%b enb=%b lock=%b freq_err=%b cal_fail=%b reg_rdata=%b",
                 cycle, phase, band, n_code, trim, bleed_source_n, bleed_sink, inj_en, preset, cp_en, rstb, enb, lock,
                 freq_err, cal_fail, reg_rdata);
    endtask

    // Stand-in ring: a band sets the free-running frequency, and injection pulls it to N times the reference.
    // The arbiter says early while the trim is above the code that cancels a fixed offset.
    real frequency_ghz;
    initial begin
        wait (rst_n === 1'b0);
        mon_clk = 1'b0;
        forever begin
            if (rstb !== 1'b1) begin
                #(REF_PERIOD / 8.0);
            end else begin
                frequency_ghz = cp_en === 1'b1 ? n_code * 0.25 : 9.0 / (1.0 + 0.045 * band);
                #(4000.0 / frequency_ghz);
                mon_clk = ~mon_clk;
            end
        end
    end

    always @(posedge clk_ref) #(REF_PERIOD / 8.0) early = $signed(trim) > -5;

    always @(posedge clk_ref) begin
        cycle <= cycle + 1;
        if (lock === 1'b1) locks <= locks + 1;
        #(REF_PERIOD / 4.0) sample;
    end

    // Register reads of every address through the run, to show reg_rdata
    integer address = 0;
    always @(negedge clk_ref) begin
        if (rst_n === 1'b1 && cycle % 16 == 0) begin
            reg_sel <= 1'b1;
            reg_addr <= address[3:0];
            address = address + 1;
        end else begin
            reg_sel <= 1'b0;
        end
    end

    initial begin
        // Unknown start: outputs before any reset or clock
        #1 sample;

        // Asynchronous reset with no clock running
        rst_n = 1'b0;
        phase = "reset";
        #1 sample;
        early = 1'b0;
        reg_sel = 1'b0;
        reg_we = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 16'd0;
        clk_ref = 1'b0;
        #(REF_PERIOD / 2.0);
        repeat (8) #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

        // Run to lock
        fork
            forever #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;
        join_none
        @(negedge clk_ref) rst_n = 1'b1;
        phase = "run";
        repeat (RUN_CYCLES) @(posedge clk_ref);

        // Reset again while running
        @(negedge clk_ref) rst_n = 1'b0;
        phase = "reset";
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;
        phase = "again";
        repeat (AGAIN_CYCLES) @(posedge clk_ref);
        #(REF_PERIOD / 2.0);
        $display("end cycles=%0d lock_cycles=%0d", cycle, locks);
        $finish;
    end

endmodule
