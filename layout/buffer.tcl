# mentank output buffer layout

# Device sizes from cells/buffer.sch
# Each entry: total w (um), l (um), fingers; the second name is the device of the tankn copy
set size(head) {24 0.13 2}          ;# M3 M13
set size(in_p) {20 0.25 2}          ;# M1 M11
set size(in_n) {18 0.25 2}          ;# M2 M12
set size(hold) {0.5 0.13 1}         ;# M4 M14
set size(mid_p) {8 0.13 4}          ;# M5 M15
set size(mid_n) {6 0.13 1}          ;# M6 M16
set size(out_p) {16 0.13 4}         ;# M7 M17
set size(out_n) {7 0.13 2}          ;# M8 M18
set size(en_p) {1 0.13 1}           ;# M9
set size(en_n) {0.5 0.13 1}         ;# M10
# coupling MIM C1 C11, w l (um)
set mim_coupling {12 12}
# bias resistor R1 R11 (rppd): w, l, segments in series (um)
set res_bias {0.5 60 7}

# Drawing helpers
units microns
snap internal
cellname rename (UNNAMED) buffer
set grid 0.005
set mirror 1

proc q {v} { return [expr {round($v / $::grid) * $::grid}] }

# Every shape passes through here; mirror -1 flips it about the vertical axis
proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$::mirror * $x1}]; set x2 [expr {$::mirror * $x2}]
    set a [q [expr {min($x1, $x2)}]]; set b [q [expr {min($y1, $y2)}]]
    set c [q [expr {max($x1, $x2)}]]; set d [q [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

proc name_net {name layer x1 y1 x2 y2 {port 0}} {
    set x1 [expr {$::mirror * $x1}]; set x2 [expr {$::mirror * $x2}]
    set a [q [expr {min($x1, $x2)}]]; set c [q [expr {max($x1, $x2)}]]
    box values ${a}um ${y1}um ${c}um ${y2}um
    label $name FreeSans 1 0 0 0 c $layer
    if {$port} { port make }
}

# Paint metals from level a to level b with via arrays between them
set metals {metal1 metal2 metal3 metal4 metal5}
proc stack {x1 y1 x2 y2 a b} {
    for {set k $a} {$k <= $b} {incr k} { rect [lindex $::metals [expr {$k - 1}]] $x1 $y1 $x2 $y2 }
    for {set k $a} {$k < $b} {incr k} {
        rect via$k [expr {min($x1, $x2) + 0.1}] [expr {$y1 + 0.1}] [expr {max($x1, $x2) - 0.1}] [expr {$y2 - 0.1}]
    }
}

proc width_of {name} {
    lassign $::size($name) w l nf
    return [expr {($nf + 1) * 0.4 + $nf * $l}]
}

# MOS with vertical fingers, diffusion from top - w/nf up to top; the gate poly runs up into a
# pad above the diffusion. Returns the stripe positions of each net and the outline.
proc mos {type name x0 top s g d {reach 0.3}} {
    lassign $::size($name) w l nf
    set wf [expr {double($w) / $nf}]
    set x1 [expr {$x0 + [width_of $name]}]
    set y0 [expr {$top - $wf}]
    rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x1 $top
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set stripes [dict create $s {} $d {}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + 0.2 + $i * (0.4 + $l)}]
        rect $cont [expr {$xs - 0.08}] [expr {$y0 + 0.07}] [expr {$xs + 0.08}] [expr {$top - 0.07}]
        rect metal1 [expr {$xs - 0.105}] [expr {$y0 + 0.02}] [expr {$xs + 0.105}] [expr {$top - 0.02}]
        dict lappend stripes [expr {$i % 2 == 0 ? $s : $d}] $xs
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gl [expr {$x0 + 0.4 + $i * (0.4 + $l)}]
        rect poly $gl [expr {$y0 - 0.18}] [expr {$gl + $l}] [expr {$top + $reach}]
    }
    return [dict create x0 $x0 x1 $x1 y0 $y0 stripes $stripes]
}

