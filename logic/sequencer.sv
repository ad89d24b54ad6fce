module sequencer #(
    parameter int unsigned STARTUP_CYCLES = 20,
    parameter int unsigned LOCK_TIMEOUT = 400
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
    output logic released
);

    typedef enum logic [1:0] {STARTUP, CALIBRATE, RELEASE} state_t;

    state_t     state;
    logic [8:0] timer;
    logic       timeout;

    assign timeout = state == RELEASE && !lock && timer == 9'd0;
    assign restart = ratio_written || (state == RELEASE && lost) || timeout;
    assign clear = ratio_written;
    assign calibrate = state == STARTUP && timer == 9'd0 && !restart;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STARTUP;
            timer <= 9'(STARTUP_CYCLES - 1);
            hold <= 1'b1;
            force2 <= 1'b1;
            released <= 1'b0;
        end else if (restart) begin
            // vctrl goes back to mid window and settles before the next count
            state <= STARTUP;
            timer <= 9'(STARTUP_CYCLES - 1);
            hold <= 1'b1;
            force2 <= 1'b1;
            released <= 1'b0;
        end else begin
            case (state)
                STARTUP: begin
                    if (timer == 9'd0)
                        state <= CALIBRATE;
                    else
                        timer <= timer - 9'd1;
                end

                CALIBRATE: begin
                    if (calibrated) begin
                        hold <= 1'b0;
                        force2 <= 1'b0;
                        released <= 1'b1;
                        timer <= 9'(LOCK_TIMEOUT - 1);
                        state <= RELEASE;
                    end
                end

                RELEASE: begin
                    if (!lock && timer != 9'd0)
                        timer <= timer - 9'd1;
                end

                default: state <= STARTUP;
            endcase
        end
    end

endmodule
