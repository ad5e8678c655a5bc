// ==============================================================================
// hodpulse_seq.sv           start-up sequencer, first cut from TRACK
// ==============================================================================

module hodpulse_seq #(
    parameter int RESTART_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       start_track,
    input  logic       auto_restart,
    input  logic       lock_reached,
    input  logic       slip,
    input  logic       rail,
    output logic [2:0] state,
    output logic [1:0] fail_code,
    output logic       lock_lost,
    output logic       load,
    output logic       tracking,
    output logic       inj_en,
    output logic       div_rst,
    output logic       locked
);

    // ------------------------------------------------------------------------
    // States and failure codes
    // ------------------------------------------------------------------------

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] RESTART = 3'd1;
    localparam logic [2:0] TRACK   = 3'd2;
    localparam logic [2:0] LOCKED  = 3'd3;
    localparam logic [2:0] FAIL    = 3'd7;

    localparam logic [1:0] FAIL_NONE      = 2'd0;
    localparam logic [1:0] FAIL_NOT_BUILT = 2'd1;
    localparam logic [1:0] FAIL_SLIP      = 2'd2;
    localparam logic [1:0] FAIL_RAIL      = 2'd3;

    logic [2:0] state_next;
    logic [1:0] fail_next;
    logic [2:0] wait_count;
    logic       loss;

    assign loss = slip || rail;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_next = state;
        fail_next  = fail_code;
        case (state)
            IDLE:
                if (start) begin
                    state_next = start_track ? TRACK : FAIL;
                    fail_next  = start_track ? FAIL_NONE : FAIL_NOT_BUILT;
                end
            RESTART:
                if (wait_count == 3'(RESTART_CYCLES - 1)) begin
                    state_next = start_track ? TRACK : FAIL;
                    fail_next  = start_track ? FAIL_NONE : FAIL_NOT_BUILT;
                end
            TRACK, LOCKED:
                if (loss) begin
                    state_next = auto_restart ? RESTART : FAIL;
                    fail_next  = auto_restart ? FAIL_NONE : (slip ? FAIL_SLIP : FAIL_RAIL);
                end else if (state == TRACK && lock_reached) begin
                    state_next = LOCKED;
                end
            FAIL: ;
            default: begin
                state_next = IDLE;
                fail_next  = FAIL_NONE;
            end
        endcase
        if (abort) begin
            state_next = IDLE;
            fail_next  = FAIL_NONE;
        end
    end

    // ------------------------------------------------------------------------
    // State and registered outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            fail_code  <= FAIL_NONE;
            lock_lost  <= 1'b0;
            wait_count <= '0;
            inj_en     <= 1'b0;
            div_rst    <= 1'b1;
            locked     <= 1'b0;
        end else begin
            state      <= state_next;
            fail_code  <= fail_next;
            wait_count <= (state == RESTART && state_next == RESTART) ? wait_count + 3'd1 : '0;
            if (state == IDLE && start)
                lock_lost <= 1'b0;
            else if ((state == TRACK || state == LOCKED) && loss)
                lock_lost <= 1'b1;
            inj_en  <= (state_next == TRACK) || (state_next == LOCKED);
            div_rst <= !((state_next == TRACK) || (state_next == LOCKED));
            locked  <= (state_next == LOCKED);
        end
    end

    // The integrator holds the preset until tracking starts and freezes in FAIL
    assign load     = (state == IDLE) || (state == RESTART);
    assign tracking = (state == TRACK) || (state == LOCKED);

endmodule
