module ctrl (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        sclk,
    input  logic        rst_n,
    input  logic [3:0]  q,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        hold,
    output logic [2:0]  band,
    output logic [1:0]  ndiv,
    output logic [5:0]  trim0,
    output logic [5:0]  trim1,
    output logic [5:0]  trim2,
    output logic [5:0]  trim3
);

    `include "ctrl_zones.svh"

    // register addresses
    localparam logic [7:0] ADDR_CTRL     = 8'h00;
    localparam logic [7:0] ADDR_STATUS   = 8'h04;
    localparam logic [7:0] ADDR_BAND     = 8'h08;
    localparam logic [7:0] ADDR_TRIM0    = 8'h0C;
    localparam logic [7:0] ADDR_TRIM1    = 8'h10;
    localparam logic [7:0] ADDR_TRIM2    = 8'h14;
    localparam logic [7:0] ADDR_TRIM3    = 8'h18;
    localparam logic [7:0] ADDR_HIST0    = 8'h1C;
    localparam logic [7:0] ADDR_HIST1    = 8'h20;
    localparam logic [7:0] ADDR_HIST2    = 8'h24;
    localparam logic [7:0] ADDR_HIST3    = 8'h28;
    localparam logic [7:0] ADDR_SCLK     = 8'h2C;
    localparam logic [7:0] ADDR_LOCKCFG  = 8'h30;
    localparam logic [7:0] ADDR_HOLDWAIT = 8'h34;
    localparam logic [7:0] ADDR_STEP     = 8'h38;
    localparam logic [7:0] ADDR_SPREAD01 = 8'h3C;
    localparam logic [7:0] ADDR_SPREAD23 = 8'h40;

    // sequencer states, as read in STATUS
    localparam logic [3:0] ST_IDLE    = 4'd0;
    localparam logic [3:0] ST_HOLD    = 4'd1;
    localparam logic [3:0] ST_SEARCH  = 4'd2;
    localparam logic [3:0] ST_ACQUIRE = 4'd3;
    localparam logic [3:0] ST_LOCKED  = 4'd4;
    localparam logic [3:0] ST_SCLK    = 4'd5;
    localparam logic [3:0] ST_STEP    = 4'd6;
    localparam logic [3:0] ST_TRIM    = 4'd7;
    localparam logic [3:0] ST_FINE    = 4'd8;
    localparam logic [3:0] ST_DONE    = 4'd9;
    localparam logic [3:0] ST_FAIL    = 4'd10;

    // failure causes
    localparam logic [2:0] CAUSE_NONE       = 3'd0;
    localparam logic [2:0] CAUSE_NO_FB      = 3'd1;
    localparam logic [2:0] CAUSE_SCLK_RATIO = 3'd2;
    localparam logic [2:0] CAUSE_RANGE      = 3'd3;
    localparam logic [2:0] CAUSE_STEP       = 3'd4;
    localparam logic [2:0] CAUSE_TIMEOUT    = 3'd5;
    localparam logic [2:0] CAUSE_NO_SCLK    = 3'd6;
    localparam logic [2:0] CAUSE_SCLK_SPREAD = 3'd7;

    // band search
    localparam logic [17:0] SETTLE_CYCLES = 18'd20;
    localparam logic [17:0] TRIAL_CYCLES  = 18'd128;
    localparam logic [11:0] TRIAL_TARGET  = 12'd128;
    localparam logic [11:0] COUNT_FLOOR   = 12'd16;

    // trim endings
    localparam logic [1:0] END_NONE   = 2'd0;
    localparam logic [1:0] END_QUIET  = 2'd1;
    localparam logic [1:0] END_PAIR   = 2'd2;
    localparam logic [1:0] END_BUDGET = 2'd3;

    // averaging of 4, 16 and 64 updates
    localparam logic [1:0] AVG_4  = 2'd0;
    localparam logic [1:0] AVG_16 = 2'd1;
    localparam logic [1:0] AVG_64 = 2'd2;

    // trim
    localparam logic [17:0] SCLK_WINDOW   = 18'h20000;
    localparam logic [17:0] SCLK_FLOOR    = 18'h10000;

    // the spread check's comparisons in one SCLK window (about 300 at 97 MHz), and the
    // share of them above which two neighbouring bins mean an sclk without spread
    localparam logic [10:0] SPREAD_LEAST  = 11'd128;
    localparam logic [22:0] WALL_LIMIT    = 23'h400000;
    localparam logic [10:0] UPDATE_BUDGET = 11'd1024;
    localparam logic [1:0]  DISCARD_LIMIT = 2'd3;

    // decisions at most at averaging 4 and 16 before the averaging rises anyway, so that a
    // target that moves under the sclk spread cannot hold the trim at one averaging until the
    // budget ends; 32 x 4 + 16 x 16 updates leave 640 of the budget for readings of 64
    localparam logic [4:0]  LEVEL_LAST_4  = 5'd31;
    localparam logic [4:0]  LEVEL_LAST_16 = 5'd15;
    localparam logic signed [5:0] CODE_MAX = 6'sd31;
    localparam logic signed [5:0] CODE_MIN = -6'sd31;
    localparam logic signed [5:0] STEP_MOVE_CODE = 6'sd16;

    logic ref_rst_n;
    logic fb_rst_n;
    logic sclk_rst_n;

    ctrl_reset_sync reset_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    ctrl_reset_sync reset_fb (.clk(fb), .rst_n(rst_n), .rst_n_sync(fb_rst_n));
    ctrl_reset_sync reset_sclk (.clk(sclk), .rst_n(rst_n), .rst_n_sync(sclk_rst_n));

    // fb count in ref
    logic [11:0] fb_count;

    ctrl_fbcount #(.WIDTH(12)) fbcount (
        .fb(fb), .fb_rst_n(fb_rst_n),
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
        .count(fb_count)
    );

    // histogram and sclk count in sclk
    logic        request;
    logic [1:0]  averaging;
    logic        gate;
    logic        hist_done;
    logic        hist_running;
    logic [20:0] hist_pair0;
    logic [20:0] hist_pair1;
    logic [20:0] hist_pair2;
    logic [20:0] hist_pair3;
    logic [17:0] hist_sclk_count;
    logic [8:0]  hist_spread0;
    logic [8:0]  hist_spread1;
    logic [8:0]  hist_spread2;
    logic [8:0]  hist_spread3;
    logic        done_ref;
    logic        running_ref;

    ctrl_hist hist (
        .sclk(sclk), .rst_n(sclk_rst_n), .q(q),
        .request(request), .averaging(averaging), .gate(gate),
        .done(hist_done), .running(hist_running),
        .pair0(hist_pair0), .pair1(hist_pair1), .pair2(hist_pair2), .pair3(hist_pair3),
        .sclk_count(hist_sclk_count),
        .spread0(hist_spread0), .spread1(hist_spread1), .spread2(hist_spread2), .spread3(hist_spread3)
    );

    ctrl_sync #(.WIDTH(2)) sync_hist (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .d({hist_done, hist_running}), .q({done_ref, running_ref})
    );

    // registers
    logic [5:0]  rate;
    logic        trim_en;
    logic        band_force;
    logic [2:0]  band_forced;
    logic [9:0]  lock_window;
    logic [3:0]  lock_tolerance;
    logic [15:0] hold_wait;
    logic [17:0] sclk_measured;
    logic [8:0]  spread0;
    logic [8:0]  spread1;
    logic [8:0]  spread2;
    logic [8:0]  spread3;
    logic [18:0] hist0;
    logic [18:0] hist1;
    logic [18:0] hist2;
    logic [18:0] hist3;
    logic [9:0]  step;
    logic        write_error;

    // status
    logic [3:0]  state;
    logic        band_done;
    logic        locked;
    logic        lol;
    logic        trim_done;
    logic        trim_fail;
    logic [2:0]  fail_cause;
    logic [1:0]  trim_ending;

    // sequencer
    logic [17:0] timer;
    logic [1:0]  trial;
    logic [11:0] trial_start;
    logic [11:0] bracket_count;
    logic [2:0]  bracket_band;
    logic [1:0]  purpose;
    logic        pending;
    logic [22:0] ref_cycles;
    logic [22:0] wait_cycles;
    logic [1:0]  discards;
    logic        outward_last;
    logic signed [21:0] step_base;
    logic [22:0] reading_cycles;
    logic [10:0] updates_used;
    logic [4:0]  level_count;
    logic        level_last;

    // sign of the last applied move of each phase
    logic signed [1:0] last0;
    logic signed [1:0] last1;
    logic signed [1:0] last2;
    logic signed [1:0] last3;

    // best set read at 64 updates, and the first set of a pair
    logic        best_valid;
    logic [22:0] best_score;
    logic [5:0]  best0;
    logic [5:0]  best1;
    logic [5:0]  best2;
    logic [5:0]  best3;
    logic        pair_open;
    logic [22:0] first_score;
    logic [5:0]  first0;
    logic [5:0]  first1;
    logic [5:0]  first2;
    logic [5:0]  first3;

    localparam logic [1:0] FOR_BASE = 2'd0;
    localparam logic [1:0] FOR_MOVE = 2'd1;
    localparam logic [1:0] FOR_TRIM = 2'd2;

    // lock detector
    logic [9:0]  window_timer;
    logic [11:0] window_start;
    logic        good_last;
    logic        lock_enable;

    always_comb begin
        case (rate)
            6'd28:   ndiv = 2'b01;
            6'd32:   ndiv = 2'b10;
            default: ndiv = 2'b00;
        endcase
    end

    // step bounds in counts per 65,536 samples at the rate: 2 ps at most, above
    // the largest step of the drawn buffer at slow, and at least 15 ps over 31 codes (0.484 ps)
    logic [9:0] step_low;
    logic [9:0] step_high;

    always_comb begin
        case (rate)
            6'd28:   begin step_low = 10'd89;  step_high = 10'd367; end
            6'd32:   begin step_low = 10'd102; step_high = 10'd419; end
            default: begin step_low = 10'd76;  step_high = 10'd315; end
        endcase
    end

    // trial count
    logic [11:0] trial_count;
    logic        trial_slow;
    logic [11:0] trial_distance;
    logic [11:0] bracket_distance;

    assign trial_count = fb_count - trial_start;
    assign trial_slow = trial_count < TRIAL_TARGET;
    assign trial_distance = trial_slow ? TRIAL_TARGET - trial_count : trial_count - TRIAL_TARGET;
    assign bracket_distance = (bracket_count < TRIAL_TARGET) ? TRIAL_TARGET - bracket_count
                                                              : bracket_count - TRIAL_TARGET;

    // trim decision
    // A reading is decided over seven reference cycles, because the whole decision from the
    // pair counts to the next codes needs about 20 ns at slow. The working registers hold
    // the pair counts, then the edges, the late values and their magnitudes in turn. Codes,
    // averaging, step and the last moves do not change while a decision runs.
    localparam logic [2:0] DECIDE_IDLE   = 3'd0;
    localparam logic [2:0] DECIDE_ZONE   = 3'd1;
    localparam logic [2:0] DECIDE_EDGES  = 3'd2;
    localparam logic [2:0] DECIDE_LATE   = 3'd3;
    localparam logic [2:0] DECIDE_MOVES  = 3'd4;
    localparam logic [2:0] DECIDE_NEXT   = 3'd5;
    localparam logic [2:0] DECIDE_COMMON = 3'd6;
    localparam logic [2:0] DECIDE_APPLY  = 3'd7;

    logic [2:0]  decide;
    logic        capture;
    logic        decision_state;

    logic signed [24:0] work0;
    logic signed [24:0] work1;
    logic signed [24:0] work2;
    logic signed [24:0] work3;

    logic signed [24:0] quarter;
    logic signed [24:0] error0;
    logic signed [24:0] error1;
    logic signed [24:0] error2;
    logic signed [24:0] edge_sum;
    logic signed [24:0] dead_band;
    logic signed [1:0]  move0;
    logic signed [1:0]  move1;
    logic signed [1:0]  move2;
    logic signed [1:0]  move3;
    logic signed [1:0]  inside0;
    logic signed [1:0]  inside1;
    logic signed [1:0]  inside2;
    logic signed [1:0]  inside3;
    logic        inside_any;
    logic        outward_now;
    logic signed [1:0]  applied0;
    logic signed [1:0]  applied1;
    logic signed [1:0]  applied2;
    logic signed [1:0]  applied3;
    logic        any_move;
    logic        reversal;
    logic        outward;
    logic signed [7:0]  next0;
    logic signed [7:0]  next1;
    logic signed [7:0]  next2;
    logic signed [7:0]  next3;
    logic signed [7:0]  code_high;
    logic signed [7:0]  code_low;
    logic signed [9:0]  code_sum;
    logic signed [7:0]  common_now;
    logic signed [7:0]  common;
    logic [22:0] score;
    logic [22:0] score_01;
    logic [22:0] score_23;
    logic        best_now;
    logic        first_kept;
    logic        ratio_bad;
    logic signed [21:0] step_value;
    logic        step_down;
    logic        kept_valid;
    logic [5:0]  kept0;
    logic [5:0]  kept1;
    logic [5:0]  kept2;
    logic [5:0]  kept3;
    logic [6:0]  reading_updates;
    logic [10:0] updates_after;
    logic [22:0] ratio_cycles;
    logic        ratio_now;

    function automatic logic signed [1:0] direction(
        input logic signed [24:0] late,
        input logic signed [24:0] limit
    );
        if (late > limit)
            direction = -2'sd1;
        else if (late < -limit)
            direction = 2'sd1;
        else
            direction = 2'sd0;
    endfunction

    function automatic logic blocked(
        input logic signed [1:0] move,
        input logic signed [5:0] code
    );
        blocked = (move > 0 && code >= CODE_MAX) || (move < 0 && code <= CODE_MIN);
    endfunction

    function automatic logic signed [24:0] magnitude(input logic signed [24:0] late);
        magnitude = late < 0 ? -late : late;
    endfunction

    function automatic logic undoes(
        input logic signed [1:0] move,
        input logic signed [1:0] last
    );
        undoes = (move == 2'sd0) || (move == -last);
    endfunction

    assign decision_state = (state == ST_STEP) || (state == ST_TRIM) || (state == ST_FINE);
    assign capture = decision_state && pending && done_ref == request && !running_ref;

    // spacing errors and edge times against c0
    assign quarter = 25'sd16384 <<< {averaging, 1'b0};
    assign error0 = work0 - quarter;
    assign error1 = work1 - quarter;
    assign error2 = work2 - quarter;

    // reference cycles per 65,536 samples
    // A count wider than the zone table is far outside every zone, so its upper bits
    // are checked to keep it from wrapping into one.
    assign ratio_cycles = reading_cycles >> {averaging, 1'b0};
    assign ratio_now = (ratio_cycles[22:19] == '0) && ratio_in_zone(rate, ratio_cycles[18:0]);

    // late is four times the offset from the mean edge, positive for a late phase
    assign edge_sum = work1 + work2 + work3;

    // the dead band is half a step, scaled from 65,536 samples to the reading
    assign dead_band = $signed({15'd0, step}) <<< {averaging, 1'b1};

    // moves kept inside the range, their class, and the largest late as the score
    always_comb begin
        outward_now = blocked(move0, $signed(trim0)) || blocked(move1, $signed(trim1))
                   || blocked(move2, $signed(trim2)) || blocked(move3, $signed(trim3));
        inside0 = blocked(move0, $signed(trim0)) ? 2'sd0 : move0;
        inside1 = blocked(move1, $signed(trim1)) ? 2'sd0 : move1;
        inside2 = blocked(move2, $signed(trim2)) ? 2'sd0 : move2;
        inside3 = blocked(move3, $signed(trim3)) ? 2'sd0 : move3;
        inside_any = (inside0 != 0) || (inside1 != 0) || (inside2 != 0) || (inside3 != 0);
        score_01 = (work1[22:0] > work0[22:0]) ? work1[22:0] : work0[22:0];
        score_23 = (work3[22:0] > work2[22:0]) ? work3[22:0] : work2[22:0];
    end

    // common code, limited so that no code leaves the range
    always_comb begin
        next0 = 8'($signed(trim0)) + 8'(applied0);
        next1 = 8'($signed(trim1)) + 8'(applied1);
        next2 = 8'($signed(trim2)) + 8'(applied2);
        next3 = 8'($signed(trim3)) + 8'(applied3);
        code_high = next0;
        if (next1 > code_high) code_high = next1;
        if (next2 > code_high) code_high = next2;
        if (next3 > code_high) code_high = next3;
        code_low = next0;
        if (next1 < code_low) code_low = next1;
        if (next2 < code_low) code_low = next2;
        if (next3 < code_low) code_low = next3;
        code_sum = 10'(next0) + 10'(next1) + 10'(next2) + 10'(next3);
        if (code_sum < 0)
            common_now = -8'((-code_sum) >>> 2);
        else
            common_now = 8'(code_sum >>> 2);
        if (common_now < code_high - 8'sd31)
            common_now = code_high - 8'sd31;
        if (common_now > code_low + 8'sd31)
            common_now = code_low + 8'sd31;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            work0 <= '0;
            work1 <= '0;
            work2 <= '0;
            work3 <= '0;
            ratio_bad <= 1'b0;
            step_value <= '0;
            move0 <= '0;
            move1 <= '0;
            move2 <= '0;
            move3 <= '0;
            applied0 <= '0;
            applied1 <= '0;
            applied2 <= '0;
            applied3 <= '0;
            any_move <= 1'b0;
            reversal <= 1'b0;
            outward <= 1'b0;
            common <= '0;
            score <= '0;
            best_now <= 1'b0;
            first_kept <= 1'b0;
        end else if (capture) begin
            work0 <= 25'(hist_pair0);
            work1 <= 25'(hist_pair1);
            work2 <= 25'(hist_pair2);
            work3 <= 25'(hist_pair3);
        end else
            case (decide)
                DECIDE_ZONE:
                    ratio_bad <= ratio_now;
                DECIDE_EDGES: begin
                    // error3 - error0, from which the step is learnt
                    step_value <= 22'(work3 - work0);
                    work1 <= error0;
                    work2 <= error0 + error1;
                    work3 <= error0 + error1 + error2;
                end
                DECIDE_LATE: begin
                    // step from a 16-code move of c0 toward zero, which moves spacings 3 and 0
                    // by opposite amounts; the change over 32 codes at four times the counts
                    // of 65,536 samples is shifted by 7
                    if (purpose == FOR_MOVE)
                        step_value <= step_down ? (step_base - step_value) >>> 7
                                                : (step_value - step_base) >>> 7;
                    work0 <= -edge_sum;
                    work1 <= (work1 <<< 2) - edge_sum;
                    work2 <= (work2 <<< 2) - edge_sum;
                    work3 <= (work3 <<< 2) - edge_sum;
                end
                DECIDE_MOVES: begin
                    move0 <= direction(work0, dead_band);
                    move1 <= direction(work1, dead_band);
                    move2 <= direction(work2, dead_band);
                    move3 <= direction(work3, dead_band);
                    work0 <= magnitude(work0);
                    work1 <= magnitude(work1);
                    work2 <= magnitude(work2);
                    work3 <= magnitude(work3);
                end
                DECIDE_NEXT: begin
                    outward <= outward_now;
                    applied0 <= inside0;
                    applied1 <= inside1;
                    applied2 <= inside2;
                    applied3 <= inside3;
                    any_move <= inside_any;
                    reversal <= inside_any && undoes(inside0, last0) && undoes(inside1, last1)
                             && undoes(inside2, last2) && undoes(inside3, last3);
                    score <= (score_23 > score_01) ? score_23 : score_01;
                end
                DECIDE_COMMON: begin
                    common <= common_now;
                    // best set read at 64 updates, ties keep the earlier one
                    best_now <= (averaging == AVG_64) && (!best_valid || score < best_score);
                    first_kept <= score >= first_score;
                end
                default: ;
            endcase
    end

    always_comb begin
        kept_valid = best_valid || best_now;
        kept0 = best_now ? trim0 : best0;
        kept1 = best_now ? trim1 : best1;
        kept2 = best_now ? trim2 : best2;
        kept3 = best_now ? trim3 : best3;
        reading_updates = 7'd4 << {averaging, 1'b0};
        updates_after = updates_used + 11'(reading_updates);
    end

    logic signed [21:0] step_raw;

    assign step_raw = step_value;
    assign level_last = (averaging == AVG_4) ? (level_count == LEVEL_LAST_4) : (level_count == LEVEL_LAST_16);

    // spread check, read once the gate has closed
    logic [10:0] spread_total;
    logic [9:0]  spread_pair;
    logic [9:0]  spread_pair_max;
    logic        spread_missing;

    always_comb begin
        spread_total = 11'(hist_spread0) + 11'(hist_spread1) + 11'(hist_spread2) + 11'(hist_spread3);
        spread_pair_max = 10'(hist_spread0) + 10'(hist_spread1);
        spread_pair = 10'(hist_spread1) + 10'(hist_spread2);
        if (spread_pair > spread_pair_max) spread_pair_max = spread_pair;
        spread_pair = 10'(hist_spread2) + 10'(hist_spread3);
        if (spread_pair > spread_pair_max) spread_pair_max = spread_pair;
        spread_pair = 10'(hist_spread3) + 10'(hist_spread0);
        if (spread_pair > spread_pair_max) spread_pair_max = spread_pair;
        spread_missing = (spread_total < SPREAD_LEAST)
                      || ({1'b0, spread_pair_max, 3'd0} > 14'(spread_total) * 14'd7);
    end

    // bus
    logic        write;
    logic [5:0]  write_rate;
    logic signed [5:0] write_code;
    logic        trimming;
    logic        running;
    logic        refuse;

    assign write = psel && penable && pwrite;
    assign write_rate = pwdata[9:4];
    assign write_code = pwdata[5:0];
    assign trimming = (state == ST_SCLK) || (state == ST_STEP) || (state == ST_TRIM) || (state == ST_FINE);
    assign running = (state != ST_IDLE) && (state != ST_FAIL);
    assign pready = 1'b1;

    always_comb begin
        refuse = 1'b0;
        case (paddr)
            ADDR_CTRL:
                if (!pwdata[2]) begin
                    if (write_rate != 6'd24 && write_rate != 6'd28 && write_rate != 6'd32)
                        refuse = 1'b1;
                    else if (write_rate != rate && running && !pwdata[0])
                        refuse = 1'b1;
                end
            ADDR_STATUS:
                refuse = 1'b0;
            ADDR_BAND:
                refuse = (state == ST_SEARCH);
            ADDR_TRIM0, ADDR_TRIM1, ADDR_TRIM2, ADDR_TRIM3:
                refuse = trimming || (write_code < CODE_MIN) || (pwdata[31:6] != '0);
            // fb rises close to ref in lock, so a window can read one count off
            // at each end, and a tolerance of zero would raise lol in lock
            ADDR_LOCKCFG:
                refuse = (pwdata[9:0] < 10'd16) || (pwdata[19:16] == 4'd0);
            ADDR_HOLDWAIT:
                refuse = 1'b0;
            default:
                refuse = 1'b1;
        endcase
    end

    assign pslverr = psel && penable && pwrite && refuse;

    always_comb begin
        prdata = '0;
        case (paddr)
            ADDR_CTRL:     prdata = {22'd0, rate, 2'b00, trim_en, 1'b0};
            ADDR_STATUS:   prdata = {15'd0, averaging, trim_ending, write_error, fail_cause, trim_fail, trim_done,
                                     lol, locked, band_done, state};
            ADDR_BAND:     prdata = {28'd0, band_force, band};
            ADDR_TRIM0:    prdata = {26'd0, trim0};
            ADDR_TRIM1:    prdata = {26'd0, trim1};
            ADDR_TRIM2:    prdata = {26'd0, trim2};
            ADDR_TRIM3:    prdata = {26'd0, trim3};
            ADDR_HIST0:    prdata = {13'd0, hist0};
            ADDR_HIST1:    prdata = {13'd0, hist1};
            ADDR_HIST2:    prdata = {13'd0, hist2};
            ADDR_HIST3:    prdata = {13'd0, hist3};
            ADDR_SCLK:     prdata = {14'd0, sclk_measured};
            ADDR_LOCKCFG:  prdata = {12'd0, lock_tolerance, 6'd0, lock_window};
            ADDR_HOLDWAIT: prdata = {16'd0, hold_wait};
            ADDR_STEP:     prdata = {22'd0, step};
            ADDR_SPREAD01: prdata = {7'd0, spread1, 7'd0, spread0};
            ADDR_SPREAD23: prdata = {7'd0, spread3, 7'd0, spread2};
            default:       prdata = '0;
        endcase
    end

    logic start;
    logic soft_reset;

    assign start = write && !refuse && (paddr == ADDR_CTRL) && pwdata[0] && !pwdata[2];
    assign soft_reset = write && (paddr == ADDR_CTRL) && pwdata[2];

    // configuration
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            rate <= 6'd24;
            trim_en <= 1'b0;
            band_force <= 1'b0;
            band_forced <= 3'd4;
            lock_window <= 10'd128;
            lock_tolerance <= 4'd1;
            hold_wait <= 16'd100;
            write_error <= 1'b0;
        end else if (write) begin
            if (refuse)
                write_error <= 1'b1;
            else
                case (paddr)
                    ADDR_CTRL:
                        if (!pwdata[2]) begin
                            rate <= write_rate;
                            trim_en <= pwdata[1];
                        end
                    ADDR_STATUS:
                        if (pwdata[12])
                            write_error <= 1'b0;
                    ADDR_BAND: begin
                        band_forced <= pwdata[2:0];
                        band_force <= pwdata[3];
                    end
                    ADDR_LOCKCFG: begin
                        lock_window <= pwdata[9:0];
                        lock_tolerance <= pwdata[19:16];
                    end
                    ADDR_HOLDWAIT:
                        hold_wait <= pwdata[15:0];
                    default: ;
                endcase
        end
    end

    // lock detector, running whenever hold is released
    assign lock_enable = !hold;

    logic [11:0] window_count;
    logic [11:0] window_distance;
    logic        window_good;

    assign window_count = fb_count - window_start;
    assign window_distance = (window_count > {2'b00, lock_window}) ? window_count - {2'b00, lock_window}
                                                                    : {2'b00, lock_window} - window_count;
    assign window_good = window_distance <= {8'd0, lock_tolerance};

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_timer <= '0;
            window_start <= '0;
            good_last <= 1'b0;
            locked <= 1'b0;
            lol <= 1'b0;
        end else begin
            if (start || soft_reset || (write && !refuse && paddr == ADDR_STATUS && pwdata[6]))
                lol <= 1'b0;

            if (!lock_enable || start || soft_reset) begin
                window_timer <= '0;
                window_start <= fb_count;
                good_last <= 1'b0;
                locked <= 1'b0;
            end else if (window_timer == lock_window - 1'b1) begin
                window_timer <= '0;
                window_start <= fb_count;
                good_last <= window_good;
                if (window_good && good_last)
                    locked <= 1'b1;
                else if (!window_good) begin
                    if (locked)
                        lol <= 1'b1;
                    locked <= 1'b0;
                end
            end else begin
                window_timer <= window_timer + 1'b1;
            end
        end
    end

    // sequencer
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state <= ST_IDLE;
            hold <= 1'b1;
            band <= 3'd4;
            trim0 <= '0;
            trim1 <= '0;
            trim2 <= '0;
            trim3 <= '0;
            band_done <= 1'b0;
            trim_done <= 1'b0;
            trim_fail <= 1'b0;
            fail_cause <= CAUSE_NONE;
            timer <= '0;
            trial <= '0;
            trial_start <= '0;
            bracket_count <= '0;
            bracket_band <= '0;
            purpose <= FOR_BASE;
            pending <= 1'b0;
            request <= 1'b0;
            averaging <= AVG_4;
            gate <= 1'b0;
            ref_cycles <= '0;
            wait_cycles <= '0;
            decide <= DECIDE_IDLE;
            reading_cycles <= '0;
            discards <= '0;
            outward_last <= 1'b0;
            trim_ending <= END_NONE;
            updates_used <= '0;
            level_count <= '0;
            last0 <= '0;
            last1 <= '0;
            last2 <= '0;
            last3 <= '0;
            best_valid <= 1'b0;
            best_score <= '0;
            best0 <= '0;
            best1 <= '0;
            best2 <= '0;
            best3 <= '0;
            pair_open <= 1'b0;
            first_score <= '0;
            first0 <= '0;
            first1 <= '0;
            first2 <= '0;
            first3 <= '0;
            step_base <= '0;
            step_down <= 1'b0;
            step <= '0;
            sclk_measured <= '0;
            spread0 <= '0;
            spread1 <= '0;
            spread2 <= '0;
            spread3 <= '0;
            hist0 <= '0;
            hist1 <= '0;
            hist2 <= '0;
            hist3 <= '0;
        end else if (soft_reset) begin
            state <= ST_IDLE;
            hold <= 1'b1;
            band <= 3'd4;
            trim0 <= '0;
            trim1 <= '0;
            trim2 <= '0;
            trim3 <= '0;
            band_done <= 1'b0;
            trim_done <= 1'b0;
            trim_fail <= 1'b0;
            fail_cause <= CAUSE_NONE;
            trim_ending <= END_NONE;
            averaging <= AVG_4;
            pending <= 1'b0;
            decide <= DECIDE_IDLE;
            gate <= 1'b0;
        end else if (start) begin
            state <= ST_HOLD;
            hold <= 1'b1;
            band <= band_force ? band_forced : 3'd4;
            if (pwdata[1]) begin
                trim0 <= '0;
                trim1 <= '0;
                trim2 <= '0;
                trim3 <= '0;
            end
            band_done <= 1'b0;
            trim_done <= 1'b0;
            trim_fail <= 1'b0;
            fail_cause <= CAUSE_NONE;
            trim_ending <= END_NONE;
            averaging <= AVG_4;
            timer <= '0;
            pending <= 1'b0;
            decide <= DECIDE_IDLE;
            gate <= 1'b0;
        end else begin
            if (write && !refuse)
                case (paddr)
                    ADDR_TRIM0: trim0 <= pwdata[5:0];
                    ADDR_TRIM1: trim1 <= pwdata[5:0];
                    ADDR_TRIM2: trim2 <= pwdata[5:0];
                    ADDR_TRIM3: trim3 <= pwdata[5:0];
                    default: ;
                endcase

            case (state)
                ST_HOLD: begin
                    timer <= timer + 1'b1;
                    if (timer >= {2'b00, hold_wait}) begin
                        timer <= '0;
                        trial <= '0;
                        if (band_force) begin
                            band_done <= 1'b1;
                            hold <= 1'b0;
                            state <= ST_ACQUIRE;
                        end else begin
                            state <= ST_SEARCH;
                        end
                    end
                end

                // each trial settles for 200 ns, then counts fb over 128 ref cycles
                ST_SEARCH: begin
                    timer <= timer + 1'b1;
                    if (timer == SETTLE_CYCLES - 1'b1)
                        trial_start <= fb_count;
                    if (timer == SETTLE_CYCLES + TRIAL_CYCLES - 1'b1) begin
                        timer <= '0;
                        trial <= trial + 1'b1;
                        if (trial_count < COUNT_FLOOR) begin
                            fail_cause <= CAUSE_NO_FB;
                            state <= ST_FAIL;
                        end else if (trial == 2'd3) begin
                            if (trial_distance >= bracket_distance)
                                band <= bracket_band;
                            band_done <= 1'b1;
                            hold <= 1'b0;
                            state <= ST_ACQUIRE;
                        end else if (trial == 2'd2) begin
                            bracket_count <= trial_count;
                            bracket_band <= band;
                            if (!trial_slow)
                                band <= band - 1'b1;
                            else if (band != 3'd7)
                                band <= band + 1'b1;
                            else begin
                                band_done <= 1'b1;
                                hold <= 1'b0;
                                state <= ST_ACQUIRE;
                            end
                        end else if (trial == 2'd0) begin
                            band <= {trial_slow, 2'b10};
                        end else begin
                            band <= {band[2], trial_slow, 1'b1};
                        end
                    end
                end

                ST_ACQUIRE:
                    if (locked) begin
                        if (trim_en) begin
                            timer <= '0;
                            state <= ST_SCLK;
                        end else
                            state <= ST_LOCKED;
                    end

                ST_LOCKED:
                    if (trim_en) begin
                        timer <= '0;
                        state <= ST_SCLK;
                    end

                // sclk against ref over 2^17 ref cycles, read eight cycles after
                // the gate closes, when the count has stopped moving
                ST_SCLK: begin
                    timer <= timer + 1'b1;
                    gate <= (timer < SCLK_WINDOW);
                    if (timer == SCLK_WINDOW + 18'd8) begin
                        timer <= '0;
                        sclk_measured <= hist_sclk_count;
                        spread0 <= hist_spread0;
                        spread1 <= hist_spread1;
                        spread2 <= hist_spread2;
                        spread3 <= hist_spread3;
                        if (hist_sclk_count < SCLK_FLOOR) begin
                            trim_fail <= 1'b1;
                            fail_cause <= CAUSE_NO_SCLK;
                            state <= ST_FAIL;
                        end else if (sclk_in_zone(rate, hist_sclk_count)) begin
                            trim_fail <= 1'b1;
                            fail_cause <= CAUSE_SCLK_RATIO;
                            state <= ST_FAIL;
                        end else if (spread_missing) begin
                            trim_fail <= 1'b1;
                            fail_cause <= CAUSE_SCLK_SPREAD;
                            state <= ST_FAIL;
                        end else begin
                            discards <= '0;
                            purpose <= FOR_BASE;
                            averaging <= AVG_16;
                            pending <= 1'b0;
                            state <= ST_STEP;
                        end
                    end
                end

                // the histogram is held until the next request, so it is copied
                // once and decided from the copy over the following cycles
                ST_STEP, ST_TRIM, ST_FINE:
                    if (!pending && decide == DECIDE_IDLE) begin
                        request <= !request;
                        pending <= 1'b1;
                        ref_cycles <= '0;
                        wait_cycles <= '0;
                    end else if (capture) begin
                        pending <= 1'b0;
                        decide <= DECIDE_ZONE;
                        reading_cycles <= ref_cycles;
                    end else if (decide != DECIDE_APPLY && decide != DECIDE_IDLE) begin
                        decide <= decide + 1'b1;
                        if (decide == DECIDE_EDGES && !ratio_bad) begin
                            hist0 <= 19'(work0[20:0] >> {averaging, 1'b0});
                            hist1 <= 19'(work1[20:0] >> {averaging, 1'b0});
                            hist2 <= 19'(work2[20:0] >> {averaging, 1'b0});
                            hist3 <= 19'(work3[20:0] >> {averaging, 1'b0});
                        end
                    end else if (decide == DECIDE_APPLY) begin
                        decide <= DECIDE_IDLE;
                        if (purpose == FOR_TRIM)
                            updates_used <= updates_after;
                        if (ratio_bad) begin
                            discards <= discards + 1'b1;
                            if (discards + 1'b1 == DISCARD_LIMIT) begin
                                trim_fail <= 1'b1;
                                fail_cause <= CAUSE_SCLK_RATIO;
                                state <= ST_FAIL;
                            end
                        end else begin
                            discards <= '0;
                            case (purpose)
                                FOR_BASE: begin
                                    step_base <= step_value;
                                    step_down <= $signed(trim0) > 6'sd0;
                                    if ($signed(trim0) > 6'sd0)
                                        trim0 <= trim0 - STEP_MOVE_CODE;
                                    else
                                        trim0 <= trim0 + STEP_MOVE_CODE;
                                    purpose <= FOR_MOVE;
                                end
                                FOR_MOVE: begin
                                    if (step_down)
                                        trim0 <= trim0 + STEP_MOVE_CODE;
                                    else
                                        trim0 <= trim0 - STEP_MOVE_CODE;
                                    if (step_raw < $signed({12'd0, step_low >> 1})) begin
                                        step <= 10'(step_raw[9:0]);
                                        trim_fail <= 1'b1;
                                        fail_cause <= CAUSE_STEP;
                                        state <= ST_FAIL;
                                    end else begin
                                        if (step_raw < $signed({12'd0, step_low}))
                                            step <= step_low;
                                        else if (step_raw > $signed({12'd0, step_high}))
                                            step <= step_high;
                                        else
                                            step <= 10'(step_raw[9:0]);
                                        outward_last <= 1'b0;
                                        updates_used <= '0;
                                        level_count <= '0;
                                        averaging <= AVG_4;
                                        last0 <= '0;
                                        last1 <= '0;
                                        last2 <= '0;
                                        last3 <= '0;
                                        best_valid <= 1'b0;
                                        pair_open <= 1'b0;
                                        purpose <= FOR_TRIM;
                                        state <= ST_TRIM;
                                    end
                                end
                                default: begin
                                    outward_last <= outward;

                                    if (best_now) begin
                                        best_valid <= 1'b1;
                                        best_score <= score;
                                        best0 <= trim0;
                                        best1 <= trim1;
                                        best2 <= trim2;
                                        best3 <= trim3;
                                    end

                                    if (outward && outward_last) begin
                                        trim_fail <= 1'b1;
                                        fail_cause <= CAUSE_RANGE;
                                        state <= ST_FAIL;
                                    end else if (pair_open) begin
                                        // the reading after a reversal at 64 updates applies no moves
                                        if (first_kept) begin
                                            trim0 <= first0;
                                            trim1 <= first1;
                                            trim2 <= first2;
                                            trim3 <= first3;
                                        end
                                        pair_open <= 1'b0;
                                        trim_done <= 1'b1;
                                        trim_ending <= END_PAIR;
                                        state <= ST_DONE;
                                    end else if (averaging == AVG_64 && !any_move) begin
                                        trim_done <= 1'b1;
                                        trim_ending <= END_QUIET;
                                        state <= ST_DONE;
                                    end else begin
                                        if (any_move) begin
                                            trim0 <= 6'(next0 - common);
                                            trim1 <= 6'(next1 - common);
                                            trim2 <= 6'(next2 - common);
                                            trim3 <= 6'(next3 - common);
                                            if (applied0 != 0) last0 <= applied0;
                                            if (applied1 != 0) last1 <= applied1;
                                            if (applied2 != 0) last2 <= applied2;
                                            if (applied3 != 0) last3 <= applied3;
                                        end

                                        if (averaging == AVG_64 && reversal) begin
                                            pair_open <= 1'b1;
                                            first_score <= score;
                                            first0 <= trim0;
                                            first1 <= trim1;
                                            first2 <= trim2;
                                            first3 <= trim3;
                                        end else if (averaging != AVG_64 && (!any_move || reversal || level_last)) begin
                                            averaging <= averaging + 1'b1;
                                            level_count <= '0;
                                            if (averaging == AVG_16)
                                                state <= ST_FINE;
                                        end else begin
                                            level_count <= level_count + 1'b1;
                                        end

                                        // budget ending, on the best set read at 64 updates
                                        if (updates_after >= UPDATE_BUDGET) begin
                                            pair_open <= 1'b0;
                                            if (kept_valid) begin
                                                trim0 <= kept0;
                                                trim1 <= kept1;
                                                trim2 <= kept2;
                                                trim3 <= kept3;
                                                trim_done <= 1'b1;
                                                trim_ending <= END_BUDGET;
                                                state <= ST_DONE;
                                            end else begin
                                                trim_fail <= 1'b1;
                                                fail_cause <= CAUSE_TIMEOUT;
                                                state <= ST_FAIL;
                                            end
                                        end
                                    end
                                end
                            endcase
                        end
                    end else begin
                        wait_cycles <= wait_cycles + 1'b1;
                        if (running_ref)
                            ref_cycles <= ref_cycles + 1'b1;
                        if (wait_cycles == WALL_LIMIT - 1'b1) begin
                            trim_fail <= 1'b1;
                            fail_cause <= CAUSE_TIMEOUT;
                            pending <= 1'b0;
                            state <= ST_FAIL;
                        end
                    end

                default: ;
            endcase
        end
    end

endmodule
