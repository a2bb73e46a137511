# ----------------------------------------------------------------------------
# layout.test : the drawn blocks against their estimates and density limits
# ----------------------------------------------------------------------------
# Reads build/layout/lna_core.gds and build/layout/lna_buffer.gds (make
# layout, before the tests) through layout/counts.py, and fails where a
# drawing gives more resistance than the parameters of
# blocks/lna_wires.spice assume: fewer cuts or fingers, wider or shorter
# fingers, more squares. It also fails where the n-well lies closer than
# 10 um to M1's diffusion, where the p-tap ring on vss around M1 or around
# the buffer's tail has a run of more than 10 um without a licon or an mcon
# (or, around M1, an n-well inside it), where the buffer's drawn deep
# n-well and p-well differ from the junctions that lna_wires gives them,
# and where a DC plate of build/layout/lna_core.plates or
# build/layout/lna_buffer.plates carries more than half the kit's current
# density at 90 C at ss or sf.
#
# The plates file, written by the layout script, has one plate a line:
#   NAME NET LAYER X1 Y1 X2 Y2 WIDTH_AXIS CURRENT
# the box in um inside the drawn metal, WIDTH_AXIS the axis along which
# the plate's width lies (x or y; the current runs along the other), and
# CURRENT i_m1, i_ref or i_tail, optionally with a factor (0.5*i_m1), or
# 0 for a plate that carries no DC current. The plates named gate_bus,
# gate_plate, src_plate, ref_strap, route_cin and route_down
# (or NAME.PART for parallel pieces, NAME+PART for pieces in series) give
# the squares behind the parameters of the same names with _sq, as do
# fsrc_plate, tail_plate, tail_join, fdrn_plate, fdrn_strip and fgate_bar
# in the buffer.
#
# The currents come from the headroom bench at ss and sf on the extracted
# core (signoff sim, one corner at a time), which prints them.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases layout]
set tmp     [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp trishunt-layout-[pid]-[clock milliseconds]]
file mkdir $scratch

source [file join $here helpers.tcl]

set gds       [file join $root build layout lna_core.gds]
set bgds      [file join $root build layout lna_buffer.gds]
set bplates   [file join $root build layout lna_buffer.plates]
set plates    [file join $root build layout lna_core.plates]
set extracted [file join $root build layout lna_core.spice]
set wires     [file join $root blocks lna_wires.spice]

# limits of this test
set nwell_min_um 10.0      ;# n-well to M1's diffusion, at least
set well_tol     0.01      ;# drawn well figures against lna_wires, relative
set ring_gap_um  10.0      ;# longest run of the guard ring without a tie
# half the kit's current density at 90 C, mA/um (kit: 2.8, 6.8, 10.17)
set density_max {met1 1.4 met2 1.4 met3 3.4 met4 3.4 met5 5.085}
# sheet resistance of each metal relative to met1 and met3, from the Magic
# tech file's 0.125, 0.047 and 0.029 ohm a square: squares of a plate on
# another metal count at this ratio against the parameter's metal
set sheet {met1 0.125 met2 0.125 met3 0.047 met4 0.047 met5 0.029}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    if {![file executable $::env(PYTHON_EXE)]} {
        error "PYTHON_EXE $::env(PYTHON_EXE) is not executable"
    }
    return $::env(PYTHON_EXE)
}

