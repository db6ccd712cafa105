// Group enables of the pump's bleed DAC from the signed trim code.
// A positive code turns on source groups of 4, 4, 4, 2 and 1 units, the three fours as a thermometer on
// trim[3:2]. A negative code turns on sink groups of the same sizes plus one extra unit, ~trim[3:0] + 1 in
// all, so -1 is one unit and no code mixes the two. The source switches are PMOS, so their enables are low.

module mdll_bleed (
    input  logic [4:0] trim,
    output logic [4:0] source_n,
    output logic [5:0] sink
);

    logic [4:0] source;
    logic [5:0] magnitude;

    assign source = {trim[3] | trim[2], trim[3], trim[3] & trim[2], trim[1], trim[0]};
    assign magnitude = {~(trim[3] & trim[2]), ~trim[3], ~trim[3] & ~trim[2], ~trim[1], ~trim[0], 1'b1};

    assign source_n = ~({5{!trim[4]}} & source);
    assign sink = {6{trim[4]}} & magnitude;

endmodule
