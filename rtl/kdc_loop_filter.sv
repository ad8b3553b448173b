// PI loop filter

module kdc_loop_filter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        load,
    input  logic        valid,
    input  logic        late,
    input  logic [19:0] stages,
    input  logic [7:0]  alpha,
    input  logic [9:0]  beta,
    input  logic [6:0]  preset,
    output logic [6:0]  code,
    output logic [17:0] integral
);

    // The error e = (late ? 1 : -1) * (2 * ones(stages) + 1) half steps arrives in unary form,
    // so the stage count and both gain products fold into one adder tree each. A popcount
    // followed by two multipliers misses the reference period in the slow library.
    // The integrator and the sum carry 11 fractional bits: one from e, ten from beta.
    localparam int Fraction = 11;
    localparam logic signed [22:0] Top = 23'sd127 <<< Fraction;
    localparam logic signed [22:0] Half = 23'sd1 <<< (Fraction - 1);

    logic signed [22:0] beta_unit;
    logic signed [22:0] gain_unit;
    logic signed [22:0] integral_raw;
    logic signed [22:0] sum;
    logic        [17:0] integral_next;
    logic        [6:0]  code_next;

    // Choose the signed gain per half step
    // A late DCO gives a positive error, which lowers the code for a higher frequency.
    // alpha has four fractional bits, so it sits six bits above beta.
    always_comb begin
        beta_unit = late ? -$signed(23'(beta)) : $signed(23'(beta));
        gain_unit = late ? -$signed(23'({alpha, 6'd0}) + 23'(beta))
                         : $signed(23'({alpha, 6'd0}) + 23'(beta));
    end

    // Sum the integrator step and the whole filter output
    always_comb begin
        integral_raw = $signed(23'(integral)) + beta_unit;
        sum          = $signed(23'(integral)) + Half + gain_unit;
        for (int i = 0; i < 20; i++) begin
            integral_raw = integral_raw + (stages[i] ? (beta_unit <<< 1) : 23'sd0);
            sum          = sum + (stages[i] ? (gain_unit <<< 1) : 23'sd0);
        end
    end

    // Clamp the integrator without wind-up
    always_comb
        if (integral_raw < 0)
            integral_next = '0;
        else if (integral_raw > Top)
            integral_next = 18'(Top);
        else
            integral_next = 18'(integral_raw);

    // Round and clamp the tracking code
    // A clamped integrator already puts the sum past the same end, so the code needs no clamp flag.
    always_comb
        if (sum < 0)
            code_next = 7'd0;
        else if (sum >= (23'sd128 <<< Fraction))
            code_next = 7'd127;
        else
            code_next = 7'(sum >>> Fraction);

    // Update the bank word
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            integral <= 18'(64) << Fraction;
            code     <= 7'd64;
        end else if (load) begin
            integral <= {preset, 11'd0};
            code     <= preset;
        end else if (valid) begin
            integral <= integral_next;
            code     <= code_next;
        end
    end

endmodule
