* Test input: a 3 dB T pad matched to 50 ohm (series 8.5786 ohm, shunt
* 141.42 ohm, series 8.5786 ohm) between two 50 ohm ports. Its noise factor
* at physical temperature T is 1 + T/290 K against a 290 K source, while
* ngspice's .sp refers NF to the circuit temperature.
.include corner.spice
R1 a m 8.5786
R2 m 0 141.42
R3 m b 8.5786
V1 a 0 dc 0 ac 1 portnum 1 z0 50
V2 b 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 1 3.6e9 3.6e9 1
let sp_nf = NF
let sp_rn = Rn
let sp_sopt = SOpt
set wr_singlescale
set wr_vecnames
let sp_nfmin = NFmin
wrdata noise.txt sp_nf sp_nfmin sp_rn sp_sopt
echo "deck complete"
.endc
.end
