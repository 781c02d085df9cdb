* LNA noise figure at seven source impedances
Vdd vdd 0 {vdd}
Xdut vdd 0 in out lna

* Noiseless source network, Zs = Rs + j w Ls + 1/(j w Cs)
Vs src 0 dc 0 ac 1
Rs src s1 50 noisy=0
Ls s1 s2 1e-15
Cs s2 in 1e-6
* Rdc carries DC around Cs for a cell whose input has no DC path
Rdc s2 in 1e12 noisy=0

* Noiseless 50 ohm load
Rload out 0 50 noisy=0

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* Source networks: 50 ohm (the direct run), 25 and 100 ohm, then 50 and
* 25 ohm with series reactances of +-50 and +-25 ohm at 3.6 GHz. An unused
* Ls of 1 fH or Cs of 1 uF stays in the network, and Zs below counts it.
set names = ( direct source_1 source_2 source_3 source_4 source_5 source_6 )
set resistances = ( 50 25 100 50 50 25 25 )
set inductances = ( 1e-15 1e-15 1e-15 2.2105e-9 1e-15 1.1052e-9 1e-15 )
set capacitances = ( 1e-6 1e-6 1e-6 1e-6 8.842e-13 1e-6 1.7684e-12 )

foreach n 1 2 3 4 5 6 7
  alter Rs = $resistances[$n]
  alter Ls = $inductances[$n]
  alter Cs = $capacitances[$n]
  noise v(out) Vs lin 31 2.4e9 5.4e9

  * Take Zs from the circuit and F with the source at 290 K. The noise
  * command leaves its integrated plot current, the spectra are before it.
  setplot previous
  let zs = @Rs[resistance] + j(2*pi*frequency*@Ls[inductance]) + 1/(1/@Rdc[resistance] + j(2*pi*frequency*@Cs[capacitance]))
  let gs = real(1/zs)
  let bs = imag(1/zs)
  let factor = 1 + inoise_spectrum^2/(4*boltz*290*real(zs))
  wrdata noise_$names[$n].txt gs bs factor
end
.endc
.end
