// the channel model on a 50 MHz clock; the bench declares and drives rst_n, en and trim
logic clk = 1'b0;
real i_sense = 0.0;
logic [11:0] count;
logic ovf, pre, dump, rst;
real out, out_fast, v_in, packet;

always #10 clk = ~clk;

channel_model channel (
    .clk(clk), .rst_n(rst_n), .en(en), .trim(trim), .i_sense(i_sense),
    .count(count), .ovf(ovf), .out(out), .out_fast(out_fast), .v_in(v_in), .packet(packet),
    .pre(pre), .dump(dump), .rst(rst)
);
