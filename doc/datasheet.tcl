#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# datasheet.tcl : datasheet and plots from sign-off runs and records
# ----------------------------------------------------------------------------

package require csv
package require json

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas sparam.tcl]
source [file join $here .. meas noise.tcl]
source [file join $here .. meas psr.tcl]

namespace eval datasheet {
    variable here $::here
    variable usage "datasheet.tcl ?-root DIR? ?-config signoff/lna.toml?\
                    ?-signoff build/signoff? ?-runs runs?\
                    ?-layout doc/lna_core_layout.png? ?-plots doc/plots?\
                    ?-data build/datasheet? OUT"

    # system impedance, band and spot frequency of the specification
    variable rs        50.0
    variable band      {4.9e9 5.0e9}
    variable f0        4.95e9
    variable png_limit 100000

    # figures that each log must hold
    variable needs {
        sparam   {s21_db s11_max_db s22_max_db k_min delta_max}
        noise    {nf_db}
        function {power_mw pd_current_ua gain_db gain_wake_db}
        twotone  {iip3_dbm gain_db pin_dbm im3_dbc}
        model    {s21_db s21_ref_db s21_error_db s11_db s11_ref_db nf_db
                  nf_ref_db rejection_db rejection_ref_db iip3_dbm
                  iip3_m1_dbm iip3_buffer_dbm split_g1_db split_d2_db
                  split_out_db rl_ohm gm1_ms rf_ohm cf_ff lg_nh ld_nh
                  gmf_ms gds1_ms}
    }

    variable twotone_header {date_utc corner netlist pin_dbm iip3_dbm gain_db status}
    variable crossings_header {case bench s21_db s11_max_db k_min nf_db
                               s21_spread_db hr_min_mv status}
    variable values_header {row where value unit netlist}
}

# ----------------------------------------------------------------------------
# Errors and files
# ----------------------------------------------------------------------------

proc datasheet::fail {msg} {
    return -code error -errorcode DATASHEET $msg
}

proc datasheet::slurp {path} {
    if {![file exists $path]} { fail "no such file: $path" }
    if {[catch {open $path r} fd]} { fail "cannot read $path: $fd" }
    set text [read $fd]
    close $fd
    if {[string trim $text] eq ""} { fail "$path: empty file" }
    return $text
}

proc datasheet::spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# a finite number, or an error naming where it stood
proc datasheet::number {value where} {
    if {![wrdata::isnum $value]} { fail "$where: not a number: \"$value\"" }
    expr {double($value)}
}

# SPICE number with a scale suffix (20n, 1.5meg)
proc datasheet::spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} \
              $text -> mantissa suffix]} {
        fail "$where: not a SPICE number: \"$text\""
    }
    set value [number $mantissa $where]
    if {$suffix ne ""} { set value [expr {$value * [dict get $scales $suffix]}] }
    return $value
}

# path of target relative to folder, for links in the document
proc datasheet::relative {target folder} {
    set to   [file split [file normalize $target]]
    set from [file split [file normalize $folder]]
    set i 0
    while {$i < [llength $from] && $i < [llength $to]
           && [lindex $from $i] eq [lindex $to $i]} { incr i }
    set up [lrepeat [expr {[llength $from] - $i}] ..]
    join [concat $up [lrange $to $i end]] /
}

# ----------------------------------------------------------------------------
# Configuration: the TOML tables that the datasheet reads
# ----------------------------------------------------------------------------

# index of the first character at or after i that is not white space
proc datasheet::skip {text i} {
    regexp -start $i {\A\s*} $text blank
    expr {$i + [string length $blank]}
}

# one TOML value at index i of text; returns the value and moves i past it
proc datasheet::toml_value {text iname where} {
    upvar 1 $iname i
    set rest [string range $text $i end]
    switch -- [string index $rest 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest all body]} {
                fail "$where: unterminated string"
            }
            incr i [string length $all]
            return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
        }
        "'" {
            if {![regexp {^'([^']*)'} $rest all body]} {
                fail "$where: unterminated string"
            }
            incr i [string length $all]
            return $body
        }
        "\[" {
            incr i
            set items {}
            while 1 {
                set i [skip $text $i]
                if {$i >= [string length $text]} {
                    fail "$where: array not closed on its line"
                }
                if {[string index $text $i] eq "\]"} { incr i; return $items }
                lappend items [toml_value $text i $where]
                set i [skip $text $i]
                set c [string index $text $i]
                if {$c eq ","} { incr i; continue }
                if {$c eq "\]"} { incr i; return $items }
                if {$c eq ""} { fail "$where: array not closed on its line" }
                fail "$where: cannot read the array"
            }
        }
        "\{" {
            incr i
            set table [dict create]
            while 1 {
                set i [skip $text $i]
                if {[string index $text $i] eq "\}"} { incr i; return $table }
                if {![regexp -start $i {\A([A-Za-z0-9_-]+)\s*=\s*} $text all key]} {
                    fail "$where: cannot read the inline table"
                }
                incr i [string length $all]
                dict set table $key [toml_value $text i $where]
                set i [skip $text $i]
                set c [string index $text $i]
                if {$c eq ","} { incr i; continue }
                if {$c eq "\}"} { incr i; return $table }
                fail "$where: cannot read the inline table"
            }
        }
    }
    if {[regexp {^(true|false)\M} $rest all]} {
        incr i [string length $all]
        return [expr {$all eq "true"}]
    }
    if {[regexp {^[-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9]+)?} $rest all]} {
        incr i [string length $all]
        return [string map {_ ""} $all]
    }
    fail "$where: cannot read the value \"[string trim $rest]\""
}

# corners, rows and cells of a configuration and the files it includes;
# lines of other tables are passed over
proc datasheet::config {path root} {
    set text   [slurp $path]
    set config [dict create corner {} spec {} cells {}]
    set table  ""
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set where "$path line $lineno"
        set line  [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # table headers
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            set table [expr {$name in {corner spec} ? $name : "-"}]
            if {$table ne "-"} {
                dict lappend config $table [dict create line $lineno]
            }
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            set table [expr {$name eq "library" ? "library" : "-"}]
            continue
        }
        if {$table eq "-"} continue

        # key = value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*} $line all key]} {
            fail "$where: cannot read \"$line\""
        }
        set i     [string length $all]
        set value [toml_value $line i $where]
        set tail  [string trim [string range $line $i end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            fail "$where: cannot read \"$tail\" after the value"
        }
        switch -- $table {
            "" {
                if {$key eq "include"} {
                    foreach file $value {
                        set inner [config [file join $root $file] $root]
                        foreach part {corner spec cells} {
                            dict set config $part [concat \
                                [dict get $config $part] [dict get $inner $part]]
                        }
                    }
                }
            }
            library {
                if {$key eq "cells"} {
                    dict set config cells [concat [dict get $config cells] $value]
                }
            }
            default {
                set entries [dict get $config $table]
                set entry   [lindex $entries end]
                if {[dict exists $entry $key]} { fail "$where: $key given twice" }
                dict set entry $key $value
                dict set config $table [lreplace $entries end end $entry]
            }
        }
    }

    # every table named, once
    foreach part {corner spec} {
        set names {}
        foreach entry [dict get $config $part] {
            if {![dict exists $entry name]} {
                fail "$path line [dict get $entry line]: \[\[$part\]\] without a name"
            }
            set name [dict get $entry name]
            if {$name in $names} { fail "$path: \[\[$part\]\] $name given twice" }
            lappend names $name
        }
    }
    foreach entry [dict get $config spec] {
        if {![dict exists $entry figure]} {
            fail "$path: row [dict get $entry name] has no figure"
        }
    }
    return $config
}

