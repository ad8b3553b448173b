// Loop control

module kdc_ctrl (
    input  logic              clk_ref,
    input  logic              rst_n,

    // TDC result
    input  logic [19:0]       therm,
    input  logic              sign,
    input  logic              done,

    // Presets and gains
    input  logic              loop_enable,
    input  logic [4:0]        coarse_preset,
    input  logic [5:0]        acq_preset,
    input  logic [6:0]        fine_preset,
    input  logic [7:0]        alpha,
    input  logic [9:0]        beta,

    // Bank words and divider reset
    output logic [4:0]        coarse,
    output logic [47:0]       acq,
    output logic [6:0]        fine,
    output logic              div_rst_n,

    // Observation
    output logic signed [6:0] e,
    output logic              e_valid,
    output logic [17:0]       integral
);

    logic        started;
    logic        release_sync;
    logic [1:0]  div_age;
    logic        measure_valid;
    logic [4:0]  coarse_q;
    logic [47:0] acq_q;
    logic [47:0] acq_preset_therm;
    logic [6:0]  fine_code;
    logic [11:0] groups_retimed;
    logic        sign_retimed;
    logic [5:0]  magnitude;

    // Mark the first rising edge after reset
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            started <= 1'b0;
        else
            started <= 1'b1;

    // Release the divider on a reference edge
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= 1'b0;
            div_rst_n    <= 1'b0;
        end else begin
            release_sync <= 1'b1;
            div_rst_n    <= release_sync;
        end
    end

    // Trust comparisons from the second edge after release
    // The PFD still holds the reference edge that came while the divider was held, so the
    // first comparison after release is wrong.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            div_age <= '0;
        else if (!div_rst_n)
            div_age <= '0;
        else if (div_age != 2'd2)
            div_age <= div_age + 2'd1;

    assign measure_valid = (div_age == 2'd2);

    // Capture, retime and decode the TDC result
    kdc_capture capture (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .therm          (therm),
        .sign           (sign),
        .done           (done),
        .valid          (measure_valid),
        .groups_retimed (groups_retimed),
        .sign_retimed   (sign_retimed),
        .valid_retimed  (e_valid)
    );

    kdc_tdc_decode decode (
        .groups    (groups_retimed),
        .sign      (sign_retimed),
        .magnitude (magnitude),
        .e         (e)
    );

    // Filter onto the tracking bank
    kdc_loop_filter filter (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .load      (!started || !loop_enable),
        .valid     (e_valid),
        .late      (sign_retimed),
        .magnitude (magnitude),
        .alpha     (alpha),
        .beta      (beta),
        .preset    (fine_preset),
        .code      (fine_code),
        .integral  (integral)
    );

    // Expand the acquisition code
    always_comb
        for (int i = 0; i < 48; i++)
            acq_preset_therm[i] = (6'(i) < acq_preset);

    // Hold the coarse and acquisition words
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            coarse_q <= 5'd16;
            acq_q    <= {24'd0, {24{1'b1}}};
        end else begin
            coarse_q <= coarse_preset;
            acq_q    <= acq_preset_therm;
        end
    end

    // Show the presets until the first edge
    // A loop deck then starts at its preset codes from time zero. The registers load the same
    // presets on that edge, so the words keep their value when the select changes.
    assign coarse = started ? coarse_q  : coarse_preset;
    assign acq    = started ? acq_q     : acq_preset_therm;
    assign fine   = started ? fine_code : fine_preset;

endmodule
