# lna_core layout, both halves mirrored about x = 0 (make layout writes build/gds/lna_core.gds)

# ---- device sizes, named as the netlist's instances (one half unless said) ----------------
# the rows, channels and MIM row follow these, so a size change is made here alone
# MOS: W L nf of one netlist instance, and the number of such instances in one half
set size(XM2)  {27   0.3  3  1}
set size(XM1)  {600  0.5  60 1}
set size(XM3)  {276  0.15 23 1}
set size(XM4)  {580  0.18 29 2}
set size(XM5)  {46.2  0.25 6  1}
set size(XM6)  {92.4  0.15 6  1}
# the gain step: switched segments, and the source switches drawn in the same rows
set size(XM5S) {61.6  0.25 8  1}
set size(XM6S) {123.2 0.15 8  1}
set size(XS5)  {369.6 0.25 48 1}
set size(XS6)  {739.2 0.15 48 1}
set size(XINVP) {20   0.15 4  1}
set size(XINVN) {10   0.15 2  1}
set size(XBUFP) {8    0.15 1  1}
set size(XBUFN) {4    0.15 1  1}
set size(XDRVP) {20   0.15 4  1}
set size(XDRVN) {10   0.15 2  1}
set size(XMEN) {4    0.15 1  1}
# MOS decoupling, both halves together: XDC1..4 of lna_cs (XDCN, PMOS with its n-well on vss)
# and of lna_out (XDCP)
set size(XDCN) {576  3    24 4}
set size(XDCP) {576  3    24 4}
# the shunt, one block on the P side
set size(XMS)  {108  0.3  12 1}
set size(XMC)  {96   0.3  8  1}
set size(XMCR) {8    0.3  1  1}
set size(XMNR) {4.5  0.3  1  1}
set size(XML)  {50   0.5  5  1}
set size(XMPR) {20   0.5  2  1}
set size(XMPC) {8    0.5  1  1}
set size(XCP)  {10   10   1  1}
set size(XCC)  {160  20   8  1}
# res_high_po: w l, and the number of parallel units in one half
set size(XRL1) {5.73 3.0   1}
set size(XRL2) {5.73 1.95  2}
set size(XRO)  {5.73 0.833 2}
set size(XRB1) {0.35 160   1}
set size(XRB2) {0.35 160   1}
set size(XRB4) {0.35 160   1}
set size(XRB5) {0.35 537   1}
set size(XRBS) {0.35 537   1}
set size(XRCG) {0.35 537   1}
set size(XRL)  {0.35 10    1}
# the ten units in series with the RL2 centre decoupling, in one row on the axis
set size(XRZ)  {5.73 0.52  10}
# cap_mim_m3_1: w l (drawn as an n x n array of equal units of 30 um or less)
set size(XC1)  {75 75}
set size(XC2)  {16 16}
set size(XC4)  {86 86}
set size(XC5)  {32 32}
set size(XCX)  {20 20}
set size(XCS)  {39 39}
set size(XCK)  {2.0 2.0}

# the first two entries are lengths: keep them real, so that no division truncates
foreach name [array names size] {
    foreach i {0 1} { lset size($name) $i [expr {double([lindex $size($name) $i])}] }
}

# ---- helpers ------------------------------------------------------------------------------
cellname rename (UNNAMED) lna_core
snap internal
source layout/draw.tcl

# m3 tracks, collected by net and joined to m4 channels at the end
# (tags say which channels a track joins: c the central ones, side those beside the
# decoupling rows)
proc track {net x0 x1 y0 y1 {tags c}} {
    global tracks
    R m3 $x0 $y0 $x1 $y1
    lappend tracks($net) [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}] $y0 $y1 $tags]
}
# a channel: m4 from its net's lowest track to its highest (or on to yend), each track reaching it
proc channel {net x w {tags c} {yend {}}} {
    global tracks
    set lo 1e9; set hi -1e9
    foreach t $tracks($net) {
        lassign $t x0 x1 y0 y1 ttags
        set hit 0
        foreach tag $tags { if {$tag in $ttags} { set hit 1 } }
        # off the axis, only tracks that reach the channel's side of it
        if {!$hit || ($x < 0 && $x0 >= 0) || ($x > 0 && $x1 <= 0)} continue
        if {$x0 > $x - $w / 2} { R m3 [expr {$x - $w / 2}] $y0 $x1 $y1 }
        if {$x1 < $x + $w / 2} { R m3 $x0 $y0 [expr {$x + $w / 2}] $y1 }
        V 3 [expr {$x - $w / 2 + 0.1}] [expr {$y0 + 0.06}] [expr {$x + $w / 2 - 0.1}] [expr {$y1 - 0.06}]
        set lo [expr {min($lo, $y0)}]; set hi [expr {max($hi, $y1)}]
    }
    if {$yend ne {}} { set lo [expr {min($lo, $yend)}]; set hi [expr {max($hi, $yend)}] }
    # a size change that brings two channels together stops the script here
    foreach other [array names ::chans] {
        if {$other eq $net} continue
        foreach c $::chans($other) {
            lassign $c ox olo ohi ow
            if {abs($ox - $x) < ($w + $ow) / 2 + 0.3 && $lo < $ohi + 0.3 && $olo < $hi + 0.3} {
                error "the channels of $net and $other meet at x = $x"
            }
        }
    }
    R m4 [expr {$x - $w / 2}] $lo [expr {$x + $w / 2}] $hi
    lappend ::chans($net) [list $x $lo $hi $w]
}

