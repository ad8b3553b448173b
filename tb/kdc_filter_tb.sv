// Loop filter driven from a stimulus file

`timescale 1ps / 1ps

module kdc_filter_tb;

    localparam int Period = 8000;

    logic              clk_ref = 1'b0;
    logic              rst_n = 1'b0;
    logic              load = 1'b0;
    logic              valid = 1'b0;
    logic              late = 1'b0;
    logic [5:0]        magnitude = '0;
    logic [7:0]        alpha = '0;
    logic [9:0]        beta = '0;
    logic [9:0]        bang_prop = '0;
    logic [5:0]        bang_int = '0;
    logic [6:0]        preset = '0;
    logic              hold = 1'b0;
    logic signed [6:0] offset = '0;
    logic              shift = 1'b0;
    logic signed [17:0] shift_amount = '0;
    logic [6:0]        code;
    logic [17:0]       integral;
    string             path;
    int                file;
    int                fields;
    int                value [0:13];

    kdc_loop_filter dut (
        .clk_ref, .rst_n, .load, .valid, .late, .magnitude, .half_step (magnitude == 6'd1), .alpha, .beta, .bang_prop, .bang_int,
        .preset, .hold, .offset, .shift, .shift_amount, .code, .integral
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    // Apply one line after each rising edge and print the result of the next one
    // Columns: rst_n load valid late magnitude alpha beta bang_prop bang_int preset hold offset
    // shift shift_amount, with offset and shift_amount signed.
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        forever begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d",
                             value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                             value[7], value[8], value[9], value[10], value[11], value[12], value[13]);
            if (fields <= 0 && $feof(file))
                $finish;
            if (fields != 14)
                $fatal(1, "garbled stimulus line");
            #1000;
            rst_n        = 1'(value[0]);
            load         = 1'(value[1]);
            valid        = 1'(value[2]);
            late         = 1'(value[3]);
            magnitude    = 6'(value[4]);
            alpha        = 8'(value[5]);
            beta         = 10'(value[6]);
            bang_prop    = 10'(value[7]);
            bang_int     = 6'(value[8]);
            preset       = 7'(value[9]);
            hold         = 1'(value[10]);
            offset       = 7'(value[11]);
            shift        = 1'(value[12]);
            shift_amount = 18'(value[13]);
            @(posedge clk_ref);
            #100;
            $display("%0d %0d %0d", code, integral, dut.residue);
        end
    end

endmodule
