# lna top cell: the drawn core with the bias block below it (make layout writes build/gds/lna.gds)

# ---- placement and routes (um, in the core's frame: x = 0 on its axis, y = 0 at its bottom) ----
# the bias block's lower left corner, so that its bias pins sit just below the core's axis
set bias_x -167.565
set gap 30.0
set bias_y [expr {-$gap - 131.4}]
# core side: where each bias line leaves the core downwards on m4 (x), and the core pin it
# starts from (m4 stub to extend, or an m3 bar to drop a via on at that y)
set exits {
    en      {-45.5  stub 185.66}
    vb_casc {-16.5  stub 65.755}
    vb_cs   {4.3    bar  43.915}
    vb_cg   {8.8    bar  42.115}
}
# the m3 level in the gap at which each line turns towards its bias pin, and the pin's x
set levels {en -6.0 vb_casc -10.0 vb_cs -14.0 vb_cg -18.0}
set pins {en -3.0 vb_cg -1.0 vb_cs 1.0 vb_casc 3.0}

# ---- helpers ------------------------------------------------------------------------------
source layout/draw.tcl
# via3 (0.4 um box) and via4 (1.18 um box) centred on x y, through the kit's procedures
proc via3 {x y} { setbox [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]; sky130::via3_draw }
proc via4 {x y} { setbox [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]; sky130::via4_draw }

# ---- cells --------------------------------------------------------------------------------
source build/gds/lna_core_ports.tcl
gds read build/gds/lna_core.gds
gds read build/gds/lna_bias.gds
load lna
snap internal

box values 0 0 0 0
getcell lna_core child 0 0 parent 0 0
identify xcore
select clear
box values 0 0 0 0
getcell lna_bias child 0 0 parent [g $bias_x]um [g $bias_y]um
identify xbias
select clear

# ---- bias lines -----------------------------------------------------------------------------
# each line: down from the core on m4 to its level, along on m3, then down on m4 to just
# above the bias pin and onto the pin's m3 stub
set bias_top [expr {$bias_y + 131.4}]
foreach {net spec} $exits {
    lassign $spec x kind y
    set level [dict get $levels $net]
    set xpin [dict get $pins $net]
    if {$kind eq "stub"} {
        R m4 [expr {$x - 0.75}] [expr {$level - 0.3}] [expr {$x + 0.75}] [expr {$y + 0.5}]
    } else {
        via3 $x $y
        R m4 [expr {$x - 0.3}] [expr {$level - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
    via3 $x $level
    R m3 [expr {min($x, $xpin) - 0.3}] [expr {$level - 0.3}] [expr {max($x, $xpin) + 0.3}] [expr {$level + 0.3}]
    via3 $xpin $level
    R m4 [expr {$xpin - 0.3}] [expr {$bias_top + 0.3}] [expr {$xpin + 0.3}] [expr {$level + 0.3}]
    via3 $xpin [expr {$bias_top + 0.6}]
    R m3 [expr {$xpin - 0.25}] [expr {$bias_top - 0.5}] [expr {$xpin + 0.25}] [expr {$bias_top + 0.8}]
}

# en pin at the left end of its level
set level [dict get $levels en]
R m3 -60 [expr {$level - 0.3}] -45 [expr {$level + 0.3}]
label_at en m3 -60 [expr {$level - 0.3}] -59 [expr {$level + 0.3}]

# gain_low: the core's m4 line at x = 48.5 on down into the gap, with the pin at its lower end
R m4 47.75 -25.0 49.25 1.5
label_at gain_low m4 47.75 -25.0 49.25 -24.0

# ---- self-bias joins, on m5 over the core ---------------------------------------------------
# vb4 (m3 bar at y 40.315) to the RL2 centre cmcs (m4 channel at x -24.5)
via3 12.5 40.315
via4 12.5 40.315
R m5 11.5 39.3 13.5 189.7
R m5 -25.5 187.7 13.5 189.7
via4 -24.5 188.7

# sense (m4 pad between XMC and XMCR) to the RL2 centre (m4 pad on the shunt's strap)
via4 -74.91 184.67
R m5 -75.91 183.67 -73.91 193.0
R m5 -75.91 191.0 -44.805 193.0
via4 -45.805 192.0

# cmout (m3 bar at y 111.745) to vb5 (m3 track on the core's top edge). The drop onto vb5 starts
# from the core's own record of the track, since every size change below it moves it.
via3 100.0 111.745
via4 100.0 111.745
R m5 99.0 110.7 101.0 339.0
R m5 12.0 337.0 101.0 339.0
via4 13.0 338.0
via3 13.0 338.0
R m3 12.75 [lindex $core_port(vb5) 1] 13.25 338.3

# ---- outputs, on m5 up to the top edge ----------------------------------------------------------
foreach {net x} {outp -7.5 outn 7.5} {
    via4 $x 283.0
    R m5 [expr {$x - 1.0}] 282.0 [expr {$x + 1.0}] 346.0
    label_at $net m5 [expr {$x - 1.0}] 345.0 [expr {$x + 1.0}] 346.0
}

# ---- inputs, m3 stubs on the core's input plates at its sides ---------------------------------
R m3 -280.0 300.0 -274.6 302.0
label_at inp m3 -280.0 300.0 -279.0 302.0
R m3 274.6 300.0 280.0 302.0
label_at inn m3 279.0 300.0 280.0 302.0

# ---- supplies ---------------------------------------------------------------------------------
# vdd: an m5 strap across the P half's vdd channels (side, centre) and the N half's centre one,
# then down the left side onto the bias block's vdd strap
R m5 -170.0 145.0 6.0 155.0
foreach x {-146.5 -4.0 4.0} {
    foreach y {147.0 150.0 153.0} { via4 $x $y }
}
R m5 -170.0 -110.0 -160.0 155.0
foreach y {-104.0 -100.0 -96.0} {
    via4 -165.0 $y
    foreach x {-165.3 -164.7} { via3 $x $y }
}
label_at vdd m5 -170.0 150.0 -168.0 152.0

# vss: the core's bottom m3 bar straight down onto the bias block's vss strap
R m3 [expr {$bias_x + 330.13}] [expr {$bias_top - 0.5}] [expr {$bias_x + 335.13}] 1.0
label_at vss m3 [expr {$bias_x + 330.13}] -15.0 [expr {$bias_x + 335.13}] -14.0

# ---- write ---------------------------------------------------------------------------------
select top cell
gds write build/gds/lna.gds
quit -noprompt
