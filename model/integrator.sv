`timescale 1ns/1ps

// folded-cascode integrator with its reset switch and readout filter, in charge form
module integrator_model #(
    parameter real STEP_NS = 0.5
) (
    input  logic tick,
    input  logic rst,
    input  real  i_sense,
    input  real  i_plate,
    output real  v_in,
    output real  out_fast,
    output real  out
);

    import model_parameters::*;

    real step;
    real c_f_eff, c_total, gain, c_f;
    real tau, slew_up, slew_down;
    real out_reset, out_low, out_high, v_ref;
    real tau_read, read_offset;

    real charge;
    real swing;
    real target, change, swing_low, swing_high;

    initial begin
        step = STEP_NS * 1e-9;
        c_f_eff = required("c_f_eff");
        c_total = required("c_total");
        gain = required("gain");
        tau = required("tau");
        slew_up = required("slew_up");
        slew_down = required("slew_down");
        out_reset = required("out_reset");
        out_low = required("out_low");
        out_high = required("out_high");
        v_ref = required("v_ref");
        tau_read = required("tau_read");
        read_offset = required("read_offset");

        // finite gain adds the node and feedback capacitance over the gain to the feedback capacitance
        c_f = c_f_eff - c_total / gain;
        swing_low = out_low - out_reset;
        swing_high = out_high - out_reset;
        charge = 0.0;
        swing = 0.0;
        v_in = v_ref;
        out_fast = out_reset;
        out = out_reset + read_offset;
    end

    always @(posedge tick) begin
        if (rst) begin
            // the closed reset switch carries the sensor current to the amplifier output
            charge = 0.0;
            swing = 0.0;
        end else begin
            charge = charge + (i_sense - i_plate) * step;

            // closed loop: first order towards the ideal swing, slew limited, inside the output range
            target = -charge / c_f_eff;
            change = (target - swing) * (1.0 - $exp(-step / tau));
            if (change > slew_up * step)
                change = slew_up * step;
            if (change < -slew_down * step)
                change = -slew_down * step;
            swing = swing + change;
            if (swing < swing_low)
                swing = swing_low;
            if (swing > swing_high)
                swing = swing_high;
        end

        // charge on the node and across the feedback capacitor
        v_in = v_ref + (charge + c_f * swing) / c_total;
        out_fast = out_reset + swing;
        out = out + (out_fast + read_offset - out) * (1.0 - $exp(-step / tau_read));
    end

endmodule