# run a Python script; dict code out err
proc runpy {script args} {
    set out [scratch py.out]
    set err [scratch py.err]
    set code 0
    if {[catch {exec [python] $script {*}$args >$out 2>$err} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    dict create code $code out [slurp $out] err [string trim [slurp $err]]
}

proc counts {args} {
    runpy [file join $::root layout counts.py] {*}$args
}

# "key value" lines of a good run as a dict
proc keyvals {run} {
    if {[dict get $run code] != 0} {
        error "counts.py exit [dict get $run code]: [dict get $run err]"
    }
    set kv [dict create]
    foreach line [split [string trimright [dict get $run out] \n] \n] {
        if {![regexp {^(\S+) (\S+)$} $line -> k v]} {
            error "counts.py: stray line \"$line\""
        }
        dict set kv $k $v
    }
    return $kv
}

# a figure that must be a number
proc fig {kv key} {
    if {![dict exists $kv $key]} { error "counts.py printed no $key" }
    set v [dict get $kv $key]
    if {![string is double -strict $v]} { error "$key = \"$v\" is not a number" }
    return $v
}

proc slurp_bin {path} {
    set fd [open $path rb]
    set data [read $fd]
    close $fd
    return $data
}

proc spit_bin {path data} {
    set fd [open $path wb]
    puts -nonewline $fd $data
    close $fd
    return $path
}

# "" if counts.py failed cleanly: non-zero exit, no stdout, one stderr line
proc refused {pattern args} {
    set run [counts {*}$args]
    set err [dict get $run err]
    if {[dict get $run code] == 0} { return "exit 0, stdout: [dict get $run out]" }
    if {[dict get $run out] ne ""} { return "figures printed from bad input: [dict get $run out]" }
    if {[llength [split $err \n]] != 1 || ![string match $pattern $err]} {
        return "stderr not one line matching $pattern: $err"
    }
    return ""
}

# the structure of known counts, generated once; its path
proc structure {{variant {}}} {
    set path [scratch structure$variant.gds]
    if {![file exists $path]} {
        set run [runpy [file join $::cases structure.py] $path {*}$variant]
        if {[dict get $run code] != 0 || ![file exists $path]} {
            error "structure.py $variant: [dict get $run err]"
        }
    }
    return $path
}

# ----------------------------------------------------------------------------
# Estimate parameters and plates
# ----------------------------------------------------------------------------

# parameters of the lna_wires subcircuit: its .subckt line and the +
# lines after it
proc wires_params {path} {
    if {![file isfile $path]} { error "no estimates at $path" }
    set lines [split [slurp $path] \n]
    set i [lsearch -regexp $lines {^\.subckt\s+lna_wires\s}]
    if {$i < 0} { error "$path has no .subckt lna_wires" }
    set text [lindex $lines $i]
    while {[string match "+*" [lindex $lines [incr i]]]} {
        append text " " [string range [lindex $lines $i] 1 end]
    }
    set p [dict create]
    foreach token [lrange $text 2 end] {
        if {![string match *=* $token]} continue
        lassign [split $token =] k v
        if {![string is double -strict $v]} {
            error "$path: parameter $k = \"$v\" is not a number"
        }
        dict set p $k $v
    }
    if {[dict size $p] == 0} { error "$path: lna_wires has no parameters" }
    return $p
}

# Each count the drawing must reach: parameter, role of the net, figure of
# counts.py, and whether the drawn figure must be at least (min) or at
# most (max) the parameter. M1's fingers are contacted at both ends (no end
# may be open); the follower's at one end, so its cuts an end are counted
# over the ends that have a cut (a finger with none is off the net, and
# short in the finger count).
set rules {
    gate_fingers  gate fingers            min
    gate_w        gate finger_w_max       max
    gate_l        gate finger_l_min       min
    gate_end_cuts gate gate_end_cuts_min  min
    gate_head_sq  gate gate_head_sq_max   max
    gate_mcon     gate mcon               min
    gate_via1     gate via1               min
    gate_via2     gate via2               min
    gate_via3     gate via3               min
    src_licon     src  licon_diff         min
    src_mcon      src  mcon               min
    src_via1      src  via1               min
    src_via2      src  via2               min
    src_via3      src  via3               min
    ref_licon     ref  licon_diff         min
    ref_mcon      ref  mcon               min
    ref_via1      ref  via1               min
    ref_via2      ref  via2               min
    ref_via3      ref  via3               min
    fsrc_licon    fsrc licon_diff         min
    fsrc_mcon     fsrc mcon_sd            min
    fsrc_via1     fsrc via1               min
    fsrc_via2     fsrc via2               min
    tail_licon    tail licon_diff         min
    tail_mcon     tail mcon_sd            min
    tail_via1     tail via1               min
    tail_via2     tail via2               min
    fdrn_licon    fdrn licon_diff         min
    fdrn_mcon     fdrn mcon_sd            min
    fdrn_via1     fdrn via1               min
    fdrn_via2     fdrn via2               min
    fgate_fingers fgate fingers           min
    fgate_w       fgate finger_w_max      max
    fgate_l       fgate finger_l_min      min
    fgate_end_cuts fgate cut_end_cuts_min min
    fgate_head_sq fgate gate_head_sq_max  max
    fgate_mcon    fgate mcon              min
}
# squares: parameter, plate name, metal of the parameter's sheet resistance
set square_rules {
    gate_bus_sq   gate_bus   met1
    gate_plate_sq gate_plate met3
    src_plate_sq  src_plate  met4
    ref_strap_sq  ref_strap  met3
    route_cin_sq  route_cin  met4
    route_down_sq route_down met4
    fsrc_plate_sq fsrc_plate met3
    tail_plate_sq tail_plate met3
    tail_join_sq  tail_join  met3
    fdrn_plate_sq fdrn_plate met3
    fdrn_strip_sq fdrn_strip met1
    fgate_bar_sq  fgate_bar  met1
}
# junctions of the buffer's wells: parameter and counts.py --wells figure,
# each within well_tol of the drawing
set well_rules {
    pw_area   pw_area_um2
    pw_perim  pw_perim_um
    dnw_area  dnw_area_um2
    dnw_perim dnw_perim_um
}
# parameters of runs that the core does not draw: the vdd feeds are met4
# runs of the top level
set not_drawn {feed_sq feed_via4}

# plates file as a list of dicts: name net layer box axis current
proc read_plates {path} {
    if {![file isfile $path]} { error "no plates file at $path" }
    set plates {}
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[llength $line] != 9} {
            error "$path:$n: expected NAME NET LAYER X1 Y1 X2 Y2 WIDTH_AXIS CURRENT"
        }
        lassign $line name net layer x1 y1 x2 y2 axis current
        if {$current eq "0"} {
            set factor 0.0
            set which {}
        } elseif {[regexp {^(?:([0-9.eE+-]+)\*)?(i_m1|i_ref|i_tail)$} $current -> factor which]} {
            if {$factor eq ""} { set factor 1.0 }
            if {![string is double -strict $factor]} {
                error "$path:$n: factor \"$factor\" is not a number"
            }
        } else {
            error "$path:$n: current \"$current\" is not 0, i_m1, i_ref or i_tail with a factor"
        }
        lappend plates [dict create name $name net $net layer $layer \
            box [list $x1 $y1 $x2 $y2] axis $axis factor $factor current $which]
    }
    if {$plates eq {}} { error "$path names no plate" }
    return $plates
}

