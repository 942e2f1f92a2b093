`timescale 1ns/1ps

// continuous-time comparator: trips when out_fast falls below vth by the offset, with hysteresis and delay
module comparator_model (
    input  logic tick,
    input  real  out_fast,
    input  real  vth,
    output logic trip
);

    import model_parameters::*;

    real offset, hysteresis, delay_ns;
    logic decision;

    initial begin
        offset = required("offset");
        hysteresis = required("hysteresis");
        delay_ns = required("delay_ns");
        decision = 1'b0;
        trip = 1'b0;
    end

    always @(posedge tick) begin
        if (!decision && out_fast - vth < offset)
            decision = 1'b1;
        else if (decision && out_fast - vth > offset + hysteresis)
            decision = 1'b0;
        trip <= #(delay_ns) decision;
    end

endmodule
