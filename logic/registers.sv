module registers #(
    parameter logic [3:0] RATIO_RESET = 4'd4,
    parameter logic [4:0] BAND_RESET = 5'd15,
    parameter logic [9:0] ALPHA_RESET = 10'd158,
    parameter logic [4:0] TRIM_RESET = 5'd16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              write,
    input  logic [5:0]        address,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]       write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0]       read_data,
    output logic [4:0]        n,
    output logic              ratio_written,
    output logic [4:0]        start_band,
    output logic              manual,
    output logic [9:0]        alpha,
    output logic [4:0]        duty_i,
    output logic [4:0]        duty_q,
    output logic [4:0]        skew_q,
    input  logic [4:0]        band,
    output logic [4:0]        s,
    input  logic              lock,
    input  logic              unreachable,
    input  logic              busy,
    input  logic signed [8:0] residue,
    input  logic [2:0]        measurements
);

    localparam logic [5:0] RATIO = 6'h00;
    localparam logic [5:0] BAND = 6'h01;
    localparam logic [5:0] ALPHA = 6'h02;
    localparam logic [5:0] DUTY_I = 6'h03;
    localparam logic [5:0] DUTY_Q = 6'h04;
    localparam logic [5:0] SKEW_Q = 6'h05;
    localparam logic [5:0] STATUS = 6'h06;
    localparam logic [5:0] RESIDUE = 6'h07;

    logic [3:0] ratio;
    logic [4:0] pump [32];

    assign n = {1'b1, ratio};
    assign s = pump[band];

    // pump scale a band code, code 31 first, written with model/pump_table.json by benches/model_bench.py table
    localparam logic [159:0] PUMP_RESET = {5'd23, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd22, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21, 5'd21, 5'd22, 5'd22};

    function automatic logic [4:0] pump_reset(input int code);
        return PUMP_RESET[code * 5 +: 5];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio <= RATIO_RESET;
            ratio_written <= 1'b0;
            start_band <= BAND_RESET;
            manual <= 1'b0;
            alpha <= ALPHA_RESET;
            duty_i <= TRIM_RESET;
            duty_q <= TRIM_RESET;
            skew_q <= TRIM_RESET;
            for (int code = 0; code < 32; code++)
                pump[code] <= pump_reset(code);
        end else begin
            ratio_written <= write && address == RATIO;
            if (write) begin
                case (address)
                    RATIO:  ratio <= write_data[3:0];
                    BAND: begin
                        start_band <= write_data[4:0];
                        manual <= write_data[8];
                    end
                    ALPHA:  alpha <= write_data[9:0];
                    DUTY_I: duty_i <= write_data[4:0];
                    DUTY_Q: duty_q <= write_data[4:0];
                    SKEW_Q: skew_q <= write_data[4:0];
                    default: begin
                        if (address[5])
                            pump[address[4:0]] <= write_data[4:0];
                    end
                endcase
            end
        end
    end

    // read data follows the address by one cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                RATIO:   read_data <= {11'b0, n};
                BAND:    read_data <= {7'b0, manual, 3'b0, start_band};
                ALPHA:   read_data <= {6'b0, alpha};
                DUTY_I:  read_data <= {11'b0, duty_i};
                DUTY_Q:  read_data <= {11'b0, duty_q};
                SKEW_Q:  read_data <= {11'b0, skew_q};
                STATUS:  read_data <= {3'b0, band, 1'b0, measurements, 1'b0, busy, unreachable, lock};
                RESIDUE: read_data <= {{7{residue[8]}}, residue};
                default: read_data <= address[5] ? {11'b0, pump[address[4:0]]} : 16'b0;
            endcase
        end
    end

endmodule
