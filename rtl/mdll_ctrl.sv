// Control logic of the multiplying DLL, clocked by clk_ref.
// After reset the sequencer enables the bias, resets the core and searches the band with the ring free-running,
// counting mon_clk through the window counter. It then turns injection on, closes the loop and trims the static
// phase offset from the arbiter's early decision. lock asserts once the trim has found the detector's flip between
// two adjacent codes and a 32-cycle count of the output reads 4N, after which the monitor counts the same way over
// 256 cycles and a loss of lock restarts the sequence.

module mdll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        mon_clk,
    input  logic        early,
    output logic [4:0]  band,
    output logic [4:0]  n_code,
    output logic [4:0]  trim,
    output logic [4:0]  bleed_source_n,
    output logic [5:0]  bleed_sink,
    output logic        inj_en,
    output logic        preset,
    output logic        cp_en,
    output logic        rstb,
    output logic        enb,
    output logic        lock,
    output logic        freq_err,
    output logic        cal_fail,
    input  logic        reg_sel,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);

    // Registers
    logic        enable;
    logic        start;
    logic        monitor_free;
    logic        band_fixed;
    logic        trim_fixed;
    logic [7:0]  bias_settle;
    logic [7:0]  loop_settle;
    logic [7:0]  count_floor;
    logic [5:0]  freq_limit;
    logic [4:0]  band_set;
    logic [4:0]  trim_set;

    // Sequencer
    logic [3:0]  state;
    logic        search_start;
    logic        search_abort;
    logic        trim_clear;
    logic        trim_start;
    logic        check_start;
    logic        tracking;
    logic        inject;
    logic [3:0]  fail_cause;
    logic [2:0]  restarts;

    // Search, trim, lock and monitor
    logic [4:0]  search_band;
    logic        search_active;
    logic        search_found;
    logic        search_slow;
    logic        search_stopped;
    logic [11:0] search_count;
    logic [4:0]  trim_code;
    logic        trim_closing;
    logic        trim_finished;
    logic        trim_out_of_range;
    logic        lost;
    logic        monitor_run;
    logic        monitor_flag;
    logic [11:0] monitor_count;
    logic        check_active;
    logic        check_valid;
    logic        check_match;

    // Window counter, shared by the search and the monitor
    logic        counter_busy;
    logic        counter_done;
    logic        counter_stopped;
    logic [11:0] counter_count;
    logic        search_counter_start;
    logic [8:0]  search_counter_cycles;
    logic        monitor_counter_start;
    logic        monitor_counter_cancel;
    logic        check_counter_start;

    // early sampling
    logic        early_sample;
    logic        early_sync;

    // The first flop samples on the falling edge, half a reference cycle after the compare, so it never races the
    // arbiter's next decision on the rising edge. The second one moves it to the rising edge.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) early_sample <= 1'b0;
        else early_sample <= early;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) early_sync <= 1'b0;
        else early_sync <= early_sample;
    end

    // inj_en, preset and cp_en change on the falling edge, while ref is low, so that none of them meets a compare
    logic preset_next;
    logic cp_en_next;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            inj_en <= 1'b0;
            preset <= 1'b1;
            cp_en <= 1'b0;
        end else begin
            inj_en <= inject;
            preset <= preset_next;
            cp_en <= cp_en_next;
        end
    end

    assign band = band_fixed ? band_set : search_band;
    assign trim = trim_fixed ? trim_set : trim_code;

    mdll_bleed bleed (.trim(trim), .source_n(bleed_source_n), .sink(bleed_sink));
    assign monitor_run = (lock || monitor_free) && !search_active && !check_active;

    mdll_regs registers (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .reg_sel(reg_sel), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .enable(enable), .start(start), .monitor_free(monitor_free), .band_fixed(band_fixed),
        .trim_fixed(trim_fixed), .n_code(n_code), .bias_settle(bias_settle), .loop_settle(loop_settle),
        .count_floor(count_floor), .freq_limit(freq_limit), .band_set(band_set), .trim_set(trim_set),
        .lock(lock), .freq_err(freq_err), .cal_fail(cal_fail), .fail_cause(fail_cause), .restarts(restarts),
        .state(state), .band(band), .trim(trim), .monitor_count(monitor_count), .search_count(search_count)
    );

    mdll_sequencer sequencer (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .enable(enable), .start(start), .band_fixed(band_fixed), .trim_fixed(trim_fixed),
        .bias_settle(bias_settle), .loop_settle(loop_settle),
        .search_found(search_found), .search_slow(search_slow), .search_stopped(search_stopped),
        .trim_finished(trim_finished), .trim_out_of_range(trim_out_of_range),
        .check_valid(check_valid), .check_match(check_match), .lost(lost),
        .state(state), .search_start(search_start), .search_abort(search_abort),
        .trim_clear(trim_clear), .trim_start(trim_start), .check_start(check_start), .tracking(tracking),
        .inject(inject), .enb(enb), .preset(preset_next), .cp_en(cp_en_next), .rstb(rstb), .lock(lock),
        .cal_fail(cal_fail),
        .fail_cause(fail_cause), .restarts(restarts)
    );

    mdll_search search (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .start(search_start), .abort(search_abort), .n_code(n_code), .floor(count_floor),
        .counter_busy(counter_busy), .counter_done(counter_done), .counter_stopped(counter_stopped),
        .counter_count(counter_count), .counter_start(search_counter_start),
        .counter_cycles(search_counter_cycles),
        .band(search_band), .active(search_active), .found(search_found), .slow(search_slow),
        .stopped(search_stopped), .last_count(search_count)
    );

    mdll_trim trimmer (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .clear(trim_clear), .start(trim_start), .track(tracking), .early(early_sync),
        .trim(trim_code), .closing(trim_closing), .finished(trim_finished), .out_of_range(trim_out_of_range)
    );

    mdll_count_check count_check (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .start(trim_closing || check_start), .clear(trim_clear), .n_code(n_code),
        .counter_busy(counter_busy), .counter_done(counter_done), .counter_stopped(counter_stopped),
        .counter_count(counter_count), .counter_start(check_counter_start),
        .active(check_active), .valid(check_valid), .match(check_match)
    );

    mdll_lock lock_watch (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .watch(lock), .early(early_sync), .monitor_flag(monitor_flag), .lost(lost)
    );

    mdll_monitor monitor (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .run(monitor_run), .n_code(n_code), .limit(freq_limit),
        .counter_busy(counter_busy), .counter_done(counter_done), .counter_stopped(counter_stopped),
        .counter_count(counter_count), .counter_start(monitor_counter_start),
        .counter_cancel(monitor_counter_cancel),
        .freq_err(freq_err), .flag(monitor_flag), .count(monitor_count)
    );

    mdll_window_counter counter (
        .clk_ref(clk_ref), .rst_n(rst_n), .mon_clk(mon_clk),
        .start(search_counter_start || monitor_counter_start || check_counter_start), .cancel(monitor_counter_cancel),
        .cycles(search_active ? search_counter_cycles : check_active ? 9'd32 : 9'd256),
        .busy(counter_busy), .done(counter_done), .stopped(counter_stopped), .count(counter_count)
    );

endmodule
