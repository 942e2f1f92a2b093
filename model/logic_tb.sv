`timescale 1ns/1ps

// self-checking bench of the sequencer inside the channel model
module logic_tb;

    localparam int N_DUMP = 8;
    localparam int N_PRE = 6;
    localparam int SHORTEST = N_DUMP + N_PRE + 2;
    localparam int FULL = 4095;

    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic [4:0] trim = 5'd14;

    `include "channel_harness.svh"

    int failures = 0;
    int checks = 0;

    task automatic expect_that(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail at %.0f ns: %s", $realtime, what);
        end
    endtask

    // monitor, sampled 1 ns after each rising clock edge
    int clocks = 0;
    int pre_low = 0;
    int pre_high = 100;
    int dump_high = 0;
    int dump_low = 100;
    int events = 0;
    int last_start = -1000;
    int shortest_seen = 1000;
    int en_low = 0;
    logic pre_before = 1'b1;
    logic dump_before = 1'b0;
    logic ovf_before = 1'b0;
    logic [11:0] count_before = '0;
    logic reset_seen = 1'b1;

    always @(posedge clk) begin
        #1;
        clocks++;
        en_low = en ? 0 : en_low + 1;
        if (!rst_n || rst) begin
            reset_seen = 1'b1;
            pre_before = pre;
            dump_before = dump;
            count_before = count;
            ovf_before = ovf;
            pre_low = 0;
            pre_high = 100;
            dump_high = 0;
            dump_low = 100;
        end else begin
            expect_that(!(pre && dump), "precharge and dump closed together");
            expect_that((^{pre, dump, rst, count, ovf}) !== 1'bx, $sformatf("an output is unknown: %b %b %b %b %b", pre, dump, rst, count, ovf));

            // event start
            if (pre_before && !pre) begin
                events++;
                expect_that(reset_seen || pre_high >= N_PRE, $sformatf("precharge closed only %0d clocks", pre_high));
                expect_that(en_low < 3, "an event started with en low");
                if (count_before == FULL[11:0])
                    expect_that(count == count_before && ovf, "the full counter did not hold with ovf set");
                else
                    expect_that(count == count_before + 1'b1, $sformatf("count went from %0d to %0d", count_before, count));
                if (clocks - last_start < shortest_seen)
                    shortest_seen = clocks - last_start;
                expect_that(clocks - last_start >= SHORTEST, $sformatf("events %0d clocks apart", clocks - last_start));
                last_start = clocks;
                reset_seen = 1'b0;
            end else begin
                expect_that(count == count_before, "count moved outside an event start");
                expect_that(ovf == ovf_before, "ovf moved outside an event start");
            end

            // dump closes one clock after precharge opens, for N_DUMP clocks
            if (!dump_before && dump)
                expect_that(pre_low == 1, $sformatf("dump closed %0d clocks after precharge opened", pre_low));
            if (dump_before && !dump)
                expect_that(dump_high == N_DUMP, $sformatf("dump closed for %0d clocks", dump_high));
            if (!pre_before && pre)
                expect_that(dump_low == 1, $sformatf("precharge closed %0d clocks after dump opened", dump_low));
            expect_that(!ovf || count == FULL[11:0], "ovf set below a full count");

            pre_low = pre ? 0 : pre_low + 1;
            pre_high = pre ? pre_high + 1 : 0;
            dump_high = dump ? dump_high + 1 : 0;
            dump_low = dump ? 0 : dump_low + 1;
            pre_before = pre;
            dump_before = dump;
            count_before = count;
            ovf_before = ovf;
        end
    end

    // reset holds every output, at once
    always @(negedge rst_n) begin
        #1;
        expect_that(pre && !dump && rst && count == '0 && !ovf, "reset did not clear the outputs at once");
    end

    task automatic clocks_wait(input int number);
        repeat (number) @(posedge clk);
    endtask

    task automatic reset_release;
        rst_n = 1'b0;
        clocks_wait(3);
        #3 rst_n = 1'b1;
        clocks_wait(4);
    endtask

    int counted;
    int latency;
    realtime forced;

    initial begin
        // events at 1 uA
        reset_release;
        i_sense = 1e-6;
        #5000;
        expect_that(count == events && events >= 8, $sformatf("%0d events counted as %0d at 1 uA", events, count));

        // reset during an event
        @(posedge dump);
        clocks_wait(3);
        #7 rst_n = 1'b0;
        clocks_wait(5);
        #3 rst_n = 1'b1;
        clocks_wait(2);
        expect_that(pre && !dump, "an event started during the reset release");
        counted = events;
        #3000;
        expect_that(events > counted && count == events - counted, "events did not resume after a reset in an event");

        // en dropped during an event: it finishes and no other starts
        @(posedge dump);
        clocks_wait(2);
        #4 en = 1'b0;
        counted = events;
        #2000;
        expect_that(events == counted, "an event started with en low");
        en = 1'b1;
        clocks_wait(4);
        expect_that(!pre || dump, "no event within four clocks of en with the output below threshold");

        // back-to-back trips past what one array keeps up with
        i_sense = 2e-6;
        shortest_seen = 1000;
        #3000;
        expect_that(shortest_seen == SHORTEST, $sformatf("shortest spacing %0d clocks at 2 uA", shortest_seen));
        i_sense = 0.0;
        reset_release;

        // trip forced high at a rising clock edge: the event starts two or three clocks later
        #5000;
        @(posedge clk);
        force channel.trip = 1'b1;
        forced = $realtime;
        clocks_wait(2);
        release channel.trip;
        wait (!pre);
        latency = int'(($realtime - forced) / 20.0);
        expect_that(latency == 2 || latency == 3, $sformatf("event started %0d clocks after a trip on the edge", latency));
        #1000;

        // count through saturation to ovf, removals going on after it
        reset_release;
        i_sense = 1.4e-6;
        wait (ovf);
        counted = events;
        #2000;
        expect_that(count == FULL[11:0] && ovf && events > counted + 3, "removals stopped or the count moved after ovf");

        $display("events = %0d", events);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a stuck bench is a failure, not a pass
    initial begin
        #3_000_000;
        $display("failures = %0d", failures + 1);
        $fatal(1, "logic_tb: the bench did not finish in 3 ms");
    end

endmodule