# counts.py figures of every plate of a plates file
proc plate_figures {gdsfile top platesfile} {
    keyvals [counts $gdsfile $top --plates $platesfile]
}

# Shortfalls of one role's nets against the parameters: figs is the
# counts.py dict of the net, pfigs that of the plates (or an error text)
proc shortfalls {role net figs params pfigs platelist} {
    set bad {}
    foreach {param r key sense} $::rules {
        if {$r ne $role} continue
        if {![dict exists $params $param]} { lappend bad "no parameter $param"; continue }
        set want [dict get $params $param]
        set got  [fig $figs $net.$key]
        if {($sense eq "min" && $got < $want) || ($sense eq "max" && $got > $want)} {
            lappend bad "$net $key = $got against $param = $want"
        }
    }
    if {$role eq "gate" && [fig $figs $net.gate_ends_open] > 0} {
        lappend bad "$net has [fig $figs $net.gate_ends_open] finger ends without a cut"
    }
    foreach {param name metal} $::square_rules {
        if {![string match ${role}_* $param]} continue
        if {![dict exists $params $param]} { lappend bad "no parameter $param"; continue }
        if {[llength $pfigs] == 1} { lappend bad "$param not checked: [lindex $pfigs 0]"; continue }
        # parallel pieces (NAME.PART) add as conductances, pieces in series
        # (NAME+PART) as squares, each at its metal's sheet resistance
        # against the parameter's; the two kinds are not mixed
        set g 0.0
        set r 0.0
        set pieces {}
        set kinds {}
        foreach p $platelist {
            set pn [dict get $p name]
            if {$pn eq $name} {
                lappend kinds .
            } elseif {[string match $name.* $pn]} {
                lappend kinds .
            } elseif {[string match $name+* $pn]} {
                lappend kinds +
            } else continue
            set sq [fig $pfigs plate.$pn.squares]
            set ratio [expr {[dict get $::sheet [dict get $p layer]] / [dict get $::sheet $metal]}]
            set g [expr {$g + 1.0 / ($sq * $ratio)}]
            set r [expr {$r + $sq * $ratio}]
            lappend pieces $pn
        }
        if {$pieces eq {}} { lappend bad "no plate $name in the plates file for $param"; continue }
        set kinds [lsort -unique $kinds]
        if {[llength $kinds] > 1} { lappend bad "plate $name has pieces both in parallel and in series"; continue }
        set sq [expr {$kinds eq "+" ? $r : 1.0 / $g}]
        set want [dict get $params $param]
        if {$sq > $want} {
            lappend bad "$name [format %.4g $sq] squares of $metal against $param = $want"
        }
    }
    return $bad
}

# Density of every plate with a current: list of lines, and failures
proc densities {platelist pfigs currents tag} {
    set lines {}
    set bad {}
    foreach p $platelist {
        set pn [dict get $p name]
        if {[fig $pfigs plate.$pn.covered] != 1} {
            lappend bad "plate $pn: the metal of [dict get $p net] on [dict get $p layer] does not cover its box [dict get $p box]"
        }
        if {[dict get $p current] eq ""} continue
        set layer [dict get $p layer]
        if {![dict exists $::density_max $layer]} { lappend bad "plate $pn: no density limit for $layer"; continue }
        set i [expr {[dict get $p factor] * [dict get $currents [dict get $p current]_ma]}]
        set w [fig $pfigs plate.$pn.width_um]
        if {$w <= 0} { lappend bad "plate $pn has no width"; continue }
        set d [expr {$i / $w}]
        set max [dict get $::density_max $layer]
        lappend lines [format "%s %s: %.3f mA over %.3f um of %s, %.3f mA/um (limit %.2f)" \
            $tag $pn $i $w $layer $d $max]
        if {$d > $max} { lappend bad [lindex $lines end] }
    }
    list $lines $bad
}

