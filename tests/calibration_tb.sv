`timescale 1ns / 1ps

module calibration_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [4:0]        n = 5'd20;
    logic [4:0]        start_band = 5'd15;
    logic [7:0]        q = 8'd0;
    logic              borrow = 1'b0;
    logic [4:0]        band;
    logic [4:0]        s;
    logic [3:0]        p;
    logic              force2;
    logic              hold;
    logic              load;
    logic              gate;
    logic              done;
    logic              unreachable;
    logic              edge_count;
    logic [4:0]        band_moves;
    logic [2:0]        measurements;
    logic signed [8:0] residue;

    calibration dut (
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

    always #5 clk = ~clk;

    // ring band law f = f0 / (1 + code / alpha)
    real f0_ghz = 4.2;
    real alpha_true = 12.0;
    real phase = 0.37;

    // scripted counts, one a measurement, take the place of the band law
    int script [0:3];
    int script_length = 0;
    int count_index = 0;

    int failures = 0;
    int cases = 0;
    int most_measurements = 0;
    real worst_margin_mhz = -1000.0;

    // counter model state
    int   gate_cycles = 0;
    int   load_cycles = 0;
    logic gate_was_high = 1'b0;
    logic settle = 1'b0;
    logic [4:0] gate_band = 5'd0;

    function automatic real band_ghz(input int code);
        return f0_ghz / (1.0 + code / alpha_true);
    endfunction

    function automatic int law_count(input int code);
        phase = phase + 0.618034;
        if (phase >= 1.0)
            phase = phase - 1.0;
        return int'($floor(band_ghz(code) * 40.0 + phase));
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL n=%0d start=%0d f0=%0.2f alpha=%0.2f: %s", n, start_band, f0_ghz, alpha_true, message);
    endtask

    // counter, driven on the falling edge so that every read sees a settled
    // value. a partial count stands in {borrow, q} until one cycle after the
    // gate closes, and the preset follows load, so a read off by one cycle
    // takes a wrong residue.
    always @(negedge clk) begin
        int word;
        if (!rst_n) begin
            gate_cycles = 0;
            load_cycles = 0;
            gate_was_high = 1'b0;
            settle = 1'b0;
        end else begin
            if (load) begin
                load_cycles = load_cycles + 1;
                q <= {1'b0, n, 2'b00};
                borrow <= 1'b0;
                if (gate)
                    fail("load and gate both high");
            end

            if (gate && !gate_was_high) begin
                if (load_cycles < 2)
                    fail($sformatf("load high %0d cycles before the gate", load_cycles));
                gate_band = band;
                gate_cycles = 0;
            end
            if (!load)
                load_cycles = 0;

            if (gate) begin
                gate_cycles = gate_cycles + 1;
                q <= q - 8'd3;
                if (band != gate_band)
                    fail("band moved inside the gate");
            end

            if (settle) begin
                if (count_index < script_length)
                    word = 4 * n - script[count_index];
                else
                    word = 4 * n - law_count(gate_band);
                count_index = count_index + 1;
                q <= word[7:0];
                borrow <= (word < 0);
                settle = 1'b0;
            end

            if (!gate && gate_was_high) begin
                if (gate_cycles != 32)
                    fail($sformatf("gate high %0d cycles", gate_cycles));
                settle = 1'b1;
            end

            if (!done && (!hold || !force2 || p != 4'd0))
                fail("released before done");

            gate_was_high = gate;
        end
    end

    task automatic start(input int ratio, input int code);
        @(negedge clk);
        rst_n = 1'b0;
        n = 5'(ratio);
        start_band = 5'(code);
        count_index = 0;
        repeat (2) @(negedge clk);
        if (band != start_band || !hold || !force2 || load || gate || done || unreachable || edge_count
            || p != 4'd0 || band_moves != 5'd0 || measurements != 3'd0)
            fail("outputs in reset");
        rst_n = 1'b1;
        cases = cases + 1;
    endtask

    task automatic finish_case(output logic finished);
        int cycles;
        cycles = 0;
        while (!done && cycles < 400) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        finished = done;
        if (!done) begin
            fail("no release within 400 cycles");
        end else begin
            if (hold || force2 || load || gate || p != 4'(n - 5'd16))
                fail("outputs at release");
            repeat (40) begin
                @(negedge clk);
                if (load || gate || !done)
                    fail("activity after release");
            end
        end
        if (32'(measurements) > most_measurements)
            most_measurements = 32'(measurements);
    endtask

    // first fold after a scripted count
    task automatic first_fold(input int ratio, input int code, input int count,
                              input int expected_residue, input int expected_band);
        logic finished;
        script[0] = count;
        script_length = 1;
        start(ratio, code);
        wait (measurements == 3'd1);
        @(negedge clk);
        @(negedge clk);
        if (32'(residue) != expected_residue)
            fail($sformatf("M=%0d read as R=%0d, not %0d", count, residue, expected_residue));
        if (32'(band) != expected_band)
            fail($sformatf("M=%0d folded to code %0d, not %0d", count, band, expected_band));
        if (expected_residue == 0)
            finish_case(finished);
        script_length = 0;
    endtask

    task automatic edge_case(input int ratio, input int code, input int first, input int second,
                             input logic expected_flag, input int expected_band);
        logic finished;
        script[0] = first;
        script[1] = second;
        script_length = (first < 0) ? 0 : 2;
        start(ratio, code);
        finish_case(finished);
        if (finished) begin
            if (unreachable != expected_flag)
                fail($sformatf("unreachable %0d", unreachable));
            if (32'(band) != expected_band)
                fail($sformatf("edge case kept code %0d, not %0d", band, expected_band));
        end
        script_length = 0;
    endtask

    task automatic law_case(input int ratio, input int code);
        logic finished;
        real target;
        real kept;
        real step;
        real margin;
        start(ratio, code);
        finish_case(finished);
        if (finished) begin
            target = 0.1 * ratio;
            kept = band_ghz(band);
            if (target < kept)
                step = (band == 5'd31) ? 0.0 : kept - band_ghz(band + 1);
            else
                step = (band == 5'd0) ? 0.0 : band_ghz(band - 1) - kept;
            margin = 1000.0 * ((kept > target ? kept - target : target - kept) - step / 2.0 - 0.025);
            if (margin > worst_margin_mhz)
                worst_margin_mhz = margin;
            if (margin > 0.0)
                fail($sformatf("kept code %0d at %0.4f GHz, %0.1f MHz beyond step/2 + 25 MHz", band, kept, margin));
            if (measurements > 3'd5)
                fail($sformatf("%0d measurements", measurements));
            if (unreachable)
                fail("unreachable flagged in range");
        end
    endtask

    int ratios [0:15];
    int starts [0:2];
    real laws [0:4][0:1];

    initial begin
        // signed residue around 4N, and one wrap at N = 16
        first_fold(20, 15, 79, 1, 14);
        first_fold(20, 15, 80, 0, 15);
        first_fold(20, 15, 81, -1, 16);
        first_fold(20, 15, 210, -130, 31);
        first_fold(16, 15, 79, -15, 21);

        // edge codes out of reach at either end, and edge counts whose sign flips
        f0_ghz = 3.0;
        edge_case(31, 15, -1, -1, 1'b1, 0);
        f0_ghz = 6.0;
        edge_case(16, 15, -1, -1, 1'b1, 31);
        f0_ghz = 4.2;
        edge_case(31, 0, 121, 126, 1'b0, 0);
        edge_case(16, 31, 66, 62, 1'b0, 31);

        // reset inside a gate
        start(24, 15);
        wait (gate);
        repeat (5) @(negedge clk);
        start(24, 9);
        if (32'(band) != 9)
            fail("start code after a second reset");

        // sweep of the band law
        starts[0] = 0;
        starts[1] = 15;
        starts[2] = 31;
        laws[0][0] = 4.2; laws[0][1] = 12.0;
        laws[1][0] = 4.2; laws[1][1] = 10.5;
        laws[2][0] = 4.2; laws[2][1] = 13.5;
        laws[3][0] = 3.5; laws[3][1] = 12.0;
        laws[4][0] = 4.8; laws[4][1] = 12.0;
        for (int law = 0; law < 5; law++) begin
            f0_ghz = laws[law][0];
            alpha_true = laws[law][1];
            for (int ratio = 16; ratio <= 31; ratio++)
                for (int index = 0; index < 3; index++)
                    law_case(ratio, starts[index]);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("most_measurements = %0d", most_measurements);
        $display("worst_margin_mhz = %0.1f", worst_margin_mhz);
        if (failures != 0)
            $fatal(1, "calibration bench failed");
        $finish;
    end

endmodule
