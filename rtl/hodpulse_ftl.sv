// ==============================================================================
// hodpulse_ftl.sv           frequency-tracking integrator with fractional bits
// ==============================================================================

module hodpulse_ftl #(
    parameter int FRAC        = 10,
    parameter int VALUE_RESET = 32 << 10
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic [6+FRAC-1:0] preset,
    input  logic              enable,
    input  logic              early,
    input  logic [3:0]        shift,
    output logic [6+FRAC-1:0] value_next,
    output logic [6+FRAC-1:0] value
);

    localparam int          WIDTH = 6 + FRAC;
    localparam [WIDTH-1:0]  TOP   = '1;

    logic [WIDTH-1:0] step;
    logic [WIDTH-1:0] raised;
    logic             overflow;

    // Shifts above FRAC are clamped to the smallest step
    always_comb begin
        if (shift >= 4'(FRAC))
            step = WIDTH'(1);
        else
            step = WIDTH'(1) << (FRAC - int'(shift));
    end

    assign {overflow, raised} = {1'b0, value} + {1'b0, step};

    // Next value, saturating at both rails
    always_comb begin
        if (load)
            value_next = preset;
        else if (!enable)
            value_next = value;
        else if (early)
            value_next = overflow ? TOP : raised;
        else
            value_next = (value < step) ? '0 : value - step;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            value <= WIDTH'(VALUE_RESET);
        else
            value <= value_next;
    end

endmodule