# DC currents at a corner from the headroom bench on the extracted core
set op_cache [dict create]
proc currents {corner} {
    global op_cache root gds extracted
    if {[dict exists $op_cache $corner]} { return [dict get $op_cache $corner] }
    if {![file isfile $extracted]} {
        error "no extracted core at $extracted (make extracted)"
    }
    # LVS matched the extracted core to the schematic of its time, and the
    # extraction adds only capacitance: its operating point is that of the
    # schematic, unless the schematic changed after it
    foreach block {lna_core lna_gm lna_feedback lna_bias} {
        set path [file join $root blocks $block.spice]
        if {[file mtime $extracted] < [file mtime $path]} {
            error "$extracted is older than $path (make extracted)"
        }
    }
    set back [pwd]
    cd $root
    set rc [catch {exec timeout 300 signoff sim signoff/lna.toml headroom \
        --corner $corner 2>@1} out]
    cd $back
    set line [lsearch -inline -regexp [split $out \n] "^headroom $corner: "]
    set figs [dict create]
    foreach name {i_m1_ma i_ref_ma i_tail_ma} {
        if {![regexp "\[:,\] $name=(\[^,\\s\]+)" $line -> v] || ![string is double -strict $v]} {
            error "headroom at $corner printed no $name: [string range $out 0 400]"
        }
        dict set figs $name $v
    }
    if {$rc} { error "headroom at $corner failed: [string range $out 0 400]" }
    dict set op_cache $corner $figs
    return $figs
}

# ----------------------------------------------------------------------------
# Own cases: a structure of known counts
# ----------------------------------------------------------------------------

test layout-1.1 {counts.py counts the structure's cuts, fingers, n-well spacing and ring exactly} -body {
    set kv [keyvals [counts [structure] structure --net gate1 --net src --net drn \
        --nwell gate1 --ring vss gate1]]
    set bad {}
    foreach {k want} {
        gate1.pieces 1  gate1.labels 1
        gate1.licon 16  gate1.licon_poly 16  gate1.licon_diff 0  gate1.licon_tap 0
        gate1.licon_gate_end 16  gate1.mcon 6  gate1.via1 2  gate1.via2 1  gate1.via3 0
        gate1.fingers 4  gate1.finger_w_max 1  gate1.finger_l_min 0.15
        gate1.gate_ends 8  gate1.gate_ends_open 0  gate1.gate_end_cuts_min 2
        gate1.gate_head_sq_max 0.7  gate1.mcon_sd 0  gate1.cut_end_cuts_min 2
        src.licon_diff 6  src.licon_poly 0  src.mcon 3  src.via1 3  src.via2 2  src.fingers 0
        src.mcon_sd 3
        drn.licon_diff 2  drn.mcon 1  drn.via1 0  drn.mcon_sd 1
        nwell_gate1_um 10.3
        vss.ring_length_um 44.8  vss.ring_width_um 0.3  vss.ring_nwell_inside 0
        vss.ring_licon 6  vss.ring_licon_gap_um 8.7
        vss.ring_mcon 2   vss.ring_mcon_gap_um 31.1  vss.ring_gap_um 31.1
    } {
        if {![dict exists $kv $k]} { lappend bad "$k missing"; continue }
        if {abs([dict get $kv $k] - $want) > 1e-6} { lappend bad "$k = [dict get $kv $k], want $want" }
    }
    join $bad \n
} -result ""

test layout-1.2 {a finger end without a cut is counted open} -body {
    set kv [keyvals [counts [structure open-end] structure --net gate1]]
    list [dict get $kv gate1.licon_gate_end] [dict get $kv gate1.gate_ends_open] \
         [dict get $kv gate1.gate_end_cuts_min] [dict get $kv gate1.cut_end_cuts_min]
} -result {14 1 0 2}

test layout-1.3 {plates: coverage, narrowest width across a notch, squares} -body {
    set kv [keyvals [counts [structure] structure \
        --plate whole src met3 -2.8 -0.2 -1.2 1.0 y \
        --plate notch src met3 -2.8 -0.2 4.0 1.0 y \
        --plate across src met3 -2.8 -0.2 -1.2 1.0 x]]
    list [dict get $kv plate.whole.covered] [dict get $kv plate.whole.width_um] \
         [dict get $kv plate.whole.squares] \
         [dict get $kv plate.notch.covered] [dict get $kv plate.notch.width_um] \
         [dict get $kv plate.across.width_um] [dict get $kv plate.across.length_um]
} -result {1 1.2 1.3333 0 0.7 1.6 1.2}

