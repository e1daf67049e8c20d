// ------------------------------------------------------------------
// komid8_decoder_tb.sv    all 16 codes against the thermometer rule
// ------------------------------------------------------------------

module komid8_decoder_tb;

    logic [7:4]  code;
    logic [15:1] segments;
    logic [15:1] expected;
    int          mismatches = 0;

    komid8_decoder dut (.D(code), .T(segments));

    // Expected outputs come from a shift, not a comparison, so that the
    // rule is not the design's own. An unknown output never equals its
    // expected level under !==, so it counts as a mismatch.
    initial begin
        for (int value = 0; value < 16; value++) begin
            code = value[3:0];
            #10;
            expected = 15'((16'd1 << value) - 16'd1);
            for (int k = 1; k <= 15; k++) begin
                if (segments[k] !== expected[k]) begin
                    $display("code %0d: T%0d is %b, expected %b", value, k, segments[k], expected[k]);
                    mismatches++;
                end
            end
        end
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
