* Netlist without the lna cell
.subckt other vdd vss in out
R1 in out 50
.ends
