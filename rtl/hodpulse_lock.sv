// ==============================================================================
// hodpulse_lock.sv          lock count, phase slip and rail detection
// ==============================================================================

module hodpulse_lock #(
    parameter int SETTLE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic [5:0] whole,
    input  logic [4:0] phase_count,
    input  logic       phase_valid,
    input  logic [9:0] lock_count,
    input  logic [5:0] lock_window,
    output logic       lock_reached,
    output logic       slip,
    output logic       rail
);

    logic [2:0] settle;
    logic       armed;
    logic [5:0] code_ref;
    logic [4:0] phase_ref;
    logic       phase_ref_valid;
    logic [9:0] count;
    logic [1:0] far_run;
    logic [7:0] rail_run;

    logic [5:0] code_distance;
    logic [4:0] phase_offset;
    logic       in_window;
    logic       far;
    logic       at_rail;

    // ------------------------------------------------------------------------
    // Comparisons
    // ------------------------------------------------------------------------

    assign code_distance = (whole >= code_ref) ? whole - code_ref : code_ref - whole;
    assign in_window     = (code_distance <= lock_window);

    // Phase distance is taken modulo 32, so 31 and 0 are one count apart
    assign phase_offset = phase_count - phase_ref;
    assign far = !phase_valid || !phase_ref_valid
               || ((phase_offset > 5'd1) && (phase_offset < 5'd31));

    assign at_rail = (whole == 6'd0) || (whole == 6'd63);

    assign lock_reached = armed && in_window && !slip && (11'(count) + 11'd1 >= 11'(lock_count));
    assign slip         = armed && far && (far_run == 2'd3);
    assign rail         = active && at_rail && (rail_run == 8'd255);

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------

    // The reference phase is taken SETTLE cycles into TRACK, once the divider
    // has left reset on a reference edge and its code has crossed the synchroniser.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle          <= '0;
            armed           <= 1'b0;
            code_ref        <= '0;
            phase_ref       <= '0;
            phase_ref_valid <= 1'b0;
            count           <= '0;
            far_run         <= '0;
        end else if (!active) begin
            settle          <= '0;
            armed           <= 1'b0;
            count           <= '0;
            far_run         <= '0;
        end else if (!armed) begin
            settle <= settle + 3'd1;
            if (settle == 3'(SETTLE - 1)) begin
                armed           <= 1'b1;
                code_ref        <= whole;
                phase_ref       <= phase_count;
                phase_ref_valid <= phase_valid;
                count           <= '0;
            end
        end else begin
            if (!in_window) begin
                code_ref <= whole;
                count    <= '0;
            end else if (count != 10'h3FF) begin
                count <= count + 10'd1;
            end
            far_run <= !far ? 2'd0 : (far_run == 2'd3) ? 2'd3 : far_run + 2'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rail_run <= '0;
        else if (!active || !at_rail)
            rail_run <= '0;
        else if (rail_run != 8'd255)
            rail_run <= rail_run + 8'd1;
    end

endmodule
