// TDC capture and retiming

module kdc_capture (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [19:0] therm,
    input  logic        sign,
    input  logic        done,
    input  logic        valid,
    output logic [19:0] therm_retimed,
    output logic        sign_retimed,
    output logic        done_retimed,
    output logic        valid_retimed
);

    logic [19:0] therm_captured;
    logic        sign_captured;
    logic        done_captured;
    logic        valid_captured;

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

    // Retime on the rising edge
    // These flops also resynchronise a capture that went metastable during band search.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            therm_retimed <= '0;
            sign_retimed  <= 1'b0;
            done_retimed  <= 1'b0;
            valid_retimed <= 1'b0;
        end else begin
            therm_retimed <= therm_captured;
            sign_retimed  <= sign_captured;
            done_retimed  <= done_captured;
            valid_retimed <= valid_captured;
        end
    end

endmodule
