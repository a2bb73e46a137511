# ----------------------------------------------------------------------------
# draw.tcl : drawing helpers shared by the layout scripts
# ----------------------------------------------------------------------------
# Sourced by layout/BLOCK.tcl in Magic, from the project root. Coordinates
# are in um.

proc at {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

# paint a layer over a box
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }

# the kit's contacts, each over a box
proc mcon {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::mcon_draw }
proc via1 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via1_draw }
proc via2 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via2_draw }
proc via3 {x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::via3_draw }

# contact areas: the kit's cut arrays fill the area, the metals above and
# below enclose it by 0.06 um on every side
proc area {cut lo hi x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $cut
    foreach layer [list $lo $hi] {
        if {$layer eq ""} continue
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
}
proc amcon {x1 y1 x2 y2} { area mcon ""  m1 $x1 $y1 $x2 $y2 }
proc avia1 {x1 y1 x2 y2} { area via1 m1  m2 $x1 $y1 $x2 $y2 }
proc avia2 {x1 y1 x2 y2} { area via2 m2  m3 $x1 $y1 $x2 $y2 }
proc avia3 {x1 y1 x2 y2} { area via3 m3  m4 $x1 $y1 $x2 $y2 }

# p-tap strip along one side of a ring, from ax ay to bx by on its centre
# line: li 0.17 um wide, p+ tap and its implant, and an mcon array along it
proc tapside {ax ay bx by} {
    set h [expr {$ay == $by}]
    at [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
    paint li
    at [expr {$ax - ($h ? -0.3 : 0.085)}] [expr {$ay - ($h ? 0.085 : -0.3)}] \
       [expr {$bx + ($h ? -0.3 : 0.085)}] [expr {$by + ($h ? 0.085 : -0.3)}]
    paint psc
    at [expr {$ax - 0.205}] [expr {$ay - 0.205}] [expr {$bx + 0.205}] [expr {$by + 0.205}]
    paint psd
    amcon [expr {$ax - ($h ? -0.3 : 0.085)}] [expr {$ay - ($h ? 0.085 : -0.3)}] \
          [expr {$bx + ($h ? -0.3 : 0.085)}] [expr {$by + ($h ? 0.085 : -0.3)}]
}

# port label on a metal, at a point, over a square of that metal in the top
# cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    at $x $y $x $y
    label $name c $layer
    port make
}

# A device from the kit's generator, its origin placed at x y. Identical
# parameters reuse one generated cell.
set generated [dict create]
proc device {name type x y orient params} {
    global generated
    set key [list $type $params]
    if {![dict exists $generated $key]} {
        at 0 0 0 0
        set p [dict merge [sky130::${type}_defaults] $params]
        magic::gencell sky130::$type $name {*}$p
        dict set generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    getcell [dict get $generated $key] $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}
