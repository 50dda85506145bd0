// Ones in each group of four taps of the TDC word
module tdc_groups (
    input  logic [27:0] word,
    output logic [20:0] groups
);

    always_comb
        for (int g = 0; g < 7; g++)
            groups[3 * g +: 3] = 3'(word[4 * g]) + 3'(word[4 * g + 1]) + 3'(word[4 * g + 2])
                                 + 3'(word[4 * g + 3]);

endmodule
