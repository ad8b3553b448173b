// Loop control harness for the logic bench

`timescale 1ps / 1ps

module kdc_logic_tb;

    localparam int Period = 8000;
    localparam int Stdin = 32'h8000_0000;
    localparam int Stdout = 32'h8000_0001;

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

    reg [8*160-1:0] line;
    int             fields;
    int             value_rst_n, value_therm, value_sign, value_done, value_toggle;
    int             value_psel, value_penable, value_pwrite, value_paddr, value_pwdata;
    int             units;
    int             unknown;
    logic [15:0]    read_data;

    kdc_ctrl dut (
        .clk_ref, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .therm, .sign, .done,
        .preset_mode (1'b0), .preset_enable (1'b0), .preset_coarse (5'd0), .preset_acq (6'd0),
        .preset_fine (7'd0), .preset_alpha (8'd0), .preset_beta (10'd0),
        .coarse, .acq, .fine, .div_rst_n, .lock, .bias_fast, .e, .e_valid, .integral
    );

    always #(Period / 2) clk_ref = ~clk_ref;

    // Count the unknown outputs one by one
    // Icarus 13 reports some concatenations of known values as unknown, so each output is
    // tested on its own.
    function automatic int unknown_outputs(input bit all_outputs);
        int count = 0;
        count += $isunknown(coarse);
        count += $isunknown(acq);
        count += $isunknown(fine);
        count += $isunknown(div_rst_n);
        count += $isunknown(bias_fast);
        if (all_outputs) begin
            count += $isunknown(lock);
            count += $isunknown(prdata);
            count += $isunknown(pready);
            count += $isunknown(pslverr);
            count += $isunknown(e);
            count += $isunknown(e_valid);
            count += $isunknown(integral);
        end
        return count;
    endfunction

    // Count the units of a thermometer word, or -1 when it is not one
    function automatic int thermometer(input logic [47:0] word);
        int count = $countones(word);
        if ($isunknown(word) || word != (48'(1) << count) - 48'd1)
            return -1;
        return count;
    endfunction

    // Apply one cycle's inputs, then report the outputs after the next rising edge
    // Each stdin line holds rst_n, therm, sign, done, psel, penable, pwrite, paddr, pwdata and
    // toggle. With toggle set, done goes unknown at the capture edge and then settles inverted, as
    // a conversion that ends on the edge would leave it.
    initial begin
        forever begin
            fields = $fgets(line, Stdin);
            if (fields > 0)
                fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d", value_rst_n, value_therm, value_sign,
                                 value_done, value_psel, value_penable, value_pwrite, value_paddr, value_pwdata,
                                 value_toggle);
            if (fields != 10)
                $finish;
            rst_n   = 1'(value_rst_n);
            therm   = 20'(value_therm);
            sign    = 1'(value_sign);
            done    = 1'(value_done);
            psel    = 1'(value_psel);
            penable = 1'(value_penable);
            pwrite  = 1'(value_pwrite);
            paddr   = 6'(value_paddr);
            pwdata  = 16'(value_pwdata);
            #1;
            unknown = rst_n ? 0 : unknown_outputs(1'b0);
            if (value_toggle != 0) begin
                @(negedge clk_ref);
                done = 1'bx;
                #200;
                done = !1'(value_done);
            end
            @(posedge clk_ref);
            read_data = prdata;
            #100;
            unknown += unknown_outputs(rst_n);
            units = thermometer(acq);
            $fdisplay(Stdout, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", coarse, units,
                      fine, div_rst_n, lock, dut.state, dut.lol, dut.band_fail, dut.cal_fail, dut.drift_limit,
                      read_data, e, e_valid, integral, dut.drift_moves, bias_fast, dut.dco_dead, dut.settle_fail,
                      unknown);
            $fflush(Stdout);
        end
    end

endmodule
