// PI loop filter

module kdc_loop_filter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        load,
    input  logic        valid,
    input  logic        late,
    input  logic [5:0]  magnitude,
    input  logic [7:0]  alpha,
    input  logic [9:0]  beta,
    input  logic [6:0]  preset,
    output logic [6:0]  code,
    output logic [17:0] integral
);

    // The error is (late ? 1 : -1) * magnitude half steps. The integrator and the sum carry
    // 11 fractional bits: one from the error, ten from beta.
    localparam int Fraction = 11;
    localparam logic [18:0] Top = 19'(127) << Fraction;
    localparam logic [18:0] Half = 19'(1) << (Fraction - 1);

    logic [14:0] gain_sum;
    logic [15:0] integral_step;
    logic [20:0] total_step;
    logic [18:0] integral_raw;
    logic [18:0] integral_rounded;
    logic signed [22:0] sum;
    logic [17:0] integral_next;
    logic [6:0]  code_next;

    // Scale the error magnitude by both gains
    // alpha has four fractional bits, so it sits six bits above beta.
    assign gain_sum      = {alpha, 6'd0} + 15'(beta);
    assign integral_step = beta * magnitude;
    assign total_step    = gain_sum * magnitude;

    // Integrate and clamp without wind-up
    // A late DCO gives a positive error, which lowers the code for a higher frequency.
    assign integral_raw = late ? 19'(integral) - 19'(integral_step) : 19'(integral) + 19'(integral_step);

    always_comb
        if (late && 18'(integral_step) > integral)
            integral_next = '0;
        else if (!late && integral_raw > Top)
            integral_next = 18'(Top);
        else
            integral_next = 18'(integral_raw);

    // Add the proportional term and round to a tracking code
    // A clamped integrator already puts the sum past the same end, so the code needs no clamp flag.
    assign integral_rounded = 19'(integral) + Half;
    assign sum = late ? $signed(23'(integral_rounded)) - $signed(23'(total_step))
                      : $signed(23'(integral_rounded)) + $signed(23'(total_step));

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