# Gate pad over a pair of devices: poly, a contact array and Metal1
proc gate_pad {x0 x1 y0 y1} {
    rect poly $x0 $y0 $x1 $y1
    rect pc [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# Via1 on each stripe of a net between ya and yb
proc stripe_vias {dev net ya yb} {
    foreach x [dict get $dev stripes $net] {
        rect via1 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
    }
}

# Metal1 of each stripe of a net extended down to the tap strip
proc to_tap {dev net} {
    foreach x [dict get $dev stripes $net] {
        rect metal1 [expr {$x - 0.105}] [expr {$::tap_top - 0.3}] [expr {$x + 0.105}] [expr {[dict get $dev y0] + 0.1}]
    }
}

proc tap {type x0 y0 x1 y1} {
    rect [expr {$type eq "n" ? "ntap" : "ptap"}] $x0 $y0 $x1 $y1
    rect [expr {$type eq "n" ? "ntapc" : "ptapc"}] [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y0 + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}]
}

# MIM with its top plate on TopMetal1; the caller draws the Metal5 bottom plate
proc mim {x0 y0 w l} {
    rect mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
    # A small MIM keeps the least contact, 1.14 um
    set in [expr {min(0.6, ($w - 1.14) / 2)}]
    rect mimcc [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x0 + $w - $in}] [expr {$y0 + $l - $in}]
    rect metal6 $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
}

set resistors {}

# Poly resistor of nseg vertical segments joined alternately at the bottom and the top; the
# first segment's top end is returned with the last segment's far end
proc res {type x ybot w l nseg} {
    set seglen [q [expr {double($l) / $nseg}]]
    set pitch [expr {$w + 1.0}]
    set ytop [expr {$ybot + 1.2 + $seglen}]
    for {set k 0} {$k < $nseg} {incr k} {
        set xk [expr {$x + $k * $pitch}]
        set c [expr {$xk + $w / 2.0}]
        rect poly $xk $ybot [expr {$xk + $w}] [expr {$ybot + 0.6}]
        rect poly $xk [expr {$ytop - 0.6}] [expr {$xk + $w}] $ytop
        rect $type $xk [expr {$ybot + 0.6}] [expr {$xk + $w}] [expr {$ytop - 0.6}]
        set x1 [expr {$::mirror * $xk}]; set x2 [expr {$::mirror * ($xk + $w)}]
        lappend ::resistors [list $type [expr {min($x1, $x2)}] $ybot [expr {max($x1, $x2)}] $ytop]
        # The contact sits exactly 0.2 um from the body, where the kit wants the salicide block edge
        foreach yc [list [expr {$ybot + 0.32}] [expr {$ytop - 0.32}]] {
            rect pc [expr {$c - 0.08}] [expr {$yc - 0.08}] [expr {$c + 0.08}] [expr {$yc + 0.08}]
            rect metal1 [expr {$c - 0.2}] [expr {$yc - 0.2}] [expr {$c + 0.2}] [expr {$yc + 0.2}]
        }
        if {$k < $nseg - 1} {
            set yc [expr {$k % 2 == 0 ? $ybot + 0.32 : $ytop - 0.32}]
            rect metal1 [expr {$c - 0.2}] [expr {$yc - 0.2}] [expr {$c + $pitch + 0.2}] [expr {$yc + 0.2}]
        }
    }
    set last [expr {$x + ($nseg - 1) * $pitch + $w / 2.0}]
    set yl [expr {$nseg % 2 ? $ybot + 0.32 : $ytop - 0.32}]
    return [list [expr {$x + $w / 2.0}] [expr {$ytop - 0.32}] $last $yl]
}

# Floorplan, in um from the axis outward (x) and from the top of the device row (y)
set tap_bottom -13.6
set tap_top -13.0
set vss_rail {-15.4 -14.2}
set vdd_rail {-17.4 -16.2}
set band {-1.0 -0.05}
set pad {0.2 0.76}
set bias_pad_top 2.8

# Device columns: x of each device's left edge, outward from the axis
set x(hold) 1.6
set x(head) 3.9
set x(in_p) [expr {$x(head) + [width_of head] + 1.0}]
set x(in_n) [expr {$x(in_p) + [width_of in_p] + 1.4}]
set x(mid_n) [expr {$x(in_n) + [width_of in_n] + 1.6}]
set x(mid_p) [expr {$x(mid_n) + [width_of mid_n] + 1.4}]
set x(out_p) [expr {$x(mid_p) + [width_of mid_p] + 1.6}]
set x(out_n) [expr {$x(out_p) + [width_of out_p] + 1.4}]
set edge [expr {$x(out_n) + [width_of out_n] + 1.0}]

