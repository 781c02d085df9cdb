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

# Common-centroid pair and mirrors: unit size, unit order by rows from
# the top (D is a dummy unit), and the drain, gate and source net of
# each device
set centroid_samples {
    pair_n {
        type nmos wf 4.0 l 1.0 nf 1 ring sub bulk VSS
        rows {{D A B B A D} {D B A A B D}}
        devices {A {drain DA gate GA source S} B {drain DB gate GB source S}}
    }
    mirror_n4 {
        type nmos wf 8.0 l 4.0 nf 1 ring sub bulk VSS
        rows {{D B B A B B D} {D B B A B B D}}
        devices {A {drain G gate G source VSS} B {drain DB gate G source VSS}}
    }
    mirror_p3 {
        type pmos wf 6.0 l 3.0 nf 1 ring well bulk VDD
        rows {{D A B C D} {D C B A D}}
        devices {A {drain G gate G source VDD} B {drain DB gate G source VDD} C {drain DC gate G source VDD}}
    }
}

# Draw one centroid sample through the generator
proc centroid_sample {sample} {
    mandrel::centroid -type [dict get $sample type] -w [dict get $sample wf] -l [dict get $sample l] \
        -nf [dict get $sample nf] -rows [dict get $sample rows] -devices [dict get $sample devices] \
        -bulk [dict get $sample bulk] -ring [dict get $sample ring]
}

# MIM arrays: unit plate size in um and units along x and y
set mim_samples {
    mim_1 {w 7.0 l 7.0 nx 1 ny 1}
    mim_4 {w 7.0 l 7.0 nx 2 ny 2}
    mim_16 {w 7.0 l 7.0 nx 4 ny 4}
}

# Guard rings that each cell must hold, by kind
set guard_rings {
    nmos_1f sub nmos_8f sub nmos_dc sub
    pmos_1f well pmos_8f well pmos_dc well
    ring {well sub}
    stage1_pair {sub well}
    pair_n sub mirror_n4 sub mirror_p3 well
}
