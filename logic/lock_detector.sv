module lock_detector #(
    parameter int unsigned LOCK_CYCLES = 16,
    parameter int unsigned LOSS_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic window,
    output logic lock,
    output logic lost
);

    logic [4:0] quiet;
    logic [2:0] wide;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet <= '0;
            wide <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else if (!enable) begin
            quiet <= '0;
            wide <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else if (window) begin
            // one wide comparison restarts the count towards lock
            quiet <= '0;
            if (lock) begin
                if (wide != 3'd7)
                    wide <= wide + 3'd1;
                lost <= 32'(wide) + 1 >= LOSS_CYCLES;
            end
        end else begin
            wide <= '0;
            lost <= 1'b0;
            if (32'(quiet) + 1 >= LOCK_CYCLES)
                lock <= 1'b1;
            else
                quiet <= quiet + 5'd1;
        end
    end

endmodule
