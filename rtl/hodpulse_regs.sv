// ==============================================================================
// hodpulse_regs.sv          control, preset and status register block
// ==============================================================================

module hodpulse_regs #(
    parameter int FRAC             = 10,
    parameter int BAND_RESET       = 32,
    parameter int FINE_RESET       = 32 << 10,
    parameter int GAIN_RESET       = 8,
    parameter int TRIM_RESET       = 8,
    parameter int WIDTH_RESET      = 2,
    parameter int LOCK_COUNT_RESET = 64,
    parameter int WINDOW_RESET     = 2,
    parameter int SHIFT_RESET      = 5
) (
    input  logic            clk,
    input  logic            rst_n,

    // parallel bus
    input  logic            reg_write,
    input  logic [3:0]      reg_addr,
    input  logic [15:0]     reg_wdata,
    output logic [15:0]     reg_rdata,

    // control
    output logic            start,
    output logic            abort,
    output logic            start_track,
    output logic            auto_restart,

    // presets and settings
    output logic [5:0]      band_preset,
    output logic [6+FRAC-1:0] fine_preset,
    output logic [3:0]      gain,
    output logic [3:0]      strobe_trim,
    output logic [1:0]      width,
    output logic [9:0]      lock_count,
    output logic [5:0]      lock_window,
    output logic [3:0]      ftl_shift,

    // status
    input  logic [2:0]      state,
    input  logic            locked,
    input  logic [1:0]      fail_code,
    input  logic            lock_lost,
    input  logic [6:0]      fine_code,
    input  logic [6+FRAC-1:0] integrator,
    input  logic [4:0]      phase_count,
    input  logic            phase_valid
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CONTROL    = 4'h0;
    localparam logic [3:0] ADDR_BAND       = 4'h1;
    localparam logic [3:0] ADDR_FINE       = 4'h2;
    localparam logic [3:0] ADDR_GAIN       = 4'h3;
    localparam logic [3:0] ADDR_TRIM       = 4'h4;
    localparam logic [3:0] ADDR_WIDTH      = 4'h5;
    localparam logic [3:0] ADDR_LOCK_COUNT = 4'h6;
    localparam logic [3:0] ADDR_WINDOW     = 4'h7;
    localparam logic [3:0] ADDR_SHIFT      = 4'h8;
    localparam logic [3:0] ADDR_STATUS     = 4'hC;
    localparam logic [3:0] ADDR_CODE       = 4'hD;
    localparam logic [3:0] ADDR_INTEGRATOR = 4'hE;
    localparam logic [3:0] ADDR_PHASE      = 4'hF;

    // ------------------------------------------------------------------------
    // Writable fields
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            abort        <= 1'b0;
            start_track  <= 1'b0;
            auto_restart <= 1'b0;
            band_preset  <= 6'(BAND_RESET);
            fine_preset  <= (6+FRAC)'(FINE_RESET);
            gain         <= 4'(GAIN_RESET);
            strobe_trim  <= 4'(TRIM_RESET);
            width        <= 2'(WIDTH_RESET);
            lock_count   <= 10'(LOCK_COUNT_RESET);
            lock_window  <= 6'(WINDOW_RESET);
            ftl_shift    <= 4'(SHIFT_RESET);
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
                    end
                    ADDR_BAND:       band_preset <= reg_wdata[5:0];
                    ADDR_FINE:       fine_preset <= reg_wdata[15:16-(6+FRAC)];
                    ADDR_GAIN:       gain        <= reg_wdata[3:0];
                    ADDR_TRIM:       strobe_trim <= reg_wdata[3:0];
                    ADDR_WIDTH:      width       <= reg_wdata[1:0];
                    ADDR_LOCK_COUNT: lock_count  <= reg_wdata[9:0];
                    ADDR_WINDOW:     lock_window <= reg_wdata[5:0];
                    ADDR_SHIFT:      ftl_shift   <= reg_wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read mux
    // ------------------------------------------------------------------------

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_CONTROL:    reg_rdata[2:1] = {auto_restart, start_track};
            ADDR_BAND:       reg_rdata[5:0] = band_preset;
            ADDR_FINE:       reg_rdata[15:16-(6+FRAC)] = fine_preset;
            ADDR_GAIN:       reg_rdata[3:0] = gain;
            ADDR_TRIM:       reg_rdata[3:0] = strobe_trim;
            ADDR_WIDTH:      reg_rdata[1:0] = width;
            ADDR_LOCK_COUNT: reg_rdata[9:0] = lock_count;
            ADDR_WINDOW:     reg_rdata[5:0] = lock_window;
            ADDR_SHIFT:      reg_rdata[3:0] = ftl_shift;
            ADDR_STATUS:     reg_rdata[7:0] = {1'b0, lock_lost, fail_code, locked, state};
            ADDR_CODE:       reg_rdata[6:0] = fine_code;
            ADDR_INTEGRATOR: reg_rdata[15:16-(6+FRAC)] = integrator;
            ADDR_PHASE:      reg_rdata[5:0] = {phase_valid, phase_count};
            default: ;
        endcase
    end

endmodule
