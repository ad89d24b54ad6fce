module lock_detector #(
    parameter int unsigned LOCK_CYCLES = 16,
    parameter int unsigned SLIP_SPAN = 32,
    parameter int unsigned LOSS_SLIPS = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic window,
    input  logic slip,
    output logic lock,
    output logic lost
);

    logic [4:0] quiet;
    logic [SLIP_SPAN-1:0] history;
    localparam int unsigned WIDTH = $clog2(SLIP_SPAN + 1);
    logic [WIDTH-1:0] slips;
    logic [WIDTH-1:0] slips_next;

    // slips among the last SLIP_SPAN comparisons since lock
    assign slips_next = slips + WIDTH'(slip) - WIDTH'(history[SLIP_SPAN-1]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet <= '0;
            history <= '0;
            slips <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else if (!enable) begin
            quiet <= '0;
            history <= '0;
            slips <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else begin
            // one wide comparison restarts the count towards lock
            if (window)
                quiet <= '0;
            else if (32'(quiet) + 1 >= LOCK_CYCLES)
                lock <= 1'b1;
            else
                quiet <= quiet + 5'd1;

            // a phase step keeps the fine window high for tens of cycles while the loop pulls it
            // back, so loss of lock counts only coarse slips, and only once lock is set
            if (lock) begin
                history <= {history[SLIP_SPAN-2:0], slip};
                slips <= slips_next;
                lost <= 32'(slips_next) >= LOSS_SLIPS;
            end
        end
    end

endmodule
