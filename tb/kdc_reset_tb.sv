// Power-up reset test of the loop control and its wrapper

`timescale 1ps / 1ps

module kdc_reset_tb;

    localparam int Period = 8000;

    logic              clk_ref = 1'b0;
    logic              rst_n;
    logic              psel = 1'b0;
    logic              penable = 1'b0;
    logic              pwrite = 1'b0;
    logic [5:0]        paddr = '0;
    logic [15:0]       pwdata = '0;
    logic [15:0]       prdata;
    logic              pready;
    logic              pslverr;
    logic [19:0]       therm = '0;
    logic              sign = 1'b0;
    logic              done = 1'b0;
    logic [4:0]        coarse;
    logic [47:0]       acq;
    logic [6:0]        fine;
    logic              div_rst_n;
    logic              lock;
    logic              bias_fast;
    logic signed [6:0] e;
    logic              e_valid;
    logic [17:0]       integral;
    logic [3:0]        dout2;
    logic [31:0]       dout1;
    logic [31:0]       dout0;

    int     unknown = 0;
    int     checks = 0;
    integer seed = 7;
    bit     released = 1'b0;

    kdc_ctrl dut (
        .clk_ref, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .therm, .sign, .done,
        .preset_mode (1'b0), .preset_enable (1'b0), .preset_coarse (5'd0), .preset_acq (6'd0),
        .preset_fine (7'd0), .preset_alpha (8'd0), .preset_beta (10'd0),
        .coarse, .acq, .fine, .div_rst_n, .lock, .bias_fast, .e, .e_valid, .integral
    );

    kdc_cosim wrapper (
        .din   ({clk_ref, rst_n, sign, done, therm}),
        .dout2 (dout2),
        .dout1 (dout1),
        .dout0 (dout0)
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    // Report one unknown output
    task automatic expect_known(input bit unknown_bit, input string name);
        checks++;
        if (unknown_bit) begin
            unknown++;
            if (unknown <= 20)
                $display("UNKNOWN %s at %0t ps", name, $time);
        end
    endtask

    // Check the bank words during reset and every output after release
    // Each output is tested on its own because Icarus 13 reports some concatenations of known
    // values as unknown.
    always @(posedge clk_ref) begin
        #100;
        expect_known($isunknown(coarse), "coarse");
        expect_known($isunknown(acq), "acq");
        expect_known($isunknown(fine), "fine");
        expect_known($isunknown(div_rst_n), "div_rst_n");
        expect_known($isunknown(bias_fast), "bias_fast");
        expect_known($isunknown(dout2), "wrapper dout2");
        expect_known($isunknown(dout1), "wrapper dout1");
        expect_known($isunknown(dout0), "wrapper dout0");
        if (released) begin
            expect_known($isunknown(lock), "lock");
            expect_known($isunknown(prdata), "prdata");
            expect_known($isunknown(pready), "pready");
            expect_known($isunknown(pslverr), "pslverr");
            expect_known($isunknown(e), "e");
            expect_known($isunknown(e_valid), "e_valid");
            expect_known($isunknown(integral), "integral");
        end
    end

    // Drive a random TDC result after each rising edge
    always @(posedge clk_ref) begin
        #1000;
        therm = 20'($random(seed));
        sign  = 1'($random(seed));
        done  = 1'($random(seed));
    end

    // Run one APB transfer
    task automatic transfer(input bit write, input logic [5:0] address, input logic [15:0] data);
        @(posedge clk_ref);
        #200;
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge clk_ref);
        #200;
        penable = 1'b1;
        @(posedge clk_ref);
        #200;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    // Power up with reset asserted, from an unknown level
    initial rst_n = 1'b0;

    initial begin
        $display("reset: power-up with rst_n asserted");
        repeat (5) @(posedge clk_ref);
        #3000 rst_n = 1'b1;
        @(negedge clk_ref) released = 1'b1;

        $display("reset: read every register, then run the sequencer on random TDC results");
        for (int address = 0; address < 64; address += 4)
            transfer(1'b0, 6'(address), 16'd0);
        transfer(1'b1, 6'h00, 16'h0081);
        repeat (3000) @(posedge clk_ref);

        $display("reset: assert reset in operation and release it again");
        #2000 rst_n = 1'b0;
        released = 1'b0;
        repeat (3) @(posedge clk_ref);
        #3000 rst_n = 1'b1;
        @(negedge clk_ref) released = 1'b1;
        transfer(1'b1, 6'h00, 16'h0083);
        repeat (200) @(posedge clk_ref);

        $display("kdc_reset_tb: unknown_outputs = %0d, checks = %0d", unknown, checks);
        $finish;
    end

endmodule