# ---- MOS rows ----------------------------------------------------------------------------
# units: {half nf} from left to right, half p, n or x (a lone device) or d (a dummy, gate,
# drain and source on the ring). nets: half -> {D net S net G net}. Returns the row's top y.
proc mos_row {model L wf units nets xc yb {tags c}} {
    set p [expr {max($L, 0.19) + 0.29}]
    set alt [expr {$L < 0.26}]
    set pw [expr {max($L - 0.04, 0.29)}]
    set gd 0.8
    set hb [expr {min(3.0, ($wf - 0.9) / 2)}]
    set hg 3.0
    set tot [expr {-$gd}]
    foreach u $units { set tot [expr {$tot + [lindex $u 1] * $p + 0.29 + $gd}] }
    set top [expr {$wf / 2 + 0.23 + $hg}]
    set bot [expr {$alt ? $top : $wf / 2 + 0.46}]
    set yc [expr {$yb + 1.3 + $bot}]
    set rx0 [expr {$xc - $tot / 2 - 1.2}]; set rx1 [expr {$xc + $tot / 2 + 1.2}]
    set ry0 [expr {$yc - $bot - 0.8}]; set ry1 [expr {$yc + $top + 0.8}]
    if {$xc == 0} { set ::xmax [expr {max($::xmax, $rx1 + 0.5)}] }
    set bands(S) [list [expr {$yc - $wf / 2 + 0.15}] [expr {$yc - $wf / 2 + 0.15 + $hb}]]
    set bands(D) [list [expr {$yc + $wf / 2 - 0.15 - $hb}] [expr {$yc + $wf / 2 - 0.15}]]
    set bands(T) [list [expr {$yc + $wf / 2 + 0.23}] [expr {$yc + $wf / 2 + 0.23 + $hg}]]
    set bands(B) [list [expr {$yc - $wf / 2 - 0.23 - $hg}] [expr {$yc - $wf / 2 - 0.23}]]
    set x [expr {$xc - $tot / 2}]
    set n 0
    set placed {}
    foreach u $units {
        lassign $u h nf
        set dw [expr {$nf * $p + 0.29}]
        set xu [expr {$x + $dw / 2}]
        set xs0 [expr {$xu - $nf * $p / 2}]
        set xsn [expr {$xu + $nf * $p / 2}]
        # units right of the row's centre are mirrored, so that the halves are mirror images;
        # o(k) is the generator's own index of stripe k counted from the left
        set m [expr {$xu > $xc}]
        # where source and drain differ, their m1 covers only their own band (sources below,
        # drains above), which keeps the m1 stripes of the two from facing each other
        set cov {}
        if {$h ne "d" && [dict get $nets $h D] ne [dict get $nets $h S]} {
            set X [expr {int(ceil(100 * ($hb + 0.4) / $wf))}]
            if {$X < 100} { set cov [list viasrc +$X viadrn -$X] }
        }
        put $model u[incr ::nunit] $xu $yc {*}[expr {$m ? "mirror" : ""}] w $wf l $L nf $nf guard 0 {*}$cov
        if {$h eq "d"} {
            # gate, drain and source shorted, and tied to the ring
            R m1 [expr {$xs0 - 0.115}] [expr {$yc + $wf / 2 - 0.3}] [expr {$xsn + 0.115}] [expr {$yc + $wf / 2 + 0.39}]
            R m1 [expr {$xs0 - 0.115}] [expr {$yc - $wf / 2 + 0.3}] [expr {$xsn + 0.115}] [expr {$yc - $wf / 2 - 0.39}]
            if {$n == 0} {
                R m1 $rx0 [expr {$yc - 0.5}] [expr {$xs0 + 0.115}] [expr {$yc + 0.5}]
            } else {
                R m1 [expr {$xsn - 0.115}] [expr {$yc - 0.5}] $rx1 [expr {$yc + 0.5}]
            }
        } else {
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$xs0 + $k * $p}]
                lassign $bands([expr {($m ? $nf - $k : $k) % 2 ? "S" : "D"}]) b0 b1
                V 1 [expr {$xs - 0.13}] $b0 [expr {$xs + 0.13}] $b1
            }
            foreach b {S D} {
                lassign $bands($b) b0 b1
                R m2 [expr {$xs0 - 0.18}] [expr {$b0 - 0.05}] [expr {$xsn + 0.18}] [expr {$b1 + 0.05}]
                lappend placed [list $b [dict get $nets $h $b] [expr {$xs0 - 0.18}] [expr {$xsn + 0.18}]]
            }
            # (a single finger has contacts at both ends whatever its length)
            set ualt [expr {$alt && $nf > 1}]
            if {!$ualt} {
                # the lower contacts too, joined so that no m1 piece is below the minimum area
                set xa [expr {min($xs0 + $p / 2 - $pw / 2, $xu - 0.3)}]
                set xb [expr {max($xsn - $p / 2 + $pw / 2, $xu + 0.3)}]
                R m1 $xa [expr {$yc - $wf / 2 - 0.16}] $xb [expr {$yc - $wf / 2 - 0.39}]
            }
            # gate straps: every finger's contact on top, or alternately top and bottom (the
            # generator's odd fingers on top)
            foreach {b s first step} [expr {$ualt ? {T 1 1 2 B -1 0 2} : {T 1 0 1}}] {
                set js {}
                for {set j 0} {$j < $nf} {incr j} {
                    set jo [expr {$m ? $nf - 1 - $j : $j}]
                    if {$jo >= $first && ($jo - $first) % $step == 0} { lappend js $j }
                }
                if {$js eq {}} continue
                set xa [expr {$xu + ([lindex $js 0] + 0.5 - $nf / 2.0) * $p - $pw / 2}]
                set xb [expr {$xu + ([lindex $js end] + 0.5 - $nf / 2.0) * $p + $pw / 2}]
                if {$xb - $xa < 0.6} { set mid [expr {($xa + $xb) / 2}]; set xa [expr {$mid - 0.3}]; set xb [expr {$mid + 0.3}] }
                set y0 [expr {$yc + $s * ($wf / 2 + 0.16)}]
                R m1 $xa $y0 $xb [expr {$y0 + $s * 0.5}]
                V 1 [expr {$xa + 0.05}] [expr {$y0 + $s * 0.12}] [expr {$xb - 0.05}] [expr {$y0 + $s * 0.38}]
                lassign $bands($b) b0 b1
                R m2 $xa $b0 $xb $b1
                lappend placed [list $b [dict get $nets $h G] $xa $xb]
            }
        }
        set x [expr {$x + $dw + $gd}]
        incr n
    }
    # one m3 track per net along each band, with via2 down to the bands of that net
    foreach b {S D T B} {
        set order {}
        foreach pl $placed { if {[lindex $pl 0] eq $b && [lindex $pl 1] ni $order} { lappend order [lindex $pl 1] } }
        if {$order eq {}} continue
        lassign $bands($b) b0 b1
        # two tracks sit at the edges of their band, narrow, so that the halves face each other
        # little; a third (the gain step's rows) runs between them
        set count [llength $order]
        if {$count > 3} { error "more than three nets in one band of a row" }
        set th [expr {$count == 1 ? $b1 - $b0 - 0.2 : min(0.8, ($b1 - $b0 - 0.2 - 0.5 * ($count - 1)) / $count)}]
        if {$count == 2} { set th [expr {min(0.8, ($b1 - $b0 - 0.6) / 2)}] }
        foreach net $order slot [lrange {0 1 2} 0 [expr {$count - 1}]] {
            set t0 [expr {$count == 1 ? $b0 + 0.1 : $b0 + 0.1 + $slot * ($b1 - $b0 - 0.2 - $th) / ($count - 1)}]
            set t1 [expr {$t0 + $th}]
            # signal tracks end over their own units, the channels reach them from either side
            set xa0 1e9; set xb1 -1e9
            foreach pl $placed {
                lassign $pl pb pn xa xb
                if {$pb eq $b && $pn eq $net} { set xa0 [expr {min($xa0, $xa)}]; set xb1 [expr {max($xb1, $xb)}] }
            }
            if {$net in {vss vdd}} { set xa0 [expr {$rx0 - 0.5}]; set xb1 [expr {$rx1 + 0.5}] }
            track $net $xa0 $xb1 $t0 $t1 $tags
            foreach pl $placed {
                lassign $pl pb pn xa xb
                if {$pb eq $b && $pn eq $net} { V 2 [expr {$xa + 0.1}] [expr {$t0 + 0.1}] [expr {$xb - 0.1}] [expr {$t1 - 0.1}] }
            }
            if {$net in {vss vdd}} {
                foreach rx [list $rx0 $rx1] {
                    V 1 [expr {$rx - 0.13}] [expr {$t0 + 0.1}] [expr {$rx + 0.13}] [expr {$t1 - 0.1}]
                    V 2 [expr {$rx - 0.14}] [expr {$t0 + 0.1}] [expr {$rx + 0.14}] [expr {$t1 - 0.1}]
                }
                set railed 1
            }
        }
    }
    tie_ring [expr {$model eq "nfet_01v8" ? "substrate" : "well"}] $rx0 $ry0 $rx1 $ry1
    if {![info exists railed] && $xc == 0} {
        # the ring reaches vss at the axis, through a stack on its lower side (a row off the
        # axis shares its ring with a railed neighbour)
        V 1 -0.4 [expr {$ry0 - 0.13}] 0.4 [expr {$ry0 + 0.13}]
        V 2 -0.4 [expr {$ry0 - 0.14}] 0.4 [expr {$ry0 + 0.14}]
        track vss -0.5 0.5 [expr {$ry0 - 0.3}] [expr {$ry0 + 0.3}]
    }
    set ::ring [list $rx0 $ry0 $rx1 $ry1]
    return [expr {$ry1 + 0.5}]
}

# the ring's width of a row of units, as mos_row draws it
proc row_width {L units} {
    set p [expr {max($L, 0.19) + 0.29}]
    set tot -0.8
    foreach u $units { set tot [expr {$tot + [lindex $u 1] * $p + 0.29 + 0.8}] }
    return [expr {$tot + 2.4}]
}

# ---- resistor rows -------------------------------------------------------------------------
proc res_dev {w} { return res_high_po_[string map {. p} [format %.2f $w]] }

# Load resistors: one stripe per unit, units {p n d} from left to right, nets half -> {T net B net};
# a dummy is shorted and hangs on its B net. Returns the row's top y.
proc res_row {w l units nets yb {btags c}} {
    set pitch [expr {$w + 0.48}]
    set nx [llength $units]
    set yc [expr {$yb + $l / 2 + 2.6}]
    put [res_dev $w] r[incr ::nunit] 0 $yc l $l nx $nx guard 0
    set x0 [expr {-($nx - 1) * $pitch / 2 - $w / 2 - 0.5}]
    set bands(T) [list [expr {$yc + $l / 2 + 0.1}] [expr {$yc + $l / 2 + 1.9}]]
    set bands(B) [list [expr {$yc - $l / 2 - 1.9}] [expr {$yc - $l / 2 - 0.1}]]
    set placed {}
    set i 0
    foreach h $units {
        set x [expr {($i - ($nx - 1) / 2.0) * $pitch}]
        set xa [expr {$x - $w / 2 + 0.15}]; set xb [expr {$x + $w / 2 - 0.15}]
        if {$h eq "d"} {
            R m1 [expr {$x - 0.5}] [expr {$yc - $l / 2 - 0.3}] [expr {$x + 0.5}] [expr {$yc + $l / 2 + 0.3}]
            set ends {B}
            set h [lindex $units [expr {$i ? $i - 1 : 1}]]
        } else {
            set ends {T B}
        }
        foreach b $ends {
            lassign $bands($b) b0 b1
            V 1 [expr {$xa + 0.05}] [expr {$b0 + 0.05}] [expr {$xb - 0.05}] [expr {$b1 - 0.05}]
            R m2 $xa $b0 $xb $b1
            lappend placed [list $b [dict get $nets $h $b] $xa $xb]
        }
        incr i
    }
    foreach b {T B} {
        set order {}
        foreach pl $placed { if {[lindex $pl 0] eq $b && [lindex $pl 1] ni $order} { lappend order [lindex $pl 1] } }
        lassign $bands($b) b0 b1
        set th [expr {[llength $order] == 1 ? $b1 - $b0 - 0.2 : ($b1 - $b0 - 0.6) / 2}]
        foreach net $order slot {0 1} {
            if {$net eq {}} continue
            set t0 [expr {$slot ? $b1 - 0.1 - $th : $b0 + 0.1}]
            set t1 [expr {$t0 + $th}]
            track $net $x0 [expr {-$x0}] $t0 $t1 [expr {$b eq "B" ? $btags : "c"}]
            foreach pl $placed {
                lassign $pl pb pn xa xb
                if {$pb eq $b && $pn eq $net} { V 2 [expr {$xa + 0.1}] [expr {$t0 + 0.06}] [expr {$xb - 0.1}] [expr {$t1 - 0.06}] }
            }
        }
    }
    return [expr {$yc + $l / 2 + 2.6}]
}

