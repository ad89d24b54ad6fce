// the counts are set by blequa_logic alone, so they have no defaults here
module sequencer #(
    parameter int unsigned STARTUP_CYCLES,
    parameter int unsigned LOCK_TIMEOUT
) (
    input  logic clk,
    input  logic rst_n,
    input  logic ratio_written,
    input  logic calibrated,
    input  logic lock,
    input  logic lost,
    output logic calibrate,
    output logic restart,
    output logic clear,
    output logic hold,
    output logic force2,
    output logic released,
    output logic bypass
);

    typedef enum logic [1:0] {STARTUP, CALIBRATE, RELEASE} state_t;

    localparam int unsigned TIMER_BITS = $clog2((STARTUP_CYCLES > LOCK_TIMEOUT ? STARTUP_CYCLES : LOCK_TIMEOUT) + 1);

    typedef logic [TIMER_BITS - 1:0] timer_t;

    state_t state;
    timer_t timer;
    logic   timeout;

    assign timeout = state == RELEASE && !lock && timer == '0;
    assign restart = ratio_written || (state == RELEASE && lost) || timeout;
    assign clear = ratio_written;
    assign calibrate = state == STARTUP && timer == '0 && !restart;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STARTUP;
            timer <= timer_t'(STARTUP_CYCLES - 1);
            hold <= 1'b1;
            force2 <= 1'b1;
            released <= 1'b0;
            bypass <= 1'b1;
        end else if (restart) begin
            // vctrl goes back to mid window and settles before the next count
            state <= STARTUP;
            timer <= timer_t'(STARTUP_CYCLES - 1);
            hold <= 1'b1;
            force2 <= 1'b1;
            released <= 1'b0;
            bypass <= 1'b1;
        end else begin
            case (state)
                // the bypass opens on the edge that starts the first count
                STARTUP: begin
                    if (timer == '0) begin
                        state <= CALIBRATE;
                        bypass <= 1'b0;
                    end else begin
                        timer <= timer - timer_t'(1);
                    end
                end

                CALIBRATE: begin
                    if (calibrated) begin
                        hold <= 1'b0;
                        force2 <= 1'b0;
                        released <= 1'b1;
                        timer <= timer_t'(LOCK_TIMEOUT - 1);
                        state <= RELEASE;
                    end
                end

                RELEASE: begin
                    if (!lock && timer != '0)
                        timer <= timer - timer_t'(1);
                end

                default: begin
                    state <= STARTUP;
                    timer <= timer_t'(STARTUP_CYCLES - 1);
                    bypass <= 1'b1;
                end
            endcase
        end
    end

endmodule
