// TDC decode

module kdc_tdc_decode (
    input  logic [19:0]       therm,
    input  logic              sign,
    input  logic              done,
    output logic signed [6:0] e
);

    logic [2:0] group_count [4];
    logic [4:0] count;
    logic [5:0] magnitude;

    // Count the stages passed
    always_comb
        for (int g = 0; g < 4; g++)
            group_count[g] = 3'(therm[5 * g]) + 3'(therm[5 * g + 1]) + 3'(therm[5 * g + 2])
                           + 3'(therm[5 * g + 3]) + 3'(therm[5 * g + 4]);

    assign count = (5'(group_count[0]) + 5'(group_count[1])) + (5'(group_count[2]) + 5'(group_count[3]));

    // Place the code mid-rise in half steps
    // A conversion still running at capture reads as full scale, 20.5 steps.
    assign magnitude = done ? {count, 1'b1} : 6'd41;
    assign e = sign ? $signed({1'b0, magnitude}) : -$signed({1'b0, magnitude});

endmodule
