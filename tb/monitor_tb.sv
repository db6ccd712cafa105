// Monitor bench: mon_clk at N times the reference over 8, exact and offset, with the monitor free-running
`timescale 1ps/1fs

module monitor_tb;

    localparam real REF_PERIOD = 4000.0;
    localparam integer FLAG_WAIT = 1024;
    localparam integer OFFSET_CASES = 8;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        mon_clk = 1'b0;
    logic        early = 1'b0;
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
    logic        reg_sel = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;

    mdll_ctrl dut (.*);

    integer n;
    integer seed;
    integer phases;
    integer offset_ppm;
    real    offsets_pct [0:OFFSET_CASES-1];

    // Reference clock and cycle count
    integer cycle = 0;
    always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;
    always @(posedge clk_ref) cycle <= cycle + 1;

    // mon_clk from absolute edge times, so a change of period keeps the phase and rounding never builds up
    real mon_period;
    real next_edge;
    initial begin
        wait (mon_period > 0.0);
        next_edge = REF_PERIOD * $unsigned($random(seed)) / 4294967296.0;
        forever begin
            #(next_edge - $realtime);
            mon_clk = ~mon_clk;
            next_edge = next_edge + mon_period / 2.0;
        end
    end

    task automatic set_offset(input integer ppm);
        offset_ppm = ppm;
        mon_period = 8.0 * REF_PERIOD / n / (1.0 + ppm / 1.0e6);
    endtask

    // Register write, driven on a falling edge and taken on the next rising edge
    task automatic write_register(input [3:0] address, input [15:0] value);
        @(negedge clk_ref);
        reg_sel = 1'b1;
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = value;
        @(negedge clk_ref);
        reg_sel = 1'b0;
        reg_we = 1'b0;
    endtask

    task automatic read_register(input [3:0] address, output [15:0] value);
        @(negedge clk_ref);
        reg_sel = 1'b1;
        reg_we = 1'b0;
        reg_addr = address;
        @(negedge clk_ref);
        reg_sel = 1'b0;
        value = reg_rdata;
    endtask

    // Monitor windows: the gate's rising edge opens one, and the counter's done strobe closes it
    integer window_start = 0;
    integer start_ppm = 0;
    integer change_cycle = 0;
    integer windows = 0;
    integer done_start;
    integer done_start_ppm;
    integer done_end_ppm;
    event   window_done;

    always @(posedge dut.counter.gate) begin
        window_start = cycle;
        start_ppm = offset_ppm;
    end

    always @(posedge clk_ref) begin
        if (dut.monitor.counting && dut.counter_done) begin
            done_start = window_start;
            done_start_ppm = start_ppm;
            done_end_ppm = offset_ppm;
            windows = windows + 1;
            -> window_done;
        end
    end

    // Every window is printed with its count read through the register port
    logic [15:0] count_read;
    integer printed = 0;
    always @(window_done) begin
        read_register(4'h6, count_read);
        $display("window n=%0d start_ppm=%0d end_ppm=%0d steady=%0d count=%0d freq_err=%0d cycle=%0d", n,
                 done_start_ppm, done_end_ppm, change_cycle < done_start - 1, count_read, freq_err, cycle);
        printed = printed + 1;
    end

    // Cycles from a change of frequency to freq_err, or -1 when it never rose
    integer flag_cycle;
    task automatic wait_flag(output integer cycles);
        integer limit;
        limit = cycle + FLAG_WAIT;
        cycles = -1;
        while (cycle < limit && cycles < 0) begin
            @(posedge clk_ref);
            #1;
            if (freq_err) cycles = cycle - change_cycle;
        end
    endtask

    task automatic wait_windows(input integer count);
        integer target;
        target = windows + count;
        while (windows < target) begin
            @(posedge clk_ref);
            #1;
        end
    endtask

    integer i;
    integer k;
    integer delay;
    integer cycles;

    initial begin
        if (!$value$plusargs("n=%d", n)) n = 16;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("phases=%d", phases)) phases = 16;
        offsets_pct[0] = 0.5;
        offsets_pct[1] = -0.5;
        offsets_pct[2] = 1.5;
        offsets_pct[3] = -1.5;
        offsets_pct[4] = 2.0;
        offsets_pct[5] = -2.0;
        offsets_pct[6] = 2.5;
        offsets_pct[7] = -2.5;
        $display("start n=%0d seed=%0d phases=%0d", n, seed, phases);
        set_offset(0);

        // Reset, then the monitor alone with the sequencer idle
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;
        write_register(4'h0, {3'd0, n[4:0], 8'b0000_0100});

        // Exact frequency
        wait_windows(6);

        // Each offset from several points of the window, with an exact stretch between
        for (i = 0; i < OFFSET_CASES; i = i + 1) begin
            for (k = 0; k < phases; k = k + 1) begin
                set_offset(0);
                change_cycle = cycle;
                wait_windows(1);
                while (freq_err) wait_windows(1);
                wait_windows(1);
                delay = k * 264 / phases + $unsigned($random(seed)) % (264 / phases);
                repeat (delay) @(posedge clk_ref);
                set_offset($rtoi(offsets_pct[i] * 1.0e4));
                change_cycle = cycle;
                $display("change n=%0d offset_ppm=%0d phase=%0d delay=%0d cycle=%0d", n, offset_ppm, k, delay,
                         cycle);
                wait_flag(cycles);
                $display("flag n=%0d offset_ppm=%0d phase=%0d cycles=%0d", n, offset_ppm, k, cycles);
                wait_windows(3);
            end
        end

        set_offset(0);
        repeat (4) @(posedge clk_ref);
        $display("end n=%0d windows=%0d", n, printed);
        $finish;
    end

endmodule
