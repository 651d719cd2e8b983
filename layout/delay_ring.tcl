# Kosrin delay_ring layout, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/delay_ring.tcl

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
snap internal

# Drawing helpers, in um on the 5 nm grid

proc um {value} {
    return "[expr {round($value * 200.0)}]i"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc square {layer x y size} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts, with the metal longer one way for the larger end enclosure. They are painted last in each
# cell, because a wire painted over a cut replaces part of it.
set CUTS {}

proc cut {type below above size x y} {
    lappend ::CUTS [list $type $below $above $size $x $y]
}

proc flush_cuts {} {
    foreach item $::CUTS { paint_cut {*}$item }
    set ::CUTS {}
}

proc paint_cut {type below above size x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$size / 2.0}]
    set long [expr {$half + 0.045}]
    foreach layer [list $below $above] {
        if {$type eq "via1_wide"} {
            rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
        } else {
            rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
        }
    }
    if {$type eq "via3"} {
        rect metal4 [expr {$x - $half - 0.025}] [expr {$y - $long}] [expr {$x + $half + 0.025}] [expr {$y + $long}]
    }
    if {$type eq "via2"} {
        rect metal3 [expr {$x - $half - 0.025}] [expr {$y - $long}] [expr {$x + $half + 0.025}] [expr {$y + $long}]
    }
    square [expr {$type eq "via1_wide" ? "via1" : $type}] $x $y $size
}
proc via1 {x y} { cut via1 metal1 metal2 0.26 $x $y }
proc via1_wide {x y} { cut via1_wide metal1 metal2 0.26 $x $y }
proc via2 {x y} { cut via2 metal2 metal3 0.32 $x $y }
proc via3 {x y} { cut via3 metal3 metal4 0.32 $x $y }

# wires: width 0.26 on metal 1 and 2, 0.3 on metal 3 and 4
proc wire_width {layer} {
    return [expr {$layer in {metal1 metal2} ? 0.26 : 0.3}]
}

