`timescale 1ns/1ps

module sequencer_tb;

    localparam int N_DUMP = 8;
    localparam int N_PRE = 6;
    localparam int PERIOD = N_DUMP + 2 + N_PRE;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic trip = 1'b0;
    logic pre, dump, rst, ovf;
    logic [11:0] count;
    logic [15:0] outputs;

    int passed = 0;
    int failed = 0;

    sequencer #(.N_DUMP(N_DUMP), .N_PRE(N_PRE)) dut (.*);

    always #10 clk = ~clk;

    assign outputs = {pre, dump, rst, count, ovf};

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic clocks(input int n);
        repeat (n) @(negedge clk);
    endtask

    // phase monitor, sampled mid-cycle
    int cycle = 0;
    int events = 0;
    int overlaps = 0;
    int bad_dump_widths = 0;
    int bad_gaps = 0;
    int bad_holds = 0;
    int dump_high = 0;
    int pre_low = 0;
    int pre_high = 0;
    int last_start = -1;
    int start_spacing = 0;
    logic pre_before = 1'b1;
    logic dump_before = 1'b0;
    logic held_by_reset = 1'b1;

    always @(negedge clk) begin
        cycle++;
        if (!rst_n || rst) begin
            held_by_reset = 1'b1;
            dump_high = 0;
            pre_low = 0;
            pre_high = 0;
        end else begin
            if (pre && dump)
                overlaps++;

            if (pre_before && !pre) begin
                events++;
                if (!held_by_reset && pre_high < N_PRE)
                    bad_holds++;
                if (last_start >= 0)
                    start_spacing = cycle - last_start;
                last_start = cycle;
                held_by_reset = 1'b0;
            end

            if (!dump_before && dump && pre_low != 1)
                bad_gaps++;
            if (dump_before && !dump && dump_high != N_DUMP)
                bad_dump_widths++;
            if (!pre_before && pre && pre_low != N_DUMP + 2)
                bad_gaps++;

            dump_high = dump ? dump_high + 1 : 0;
            pre_low = pre ? 0 : pre_low + 1;
            pre_high = pre ? pre_high + 1 : 0;
        end
        pre_before = pre;
        dump_before = dump;
    end

    task automatic wait_idle();
        while (pre_high < N_PRE + 3)
            clocks(1);
    endtask

    // a stuck loop fails instead of hanging
    initial begin
        #3_000_000;
        check(1'b0, "testbench timed out");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    int events_before;
    int latency;

    initial begin
        $timeformat(-9, 0, " ns", 12);

        // reset
        en = 1'b1;
        clocks(4);
        check(!$isunknown(outputs), "an output is unknown during reset");
        check(pre && !dump && rst && count == 0 && !ovf, "reset values");

        #3 rst_n = 1'b1;
        clocks(3);
        check(!rst, "rst released within three clocks");
        check(!$isunknown(outputs), "an output is unknown after reset");

        // single event and its latency
        clocks(5);
        events_before = events;
        #4 trip = 1'b1;
        latency = 0;
        while (pre) begin
            clocks(1);
            latency++;
        end
        #10 trip = 1'b0;
        check(latency == 3, $sformatf("trip to pre latency %0d clocks", latency));
        wait_idle();
        check(events == events_before + 1, "one trip pulse gives one event");
        check(count == 1, "count after one event");

        // trip held high
        trip = 1'b1;
        events_before = events;
        clocks(10 * PERIOD + 3);
        trip = 1'b0;
        wait_idle();
        check(events - events_before == 10 || events - events_before == 11, "ten events in ten periods");
        check(start_spacing == PERIOD, $sformatf("event period %0d clocks", start_spacing));
        check(count == 1 + events - events_before, "count follows events");

        // en low blocks new events
        en = 1'b0;
        trip = 1'b1;
        events_before = events;
        clocks(5 * PERIOD);
        check(events == events_before, "no event while en is low");
        trip = 1'b0;
        en = 1'b1;
        clocks(4);

        // en dropped in an event lets it finish
        trip = 1'b1;
        while (pre)
            clocks(1);
        trip = 1'b0;
        clocks(2);
        en = 1'b0;
        trip = 1'b1;
        events_before = events;
        clocks(3 * PERIOD);
        check(events == events_before, "no new event after en falls");
        check(bad_dump_widths == 0 && pre && !dump, "event in progress finished with en low");
        trip = 1'b0;
        en = 1'b1;
        clocks(4);

        // reset in an event
        trip = 1'b1;
        while (!dump)
            clocks(1);
        trip = 1'b0;
        clocks(2);
        #3 rst_n = 1'b0;
        #1 check(pre && !dump && rst && count == 0 && !ovf, "asynchronous reset in an event");
        clocks(3);
        #3 rst_n = 1'b1;
        clocks(4);
        check(!rst && pre && !dump, "idle after reset in an event");

        // saturation
        trip = 1'b1;
        while (count != 12'd4095)
            clocks(1);
        check(!ovf, "ovf still clear at 4095");
        while (!pre)
            clocks(1);
        while (pre)
            clocks(1);
        check(ovf && count == 12'd4095, "ovf set by the event after 4095");
        events_before = events;
        clocks(3 * PERIOD);
        check(events - events_before >= 2, "removals go on after saturation");
        check(ovf && count == 12'd4095, "count holds at 4095 and ovf stays set");
        trip = 1'b0;
        wait_idle();

        #3 rst_n = 1'b0;
        #1 check(count == 0 && !ovf, "reset clears count and ovf");
        #3 rst_n = 1'b1;
        clocks(4);

        check(overlaps == 0, $sformatf("pre and dump high together %0d times", overlaps));
        check(bad_dump_widths == 0, $sformatf("%0d dump pulses not %0d clocks wide", bad_dump_widths, N_DUMP));
        check(bad_gaps == 0, $sformatf("%0d pre and dump edges without a one clock gap", bad_gaps));
        check(bad_holds == 0, $sformatf("%0d events started before pre was high for %0d clocks", bad_holds, N_PRE));
        check(!$isunknown(outputs), "an output is unknown at the end");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
