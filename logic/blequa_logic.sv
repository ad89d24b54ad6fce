module blequa_logic #(
    parameter bit          GAIN_RISING = 1'b0,
    parameter logic [9:0]  ALPHA_RESET = 10'd158,
    parameter int unsigned STARTUP_CYCLES = 20,
    parameter int unsigned EDGE_SETTLE = 10,
    parameter int unsigned LOCK_TIMEOUT = 400
) (
    input  logic              clk,
    input  logic              rst_n,

    input  logic              write,
    input  logic [5:0]        address,
    input  logic [15:0]       write_data,
    output logic [15:0]       read_data,

    input  logic [7:0]        q,
    input  logic              borrow,
    input  logic              window,
    input  logic              slip,

    // the counter preset: preset[6:2] = n, preset[1:0] = 0. n follows a write of N, and that
    // write restarts the calibration, so the next gate comes after a load that takes the new n
    output logic [4:0]        n,
    output logic [4:0]        band,
    output logic [4:0]        s,
    output logic [3:0]        p,
    output logic              force2,
    output logic              hold,
    output logic              edge_hold,
    output logic              edge_high,
    output logic              load,
    output logic              gate,
    output logic [4:0]        duty_i,
    output logic [4:0]        duty_q,
    output logic [4:0]        skew_q,

    output logic              lock,
    output logic              unreachable,
    output logic              busy,
    output logic signed [8:0] residue,
    output logic [2:0]        measurements,
    output logic [4:0]        band_moves,
    output logic              bypass
);

    logic       ratio_written;
    logic [4:0] start_band;
    logic       manual;
    logic [9:0] alpha;
    logic       calibrate;
    logic       restart;
    logic       clear;
    logic       calibrated;
    logic       finishing;
    logic       done;
    logic       released;
    logic       lost;

    assign p = released ? n[3:0] : 4'd0;

    // released on the edge that ends the last count's fold, so that the filter goes from the
    // edge hold straight to the loop; a manual band has no fold and comes one edge after the start
    assign calibrated = finishing || done;

    registers #(
        .ALPHA_RESET (ALPHA_RESET)
    ) registers_unit (
        .clk           (clk),
        .rst_n         (rst_n),
        .write         (write),
        .address       (address),
        .write_data    (write_data),
        .read_data     (read_data),
        .n             (n),
        .ratio_written (ratio_written),
        .start_band    (start_band),
        .manual        (manual),
        .alpha         (alpha),
        .duty_i        (duty_i),
        .duty_q        (duty_q),
        .skew_q        (skew_q),
        .band          (band),
        .s             (s),
        .lock          (lock),
        .unreachable   (unreachable),
        .busy          (busy),
        .residue       (residue),
        .measurements  (measurements)
    );

    sequencer #(
        .STARTUP_CYCLES (STARTUP_CYCLES),
        .LOCK_TIMEOUT   (LOCK_TIMEOUT)
    ) sequencer_unit (
        .clk           (clk),
        .rst_n         (rst_n),
        .ratio_written (ratio_written),
        .calibrated    (calibrated),
        .lock          (lock),
        .lost          (lost),
        .calibrate     (calibrate),
        .restart       (restart),
        .clear         (clear),
        .hold          (hold),
        .force2        (force2),
        .released      (released),
        .bypass        (bypass)
    );

    calibration #(
        .GAIN_RISING (GAIN_RISING),
        .EDGE_SETTLE (EDGE_SETTLE)
    ) calibration_unit (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (calibrate),
        .restart      (restart),
        .clear        (clear),
        .n            (n),
        .start_band   (start_band),
        .manual       (manual),
        .alpha        (alpha),
        .q            (q),
        .borrow       (borrow),
        .band         (band),
        .load         (load),
        .gate         (gate),
        .edge_hold    (edge_hold),
        .edge_high    (edge_high),
        .busy         (busy),
        .done         (done),
        .finishing    (finishing),
        .unreachable  (unreachable),
        .residue      (residue),
        .measurements (measurements),
        .band_moves   (band_moves)
    );

    // a restart clears lock on its own edge, so that lock never shows with hold high
    lock_detector lock_detector_unit (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (released && !restart),
        .window (window),
        .slip   (slip),
        .lock   (lock),
        .lost   (lost)
    );

endmodule