proc hwire {layer y x1 x2} {
    set half [expr {[wire_width $layer] / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {[wire_width $layer] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# metal 1 pad up to metal 3
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}

# Devices
# The generators centre a device on its origin: source and drain strips of metal 1 at a pitch of l + 0.29 um
# (0.48 um at least where gate contacts alternate), gate pads above and below the diffusion, and a
# guard ring whose metal 1 side is on the bottom for an nfet and on top for a pfet.

proc pitch {l nf} {
    set p [expr {$l + 0.29}]
    if {$nf > 1 && $l < 0.27 && $p < 0.48} { set p 0.48 }
    return $p
}

proc dev {name model w l nf cx cy} {
    global D
    set kind [string index [string range $model 14 end] 0]
    set ring [dict get {n {viagb 100} p {viagt 100} r {} c {}} $kind]
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf {*}$ring
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to "[expr {round($cx * 200.0 - ($x2 - $x1) / 2.0)}]i" "[expr {round($cy * 200.0 - ($y2 - $y1) / 2.0)}]i"
    select clear
    set D($name) [list $kind $w $l $nf [pitch $l $nf] $cx $cy]
}

# x of source or drain strip i, 0 at the left
proc col {name i} {
    global D
    lassign $D($name) kind w l nf p cx cy
    return [expr {$cx + ($i - $nf / 2.0) * $p}]
}

# centre of the gate pad of finger k on side top or bottom
proc gate {name k side} {
    global D
    lassign $D($name) kind w l nf p cx cy
    set offset [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    set x [expr {$cx + ($k + 0.5 - $nf / 2.0) * $p}]
    set y [expr {$side eq "top" ? $cy + $offset : $cy - $offset}]
    return [list $x $y]
}

proc top {name} {
    global D
    lassign $D($name) kind w l nf p cx cy
    return [expr {$cy + $w / 2.0}]
}

proc bottom {name} {
    global D
    lassign $D($name) kind w l nf p cx cy
    return [expr {$cy - $w / 2.0}]
}

# an unused gate pad, grown sideways to the minimum metal 1 area
proc pad_fill {name k side} {
    lassign [gate $name $k $side] x y
    rect metal1 [expr {$x - 0.185}] [expr {$y - 0.115}] [expr {$x + 0.185}] [expr {$y + 0.115}]
}

# a metal 3 landing big enough for the minimum area, where only cuts meet
proc pad3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
}

# a port on a pad of the top cell, as the extraction wants it
proc label_port {text layer x y} {
    square $layer $x $y 0.3
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
    port make
}

proc bounds {cell} {
    global BOUNDS
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set BOUNDS($cell) [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    select clear
}

# an instance with its origin at x y; r180 turns it about its own box
proc put {cell name x y {turn none}} {
    global BOUNDS XF
    lassign $BOUNDS($cell) bx1 by1 bx2 by2
    box 0 0 0 0
    getcell $cell
    set use [lindex [lindex [what -list] 2] 0 0]
    select cell $use
    identify $name
    move to [um [expr {$x + $bx1}]] [um [expr {$y + $by1}]]
    set XF($name) [list $x $y 1 1]
    if {$turn eq "r180"} {
        upsidedown
        sideways
        set XF($name) [list [expr {$x + $bx1 + $bx2}] [expr {$y + $by1 + $by2}] -1 -1]
    }
    if {$turn eq "mirror"} {
        sideways
        set XF($name) [list [expr {$x + $bx1 + $bx2}] $y -1 1]
    }
    select clear
}

# a point of an instance in the parent's coordinates
proc at {name u v} {
    global XF
    lassign $XF($name) x y sx sy
    return [list [expr {$x + $sx * $u}] [expr {$y + $sy * $v}]]
}
proc atx {name u} { return [lindex [at $name $u 0] 0] }

# One CML sub-stage, 10 x 15.2 um. Inputs are the metal 1 strips beside the pair (inp left, inn right),
# outputs the metal 2 drains (outn at x 1.86, outp at x 8.12).
set STAGE_W 10.0

# finger widths; nfets stand on a common bottom line, pfets hang from the vdd rail
set W_PAIR 10
set W_TAIL 11
set W_LOAD 8
set W_HOLDP 4
set W_HOLDN 2
set NFET_BOTTOM 0.8
set PAIR_Y [expr {$NFET_BOTTOM + $W_PAIR / 2.0 + 0.995}]
set TAIL_Y [expr {$NFET_BOTTOM + $W_TAIL / 2.0 + 0.995}]
set PFET_BOTTOM [expr {$NFET_BOTTOM + $W_TAIL + 1.99 + 1.1}]
set LOAD_Y [expr {$PFET_BOTTOM + $W_LOAD / 2.0 + 1.095}]
set VBN_Y [expr {$TAIL_Y + $W_TAIL / 2.0 + 0.275}]
set VBP_Y [expr {$LOAD_Y - $W_LOAD / 2.0 - 0.32}]
set VDD_Y [expr {$LOAD_Y + $W_LOAD / 2.0 + 0.83}]
set RAIL_VSS {0.3 1.125}
set BAR_VBN [list [expr {$VBN_Y - 0.115}] [expr {$VBN_Y + 0.115}]]
set BAR_VBP [list [expr {$VBP_Y - 0.115}] [expr {$VBP_Y + 0.115}]]
set RAIL_VDD [list [expr {$VDD_Y - 0.115}] [expr {$VDD_Y + 0.575}]]
set VDD_VIA [expr {$VDD_Y + 0.23}]
set TOP_EDGE [expr {$VDD_Y + 0.675}]

# pfet of width w hung from the vdd rail
proc hung {w} {
    return [expr {$::VDD_Y - $w / 2.0 - 0.83}]
}

proc buses {x1 x2} {
    global RAIL_VSS BAR_VBN BAR_VBP RAIL_VDD NWELL
    foreach bar [list $RAIL_VSS $BAR_VBN $BAR_VBP $RAIL_VDD] {
        rect metal1 $x1 [lindex $bar 0] $x2 [lindex $bar 1]
    }
}

# gate of a two-finger pair device, joined on a strip at x
proc pair_gate {name strip} {
    lassign [gate $name 0 bottom] xb yb
    lassign [gate $name 1 top] xt yt
    rect metal1 [expr {min($strip - 0.13, $xb - 0.145)}] [expr {$yb - 0.115}] [expr {max($strip + 0.13, $xb + 0.145)}] [expr {$yb + 0.115}]
    rect metal1 [expr {min($strip - 0.13, $xt - 0.145)}] [expr {$yt - 0.115}] [expr {max($strip + 0.13, $xt + 0.145)}] [expr {$yt + 0.115}]
    rect metal1 [expr {$strip - 0.13}] [expr {$yb - 0.115}] [expr {$strip + 0.13}] [expr {$yt + 0.115}]
}

# source strip to the vss rail through metal 2
proc to_vss {x ytop} {
    via1 $x $ytop
    vwire metal2 $x $ytop 0.7
    via1 $x 0.7
}

# source strip to the vdd rail through metal 2
proc to_vdd {x ybottom} {
    via1 $x $ybottom
    vwire metal2 $x $ybottom $::VDD_VIA
    via1 $x $::VDD_VIA
}

proc draw_stage {} {
    load dr_stage
    global W_PAIR W_TAIL W_LOAD PAIR_Y TAIL_Y LOAD_Y
    dev ma sky130_fd_pr__nfet_01v8 $W_PAIR 0.18 2 1.86 $PAIR_Y
    dev mt sky130_fd_pr__nfet_01v8 $W_TAIL 0.5 2 4.99 $TAIL_Y
    dev mb sky130_fd_pr__nfet_01v8 $W_PAIR 0.18 2 8.12 $PAIR_Y
    dev ln sky130_fd_pr__pfet_01v8 $W_LOAD 0.15 1 2.08 $LOAD_Y
    dev lp sky130_fd_pr__pfet_01v8 $W_LOAD 0.15 1 8.34 $LOAD_Y
    buses 0 $::STAGE_W

    # inputs
    pair_gate ma 0.33
    pair_gate mb 9.67

    # tail
    set tail_y 3.295
    foreach x [list [col ma 0] [col ma 2] [col mt 1] [col mb 0] [col mb 2]] { via1 $x $tail_y }
    hwire metal2 $tail_y [col ma 0] [col mb 2]
    to_vss [col mt 0] 2.545
    to_vss [col mt 2] 2.545

    # drains up to the loads
    foreach {pair load} {ma ln mb lp} {
        set x [col $pair 1]
        set top_via [expr {$LOAD_Y - 1.0}]
        via1 $x 4.295
        vwire metal2 $x 4.295 $top_via
        via1 $x $top_via
        to_vdd [col $load 1] [expr {$LOAD_Y + 1.0}]
        pad_fill $load 0 top
    }
    flush_cuts
}

# One delay cell, 28.8 x 15.2 um: two sub-stages, the second mirrored, and the hold devices.
# Every net leaves on a track at the cell's edge (metal 3, p at y 4.6 and n at y 5.4), and both
# sides of each differential wire are drawn to the same length, stubs included.
set CELL_W 28.8
set TRACK_P 4.6
set TRACK_N 5.4
set TRACK_SP 6.2
set TRACK_SN 7.0

proc draw_cell {} {
    global CELL_W TRACK_P TRACK_N TRACK_SP TRACK_SN
    load dr_cell
    put dr_stage first 0 0
    put dr_stage second 10.1 0 mirror
    buses 0 $CELL_W

    # first to second sub-stage
    set outp [atx first 8.12]
    set outn [atx first 1.86]
    set inp [atx second 0.33]
    set inn [atx second 9.67]
    via2 $outp $TRACK_SP
    hwire metal3 $TRACK_SP $outp $inp
    stack13 $inp $TRACK_SP
    via2 $outn $TRACK_SN
    hwire metal3 $TRACK_SN $outn [expr {$outn + ($inp - $outp)}]
    stack13 $inn $TRACK_SN

    # cell inputs and outputs
    hwire metal3 $TRACK_P 0 [atx first 0.33]
    stack13 [atx first 0.33] $TRACK_P
    hwire metal3 $TRACK_N 0 [atx first 9.67]
    stack13 [atx first 9.67] $TRACK_N
    set outp [atx second 8.12]
    set outn [atx second 1.86]
    set stub [expr {($CELL_W - $outn + [atx first 9.67]) - ($CELL_W - $outp + [atx first 0.33])}]
    via2 $outp $TRACK_P
    hwire metal3 $TRACK_P [expr {$outp - $stub}] $CELL_W
    via2 $outn $TRACK_N
    hwire metal3 $TRACK_N $outn $CELL_W

    # hold devices, active in ring cell 0 only
    global W_HOLDN W_HOLDP W_TAIL TAIL_Y NFET_BOTTOM TOP_EDGE VDD_Y
    set holdn_y [expr {$NFET_BOTTOM + $W_HOLDN / 2.0 + 0.995}]
    set holdp_y [hung $W_HOLDP]
    dev holdn sky130_fd_pr__nfet_01v8 $W_HOLDN 0.15 1 21.7 $holdn_y
    dev hold_sink sky130_fd_pr__nfet_01v8 $W_TAIL 0.5 2 24.57 $TAIL_Y
    dev holdn_dummy sky130_fd_pr__nfet_01v8 $W_HOLDN 0.15 1 27.44 $holdn_y
    dev holdp sky130_fd_pr__pfet_01v8 $W_HOLDP 0.15 1 21.7 $holdp_y
    dev holdp_dummy sky130_fd_pr__pfet_01v8 $W_HOLDP 0.15 1 27.3 $holdp_y
    set drain_via [expr {$holdp_y - 1.0}]
    set source_via [expr {$holdp_y + 0.5}]

    # holdn: outn, hold, hold_sink
    set x [col holdn 0]
    via1 $x 2.3
    vwire metal2 $x 2.3 $TRACK_N
    via2 $x $TRACK_N
    set x [col holdn 1]
    via1 $x 2.55
    vwire metal2 $x 2.55 3.6
    hwire metal2 3.6 $x [col hold_sink 1]
    via1 [col hold_sink 1] 3.6
    lassign [gate holdn 0 bottom] x y
    via1_wide $x $y
    vwire metal2 $x $y 0.1

    # hold_sink to vss
    to_vss [col hold_sink 0] 2.545
    to_vss [col hold_sink 2] 2.545

    # holdn_dummy: outp, gate and source on vss
    lassign [gate holdn_dummy 0 bottom] x y
    rect metal1 [expr {$x - 0.145}] 1.125 [expr {$x + 0.145}] [expr {$y + 0.115}]
    to_vss [col holdn_dummy 1] 2.3
    set x [col holdn_dummy 0]
    via1 $x 2.3
    vwire metal2 $x 2.3 $TRACK_P
    via2 $x $TRACK_P

    # holdp: vdd, outp, hold_n
    to_vdd [col holdp 0] $source_via
    set x [col holdp 1]
    via1 $x $drain_via
    vwire metal2 $x $drain_via $TRACK_P
    via2 $x $TRACK_P
    lassign [gate holdp 0 top] x y
    rect metal1 20.3 [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    via1 20.43 $y
    vwire metal2 20.43 $y [expr {$TOP_EDGE - 0.1}]
    pad_fill holdp 0 bottom

    # holdp_dummy: outn, gate and source on vdd
    lassign [gate holdp_dummy 0 top] x y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$VDD_Y + 0.115}]
    set x [col holdp_dummy 1]
    rect metal1 [expr {$x - 0.115}] [expr {[top holdp_dummy] - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    set x [col holdp_dummy 0]
    via1 $x $drain_via
    vwire metal2 $x $drain_via $TRACK_N
    via2 $x $TRACK_N
    pad_fill holdp_dummy 0 bottom
    pad_fill holdn 0 top
    pad_fill holdn_dummy 0 top
    flush_cuts
}

# One tap load: two gates standing for a preamplifier input. Its p gate is reached at the origin and
# its n gate at 0.8 um above it, where the tap wires of the line and the ring end.
proc draw_tapload {} {
    load dr_tapload
    dev loadn sky130_fd_pr__nfet_01v8 2.5 0.2 2 3.6 0.4
    dev loadp sky130_fd_pr__nfet_01v8 2.5 0.2 2 7.0 0.4
    pair_gate loadn 2.13
    pair_gate loadp 5.53

    # p and n wires drawn to the same length
    via2 0 0
    hwire metal3 0 0 5.53
    stack13 5.53 0
    via2 -0.8 0.8
    hwire metal3 0.8 -0.8 4.73
    stack13 2.13 0.8

    # sources, drains and rings on vss, tied by metal 2 at x 9.6 up to 3.4
    rect metal1 1.9 -1.75 9.8 -1.52
    via1 9.6 -1.635
    vwire metal2 9.6 -1.635 3.4
    foreach name {loadn loadp} {
        set right [expr {[col $name 2] + 0.9}]
        hwire metal1 0.4 [col $name 0] $right
        vwire metal1 $right 0.4 -1.635
    }
    flush_cuts
}

# The line's pre-driver, a fixed-bias pair on vbn_buf with poly loads. The inn side sits on the left, so
# that each output runs about as far to the right edge as the other, and the inputs enter on metal 3.
set PRE_W 16.6
proc draw_predriver {} {
    global PRE_W TRACK_P TRACK_N
    load dr_predriver
    dev pl sky130_fd_pr__nfet_01v8 4 0.15 2 1.86 3.795
    dev pt sky130_fd_pr__nfet_01v8 5 0.5 6 6.57 4.295
    dev pr sky130_fd_pr__nfet_01v8 4 0.15 2 11.28 3.795
    dev rl sky130_fd_pr__res_high_po_1p41 1.41 3.26 1 2.16 13.2
    dev rr sky130_fd_pr__res_high_po_1p41 1.41 3.26 1 11.58 13.2
    rect metal1 0 0.3 $PRE_W 1.125
    rect metal1 0 [lindex $::RAIL_VDD 0] $PRE_W [lindex $::RAIL_VDD 1]

    # inputs: inn on the left strip, inp on the right one
    pair_gate pl 0.33
    set right [expr {[col pr 2] + 0.99}]
    pair_gate pr $right
    via1 0.33 3.3
    hwire metal2 3.3 0 0.33
    hwire metal3 3.3 0 $right
    stack13 $right 3.3

    # tail on metal 3, so that the drains rise on metal 2 and the sources drop to vss
    set y 2.3
    foreach x [list [col pl 0] [col pl 2] [col pr 0] [col pr 2]] { stack13 $x $y }
    foreach i {1 3 5} { stack13 [col pt $i] $y }
    hwire metal3 $y [col pl 0] [col pr 2]
    foreach i {0 2 4 6} { to_vss [col pt $i] $y }

    # tail gate on vbn_buf
    lassign [gate pt 0 top] x1 y
    lassign [gate pt 5 top] x2 y
    set ::PRE_VBN_BUF_X $x2
    hwire metal1 $y $x1 $x2
    via1 $x2 $y
    vwire metal2 $x2 $y 17.5

    # loads: top head on vdd, bottom head straight above the drain
    foreach {res pair} {rl pl rr pr} {
        lassign $::D($res) kind w l nf p cx cy
        set head [expr {$l / 2.0 + 1.0}]
        vwire metal1 $cx [expr {$cy + $head}] $::VDD_VIA
        set x [col $pair 1]
        via1 $x [expr {$cy - $head}]
        via1 $x 3.795
        vwire metal2 $x 3.795 [expr {$cy - $head}]
    }

    # outputs: prep from the left drain, pren from the right one
    via2 [col pl 1] $TRACK_P
    hwire metal3 $TRACK_P [col pl 1] $PRE_W
    via2 [col pr 1] $TRACK_N
    hwire metal3 $TRACK_N [col pr 1] $PRE_W
    flush_cuts
}

# gate of a multi-finger device with alternating contacts, joined on a strip at x
proc fingers_gate {name strip} {
    global D
    lassign $D($name) kind w l nf
    foreach side {bottom top} first {0 1} {
        set far $strip
        for {set k $first} {$k < $nf} {incr k 2} {
            lassign [gate $name $k $side] x y
            set far [expr {max($far, $x + 0.145)}]
        }
        rect metal1 [expr {$strip - 0.13}] [expr {$y - 0.115}] $far [expr {$y + 0.115}]
    }
    lassign [gate $name 0 bottom] x yb
    lassign [gate $name 1 top] x yt
    rect metal1 [expr {$strip - 0.13}] [expr {$yb - 0.115}] [expr {$strip + 0.13}] [expr {$yt + 0.115}]
}

# The replica that drives vbp: two sub-stages as in the ring, the error amplifier, its compensation
# and the follower. The swing reference comes in on ref.
proc draw_replica {} {
    load dr_replica
    put dr_stage stage1 0 0
    put dr_stage stage2 10.1 0
    buses 0 20.1
    rect metal1 20.1 0.3 54.5 1.125
    rect metal1 20.1 [lindex $::RAIL_VDD 0] 41.0 [lindex $::RAIL_VDD 1]

    # both stages switched fully: inp on vdd, inn on vss
    foreach stage {stage1 stage2} {
        set x [atx $stage 0.33]
        via1 $x 7.0
        vwire metal2 $x 7.0 $::VDD_VIA
        via1 $x $::VDD_VIA
        set x [atx $stage 9.67]
        via1 $x 1.6
        vwire metal2 $x 1.6 0.7
        via1 $x 0.7
    }
    foreach {track u} {6.2 8.12 5.4 1.86} {
        via2 [atx stage1 $u] $track
        via2 [atx stage2 $u] $track
        hwire metal3 $track [atx stage1 $u] [atx stage2 $u]
    }

    # error amplifier
    # Each pair and mirror device is two single-finger halves side by side, so that both halves' drains
    # rise straight from the nfet to the pfet above it.
    set mirror_y [hung 8]
    set link_y [expr {$mirror_y - 2.985}]
    foreach half {a b} x [list 23.0 27.4] {
        dev sense_$half sky130_fd_pr__nfet_01v8 8 1 1 $x 5.795
        dev mirror_$half sky130_fd_pr__pfet_01v8_lvt 8 1 1 $x $mirror_y
    }
    foreach half {a b} x [list 31.8 36.2] {
        dev refin_$half sky130_fd_pr__nfet_01v8 8 1 1 $x 5.795
        dev mirrorout_$half sky130_fd_pr__pfet_01v8_lvt 8 1 1 $x $mirror_y
    }
    dev amptail sky130_fd_pr__nfet_01v8 4 0.5 1 39.6 3.795
    dev follow sky130_fd_pr__nfet_01v8_lvt 10 0.15 8 45.3 6.795
    dev followtail sky130_fd_pr__nfet_01v8 10 0.5 4 50.8 6.795
    dev comp_res sky130_fd_pr__res_high_po_1p41 1.41 6 1 58.6 9.6
    dev comp sky130_fd_pr__cap_mim_m3_1 16 16 1 71.25 12.0
    rect metal1 54.5 0.3 81.3 1.125
    rect metal1 41.0 [lindex $::RAIL_VDD 0] 49.0 [lindex $::RAIL_VDD 1]

    # sense on the stage outputs, to both halves' gates
    via2 [atx stage2 1.86] 5.4
    hwire metal3 5.4 [atx stage2 1.86] 27.4
    foreach half {a b} {
        lassign [gate sense_$half 0 top] x y
        via2 $x 5.4
        vwire metal2 $x 5.4 $y
        via1 $x $y
    }

    # common source
    set common [list [col sense_a 1] [col sense_b 1] [col refin_a 0] [col refin_b 0] [col amptail 0]]
    foreach x $common { via1 $x 2.5 }
    hwire metal2 2.5 [col sense_a 1] [col amptail 0]
    to_vss [col amptail 1] 2.2

    # mirror: sense drains up to the diode halves
    foreach half {a b} {
        via1 [col sense_$half 0] 5.2
        vwire metal2 [col sense_$half 0] 5.2 $link_y
        via1 [col mirror_$half 0] $link_y
    }
    hwire metal2 $link_y [col sense_a 0] [col sense_b 0]
    lassign [gate mirror_a 0 bottom] x1 y
    lassign [gate mirrorout_b 0 bottom] x2 y
    rect metal1 [expr {[col mirror_a 0] - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.355}] [expr {$y + 0.115}]
    rect metal1 [expr {[col mirror_a 0] - 0.115}] $y [expr {[col mirror_a 0] + 0.115}] [bottom mirror_a]
    foreach half {a b} {
        to_vdd [col mirror_$half 1] [expr {$mirror_y + 1.0}]
        to_vdd [col mirrorout_$half 0] [expr {$mirror_y + 1.0}]
        pad_fill mirror_$half 0 top
        pad_fill mirrorout_$half 0 top
        pad_fill sense_$half 0 bottom
        pad_fill refin_$half 0 bottom
    }
    pad_fill amptail 0 bottom

    # amp: refin and mirrorout drains, follower gate, compensation resistor
    foreach half {a b} {
        set amp [col refin_$half 1]
        via1 $amp 5.2
        via1 [col mirrorout_$half 1] $link_y
        vwire metal2 $amp 5.2 $link_y
        via2 $amp 6.6
    }
    hwire metal2 $link_y [col refin_a 1] [col refin_b 1]
    set strip [expr {[col follow 0] - 0.98}]
    fingers_gate follow $strip
    hwire metal3 6.6 [col refin_a 1] 58.9
    stack13 $strip 6.6
    lassign $::D(comp_res) kind w l nf p cx cy
    set head [expr {$l / 2.0 + 1.0}]
    via2 58.9 6.6
    vwire metal2 58.9 6.6 [expr {$cy - $head}]
    via1 58.9 [expr {$cy - $head}]

    # compensation capacitor: top plate on the resistor through metal 4, bottom plate on vss
    set top_head [expr {$cy + $head}]
    via1 58.9 $top_head
    hwire metal2 $top_head 58.9 60.3
    via2 60.3 $top_head
    via3 60.3 $top_head
    pad3 60.3 $top_head
    hwire metal4 $top_head 60.3 66.0
    hwire metal3 12.0 78.5 81.0
    via2 80.8 12.0
    vwire metal2 80.8 12.0 0.7
    via1 80.8 0.7

    # vbp: follower source and tail drain, up to the stage bars
    foreach i {1 3 5 7} { via1 [col follow $i] 3.3 }
    foreach i {1 3} { via1 [col followtail $i] 3.3 }
    hwire metal2 3.3 [col follow 1] [col followtail 3]
    foreach i {0 2 4 6 8} { to_vdd [col follow $i] 5.5 }
    foreach i {0 2 4} { to_vss [col followtail $i] 2.2 }
    set vbp_x [expr {[col follow 8] + 0.98}]
    vwire metal2 $vbp_x 3.3 $::VBP_Y
    via2 $vbp_x $::VBP_Y
    hwire metal3 $::VBP_Y 19.9 $vbp_x
    stack13 19.9 $::VBP_Y

    # vbn_buf on the follower's tail, from metal 4 above
    lassign [gate followtail 0 top] x1 y1
    lassign [gate followtail 3 top] x2 y1
    set ::REPLICA_VBN_BUF_X $x2
    hwire metal1 $y1 $x1 $x2
    via1 $x2 $y1
    vwire metal2 $x2 $y1 14.0

    # vbn on the amplifier's tail, from the stage bar
    lassign [gate amptail 0 top] x y
    via1 $x $y
    vwire metal2 $x $y $::VBN_Y
    via2 $x $::VBN_Y
    hwire metal3 $::VBN_Y 19.9 $x
    stack13 19.9 $::VBN_Y

    # swing reference in from the divider, to both halves' gates
    foreach half {a b} {
        lassign [gate refin_$half 0 top] x y
        via1 $x $y
        vwire metal2 $x $y 8.3
        via2 $x 8.3
    }
    hwire metal3 8.3 0 $x
    flush_cuts
}

# The swing reference divider: each resistor of the schematic is drawn as two halves in series,
# side by side and joined head to head.
proc draw_divider {} {
    load dr_divider
    for {set k 0} {$k < 12} {incr k} {
        dev r$k sky130_fd_pr__res_high_po_1p41 1.41 14.325 1 [expr {1.48 + $k * 3.26}] 10.02
    }
    set head [expr {14.325 / 2.0 + 1.0}]
    for {set k 0} {$k < 11} {incr k} {
        set y [expr {$k % 2 == 0 ? 10.02 - $head : 10.02 + $head}]
        hwire metal1 $y [expr {1.48 + $k * 3.26}] [expr {1.48 + ($k + 1) * 3.26}]
    }
    flush_cuts
}

# The block. The ring is folded into two rows, the lower one turned about, so that the turn and the
# crossover are as long as a hop between neighbours. The line runs above it from the pre-driver.
set PITCH 41.5
set GAP 12.7
set RING_X 14.0
set LOW_Y 7.0
set PRE_X 2.0

proc hop {from to} {
    global TRACK_P TRACK_N CELL_W
    foreach track [list $TRACK_P $TRACK_N] {
        lassign [at $from $CELL_W $track] x1 y1
        lassign [at $to 0 $track] x2 y2
        hwire metal3 $y1 $x1 $x2
    }
}

# tap wires of a cell output, up (sign 1) or down (sign -1); p runs further from the cell
proc tap {name} {
    global TRACK_P TRACK_N CELL_W TAP_RUN XF
    set sy [lindex $XF($name) 3]
    set ends {}
    foreach track [list $TRACK_P $TRACK_N] offset {1.75 0.95} {
        lassign [at $name [expr {$CELL_W + $offset}] $track] x y
        via2 $x $y
        set end [expr {$y + $sy * $TAP_RUN}]
        vwire metal2 $x $y $end
        lappend ends $x $end
    }
    return $ends
}

# a tap load at the end of a tap wire; its vss tie ends 3.4 um beyond, and the point is returned
proc tap_load {name ends} {
    global BOUNDS XF
    lassign $ends x y
    lassign $BOUNDS(dr_tapload) bx1 by1 bx2 by2
    if {[lindex $XF([lindex $name 1]) 3] > 0} {
        put dr_tapload [lindex $name 0] $x $y
        return [list [expr {$x + 9.6}] [expr {$y + 3.4}]]
    }
    put dr_tapload [lindex $name 0] [expr {$x - $bx1 - $bx2}] [expr {$y - $by1 - $by2}] r180
    return [list [expr {$x - 9.6}] [expr {$y - 3.4}]]
}

# a vss tie down to metal 4
proc tie4 {point} {
    lassign $point x y
    via2 $x $y
    via3 $x $y
    pad3 $x $y
}

# hold of a cell that never holds: hold on vss, hold_n on vdd
proc release {name} {
    via1 {*}[at $name 21.7 0.7]
    via1 {*}[at $name 20.43 $::VDD_VIA]
}

# bus bars of a row, mirrored for the turned row
proc row_bus {y sign x1 x2 bars} {
    foreach bar $bars {
        lassign $bar low high
        if {$sign > 0} {
            rect metal1 $x1 [expr {$y + $low}] $x2 [expr {$y + $high}]
        } else {
            rect metal1 $x1 [expr {$y + $::ROW_H - $high}] $x2 [expr {$y + $::ROW_H - $low}]
        }
    }
}

proc stack14 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    pad3 $x $y
}

proc draw_top {} {
    global PITCH GAP RING_X LOW_Y HIGH_Y LINE_Y PRE_X PRE_W CELL_W TRACK_P TRACK_N TAP_RUN ROW_H
    global RAIL_VSS BAR_VBN BAR_VBP RAIL_VDD VDD_VIA TOP_EDGE BOUNDS

    # rows: the turned row's box mirrors onto the upper one, the tap loads clear the rows by 3 um
    lassign $BOUNDS(dr_cell) bx1 by1 bx2 by2
    set ROW_H [expr {$by1 + $by2}]
    set HIGH_Y [expr {$LOW_Y + $ROW_H}]
    set TAP_RUN [expr {$ROW_H - $TRACK_P + 3.0}]
    set LINE_Y [expr {$HIGH_Y + $ROW_H + 5.9}]
    load delay_ring

    # ring: r0 to r3 left to right above, r4 to r7 right to left below
    for {set k 0} {$k < 4} {incr k} {
        put dr_cell ring$k [expr {$RING_X + $k * $PITCH}] $HIGH_Y
        put dr_cell ring[expr {7 - $k}] [expr {$RING_X + $k * $PITCH}] $LOW_Y r180
    }
    foreach {a b} {ring0 ring1 ring1 ring2 ring2 ring3 ring4 ring5 ring5 ring6 ring6 ring7} { hop $a $b }

    # turn from r3 to r4
    foreach track [list $TRACK_P $TRACK_N] offset {1.75 0.95} {
        lassign [at ring3 $CELL_W $track] x1 y1
        lassign [at ring4 0 $track] x2 y2
        set x [expr {$x1 + $offset}]
        hwire metal3 $y1 $x1 $x
        hwire metal3 $y2 $x2 $x
        via2 $x $y1
        via2 $x $y2
        vwire metal2 $x $y1 $y2
    }

    # crossover from r7 to r0: clkp to inn, clkn to inp
    lassign [at ring7 $CELL_W $TRACK_P] x yp
    lassign [at ring7 $CELL_W $TRACK_N] x yn
    lassign [at ring0 0 $TRACK_P] x0 y0p
    lassign [at ring0 0 $TRACK_N] x0 y0n
    foreach from [list $yp $yn] to [list $y0n $y0p] offset {1.75 0.95} {
        set xv [expr {$x - $offset}]
        hwire metal3 $from $xv $x
        hwire metal3 $to $xv $x0
        via2 $xv $from
        via2 $xv $to
        vwire metal2 $xv [expr {$from - $TAP_RUN}] $to
    }
    hwire metal3 $y0p [expr {$x - 2.55}] $x
    label_port clkp metal2 [expr {$x - 1.75}] [expr {$yp - $TAP_RUN + 0.1}]
    label_port clkn metal2 [expr {$x - 0.95}] [expr {$yn - $TAP_RUN + 0.1}]

    # ring taps and their loads
    set low_ties {}
    foreach k {0 1 2} {
        lassign [tap_load [list load_r$k ring$k] [tap ring$k]] x y
        via1 $x [expr {$LINE_Y + 0.7}]
        vwire metal2 $x $y [expr {$LINE_Y + 0.7}]
    }
    foreach k {4 5 6} {
        set point [tap_load [list load_r$k ring$k] [tap ring$k]]
        tie4 $point
        lappend low_ties [lindex $point 0]
    }
    foreach track [list $TRACK_P $TRACK_N] offset {1.75 0.95} {
        lassign [at ring3 [expr {$CELL_W + $offset}] $track] x y
        vwire metal2 $x $y [expr {$y + $TAP_RUN}]
    }
    lassign [at ring3 [expr {$CELL_W + 1.75}] $TRACK_P] x y
    put dr_tapload load_r3 $x [expr {$y + $TAP_RUN}]
    set x [expr {$x + 9.6}]
    via1 $x [expr {$LINE_Y + 0.7}]
    vwire metal2 $x [expr {$y + $TAP_RUN + 3.4}] [expr {$LINE_Y + 0.7}]

    # line: pre-driver, copy cell, six cells and the end stage
    put dr_predriver predriver $PRE_X $LINE_Y
    set line_x [expr {$PRE_X + $PRE_W + $GAP}]
    set names {copy line1 line2 line3 line4 line5 line6}
    for {set k 0} {$k < 7} {incr k} {
        put dr_cell [lindex $names $k] [expr {$line_x + $k * $PITCH}] $LINE_Y
    }
    set end_x [expr {$line_x + 7 * $PITCH}]
    put dr_stage line_end $end_x $LINE_Y
    foreach track [list $TRACK_P $TRACK_N] {
        hwire metal3 [expr {$LINE_Y + $track}] [expr {$PRE_X + $PRE_W}] $line_x
    }
    for {set k 0} {$k < 6} {incr k} { hop [lindex $names $k] [lindex $names [expr {$k + 1}]] }
    set x1 [atx line6 $CELL_W]
    foreach track [list $TRACK_P $TRACK_N] u {0.33 9.67} {
        hwire metal3 [expr {$LINE_Y + $track}] $x1 [expr {$end_x + 9.67}]
        stack13 [expr {$end_x + $u}] [expr {$LINE_Y + $track}]
    }

    # line taps: ports on copy, line2, line4 and line6, loads on the others
    foreach name {copy line2 line4 line6} index {0 1 2 3} {
        lassign [tap $name] xp yp xn yn
        label_port t${index}p metal2 $xp [expr {$yp - 0.1}]
        label_port t${index}n metal2 $xn [expr {$yn - 0.1}]
    }
    set high_ties {}
    foreach name {line1 line3 line5} {
        set point [tap_load [list load_$name $name] [tap $name]]
        tie4 $point
        lappend high_ties [lindex $point 0]
    }

    # hold: released everywhere but in ring cell 0
    foreach name {ring1 ring2 ring3 ring4 ring5 ring6 ring7 copy line1 line2 line3 line4 line5 line6} { release $name }

    # start inverter above ring cell 0, start on metal 3 and 4, start_n on metal 3
    set x0 $RING_X
    set y0 $HIGH_Y
    set inv_y [expr {$y0 + $ROW_H + 2.9}]
    dev start_p sky130_fd_pr__pfet_01v8 0.84 0.15 1 [expr {$x0 + 6.0}] $inv_y
    dev start_n sky130_fd_pr__nfet_01v8 0.42 0.15 1 [expr {$x0 + 10.0}] $inv_y
    to_vdd_at [col start_p 0] $inv_y [expr {$y0 + $VDD_VIA}]
    set ring [expr {$inv_y + 0.42 + 0.83}]
    via1 [col start_p 0] $ring
    vwire metal2 [col start_p 0] $ring $inv_y
    set x [col start_n 1]
    via1 $x $inv_y
    via1 $x [expr {$inv_y - 0.995}]
    vwire metal2 $x [expr {$inv_y - 0.995}] [expr {$LINE_Y + 0.7}]
    via1 $x [expr {$LINE_Y + 0.7}]
    foreach name {start_p start_n} {
        lassign [gate $name 0 top] x y
        rect metal1 [expr {$x - 1.6}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
        stack13 [expr {$x - 1.5}] $y
        pad_fill $name 0 bottom
    }
    set ys [lindex [gate start_p 0 top] 1]
    hwire metal3 $ys [expr {$x0 + 1.0}] [expr {$x0 + 8.5}]
    label_port start metal3 [expr {$x0 + 1.2}] $ys
    via3 [expr {$x0 + 3.0}] $ys
    hwire metal4 $ys [expr {$x0 + 3.0}] [expr {$x0 + 21.7}]
    vwire metal4 [expr {$x0 + 21.7}] $ys [expr {$y0 + 0.5}]
    via3 [expr {$x0 + 21.7}] [expr {$y0 + 0.5}]
    via2 [expr {$x0 + 21.7}] [expr {$y0 + 0.5}]
    pad3 [expr {$x0 + 21.7}] [expr {$y0 + 0.5}]
    set yn [expr {$inv_y + 1.6}]
    foreach name {start_p start_n} {
        set x [col $name [expr {$name eq "start_p" ? 1 : 0}]]
        via1 $x $inv_y
        vwire metal2 $x $inv_y $yn
    }
    via2 [col start_p 1] $yn
    hwire metal3 $yn [col start_p 1] [expr {$x0 + 20.43}]
    via2 [expr {$x0 + 20.43}] $yn
    vwire metal2 [expr {$x0 + 20.43}] $yn [expr {$y0 + $TOP_EDGE - 0.1}]
    via2 [col start_n 0] $yn

    # replica and divider right of the ring
    put dr_divider divider 172.0 [expr {$LOW_Y + 2.0}]
    put dr_replica replica 214.0 $HIGH_Y
    set head [expr {14.325 / 2.0 + 1.0}]
    set top [expr {$LOW_Y + 2.0 + 10.02 + $head}]
    set x [expr {172.0 + 1.48}]
    via1 $x $top
    vwire metal2 $x $top [expr {$HIGH_Y + $VDD_VIA}]
    via1 $x [expr {$HIGH_Y + $VDD_VIA}]
    set x [expr {172.0 + 1.48 + 11 * 3.26}]
    via1 $x $top
    vwire metal2 $x $top [expr {$HIGH_Y + 0.7}]
    via1 $x [expr {$HIGH_Y + 0.7}]
    set x [expr {172.0 + 1.48 + 1.5 * 3.26}]
    via1 $x $top
    vwire metal2 $x $top [expr {$HIGH_Y + 8.3}]
    via2 $x [expr {$HIGH_Y + 8.3}]
    hwire metal3 [expr {$HIGH_Y + 8.3}] $x 214.0

    # bus bars
    set ring_end [expr {$RING_X + 3 * $PITCH + $CELL_W}]
    row_bus $LOW_Y -1 4.0 $ring_end [list $RAIL_VSS $BAR_VBN $RAIL_VDD]
    row_bus $LOW_Y -1 8.5 $ring_end [list $BAR_VBP]
    row_bus $HIGH_Y 1 4.0 234.1 [list $BAR_VBN]
    row_bus $HIGH_Y 1 8.5 234.1 [list $BAR_VBP]
    row_bus $HIGH_Y 1 4.0 255.0 [list $RAIL_VDD]
    row_bus $HIGH_Y 1 4.0 269.0 [list $RAIL_VSS]
    row_bus $LINE_Y 1 4.0 [expr {$end_x + 10.0}] [list $RAIL_VSS $BAR_VBN $RAIL_VDD]
    row_bus $LINE_Y 1 $line_x [expr {$end_x + 10.0}] [list $BAR_VBP]

    # straps on metal 4: vss, vdd and vbn at the left for all rows, vbp at the left for the ring
    # and between line3 and line4 for the line
    foreach x {5.0 6.0 7.0} bar [list $RAIL_VSS $RAIL_VDD $BAR_VBN] name {vss vdd vbn} {
        set mid [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
        set ys [list [expr {$LOW_Y + $ROW_H - $mid}] [expr {$HIGH_Y + $mid}] [expr {$LINE_Y + $mid}]]
        foreach y $ys { stack14 $x $y }
        vwire metal4 $x [lindex $ys 0] [lindex $ys 2]
        label_port $name metal4 $x [expr {[lindex $ys 0] + 1.0}]
    }
    set low [expr {$LOW_Y + $ROW_H - $TRACK_P - $TAP_RUN - 3.4}]
    set high [expr {$LINE_Y + 4.6 + $TAP_RUN + 3.4}]
    vwire metal4 5.0 $low $high
    hwire metal4 $low 5.0 [tcl::mathfunc::max {*}$low_ties]
    hwire metal4 $high 5.0 [tcl::mathfunc::max {*}$high_ties]
    set mid [expr {([lindex $BAR_VBP 0] + [lindex $BAR_VBP 1]) / 2.0}]
    foreach x {9.0 192.0} y1 [list [expr {$LOW_Y + $ROW_H - $mid}] [expr {$HIGH_Y + $mid}]] y2 [list [expr {$HIGH_Y + $mid}] [expr {$LINE_Y + $mid}]] {
        stack14 $x $y1
        stack14 $x $y2
        vwire metal4 $x $y1 $y2
    }

    # vbn_buf from the pre-driver to the replica on metal 4
    set xp [expr {$PRE_X + $::PRE_VBN_BUF_X}]
    set yp [expr {$LINE_Y + 17.5}]
    set xr [expr {214.0 + $::REPLICA_VBN_BUF_X}]
    set yr [expr {$HIGH_Y + 14.0}]
    set yb [expr {$LINE_Y + 19.0}]
    via2 $xp $yp
    via3 $xp $yp
    pad3 $xp $yp
    vwire metal4 $xp $yp $yb
    hwire metal4 $yb $xp $xr
    vwire metal4 $xr $yb $yr
    via3 $xr $yr
    via2 $xr $yr
    pad3 $xr $yr
    label_port vbn_buf metal4 [expr {$xp + 2.0}] $yb

    # data in
    label_port inp metal3 [expr {$PRE_X + 0.2}] [expr {$LINE_Y + 3.3}]
    label_port inn metal2 [expr {$PRE_X + 0.15}] [expr {$LINE_Y + 3.3}]
    flush_cuts
}

proc to_vdd_at {x y rail} {
    via1 $x $y
    vwire metal2 $x $y $rail
    via1 $x $rail
}

# Build

if {[info exists ::env(LAYOUT_LIB_ONLY)]} { return }
if {[catch {
    foreach cell {dr_stage dr_cell dr_tapload dr_predriver dr_replica dr_divider} {
        draw_[string range $cell 3 end]
        bounds $cell
    }
    draw_top
    select top cell
    gds write $out/delay_ring.gds
    puts "delay_ring [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
} problem]} {
    puts stderr "layout failed: $problem"
    exit 1
}
quit -noprompt