# m1 between the ends of stripes i and i + 1, above (side 1) or below (side -1) the row
proc rbridge {X i yc s side} {
    set y [expr {$yc + $side * ($s / 2 + 0.6)}]
    R m1 [expr {[lindex $X $i] - 0.125}] $y [expr {[lindex $X [expr {$i + 1}]] + 0.125}] [expr {$y + $side * 0.8}]
}

# Gate bias resistors: nested pairs, outer first, each {k s gate_p gate_n vb}: the P chain is a
# block of k stripes on the left and one on the right (P N ... N P), the N chain the two blocks
# inside it, so each pair is common-centroid. k is odd: a block enters at one end and leaves
# at the other. Links between blocks run on m2 below the row, terminals on m3 tracks above.
proc rb_row {pairs yb} {
    set w 0.35
    set pitch 0.83
    set s [lindex $pairs 0 1]
    set left {}; set right {}
    foreach pr $pairs {
        lassign $pr k
        set left [concat $left [lrepeat $k "$pr P a"] [lrepeat $k "$pr N a"]]
        set right [concat [lrepeat $k "$pr N b"] [lrepeat $k "$pr P b"] $right]
    }
    set stripes [concat [list d] $left $right [list d]]
    set nx [llength $stripes]
    set nlink [expr {2 * [llength $pairs]}]
    set yc [expr {$yb + $s / 2 + 2.7 + 0.7 * $nlink}]
    put [res_dev $w] r[incr ::nunit] 0 $yc l $s nx $nx guard 0
    set top [expr {$yc + $s / 2}]
    set bot [expr {$yc - $s / 2}]
    set X {}
    for {set i 0} {$i < $nx} {incr i} { lappend X [expr {($i - ($nx - 1) / 2.0) * $pitch}] }
    set stubs {}
    set link 0
    foreach pr $pairs {
        lassign $pr k _ gp gn vb
        foreach half {P N} gate [list $gp $gn] {
            set a [lsearch -exact $stripes "$pr $half a"]
            set b [lsearch -exact $stripes "$pr $half b"]
            for {set j 0} {$j < $k - 1} {incr j} {
                rbridge $X [expr {$a + $j}] $yc $s [expr {$j % 2 ? 1 : -1}]
                rbridge $X [expr {$b + $j}] $yc $s [expr {$j % 2 ? -1 : 1}]
            }
            set ea [expr {$a + $k - 1}]
            if {$b == $ea + 1} {
                rbridge $X $ea $yc $s -1
            } else {
                set y [expr {$bot - 2.65 - 0.7 * $link}]
                foreach i [list $ea $b] {
                    R m1 [expr {[lindex $X $i] - 0.18}] [expr {$y - 0.2}] [expr {[lindex $X $i] + 0.18}] [expr {$bot - 1.0}]
                    V 1 [expr {[lindex $X $i] - 0.13}] [expr {$y - 0.13}] [expr {[lindex $X $i] + 0.13}] [expr {$y + 0.13}]
                }
                R m2 [expr {[lindex $X $ea] - 0.18}] [expr {$y - 0.18}] [expr {[lindex $X $b] + 0.18}] [expr {$y + 0.18}]
                incr link
            }
            # P: gate on the left block, bias on the right; N: bias on the left, gate on the right
            set ends [expr {$half eq "P" ? [list $a $gate [expr {$b + $k - 1}] $vb] : [list $a $vb [expr {$b + $k - 1}] $gate]}]
            foreach {i net} $ends { lappend stubs $i $net }
        }
    }
    # dummies: shorted, on the outer pair's bias line
    foreach i [list 0 [expr {$nx - 1}]] {
        R m1 [expr {[lindex $X $i] - 0.125}] $bot [expr {[lindex $X $i] + 0.125}] $top
        lappend stubs $i [lindex $pairs 0 4]
    }
    # tracks above: per pair, the two gate nets share a height (they lie on either side of the
    # axis), the bias line has its own
    set ty [expr {$top + 2.6}]
    foreach pr $pairs {
        lassign $pr k _ gp gn vb
        foreach nets [list [list $gp $gn] [list $vb]] {
            foreach net $nets {
                set xsn {}
                foreach {i n} $stubs { if {$n eq $net} { lappend xsn [lindex $X $i] } }
                track $net [expr {[tcl::mathfunc::min {*}$xsn] - 0.3}] [expr {[tcl::mathfunc::max {*}$xsn] + 0.3}] $ty [expr {$ty + 0.5}]
                foreach x $xsn {
                    V 1 [expr {$x - 0.13}] [expr {$top + 0.3}] [expr {$x + 0.13}] [expr {$top + 1.7}]
                    R m2 [expr {$x - 0.18}] [expr {$top + 0.25}] [expr {$x + 0.18}] [expr {$ty + 0.44}]
                    V 2 [expr {$x - 0.14}] [expr {$ty + 0.06}] [expr {$x + 0.14}] [expr {$ty + 0.44}]
                }
            }
            set ty [expr {$ty + 0.9}]
        }
    }
    return [expr {$ty + 0.5}]
}

# A lone resistor as n stripes (n even, so that both ends are on top), a dummy at each side
# shorted to the end beside it. xr is the right end's stripe and yb the stripes' lower end; the
# ends come up on m2 to m3 tracks at the returned y.
proc snake {w l n xr yb left right tags} {
    set pitch [expr {$w + 0.48}]
    set s [expr {$l / $n}]
    set nx [expr {$n + 2}]
    set xc [expr {$xr - ($n - 1) * $pitch / 2}]
    set yc [expr {$yb + $s / 2}]
    put [res_dev $w] r[incr ::nunit] $xc $yc l $s nx $nx guard 0
    set X {}
    for {set i 0} {$i < $nx} {incr i} { lappend X [expr {$xc + ($i - ($nx - 1) / 2.0) * $pitch}] }
    for {set i 1} {$i < $n} {incr i} { rbridge $X $i $yc $s [expr {$i % 2 ? -1 : 1}] }
    set top [expr {$yc + $s / 2}]
    set ty [expr {$top + 2.6}]
    foreach ends [list [list 0 1 $left] [list $n [expr {$n + 1}] $right]] {
        lassign $ends a b net
        foreach i [list $a $b] {
            set x [lindex $X $i]
            if {$i in [list 0 [expr {$nx - 1}]]} { R m1 [expr {$x - 0.125}] $yb [expr {$x + 0.125}] $top }
            V 1 [expr {$x - 0.13}] [expr {$top + 0.3}] [expr {$x + 0.13}] [expr {$top + 1.7}]
            R m2 [expr {$x - 0.18}] [expr {$top + 0.25}] [expr {$x + 0.18}] [expr {$ty + 0.44}]
            V 2 [expr {$x - 0.14}] [expr {$ty + 0.06}] [expr {$x + 0.14}] [expr {$ty + 0.44}]
        }
        track $net [expr {min([lindex $X $a], [lindex $X $b]) - 0.3}] [expr {max([lindex $X $a], [lindex $X $b]) + 0.3}] \
            $ty [expr {$ty + 0.5}] $tags
    }
    return $ty
}

