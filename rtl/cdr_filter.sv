// ============================================================================
// cdr_filter.sv  Alexander votes, loop filter and mixer controls
// ============================================================================
module cdr_filter
    import rx_defs::*;
(
    input  logic              clk,
    input  logic              reset_n,
    input  logic [15:0]       data_word,
    input  logic [15:0]       edge_word,
    input  logic              enable,
    input  logic              clear_frequency,
    input  logic [3:0]        prop_shift,
    input  logic [3:0]        int_shift,
    input  logic signed [5:0] offset,
    output logic [5:0]        p,
    output logic signed [5:0] data_offset,
    output logic signed [15:0] frequency,
    output logic [4:0]        early_count,
    output logic [4:0]        late_count,
    output logic [4:0]        transition_count,
    output logic [15:0]       cell_data,
    output logic              sign_i_data,
    output logic              sign_q_data,
    output logic [5:0]        code_data,
    output logic [15:0]       cell_edge,
    output logic              sign_i_edge,
    output logic              sign_q_edge,
    output logic [5:0]        code_edge
);

    // 1 code = 2^16 phase units; 500 ppm is 0.256 code a word
    localparam logic signed [15:0] FREQUENCY_LIMIT = 16'sd16777;
    localparam logic signed [23:0] STEP_LIMIT      = 24'sd65535;

    // ------------------------------------------------------------ votes
    // Bit 0 of each vector is the last bit of the previous word, so the
    // word's last edge is voted one word later, against the next d0.
    logic        last_data, last_edge;
    logic [16:0] data_bits;
    logic [15:0] edge_bits, transitions, early, late;

    assign data_bits = {data_word, last_data};
    assign edge_bits = {edge_word[14:0], last_edge};

    always_comb begin
        for (int k = 0; k < 16; k++) begin
            transitions[k] = data_bits[k] != data_bits[k+1];
            early[k]       = transitions[k] && edge_bits[k] == data_bits[k];
            late[k]        = transitions[k] && edge_bits[k] == data_bits[k+1];
        end
    end

    always_comb begin
        early_count      = count_ones({2'b00, early});
        late_count       = count_ones({2'b00, late});
        transition_count = count_ones({2'b00, transitions});
    end

    // ------------------------------------------------------------ loop filter
    // Early votes raise p. The proportional path and the integrator update
    // stop while the data mixer is away from offset 0, and the stored
    // frequency keeps moving p.
    logic [21:0]        phase;
    logic signed [23:0] vote_scaled, proportional, integral, step, frequency_sum;
    logic signed [21:0] step_limited;
    logic signed [15:0] frequency_next;
    logic               frozen;

    assign p = phase[21:16];

    always_comb begin
        vote_scaled   = ($signed({19'd0, early_count}) - $signed({19'd0, late_count})) <<< 16;
        proportional  = vote_scaled >>> prop_shift;
        integral      = vote_scaled >>> int_shift;
        frequency_sum = 24'(frequency) + integral;
        if (frequency_sum > 24'(FREQUENCY_LIMIT))
            frequency_next = FREQUENCY_LIMIT;
        else if (frequency_sum < -24'(FREQUENCY_LIMIT))
            frequency_next = -FREQUENCY_LIMIT;
        else
            frequency_next = frequency_sum[15:0];
        if (frozen)
            frequency_next = frequency;
        step = 24'(frequency_next) + (frozen ? 24'sd0 : proportional);
        if (step > STEP_LIMIT)
            step_limited = 22'(STEP_LIMIT);
        else if (step < -STEP_LIMIT)
            step_limited = -22'(STEP_LIMIT);
        else
            step_limited = step[21:0];
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= '0;
            frequency <= '0;
            last_data <= 1'b0;
            last_edge <= 1'b0;
        end else begin
            last_data <= data_word[15];
            last_edge <= edge_word[15];
            if (clear_frequency)
                frequency <= '0;
            else if (enable) begin
                frequency <= frequency_next;
                phase     <= phase + step_limited;
            end
        end
    end

    // ------------------------------------------------------------ mixers
    // Both mixers chase their targets one code an update, so a CDR step and a
    // scan step that fall together still move a mixer by one code.
    logic [5:0] data_target, edge_target;

    assign data_target = p + offset;
    assign edge_target = p + 6'd16;
    assign data_offset = code_data - p;
    assign frozen      = offset != 6'sd0 || data_offset != 6'sd0;

    pi_controls #(.RESET_CODE(6'd0)) data_mixer (
        .clk     (clk),
        .reset_n (reset_n),
        .target  (data_target),
        .cells    (cell_data),
        .sign_i  (sign_i_data),
        .sign_q  (sign_q_data),
        .code    (code_data)
    );

    pi_controls #(.RESET_CODE(6'd16)) edge_mixer (
        .clk     (clk),
        .reset_n (reset_n),
        .target  (edge_target),
        .cells    (cell_edge),
        .sign_i  (sign_i_edge),
        .sign_q  (sign_q_edge),
        .code    (code_edge)
    );

endmodule
