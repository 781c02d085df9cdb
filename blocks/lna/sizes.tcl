# First-cut LNA sizes from the architecture; sizing/bsnim.tcl will write this file.

# Stage-1 current-reuse inverter
dict set sizes M1N {type nmos wf 3.0 l 0.13 nf 40 gate both}
dict set sizes M1P {type pmos wf 5.0 l 0.13 nf 60 gate both}
