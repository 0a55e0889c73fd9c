# mentank comparator layout

# Device sizes from cells/comparator.sch: w (um), l (um), fingers. Every device is one finger
# but the input pair, whose two 8 um fingers share the middle stripe.
set size(pair) {16 0.5 2}           ;# M2 M3
set size(latch_n) {16 0.26 1}       ;# M4 M5
set size(latch_p) {8 0.26 1}        ;# M6 M7
set size(precharge) {1 0.13 1}      ;# M8 to M11
set size(tail) {4 0.13 1}           ;# M1 M12
set size(hold) {0.5 0.13 1}         ;# M13 M14
# clock load MIM C1, w l (um)
set mim_load {1.2 1.2}

# Standard cells left to right: instance, cell. The buffers x5 and x6, whose inputs are the
# latch nodes, sit either side of a gap on the axis with x6 flipped, so that both latch nets are
# mirror images and their risers clear the latch's own. The gap holds rails and well only,
# because the kit's filler cells carry floating poly, which the extraction with wire resistance
# leaves as a floating net that stalled the transient.
set row_cells {x1 and2_1 x7 inv_1 x9 and2_1 x8 dfrbp_1 x5 buf_1 gap gap x6 buf_1 x10 dfrbp_1
    x2 nand3_1 x3 nand3_1}
set flipped {x6}
set cell_width(and2_1) 2.4
set cell_width(inv_1) 1.44
set cell_width(dfrbp_1) 13.92
set cell_width(buf_1) 1.92
set cell_width(nand3_1) 2.4
set cell_width(gap) 1.92
# Via1 spots on the kit's Metal1 pins, from the cell origin, on a 10 nm grid so that each cut
# keeps its full size
set pin_spot(and2_1,A) {0.44 0.68}
set pin_spot(and2_1,B) {0.97 1.65}
set pin_spot(and2_1,X) {2.02 2.65}
set pin_spot(inv_1,A) {0.47 1.69}
set pin_spot(inv_1,Y) {0.97 2.6}
set pin_spot(dfrbp_1,D) {0.43 1.48}
set pin_spot(dfrbp_1,RESET_B) {2.45 1.74}
set pin_spot(dfrbp_1,CLK) {6.72 1.68}
set pin_spot(dfrbp_1,Q) {13.35 2.6}
set pin_spot(dfrbp_1,VDD) {0.35 3.0}
set pin_spot(buf_1,A) {0.48 2.1}
set pin_spot(buf_1,X) {1.45 2.6}
set pin_spot(nand3_1,A) {1.95 1.7}
set pin_spot(nand3_1,B) {1.03 1.7}
set pin_spot(nand3_1,C) {0.47 1.7}
set pin_spot(nand3_1,Y) {1.92 2.9}
set pin_spot(nand3_1,VDD) {0.41 3.0}
# Pin nets: instance pin net riser layer. The nand3 A inputs rise on Metal3, because the
# output's riser leaves from the same column higher up.
set pins {
    x1 A clk metal2  x1 B arm metal2  x1 X clk_arm metal2
    x7 A clk_arm metal2  x7 Y clk_arm_b metal2
    x8 CLK clk_arm_b metal2  x8 RESET_B arm metal2  x8 Q clk_first metal2
    x10 D clk_first metal2  x10 CLK clk_arm_b metal2  x10 RESET_B arm metal2  x10 Q clk_enable metal2
    x9 A clk_arm metal2  x9 B clk_enable metal2  x9 X clk_latch metal2
    x5 A set_b metal2  x5 X set_b_out metal2
    x6 A reset_b metal2  x6 X reset_b_out metal2
    x2 A set_b_out metal3  x2 B det_b metal2  x2 Y det metal2
    x3 A reset_b_out metal3  x3 B det metal2  x3 C arm metal2  x3 Y det_b metal2
}
# Channel nets in packing order. The latch nets come down from above and take the top tracks,
# so that their risers cross no other net's track, each between two vss shield tracks.
# clk_latch stays out of the latch nets' span: with it beside reset_b alone, the extracted
# latch read 20 mV inputs of one polarity wrong, from about 2 fF more clock coupling on one side.
set channel_nets {set_b_out reset_b_out clk_latch clk arm clk_arm clk_arm_b clk_first clk_enable det det_b}
set top_nets {shield set_b shield reset_b shield}
set channel_tracks 12

