`timescale 1ns/1ps

// reset test: every sequencer output known from the first nanosecond of reset on, with en unknown in reset
module reset_tb;

    logic rst_n;
    logic en = 1'bx;
    logic [4:0] trim = 5'd14;

    `include "channel_harness.svh"

    int unknowns = 0;
    int samples = 0;

    task automatic sample;
        logic [15:0] outputs;
        outputs = {pre, dump, rst, count, ovf};
        samples++;
        for (int index = 0; index < 16; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknowns++;
    endtask

    initial begin
        // reset asserted at power-up, from unknown to low
        #0.5 rst_n = 1'b0;
        #1 sample;
        repeat (5) @(negedge clk) sample;

        // release with en still unknown, then defined inputs and a current that trips
        #3 rst_n = 1'b1;
        repeat (3) @(negedge clk) sample;
        en = 1'b1;
        i_sense = 1e-6;
        repeat (200) @(negedge clk) sample;

        // a second reset in operation
        rst_n = 1'b0;
        #1 sample;
        repeat (3) @(negedge clk) sample;
        rst_n = 1'b1;
        repeat (50) @(negedge clk) sample;

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