# One stage: the live copy on tankp is drawn with mirror -1 (left), the dummy on tankn with 1
proc half {side tank bias stage1 stage2 head out {out_port 0}} {
    global x size pad band tap_top tap_bottom vss_rail vdd_rail bias_pad_top
    set ::mirror $side

    # devices
    set hold [mos n hold $x(hold) 0 vss en_b $stage1]
    set head_dev [mos p head $x(head) 0 vdd en_b $head]
    set in_p [mos p in_p $x(in_p) 0 $head $bias $stage1]
    set in_n [mos n in_n $x(in_n) 0 vss $bias $stage1]
    set mid_n [mos n mid_n $x(mid_n) 0 vss $stage1 $stage2]
    set mid_p [mos p mid_p $x(mid_p) 0 vdd $stage1 $stage2]
    set out_p [mos p out_p $x(out_p) 0 vdd $stage2 $out]
    set out_n [mos n out_n $x(out_n) 0 vss $stage2 $out]

    # n-wells over the pMOS columns, down over their taps
    foreach {a b} [list $head_dev $in_p $mid_p $out_p] {
        rect nwell [expr {[dict get $a x0] - 0.6}] [expr {$tap_bottom - 0.3}] [expr {[dict get $b x1] + 0.6}] 0.6
    }

    # gate pads: enable, input, stage 1, stage 2
    lassign $pad p0 p1
    gate_pad [expr {$x(hold) - 0.2}] [expr {[dict get $head_dev x1] + 0.2}] $p0 $p1
    gate_pad [expr {$x(mid_n) - 0.2}] [expr {[dict get $mid_p x1] + 0.2}] $p0 $p1
    gate_pad [expr {$x(out_p) - 0.2}] [expr {[dict get $out_n x1] + 0.2}] $p0 $p1

    # The input pad is a full plate of contacts and via arrays up to the MIM's bottom plate,
    # because the tank current into the first stage's gates flows through it
    set ia [expr {$x(in_p) - 0.2}]; set ib [expr {[dict get $in_n x1] + 0.2}]
    gate_pad $ia $ib $p0 $bias_pad_top
    stack [expr {$ia + 0.05}] [expr {$p0 + 0.05}] [expr {$ib - 0.05}] [expr {$bias_pad_top - 0.05}] 1 5
    name_net $bias metal2 [expr {$ia + 0.5}] 1.2 [expr {$ia + 1.0}] 1.6

    # stage 1 drains on a Metal2 strap, up a riser to the stage-1 pad
    lassign $band b0 b1
    set riser [expr {$ib + 0.3}]
    rect metal2 [expr {$x(hold) + 0.6}] $b0 [expr {$riser + 0.3}] $b1
    foreach dev [list $hold $in_p $in_n] {
        stripe_vias $dev $stage1 [expr {max($b0, [dict get $dev y0]) + 0.1}] [expr {$b1 - 0.1}]
    }
    rect metal2 $riser $b0 [expr {$riser + 0.3}] 1.6
    rect metal2 $riser [expr {$p0 + 0.05}] [expr {$x(mid_n) + 0.15}] [expr {$p1 - 0.05}]
    rect via1 [expr {$x(mid_n) - 0.1}] [expr {$p0 + 0.18}] [expr {$x(mid_n) + 0.1}] [expr {$p1 - 0.18}]
    name_net $stage1 metal2 [expr {$x(hold) + 3.0}] $b0 [expr {$x(hold) + 3.5}] $b1

    # stage 2 drains, up a riser to the stage-2 pad
    set riser2 [expr {[dict get $mid_p x1] + 0.45}]
    rect metal2 $x(mid_n) $b0 [expr {$riser2 + 0.3}] $b1
    foreach dev [list $mid_n $mid_p] { stripe_vias $dev $stage2 [expr {$b0 + 0.1}] [expr {$b1 - 0.1}] }
    rect metal2 $riser2 $b0 [expr {$riser2 + 0.3}] [expr {$p1 - 0.05}]
    rect metal2 $riser2 [expr {$p0 + 0.05}] [expr {$x(out_p) + 0.15}] [expr {$p1 - 0.05}]
    rect via1 [expr {$x(out_p) - 0.1}] [expr {$p0 + 0.18}] [expr {$x(out_p) + 0.1}] [expr {$p1 - 0.18}]
    name_net $stage2 metal2 [expr {$x(mid_n) + 0.5}] $b0 [expr {$x(mid_n) + 1.0}] $b1

    # output drains
    rect metal2 $x(out_p) $b0 [dict get $out_n x1] $b1
    foreach dev [list $out_p $out_n] { stripe_vias $dev $out [expr {$b0 + 0.1}] [expr {$b1 - 0.1}] }
    name_net $out metal2 [expr {[dict get $out_n x1] - 0.6}] $b0 [dict get $out_n x1] $b1 $out_port

    # header drain to the input pMOS sources on a Metal3 strap
    lassign {-5.5 -4.5} h0 h1
    foreach dev [list $head_dev $in_p] {
        foreach xs [dict get $dev stripes $head] {
            rect via1 [expr {$xs - 0.1}] [expr {$h0 + 0.1}] [expr {$xs + 0.1}] [expr {$h1 - 0.1}]
            rect metal2 [expr {$xs - 0.15}] $h0 [expr {$xs + 0.15}] $h1
            rect via2 [expr {$xs - 0.1}] [expr {$h0 + 0.1}] [expr {$xs + 0.1}] [expr {$h1 - 0.1}]
        }
    }
    rect metal3 [expr {[lindex [dict get $head_dev stripes $head] 0] - 0.15}] $h0 \
        [expr {[lindex [dict get $in_p stripes $head] end] + 0.15}] $h1
    name_net $head metal3 [expr {$x(in_p) - 0.3}] $h0 [expr {$x(in_p) + 0.2}] $h1

    # sources down to the taps
    foreach dev [list $hold $head_dev $in_n $mid_n $mid_p $out_p $out_n] net {vss vdd vss vss vdd vdd vss} {
        to_tap $dev $net
    }

    # tap strip: p-taps tied to the vss rail, n-taps to the vdd rail
    set ntaps [list [expr {$x(head) - 0.25}] [expr {[dict get $in_p x1] + 0.25}] \
        [expr {$x(mid_p) - 0.25}] [expr {[dict get $out_p x1] + 0.25}]]
    set ptaps [list [expr {[dict get $in_p x1] + 1.0}] [expr {$x(mid_p) - 1.0}] \
        [expr {[dict get $out_p x1] + 1.0}] [expr {[dict get $out_n x1] + 0.4}]]
    lassign $vss_rail v0 v1
    lassign $vdd_rail d0 d1
    foreach {a b} $ntaps {
        tap n $a $tap_bottom $b $tap_top
        set c [expr {($a + $b) / 2}]
        rect metal1 [expr {$c - 1.0}] $d0 [expr {$c + 1.0}] $tap_top
        stack [expr {$c - 1.0}] $d0 [expr {$c + 1.0}] $d1 1 3
    }
    foreach {a b} $ptaps {
        tap p $a $tap_bottom $b $tap_top
        set c [expr {($a + $b) / 2}]
        rect metal1 [expr {$c - 0.8}] $v0 [expr {$c + 0.8}] $tap_top
        rect via1 [expr {$c - 0.7}] [expr {$v0 + 0.1}] [expr {$c + 0.7}] [expr {$v1 - 0.1}]
    }

    # coupling MIM above the first stage; its bottom plate reaches down over the input pad
    lassign $::mim_coupling cw cl
    set mx 2.6
    set my [expr {$bias_pad_top + 1.2}]
    rect metal5 [expr {$mx - 0.6}] $p0 [expr {$mx + $cw + 0.6}] [expr {$my + $cl + 0.6}]
    mim $mx $my $cw $cl
    set top_edge [expr {$my + $cl + 1.6}]
    rect metal6 [expr {$mx + 1.4}] [expr {$my + 1.0}] [expr {$mx + $cw - 1.4}] $top_edge
    name_net $tank metal6 [expr {$mx + 1.4}] [expr {$top_edge - 0.6}] [expr {$mx + $cw - 1.4}] $top_edge 1

    # bias resistor under the MIM: the first segment's top down to the input pad on Metal2,
    # because no via may sit under the capacitor; the last segment's bottom to the stage-1 riser
    lassign $::res_bias rw rl rn
    lassign [res pres [expr {$mx + 0.4}] [expr {$my + 0.1}] $rw $rl $rn] ax ay bx by
    rect via1 [expr {$ax - 0.1}] [expr {$ay - 0.1}] [expr {$ax + 0.1}] [expr {$ay + 0.1}]
    rect metal2 [expr {$ax - 0.15}] 1.6 [expr {$ax + 0.15}] [expr {$ay + 0.15}]
    rect metal2 [expr {$ax - 0.15}] 1.6 [expr {$ia + 0.3}] 2.2
    rect metal1 [expr {$bx - 0.2}] 1.2 [expr {$bx + 0.2}] $by
    rect metal1 $riser 1.2 [expr {$bx + 0.2}] 1.6
    rect via1 [expr {$riser + 0.05}] 1.3 [expr {$riser + 0.25}] 1.5
}

