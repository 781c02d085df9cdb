# Statements of the synthetic check cells

set rings {
    ring_clean sub
    stretch_over sub stretch_at sub stretch_under sub
    worst_first sub worst_second sub corner_missing sub
    ring_open sub metal_open sub ring_notched sub
    second_bad {sub well} first_bad {sub well}
    no_ring sub
    absent sub
    renamed sub
    broken sub
}

# Wrong statements of a clean cell
set rings_wrong_kind {ring_clean well}
set rings_odd {ring_clean sub stretch_at}
set rings_kind {ring_clean subb}
set rings_empty {ring_clean {}}
set rings_twice {ring_clean sub ring_clean sub}

set pair {
    type nmos wf 1.0 l 0.2 nf 1 ring sub bulk VSS
    rows {{D A B B A D} {D B A A B D}}
    devices {A {drain DA gate GA source S} B {drain DB gate GB source S}}
}
set mirror {
    type nmos wf 1.0 l 0.2 nf 1 ring sub bulk VSS
    rows {{D B B A B B D} {D B B A B B D}}
    devices {A {drain G gate G source VSS} B {drain DB gate G source VSS}}
}

set centroids {}
foreach cell {pair_clean pair_exchanged pair_exchanged_row2 pair_dummy_right pair_dummy_left
              pair_more_a pair_more_b pair_stranger pair_live_dummy pair_long_row pair_fingers pair_finger_stranger
              absent broken} {
    dict set centroids $cell $pair
}
foreach cell {mirror_clean mirror_exchanged} {
    dict set centroids $cell $mirror
}

# Wrong statements of a clean cell
set centroids_no_gate [list pair_clean [dict replace $pair devices {A {drain DA source S} B {drain DB gate GB source S}}]]
set centroids_no_bulk [list pair_clean [dict remove $pair bulk]]
set centroids_stranger [list pair_clean [dict replace $pair rows {{D A C B A D} {D B A A B D}}]]
set centroids_dummy_device [list pair_clean [dict replace $pair devices {D {drain DA gate GA source S}}]]
set centroids_twins [list pair_clean [dict replace $pair devices {A {drain DA gate GA source S} B {drain DA gate GA source S}}]]
set centroids_odd [list pair_clean {rows {{D A D}} devices}]