test layout-1.4 {the structure meets the estimates drawn for it, role by role} -body {
    set params [wires_params [file join $cases structure_wires.spice]]
    set platelist [read_plates [file join $cases structure.plates]]
    set pfigs [plate_figures [structure] structure [file join $cases structure.plates]]
    set kv [keyvals [counts [structure] structure --net gate1 --net src --net drn]]
    concat [shortfalls gate gate1 $kv $params $pfigs $platelist] \
           [shortfalls src src $kv $params $pfigs $platelist] \
           [shortfalls ref drn $kv $params $pfigs $platelist]
} -result {}

test layout-1.5 {estimates that assume more than the structure gives fail, named} -body {
    set text [slurp [file join $cases structure_wires.spice]]
    set path [spit [scratch tight_wires.spice] [string map {
        gate_end_cuts=2 gate_end_cuts=3  gate_w=1 gate_w=0.9
        src_via2=2 src_via2=3  src_plate_sq=1.5 src_plate_sq=1.2  ref_mcon=1 ref_mcon=2
        gate_head_sq=0.7 gate_head_sq=0.6  ref_strap_sq=11 ref_strap_sq=10
    } $text]]
    set params [wires_params $path]
    set platelist [read_plates [file join $cases structure.plates]]
    set pfigs [plate_figures [structure] structure [file join $cases structure.plates]]
    set kv [keyvals [counts [structure] structure --net gate1 --net src --net drn]]
    join [concat [shortfalls gate gate1 $kv $params $pfigs $platelist] \
                 [shortfalls src src $kv $params $pfigs $platelist] \
                 [shortfalls ref drn $kv $params $pfigs $platelist]] \n
} -result {gate1 finger_w_max = 1 against gate_w = 0.9
gate1 gate_end_cuts_min = 2 against gate_end_cuts = 3
gate1 gate_head_sq_max = 0.7 against gate_head_sq = 0.6
src via2 = 2 against src_via2 = 3
src_plate 1.333 squares of met4 against src_plate_sq = 1.2
drn mcon = 1 against ref_mcon = 2
ref_strap 10.64 squares of met3 against ref_strap_sq = 10}

test layout-1.6 {density of the structure's plates from given currents} -body {
    set platelist [read_plates [file join $cases structure.plates]]
    set pfigs [plate_figures [structure] structure [file join $cases structure.plates]]
    lassign [densities $platelist $pfigs {i_m1_ma 7.0 i_ref_ma 0.15 i_tail_ma 5.0} case] lines bad
    list [join $lines \n] $bad
} -result {{case src_plate: 3.500 mA over 1.200 um of met3, 2.917 mA/um (limit 3.40)
case ref_strap+a: 0.150 mA over 0.200 um of met1, 0.750 mA/um (limit 1.40)} {}}

test layout-1.7 {a plate over its notch and a narrow bar with the tail current fail} -body {
    set path [file join $cases structure_hot.plates]
    set platelist [read_plates $path]
    set pfigs [plate_figures [structure] structure $path]
    lassign [densities $platelist $pfigs {i_m1_ma 7.0 i_ref_ma 0.15 i_tail_ma 5.0} case] lines bad
    join $bad \n
} -result {plate src_plate: the metal of src on met3 does not cover its box -2.8 -0.2 4.0 1.0
case src_plate: 7.000 mA over 0.700 um of met3, 10.000 mA/um (limit 3.40)
case gate_low: 5.000 mA over 0.300 um of met1, 16.667 mA/um (limit 1.40)}

# the wells case, generated once; its path
proc wells {{variant {}}} {
    set path [scratch wells$variant.gds]
    if {![file exists $path]} {
        set run [runpy [file join $::cases wells.py] $path {*}$variant]
        if {[dict get $run code] != 0 || ![file exists $path]} {
            error "wells.py $variant: [dict get $run err]"
        }
    }
    return $path
}

test layout-1.8 {counts.py measures a deep n-well's tub and its p-well exactly, apart n-wells left out} -body {
    set kv [keyvals [counts [wells] wells --wells]]
    set bad {}
    foreach {k want} {
        dnw_count 1  dnw_area_um2 73.44  dnw_perim_um 35.2
        pw_area_um2 31.2836  pw_perim_um 23.76
    } {
        if {![dict exists $kv $k]} { lappend bad "$k missing"; continue }
        if {abs([dict get $kv $k] - $want) > 1e-6} { lappend bad "$k = [dict get $kv $k], want $want" }
    }
    join $bad \n
} -result ""

# the follower's gate role on the structure: gate1 with its upper bar as
# fgate_bar; figures of a variant against a parameter file
proc fgate_shortfalls {variant wires} {
    set params [wires_params $wires]
    set platelist [read_plates [file join $::cases structure.plates]]
    set pfigs [plate_figures [structure $variant] structure [file join $::cases structure.plates]]
    set kv [keyvals [counts [structure $variant] structure --net gate1]]
    join [shortfalls fgate gate1 $kv $params $pfigs $platelist] \n
}

