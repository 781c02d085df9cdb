# Primitives layout

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root mandrel]
package require mandrel
mandrel::kit::use ihp-sg13g2
source [file join $root primitives cells.tcl]
source [file join $root primitives coils.tcl]
source [file join $root blocks lna sizes.tcl]

set out [file join $root build gds]
file mkdir $out
set ring_gap 0.5

proc start_cell {name} {
    puts "primitives: drawing $name"
    cellname create $name
    load $name
    select top cell
}

proc finish_cell {name out} {
    gds write [file join $out $name.gds]
    puts "primitives: wrote $name.gds"
}

# Draw a finger array with its body ring, straps leaving on the open side
proc draw_device {name size at column nets} {
    set ring_kind [expr {[dict get $size type] eq "nmos" ? "sub" : "well"}]
    set device [mandrel::mos -type [dict get $size type] -w [dict get $size wf] -l [dict get $size l] \
        -nf [dict get $size nf] -gate [dict get $size gate] -column $column -name $name -at $at -nets $nets]
    set ring [mandrel::ring -kind $ring_kind -around [dict get $device bbox] -gap $::ring_gap -net [lindex $nets 3]]
    return [list $device $ring]
}

# Label the drain, gate and source straps of a device
proc pin_device {device} {
    mandrel::pin D [list metal2 {*}[dict get $device drain]]
    mandrel::pin G [list metal2 {*}[lindex [dict get $device gates] 0]]
    mandrel::pin S [list metal2 {*}[dict get $device source]]
}

# Finger-array samples
foreach {cell size} $mos_samples {
    start_cell $cell
    lassign [draw_device M1 $size {0 0} left {D G S B}] device ring
    mandrel::paint [dict get $ring shapes]
    mandrel::paint [dict get $device shapes]
    pin_device $device
    mandrel::pin B [dict get $ring pin]
    finish_cell $cell $out
}

# Double ring: a pmos in its well ring inside a substrate ring
start_cell ring
lassign [draw_device M1 [dict get $mos_samples pmos_1f] {0 0} left {D G S VDD}] device well
set sub [mandrel::ring -kind sub -around [dict get $well bbox] -gap $ring_gap -net VSS]
mandrel::paint [dict get $sub shapes]
mandrel::paint [dict get $well shapes]
mandrel::paint [dict get $device shapes]
pin_device $device
mandrel::pin VDD [dict get $well pin]
mandrel::pin VSS [dict get $sub pin]
finish_cell ring $out

# Stage-1 input pair
start_cell stage1_pair
set sizes_n [dict get $sizes M1N]
set sizes_p [dict get $sizes M1P]
set wn [mandrel::geom::nm [dict get $sizes_n wf] wf]
set wp [mandrel::geom::nm [dict get $sizes_p wf] wf]

# Align the tops of both arrays so that the drain straps share a track
set yn [mandrel::geom::um [expr {max($wp - $wn, 0)}]]
set yp [mandrel::geom::um [expr {max($wn - $wp, 0)}]]
lassign [draw_device M1N $sizes_n [list 0 $yn] left {OUT GN VSS VSS}] nmos nring
lassign [draw_device M1P $sizes_p [list 0 $yp] right {OUT GP VDD VDD}] pmos pring

# Place the pmos well 1 um beyond the nmos ring
set spacing 1000
set shift [expr {[lindex [dict get $nring bbox] 2] + $spacing - [lindex [dict get $pring bbox] 0]}]
set shift [mandrel::geom::ceil_grid $shift]
lassign [draw_device M1P $sizes_p [list [mandrel::geom::um $shift] $yp] right {OUT GP VDD VDD}] pmos pring

mandrel::paint [dict get $nring shapes]
mandrel::paint [dict get $pring shapes]
mandrel::paint [dict get $nmos shapes]
mandrel::paint [dict get $pmos shapes]

# Tie each source strap to its ring
set border [mandrel::kit::nm via.border]
set via_m1 [mandrel::kit::nm V1.c1]
set m2_end [mandrel::kit::nm Mn.c1]
lassign [dict get $nmos source] x0 y0 x1 y1
lassign [dict get $nring inner] ix0 iy0 ix1 iy1
lassign [dict get $nring outer] ox0 oy0 ox1 oy1
set v0 [expr {$ix1 + $via_m1 - $border}]
set v1 [expr {$ox1 - $via_m1 + $border}]
mandrel::paint [list [list metal2 $x1 $y0 [expr {$v1 + $m2_end - $border}] $y1] [list via1 $v0 $y0 $v1 $y1]]

lassign [dict get $pmos source] x0 y0 x1 y1
lassign [dict get $pring inner] ix0 iy0 ix1 iy1
lassign [dict get $pring outer] ox0 oy0 ox1 oy1
set v0 [expr {$ox0 + $via_m1 - $border}]
set v1 [expr {$ix0 - $via_m1 + $border}]
mandrel::paint [list [list metal2 [expr {$v0 - $m2_end + $border}] $y0 $x0 $y1] [list via1 $v0 $y0 $v1 $y1]]

# Join the drains across both rings
lassign [dict get $nmos drain] nx0 ny0 nx1 ny1
lassign [dict get $pmos drain] px0 py0 px1 py1
set out_wire [list metal2 $nx1 [expr {max($ny0, $py0)}] $px0 [expr {min($ny1, $py1)}]]
mandrel::paint [list $out_wire]

mandrel::pin GN [list metal2 {*}[lindex [dict get $nmos gates] 0]]
mandrel::pin GP [list metal2 {*}[lindex [dict get $pmos gates] 0]]
mandrel::pin OUT $out_wire
mandrel::pin VDD [dict get $pring pin]
mandrel::pin VSS [dict get $nring pin]
finish_cell stage1_pair $out

# Common-centroid pair and mirrors
foreach {cell sample} $centroid_samples {
    start_cell $cell
    set array [centroid_sample $sample]
    mandrel::paint [dict get $array shapes]
    dict for {net shape} [dict get $array pins] {
        mandrel::pin $net $shape
    }
    finish_cell $cell $out
}

# Coil samples
gds readonly true
foreach cell $coil_samples {
    draw_coil_cell $cell [coil_sample $cell $sizes] $out
}

# MIM arrays, each plate labelled on a strip clear of the units
foreach {cell size} $mim_samples {
    start_cell $cell
    set cap [mandrel::mim -w [dict get $size w] -l [dict get $size l] -nx [dict get $size nx] -ny [dict get $size ny]]
    mandrel::paint [dict get $cap shapes]
    mandrel::pin PLUS [list topmetal1 {*}[dict get $cap top_edge]]
    mandrel::pin MINUS [list metal5 {*}[dict get $cap bottom_edge]]
    finish_cell $cell $out
}
