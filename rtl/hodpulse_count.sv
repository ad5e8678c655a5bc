// ==============================================================================
// hodpulse_count.sv         frequency count from the divider phase code
// ==============================================================================

module hodpulse_count (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4:0]         phase_count,
    input  logic               phase_valid,
    input  logic               clear,
    input  logic               run,
    output logic signed [15:0] total
);

    logic [4:0] last;
    logic       last_valid;
    logic [4:0] difference;

    // The count wraps every 32 tank cycles and a logic cycle holds 64 at
    // 32 x fREF, so the wrapped difference is the tank's excess over it.
    assign difference = phase_count - last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last       <= '0;
            last_valid <= 1'b0;
            total      <= '0;
        end else begin
            if (phase_valid) begin
                last       <= phase_count;
                last_valid <= 1'b1;
            end
            if (clear)
                total <= '0;
            else if (run && phase_valid && last_valid)
                total <= total + 16'(signed'(difference));
        end
    end

endmodule
