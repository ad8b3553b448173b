// Sequential divider

module kdc_divider #(
    parameter int Width = 24
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             start,
    input  logic [Width-1:0] numerator,
    input  logic [Width-1:0] denominator,
    output logic [Width-1:0] quotient,
    output logic             busy
);

    logic [Width-1:0] remainder;
    logic [Width-1:0] dividend;
    logic [Width:0]   trial;
    logic [$clog2(Width+1)-1:0] bits_left;

    // Restore one quotient bit a cycle, most significant first
    assign trial = {remainder, dividend[Width-1]} - {1'b0, denominator};

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            dividend  <= '0;
            quotient  <= '0;
            bits_left <= '0;
            busy      <= 1'b0;
        end else if (start) begin
            remainder <= '0;
            dividend  <= numerator;
            quotient  <= '0;
            bits_left <= ($clog2(Width+1))'(Width);
            busy      <= 1'b1;
        end else if (busy) begin
            dividend <= dividend << 1;
            if (!trial[Width]) begin
                remainder <= trial[Width-1:0];
                quotient  <= {quotient[Width-2:0], 1'b1};
            end else begin
                remainder <= {remainder[Width-2:0], dividend[Width-1]};
                quotient  <= {quotient[Width-2:0], 1'b0};
            end
            bits_left <= bits_left - 1'b1;
            busy      <= (bits_left != 1);
        end
    end

endmodule
