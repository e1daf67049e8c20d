// ------------------------------------------------------------------
// komid8_decoder.sv    4-to-15 thermometer decoder, logic reference
// ------------------------------------------------------------------

module komid8_decoder (
    input  logic [7:4]  D,
    output logic [15:1] T
);

    // segment k is on from code k up
    for (genvar k = 1; k <= 15; k++) begin : segment
        assign T[k] = D >= k;
    end

endmodule
