module calibration #(
    parameter bit          GAIN_RISING = 1'b1,
    parameter int unsigned EDGE_SETTLE = 10,
    parameter int unsigned MAX_MEASUREMENTS = 5
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              restart,
    input  logic              clear,
    input  logic [4:0]        n,
    input  logic [4:0]        start_band,
    input  logic              manual,
    input  logic [9:0]        alpha,
    input  logic [7:0]        q,
    input  logic              borrow,
    output logic [4:0]        band,
    output logic              load,
    output logic              gate,
    output logic              edge_hold,
    output logic              edge_high,
    output logic              busy,
    output logic              done,
    output logic              finishing,
    output logic              unreachable,
    output logic signed [8:0] residue,
    output logic [2:0]        measurements,
    output logic [4:0]        band_moves
);

    typedef enum logic [2:0] {IDLE, LOAD, GATE, SETTLE, FOLD} state_t;

    state_t     state;
    logic [4:0] timer;
    logic [4:0] code;
    logic       kept;

    // the last two counts, for the slope
    logic [1:0] points;
    logic [4:0] older_code;
    logic [8:0] older_count;
    logic [4:0] newer_code;
    logic [8:0] newer_count;

    // bracket: fast side R < 0, slow side R > 0
    logic       fast_valid;
    logic [4:0] fast_code;
    logic [8:0] fast_magnitude;
    logic       slow_valid;
    logic [4:0] slow_code;
    logic [8:0] slow_magnitude;

    assign band = (busy || kept) ? code : start_band;

    // slope from the last two counts, alpha = (Mb cb - Ma ca) / (Ma - Mb)
    logic [13:0]        newer_product;
    logic [13:0]        older_product;
    logic signed [15:0] slope_numerator;
    logic signed [10:0] slope_denominator;
    logic [14:0]        numerator;
    logic [9:0]         denominator;

    assign newer_product = 14'(newer_count * newer_code);
    assign older_product = 14'(older_count * older_code);
    assign slope_numerator = $signed({2'b0, newer_product}) - $signed({2'b0, older_product});
    assign slope_denominator = $signed({2'b0, older_count}) - $signed({2'b0, newer_count});
    assign numerator = slope_denominator[10] ? 15'(-slope_numerator) : 15'(slope_numerator);
    assign denominator = slope_denominator[10] ? 10'(-slope_denominator) : slope_denominator[9:0];

    // serial divider, one restoring step a cycle while the gate is open
    typedef enum logic [1:0] {DIVIDE_IDLE, DIVIDE_ALPHA, DIVIDE_RATIO} divide_t;

    divide_t     divide;
    logic [17:0] remainder;
    logic [16:0] divisor;
    logic [12:0] quotient;
    logic [3:0]  divide_steps;
    logic        slope_valid;
    logic        slope_floor;
    logic        slope_ceiling;
    logic [12:0] ratio;

    logic        fits;
    logic [10:0] alpha_slope;
    logic [10:0] alpha_low;
    logic [10:0] alpha_high;
    logic [10:0] alpha_chosen;

    assign fits = remainder >= {1'b0, divisor};
    assign alpha_slope = quotient[10:0];
    assign alpha_low = {2'b0, alpha[9:1]};
    assign alpha_high = {1'b0, alpha} + {2'b0, alpha[9:1]};

    // the register's alpha until two counts give a slope, then the slope's, held within 0.5 to 1.5 of the register
    always_comb begin
        if (!slope_valid)
            alpha_chosen = {1'b0, alpha};
        else if (slope_floor || alpha_slope < alpha_low)
            alpha_chosen = alpha_low;
        else if (slope_ceiling || alpha_slope > alpha_high)
            alpha_chosen = alpha_high;
        else
            alpha_chosen = alpha_slope;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divide <= DIVIDE_IDLE;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            divide_steps <= '0;
            slope_valid <= 1'b0;
            slope_floor <= 1'b0;
            slope_ceiling <= 1'b0;
            ratio <= '0;
        end else if (restart) begin
            divide <= DIVIDE_IDLE;
            divide_steps <= '0;
        end else if (state == LOAD && timer == 5'd0) begin
            divide <= DIVIDE_ALPHA;
            remainder <= {3'b0, numerator};
            divisor <= {1'b0, denominator, 6'b0};
            quotient <= '0;
            divide_steps <= 4'd11;
            slope_valid <= points == 2'd2 && denominator != 10'd0;
            slope_floor <= numerator[14] || numerator == 15'd0;
            slope_ceiling <= {2'b0, numerator} >= {denominator, 7'b0};
        end else if (divide_steps != 4'd0) begin
            if (fits) begin
                remainder <= {remainder[16:0] - divisor, 1'b0};
                quotient <= {quotient[11:0], 1'b1};
            end else begin
                remainder <= {remainder[16:0], 1'b0};
                quotient <= {quotient[11:0], 1'b0};
            end
            divide_steps <= divide_steps - 4'd1;
        end else if (divide == DIVIDE_ALPHA) begin
            // (alpha + code) / 4N in Q12, alpha and 4N both in sixteenths
            divide <= DIVIDE_RATIO;
            remainder <= 18'(alpha_chosen) + {9'b0, code, 4'b0};
            divisor <= {6'b0, n, 6'b0};
            quotient <= '0;
            divide_steps <= 4'd13;
        end else if (divide == DIVIDE_RATIO) begin
            divide <= DIVIDE_IDLE;
            ratio <= quotient;
        end
    end

    // fold in period, at least one code
    logic        negative;
    logic        zero;
    logic [8:0]  magnitude;
    logic [21:0] product;
    logic [9:0]  rounded;
    logic [4:0]  step;
    logic signed [6:0] target;

    assign negative = residue[8];
    assign zero = (residue == 9'sd0);
    assign magnitude = negative ? 9'(-residue) : residue[8:0];
    assign product = ratio * magnitude;
    assign rounded = 10'((product + 22'd2048) >> 12);
    assign step = (rounded == 10'd0) ? 5'd1 : (rounded > 10'd31) ? 5'd31 : rounded[4:0];
    assign target = negative ? $signed({2'b0, code}) + $signed({2'b0, step})
                             : $signed({2'b0, code}) - $signed({2'b0, step});

    // bracket with this count
    logic              fast_now;
    logic [4:0]        fast_code_now;
    logic [8:0]        fast_magnitude_now;
    logic              slow_now;
    logic [4:0]        slow_code_now;
    logic [8:0]        slow_magnitude_now;
    logic signed [6:0] low;
    logic signed [6:0] high;

    always_comb begin
        fast_now = fast_valid;
        fast_code_now = fast_code;
        fast_magnitude_now = fast_magnitude;
        slow_now = slow_valid;
        slow_code_now = slow_code;
        slow_magnitude_now = slow_magnitude;
        if (!zero && negative) begin
            fast_now = 1'b1;
            fast_code_now = code;
            fast_magnitude_now = magnitude;
        end
        if (!zero && !negative) begin
            slow_now = 1'b1;
            slow_code_now = code;
            slow_magnitude_now = magnitude;
        end
        low = fast_now ? $signed({2'b0, fast_code_now}) + 7'sd1 : 7'sd0;
        high = slow_now ? $signed({2'b0, slow_code_now}) - 7'sd1 : 7'sd31;
    end

    // decision after a count
    logic       edge_count;
    logic       finish;
    logic       flag;
    logic       start_edge;
    logic       toward_high;
    logic [4:0] next_code;
    logic [4:0] middle;
    logic [4:0] low_code;
    logic [4:0] high_code;
    logic [4:0] target_code;

    assign middle = 5'(7'(low + high) >> 1);
    assign finishing = state == FOLD && finish && !restart;
    assign low_code = low[4:0];
    assign high_code = high[4:0];
    assign target_code = target[4:0];

    always_comb begin
        finish = 1'b0;
        flag = 1'b0;
        start_edge = 1'b0;
        toward_high = 1'b0;
        next_code = code;

        if (edge_count) begin
            finish = 1'b1;
            flag = !zero && (negative == (code == 5'd31));
        end else if (zero) begin
            finish = 1'b1;
        end else if (slow_now && slow_code_now == 5'd0) begin
            start_edge = 1'b1;
            toward_high = GAIN_RISING;
        end else if (fast_now && fast_code_now == 5'd31) begin
            start_edge = 1'b1;
            toward_high = !GAIN_RISING;
        end else if ((fast_now && slow_now && slow_code_now == fast_code_now + 5'd1)
                     || 32'(measurements) >= MAX_MEASUREMENTS) begin
            // the counted code of smaller |R|, this one on a tie
            finish = 1'b1;
            if (!fast_now)
                next_code = slow_code_now;
            else if (!slow_now)
                next_code = fast_code_now;
            else if (fast_magnitude_now < slow_magnitude_now)
                next_code = fast_code_now;
            else if (slow_magnitude_now < fast_magnitude_now)
                next_code = slow_code_now;
        end else if (fast_now && slow_now && (target < low || target > high)) begin
            next_code = middle;
        end else if (target < low) begin
            next_code = low_code;
        end else if (target > high) begin
            next_code = high_code;
        end else begin
            next_code = target_code;
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            code <= '0;
            kept <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            load <= 1'b0;
            gate <= 1'b0;
            edge_hold <= 1'b0;
            edge_high <= 1'b0;
            edge_count <= 1'b0;
            unreachable <= 1'b0;
            residue <= '0;
            measurements <= '0;
            band_moves <= '0;
            points <= '0;
            older_code <= '0;
            older_count <= '0;
            newer_code <= '0;
            newer_count <= '0;
            fast_valid <= 1'b0;
            fast_code <= '0;
            fast_magnitude <= '0;
            slow_valid <= 1'b0;
            slow_code <= '0;
            slow_magnitude <= '0;
        end else if (restart) begin
            state <= IDLE;
            kept <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            load <= 1'b0;
            gate <= 1'b0;
            edge_hold <= 1'b0;
            edge_high <= 1'b0;
            edge_count <= 1'b0;
            if (clear)
                unreachable <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        code <= start_band;
                        kept <= 1'b0;
                        measurements <= '0;
                        band_moves <= '0;
                        points <= '0;
                        fast_valid <= 1'b0;
                        slow_valid <= 1'b0;
                        if (manual) begin
                            kept <= 1'b1;
                            done <= 1'b1;
                            unreachable <= 1'b0;
                        end else begin
                            busy <= 1'b1;
                            load <= 1'b1;
                            timer <= 5'd1;
                            state <= LOAD;
                        end
                    end
                end

                // the counter takes the preset on its own clock, so load
                // spans at least two reference cycles
                LOAD: begin
                    if (timer == 5'd0) begin
                        load <= 1'b0;
                        gate <= 1'b1;
                        timer <= 5'd31;
                        state <= GATE;
                    end else begin
                        timer <= timer - 5'd1;
                    end
                end

                GATE: begin
                    if (timer == 5'd0) begin
                        gate <= 1'b0;
                        timer <= 5'd1;
                        state <= SETTLE;
                    end else begin
                        timer <= timer - 5'd1;
                    end
                end

                // read two cycles after the gate closes. load rises on the
                // same edge, which is safe because the counter takes it only
                // at a later f/8 edge, after this read
                SETTLE: begin
                    if (timer == 5'd0) begin
                        residue <= borrow ? $signed({1'b1, q}) : $signed({1'b0, q});
                        measurements <= measurements + 3'd1;
                        load <= 1'b1;
                        state <= FOLD;
                    end else begin
                        timer <= timer - 5'd1;
                    end
                end

                FOLD: begin
                    code <= next_code;
                    if (next_code != code)
                        band_moves <= band_moves + 5'd1;
                    if (!edge_count) begin
                        points <= (points == 2'd2) ? 2'd2 : points + 2'd1;
                        older_code <= newer_code;
                        older_count <= newer_count;
                        newer_code <= code;
                        newer_count <= 9'({n, 2'b00} - residue);
                        fast_valid <= fast_now;
                        fast_code <= fast_code_now;
                        fast_magnitude <= fast_magnitude_now;
                        slow_valid <= slow_now;
                        slow_code <= slow_code_now;
                        slow_magnitude <= slow_magnitude_now;
                    end
                    if (finish) begin
                        load <= 1'b0;
                        edge_hold <= 1'b0;
                        edge_high <= 1'b0;
                        edge_count <= 1'b0;
                        unreachable <= flag;
                        busy <= 1'b0;
                        kept <= 1'b1;
                        done <= 1'b1;
                        state <= IDLE;
                    end else if (start_edge) begin
                        // vctrl moves to the window edge before the gate opens
                        edge_hold <= 1'b1;
                        edge_high <= toward_high;
                        edge_count <= 1'b1;
                        timer <= 5'(EDGE_SETTLE);
                        state <= LOAD;
                    end else begin
                        timer <= 5'd0;
                        state <= LOAD;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
