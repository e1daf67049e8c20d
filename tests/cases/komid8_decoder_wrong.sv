// ------------------------------------------------------------------
// komid8_decoder_wrong.sv    deliberately wrong decoder, test case
// ------------------------------------------------------------------

// Known-answer case of benches/komid8_icarus.tcl: T5 and T6 are
// exchanged and T15 is left undriven, so the testbench must count
// mismatches at codes 5 (T5 and T6) and 15 (T15 unknown).

module komid8_decoder (
    input  logic [7:4]  D,
    output logic [15:1] T
);

    for (genvar k = 1; k <= 14; k++) begin : segment
        if (k == 5)
            assign T[k] = D >= 6;
        else if (k == 6)
            assign T[k] = D >= 5;
        else
            assign T[k] = D >= k;
    end

endmodule