# Drawing helpers
units microns
snap internal
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load comparator
set grid 0.005

proc q {v} { return [expr {round($v / $::grid) * $::grid}] }

# The right half is drawn by the same calls as the left with flip set to -1
set flip 1
proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$::flip * $x1}]; set x2 [expr {$::flip * $x2}]
    set a [q [expr {min($x1, $x2)}]]; set b [q [expr {min($y1, $y2)}]]
    set c [q [expr {max($x1, $x2)}]]; set d [q [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# Register a vertical wire and stop on a clash with another net on the same layer
set verticals {}
proc claim {layer net x y1 y2} {
    set x [expr {$::flip * $x}]
    set x1 [expr {$x - 0.13}]; set x2 [expr {$x + 0.13}]
    foreach v $::verticals {
        lassign $v l n a b c d
        if {$l ne $layer || $n eq $net} continue
        if {$x1 < $b + 0.22 && $a < $x2 + 0.22 && $y1 < $d + 0.22 && $c < $y2 + 0.22} {
            error "$layer clash: $net at x $x y $y1..$y2 against $n at x $a..$b y $c..$d"
        }
    }
    lappend ::verticals [list $layer $net $x1 $x2 $y1 $y2]
}

# Terminals on the channel: net, x, y, riser layer
set terminals {}
proc terminal {net x y layer} {
    lappend ::terminals [list $net [expr {$::flip * $x}] $y $layer]
}

# Single-finger MOS with vertical poly: source and drain stripes, diffusion from y0 to y0 + w
proc mos {type x0 y0 w l} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set x1 [expr {$x0 + 0.8 + $l}]
    rect $diff $x0 $y0 $x1 [expr {$y0 + $w}]
    foreach xs [list [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]] {
        rect $cont [expr {$xs - 0.08}] [expr {$y0 + 0.07}] [expr {$xs + 0.08}] [expr {$y0 + $w - 0.07}]
        rect metal1 [expr {$xs - 0.105}] [expr {$y0 + 0.02}] [expr {$xs + 0.105}] [expr {$y0 + $w - 0.02}]
    }
}

# Poly contact with its Metal1 pad
proc poly_contact {x y} {
    rect poly [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
}

# Via1 with a Metal1 patch for its enclosure; the kit cells' pins take it bare
proc via1 {x y {patch 1}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$patch} { rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}] }
}
proc via2 {x y} { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via3 {x y} { rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc pad {layer x y} { rect $layer [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}] }

# Tap strip: ptap (substrate) or ntap (in an n-well) with Metal1 on top
proc tap {type x0 y0 x1 y1} {
    rect [expr {$type eq "n" ? "ntap" : "ptap"}] $x0 $y0 $x1 $y1
    rect [expr {$type eq "n" ? "ntapc" : "ptapc"}] [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y0 + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}]
}

# Standard cell row: origins on y = 0, rails at 0 (VSS) and 3.78 (VDD)
set row_height 3.78
set row_width 0.0
set row_left 0.0
foreach {name cell} $row_cells {
    if {$name eq "gap"} { set row_left [expr {-$row_width - $cell_width($cell) / 2}] }
    set row_width [expr {$row_width + $cell_width($cell)}]
}
set row_right [expr {$row_left + $row_width}]
set x $row_left
foreach {name cell} $row_cells {
    set origin($name) $x
    set kind($name) $cell
    set x1 [expr {$x + $cell_width($cell)}]
    if {$name eq "gap"} {
        rect metal1 $x -0.22 $x1 0.22
        rect metal1 $x 3.56 $x1 4.0
        rect nwell $x 1.75 $x1 4.17
    } else {
        box values ${x}um 0um ${x}um 0um
        getcell sg13g2_$cell
        if {$name in $flipped} { sideways }
        identify $name
    }
    set x $x1
}

proc spot {name pin} {
    lassign $::pin_spot($::kind($name),$pin) x y
    if {$name in $::flipped} { set x [expr {$::cell_width($::kind($name)) - $x}] }
    return [list [expr {$::origin($name) + $x}] $y]
}

