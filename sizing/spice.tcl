# Running the sizing decks in ngspice, and reading the corners of the
# specification

namespace eval ::bsnim::spice {
    variable sequence 0
}

# Corners of a limits file: each [[corner]] table with name, process,
# vdd, temp, res and cap. Anything unread fails.
proc ::bsnim::spice::corners {path} {
    if {![file isfile $path]} {
        error "corners: no limits file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners [finish_corner $current $path]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(\S+))$} $line -> key quoted bare]} {
            error "corners: unreadable line '$line' in $path"
        }
        dict set current $key [expr {$quoted ne "" ? $quoted : $bare}]
    }
    if {$inside} {
        lappend corners [finish_corner $current $path]
    }
    if {[llength $corners] == 0} {
        error "corners: no \[\[corner\]\] in $path"
    }
    return $corners
}

proc ::bsnim::spice::finish_corner {corner path} {
    foreach key {name process vdd temp res cap} {
        if {![dict exists $corner $key]} {
            error "corners: a corner in $path has no $key"
        }
    }
    foreach key {vdd temp} {
        ::bsnim::number [dict get $corner $key] "corner [dict get $corner name] $key"
    }
    return $corner
}

# The corner include: the kit's corner sections, the temperature and the
# parameters given. The HBT section, which holds pnpMPA, is the corner's
# hbt key or typical, as signoff takes it.
proc ::bsnim::spice::corner_text {corner parameters} {
    set hbt [expr {[dict exists $corner hbt] ? [dict get $corner hbt] : "typ"}]
    set lines [list \
        "* corner [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib cornerHBT.lib hbt_$hbt" \
        ".temp [dict get $corner temp]"]
    set params "vdd=[dict get $corner vdd]"
    dict for {key value} $parameters {
        append params " $key=$value"
    }
    lappend lines ".param $params"
    join $lines \n
}

# A run folder of its own under base
proc ::bsnim::spice::folder {base tag} {
    variable sequence
    file mkdir $base
    while 1 {
        incr sequence
        set path [file join $base "$tag-[pid]-$sequence"]
        if {![file exists $path]} {
            file mkdir $path
            return $path
        }
    }
}

# Folder of the process kits, /opt/pdk unless PDK_ROOT names another
proc ::bsnim::spice::pdk_root {} {
    expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}
}

# Run deck in folder with the corner include beside it, PDK set to kit.
# Returns the printed output. A failed run, a printed error or a deck
# that does not reach its last line fails.
proc ::bsnim::spice::run {deck folder corner_text kit} {
    set pdk_root [pdk_root]
    if {![file isfile [file join $pdk_root $kit libs.tech ngspice .spiceinit]]} {
        error "ngspice: kit '$kit' has no ngspice set-up under $pdk_root"
    }
    if {![file isfile $deck]} {
        error "ngspice: no deck $deck"
    }
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice: program not found"
    }
    file copy -force $deck [file join $folder deck.sp]
    set channel [open [file join $folder corner.spice] w]
    puts $channel $corner_text
    close $channel
    set output [execute $folder deck.sp $program $pdk_root $kit "ngspice: [file tail $deck]"]
    if {![regexp -line {^deck complete$} $output]} {
        error "ngspice: [file tail $deck] stopped before its end, see $folder/run.out"
    }
    return $output
}

