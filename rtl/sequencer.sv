`timescale 1ns/1ps

module sequencer #(
    parameter int N_DUMP = 8,
    parameter int N_PRE = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        trip,
    output logic        pre,
    output logic        dump,
    output logic        rst,
    output logic [11:0] count,
    output logic        ovf
);

    localparam int LONGEST = N_DUMP > N_PRE ? N_DUMP : N_PRE;
    localparam int TIMER_BITS = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {
        IDLE,
        OPEN,
        DUMP,
        CLOSE
    } state_t;

    logic [1:0] reset_sync;
    logic reset_n;
    logic [1:0] request_sync;
    logic start;
    state_t state;
    logic [TIMER_BITS-1:0] timer;
    logic count_clk;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];
    assign rst = ~reset_n;

    // en is asynchronous too, so it shares the trip synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            request_sync <= 2'b00;
        else
            request_sync <= {request_sync[0], trip & en};
    end

    // in IDLE the timer holds off a new event until pre has been high for N_PRE clocks
    assign start = state == IDLE && timer == '0 && request_sync[1];

    // phases
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            pre <= 1'b1;
            dump <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (timer != '0)
                        timer <= timer - 1'b1;
                    else if (start) begin
                        state <= OPEN;
                        pre <= 1'b0;
                    end
                end

                OPEN: begin
                    state <= DUMP;
                    dump <= 1'b1;
                    timer <= TIMER_BITS'(N_DUMP - 1);
                end

                DUMP: begin
                    if (timer != '0)
                        timer <= timer - 1'b1;
                    else begin
                        state <= CLOSE;
                        dump <= 1'b0;
                    end
                end

                CLOSE: begin
                    state <= IDLE;
                    pre <= 1'b1;
                    timer <= TIMER_BITS'(N_PRE - 1);
                end
            endcase
        end
    end

    // counter clock gate
    // the counter flops take most of the clock power and change once an event, so the kit's latch clock
    // gate passes them only the edge on which an event starts
    sg13g2_lgcp_1 count_gate (.CLK(clk), .GATE(start), .GCLK(count_clk));

    // event counter
    always_ff @(posedge count_clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            ovf <= 1'b0;
        end else if (count == '1)
            ovf <= 1'b1;
        else
            count <= count + 1'b1;
    end

endmodule
