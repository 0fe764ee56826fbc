// -----------------------------------------------------------------------------
// unaref_trimdec.sv  One-hot decoder for the trim tap switches
// -----------------------------------------------------------------------------

module unaref_trimdec (
    input  logic [4:0]  trim,
    input  logic        pd,
    output logic [31:0] sel
);

    always_comb begin
        sel = '0;
        if (!pd)
            sel[trim] = 1'b1;
    end

endmodule
