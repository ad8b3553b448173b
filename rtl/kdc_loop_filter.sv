// PI loop filter

module kdc_loop_filter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        load,
    input  logic        valid,
    input  logic        late,
    input  logic [5:0]  magnitude,
    input  logic        half_step,
    input  logic [7:0]  alpha,
    input  logic [9:0]  beta,
    input  logic [9:0]  bang_prop,
    input  logic [5:0]  bang_int,
    input  logic [6:0]  preset,
    input  logic        hold,
    input  logic signed [6:0] offset,
    input  logic        shift,
    input  logic signed [17:0] shift_amount,
    output logic [6:0]  code,
    output logic [17:0] integral
);

    // The error is (late ? 1 : -1) * magnitude half steps. The integrator, the residue and the
    // sum carry 11 fractional bits: one from the error, ten from beta.
    localparam int Fraction = 11;
    localparam logic [18:0] Top = 19'(127) << Fraction;
    localparam logic [18:0] Half = 19'(1) << (Fraction - 1);

    logic [14:0] gain_sum;
    logic [15:0] integral_step;
    logic [20:0] total_step;
    logic [18:0] integral_raw;
    logic [18:0] integral_rounded;
    logic [18:0] integral_dithered;
    logic signed [22:0] sum;
    logic [Fraction-1:0] sum_fraction;
    logic [17:0] integral_next;
    logic [6:0]  code_next;
    logic [Fraction-1:0] residue;
    logic [Fraction-1:0] residue_next;
    logic signed [19:0] integral_shifted;
    logic [17:0] integral_moved;
    logic signed [8:0]  held_sum;
    logic [6:0]  code_held;

    // Scale the error magnitude by both gains
    // alpha has four fractional bits, so it sits six bits above beta. A ±½ reading only gives
    // the sign of the phase, so it takes fixed steps that calibration leaves alone. The flag
    // comes from the group counts, so it settles long before the products.
    assign gain_sum      = {alpha, 6'd0} + 15'(beta);
    assign integral_step = half_step ? 16'(bang_int) : beta * magnitude;
    assign total_step    = half_step ? 21'(bang_prop) : gain_sum * magnitude;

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

    // Add the proportional term and the residue of the last code
    // The residue carries the fraction that the last code dropped, so the code dithers
    // between neighbours with the sum's fraction as its duty cycle.
    assign integral_dithered = 19'(integral) + 19'(residue);
    assign sum = late ? $signed(23'(integral_dithered)) - $signed(23'(total_step))
                      : $signed(23'(integral_dithered)) + $signed(23'(total_step));
    assign sum_fraction = sum[Fraction-1:0];

    always_comb
        if (sum < 0) begin
            code_next    = 7'd0;
            residue_next = '0;
        end else if (sum >= (23'sd128 <<< Fraction)) begin
            code_next    = 7'd127;
            residue_next = '0;
        end else begin
            code_next    = 7'(sum >>> Fraction);
            residue_next = sum_fraction;
        end

    // Move the integrator by a signed amount, clamped to the bank
    // These paths start at the integrator, in parallel with the error path.
    assign integral_shifted = $signed({2'b00, integral}) - $signed({{2{shift_amount[17]}}, shift_amount});

    always_comb
        if (integral_shifted < 0)
            integral_moved = '0;
        else if (integral_shifted > $signed({1'b0, Top}))
            integral_moved = 18'(Top);
        else
            integral_moved = 18'(integral_shifted);

    // Hold the integrator and offset its rounded code
    assign integral_rounded = 19'(integral) + Half;
    assign held_sum = $signed({1'b0, integral_rounded[18:Fraction]}) + offset;

    always_comb
        if (held_sum < 0)
            code_held = 7'd0;
        else if (held_sum > 9'sd127)
            code_held = 7'd127;
        else
            code_held = 7'(held_sum);

    // Update the bank word
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            integral <= 18'(64) << Fraction;
            residue  <= '0;
            code     <= 7'd64;
        end else if (load) begin
            integral <= {preset, 11'd0};
            residue  <= '0;
            code     <= preset;
        end else if (hold) begin
            code     <= code_held;
        end else if (shift) begin
            integral <= integral_moved;
            if (valid) begin
                code    <= code_next;
                residue <= residue_next;
            end
        end else if (valid) begin
            integral <= integral_next;
            code     <= code_next;
            residue  <= residue_next;
        end
    end

endmodule
