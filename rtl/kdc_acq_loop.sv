// Acquisition bank loop

module kdc_acq_loop (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              load,
    input  logic [5:0]        preset,
    input  logic              valid,
    input  logic signed [6:0] e,
    output logic [5:0]        units,
    output logic [47:0]       word
);

    // The integrator counts units with eight fractional bits. The proportional gain is
    // 0.25 unit per TDC step (e / 8 in half steps), half the most this bank tolerates, because
    // a unit can be 1.7 times its nominal size. The integral gain is 1/64 unit per step.
    localparam int Fraction = 8;
    localparam logic [13:0] Top = 14'(48) << Fraction;
    localparam logic [13:0] Half = 14'(1) << (Fraction - 1);

    logic [13:0]        accumulator;
    logic signed [15:0] accumulator_raw;
    logic signed [15:0] sum;
    logic [13:0]        accumulator_next;
    logic [5:0]         units_next;
    logic [5:0]         units_d;

    // Integrate, lowering the unit count for a late DCO
    assign accumulator_raw = $signed({2'b00, accumulator}) - 16'(e) * 16'sd2;

    always_comb
        if (accumulator_raw < 0)
            accumulator_next = '0;
        else if (accumulator_raw > $signed({2'b00, Top}))
            accumulator_next = Top;
        else
            accumulator_next = 14'(accumulator_raw);

    // Add the proportional term and round to whole units
    assign sum = $signed({2'b00, accumulator}) + $signed({2'b00, Half}) - 16'(e) * 16'sd32;

    always_comb
        if (sum < 0)
            units_next = 6'd0;
        else if (sum >= $signed({2'b00, Top}))
            units_next = 6'd48;
        else
            units_next = 6'(sum >>> Fraction);

    // Register the count and its thermometer word together
    // The bank sees only flop outputs, so a code change cannot glitch other units.
    always_comb
        if (load)
            units_d = (preset > 6'd48) ? 6'd48 : preset;
        else if (valid)
            units_d = units_next;
        else
            units_d = units;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= 14'(24) << Fraction;
            units       <= 6'd24;
            word        <= {24'd0, {24{1'b1}}};
        end else begin
            if (load)
                accumulator <= {units_d, 8'd0};
            else if (valid)
                accumulator <= accumulator_next;
            units <= units_d;
            for (int i = 0; i < 48; i++)
                word[i] <= (6'(i) < units_d);
        end
    end

endmodule
