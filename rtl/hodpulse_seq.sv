// ==============================================================================
// hodpulse_seq.sv           start-up sequencer, calibrations and loss of lock
// ==============================================================================

module hodpulse_seq #(
    parameter int FRAC        = 10,
    parameter int TRIM_BITS   = 4,
    parameter int BAND_RESET  = 32,
    parameter int GAIN_RESET  = 8,
    parameter int TRIM_RESET  = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,

    // control
    input  logic                   start,
    input  logic                   abort,
    input  logic                   start_track,
    input  logic                   auto_restart,
    input  logic                   calibrate,

    // presets
    input  logic [5:0]             band_preset,
    input  logic [6+FRAC-1:0]      fine_preset,
    input  logic [3:0]             gain_preset,
    input  logic [TRIM_BITS-1:0]   trim_preset,

    // counts and gains
    input  logic [7:0]             settle_cycles,
    input  logic [3:0]             step_settle,
    input  logic [7:0]             gain_cycles,
    input  logic [7:0]             gain_target,
    input  logic [4:0]             gain_offset,
    input  logic [7:0]             band_cycles,
    input  logic [7:0]             final_cycles,
    input  logic [5:0]             band_fine,
    input  logic [3:0]             acquire_shift,
    input  logic [5:0]             acquire_toggles,
    input  logic [3:0]             track_shift,
    input  logic [3:0]             fast_shift,
    input  logic [7:0]             fast_cycles,
    input  logic [3:0]             cal_step,
    input  logic [3:0]             cal_tries,
    input  logic [7:0]             cal_settle,
    input  logic [11:0]            timeout,

    // loop
    input  logic                   early,
    input  logic [4:0]             phase_count,
    input  logic                   phase_valid,
    input  logic [6+FRAC-1:0]      integrator,
    input  logic                   lock_reached,
    input  logic                   slip,
    input  logic                   rail,

    // status
    output logic [3:0]             state,
    output logic [2:0]             fail_code,
    output logic                   lock_lost,
    output logic                   cal_armed,
    output logic                   cal_done,
    output logic signed [15:0]     count,
    output logic [6+FRAC-1:0]      acquire_code,
    output logic signed [15:0]     cal_shift,

    // oscillator and fine path
    output logic [5:0]             band,
    output logic [3:0]             gain,
    output logic [TRIM_BITS-1:0]   strobe_trim,
    output logic                   fine_load,
    output logic [6+FRAC-1:0]      fine_value,
    output logic                   ftl_enable,
    output logic [3:0]             ftl_shift,
    output logic                   kick_enable,
    output logic                   tracking,
    output logic                   inj_en,
    output logic                   div_rst,
    output logic                   locked
);

    // ------------------------------------------------------------------------
    // States, steps and failure codes
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        SETTLE  = 4'd1,
        GAIN    = 4'd2,
        BAND    = 4'd3,
        ALIGN   = 4'd4,
        ACQUIRE = 4'd5,
        TRACK   = 4'd6,
        LOCKED  = 4'd7,
        FAIL    = 4'd8
    } state_t;

    typedef enum logic [3:0] {
        WAIT    = 4'd0,
        COUNT   = 4'd1,
        DECIDE  = 4'd2,
        PRODUCT = 4'd3,
        DIVIDE  = 4'd4,
        MEAN    = 4'd5,
        LOAD    = 4'd6,
        RUN     = 4'd7,
        SLOW    = 4'd8
    } step_t;

    localparam logic [2:0] FAIL_NONE    = 3'd0;
    localparam logic [2:0] FAIL_BAND    = 3'd1;
    localparam logic [2:0] FAIL_GAIN    = 3'd2;
    localparam logic [2:0] FAIL_CAL     = 3'd3;
    localparam logic [2:0] FAIL_TIMEOUT = 3'd4;
    localparam logic [2:0] FAIL_SLIP    = 3'd5;
    localparam logic [2:0] FAIL_RAIL    = 3'd6;

    localparam int WIDTH = 6 + FRAC;
    localparam logic [WIDTH-1:0] FINE_LOW  = '0;
    localparam logic [WIDTH-1:0] FINE_MID  = WIDTH'(32) << FRAC;
    localparam logic [WIDTH-1:0] FINE_HIGH = WIDTH'(63) << FRAC;
    localparam logic [TRIM_BITS-1:0] TRIM_TOP = '1;

    // Shifts below half an LSB end calibration
    localparam int HALF_LSB = 1 << (FRAC - 1);

    // A calibration move keeps the fast gain until early has turned this often
    localparam logic [5:0] CAL_TOGGLES = 6'd4;

    // Divider operands: 32-bit numerator, 29-bit denominator, 8-bit quotient
    localparam int NUM_WIDTH  = 32;
    localparam int DEN_WIDTH  = 29;
    localparam int QUOT_WIDTH = 8;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    state_t                 state_q, state_next;
    step_t                  step, step_next;
    logic [11:0]            timer, timer_next;
    logic [2:0]             fail_next;
    logic                   lost_next;

    logic [5:0]             band_next;
    logic [3:0]             gain_next;
    logic [TRIM_BITS-1:0]   trim_next;

    logic                   check_pass, check_pass_next;
    logic                   high_end, high_end_next;
    logic signed [15:0]     low_count, low_count_next;
    logic signed [15:0]     range, range_next;
    logic signed [15:0]     middle, middle_next;

    logic [2:0]             bit_index, bit_index_next;
    logic [5:0]             decided, decided_next;
    logic                   final_count, final_count_next;
    logic signed [15:0]     error, error_next;
    logic [WIDTH-1:0]       start_code, start_code_next;

    logic [5:0]             toggles, toggles_next;
    logic                   early_last;
    logic [WIDTH+5:0]       sum, sum_next;
    logic [WIDTH-1:0]       acquire_next;

    logic                   armed_next, done_next;
    logic [3:0]             cal_count, cal_count_next;
    logic [TRIM_BITS-1:0]   trim_last, trim_last_next;
    logic signed [15:0]     shift_last, shift_last_next;
    logic signed [15:0]     shift_next;

    logic                   count_clear, count_run;
    logic signed [15:0]     total;

    logic                   divide_start;
    logic [NUM_WIDTH-1:0]   numerator;
    logic [DEN_WIDTH-1:0]   denominator;
    logic [QUOT_WIDTH-1:0]  quotient;
    logic                   overflow;
    logic                   divide_done;

    assign state = state_q;

    // ------------------------------------------------------------------------
    // Frequency count and divider
    // ------------------------------------------------------------------------

    hodpulse_count counter (
        .clk         (clk),
        .rst_n       (rst_n),
        .phase_count (phase_count),
        .phase_valid (phase_valid),
        .clear       (count_clear),
        .run         (count_run),
        .total       (total)
    );

    assign count = total;

    hodpulse_divide #(
        .NUM_WIDTH  (NUM_WIDTH),
        .DEN_WIDTH  (DEN_WIDTH),
        .QUOT_WIDTH (QUOT_WIDTH)
    ) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .quotient    (quotient),
        .overflow    (overflow),
        .done        (divide_done)
    );

    // ------------------------------------------------------------------------
    // Divider operands
    // ------------------------------------------------------------------------

    // GAIN: the range grows as (offset + gain), and the target at band 32 is
    // scaled by the band-32 frequency over 32 x fREF, which the counts give
    // as (128 M + low + high) / 128 M.  BAND: codes from the starting code to
    // the target, from the final count and the fine range read by GAIN.
    // Calibration: the secant through the last two readings.  The products
    // share one multiplier, a step each, and every quotient is rounded.
    logic [16:0]                 gain_scale;
    logic [5:0]                  gain_units;
    logic [12:0]                 range_size;
    logic [12:0]                 error_size;
    logic signed [15:0]          shift_change;
    logic [15:0]                 shift_size;
    logic [15:0]                 change_size;
    logic signed [TRIM_BITS+1:0] trim_change;
    logic [TRIM_BITS:0]          trim_change_size;
    logic                        cal_negative;

    assign gain_scale       = 17'(17'(gain_cycles) * 17'd128 + 17'(signed'(middle)));
    assign gain_units       = 6'(gain_offset) + 6'(gain);
    assign range_size       = 13'(range);
    assign error_size       = error < 0 ? 13'(-error) : 13'(error);
    assign shift_change     = cal_shift - shift_last;
    assign shift_size       = cal_shift < 0 ? 16'(-cal_shift) : 16'(cal_shift);
    assign change_size      = shift_change < 0 ? 16'(-shift_change) : 16'(shift_change);
    assign trim_change      = (TRIM_BITS+2)'(strobe_trim) - (TRIM_BITS+2)'(trim_last);
    assign trim_change_size = trim_change < 0 ? (TRIM_BITS+1)'(-trim_change) : (TRIM_BITS+1)'(trim_change);
    assign cal_negative     = (cal_shift < 0) ^ (shift_change < 0) ^ (trim_change < 0);

    logic [1:0]  operation, operation_next;
    logic [1:0]  last_operation;
    logic [16:0] factor_a;
    logic [16:0] factor_b;
    logic [31:0] product;
    logic [31:0] top, top_next;
    logic [31:0] bottom, bottom_next;

    always_comb begin
        factor_a       = '0;
        factor_b       = '0;
        last_operation = '0;
        case (state_q)
            GAIN: begin
                last_operation = 2'd2;
                case (operation)
                    2'd0:    {factor_a, factor_b} = {17'(gain_units), 17'(gain_target)};
                    2'd1:    {factor_a, factor_b} = {17'(top), gain_scale};
                    default: {factor_a, factor_b} = {17'(gain_cycles), 17'(range_size)};
                endcase
            end
            BAND: begin
                last_operation = 2'd1;
                if (operation == 2'd0)
                    {factor_a, factor_b} = {17'(error_size), 17'(gain_cycles)};
                else
                    {factor_a, factor_b} = {17'(final_cycles), 17'(range_size)};
            end
            LOCKED: {factor_a, factor_b} = {17'(shift_size), 17'(trim_change_size)};
            default: ;
        endcase
    end

    assign product = 32'(factor_a * factor_b);

    always_comb begin
        top_next    = top;
        bottom_next = bottom;
        if (step == PRODUCT)
            case (state_q)
                GAIN:
                    if (operation == 2'd2)
                        bottom_next = product << 7;
                    else
                        top_next = product;
                BAND:
                    if (operation == 2'd0)
                        top_next = (product << 6) - product;
                    else
                        bottom_next = product;
                LOCKED: begin
                    top_next    = product;
                    bottom_next = 32'(change_size);
                end
                default: ;
            endcase
    end

    assign numerator   = NUM_WIDTH'({top, 1'b0} + {1'b0, bottom});
    assign denominator = DEN_WIDTH'({bottom, 1'b0});

    // ------------------------------------------------------------------------
    // Quotients turned into codes
    // ------------------------------------------------------------------------

    logic signed [9:0]           gain_new;
    logic signed [9:0]           gain_move;
    logic                        gain_ok;
    logic signed [9:0]           code_new;
    logic [5:0]                  code_start;
    logic                        code_ok;
    logic signed [TRIM_BITS+9:0] trim_wanted;
    logic [TRIM_BITS-1:0]        trim_clamped;

    assign gain_new  = 10'(quotient) - 10'(gain_offset);
    assign gain_move = gain_new - 10'(gain);
    assign gain_ok   = !overflow && gain_new >= 0 && gain_new <= 15
                     && (!check_pass || (gain_move >= -1 && gain_move <= 1));

    // A fast tank (error above zero) needs more capacitance, so a higher code
    assign code_new = error < 0 ? 10'(band_fine) - 10'(quotient) : 10'(band_fine) + 10'(quotient);
    assign code_ok    = !overflow && code_new >= 0 && code_new <= 63;
    assign code_start = code_new[5:0];

    always_comb begin
        if (overflow)
            trim_wanted = cal_negative ? (TRIM_BITS+10)'(strobe_trim) + (TRIM_BITS+10)'(256)
                                       : (TRIM_BITS+10)'(strobe_trim) - (TRIM_BITS+10)'(256);
        else if (cal_negative)
            trim_wanted = (TRIM_BITS+10)'(strobe_trim) + (TRIM_BITS+10)'(quotient);
        else
            trim_wanted = (TRIM_BITS+10)'(strobe_trim) - (TRIM_BITS+10)'(quotient);

        if (trim_wanted < 0)
            trim_clamped = '0;
        else if (trim_wanted > (TRIM_BITS+10)'(TRIM_TOP))
            trim_clamped = TRIM_TOP;
        else
            trim_clamped = TRIM_BITS'(trim_wanted);
    end

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    logic             loss;
    logic             timed_out;
    logic             calibrating;
    logic             counting;
    logic [7:0]       window;
    logic             divided;
    logic [WIDTH-1:0] mean;

    assign loss        = slip || rail;
    assign timed_out   = (timeout != '0) && (timer >= timeout);
    assign calibrating = calibrate && cal_armed && !cal_done;
    assign counting    = (state_q == GAIN) || (state_q == BAND);
    assign window      = (state_q == GAIN) ? gain_cycles : final_count ? final_cycles : band_cycles;

    // The divider takes its operands on the step's first cycle
    assign divide_start = (step == DIVIDE) && (timer == '0);
    assign divided      = (step == DIVIDE) && (timer != '0) && divide_done;

    always_comb begin
        state_next       = state_q;
        step_next        = step;
        timer_next       = (timer == '1) ? timer : timer + 12'd1;
        fail_next        = fail_code;
        lost_next        = lock_lost;
        band_next        = band;
        gain_next        = gain;
        trim_next        = strobe_trim;
        check_pass_next  = check_pass;
        high_end_next    = high_end;
        low_count_next   = low_count;
        range_next       = range;
        middle_next      = middle;
        bit_index_next   = bit_index;
        decided_next     = decided;
        final_count_next = final_count;
        error_next       = error;
        start_code_next  = start_code;
        toggles_next     = toggles;
        sum_next         = sum;
        acquire_next     = acquire_code;
        armed_next       = cal_armed;
        done_next        = cal_done;
        cal_count_next   = cal_count;
        trim_last_next   = trim_last;
        shift_last_next  = shift_last;
        shift_next       = cal_shift;
        operation_next   = operation;
        count_clear      = 1'b0;
        count_run        = 1'b0;

        // settle and count of GAIN and BAND, the mean of ACQUIRE and of
        // calibration, and the divider's start, alike in every state
        if (counting && step == WAIT && timer == 12'(step_settle) - 12'd1) begin
            step_next  = COUNT;
            timer_next = '0;
        end
        if (counting && step == COUNT) begin
            count_clear = (timer == '0);
            count_run   = (timer != '0);
            if (timer == 12'(window)) begin
                step_next  = DECIDE;
                timer_next = '0;
            end
        end
        if (step == MEAN)
            sum_next = sum + (WIDTH+6)'(integrator);
        mean = WIDTH'(sum_next >> 6);

        case (state_q)

            // presets followed until a start
            IDLE: begin
                band_next = band_preset;
                gain_next = gain_preset;
                trim_next = trim_preset;
                if (start) begin
                    fail_next  = FAIL_NONE;
                    lost_next  = 1'b0;
                    armed_next = 1'b0;
                    done_next  = 1'b0;
                    timer_next = '0;
                    if (start_track) begin
                        // the preset code stands in for ACQUIRE's, and calibration stays disarmed
                        state_next   = TRACK;
                        step_next    = RUN;
                        acquire_next = fine_preset;
                    end else begin
                        state_next = SETTLE;
                        step_next  = WAIT;
                        band_next  = 6'd32;
                    end
                end
            end

            SETTLE:
                if (timer == 12'(settle_cycles) - 12'd1) begin
                    state_next      = GAIN;
                    step_next       = WAIT;
                    timer_next      = '0;
                    check_pass_next = 1'b0;
                    high_end_next   = 1'b0;
                end

            // fine range at band 32, counted at fine 0 and 63
            GAIN:
                case (step)
                    DECIDE: begin
                        timer_next = '0;
                        if (!high_end) begin
                            low_count_next = total;
                            high_end_next  = 1'b1;
                            step_next      = WAIT;
                        end else begin
                            range_next     = low_count - total;
                            middle_next    = low_count + total;
                            step_next      = PRODUCT;
                            operation_next = '0;
                            if (low_count <= total) begin
                                state_next = FAIL;
                                fail_next  = FAIL_GAIN;
                            end
                        end
                    end
                    DIVIDE:
                        if (divided) begin
                            timer_next = '0;
                            if (!gain_ok) begin
                                state_next = FAIL;
                                fail_next  = FAIL_GAIN;
                            end else if (!check_pass) begin
                                gain_next       = 4'(gain_new);
                                check_pass_next = 1'b1;
                                high_end_next   = 1'b0;
                                step_next       = WAIT;
                            end else begin
                                gain_next        = 4'(gain_new);
                                state_next       = BAND;
                                step_next        = WAIT;
                                bit_index_next   = 3'd5;
                                decided_next     = '0;
                                final_count_next = 1'b0;
                                band_next        = 6'd32;
                            end
                        end
                    default: ;
                endcase

            // sign search from the top bit, then one count at the chosen band
            BAND:
                case (step)
                    DECIDE: begin
                        timer_next = '0;
                        step_next  = WAIT;
                        if (final_count) begin
                            error_next     = total;
                            step_next      = PRODUCT;
                            operation_next = '0;
                        end else begin
                            // a tank still at or above 32 x fREF keeps the capacitance
                            if (total >= 0)
                                decided_next = band;
                            if (bit_index == '0) begin
                                final_count_next = 1'b1;
                                band_next        = (total >= 0) ? band : decided;
                            end else begin
                                bit_index_next = bit_index - 3'd1;
                                band_next      = ((total >= 0) ? band : decided) | (6'd1 << (bit_index - 3'd1));
                            end
                        end
                    end
                    DIVIDE:
                        if (divided) begin
                            timer_next = '0;
                            if (!code_ok) begin
                                state_next = FAIL;
                                fail_next  = FAIL_BAND;
                            end else begin
                                start_code_next = WIDTH'(code_start) << FRAC;
                                state_next      = ALIGN;
                                step_next       = WAIT;
                            end
                        end
                    default: ;
                endcase

            // div16 held for two cycles and released on a reference edge
            ALIGN:
                if (timer == 12'd3) begin
                    state_next   = ACQUIRE;
                    step_next    = RUN;
                    timer_next   = '0;
                    toggles_next = '0;
                end

            // bang-bang PLL without injection, then the mean code
            ACQUIRE:
                case (step)
                    RUN: begin
                        if (early != early_last && toggles != 6'h3F)
                            toggles_next = toggles + 6'd1;
                        if (toggles_next >= acquire_toggles) begin
                            step_next  = MEAN;
                            timer_next = '0;
                            sum_next   = '0;
                        end else if (timed_out) begin
                            state_next = FAIL;
                            fail_next  = FAIL_TIMEOUT;
                        end
                    end
                    MEAN:
                        if (timer == 12'd63) begin
                            acquire_next = mean;
                            step_next    = LOAD;
                            timer_next   = '0;
                        end
                    LOAD: begin
                        state_next = TRACK;
                        step_next  = RUN;
                        timer_next = '0;
                        armed_next = 1'b1;
                        done_next  = 1'b0;
                    end
                    default: ;
                endcase

            TRACK:
                if (lock_reached) begin
                    state_next     = LOCKED;
                    step_next      = WAIT;
                    timer_next     = '0;
                    toggles_next   = '0;
                    cal_count_next = '0;
                end else if (timed_out) begin
                    state_next = FAIL;
                    fail_next  = FAIL_TIMEOUT;
                end

            // strobe calibration once on entry, after a real ACQUIRE.  Each move
            // slews at the fast gain until early turns, then settles at TRACK's.
            LOCKED:
                if (calibrating)
                    case (step)
                        WAIT: begin
                            if (early != early_last && toggles != 6'h3F)
                                toggles_next = toggles + 6'd1;
                            if (timer >= 12'(fast_cycles) && toggles >= CAL_TOGGLES) begin
                                step_next  = SLOW;
                                timer_next = '0;
                            end else if (timed_out) begin
                                state_next = FAIL;
                                fail_next  = FAIL_TIMEOUT;
                            end
                        end
                        SLOW:
                            if (timer == 12'(cal_settle) - 12'd1) begin
                                step_next  = MEAN;
                                timer_next = '0;
                                sum_next   = '0;
                            end
                        MEAN:
                            if (timer == 12'd63) begin
                                shift_next = 16'(signed'({1'b0, mean}) - signed'({1'b0, acquire_code}));
                                step_next  = DECIDE;
                                timer_next = '0;
                            end
                        DECIDE: begin
                            timer_next   = '0;
                            toggles_next = '0;
                            step_next    = WAIT;
                            if (cal_shift > -16'(HALF_LSB) && cal_shift < 16'(HALF_LSB)) begin
                                done_next  = 1'b1;
                                armed_next = 1'b0;
                                step_next  = RUN;
                            end else if (cal_count == cal_tries || cal_step == '0) begin
                                state_next = FAIL;
                                fail_next  = FAIL_CAL;
                            end else if (cal_count == '0) begin
                                // first move by a known step, away from the nearer rail
                                trim_last_next  = strobe_trim;
                                shift_last_next = cal_shift;
                                cal_count_next  = cal_count + 4'd1;
                                if ({1'b0, strobe_trim} + (TRIM_BITS+1)'(cal_step) <= (TRIM_BITS+1)'(TRIM_TOP))
                                    trim_next = strobe_trim + TRIM_BITS'(cal_step);
                                else
                                    trim_next = strobe_trim - TRIM_BITS'(cal_step);
                            end else if (shift_change == 0) begin
                                state_next = FAIL;
                                fail_next  = FAIL_CAL;
                            end else begin
                                step_next      = PRODUCT;
                                operation_next = '0;
                            end
                        end
                        DIVIDE:
                            if (divided) begin
                                timer_next = '0;
                                if (trim_clamped == strobe_trim) begin
                                    // the trim wanted lies beyond the rail already reached
                                    state_next = FAIL;
                                    fail_next  = FAIL_CAL;
                                end else begin
                                    trim_last_next  = strobe_trim;
                                    shift_last_next = cal_shift;
                                    trim_next       = trim_clamped;
                                    cal_count_next  = cal_count + 4'd1;
                                    toggles_next    = '0;
                                    step_next       = WAIT;
                                end
                            end
                        default: ;
                    endcase

            FAIL: ;

            default: begin
                state_next = IDLE;
                fail_next  = FAIL_NONE;
            end
        endcase

        // one product a cycle, then the division
        if (step == PRODUCT && (state_q == GAIN || state_q == BAND || state_q == LOCKED)) begin
            timer_next     = '0;
            operation_next = operation + 2'd1;
            if (operation == last_operation)
                step_next = DIVIDE;
        end

        // loss of lock in TRACK or LOCKED
        if ((state_q == TRACK || state_q == LOCKED) && loss) begin
            lost_next  = 1'b1;
            timer_next = '0;
            if (auto_restart) begin
                state_next      = GAIN;
                step_next       = WAIT;
                band_next       = 6'd32;
                check_pass_next = 1'b0;
                high_end_next   = 1'b0;
            end else begin
                state_next = FAIL;
                fail_next  = slip ? FAIL_SLIP : FAIL_RAIL;
            end
        end

        if (abort) begin
            state_next = IDLE;
            step_next  = WAIT;
            fail_next  = FAIL_NONE;
        end
    end

    // ------------------------------------------------------------------------
    // State and registered outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q      <= IDLE;
            step         <= WAIT;
            timer        <= '0;
            operation    <= '0;
            top          <= '0;
            bottom       <= '0;
            fail_code    <= FAIL_NONE;
            lock_lost    <= 1'b0;
            band         <= 6'(BAND_RESET);
            gain         <= 4'(GAIN_RESET);
            strobe_trim  <= TRIM_BITS'(TRIM_RESET);
            check_pass   <= 1'b0;
            high_end     <= 1'b0;
            low_count    <= '0;
            range        <= '0;
            middle       <= '0;
            bit_index    <= '0;
            decided      <= '0;
            final_count  <= 1'b0;
            error        <= '0;
            start_code   <= FINE_MID;
            toggles      <= '0;
            early_last   <= 1'b0;
            sum          <= '0;
            acquire_code <= FINE_MID;
            cal_armed    <= 1'b0;
            cal_done     <= 1'b0;
            cal_count    <= '0;
            trim_last    <= '0;
            shift_last   <= '0;
            cal_shift    <= '0;
            inj_en       <= 1'b0;
            div_rst      <= 1'b1;
            locked       <= 1'b0;
        end else begin
            state_q      <= state_next;
            step         <= step_next;
            timer        <= timer_next;
            operation    <= operation_next;
            top          <= top_next;
            bottom       <= bottom_next;
            fail_code    <= fail_next;
            lock_lost    <= lost_next;
            band         <= band_next;
            gain         <= gain_next;
            strobe_trim  <= trim_next;
            check_pass   <= check_pass_next;
            high_end     <= high_end_next;
            low_count    <= low_count_next;
            range        <= range_next;
            middle       <= middle_next;
            bit_index    <= bit_index_next;
            decided      <= decided_next;
            final_count  <= final_count_next;
            error        <= error_next;
            start_code   <= start_code_next;
            toggles      <= toggles_next;
            early_last   <= early;
            sum          <= sum_next;
            acquire_code <= acquire_next;
            cal_armed    <= armed_next;
            cal_done     <= done_next;
            cal_count    <= cal_count_next;
            trim_last    <= trim_last_next;
            shift_last   <= shift_last_next;
            cal_shift    <= shift_next;
            inj_en       <= (state_next == TRACK) || (state_next == LOCKED);
            div_rst      <= (state_next == IDLE) || (state_next == FAIL)
                         || (state_next == ALIGN && timer_next < 12'd2);
            locked       <= (state_next == LOCKED);
        end
    end

    // ------------------------------------------------------------------------
    // Fine path control
    // ------------------------------------------------------------------------

    // The integrator holds a loaded code outside the tracking states and
    // freezes in FAIL
    always_comb begin
        fine_load  = 1'b1;
        fine_value = FINE_MID;
        case (state_q)
            IDLE:    fine_value = fine_preset;
            GAIN:    fine_value = high_end ? FINE_HIGH : FINE_LOW;
            BAND:    fine_value = WIDTH'(band_fine) << FRAC;
            ALIGN:   fine_value = start_code;
            ACQUIRE: begin
                fine_load  = (step == LOAD);
                fine_value = acquire_code;
            end
            TRACK, LOCKED, FAIL: fine_load = 1'b0;
            default: ;
        endcase
    end

    assign tracking    = (state_q == TRACK) || (state_q == LOCKED);
    assign ftl_enable  = tracking || (state_q == ACQUIRE && step != LOAD);
    assign kick_enable = (state_q == ACQUIRE) && (step != LOAD);

    // TRACK and every calibration move start at the fast gain
    always_comb begin
        ftl_shift = track_shift;
        if (state_q == ACQUIRE)
            ftl_shift = acquire_shift;
        else if (state_q == TRACK && timer < 12'(fast_cycles))
            ftl_shift = fast_shift;
        else if (state_q == LOCKED && calibrating && step == WAIT)
            ftl_shift = fast_shift;
    end

endmodule