# ---- MIM capacitors ------------------------------------------------------------------------
# An n x n array of equal units (or the same units in one row), x0 its left edge and yb its
# lower edge, mirrored (the N half's) or not. The bottom plates are joined on m3 over the whole
# array; the top plates are joined by an m4 bar under it, over it with side "top", or not at all
# with side "none". Returns {x0 x1 bar_x0 bar_x1}.
proc mim {w l x0 yb mirror {side bottom} {one_row 0}} {
    set n [expr {int(ceil(max($w, $l) / 30.0))}]
    set uw [g [expr {$w / $n}]]; set ul [g [expr {$l / $n}]]
    set ny [expr {$one_row ? 1 : $n}]
    set nx [expr {$n * $n / $ny}]
    set W [expr {$nx * ($uw + 3.06) - 1.2}]
    set H [expr {$ny * ($ul + 1.6)}]
    put cap_mim_m3_1 c[incr ::nunit] [expr {$x0 + $W / 2}] [expr {$yb + $H / 2}] {*}[expr {$mirror ? "mirror" : ""}] \
        w $uw l $ul nx $nx ny $ny
    R m3 $x0 [expr {$yb + 0.6}] [expr {$x0 + $W}] [expr {$yb + $H - 0.6}]
    for {set c 0} {$c < $nx} {incr c} {
        # the centre of column c's plate, where its top plate comes down
        set cx [expr {$x0 + ($mirror ? 1.66 : 0.2) + $uw / 2 + $c * ($uw + 3.06)}]
        if {$side eq "top"} {
            R m4 [expr {$cx - 0.26}] [expr {$yb + $H - 1.2}] [expr {$cx + 0.26}] [expr {$yb + $H + 1.8}]
        } elseif {$side eq "bottom"} {
            R m4 [expr {$cx - 0.26}] [expr {$yb - 1.8}] [expr {$cx + 0.26}] [expr {$yb + 1.2}]
        }
        if {$c == 0} { set bx0 [expr {$cx - 0.26}] }
    }
    set bx1 [expr {$cx + 0.26}]
    if {$side eq "top"} {
        R m4 $bx0 [expr {$yb + $H + 0.4}] $bx1 [expr {$yb + $H + 1.8}]
    } elseif {$side eq "bottom"} {
        R m4 $bx0 [expr {$yb - 1.8}] $bx1 [expr {$yb - 0.4}]
    }
    return [list $x0 [expr {$x0 + $W}] $bx0 $bx1]
}

# ---- assembly ------------------------------------------------------------------------------
set nunit 0
set gap 1.5
set xmax 0

# MOS pair: F fingers a half as P N N P (split unevenly when F is odd), a dummy at each end
proc pair_units {name} {
    lassign $::size($name) W L nf count
    set F [expr {$nf * $count}]
    set a [expr {($F + 1) / 2}]; set b [expr {$F / 2}]
    return [list {d 1} [list p $a] [list n $b] [list n $a] [list p $b] {d 1}]
}
proc pair_row {name model nets yb} {
    lassign $::size($name) W L nf count
    return [mos_row $model $L [expr {double($W) / $nf}] [pair_units $name] $nets 0 $yb]
}
# Output pair with the gain step: each half's always-on (a) and switched (s) segments in two
# units each, P and N interleaved so that every segment is common-centroid with its twin and
# the part left in low gain has the whole row's centroid. Each half's source switch (w) lies
# at its end of the row, on the switched segment's source track.
proc step_row {name model nets yb} {
    lassign $::size($name) W L nf
    set a [expr {$nf / 2}]
    set s [expr {[lindex $::size(${name}S) 2] / 2}]
    set w [lindex $::size([string map {XM XS} $name]) 2]
    set units [list {d 1} [list wp $w] [list pa $a] [list ps $s] [list na $a] [list ns $s] \
                   [list ns $s] [list na $a] [list ps $s] [list pa $a] [list wn $w] {d 1}]
    return [mos_row $model $L [expr {double($W) / $nf}] $units $nets 0 $yb]
}
# resistor units: P N N P repeated for an even count, P N P N for an odd one
proc res_units {count} {
    set u [expr {$count % 2 ? [lrepeat $count p n] : [lrepeat [expr {$count / 2}] p n n p]}]
    return [concat d [join $u] d]
}
proc load_row {name tnets bnet yb {btags c}} {
    lassign $::size($name) w l count
    lassign $tnets tp tn
    return [res_row $w $l [res_units $count] [list p [list T $tp B $bnet] n [list T $tn B $bnet]] $yb $btags]
}
# gate resistor pair: k stripes a block, k odd, each stripe 30 um or less
proc rb_pair {name gp gn vb} {
    lassign $::size($name) w l
    set k 1
    while {$l / (2 * $k) > 30} { incr k 2 }
    return [list $k [expr {$l / (2 * $k)}] $gp $gn $vb]
}

# vss rail along the bottom
set half_width 200
track vss -$half_width $half_width 0 2 {c side}
# gate resistors: one row for each length, the pairs of a row nested (RB5 is drawn above C5,
# beside the M5 pair)
set rows {}
foreach {name g vb} {XRB4 g4 vb4 XRB2 g2 vb_cg XRB1 g1 vb_cs} {
    dict lappend rows [lindex $size($name) 1] [rb_pair $name ${g}p ${g}n $vb]
}
set y 3
dict for {l pairs} $rows { set y [expr {[rb_row $pairs $y] + $gap}] }

# NMOS rows, with the NMOS decoupling beside them
set ynmos $y
set y [pair_row XM1 nfet_01v8 {p {D d1p S vss G g1p} n {D d1n S vss G g1n}} $ynmos]
set y [pair_row XM3 nfet_01v8 {p {D csp S d1p G vb_casc} n {D csn S d1n G vb_casc}} [expr {$y + $gap}]]

# decoupling: count units a side of nf / 2 fingers (count * nf fingers in all, as the netlist's
# count instances), in two rows a side beside the rows of pairs, the right side mirroring the
# left. Returns the rows' outer x and their top.
proc decap_rows {name model nets yb x_in} {
    lassign $::size($name) W L nf count
    if {$nf % 2} { error "$name: nf must be even, to split it between the two sides" }
    set unf [expr {$nf / 2}]
    set p [expr {max($L, 0.19) + 0.29}]
    set y $yb
    set xout $x_in
    foreach units [list [expr {($count + 1) / 2}] [expr {$count / 2}]] {
        if {$units == 0} continue
        set tot [expr {$units * ($unf * $p + 0.29) + ($units - 1) * 0.8}]
        set xc [expr {$x_in + $tot / 2 + 1.7}]
        set row [lrepeat $units [list x $unf]]
        mos_row $model $L [expr {$W / $nf}] $row $nets -$xc $y side
        set y [expr {[mos_row $model $L [expr {$W / $nf}] $row $nets $xc $y side] + $::gap}]
        set xout [expr {max($xout, $x_in + $tot + 3.4)}]
    }
    return [list $xout $y]
}
# clear of the rows of pairs and of the channels (which reach x = 46.25). The n-wells of the RL2
# centre decoupling are on vss, with the rest of these PMOS, which keeps them in accumulation.
set x_in [expr {max($xmax, 46.25) + 3}]
lassign [decap_rows XDCN pfet_01v8 {x {D vss S vss G cmcs_dc}} $ynmos $x_in] x_side ytop

# XRZ on the axis between the decoupling rows, its cmcs_dc track on the level of their upper gate
# tracks, which it joins across the axis
set ygate -1e9
foreach t $tracks(cmcs_dc) { set ygate [expr {max($ygate, [lindex $t 2])}] }
lassign $size(XRZ) w l count
set units [concat d [lrepeat $count p] d]
set yxrz [res_row $w $l $units {p {T cmcs B cmcs_dc}} [expr {$ygate - 0.8}] side]

# the load rows' tracks run out to the side channels, so they stay above the decoupling rows
set y [expr {max($y, $ytop - $gap, $yxrz - $gap)}]

set y [load_row XRO {outp outn} cmout [expr {$y + $gap}] {c rl}]

# PMOS rows and their decoupling
set ypmos [expr {$y + $gap}]
set y [pair_row XM4 pfet_01v8 {p {D csp S vdd G g4p} n {D csn S vdd G g4n}} $ypmos]
# The step rows keep the height that 18 um (M6) and 9 um (M5) fingers gave, so that the rows
# above them and the top cell's joins stay where they were.
set y [step_row XM6 pfet_01v8 {
    wp {D vdd S s6p G gain_low_p} pa {D outp S vdd G csn} ps {D outp S s6p G csn}
    wn {D vdd S s6n G gain_low_p} na {D outn S vdd G csp} ns {D outn S s6n G csp}} [expr {$y + $gap + 1.3}]]
set y [expr {$y + 1.3}]
lassign $size(XMEN) W L nf
set y [mos_row pfet_01v8 $L [expr {double($W) / $nf}] [list [list x $nf]] {x {D cmcs S vdd G en}} 0 [expr {$y + $gap}]]
lassign [decap_rows XDCP pfet_01v8 {x {D vdd S vdd G cmout}} $ypmos [expr {max($xmax, 46.25) + 3}]] xout ytop
set x_side [expr {max($x_side, $xout)}]
set yshunt $ytop
set y [expr {max($y, $ytop - $gap)}]

