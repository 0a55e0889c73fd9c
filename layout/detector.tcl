# mentank amplitude detector layout

# Device sizes from cells/detector.sch: total w (um), l (um), drawn fingers
set size(follower) {8 0.13 2}       ;# M8 to M11
set size(bias_diode) {2 1 1}        ;# M1
set size(bias_sw) {1 0.13 1}        ;# M2
set size(bias_hold) {0.5 0.13 1}    ;# M3
set size(source_peak) {1 1 1}       ;# M6
set size(source_replica) {2 1 1}    ;# M7
set size(drain_sw) {2 0.13 1}       ;# M12
set size(reset) {0.5 0.13 1}        ;# M13 M14
set size(offset_sw) {0.5 0.13 1}    ;# M15
set size(filter_reset) {1 0.13 1}   ;# M16 M17
# MIM sides (um): C1 C2, C3 C4, C7
set mim_hold 10
set mim_filter 16.3
set mim_centre 6
# rhigh resistors: w, total l, segments in series (um)
set res_bias {0.5 44 4}             ;# R1
set res_centre {0.5 11 2}           ;# R2 R3
set res_filter {0.5 7.3 1}          ;# R4 R5
set res_offset {0.5 160 10}         ;# R6

# Drawing helpers
units microns
snap internal
cellname rename (UNNAMED) detector
set grid 0.005

# Every x passes through the mirror sign sx, so a half drawn with sx = -1 is the exact mirror
# image of the same half drawn with sx = 1
set sx 1

proc q {v} { return [expr {round($v / $::grid) * $::grid}] }

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$::sx * $x1}]; set x2 [expr {$::sx * $x2}]
    set a [q [expr {min($x1, $x2)}]]; set b [q [expr {min($y1, $y2)}]]
    set c [q [expr {max($x1, $x2)}]]; set d [q [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# Register a vertical wire and stop on a clash with another net on the same layer
set verticals {}
proc claim {layer net x1 x2 y1 y2} {
    set a [expr {min($::sx * $x1, $::sx * $x2)}]; set b [expr {max($::sx * $x1, $::sx * $x2)}]
    foreach v $::verticals {
        lassign $v l n c d e f
        if {$l ne $layer || $n eq $net} continue
        if {$a < $d + 0.22 && $c < $b + 0.22 && $y1 < $f + 0.22 && $e < $y2 + 0.22} {
            error "$layer clash: $net at x $a y $y1..$y2 against $n at x $c y $e..$f"
        }
    }
    lappend ::verticals [list $layer $net $a $b $y1 $y2]
}

# Band of Metal4 tracks between the lower row and the followers
set band_nets {vss vdd pbias bias_n arm vref offset outp outn hold_peak hold_replica follow_d centre}
set y 0.0
foreach net $band_nets {
    set width [expr {$net in {vss vdd} ? 1.0 : 0.4}]
    set track($net) [expr {$y + $width / 2}]
    set track_width($net) $width
    set y [expr {$y + $width + 0.6}]
}
set band_top $y

proc span {net x} {
    set x [expr {$::sx * $x}]
    if {![info exists ::span($net)]} { set ::span($net) [list $x $x] }
    lassign $::span($net) a b
    set ::span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

# Terminal below the band: stacked via to Metal3, Metal3 up to the track
proc up {net x y {from metal1}} {
    set t $::track($net)
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$t + 0.25}]
    if {$from eq "metal1"} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    claim metal3 $net [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$y - 0.25}] [expr {$t + 0.25}]
    span $net $x
}

