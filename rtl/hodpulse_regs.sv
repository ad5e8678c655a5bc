// ==============================================================================
// hodpulse_regs.sv          control, preset and status register block
// ==============================================================================

module hodpulse_regs #(
    parameter int FRAC              = 10,
    parameter int TRIM_BITS         = 4,
    parameter int BAND_RESET        = 32,
    parameter int FINE_RESET        = 32 << 10,
    parameter int GAIN_RESET        = 8,
    parameter int TRIM_RESET        = 8,
    parameter int WIDTH_RESET       = 0,
    parameter int LOCK_COUNT_RESET  = 64,
    parameter int WINDOW_RESET      = 2,
    parameter int SHIFT_RESET       = 5,
    parameter int FAST_SHIFT_RESET  = 2,
    parameter int FAST_CYCLES_RESET = 32
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // parallel bus
    input  logic                 reg_write,
    input  logic [4:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    output logic [15:0]          reg_rdata,

    // control
    output logic                 start,
    output logic                 abort,
    output logic                 start_track,
    output logic                 auto_restart,
    output logic                 calibrate,

    // presets and settings
    output logic [5:0]           band_preset,
    output logic [6+FRAC-1:0]    fine_preset,
    output logic [3:0]           gain_preset,
    output logic [TRIM_BITS-1:0] trim_preset,
    output logic [1:0]           width,
    output logic [9:0]           lock_count,
    output logic [5:0]           lock_window,
    output logic [3:0]           ftl_shift,
    output logic [3:0]           fast_shift,
    output logic [7:0]           fast_cycles,
    output logic [7:0]           settle_cycles,
    output logic [3:0]           step_settle,
    output logic [7:0]           gain_cycles,
    output logic [7:0]           gain_target,
    output logic [4:0]           gain_offset,
    output logic [7:0]           band_cycles,
    output logic [7:0]           final_cycles,
    output logic [5:0]           band_fine,
    output logic [3:0]           acquire_kick,
    output logic [3:0]           acquire_shift,
    output logic [5:0]           acquire_toggles,
    output logic [3:0]           cal_step,
    output logic [3:0]           cal_tries,
    output logic [7:0]           cal_settle,
    output logic [11:0]          timeout,

    // status
    input  logic [3:0]           state,
    input  logic                 locked,
    input  logic [2:0]           fail_code,
    input  logic                 lock_lost,
    input  logic                 cal_armed,
    input  logic                 cal_done,
    input  logic [5:0]           band,
    input  logic [3:0]           gain,
    input  logic [TRIM_BITS-1:0] strobe_trim,
    input  logic [6:0]           fine_code,
    input  logic [6+FRAC-1:0]    integrator,
    input  logic [4:0]           phase_count,
    input  logic                 phase_valid,
    input  logic [15:0]          count,
    input  logic [6+FRAC-1:0]    acquire_code,
    input  logic [15:0]          cal_shift
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [4:0] ADDR_CONTROL    = 5'h00;
    localparam logic [4:0] ADDR_BAND       = 5'h01;
    localparam logic [4:0] ADDR_FINE       = 5'h02;
    localparam logic [4:0] ADDR_GAIN       = 5'h03;
    localparam logic [4:0] ADDR_TRIM       = 5'h04;
    localparam logic [4:0] ADDR_WIDTH      = 5'h05;
    localparam logic [4:0] ADDR_LOCK_COUNT = 5'h06;
    localparam logic [4:0] ADDR_WINDOW     = 5'h07;
    localparam logic [4:0] ADDR_SHIFT      = 5'h08;
    localparam logic [4:0] ADDR_SETTLE     = 5'h09;
    localparam logic [4:0] ADDR_GAIN_COUNT = 5'h0A;
    localparam logic [4:0] ADDR_GAIN_RULE  = 5'h0B;
    localparam logic [4:0] ADDR_BAND_COUNT = 5'h0C;
    localparam logic [4:0] ADDR_ACQUIRE    = 5'h0D;
    localparam logic [4:0] ADDR_CALIBRATE  = 5'h0E;
    localparam logic [4:0] ADDR_TIMEOUT    = 5'h0F;
    localparam logic [4:0] ADDR_STATUS     = 5'h10;
    localparam logic [4:0] ADDR_CODE       = 5'h11;
    localparam logic [4:0] ADDR_INTEGRATOR = 5'h12;
    localparam logic [4:0] ADDR_PHASE      = 5'h13;
    localparam logic [4:0] ADDR_COUNT      = 5'h14;
    localparam logic [4:0] ADDR_ACQ_CODE   = 5'h15;
    localparam logic [4:0] ADDR_CAL_SHIFT  = 5'h16;

    // ------------------------------------------------------------------------
    // Writable fields
    // ------------------------------------------------------------------------

    // Calibration is on unless its off bit is written, so a plain start calibrates
    logic cal_off;

    assign calibrate = !cal_off;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start           <= 1'b0;
            abort           <= 1'b0;
            start_track     <= 1'b0;
            auto_restart    <= 1'b0;
            cal_off         <= 1'b0;
            band_preset     <= 6'(BAND_RESET);
            fine_preset     <= (6+FRAC)'(FINE_RESET);
            gain_preset     <= 4'(GAIN_RESET);
            trim_preset     <= TRIM_BITS'(TRIM_RESET);
            width           <= 2'(WIDTH_RESET);
            lock_count      <= 10'(LOCK_COUNT_RESET);
            lock_window     <= 6'(WINDOW_RESET);
            ftl_shift       <= 4'(SHIFT_RESET);
            fast_shift      <= 4'(FAST_SHIFT_RESET);
            fast_cycles     <= 8'(FAST_CYCLES_RESET);
            settle_cycles   <= 8'd64;
            step_settle     <= 4'd4;
            gain_cycles     <= 8'd96;
            gain_target     <= 8'd39;
            gain_offset     <= 5'd9;
            band_fine       <= 6'd11;
            band_cycles     <= 8'd32;
            final_cycles    <= 8'd64;
            acquire_kick    <= 4'd4;
            acquire_shift   <= 4'd2;
            acquire_toggles <= 6'd16;
            cal_step        <= 4'd4;
            cal_tries       <= 4'd6;
            cal_settle      <= 8'd64;
            timeout         <= 12'd1024;
        end else begin
            start <= 1'b0;
            abort <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        start        <= reg_wdata[0];
                        start_track  <= reg_wdata[1];
                        auto_restart <= reg_wdata[2];
                        abort        <= reg_wdata[3];
                        cal_off      <= reg_wdata[4];
                    end
                    ADDR_BAND:       band_preset <= reg_wdata[5:0];
                    ADDR_FINE:       fine_preset <= reg_wdata[15:16-(6+FRAC)];
                    ADDR_GAIN:       gain_preset <= reg_wdata[3:0];
                    ADDR_TRIM:       trim_preset <= reg_wdata[TRIM_BITS-1:0];
                    ADDR_WIDTH:      width       <= reg_wdata[1:0];
                    ADDR_LOCK_COUNT: lock_count  <= reg_wdata[9:0];
                    ADDR_WINDOW:     lock_window <= reg_wdata[5:0];
                    ADDR_SHIFT:
                        {fast_cycles, fast_shift, ftl_shift} <= reg_wdata;
                    ADDR_SETTLE:
                        {step_settle, settle_cycles} <= reg_wdata[11:0];
                    ADDR_GAIN_COUNT:
                        {gain_target, gain_cycles} <= reg_wdata;
                    ADDR_GAIN_RULE:
                        {band_fine, gain_offset} <= {reg_wdata[13:8], reg_wdata[4:0]};
                    ADDR_BAND_COUNT:
                        {final_cycles, band_cycles} <= reg_wdata;
                    ADDR_ACQUIRE:
                        {acquire_toggles, acquire_shift, acquire_kick} <= reg_wdata[13:0];
                    ADDR_CALIBRATE:
                        {cal_settle, cal_tries, cal_step} <= reg_wdata;
                    ADDR_TIMEOUT:    timeout     <= reg_wdata[11:0];
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read mux
    // ------------------------------------------------------------------------

    // BAND, GAIN and TRIM read the codes in use, which follow the presets in IDLE
    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_CONTROL:    reg_rdata[4:1] = {cal_off, 1'b0, auto_restart, start_track};
            ADDR_BAND:       reg_rdata[5:0] = band;
            ADDR_FINE:       reg_rdata[15:16-(6+FRAC)] = fine_preset;
            ADDR_GAIN:       reg_rdata[3:0] = gain;
            ADDR_TRIM:       reg_rdata[TRIM_BITS-1:0] = strobe_trim;
            ADDR_WIDTH:      reg_rdata[1:0] = width;
            ADDR_LOCK_COUNT: reg_rdata[9:0] = lock_count;
            ADDR_WINDOW:     reg_rdata[5:0] = lock_window;
            ADDR_SHIFT:      reg_rdata = {fast_cycles, fast_shift, ftl_shift};
            ADDR_SETTLE:     reg_rdata[11:0] = {step_settle, settle_cycles};
            ADDR_GAIN_COUNT: reg_rdata = {gain_target, gain_cycles};
            ADDR_GAIN_RULE:  reg_rdata = {2'b0, band_fine, 3'b0, gain_offset};
            ADDR_BAND_COUNT: reg_rdata = {final_cycles, band_cycles};
            ADDR_ACQUIRE:    reg_rdata[13:0] = {acquire_toggles, acquire_shift, acquire_kick};
            ADDR_CALIBRATE:  reg_rdata = {cal_settle, cal_tries, cal_step};
            ADDR_TIMEOUT:    reg_rdata[11:0] = timeout;
            ADDR_STATUS:     reg_rdata[10:0] = {cal_done, cal_armed, lock_lost, fail_code, locked, state};
            ADDR_CODE:       reg_rdata[6:0] = fine_code;
            ADDR_INTEGRATOR: reg_rdata[15:16-(6+FRAC)] = integrator;
            ADDR_PHASE:      reg_rdata[5:0] = {phase_valid, phase_count};
            ADDR_COUNT:      reg_rdata = count;
            ADDR_ACQ_CODE:   reg_rdata[15:16-(6+FRAC)] = acquire_code;
            ADDR_CAL_SHIFT:  reg_rdata = cal_shift;
            default: ;
        endcase
    end

endmodule
