// mdll_ctrl with flat ports for ngspice's d_cosim, with its reset, register script and event log
`timescale 1ps/1ps

module logic_cosim (
    input  logic       clk_ref,
    input  logic       mon_clk,
    input  logic       early,
    output logic [4:0] band,
    output logic [4:0] n_code,
    output logic [4:0] bleed_source_n,
    output logic [5:0] bleed_sink,
    output logic       inj_en,
    output logic       preset,
    output logic       cp_en,
    output logic       rstb,
    output logic       enb,
    output logic       lock,
    output logic       freq_err,
    output logic       cal_fail,
    output logic       done
);

    logic [4:0]  trim;
    logic        rst_n;
    logic        reg_sel;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;

    mdll_ctrl control (
        .clk_ref(clk_ref), .rst_n(rst_n), .mon_clk(mon_clk), .early(early),
        .band(band), .n_code(n_code), .trim(trim), .bleed_source_n(bleed_source_n), .bleed_sink(bleed_sink),
        .inj_en(inj_en), .preset(preset), .cp_en(cp_en), .rstb(rstb), .enb(enb),
        .lock(lock), .freq_err(freq_err), .cal_fail(cal_fail),
        .reg_sel(reg_sel), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata)
    );

    // Settings
    integer log_file;
    integer reset_cycles;
    integer limit;
    integer lock_target;
    integer hold;
    integer poll;
    integer status_address;
    integer settled_from;
    reg [8*256-1:0] log_name;
    reg [8*256-1:0] script_name;

    // Register script
    localparam integer MAX_OPERATIONS = 128;
    reg [8*8-1:0] anchors [0:MAX_OPERATIONS-1];
    integer       offsets [0:MAX_OPERATIONS-1];
    reg [8*8-1:0] kinds   [0:MAX_OPERATIONS-1];
    reg [15:0]    addresses [0:MAX_OPERATIONS-1];
    reg [15:0]    values  [0:MAX_OPERATIONS-1];
    integer       operations;

    integer script_file;
    integer fields;
    reg     script_bad;
    reg [8*8-1:0] anchor_word;
    reg [8*8-1:0] kind_word;
    integer offset_word;
    reg [15:0] address_word;
    reg [15:0] value_word;

    initial begin
        if (!$value$plusargs("events:%s", log_name)) log_name = "events.txt";
        if (!$value$plusargs("reset:%d", reset_cycles)) reset_cycles = 4;
        if (!$value$plusargs("limit:%d", limit)) limit = 1000;
        if (!$value$plusargs("locks:%d", lock_target)) lock_target = 1;
        if (!$value$plusargs("hold:%d", hold)) hold = 64;
        if (!$value$plusargs("poll:%d", poll)) poll = 0;
        if (!$value$plusargs("status:%d", status_address)) status_address = 0;
        if (!$value$plusargs("settled:%d", settled_from)) settled_from = -1;
        log_file = $fopen(log_name, "w");
        $fdisplay(log_file, "0 0 start limit=%0d locks=%0d hold=%0d poll=%0d", limit, lock_target, hold, poll);

        operations = 0;
        if ($value$plusargs("script:%s", script_name)) begin
            script_file = $fopen(script_name, "r");
            if (script_file == 0) begin
                $fdisplay(log_file, "0 0 script_error cannot_open");
            end else begin
                script_bad = 1'b0;
                while (!$feof(script_file) && operations < MAX_OPERATIONS && !script_bad) begin
                    fields = $fscanf(script_file, "%s %d %s %h %h\n", anchor_word, offset_word, kind_word,
                                     address_word, value_word);
                    if (fields == 5) begin
                        anchors[operations] = anchor_word;
                        offsets[operations] = offset_word;
                        kinds[operations] = kind_word;
                        addresses[operations] = address_word;
                        values[operations] = value_word;
                        operations = operations + 1;
                    end else if (fields != -1) begin
                        $fdisplay(log_file, "0 0 script_error line_%0d", operations + 1);
                        script_bad = 1'b1;
                    end
                end
                if (!script_bad && !$feof(script_file)) $fdisplay(log_file, "0 0 script_error too_long");
                if (script_bad) operations = 0;
                $fclose(script_file);
            end
        end
        $fflush(log_file);
    end

    // Reference cycles and reset, released on a falling edge to keep clear of the flops' edge
    integer cycle = 0;
    always @(posedge clk_ref) cycle <= cycle + 1;

    initial rst_n = 1'b0;
    always @(negedge clk_ref) if (!rst_n && cycle >= reset_cycles) rst_n <= 1'b1;

    // Event log
    task automatic note(input [8*16-1:0] name, input integer value);
        begin
            $fdisplay(log_file, "%0t %0d %0s %0d", $time, cycle, name, value);
            $fflush(log_file);
        end
    endtask

    always @(rst_n) note("rst_n", rst_n);
    always @(band) note("band", band);
    always @(n_code) note("n_code", n_code);
    always @(trim) note("trim", $signed(trim));
    always @(rstb) note("rstb", rstb);
    always @(enb) note("enb", enb);
    always @(lock) note("lock", lock);
    always @(freq_err) note("freq_err", freq_err);
    always @(cal_fail) note("cal_fail", cal_fail);

    // inj_en, preset and cp_en carry the level of clk_ref they changed under
    task automatic note_level(input [8*16-1:0] name, input integer value);
        begin
            $fdisplay(log_file, "%0t %0d %0s %0d clk_ref=%0d", $time, cycle, name, value, clk_ref);
            $fflush(log_file);
        end
    endtask

    always @(inj_en) note_level("inj_en", inj_en);
    always @(preset) note_level("preset", preset);
    always @(cp_en) note_level("cp_en", cp_en);

    // Stop after the wanted number of locks, after cal_fail, once lock has held for hold cycles from
    // settled_from on, or at the cycle limit
    integer locks_seen = 0;
    integer lock_cycle = -1;
    integer last_lock_cycle = -1;
    integer release_cycle = -1;
    integer stop_cycle = -1;
    reg [8*16-1:0] stop_reason;

    always @(posedge lock) begin
        locks_seen = locks_seen + 1;
        last_lock_cycle = cycle;
        if (lock_cycle < 0) lock_cycle = cycle;
        if (locks_seen == lock_target && stop_cycle < 0) begin
            stop_cycle = cycle + hold;
            stop_reason = "lock";
        end
    end
    always @(posedge cal_fail) begin
        if (stop_cycle < 0) begin
            stop_cycle = cycle + hold;
            stop_reason = "cal_fail";
        end
    end
    always @(posedge rst_n) release_cycle = cycle;

    initial done = 1'b0;
    always @(posedge clk_ref) begin
        if (stop_cycle < 0 && settled_from >= 0 && cycle + 1 >= settled_from && lock && last_lock_cycle >= 0
            && cycle + 1 >= last_lock_cycle + hold) begin
            stop_cycle = cycle + 1;
            stop_reason = "settled";
        end
        if (!done && (cycle + 1 == limit || cycle + 1 == stop_cycle)) begin
            done <= 1'b1;
            $fdisplay(log_file, "%0t %0d end %0s lock=%0d cal_fail=%0d band=%0d trim=%0d", $time, cycle + 1,
                      cycle + 1 == stop_cycle ? stop_reason : "limit", lock, cal_fail, band, $signed(trim));
            $fflush(log_file);
        end
    end

    // Register port: one operation at a time, driven on a falling edge and sampled on the next
    integer next_operation = 0;
    integer next_poll = 0;
    reg     busy = 1'b0;
    reg     reading;
    reg [15:0] issued_address;
    reg [2:0]  pins_at_issue;
    integer base;

    initial begin
        reg_sel = 1'b0;
        reg_we = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 16'd0;
    end

    always @(negedge clk_ref) begin
        if (busy) begin
            if (reading) begin
                $fdisplay(log_file, "%0t %0d read %0d %0d pins=%b%b%b,%b%b%b", $time, cycle, issued_address,
                          reg_rdata, pins_at_issue[2], pins_at_issue[1], pins_at_issue[0], lock, freq_err,
                          cal_fail);
                $fflush(log_file);
            end
            reg_sel <= 1'b0;
            reg_we <= 1'b0;
            busy = 1'b0;
        end else if (rst_n) begin
            base = -1;
            if (next_operation < operations) begin
                if (anchors[next_operation] == "lock") base = lock_cycle;
                else base = release_cycle;
            end
            if (base >= 0 && cycle >= base + offsets[next_operation]) begin
                reading = kinds[next_operation] != "w";
                issued_address = addresses[next_operation];
                reg_sel <= 1'b1;
                reg_we <= !reading;
                reg_addr <= addresses[next_operation][3:0];
                reg_wdata <= values[next_operation];
                if (!reading) begin
                    $fdisplay(log_file, "%0t %0d write %0d %0d", $time, cycle, addresses[next_operation],
                              values[next_operation]);
                    $fflush(log_file);
                end
                next_operation = next_operation + 1;
                busy = 1'b1;
            end else if (poll > 0 && cycle >= next_poll) begin
                reading = 1'b1;
                issued_address = status_address;
                reg_sel <= 1'b1;
                reg_we <= 1'b0;
                reg_addr <= status_address[3:0];
                next_poll = cycle + poll;
                busy = 1'b1;
            end
            pins_at_issue = {lock, freq_err, cal_fail};
        end
    end

endmodule