# ----------------------------------------------------------------------------
# Reports, logs and records
# ----------------------------------------------------------------------------

proc datasheet::report {path} {
    set text [slurp $path]
    if {[catch {::json::json2dict $text} report]} {
        fail "$path: not JSON: [lindex [split $report \n] 0]"
    }
    foreach key {verdict figures checks} {
        if {[catch {dict exists $report $key} ok] || !$ok} {
            fail "$path: no $key"
        }
    }
    return $report
}

# a key path of a report, or an error naming it
proc datasheet::field {report path args} {
    set d $report
    foreach key $args {
        if {[catch {dict exists $d $key} ok] || !$ok} {
            fail "$path: no [join $args .]"
        }
        set d [dict get $d $key]
    }
    return $d
}

# when a report was written, from its file time: it holds no date
proc datasheet::written {path} {
    clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1
}

# post.log: every line is a figure or a measurement script's note
proc datasheet::post {path names} {
    set figures [dict create]
    set lineno  0
    foreach line [split [slurp $path] \n] {
        incr lineno
        if {[string trim $line] eq "" || [regexp {^[a-z]+: note: } $line]} continue
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            fail "$path line $lineno: cannot read \"$line\""
        }
        dict set figures $name [number $value "$path line $lineno"]
    }
    foreach name $names {
        if {![dict exists $figures $name]} { fail "$path: no $name" }
    }
    return $figures
}

# run.log: simulator output around "name = value" lines; only the named
# figures are read, and each must be a number
proc datasheet::logged {path names} {
    set figures [dict create]
    set lineno  0
    foreach line [split [slurp $path] \n] {
        incr lineno
        if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S*)} $line -> name value]} continue
        if {$name ni $names} continue
        set value [number $value "$path line $lineno"]
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            fail "$path line $lineno: $name printed twice with different values"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} { fail "$path: no $name" }
    }
    return $figures
}

# CSV with a fixed header and # comment lines, as a list of dicts
proc datasheet::records {path header} {
    set rows   {}
    set lineno 0
    set seen   0
    foreach line [split [slurp $path] \n] {
        incr lineno
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {::csv::split $line} fields]} {
            fail "$path line $lineno: cannot read \"$line\""
        }
        if {!$seen} {
            if {[join $fields ,] ne [join $header ,]} {
                fail "$path line $lineno: header is not [join $header ,]"
            }
            set seen 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path line $lineno: [llength $fields] fields, header has [llength $header]"
        }
        set row [dict create line $lineno]
        foreach key $header field $fields { dict set row $key $field }
        lappend rows $row
    }
    if {!$seen} { fail "$path: no header line" }
    return $rows
}

