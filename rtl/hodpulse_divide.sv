// ==============================================================================
// hodpulse_divide.sv        serial restoring divider for the calibrations
// ==============================================================================

module hodpulse_divide #(
    parameter int NUM_WIDTH  = 32,
    parameter int DEN_WIDTH  = 29,
    parameter int QUOT_WIDTH = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [NUM_WIDTH-1:0]  numerator,
    input  logic [DEN_WIDTH-1:0]  denominator,
    output logic [QUOT_WIDTH-1:0] quotient,
    output logic                  overflow,
    output logic                  done
);

    localparam int WIDTH = (NUM_WIDTH > DEN_WIDTH + QUOT_WIDTH) ? NUM_WIDTH : DEN_WIDTH + QUOT_WIDTH;
    localparam int LEFT  = $clog2(QUOT_WIDTH + 1);

    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] divisor;
    logic [WIDTH-1:0] top;
    logic [LEFT-1:0]  left;

    assign top = WIDTH'(denominator) << QUOT_WIDTH;

    // One quotient bit a cycle, most significant first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            overflow  <= 1'b0;
            left      <= '0;
            done      <= 1'b0;
        end else if (start) begin
            remainder <= WIDTH'(numerator);
            divisor   <= top >> 1;
            quotient  <= '0;
            overflow  <= (denominator == '0) || (WIDTH'(numerator) >= top);
            left      <= LEFT'(QUOT_WIDTH);
            done      <= 1'b0;
        end else if (left != '0) begin
            if (remainder >= divisor) begin
                remainder <= remainder - divisor;
                quotient  <= {quotient[QUOT_WIDTH-2:0], 1'b1};
            end else begin
                quotient  <= {quotient[QUOT_WIDTH-2:0], 1'b0};
            end
            divisor <= divisor >> 1;
            left    <= left - 1'b1;
            done    <= (left == LEFT'(1));
        end
    end

endmodule