set y [load_row XRL2 {csp csn} cmcs [expr {$y + $gap}] {c rl}]
set y [load_row XRL1 {cgp cgn} vdd [expr {$y + $gap}] {c rl}]
set y [pair_row XM2 nfet_01v8 {p {D cgp S inp G g2p} n {D cgn S inn G g2n}} [expr {$y + $gap}]]

# MIM row: C5, CX, C2, C4, C1 outward from the axis on each side, bottom edges at ymim.
# The bottom plate (m3) is the driving side in every pair, where its larger parasitic
# capacitance hurts least: the pins for C1 and C4, the CS output csp/csn for C2 (rather than the
# M2 gate) and the CG drain cgp/cgn for C5 (rather than the M5 gate). The top plates (m4) face
# the gates, which then see only the small plate-to-plate fringe.
# CX joins the own CG drain (top plate, beside C5) to the other half's CS output. The bottom
# plate goes on the CS output because at about 90 ohm against 240 it takes the plate's parasitic
# with less loss of bandwidth. CX is flipped against the other arrays so that its top plate
# faces C5.
set ymim [g [expr {$y + 13.5}]]
set xo 10
foreach c {XC5 XCX XC2 XC4 XC1} {
    lassign $size($c) w l
    set n [expr {int(ceil(max($w, $l) / 30.0))}]
    set W [expr {$n * ([g [expr {$w / $n}]] + 3.06) - 1.2}]
    set side [dict get {XC5 top XCX none XC2 bottom XC4 bottom XC1 bottom} $c]
    set flip [expr {$c eq "XCX"}]
    set mimp($c) [mim $w $l [expr {-$xo - $W}] $ymim $flip $side]
    set mimn($c) [mim $w $l $xo $ymim [expr {!$flip}] $side]
    set xo [expr {$xo + $W + 3}]
    set height($c) [expr {$n * ([g [expr {$l / $n}]] + 1.6)}]
}

# Above C5: the M5 pair, then RB5. g5p and g5n stay within a few um of the C5 top plates, and
# outp and outn come down between the two C5 arrays.
set y [step_row XM5 nfet_01v8 {
    wp {D vss S s5p G gain_low_b} pa {D outp S vss G g5p} ps {D outp S s5p G g5p}
    wn {D vss S s5n G gain_low_b} na {D outn S vss G g5n} ns {D outn S s5n G g5n}} [expr {$ymim + $height(XC5) + 3.65}]]
set y [expr {$y + 0.65}]
set y [rb_row [list [rb_pair XRB5 g5p g5n vb5]] [expr {$y + $gap}]]
# C1 and C4 share the pin: one bottom plate
foreach s {-1 1} {
    set a [expr {$s > 0 ? [lindex $mimn(XC4) 1] : [lindex $mimp(XC1) 1]}]
    set b [expr {$s > 0 ? [lindex $mimn(XC1) 0] : [lindex $mimp(XC4) 0]}]
    R m3 $a [expr {$ymim + 0.6}] $b [expr {$ymim + 10}]
}

# Under the MIM row: cgp rises straight to C5 (g5p leaves C5 upward); the others rise in channels near the axis
# and turn outward on m3 jogs, one height each, to m4 stubs under the plates. A bottom plate is
# reached through an m3 tongue hanging from it, a top plate through its bar.
foreach s {-1 1} h {p n} o {n p} {
    upvar 0 mim$h m
    upvar 0 mim$o other
    lassign $m(XC5) x0 x1 bx0 bx1
    set xt [expr {$s < 0 ? $x1 - 5 : $x0 + 5}]
    R m3 [expr {$xt - 0.75}] [expr {$ymim - 3.0}] [expr {$xt + 0.75}] [expr {$ymim + 1.0}]
    track cg$h [expr {$xt - 0.75}] [expr {$xt + 0.75}] [expr {$ymim - 3.0}] [expr {$ymim - 2.2}]
    set chan(cg$h) $xt
    # g5 rises from the inner end of the bar over C5
    set chan(g5$h) [expr {$s < 0 ? $bx1 - 0.5 : $bx0 + 0.5}]
    set ybar(g5$h) [expr {$ymim + $height(XC5) + 1.1}]

    # CX top plate to the CG drain: its m4 reaches across the gap to a lug of the C5 bottom plate
    set edge [expr {$s < 0 ? $x0 : $x1}]
    set yl [expr {$ymim + $height(XCX) / 2}]
    R m3 $edge [expr {$yl - 1}] [expr {$edge + $s * 1.5}] [expr {$yl + 1}]
    V 3 [expr {$edge + $s * 0.2}] [expr {$yl - 0.9}] [expr {$edge + $s * 1.4}] [expr {$yl + 0.9}]
    R m4 [expr {$edge + $s * 0.15}] [expr {$yl - 0.9}] [expr {$edge + $s * 3.9}] [expr {$yl + 0.9}]

    # CS output: one jog height out to the own C2 and across the axis, then up beside the other
    # CS channel and under C5 into the other half's CX. csn steps up one height between the
    # risers, so the two tracks run side by side only there and the rest is mirrored.
    set jlow [expr {$ymim - 6.0}]
    set jc [expr {$h eq "p" ? $jlow : $ymim - 4.5}]
    lassign $m(XC2) x0 x1
    set xa [expr {$s < 0 ? $x1 - 5 : $x0 + 5}]
    lassign $other(XCX) x0 x1
    set xe [expr {$s < 0 ? $x0 : $x1}]
    set xin [expr {$xe - $s * 1.5}]
    set xr [expr {-$s * 22.75}]
    R m3 [expr {$xa - 0.75}] [expr {$ymim - 3.0}] [expr {$xa + 0.75}] [expr {$ymim + 1.0}]
    V 3 [expr {$xa - 0.65}] [expr {$ymim - 2.94}] [expr {$xa + 0.65}] [expr {$ymim - 2.26}]
    R m4 [expr {$xa - 0.75}] $jlow [expr {$xa + 0.75}] [expr {$ymim - 2.2}]
    V 3 [expr {$xa - 0.65}] [expr {$jlow + 0.06}] [expr {$xa + 0.65}] [expr {$jlow + 0.74}]
    if {$h eq "p"} {
        track cs$h $xa $xr $jlow [expr {$jlow + 0.8}]
    } else {
        set xs [expr {$s * 24.6}]
        R m3 $xa $jlow $xs [expr {$jlow + 0.8}]
        R m3 [expr {$xs - 0.4}] $jlow [expr {$xs + 0.4}] [expr {$jc + 0.8}]
        track cs$h $xs $xr $jc [expr {$jc + 0.8}]
    }
    R m4 [expr {$xr - 0.75}] $jc [expr {$xr + 0.75}] [expr {$ymim - 1.8}]
    V 3 [expr {$xr - 0.65}] [expr {$jc + 0.06}] [expr {$xr + 0.65}] [expr {$jc + 0.74}]
    V 3 [expr {$xr - 0.65}] [expr {$ymim - 2.54}] [expr {$xr + 0.65}] [expr {$ymim - 1.86}]
    R m3 $xr [expr {$ymim - 2.6}] $xin [expr {$ymim - 1.8}]
    R m3 $xe [expr {$ymim - 2.6}] $xin [expr {$ymim + 1.0}]
    set chan(cs$h) [expr {$s * 20.5}]

    set j 2
    foreach {net c cx plate} [list g2$h XC2 33.5 top in$h XC4 36.5 bottom g4$h XC4 39.5 top g1$h XC1 42.5 top] {
        lassign $m($c) x0 x1 bx0 bx1
        set cx [expr {$s * $cx}]
        set chan($net) $cx
        set jy0 [expr {$ymim - 4.5 - 1.5 * $j}]
        set jy1 [expr {$jy0 + 0.8}]
        if {$plate eq "bottom"} {
            set xt [expr {$s < 0 ? $x1 - 5 : $x0 + 5}]
            R m3 [expr {$xt - 0.75}] [expr {$ymim - 3.0}] [expr {$xt + 0.75}] [expr {$ymim + 1.0}]
            V 3 [expr {$xt - 0.65}] [expr {$ymim - 2.94}] [expr {$xt + 0.65}] [expr {$ymim - 2.26}]
            set top [expr {$ymim - 2.2}]
            if {$net eq "in$h"} { label_at $net m3 [expr {$xt - 0.5}] [expr {$ymim - 1.5}] [expr {$xt + 0.5}] [expr {$ymim - 0.5}] }
        } else {
            set xt [expr {($bx0 + $bx1) / 2}]
            set top [expr {$ymim - 0.5}]
        }
        track $net $xt $cx $jy0 $jy1
        R m4 [expr {$xt - 0.75}] $jy0 [expr {$xt + 0.75}] $top
        V 3 [expr {$xt - 0.65}] [expr {$jy0 + 0.06}] [expr {$xt + 0.65}] [expr {$jy1 - 0.06}]
        incr j
    }
}

