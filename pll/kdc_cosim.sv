// Loop control co-simulation wrapper

`timescale 1ps / 1ps

// Input din, listed most significant bit first in the d_cosim instance
//   din[23]     clk_ref
//   din[22]     rst_n
//   din[21]     sign
//   din[20]     done, read only into the status register
//   din[19:0]   therm[19:0]
//
// Output dout[68:0], split into dout2 (68:64), dout1 (63:32) and dout0 (31:0)
//   dout[68]    bias_fast
//   dout[67:61] e[6:0], signed half steps
//   dout[60]    div_rst_n
//   dout[59:55] coarse[4:0]
//   dout[54:48] fine[6:0]
//   dout[47:0]  acq[47:0]

module kdc_cosim (
    input  logic [23:0] din,
    output logic [4:0]  dout2,
    output logic [31:0] dout1,
    output logic [31:0] dout0
);

    // The Icarus shim moves every port as one 32-bit word and drops the bits above,
    // so the 69 output bits travel in three ports, declared most significant first.

    logic [68:0] dout;
    logic        loop_enable;
    logic [4:0]  coarse_preset;
    logic [5:0]  acq_preset;
    logic [6:0]  fine_preset;
    logic [7:0]  alpha;
    logic [9:0]  beta;
    logic [4:0]  coarse;
    logic [47:0] acq;
    logic [6:0]  fine;
    logic        div_rst_n;
    logic        bias_fast;
    logic signed [6:0] e;
    logic        e_valid;
    logic [17:0] integral;
    logic [15:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        lock;
    int          value;

    // Read presets and gains
    // ngspice passes sim_args in lower case, so the plusarg names are lower case.
    initial begin
        loop_enable   = 1'b1;
        coarse_preset = 5'd16;
        acq_preset    = 6'd24;
        fine_preset   = 7'd64;
        alpha         = 8'd28;
        beta          = 10'd20;
        if ($value$plusargs("enable=%d", value)) loop_enable   = 1'(value);
        if ($value$plusargs("coarse=%d", value)) coarse_preset = 5'(value);
        if ($value$plusargs("acq=%d", value))    acq_preset    = 6'(value);
        if ($value$plusargs("fine=%d", value))   fine_preset   = 7'(value);
        if ($value$plusargs("alpha=%d", value))  alpha         = 8'(value);
        if ($value$plusargs("beta=%d", value))   beta          = 10'(value);
        $display("kdc_cosim: enable=%0d coarse=%0d acq=%0d fine=%0d alpha=%0d beta=%0d",
                 loop_enable, coarse_preset, acq_preset, fine_preset, alpha, beta);
    end

    // Run the logic in preset mode with the bus idle
    kdc_ctrl control (
        .clk_ref       (din[23]),
        .rst_n         (din[22]),
        .psel          (1'b0),
        .penable       (1'b0),
        .pwrite        (1'b0),
        .paddr         (6'd0),
        .pwdata        (16'd0),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .therm         (din[19:0]),
        .sign          (din[21]),
        .done          (din[20]),
        .preset_mode   (1'b1),
        .preset_enable (loop_enable),
        .preset_coarse (coarse_preset),
        .preset_acq    (acq_preset),
        .preset_fine   (fine_preset),
        .preset_alpha  (alpha),
        .preset_beta   (beta),
        .coarse        (coarse),
        .acq           (acq),
        .fine          (fine),
        .div_rst_n     (div_rst_n),
        .bias_fast     (bias_fast),
        .lock          (lock),
        .e             (e),
        .e_valid       (e_valid),
        .integral      (integral)
    );

    // Pack the outputs
    assign dout = {bias_fast, e, div_rst_n, coarse, fine, acq};
    assign {dout2, dout1, dout0} = dout;

endmodule
