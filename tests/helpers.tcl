# ----------------------------------------------------------------------------
# helpers.tcl : files, processes and figures shared by the test files
# ----------------------------------------------------------------------------

# The caller sets root, cases and scratch before sourcing this file.

proc slurp {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

proc spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# scratch file path
proc scratch {name} {
    file join $::scratch $name
}

# run a deck copy (with string-map edits) once per tag; return its folder
proc spice {deck tag {edit {}}} {
    set dir [scratch $tag]
    if {[file exists [file join $dir done]]} { return $dir }
    file mkdir $dir
    set text [slurp [file join $::cases $deck]]
    foreach {from to} $edit {
        if {[string first $from $text] < 0} { error "$deck has no \"$from\"" }
    }
    spit [file join $dir $deck] [string map $edit $text]
    set back [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck >ngspice.log 2>@1} msg]
    cd $back
    if {$rc} { error "ngspice failed on $deck: $msg (log in $dir)" }
    spit [file join $dir done] ""
    return $dir
}

# run meas/SCRIPT.tcl; dict code out err
proc meas {script args} {
    set out  [scratch stdout.txt]
    set err  [scratch stderr.txt]
    set tool [file join $::root meas $script.tcl]
    set code 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args >$out 2>$err} \
            msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $msg }
        set code [lindex $ec 2]
    }
    dict create code $code out [slurp $out] err [slurp $err]
}

# figures of a good run as a dict; stdout must hold only "name = number"
proc figures {run} {
    if {[dict get $run code] != 0} {
        error "exit [dict get $run code]: [string trim [dict get $run err]]"
    }
    set figs [dict create]
    foreach line [split [string trimright [dict get $run out] \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "stray stdout line: \"$line\""
        }
        dict set figs $name $value
    }
    return $figs
}

# mismatches of figures against {name want tol ...}
proc compare {figs spec} {
    set bad {}
    foreach {name want tol} $spec {
        if {![dict exists $figs $name]} {
            lappend bad "$name missing"
        } elseif {abs([dict get $figs $name] - $want) > $tol} {
            lappend bad "$name = [dict get $figs $name], want $want +- $tol"
        }
    }
    return $bad
}

# "" if a run failed cleanly: non-zero exit, no stdout, one stderr line
proc fails {pattern script args} {
    set run [meas $script {*}$args]
    set err [string trim [dict get $run err]]
    if {[dict get $run code] == 0} {
        return "exit 0, stdout: [dict get $run out]"
    }
    if {[dict get $run out] ne ""} {
        return "figures printed from bad input: [dict get $run out]"
    }
    if {[llength [split $err \n]] != 1 || ![string match $pattern $err]} {
        return "stderr not one line matching $pattern: $err"
    }
    return ""
}
