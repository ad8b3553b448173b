// Loop control

module kdc_ctrl (
    input  logic              clk_ref,
    input  logic              rst_n,

    // APB
    input  logic              psel,
    input  logic              penable,
    input  logic              pwrite,
    input  logic [5:0]        paddr,
    input  logic [15:0]       pwdata,
    output logic [15:0]       prdata,
    output logic              pready,
    output logic              pslverr,

    // TDC result
    input  logic [19:0]       therm,
    input  logic              sign,
    input  logic              done,

    // Preset mode for the transistor loop runs, tied off on the chip
    input  logic              preset_mode,
    input  logic              preset_enable,
    input  logic [4:0]        preset_coarse,
    input  logic [5:0]        preset_acq,
    input  logic [6:0]        preset_fine,
    input  logic [7:0]        preset_alpha,
    input  logic [9:0]        preset_beta,

    // Bank words, divider reset and lock
    output logic [4:0]        coarse,
    output logic [47:0]       acq,
    output logic [6:0]        fine,
    output logic              div_rst_n,
    output logic              lock,

    // Bias filter bypass, 1 while the bank search runs
    output logic              bias_fast,

    // Observation
    output logic signed [6:0] e,
    output logic              e_valid,
    output logic [17:0]       integral
);

    logic        started;
    logic        release_sync;
    logic        div_rst_preset;
    logic [1:0]  div_age;
    logic        measure_valid;
    logic [4:0]  coarse_q;
    logic [47:0] acq_q;
    logic [47:0] acq_preset_therm;
    logic [6:0]  fine_code;
    logic [11:0] groups_retimed;
    logic        sign_retimed;
    logic        done_synced;
    logic [5:0]  magnitude;
    logic        half_step;

    logic        enable;
    logic        manual;
    logic [3:0]  bw_scale;
    logic [4:0]  manual_coarse;
    logic [5:0]  manual_units;
    logic [6:0]  manual_fine;
    logic [7:0]  alpha;
    logic [9:0]  beta;
    logic [9:0]  bang_prop;
    logic [5:0]  bang_int;
    logic [7:0]  lock_cycles;
    logic [3:0]  lol_cycles;
    logic [3:0]  lock_threshold;
    logic        lol_clear;
    logic [3:0]  state;
    logic        lol;
    logic        band_fail;
    logic        dco_dead;
    logic        settle_fail;
    logic        cal_fail;
    logic        drift_limit;
    logic [15:0] gain;
    logic signed [15:0] ratio;
    logic [15:0] drift_moves;
    logic        gains_write;
    logic [7:0]  alpha_measured;
    logic [9:0]  beta_measured;
    logic [4:0]  coarse_sequenced;
    logic        div_run;
    logic        acq_load;
    logic [5:0]  acq_load_units;
    logic        acq_active;
    logic [5:0]  units;
    logic [47:0] acq_word;
    logic        filter_load;
    logic [6:0]  filter_preset;
    logic        filter_hold;
    logic signed [6:0] filter_offset;
    logic        filter_shift;
    logic signed [17:0] shift_amount;
    logic        sequenced_lock;

    // Mark the first rising edge after reset
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            started <= 1'b0;
        else
            started <= 1'b1;

    // Release the divider on a reference edge
    // In preset mode the divider leaves reset on the second edge. Otherwise the sequencer holds
    // and releases it.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            release_sync   <= 1'b0;
            div_rst_preset <= 1'b0;
        end else begin
            release_sync   <= 1'b1;
            div_rst_preset <= release_sync;
        end
    end

    assign div_rst_n = preset_mode ? div_rst_preset : div_run;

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
        .valid_retimed  (e_valid),
        .done_synced    (done_synced)
    );

    kdc_tdc_decode decode (
        .groups    (groups_retimed),
        .sign      (sign_retimed),
        .magnitude (magnitude),
        .half_step (half_step),
        .e         (e)
    );

    // Filter onto the tracking bank
    kdc_loop_filter filter (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .load         (preset_mode ? (!started || !preset_enable) : filter_load),
        .valid        (e_valid),
        .late         (sign_retimed),
        .magnitude    (magnitude),
        .half_step    (half_step),
        .alpha        (preset_mode ? preset_alpha : alpha),
        .beta         (preset_mode ? preset_beta : beta),
        .bang_prop    (bang_prop),
        .bang_int     (bang_int),
        .preset       (preset_mode ? preset_fine : filter_preset),
        .hold         (!preset_mode && filter_hold),
        .offset       (filter_offset),
        .shift        (!preset_mode && filter_shift),
        .shift_amount (shift_amount),
        .code         (fine_code),
        .integral     (integral)
    );

    // Filter onto the acquisition bank
    kdc_acq_loop acquisition (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .load    (acq_load),
        .preset  (acq_load_units),
        .valid   (acq_active && e_valid),
        .e       (e),
        .units   (units),
        .word    (acq_word)
    );

    // Sequence start-up, calibrations and drift tracking
    kdc_sequencer sequencer (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .enable         (enable && !preset_mode),
        .manual         (manual && !preset_mode),
        .preset         (preset_mode),
        .bw_scale       (bw_scale),
        .lock_cycles    (lock_cycles),
        .lol_cycles     (lol_cycles),
        .lock_threshold (lock_threshold),
        .lol_clear      (lol_clear),
        .manual_coarse  (manual_coarse),
        .manual_units   (manual_units),
        .manual_fine    (manual_fine),
        .e_valid        (e_valid),
        .late           (sign_retimed),
        .magnitude      (magnitude),
        .integral       (integral),
        .units          (units),
        .coarse         (coarse_sequenced),
        .div_run        (div_run),
        .acq_load       (acq_load),
        .acq_preset     (acq_load_units),
        .acq_active     (acq_active),
        .filter_load    (filter_load),
        .filter_preset  (filter_preset),
        .filter_hold    (filter_hold),
        .filter_offset  (filter_offset),
        .filter_shift   (filter_shift),
        .shift_amount   (shift_amount),
        .state          (state),
        .lock           (sequenced_lock),
        .lol            (lol),
        .band_fail      (band_fail),
        .dco_dead       (dco_dead),
        .settle_fail    (settle_fail),
        .cal_fail       (cal_fail),
        .drift_limit    (drift_limit),
        .bias_fast      (bias_fast),
        .gain           (gain),
        .ratio          (ratio),
        .drift_moves    (drift_moves),
        .gains_write    (gains_write),
        .alpha_measured (alpha_measured),
        .beta_measured  (beta_measured)
    );

    assign lock = sequenced_lock && !preset_mode;

    // Hold the registers behind APB
    kdc_apb_regs registers (
        .clk_ref        (clk_ref),
        .rst_n          (rst_n),
        .psel           (psel),
        .penable        (penable),
        .pwrite         (pwrite),
        .paddr          (paddr),
        .pwdata         (pwdata),
        .prdata         (prdata),
        .pready         (pready),
        .pslverr        (pslverr),
        .enable         (enable),
        .manual         (manual),
        .bw_scale       (bw_scale),
        .manual_coarse  (manual_coarse),
        .manual_units   (manual_units),
        .manual_fine    (manual_fine),
        .alpha          (alpha),
        .beta           (beta),
        .bang_prop      (bang_prop),
        .bang_int       (bang_int),
        .lock_cycles    (lock_cycles),
        .lol_cycles     (lol_cycles),
        .lock_threshold (lock_threshold),
        .lol_clear      (lol_clear),
        .state          (state),
        .lock           (lock),
        .lol            (lol),
        .band_fail      (band_fail),
        .dco_dead       (dco_dead),
        .settle_fail    (settle_fail),
        .cal_fail       (cal_fail),
        .drift_limit    (drift_limit),
        .tdc_done       (done_synced),
        .coarse         (coarse),
        .units          (units),
        .fine           (fine),
        .gain           (gain),
        .ratio          (ratio),
        .e              (e),
        .drift_moves    (drift_moves),
        .gains_write    (gains_write),
        .alpha_measured (alpha_measured),
        .beta_measured  (beta_measured)
    );

    // Expand the preset acquisition code
    always_comb
        for (int i = 0; i < 48; i++)
            acq_preset_therm[i] = (6'(i) < preset_acq);

    // Hold the preset coarse and acquisition words
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            coarse_q <= 5'd16;
            acq_q    <= {24'd0, {24{1'b1}}};
        end else begin
            coarse_q <= preset_coarse;
            acq_q    <= acq_preset_therm;
        end
    end

    // Show the presets until the first edge in preset mode
    // A loop deck then starts at its preset codes from time zero. The registers load the same
    // presets on that edge, so the words keep their value when the select changes.
    always_comb
        if (preset_mode) begin
            coarse = started ? coarse_q : preset_coarse;
            acq    = started ? acq_q : acq_preset_therm;
            fine   = started ? fine_code : preset_fine;
        end else begin
            coarse = coarse_sequenced;
            acq    = acq_word;
            fine   = fine_code;
        end

endmodule
