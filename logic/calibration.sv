module calibration #(
    // alpha = C(code 0) / C(LSB) of the ring bank, in sixteenths, at most 1551
    parameter int unsigned ALPHA_Q4 = 192,
    parameter int unsigned MAX_MEASUREMENTS = 5
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [4:0]        n,
    input  logic [4:0]        start_band,
    input  logic [7:0]        q,
    input  logic              borrow,
    output logic [4:0]        band,
    output logic [4:0]        s,
    output logic [3:0]        p,
    output logic              force2,
    output logic              hold,
    output logic              load,
    output logic              gate,
    output logic              done,
    output logic              unreachable,
    output logic              edge_count,
    output logic [4:0]        band_moves,
    output logic [2:0]        measurements,
    output logic signed [8:0] residue
);

    typedef enum logic [2:0] {IDLE, LOAD, GATE, SETTLE, FOLD, RELEASED} state_t;

    state_t     state;
    logic [4:0] timer;
    logic [4:0] code;

    // history for the bracket search
    logic              last_valid;
    logic [4:0]        last_code;
    logic signed [8:0] last_residue;
    logic              walking;
    logic [4:0]        far_code;
    logic signed [8:0] far_residue;

    // ratio (alpha + code) / 4N in Q12, by restoring division while the gate is open
    logic [10:0] divisor;
    logic [11:0] remainder;
    logic [10:0] difference;
    logic [12:0] ratio;
    logic [3:0]  ratio_steps;

    // fold arithmetic
    logic        negative;
    logic        zero;
    logic [8:0]  magnitude;
    logic        last_negative;
    logic [8:0]  last_magnitude;
    logic [8:0]  far_magnitude;
    logic [21:0] product;
    logic [9:0]  rounded;
    logic [4:0]  step;
    logic [5:0]  raised;
    logic [5:0]  lowered;
    logic [4:0]  folded;

    // decision
    logic       sign_change;
    logic       adjacent;
    logic [4:0] toward_last;
    logic [4:0] toward_far;
    logic       at_edge;
    logic       finish;
    logic [4:0] next_code;
    logic       start_edge_count;
    logic       start_walk;
    logic       flag_unreachable;

    assign band = (state == IDLE) ? start_band : code;
    assign divisor = {n, 6'b0};

    // pump scale table
    always_comb begin
        case (band)
            5'd0, 5'd1:                 s = 5'd12;
            5'd2, 5'd3, 5'd4:           s = 5'd13;
            5'd5, 5'd6, 5'd7:           s = 5'd14;
            5'd8, 5'd9, 5'd10:          s = 5'd15;
            5'd11, 5'd12, 5'd13:        s = 5'd16;
            5'd14, 5'd15, 5'd16, 5'd17: s = 5'd17;
            5'd18, 5'd19, 5'd20:        s = 5'd18;
            5'd21, 5'd22, 5'd23:        s = 5'd19;
            5'd24, 5'd25, 5'd26:        s = 5'd20;
            5'd27, 5'd28, 5'd29:        s = 5'd21;
            default:                    s = 5'd22;
        endcase
    end

    // ratio divider
    assign difference = 11'(remainder - {1'b0, divisor});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            ratio <= '0;
            ratio_steps <= '0;
        end else if (state == LOAD && timer == 5'd0) begin
            remainder <= 12'(ALPHA_Q4) + {3'b0, code, 4'b0};
            ratio <= '0;
            ratio_steps <= 4'd13;
        end else if (ratio_steps != 4'd0) begin
            if (remainder >= {1'b0, divisor}) begin
                remainder <= {difference, 1'b0};
                ratio <= {ratio[11:0], 1'b1};
            end else begin
                remainder <= {remainder[10:0], 1'b0};
                ratio <= {ratio[11:0], 1'b0};
            end
            ratio_steps <= ratio_steps - 4'd1;
        end
    end

    // fold in period, at least one code
    assign negative = residue[8];
    assign zero = (residue == 9'sd0);
    assign magnitude = negative ? 9'(-residue) : 9'(residue);
    assign last_negative = last_residue[8];
    assign last_magnitude = last_negative ? 9'(-last_residue) : 9'(last_residue);
    assign far_magnitude = far_residue[8] ? 9'(-far_residue) : 9'(far_residue);

    assign product = ratio * magnitude;
    assign rounded = 10'((product + 22'd2048) >> 12);
    assign step = zero ? 5'd0
                : (rounded == 10'd0) ? 5'd1
                : (rounded > 10'd31) ? 5'd31
                : rounded[4:0];

    assign raised = {1'b0, code} + {1'b0, step};
    assign lowered = {1'b0, code} - {1'b0, step};
    assign folded = negative ? (raised[5] ? 5'd31 : raised[4:0])
                             : (lowered[5] ? 5'd0 : lowered[4:0]);

    // bracket search and edge codes
    always_comb begin
        sign_change = last_valid && !zero && (negative != last_negative);
        adjacent = (code == last_code + 5'd1) || (last_code == code + 5'd1);
        toward_last = (last_code > code) ? code + 5'd1 : code - 5'd1;
        toward_far = (far_code > code) ? code + 5'd1 : code - 5'd1;
        at_edge = (code == 5'd0 && !negative && !zero) || (code == 5'd31 && negative);

        finish = 1'b0;
        next_code = code;
        start_edge_count = 1'b0;
        start_walk = 1'b0;
        flag_unreachable = 1'b0;

        if (edge_count) begin
            // vctrl has no edge hold yet, so the second count is taken at
            // mid window and repeats the sign of the first
            finish = 1'b1;
            flag_unreachable = !zero && (negative == last_negative);
        end else if (zero) begin
            finish = 1'b1;
        end else if (sign_change && adjacent) begin
            finish = 1'b1;
            next_code = (magnitude <= last_magnitude) ? code : last_code;
        end else if (sign_change) begin
            start_walk = 1'b1;
            next_code = toward_last;
        end else if (walking && toward_far == far_code) begin
            finish = 1'b1;
            next_code = (magnitude <= far_magnitude) ? code : far_code;
        end else if (walking) begin
            next_code = toward_far;
        end else if (at_edge) begin
            start_edge_count = 1'b1;
        end else begin
            next_code = folded;
        end

        // out of measurements, so take the next code without counting it
        if (!finish && !start_edge_count && 32'(measurements) >= MAX_MEASUREMENTS)
            finish = 1'b1;
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            code <= '0;
            p <= '0;
            force2 <= 1'b1;
            hold <= 1'b1;
            load <= 1'b0;
            gate <= 1'b0;
            done <= 1'b0;
            unreachable <= 1'b0;
            edge_count <= 1'b0;
            band_moves <= '0;
            measurements <= '0;
            residue <= '0;
            last_valid <= 1'b0;
            last_code <= '0;
            last_residue <= '0;
            walking <= 1'b0;
            far_code <= '0;
            far_residue <= '0;
        end else begin
            case (state)
                IDLE: begin
                    code <= start_band;
                    load <= 1'b1;
                    timer <= 5'd1;
                    state <= LOAD;
                end

                // the counter takes the preset on its own clock, so load
                // spans two reference cycles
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
                // at a later f8 edge, after this read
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
                    if (finish) begin
                        load <= 1'b0;
                        edge_count <= 1'b0;
                        unreachable <= flag_unreachable;
                        hold <= 1'b0;
                        force2 <= 1'b0;
                        p <= n[3:0];
                        done <= 1'b1;
                        state <= RELEASED;
                    end else begin
                        last_valid <= 1'b1;
                        last_code <= code;
                        last_residue <= residue;
                        if (start_walk) begin
                            walking <= 1'b1;
                            far_code <= last_code;
                            far_residue <= last_residue;
                        end
                        edge_count <= start_edge_count;
                        timer <= 5'd0;
                        state <= LOAD;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
