// ------------------------------------------------------------------
// komid8_decoder_warning.sv    correct decoder with a Yosys warning
// ------------------------------------------------------------------

// Known-answer case of benches/komid8_yosys.tcl: the function is right,
// but top_bit is never declared, which Yosys reports as an implicit
// declaration.

module komid8_decoder (
    input  logic [7:4]  D,
    output logic [15:1] T
);

    assign top_bit = D[7];

    for (genvar k = 1; k <= 15; k++) begin : segment
        if (k == 8)
            assign T[k] = top_bit;
        else
            assign T[k] = D >= k;
    end

endmodule
