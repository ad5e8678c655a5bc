// ==============================================================================
// hodpulse_cosim.sv         hodpulse_logic with start-up writes for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Presets, set with -D at compile time
// ------------------------------------------------------------------------------

`ifndef PRESET_BAND
`define PRESET_BAND  32
`endif
`ifndef PRESET_FINE
`define PRESET_FINE  32
`endif
`ifndef PRESET_FRAC
`define PRESET_FRAC  0
`endif
`ifndef PRESET_GAIN
`define PRESET_GAIN  8
`endif
`ifndef PRESET_TRIM
`define PRESET_TRIM  8
`endif
`ifndef PRESET_WIDTH
`define PRESET_WIDTH 0
`endif
`ifndef LOCK_COUNT
`define LOCK_COUNT   64
`endif
`ifndef FTL_SHIFT
`define FTL_SHIFT    5
`endif
`ifndef FAST_SHIFT
`define FAST_SHIFT   2
`endif
`ifndef FAST_CYCLES
`define FAST_CYCLES  0
`endif
`ifndef AUTO_RESTART
`define AUTO_RESTART 0
`endif
`ifndef LATE_CYCLE
`define LATE_CYCLE   0
`endif

// ngspice connects the node lists of the instance to the ports in order of
// declaration, first node to the left-most bit of each port. Icarus hands a
// port over as one 32-bit word, so the outputs are split into ports of 32
// bits or fewer, in the same node order as one flat list.
//
//   port          bits     node    signal
//   in_bits       0        1       clk_logic
//                 1        2       rst_n
//                 2        3       early
//                 3..11    4-12    phase0..phase8
//   out_band      0..5     1-6     band0..band5
//   out_fine_low  0..31    7-38    fine0..fine31
//   out_fine_high 0..31    39-70   fine32..fine63
//   out_control   0..3     71-74   gain0..gain3
//                 4..7     75-78   strobe_trim0..strobe_trim3
//                 8..9     79-80   width0..width1
//                 10       81      inj_en
//                 11       82      div_rst
//                 12       83      locked

module hodpulse_cosim (
    input  logic [0:11] in_bits,
    output logic [0:5]  out_band,
    output logic [0:31] out_fine_low,
    output logic [0:31] out_fine_high,
    output logic [0:12] out_control
);

    logic        clk;
    logic        rst_n;
    logic        early;
    logic [8:0]  phase;

    logic        reg_write;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;

    logic [5:0]  band;
    logic [63:0] fine;
    logic [3:0]  gain;
    logic [3:0]  strobe_trim;
    logic [1:0]  width;
    logic        inj_en;
    logic        div_rst;
    logic        locked;

    logic [15:0] cycle;

    assign clk   = in_bits[0];
    assign rst_n = in_bits[1];
    assign early = in_bits[2];
    for (genvar k = 0; k < 9; k++) begin : g_phase
        assign phase[k] = in_bits[3 + k];
    end

    for (genvar k = 0; k < 6; k++) begin : g_band
        assign out_band[k] = band[k];
    end
    for (genvar k = 0; k < 32; k++) begin : g_fine
        assign out_fine_low[k]  = fine[k];
        assign out_fine_high[k] = fine[32 + k];
    end
    for (genvar k = 0; k < 4; k++) begin : g_gain_trim
        assign out_control[k]     = gain[k];
        assign out_control[4 + k] = strobe_trim[k];
    end
    assign out_control[8]  = width[0];
    assign out_control[9]  = width[1];
    assign out_control[10] = inj_en;
    assign out_control[11] = div_rst;
    assign out_control[12] = locked;

    // ------------------------------------------------------------------------
    // Logic and start-up writes
    // ------------------------------------------------------------------------

    // FAST_CONFIG makes the presets the register reset values, so that only
    // the start is written and TRACK begins about four cycles after reset.
`ifdef FAST_CONFIG
    localparam int FIRST_WRITE = 2;
    localparam int START_WRITE = 2;

    hodpulse_logic #(
        .BAND_RESET        (`PRESET_BAND),
        .FINE_RESET        ((`PRESET_FINE << 10) + `PRESET_FRAC),
        .GAIN_RESET        (`PRESET_GAIN),
        .TRIM_RESET        (`PRESET_TRIM),
        .WIDTH_RESET       (`PRESET_WIDTH),
        .LOCK_COUNT_RESET  (`LOCK_COUNT),
        .SHIFT_RESET       (`FTL_SHIFT),
        .FAST_SHIFT_RESET  (`FAST_SHIFT),
        .FAST_CYCLES_RESET (`FAST_CYCLES)
    ) logic_top (.*);
`else
    localparam int FIRST_WRITE = 4;
    localparam int START_WRITE = 11;

    hodpulse_logic logic_top (.*);
`endif

    // Writes are driven on the falling edge from the second cycle after
    // rst_n rises, because the logic's own reset release takes two.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= '0;
            reg_write <= 1'b0;
            reg_addr  <= 5'h00;
            reg_wdata <= 16'h0;
        end else begin
            if (cycle != 16'hFFFF)
                cycle <= cycle + 16'd1;
            reg_write <= 1'b0;
            if (START_WRITE > FIRST_WRITE) begin
                reg_write <= (cycle >= 16'(FIRST_WRITE)) && (cycle < 16'(START_WRITE));
                case (cycle - 16'(FIRST_WRITE))
                    16'd0:   {reg_addr, reg_wdata} <= {5'h01, 16'(`PRESET_BAND)};
                    16'd1:   {reg_addr, reg_wdata} <= {5'h02, 6'(`PRESET_FINE), 10'(`PRESET_FRAC)};
                    16'd2:   {reg_addr, reg_wdata} <= {5'h03, 16'(`PRESET_GAIN)};
                    16'd3:   {reg_addr, reg_wdata} <= {5'h04, 16'(`PRESET_TRIM)};
                    16'd4:   {reg_addr, reg_wdata} <= {5'h05, 16'(`PRESET_WIDTH)};
                    16'd5:   {reg_addr, reg_wdata} <= {5'h06, 16'(`LOCK_COUNT)};
                    16'd6:   {reg_addr, reg_wdata} <= {5'h08, 8'(`FAST_CYCLES), 4'(`FAST_SHIFT),
                                                       4'(`FTL_SHIFT)};
                    default: ;
                endcase
            end
            if (cycle == 16'(START_WRITE)) begin
                reg_write <= 1'b1;
                {reg_addr, reg_wdata} <= {5'h00, 16'(3 | (`AUTO_RESTART << 2))};
            end
`ifdef FTL_SHIFT_LATE
            if (cycle == 16'(START_WRITE + 1 + `LATE_CYCLE)) begin
                reg_write <= 1'b1;
                {reg_addr, reg_wdata} <= {5'h08, 16'(`FTL_SHIFT_LATE)};
            end
`endif
        end
    end

endmodule
