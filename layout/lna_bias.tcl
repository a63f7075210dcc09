# lna_bias layout (make layout writes build/gds/lna_bias.gds)

# ---- device sizes, named as the netlist's instances ---------------------------------------
# MOS: model, W, L, nf of one netlist instance
set size(xna)      {nfet_01v8 10   1    1}
set size(xnb)      {nfet_01v8 10   1    1}    ;# each of xnb1 to xnb4
set size(xpa)      {pfet_01v8 40   0.5  4}
set size(xpb)      {pfet_01v8 40   0.5  4}
set size(xpcs)     {pfet_01v8 80   0.5  8}
set size(xpcg)     {pfet_01v8 40   0.5  4}
set size(xpcasc)   {pfet_01v8 80   0.5  8}
set size(xcpbias)  {pfet_01v8 10   10   1}
set size(xcnbias)  {nfet_01v8 10   10   1}
set size(xinvp)    {pfet_01v8 1    0.15 1}
set size(xinvn)    {nfet_01v8 0.5  0.15 1}
set size(xoffp)    {pfet_01v8 1    0.5  1}
set size(xoffn)    {nfet_01v8 1    0.5  1}
set size(xpullcut) {pfet_01v8 0.42 0.5  1}
set size(xpullup)  {pfet_01v8 0.42 20   1}
set size(xsense)   {nfet_01v8 1    1    1}
set size(xcstart)  {pfet_01v8 2    2    1}
set size(xstart)   {nfet_01v8 2    0.5  1}
set size(xstarten) {nfet_01v8 2    0.5  1}
set size(xncs3)    {nfet_01v8 4.6  0.15 1}
set size(xncs)     {nfet_01v8 9.6  0.5  1}
set size(xncg)     {nfet_01v8 4.5  0.3  1}
set size(xncasc)   {nfet_01v8 4.6  0.15 1}
set size(xccs)     {nfet_01v8 60   20   6}
set size(xccg)     {nfet_01v8 20   20   2}
set size(xccasc)   {nfet_01v8 20   20   2}
set size(xoffcs)   {nfet_01v8 1    0.5  1}
set size(xoffcg)   {nfet_01v8 1    0.5  1}
set size(xoffcasc) {nfet_01v8 1    0.5  1}
set size(xcdec)    {nfet_01v8 150  15   10}   ;# each of xcdec1 to xcdec6
# res_high_po: w, l, and the stripes it is drawn as, in series (xrdec: its parallel instances)
set size(xrbias)   {1.41 6.4 1}
set size(xrcasc)   {1.41 16  1}
set size(xrcs)     {0.35 100 8}
set size(xrdec)    {5.73 0.52 10}

# PMOS mirror on pbias: pairs of 10 um fingers sharing a drain, mirror-symmetric about the
# centre, so every device's centroid is the array's
set mirror_pairs {xpcasc xpcs xpcg xpa xpb xpcs xpcasc xpcasc xpcs xpb xpa xpcg xpcs xpcasc}
set mirror_drain {xpa nbias xpb pbias xpcs cs_replica xpcg vb_cg xpcasc vb_casc}