test layout-1.9 {the structure meets the follower's gate estimates drawn for it} -body {
    fgate_shortfalls {} [file join $cases structure_wires.spice]
} -result ""

test layout-1.10 {follower gate estimates that assume more than the structure gives fail, named} -body {
    set text [slurp [file join $cases structure_wires.spice]]
    set path [spit [scratch tight_fgate.spice] [string map {
        fgate_end_cuts=2 fgate_end_cuts=3  fgate_head_sq=0.7 fgate_head_sq=0.6
        fgate_mcon=6 fgate_mcon=7  fgate_bar_sq=14 fgate_bar_sq=13  fgate_w=1 fgate_w=0.9
    } $text]]
    fgate_shortfalls {} $path
} -result {gate1 finger_w_max = 1 against fgate_w = 0.9
gate1 cut_end_cuts_min = 2 against fgate_end_cuts = 3
gate1 gate_head_sq_max = 0.7 against fgate_head_sq = 0.6
gate1 mcon = 6 against fgate_mcon = 7
fgate_bar 13.33 squares of met1 against fgate_bar_sq = 13}

test layout-1.11 {a finger without a cut at either end is off the net and short in the count} -body {
    fgate_shortfalls bare-finger [file join $cases structure_wires.spice]
} -result {gate1 fingers = 3 against fgate_fingers = 4}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test layout-2.1 {a missing GDS fails} -body {
    refused "counts.py: error: no GDS at *" [scratch nothing.gds] structure --net gate1
} -result ""

test layout-2.2 {a GDS truncated in the middle fails} -body {
    set whole [slurp_bin [structure]]
    set cut [spit_bin [scratch half.gds] [string range $whole 0 [expr {[string length $whole] / 2}]]]
    refused "counts.py: error: *half.gds is not a readable GDS file: *" $cut structure --net gate1
} -result ""

test layout-2.3 {a GDS without its last record fails} -body {
    set whole [slurp_bin [structure]]
    set cut [spit_bin [scratch noend.gds] [string range $whole 0 end-4]]
    refused "counts.py: error: *noend.gds *" $cut structure --net gate1
} -result ""

test layout-2.4 {a file that is not GDS fails} -body {
    set path [spit [scratch text.gds] "structure gate1 4 fingers\n"]
    refused "counts.py: error: *text.gds is not a GDS stream*" $path structure --net gate1
} -result ""

test layout-2.5 {a missing top cell fails} -body {
    refused "counts.py: error: *has no cell lna_core*" [structure] lna_core --net gate1
} -result ""

test layout-2.6 {a label that is not drawn fails} -body {
    refused "counts.py: error: no label m1src on a conductor of structure" [structure] structure --net m1src
} -result ""

test layout-2.7 {a plates line with a field missing fails} -body {
    set path [spit [scratch short.plates] "src_plate src met3 -2.8 -0.2 -1.2 1.0 y\n"]
    list [refused "counts.py: error: *short.plates:1: expected *" [structure] structure --plates $path] \
         [catch {read_plates $path}]
} -result {{} 1}

test layout-2.8 {a plates current that is not one of the three fails} -body {
    set path [spit [scratch current.plates] "src_plate src met3 -2.8 -0.2 -1.2 1.0 y i_m2\n"]
    catch {read_plates $path} msg
    string match "*current \"i_m2\" is not*" $msg
} -result 1

test layout-2.10 {a cell without a deep n-well has no wells to measure} -body {
    refused "counts.py: error: wells has no deep n-well" [wells no-dnwell] wells --wells
} -result ""

test layout-2.9 {a GDS with a garbled record header in the middle fails} -body {
    set whole [slurp_bin [structure]]
    # walk the records to the first one past the middle, give it length 2
    set pos 0
    while {$pos < [string length $whole] / 2} {
        binary scan [string range $whole $pos [expr {$pos + 1}]] Su len
        if {$len < 4} { error "structure.gds: record of length $len at $pos" }
        incr pos $len
    }
    set bad [string replace $whole $pos [expr {$pos + 3}] [binary format Su2 {2 65535}]]
    refused "counts.py: error: *garbled.gds is not a readable GDS file: *" \
        [spit_bin [scratch garbled.gds] $bad] structure --net gate1
} -result ""

# ----------------------------------------------------------------------------
# The drawn core against blocks/lna_wires.spice
# ----------------------------------------------------------------------------

# GDS and plates file of each drawn block
set drawn [dict create lna_core [list $gds $plates] lna_buffer [list $bgds $bplates]]

