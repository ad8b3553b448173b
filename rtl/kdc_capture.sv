// TDC capture and retiming

module kdc_capture (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [19:0] therm,
    input  logic        sign,
    input  logic        done,
    input  logic        valid,
    output logic [11:0] groups_retimed,
    output logic        sign_retimed,
    output logic        valid_retimed
);

    logic [19:0] therm_captured;
    logic        sign_captured;
    logic        done_captured;
    logic        valid_captured;
    logic [19:0] stages;
    logic [11:0] groups;

    // Capture on the falling edge
    // Nothing may sit in front of these flops: the conversion has only half a cycle.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            therm_captured <= '0;
            sign_captured  <= 1'b0;
            done_captured  <= 1'b0;
            valid_captured <= 1'b0;
        end else begin
            therm_captured <= therm;
            sign_captured  <= sign;
            done_captured  <= done;
            valid_captured <= valid;
        end
    end

    // Count the stages in groups of five before retiming
    // This uses the idle half cycle, so the filter's full cycle starts from 3-bit counts.
    // A conversion still running at capture counts as every stage passed.
    assign stages = therm_captured | {20{!done_captured}};

    always_comb
        for (int g = 0; g < 4; g++)
            groups[3 * g +: 3] = 3'(stages[5 * g]) + 3'(stages[5 * g + 1]) + 3'(stages[5 * g + 2])
                               + 3'(stages[5 * g + 3]) + 3'(stages[5 * g + 4]);

    // Retime on the rising edge
    // The sign goes through unchanged, so its flop also resynchronises a capture that went
    // metastable during band search.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            groups_retimed <= '0;
            sign_retimed   <= 1'b0;
            valid_retimed  <= 1'b0;
        end else begin
            groups_retimed <= groups;
            sign_retimed   <= sign_captured;
            valid_retimed  <= valid_captured;
        end
    end

endmodule
