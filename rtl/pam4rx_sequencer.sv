// Threshold training sequencer: trim, coarse search, PRBS lock and centring of the six slicers.
`default_nettype none

module pam4rx_sequencer #(
    parameter int WINDOW           = 16,    // word clocks counted per step
    parameter int SETTLE           = 8,     // word clocks after a code change
    parameter int TRY_WORDS        = 16,    // words per form without lock
    parameter int TRIM_TIMEOUT     = 3200,
    parameter int COARSE_TIMEOUT   = 5000,
    parameter int LOCK_TIMEOUT     = 600,
    parameter int CENTRING_TIMEOUT = 8500,
    parameter int COUNT_DELAY      = 6,     // logic delay from a code to its first counted word
    parameter int ERROR_DELAY      = 8      // the same for counted errors
) (
    input  wire logic             clk,
    input  wire logic             reset,
    input  wire logic             freeze,
    input  wire logic [63:0]      i_msb,
    input  wire logic [63:0]      i_lsb,
    input  wire logic [63:0]      q_msb,
    input  wire logic [63:0]      q_lsb,
    input  wire logic [255:0]     error_bits,
    input  wire logic [255:0]     decoded,          // the checker's input, a clock ahead of error_bits
    input  wire logic             locked,
    input  wire logic             code_write,
    input  wire logic [2:0]       code_write_index,
    input  wire logic [6:0]       code_write_value,
    output logic                  hunt,
    output logic      [1:0]       form,
    output logic      [3:0]       stage,
    output logic      [3:0]       flags,    // centring, lock, coarse, trim
    output logic      [5:0][6:0]  codes     // two's complement, in slicer order
);

    // STAGES AND STEPS
    localparam logic [3:0] START = 4'd0, TRIM = 4'd1, COARSE = 4'd2, LOCK = 4'd3, CENTRING = 4'd4,
                           DONE = 4'd5, FAILED = 4'd6;
    localparam logic [2:0] PLAN = 3'd0, APPLY = 3'd1, SETTLING = 3'd2, COUNTING = 3'd3, DECIDE = 3'd4,
                           PREPARE = 3'd5;
    localparam logic [1:0] LOW = 2'd0, MID = 2'd1, HIGH = 2'd2;

    localparam int TRIM_FLAG = 0, COARSE_FLAG = 1, LOCK_FLAG = 2, CENTRING_FLAG = 3;

    // COUNT LIMITS
    localparam int SYMBOLS     = 64 * WINDOW;
    localparam int SUM_BITS    = $clog2(SYMBOLS + 1);
    localparam int HALF        = SYMBOLS / 2;
    localparam int MID_TOP     = 52 * SYMBOLS / 100;
    localparam int MID_BOTTOM  = (48 * SYMBOLS + 99) / 100;
    localparam int HIGH_TOP    = 27 * SYMBOLS / 100;
    localparam int HIGH_BOTTOM = (23 * SYMBOLS + 99) / 100;
    localparam int LOW_TOP     = 77 * SYMBOLS / 100;
    localparam int LOW_BOTTOM  = (73 * SYMBOLS + 99) / 100;

    // COUNTER WIDTHS
    function automatic int larger(input int first, input int second);
        return (first > second) ? first : second;
    endfunction

    localparam int STEP_BITS  = $clog2(larger(SETTLE + larger(COUNT_DELAY, ERROR_DELAY), larger(WINDOW, TRY_WORDS)) + 1);
    localparam int TIMER_BITS = $clog2(larger(larger(TRIM_TIMEOUT, COARSE_TIMEOUT), larger(LOCK_TIMEOUT, CENTRING_TIMEOUT)) + 1);

    // STATE
    logic [2:0]            step;
    logic [2:0]            position;        // place in the stage order, or the form in lock
    logic [2:0]            slicer;
    logic [2:0]            part;
    logic [STEP_BITS-1:0]  step_count;
    logic [SUM_BITS-1:0]   sum;
    logic [6:0]            probe;
    logic signed [7:0]     low_code;        // bisection bounds, -64 and +64 stand outside the range
    logic signed [7:0]     high_code;
    logic [SUM_BITS-1:0]   low_count;
    logic [SUM_BITS-1:0]   high_count;
    logic signed [7:0]     first_code;
    logic signed [7:0]     upper_code;
    logic                  upper_beyond;    // no upper error edge within the DAC
    logic signed [7:0]     inner_code;      // inner error edge of an outer eye
    logic                  far_high;        // the far edge of that eye is the upper one
    logic [6:0]            centre;
    logic [5:0][6:0]       trim_codes;
    logic [TIMER_BITS-1:0] timer;
    logic [3:0]            timer_stage;

    // SLICER UNDER SEARCH
    // Slicers are numbered i_low, i_mid, i_high, q_low, q_mid, q_high. The slicer is kept in a
    // register beside position, to keep the order decode out of the decision paths.
    function automatic logic [2:0] search_order(input logic trim_order, input logic [2:0] place);
        case (place)
            3'd0:    return 3'd1;
            3'd1:    return 3'd4;
            3'd2:    return trim_order ? 3'd0 : 3'd2;
            3'd3:    return trim_order ? 3'd2 : 3'd5;
            3'd4:    return trim_order ? 3'd3 : 3'd0;
            default: return trim_order ? 3'd5 : 3'd3;
        endcase
    endfunction

    wire       phase_q = slicer >= 3'd3;
    wire [1:0] role    = phase_q ? 2'(slicer - 3'd3) : 2'(slicer);

    // COUNT SELECT
    // The kind of count is registered to keep the stage decode out of the popcount path. It
    // changes with the slicer, many clocks ahead of the window.
    localparam logic [3:0] COUNT_NONE = 4'd0, COUNT_MSB = 4'd1, COUNT_LSB = 4'd2, COUNT_LSB_ZEROS = 4'd3,
                           COUNT_HIGH = 4'd4, COUNT_LOW = 4'd5, COUNT_MSB_ERRORS = 4'd6, COUNT_LSB_ERRORS = 4'd7,
                           COUNT_MIDDLE_HIGH = 4'd8, COUNT_MIDDLE_LOW = 4'd9;

    // Centring parts
    localparam logic [2:0] UPPER_EDGE = 3'd1, LOWER_EDGE = 3'd2, FINAL = 3'd3, MIDDLE_UPPER = 3'd4,
                           MIDDLE_LOWER = 3'd5;

    logic [3:0] kind;

    always_comb
        case (stage)
            TRIM:
                case (role)
                    MID:     kind = COUNT_MSB;
                    LOW:     kind = COUNT_LSB;          // high slicer parked at +63
                    default: kind = COUNT_LSB_ZEROS;    // low slicer parked at -63
                endcase
            COARSE:
                case (role)
                    MID:     kind = COUNT_MSB;
                    LOW:     kind = COUNT_LOW;
                    default: kind = COUNT_HIGH;
                endcase
            CENTRING:
                if (role == MID)
                    kind = COUNT_MSB_ERRORS;
                else if (part == MIDDLE_UPPER || part == MIDDLE_LOWER)
                    kind = (role == HIGH) ? COUNT_MIDDLE_HIGH : COUNT_MIDDLE_LOW;
                else
                    kind = COUNT_LSB_ERRORS;
            default:
                kind = COUNT_NONE;
        endcase

    logic [3:0] count_kind;
    logic       count_q;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            count_kind <= COUNT_NONE;
            count_q    <= 1'b0;
        end else begin
            count_kind <= kind;
            count_q    <= phase_q;
        end

    wire [63:0] msb = count_q ? q_msb : i_msb;
    wire [63:0] lsb = count_q ? q_lsb : i_lsb;

    logic [63:0] error_msb;
    logic [63:0] error_lsb;

    always_comb
        for (int k = 0; k < 64; k++) begin
            error_msb[k] = count_q ? error_bits[4 * k]     : error_bits[4 * k + 2];
            error_lsb[k] = count_q ? error_bits[4 * k + 1] : error_bits[4 * k + 3];
        end

    // REFERENCE
    // The checker's errors are a clock behind its decoded input, so the decoded bits of the
    // counted phase are held for a clock, and the reference is those bits XOR the errors.
    logic [63:0] held_msb;
    logic [63:0] held_lsb;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            held_msb <= '0;
            held_lsb <= '0;
        end else begin
            for (int k = 0; k < 64; k++) begin
                held_msb[k] <= count_q ? decoded[4 * k]     : decoded[4 * k + 2];
                held_lsb[k] <= count_q ? decoded[4 * k + 1] : decoded[4 * k + 3];
            end
        end

    wire [63:0] reference_msb = held_msb ^ error_msb;
    wire [63:0] reference_lsb = held_lsb ^ error_lsb;

    // MIDDLE EYE ERRORS
    // With an outer slicer moved into the middle eye and its partner left in its own eye, the
    // LSB is wrong on every symbol at +1 (11) for a high slicer, or at -1 (01) for a low one.
    // Those symbols are therefore inverted, which leaves errors only at the middle eye's edges.
    wire [63:0] middle_high_errors = error_lsb ^ (reference_msb & reference_lsb);
    wire [63:0] middle_low_errors  = error_lsb ^ (~reference_msb & reference_lsb);

    logic [63:0] selected;

    always_comb
        case (count_kind)
            COUNT_MSB:        selected = msb;
            COUNT_LSB:        selected = lsb;
            COUNT_LSB_ZEROS:  selected = ~lsb;
            COUNT_HIGH:       selected = msb & ~lsb;    // symbols at +3
            COUNT_LOW:        selected = msb | lsb;     // every symbol not at -3
            COUNT_MSB_ERRORS: selected = error_msb;
            COUNT_LSB_ERRORS: selected = error_lsb;
            COUNT_MIDDLE_HIGH: selected = middle_high_errors;
            COUNT_MIDDLE_LOW:  selected = middle_low_errors;
            default:          selected = '0;
        endcase

    // COUNT PIPELINE
    // Adder tree, to keep the popcount shallow
    function automatic logic [3:0] ones8(input logic [7:0] bits);
        logic [1:0] pair [4];
        logic [2:0] quad [2];
        for (int k = 0; k < 4; k++)
            pair[k] = 2'(bits[2 * k]) + 2'(bits[2 * k + 1]);
        for (int k = 0; k < 2; k++)
            quad[k] = 3'(pair[2 * k]) + 3'(pair[2 * k + 1]);
        return 4'(quad[0]) + 4'(quad[1]);
    endfunction

    logic [63:0]     selected_word;
    logic [7:0][3:0] group_count;
    logic [6:0]      word_count;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            selected_word <= '0;
            group_count   <= '0;
            word_count    <= '0;
        end else begin
            selected_word <= selected;
            for (int g = 0; g < 8; g++)
                group_count[g] <= ones8(selected_word[8 * g +: 8]);
            word_count <= 7'(group_count[0]) + 7'(group_count[1]) + 7'(group_count[2]) + 7'(group_count[3])
                        + 7'(group_count[4]) + 7'(group_count[5]) + 7'(group_count[6]) + 7'(group_count[7]);
        end

    // BISECTION
    wire signed [8:0] span      = high_code - low_code;
    wire signed [8:0] bound_sum = low_code + high_code;
    wire [6:0]        midpoint  = bound_sum[7:1];

    wire signed [7:0] last_code   = high_code - 8'sd1;
    wire signed [8:0] coarse_sum  = first_code + last_code;
    wire signed [7:0] lower_code  = (low_code == -8'sd64) ? -8'sd63 : low_code;
    wire signed [8:0] centred_sum = lower_code + upper_code;

    // OUTER THRESHOLD
    // Where only the far edge of an outer eye lies beyond the DAC, the threshold sits half the
    // middle eye's height, taken in this slicer's own codes, from the inner edge, kept within
    // the DAC range. A half code is rounded towards the inner edge, because the CTLE's
    // compression leaves the outer eyes a little lower than the middle one. The inner edge and
    // the middle eye's upper edge hold through the search for its lower edge, so their part of
    // the sum is registered ahead.
    logic signed [9:0] outer_base;

    always_ff @(posedge clk or posedge reset)
        if (reset)
            outer_base <= '0;
        else
            outer_base <= far_high ? 10'(2 * inner_code) + 10'(upper_code)
                                   : 10'(2 * inner_code) - 10'(upper_code) + 10'sd1;

    // The middle eye's lower edge is taken as it is. It only reads -64 where that eye reaches
    // past the DAC end, which leaves no height to use, and the result is then clipped.
    wire signed [9:0]  outer_sum     = far_high ? outer_base - 10'(low_code) : outer_base + 10'(low_code);
    wire signed [8:0]  outer_half    = outer_sum[9:1];
    wire [6:0]         outer_code    = (outer_half > 9'sd63) ? 7'sd63 : (outer_half < -9'sd63) ? -7'sd63
                                     : outer_half[6:0];
    wire               lower_beyond  = low_code == -8'sd64;

    // Keep the code whose count lies closer to half, the lower one on a tie.
    wire [6:0] trimmed = (SUM_BITS'(HALF) - high_count < low_count - SUM_BITS'(HALF)) ? high_code[6:0] : low_code[6:0];

    wire [2:0] partner = (role == LOW) ? slicer + 3'd2 : slicer - 3'd2;

    // TIME-OUTS
    // The timer restarts one clock after a stage change, so it only counts once it follows
    // the present stage.
    logic timer_limit;

    always_comb
        case (stage)
            TRIM:     timer_limit = timer >= TIMER_BITS'(TRIM_TIMEOUT);
            COARSE:   timer_limit = timer >= TIMER_BITS'(COARSE_TIMEOUT);
            LOCK:     timer_limit = timer >= TIMER_BITS'(LOCK_TIMEOUT);
            CENTRING: timer_limit = timer >= TIMER_BITS'(CENTRING_TIMEOUT);
            default:  timer_limit = 1'b0;
        endcase

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            timer       <= '0;
            timer_stage <= START;
        end else if (!freeze) begin
            if (stage != timer_stage) begin
                timer       <= '0;
                timer_stage <= stage;
            end else if (stage != DONE && stage != FAILED && !timer_limit) begin
                timer <= timer + 1'b1;
            end
        end

    // REGISTERED DECODE
    // A plan takes one clock to prepare, in which the stage and slicer decode, the bisection's
    // tests and every candidate code are registered. The state does not change in that clock,
    // so the plan works from registers alone. The time-out is registered as well, so it stops
    // the sequencer one clock after the limit.
    logic       at_start, at_trim, at_coarse, at_lock, at_centring;
    logic       low_role, mid_role, high_role;
    logic       wide;               // bisection bounds more than one code apart
    logic       high_open;          // upper bound still outside the range
    logic       low_open;           // lower bound still outside the range
    logic       band_reversed;      // coarse band empty
    logic       last_place;
    logic       middle_wanted;      // only the far edge of an outer eye lies beyond the DAC
    logic       expired;
    logic [2:0] partner_slicer;
    logic [6:0] planned_midpoint, planned_trim, planned_coarse, planned_centre, planned_outer;
    logic signed [7:0] planned_upper;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            at_start         <= 1'b1;
            at_trim          <= 1'b0;
            at_coarse        <= 1'b0;
            at_lock          <= 1'b0;
            at_centring      <= 1'b0;
            low_role         <= 1'b1;
            mid_role         <= 1'b0;
            high_role        <= 1'b0;
            wide             <= 1'b0;
            high_open        <= 1'b0;
            low_open         <= 1'b0;
            band_reversed    <= 1'b0;
            last_place       <= 1'b0;
            middle_wanted    <= 1'b0;
            expired          <= 1'b0;
            partner_slicer   <= 3'd2;
            planned_midpoint <= '0;
            planned_trim     <= '0;
            planned_coarse   <= '0;
            planned_centre   <= '0;
            planned_outer    <= '0;
            planned_upper    <= '0;
        end else begin
            at_start         <= stage == START;
            at_trim          <= stage == TRIM;
            at_coarse        <= stage == COARSE;
            at_lock          <= stage == LOCK;
            at_centring      <= stage == CENTRING;
            low_role         <= role == LOW;
            mid_role         <= role == MID;
            high_role        <= role == HIGH;
            wide             <= span > 9'sd1;
            high_open        <= high_code == 8'sd64;
            low_open         <= lower_beyond;
            band_reversed    <= last_code < first_code;
            last_place       <= position == 3'd5;
            middle_wanted    <= role != MID && upper_beyond != lower_beyond;
            expired          <= timer_limit && (timer_stage == stage);
            partner_slicer   <= partner;
            planned_midpoint <= midpoint;
            planned_trim     <= trimmed;
            planned_coarse   <= coarse_sum[7:1];
            planned_centre   <= centred_sum[7:1];
            planned_outer    <= outer_code;
            planned_upper    <= (high_code == 8'sd64) ? 8'sd63 : high_code;
        end

    // STEP LENGTHS
    wire [STEP_BITS-1:0] settle_length = (at_lock || at_centring)
                                       ? STEP_BITS'(SETTLE + ERROR_DELAY) : STEP_BITS'(SETTLE + COUNT_DELAY);
    wire [STEP_BITS-1:0] window_length = at_lock ? STEP_BITS'(TRY_WORDS) : STEP_BITS'(WINDOW);

    wire final_settle = at_centring && (part == FINAL);
    wire timed_out    = expired && (timer_stage == stage);

    assign hunt = at_lock && (step == COUNTING) && !freeze;

    logic coarse_below;

    always_comb
        case ({mid_role, low_role})
            2'b10:   coarse_below = (part == 3'd0) ? (sum <= SUM_BITS'(MID_TOP))  : (sum < SUM_BITS'(MID_BOTTOM));
            2'b01:   coarse_below = (part == 3'd0) ? (sum <= SUM_BITS'(LOW_TOP))  : (sum < SUM_BITS'(LOW_BOTTOM));
            default: coarse_below = (part == 3'd0) ? (sum <= SUM_BITS'(HIGH_TOP)) : (sum < SUM_BITS'(HIGH_BOTTOM));
        endcase

    // CODE WRITES
    // A code written through the register port is applied a clock later, which keeps the port's
    // address decode out of the code multiplexers. Freeze is still set then, since the port
    // takes one write a clock.
    logic       write_pending;
    logic [2:0] write_index;
    logic [6:0] write_value;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            write_pending <= 1'b0;
            write_index   <= '0;
            write_value   <= '0;
        end else begin
            write_pending <= code_write;
            write_index   <= code_write_index;
            write_value   <= code_write_value;
        end

    // SEQUENCE
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            stage      <= START;
            flags      <= '0;
            codes      <= '0;
            form       <= '0;
            step       <= PREPARE;
            position   <= '0;
            slicer     <= '0;
            part       <= '0;
            step_count <= '0;
            sum        <= '0;
            probe      <= '0;
            low_code   <= '0;
            high_code  <= '0;
            low_count  <= '0;
            high_count <= '0;
            first_code <= '0;
            upper_code <= '0;
            upper_beyond <= 1'b0;
            inner_code   <= '0;
            far_high     <= 1'b0;
            centre     <= '0;
            trim_codes <= '0;
        end else if (freeze) begin
            // A stalled window restarts from its code, settling included.
            if (step == SETTLING || step == COUNTING)
                step <= APPLY;
            if (write_pending)
                codes[write_index] <= write_value;
        end else if (timed_out) begin
            stage                <= FAILED;
            flags[stage - 4'd1]  <= 1'b1;
        end else begin
            case (step)

                // NEXT MEASUREMENT
                PLAN: begin
                    step <= PREPARE;
                    case (1'b1)
                        at_start: begin
                            stage    <= TRIM;
                            position <= '0;
                            slicer   <= search_order(1'b1, 3'd0);
                            part     <= '0;
                        end

                        at_trim:
                            if (part == 3'd0) begin
                                probe <= -7'sd63;
                                step  <= APPLY;
                            end else if (part == 3'd1) begin
                                probe <= 7'sd63;
                                step  <= APPLY;
                            end else if (wide) begin
                                probe <= planned_midpoint;
                                step  <= APPLY;
                            end else begin
                                trim_codes[slicer] <= planned_trim;
                                codes[slicer]      <= planned_trim;
                                if (!mid_role)
                                    codes[partner_slicer] <= trim_codes[partner_slicer];
                                part <= '0;
                                if (last_place) begin
                                    stage     <= COARSE;
                                    position  <= '0;
                                    slicer    <= search_order(1'b0, 3'd0);
                                    low_code  <= -8'sd64;
                                    high_code <= 8'sd64;
                                end else begin
                                    position <= position + 1'b1;
                                    slicer   <= search_order(1'b1, position + 1'b1);
                                end
                            end

                        // An outer level can lie beyond the DAC range, so a search that runs
                        // to an end code takes that end code as its first or last code. Only an
                        // empty band raises the coarse flag.
                        at_coarse:
                            if (wide) begin
                                probe <= planned_midpoint;
                                step  <= APPLY;
                            end else if (part == 3'd0) begin
                                if (high_open) begin
                                    stage              <= FAILED;
                                    flags[COARSE_FLAG] <= 1'b1;
                                end else begin
                                    first_code <= high_code;
                                    part       <= 3'd1;
                                    low_code   <= -8'sd64;
                                    high_code  <= 8'sd64;
                                end
                            end else if (band_reversed) begin
                                stage              <= FAILED;
                                flags[COARSE_FLAG] <= 1'b1;
                            end else begin
                                codes[slicer] <= planned_coarse;
                                part          <= '0;
                                low_code      <= -8'sd64;
                                high_code     <= 8'sd64;
                                if (last_place) begin
                                    stage    <= LOCK;
                                    position <= '0;
                                end else begin
                                    position <= position + 1'b1;
                                    slicer   <= search_order(1'b0, position + 1'b1);
                                end
                            end

                        at_lock:
                            step <= APPLY;

                        at_centring:
                            if (part == 3'd0) begin
                                centre    <= codes[slicer];
                                low_code  <= $signed(codes[slicer]);
                                high_code <= 8'sd64;
                                part      <= UPPER_EDGE;
                            end else if (wide) begin
                                probe <= planned_midpoint;
                                step  <= APPLY;
                            end else if (part == UPPER_EDGE) begin
                                // An end code with no error stands in for the edge. The flag
                                // is a warning and training goes on to done.
                                upper_code   <= planned_upper;
                                upper_beyond <= high_open;
                                if (high_open)
                                    flags[CENTRING_FLAG] <= 1'b1;
                                low_code  <= -8'sd64;
                                high_code <= $signed(centre);
                                part      <= LOWER_EDGE;
                            end else if (part == LOWER_EDGE && middle_wanted) begin
                                // The middle eye is searched from the trim code, where the
                                // slicer sits at 0 V.
                                inner_code <= upper_beyond ? low_code : upper_code;
                                far_high   <= upper_beyond;
                                if (low_open)
                                    flags[CENTRING_FLAG] <= 1'b1;
                                low_code   <= $signed(trim_codes[slicer]);
                                high_code  <= 8'sd64;
                                part       <= MIDDLE_UPPER;
                            end else if (part == MIDDLE_UPPER) begin
                                upper_code <= planned_upper;
                                low_code   <= -8'sd64;
                                high_code  <= $signed(trim_codes[slicer]);
                                part       <= MIDDLE_LOWER;
                            end else begin
                                codes[slicer] <= (part == MIDDLE_LOWER) ? planned_outer : planned_centre;
                                if (part == LOWER_EDGE && low_open)
                                    flags[CENTRING_FLAG] <= 1'b1;
                                if (last_place) begin
                                    part <= FINAL;
                                    step <= APPLY;
                                end else begin
                                    part     <= '0;
                                    position <= position + 1'b1;
                                    slicer   <= search_order(1'b0, position + 1'b1);
                                end
                            end

                        default: ;
                    endcase
                end

                // SET CODES
                APPLY: begin
                    if (at_lock) begin
                        form <= position[1:0];
                    end else if (!final_settle) begin
                        codes[slicer] <= probe;
                        if (at_trim && low_role)
                            codes[partner_slicer] <= 7'sd63;
                        if (at_trim && high_role)
                            codes[partner_slicer] <= -7'sd63;
                    end
                    step_count <= '0;
                    sum        <= '0;
                    step       <= SETTLING;
                end

                // WAIT FOR NEW WORDS
                // The final codes of centring settle before done, so no error of the last
                // search reaches the error counter after done.
                SETTLING:
                    if (step_count == settle_length - 1'b1) begin
                        step_count <= '0;
                        if (final_settle) begin
                            stage <= DONE;
                            step  <= PREPARE;
                        end else begin
                            step <= COUNTING;
                        end
                    end else begin
                        step_count <= step_count + 1'b1;
                    end

                // WINDOW
                COUNTING: begin
                    sum <= sum + SUM_BITS'(word_count);
                    if (step_count == window_length - 1'b1 || (at_lock && locked))
                        step <= DECIDE;
                    else
                        step_count <= step_count + 1'b1;
                end

                // RESULT
                PREPARE:
                    step <= PLAN;

                DECIDE: begin
                    step <= PREPARE;
                    case (1'b1)
                        at_trim:
                            if (part == 3'd0) begin
                                if (sum > SUM_BITS'(HALF)) begin
                                    low_count <= sum;
                                    part      <= 3'd1;
                                end else begin
                                    stage            <= FAILED;
                                    flags[TRIM_FLAG] <= 1'b1;
                                end
                            end else if (part == 3'd1) begin
                                if (sum < SUM_BITS'(HALF)) begin
                                    high_count <= sum;
                                    low_code   <= -8'sd63;
                                    high_code  <= 8'sd63;
                                    part       <= 3'd2;
                                end else begin
                                    stage            <= FAILED;
                                    flags[TRIM_FLAG] <= 1'b1;
                                end
                            end else if (sum > SUM_BITS'(HALF)) begin
                                low_code  <= $signed(probe);
                                low_count <= sum;
                            end else begin
                                high_code  <= $signed(probe);
                                high_count <= sum;
                            end

                        at_coarse:
                            if (coarse_below)
                                high_code <= $signed(probe);
                            else
                                low_code <= $signed(probe);

                        at_lock:
                            if (locked) begin
                                stage    <= CENTRING;
                                position <= '0;
                                slicer   <= search_order(1'b0, 3'd0);
                                part     <= '0;
                            end else if (position == 3'd3) begin
                                stage            <= FAILED;
                                flags[LOCK_FLAG] <= 1'b1;
                            end else begin
                                position <= position + 1'b1;
                            end

                        at_centring:
                            if (part == UPPER_EDGE || part == MIDDLE_UPPER) begin
                                // upper edge, lowest code with errors
                                if (sum != '0)
                                    high_code <= $signed(probe);
                                else
                                    low_code <= $signed(probe);
                            end else begin
                                // lower edge, highest code with errors
                                if (sum != '0)
                                    low_code <= $signed(probe);
                                else
                                    high_code <= $signed(probe);
                            end

                        default: ;
                    endcase
                end

                default:
                    step <= PREPARE;
            endcase
        end

endmodule

`default_nettype wire
