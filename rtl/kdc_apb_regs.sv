// APB register block

module kdc_apb_regs
    import kdc_regs_pkg::*;
(
    input  logic               clk_ref,
    input  logic               rst_n,

    // APB
    input  logic               psel,
    input  logic               penable,
    input  logic               pwrite,
    input  logic [5:0]         paddr,
    input  logic [15:0]        pwdata,
    output logic [15:0]        prdata,
    output logic               pready,
    output logic               pslverr,

    // Control fields
    output logic               enable,
    output logic               manual,
    output logic [3:0]         bw_scale,
    output logic [4:0]         manual_coarse,
    output logic [5:0]         manual_units,
    output logic [6:0]         manual_fine,
    output logic [7:0]         alpha,
    output logic [9:0]         beta,
    output logic [9:0]         bang_prop,
    output logic [5:0]         bang_int,
    output logic [7:0]         lock_cycles,
    output logic [3:0]         lol_cycles,
    output logic [3:0]         lock_threshold,
    output logic               lol_clear,

    // Status and results
    input  logic [3:0]         state,
    input  logic               lock,
    input  logic               lol,
    input  logic               band_fail,
    input  logic               dco_dead,
    input  logic               settle_fail,
    input  logic               cal_fail,
    input  logic               drift_limit,
    input  logic               tdc_done,
    input  logic [4:0]         coarse,
    input  logic [5:0]         units,
    input  logic [6:0]         fine,
    input  logic [15:0]        gain,
    input  logic signed [15:0] ratio,
    input  logic signed [6:0]  e,
    input  logic [15:0]        drift_moves,
    input  logic               gains_write,
    input  logic [7:0]         alpha_measured,
    input  logic [9:0]         beta_measured
);

    logic write;

    assign pready  = 1'b1;
    assign pslverr = 1'b0;
    assign write   = psel && penable && pwrite;
    assign lol_clear = write && paddr == AddrStatus && pwdata[StatusLolLsb];

    // Write the control registers
    // A calibration result wins over a write in the same cycle.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'(CtrlEnableReset);
            manual         <= 1'(CtrlManualReset);
            bw_scale       <= 4'(CtrlBwScaleReset);
            manual_coarse  <= 5'(CoarseCodeReset);
            manual_units   <= 6'(AcqUnitsReset);
            manual_fine    <= 7'(FineCodeReset);
            alpha          <= 8'(AlphaValueReset);
            beta           <= 10'(BetaValueReset);
            bang_prop      <= 10'(BangPropReset);
            bang_int       <= 6'(BangIntReset);
            lock_cycles    <= 8'(LockcfgCyclesReset);
            lol_cycles     <= 4'(LockcfgLolCyclesReset);
            lock_threshold <= 4'(LockcfgThresholdReset);
        end else begin
            if (write)
                case (paddr)
                    AddrCtrl: begin
                        enable   <= pwdata[CtrlEnableLsb];
                        manual   <= pwdata[CtrlManualLsb];
                        bw_scale <= pwdata[CtrlBwScaleLsb +: CtrlBwScaleWidth];
                    end
                    AddrCoarse: manual_coarse <= pwdata[CoarseCodeLsb +: CoarseCodeWidth];
                    AddrAcq:    manual_units  <= (pwdata[AcqUnitsLsb +: AcqUnitsWidth] > 6'd48) ? 6'd48
                                                 : pwdata[AcqUnitsLsb +: AcqUnitsWidth];
                    AddrFine:   manual_fine   <= pwdata[FineCodeLsb +: FineCodeWidth];
                    AddrAlpha:  alpha         <= pwdata[AlphaValueLsb +: AlphaValueWidth];
                    AddrBeta:   beta          <= pwdata[BetaValueLsb +: BetaValueWidth];
                    AddrBang: begin
                        bang_prop <= pwdata[BangPropLsb +: BangPropWidth];
                        bang_int  <= pwdata[BangIntLsb +: BangIntWidth];
                    end
                    AddrLockcfg: begin
                        lock_cycles    <= pwdata[LockcfgCyclesLsb +: LockcfgCyclesWidth];
                        lol_cycles     <= pwdata[LockcfgLolCyclesLsb +: LockcfgLolCyclesWidth];
                        lock_threshold <= pwdata[LockcfgThresholdLsb +: LockcfgThresholdWidth];
                    end
                    default: ;
                endcase
            if (gains_write) begin
                alpha <= alpha_measured;
                beta  <= beta_measured;
            end
        end
    end

    // Read back
    always_comb begin
        prdata = '0;
        case (paddr)
            AddrCtrl: begin
                prdata[CtrlEnableLsb] = enable;
                prdata[CtrlManualLsb] = manual;
                prdata[CtrlBwScaleLsb +: CtrlBwScaleWidth] = bw_scale;
            end
            AddrStatus: begin
                prdata[StatusStateLsb +: StatusStateWidth] = state;
                prdata[StatusLockLsb]       = lock;
                prdata[StatusLolLsb]        = lol;
                prdata[StatusBandFailLsb]   = band_fail;
                prdata[StatusCalFailLsb]    = cal_fail;
                prdata[StatusDriftLimitLsb] = drift_limit;
                prdata[StatusTdcDoneLsb]    = tdc_done;
                prdata[StatusDcoDeadLsb]    = dco_dead;
                prdata[StatusSettleFailLsb] = settle_fail;
            end
            AddrCoarse:  prdata[CoarseCodeLsb +: CoarseCodeWidth] = coarse;
            AddrAcq:     prdata[AcqUnitsLsb +: AcqUnitsWidth] = units;
            AddrFine:    prdata[FineCodeLsb +: FineCodeWidth] = fine;
            AddrAlpha:   prdata[AlphaValueLsb +: AlphaValueWidth] = alpha;
            AddrBeta:    prdata[BetaValueLsb +: BetaValueWidth] = beta;
            AddrGain:    prdata = gain;
            AddrRatio:   prdata = ratio;
            AddrLockcfg: begin
                prdata[LockcfgCyclesLsb +: LockcfgCyclesWidth]       = lock_cycles;
                prdata[LockcfgLolCyclesLsb +: LockcfgLolCyclesWidth] = lol_cycles;
                prdata[LockcfgThresholdLsb +: LockcfgThresholdWidth] = lock_threshold;
            end
            AddrBang: begin
                prdata[BangPropLsb +: BangPropWidth] = bang_prop;
                prdata[BangIntLsb +: BangIntWidth]   = bang_int;
            end
            AddrTdc:     prdata = 16'(e);
            AddrDrift:   prdata = drift_moves;
            AddrId:      prdata = 16'(IdValueReset);
            default:     prdata = '0;
        endcase
    end

endmodule
