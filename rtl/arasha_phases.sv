module arasha_phases (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic ph1,
    output logic ph2,
    output logic ph3,
    output logic ph4
);

    // idle parks on the last step of channel 2, where every phase is low,
    // so that the first state after enable is state 0 of channel 1
    localparam logic [3:0] IDLE = 4'd15;

    logic [3:0] state;
    logic [3:0] state_next;
    logic [2:0] step_next;
    logic       channel_next;

    assign state_next   = en ? state + 4'd1 : IDLE;
    assign step_next    = state_next[2:0];
    assign channel_next = state_next[3];

    // phases are decoded from the next state so that each one leaves a flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            ph1   <= 1'b0;
            ph2   <= 1'b0;
            ph3   <= 1'b0;
            ph4   <= 1'b0;
        end else begin
            state <= state_next;
            ph1   <= step_next <= 3'd2;
            ph2   <= step_next >= 3'd4 && step_next <= 3'd6;
            ph3   <= !channel_next && step_next != 3'd7;
            ph4   <= channel_next && step_next != 3'd7;
        end
    end

endmodule
