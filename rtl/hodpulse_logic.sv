// ==============================================================================
// hodpulse_logic.sv         control logic top of the hodpulse ILCM
// ==============================================================================

module hodpulse_logic #(
    parameter int BAND_RESET       = 32,
    parameter int FINE_RESET       = 32 << 10,
    parameter int GAIN_RESET       = 8,
    parameter int TRIM_RESET       = 8,
    parameter int WIDTH_RESET      = 2,
    parameter int LOCK_COUNT_RESET = 64,
    parameter int WINDOW_RESET     = 2,
    parameter int SHIFT_RESET      = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [8:0]  phase,

    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [5:0]  band,
    output logic [63:0] fine,
    output logic [3:0]  gain,
    output logic [3:0]  strobe_trim,
    output logic [1:0]  width,
    output logic        inj_en,
    output logic        div_rst,
    output logic        locked
);

    localparam int FRAC = 10;

    logic              rst_local_n;
    logic [1:0]        reset_pipe;

    logic              early_sync;
    logic [8:0]        phase_sync;
    logic [4:0]        phase_count;
    logic              phase_valid;

    logic              start;
    logic              abort;
    logic              start_track;
    logic              auto_restart;
    logic [6+FRAC-1:0] fine_preset;
    logic [9:0]        lock_count;
    logic [5:0]        lock_window;
    logic [3:0]        ftl_shift;

    logic [2:0]        state;
    logic [1:0]        fail_code;
    logic              lock_lost;
    logic              load;
    logic              tracking;
    logic              lock_reached;
    logic              slip;
    logic              rail;

    logic [6+FRAC-1:0] integrator_next;
    logic [6+FRAC-1:0] integrator;
    logic [6:0]        code_next;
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
        .FRAC             (FRAC),
        .BAND_RESET       (BAND_RESET),
        .FINE_RESET       (FINE_RESET),
        .GAIN_RESET       (GAIN_RESET),
        .TRIM_RESET       (TRIM_RESET),
        .WIDTH_RESET      (WIDTH_RESET),
        .LOCK_COUNT_RESET (LOCK_COUNT_RESET),
        .WINDOW_RESET     (WINDOW_RESET),
        .SHIFT_RESET      (SHIFT_RESET)
    ) regs (
        .clk          (clk),
        .rst_n        (rst_local_n),
        .reg_write    (reg_write),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .start        (start),
        .abort        (abort),
        .start_track  (start_track),
        .auto_restart (auto_restart),
        .band_preset  (band),
        .fine_preset  (fine_preset),
        .gain         (gain),
        .strobe_trim  (strobe_trim),
        .width        (width),
        .lock_count   (lock_count),
        .lock_window  (lock_window),
        .ftl_shift    (ftl_shift),
        .state        (state),
        .locked       (locked),
        .fail_code    (fail_code),
        .lock_lost    (lock_lost),
        .fine_code    (code),
        .integrator   (integrator),
        .phase_count  (phase_count),
        .phase_valid  (phase_valid)
    );

    // ------------------------------------------------------------------------
    // Sequencer and lock detector
    // ------------------------------------------------------------------------

    hodpulse_seq seq (
        .clk          (clk),
        .rst_n        (rst_local_n),
        .start        (start),
        .abort        (abort),
        .start_track  (start_track),
        .auto_restart (auto_restart),
        .lock_reached (lock_reached),
        .slip         (slip),
        .rail         (rail),
        .state        (state),
        .fail_code    (fail_code),
        .lock_lost    (lock_lost),
        .load         (load),
        .tracking     (tracking),
        .inj_en       (inj_en),
        .div_rst      (div_rst),
        .locked       (locked)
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
    // Fine path: integrator, modulator, thermometer
    // ------------------------------------------------------------------------

    // The three stages share one clock edge, so early reaches fine two cycles
    // after the synchroniser's first flop samples it.
    hodpulse_ftl #(.FRAC(FRAC), .VALUE_RESET(FINE_RESET)) ftl (
        .clk        (clk),
        .rst_n      (rst_local_n),
        .load       (load),
        .preset     (fine_preset),
        .enable     (tracking),
        .early      (early_sync),
        .shift      (ftl_shift),
        .value_next (integrator_next),
        .value      (integrator)
    );

    hodpulse_sdm #(.FRAC(FRAC)) sdm (
        .clk       (clk),
        .rst_n     (rst_local_n),
        .clear     (load),
        .enable    (tracking),
        .whole     (integrator_next[6+FRAC-1:FRAC]),
        .fraction  (integrator_next[FRAC-1:0]),
        .code_next (code_next)
    );

    hodpulse_thermo #(.RESET_CODE(FINE_RESET >> FRAC)) thermo (
        .clk       (clk),
        .rst_n     (rst_local_n),
        .code_next (code_next),
        .code      (code),
        .fine      (fine)
    );

endmodule
