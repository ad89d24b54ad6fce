// one vector each way, because vlnggen reorders separate ports. d_cosim
// maps the first node of each list to the MSB
module loop_logic (
    input  logic [23:0] inputs,
    output logic [30:0] outputs
);

    logic       clk;
    logic       rst_n;
    logic [4:0] start_band;
    logic [4:0] n;
    logic [7:0] q;
    logic       borrow;
    logic       window;
    logic       slip;
    logic       manual;

    logic [4:0] band;
    logic [4:0] s;
    logic [3:0] p;
    logic       force2;
    logic       hold;
    logic       edge_hold;
    logic       edge_high;
    logic       load;
    logic       gate;
    logic       lock;
    logic       unreachable;
    logic [2:0] measurements;
    logic [4:0] band_moves;
    logic       bypass;

    // the register port, trims and status words have no deck node, nor has the preset output:
    // the deck's counter takes its preset from the same tie cells that write N here
    /* verilator lint_off UNUSEDSIGNAL */
    logic [4:0]        preset;
    logic [15:0]       read_data;
    logic [4:0]        duty_i;
    logic [4:0]        duty_q;
    logic [4:0]        skew_q;
    logic              busy;
    logic signed [8:0] residue;
    /* verilator lint_on UNUSEDSIGNAL */

    assign {manual, slip, window, borrow, q, n, start_band, rst_n, clk} = inputs;

    // bypass takes bit 0, so a deck that lists the earlier 30 outputs keeps its mapping
    assign outputs = {band, s, p, force2, hold, edge_hold, edge_high, load, gate,
                      lock, unreachable, band_moves, measurements, bypass};

    // the tie cells act as register writes, N and the start band on every change
    logic       write;
    logic [5:0] address;
    logic [15:0] write_data;
    logic [4:0] ratio_seen;
    logic [5:0] band_seen;
    logic       band_written;

    always_comb begin
        write = 1'b0;
        address = 6'h00;
        write_data = {11'b0, n};
        if (n != ratio_seen) begin
            write = 1'b1;
        end else if (!band_written || {manual, start_band} != band_seen) begin
            write = 1'b1;
            address = 6'h01;
            write_data = {7'b0, manual, 3'b0, start_band};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_seen <= '0;
            band_seen <= '0;
            band_written <= 1'b0;
        end else if (n != ratio_seen) begin
            ratio_seen <= n;
        end else begin
            band_seen <= {manual, start_band};
            band_written <= 1'b1;
        end
    end

    blequa_logic logic_unit (
        .clk          (clk),
        .rst_n        (rst_n),
        .write        (write),
        .address      (address),
        .write_data   (write_data),
        .read_data    (read_data),
        .q            (q),
        .borrow       (borrow),
        .window       (window),
        .slip         (slip),
        .n            (preset),
        .band         (band),
        .s            (s),
        .p            (p),
        .force2       (force2),
        .hold         (hold),
        .edge_hold    (edge_hold),
        .edge_high    (edge_high),
        .load         (load),
        .gate         (gate),
        .duty_i       (duty_i),
        .duty_q       (duty_q),
        .skew_q       (skew_q),
        .lock         (lock),
        .unreachable  (unreachable),
        .busy         (busy),
        .residue      (residue),
        .measurements (measurements),
        .band_moves   (band_moves),
        .bypass       (bypass)
    );

endmodule