# labels of a drawing, once
proc drawn_labels {{cell lna_core}} {
    global drawn_labels_cache drawn
    if {![info exists drawn_labels_cache($cell)]} {
        set path [lindex [dict get $drawn $cell] 0]
        if {![file isfile $path]} { error "no layout at $path (make layout)" }
        set kv [keyvals [counts $path $cell --labels]]
        set drawn_labels_cache($cell) {}
        dict for {k v} $kv {
            if {[string match label.* $k]} { lappend drawn_labels_cache($cell) [string range $k 6 end] }
        }
    }
    return $drawn_labels_cache($cell)
}

# counts.py figures of one net of a drawing, or an error naming the pin
proc drawn_net {net {cell lna_core}} {
    if {$net ni [drawn_labels $cell]} {
        error "$cell.gds has no label $net: the drawing has no pin $net"
    }
    keyvals [counts [lindex [dict get $::drawn $cell] 0] $cell --net $net]
}

# a drawing's plates and their figures, or a one-element list with the
# reason they are missing
proc drawn_plates {{cell lna_core}} {
    global drawn_plates_cache drawn
    if {![info exists drawn_plates_cache($cell)]} {
        lassign [dict get $drawn $cell] path platesfile
        if {[catch {
            set list [read_plates $platesfile]
            set missing {}
            foreach p $list {
                if {[dict get $p net] ni [drawn_labels $cell] && [dict get $p net] ni $missing} {
                    lappend missing [dict get $p net]
                }
            }
            if {$missing ne {}} { error "plates on nets without a label: $missing" }
            set drawn_plates_cache($cell) [list $list [plate_figures $path $cell $platesfile]]
        } msg]} {
            set drawn_plates_cache($cell) [list {} [list $msg]]
        }
    }
    return $drawn_plates_cache($cell)
}

proc drawn_shortfalls {role net {cell lna_core}} {
    lassign [drawn_plates $cell] platelist pfigs
    set bad [shortfalls $role $net [drawn_net $net $cell] [wires_params $::wires] $pfigs $platelist]
    join $bad \n
}

test layout-3.1 {every parameter of lna_wires is checked here or is not drawn} -body {
    set known $not_drawn
    foreach {param - - -} $rules { lappend known $param }
    foreach {param - -} $square_rules { lappend known $param }
    foreach {param -} $well_rules { lappend known $param }
    set unknown {}
    foreach param [dict keys [wires_params $wires]] {
        if {$param ni $known} { lappend unknown $param }
    }
    set unknown
} -result {}

test layout-3.2 {the estimated paths end on pins of their own: gsum, g1, gate1, m1src, refgnd, vss} -body {
    set bad {}
    foreach net {gsum g1 gate1 m1src refgnd vss} {
        if {$net ni [drawn_labels]} { lappend bad "no label $net"; continue }
        set kv [drawn_net $net]
        if {[fig $kv $net.labels] != 1} { lappend bad "$net joined to another pin" }
    }
    join $bad \n
} -result ""

test layout-3.3 {M1's gate network: fingers, end cuts, mcon and vias on gate1, bus squares} -body {
    drawn_shortfalls gate gate1
} -result ""

test layout-3.4 {M1's source return: contacts and vias on m1src, plate squares} -body {
    drawn_shortfalls src m1src
} -result ""

test layout-3.5 {the reference's ground: contacts and vias on refgnd, strap squares} -body {
    drawn_shortfalls ref refgnd
} -result ""

test layout-3.6 "the n-well lies at least $nwell_min_um um from M1's diffusion" -body {
    if {"gate1" ni [drawn_labels]} { error "lna_core.gds has no label gate1" }
    set d [fig [keyvals [counts $gds lna_core --nwell gate1]] nwell_gate1_um]
    expr {$d >= $nwell_min_um ? "" : "n-well $d um from M1"}
} -result ""

test layout-3.7 "the p-tap ring on vss around M1 is tied at least every $ring_gap_um um, with no n-well inside" -body {
    if {"gate1" ni [drawn_labels]} { error "lna_core.gds has no label gate1" }
    set kv [keyvals [counts $gds lna_core --ring vss gate1]]
    set bad {}
    if {[fig $kv vss.ring_gap_um] > $ring_gap_um} {
        lappend bad "longest run without a tie [fig $kv vss.ring_gap_um] um"
    }
    if {[fig $kv vss.ring_nwell_inside] > 0} {
        lappend bad "[fig $kv vss.ring_nwell_inside] n-well(s) inside the ring"
    }
    join $bad \n
} -result ""

test layout-3.8 {every plate of lna_core.plates lies in its net's metal} -body {
    lassign [drawn_plates] platelist pfigs
    if {[llength $pfigs] == 1} { error [lindex $pfigs 0] }
    set bad {}
    foreach p $platelist {
        set pn [dict get $p name]
        if {[fig $pfigs plate.$pn.covered] != 1} {
            lappend bad "plate $pn: the metal of [dict get $p net] does not cover [dict get $p box]"
        }
    }
    join $bad \n
} -result ""