# ---- the shunt ---------------------------------------------------------------------------------
# Its MOS rows fill the strip between the cmout decoupling and RL1's vdd track, the sink XMS
# innermost on a strap to the RL2 centre. XCS lies above that vdd track, and the slow parts (XRBS,
# XRCG and XCC) lie under the decoupling rows.

# the tracks of a net drawn with a tag, as {x0 x1 y0 y1}, lowest first
proc tracks_of {net tag} {
    set found {}
    foreach t $::tracks($net) { if {$tag in [lindex $t 4]} { lappend found [lrange $t 0 3] } }
    return [lsort -real -index 2 $found]
}
lassign [lindex [tracks_of vdd rl] 0] - - yvdd0 yvdd1

# MOS rows from the sink outwards, each replica beside its main device. Neighbours of a kind
# share their ring, so the NMOS rings reach vss through the sink's and the PMOS wells are one.
set rx [expr {-($x_in - 4.75)}]
foreach {row model space dummies parts} {
    XMS  nfet_01v8 0   1 {XMS {D cmcs S vss G gs}}
    XMC  nfet_01v8 0   1 {XMC {D x S sense G gc}}
    XMCR nfet_01v8 0   1 {XMCR {D gr S sense G gr}}
    XMPC pfet_01v8 2.5 1 {XMPC {D gr S vdd G gp}}
    XML  pfet_01v8 0   1 {XML {D x S vdd G gp} XMPR {D gp S vdd G gp}}
    XCP  pfet_01v8 0   0 {XCP {D vdd S vdd G gp}}
    XMNR nfet_01v8 2.5 0 {XMNR {D gp S vss G vb_cg}}
} {
    set units {}
    foreach {name pins} $parts { lappend units [list $name [lindex $size($name) 2]] }
    if {$dummies} { set units [concat {{d 1}} $units {{d 1}}] }
    lassign $size($row) W L nf
    set rx [expr {$rx - $space}]
    set width [row_width $L $units]
    set xmid($row) [expr {$rx - $width / 2}]
    set top [mos_row $model $L [expr {$W / $nf}] $units $parts $xmid($row) $yshunt $row]
    if {$top > $yvdd0 + 1.1} { error "the shunt's $row row reaches RL1's vdd track" }
    set rings($row) $::ring
    set rx [expr {$rx - $width}]
}

# sink drain: a strap to the RL2 centre track, and a pad there for the sense join of the top cell
lassign [lindex [tracks_of cmcs XMS] 0] x0 x1 y0 y1
lassign [lindex [tracks_of gs XMS] 0] gx0 gx1 gy0 gy1
set xstrap [expr {-(abs($chan(csp)) + 1.5)}]
R m3 $x0 $y0 $xstrap $y1
R m3 [expr {$gx1 + 0.5}] $y1 $xstrap [expr {$yvdd0 - 1.0}]
set xgs [expr {-($x_in - 6.75)}]
set xpad [expr {$chan(g1p) - 1.2}]
R m4 [expr {$xgs + 1.1}] [expr {$y0 + 0.1}] $xpad [expr {$yvdd0 - 1.1}]
V 3 [expr {$xgs + 1.3}] [expr {$y0 + 0.2}] [expr {$xpad - 0.2}] [expr {$yvdd0 - 1.2}]

# XCS in one row above RL1's vdd track, its top plates (gs) joined over it and brought round its
# inner end to the sink gate
lassign $size(XCS) w l
set n [expr {int(ceil(max($w, $l) / 30.0))}]
set width [expr {$n * $n * ([g [expr {$w / $n}]] + 3.06) - 1.2}]
set xcs_height [expr {[g [expr {$l / $n}]] + 1.6}]
set ycs [expr {$yvdd1 + 1.2}]
if {$ycs + $xcs_height - 0.3 > $ymim - 12.3} { error "XCS reaches the tracks under the MIM row" }
lassign [mim $w $l [expr {$xgs - 1.4 - $width}] $ycs 0 top 1] - - bx0 bx1
set ycs_bar [expr {$ycs + $xcs_height + 0.4}]
R m4 [expr {$bx1 - 0.5}] $ycs_bar [expr {$xgs + 0.4}] [expr {$ycs_bar + 1.4}]
R m4 [expr {$xgs - 0.4}] [expr {$gy0 + 0.1}] [expr {$xgs + 0.4}] [expr {$ycs_bar + 1.4}]
R m4 [expr {$gx1 - 1.0}] [expr {$gy0 + 0.1}] [expr {$xgs + 0.4}] [expr {$gy1 - 0.1}]
V 3 [expr {$gx1 - 0.85}] [expr {$gy0 + 0.2}] [expr {$gx1 - 0.15}] [expr {$gy1 - 0.2}]

# x: each drain comes up on m4 to an m3 tongue under the XCS bottom plate
proc tongue {x ytrack} {
    global yvdd1 ycs
    R m3 [expr {$x - 0.4}] [expr {$yvdd1 + 0.35}] [expr {$x + 0.4}] [expr {$ycs + 1.0}]
    V 3 [expr {$x - 0.2}] [expr {$yvdd1 + 0.55}] [expr {$x + 0.2}] [expr {$yvdd1 + 0.95}]
    R m4 [expr {$x - 0.3}] [expr {$ytrack - 0.3}] [expr {$x + 0.3}] [expr {$yvdd1 + 1.05}]
    V 3 [expr {$x - 0.2}] [expr {$ytrack - 0.2}] [expr {$x + 0.2}] [expr {$ytrack + 0.2}]
}
foreach row {XMC XML} {
    lassign [lindex [tracks_of x $row] 0] x0 x1 y0 y1
    tongue [expr {$x1 - 0.5}] [expr {($y0 + $y1) / 2}]
}

# XRL beyond the outermost row: vdd from RL1's track above, x from its lower end
lassign $size(XRL) w l
set xrl [expr {([lindex $rings(XMNR) 0] - $x_side) / 2}]
set yrl [expr {$yvdd0 - 7.8}]
put [res_dev $w] r[incr nunit] $xrl $yrl l $l nx 1 guard 0
set top [expr {$yrl + $l / 2}]
set bot [expr {$yrl - $l / 2}]
V 1 [expr {$xrl - 0.13}] [expr {$top + 0.3}] [expr {$xrl + 0.13}] [expr {$top + 1.7}]
R m2 [expr {$xrl - 0.18}] [expr {$top + 0.25}] [expr {$xrl + 0.18}] [expr {$yvdd1 - 0.05}]
V 2 [expr {$xrl - 0.14}] [expr {$yvdd0 + 0.1}] [expr {$xrl + 0.14}] [expr {$yvdd1 - 0.1}]
V 1 [expr {$xrl - 0.13}] [expr {$bot - 1.7}] [expr {$xrl + 0.13}] [expr {$bot - 0.3}]
V 2 [expr {$xrl - 0.14}] [expr {$bot - 1.64}] [expr {$xrl + 0.14}] [expr {$bot - 0.36}]
tongue $xrl [expr {$bot - 1.0}]

# gp: the PMOS gates, the XMPR drain and the XMNR drain, on m3 across the ring gaps
lassign [tracks_of gp XML] drain gate
lassign $drain x0 x1 y0 y1
lassign $gate tx0 tx1 ty0 ty1
R m3 $x0 $y1 $x1 $ty0
lassign [lindex [tracks_of gp XMPC] 0] x0 x1 y0 y1
R m3 $tx1 [expr {max($y0, $ty0)}] $x0 [expr {min($y1, $ty1)}]
lassign [lindex [tracks_of gp XCP] 0] cx0 cx1 cy0 cy1
R m3 $cx1 $cy0 $tx0 $cy1
lassign [lindex [tracks_of gp XMNR] 0] x0 x1 y0 y1
set xv [expr {[lindex $rings(XCP) 0] - 1.15}]
R m3 $x1 $y0 [expr {$xv + 0.25}] $y1
R m3 [expr {$xv - 0.25}] $y0 [expr {$xv + 0.25}] $cy1
R m3 [expr {$xv - 0.25}] $cy0 $cx0 $cy1

# vdd for the PMOS rows, from RL1's track down to their source rail
lassign [lindex [tracks_of vdd XCP] 0] - - y0 y1
set x $xmid(XCP)
R m4 [expr {$x - 0.5}] [expr {$y0 + 0.1}] [expr {$x + 0.5}] [expr {$yvdd1 - 0.1}]
V 3 [expr {$x - 0.4}] [expr {$y0 + 0.2}] [expr {$x + 0.4}] [expr {$y1 - 0.2}]
V 3 [expr {$x - 0.4}] [expr {$yvdd0 + 0.2}] [expr {$x + 0.4}] [expr {$yvdd1 - 0.2}]

