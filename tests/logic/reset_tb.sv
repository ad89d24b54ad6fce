`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        write;
    logic [5:0]  address;
    logic [15:0] write_data;
    logic [7:0]  q;
    logic        borrow;
    logic        window;
    logic        slip;
    logic        manual;
    logic [23:0] inputs;

    logic [15:0]       read_data;
    logic [4:0]        n;
    logic [4:0]        band;
    logic [4:0]        s;
    logic [3:0]        p;
    logic              force2;
    logic              hold;
    logic              edge_hold;
    logic              edge_high;
    logic              load;
    logic              gate;
    logic [4:0]        duty_i;
    logic [4:0]        duty_q;
    logic [4:0]        skew_q;
    logic              lock;
    logic              unreachable;
    logic              busy;
    logic signed [8:0] residue;
    logic [2:0]        measurements;
    logic [4:0]        band_moves;
    logic              bypass;
    logic [30:0]       outputs;

    blequa_logic dut (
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
        .n            (n),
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

    // the d_cosim wrapper, with its clock and reset inside the input vector
    loop_logic wrapper (
        .inputs  (inputs),
        .outputs (outputs)
    );

    assign inputs = {manual, slip, window, borrow, q, 5'd24, 5'd15, rst_n, clk};

    always #5 clk = ~clk;

    int unknown_outputs = 0;
    int checks = 0;

    function automatic int unknown_bits(input logic [255:0] value);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 256; bit_index++)
            if ($isunknown(value[bit_index]))
                count++;
        return count;
    endfunction

    task automatic check(input string when);
        int count;
        count = unknown_bits({read_data, n, band, s, p, force2, hold, edge_hold, edge_high, load, gate,
                              duty_i, duty_q, skew_q, lock, unreachable, busy, residue, measurements,
                              band_moves, bypass})
              + unknown_bits({225'b0, outputs});
        checks++;
        if (count != 0) begin
            $display("unknown outputs %s: %0d bits", when, count);
            unknown_outputs += count;
        end
    endtask

    // every input unknown while reset is asserted, so that no reset value leans on one
    initial begin
        write = 1'bx;
        address = 6'bx;
        write_data = 16'bx;
        q = 8'bx;
        borrow = 1'bx;
        window = 1'bx;
        slip = 1'bx;
        manual = 1'bx;
        #2 rst_n = 1'b0;
        #1 check("at the reset edge");
        repeat (3) @(negedge clk);
        check("in reset");

        write = 1'b0;
        address = 6'h06;
        write_data = 16'h0;
        q = 8'd0;
        borrow = 1'b0;
        window = 1'b1;
        slip = 1'b1;
        manual = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk);
            check("after reset");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
