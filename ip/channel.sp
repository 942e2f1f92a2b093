.subckt channel in out avdd avss dvdd dvss clk rst_n en trim4 trim3 trim2 trim1 trim0
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ovf

xfrontend in out avdd avss dvdd dvss trim4 trim3 trim2 trim1 trim0 pre dump rst trip frontend
xsequencer dvdd dvss clk rst_n en trip pre dump rst
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 ovf sequencer_cosim

.ends channel
