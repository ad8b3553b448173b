// Co-simulation wrapper driven from a stimulus file

`timescale 1ps / 1ps

module kdc_cosim_tb;

    localparam int Period = 8000;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic [19:0] therm = '0;
    logic        sign = 1'b0;
    logic        done = 1'b0;
    logic [4:0]  dout2;
    logic [31:0] dout1;
    logic [31:0] dout0;
    string       path;
    int          file;
    int          fields;
    int          value_rst_n, value_therm, value_sign, value_done;
    int          cycle = 0;

    kdc_cosim wrapper (
        .din   ({clk_ref, rst_n, sign, done, therm}),
        .dout2 (dout2),
        .dout1 (dout1),
        .dout0 (dout0)
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    // Print every output word twice a cycle, after each clock edge
    always @(clk_ref) begin
        #200;
        $display("%0d %b %h %h %h", cycle, clk_ref, dout2, dout1, dout0);
    end

    // Apply one line of rst_n, therm, sign and done after each rising edge
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        forever begin
            fields = $fscanf(file, "%d %d %d %d", value_rst_n, value_therm, value_sign, value_done);
            if (fields != 4)
                $finish;
            #1000;
            rst_n = 1'(value_rst_n);
            therm = 20'(value_therm);
            sign  = 1'(value_sign);
            done  = 1'(value_done);
            @(posedge clk_ref);
            cycle++;
        end
    end

endmodule