# Run a deck in its folder beside a copy of the kit's .spiceinit, one
# thread, and return what ngspice printed. A failed run or a printed
# error fails with a message that starts with who.
proc ::bsnim::spice::execute {folder deck program pdk_root kit who} {
    file copy -force [file join $pdk_root $kit libs.tech ngspice .spiceinit] $folder
    set settings [dict create PDK_ROOT $pdk_root PDK $kit OMP_NUM_THREADS 1]
    set saved {}
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    set status 0
    try {
        cd $folder
        exec {*}$program -b $deck > run.out 2> run.err
    } trap CHILDSTATUS {message details} {
        set status [lindex [dict get $details -errorcode] 2]
    } trap CHILDKILLED {message details} {
        set status "killed by [lindex [dict get $details -errorcode] 2]"
    } trap POSIX {message} {
        set status "not started: $message"
    } finally {
        cd $here
        dict for {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
    set output [printed $folder]
    if {$status ne "0"} {
        error "$who: ngspice failed, status $status, see $folder/run.out"
    }
    if {[regexp -line -nocase {^.*\m(error|fatal)\M.*$} $output line]} {
        error "$who: ngspice reported '[string trim $line]', see $folder/run.out"
    }
    return $output
}

# What a run in folder printed, its output and then its errors
proc ::bsnim::spice::printed {folder} {
    set output ""
    foreach name {run.out run.err} {
        set path [file join $folder $name]
        if {[file isfile $path]} {
            set channel [open $path r]
            append output [read $channel]
            close $channel
        }
    }
    return $output
}

# A scalar printed as 'name = value'
proc ::bsnim::spice::scalar {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output -> value]} {
        error "ngspice: no value for $name in the output"
    }
    ::bsnim::number $value "ngspice value $name"
}

# A table written by wrdata with vector names: one row for each
# frequency. A complex vector takes two columns, real then imaginary,
# read as name_re and name_im. Returns a list of dicts, one per row.
proc ::bsnim::spice::table {path} {
    if {![file isfile $path]} {
        error "ngspice: no table $path"
    }
    set channel [open $path r]
    set lines {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines [list $number $line]
        }
    }
    close $channel
    if {[llength $lines] < 2} {
        error "ngspice: table $path has no rows"
    }
    set names {}
    set header [lindex $lines 0 1]
    set seen [dict create]
    foreach name $header {
        if {[dict exists $seen $name]} {
            lset names [dict get $seen $name] ${name}_re
            lappend names ${name}_im
        } else {
            dict set seen $name [llength $names]
            lappend names $name
        }
    }
    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        if {[catch {llength $line} count] || $count != [llength $names]} {
            error "ngspice: $path line $number does not have the [llength $names] columns of its header"
        }
        set row [dict create]
        foreach name $names value $line {
            dict set row $name [::bsnim::number $value "$path line $number column $name"]
        }
        lappend rows $row
    }
    return $rows
}

# The row of a table at frequency f (within 1 Hz)
proc ::bsnim::spice::at {rows f} {
    foreach row $rows {
        if {abs([dict get $row frequency] - $f) < 1.0} {
            return $row
        }
    }
    error "ngspice: no row at $f Hz"
}

# One device through sizing/device.sp: type nmos or pmos, nf fingers of wf
# um, at drain current idrain (A) and VDS vds (V, a magnitude). Returns
# its operating point and the rows of its Y parameters, its noise
# currents and its .sp noise parameters. A current off idrain by more
# than 0.5% fails.
proc ::bsnim::spice::device {deck corner type wf nf idrain vds folder kit} {
    if {$type ni {nmos pmos}} {
        error "device: type must be nmos or pmos, got '$type'"
    }
    set text [corner_text $corner [dict create pmos [expr {$type eq "pmos"}] \
        wf $wf nf $nf idrain $idrain vds $vds]]
    set output [run $deck $folder $text $kit]
    set op [dict create]
    foreach key {id master_id v_g v_d gm gmb gds rg sid_op sig1k cigid_op vdss vds cjd} {
        dict set op $key [scalar $output $key]
    }
    if {abs([dict get $op id] - $idrain) > 5e-3 * $idrain} {
        error [format "device: %s carries %.4g A where %.4g A was set, see %s/run.out" \
            $type [dict get $op id] $idrain $folder]
    }
    dict create op $op y [table [file join $folder yparams.txt]] \
        noise [table [file join $folder noise.txt]] sp [table [file join $folder spnoise.txt]]
}