test layout-3.9 {the g1 route: squares of Cin's plate and down the left side to g1} -body {
    drawn_shortfalls route g1
} -result ""

foreach corner {ss sf} {
    test layout-4.$corner "current density of the DC plates at $corner, at most half the kit's figure at 90 C" -body {
        lassign [drawn_plates] platelist pfigs
        if {[llength $pfigs] == 1} { error [lindex $pfigs 0] }
        lassign [densities $platelist $pfigs [currents $corner] $corner] lines bad
        puts [join $lines \n]
        join $bad \n
    } -result ""
}

# ----------------------------------------------------------------------------
# The drawn buffer against blocks/lna_wires.spice
# ----------------------------------------------------------------------------

test layout-5.1 {every port of lna_buffer is labelled, and fsrc, src, tailgnd, gate, fgate, vdd and vss are nets of their own} -body {
    set bad {}
    foreach net {d2 rfout vbf vbt pd vdd vss fsrc src tailgnd gate fgate} {
        if {$net ni [drawn_labels lna_buffer]} { lappend bad "no label $net"; continue }
    }
    foreach net {fsrc src tailgnd gate fgate vdd vss} {
        if {$net ni [drawn_labels lna_buffer]} continue
        set kv [drawn_net $net lna_buffer]
        if {[fig $kv $net.pieces] != 1} { lappend bad "$net in [fig $kv $net.pieces] pieces" }
        if {[fig $kv $net.labels] != 1} { lappend bad "$net joined to another pin" }
    }
    join $bad \n
} -result ""

test layout-5.2 {the follower's sources: contacts and vias on fsrc, plate squares} -body {
    drawn_shortfalls fsrc fsrc lna_buffer
} -result ""

test layout-5.3 {the tail's return: contacts and vias on tailgnd, plate and bar squares} -body {
    drawn_shortfalls tail tailgnd lna_buffer
} -result ""

test layout-5.4 {the follower's drains: contacts and vias on vdd, plate and strip squares} -body {
    drawn_shortfalls fdrn vdd lna_buffer
} -result ""

test layout-5.5 "the drawn p-well and deep n-well tub lie within [expr {$well_tol * 100}] % of the junctions of lna_wires" -body {
    if {![file isfile $bgds]} { error "no layout at $bgds (make layout)" }
    set kv [keyvals [counts $bgds lna_buffer --wells]]
    set params [wires_params $wires]
    set bad {}
    if {[fig $kv dnw_count] != 1} { lappend bad "[fig $kv dnw_count] deep n-wells, one drawn for the follower" }
    foreach {param key} $well_rules {
        if {![dict exists $params $param]} { lappend bad "no parameter $param"; continue }
        set want [dict get $params $param]
        set got  [fig $kv $key]
        if {abs($got - $want) > $well_tol * $want} {
            lappend bad "$key = $got drawn against $param = $want"
        }
    }
    join $bad \n
} -result ""

test layout-5.6 {every plate of lna_buffer.plates lies in its net's metal} -body {
    lassign [drawn_plates lna_buffer] platelist pfigs
    if {[llength $pfigs] == 1} { error [lindex $pfigs 0] }
    set bad {}
    foreach p $platelist {
        set pn [dict get $p name]
        if {[fig $pfigs plate.$pn.covered] != 1} {
            lappend bad "plate $pn: the metal of [dict get $p net] does not cover [dict get $p box]"
        }
    }
    join $bad \n
} -result ""

test layout-5.7 "the p-tap ring on vss around the buffer's tail is tied at least every $ring_gap_um um" -body {
    if {"vbt" ni [drawn_labels lna_buffer]} { error "lna_buffer.gds has no label vbt" }
    set kv [keyvals [counts $bgds lna_buffer --ring vss vbt]]
    set gap [fig $kv vss.ring_gap_um]
    expr {$gap <= $ring_gap_um ? "" : "longest run without a tie $gap um"}
} -result ""

test layout-5.8 {the follower's gate network: fingers, cuts an end, head and mcon on fgate, bar squares} -body {
    drawn_shortfalls fgate fgate lna_buffer
} -result ""

foreach corner {ss sf} {
    test layout-6.$corner "current density of the buffer's DC plates at $corner, at most half the kit's figure at 90 C" -body {
        lassign [drawn_plates lna_buffer] platelist pfigs
        if {[llength $pfigs] == 1} { error [lindex $pfigs 0] }
        lassign [densities $platelist $pfigs [currents $corner] $corner] lines bad
        puts [join $lines \n]
        join $bad \n
    } -result ""
}

file delete -force $scratch
cleanupTests
