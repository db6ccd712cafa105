// Bleed decode bench: every trim code and the group enables that mdll_bleed gives it
`timescale 1ns/1ps

module bleed_tb;

    logic [4:0] trim;
    logic [4:0] source_n;
    logic [5:0] sink;

    mdll_bleed dut (.trim(trim), .source_n(source_n), .sink(sink));

    initial begin
        for (int code = -16; code < 16; code++) begin
            trim = code[4:0];
            #1 $display("code=%0d source_n=%b sink=%b", code, source_n, sink);
        end
        $finish;
    end

endmodule
