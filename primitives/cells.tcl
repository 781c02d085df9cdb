# Sample cells of the primitives sign-off

# Finger arrays: one finger, many fingers, both ends contacted
set mos_samples {
    nmos_1f {type nmos wf 1.0 l 0.13 nf 1 gate one}
    nmos_8f {type nmos wf 2.0 l 0.13 nf 8 gate one}
    nmos_dc {type nmos wf 5.0 l 0.13 nf 4 gate both}
    pmos_1f {type pmos wf 1.0 l 0.13 nf 1 gate one}
    pmos_8f {type pmos wf 2.0 l 0.13 nf 8 gate one}
    pmos_dc {type pmos wf 5.0 l 0.13 nf 4 gate both}
}

set ring_samples {ring}
set pair_samples {stage1_pair}