# Both copies, mirror images of each other
half -1 tankp bias_p stage1_p stage2_p head_p clk 1
half 1 tankn bias_n stage1_n stage2_n head_n clk_dummy
set mirror 1

# Enable inverter on the axis: M10 below M9 on one poly line, en_b up to both enable pads.
# The n-well is 2.6 um wide, because the kit reads a narrower island as a pnp.
set inv_x0 [expr {-[width_of en_n] / 2}]
set m10 [mos n en_n $inv_x0 -10.5 vss buf_en en_b 0.18]
set m9 [mos p en_p $inv_x0 -6.5 vdd buf_en en_b 0.18]
rect poly -0.065 -10.5 0.065 -7.5
rect nwell -1.3 -8.0 1.3 -4.7
tap n -0.45 -5.7 0.45 -5.1
rect metal1 -0.37 -6.6 -0.16 -5.68
gate_pad -0.3 0.3 -9.3 -8.5
name_net buf_en metal1 -0.2 -9.2 0.2 -8.6 1
rect via1 0.165 -10.85 0.365 -10.65
rect via1 0.165 -7.3 0.365 -6.7
rect metal2 0.12 -10.9 0.42 [lindex $pad 1]
rect metal2 -1.85 [expr {[lindex $pad 0] + 0.05}] 1.85 [expr {[lindex $pad 1] - 0.05}]
foreach s {-1 1} {
    rect via1 [expr {$s * 1.55}] [expr {[lindex $pad 0] + 0.18}] [expr {$s * 1.75}] [expr {[lindex $pad 1] - 0.18}]
}
name_net en_b metal2 0.12 -3.0 0.42 -2.5
rect metal1 -0.37 [expr {$tap_top - 0.3}] -0.16 -10.9
rect via1 -0.365 -7.3 -0.165 -6.7
rect metal2 -0.42 -7.4 -0.12 -6.6
rect via2 -0.37 -7.3 -0.17 -6.7
rect metal3 -0.42 [lindex $vdd_rail 0] -0.12 -6.6

# central p-tap and the rails
tap p -2.9 $tap_bottom 2.9 $tap_top
foreach s {-1 1} {
    rect metal1 [expr {$s * 0.8}] [lindex $vss_rail 0] [expr {$s * 2.6}] $tap_top
    rect via1 [expr {$s * 0.9}] [expr {[lindex $vss_rail 0] + 0.1}] [expr {$s * 2.5}] [expr {[lindex $vss_rail 1] - 0.1}]
}
rect metal2 -$edge [lindex $vss_rail 0] $edge [lindex $vss_rail 1]
rect metal3 -$edge [lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]
name_net vss metal2 -1.0 [lindex $vss_rail 0] 1.0 [lindex $vss_rail 1] 1
name_net vdd metal3 -1.0 [lindex $vdd_rail 0] 1.0 [lindex $vdd_rail 1] 1

select top cell
puts "buffer: [box size]"

# Write the GDS and the resistor list that finish_gds.py marks
file mkdir build/layout
gds write build/layout/buffer.gds
set out [open build/layout/buffer.resistors w]
foreach r $resistors { puts $out $r }
close $out
quit -noprompt
