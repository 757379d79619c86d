`timescale 1ps/1ps

// d_cosim maps the first node of each port list to the most significant bit,
// so the inputs are {clk of each copy, rst_n, en} and the outputs {ph1, ph2, ph3, ph4}
// of each copy, first copy first
module arasha_phases_cosim #(
    parameter int COPIES = 1
) (
    input  logic [COPIES+1:0]   controls,
    output logic [4*COPIES-1:0] phases
);

    for (genvar copy = 0; copy < COPIES; copy++) begin : counters
        localparam int TOP = 4 * (COPIES - copy) - 1;

        arasha_phases counter (
            .clk   (controls[COPIES + 1 - copy]),
            .rst_n (controls[1]),
            .en    (controls[0]),
            .ph1   (phases[TOP]),
            .ph2   (phases[TOP - 1]),
            .ph3   (phases[TOP - 2]),
            .ph4   (phases[TOP - 3])
        );
    end

endmodule
