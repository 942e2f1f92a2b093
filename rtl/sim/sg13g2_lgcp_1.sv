`timescale 1ns/1ps

// behaviour of the kit's latch clock gate for Icarus, which cannot read the kit's Verilog models;
// synthesis and the flow take the kit cell itself
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch begin
        if (!CLK)
            enable <= GATE;
    end

    assign GCLK = CLK & enable;

endmodule
