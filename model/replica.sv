`timescale 1ns/1ps

// follower chain: vpre and vth track the input node with their own gains, vpre through the held node's lag
module replica_model #(
    parameter real STEP_NS = 0.5
) (
    input  logic tick,
    input  real  v_in,
    output real  vpre,
    output real  vth
);

    import model_parameters::*;

    real step;
    real v_in_op, vpre_op, vth_op;
    real tracking, tracking_th, tau_held;

    initial begin
        step = STEP_NS * 1e-9;
        v_in_op = required("v_in_op");
        vpre_op = required("vpre_op");
        vth_op = required("vth_op");
        tracking = required("tracking");
        tracking_th = required("tracking_th");
        tau_held = required("tau_held");
        vpre = vpre_op;
        vth = vth_op;
    end

    always @(posedge tick) begin
        vpre = vpre + (vpre_op + tracking * (v_in - v_in_op) - vpre) * (1.0 - $exp(-step / tau_held));
        vth = vth_op + tracking_th * (v_in - v_in_op);
    end

endmodule
