`timescale 1ps / 1fs

// each held sample, computed as the hold starts:
//   u    = x - (tau0 + tau2*x^2)*dx/dt                              tracking of buffer and S_in
//   y    = offset[k] + gain[k]*u + cubic[k]*u^3                      channel k, from the slow ramp
//   r    = gain[k]*dx/dt*precharge_lag                                precharge residue
//   e    = r settled for hold_time at the loop's time constant, slew-limited
//   held = y + e + noise_rms*n,  n ~ N(0, 1)
module arasha_model #(
    parameter real OFFSET1 = 0.0,
    parameter real GAIN1 = 1.0,
    parameter real CUBIC1 = 0.0,
    parameter real OFFSET2 = 0.0,
    parameter real GAIN2 = 1.0,
    parameter real CUBIC2 = 0.0,
    parameter real TAU0 = 0.0,            // s
    parameter real TAU2 = 0.0,            // s/V^2
    parameter real PRECHARGE_LAG = 0.0,   // s, S_top opening to S_pre opening
    parameter real HOLD_TIME = 9.0e-9,    // s, S_fb closing to the channel switch opening
    parameter real LOOP_UGF = 150.0e6,    // Hz
    parameter real LOOP_GAIN = 100.0,     // dc loop gain, V/V
    parameter real SLEW = 1.0e9,          // V/s, differential
    parameter real NOISE_RMS = 0.0,       // V, differential, at the output
    parameter integer SEED = 1
) (
    input  logic ph1,
    input  logic ph3,
    input  logic ph4,
    input  real  vin,
    output real  out1,
    output real  out2,
    output logic [1:0] held_channel
);

    localparam real PI = 3.14159265358979;
    localparam real TAU_LOOP = LOOP_GAIN / (1.0 + LOOP_GAIN) / (2.0 * PI * LOOP_UGF);

    real vin_last = 0.0;
    real time_last = 0.0;
    real slope = 0.0;
    integer seed = SEED;

    initial begin
        out1 = 0.0;
        out2 = 0.0;
        held_channel = 2'd0;
    end

    // input slope from the last two input events
    always @(vin) begin
        if ($realtime > time_last)
            slope = (vin - vin_last) / (($realtime - time_last) * 1.0e-12);
        vin_last = vin;
        time_last = $realtime;
    end

    function automatic real settle(input real residue);
        real linear_start;
        real slewing;
        linear_start = SLEW * TAU_LOOP;
        if (residue > linear_start || -residue > linear_start) begin
            slewing = ((residue > 0.0 ? residue : -residue) - linear_start) / SLEW;
            if (slewing >= HOLD_TIME)
                return residue - (residue > 0.0 ? SLEW : -SLEW) * HOLD_TIME;
            return (residue > 0.0 ? linear_start : -linear_start) * $exp(-(HOLD_TIME - slewing) / TAU_LOOP);
        end
        return residue * $exp(-HOLD_TIME / TAU_LOOP);
    endfunction

    // the sample is taken as ph1 falls, on the channel whose switch is closed
    always @(negedge ph1) begin
        real x, u, y, residue, noise;
        x = vin;
        u = x - (TAU0 + TAU2 * x * x) * slope;
        noise = NOISE_RMS * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (ph3) begin
            y = OFFSET1 + GAIN1 * u + CUBIC1 * u * u * u;
            residue = GAIN1 * slope * PRECHARGE_LAG;
            out1 = y + settle(residue) + noise;
            held_channel = 2'd1;
        end else if (ph4) begin
            y = OFFSET2 + GAIN2 * u + CUBIC2 * u * u * u;
            residue = GAIN2 * slope * PRECHARGE_LAG;
            out2 = y + settle(residue) + noise;
            held_channel = 2'd2;
        end
    end

endmodule
