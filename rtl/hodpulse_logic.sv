// ==============================================================================
// hodpulse_logic.sv         control logic top of the hodpulse ILCM
// ==============================================================================

module hodpulse_logic #(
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
    input  logic                 early,
    input  logic [8:0]           phase,

    input  logic                 reg_write,
    input  logic [4:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    output logic [15:0]          reg_rdata,

    output logic [5:0]           band,
    output logic [63:0]          fine,
    output logic [3:0]           gain,
    output logic [TRIM_BITS-1:0] strobe_trim,
    output logic [1:0]           width,
    output logic                 inj_en,
    output logic                 div_rst,
    output logic                 locked
);

    localparam int FRAC = 10;

    logic              rst_local_n;
    logic [1:0]        reset_pipe;

    logic              early_sync;
    logic [8:0]        phase_sync;
    logic [4:0]        phase_count;
    logic              phase_valid;

    // register fields
    logic              start;
    logic              abort;
    logic              start_track;
    logic              auto_restart;
    logic              calibrate;
    logic [5:0]        band_preset;
    logic [6+FRAC-1:0] fine_preset;
    logic [3:0]        gain_preset;
    logic [TRIM_BITS-1:0] trim_preset;
    logic [9:0]        lock_count;
    logic [5:0]        lock_window;
    logic [3:0]        track_shift;
    logic [3:0]        fast_shift;
    logic [7:0]        fast_cycles;
    logic [7:0]        settle_cycles;
    logic [3:0]        step_settle;
    logic [7:0]        gain_cycles;
    logic [7:0]        gain_target;
    logic [4:0]        gain_offset;
    logic [7:0]        band_cycles;
    logic [7:0]        final_cycles;
    logic [5:0]        band_fine;
    logic [3:0]        acquire_kick;
    logic [3:0]        acquire_shift;
    logic [5:0]        acquire_toggles;
    logic [3:0]        cal_step;
    logic [3:0]        cal_tries;
    logic [7:0]        cal_settle;
    logic [11:0]       timeout;

    // sequencer status
    logic [3:0]        state;
    logic [2:0]        fail_code;
    logic              lock_lost;
    logic              cal_armed;
    logic              cal_done;
    logic signed [15:0] count;
    logic [6+FRAC-1:0] acquire_code;
    logic signed [15:0] cal_shift;

    // fine path control
    logic              fine_load;
    logic [6+FRAC-1:0] fine_value;
    logic              ftl_enable;
    logic [3:0]        ftl_shift;
    logic              kick_enable;
    logic              tracking;
    logic              lock_reached;
    logic              slip;
    logic              rail;

    logic [6+FRAC-1:0] integrator_next;
    logic [6+FRAC-1:0] integrator;
    logic [6:0]        code_next;
    logic [6:0]        code_kicked;
    logic [6:0]        code;

    // ------------------------------------------------------------------------
    // Reset release and input synchronisers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign rst_local_n = reset_pipe[1];

    hodpulse_sync #(.WIDTH(10)) input_sync (
        .clk   (clk),
        .rst_n (rst_local_n),
        .d     ({phase, early}),
        .q     ({phase_sync, early_sync})
    );

    hodpulse_phase_decode phase_decode (
        .phase (phase_sync),
        .count (phase_count),
        .valid (phase_valid)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    hodpulse_regs #(
        .FRAC              (FRAC),
        .TRIM_BITS         (TRIM_BITS),
        .BAND_RESET        (BAND_RESET),
        .FINE_RESET        (FINE_RESET),
        .GAIN_RESET        (GAIN_RESET),
        .TRIM_RESET        (TRIM_RESET),
        .WIDTH_RESET       (WIDTH_RESET),
        .LOCK_COUNT_RESET  (LOCK_COUNT_RESET),
        .WINDOW_RESET      (WINDOW_RESET),
        .SHIFT_RESET       (SHIFT_RESET),
        .FAST_SHIFT_RESET  (FAST_SHIFT_RESET),
        .FAST_CYCLES_RESET (FAST_CYCLES_RESET)
    ) regs (
        .clk             (clk),
        .rst_n           (rst_local_n),
        .reg_write       (reg_write),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .start           (start),
        .abort           (abort),
        .start_track     (start_track),
        .auto_restart    (auto_restart),
        .calibrate       (calibrate),
        .band_preset     (band_preset),
        .fine_preset     (fine_preset),
        .gain_preset     (gain_preset),
        .trim_preset     (trim_preset),
        .width           (width),
        .lock_count      (lock_count),
        .lock_window     (lock_window),
        .ftl_shift       (track_shift),
        .fast_shift      (fast_shift),
        .fast_cycles     (fast_cycles),
        .settle_cycles   (settle_cycles),
        .step_settle     (step_settle),
        .gain_cycles     (gain_cycles),
        .gain_target     (gain_target),
        .gain_offset     (gain_offset),
        .band_cycles     (band_cycles),
        .final_cycles    (final_cycles),
        .band_fine       (band_fine),
        .acquire_kick    (acquire_kick),
        .acquire_shift   (acquire_shift),
        .acquire_toggles (acquire_toggles),
        .cal_step        (cal_step),
        .cal_tries       (cal_tries),
        .cal_settle      (cal_settle),
        .timeout         (timeout),
        .state           (state),
        .locked          (locked),
        .fail_code       (fail_code),
        .lock_lost       (lock_lost),
        .cal_armed       (cal_armed),
        .cal_done        (cal_done),
        .band            (band),
        .gain            (gain),
        .strobe_trim     (strobe_trim),
        .fine_code       (code),
        .integrator      (integrator),
        .phase_count     (phase_count),
        .phase_valid     (phase_valid),
        .count           (count),
        .acquire_code    (acquire_code),
        .cal_shift       (cal_shift)
    );

    // ------------------------------------------------------------------------
    // Sequencer and lock detector
    // ------------------------------------------------------------------------

    hodpulse_seq #(
        .FRAC       (FRAC),
        .TRIM_BITS  (TRIM_BITS),
        .BAND_RESET (BAND_RESET),
        .GAIN_RESET (GAIN_RESET),
        .TRIM_RESET (TRIM_RESET)
    ) seq (
        .clk             (clk),
        .rst_n           (rst_local_n),
        .start           (start),
        .abort           (abort),
        .start_track     (start_track),
        .auto_restart    (auto_restart),
        .calibrate       (calibrate),
        .band_preset     (band_preset),
        .fine_preset     (fine_preset),
        .gain_preset     (gain_preset),
        .trim_preset     (trim_preset),
        .settle_cycles   (settle_cycles),
        .step_settle     (step_settle),
        .gain_cycles     (gain_cycles),
        .gain_target     (gain_target),
        .gain_offset     (gain_offset),
        .band_cycles     (band_cycles),
        .final_cycles    (final_cycles),
        .band_fine       (band_fine),
        .acquire_shift   (acquire_shift),
        .acquire_toggles (acquire_toggles),
        .track_shift     (track_shift),
        .fast_shift      (fast_shift),
        .fast_cycles     (fast_cycles),
        .cal_step        (cal_step),
        .cal_tries       (cal_tries),
        .cal_settle      (cal_settle),
        .timeout         (timeout),
        .early           (early_sync),
        .phase_count     (phase_count),
        .phase_valid     (phase_valid),
        .integrator      (integrator),
        .lock_reached    (lock_reached),
        .slip            (slip),
        .rail            (rail),
        .state           (state),
        .fail_code       (fail_code),
        .lock_lost       (lock_lost),
        .cal_armed       (cal_armed),
        .cal_done        (cal_done),
        .count           (count),
        .acquire_code    (acquire_code),
        .cal_shift       (cal_shift),
        .band            (band),
        .gain            (gain),
        .strobe_trim     (strobe_trim),
        .fine_load       (fine_load),
        .fine_value      (fine_value),
        .ftl_enable      (ftl_enable),
        .ftl_shift       (ftl_shift),
        .kick_enable     (kick_enable),
        .tracking        (tracking),
        .inj_en          (inj_en),
        .div_rst         (div_rst),
        .locked          (locked)
    );

    hodpulse_lock lock_detect (
        .clk          (clk),
        .rst_n        (rst_local_n),
        .active       (tracking),
        .whole        (integrator[6+FRAC-1:FRAC]),
        .phase_count  (phase_count),
        .phase_valid  (phase_valid),
        .lock_count   (lock_count),
        .lock_window  (lock_window),
        .lock_reached (lock_reached),
        .slip         (slip),
        .rail         (rail)
    );

    // ------------------------------------------------------------------------
    // Fine path: integrator, modulator, kick, thermometer
    // ------------------------------------------------------------------------

    // The three stages share one clock edge, so early reaches fine two cycles
    // after the synchroniser's first flop samples it.
    hodpulse_ftl #(.FRAC(FRAC), .VALUE_RESET(FINE_RESET)) ftl (
        .clk        (clk),
        .rst_n      (rst_local_n),
        .load       (fine_load),
        .preset     (fine_value),
        .enable     (ftl_enable),
        .early      (early_sync),
        .shift      (ftl_shift),
        .value_next (integrator_next),
        .value      (integrator)
    );

    hodpulse_sdm #(.FRAC(FRAC)) sdm (
        .clk       (clk),
        .rst_n     (rst_local_n),
        .clear     (fine_load),
        .enable    (ftl_enable),
        .whole     (integrator_next[6+FRAC-1:FRAC]),
        .fraction  (integrator_next[FRAC-1:0]),
        .code_next (code_next)
    );

    // ACQUIRE's proportional path, on the same early as the integrator's step
    always_comb begin
        code_kicked = code_next;
        if (kick_enable) begin
            if (early_sync)
                code_kicked = (code_next + 7'(acquire_kick) > 7'd64) ? 7'd64 : code_next + 7'(acquire_kick);
            else
                code_kicked = (code_next < 7'(acquire_kick)) ? 7'd0 : code_next - 7'(acquire_kick);
        end
    end

    hodpulse_thermo #(.RESET_CODE(FINE_RESET >> FRAC)) thermo (
        .clk       (clk),
        .rst_n     (rst_local_n),
        .code_next (code_kicked),
        .code      (code),
        .fine      (fine)
    );

endmodule
