`timescale 1ns / 1ps

// blequa_logic alone, as a chip integrates it: N is written only through the
// register port, and the calibration counter takes its preset only from the
// logic's n output (preset[6:2] = n, preset[1:0] = 0). A ring law stands in
// for the ring, so a calibration that counts against a wrong preset keeps a
// band for the wrong N.
module preset_tb #(
    parameter bit GAIN_RISING = 1'b0
);

    localparam real SPAN = 0.09;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              write = 1'b0;
    logic [5:0]        address = 6'h00;
    logic [15:0]       write_data = 16'h0;
    logic [7:0]        q = 8'd0;
    logic              borrow = 1'b0;
    logic              window = 1'b1;
    logic              slip = 1'b0;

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

    blequa_logic #(
        .GAIN_RISING (GAIN_RISING)
    ) dut (.*);

    always #5 clk = ~clk;

    // the band law of tests/calibration_tb.sv: 1/f = (alpha + code) / (alpha f0).
    // The f/8 edges in the 32-cycle gate are 40 f in GHz
    real f0_ghz = 4.7;
    real alpha_law = 9.1875;
    real phase = 0.37;

    function automatic real band_ghz(input int code, input real shift);
        return f0_ghz * alpha_law / (alpha_law + code) * (1.0 + shift);
    endfunction

    function automatic int law_count(input int code, input real shift);
        phase = phase + 0.618034;
        if (phase >= 1.0)
            phase = phase - 1.0;
        return int'($floor(band_ghz(code, shift) * 40.0 + phase));
    endfunction

    // the code whose count lies nearest 4N
    function automatic int nearest_code(input int ratio);
        int best;
        real error;
        real best_error;
        best = 0;
        best_error = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            error = 4.0 * ratio - 40.0 * band_ghz(code, 0.0);
            error = error < 0.0 ? -error : error;
            if (error < best_error) begin
                best_error = error;
                best = code;
            end
        end
        return best;
    endfunction

    int failures = 0;
    int gates = 0;
    int releases = 0;
    // N as the register holds it, updated on the edge that takes the write
    int written_ratio = 20;

    always @(posedge clk)
        if (rst_n && write && address == 6'h00)
            written_ratio <= 16 + int'(write_data[3:0]);

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ns, N written %0d: %s", $time, written_ratio, message);
    endtask

    // counter model with the transistor counter's rule: load clears it to the
    // preset on n, and an n that changes while load is low corrupts the count
    // until the next load
    int         preset = -1;
    logic       corrupt = 1'b1;
    logic [4:0] n_seen = 5'd0;
    logic       gate_was_high = 1'b0;
    logic [4:0] gate_band = 5'd0;
    real        gate_shift = 0.0;
    int         word;

    always @(negedge clk) begin
        if (rst_n) begin
            if ($isunknown(n)) begin
                fail("n is unknown");
            end else begin
                if (n != 5'(written_ratio))
                    fail($sformatf("n = %0d after N = %0d was written", n, written_ratio));
                if (n != n_seen && !load)
                    corrupt = 1'b1;
                n_seen = n;
            end
            if (load) begin
                preset = n;
                corrupt = 1'b0;
                q <= {1'b0, n, 2'b00};
                borrow <= 1'b0;
            end
            if (gate && !gate_was_high) begin
                gates++;
                if (corrupt)
                    fail("the gate opened on a preset that changed after the last load");
                if (preset != written_ratio)
                    fail($sformatf("the gate opened with the counter preset to 4 x %0d", preset));
                gate_band = band;
                gate_shift = edge_hold ? ((edge_high == GAIN_RISING) ? SPAN : -SPAN) : 0.0;
            end
            if (!gate && gate_was_high) begin
                word = 4 * preset - law_count(gate_band, gate_shift);
                q <= corrupt ? 8'hA5 : word[7:0];
                borrow <= corrupt ? 1'b1 : (word < 0);
            end
            gate_was_high = gate;
        end
    end

    task automatic write_register(input logic [5:0] where, input logic [15:0] data);
        @(negedge clk);
        write = 1'b1;
        address = where;
        write_data = data;
        @(negedge clk);
        write = 1'b0;
    endtask

    // called on the edge after a write of N: waits for the release that ends the calibration
    // which that write starts, and checks the band it kept
    task automatic expect_release(input string what);
        int cycles;
        int nearest;
        // the write restarts the calibration: hold rises on the edge after the one that took it
        @(negedge clk);
        if (!hold)
            fail($sformatf("%s: the write of N did not restart the calibration", what));
        cycles = 0;
        while (hold && cycles < 400) begin
            @(negedge clk);
            cycles++;
        end
        if (hold) begin
            fail($sformatf("%s: no release in 400 cycles", what));
        end else begin
            releases++;
            nearest = nearest_code(written_ratio);
            $display("%s: N = %0d, band %0d kept (nearest code %0d), residue %0d, %0d counts",
                     what, written_ratio, band, nearest, residue, measurements);
            if (band != 5'(nearest))
                fail($sformatf("%s: band %0d kept, the code nearest N = %0d is %0d", what, band, written_ratio, nearest));
            if (p != 4'(written_ratio - 16))
                fail($sformatf("%s: p = %0d after release", what, p));
        end
    endtask

    int cycles;

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // the first programming: start band 3, N = 25
        write_register(6'h01, 16'd3);
        write_register(6'h00, 16'd9);
        expect_release("first calibration");

        // a second write of N after release
        repeat (5) @(negedge clk);
        write_register(6'h00, 16'd14);
        expect_release("after a second write of N");

        // a write of N while a count is open: the loop does not lock here, so the
        // sequencer's timeout restarts the calibration, and N changes in its first gate
        cycles = 0;
        while (!gate && cycles < 600) begin
            @(negedge clk);
            cycles++;
        end
        if (!gate)
            fail("no count after the lock timeout");
        repeat (10) @(negedge clk);
        if (!gate)
            fail("the gate closed before the write");
        write_register(6'h00, 16'd8);
        expect_release("after a write of N inside a count");

        $display("gates = %0d", gates);
        $display("releases = %0d", releases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
