// ==============================================================================
// reset_test.sv             unknown-output check of hodpulse_logic after reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_test;

    logic        clk = 1'b0;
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

    int unknown_bits = 0;
    int checks       = 0;

    hodpulse_logic dut (.*);

    always #8 clk = ~clk;

    // Count unknown bits over every output, every register address included
    task automatic check(input string when);
        logic [97:0] outputs;
        for (int addr = 0; addr < 32; addr++) begin
            reg_addr = 5'(addr);
            #0.1;
            outputs = {reg_rdata, band, fine, gain, strobe_trim, width, inj_en, div_rst, locked};
            checks++;
            for (int k = 0; k < $bits(outputs); k++) begin
                if ($isunknown(outputs[k])) begin
                    unknown_bits++;
                    $display("unknown output bit %0d at address %0d %s", k, addr, when);
                end
            end
        end
        reg_addr = 5'd0;
    endtask

    // The analog inputs stay unknown through reset, as they can at power-up,
    // and settle to the divider's reset state when reset is released
    initial begin
        rst_n     = 1'b0;
        early     = 1'bx;
        phase     = 'x;
        reg_write = 1'b0;
        reg_addr  = 5'd0;
        reg_wdata = 16'd0;

        #1;
        check("at reset assertion");
        repeat (4) @(negedge clk);
        check("in reset");
        rst_n = 1'b1;
        early = 1'b0;
        phase = 9'h100;
        repeat (20) @(negedge clk);
        check("20 cycles after release");

        $display("unknown_outputs %0d", unknown_bits);
        $display("checks %0d", checks);
        if (unknown_bits != 0)
            $fatal(1, "reset test failed: %0d unknown output bits", unknown_bits);
        $finish;
    end

endmodule