# cells that a run simulated extracted, from the header of its cells.spice
proc datasheet::extracted {path cells} {
    set text  [slurp $path]
    set found {}
    foreach cell $cells {
        if {[regexp -line "^\\* $cell, extracted\\M" $text]} {
            lappend found $cell
        } elseif {![regexp -line "^\\* $cell\$" $text]} {
            fail "$path: no cell $cell"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Rows of the specification
# ----------------------------------------------------------------------------

# least margin of a value to the row's limits, "" for a row without one
proc datasheet::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} { lappend margins [expr {$value - [dict get $spec min]}] }
    if {[dict exists $spec max]} { lappend margins [expr {[dict get $spec max] - $value}] }
    if {![llength $margins]} { return "" }
    tcl::mathfunc::min {*}$margins
}

# of {where value} pairs, the one with the least margin as {where value
# margin}; without a limit, the first with an empty margin
proc datasheet::worst {spec pairs} {
    if {[margin $spec 0] eq ""} { return [list {*}[lindex $pairs 0] ""] }
    set best {}
    foreach pair $pairs {
        set m [margin $spec [lindex $pair 1]]
        if {$best eq {} || $m < [lindex $best 2]} { set best [list {*}$pair $m] }
    }
    return $best
}

# the values of the sign-off run: row -> where -> value
proc datasheet::values {path} {
    variable values_header
    set values [dict create]
    foreach row [records $path $values_header] {
        set value [number [dict get $row value] "$path line [dict get $row line]"]
        set key   [list [dict get $row row] [dict get $row where]]
        if {[dict exists $values {*}$key]} {
            fail "$path line [dict get $row line]: [join $key { at }] given twice"
        }
        dict set values {*}$key $value
    }
    return $values
}

# every row at its corners: dict of name -> spec, cells (corner -> value
# and where), worst {where value margin}, source, status
proc datasheet::rows {config values values_csv report spec_dir path} {
    set all     [lmap c [dict get $config corner] {dict get $c name}]
    set cells   [dict get $config cells]
    set items   [dict create]
    foreach item [field $report $path checks spec items] {
        dict set items [dict get $item name] $item
    }

    set rows {}
    foreach spec [dict get $config spec] {
        set name   [dict get $spec name]
        set figure [dict get $spec figure]
        set bench  [lindex [split $figure .] 0]
        set row    [dict create spec $spec corners {} netlists {}]

        if {$bench in $cells} {
            # a cell's own figure, one value
            if {![dict exists $values $name]} { fail "$values_csv: no row $name" }
            set pairs [dict get $values $name]
            if {[dict size $pairs] != 1} {
                fail "$values_csv: row $name has [dict size $pairs] values, expected 1"
            }
            dict set row worst [list {*}$pairs [margin $spec [lindex $pairs 1]]]
            dict set row source layout
        } else {
            set corners $all
            set samples 0
            if {[dict exists $spec corners]} { set corners [dict get $spec corners] }
            if {[dict exists $spec samples]} { set samples [dict get $spec samples] }
            set pairs   {}
            foreach corner $corners {
                if {$corner ni $all} {
                    fail "row $name names corner $corner, which the configuration lacks"
                }
                set wheres [list $corner]
                if {$samples} {
                    set wheres {}
                    for {set s 1} {$s <= $samples} {incr s} { lappend wheres "$corner sample $s" }
                }
                set here_pairs {}
                foreach where $wheres {
                    if {![dict exists $values $name $where]} {
                        fail "$values_csv: no row $name at $where"
                    }
                    lappend here_pairs [list $where [dict get $values $name $where]]
                }
                dict set row corners $corner [lrange [worst $spec $here_pairs] 0 1]
                lappend pairs {*}$here_pairs
            }
            dict set row worst [worst $spec $pairs]

            # Mismatch samples run the deck of their corner, so the netlist
            # is read from the corner's own run.
            if {$bench eq "model"} {
                dict set row source model
            } else {
                set sets {}
                foreach corner $corners {
                    lappend sets [extracted \
                        [file join $spec_dir $bench $corner cells.spice] $cells]
                }
                if {[llength [lsort -unique $sets]] != 1} {
                    fail "row $name: its runs differ in the cells they extract"
                }
                dict set row netlists [lindex $sets 0]
                set drawn [llength [lindex $sets 0]]
                dict set row source [expr {!$drawn ? "schematic"
                    : $drawn == [llength $cells] ? "extracted" : "extracted core"}]
            }
        }

        # status: the report's item, or the margin for a stretch row
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        set m       [lindex [dict get $row worst] 2]
        if {$m eq ""} {
            dict set row status reported
        } elseif {$stretch} {
            dict set row status [expr {$m >= 0 ? "stretch, met" : "stretch, missed"}]
        } else {
            if {![dict exists $items $name]} { fail "$path: no item for row $name" }
            set item   [dict get $items $name]
            set status [string map {pass met fail missed} [dict get $item status]]
            if {[dict exists $item pending]} { append status ", pending" }
            dict set row status $status
        }
        lappend rows $name $row
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Runs at each corner
# ----------------------------------------------------------------------------

proc datasheet::corner_runs {spec_dir corners} {
    variable needs
    variable rs
    variable f0
    variable band
    set runs [dict create]
    foreach corner $corners {
        set dir [dict create]
        foreach bench {sparam noise psr function twotone model} {
            dict set dir $bench [file join $spec_dir $bench $corner]
        }

        # S-parameters and K
        set d1 [wrdata::read [file join [dict get $dir sparam] drive1.txt]]
        set d2 [wrdata::read [file join [dict get $dir sparam] drive2.txt]]
        set sp [sparam::curves $d1 $d2 rfin rfout]
        dict set runs $corner sparam $sp
        dict set runs $corner s11_f0 [wrdata::db [wrdata::cabs \
            [wrdata::at $d1 [dict get $sp s11] $f0]]]
        dict set runs $corner sparam_post [post \
            [file join [dict get $dir sparam] post.log] [dict get $needs sparam]]

        # noise figure over its sweep
        set nd [wrdata::read [file join [dict get $dir noise] noise.txt]]
        wrdata::covers $nd {*}$band 1e-9 band
        dict set runs $corner noise [dict create freq [dict get $nd freq] \
            nf_db [noise::figures $nd inoise_spectrum $rs]]

        # supply rejection
        set pd [wrdata::read [file join [dict get $dir psr] psr.txt]]
        dict set runs $corner psr [dict create freq [dict get $pd freq] \
            rejection_db [psr::rejection $pd vdd rfout]]

        # function: figures and the wake-up window after pd falls
        set log [file join [dict get $dir function] run.log]
        set deck [file join [dict get $dir function] run.sp]
        dict set runs $corner function [logged $log [dict get $needs function]]
        if {![regexp -line {^vpp_wake\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)} \
                  [slurp $log] -> from to]} {
            fail "$log: no vpp_wake window"
        }
        set release [regexp -all -inline -line {^\s*alterparam\s+trel\s*=\s*(\S+)} [slurp $deck]]
        if {![llength $release]} { fail "$deck: no alterparam trel" }
        set release [spice_number [lindex $release end] "$deck: trel"]
        dict set runs $corner wake [list \
            [expr {[number $from "$log: vpp_wake from"] - $release}] \
            [expr {[number $to   "$log: vpp_wake to"]   - $release}]]

        # two-tone transient and the model
        dict set runs $corner twotone [post \
            [file join [dict get $dir twotone] post.log] [dict get $needs twotone]]
        dict set runs $corner model [logged \
            [file join [dict get $dir model] command.log] [dict get $needs model]]
    }
    return $runs
}

# points of the same frequencies at every corner, or an error
proc datasheet::grid {runs corners bench} {
    set freq {}
    foreach corner $corners {
        set f [dict get $runs $corner $bench freq]
        if {$freq eq {}} {
            set freq $f
            set first $corner
        } elseif {[llength $f] != [llength $freq]
                  || [lindex $f 0] != [lindex $freq 0] || [lindex $f end] != [lindex $freq end]} {
            fail "$bench runs at $first and $corner differ in frequency points"
        }
    }
    return $freq
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

# data file: x column then one column a curve
proc datasheet::columns {path xs curves} {
    set text ""
    set i 0
    foreach x $xs {
        set line [format %.8g $x]
        foreach curve $curves {
            set y [lindex $curve $i]
            append line " " [expr {$y eq "" || $y >= 1e29 ? "NaN" : [format %.8g $y]}]
        }
        append text $line \n
        incr i
    }
    spit $path $text
}

# gnuplot script with variables; the PNG must come out below the limit
proc datasheet::gnuplot {script png vars} {
    variable png_limit
    set assign {}
    foreach {name value} $vars {
        if {[string first ' $value] >= 0} { fail "gnuplot value of $name holds a quote" }
        lappend assign "$name = '$value'"
    }
    lappend assign "out = '$png'"
    file delete $png
    if {[catch {exec gnuplot -e [join $assign "; "] $script 2>@1} msg]
            || [string trim $msg] ne ""} {
        fail "gnuplot on [file tail $script]: [lindex [split [string trim $msg] \n] 0]"
    }
    if {![file exists $png]} { fail "gnuplot wrote no $png" }
    if {[file size $png] >= $png_limit} {
        fail "$png is [file size $png] bytes, not under $png_limit"
    }
    return $png
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc datasheet::fmt {value unit} {
    switch -- $unit {
        dB - dBm - mW - mS - nH { format %.2f $value }
        uA                      { format %.3f $value }
        ohm                     { format %.1f $value }
        um2 - fF                { format %.0f $value }
        mV                      { format %.1f $value }
        us                      { format %.2f $value }
        default                 { format %.3f $value }
    }
}

# margins of dBm rows are in dB
proc datasheet::margin_unit {unit} {
    expr {$unit eq "dBm" ? "dB" : $unit}
}

proc datasheet::with_unit {text unit} {
    if {$unit eq ""} { return $text }
    return "$text $unit"
}

# Markdown table with aligned columns
proc datasheet::table {header rows} {
    set all    [concat [list $header] $rows]
    set all    [lmap row $all {lmap cell $row {string map {| \\|} $cell}}]
    set widths [lrepeat [llength $header] 3]
    foreach row $all {
        if {[llength $row] != [llength $header]} {
            error "table row of [llength $row] cells under [llength $header] headings"
        }
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set lines {}
    foreach row $all {
        set padded [lmap cell $row width $widths {format %-*s $width $cell}]
        lappend lines "| [join $padded { | }] |"
        if {[llength $lines] == 1} {
            lappend lines "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
        }
    }
    join $lines \n
}

# "a, b and c"
proc datasheet::series {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# frequency range of a sweep in words, in GHz or MHz
proc datasheet::sweep {freq scale unit {form %.1f}} {
    set lo [format $form [expr {[lindex $freq 0] / $scale}]]
    set hi [format $form [expr {[lindex $freq end] / $scale}]]
    return "$lo to $hi $unit"
}

# least and greatest of a list, formatted
proc datasheet::span {values unit} {
    set lo [fmt [tcl::mathfunc::min {*}$values] $unit]
    set hi [fmt [tcl::mathfunc::max {*}$values] $unit]
    if {$lo eq $hi} { return $lo }
    return "$lo to $hi"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc datasheet::main {argv} {
    variable here
    variable usage
    variable rs
    variable band
    variable f0
    variable twotone_header
    variable crossings_header

    # options
    set opts [dict create \
        -root    [file dirname $here] \
        -config  signoff/lna.toml \
        -signoff build/signoff \
        -runs    runs \
        -layout  doc/lna_core_layout.png \
        -plots   doc/plots \
        -data    build/datasheet]
    while {[llength $argv] && [string match -* [lindex $argv 0]]} {
        set argv [lassign $argv opt]
        if {![dict exists $opts $opt]} { fail "unknown option $opt; usage: $usage" }
        if {![llength $argv]} { fail "option $opt needs a value; usage: $usage" }
        set argv [lassign $argv value]
        dict set opts $opt $value
    }
    if {[llength $argv] != 1} { fail "expected one output file; usage: $usage" }
    set out      [lindex $argv 0]
    set root     [dict get $opts -root]
    set config   [dict get $opts -config]
    set signoff  [dict get $opts -signoff]
    set runs_dir [dict get $opts -runs]
    set layout   [dict get $opts -layout]
    set plots    [dict get $opts -plots]
    set data     [dict get $opts -data]

    set lna_report  [file join $signoff lna report.json]
    set spec_dir    [file join $signoff lna spec]
    set values_csv  [file join $spec_dir values.csv]
    set core_report [file join $signoff lna_core report.json]
    set twotone_csv [file join $runs_dir twotone.csv]
    set cross_csv   [file join $runs_dir crossings.csv]

    # ------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------
    set cfg     [datasheet::config $config $root]
    set corners [lmap c [dict get $cfg corner] {dict get $c name}]
    set cells   [dict get $cfg cells]
    if {![llength $corners]} { fail "$config: no \[\[corner\]\] table" }
    if {![llength $cells]}   { fail "$config: no library cells" }

    set report  [report $lna_report]
    set date    [written $lna_report]
    set verdict [field $report $lna_report verdict]
    set values  [values $values_csv]
    set rows    [rows $cfg $values $values_csv $report $spec_dir $lna_report]
    set runs    [corner_runs $spec_dir $corners]

    set core      [report $core_report]
    set core_date [written $core_report]
    set area      [field $core $core_report figures lna_core.area_um2]
    set drc       [field $core $core_report checks drc]
    set lvs       [field $core $core_report checks lvs]

    if {![file exists $layout]} { fail "no layout picture $layout (make layout-plot)" }

    # two-tone record: the latest extracted run at each level at tt, and
    # the latest model line
    set extracted_points [dict create]
    set model_line {}
    foreach record [records $twotone_csv $twotone_header] {
        if {[dict get $record corner] ne "tt"} continue
        switch -- [dict get $record netlist] {
            extracted {
                set where "$twotone_csv line [dict get $record line]"
                set pin   [number [dict get $record pin_dbm] $where]
                dict set extracted_points $pin $record
            }
            model { set model_line $record }
        }
    }
    if {![dict size $extracted_points]} { fail "$twotone_csv: no extracted run at tt" }
    if {$model_line eq {}} { fail "$twotone_csv: no model line at tt" }
    foreach record [concat [dict values $extracted_points] [list $model_line]] {
        set where "$twotone_csv line [dict get $record line]"
        if {![string match "ok*" [dict get $record status]]} {
            fail "$where: the latest run of its kind failed: [dict get $record status]"
        }
        number [dict get $record iip3_dbm] $where
        number [dict get $record gain_db] $where
    }
    set model_iip3 [dict get $model_line iip3_dbm]
    set model_gain [dict get $model_line gain_db]

    set crossings [records $cross_csv $crossings_header]
    if {![llength $crossings]} { fail "$cross_csv: no runs" }

    # ------------------------------------------------------------------------
    # Plots, made aside and moved in once all are made
    # ------------------------------------------------------------------------
    file mkdir $data
    set gp_corners [file join $here plots corners.gp]
    set gp_twotone [file join $here plots twotone.gp]
    set names      [join $corners]
    set bandghz    "[expr {[lindex $band 0] / 1e9}] [expr {[lindex $band 1] / 1e9}]"
    set limit      [dict create]
    foreach {name row} $rows {
        set spec [dict get $row spec]
        foreach key {min max} {
            if {[dict exists $spec $key]} { dict set limit $name [dict get $spec $key] }
        }
    }
    set pngs {}

    set freq [grid $runs $corners sparam]
    set ghz  [lmap f $freq {expr {$f / 1e9}}]
    foreach {plot key ylabel row xband} {
        s21 s21_db "S21 (dB)"   s21       1
        s11 s11_db "S11 (dB)"   s11       1
        s22 s22_db "S22 (dB)"   -         1
        k   k      "Rollett K"  rollett_k 0
    } {
        set dat [columns [file join $data $plot.dat] $ghz \
                    [lmap c $corners {dict get $runs $c sparam $key}]]
        lappend pngs [gnuplot $gp_corners [file join $data $plot.png] [list \
            data $dat names $names xlabel "Frequency (GHz)" ylabel $ylabel \
            xlog 0 ylog [expr {$plot eq "k"}] \
            band [expr {$xband ? $bandghz : ""}] \
            limit [expr {[dict exists $limit $row] ? [dict get $limit $row] : ""}]]]
    }

    set nfreq [grid $runs $corners noise]
    set dat [columns [file join $data nf.dat] [lmap f $nfreq {expr {$f / 1e9}}] \
                [lmap c $corners {dict get $runs $c noise nf_db}]]
    lappend pngs [gnuplot $gp_corners [file join $data nf.png] [list \
        data $dat names $names xlabel "Frequency (GHz)" ylabel "NF (dB)" \
        xlog 0 ylog 0 band $bandghz limit [dict get $limit nf]]]

    set pfreq [grid $runs $corners psr]
    set sparam_span [sweep $freq 1e9 GHz]
    set noise_span  [sweep $nfreq 1e9 GHz]
    set psr_span    [sweep $pfreq 1e6 MHz %g]
    set band_words  [sweep $band 1e9 GHz]
    set spot        "[format %g [expr {$f0 / 1e9}]] GHz"
    set dat [columns [file join $data psr.dat] [lmap f $pfreq {expr {$f / 1e6}}] \
                [lmap c $corners {dict get $runs $c psr rejection_db}]]
    lappend pngs [gnuplot $gp_corners [file join $data psr.png] [list \
        data $dat names $names xlabel "Frequency (MHz)" ylabel "Supply rejection (dB)" \
        xlog 1 ylog 0 band "" limit [dict get $limit supply_rejection]]]

    # two-tone: model lines from 10 dB below the lowest level to past IIP3
    set pins   [lsort -real [dict keys $extracted_points]]
    set lo     [expr {floor([lindex $pins 0]) - 10}]
    set hi     [expr {ceil($model_iip3) + 5}]
    set lines  ""
    for {set p $lo} {$p <= $hi} {set p [expr {$p + 1}]} {
        append lines [format "%g %.6g %.6g\n" $p [expr {$p + $model_gain}] \
                         [expr {3 * $p + $model_gain - 2 * $model_iip3}]]
    }
    set points ""
    foreach pin $pins {
        set record [dict get $extracted_points $pin]
        set g [dict get $record gain_db]
        set i [dict get $record iip3_dbm]
        append points [format "%g %.6g %.6g\n" $pin [expr {$pin + $g}] \
                          [expr {$pin + $g - 2 * ($i - $pin)}]]
    }
    lappend pngs [gnuplot $gp_twotone [file join $data twotone.png] [list \
        lines [spit [file join $data twotone_model.dat] $lines] \
        points [spit [file join $data twotone_points.dat] $points] \
        iip3 $model_iip3 gain $model_gain]]

    # ------------------------------------------------------------------------
    # Document
    # ------------------------------------------------------------------------
    set outdir [file dirname [file normalize $out]]
    set link   [lmap png $pngs {relative [file join $plots [file tail $png]] $outdir}]
    lassign $link png_s21 png_s11 png_s22 png_k png_nf png_psr png_twotone
    set png_layout [relative $layout $outdir]

    set doc {}
    lappend doc "<!-- Generated by make datasheet (tclsh doc/datasheet.tcl) from\
                 $config, $lna_report, $values_csv, the run folders under\
                 $spec_dir, $core_report, $twotone_csv and $cross_csv.\
                 Do not edit by hand. -->" ""

    # rows and corner that the sections name
    foreach name {s21 nf supply_rejection function iip3_twotone} {
        if {![dict exists $rows $name]} { fail "$config: no row $name" }
    }
    set tt tt
    if {$tt ni $corners} { fail "$config: no corner $tt" }
    foreach c $corners {
        set model($c) [dict get $runs $c model]
        set s21($c)   [lindex [dict get $rows s21 corners $c] 1]
    }
    set source_cells [dict get $rows s21 netlists]
    set schematic_cells {}
    foreach c $cells {
        if {$c ni $source_cells} { lappend schematic_cells $c }
    }

    # ------------------------------------------------------------------------
    # 1. Description
    # ------------------------------------------------------------------------
    lappend doc "# trishunt-front low-noise amplifier" "" \
        "## 1. Description" "" \
        "trishunt-front is a low-noise amplifier for the $band_words receive\
path of a WLAN radio in SKY130. A grounded-source input device M1 under a\
cascode M2 drives a coil load Ld, and resistive shunt-shunt feedback from the\
cascode drain d2 to the input node gsum (Rf in series with the DC block Cf)\
sets the input match and the gain by a resistor ratio. A shunt coil Lg at\
the gate node g1 resonates the input capacitance and carries the gate bias.\
An AC-coupled source follower drives the 50 ohm output. The IP runs from\
the 1.8 V supply that it shares with digital logic, takes a reference\
current, and turns every branch off when pd is asserted." "" \
        "The block diagram shows the signal path from left to right. Lg and Ld\
are lumped coils outside the drawn blocks." "" \
        "```" \
        "                                          vdd" \
        "                                           |" \
        "                                          Ld" \
        "                                           | d2" \
        " rfin --||-- gsum -\[Rr\]- g1 -\[Rg\]- M1 - M2 +--||--+-- follower --||-- rfout" \
        "        Cin   |          |              |  |  Cc  |   + tail     Cout" \
        "              +- Rf --||-|--------------|--+      Rb" \
        "                      Cf |              | vcas    | vbf" \
        "                        Lg         lna_casgate    |" \
        "                         | vb           ^ ncas    | vbt" \
        "                         +---- lna_bias (reference, RC filters, pd switches) <-- iref, pd" \
        "" \
        " lna_core = lna_gm (Cin, M1, M2) + lna_feedback (Rf, Cf) + lna_bias" \
        "```" ""

    # ------------------------------------------------------------------------
    # 2. Pins
    # ------------------------------------------------------------------------
    lappend doc "## 2. Pins" "" "The top-level subcircuit lna has the pins below." "" \
        [table {Pin Direction Function} {
            {rfin  input  "RF input from 50 ohm, DC-blocked on chip"}
            {rfout output "RF output into 50 ohm, DC-blocked on chip"}
            {vdd   supply "Supply, shared with digital logic, decoupled to vss at the pin"}
            {vss   ground "Substrate and signal ground"}
            {iref  input  "Reference current, sunk from the chip bias generator"}
            {pd    input  "Power-down, active high"}
        }] ""

    # ------------------------------------------------------------------------
    # 3. Operating conditions
    # ------------------------------------------------------------------------
    set vdds  {}
    set temps {}
    set corner_rows {}
    foreach c [dict get $cfg corner] {
        foreach key {vdd temp process} {
            if {![dict exists $c $key]} { fail "$config: corner [dict get $c name] has no $key" }
        }
        lappend vdds [dict get $c vdd]
        lappend temps [dict get $c temp]
        if {[dict exists $c params]} {
            foreach key {vdd_min vdd_max} {
                if {[dict exists $c params $key]} { lappend vdds [dict get $c params $key] }
            }
        }
        set passives nominal
        if {[dict exists $c res] || [dict exists $c cap]} {
            set res [expr {[dict exists $c res] ? [dict get $c res] : "nominal"}]
            set cap [expr {[dict exists $c cap] ? [dict get $c cap] : "nominal"}]
            set passives [expr {$res eq $cap ? $res : "res $res, cap $cap"}]
        }
        lappend corner_rows [list [dict get $c name] [dict get $c process] \
            [format %.2f [dict get $c vdd]] [dict get $c temp] $passives]
    }
    set vnom [dict get [lindex [dict get $cfg corner] 0] vdd]
    lappend doc "## 3. Operating conditions" "" \
        "The IP is specified over the conditions below." "" \
        [table {Parameter Condition} [list \
            [list "Supply vdd" "[format %.2f [tcl::mathfunc::min {*}$vdds]] to\
                [format %.2f [tcl::mathfunc::max {*}$vdds]] V,\
                [format %.2f $vnom] V nominal"] \
            [list "Temperature" "[tcl::mathfunc::min {*}$temps] to\
                [tcl::mathfunc::max {*}$temps] C"] \
            {"Reference current iref" "100 uA sunk, from a generator that powers down with pd"} \
            {"pd" "Active high, 1.8 V CMOS levels"} \
            {"Source and load" "50 ohm"}]] "" \
        "vdd must be decoupled to vss at its pin, because the IP holds no supply\
decoupling and Ld returns its RF current through vdd. Every figure of this\
datasheet comes from an ideal supply." "" \
        "Sign-off runs every bench at the corners below, each at its own supply\
and temperature. In this kit fs is the slow nfet corner and sf the fast\
nfet one." "" \
        [table {Corner Process "vdd (V)" "Temperature (C)" "Resistors and capacitors"} \
            $corner_rows] ""

    # ------------------------------------------------------------------------
    # 4. Electrical characteristics
    # ------------------------------------------------------------------------
    set samples {}
    foreach {name row} $rows {
        if {[dict exists $row spec samples]} { lappend samples [dict get $row spec samples] }
    }
    set header [concat Row Limit $corners Worst Margin Status Source]
    set table_rows {}
    foreach {name row} $rows {
        set spec  [dict get $row spec]
        set unit  [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
        set limits {}
        if {[dict exists $spec min]} { lappend limits "at least [with_unit [dict get $spec min] $unit]" }
        if {[dict exists $spec max]} { lappend limits "at most [with_unit [dict get $spec max] $unit]" }
        set cells_text {}
        foreach c $corners {
            if {[dict exists $row corners $c]} {
                lappend cells_text [fmt [lindex [dict get $row corners $c] 1] $unit]
            } else {
                lappend cells_text -
            }
        }
        lassign [dict get $row worst] where value m
        if {![llength $limits]} { set limits reported }
        set margin_text ""
        if {$m ne ""} { set margin_text [with_unit [fmt $m $unit] [margin_unit $unit]] }
        lappend table_rows [concat [list $about [join $limits ", "]] $cells_text \
            [list "[with_unit [fmt $value $unit] $unit] ($where)" $margin_text \
                  [dict get $row status] [dict get $row source]]]
    }
    lappend doc "## 4. Electrical characteristics" "" \
        "Every row of the specification is listed below at each corner, with its\
limit, the worst figure over the corners and the margin to the limit. All\
come from the sign-off run (`signoff run $config`, called by make test)\
whose report was written on $date, with the verdict $verdict. Source names\
what the row's runs simulated: [expr {[llength $schematic_cells]
    ? "extracted core is [series $source_cells] drawn and extracted with\
[series $schematic_cells] on their schematics"
    : "extracted is [series $source_cells], all drawn and extracted"}], model\
is the Verilog-A model bench, and layout is a drawn block itself.\
[expr {[llength $samples] ? "A row with mismatch takes [series [lsort -unique $samples]]\
fixed-seed samples at each corner and shows the least at each corner." : ""}]\
A dash marks a corner at which the specification does not set the row." "" \
        [table $header $table_rows] ""

    # figures without a limit
    set free_rows {}
    set r {}; foreach c $corners { lappend r [fmt [dict get $runs $c sparam_post s22_max_db] dB] }
    lappend free_rows [concat [list "S22, worst from $band_words (dB)"] $r]
    set r {}; foreach c $corners { lappend r [fmt [dict get $runs $c function power_mw] mW] }
    lappend free_rows [concat [list "Power, reference branch included (mW)"] $r]
    set r {}; foreach c $corners { lappend r [fmt [dict get $runs $c twotone gain_db] dB] }
    lappend free_rows [concat [list "Two-tone gain (dB)"] $r]
    lappend doc "The figures below have no limit of their own, or a limit at fewer\
corners, and come from the same run on the [dict get $rows s21 source]." "" \
        [table [concat Figure $corners] $free_rows] ""

    # ------------------------------------------------------------------------
    # 5. Gain and match
    # ------------------------------------------------------------------------
    set s21s [lmap c $corners {set s21($c)}]
    set lo_c [lindex $corners [lsearch -real -exact $s21s [tcl::mathfunc::min {*}$s21s]]]
    set hi_c [lindex $corners [lsearch -real -exact $s21s [tcl::mathfunc::max {*}$s21s]]]
    set spread [expr {$s21($hi_c) - $s21($lo_c)}]

    set split_rows {}
    foreach {label key} {
        "g1 against half the source EMF" split_g1_db
        "g1 to d2"                       split_d2_db
        "d2 to rfout (Cc, follower, Cout)" split_out_db
    } {
        lappend split_rows [concat [list $label] \
            [lmap c $corners {fmt [dict get $model($c) $key] dB}]]
    }
    lappend split_rows [concat [list "Sum of the stages"] [lmap c $corners {
        fmt [expr {[dict get $model($c) split_g1_db] + [dict get $model($c) split_d2_db]
                   + [dict get $model($c) split_out_db]}] dB}]]
    lappend split_rows [concat [list "S21 of the transistors, model bench"] \
        [lmap c $corners {fmt [dict get $model($c) s21_ref_db] dB}]]
    lappend split_rows [concat [list "S21, sign-off run"] [lmap c $corners {fmt $s21($c) dB}]]

    lappend doc "## 5. Gain and match" "" \
        "S21, S11 and S22 from $sparam_span at every corner come from the\
sparam bench of the sign-off run, on the [dict get $rows s21 source]. The\
shaded band is $band_words and the dashed line is the specification's limit." "" \
        "!\[S21 against frequency\]($png_s21)" "" \
        "!\[S11 against frequency\]($png_s11)" "" \
        "!\[S22 against frequency\]($png_s22)" "" \
        "### 5.1 Gain spread" "" \
        "S21 at $spot spreads [fmt $spread dB] dB over the corners untrimmed, from\
[fmt $s21($lo_c) dB] dB at $lo_c to [fmt $s21($hi_c) dB] dB at $hi_c. The\
stage split below comes from the model bench's AC run of the transistors at\
$spot: g1 against half the source EMF, then each stage against the node\
before it." "" \
        [table [concat Stage $corners] $split_rows] ""

    # feedback: Rin = (Rf + RL) / (1 + gm1 RL), and the matched gain Rf/Rs - 1
    set fb_rows {}
    set deviation {}
    foreach c $corners {
        set gm   [expr {[dict get $model($c) gm1_ms] / 1e3}]
        set rf   [dict get $model($c) rf_ohm]
        set rl   [dict get $model($c) rl_ohm]
        if {$rf == $rs} { fail "model run at $c: rf_ohm equals the source resistance" }
        set rin  [expr {($rf + $rl) / (1 + $gm * $rl)}]
        set gamma [expr {abs(($rin - $rs) / ($rin + $rs))}]
        set ratio [expr {20 * log10(abs($rf / $rs - 1))}]
        set full  [expr {20 * log10(abs(2 * $rin / ($rs + $rin)
                                        * (1 - $gm * $rf) * $rl / ($rf + $rl)))}]
        set d2    [expr {[dict get $model($c) split_g1_db] + [dict get $model($c) split_d2_db]}]
        set outdb [dict get $model($c) split_out_db]
        set fb($c) [dict create rin $rin ratio $ratio d2 $d2 out $outdb]
        lappend deviation [list $c [expr {$d2 - $ratio}]]
        lappend fb_rows [list $c [fmt [dict get $model($c) gm1_ms] mS] [fmt $rf ohm] \
            [fmt $rl ohm] [fmt $rin ohm] [fmt [wrdata::db $gamma] dB] \
            [fmt [dict get $runs $c s11_f0] dB] [fmt $ratio dB] [fmt $full dB] \
            [fmt $d2 dB] [fmt [expr {$ratio + $outdb}] dB] [fmt $s21($c) dB]]
    }
    # within 1 dB of the ratio, or not
    set follows {}
    set departs {}
    foreach pair $deviation {
        lassign $pair c dev
        if {abs($dev) <= 1.0} {
            lappend follows $c
        } else {
            lappend departs "$c ([fmt $dev dB] dB)"
        }
    }
    if {[llength $follows]} {
        set verdict_text "Gain at d2 follows the ratio within 1 dB at [series $follows]"
    } else {
        set verdict_text "Gain at d2 follows the ratio within 1 dB at no corner"
    }
    if {[llength $departs]} {
        append verdict_text ", and departs from it at [series $departs]."
    } else {
        append verdict_text .
    }
    set rins  [lmap c $corners {dict get $fb($c) rin}]
    set ratios [lmap c $corners {dict get $fb($c) ratio}]
    set d2s   [lmap c $corners {dict get $fb($c) d2}]
    set outs  [lmap c $corners {dict get $fb($c) out}]
    set out_spread [expr {[tcl::mathfunc::max {*}$outs] - [tcl::mathfunc::min {*}$outs]}]

    lappend doc "### 5.2 Match and gain of the feedback" "" \
        "The shunt-shunt feedback gives an input resistance Rin = (Rf + RL) / (1 +\
gm1 RL), where RL is the load at d2. With the input matched to the source\
(Rin = Rs), the match itself fixes gm1 RL at (Rf + RL) / Rs - 1, and the gain\
from half the source EMF to d2 becomes Rf / Rs - 1 whatever gm1 and RL are.\
Gain follows the resistor ratio as far as the input stays matched. The\
follower lies outside the loop, so its loss reaches S21 in full." "" \
        "The table below sets these relations against the project's figures at\
$spot. gm1, Rf and RL (the real part of the load at d2 with the feedback\
branch left out) come from the model bench at each corner, the measured S11\
from the sign-off run's sparam bench, and the gain at d2 from the model\
bench's stage split of the transistors. The full expression gain is\
2 Rin / (Rs + Rin) (1 - gm1 Rf) RL / (Rf + RL), which holds without the match." "" \
        [table {Corner "gm1 (mS)" "Rf (ohm)" "RL (ohm)" "Rin (ohm)" "S11 from Rin (dB)" \
                "S11 measured (dB)" "Ratio gain to d2 (dB)" "Full expression (dB)" \
                "Gain to d2, transistors (dB)" "S21 from the ratio (dB)" "S21 measured (dB)"} \
            $fb_rows] "" \
        "Over the corners the expression puts Rin at [span $rins ohm] ohm. The\
ratio gives [span $ratios dB] dB at d2 and the transistors give [span $d2s dB] dB.\
$verdict_text\
The output stage adds [span $outs dB] dB, a spread of [fmt $out_spread dB] dB that\
no resistor ratio sets." ""

    # ------------------------------------------------------------------------
    # 6. Stability
    # ------------------------------------------------------------------------
    lappend doc "## 6. Stability" "" \
        "Rollett K from $sparam_span at every corner comes from the same sparam\
runs. The dashed line is the specification's limit, and |delta| is listed in\
section 4." "" \
        "!\[Rollett K against frequency\]($png_k)" ""

    # ------------------------------------------------------------------------
    # 7. Noise
    # ------------------------------------------------------------------------
    lappend doc "## 7. Noise" "" \
        "The noise figure from $noise_span at every corner comes from the\
noise bench of the sign-off run (.noise, referred to a 290 K source), on the\
[dict get $rows nf source]. The specification holds it at $spot, where\
section 4 lists it." "" \
        "!\[NF against frequency\]($png_nf)" ""

    # ------------------------------------------------------------------------
    # 8. Linearity
    # ------------------------------------------------------------------------
    set record_rows {}
    foreach pin $pins {
        set record [dict get $extracted_points $pin]
        lappend record_rows [list [dict get $record date_utc] "make twotone" "extracted" \
            [fmt $pin dBm] [fmt [dict get $record iip3_dbm] dBm] [fmt [dict get $record gain_db] dB]]
    }
    lappend record_rows [list [dict get $model_line date_utc] "make twotone" model \
        "" [fmt $model_iip3 dBm] [fmt $model_gain dB]]
    set iip3_rows {}
    foreach {label source key} {
        "Two-tone transient, sign-off run" twotone iip3_dbm
        "Model"                            model   iip3_dbm
        "Model, M1 alone"                  model   iip3_m1_dbm
        "Model, buffer alone"              model   iip3_buffer_dbm
    } {
        lappend iip3_rows [concat [list $label] \
            [lmap c $corners {fmt [dict get $runs $c $source $key] dBm}]]
    }
    set tone [dict get $runs $tt twotone pin_dbm]
    lappend doc "## 8. Linearity" "" \
        "The two-tone plot shows the output against the input power of each tone\
at $tt. The lines come from the model's IIP3 ([fmt $model_iip3 dBm] dBm) and gain\
([fmt $model_gain dB] dB): the fundamental at pin + gain and the third-order\
product at pin + gain - 2 (IIP3 - pin). The points are the extracted blocks'\
two-tone transients recorded in [file tail $twotone_csv]." "" \
        "!\[Two-tone output against input power\]($png_twotone)" "" \
        "The records used above are listed below." "" \
        [table {Date Run Netlist "Tone (dBm)" "IIP3 (dBm)" "Gain (dB)"} $record_rows] "" \
        "IIP3 at $spot at every corner is listed below in dBm. The transient\
uses two tones of [format %g $tone] dBm on the [dict get $rows iip3_twotone source], and the\
model splits its figure between the input device and the buffer." "" \
        [table [concat Source $corners] $iip3_rows] ""

    # ------------------------------------------------------------------------
    # 9. Supply rejection
    # ------------------------------------------------------------------------
    lappend doc "## 9. Supply rejection" "" \
        "A tone on vdd from $psr_span reaches the 50 ohm output attenuated as below, from the psr\
bench of the sign-off run on the [dict get $rows supply_rejection source]. The\
dashed line is the specification's limit." "" \
        "!\[Supply rejection against frequency\]($png_psr)" ""

    # ------------------------------------------------------------------------
    # 10. Power-down
    # ------------------------------------------------------------------------
    set wake_rows {}
    set wakes {}
    foreach c $corners {
        set f [dict get $runs $c function]
        set diff [expr {abs([dict get $f gain_db] - [dict get $f gain_wake_db])}]
        lappend wakes [dict get $runs $c wake]
        lappend wake_rows [list $c [fmt [dict get $f pd_current_ua] uA] \
            [fmt [dict get $f gain_wake_db] dB] [fmt [dict get $f gain_db] dB] [fmt $diff dB]]
        lappend diffs $diff
    }
    if {[llength [lsort -unique $wakes]] != 1} { fail "function runs differ in their wake-up window" }
    lassign [lindex $wakes 0] wake_from wake_to
    lappend doc "## 10. Power-down" "" \
        "The LNA has no logic: pd is a level input that acts through transistor\
switches. With pd asserted every branch is off, and the supply current below\
counts the IP and its reference branch. After pd falls, the gain in the window\
from [fmt [expr {$wake_from * 1e6}] us] to [fmt [expr {$wake_to * 1e6}] us] us\
lies within [fmt [tcl::mathfunc::max {*}$diffs] dB] dB of the final gain at every\
corner. The figures come from the function bench of the sign-off run, on the\
[dict get $rows function source]." "" \
        [table {Corner "Supply current under pd (uA)" "Gain after wake-up (dB)" \
                "Final gain (dB)" "Difference (dB)"} $wake_rows] ""

    # ------------------------------------------------------------------------
    # 11. Model
    # ------------------------------------------------------------------------
    set model_rows {}
    foreach {label key unit} {
        "S21, model (dB)"               s21_db           dB
        "S21, transistors (dB)"         s21_ref_db       dB
        "S21 error (dB)"                s21_error_db     dB
        "S11, model (dB)"               s11_db           dB
        "S11, transistors (dB)"         s11_ref_db       dB
        "NF, model (dB)"                nf_db            dB
        "NF, transistors (dB)"          nf_ref_db        dB
        "Supply rejection, model (dB)"  rejection_db     dB
        "Supply rejection, transistors (dB)" rejection_ref_db dB
    } {
        lappend model_rows [concat [list $label] [lmap c $corners {fmt [dict get $model($c) $key] $unit}]]
    }
    set param_rows {}
    foreach {label key unit} {
        "gm1 (mS)"  gm1_ms  mS
        "gds1 (mS)" gds1_ms mS
        "gmf (mS)"  gmf_ms  mS
        "Rf (ohm)"  rf_ohm  ohm
        "RL (ohm)"  rl_ohm  ohm
        "Cf (fF)"   cf_ff   fF
        "Lg (nH)"   lg_nh   nH
        "Ld (nH)"   ld_nh   nH
    } {
        lappend param_rows [concat [list $label] [lmap c $corners {fmt [dict get $model($c) $key] $unit}]]
    }
    lappend doc "## 11. Model" "" \
        "The Verilog-A model takes its parameters from the transistors at each\
corner and is run beside them by the model bench of the sign-off run. Its\
figures at $spot are set against the transistors' below." "" \
        [table [concat Figure $corners] $model_rows] "" \
        "The parameters extracted at each corner are listed below. gm1 and gds1\
belong to M1, gmf to the follower, and RL is the real part of the load at d2\
with the feedback branch left out." "" \
        [table [concat Parameter $corners] $param_rows] ""

    # ------------------------------------------------------------------------
    # 12. Crossings
    # ------------------------------------------------------------------------
    set cases        {}
    set cross        [dict create]
    set cross_status [dict create]
    foreach record $crossings {
        set case [dict get $record case]
        if {$case ni $cases} { lappend cases $case }
        foreach key {s21_db s11_max_db k_min nf_db s21_spread_db hr_min_mv} {
            set value [dict get $record $key]
            if {$value eq ""} continue
            number $value "$cross_csv line [dict get $record line]"
            dict set cross $case $key $value
        }
        dict lappend cross_status $case "[dict get $record bench] [dict get $record status]"
    }
    set cross_rows {}
    foreach case $cases {
        set row [list $case]
        foreach {key unit} {s21_db dB s11_max_db dB k_min "" nf_db dB s21_spread_db dB hr_min_mv mV} {
            if {[dict exists $cross $case $key]} {
                lappend row [fmt [dict get $cross $case $key] $unit]
            } else {
                lappend row -
            }
        }
        set notes {}
        foreach s [dict get $cross_status $case] {
            if {![string match "* pass" $s]} { lappend notes $s }
        }
        if {![llength $notes]} { set notes pass }
        lappend row [join $notes "; "]
        lappend cross_rows $row
    }
    lappend doc "## 12. Crossings" "" \
        "Beyond the sign-off corners, the shortest benches run once at the\
crossings of process, supply, temperature and passives that the\
specification's ranges allow (`make crossings`, recorded in\
[file tail $cross_csv]). Headroom is the least VDS - VDSAT of the\
core's devices." "" \
        [table {Case "S21 (dB)" "S11 (dB)" "K" "NF (dB)" "S21 change (dB)" \
                "Headroom (mV)" Status} $cross_rows] ""

    # ------------------------------------------------------------------------
    # 13. Layout
    # ------------------------------------------------------------------------
    set drc_text [join [lmap item [field $drc $core_report items] {dict get $item text}] "; "]
    set lvs_text [join [lmap item [field $lvs $core_report items] {dict get $item text}] "; "]
    lappend doc "## 13. Layout" "" \
        "lna_core is drawn in Magic from the kit's device generators. Its\
bounding box measures [fmt $area um2] um2, coils excluded. The layout\
sign-off (`signoff run signoff/lna_core.toml`, report written on\
$core_date) finds DRC [dict get $drc status] ($drc_text) and LVS\
[dict get $lvs status] ($lvs_text)." "" \
        "!\[Layout of lna_core\]($png_layout)" ""

    # ------------------------------------------------------------------------
    # Output: plots first, then the document in one piece
    # ------------------------------------------------------------------------
    file mkdir $plots
    foreach png $pngs {
        file copy -force $png [file join $plots [file tail $png]]
    }
    spit $out.part "[join $doc \n]"
    file rename -force $out.part $out
    return $out
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} out opts]} {
        set msg [lindex [split $out \n] 0]
        if {[lindex [dict get $opts -errorcode] 0] ni {DATASHEET MEAS}} {
            set msg "internal error: $msg"
        }
        puts stderr "datasheet: error: $msg"
        exit 1
    }
    puts "wrote $out"
    exit 0
}
