* rppd resistance over corner and temperature

* Load each corner section inside its own wrapper, because the
* sections share parameter names and would override each other globally.
.subckt r_typ a b
.lib cornerRES.lib res_typ
xr a b b rppd w=0.5u l=10u
.ends r_typ

.subckt r_wcs a b
.lib cornerRES.lib res_wcs
xr a b b rppd w=0.5u l=10u
.ends r_wcs

.subckt r_bcs a b
.lib cornerRES.lib res_bcs
xr a b b rppd w=0.5u l=10u
.ends r_bcs

* 0.1 V across each resistor
vtyp ntyp 0 0.1
xtyp ntyp 0 r_typ
vwcs nwcs 0 0.1
xwcs nwcs 0 r_wcs
vbcs nbcs 0 0.1
xbcs nbcs 0 r_bcs

.control
set num_threads=1
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let rtyp = vector(3)
let rwcs = vector(3)
let rbcs = vector(3)

* sweep temperature
let i = 0
while i < 3
  let t = temps[i]
  option temp = $&t
  op
  let rtyp[i] = -0.1 / vtyp#branch
  let rwcs[i] = -0.1 / vwcs#branch
  let rbcs[i] = -0.1 / vbcs#branch
  let i = i + 1
end

* print relative to typ at 27 C
let ref = rtyp[1]
let typ = floor(rtyp / ref * 10000 + 0.5) / 10000
let wcs = floor(rwcs / ref * 10000 + 0.5) / 10000
let bcs = floor(rbcs / ref * 10000 + 0.5) / 10000
let rref = floor(ref * 10 + 0.5) / 10
echo
echo "rppd w=0.5u l=10u, resistance relative to typ at 27 C ($&rref ohm)"
echo "corner  -40 C   27 C    85 C"
echo typ $&typ
echo wcs $&wcs
echo bcs $&bcs
.endc

.end
