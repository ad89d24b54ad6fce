`timescale 1ns / 1ps

module calibration_tb #(
    parameter bit GAIN_RISING = 1'b1
);

    localparam int ALPHA_Q4 = 158;
    localparam int EDGE_SETTLE = 10;
    localparam real SPAN = 0.09;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              start = 1'b0;
    logic              restart = 1'b0;
    logic              clear = 1'b0;
    logic [4:0]        n = 5'd20;
    logic [4:0]        start_band = 5'd15;
    logic              manual = 1'b0;
    logic [9:0]        alpha = 10'(ALPHA_Q4);
    logic [7:0]        q = 8'd0;
    logic              borrow = 1'b0;
    logic [4:0]        band;
    logic              load;
    logic              gate;
    logic              edge_hold;
    logic              edge_high;
    logic              busy;
    logic              done;
    logic              finishing;
    logic              unreachable;
    logic signed [8:0] residue;
    logic [2:0]        measurements;
    logic [4:0]        band_moves;

    calibration #(
        .GAIN_RISING (GAIN_RISING),
        .EDGE_SETTLE (EDGE_SETTLE)
    ) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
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

    always #5 clk = ~clk;

    // band law 1/f = (alpha + code) / (alpha f0), bent by curve so that the
    // first codes step the period by (1 - curve) of the last ones
    real f0_ghz = 4.7;
    real alpha_law = 9.1875;
    real curve = 0.0;
    real phase = 0.37;

    // scripted counts, one a measurement, take the place of the band law
    int script [0:3];
    int script_length = 0;
    int count_index = 0;

    int failures = 0;
    int cases = 0;
    int most_measurements = 0;
    int most_cycles = 0;
    int total_measurements = 0;
    int law_cases = 0;
    real worst_margin_mhz = -1000.0;

    // counter model state
    int   gate_cycles = 0;
    int   load_cycles = 0;
    int   edge_cycles = 0;
    int   busy_cycles = 0;
    logic gate_was_high = 1'b0;
    logic settle = 1'b0;
    logic [4:0] gate_band = 5'd0;
    real  gate_shift = 0.0;
    logic [31:0] counted = 32'd0;
    logic cut = 1'b0;
    logic finishing_last = 1'b0;

    function automatic real band_ghz(input int code, input real shift = 0.0);
        real x;
        real period;
        x = code / 31.0;
        period = alpha_law + code - curve * 31.0 * (x - x * x / 2.0);
        return f0_ghz * alpha_law / period * (1.0 + shift);
    endfunction

    function automatic int law_count(input int code, input real shift);
        phase = phase + 0.618034;
        if (phase >= 1.0)
            phase = phase - 1.0;
        return int'($floor(band_ghz(code, shift) * 40.0 + phase));
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL n=%0d start=%0d f0=%0.2f alpha=%0.2f curve=%0.2f: %s",
                 n, start_band, f0_ghz, alpha_law, curve, message);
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
            edge_cycles = 0;
            gate_was_high = 1'b0;
            settle = 1'b0;
        end else begin
            if (busy)
                busy_cycles = busy_cycles + 1;

            // the sequencer releases on finishing, one edge ahead of done
            if (done && !manual && !finishing_last)
                fail("done without finishing on the edge before");
            if (finishing && (done || !busy))
                fail("finishing outside a fold");
            finishing_last = finishing;

            if (load) begin
                load_cycles = load_cycles + 1;
                q <= {1'b0, n, 2'b00};
                borrow <= 1'b0;
                if (gate)
                    fail("load and gate both high");
            end

            if (edge_hold)
                edge_cycles = edge_cycles + 1;
            else
                edge_cycles = 0;

            if (gate && !gate_was_high) begin
                if (load_cycles < 2)
                    fail($sformatf("load high %0d cycles before the gate", load_cycles));
                gate_band = band;
                counted[band] = 1'b1;
                gate_shift = 0.0;
                if (edge_hold) begin
                    if (edge_cycles < EDGE_SETTLE + 1)
                        fail($sformatf("gate opened %0d cycles after the edge hold", edge_cycles));
                    gate_shift = (edge_high == GAIN_RISING) ? SPAN : -SPAN;
                end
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
                    word = 4 * n - law_count(gate_band, gate_shift);
                count_index = count_index + 1;
                q <= word[7:0];
                borrow <= (word < 0);
                settle = 1'b0;
            end

            if (!gate && gate_was_high) begin
                if (gate_cycles != 32 && !cut)
                    fail($sformatf("gate high %0d cycles", gate_cycles));
                settle = 1'b1;
            end

            gate_was_high = gate;
        end
    end

    task automatic begin_case(input int ratio, input int code);
        @(negedge clk);
        rst_n = 1'b0;
        n = 5'(ratio);
        start_band = 5'(code);
        count_index = 0;
        counted = 32'd0;
        busy_cycles = 0;
        repeat (2) @(negedge clk);
        if (band != start_band || load || gate || edge_hold || edge_high || busy || done || unreachable
            || measurements != 3'd0 || band_moves != 5'd0)
            fail("outputs in reset");
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cases = cases + 1;
    endtask

    task automatic finish_case(output logic finished);
        int cycles;
        cycles = 0;
        while (!done && cycles < 400) begin
            @(posedge clk);
            #1;
            cycles = cycles + 1;
        end
        finished = done;
        if (!done) begin
            fail("no release within 400 cycles");
        end else begin
            @(negedge clk);
            if (busy || load || gate || edge_hold)
                fail("outputs at release");
            if (!manual && !counted[band])
                fail($sformatf("kept code %0d was never counted", band));
            repeat (40) begin
                @(negedge clk);
                if (load || gate || busy || done)
                    fail("activity after release");
            end
        end
        if (busy_cycles > most_cycles)
            most_cycles = busy_cycles;
    endtask

    // first fold after a scripted count
    task automatic first_fold(input int ratio, input int code, input int count,
                              input int expected_residue, input int expected_band);
        logic finished;
        script[0] = count;
        script_length = 1;
        begin_case(ratio, code);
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

    task automatic edge_case(input int ratio, input int code, input logic expected_flag, input int expected_band);
        logic finished;
        logic seen_high;
        seen_high = 1'b0;
        begin_case(ratio, code);
        fork
            finish_case(finished);
            while (!done) begin
                @(negedge clk);
                if (edge_hold)
                    seen_high = edge_high;
            end
        join
        if (finished) begin
            if (unreachable != expected_flag)
                fail($sformatf("unreachable %0d", unreachable));
            if (32'(band) != expected_band)
                fail($sformatf("edge case kept code %0d, not %0d", band, expected_band));
            if (seen_high != ((expected_band == 0) == GAIN_RISING))
                fail("edge count held vctrl at the wrong edge");
        end
    endtask

    task automatic law_case(input int ratio, input int code);
        logic finished;
        real target;
        real kept;
        real step;
        real margin;
        int limit;
        begin_case(ratio, code);
        finish_case(finished);
        if (finished) begin
            target = 0.1 * ratio;
            kept = band_ghz(band);
            limit = 5;
            if (target > band_ghz(0) || target < band_ghz(31)) begin
                // beyond the mid-window range, so the edge code and its extra count
                limit = 6;
                if (band != ((target > band_ghz(0)) ? 5'd0 : 5'd31))
                    fail($sformatf("kept code %0d for a target beyond the range", band));
                if (target > band_ghz(0, SPAN) + 0.025 && !unreachable)
                    fail("unreachable not flagged above the range");
                if (target < band_ghz(31, -SPAN) - 0.025 && !unreachable)
                    fail("unreachable not flagged below the range");
                if (target < band_ghz(0, SPAN) - 0.025 && target > band_ghz(31, -SPAN) + 0.025 && unreachable)
                    fail("unreachable flagged for a target reached at the window edge");
            end else begin
                if (target < kept)
                    step = (band == 5'd31) ? 0.0 : kept - band_ghz(band + 1);
                else
                    step = (band == 5'd0) ? 0.0 : band_ghz(band - 1) - kept;
                margin = 1000.0 * ((kept > target ? kept - target : target - kept) - step / 2.0 - 0.025);
                if (margin > worst_margin_mhz)
                    worst_margin_mhz = margin;
                if (margin > 0.0)
                    fail($sformatf("kept code %0d at %0.4f GHz, %0.1f MHz beyond step/2 + 25 MHz", band, kept, margin));
                if (unreachable)
                    fail("unreachable flagged in range");
            end
            if (32'(measurements) > limit)
                fail($sformatf("%0d measurements", measurements));
            if (32'(measurements) > most_measurements && limit == 5)
                most_measurements = 32'(measurements);
            total_measurements = total_measurements + 32'(measurements);
            law_cases = law_cases + 1;
        end
    endtask

    int starts [0:2];
    real alpha_scales [0:4];
    real frequencies [0:2];
    logic finished;

    initial begin
        // signed residue around 4N, and one wrap at N = 16
        first_fold(20, 15, 79, 1, 14);
        first_fold(20, 15, 80, 0, 15);
        first_fold(20, 15, 81, -1, 16);
        first_fold(20, 15, 210, -130, 31);
        first_fold(16, 15, 79, -15, 21);

        // out of reach at either end, and reached only at the window edge
        f0_ghz = 2.7;
        edge_case(31, 15, 1'b1, 0);
        f0_ghz = 8.0;
        edge_case(16, 15, 1'b1, 31);
        f0_ghz = 2.95;
        edge_case(31, 15, 1'b0, 0);
        f0_ghz = 7.2;
        edge_case(16, 15, 1'b0, 31);
        f0_ghz = 4.7;

        // restart inside a gate
        begin_case(24, 15);
        wait (gate);
        repeat (5) @(negedge clk);
        cut = 1'b1;
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        if (load || gate || busy || band != 5'd15)
            fail("outputs after a restart inside the gate");
        start_band = 5'd9;
        @(negedge clk);
        if (band != 5'd9)
            fail("start code after a restart");
        counted = 32'd0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cut = 1'b0;
        finish_case(finished);
        if (finished && measurements == 3'd0)
            fail("no count after the restart");

        // band from the register, no count
        manual = 1'b1;
        begin_case(24, 7);
        finish_case(finished);
        if (finished && (band != 5'd7 || measurements != 3'd0))
            fail("manual band");
        manual = 1'b0;

        // band laws with alpha 0.6 to 1.4 of the register's
        starts[0] = 0;
        starts[1] = 15;
        starts[2] = 31;
        alpha_scales[0] = 0.6;
        alpha_scales[1] = 0.8;
        alpha_scales[2] = 1.0;
        alpha_scales[3] = 1.2;
        alpha_scales[4] = 1.4;
        frequencies[0] = 3.6;
        frequencies[1] = 4.7;
        frequencies[2] = 5.6;
        for (int law = 0; law < 15; law++) begin
            alpha_law = ALPHA_Q4 / 16.0 * alpha_scales[law % 5];
            f0_ghz = frequencies[law / 5];
            for (int ratio = 16; ratio <= 31; ratio++)
                for (int index = 0; index < 3; index++)
                    law_case(ratio, starts[index]);
        end

        // a law bent like the transistor ring's
        alpha_law = ALPHA_Q4 / 16.0;
        f0_ghz = 4.7;
        curve = 0.33;
        for (int ratio = 16; ratio <= 31; ratio++)
            for (int index = 0; index < 3; index++)
                law_case(ratio, starts[index]);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("most_measurements = %0d", most_measurements);
        $display("most_cycles = %0d", most_cycles);
        $display("worst_margin_mhz = %0.1f", worst_margin_mhz);
        $display("mean_measurements = %0.2f", real'(total_measurements) / law_cases);
        if (failures != 0)
            $fatal(1, "calibration bench failed");
        $finish;
    end

endmodule