# Pins up from the row
foreach {name pin net layer} $pins {
    lassign [spot $name $pin] x y
    via1 $x $y 0
    pad metal2 $x $y
    if {$layer eq "metal3"} {
        via2 $x $y
        claim metal2 $net $x [expr {$y - 0.3}] [expr {$y + 0.3}]
    }
    terminal $net $x $y $layer
}

# D of x8 and C of x2 tied high to the cell's own VDD stub on Metal2
foreach {name pin} {x8 D x2 C} {
    lassign [spot $name $pin] xa ya
    lassign [spot $name VDD] xb yb
    via1 $xa $ya 0
    via1 $xb $yb 0
    rect metal2 [expr {min($xa, $xb) - 0.13}] [expr {$ya - 0.25}] [expr {max($xa, $xb) + 0.13}] [expr {$yb + 0.25}]
    claim metal2 vdd [expr {($xa + $xb) / 2}] [expr {$ya - 0.25}] [expr {$yb + 0.25}]
}

# Channel tracks on Metal4, packed lowest first where the spans leave room
set channel_bottom 4.9
set track_pitch 0.7
proc pack {} {
    foreach t $::terminals {
        lassign $t net x
        if {![info exists ::span($net)]} { set ::span($net) [list $x $x] }
        lassign $::span($net) a b
        set ::span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    set used {}
    set top -1
    foreach net $::channel_nets {
        lassign $::span($net) a b
        for {set k 0} {1} {incr k} {
            set free 1
            foreach u $used {
                lassign $u n c d tk
                if {$tk == $k && $a < $d + 1.0 && $c < $b + 1.0} { set free 0; break }
            }
            if {$free} break
        }
        lappend used [list $net $a $b $k]
        set ::track($net) [expr {$::channel_bottom + $k * $::track_pitch}]
        set top [expr {max($top, $k)}]
    }
    set ::shields {}
    foreach net $::top_nets {
        incr top
        set y [expr {$::channel_bottom + $top * $::track_pitch}]
        if {$net eq "shield"} { lappend ::shields $y } else { set ::track($net) $y }
    }
    if {$top >= $::channel_tracks} { error "channel needs [expr {$top + 1}] tracks" }
}

# Port ends of the channel
set port_ends {clk left arm left det right}

# Analog block above the channel
set channel_top [expr {$channel_bottom + ($channel_tracks - 1) * $track_pitch + 0.2}]
set tap_y [expr {$channel_top + 0.6}]
set tail_y [expr {$tap_y + 1.0}]
set pair_y [expr {$tail_y + 1.96}]
lassign $size(pair) pair_w pair_l pair_nf
set pair_wf [expr {double($pair_w) / $pair_nf}]
set bar_y [expr {$pair_y + $pair_wf + 0.78}]
lassign $size(latch_n) latch_w latch_l
set latch_y [expr {$bar_y + 0.68}]
set head_y [expr {$latch_y + $latch_w + 0.78}]
set p_y [expr {$head_y + 0.78}]
lassign $size(latch_p) latch_pw
set ntap_y [expr {$p_y + $latch_pw + 0.5}]

# Tail stack M12 and M1 on the axis: one diffusion, poly horizontal, vss below and tail above
lassign $size(tail) tail_w tail_l
set half [expr {$tail_w / 2.0}]
set tail_top [expr {$tail_y + 0.8 + 0.4 + 2 * $tail_l}]
rect ndiff -$half $tail_y $half $tail_top
foreach {yc} [list [expr {$tail_y + 0.2}] [expr {$tail_top - 0.2}]] {
    rect ndc [expr {-$half + 0.07}] [expr {$yc - 0.08}] [expr {$half - 0.07}] [expr {$yc + 0.08}]
}
set gate_a [expr {$tail_y + 0.4}]
set gate_b [expr {$tail_top - 0.4 - $tail_l}]
foreach g [list $gate_a $gate_b] {
    rect poly [expr {-$half - 0.96}] $g [expr {$half + 0.96}] [expr {$g + $tail_l}]
}
set head_mid [expr {($gate_a + $gate_b + $tail_l) / 2}]
foreach s {-1 1} {
    set flip $s
    rect poly [expr {-$half - 0.96}] $gate_a [expr {-$half - 0.6}] [expr {$gate_b + $tail_l}]
    set xh [expr {-$half - 0.78}]
    poly_contact $xh $head_mid
    via1 $xh $head_mid
    via2 $xh $head_mid
    via3 $xh $head_mid
    pad metal2 $xh $head_mid
    pad metal3 $xh $head_mid
    claim metal2 clk_latch $xh [expr {$head_mid - 0.3}] [expr {$head_mid + 0.3}]
    claim metal3 clk_latch $xh [expr {$head_mid - 0.3}] [expr {$head_mid + 0.3}]
}
set flip 1
# vss stripe joined to the tap strip below; tail stripe run out to the pair's outer stripes
rect metal1 [expr {-$half + 0.02}] [expr {$tail_y + 0.095}] [expr {$half - 0.02}] [expr {$tail_y + 0.305}]
rect metal1 -1.0 [expr {$tap_y + 0.3}] 1.0 [expr {$tail_y + 0.305}]
set tail_strap [expr {$tail_top - 0.2}]
set pair_x0 -3.0
set pair_pitch [expr {0.4 + $pair_l}]
set pair_x1 [expr {$pair_x0 + 3 * 0.4 + 2 * $pair_l}]
rect metal1 [expr {$pair_x0 + 0.095}] [expr {$tail_strap - 0.105}] [expr {-$pair_x0 - 0.095}] [expr {$tail_strap + 0.105}]

# Substrate tap strip under the stack, out to the vss straps
set vss_x 7.4
set vdd_x 6.4
tap p [expr {-$vdd_x + 0.5}] $tap_y [expr {$vdd_x - 0.5}] [expr {$tap_y + 0.6}]
rect metal1 [expr {-$vss_x - 0.15}] [expr {$tap_y + 0.02}] [expr {$vss_x + 0.15}] [expr {$tap_y + 0.58}]

# Tail holds M13 and M14, one beside each half of the pair in an n-well island of its own: drain
# (inner stripe) to the tail strap on Metal1, source (outer stripe) and the well tap out to the
# vdd strap, gate up to a contact above and down to the arm track on Metal2
lassign $size(hold) hold_w hold_l
set hold_x0 4.9
set hold_y [expr {$pair_y + 1.0}]
foreach s {-1 1} {
    set flip $s
    mos p $hold_x0 $hold_y $hold_w $hold_l
    set hold_x1 [expr {$hold_x0 + 0.8 + $hold_l}]
    set hd [expr {$hold_x0 + 0.2}]
    set hs [expr {$hold_x1 - 0.2}]
    set hg [expr {$hold_x0 + 0.4}]
    set hc [expr {$hg + $hold_l / 2}]
    set top [expr {$hold_y + $hold_w}]
    rect poly $hg [expr {$hold_y - 0.18}] [expr {$hg + $hold_l}] [expr {$top + 0.4}]
    poly_contact $hc [expr {$top + 0.55}]
    via1 $hc [expr {$top + 0.55}]
    pad metal2 $hc [expr {$top + 0.55}]
    terminal arm $hc [expr {$top + 0.55}] metal2
    # well tap right of the source, on the same Metal1 as the source's strap to vdd
    set tx0 [expr {$hold_x1 + 0.4}]
    tap n $tx0 $hold_y [expr {$tx0 + 0.5}] [expr {$hold_y + 0.6}]
    set ys [expr {$hold_y + 0.3}]
    rect metal1 [expr {$hs - 0.105}] [expr {$ys - 0.13}] [expr {$vdd_x + 0.15}] [expr {$ys + 0.13}]
    rect metal2 [expr {$vdd_x - 0.3}] [expr {$ys - 0.2}] [expr {$vdd_x + 0.3}] [expr {$ys + 0.2}]
    via1 $vdd_x $ys 0
    via2 $vdd_x $ys
    # at least 2.28 um each way: the kit's GDS reading takes a smaller n-well island for a pnp
    rect nwell [expr {$hold_x0 - 0.31}] [expr {$hold_y - 0.4}] [expr {$tx0 + 0.81}] [expr {$hold_y + 2.1}]
    # drain down to the tail strap and along it
    rect metal1 [expr {$hd - 0.105}] [expr {$tail_strap - 0.105}] [expr {$hd + 0.105}] [expr {$hold_y + 0.1}]
    rect metal1 [expr {-$pair_x0 - 0.2}] [expr {$tail_strap - 0.105}] [expr {$hd + 0.105}] [expr {$tail_strap + 0.105}]
}
set flip 1

# One half of the latch; the right half is the same drawing flipped, with its own nets
proc latch_half {own cross mid in} {
    global pair_x0 pair_x1 pair_y pair_wf pair_l pair_pitch bar_y latch_y latch_w latch_l head_y p_y
    global latch_pw tail_strap ntap_y

    # input pair device: tail, mid, tail stripes with two gates joined on a bar above
    rect ndiff $pair_x0 $pair_y $pair_x1 [expr {$pair_y + $pair_wf}]
    for {set i 0} {$i < 3} {incr i} {
        set xs [expr {$pair_x0 + 0.2 + $i * $pair_pitch}]
        rect ndc [expr {$xs - 0.08}] [expr {$pair_y + 0.07}] [expr {$xs + 0.08}] [expr {$pair_y + $pair_wf - 0.07}]
        set bottom [expr {$i == 1 ? $pair_y + 0.02 : $tail_strap}]
        rect metal1 [expr {$xs - 0.105}] $bottom [expr {$xs + 0.105}] [expr {$pair_y + $pair_wf - 0.02}]
    }
    for {set i 0} {$i < 2} {incr i} {
        set gl [expr {$pair_x0 + 0.4 + $i * $pair_pitch}]
        rect poly $gl [expr {$pair_y - 0.18}] [expr {$gl + $pair_l}] [expr {$bar_y + 0.18}]
    }
    rect poly [expr {$pair_x0 + 0.2}] [expr {$bar_y - 0.18}] [expr {$pair_x1 - 0.2}] [expr {$bar_y + 0.18}]
    rect pc [expr {$pair_x0 + 0.3}] [expr {$bar_y - 0.08}] [expr {$pair_x1 - 0.3}] [expr {$bar_y + 0.08}]
    rect metal1 [expr {$pair_x0 + 0.25}] [expr {$bar_y - 0.13}] [expr {$pair_x1 - 0.25}] [expr {$bar_y + 0.13}]
    set mid_x [expr {$pair_x0 + 0.2 + $pair_pitch}]

    # latch nMOS under the latch pMOS: one poly line, drains joined by one Metal1 column
    set lx0 [expr {$mid_x - 0.2}]
    mos n $lx0 $latch_y $latch_w $latch_l
    mos p $lx0 $p_y $latch_pw $latch_l
    set gl [expr {$lx0 + 0.4}]
    set drain_x [expr {$lx0 + 0.6 + $latch_l}]
    rect poly $gl [expr {$latch_y - 0.18}] [expr {$gl + $latch_l}] [expr {$p_y + $latch_pw + 0.18}]
    set head_x [expr {$gl - 0.08}]
    rect poly [expr {$head_x - 0.18}] [expr {$head_y - 0.18}] [expr {$gl + $latch_l}] [expr {$head_y + 0.18}]
    poly_contact $head_x $head_y
    rect metal1 [expr {$drain_x - 0.105}] [expr {$latch_y + 0.02}] [expr {$drain_x + 0.105}] [expr {$p_y + $latch_pw - 0.02}]

    # precharge pMOS pair M8 and M10 beside it, tops level with the latch pMOS
    lassign $::size(precharge) pw pl
    set px1 [expr {$lx0 - 0.5}]
    set px0 [expr {$px1 - 3 * 0.4 - 2 * $pl}]
    set py0 [expr {$p_y + $latch_pw - $pw}]
    rect pdiff $px0 $py0 $px1 [expr {$py0 + $pw}]
    set stripes {}
    for {set i 0} {$i < 3} {incr i} {
        set xs [expr {$px0 + 0.2 + $i * (0.4 + $pl)}]
        lappend stripes $xs
        rect pdc [expr {$xs - 0.08}] [expr {$py0 + 0.07}] [expr {$xs + 0.08}] [expr {$py0 + $pw - 0.07}]
        rect metal1 [expr {$xs - 0.105}] [expr {$py0 + 0.02}] [expr {$xs + 0.105}] [expr {$py0 + $pw - 0.02}]
    }
    lassign $stripes mid_p_x vdd_x own_x
    set pbar [expr {$py0 - 0.78}]
    for {set i 0} {$i < 2} {incr i} {
        set gl [expr {$px0 + 0.4 + $i * (0.4 + $pl)}]
        rect poly $gl [expr {$pbar - 0.18}] [expr {$gl + $pl}] [expr {$py0 + $pw + 0.18}]
    }
    rect poly [expr {$px0 + 0.2}] [expr {$pbar - 0.18}] [expr {$px1 - 0.2}] [expr {$pbar + 0.18}]
    rect pc [expr {$px0 + 0.3}] [expr {$pbar - 0.08}] [expr {$px1 - 0.3}] [expr {$pbar + 0.08}]
    rect metal1 [expr {$px0 + 0.25}] [expr {$pbar - 0.13}] [expr {$px1 - 0.25}] [expr {$pbar + 0.13}]

    # own output: precharge drain to the latch drain column on Metal2, then down to the channel
    set ym [expr {$py0 + $pw / 2}]
    via1 $own_x $ym
    via1 $drain_x $ym
    rect metal2 [expr {$own_x - 0.13}] [expr {$ym - 0.15}] [expr {$drain_x + 0.13}] [expr {$ym + 0.15}]
    set yo [expr {$latch_y + 0.5}]
    via1 $drain_x $yo
    pad metal2 $drain_x $yo
    terminal $own $drain_x $yo metal2

    # cross gate down to the channel on Metal3
    via1 $head_x $head_y
    via2 $head_x $head_y
    pad metal2 $head_x $head_y
    claim metal2 $cross $head_x [expr {$head_y - 0.3}] [expr {$head_y + 0.3}]
    terminal $cross $head_x $head_y metal3

    # mid node: precharge drain over to the latch source on Metal2, down to the pair's middle stripe
    set yj [expr {$latch_y + $latch_w - 0.5}]
    via1 $mid_p_x $ym
    rect metal2 [expr {$mid_p_x - 0.13}] [expr {$yj - 0.13}] [expr {$mid_p_x + 0.13}] [expr {$ym + 0.25}]
    rect metal2 [expr {$mid_p_x - 0.13}] [expr {$yj - 0.13}] [expr {$mid_x + 0.13}] [expr {$yj + 0.13}]
    set yp [expr {$pair_y + $pair_wf / 2}]
    rect metal2 [expr {$mid_x - 0.13}] [expr {$yp - 0.25}] [expr {$mid_x + 0.13}] [expr {$yj + 0.25}]
    foreach y [list $yj [expr {$latch_y + 0.5}] $yp] { via1 $mid_x $y }
    claim metal2 $mid $mid_x [expr {$yp - 0.25}] [expr {$yj + 0.25}]
    claim metal2 $mid $mid_p_x [expr {$yj - 0.13}] [expr {$ym + 0.25}]

    # precharge gates down to the clock bar on Metal3
    via1 $vdd_x $pbar
    via2 $vdd_x $pbar
    pad metal2 $vdd_x $pbar
    claim metal2 clk_latch $vdd_x [expr {$pbar - 0.3}] [expr {$pbar + 0.3}]
    rect metal3 [expr {$vdd_x - 0.13}] [expr {$::head_mid - 0.3}] [expr {$vdd_x + 0.13}] [expr {$pbar + 0.3}]
    claim metal3 clk_latch $vdd_x [expr {$::head_mid - 0.3}] [expr {$pbar + 0.3}]
    via3 $vdd_x $::head_mid
    set ::clock_bar_x [expr {abs($vdd_x) + 0.13}]

    # vdd stripes up to the n-well tap
    foreach xs [list $vdd_x [expr {$lx0 + 0.2}]] {
        rect metal1 [expr {$xs - 0.105}] [expr {$py0 + 0.5}] [expr {$xs + 0.105}] [expr {$ntap_y + 0.1}]
    }

    return [list $pair_x0 $bar_y $pair_x1 $px0]
}

foreach {s own cross mid in} {1 set_b reset_b mid_p inp -1 reset_b set_b mid_n inn} {
    set flip $s
    set ends($in) [latch_half $own $cross $mid $in]
}
set flip 1

# Substrate tie on the axis between the latch nMOS halves, as long as their drains: the strip under
# the tail stack alone leaves their top 8 um beyond the kit's 20 um latch-up reach (LU.b). Its Metal1
# goes down the axis on Metal2 to the vss Metal1 between the tap strip and the tail stack.
tap p -0.3 $latch_y 0.3 [expr {$latch_y + $latch_w}]
set tie_via [expr {$latch_y + 0.3}]
set vss_via [expr {$tap_y + 0.8}]
via1 0 $tie_via
via1 0 $vss_via
rect metal2 -0.13 [expr {$vss_via - 0.25}] 0.13 [expr {$tie_via + 0.25}]
claim metal2 vss 0 [expr {$vss_via - 0.25}] [expr {$tie_via + 0.25}]

# Clock bar on Metal4 across the stack, which the latch risers of both halves cross alike. It
# leaves for the channel left of the latch, clear of the flop output risers below.
set clock_drop -4.6
rect metal4 [expr {$clock_drop - 0.13}] [expr {$head_mid - 0.2}] $clock_bar_x [expr {$head_mid + 0.2}]
via3 $clock_drop $head_mid
terminal clk_latch $clock_drop $head_mid metal3

# n-well tap and well over the pMOS
tap n [expr {-$vdd_x + 0.5}] $ntap_y [expr {$vdd_x - 0.5}] [expr {$ntap_y + 0.6}]
rect metal1 [expr {-$vdd_x - 0.15}] [expr {$ntap_y + 0.02}] [expr {$vdd_x + 0.15}] [expr {$ntap_y + 0.58}]
rect nwell [expr {-$vdd_x + 0.1}] [expr {$p_y - 0.4}] [expr {$vdd_x - 0.1}] [expr {$ntap_y + 1.0}]

# Supply straps on Metal3 down the sides, to the row's rails
foreach s {-1 1} {
    foreach {net x ytop ybot} [list vdd $vdd_x [expr {$ntap_y + 0.3}] $row_height vss $vss_x [expr {$tap_y + 0.3}] 0.0] {
        set xs [expr {$s * $x}]
        rect metal3 [expr {$xs - 0.3}] [expr {$ybot - 0.3}] [expr {$xs + 0.3}] [expr {$ytop + 0.3}]
        foreach y [list $ybot $ytop] {
            rect metal2 [expr {$xs - 0.3}] [expr {$y - 0.2}] [expr {$xs + 0.3}] [expr {$y + 0.2}]
            rect via1 [expr {$xs - 0.2}] [expr {$y - 0.1}] [expr {$xs + 0.2}] [expr {$y + 0.1}]
            rect via2 [expr {$xs - 0.2}] [expr {$y - 0.1}] [expr {$xs + 0.2}] [expr {$y + 0.1}]
        }
        claim metal3 $net [expr {$xs - 0.17}] [expr {$ybot - 0.3}] [expr {$ytop + 0.3}]
        claim metal3 $net [expr {$xs + 0.17}] [expr {$ybot - 0.3}] [expr {$ytop + 0.3}]
        claim metal2 $net $xs [expr {$ybot - 0.2}] [expr {$ybot + 0.2}]
    }
}

# Clock load MIM C1 left of the latch, bottom plate on the vss strap, top plate down to clk_latch
lassign $mim_load mw ml
set mim_y [expr {$channel_top + 1.5}]
set mim_x1 [expr {-$vss_x + 0.3}]
set mim_x0 [expr {$mim_x1 - $mw - 1.4}]
rect metal5 $mim_x0 $mim_y $mim_x1 [expr {$mim_y + $ml + 1.4}]
set cx [expr {($mim_x0 + $mim_x1) / 2}]
set cy [expr {$mim_y + 0.7 + $ml / 2}]
rect mimcap [expr {$cx - $mw / 2}] [expr {$cy - $ml / 2}] [expr {$cx + $mw / 2}] [expr {$cy + $ml / 2}]
rect mimcc [expr {$cx - $mw / 2}] [expr {$cy - $ml / 2}] [expr {$cx + $mw / 2}] [expr {$cy + $ml / 2}]
rect metal4 [expr {-$vss_x - 0.3}] [expr {$mim_y + 0.2}] [expr {-$vss_x + 0.3}] [expr {$mim_y + 0.8}]
rect via4 [expr {-$vss_x - 0.2}] [expr {$mim_y + 0.3}] [expr {-$vss_x + 0.1}] [expr {$mim_y + 0.7}]
rect via3 [expr {-$vss_x - 0.2}] [expr {$mim_y + 0.3}] [expr {-$vss_x + 0.2}] [expr {$mim_y + 0.7}]
rect metal3 [expr {-$vss_x - 0.3}] [expr {$tap_y}] [expr {-$vss_x + 0.3}] [expr {$mim_y + 0.8}]

# Pack the channel now that every terminal is known
lappend terminals [list clk_latch $cx 0 metal5]
foreach {net side} $port_ends {
    lappend terminals [list $net [expr {$side eq "left" ? $row_left : $row_right}] 0 port]
}
pack

# top plate: TopMetal1 down to a Metal5 island over the clk_latch track
set island_y $track(clk_latch)
rect metal6 [expr {$cx - 1.0}] [expr {$island_y - 1.0}] [expr {$cx + 1.0}] [expr {$cy + 0.82}]
rect metal5 [expr {$cx - 0.9}] [expr {$island_y - 0.9}] [expr {$cx + 0.9}] [expr {$island_y + 0.9}]
rect via5 [expr {$cx - 0.5}] [expr {$island_y - 0.5}] [expr {$cx + 0.5}] [expr {$island_y + 0.5}]
rect via4 [expr {$cx - 0.1}] [expr {$island_y - 0.1}] [expr {$cx + 0.1}] [expr {$island_y + 0.1}]
if {$island_y + 0.9 > $mim_y - 0.4} { error "MIM island reaches the bottom plate" }

# Risers to the tracks
set flip 1
foreach t $terminals {
    lassign $t net x y layer
    set t $track($net)
    if {$layer in {metal5 port}} continue
    set lo [expr {min($y, $t)}]; set hi [expr {max($y, $t)}]
    rect $layer [expr {$x - 0.13}] [expr {$lo - 0.3}] [expr {$x + 0.13}] [expr {$hi + 0.3}]
    claim $layer $net $x [expr {$lo - 0.3}] [expr {$hi + 0.3}]
    via3 $x $t
    if {$layer eq "metal2"} {
        via2 $x $t
        pad metal3 $x $t
        claim metal3 $net $x [expr {$t - 0.3}] [expr {$t + 0.3}]
    }
}
foreach net [concat $channel_nets [lsearch -all -inline -not $top_nets shield]] {
    lassign $span($net) a b
    set t $track($net)
    rect metal4 [expr {$a - 0.3}] [expr {$t - 0.2}] [expr {$b + 0.3}] [expr {$t + 0.2}]
}

# Shields between the vss straps
foreach t $shields {
    rect metal4 [expr {-$vss_x - 0.3}] [expr {$t - 0.2}] [expr {$vss_x + 0.3}] [expr {$t + 0.2}]
    foreach s {-1 1} {
        rect via3 [expr {$s * $vss_x - 0.2}] [expr {$t - 0.1}] [expr {$s * $vss_x + 0.2}] [expr {$t + 0.1}]
    }
}

# Ports
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 1 0 0 0 c $layer
    port make
}
foreach net {clk arm} {
    set t $track($net)
    port_label $net metal4 [expr {$row_left - 0.3}] [expr {$t - 0.2}] [expr {$row_left + 0.3}] [expr {$t + 0.2}]
}
set t $track(det)
port_label det metal4 [expr {$row_right - 0.3}] [expr {$t - 0.2}] [expr {$row_right + 0.3}] [expr {$t + 0.2}]
lassign $ends(inp) a y b
port_label inp metal1 [expr {$a + 0.25}] [expr {$y - 0.13}] [expr {$b - 0.25}] [expr {$y + 0.13}]
port_label inn metal1 [expr {-$b + 0.25}] [expr {$y - 0.13}] [expr {-$a - 0.25}] [expr {$y + 0.13}]
port_label vdd metal3 [expr {-$vdd_x - 0.3}] [expr {$ntap_y - 0.3}] [expr {-$vdd_x + 0.3}] [expr {$ntap_y + 0.3}]
port_label vss metal3 [expr {-$vss_x - 0.3}] 0.0 [expr {-$vss_x + 0.3}] 0.6

select top cell
puts "comparator: [box size]"

# Write the GDS
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
