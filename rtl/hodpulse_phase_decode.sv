// ==============================================================================
// hodpulse_phase_decode.sv  Johnson and divide-by-2 bits to a count
// ==============================================================================

module hodpulse_phase_decode (
    input  logic [8:0] phase,
    output logic [4:0] count,
    output logic       valid
);

    logic [7:0] johnson;
    logic       d2;
    logic [3:0] state;

    assign johnson = phase[7:0];
    assign d2      = phase[8];

    // State s holds s ones from bit 0 up to s = 8, after which zeros fill from bit 0
    always_comb begin
        state = '0;
        valid = 1'b0;
        for (int s = 0; s <= 8; s++) begin
            if (johnson == 8'((16'd1 << s) - 16'd1)) begin
                state = 4'(s);
                valid = 1'b1;
            end
        end
        for (int s = 9; s <= 15; s++) begin
            if (johnson == 8'(16'h00FF << (s - 8))) begin
                state = 4'(s);
                valid = 1'b1;
            end
        end
    end

    // d2 is high in the first half of each Johnson state, since the counter steps on its rising edge
    assign count = {state, ~d2};

endmodule
