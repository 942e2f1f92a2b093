`timescale 1ns/1ps

// removal capacitor: C_sw from the trim code, precharged to vpre, shared with the input node on dump
module removal_model #(
    parameter real STEP_NS = 0.5
) (
    input  logic       tick,
    input  logic       pre,
    input  logic       dump,
    input  logic [4:0] trim,
    input  real        v_in,
    input  real        vpre,
    output real        i_plate,
    output real        packet
);

    import model_parameters::*;

    real step;
    real c_zero, c_bit[5];
    real c_pair[4];
    real q_inject, tau_switch;

    real c_sw, v_plate, moved;
    logic dump_before;

    initial begin
        step = STEP_NS * 1e-9;
        c_zero = required("c_zero");
        for (int bit_index = 0; bit_index < 5; bit_index++)
            c_bit[bit_index] = required($sformatf("c_bit%0d", bit_index));
        for (int bit_index = 0; bit_index < 4; bit_index++)
            c_pair[bit_index] = required($sformatf("c_pair%0d", bit_index));
        q_inject = required("q_inject");
        tau_switch = required("tau_switch");
        v_plate = vpre;
        i_plate = 0.0;
        packet = 0.0;
        dump_before = 1'b0;
    end

    always @(posedge tick) begin
        c_sw = c_zero;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (trim[bit_index])
                c_sw = c_sw + c_bit[bit_index];

        // an open bit 4 unit changes what its neighbours add
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (trim[4] && trim[bit_index])
                c_sw = c_sw + c_pair[bit_index];

        moved = 0.0;
        if (dump) begin
            moved = c_sw * (v_in - v_plate) * (1.0 - $exp(-step / tau_switch));
            v_plate = v_plate + moved / c_sw;
            // the switches' own charge, taken once an event
            if (!dump_before)
                moved = moved + q_inject;
        end else if (pre)
            v_plate = v_plate + (vpre - v_plate) * (1.0 - $exp(-step / tau_switch));

        if (dump && !dump_before)
            packet = 0.0;
        packet = packet + moved;
        dump_before = dump;
        i_plate = moved / step;
    end

endmodule
