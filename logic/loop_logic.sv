// one vector each way, because vlnggen reorders separate ports. d_cosim
// maps the first node of each list to the MSB
module loop_logic (
    input  logic [21:0] inputs,
    output logic [28:0] outputs
);

    logic       clk;
    logic       rst_n;
    logic [4:0] start_band;
    logic [4:0] n;
    logic [7:0] q;
    logic       borrow;

    logic [4:0] band;
    logic [4:0] s;
    logic [3:0] p;
    logic       force2;
    logic       hold;
    logic       load;
    logic       gate;
    logic       done;
    logic       unreachable;
    logic       edge_count;
    logic [4:0] band_moves;
    logic [2:0] measurements;

    // window waits for the lock detector, residue stays inside
    /* verilator lint_off UNUSEDSIGNAL */
    logic              window;
    logic signed [8:0] residue;
    /* verilator lint_on UNUSEDSIGNAL */

    assign {window, borrow, q, n, start_band, rst_n, clk} = inputs;

    assign outputs = {band, s, p, force2, hold, load, gate, done, unreachable,
                      edge_count, band_moves, measurements};

    calibration calibration_unit (
        .clk          (clk),
        .rst_n        (rst_n),
        .n            (n),
        .start_band   (start_band),
        .q            (q),
        .borrow       (borrow),
        .band         (band),
        .s            (s),
        .p            (p),
        .force2       (force2),
        .hold         (hold),
        .load         (load),
        .gate         (gate),
        .done         (done),
        .unreachable  (unreachable),
        .edge_count   (edge_count),
        .band_moves   (band_moves),
        .measurements (measurements),
        .residue      (residue)
    );

endmodule
