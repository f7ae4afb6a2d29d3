// ============================================================================
// threshold_engine.sv  offset null and margin-scan threshold search
// ============================================================================
module threshold_engine
    import rx_defs::*;
(
    input  logic              clk,
    input  logic              reset_n,
    input  logic [15:0]       data_word,
    input  logic [15:0]       edge_word,
    input  logic              start_null,
    input  logic              start_scan,
    input  logic              apply_acquire,
    input  logic              abort,
    input  logic [5:0]        h1_init,
    input  logic [15:0]       scan_settings,
    input  logic [11:0]       dwell_settings,
    input  logic [15:0]       window_settings,
    input  logic              checker_synced,
    input  logic [3:0][3:0]   word_errors,
    input  logic signed [5:0] data_offset,
    output logic signed [5:0] offset,
    output logic [7:0][5:0]   codes,
    output logic [7:0][5:0]   null_codes,
    output logic              cal_short,
    output logic              force_en,
    output logic              force_val,
    output logic              scanning,
    output logic              null_done,
    output logic              scan_done,
    output logic              failed,
    output logic [3:0]        fail_cause,
    output logic [2:0]        fail_index,
    output logic [3:0]        clipped,
    output logic [3:0][1:0]   scores,
    output logic [3:0][11:0]  ties,
    input  logic [4:0]        band_select,
    output logic [12:0]       band_read
);

    // ------------------------------------------------------------ settings
    logic [5:0] inner_offset, outer_offset, extension_offset;
    logic [6:0] min_codes;
    logic [7:0] count_words, window_words, track_words;
    logic [7:0] flush_words;

    assign inner_offset     = {2'b00, scan_settings[3:0]};
    assign outer_offset     = {2'b00, scan_settings[7:4]};
    assign extension_offset = {2'b00, scan_settings[11:8]};
    assign min_codes        = {3'b000, scan_settings[15:12]};
    assign count_words      = dwell_settings[7:0];
    assign flush_words      = {4'd0, dwell_settings[11:8]};
    assign window_words     = window_settings[7:0];
    assign track_words      = window_settings[15:8];

    // ------------------------------------------------------------ stream counts
    // Streams in slicer order: data even, data odd, edge even, edge odd.
    // Slicer k = 2 * stream + (0 for +h1, 1 for -h1).
    logic [3:0][3:0] word_ones;

    function automatic logic [3:0] count_bits(input logic [15:0] word, input int first);
        logic [3:0] count = '0;
        for (int k = first; k < 16; k += 2)
            count = count + {3'd0, word[k]};
        return count;
    endfunction

    assign word_ones[0] = count_bits(data_word, 0);
    assign word_ones[1] = count_bits(data_word, 1);
    assign word_ones[2] = count_bits(edge_word, 0);
    assign word_ones[3] = count_bits(edge_word, 1);

    // ------------------------------------------------------------ step timing
    // One step: the probe codes go out, flush_words pass, count_words count.
    // The step ends on its last counted word, taking that word's bits from
    // the inputs, so a step costs one word more than its flush and count.
    logic       step_busy, step_flush;
    logic [7:0] step_words;
    logic       step_start, step_end;

    assign step_end = step_busy && !step_flush && step_words + 8'd1 >= count_words;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step_busy  <= 1'b0;
            step_flush <= 1'b0;
            step_words <= '0;
        end else if (abort) begin
            step_busy  <= 1'b0;
            step_flush <= 1'b0;
            step_words <= '0;
        end else if (!step_busy) begin
            if (step_start) begin
                step_busy  <= 1'b1;
                step_flush <= 1'b1;
                step_words <= '0;
            end
        end else if (step_flush) begin
            if (step_words + 8'd1 >= flush_words) begin
                step_flush <= 1'b0;
                step_words <= '0;
            end else
                step_words <= step_words + 8'd1;
        end else if (step_end)
            step_busy <= 1'b0;
        else
            step_words <= step_words + 8'd1;
    end

    // ------------------------------------------------------------ step measurements
    logic [3:0][7:0] ones_sum, ones;
    logic [3:0]      dirty_sum, dirty;
    logic            lost_sum, lost_sync;

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            ones[s]  = ones_sum[s] + {4'd0, word_ones[s]};
            dirty[s] = dirty_sum[s] || word_errors[s] != 4'd0;
        end
        lost_sync = lost_sum || !checker_synced;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ones_sum  <= '0;
            dirty_sum <= '0;
            lost_sum  <= 1'b0;
        end else if (!step_busy || step_flush) begin
            ones_sum  <= '0;
            dirty_sum <= '0;
            lost_sum  <= 1'b0;
        end else begin
            ones_sum  <= ones;
            dirty_sum <= dirty;
            lost_sum  <= lost_sync;
        end
    end

    // ==================================================================
    // Offset null
    // ==================================================================
    // Each forced stream runs a binary search of its slicer's DAC, six steps,
    // then measures the code beside the result that it has not seen. The null
    // passes where codes L and L+1 give ones and zeros majorities, and takes
    // the one nearer to half. Two walks of one code follow a noisy pair.
    localparam logic [1:0] STREAM_SEARCH = 2'd0;
    localparam logic [1:0] STREAM_PAIR   = 2'd1;
    localparam logic [1:0] STREAM_DONE   = 2'd2;
    localparam logic [1:0] STREAM_FAIL   = 2'd3;
    localparam logic [7:0] HALF_COUNT    = 8'd64;
    localparam logic [3:0] NULL_STEPS    = 4'd9;

    logic            null_active, null_pass;
    logic [3:0]      null_step;
    logic [3:0][1:0] stream_state, stream_state_next;
    logic [3:0][2:0] search_bit, search_bit_next;
    logic [3:0][5:0] low, low_next, trial, result, result_next;
    logic [3:0][7:0] count_low, count_low_next, count_high, count_high_next;
    logic [3:0]      low_seen, low_seen_next, high_seen, high_seen_next;
    logic [3:0][1:0] walks, walks_next;
    logic [7:0]      null_failed;

    function automatic logic [7:0] distance_to_half(input logic [7:0] count);
        return count > HALF_COUNT ? count - HALF_COUNT : HALF_COUNT - count;
    endfunction

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            case (stream_state[s])
                STREAM_SEARCH: trial[s] = low[s] | (6'd1 << search_bit[s]);
                STREAM_PAIR:   trial[s] = low_seen[s] ? low[s] + 6'd1 : low[s];
                default:       trial[s] = result[s];
            endcase
        end
    end

    always_comb begin
        stream_state_next = stream_state;
        search_bit_next   = search_bit;
        low_next          = low;
        result_next       = result;
        count_low_next    = count_low;
        count_high_next   = count_high;
        low_seen_next     = low_seen;
        high_seen_next    = high_seen;
        walks_next        = walks;
        for (int s = 0; s < 4; s++) begin
            // record the step
            if (stream_state[s] == STREAM_SEARCH) begin
                if (ones[s] > HALF_COUNT) begin
                    low_next[s]       = trial[s];
                    count_low_next[s] = ones[s];
                    low_seen_next[s]  = 1'b1;
                    high_seen_next[s] = 1'b0;
                end else if (trial[s] == low[s] + 6'd1) begin
                    count_high_next[s] = ones[s];
                    high_seen_next[s]  = 1'b1;
                end
                if (search_bit[s] == 3'd0) begin
                    stream_state_next[s] = STREAM_PAIR;
                    if (low_next[s] == 6'd63)
                        stream_state_next[s] = STREAM_FAIL;
                end else
                    search_bit_next[s] = search_bit[s] - 3'd1;
            end else if (stream_state[s] == STREAM_PAIR) begin
                if (!low_seen[s]) begin
                    count_low_next[s] = ones[s];
                    low_seen_next[s]  = 1'b1;
                end else begin
                    count_high_next[s] = ones[s];
                    high_seen_next[s]  = 1'b1;
                end
            end

            // judge the pair once both codes are seen
            if (stream_state_next[s] == STREAM_PAIR && low_seen_next[s] && high_seen_next[s]) begin
                if (count_low_next[s] > HALF_COUNT && count_high_next[s] <= HALF_COUNT) begin
                    stream_state_next[s] = STREAM_DONE;
                    result_next[s] = distance_to_half(count_low_next[s]) <= distance_to_half(count_high_next[s])
                                     ? low_next[s] : low_next[s] + 6'd1;
                end else if (walks[s] == 2'd2) begin
                    stream_state_next[s] = STREAM_FAIL;
                end else if (count_low_next[s] <= HALF_COUNT) begin
                    if (low_next[s] == 6'd0)
                        stream_state_next[s] = STREAM_FAIL;
                    else begin
                        count_high_next[s] = count_low_next[s];
                        low_next[s]        = low_next[s] - 6'd1;
                        low_seen_next[s]   = 1'b0;
                        walks_next[s]      = walks[s] + 2'd1;
                    end
                end else begin
                    if (low_next[s] == 6'd62)
                        stream_state_next[s] = STREAM_FAIL;
                    else begin
                        count_low_next[s] = count_high_next[s];
                        low_next[s]       = low_next[s] + 6'd1;
                        high_seen_next[s] = 1'b0;
                        walks_next[s]     = walks[s] + 2'd1;
                    end
                end
            end
        end
    end

    logic null_streams_finished;

    always_comb begin
        null_streams_finished = 1'b1;
        for (int s = 0; s < 4; s++)
            if (stream_state_next[s] == STREAM_SEARCH || stream_state_next[s] == STREAM_PAIR)
                null_streams_finished = 1'b0;
    end

    // ------------------------------------------------------------ null outcome
    // At the end of the second pass, the first slicer that failed is reported.
    logic [7:0] null_failed_final;
    logic [2:0] null_fail_index;

    always_comb begin
        null_failed_final = null_failed;
        for (int s = 0; s < 4; s++)
            null_failed_final[2*s + 1] = stream_state_next[s] != STREAM_DONE;
        null_fail_index = 3'd0;
        for (int k = 7; k >= 0; k--)
            if (null_failed_final[k])
                null_fail_index = 3'(k);
    end

    // ==================================================================
    // Threshold scan
    // ==================================================================
    // At each offset of the grid every data slicer looks for the ends of its
    // errorless band, all four at once, each on its own error counter. A
    // search starts from the band found at the previous offset on the same
    // side (its ends, or its middle when neither end is errorless) and
    // bisects each open end. Codes 0 and 63 found errorless are beyond reach.
    localparam logic [2:0] SEARCH_TOP    = 3'd0;
    localparam logic [2:0] SEARCH_BOTTOM = 3'd1;
    localparam logic [2:0] SEARCH_CENTER = 3'd2;
    localparam logic [2:0] SEARCH_UP     = 3'd3;
    localparam logic [2:0] SEARCH_DOWN   = 3'd4;
    localparam logic [2:0] SEARCH_DONE   = 3'd5;
    localparam logic [2:0] SEARCH_UPPER  = 3'd6;
    localparam logic [2:0] SEARCH_LOWER  = 3'd7;
    localparam int         OFFSETS       = 7;

    logic [3:0][2:0] phase, phase_next;
    logic [3:0][5:0] cap_low, cap_high, good_up, good_up_next, good_down, good_down_next;
    logic [3:0][6:0] bad_up, bad_up_next, bad_down, bad_down_next;
    logic [3:0][5:0] end_high, end_high_next, end_low, end_low_next, probe, safe, safe_next;
    logic [3:0]      high_found, high_found_next, low_found, low_found_next;
    logic [3:0]      band_found, band_found_next, errorless;
    logic [3:0][5:0] center, upper, lower;

    // bands of data slicer d at offset index i, entry 4 * i + d
    logic       band_valid [4*OFFSETS];
    logic [5:0] band_low   [4*OFFSETS];
    logic [5:0] band_high  [4*OFFSETS];

    // counter j of data slicer d: 2 * path + previous bit, +h1 after a one
    function automatic int counter_of(input int d);
        return 2 * (d / 2) + (d % 2 == 0 ? 1 : 0);
    endfunction

    always_comb begin
        for (int d = 0; d < 4; d++) begin
            errorless[d] = !lost_sync && !dirty[counter_of(d)];
            center[d]    = 6'((7'(cap_low[d]) + 7'(cap_high[d])) >> 1);
            upper[d]     = 6'((7'(center[d]) + 7'(cap_high[d]) + 7'd1) >> 1);
            lower[d]     = 6'((7'(cap_low[d]) + 7'(center[d])) >> 1);
            case (phase[d])
                SEARCH_TOP:    probe[d] = cap_high[d];
                SEARCH_BOTTOM: probe[d] = cap_low[d];
                SEARCH_CENTER: probe[d] = center[d];
                SEARCH_UPPER:  probe[d] = upper[d];
                SEARCH_LOWER:  probe[d] = lower[d];
                SEARCH_UP:     probe[d] = 6'((7'(good_up[d]) + bad_up[d]) >> 1);
                SEARCH_DOWN:   probe[d] = 6'((bad_down[d] + 7'(good_down[d])) >> 1);
                default:       probe[d] = safe[d];
            endcase
        end
    end

    always_comb begin
        phase_next      = phase;
        good_up_next    = good_up;
        bad_up_next     = bad_up;
        good_down_next  = good_down;
        bad_down_next   = bad_down;
        end_high_next   = end_high;
        end_low_next    = end_low;
        high_found_next = high_found;
        low_found_next  = low_found;
        band_found_next = band_found;
        safe_next       = safe;
        for (int d = 0; d < 4; d++) begin
            if (errorless[d] && phase[d] != SEARCH_DONE)
                safe_next[d] = probe[d];

            // record the probe
            case (phase[d])
                SEARCH_TOP: begin
                    if (errorless[d]) begin
                        high_found_next[d] = 1'b1;
                        end_high_next[d]   = cap_high[d];
                        good_down_next[d]  = cap_high[d];
                    end
                    bad_up_next[d] = 7'(cap_high[d]);
                end
                SEARCH_BOTTOM: begin
                    if (errorless[d]) begin
                        low_found_next[d] = 1'b1;
                        end_low_next[d]   = cap_low[d];
                        good_up_next[d]   = cap_low[d];
                    end
                    bad_down_next[d] = 7'(cap_low[d]);
                end
                // a band found at a quarter point ends before the missed middle
                SEARCH_CENTER, SEARCH_UPPER, SEARCH_LOWER:
                    if (errorless[d]) begin
                        good_up_next[d]   = probe[d];
                        good_down_next[d] = probe[d];
                        if (phase[d] == SEARCH_UPPER) bad_down_next[d] = 7'(center[d]);
                        if (phase[d] == SEARCH_LOWER) bad_up_next[d]   = 7'(center[d]);
                    end
                SEARCH_UP:
                    if (errorless[d]) good_up_next[d] = probe[d];
                    else              bad_up_next[d]  = 7'(probe[d]);
                SEARCH_DOWN:
                    if (errorless[d]) good_down_next[d] = probe[d];
                    else              bad_down_next[d]  = 7'(probe[d]);
                default: ;
            endcase

            // choose the next probe
            case (phase[d])
                SEARCH_TOP:
                    if (cap_low[d] == cap_high[d]) begin
                        phase_next[d]      = SEARCH_DONE;
                        band_found_next[d] = errorless[d];
                        end_low_next[d]    = cap_low[d];
                    end else
                        phase_next[d] = SEARCH_BOTTOM;
                SEARCH_BOTTOM:
                    if (!high_found_next[d] && !low_found_next[d])
                        phase_next[d] = SEARCH_CENTER;
                // A narrow band can lie off the middle, so a missed middle
                // is followed by the quarter points before the band is
                // given up. The bisection after a quarter point is short
                // enough that the offset's probe count does not grow.
                SEARCH_CENTER, SEARCH_UPPER, SEARCH_LOWER:
                    if (!errorless[d]) begin
                        if (phase[d] == SEARCH_CENTER && upper[d] != center[d])
                            phase_next[d] = SEARCH_UPPER;
                        else if (phase[d] != SEARCH_LOWER && lower[d] != center[d])
                            phase_next[d] = SEARCH_LOWER;
                        else begin
                            phase_next[d]      = SEARCH_DONE;
                            band_found_next[d] = 1'b0;
                        end
                    end
                default: ;
            endcase

            // bisect the open ends, upper first
            if ((phase[d] == SEARCH_BOTTOM && (high_found_next[d] || low_found_next[d])) ||
                ((phase[d] == SEARCH_CENTER || phase[d] == SEARCH_UPPER || phase[d] == SEARCH_LOWER) &&
                 errorless[d]) ||
                phase[d] == SEARCH_UP || phase[d] == SEARCH_DOWN) begin
                if (!high_found_next[d] && bad_up_next[d] > 7'(good_up_next[d]) + 7'd1)
                    phase_next[d] = SEARCH_UP;
                else begin
                    if (!high_found_next[d]) begin
                        high_found_next[d] = 1'b1;
                        end_high_next[d]   = good_up_next[d];
                    end
                    if (!low_found_next[d] && $signed(7'(good_down_next[d])) > $signed(bad_down_next[d]) + 7'sd1)
                        phase_next[d] = SEARCH_DOWN;
                    else begin
                        if (!low_found_next[d]) begin
                            low_found_next[d] = 1'b1;
                            end_low_next[d]   = good_down_next[d];
                        end
                        phase_next[d]      = SEARCH_DONE;
                        band_found_next[d] = 1'b1;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------ grid and results
    logic [2:0]      offset_index;
    logic [3:0][5:0] cap_low_next, cap_high_next;
    logic [5:0]      grid [OFFSETS];
    logic [2:0]      cap_source [OFFSETS];

    always_comb begin
        grid[0] = 6'd0;
        grid[1] = inner_offset;
        grid[2] = -inner_offset;
        grid[3] = outer_offset;
        grid[4] = -outer_offset;
        grid[5] = extension_offset;
        grid[6] = -extension_offset;
        cap_source[0] = 3'd0;
        cap_source[1] = 3'd0;
        cap_source[2] = 3'd0;
        cap_source[3] = 3'd1;
        cap_source[4] = 3'd2;
        cap_source[5] = 3'd3;
        cap_source[6] = 3'd4;
    end

    // A threshold scores the smaller of its two phase margins, so the codes
    // of the best score are the intersection of the bands out to it; an
    // errorless outer offset counts as the top score. The middle of that tie
    // is taken when both ends are in reach, else the tie is narrowed by the
    // extension offsets. Only the slicers whose tie reaches code 0 or 63
    // search there, inside their tie, and only when the scan is early enough
    // to afford the extension's longest search within its time budget.
    typedef struct packed {
        logic       valid;
        logic [5:0] low;
        logic [5:0] high;
    } band_t;

    function automatic band_t meet(input band_t a, input band_t b);
        band_t overlap;
        overlap.low   = a.low > b.low ? a.low : b.low;
        overlap.high  = a.high < b.high ? a.high : b.high;
        overlap.valid = a.valid && b.valid && overlap.low <= overlap.high;
        return overlap;
    endfunction

    function automatic logic in_reach(input band_t a);
        return a.valid && a.low != 6'd0 && a.high != 6'd63;
    endfunction

    band_t [3:0] tie, chosen;
    band_t [3:0] tie_extended;
    logic  [3:0] needs_extension, too_narrow;
    logic [11:0] scan_count;

    // the extension's longest search (1008 words) still ends by word 2350
    localparam logic [11:0] EXTENSION_LAST_WORD = 12'd1342;
    logic  [3:0][5:0] data_threshold;

    // readout of one band, entry 4 * offset index + data slicer
    always_comb begin
        band_read = '0;
        if (int'(band_select) < 4 * OFFSETS)
            band_read = {band_valid[band_select], band_high[band_select], band_low[band_select]};
    end

    function automatic band_t band_at(input int i, input int d);
        band_t found;
        found.valid = band_valid[4*i + d];
        found.low   = band_low[4*i + d];
        found.high  = band_high[4*i + d];
        return found;
    endfunction

    band_t [3:0] level_inner, level_outer, one_side;

    // Codes tied at the inner score are told apart by the larger of their
    // two phase margins: where only one outer band meets the inner tie, the
    // tie shrinks to that overlap. The bands are measured already, so the
    // scan takes no longer.
    band_t [3:0] outer_plus, outer_minus;

    always_comb begin
        for (int d = 0; d < 4; d++) begin
            level_inner[d] = meet(meet(band_at(0, d), band_at(1, d)), band_at(2, d));
            level_outer[d] = meet(meet(level_inner[d], band_at(3, d)), band_at(4, d));
            outer_plus[d]  = meet(level_inner[d], band_at(3, d));
            outer_minus[d] = meet(level_inner[d], band_at(4, d));
            one_side[d]    = outer_plus[d].valid && !outer_minus[d].valid ? outer_plus[d]
                             : outer_minus[d].valid && !outer_plus[d].valid ? outer_minus[d] : level_inner[d];
            if (level_outer[d].valid) begin
                tie[d]    = level_outer[d];
                scores[d] = 2'd2;
            end else if (level_inner[d].valid) begin
                tie[d]    = one_side[d];
                scores[d] = 2'd1;
            end else begin
                tie[d]    = band_at(0, d);
                scores[d] = 2'd0;
            end
            needs_extension[d] = tie[d].valid && !in_reach(tie[d]);
            tie_extended[d]    = meet(meet(tie[d], band_at(5, d)), band_at(6, d));
            chosen[d]          = (needs_extension[d] && tie_extended[d].valid && in_reach(tie_extended[d]))
                                 ? tie_extended[d] : tie[d];
            clipped[d]         = chosen[d].valid && !in_reach(chosen[d]);
            too_narrow[d]      = !band_valid[d] || 7'(band_high[d]) - 7'(band_low[d]) + 7'd1 < min_codes;
            data_threshold[d]  = 6'((7'(chosen[d].low) + 7'(chosen[d].high)) >> 1);
            ties[d]            = {chosen[d].high, chosen[d].low};
        end
    end

    // The band found at the previous offset on the same side bounds the
    // search, because the eye narrows outward. Its ends are probed first at
    // offset 0 and the inner offsets, where they are often beyond reach.
    // Only the overlap with the tie counts further out, so the inner tie
    // bounds the search at the outer offsets and the tie at the extension.
    always_comb begin
        for (int d = 0; d < 4; d++) begin
            if (offset_index == 3'd0) begin
                cap_low_next[d]  = 6'd0;
                cap_high_next[d] = 6'd63;
            end else if (offset_index >= 3'd5) begin
                cap_low_next[d]  = tie[d].low;
                cap_high_next[d] = tie[d].high;
            end else if (offset_index >= 3'd3) begin
                cap_low_next[d]  = level_inner[d].low;
                cap_high_next[d] = level_inner[d].high;
            end else begin
                cap_low_next[d]  = band_low[4*cap_source[offset_index] + d];
                cap_high_next[d] = band_high[4*cap_source[offset_index] + d];
            end
        end
    end

    // ==================================================================
    // Sequence of null and scan
    // ==================================================================
    localparam logic [3:0] RUN_IDLE    = 4'd0;
    localparam logic [3:0] RUN_NULL    = 4'd1;
    localparam logic [3:0] RUN_SYNC    = 4'd2;
    localparam logic [3:0] RUN_BEGIN   = 4'd3;
    localparam logic [3:0] RUN_MOVE    = 4'd4;
    localparam logic [3:0] RUN_PROBE   = 4'd5;
    localparam logic [3:0] RUN_STEP    = 4'd6;
    localparam logic [3:0] RUN_RETURN  = 4'd7;
    localparam logic [3:0] RUN_TRACK   = 4'd8;
    localparam logic [3:0] RUN_FINISH  = 4'd9;
    localparam logic [3:0] RUN_CONFIRM = 4'd10;

    logic [3:0] run_state;
    logic [7:0] away_words, track_count;
    logic       offset_finished;
    logic [8:0] sync_words;

    assign step_start = ((run_state == RUN_NULL || run_state == RUN_CONFIRM) && !step_busy) ||
                        (run_state == RUN_MOVE && !step_busy && data_offset == offset) ||
                        (run_state == RUN_PROBE && !step_busy &&
                         !(offset != 6'sd0 && 9'(away_words) + 9'(flush_words) + 9'(count_words) + 9'd1 >
                           9'(window_words)));
    assign scanning   = run_state >= RUN_SYNC;

    function automatic logic [5:0] add_clamped(input logic [5:0] base, input logic signed [7:0] delta);
        logic signed [8:0] sum = $signed({3'b000, base}) + 9'(delta);
        if (sum < 0) return 6'd0;
        if (sum > 63) return 6'd63;
        return sum[5:0];
    endfunction

    function automatic logic signed [7:0] half_of(input logic signed [7:0] value);
        return value / 8'sd2;
    endfunction

    // ------------------------------------------------------------ codes to apply
    // Acquisition puts the data slicers at h1_init from their null codes and
    // the edge slicers at half of it. After the scan, an edge pair takes half
    // the lift of the data pair steered by the same bit: the even edge
    // follows the odd data pair, the odd edge the even one.
    logic [7:0][5:0]        acquire_codes, final_codes;
    logic signed [7:0]      lift [4];

    always_comb begin
        for (int s = 0; s < 4; s++) begin
            acquire_codes[2*s]   = add_clamped(null_codes[2*s], s < 2 ? 8'(h1_init) : 8'(h1_init >> 1));
            acquire_codes[2*s+1] = add_clamped(null_codes[2*s+1], s < 2 ? -8'(h1_init) : -8'(h1_init >> 1));
        end
        for (int d = 0; d < 4; d++) begin
            lift[d]           = $signed({2'b00, data_threshold[d]}) - $signed({2'b00, null_codes[d]});
            final_codes[d]    = data_threshold[d];
        end
        final_codes[4] = add_clamped(null_codes[4], half_of(lift[2]));
        final_codes[5] = add_clamped(null_codes[5], half_of(lift[3]));
        final_codes[6] = add_clamped(null_codes[6], half_of(lift[0]));
        final_codes[7] = add_clamped(null_codes[7], half_of(lift[1]));
    end

    // ------------------------------------------------------------ null streams
    // Each pass of the null starts its four searches afresh. A pass ends on
    // its last step; the result and the pair's counts carry on.
    logic null_stepping, null_pass_end;

    assign null_stepping = !abort && !start_null && !apply_acquire && !start_scan && run_state == RUN_NULL && step_end;
    assign null_pass_end = null_stepping && (null_streams_finished || null_step + 4'd1 == NULL_STEPS);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stream_state <= '0;
            search_bit   <= '0;
            low          <= '0;
            result       <= '0;
            count_low    <= '0;
            count_high   <= '0;
            low_seen     <= '0;
            high_seen    <= '0;
            walks        <= '0;
        end else if ((start_null && !abort) || null_pass_end) begin
            stream_state <= {4{STREAM_SEARCH}};
            search_bit   <= {4{3'd5}};
            low          <= '0;
            low_seen     <= '0;
            high_seen    <= '0;
            walks        <= '0;
            if (null_pass_end) begin
                result     <= result_next;
                count_low  <= count_low_next;
                count_high <= count_high_next;
            end
        end else if (null_stepping) begin
            stream_state <= stream_state_next;
            search_bit   <= search_bit_next;
            low          <= low_next;
            result       <= result_next;
            count_low    <= count_low_next;
            count_high   <= count_high_next;
            low_seen     <= low_seen_next;
            high_seen    <= high_seen_next;
            walks        <= walks_next;
        end
    end

    // ------------------------------------------------------------ null and scan
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run_state    <= RUN_IDLE;
            codes        <= {8{6'd31}};
            null_codes   <= {8{6'd31}};
            null_active  <= 1'b0;
            null_pass    <= 1'b0;
            null_step    <= '0;
            null_failed  <= '0;
            offset       <= '0;
            offset_index <= '0;
            scan_count   <= '0;
            phase        <= {4{SEARCH_DONE}};
            cap_low      <= '0;
            cap_high     <= '0;
            good_up      <= '0;
            bad_up       <= '0;
            good_down    <= '0;
            bad_down     <= '0;
            end_high     <= '0;
            end_low      <= '0;
            high_found   <= '0;
            low_found    <= '0;
            band_found   <= '0;
            safe         <= '0;
            for (int n = 0; n < 4 * OFFSETS; n++) begin
                band_valid[n] <= 1'b0;
                band_low[n]   <= '0;
                band_high[n]  <= '0;
            end
            away_words   <= '0;
            track_count  <= '0;
            offset_finished <= 1'b0;
            sync_words   <= '0;
            null_done    <= 1'b0;
            scan_done    <= 1'b0;
            failed       <= 1'b0;
            fail_cause   <= CAUSE_NONE;
            fail_index   <= '0;
        end else begin
            null_done <= 1'b0;
            scan_done <= 1'b0;
            if (scanning && scan_count != 12'hFFF)
                scan_count <= scan_count + 12'd1;

            if (abort) begin
                run_state   <= RUN_IDLE;
                null_active <= 1'b0;
                offset      <= '0;
            end else if (start_null) begin
                run_state    <= RUN_NULL;
                null_active  <= 1'b1;
                null_pass    <= 1'b0;
                null_step    <= '0;
                null_failed  <= '0;
                failed       <= 1'b0;
                fail_cause   <= CAUSE_NONE;
                fail_index   <= '0;
            end else if (apply_acquire) begin
                codes <= acquire_codes;
            end else if (start_scan) begin
                run_state  <= RUN_SYNC;
                sync_words <= '0;
                for (int n = 0; n < 4 * OFFSETS; n++)
                    band_valid[n] <= 1'b0;
                scan_count <= '0;
                failed     <= 1'b0;
                fail_cause <= CAUSE_NONE;
                for (int d = 0; d < 4; d++)
                    safe[d] <= codes[d];
            end else begin
                case (run_state)
                    // ---------------------------------------------------- null
                    RUN_NULL:
                        if (step_end) begin
                            null_step <= null_step + 4'd1;
                            if (null_pass_end) begin
                                for (int s = 0; s < 4; s++) begin
                                    null_codes[2*s + (null_pass ? 1 : 0)] <= result_next[s];
                                    codes[2*s + (null_pass ? 1 : 0)]      <= result_next[s];
                                    null_failed[2*s + (null_pass ? 1 : 0)] <= stream_state_next[s] != STREAM_DONE;
                                end
                                null_step <= '0;
                                if (!null_pass)
                                    null_pass <= 1'b1;
                                else begin
                                    run_state   <= RUN_IDLE;
                                    null_active <= 1'b0;
                                    null_done   <= 1'b1;
                                    if (null_failed_final != '0) begin
                                        failed     <= 1'b1;
                                        fail_cause <= CAUSE_OFFSET_RANGE;
                                        fail_index <= null_fail_index;
                                    end
                                end
                            end
                        end else if (!step_busy) begin
                            for (int s = 0; s < 4; s++)
                                codes[2*s + (null_pass ? 1 : 0)] <= trial[s];
                        end

                    // ---------------------------------------------------- scan
                    RUN_SYNC:
                        if (checker_synced) begin
                            run_state    <= RUN_BEGIN;
                            offset_index <= '0;
                        end else if (sync_words == 9'd255) begin
                            run_state  <= RUN_IDLE;
                            scan_done  <= 1'b1;
                            failed     <= 1'b1;
                            fail_cause <= CAUSE_NO_SYNC;
                        end else
                            sync_words <= sync_words + 9'd1;

                    RUN_BEGIN: begin
                        for (int d = 0; d < 4; d++) begin
                            cap_low[d]  <= cap_low_next[d];
                            cap_high[d] <= cap_high_next[d];
                            bad_up[d]   <= 7'(cap_high_next[d]) + 7'd1;
                            bad_down[d] <= 7'(cap_low_next[d]) - 7'd1;
                            if (offset_index != 3'd0 && !band_valid[4*cap_source[offset_index] + d])
                                phase[d] <= SEARCH_DONE;
                            else if (offset_index >= 3'd3 && !level_inner[d].valid)
                                phase[d] <= SEARCH_DONE;
                            else if (offset_index >= 3'd5 && !needs_extension[d])
                                phase[d] <= SEARCH_DONE;
                            else
                                phase[d] <= offset_index <= 3'd2 ? SEARCH_TOP : SEARCH_CENTER;
                        end
                        high_found <= '0;
                        low_found  <= '0;
                        band_found <= '0;
                        offset     <= grid[offset_index];
                        run_state  <= RUN_MOVE;
                    end

                    // the first probe starts in the word of arrival
                    RUN_MOVE:
                        if (step_start) begin
                            for (int d = 0; d < 4; d++)
                                codes[d] <= probe[d];
                            away_words <= offset != 6'sd0 ? 8'd1 : 8'd0;
                            run_state  <= RUN_STEP;
                        end

                    RUN_PROBE: begin
                        if (offset != 6'sd0)
                            away_words <= away_words + 8'd1;
                        if (step_start) begin
                            for (int d = 0; d < 4; d++)
                                codes[d] <= probe[d];
                            run_state <= RUN_STEP;
                        end else if (!step_busy) begin
                            offset          <= '0;
                            offset_finished <= 1'b0;
                            run_state       <= RUN_RETURN;
                        end
                    end

                    RUN_STEP: begin
                        if (offset != 6'sd0)
                            away_words <= away_words + 8'd1;
                        if (step_end) begin
                            phase      <= phase_next;
                            good_up    <= good_up_next;
                            bad_up     <= bad_up_next;
                            good_down  <= good_down_next;
                            bad_down   <= bad_down_next;
                            end_high   <= end_high_next;
                            end_low    <= end_low_next;
                            high_found <= high_found_next;
                            low_found  <= low_found_next;
                            band_found <= band_found_next;
                            safe       <= safe_next;
                            if (phase_next == {4{SEARCH_DONE}}) begin
                                for (int d = 0; d < 4; d++) begin
                                    band_valid[4*offset_index + d] <= band_found_next[d];
                                    band_low[4*offset_index + d]   <= end_low_next[d];
                                    band_high[4*offset_index + d]  <= end_high_next[d];
                                    codes[d]                    <= safe_next[d];
                                end
                                offset_finished <= 1'b1;
                                if (offset == 6'sd0) begin
                                    offset_index <= offset_index + 3'd1;
                                    run_state    <= RUN_BEGIN;
                                end else begin
                                    offset    <= '0;
                                    run_state <= RUN_RETURN;
                                end
                            end else
                                run_state <= RUN_PROBE;
                        end
                    end

                    RUN_RETURN:
                        if (data_offset == 6'sd0) begin
                            track_count <= '0;
                            run_state   <= RUN_TRACK;
                        end

                    RUN_TRACK:
                        if (track_count + 8'd1 >= track_words) begin
                            if (!offset_finished) begin
                                offset    <= grid[offset_index];
                                run_state <= RUN_MOVE;
                            end else if (offset_index == 3'd4 && needs_extension != '0 && extension_offset != '0 &&
                                         scan_count <= EXTENSION_LAST_WORD) begin
                                offset_index <= 3'd5;
                                run_state    <= RUN_BEGIN;
                            end else if (offset_index == 3'd4 || offset_index == 3'd6)
                                run_state <= RUN_FINISH;
                            else begin
                                offset_index <= offset_index + 3'd1;
                                run_state    <= RUN_BEGIN;
                            end
                        end else
                            track_count <= track_count + 8'd1;

                    RUN_FINISH: begin
                        codes <= final_codes;
                        if (too_narrow != '0) begin
                            run_state  <= RUN_IDLE;
                            scan_done  <= 1'b1;
                            failed     <= 1'b1;
                            fail_cause <= CAUSE_FEW_ERRORLESS;
                            fail_index <= too_narrow[0] ? 3'd0 : too_narrow[1] ? 3'd1 : too_narrow[2] ? 3'd2 : 3'd3;
                        end else
                            run_state <= RUN_CONFIRM;
                    end

                    // A probe's few counts can pass a closed eye by chance,
                    // so the chosen codes must hold one more errorless step.
                    RUN_CONFIRM:
                        if (step_end) begin
                            run_state <= RUN_IDLE;
                            scan_done <= 1'b1;
                            if (errorless != 4'hF) begin
                                failed     <= 1'b1;
                                fail_cause <= CAUSE_FEW_ERRORLESS;
                                fail_index <= !errorless[0] ? 3'd0 : !errorless[1] ? 3'd1 : !errorless[2] ? 3'd2 : 3'd3;
                            end
                        end

                    default: ;
                endcase

            end
        end
    end

    assign cal_short = null_active;
    assign force_en  = null_active;
    assign force_val = null_active && !null_pass;

endmodule
