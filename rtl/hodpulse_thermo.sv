// ==============================================================================
// hodpulse_thermo.sv        registered thermometer decoder of the fine code
// ==============================================================================

module hodpulse_thermo #(
    parameter int RESET_CODE = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  code_next,
    output logic [6:0]  code,
    output logic [63:0] fine
);

    logic [63:0] fine_next;

    always_comb begin
        for (int k = 0; k < 64; k++)
            fine_next[k] = (7'(k) < code_next);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 7'(RESET_CODE);
            for (int k = 0; k < 64; k++)
                fine[k] <= (k < RESET_CODE);
        end else begin
            code <= code_next;
            fine <= fine_next;
        end
    end

endmodule