# ---- helpers --------------------------------------------------------------------------------
cellname rename (UNNAMED) lna_bias
snap internal
source layout/draw.tcl
proc via1_at {x y} { V 1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2_at {x y} { V 2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
# via1 on a source or drain stripe, its extra enclosure along the stripe so that stripes
# 0.44 um apart keep their m1 spacing
proc via1_stripe {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    paint m2
}

proc res_dev {w} { return res_high_po_[string map {. p} [format %.2f $w]] }

# ---- rows and their channels ------------------------------------------------------------------
# Every terminal ends in a pin (m2 under a via2) inside its row. An m3 stub rises from each
# pin to its net's m2 lane in the channel above the row, so no two stubs of a row may be
# closer than 0.8 um. Lanes of nets that span rows meet m3 trunks in the corridor on the left.
proc slot {pref lo hi} {
    global slots row
    for {set i 0} {$i <= 2000} {incr i} {
        foreach s {1 -1} {
            set x [g [expr {$pref + $s * $i * 0.05}]]
            if {$x < $lo - 1e-6 || $x > $hi + 1e-6} continue
            set free 1
            foreach u $slots($row) { if {abs($x - $u) < 0.8 - 1e-6} { set free 0; break } }
            if {$free} { lappend slots($row) $x; return $x }
        }
    }
    error "no stub position left in row $row between $lo and $hi"
}
proc pin {net x y} {
    global pins row
    via2_at $x $y
    lappend pins($row) [list $net $x $y]
}

# h: the row's largest half height, to the ends of the resistor heads or the MOS stripes
proc row_begin {name h} {
    global row yc ycur rowtop pins slots
    set row $name
    set pins($row) {}
    set slots($row) {}
    set yc [g [expr {$ycur + 2.5 + $h}]]
    set rowtop [expr {$yc + $h}]
}
proc row_end {} {
    global row ycur rowtop pins lanes
    set base [expr {$rowtop + 0.8}]
    set nets {}
    foreach p $pins($row) { if {[lindex $p 0] ni $nets} { lappend nets [lindex $p 0] } }
    set k 0
    foreach net $nets {
        set y [g [expr {$base + 0.25 + 0.9 * $k}]]
        set xs {}
        foreach p $pins($row) {
            lassign $p n x py
            if {$n ne $net} continue
            R m3 [expr {$x - 0.19}] [expr {$py - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
            via2_at $x $y
            lappend xs $x
        }
        lappend lanes [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        incr k
    }
    set ycur [expr {$base + 0.9 * $k + 0.3}]
}

# ---- MOS clusters ------------------------------------------------------------------------------
# Units left to right from x0, each {size_key stripe_nets gate_nets}: nf + 1 stripe nets from
# the left, and one gate net or nf of them. A gate net tieL or tieR ties that finger to the
# stripe on its left or right (array dummies); stripe nets "dummy" short a whole unit to the
# ring. Mode band joins each net's stripes on one m2 band across the cluster; mode pad gives
# each stripe of a one-finger unit its own pin beside it, for units too narrow for bands.
# A tie ring (substrate, or n-well for PMOS) surrounds the cluster. Returns the ring's right x.
proc mos_cluster {mode x0 units {gap 1.5}} {
    global size yc rowtop
    set x $x0
    set stripes {}
    set fingers {}
    set dummies {}
    set hc 0
    set n 0
    foreach u $units {
        lassign $u key snets gnets
        lassign $size($key) model W L nf
        set wf [expr {double($W) / $nf}]
        set p [expr {$L + 0.29}]
        set dw [expr {$nf * $p + 0.29}]
        set xu [expr {$x + $dw / 2}]
        set top [expr {$yc + $wf / 2}]
        set bot [expr {$yc - $wf / 2}]
        set pad [expr {$model eq "pfet_01v8" ? 0.435 : 0.39}]
        put $model ${key}_[incr ::nunit] $xu $yc w $wf l $L nf $nf guard 0
        set hc [expr {max($hc, $wf / 2)}]
        set xs0 [expr {$xu - $nf * $p / 2}]
        set xsn [expr {$xu + $nf * $p / 2}]
        if {$snets eq "dummy"} {
            # gate, drain and source shorted, and barred to the ring at mid height
            R m1 [expr {$xs0 - 0.115}] [expr {$top - 0.3}] [expr {$xsn + 0.115}] [expr {$top + $pad}]
            R m1 [expr {$xs0 - 0.115}] [expr {$bot + 0.3}] [expr {$xsn + 0.115}] [expr {$bot - $pad}]
            lappend dummies [expr {$n == 0 ? $xs0 : $xsn}]
        } else {
            if {[llength $snets] != $nf + 1} { error "$key: $nf fingers need [expr {$nf + 1}] stripe nets" }
            if {[llength $gnets] == 1} { set gnets [lrepeat $nf $gnets] }
            for {set j 0} {$j <= $nf} {incr j} {
                lappend stripes [list [expr {$xs0 + $j * $p}] [lindex $snets $j] $top $bot $n]
            }
            for {set k 0} {$k < $nf} {incr k} {
                set xf [expr {$xs0 + ($k + 0.5) * $p}]
                set ph [expr {max(($L - 0.04) / 2, 0.145)}]
                set gnet [lindex $gnets $k]
                if {$gnet in {tieL tieR}} {
                    # the outer stripe rises to the finger's top gate contact
                    set xt [expr {$gnet eq "tieL" ? $xf - $p / 2 : $xf + $p / 2}]
                    R m1 [expr {$xt - 0.115}] [expr {$top - 0.1}] [expr {$xt + 0.115}] [expr {$top + $pad}]
                    R m1 [expr {min($xt - 0.115, $xf - $ph)}] [expr {$top + $pad - 0.23}] \
                        [expr {max($xt + 0.115, $xf + $ph)}] [expr {$top + $pad}]
                }
                if {$L < 0.4} {
                    # the bottom gate contact alone is under the m1 minimum area
                    R m1 [expr {$xf - 0.3}] [expr {$bot - $pad}] [expr {$xf + 0.3}] [expr {$bot - $pad + 0.23}]
                }
                lappend fingers [list $xf $gnet $top $ph]
            }
        }
        set x [expr {$x + $dw + $gap}]
        incr n
    }
    set x1 [expr {$x - $gap}]
    set rx0 [expr {$x0 - 1.5}]
    set rx1 [expr {$x1 + 1.5}]
    set ry0 [expr {$yc - $hc - 1.3}]
    set ry1 [expr {$yc + $hc + 1.5}]
    set ring [expr {$model eq "pfet_01v8" ? "vdd" : "vss"}]
    foreach xd $dummies {
        set xr [expr {$xd < ($x0 + $x1) / 2 ? $rx0 : $rx1}]
        R m1 [expr {min($xd, $xr)}] [expr {$yc - 0.5}] [expr {max($xd, $xr)}] [expr {$yc + 0.5}]
    }

    # gates: one m1 strap over the top contacts of each run of neighbouring fingers on one net
    set run {}
    foreach f [concat [lsort -real -index 0 $fingers] [list {0 end 0 0}]] {
        lassign $f xf gnet top
        if {$run ne {}} {
            lassign [lindex $run 0] xa net0 top0 ph0
            if {$gnet ne $net0 || abs($top - $top0) > 1e-6} {
                lassign [lindex $run end] xb - - ph1
                if {$net0 ni {tieL tieR}} {
                    set xa [expr {$xa - $ph0}]; set xb [expr {$xb + $ph1}]
                    set px [slot [expr {($xa + $xb) / 2}] [expr {$xa - 0.8}] [expr {$xb + 0.8}]]
                    set ys [expr {$top0 + 0.16}]
                    R m1 [expr {min($xa, $px - 0.3)}] $ys [expr {max($xb, $px + 0.3)}] [expr {$ys + 0.5}]
                    via1_at $px [expr {$ys + 0.25}]
                    pin $net0 $px [expr {$ys + 0.25}]
                }
                set run {}
            }
        }
        lappend run $f
    }

    # sources and drains
    if {$mode eq "band"} {
        set nets {}
        foreach s $stripes { if {[lindex $s 1] ni $nets} { lappend nets [lindex $s 1] } }
        set bands {}
        foreach net $nets {
            set xa 1e9; set xb -1e9; set ylo -1e9; set yhi 1e9
            foreach s $stripes {
                lassign $s xs sn st sb
                if {$sn ne $net} continue
                set xa [expr {min($xa, $xs)}]; set xb [expr {max($xb, $xs)}]
                set ylo [expr {max($ylo, $sb + 0.25)}]; set yhi [expr {min($yhi, $st - 0.25)}]
            }
            set y {}
            for {set yy $yhi} {$yy >= $ylo - 1e-6} {set yy [expr {$yy - 0.05}]} {
                set ok 1
                foreach b $bands {
                    lassign $b ba bb by
                    if {$xa - 1.2 < $bb + 1.2 && $ba - 1.2 < $xb + 1.2 && abs($yy - $by) < 0.8} { set ok 0; break }
                }
                if {$ok} { set y [g $yy]; break }
            }
            if {$y eq {}} { error "no room for a band of $net" }
            lappend bands [list $xa $xb $y]
            foreach s $stripes { if {[lindex $s 1] eq $net} { via1_stripe [lindex $s 0] $y } }
            set px [slot [expr {($xa + $xb) / 2}] [expr {$xa - 1.2}] [expr {$xb + 1.2}]]
            R m2 [expr {min($xa, $px) - 0.2}] [expr {$y - 0.2}] [expr {max($xb, $px) + 0.2}] [expr {$y + 0.2}]
            pin $net $px $y
        }
    } else {
        foreach {left right} $stripes {
            lassign $left xl nl
            lassign $right xr nr
            via1_stripe $xl $yc
            via1_stripe $xr $yc
            set pl [slot [expr {$xl - 0.6}] [expr {$xl - 1.2}] $xl]
            set pr [slot [expr {$xr + 0.6}] $xr [expr {$xr + 1.2}]]
            R m2 [expr {$pl - 0.19}] [expr {$yc - 0.19}] [expr {$xl + 0.13}] [expr {$yc + 0.19}]
            R m2 [expr {$xr - 0.13}] [expr {$yc - 0.19}] [expr {$pr + 0.19}] [expr {$yc + 0.19}]
            pin $nl $pl $yc
            pin $nr $pr $yc
        }
    }

    # tie ring, and its pin on the upper side
    tie_ring [expr {$ring eq "vss" ? "substrate" : "well"}] $rx0 $ry0 $rx1 $ry1
    set px [slot [expr {($rx0 + $rx1) / 2}] [expr {$rx0 + 0.5}] [expr {$rx1 - 0.5}]]
    via1_at $px $ry1
    pin $ring $px $ry1
    set rowtop [expr {max($rowtop, $ry1 + 0.25)}]
    return [expr {$rx1 + 0.25}]
}

# ---- resistors ----------------------------------------------------------------------------
# Stripes of a res_high_po instance side by side from x0, each a head of about 2 um at either
# end. Returns the x of the right edge.
proc res_stripes {key x0 l nx} {
    global yc
    lassign $::size($key) w
    set pitch [expr {$w + 0.48}]
    set xc [expr {$x0 + (($nx - 1) * $pitch + $w) / 2}]
    put [res_dev $w] ${key}_[incr ::nunit] $xc $yc l $l nx $nx guard 0
    set xs {}
    for {set i 0} {$i < $nx} {incr i} { lappend xs [expr {$xc + ($i - ($nx - 1) / 2.0) * $pitch}] }
    return $xs
}
proc head_y {l side} { return [expr {$::yc + $side * ($l / 2 + 1.0)}] }

# in series, from net_a at the lower head of the first stripe to net_b at the last one
proc res_series {key x0 net_a net_b} {
    lassign $::size($key) w l nx
    set ls [g [expr {double($l) / $nx}]]
    set xs [res_stripes $key $x0 $ls $nx]
    set hw [expr {$w / 2 - 0.05}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set side [expr {$i % 2 ? -1 : 1}]
        set y [head_y $ls $side]
        R m1 [expr {[lindex $xs $i] - $hw}] [expr {$y - 0.5}] [expr {[lindex $xs [expr {$i + 1}]] + $hw}] [expr {$y + 0.5}]
    }
    set xa [lindex $xs 0]
    set xb [lindex $xs end]
    foreach {x net side lo hi} [list $xa $net_a -1 [expr {$xa - 1.2}] $xa \
                                    $xb $net_b [expr {$nx % 2 ? 1 : -1}] $xb [expr {$xb + 1.2}]] {
        set y [head_y $ls $side]
        via1_at $x $y
        set px [slot [expr {($lo + $hi) / 2}] $lo $hi]
        R m2 [expr {min($x, $px) - 0.19}] [expr {$y - 0.19}] [expr {max($x, $px) + 0.19}] [expr {$y + 0.19}]
        pin $net $px $y
    }
    set ::rowtop [expr {max($::rowtop, $::yc + $ls / 2 + 2.1)}]
    return [expr {$xb + $w / 2}]
}

# in parallel, upper heads on net_top and lower heads on net_bottom
proc res_parallel {key x0 net_top net_bottom} {
    lassign $::size($key) w l nx
    set xs [res_stripes $key $x0 $l $nx]
    foreach net [list $net_top $net_bottom] side {1 -1} {
        set y [head_y $l $side]
        foreach x $xs { V 1 [expr {$x - $w / 2 + 0.3}] [expr {$y - 0.13}] [expr {$x + $w / 2 - 0.3}] [expr {$y + 0.13}] }
        set xa [expr {[lindex $xs 0] - $w / 2 + 0.3}]
        set xb [expr {[lindex $xs end] + $w / 2 - 0.3}]
        R m2 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
        pin $net [slot [expr {($xa + $xb) / 2}] $xa $xb] $y
    }
    set ::rowtop [expr {max($::rowtop, $::yc + $l / 2 + 2.1)}]
    return [expr {[lindex $xs end] + $w / 2}]
}

# ---- placement -------------------------------------------------------------------------------
set nunit 0
set ycur 0
set lanes {}
# vdd strap, then the trunk corridor, then the devices
set strap 5
set corridor [list 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5]
set xdev 17

# damped decoupling: MOS capacitors, two to a row, every finger within the tap distance
lassign $size(xcdec) model W L nf
set dec [list xcdec [lrepeat [expr {$nf + 1}] vss] decap]
foreach name {decap1 decap2 decap3} {
    row_begin $name [expr {double($W) / $nf / 2}]
    set xright [mos_cluster band $xdev [list $dec $dec] 2.0]
    row_end
}

# bias-line capacitors and the series resistors of the decoupling
row_begin capacitors 5
set x [mos_cluster band $xdev {
    {xccs    {vss vss vss vss vss vss vss} vb_cs}
    {xccg    {vss vss vss} vb_cg}
    {xccasc  {vss vss vss} vb_casc}
    {xcnbias {vss vss} nbias}
} 2.0]
res_parallel xrdec [expr {$x + 4}] vdd decap
row_end

# bias core, replicas, start-up and enable
set ls_max 0
foreach key {xrbias xrcasc xrcs} {
    lassign $size($key) w l nx
    set ls_max [expr {max($ls_max, double($l) / $nx)}]
}
row_begin core [expr {max(5.0, $ls_max / 2 + 2.1)}]

# constant-gm pair, 1:4 common-centroid with a dummy at each end
set x [mos_cluster band $xdev {
    {xna dummy {}}
    {xnb {pbias degen} nbias}
    {xnb {pbias degen} nbias}
    {xna {nbias vss} nbias}
    {xnb {degen pbias} nbias}
    {xnb {degen pbias} nbias}
    {xna dummy {}}
} 1.2]
set x [res_series xrbias [expr {$x + 2.5}] vss degen]
set x [res_series xrcasc [expr {$x + 2.5}] vss casc_source]
set x [res_series xrcs [expr {$x + 2.5}] cs_replica vb_cs]

# NMOS replicas of M2, M3 and M1, beside the mirror array
set x [mos_cluster band [expr {$x + 4}] {
    {xncg   {vb_cg vss} vb_cg}
    {xncasc {vb_casc casc_source} vb_casc}
    {xncs3  {cs_replica cs_tail} vb_casc}
    {xncs   {cs_tail vss} cs_replica}
} 2.5]

# PMOS mirror array: one diffusion, a dummy finger at each end
lassign $size(xpa) model W L nf
set finger [expr {double($W) / $nf}]
foreach dev [dict keys $mirror_drain] {
    lassign $size($dev) model W L2 nf
    if {2 * [llength [lsearch -all $mirror_pairs $dev]] != $nf} { error "$dev: mirror_pairs does not hold its $nf fingers" }
    if {double($W) / $nf != $finger || $L2 != $L} { error "$dev: the mirror array needs one finger size" }
}
set snets {vdd vdd}
foreach dev $mirror_pairs { lappend snets [dict get $mirror_drain $dev] vdd }
lappend snets vdd
set nf [expr {[llength $snets] - 1}]
set size(xpmirror) [list pfet_01v8 [expr {$finger * $nf}] $L $nf]
set gnets [concat tieL [lrepeat [expr {$nf - 2}] pbias] tieR]
set x [mos_cluster band [expr {$x + 4}] [list [list xpmirror $snets $gnets]]]

# PMOS capacitors, then the small PMOS and NMOS
set x [mos_cluster band [expr {$x + 4}] {
    {xcpbias {vdd vdd} pbias}
    {xcstart {vdd vdd} start_gate}
}]
set x [mos_cluster pad [expr {$x + 4}] {
    {xinvp    {en_b vdd} en}
    {xoffp    {pbias vdd} en}
    {xpullcut {pullup vdd} vb_casc}
    {xpullup  {start_gate pullup} nbias}
} 3.0]
set x [mos_cluster pad [expr {$x + 4}] {
    {xinvn    {en_b vss} en}
    {xstarten {start_tail vss} en}
    {xstart   {pbias start_tail} start_gate}
    {xsense   {start_gate vss} nbias}
    {xoffn    {nbias vss} en_b}
    {xoffcs   {vb_cs vss} en_b}
    {xoffcg   {vb_cg vss} en_b}
    {xoffcasc {vb_casc vss} en_b}
} 3.0]
row_end

# ---- lanes, trunks, straps and ports ------------------------------------------------------
# the bias lines and en leave the corridor on lanes of their own along the top, and meet the
# upper edge near its middle, where the core's bias inputs will be
set ports {en vb_cg vb_cs vb_casc}
set xright [g [expr {max($xright, $x) + 3}]]
set xmid [g [expr {($xright + $strap) / 2}]]
foreach net $ports k {0 1 2 3} {
    set port_y($net) [g [expr {$ycur + 0.25 + 0.9 * $k}]]
    set port_x($net) [g [expr {$xmid + 2.0 * ($k - 1.5)}]]
}
set ytop [g [expr {$ycur + 0.9 * [llength $ports] + 1.5}]]

set trunks {}
foreach net $ports { dict set trunks $net [list $port_y($net)] }
foreach lane $lanes {
    lassign $lane net y
    if {$net in {vdd vss}} continue
    dict lappend trunks $net $y
}
set i 0
foreach net [dict keys $trunks] {
    if {[llength [dict get $trunks $net]] < 2} { dict unset trunks $net; continue }
    if {$i >= [llength $corridor]} { error "the corridor has no room for the trunk of $net" }
    set trunk_x($net) [lindex $corridor $i]
    incr i
}
foreach net $ports { lappend lanes [list $net $port_y($net) $port_x($net) $port_x($net)] }
foreach lane $lanes {
    lassign $lane net y xa xb
    if {$net eq "vdd"} { set xa [expr {$strap / 2.0}] }
    if {$net eq "vss"} { set xb [expr {$xright + $strap / 2.0}] }
    if {[info exists trunk_x($net)]} { set xa [expr {min($xa, $trunk_x($net))}] }
    R m2 [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
    if {$net in {vdd vss} || [info exists trunk_x($net)]} { via2_at $xa $y }
    if {$net eq "vss"} { via2_at $xb $y }
}
foreach net [array names trunk_x] {
    set ys [dict get $trunks $net]
    R m3 [expr {$trunk_x($net) - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$trunk_x($net) + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}
foreach net $ports {
    via2_at $port_x($net) $port_y($net)
    R m3 [expr {$port_x($net) - 0.25}] [expr {$port_y($net) - 0.25}] [expr {$port_x($net) + 0.25}] $ytop
    label_at $net m3 [expr {$port_x($net) - 0.25}] [expr {$ytop - 0.5}] [expr {$port_x($net) + 0.25}] $ytop
}

# supply straps along the left and right edges
R m3 0 0 $strap $ytop
R m3 $xright 0 [expr {$xright + $strap}] $ytop
label_at vdd m3 0 0 $strap $ytop
label_at vss m3 $xright 0 [expr {$xright + $strap}] $ytop
puts "lna_bias: [expr {$xright + $strap}] um by $ytop um"
foreach net $ports { puts "port $net: m3 at x = $port_x($net), y = $ytop" }

select top cell
file mkdir build/gds
gds write build/gds/lna_bias.gds
quit -noprompt
