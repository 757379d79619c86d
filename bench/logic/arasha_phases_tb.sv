`timescale 1ps/1ps

module arasha_phases_tb;

    localparam int PERIOD = 3125;
    localparam int SAMPLE = 781;
    localparam int IDLE = 15;
    localparam int MIN_CHECKS = 4059;
    localparam int PRINT_LIMIT = 20;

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

    // 320 MHz, rising edges at 1562 ps + n * 3125 ps
    always begin
        #1562 clk = 1'b1;
        #1563 clk = 1'b0;
    end

    // state table, {ph1, ph2, ph3, ph4}
    function automatic logic [3:0] table_phases(input int state);
        case (state)
            0:  return 4'b1010;
            1:  return 4'b1010;
            2:  return 4'b1010;
            3:  return 4'b0010;
            4:  return 4'b0110;
            5:  return 4'b0110;
            6:  return 4'b0110;
            7:  return 4'b0000;
            8:  return 4'b1001;
            9:  return 4'b1001;
            10: return 4'b1001;
            11: return 4'b0001;
            12: return 4'b0101;
            13: return 4'b0101;
            14: return 4'b0101;
            15: return 4'b0000;
            default: return 4'bxxxx;
        endcase
    endfunction

    // reference counter and the number of enabled edges in a row
    int model_state = IDLE;
    int run = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_state <= IDLE;
            run <= 0;
        end else if (en) begin
            model_state <= (model_state + 1) % 16;
            run <= run + 1;
        end else begin
            model_state <= IDLE;
            run <= 0;
        end
    end

    // bookkeeping
    int checks = 0;
    int failures = 0;
    bit finished = 1'b0;

    task automatic check(input bit pass, input string message);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= PRINT_LIMIT)
                $display("fail at %0t ps: %s", $time, message);
            else if (failures == PRINT_LIMIT + 1)
                $display("further failures are counted but not printed");
        end
    endtask

    function automatic string bits(input logic [3:0] phases);
        return $sformatf("ph1..ph4 %b", phases);
    endfunction

    // every clock, a quarter period after the edge
    logic [3:0] now, last, earlier;

    initial begin
        last = 4'b0000;
        earlier = 4'b0000;
    end

    always @(posedge clk) begin
        #SAMPLE;
        now = {ph1, ph2, ph3, ph4};

        check(now === table_phases(model_state),
              $sformatf("state %0d: %s, table %b", model_state, bits(now), table_phases(model_state)));
        check(dut.state === model_state[3:0],
              $sformatf("counter at %0d, reference at %0d", dut.state, model_state));

        check(!(now[3] && now[2]), $sformatf("ph1 and ph2 overlap in state %0d", model_state));
        check(!(now[1] && now[0]), $sformatf("ph3 and ph4 overlap in state %0d", model_state));

        check_gap(now[3], last[3], now[2], last[2], earlier[2], "ph1", "ph2");
        check_gap(now[2], last[2], now[3], last[3], earlier[3], "ph2", "ph1");
        check_gap(now[1], last[1], now[0], last[0], earlier[0], "ph3", "ph4");
        check_gap(now[0], last[0], now[1], last[1], earlier[1], "ph4", "ph3");

        earlier = last;
        last = now;
    end

    // a phase rises only after its partner has been low for one clock, and
    // while the counter runs it rises exactly one clock after the partner falls
    task automatic check_gap(input logic phase, input logic phase_last,
                             input logic partner, input logic partner_last,
                             input logic partner_earlier,
                             input string name, input string partner_name);
        bit rose;
        bit partner_fell;

        rose = phase === 1'b1 && phase_last === 1'b0;
        partner_fell = partner_last === 1'b0 && partner_earlier === 1'b1;

        if (run >= 2) begin
            if (rose)
                check(partner_fell, $sformatf("state %0d: %s rose but %s did not fall one clock before",
                                              model_state, name, partner_name));
            else
                check(!partner_fell, $sformatf("state %0d: %s fell one clock before but %s did not rise",
                                               model_state, partner_name, name));
        end else if (rose) begin
            check(partner_last === 1'b0 && partner === 1'b0,
                  $sformatf("state %0d: %s rose with no state of %s low before it",
                            model_state, name, partner_name));
        end
    endtask

    // stimulus, always at the falling clock edge
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_state(input int state);
        int waited;

        waited = 0;
        @(negedge clk);
        while (model_state != state && waited < 32) begin
            @(negedge clk);
            waited++;
        end
        check(model_state == state, $sformatf("stimulus never reached state %0d", state));
    endtask

    task automatic check_first_state(input string after);
        @(posedge clk);
        #SAMPLE;
        check({ph1, ph2, ph3, ph4} === 4'b1010,
              $sformatf("first state after %s: %s, ph1 and ph3 expected", after, bits({ph1, ph2, ph3, ph4})));
    endtask

    initial begin
        rst_n = 1'b0;
        en = 1'b0;

        // idle under reset and with en low
        clocks(4);
        en = 1'b1;
        clocks(4);
        en = 1'b0;
        rst_n = 1'b1;
        clocks(4);

        // first enable and four channel periods
        en = 1'b1;
        check_first_state("the first enable");
        clocks(64);

        // en falls in each state, idles for one to three clocks and rises again
        for (int state = 0; state < 16; state++) begin
            wait_state(state);
            en = 1'b0;
            clocks(1 + state % 3);
            check(model_state == IDLE && {ph1, ph2, ph3, ph4} === 4'b0000,
                  $sformatf("not idle after en fell in state %0d: %s", state, bits({ph1, ph2, ph3, ph4})));
            en = 1'b1;
            check_first_state($sformatf("en rose again, having fallen in state %0d", state));
            clocks(5);
        end

        // reset asserted mid-cycle in each state, with en held high
        for (int state = 0; state < 16; state++) begin
            wait_state(state);
            #(PERIOD / 8);
            rst_n = 1'b0;
            #100;
            check(dut.state === 4'd15 && {ph1, ph2, ph3, ph4} === 4'b0000,
                  $sformatf("reset in state %0d did not idle at once: %s", state, bits({ph1, ph2, ph3, ph4})));
            clocks(2);
            rst_n = 1'b1;
            check_first_state($sformatf("reset released, asserted in state %0d", state));
        end

        clocks(48);
        en = 1'b0;
        clocks(4);

        finished = 1'b1;
        $finish;
    end

    initial begin
        #(PERIOD * 2000);
        $display("time-out: the stimulus did not end");
        $finish;
    end

    // count here directly, because a final procedure cannot call a task
    final begin
        if (!finished) begin
            failures++;
            $display("fail: the simulation ended before the end of the stimulus");
        end
        if (checks < MIN_CHECKS) begin
            failures++;
            $display("fail: %0d checks made, at least %0d expected", checks, MIN_CHECKS);
        end
        $display("checks made: %0d", checks);
        $display("failures = %0d", failures);
    end

endmodule