# sense: the two sources joined, with the port's pad over the ring between them
lassign [lindex [tracks_of sense XMC] 0] x0 x1 y0 y1
lassign [lindex [tracks_of sense XMCR] 0] rx0 rx1
R m3 $rx1 $y0 $x0 $y1
set x [lindex $rings(XMC) 0]
R m4 [expr {$x - 1.0}] [expr {$y0 + 0.1}] [expr {$x + 1.0}] [expr {$y1 - 0.1}]
V 3 [expr {$x - 0.8}] [expr {$y0 + 0.2}] [expr {$x + 0.8}] [expr {$y1 - 0.2}]
label_at sense m4 [expr {$x - 0.5}] [expr {$y0 + 0.5}] [expr {$x + 0.5}] [expr {$y1 - 0.5}]

# gr: the replica's gate and drain, the XMPC drain beside it
lassign [tracks_of gr XMCR] drain gate
lassign $drain x0 x1 y0 y1
R m3 [lindex $gate 0] $y1 [lindex $gate 1] [lindex $gate 2]
lassign [lindex [tracks_of gr XMPC] 0] px0 px1
R m3 $px1 $y0 $x0 $y1
set xgr [expr {($x0 + $x1) / 2}]
set ygr [expr {($y0 + $y1) / 2}]

# slow parts under the decoupling rows: XRBS under the sink, XRCG beside it, XCC outside them;
# the resistors in even counts of stripes of 30 um or less
lassign $size(XRBS) w l
set n 2
while {$l / $n > 30} { incr n 2 }
set xgsd [expr {$gx1 - 0.6}]
lassign [lindex [tracks_of gc XMC] 0] x0 x1 y0 y1
set xgc [expr {$x0 - 0.55}]
set ysnake 4.5
set ty [snake $w $l $n [expr {$xgsd - 0.25}] $ysnake vb_cg gs shunt]
set xrcg [expr {$xgc - 0.55}]
snake $w [lindex $size(XRCG) 1] $n $xrcg $ysnake gr gc shunt
set xleft [expr {$xrcg - ($n - 1) * ($w + 0.48)}]
lassign $size(XCC) W L nf
set units [list [list XCC $nf]]
set width [row_width $L $units]
mos_row nfet_01v8 $L [expr {$W / $nf}] $units {XCC {D vss S vss G gc}} [expr {$xleft - 4.5 - $width / 2}] 3 XCC

# gs down from the sink gate to XRBS
R m4 [expr {$xgsd - 0.4}] [expr {$ty + 0.05}] [expr {$xgsd + 0.4}] [expr {$gy1 - 0.1}]
V 3 [expr {$xgsd - 0.2}] [expr {$ty + 0.05}] [expr {$xgsd + 0.2}] [expr {$ty + 0.45}]

# vb_cg: XRBS's other end up to the line from the gate resistors
lassign [lindex [tracks_of vb_cg c] 0] - - vy0 vy1
lassign [lindex [tracks_of vb_cg shunt] 0] vx0 vx1
R m3 [expr {$vx0 + 0.3}] $ty [expr {$vx0 + 0.8}] $vy1

# gc: from XMC's gate down to XRCG and on to the XCC gate
lassign [lindex [tracks_of gc XCC] 0] cx0 cx1 cy0 cy1
R m3 $cx1 $cy0 [expr {$xgc + 0.35}] $cy1
R m4 [expr {$xgc - 0.3}] [expr {$y0 + 0.1}] [expr {$x0 + 0.8}] [expr {$y1 - 0.1}]
V 3 [expr {$x0 + 0.1}] [expr {$y0 + 0.2}] [expr {$x0 + 0.7}] [expr {$y1 - 0.2}]
R m4 [expr {$xgc - 0.3}] [expr {$cy0 + 0.1}] [expr {$xgc + 0.3}] [expr {$y1 - 0.1}]
V 3 [expr {$xgc - 0.2}] [expr {$ty + 0.05}] [expr {$xgc + 0.2}] [expr {$ty + 0.45}]
V 3 [expr {$xgc - 0.2}] [expr {$cy0 + 0.2}] [expr {$xgc + 0.2}] [expr {$cy1 - 0.2}]

# gr: down beside gc, then over to XRCG's left end
R m4 [expr {$xgr - 0.3}] [expr {$ty + 1.5}] [expr {$xgr + 0.3}] [expr {$ygr + 0.3}]
V 3 [expr {$xgr - 0.2}] [expr {$ygr - 0.2}] [expr {$xgr + 0.2}] [expr {$ygr + 0.2}]
R m4 [expr {$xleft - 0.3}] [expr {$ty + 1.5}] [expr {$xgr + 0.3}] [expr {$ty + 2.1}]
R m4 [expr {$xleft - 0.3}] [expr {$ty + 0.05}] [expr {$xleft + 0.3}] [expr {$ty + 2.1}]
V 3 [expr {$xleft - 0.2}] [expr {$ty + 0.05}] [expr {$xleft + 0.2}] [expr {$ty + 0.45}]

# ---- the gain step's switch drivers ------------------------------------------------------------
# In the N half's strip between the cmout decoupling and RL1's vdd track, which the shunt leaves
# free on that side. From the inside: the PMOS row (XINVP, XDRVP), the gain_low_a channel, the
# NMOS row (XINVN, XDRVN) with its vss out to the side channel, and the small inverter (XBUFP,
# XBUFN). Both rows list the inverter first, so each track height carries one net across the strip
# and every track can run over the other units to its channel.

# A single finger with its drain and gate tracks at given heights, since mos_row puts a finger
# of another width on other heights than the driver rows'. In a tie ring from ry0 to ry1, the
# drain leaves on an m1 stub to the left and rises on m2 to its track at ydrain, the source joins
# the ring on an m1 stub to the right, and the top gate contact rises on m2 to its track at ygate.
proc small_mos {model L W xc yc ry0 ry1 drain gate ydrain ygate tags} {
    put $model u[incr ::nunit] $xc $yc w $W l $L nf 1 guard 0
    set rx0 [expr {$xc - 1.9}]; set rx1 [expr {$xc + 1.9}]
    R m1 [expr {$xc - 1.18}] [expr {$yc - 0.2}] [expr {$xc - 0.105}] [expr {$yc + 0.2}]
    V 1 [expr {$xc - 1.13}] [expr {$yc - 0.13}] [expr {$xc - 0.87}] [expr {$yc + 0.13}]
    lassign $ydrain t0 t1
    R m2 [expr {$xc - 1.15}] [expr {$yc - 0.18}] [expr {$xc - 0.85}] [expr {$t1 - 0.05}]
    V 2 [expr {$xc - 1.14}] [expr {$t0 + 0.1}] [expr {$xc - 0.86}] [expr {$t1 - 0.1}]
    track $drain [expr {$xc - 1.3}] [expr {$xc - 0.7}] $t0 $t1 $tags
    R m1 [expr {$xc + 0.105}] [expr {$yc - 0.2}] $rx1 [expr {$yc + 0.2}]
    # both gate contacts get 0.6 um of m1, for the minimum area
    set y0 [expr {$yc + $W / 2 + 0.16}]
    R m1 [expr {$xc - 0.3}] $y0 [expr {$xc + 0.3}] [expr {$y0 + 0.5}]
    R m1 [expr {$xc - 0.3}] [expr {$yc - $W / 2 - 0.16}] [expr {$xc + 0.3}] [expr {$yc - $W / 2 - 0.39}]
    V 1 [expr {$xc - 0.25}] [expr {$y0 + 0.12}] [expr {$xc + 0.25}] [expr {$y0 + 0.38}]
    lassign $ygate t0 t1
    R m2 [expr {$xc - 0.3}] [expr {min($y0, $t0)}] [expr {$xc + 0.3}] [expr {max($y0 + 0.5, $t1)}]
    V 2 [expr {$xc - 0.2}] [expr {$t0 + 0.1}] [expr {$xc + 0.2}] [expr {$t1 - 0.1}]
    track $gate [expr {$xc - 0.4}] [expr {$xc + 0.4}] $t0 $t1 $tags
    tie_ring [expr {$model eq "nfet_01v8" ? "substrate" : "well"}] $rx0 $ry0 $rx1 $ry1
    return [list $rx0 $ry0 $rx1 $ry1]
}

