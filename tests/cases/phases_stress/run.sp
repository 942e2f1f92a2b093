* phases stress case: one inverter as the block, with a switch on its output
.include cells.spice
vavdd avdd 0 3.6
vin source 0 pwl(0 0 5n 0 5.1n 1.2)
xbuffer in source dvdd 0 sg13g2_buf_1
xphases avdd 0 in out phases
xswitch plate out vpre 0 sg13_hv_nmos w=1u l=0.45u
cplate plate 0 10f
.tran 1n 10n
.end
