// Trim bench: the start-up trim against a stand-in detector whose flip sits at a given code, after a start
// that reads early for a given number of cycles
`timescale 1ns/1ps

module trim_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       start = 1'b0;
    logic       early;
    logic [4:0] trim;
    logic       closing;
    logic       finished;
    logic       out_of_range;

    mdll_trim dut (.clk_ref(clk_ref), .rst_n(rst_n), .clear(clear), .start(start), .track(1'b0), .early(early),
                   .trim(trim), .closing(closing), .finished(finished), .out_of_range(out_of_range));

    always #2 clk_ref = ~clk_ref;

    // Stand-in detector: early at and above the flip code, and always early for the first early_cycles
    integer flip;
    integer early_cycles;
    integer since = 0;
    always @(posedge clk_ref) since <= start ? 0 : since + 1;
    always @(negedge clk_ref) early <= since < early_cycles || $signed(trim) >= flip;

    task automatic trial(input integer flip_code, input integer early_for);
        integer cycles;
        integer closed;
        begin
            flip = flip_code;
            early_cycles = early_for;
            cycles = 0;
            closed = -1;
            @(negedge clk_ref) start = 1'b1;
            @(negedge clk_ref) start = 1'b0;
            while (!finished && cycles < 2000) begin
                @(posedge clk_ref);
                #0.1 cycles = cycles + 1;
                if (closing) closed = cycles;
            end
            $display("flip=%0d early_for=%0d trim=%0d out_of_range=%0d cycles=%0d closing=%0d", flip_code, early_for,
                     $signed(trim), out_of_range, cycles, closed);
            @(negedge clk_ref) clear = 1'b1;
            @(negedge clk_ref) clear = 1'b0;
        end
    endtask

    initial begin
        flip = 0;
        early_cycles = 0;
        #5 rst_n = 1'b1;
        for (int code = -17; code <= 16; code++) trial(code, 0);
        trial(3, 40);
        trial(0, 60);
        trial(-12, 200);
        $finish;
    end

endmodule
