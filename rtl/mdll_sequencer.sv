// ------------------------------------------------------------------
// mdll_sequencer.sv  start-up, band search, offset trim and lock
// ------------------------------------------------------------------
module mdll_sequencer (
    input  logic       refck,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       late,
    input  logic       outside,
    input  logic [3:0] acquire_period,
    input  logic       count_done,
    input  logic [7:0] count,
    output logic       count_start,
    output logic       count_long,
    output logic       en,
    output logic       pre,
    output logic       injen,
    output logic       hold,
    output logic       acq,
    output logic       swap,
    output logic [3:0] band,
    output logic [4:0] trim,
    output logic       lock,
    output logic       lost,
    output logic       fail,
    output logic [3:0] state,
    output logic [6:0] handover
);

    localparam logic [3:0] IDLE          = 4'd0;
    localparam logic [3:0] BIAS          = 4'd1;
    localparam logic [3:0] SEARCH        = 4'd2;
    localparam logic [3:0] PAIR          = 4'd3;
    localparam logic [3:0] RELEASE       = 4'd4;
    localparam logic [3:0] PULLIN        = 4'd5;
    localparam logic [3:0] TRIM_STRAIGHT = 4'd6;
    localparam logic [3:0] TRIM_SWAPPED  = 4'd7;
    localparam logic [3:0] TRACK         = 4'd8;
    localparam logic [3:0] FAIL          = 4'd9;
    localparam logic [3:0] HELD          = 4'd10;
    localparam logic [3:0] ACQUIRE       = 4'd11;

    localparam logic [6:0] BIAS_LAST    = 7'd24;
    localparam logic [6:0] PRESET_LAST  = 7'd3;
    localparam logic [6:0] RELEASE_LAST = 7'd7;
    localparam logic [6:0] SETTLE_LAST  = 7'd47;
    localparam logic [6:0] VOTE_LAST    = 7'd63;
    localparam logic [6:0] TRACK_LAST   = 7'd63;
    localparam logic [6:0] VOTE_HALF    = 7'd8;
    localparam logic [6:0] TRACK_HALF   = 7'd32;
    localparam logic [6:0] ACQUIRE_LAST = 7'd99;
    localparam logic [5:0] CLEAN_RUN    = 6'd32;
    localparam logic [7:0] SHORT_TARGET = 8'd32;
    localparam logic [7:0] LONG_TARGET  = 8'd128;
    localparam logic [4:0] MID_CODE     = 5'd16;
    localparam logic [4:0] TOP_CODE     = 5'd31;
    localparam logic [4:0] LOW_LOCK     = 5'd2;
    localparam logic [4:0] HIGH_LOCK    = 5'd29;
    localparam logic [3:0] TOP_BAND     = 4'd15;

    logic [3:0] state_q;
    logic [6:0] timer;
    logic [3:0] band_q;
    logic [3:0] search_bit;
    logic       pair_second;
    logic [3:0] other_band;
    logic [7:0] first_count;
    logic       end_outward;
    logic       retried;
    logic [1:0] windows;
    logic       last_right;
    logic [4:0] trim_q;
    logic [4:0] sar_code;
    logic [4:0] sar_bit;
    logic [4:0] code_straight;
    logic [6:0] votes;
    logic [6:0] voted;
    logic       swap_q;
    logic       lock_q;
    logic       fail_q;
    logic [3:0] phase;
    logic       burst_clean;
    logic       last_clean;
    logic       counted_q;
    logic       last_flagged;
    logic [5:0] clean_run;
    logic [6:0] handover_q;
    logic       track_decided;
    logic       track_late;

    function automatic logic [7:0] distance(input logic [7:0] value, input logic [7:0] target);
        return value >= target ? value - target : target - value;
    endfunction

    function automatic logic outward(input logic [3:0] band_number, input logic [7:0] edges);
        return (band_number == 4'd0 && edges < LONG_TARGET) || (band_number == TOP_BAND && edges > LONG_TARGET);
    endfunction

    function automatic logic at_edge(input logic [4:0] code);
        return code == 5'd0 || code == TOP_CODE;
    endfunction

    function automatic logic in_range(input logic [4:0] code);
        return code >= LOW_LOCK && code <= HIGH_LOCK;
    endfunction
    // ------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------
    logic       window_right;
    logic       trimming;
    logic       injecting;
    logic       defined;
    logic       counted;
    logic       flagged;
    logic       clean;
    logic [6:0] votes_now;
    logic [6:0] voted_now;
    logic       late_majority;
    logic       keep_bit;
    logic [4:0] sar_next;
    logic [4:0] code_middle;
    logic       trim_edge;
    logic       trim_finished;
    logic       trim_unclean;
    logic [3:0] burst_last;
    logic       burst_end;
    logic       burst_passed;
    logic       hand_over;
    logic       acquire_timeout;
    logic       pullin_done;
    logic       pullin_timeout;
    logic       give_up;
    logic       fail_band;
    logic       fail_trim;
    logic [4:0] track_next;
    logic       track_decided_now;
    logic       track_step;
    logic       track_end;
    logic       lose_lock;
    logic       lose_window;
    logic       begin_search;
    logic       window_done;

    always_comb begin
        window_right = count == SHORT_TARGET;
        trimming     = state_q == TRIM_STRAIGHT || state_q == TRIM_SWAPPED;
        injecting    = state_q == PULLIN || trimming || state_q == TRACK;
        defined      = state_q <= ACQUIRE;
        burst_last   = acquire_period - 4'd2;

        // a count that ends as a new one starts belongs to the window it replaced
        window_done = count_done && !count_start;

        // cycles whose window runs, as the controls of this edge set them
        counted = injecting || state_q == HELD || (state_q == ACQUIRE && phase < burst_last);
        flagged = outside && counted_q;
        clean   = clean_run >= CLEAN_RUN;

        // flagged cycles are left out of the votes and of the majority
        votes_now     = votes + {6'd0, late && !flagged};
        voted_now     = voted + {6'd0, !flagged};
        late_majority = {votes_now, 1'b0} > {1'b0, voted_now};
        keep_bit      = late_majority;
        sar_next      = keep_bit ? (sar_code | sar_bit) : sar_code;
        code_middle   = 5'(({1'b0, code_straight} + {1'b0, sar_next} + 6'd1) >> 1);
        trim_finished = state_q == TRIM_SWAPPED && timer == VOTE_LAST && sar_bit == 5'd1;
        trim_edge     = trim_finished && (at_edge(code_straight) || at_edge(sar_next) || !in_range(code_middle));
        trim_unclean  = trim_finished && !clean;

        // acquisition hands over at a release after two clean bursts in a row
        burst_end       = state_q == ACQUIRE && phase == burst_last;
        burst_passed    = burst_clean && !flagged;
        hand_over       = burst_end && burst_passed && last_clean;
        acquire_timeout = state_q == ACQUIRE && timer >= ACQUIRE_LAST && !hand_over;

        pullin_done    = window_right && last_right && clean;
        pullin_timeout = state_q == PULLIN && window_done && !pullin_done && windows == 2'd3;

        // a step needs a straight and a swapped window that agree, so the flop's own offset
        // does not walk the code up and down between them
        track_decided_now = {votes_now, 1'b0} != {1'b0, voted_now};
        track_step = state_q == TRACK && timer == TRACK_LAST && track_decided_now && track_decided
                     && track_late == late_majority;
        if (late_majority)
            track_next = trim_q + 5'd1;
        else
            track_next = trim_q - 5'd1;
        track_end   = track_step && at_edge(track_next);
        lose_lock   = state_q == TRACK && window_done && !window_right && !track_end;
        lose_window = state_q == TRACK && flagged && last_flagged && !lose_lock && !track_end;

        // a trim out of range after the retry keeps the clock, an end band that counted outward stops it
        give_up   = acquire_timeout || pullin_timeout || (trimming && window_done && !window_right) || trim_edge
                    || trim_unclean || track_end;
        fail_band = retried && give_up && end_outward;
        fail_trim = retried && (trim_edge || track_end) && !end_outward;

        begin_search = (state_q == BIAS && timer == BIAS_LAST) || (give_up && retried && !fail_band && !fail_trim)
                       || lose_lock || (restart && state_q != IDLE) || !defined;
    end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    always_ff @(posedge refck or negedge reset_n) begin
        if (!reset_n) begin
            state_q       <= IDLE;
            timer         <= 7'd0;
            band_q        <= 4'd0;
            search_bit    <= 4'd0;
            pair_second   <= 1'b0;
            other_band    <= 4'd0;
            first_count   <= 8'd0;
            end_outward   <= 1'b0;
            retried       <= 1'b0;
            windows       <= 2'd0;
            last_right    <= 1'b0;
            trim_q        <= MID_CODE;
            sar_code      <= 5'd0;
            sar_bit       <= 5'd0;
            code_straight <= 5'd0;
            votes         <= 7'd0;
            voted         <= 7'd0;
            swap_q        <= 1'b0;
            lock_q        <= 1'b0;
            fail_q        <= 1'b0;
            phase         <= 4'd0;
            burst_clean   <= 1'b0;
            last_clean    <= 1'b0;
            counted_q     <= 1'b0;
            last_flagged  <= 1'b0;
            clean_run     <= 6'd0;
            handover_q    <= 7'd0;
            track_decided <= 1'b0;
            track_late    <= 1'b0;
            lost          <= 1'b0;
            count_start   <= 1'b0;
            count_long    <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            lost         <= 1'b0;
            timer        <= timer + 7'd1;
            counted_q    <= counted;
            last_flagged <= flagged;

            // flag-free run while injected
            if (!injecting || flagged)
                clean_run <= 6'd0;
            else if (counted_q && !clean)
                clean_run <= clean_run + 6'd1;

            case (state_q)
                IDLE: begin
                    timer <= 7'd0;
                    if (enable)
                        state_q <= BIAS;
                end

                // MSB first, a count at or above the target keeps the trial bit
                // because a higher band is slower
                SEARCH:
                    if (window_done) begin
                        count_start <= 1'b1;
                        if (search_bit == 4'd1) begin
                            state_q     <= PAIR;
                            pair_second <= 1'b0;
                            count_long  <= 1'b1;
                            if (count < SHORT_TARGET)
                                band_q <= band_q & ~search_bit;
                        end else begin
                            search_bit <= search_bit >> 1;
                            band_q     <= ((count >= SHORT_TARGET) ? band_q : band_q & ~search_bit) | (search_bit >> 1);
                        end
                    end

                // the search result and its slower neighbour, or its faster one at band 15
                PAIR:
                    if (window_done) begin
                        if (!pair_second) begin
                            pair_second <= 1'b1;
                            first_count <= count;
                            other_band  <= band_q;
                            band_q      <= band_q == TOP_BAND ? band_q - 4'd1 : band_q + 4'd1;
                            count_start <= 1'b1;
                        end else begin
                            state_q     <= RELEASE;
                            timer       <= 7'd0;
                            end_outward <= outward(band_q, count) || outward(other_band, first_count);
                            if (distance(count, LONG_TARGET) >= distance(first_count, LONG_TARGET)) begin
                                band_q     <= other_band;
                                other_band <= band_q;
                            end
                        end
                    end

                // the last phase of a burst clears hold, so the next edge is the first release
                RELEASE:
                    if (timer == RELEASE_LAST) begin
                        state_q     <= ACQUIRE;
                        timer       <= 7'd0;
                        phase       <= acquire_period - 4'd1;
                        burst_clean <= 1'b1;
                        last_clean  <= 1'b0;
                        handover_q  <= 7'd0;
                    end

                // phase counts edges from the last release. Hold blocks the edge after the
                // last pumped one, and the next edge releases the ring again.
                ACQUIRE: begin
                    phase <= phase >= acquire_period - 4'd1 ? 4'd0 : phase + 4'd1;
                    if (burst_end) begin
                        burst_clean <= 1'b1;
                        last_clean  <= burst_passed;
                    end else if (flagged) begin
                        burst_clean <= 1'b0;
                    end
                    if (hand_over) begin
                        state_q     <= PULLIN;
                        handover_q  <= timer + 7'd1;
                        windows     <= 2'd0;
                        last_right  <= 1'b0;
                        count_long  <= 1'b0;
                        count_start <= 1'b1;
                    end
                end

                PULLIN:
                    if (window_done) begin
                        count_start <= 1'b1;
                        windows     <= windows + 2'd1;
                        last_right  <= window_right;
                        if (pullin_done) begin
                            state_q  <= TRIM_STRAIGHT;
                            timer    <= 7'd0;
                            sar_code <= 5'd0;
                            sar_bit  <= MID_CODE;
                            trim_q   <= MID_CODE;
                            votes    <= 7'd0;
                            voted    <= 7'd0;
                        end
                    end

                // each bit settles for 48 cycles, then 16 signs vote
                TRIM_STRAIGHT, TRIM_SWAPPED: begin
                    if (window_done)
                        count_start <= 1'b1;
                    if (timer > SETTLE_LAST) begin
                        votes <= votes_now;
                        voted <= voted_now;
                    end
                    if (timer == VOTE_LAST) begin
                        timer    <= 7'd0;
                        votes    <= 7'd0;
                        voted    <= 7'd0;
                        sar_code <= sar_next;
                        sar_bit  <= sar_bit >> 1;
                        trim_q   <= sar_next | (sar_bit >> 1);
                        if (sar_bit == 5'd1) begin
                            sar_code <= 5'd0;
                            sar_bit  <= MID_CODE;
                            trim_q   <= MID_CODE;
                            if (state_q == TRIM_STRAIGHT) begin
                                state_q       <= TRIM_SWAPPED;
                                code_straight <= sar_next;
                                swap_q        <= 1'b1;
                            end else begin
                                state_q       <= TRACK;
                                trim_q        <= code_middle;
                                swap_q        <= 1'b0;
                                lock_q        <= 1'b1;
                                track_decided <= 1'b0;
                            end
                        end
                    end
                end

                // one code step for two agreeing windows, the flop swapped on alternate windows
                TRACK: begin
                    if (window_done)
                        count_start <= 1'b1;
                    votes <= votes_now;
                    voted <= voted_now;
                    if (timer == TRACK_LAST) begin
                        timer         <= 7'd0;
                        votes         <= 7'd0;
                        voted         <= 7'd0;
                        swap_q        <= ~swap_q;
                        // after a step two whole windows at the new code must agree again,
                        // since the loop is still settling through the first one
                        track_decided <= track_decided_now && !track_step;
                        track_late    <= late_majority;
                        if (track_step)
                            trim_q <= track_next;
                    end
                end

                default: begin
                end
            endcase

            // ------------------------------------------------------------------
            // Loss of the window, retry, failure and restart
            // ------------------------------------------------------------------
            // The ring is held at the next fall and released on the edge after, on the
            // same band and code with VCTRL where tracking left it.
            if (lose_window) begin
                state_q     <= ACQUIRE;
                timer       <= 7'd0;
                phase       <= burst_last;
                burst_clean <= 1'b0;
                last_clean  <= 1'b0;
                lock_q      <= 1'b0;
                swap_q      <= 1'b0;
                count_start <= 1'b0;
            end

            if (give_up) begin
                lock_q <= 1'b0;
                swap_q <= 1'b0;
                trim_q <= MID_CODE;
                if (!retried) begin
                    state_q    <= RELEASE;
                    timer      <= 7'd0;
                    retried    <= 1'b1;
                    band_q     <= other_band;
                    other_band <= band_q;
                end else if (fail_band) begin
                    state_q <= FAIL;
                    fail_q  <= 1'b1;
                end else if (fail_trim) begin
                    state_q <= HELD;
                    fail_q  <= 1'b1;
                    trim_q  <= track_end ? track_next : code_middle;
                end
            end

            if (lose_lock || lose_window || track_end)
                lost <= 1'b1;

            if (begin_search) begin
                state_q     <= SEARCH;
                timer       <= 7'd0;
                band_q      <= 4'b1000;
                search_bit  <= 4'b1000;
                count_long  <= 1'b0;
                count_start <= 1'b1;
                trim_q      <= MID_CODE;
                swap_q      <= 1'b0;
                lock_q      <= 1'b0;
                fail_q      <= 1'b0;

                // a loss of lock keeps the retry spent, so a trim out of range cannot restart forever
                if (!lose_lock || restart)
                    retried <= 1'b0;
            end

            if (!enable) begin
                state_q <= IDLE;
                lock_q  <= 1'b0;
                fail_q  <= 1'b0;
                trim_q  <= MID_CODE;
                swap_q  <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------
    // Controls
    // ------------------------------------------------------------------
    logic running;
    logic waiting;
    logic releasing;

    always_comb begin
        running   = injecting || state_q == HELD || (state_q == ACQUIRE && phase != burst_last);
        releasing = state_q == RELEASE && timer > PRESET_LAST;
        waiting   = releasing || state_q == ACQUIRE;
        en       = state_q != IDLE;
        pre      = !(running || waiting);
        injen    = running || waiting;
        hold     = !running;
        acq      = releasing || state_q == ACQUIRE;
        swap     = swap_q;
        band     = band_q;
        trim     = trim_q;
        lock     = lock_q && state_q == TRACK;
        fail     = fail_q;
        state    = state_q;
        handover = handover_q;
    end

endmodule
