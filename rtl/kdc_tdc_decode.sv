// TDC decode

module kdc_tdc_decode (
    input  logic [11:0]       groups,
    input  logic              sign,
    output logic [5:0]        magnitude,
    output logic              half_step,
    output logic signed [6:0] e
);

    logic [4:0] count;

    // Add the group counts
    assign count = (5'(groups[2:0]) + 5'(groups[5:3])) + (5'(groups[8:6]) + 5'(groups[11:9]));

    // Place the code mid-rise in half steps
    assign magnitude = {count, 1'b1};
    assign e = sign ? $signed({1'b0, magnitude}) : -$signed({1'b0, magnitude});

    // Flag a ±½ reading straight from the group counts
    // The filter selects its gains with this flag, so it must not wait for the count's adders.
    assign half_step = (groups == '0);

endmodule