set xdrv [expr {$x_in + 4}]
foreach {row model rail tags} {P pfet_01v8 vdd inv N nfet_01v8 vss {inv side}} {
    set units {}; set nets {}
    foreach {unit name drain gate} [list inverter XINV$row gain_low_b gain_low driver XDRV$row gain_low_p gain_low_a] {
        lassign $size($name) W L nf
        lappend units [list $unit $nf]
        lappend nets $unit [list D $drain S $rail G $gate]
    }
    set width [row_width $L $units]
    set top [mos_row $model $L [expr {double($W) / $nf}] $units $nets [expr {$xdrv + $width / 2}] $yshunt $tags]
    if {$top > $yvdd0 + 1.1} { error "the drivers' $row row reaches RL1's vdd track" }
    set rings($row) $::ring
    if {$row eq "P"} { set xchannel_a [expr {$xdrv + $width + 2}] }
    set xdrv [expr {$xdrv + $width + 4}]
}
lassign [lindex [tracks_of vdd inv] 0] - - y0 y1
set x [expr {([lindex $rings(P) 0] + [lindex $rings(P) 2]) / 2}]
R m4 [expr {$x - 0.5}] [expr {$y0 + 0.1}] [expr {$x + 0.5}] [expr {$yvdd1 - 0.1}]
V 3 [expr {$x - 0.4}] [expr {$y0 + 0.2}] [expr {$x + 0.4}] [expr {$y1 - 0.2}]
V 3 [expr {$x - 0.4}] [expr {$yvdd0 + 0.2}] [expr {$x + 0.4}] [expr {$yvdd1 - 0.2}]

# the small inverter on the rows' upper gate tracks (gain_low and gain_low_a), as tall as the rows
set ygate [lrange [lindex [tracks_of gain_low inv] end] 2 3]
set ydrain [lrange [lindex [tracks_of gain_low_a inv] end] 2 3]
lassign $rings(P) - ry0 - ry1
set yc [expr {($ry0 + $ry1) / 2}]
foreach {name model} {XBUFP pfet_01v8 XBUFN nfet_01v8} {
    lassign $size($name) W L
    set rings($name) [small_mos $model $L $W [expr {$xdrv + 1.9}] $yc $ry0 $ry1 gain_low_a gain_low $ydrain $ygate inv]
    set xdrv [expr {$xdrv + 6.3}]
}

# XBUFP's ring up to RL1's vdd track; XBUFN's ring onto the NMOS row's vss track, which runs over it
lassign $rings(XBUFP) x0 - x1 y
set x [expr {($x0 + $x1) / 2}]
V 1 [expr {$x - 0.4}] [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
V 2 [expr {$x - 0.4}] [expr {$y - 0.14}] [expr {$x + 0.4}] [expr {$y + 0.14}]
V 3 [expr {$x - 0.4}] [expr {$y - 0.16}] [expr {$x + 0.4}] [expr {$y + 0.16}]
R m4 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$yvdd1 - 0.1}]
V 3 [expr {$x - 0.4}] [expr {$yvdd0 + 0.2}] [expr {$x + 0.4}] [expr {$yvdd1 - 0.2}]
lassign [lindex [tracks_of vss inv] 0] - - t0 t1
foreach rx [list [lindex $rings(XBUFN) 0] [lindex $rings(XBUFN) 2]] {
    V 1 [expr {$rx - 0.13}] [expr {$t0 + 0.1}] [expr {$rx + 0.13}] [expr {$t1 - 0.1}]
    V 2 [expr {$rx - 0.14}] [expr {$t0 + 0.1}] [expr {$rx + 0.14}] [expr {$t1 - 0.1}]
}

# ---- the gain step's charge compensation -------------------------------------------------------
# XCKP and XCKN beside the M5 row, above CX, with their tops level with C5's, so that the top
# plate bar of each reaches C5's bar (g5p, g5n). The bottom plates rise on m3 to the M5 row's
# lower gain_low_b track, which on the N side already runs out to its channel between CX and C2.
lassign $size(XCK) w l
if {$w < 2 || $l < 2} { error "XCK: the kit's MIM generator draws nothing under 2 um by 2 um" }
set n [expr {int(ceil(max($w, $l) / 30.0))}]
set width [expr {$n * ([g [expr {$w / $n}]] + 3.06) - 1.2}]
set yck [expr {$ymim + $height(XC5) - $n * ([g [expr {$l / $n}]] + 1.6)}]
set ylow 1e9
foreach t [tracks_of gain_low_b c] {
    lassign $t x0 x1 y0 y1
    if {$y0 > $ymim && $y0 < $ylow} { set ylow $y0; set ytrack [list $x0 $x1 $y0 $y1] }
}
lassign $ytrack xleft - t0 t1
foreach s {-1 1} h {p n} {
    upvar 0 mim$h m
    set outer [expr {abs([lindex $m(XC5) [expr {$s < 0 ? 0 : 1}]])}]
    set x0 [expr {$s < 0 ? -($outer + 3.1 + $width) : $outer + 3.1}]
    lassign [mim $w $l $x0 $yck [expr {$s > 0}] top] - - bx0 bx1
    R m4 [expr {$s < 0 ? $bx0 : [lindex $m(XC5) 3]}] [expr {$ymim + $height(XC5) + 0.4}] \
        [expr {$s < 0 ? [lindex $m(XC5) 2] : $bx1}] [expr {$ymim + $height(XC5) + 1.8}]
    set xe [expr {$s < 0 ? $x0 : $x0 + $width}]
    R m3 $xe [expr {$yck + 0.6}] [expr {$xe - $s * 0.8}] $t1
    if {$s < 0} { R m3 $xe $t0 $xleft $t1 }
}

# ---- channels -------------------------------------------------------------------------------
channel vss 0 2
foreach s {-1 1} h {p n} {
    channel vdd [expr {$s * 4}] 2
    channel out$h [expr {$s * 7.5}] 1.5
    channel d1$h [expr {$s * 13.5}] 1.5
    channel vb_casc [expr {$s * 16.5}] 1.5
    channel cmcs [expr {$s * 24.5}] 1.5
    channel en [expr {$s * 45.5}] 1.5
    channel cg$h $chan(cg$h) 1.5
    channel g5$h $chan(g5$h) 1.5 c $ybar(g5$h)
    # both CS channels end at the upper crossing, so that each crosses the other half's track
    channel cs$h $chan(cs$h) 1.5 c [expr {$ymim - 3.7}]
    foreach net [list g2$h in$h g4$h g1$h] { channel $net $chan($net) 1.5 }
    # beside the decoupling rows
    channel vss [expr {$s * ($x_side + 1)}] 2 side
    channel cmcs_dc [expr {$s * ($x_side + 4)}] 1.5 side
    channel cmcs_dc [expr {$s * ($x_in - 4.25)}] 1.5 side
    channel vdd [expr {$s * ($x_side + 7)}] 2 {side rl}
    channel cmout [expr {$s * ($x_side + 10)}] 1.5 {side rl}
}

# the shunt's own: vss for the sink beside it, and for XCC and XMNR beside the decoupling; vb_cg
# up to XMNR
channel vss [expr {-($x_in - 7.25)}] 3 {side XMS}
channel vss [expr {-($x_side + 1)}] 2 {XCC XMNR}
channel vb_cg $xmid(XMNR) 1.5 {c XMNR}

# the gain step's lines on the N side: gain_low up from the core's lower edge to the drivers;
# gain_low_p from the drivers down to the M6 row; gain_low_a between the driver rows; gain_low_b
# up from the drivers, right under the MIM row, and up between CX and C2 to the M5 row
channel gain_low 48.5 1.5 inv 0.5
channel gain_low_p 51.5 1.5 {c inv}
channel gain_low_a $xchannel_a 1.5 inv
set yjog [expr {$ymim - 4.5}]
track gain_low_b 53.25 74.05 $yjog [expr {$yjog + 0.6}] {inv c}
channel gain_low_b 54 1.5 inv
channel gain_low_b 73.3 1.5 c

# ---- ports -----------------------------------------------------------------------------------
proc label_track {net layer} {
    lassign [lindex $::tracks($net) 0] x0 x1 y0 y1
    label_at $net $layer $x0 $y0 [expr {$x0 + 0.5}] $y1
}
label_at vss m3 -1 0.5 1 1.5
label_at gain_low m4 47.75 0.5 49.25 1.5
foreach net {vb5 vb4 vb_cg vb_cs cmout} { label_track $net m3 }
foreach net {outp outn vdd vb_casc cmcs en} {
    lassign [lindex $chans($net) 0] x y0 y1
    set y [expr {($y0 + $y1) / 2}]
    label_at $net m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

select top cell
file mkdir build/gds
gds write build/gds/lna_core.gds

# the ports' boxes for the top cell, whose joins must follow a size change in the core
set handle [open build/gds/lna_core_ports.tcl w]
foreach name [lsort [array names port_boxes]] { puts $handle [list set core_port($name) $port_boxes($name)] }
close $handle
quit -noprompt
