// ==============================================================================
// cosim_start_test.sv       start-up writes of the co-simulation wrapper
// ==============================================================================

`timescale 1ns / 1ps

module cosim_start_test;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic [0:5]  out_band;
    logic [0:31] out_fine_low;
    logic [0:31] out_fine_high;
    logic [0:12] out_control;

    int errors      = 0;
    int cycle       = 0;
    int track_cycle = -1;

    // Johnson state 6 with d2 high, listed phase0 first
    hodpulse_cosim dut (
        .in_bits       ({clk, rst_n, early, 9'b111111001}),
        .out_band      (out_band),
        .out_fine_low  (out_fine_low),
        .out_fine_high (out_fine_high),
        .out_control   (out_control)
    );

    always #8 clk = ~clk;

    task automatic expect_equal(input string name, input int got, input int want);
        if (got != want) begin
            errors++;
            $display("error: %s is %0d, expected %0d", name, got, want);
        end
    endtask

    // Early alternates so that the code stays near the preset
    always @(negedge clk)
        early <= ~early;

    // An edge samples the state from before it, so TRACK is dated to the edge
    // before the first one that sees it
    always @(posedge clk) begin
        if (rst_n) begin
            cycle <= cycle + 1;
            if (track_cycle < 0 && dut.logic_top.state == 4'd6)
                track_cycle <= cycle;
        end
    end

    initial begin
        #20 rst_n = 1'b1;
        wait (track_cycle >= 0 || cycle > 40);
        @(negedge clk);

        expect_equal("band", dut.band, `PRESET_BAND);
        expect_equal("gain", dut.gain, `PRESET_GAIN);
        expect_equal("strobe_trim", dut.strobe_trim, `PRESET_TRIM);
        expect_equal("width", dut.width, `PRESET_WIDTH);
        expect_equal("inj_en", out_control[10], 1);
        expect_equal("div_rst", out_control[11], 0);
        expect_equal("lock count", dut.logic_top.lock_count, `LOCK_COUNT);
        expect_equal("shift at start", dut.logic_top.ftl_shift, `FTL_SHIFT);
        expect_equal("fast cycles", dut.logic_top.fast_cycles, 0);
        expect_equal("fine preset", dut.logic_top.fine_preset, (`PRESET_FINE << 10) + `PRESET_FRAC);
        for (int k = 0; k < 6; k++)
            expect_equal($sformatf("band%0d node", k), out_band[k], (`PRESET_BAND >> k) & 1);

        repeat (`LATE_CYCLE + 4) @(negedge clk);
        expect_equal("shift late", dut.logic_top.ftl_shift, `FTL_SHIFT_LATE);
        expect_equal("calibration armed", dut.logic_top.cal_armed, 0);

        $display("cosim_start track_cycle %0d errors %0d", track_cycle, errors);
        if (track_cycle < 0 || track_cycle > `TRACK_BY)
            $fatal(1, "TRACK entered at cycle %0d, expected by %0d", track_cycle, `TRACK_BY);
        if (errors != 0)
            $fatal(1, "cosim start test failed with %0d errors", errors);
        $finish;
    end

endmodule
