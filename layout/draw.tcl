# drawing helpers shared by the layout scripts, coordinates in um on a 5 nm grid
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc setbox {x0 y0 x1 y1} {
    box values [g [expr {min($x0, $x1)}]]um [g [expr {min($y0, $y1)}]]um \
        [g [expr {max($x0, $x1)}]]um [g [expr {max($y0, $y1)}]]um
}
proc R {layer x0 y0 x1 y1} { setbox $x0 $y0 $x1 $y1; paint $layer }
# via1 to via3 through the kit's procedures, which add the metal enclosures
proc V {n x0 y0 x1 y1} { setbox $x0 $y0 $x1 $y1; sky130::via${n}_draw }
proc mcon {x0 y0 x1 y1} { setbox $x0 $y0 $x1 $y1; sky130::mcon_draw }
# every port label's box is kept in port_boxes(NAME), so that a cell can hand its port positions on
proc label_at {name layer x0 y0 x1 y1} {
    global port_boxes
    setbox $x0 $y0 $x1 $y1; label $name c $layer; port make
    set port_boxes($name) [list $x0 $y0 $x1 $y1]
}

# one cell per set of parameters, placed with its origin (its centre) at x y, mirrored
# left to right if args start with "mirror"
proc put {dev name x y args} {
    global defs
    set orient [expr {[lindex $args 0] eq "mirror" ? "h" : "0"}]
    if {$orient eq "h"} { set args [lrange $args 1 end] }
    set key [list $dev {*}$args]
    if {![info exists defs($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$dev tmp_gen {*}$args
        set defs($key) [instance list celldef tmp_gen]
        select cell tmp_gen
        delete
    }
    getcell $defs($key) $orient child 0 0 parent [g $x]um [g $y]um
    identify $name
    select clear
}

# tie ring: substrate ties (kind substrate) or an n-well with its ties, with m1 over its li
proc tie_ring {kind rx0 ry0 rx1 ry1} {
    setbox $rx0 $ry0 $rx1 $ry1
    if {$kind eq "substrate"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach {x0 y0 x1 y1} [list $rx0 $ry0 $rx0 $ry1  $rx1 $ry0 $rx1 $ry1  $rx0 $ry0 $rx1 $ry0  $rx0 $ry1 $rx1 $ry1] {
        if {$x0 == $x1} {
            mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.4}] [expr {$x0 + 0.085}] [expr {$y1 - 0.4}]
        } else {
            mcon [expr {$x0 + 0.4}] [expr {$y0 - 0.085}] [expr {$x1 - 0.4}] [expr {$y0 + 0.085}]
        }
        R m1 [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$x1 + 0.25}] [expr {$y1 + 0.25}]
    }
}
