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
    output logic        valid_retimed,
    output logic        done_synced
);

    logic [19:0] therm_captured;
    logic        sign_captured;
    logic        valid_captured;
    logic        done_meta;
    logic [11:0] groups;

    // Capture on the falling edge
    // Nothing may sit in front of these flops: the conversion has only half a cycle.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            therm_captured <= '0;
            sign_captured  <= 1'b0;
            valid_captured <= 1'b0;
        end else begin
            therm_captured <= therm;
            sign_captured  <= sign;
            valid_captured <= valid;
        end
    end

    // Count the stages in groups of five before retiming
    // This uses the idle half cycle, so the filter's full cycle starts from 3-bit counts.
    // The count comes from the thermometer alone. Beyond full scale every stage is already set
    // while done can still be moving at the capture edge, so done must not reach the code.
    always_comb
        for (int g = 0; g < 4; g++)
            groups[3 * g +: 3] = 3'(therm_captured[5 * g]) + 3'(therm_captured[5 * g + 1])
                               + 3'(therm_captured[5 * g + 2]) + 3'(therm_captured[5 * g + 3])
                               + 3'(therm_captured[5 * g + 4]);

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

    // Synchronise done for the status register
    // done is a level that holds from the end of the lines until the next conversion starts, but
    // a conversion that ends near the capture edge moves it at any time.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            done_meta   <= 1'b0;
            done_synced <= 1'b0;
        end else begin
            done_meta   <= done;
            done_synced <= done_meta;
        end
    end

endmodule
