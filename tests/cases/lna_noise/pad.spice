* Matched 50 ohm T pad of 3.01 dB as the LNA's stub
* Series arms 50 (K-1)/(K+1) and shunt arm 50 2K/(K^2-1) with K = sqrt(2),
* so the pad halves the power
.subckt lna vdd vss in out
R1 in mid 8.578643763
R2 mid out 8.578643763
R3 mid vss 141.4213562
.ends
