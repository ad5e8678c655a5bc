// ==============================================================================
// hodpulse_sdm.sv           first-order sigma-delta of the fine fraction
// ==============================================================================

module hodpulse_sdm #(
    parameter int FRAC = 10
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            clear,
    input  logic            enable,
    input  logic [5:0]      whole,
    input  logic [FRAC-1:0] fraction,
    output logic [6:0]      code_next
);

    logic [FRAC-1:0] residue;
    logic [FRAC:0]   sum;

    assign sum       = {1'b0, residue} + {1'b0, fraction};
    assign code_next = {1'b0, whole} + 7'(enable & sum[FRAC]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            residue <= '0;
        else if (clear)
            residue <= '0;
        else if (enable)
            residue <= sum[FRAC-1:0];
    end

endmodule
