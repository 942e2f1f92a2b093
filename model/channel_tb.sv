`timescale 1ns/1ps

// record bench: a current between two times and optional x-ray bursts, every event and the read levels printed
module channel_tb;

    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic [4:0] trim;

    `include "channel_harness.svh"

    int code;
    real current, on_ns, off_ns, stop_ns, read_ns, release_ns;
    real burst_charge, burst_ns, burst_width_ns, burst_every_ns;
    int bursts;
    int events = 0;

    initial begin
        if (!($value$plusargs("code=%d", code) && $value$plusargs("current=%f", current) &&
              $value$plusargs("on_ns=%f", on_ns) && $value$plusargs("off_ns=%f", off_ns) &&
              $value$plusargs("stop_ns=%f", stop_ns)))
            $fatal(1, "channel_tb: code, current, on_ns, off_ns or stop_ns is missing");
        if (!$value$plusargs("read_ns=%f", read_ns))
            read_ns = on_ns;
        if (!$value$plusargs("release_ns=%f", release_ns))
            release_ns = 200.0;
        if (!$value$plusargs("bursts=%d", bursts))
            bursts = 0;
        if (bursts > 0 && !($value$plusargs("burst_charge=%f", burst_charge) && $value$plusargs("burst_ns=%f", burst_ns) &&
                            $value$plusargs("burst_width_ns=%f", burst_width_ns) && $value$plusargs("burst_every_ns=%f", burst_every_ns)))
            $fatal(1, "channel_tb: a burst parameter is missing");
        trim = code[4:0];

        #(release_ns) rst_n = 1'b1;
    end

    // sensor current and bursts
    initial begin
        #(on_ns) i_sense = i_sense + current;
        #(off_ns - on_ns) i_sense = i_sense - current;
    end

    initial begin
        if (bursts > 0) begin
            #(burst_ns);
            repeat (bursts) begin
                i_sense = i_sense + burst_charge / (burst_width_ns * 1e-9);
                #(burst_width_ns) i_sense = i_sense - burst_charge / (burst_width_ns * 1e-9);
                #(burst_every_ns - burst_width_ns);
            end
        end
    end

    // one line an event, when dump opens
    always @(negedge dump) begin
        #1;
        if (rst_n) begin
            events++;
            $display("event %0d %.1f %.6e %.6f", events, $realtime, packet, out_fast);
        end
    end

    initial begin
        #(read_ns) $display("out_start = %.9f", out);
        #(stop_ns - read_ns);
        $display("out_stop = %.9f", out);
        $display("out_fast_stop = %.9f", out_fast);
        $display("count = %0d", count);
        $display("ovf = %0d", ovf);
        $display("events = %0d", events);
        $finish;
    end

endmodule