# Terminal above the band: stacked via to Metal5, Metal5 down to the track
proc down {net x y {from metal1}} {
    set t $::track($net)
    if {$y < $t} { error "down: $net at y $y is below its track" }
    rect metal5 [expr {$x - 0.15}] [expr {$t - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    if {$from ne "metal5"} {
        foreach layer {metal2 metal3 metal4} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        foreach via {via1 via2 via3 via4} {
            rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
    rect via4 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    claim metal5 $net [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$t - 0.25}] [expr {$y + 0.25}]
    span $net $x
}

proc draw_tracks {} {
    set saved $::sx
    set ::sx 1
    foreach net $::band_nets {
        if {![info exists ::span($net)]} continue
        lassign $::span($net) a b
        set t $::track($net); set h [expr {$::track_width($net) / 2}]
        rect metal4 [expr {$a - 0.3}] [expr {$t - $h}] [expr {$b + 0.3}] [expr {$t + $h}]
    }
    set ::sx $saved
}

# Multi-finger MOS: seq alternates source/drain nets and gate nets, poly vertical.
# Gate nets join a poly bar below (bot) or above (top) the diffusion. Returns the stripes
# {net x} and the bar positions.
set bar_reach none
proc mos {type x0 y0 wf l seq {bot ""} {top ""}} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set n [expr {([llength $seq] - 1) / 2}]
    set pitch [expr {0.4 + $l}]
    set x1 [expr {$x0 + ($n + 1) * 0.4 + $n * $l}]
    set y1 [expr {$y0 + $wf}]
    rect $diff $x0 $y0 $x1 $y1
    set stripes {}
    set bars [dict create]
    for {set i 0} {$i <= $n} {incr i} {
        set net [lindex $seq [expr {2 * $i}]]
        set xs [expr {$x0 + 0.2 + $i * $pitch}]
        rect $cont [expr {$xs - 0.08}] [expr {$y0 + 0.07}] [expr {$xs + 0.08}] [expr {$y1 - 0.07}]
        rect metal1 [expr {$xs - 0.105}] [expr {$y0 + 0.02}] [expr {$xs + 0.105}] [expr {$y1 - 0.02}]
        lappend stripes [list $net $xs]
    }
    for {set i 0} {$i < $n} {incr i} {
        set net [lindex $seq [expr {2 * $i + 1}]]
        set gl [expr {$x0 + 0.4 + $i * $pitch}]
        set gr [expr {$gl + $l}]
        if {$net eq $bot} { set side bot } elseif {$net eq $top} { set side top } else {
            error "gate net $net has no bar"
        }
        if {$side eq "bot"} {
            rect poly $gl [expr {$y0 - 0.96}] $gr [expr {$y1 + 0.18}]
        } else {
            rect poly $gl [expr {$y0 - 0.18}] $gr [expr {$y1 + 0.96}]
        }
        if {![dict exists $bars $side]} { dict set bars $side [list $gl $gr] }
        lassign [dict get $bars $side] a b
        dict set bars $side [list [expr {min($a, $gl)}] [expr {max($b, $gr)}]]
    }
    dict for {side ends} $bars {
        lassign $ends a b
        set a [expr {$a - 0.2}]; set b [expr {$b + 0.2}]
        if {$::bar_reach eq "left"} { set a [expr {$x0 - 1.0}] }
        set yb [expr {$side eq "bot" ? $y0 - 0.78 : $y1 + 0.78}]
        rect poly $a [expr {$yb - 0.18}] $b [expr {$yb + 0.18}]
        rect pc [expr {$a + 0.1}] [expr {$yb - 0.08}] [expr {$b - 0.1}] [expr {$yb + 0.08}]
        rect metal1 [expr {$a + 0.05}] [expr {$yb - 0.13}] [expr {$b - 0.05}] [expr {$yb + 0.13}]
        dict set bars $side [list $a $b $yb]
    }
    return [dict create stripes $stripes bars $bars x0 $x0 x1 $x1 y0 $y0 y1 $y1]
}

# Tap strip: ptap (substrate) or ntap (in an n-well) with Metal1 on top
proc tap {type x0 y0 x1 y1} {
    rect [expr {$type eq "n" ? "ntap" : "ptap"}] $x0 $y0 $x1 $y1
    rect [expr {$type eq "n" ? "ntapc" : "ptapc"}] [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y0 + 0.02}] [expr {$x1 - 0.02}] [expr {$y1 - 0.02}]
}

# Paint metals from level a to level b with via arrays between them
set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
proc stack {x1 y1 x2 y2 a b} {
    for {set k $a} {$k <= $b} {incr k} { rect [lindex $::metals [expr {$k - 1}]] $x1 $y1 $x2 $y2 }
    for {set k $a} {$k < $b} {incr k} {
        set inset [expr {$k == 5 ? 0.4 : ($k == 6 ? 0.6 : 0.1)}]
        set least [expr {$k == 5 ? 0.42 : ($k == 6 ? 0.9 : 0.2)}]
        set ix [expr {min($inset, (abs($x2 - $x1) - $least) / 2)}]
        set iy [expr {min($inset, (abs($y2 - $y1) - $least) / 2)}]
        rect via$k [expr {min($x1, $x2) + $ix}] [expr {min($y1, $y2) + $iy}] [expr {max($x1, $x2) - $ix}] [expr {max($y1, $y2) - $iy}]
    }
}

set resistors {}

# Poly resistor of nseg vertical segments in series, joined alternately at the bottom and
# the top; both ends come out at the top unless nseg is odd. link takes each end to its net.
proc res {type x ytop w seglen nseg a b {link up}} {
    set pitch [expr {$w + 1.0}]
    set ybot [expr {$ytop - 1.2 - $seglen}]
    for {set k 0} {$k < $nseg} {incr k} {
        set xk [expr {$x + $k * $pitch}]
        set c [expr {$xk + $w / 2.0}]
        rect poly $xk $ybot [expr {$xk + $w}] [expr {$ybot + 0.6}]
        rect poly $xk [expr {$ytop - 0.6}] [expr {$xk + $w}] $ytop
        rect $type $xk [expr {$ybot + 0.6}] [expr {$xk + $w}] [expr {$ytop - 0.6}]
        set xa [expr {$::sx * $xk}]; set xb [expr {$::sx * ($xk + $w)}]
        lappend ::resistors [list $type [expr {min($xa, $xb)}] $ybot [expr {max($xa, $xb)}] $ytop]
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
    set c0 [expr {$x + $w / 2.0}]
    $link $a $c0 [expr {$ytop - 0.32}]
    set cl [expr {$x + ($nseg - 1) * $pitch + $w / 2.0}]
    if {$nseg % 2 == 0} {
        $link $b $cl [expr {$ytop - 0.32}]
    } else {
        set xj [expr {$cl + $w / 2.0 + 0.8}]
        rect metal1 [expr {$cl - 0.2}] [expr {$ybot + 0.12}] [expr {$xj + 0.2}] [expr {$ybot + 0.52}]
        $link $b $xj [expr {$ybot + 0.32}]
    }
    return [expr {$x + ($nseg - 1) * $pitch + $w + ($nseg % 2 ? 1.2 : 0.0)}]
}

# Source, gate and drain sequence of an nf-finger device
proc fingers {nf d g s} {
    set seq [list $s]
    for {set i 0} {$i < $nf} {incr i} { lappend seq $g [expr {$i % 2 == 0 ? $d : $s}] }
    return $seq
}

# One row of small devices in well groups below the band: diffusion tops at y, gates on a bar
# below, taps above, every stripe up to the band on Metal3
proc row {x y groups} {
    foreach group $groups {
        lassign $group type tapnet devices
        set gx0 $x
        foreach entry $devices {
            if {[lindex $entry 0] eq "res"} {
                lassign $entry kind rtype w l nseg a b
                set x [expr {[res $rtype [expr {$x + 0.5}] $y $w [expr {double($l) / $nseg}] $nseg $a $b] + 1.5}]
                continue
            }
            lassign $entry name d g s
            lassign $::size($name) w l nf
            set x [expr {$x + 1.2}]
            set ::bar_reach left
            set dev [mos $type $x [expr {$y - double($w) / $nf}] [expr {double($w) / $nf}] $l [fingers $nf $d $g $s] $g]
            lassign [dict get $dev bars bot] a b yb
            set ::bar_reach none
            up $g [expr {$x - 0.7}] $yb
            set x [dict get $dev x1]
            foreach stripe [dict get $dev stripes] {
                lassign $stripe net xs
                up $net $xs [expr {$y - 0.25}]
            }
        }
        set gx1 [expr {$x + 1.2}]
        tap [expr {$type eq "n" ? "p" : "n"}] [expr {$gx0 + 0.2}] [expr {$y + 1.0}] $gx1 [expr {$y + 1.6}]
        up $tapnet [expr {$gx1 - 0.4}] [expr {$y + 1.3}]
        if {$type eq "p"} {
            rect nwell [expr {$gx0 - 0.3}] [expr {$y - 7.0}] [expr {$gx1 + 0.3}] [expr {$y + 2.0}]
        }
        set x [expr {$gx1 + 3.5}]
    }
    return $x
}

# Lower row: bias, switches, resets and the filter and bias resistors, centred on the axis
set lower {}
lappend lower [list p vdd {
    {bias_diode pbias pbias vdd} {bias_hold pbias arm vdd} {source_peak hold_peak pbias vdd}
    {source_replica hold_replica pbias vdd} {reset hold_peak arm vdd} {reset hold_replica arm vdd}
    {filter_reset outp arm vdd} {filter_reset outn arm vdd}}]
lappend lower [list n vss {{bias_sw bias_n arm vss} {drain_sw follow_d arm vss} {offset_sw offset arm vref}}]
lappend lower [list n vss [list \
    [list res xres {*}$res_bias pbias bias_n] \
    [list res xres {*}$res_filter hold_replica outp] \
    [list res xres {*}$res_filter hold_peak outn] \
    [list res xres {*}$res_offset outp offset]]]
set saved [list $verticals [array get span] $resistors]
load scratch
set lower_width [expr {[row 0 -3.0 $lower] - 3.5}]
load detector
lassign $saved verticals spans resistors
array unset span
array set span $spans
row [expr {-$lower_width / 2}] -3.0 $lower

# Followers above the band, mirrored about x = 0: tankp, M8, M10 and R2 left, tankn, M9, M11
# and R3 right. Each half's tank strap runs on TopMetal1 over its gate bars.
set upper_y [expr {$band_top + 3.0}]
set wf [expr {double([lindex $size(follower) 0]) / [lindex $size(follower) 2]}]
set strap_y [expr {$upper_y + $wf + 0.78 - 0.25}]

# Tank tap: via1 on the contact and a stack from Metal2 up to the strap
proc tank_drop {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    stack [expr {$x - 0.9}] $::strap_y [expr {$x + 0.9}] [expr {$::strap_y + 2.0}] 2 6
}
proc upper {net x y} {
    if {$net in {tankp tankn}} { tank_drop $x $y } else { down $net $x $y }
}

# Follower in a well of its own tied to its source, gate bar on top, tap below
proc follower {x gate source} {
    set y $::upper_y
    lassign $::size(follower) w l nf
    set wf [expr {double($w) / $nf}]
    set x0 [expr {$x + 1.2}]
    if {$gate eq "centre"} { set ::bar_reach left }
    set dev [mos p $x0 $y $wf $l [fingers $nf follow_d $gate $source] "" $gate]
    set ::bar_reach none
    set x1 [dict get $dev x1]
    lassign [dict get $dev bars top] a b yb
    if {$gate eq "centre"} {
        down centre [expr {$x0 - 0.7}] $yb
    } else {
        # Via1 along the whole bar and arrays up to the strap, for the gate's tank current
        rect via1 [expr {$a + 0.15}] [expr {$yb - 0.1}] [expr {$b - 0.15}] [expr {$yb + 0.1}]
        stack [expr {$x0 - 0.3}] $::strap_y [expr {$x1 + 0.3}] [expr {$::strap_y + 2.0}] 2 6
    }
    foreach stripe [dict get $dev stripes] {
        lassign $stripe net xs
        down $net $xs [expr {$y + 0.25}]
    }
    set gx1 [expr {$x1 + 1.2}]
    tap n [expr {$x + 0.2}] [expr {$y - 1.6}] $gx1 [expr {$y - 1.0}]
    down $source [expr {$gx1 - 0.4}] [expr {$y - 1.3}]
    rect nwell [expr {$x - 0.3}] [expr {$y - 2.0}] [expr {$gx1 + 0.3}] [expr {$y + $wf + 1.5}]
    return $gx1
}

proc tank_half {side tank} {
    set ::sx $side
    lassign $::res_centre w l nseg
    set ytop [expr {$::strap_y + 0.92}]
    res xres 1.0 $ytop $w [expr {double($l) / $nseg}] $nseg centre $tank upper
    set x [follower 5.0 centre hold_replica]
    set x [follower [expr {$x + 2.5}] $tank hold_peak]
    set end [expr {$x + 0.6}]
    rect metal6 1.85 $::strap_y $end [expr {$::strap_y + 2.0}]
    set ::sx 1
    return $end
}
tank_half -1 tankp
set tank_end [tank_half 1 tankn]

# Hold, filter and centre MIMs beside the followers, each top plate out on TopMetal1 to a
# TopVia1 on its right and down to the band
proc mim {x w top} {
    set y [expr {$::band_top + 2.0}]
    set p [expr {$w + 1.2}]
    rect metal5 $x $y [expr {$x + $p}] [expr {$y + $p}]
    rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 0.6 + $w}] [expr {$y + 0.6 + $w}]
    rect mimcc [expr {$x + 1.2}] [expr {$y + 1.2}] [expr {$x + $w}] [expr {$y + $w}]
    rect metal6 [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 0.6 + $w}] [expr {$y + 0.6 + $w}]
    set xp [expr {$x + $p + 1.5}]
    set yt [expr {$y + 2.0}]
    rect metal6 [expr {$x + $w}] [expr {$yt - 1.0}] [expr {$xp + 1.0}] [expr {$yt + 1.0}]
    rect metal5 [expr {$xp - 0.9}] [expr {$yt - 0.9}] [expr {$xp + 0.9}] [expr {$yt + 0.9}]
    rect via5 [expr {$xp - 0.5}] [expr {$yt - 0.5}] [expr {$xp + 0.5}] [expr {$yt + 0.5}]
    down $top $xp $yt metal5
    down vss [expr {$x + $p / 2}] [expr {$y + 0.5}] metal5
    return [expr {$xp + 1.0}]
}
proc mim_width {w} { return [expr {$w + 3.7}] }
set x [expr {$tank_end + 2.0}]
set x [expr {[mim $x $mim_hold hold_replica] + 2.0}]
set x [mim $x $mim_filter outn]
set right_edge $x
set x [expr {-$tank_end - 2.0 - [mim_width $mim_hold]}]
mim $x $mim_hold hold_peak
set x [expr {$x - 2.0 - [mim_width $mim_filter]}]
mim $x $mim_filter outp
set x [expr {$x - 2.0 - [mim_width $mim_centre]}]
mim $x $mim_centre centre

draw_tracks

# Ports
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 1 0 0 0 c $layer
    port make
}
set pin_a [expr {$tank_end - 1.0}]
port_label tankp metal6 -$tank_end $strap_y -$pin_a [expr {$strap_y + 2.0}]
port_label tankn metal6 $pin_a $strap_y $tank_end [expr {$strap_y + 2.0}]
foreach net {vdd vss vref arm outp outn} {
    lassign $span($net) a b
    set t $track($net)
    port_label $net metal4 [expr {$a - 0.3}] [expr {$t - 0.1}] [expr {$a + 0.3}] [expr {$t + 0.1}]
}

select top cell
puts "detector: [box size]"

# Write the GDS and the resistor list that finish_gds.py marks
file mkdir build/layout
gds write build/layout/detector.gds
set out [open build/layout/detector.resistors w]
foreach r $resistors { puts $out $r }
close $out
quit -noprompt
