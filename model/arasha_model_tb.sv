`timescale 1ps / 1fs

module arasha_model_tb #(
    parameter integer POINTS = 64,
    parameter integer BIN = 15,
    parameter real AMPLITUDE = 0.55,     // V, differential peak
    parameter real INPUT_STEP = 10.0,    // ps between input updates
    parameter integer SKIP = 2,          // samples dropped after reset
    parameter real OFFSET1 = 0.0,
    parameter real GAIN1 = 1.0,
    parameter real CUBIC1 = 0.0,
    parameter real OFFSET2 = 0.0,
    parameter real GAIN2 = 1.0,
    parameter real CUBIC2 = 0.0,
    parameter real TAU0 = 0.0,
    parameter real TAU2 = 0.0,
    parameter real PRECHARGE_LAG = 0.0,
    parameter real HOLD_TIME = 9.0e-9,
    parameter real LOOP_UGF = 150.0e6,
    parameter real LOOP_GAIN = 100.0,
    parameter real SLEW = 1.0e9,
    parameter real NOISE_RMS = 0.0,
    parameter integer SEED = 1
);

    localparam real CLOCK_PERIOD = 3125.0;     // ps, 320 MHz
    localparam real SAMPLE_RATE = 40.0e6;
    localparam real PI = 3.14159265358979;
    localparam real FREQUENCY = BIN * SAMPLE_RATE / POINTS;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b1;
    logic ph1, ph2, ph3, ph4;
    real vin = 0.0;
    real out1, out2;
    logic [1:0] held_channel;

    arasha_phases phases (
        .clk, .rst_n, .en, .ph1, .ph2, .ph3, .ph4
    );

    arasha_model #(
        .OFFSET1(OFFSET1), .GAIN1(GAIN1), .CUBIC1(CUBIC1),
        .OFFSET2(OFFSET2), .GAIN2(GAIN2), .CUBIC2(CUBIC2),
        .TAU0(TAU0), .TAU2(TAU2),
        .PRECHARGE_LAG(PRECHARGE_LAG), .HOLD_TIME(HOLD_TIME),
        .LOOP_UGF(LOOP_UGF), .LOOP_GAIN(LOOP_GAIN), .SLEW(SLEW),
        .NOISE_RMS(NOISE_RMS), .SEED(SEED)
    ) dut (
        .ph1, .ph3, .ph4, .vin, .out1, .out2, .held_channel
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // reset asserted after time zero, so that the counter sees its edge
    initial begin
        #100 rst_n = 1'b0;
        #1400 rst_n = 1'b1;
    end

    // coherent tone
    always #(INPUT_STEP) vin = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1.0e-12);

    integer record;
    integer samples = 0;
    integer taken = 0;
    string path;

    initial begin
        if (!$value$plusargs("record=%s", path))
            path = "model_record.txt";
        record = $fopen(path, "w");
        if (record == 0) begin
            $display("cannot write %s", path);
            $finish(1);
        end
        $fdisplay(record, "# arasha model record, differential volts, one sample a line");
    end

    // each new held sample, in the order of sampling
    always @(negedge ph1) begin
        #1;
        samples = samples + 1;
        if (samples > SKIP && taken < POINTS) begin
            $fdisplay(record, "%.12e", held_channel == 2'd1 ? out1 : out2);
            taken = taken + 1;
            if (taken == POINTS) begin
                $fclose(record);
                $display("samples = %0d", taken);
                $finish;
            end
        end
    end

    // a run that stops sampling must not end quietly
    initial begin
        #((POINTS + SKIP + 4) * 25000.0 + 10000.0);
        $display("model stopped after %0d of %0d samples", taken, POINTS);
        $finish(1);
    end

endmodule
