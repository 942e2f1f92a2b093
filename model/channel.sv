`timescale 1ns/1ps

// the channel: analog blocks in real numbers around the sequencer itself
module channel_model #(
    parameter real STEP_NS = 0.5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  trim,
    input  real         i_sense,
    output logic [11:0] count,
    output logic        ovf,
    output real         out,
    output real         out_fast,
    output real         v_in,
    output real         packet,
    output logic        pre,
    output logic        dump,
    output logic        rst
);

    logic tick = 1'b0;
    real i_plate, vpre, vth;
    logic trip;

    always #(STEP_NS / 2) tick = ~tick;

    integrator_model #(.STEP_NS(STEP_NS)) integrator (
        .tick(tick), .rst(rst), .i_sense(i_sense), .i_plate(i_plate),
        .v_in(v_in), .out_fast(out_fast), .out(out)
    );

    replica_model #(.STEP_NS(STEP_NS)) replica (.tick(tick), .v_in(v_in), .vpre(vpre), .vth(vth));

    removal_model #(.STEP_NS(STEP_NS)) removal (
        .tick(tick), .pre(pre), .dump(dump), .trim(trim), .v_in(v_in), .vpre(vpre),
        .i_plate(i_plate), .packet(packet)
    );

    comparator_model comparator (.tick(tick), .out_fast(out_fast), .vth(vth), .trip(trip));

    sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .trip(trip),
        .pre(pre), .dump(dump), .rst(rst), .count(count), .ovf(ovf)
    );

endmodule
