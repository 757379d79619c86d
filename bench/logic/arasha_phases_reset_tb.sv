`timescale 1ps/1ps

module arasha_phases_reset_tb;

    localparam int PERIOD = 3125;
    localparam int SAMPLE = 781;
    localparam int RUN_CLOCKS = 4000;
    localparam int MIN_SAMPLES = 4016;

    // en and rst_n are left unknown until the reset is asserted
    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic ph1, ph2, ph3, ph4;

    arasha_phases dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .ph1(ph1),
        .ph2(ph2),
        .ph3(ph3),
        .ph4(ph4)
    );

    always begin
        #1562 clk = 1'b1;
        #1563 clk = 1'b0;
    end

    // unknown outputs at every clock from the first edge after reset
    bit counting = 1'b0;
    bit finished = 1'b0;
    int samples = 0;
    int unknown = 0;

    always @(posedge clk) begin
        if (counting) begin
            #SAMPLE;
            samples++;
            unknown += (ph1 !== 1'b0 && ph1 !== 1'b1);
            unknown += (ph2 !== 1'b0 && ph2 !== 1'b1);
            unknown += (ph3 !== 1'b0 && ph3 !== 1'b1);
            unknown += (ph4 !== 1'b0 && ph4 !== 1'b1);
        end
    end

    // enable pattern from a 16-bit LFSR with a fixed seed, low about one clock in four
    logic [15:0] lfsr = 16'hace1;

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        clocks(3);

        rst_n = 1'b0;
        counting = 1'b1;
        clocks(3);
        en = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(3);

        for (int clock = 0; clock < RUN_CLOCKS; clock++) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            en = lfsr[1:0] != 2'b00;

            // a second reset mid-run, with en unknown while it is held
            if (clock == RUN_CLOCKS / 2) begin
                #(PERIOD / 8);
                rst_n = 1'b0;
                en = 1'bx;
                clocks(3);
                en = 1'b1;
                clocks(1);
                rst_n = 1'b1;
            end

            clocks(1);
        end

        en = 1'b0;
        clocks(4);

        finished = 1'b1;
        $finish;
    end

    initial begin
        #(PERIOD * (RUN_CLOCKS + 100));
        $display("time-out: the stimulus did not end");
        $finish;
    end

    // an unfinished run counts its unsampled clocks, at least one, as four unknown outputs each
    final begin
        if (!finished || samples < MIN_SAMPLES) begin
            $display("fail: the run ended after %0d sampled clocks, %0d expected", samples, MIN_SAMPLES);
            unknown += 4 * (samples < MIN_SAMPLES ? MIN_SAMPLES - samples : 1);
        end
        $display("clocks sampled: %0d", samples);
        $display("unknown_outputs = %0d", unknown);
    end

endmodule
