* Gate feed and Rf in the kit's resistor models
* Each resistor is driven at one end with the other end and its body
* grounded. Its resistance is read at DC, and its capacitance from each
* end to the body and between its ends from the Y parameters at 5.4 GHz.
* Run by sizing/characterise.tcl, which writes corner.spice: the kit's
* corner sections, the temperature, feed_w, feed_l, rf_w and rf_l.

.include corner.spice

Vfa fa 0 dc 1 ac 1
XRfeed fa fb 0 rhigh w={feed_w*1e-6} l={feed_l*1e-6}
Vfb fb 0 dc 0 ac 0
Vra ra 0 dc 1 ac 1
XRf ra rb 0 rppd w={rf_w*1e-6} l={rf_l*1e-6}
Vrb rb 0 dc 0 ac 0

.control
set num_threads=1
set numdgt=10
op
let feed_r = 1 / i(Vfb)
let rf_r = 1 / i(Vrb)
print feed_r rf_r
ac lin 1 5.4e9 5.4e9
let w = 2 * pi * real(frequency)
let feed_c = imag(-i(Vfa) - i(Vfb)) / w
let feed_cc = imag(i(Vfb)) / w
let rf_c = imag(-i(Vra) - i(Vrb)) / w
let rf_cc = imag(i(Vrb)) / w
print feed_c feed_cc rf_c rf_cc
echo "deck complete"
.endc
.end
