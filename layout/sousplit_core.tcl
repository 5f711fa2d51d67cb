# sousplit core layout
drc off
cellname create sousplit_core
load sousplit_core

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc cut {layer x y {size 0.3}} {
    set half [expr {$size/2.0}]
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

proc where {instance label} {
    goto $instance/$label
    lrange [box values] 0 1
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# via arrays over one rectangle from one metal up to another
# TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic's own border, so it is grown over every TopVia1 area.
proc stack {x1 y1 x2 y2 from to} {
    set names {via1 via2 via3 via4 via5 via6}
    for {set layer $from} {$layer < $to} {incr layer} {
        rect [lindex $names [expr {$layer-1}]] $x1 $y1 $x2 $y2
        if {$layer == 5} {
            rect metal6 [expr {min($x1,$x2)-0.35}] [expr {min($y1,$y2)-0.35}] [expr {max($x1,$x2)+0.35}] [expr {max($y1,$y2)+0.35}]
        }
    }
}

# place a MOS centred on x y, and return strip 0, strip spacing, centre y and its box
proc device {kind name x y w nf {l 0.13} {extra {}}} {
    box 0 0 0 0

    # a plain device is drawn with the RF device's rings, so that it extracts without RF mode; a varactor
    # group keeps every gate apart, so that its fingers can alternate between two gate nets
    switch -glob $kind {
        rf* { set generator sg13_lv_$kind; set options {} }
        varactor { set generator sg13_lv_nmos; set options {guard 1 gate_ring 0 conn_gates 0 set_y_to_guard 1.10} }
        default { set generator sg13_lv_$kind; set options {guard 1 gate_ring 1 conn_gates 1} }
    }
    magic::gencell sg13g2::$generator $name w $w l $l nf $nf {*}$options {*}$extra
    # a single finger is labelled D and S, more fingers D0, S1 and so on
    set first [expr {$nf == 1 ? "D" : "D0"}]
    set second [expr {$nf == 1 ? "S" : "S1"}]
    lassign [where $name $first] x0 yc
    lassign [where $name $second] x1
    set spacing [expr {$x1-$x0}]
    set xc [expr {$x0+$spacing*$nf/2.0}]
    select cell $name
    move [expr {$x-$xc}]um [expr {$y-$yc}]um
    lassign [where $name $first] x0 yc
    select cell $name
    set info [list $x0 $spacing $yc [box values]]
    if {$kind eq "varactor"} { heads $name $info $w $nf }
    return $info
}

# A varactor group's fingers use their upper heads (even fingers) or lower heads (odd fingers) only. The
# generator draws both, with the heads' metal1 0.1 um apart, so the group is flattened and the other head
# of each finger is cut back to poly. The used head is stretched outwards, into the room left by rings set
# 0.88 um further out, to take two poly contacts and two via1 in a column.
proc heads {name info w nf} {
    lassign $info x0 spacing yc
    flatten -nolabels -doinplace $name
    set reach [expr {$w/2.0+0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$x0+($k+0.5)*$spacing}]
        set side [expr {$k % 2 ? -1 : 1}]
        set y [expr {$yc-$side*$reach}]
        box [expr {$x-0.26}] [expr {$y-0.2}] [expr {$x+0.26}] [expr {$y+0.2}]
        erase pc
        erase via1
        erase m1
        erase m2
        box [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
        paint poly
        set y [expr {$yc+$side*$reach}]
        rect poly [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$y+$side*0.83}]
        rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] [expr {$y+$side*0.99}]
        rect metal2 [expr {$x-0.1}] [expr {$y-$side*0.145}] [expr {$x+0.1}] [expr {$y+$side*0.99}]
        foreach row {0.34 0.68} { cut pc $x [expr {$y+$side*$row}] 0.16 }
        foreach row {0.42 0.84} { cut via1 $x [expr {$y+$side*$row}] 0.2 }
    }
}

# three rows of poly contacts and of via1 along both gate heads of a pair unit
# The generator gives each finger one poly contact and one via1 per head, which left the gate ends near
# 1 Ohm at the devices. The pair's rings are set 0.88 um further out to make room, the unit is flattened
# and each head is refilled at the cuts' own pitch.
set ring_room {set_y_to_guard 1.10}
proc fill_heads {name info nf w} {
    lassign $info x0 spacing yc
    set x1 [expr {$x0+$nf*$spacing}]
    flatten -nolabels -doinplace $name
    foreach side {-1 1} {
        set y [expr {$yc+$side*($w/2.0+0.22)}]
        box [expr {$x0-0.05}] [expr {$y-0.15}] [expr {$x1+0.05}] [expr {$y+0.15}]
        erase pc
        erase via1
        rect poly $x0 [expr {$y-$side*0.08}] $x1 [expr {$y+$side*0.83}]
        rect m1 [expr {$x0+0.07}] [expr {$y-$side*0.105}] [expr {$x1-0.07}] [expr {$y+$side*0.945}]
        rect m2 [expr {$x0+0.07}] [expr {$y-$side*0.105}] [expr {$x1-0.07}] [expr {$y+$side*0.945}]
        foreach row {0.0 0.34 0.68} {
            set count [expr {int(floor(($x1-$x0-0.3)/0.34+1e-6))+1}]
            set start [expr {($x0+$x1)/2.0-($count-1)*0.17}]
            for {set k 0} {$k < $count} {incr k} { cut pc [expr {$start+$k*0.34}] [expr {$y+$side*$row}] 0.16 }
        }
        foreach row {0.0 0.42 0.84} {
            set count [expr {int(floor(($x1-$x0-0.4)/0.42+1e-6))+1}]
            set start [expr {($x0+$x1)/2.0-($count-1)*0.21}]
            for {set k 0} {$k < $count} {incr k} { cut via1 [expr {$start+$k*0.42}] [expr {$y+$side*$row}] 0.2 }
        }
    }
}

# RF devices for the tank, plain ones for the rest
proc rfnmos {name x y w nf {l 0.13} {extra {}}} { device rfnmos $name $x $y $w $nf $l $extra }
proc nmos {name x y w nf {l 0.13}} { device nmos $name $x $y $w $nf $l }
proc pmos {name x y w nf {l 0.13}} { device pmos $name $x $y $w $nf $l }

# place a MIM capacitor centred on x y and return its box
proc mim {name x y size} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    lassign [where $name C1] xc yc
    select cell $name
    move [expr {$x-$xc}]um [expr {$y-$yc}]um
    select cell $name
    box values
}

# place a poly resistor with its top contact on x y and return the bottom contact and its box
proc poly {type name x y l} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w 0.5 l $l bar 0
    lassign [where $name R1] xt yt
    select cell $name
    move [expr {$x-$xt}]um [expr {$y-$yt}]um
    set bottom [where $name R2]
    select cell $name
    list {*}$bottom [box values]
}

# stack single vias from one metal to another on a point, with top-metal pads wide enough for their rules
proc up {x y from to} {
    set names {via1 via2 via3 via4 via5 via6}
    for {set layer $from} {$layer < $to} {incr layer} {
        set size [expr {$layer == 5 ? 1.3 : ($layer == 6 ? 2.0 : 0.4)}]
        cut [lindex $names [expr {$layer-1}]] $x $y $size
    }
    if {$from <= 6 && $to >= 6} { cut metal6 $x $y 2.0 }
    if {$to == 7} { cut metal7 $x $y 2.6 }
}

# via2 along the whole of strip k, which paints metal3 over it, and return the strip's x
proc column {info w k {low -1.0} {high 1.0}} {
    lassign $info x0 spacing yc
    set x [expr {$x0+$k*$spacing}]
    set reach [expr {$w/2.0-0.185}]
    rect via2 [expr {$x-0.1}] [expr {$yc+$low*$reach}] [expr {$x+0.1}] [expr {$yc+$high*$reach}]
    return $x
}

# strap even strips to one metal4 track and odd strips to another on metal3
proc strips {info nf even odd} {
    lassign $info x0 spacing yc
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0+$k*$spacing}]
        set y [expr {$k % 2 ? $odd : $even}]
        set dir [expr {$y > $yc ? 1 : -1}]
        cut via2 $x $yc 0.2
        rect metal3 [expr {$x-0.1}] [expr {$yc-0.15*$dir}] [expr {$x+0.1}] [expr {$y+0.15*$dir}]
        cut via3 $x $y 0.2
    }
}

# metal4 track across every strip of a device, widened to reach a point outside it
proc track {info nf y {reach {}}} {
    lassign $info x0 spacing
    set x1 [expr {$x0+$nf*$spacing}]
    if {$reach ne {}} { set x0 [expr {min($x0,$reach)}]; set x1 [expr {max($x1,$reach)}] }
    rect metal4 [expr {$x0-0.2}] [expr {$y-0.2}] [expr {$x1+0.2}] [expr {$y+0.2}]
}

# half height of a MOS from its centre to its guard ring's outer edge
proc half {w} { expr {$w/2.0+1.05} }

# take the gate from its top or bottom bar sideways on metal2 and up to a metal4 track
proc gate {info nf w bar xout y} {
    lassign $info x0 spacing yc

    # widen both gate bars, because a short device's bars alone are under the metal2 area rule
    foreach side {-1 1} {
        set y_side [expr {$yc+$side*($w/2.0+0.22)}]
        rect metal2 [expr {$x0-0.2}] [expr {$y_side-0.1}] [expr {$x0+$nf*$spacing+0.2}] [expr {$y_side+0.1}]
    }
    set ybar [expr {$yc+$bar*($w/2.0+0.22)}]
    set xend [expr {$xout < $x0 ? $x0 : $x0+$nf*$spacing}]
    rect metal2 $xout [expr {$ybar-0.1}] $xend [expr {$ybar+0.1}]
    rect metal2 [expr {$xout-0.2}] $ybar [expr {$xout+0.2}] $y
    cut via2 $xout $y 0.4
    cut via3 $xout $y 0.4
}

# tie a device's guard ring sideways on metal1, dy above its centre
proc guard {info side x {dy 0.0}} {
    lassign [lindex $info 3] x1 y1 x2 y2
    set yc [expr {[lindex $info 2]+$dy}]
    set edge [expr {$side < 0 ? $x1+0.46 : $x2-0.46}]
    rect metal1 $edge [expr {$yc-0.3}] $x [expr {$yc+0.3}]
}

# metal5 bus from a point down to its lane, with the via onto the lane
proc drop {x y net} {
    global lane
    rect metal5 [expr {$x-0.2}] [expr {min($y,$lane($net))}] [expr {$x+0.2}] [expr {max($y,$lane($net))}]
    cut via4 $x $lane($net) 0.4
}

# sizes, as in the schematic
set pair_w 5.0
set pair_nf 12
set dummy_nf 2
set end_var_w 3.0
set end_var_nf 7
set var_w 4.5
set var_l 0.15
set var_nf 6
set cap_size 21.0
set bank_size 11.0
set gate_res_l 1.8
set bank_res_l 7.0
set sw_w 22.0
set sw_nf 12
set en_w 2.0
set en_nf 24
set bypass_size 26.0
set filter_unit 29.0
set filter_units 3
set ladder_taps {VB1 VB2}

# placement
set gap 1.6
set axis_gap 3.0
set x_edge 73.0
set x_tap_pin 18.94
set x_end_pin 24.24
set lead_gap 2.0

# pair row, outer to inner on each side: dummy, A (drains on DP, gates on GN), B (drains on DN, gates on GP)
set half_nf [expr {$pair_nf/2}]
set unit_x [expr {$half_nf*0.51+2.6}]
set dummy_x [expr {$dummy_nf*0.51+2.6}]
set xb [expr {$axis_gap/2.0+$unit_x/2.0}]
set xa [expr {$xb+$unit_x+$gap}]
set xd [expr {$xa+$unit_x/2.0+$gap+$dummy_x/2.0}]
set b1 [rfnmos mb1 -$xb 0 $pair_w $half_nf 0.13 $ring_room]
set b2 [rfnmos mb2 $xb 0 $pair_w $half_nf 0.13 $ring_room]
set a1 [rfnmos ma1 -$xa 0 $pair_w $half_nf 0.13 $ring_room]
set a2 [rfnmos ma2 $xa 0 $pair_w $half_nf 0.13 $ring_room]
set d1 [nmos md1 -$xd 0 $pair_w $dummy_nf]
set d2 [nmos md2 $xd 0 $pair_w $dummy_nf]
set reach [lindex $a1 3 3]
foreach name {ma1 mb1 mb2 ma2} info [list $a1 $b1 $b2 $a2] { fill_heads $name $info $half_nf $pair_w }

# every strip carries a via2 column; drains rise to a comb over their unit, sources fall to the
# common-source plate under the row, which also takes the dummies' strips and gates
set strip_top [expr {$pair_w/2.0-0.185}]
set y_comb [expr {$pair_w/2.0+0.22+0.68+0.3}]
set y_cs_top [expr {-$strip_top-0.3}]
set y_cs_bottom [expr {$y_cs_top-2.0}]
# Drain and source columns run side by side over little more than a quarter of the strip, which keeps
# their coupling near that of single vias at the strip centre.
set overlap 0.35
# Under y_band the sources also join on metal2, so that the current from one half of the pair to the
# other passes no via2. The drain strips are cut back to metal1 there, and y_band is the highest level at
# which each drain strip keeps seven via1 and seven via2.
set y_band -0.62
set y_drain_low [expr {$y_band+0.21}]
foreach info [list $a1 $b1 $b2 $a2] {
    lassign $info x0 spacing
    for {set k 0} {$k <= $half_nf} {incr k} {
        set x [expr {$x0+$k*$spacing}]
        if {$k % 2} {
            rect via2 [expr {$x-0.1}] [expr {$y_band+0.1}] [expr {$x+0.1}] [expr {$overlap*$strip_top}]
            rect metal3 [expr {$x-0.1}] $y_cs_top [expr {$x+0.1}] [expr {$overlap*$strip_top+0.06}]
        } else {
            box [expr {$x-0.15}] [expr {-$strip_top-0.1}] [expr {$x+0.15}] [expr {$y_drain_low+0.04}]
            erase via1
            erase m2
            rect m1 [expr {$x-0.13}] [expr {-$strip_top-0.115}] [expr {$x+0.13}] [expr {$y_drain_low+0.04}]
            rect m2 [expr {$x-0.1}] $y_drain_low [expr {$x+0.1}] [expr {$y_drain_low+0.05}]
            rect via2 [expr {$x-0.1}] [expr {$y_drain_low+0.06}] [expr {$x+0.1}] $strip_top
            rect metal3 [expr {$x-0.1}] $y_drain_low [expr {$x+0.1}] $y_comb
        }
    }

    # drains joined over the upper strips and the gate heads
    set x1 [expr {$x0-0.1}]
    set x2 [expr {$x0+$half_nf*$spacing+0.1}]
    set y_join [expr {$overlap*$strip_top+0.29}]
    rect metal3 $x1 $y_join $x2 $y_comb

    # source band to metal4 in short via columns
    # Magic's resistance extraction lumps each via area at its centre, so one array over the band would
    # tie it to metal3 at a single point.
    for {set k 0} {$k <= $half_nf} {incr k} {
        set x [expr {$x0+$k*$spacing}]
        stack [expr {$x-0.1}] [expr {-$strip_top}] [expr {$x+0.1}] [expr {$y_band-0.05}] 2 4
    }
}

# source band on metal2 to metal4 across each side's A and B units, down to the plate in the gap between
foreach s {-1 1} unit_b [list $b1 $b2] unit_a [list $a1 $a2] {
    set b_first [expr {[lindex $unit_b 0]-0.1}]
    set b_last [expr {[lindex $unit_b 0]+$half_nf*[lindex $unit_b 1]+0.1}]
    set a_first [expr {[lindex $unit_a 0]-0.1}]
    set a_last [expr {[lindex $unit_a 0]+$half_nf*[lindex $unit_a 1]+0.1}]
    set x1 [expr {$s > 0 ? $b_first : $a_first}]
    set x2 [expr {$s > 0 ? $a_last : $b_last}]
    rect metal2 $x1 [expr {-$strip_top-0.05}] $x2 $y_band
    rect metal3 $x1 $y_cs_top $x2 $y_band
    rect metal4 $x1 $y_cs_top $x2 $y_band

    set g1 [expr {($s > 0 ? $b_last : $a_last)+0.21}]
    set g2 [expr {($s > 0 ? $a_first : $b_first)-0.21}]
    rect metal2 $g1 $y_cs_bottom $g2 $y_band
    set count [expr {int(($g2-$g1+0.3)/1.0)}]
    set pitch [expr {($g2-$g1+0.3)/$count}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$g1+$i*$pitch}]
        stack $x [expr {$y_cs_bottom+0.05}] [expr {$x+$pitch-0.3}] [expr {$y_band-0.05}] 2 4
    }
}
set bar [expr {$pair_w/2.0+0.22}]
foreach info [list $d1 $d2] {
    lassign $info x0 spacing
    for {set k 0} {$k <= $dummy_nf} {incr k} {
        set x [column $info $pair_w $k]
        rect metal3 [expr {$x-0.1}] $y_cs_top [expr {$x+0.1}] 0
    }
    rect metal2 [expr {$x0-0.2}] [expr {-$bar-0.1}] [expr {$x0+$dummy_nf*$spacing+0.2}] [expr {-$bar+0.1}]
    rect via2 $x0 [expr {-$bar-0.1}] [expr {$x0+$dummy_nf*$spacing}] [expr {-$bar+0.1}]
}
set x_cs [expr {[lindex $d2 0]+$dummy_nf*[lindex $d2 1]+0.1}]
rect metal3 -$x_cs $y_cs_bottom $x_cs $y_cs_top
stack -$x_cs $y_cs_bottom $x_cs $y_cs_top 3 4

# drain combs up to TopMetal1 bars in two bands over the row; each tap runs in the lower band on its own
# side and in the upper band on the other, DP crossing at the axis on TopMetal1 and DN on metal5 between
# the B units' combs, so that the two taps are mirror twins
set y_dn [list [expr {$reach+0.45}] [expr {$reach+5.45}]]
set y_dp [list [expr {$reach+7.15}] [expr {$reach+12.15}]]
set x_bar [expr {[lindex $a2 0]+$half_nf*[lindex $a2 1]+0.6}]
# The B units' TopVia1 stops 0.5 um short on the axis side, to keep its TopMetal1 clear of the crossing.
foreach info [list $a1 $b1 $b2 $a2] band [list $y_dn $y_dp $y_dn $y_dp] trim {0 -0.5 0.5 0} {
    lassign $info x0 spacing
    lassign $band y_low y_high
    set x1 [expr {$x0-0.1}]
    set x2 [expr {$x0+$half_nf*$spacing+0.1}]
    rect metal3 $x1 $y_comb $x2 $y_high
    stack $x1 $y_comb $x2 $y_high 3 5
    stack [expr {$x1+max($trim,0)}] [expr {$y_low+0.42}] [expr {$x2+min($trim,0)}] [expr {$y_high-0.42}] 5 6
}
set y_top [expr {[lindex $y_dp 1]+3.3}]
set x_inner [expr {[lindex $b2 0]-0.1}]
rect metal6 [expr {-$x_tap_pin-2.0}] [lindex $y_dn 0] 0.82 [lindex $y_dn 1]
rect metal6 -0.82 [lindex $y_dn 0] 0.82 [lindex $y_dp 1]
rect metal6 -0.82 [lindex $y_dp 0] $x_bar [lindex $y_dp 1]
rect metal6 -$x_bar [lindex $y_dp 0] -$x_inner [lindex $y_dp 1]
rect metal6 $x_inner [lindex $y_dn 0] [expr {$x_tap_pin+2.0}] [lindex $y_dn 1]
foreach layer {metal3 metal4 metal5} { rect $layer -$x_inner [lindex $y_dn 0] $x_inner [lindex $y_dn 1] }

# gates: both bars of each unit widened and run out on metal2 to a stack in the gap beside it, the B
# units sharing the axis gap; GP rises on TopMetal1 over the axis and GN over the right outer gap, each
# into a strap at the row's height that runs out to its pin; the left GN stack falls on metal5 to GN's
# bar under the row, and short bars there take the gate-end group's heads
set y_gp [list [expr {$y_cs_bottom-3.1}] [expr {$y_cs_bottom-0.6}]]
set y_gn [list [expr {[lindex $y_gp 0]-4.2}] [expr {[lindex $y_gp 0]-1.7}]]
set y_fall [expr {$y_cs_bottom-0.3}]
foreach info [list $a1 $b1 $b2 $a2] {
    lassign $info x0 spacing
    foreach side {-1 1} {
        rect metal2 $x0 [expr {$side*($bar-0.1)}] [expr {$x0+$half_nf*$spacing}] [expr {$side*($bar+0.68)}]
    }
}
set x_gap_b 2.25
set x_gap_a [list [expr {([lindex $a2 0]+$half_nf*[lindex $a2 1]+[lindex $d2 0])/2.0-0.6}] [expr {([lindex $a2 0]+$half_nf*[lindex $a2 1]+[lindex $d2 0])/2.0+0.6}]]
set y_pad [expr {$bar+0.68}]
set x_gn_stack [list [expr {[lindex $x_gap_a 0]-0.3}] [expr {[lindex $x_gap_a 1]+0.3}]]
foreach s {-1 1} unit_b [list $b1 $b2] unit_a [list $a1 $a2] {
    # GP on the axis
    set xi [expr {$s > 0 ? [lindex $unit_b 0] : [lindex $unit_b 0]+$half_nf*[lindex $unit_b 1]}]
    foreach side {-1 1} {
        rect metal2 $xi [expr {$side*($bar-0.1)}] 0 [expr {$side*$y_pad}]
    }
    # GN in the outer gap
    lassign $x_gap_a g1 g2
    lassign $x_gn_stack w1 w2
    set xo [expr {$s > 0 ? [lindex $unit_a 0]+$half_nf*[lindex $unit_a 1] : [lindex $unit_a 0]}]
    foreach side {-1 1} {
        rect metal2 $xo [expr {$side*($bar-0.1)}] [expr {$s*$w2}] [expr {$side*$y_pad}]
    }
    rect metal2 [expr {$s*$w1}] -$y_pad [expr {$s*$w2}] $y_pad
    stack [expr {$s*$w1}] [expr {$y_cs_top+0.3}] [expr {$s*$w2}] $bar 2 5

    # the left GN stack falls to the GN bar, the right one rises to the GN strap
    if {$s < 0} {
        rect metal5 [expr {$s*$w1}] [lindex $y_gn 0] [expr {$s*$w2}] $bar
        rect metal5 [expr {$s*($g1-1.0)}] [lindex $y_gn 0] [expr {$s*($g2+1.0)}] [lindex $y_gn 1]
        stack [expr {$s*($g1-1.0)}] [expr {[lindex $y_gn 0]+0.42}] [expr {$s*($g2+1.0)}] [expr {[lindex $y_gn 1]-0.42}] 5 6
    }
}
rect metal2 -$x_gap_b -$y_pad $x_gap_b $y_pad
stack -$x_gap_b [expr {$y_cs_top+0.3}] $x_gap_b $bar 2 5
rect metal5 -$x_gap_b [lindex $y_gp 0] $x_gap_b $bar
rect metal5 -$x_gap_b [lindex $y_gp 0] 4.5 [lindex $y_gp 1]
stack -$x_gap_b [expr {[lindex $y_gp 0]+0.42}] 4.5 [expr {[lindex $y_gp 1]-0.42}] 5 6
# GP riser over the axis, stopping 1.64 um short of the DN bar
set y_gp_top [expr {[lindex $y_dn 0]-1.7}]
set y_strap_low [expr {$y_cs_top+0.3}]
rect metal6 [expr {-$x_gap_b-0.35}] [lindex $y_gp 0] [expr {$x_gap_b+0.35}] $y_gp_top
stack -$x_gap_b [expr {$y_cs_top+0.3}] $x_gap_b [expr {$y_gp_top-0.35}] 5 6

# straps at the row's height, GP passing over the left GN stack
# The axis stack's width and the right GN stack's TopVia1 spread set the two gate ends' balance, because
# each is the largest term of its own net that neither bar shares.
rect metal6 [expr {-$x_end_pin-1.2}] $y_strap_low [expr {$x_gap_b+0.35}] $y_gp_top
lassign $x_gn_stack w1 w2
set x_gn_via [list [expr {$w1-0.5}] [expr {[lindex $d2 0]+2*[lindex $d2 1]+0.5}]]
rect metal6 [expr {[lindex $x_gn_via 0]-0.35}] $y_strap_low [expr {$x_end_pin+1.2}] $y_gp_top
rect metal5 [lindex $x_gn_via 0] [expr {$y_strap_low+0.35}] [lindex $x_gn_via 1] [expr {$y_gp_top-0.35}]
stack [lindex $x_gn_via 0] [expr {$y_strap_low+0.35}] [lindex $x_gn_via 1] [expr {$y_gp_top-0.35}] 5 6

# GN bar under the row, joined to the right strap at its end
set x_gn_end [expr {[lindex $x_gap_a 1]+1.5}]
rect metal6 -$x_gn_end [lindex $y_gn 0] $x_gn_end [lindex $y_gn 1]
rect metal6 [expr {$x_gn_end-1.8}] [lindex $y_gn 0] $x_gn_end $y_strap_low

# guard rings joined across the gaps
guard $d1 1 [expr {[lindex $a1 3 0]+0.46}]
guard $a1 1 [expr {[lindex $b1 3 0]+0.46}]
guard $b1 1 [expr {[lindex $b2 3 0]+0.46}]
guard $b2 1 [expr {[lindex $a2 3 0]+0.46}]
guard $a2 1 [expr {[lindex $d2 3 0]+0.46}]

# pins on the top edge, all on TopMetal1: taps from the drain bars, gate ends from their straps
foreach s {-1 1} tap {DP DN} end {GP GN} {
    set x [expr {$s*$x_tap_pin}]
    rect metal6 [expr {$x-2.0}] [lindex $y_dn 0] [expr {$x+2.0}] $y_top
    pin $tap metal6 [expr {$x-2.0}] [expr {$y_top-2.6}] [expr {$x+2.0}] $y_top
    set x [expr {$s*$x_end_pin}]
    rect metal6 [expr {$x-$s*1.2}] $y_strap_low [expr {$x+$s*2.8}] $y_top
    pin $end metal6 [expr {$x-1.2}] [expr {$y_top-2.6}] [expr {$x+1.2}] $y_top
}

# enable device under the row: drains up into the common-source plate, sources down to a VSS plate, the
# gate out to the right on metal4; the pair's rings reach its ring on metal1
set h [half $en_w]
set y_en [expr {-$reach-0.6-$h}]
set en [nmos men 0 $y_en $en_w $en_nf]
lassign $en x0 spacing
set en_reach [expr {$en_w/2.0-0.185}]
set y_vss_top [expr {$y_en-$en_reach-0.3}]
set y_vss_bottom [expr {$y_vss_top-1.8}]
for {set k 0} {$k <= $en_nf} {incr k} {
    set x [column $en $en_w $k]
    set y [expr {$k % 2 ? $y_vss_top : $y_cs_bottom}]
    rect metal3 [expr {$x-0.1}] $y_en [expr {$x+0.1}] $y
}
set x_en [expr {$x0+$en_nf*$spacing+0.3}]
rect metal3 [expr {$x0-0.3}] $y_vss_bottom $x_en $y_vss_top
stack [expr {$x0-0.3}] $y_vss_bottom $x_en $y_vss_top 3 4
set x_en_on [expr {[lindex $en 3 2]+0.6}]
gate $en $en_nf $en_w 1 $x_en_on $y_en
set x_en_tie [expr {[lindex $en 3 0]-0.6}]
guard $en -1 $x_en_tie
up $x_en_tie $y_en 1 4
rect metal4 [expr {$x_en_tie-0.2}] $y_vss_bottom [expr {$x0-0.3}] $y_vss_top
rect metal4 [expr {$x_en_tie-0.2}] $y_vss_bottom [expr {$x_en_tie+0.2}] $y_en

# gate-end group on the axis under the enable device: fingers alternate GN and GP over shared strips on
# VTUNE, the GN heads on a metal4 bar above and the GP heads on one below, each bar taken on metal5 to its
# TopMetal1 bar, the GP one up the group's right side
set y_ge [expr {$y_vss_bottom-1.6-($end_var_w/2.0+0.22)-1.2}]
set nf [expr {2*$end_var_nf}]
set ge [device varactor mge 0 $y_ge $end_var_w $nf $var_l]
lassign $ge x0 spacing
set x_last [expr {$x0+$nf*$spacing}]
set ge_reach [expr {$end_var_w/2.0-0.185}]
for {set k 0} {$k <= $nf} {incr k} { column $ge $end_var_w $k }
rect metal3 [expr {$x0-0.1}] [expr {$y_ge-$ge_reach}] [expr {$x_last+0.1}] [expr {$y_ge+$ge_reach}]
stack $x0 [expr {$y_ge-0.6}] $x_last [expr {$y_ge+0.6}] 3 4
set head [expr {$end_var_w/2.0+0.22}]
for {set k 0} {$k < $nf} {incr k} {
    set side [expr {$k % 2 ? -1 : 1}]
    set x [expr {$x0+($k+0.5)*$spacing}]
    set y [expr {$y_ge+$side*$head}]
    foreach row {0.0 0.41 0.82} { cut via2 $x [expr {$y+$side*$row}] 0.2 }
    rect metal3 [expr {$x-0.1}] [expr {$y-$side*0.15}] [expr {$x+0.1}] [expr {$y+$side*1.15}]
    rect via3 [expr {$x-0.1}] [expr {$y+$side*0.25}] [expr {$x+0.1}] [expr {$y+$side*1.05}]
}
set x_heads [expr {-$x0-0.5*$spacing+0.2}]
set x_ge_bus [expr {[lindex $ge 3 2]+0.5}]
rect metal6 0 [lindex $y_gp 0] [expr {$x_ge_bus+1.85}] [lindex $y_gp 1]
rect metal4 -$x_heads [expr {$y_ge+$head+0.2}] $x_heads [expr {$y_ge+$head+1.1}]
stack -2.0 [expr {$y_ge+$head+0.25}] -0.5 [expr {$y_ge+$head+1.05}] 4 5
rect metal5 -2.0 [expr {$y_ge+$head+0.2}] -0.5 [lindex $y_gn 1]
stack -2.0 [expr {[lindex $y_gn 0]+0.42}] -0.5 [expr {[lindex $y_gn 1]-0.42}] 5 6
rect metal4 -$x_heads [expr {$y_ge-$head-0.2}] [expr {$x_ge_bus+1.5}] [expr {$y_ge-$head-1.1}]
stack $x_ge_bus [expr {$y_ge-$head-0.25}] [expr {$x_ge_bus+1.5}] [expr {$y_ge-$head-1.05}] 4 5
rect metal5 $x_ge_bus [expr {$y_ge-$head-1.1}] [expr {$x_ge_bus+1.5}] [lindex $y_gp 1]
stack $x_ge_bus [expr {[lindex $y_gp 0]+0.42}] [expr {$x_ge_bus+1.5}] [expr {[lindex $y_gp 1]-0.42}] 5 6

# tap groups on the axis: fingers alternate VGP and VGN over shared strips on VTS, the VGP heads on top
# and the VGN heads underneath, each taken on metal3 to metal5 into its coupling capacitor's bottom plate
proc tap_group {name y} {
    global var_w var_nf var_l x_vts x_cap
    set nf [expr {2*$var_nf}]
    set info [device varactor $name 0 $y $var_w $nf $var_l]
    lassign $info x0 spacing yc
    set x_last [expr {$x0+$nf*$spacing}]
    set reach [expr {$var_w/2.0-0.185}]
    set x_lead [expr {$x_cap-11.1}]

    # channel strips on one metal3 plate, out on metal4 to the VTS buses on both sides
    for {set k 0} {$k <= $nf} {incr k} { column $info $var_w $k }
    rect metal3 [expr {$x0-0.1}] [expr {$yc-$reach}] [expr {$x_last+0.1}] [expr {$yc+$reach}]
    stack $x0 [expr {$yc-0.6}] $x_last [expr {$yc+0.6}] 3 4
    rect metal4 -$x_vts [expr {$yc-0.6}] $x_vts [expr {$yc+0.6}]
    foreach s {-1 1} {
        stack [expr {$s*$x_vts-0.3}] [expr {$yc-0.6}] [expr {$s*$x_vts+0.3}] [expr {$yc+0.6}] 4 5
    }

    # gates, even fingers up and odd fingers down
    set head [expr {$var_w/2.0+0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set side [expr {$k % 2 ? -1 : 1}]
        foreach row {0.0 0.41 0.82} { cut via2 [expr {$x0+($k+0.5)*$spacing}] [expr {$yc+$side*($head+$row)}] 0.2 }
    }
    set x_inner [expr {$x0+($nf-1.5)*$spacing+0.2}]
    foreach s {-1 1} {
        set y_near [expr {$yc-$s*($head-0.145)}]
        set y_far [expr {$yc-$s*($head+1.2)}]
        rect metal3 [expr {$s*($x_lead+0.6)}] $y_near [expr {-$s*$x_inner}] $y_far
        stack [expr {$s*($x_lead-0.3)}] [expr {$y_near-$s*0.05}] [expr {-$s*($x_inner-0.1)}] [expr {$y_far+$s*0.05}] 3 5
        rect metal5 [expr {$s*($x_lead+0.6)}] $y_near [expr {-$s*$x_inner}] $y_far
    }
    return $info
}

# coupling capacitor, its bias resistor and the resistor's ladder bus on one side of a tap row
# The resistor sits above the row's centre, clear of the VTS line along it.
proc bias {s index y_row tap} {
    global x_cap cap_size x_res x_rail x_bus gate_res_l
    set side [expr {$s < 0 ? "p" : "n"}]
    mim c$side$index [expr {$s*$x_cap}] $y_row $cap_size
    set y [expr {$y_row+5.0}]
    set x_plate [expr {$x_cap+$cap_size/2.0+1.2}]
    rect metal5 [expr {$s*($x_cap+$cap_size/2.0-0.2)}] [expr {$y-0.25}] [expr {$s*($x_plate+0.25)}] [expr {$y+0.25}]
    cut via4 [expr {$s*$x_plate}] $y 0.4
    rect metal4 [expr {$s*($x_plate-0.2)}] [expr {$y-0.2}] [expr {$s*$x_res}] [expr {$y+0.2}]
    lassign [poly rppd r$side$index [expr {$s*$x_res}] $y $gate_res_l] xb yb
    up [expr {$s*$x_res}] $y 2 4
    up [expr {$s*$x_res}] $yb 2 4
    rect metal4 [expr {$s*$x_res}] [expr {$yb-0.2}] [expr {$s*($x_bus($tap)+0.2)}] [expr {$yb+0.2}]
    cut via4 [expr {$s*$x_bus($tap)}] $yb 0.4
    drop [expr {$s*$x_bus($tap)}] $yb $tap
    rect metal1 [expr {$s*($x_res+0.75)}] [expr {$yb-0.3}] [expr {$s*$x_rail}] [expr {$yb+0.3}]
    up [expr {$s*$x_rail}] $yb 1 2
}

# rows and columns under the enable device: the tap rows, then the bank row, then the floor
set y_rows [list [expr {$y_ge-$end_var_w/2.0-0.22-1.2-0.6-$cap_size/2.0-0.6}]]
lappend y_rows [expr {[lindex $y_rows 0]-$cap_size-2.0}]
set h [half $sw_w]
set y_bank [expr {[lindex $y_rows end]-$cap_size/2.0-1.4-$h}]
set y_floor [expr {$y_bank-$h-2.3}]
set x_cap [expr {($var_nf*2*0.53+2.0)/2.0+$lead_gap+$cap_size/2.0+0.6}]
set x_res [expr {$x_cap+$cap_size/2.0+3.2}]
set x_rail [expr {$x_res+1.6}]
set x_bus(VB1) [expr {$x_rail+1.2}]
set x_bus(VB2) [expr {$x_rail+2.0}]
set x_vts [expr {$x_rail+2.8}]
set x_vtune [expr {$x_rail+3.6}]
set x_en_bus [expr {$x_rail+4.4}]

# lanes under the floor, joined across the axis and run out to pins on the left edge
set lanes {VTUNE VTS VB1 VB2 VSS EN_ON RANGE_B EN_B VREG EN RANGE REP_ON}
set index 0
foreach net $lanes {
    set lane($net) [expr {$y_floor-1.0-0.8*$index}]
    incr index
}
foreach net $lanes {
    rect metal4 -$x_edge [expr {$lane($net)-0.2}] $x_edge [expr {$lane($net)+0.2}]
}
foreach net {VTUNE EN RANGE} {
    pin $net metal4 -$x_edge [expr {$lane($net)-0.2}] [expr {-$x_edge+0.6}] [expr {$lane($net)+0.2}]
}

# tap rows, their capacitors and bias, and the buses to the lanes
set index 0
foreach y $y_rows tap $ladder_taps {
    set info [tap_group v$index $y]
    foreach s {-1 1} {
        bias $s $index $y $tap
        guard $info $s [expr {$s*$x_rail}] -2.0
        up [expr {$s*$x_rail}] [expr {$y-2.0}] 1 2
    }
    incr index
}
foreach s {-1 1} {
    drop [expr {$s*$x_vts}] [lindex $y_rows 0] VTS
    rect metal4 [expr {$s*$x_vtune}] [expr {$y_ge-0.6}] 0 [expr {$y_ge+0.6}]
    stack [expr {$s*$x_vtune-0.3}] [expr {$y_ge-0.6}] [expr {$s*$x_vtune+0.3}] [expr {$y_ge+0.6}] 4 5
    drop [expr {$s*$x_vtune}] $y_ge VTUNE
    guard $ge $s [expr {$s*$x_rail}]
    up [expr {$s*$x_rail}] $y_ge 1 2
}

# VSS from the pair's and the enable device's rings to the rails, which run down to the floor
foreach s {-1 1} info [list $d1 $d2] {
    guard $en $s [expr {$s*$x_rail}]
    up [expr {$s*$x_rail}] $y_en 1 2
    guard $info $s [expr {$s*$x_rail}]
    up [expr {$s*$x_rail}] 0 1 2
    rect metal2 [expr {$s*$x_rail-0.2}] [expr {$y_floor-0.4}] [expr {$s*$x_rail+0.2}] 0
    up [expr {$s*$x_rail}] [expr {$y_floor-0.2}] 2 5
    drop [expr {$s*$x_rail}] [expr {$y_floor-0.2}] VSS
}

# enable gate out to its bus on the right
rect metal4 [expr {$x_en_on-0.2}] [expr {$y_en-0.2}] [expr {$x_en_bus+0.2}] [expr {$y_en+0.2}]
cut via4 $x_en_bus $y_en 0.4
drop $x_en_bus $y_en EN_ON

# bank switch on the axis between its plates: every strip carries a via2 column, and metal4 bars across
# the strips take BA (even strips) out to the left plate and BB (odd strips) to the right one
set sw [rfnmos msw 0 $y_bank $sw_w $sw_nf]
lassign $sw x0 spacing
set x_last [expr {$x0+$sw_nf*$spacing}]
for {set k 0} {$k <= $sw_nf} {incr k} { column $sw $sw_w $k }
set x_bank_cap [expr {[lindex $sw 3 2]+$lead_gap+0.6+$bank_size/2.0+0.6}]
set x_bank_in [expr {$x_bank_cap-$bank_size/2.0-0.6}]
set bars 14
for {set i 0} {$i < $bars} {incr i} {
    set y [expr {$y_bank+($i-($bars-1)/2.0)*1.45}]
    set s [expr {$i % 2 ? 1 : -1}]
    rect metal4 [expr {$s > 0 ? $x0-0.3 : -$x_bank_in-0.3}] [expr {$y-0.55}] [expr {$s > 0 ? $x_bank_in+0.3 : $x_last+0.3}] [expr {$y+0.55}]
    for {set k [expr {$i % 2}]} {$k <= $sw_nf} {incr k 2} {
        set x [expr {$x0+$k*$spacing}]
        rect via3 [expr {$x-0.1}] [expr {$y-0.55}] [expr {$x+0.1}] [expr {$y+0.55}]
    }
    stack [expr {$s*($x_bank_in+0.15)}] [expr {$y-0.5}] [expr {$s*([lindex $sw 3 2]+0.5)}] [expr {$y+0.5}] 4 5
}
for {set i 0} {$i < $bars} {incr i} {
    set y [expr {$y_bank+($i-($bars-1)/2.0)*1.45}]
    set s [expr {$i % 2 ? 1 : -1}]
    stack [expr {$s*([lindex $sw 3 2]-0.3)}] [expr {$y-0.5}] [expr {$s*0.5}] [expr {$y+0.5}] 4 5
}
set y_span [expr {($bars-1)/2.0*1.45+0.55}]
foreach s {-1 1} {
    rect metal5 [expr {$s*($x_bank_in+0.6)}] [expr {$y_bank-$y_span}] [expr {$s*0.3}] [expr {$y_bank+$y_span}]
}
set x_range_b [expr {[lindex $sw 3 0]-0.6}]
set y_below [expr {$y_bank-$h-0.8}]
gate $sw $sw_nf $sw_w 1 $x_range_b $y_below
cut via4 $x_range_b $y_below 0.4
drop $x_range_b $y_below RANGE_B
rect metal1 -0.3 [expr {$y_below-0.3}] 0.3 [expr {$y_bank-$h+0.46}]
up 0 $y_below 1 5
drop 0 $y_below VSS

# bank capacitors beside the switch, with their resistors to VSS outside
foreach s {-1 1} side {p n} {
    mim k$side [expr {$s*$x_bank_cap}] $y_bank $bank_size
    set x_bank_plate [expr {$x_bank_cap+$bank_size/2.0+1.2}]
    rect metal5 [expr {$s*($x_bank_cap+$bank_size/2.0-0.2)}] [expr {$y_bank-0.25}] [expr {$s*($x_bank_plate+0.25)}] [expr {$y_bank+0.25}]
    cut via4 [expr {$s*$x_bank_plate}] $y_bank 0.4
    rect metal4 [expr {$s*($x_bank_plate-0.2)}] [expr {$y_bank-0.2}] [expr {$s*$x_res}] [expr {$y_bank+0.2}]
    lassign [poly rhigh q$side [expr {$s*$x_res}] $y_bank $bank_res_l] xb yb
    up [expr {$s*$x_res}] $y_bank 2 4
    rect metal2 [expr {$s*$x_res}] [expr {$yb-0.2}] [expr {$s*($x_rail+0.2)}] [expr {$yb+0.2}]
    rect metal1 [expr {$s*($x_res+0.75)}] [expr {$y_bank-0.3}] [expr {$s*$x_rail}] [expr {$y_bank+0.3}]
    up [expr {$s*$x_rail}] $y_bank 1 2
}

# tap sheets on TopMetal1 over each side's capacitor top plates, reached from the tap lead over the gate
# bars on TopMetal2
set plate [expr {$cap_size/2.0-0.2}]
set bank_plate [expr {$bank_size/2.0-0.2}]
set y_sheet [expr {[lindex $y_rows 0]+$plate}]
foreach s {-1 1} {
    rect metal6 [expr {$s*($x_cap-$plate)}] [expr {[lindex $y_rows end]-$plate}] [expr {$s*($x_cap+$plate)}] $y_sheet
    rect metal6 [expr {$s*($x_bank_cap-$bank_plate)}] $y_bank [expr {$s*($x_bank_cap+$bank_plate)}] [expr {[lindex $y_rows end]-$plate}]
    set x [expr {$s*$x_tap_pin}]
    rect metal7 [expr {$x-2.0}] [expr {$y_sheet-6.0}] [expr {$x+2.0}] [lindex $y_dn 1]
    stack [expr {$x-2.0}] [expr {$y_sheet-6.0}] [expr {$x+2.0}] $y_sheet 6 7
    stack [expr {$x-2.0}] [lindex $y_dn 0] [expr {$x+2.0}] [lindex $y_dn 1] 6 7
}

# common-source bypass capacitor on the right, its top plate reached from the common-source plate
set x_bypass [expr {$x_en_bus+7.0+$bypass_size/2.0+0.6}]
set y_bypass 0.0
mim cbp $x_bypass $y_bypass $bypass_size
set x_link [expr {$x_en_bus-0.6}]
rect metal4 $x_cs $y_cs_bottom $x_link $y_cs_top
stack [expr {$x_link-2.0}] $y_cs_bottom $x_link $y_cs_top 4 6
rect metal6 [expr {$x_link-2.35}] [expr {$y_cs_bottom-0.35}] $x_bypass [expr {$y_cs_top+0.35}]
drop $x_bypass [expr {$y_bypass-$bypass_size/2.0-0.3}] VSS


# The core's supply current returns from the enable device's sources to the VSS pin: a thin lane here
# put about 50 Ohm in that path and lifted the common source, so the return runs on metal4 out to both
# sides and on TopMetal1 down the sides and along the floor to a TopMetal1 pin at the left edge.
set x_strap [expr {$x_en_bus+1.55}]
set y_strap [list [expr {$y_floor-5.5}] [expr {$y_floor-0.5}]]
rect metal4 [expr {-$x_strap-3.0}] $y_vss_bottom [expr {$x_strap+3.0}] $y_vss_top
foreach s {-1 1} {
    set x1 [expr {$s*$x_strap}]
    set x2 [expr {$s*($x_strap+3.0)}]
    stack $x1 [expr {$y_vss_bottom+0.1}] $x2 [expr {$y_vss_top-0.1}] 4 6
    rect metal6 [expr {$x1-$s*0.35}] [lindex $y_strap 0] [expr {$x2+$s*0.35}] [expr {$y_vss_top+0.25}]
}
rect metal6 -$x_edge [lindex $y_strap 0] [expr {$x_strap+3.35}] [lindex $y_strap 1]
pin VSS metal6 -$x_edge [lindex $y_strap 0] [expr {-$x_edge+3.0}] [lindex $y_strap 1]
rect metal5 [expr {-$x_edge+0.5}] [expr {$lane(VSS)-0.2}] [expr {-$x_edge+1.9}] [lindex $y_strap 1]
rect via4 [expr {-$x_edge+0.6}] [expr {$lane(VSS)-0.2}] [expr {-$x_edge+1.8}] [expr {$lane(VSS)+0.2}]
stack [expr {-$x_edge+0.5}] [expr {[lindex $y_strap 1]-2.0}] [expr {-$x_edge+1.9}] [expr {[lindex $y_strap 1]-0.6}] 5 6
# inverters, replica load and the tuning follower in a row under the lanes: name, type, finger width,
# fingers, length, upper strips, lower strips, gate, guard ring
set logic {
    m7  pmos 2.0 4  0.13 EN_B    VREG EN     VREG
    m6  nmos 2.0 2  0.13 EN_B    VSS  EN     VSS
    m9  pmos 2.0 12 0.13 EN_ON   VREG EN_B   VREG
    m8  nmos 2.0 4  0.13 EN_ON   VSS  EN_B   VSS
    m11 pmos 2.0 1  0.13 RANGE_B VREG RANGE  VREG
    m10 nmos 1.0 1  0.13 RANGE_B VSS  RANGE  VSS
    m4  nmos 2.0 42 0.13 VREG    REP  VREG   VSS
    m5  nmos 2.0 38 0.13 VSS     REP  REP_ON VSS
    m15 nmos 2.0 8  0.13 VREG    VTS  VTUNE  VSS
    m13 pmos 2.0 2  0.13 REP_ON  VREG EN_ON  VREG
    m12 nmos 2.0 1  0.3  REP_ON  VSS  EN_ON  VSS
}
set tallest 0.0
foreach {name type w nf length upper lower gate_net ring} $logic { set tallest [expr {max($tallest,$w)}] }
set y_row [expr {$lane(RANGE)-3.0-[half $tallest]}]
set x [expr {-$x_edge+2.6}]
foreach {name type w nf length upper lower gate_net ring} $logic {
    set width [expr {$nf*0.51+2.5}]
    set h [half $w]
    set info [$type $name [expr {$x+1.0+$width/2.0}] $y_row $w $nf $length]
    set x_gate $x
    set x_upper [expr {$x+$width+1.6}]
    set x_lower [expr {$x+$width+2.4}]
    set x_ring [expr {$x+$width+3.2}]
    set y_upper [expr {$y_row+$h+0.5}]
    set y_lower [expr {$y_row-$h-0.5}]
    strips $info $nf $y_upper $y_lower
    track $info $nf $y_upper $x_upper
    track $info $nf $y_lower $x_lower
    cut via4 $x_upper $y_upper 0.4
    cut via4 $x_lower $y_lower 0.4
    gate $info $nf $w 1 $x_gate $lane($gate_net)
    guard $info 1 $x_ring
    up $x_ring $y_row 1 5
    foreach {xv yv net} [list $x_upper $y_upper $upper $x_lower $y_lower $lower $x_ring $y_row $ring] {
        if {[info exists lane($net)]} { drop $xv $yv $net }
    }
    set where_row($name) [list $info $nf $y_upper $y_lower]
    set x [expr {$x+$width+4.2}]
}

# The replica carries about the oscillating core's current, near 6 mA, so each of its three connections is a
# sheet with a via on every strip, which leaves 1.3 Ohm to VREG, 2.6 Ohm across REP and 1.5 Ohm to VSS on the
# rc extraction, about half of it in the devices' own strip terminals. Metal5 over the lower halves of M4 and
# M5 joins their REP strips; metal5 over M4's upper half rises to a TopMetal1 band that runs to the VREG pin at the left edge,
# and metal5 over M5's upper half rises to a TopMetal1 sheet that joins the VSS strap over the lanes.
# Each strip also takes via2 and via3 along its own half of the device onto a metal4 plate that covers
# that half and its track, and via4 on the plate over the guard ring as well as on the track.
proc replica_sheet {where strips_y y1 y2} {
    lassign $where info nf
    lassign $info x0 spacing yc
    set first [expr {$strips_y eq "upper" ? 0 : 1}]
    set side [expr {$strips_y eq "upper" ? 1 : -1}]
    set y_track [lindex $where [expr {$strips_y eq "upper" ? 2 : 3}]]
    set reach 0.815
    set y_ring [expr {$yc+$side*1.55}]
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [expr {$x0+$k*$spacing}]
        rect via2 [expr {$x-0.1}] [expr {$yc+$side*0.3}] [expr {$x+0.1}] [expr {$yc+$side*$reach}]
        rect via3 [expr {$x-0.1}] [expr {$yc+$side*0.3}] [expr {$x+0.1}] [expr {$yc+$side*$reach}]
        cut via4 $x $y_track 0.4
        cut via4 $x $y_ring 0.4
    }
    rect metal4 [expr {$x0-0.1}] [expr {$yc+$side*0.25}] [expr {$x0+$nf*$spacing+0.1}] [expr {$y_track+$side*0.2}]
    set x1 [expr {$x0-0.3}]
    set x2 [expr {$x0+$nf*$spacing+0.3}]
    rect metal5 $x1 $y1 $x2 $y2
    return [list $x1 $x2]
}
# TopVia1 from a metal5 sheet every 2.5 um along it, each its own area so that the extraction spreads them
proc replica_vias {x1 x2 y1 y2} {
    set count [expr {int(floor(($x2-$x1-1.0)/2.5))+1}]
    set start [expr {($x1+$x2)/2.0-($count-1)*1.25}]
    for {set k 0} {$k < $count} {incr k} {
        set xv [expr {$start+$k*2.5}]
        stack [expr {$xv-0.5}] $y1 [expr {$xv+0.5}] $y2 5 6
    }
}
set y_half_low [expr {$y_row-0.6}]
set y_half_high [expr {$y_row+0.6}]
set y_track_low [expr {[lindex $where_row(m4) 3]-0.2}]
set y_track_high [expr {[lindex $where_row(m4) 2]+0.2}]
lassign [replica_sheet $where_row(m4) lower $y_track_low $y_half_low] x4_left
lassign [replica_sheet $where_row(m5) lower $y_track_low $y_half_low] x5_left x5_right
rect metal5 $x4_left $y_track_low $x5_right $y_half_low
lassign [replica_sheet $where_row(m4) upper $y_half_high $y_track_high] x4_left x4_right
lassign [replica_sheet $where_row(m5) upper $y_half_high $y_track_high] x5_left x5_right
set y_via_low [expr {$y_half_high+0.45}]
set y_via_high [expr {$y_track_high-0.45}]
replica_vias $x4_left $x4_right $y_via_low $y_via_high
replica_vias $x5_left $x5_right $y_via_low $y_via_high
# TopMetal1 keeps 1.64 um from the VSS strap above, and the VREG pin sits on the band's left end
set y_band_top [expr {[lindex $y_strap 0]-1.7}]
set y_band_bottom [expr {$y_half_high+0.05}]
rect metal6 -$x_edge $y_band_bottom [expr {$x4_right+0.35}] $y_band_top
pin VREG metal6 -$x_edge $y_band_bottom [expr {-$x_edge+3.0}] $y_band_top
rect metal6 [expr {$x5_left-0.35}] $y_band_bottom [expr {$x5_right+0.35}] [lindex $y_strap 0]
# the VREG lane joins the band at the left edge, on metal5 over the lanes under it
set x_join [expr {-$x_edge+1.5}]
rect metal5 [expr {$x_join-0.65}] [expr {$y_band_bottom+0.5}] [expr {$x_join+0.65}] [expr {$lane(VREG)+0.2}]
cut via4 $x_join $lane(VREG) 0.4
stack [expr {$x_join-0.5}] [expr {$y_band_bottom+0.6}] [expr {$x_join+0.5}] [expr {$y_band_bottom+1.6}] 5 6

# local lanes under the logic row, each joined once to its lane near the right edge
set local {VREG T1 T2 VB1 VB2 VSS VTS}
set y_local [expr {$y_row-[half $tallest]-2.5}]
set index 0
foreach net $local {
    set lane(local_$net) [expr {$y_local-0.8*$index}]
    incr index
}
set x_channel [expr {$x_edge-4.0}]
foreach net $local {
    rect metal4 -$x_edge [expr {$lane(local_$net)-0.2}] $x_edge [expr {$lane(local_$net)+0.2}]
    if {[info exists lane($net)]} {
        drop $x_channel $lane(local_$net) $net
        cut via4 $x_channel $lane(local_$net) 0.4
        set x_channel [expr {$x_channel+0.8}]
    }
}

# ladder, tap filters and the follower's load as chains of equal rhigh segments, joined alternately at
# their feet and heads
proc chain {name from to total x y} {
    global lane
    set count [expr {int(ceil($total/37.0))}]
    set length [expr {$total/$count}]
    set ends {}
    for {set k 0} {$k < $count} {incr k} {
        set xk [expr {$x+2.8*$k}]
        lassign [poly rhigh $name$k $xk $y $length] xb yb box
        if {$k > 0} {
            set y_join [expr {$k % 2 ? $yb : $y}]
            rect metal2 [expr {$xk-2.8}] [expr {$y_join-0.2}] $xk [expr {$y_join+0.2}]
            rect metal1 [expr {$xk-2.8+0.81}] [expr {$y-1.0}] [expr {$xk-0.81}] [expr {$y-0.4}]
        }
    }
    # take the free end out beside its segment, so that a one-segment chain keeps its two drops apart
    set x_last [expr {$x+2.8*($count-1)}]
    set y_last [expr {$count % 2 ? $yb : $y}]
    rect metal2 $x_last [expr {$y_last-0.2}] [expr {$x_last+1.2}] [expr {$y_last+0.2}]
    set x_out [expr {$x_last+1.0}]
    foreach {xe ye net} [list $x $y $from $x_out $y_last $to] {
        up $xe $ye 2 5
        drop $xe $ye local_$net
    }
    return [list $x_out $y_last [expr {$x+2.8*$count}] [expr {$y-$length-2.4}]]
}

set ladder {
    r13 T1   VB1 368.0
    r10 VREG T1  2.2
    r16 T2   VB2 368.0
    r11 T1   T2  12.5
    r12 T2   VSS 51.4
    r19 VSS  VTS 3.4
}
set y_chain [expr {$lane(local_VSS)-2.5}]
set x_first [expr {-$x_edge+2.0}]
set x $x_first
set y_chain_bottom $y_chain
foreach {name from to total} $ladder {
    if {$x > $x_first} {
        rect metal1 [expr {$x_previous+0.81}] [expr {$y_chain-1.0}] [expr {$x-0.81}] [expr {$y_chain-0.4}]
    }
    lassign [chain $name $from $to $total $x $y_chain] x_last y_last x_next y_bottom
    set chain_end($to) [list $x_last $y_last [expr {($x+$x_last)/2.0}]]
    set y_chain_bottom [expr {min($y_chain_bottom,$y_bottom)}]
    set x_previous [expr {$x_next-2.8}]
    set x [expr {$x_next+0.4}]
}

# tap filter capacitors and the VTS capacitor as columns of units under their chains, bottom plates
# joined on VSS. Each bottom plate reaches 0.6 um past its unit, so units 1.8 um apart keep neighbouring
# plates at least 0.6 um apart, the space that metal5 needs beside a line wider than 10 um over a run of
# more than 10 um.
set unit_gap 1.8
set y_unit [expr {$y_chain_bottom-3.0-$filter_unit/2.0}]
set pitch [expr {$filter_unit+$unit_gap}]
set x_free -1e9
foreach {net units} [list VB1 $filter_units VB2 $filter_units VTS 1] {
    lassign $chain_end($net) x_last y_last x_centre
    # a column under a short chain moves right, clear of the column before it
    set x_centre [expr {max($x_centre, $x_free+$filter_unit/2.0)}]
    set chain_end($net) [list $x_last $y_last $x_centre]
    set x_free [expr {$x_centre+$filter_unit/2.0+$unit_gap}]
    for {set k 0} {$k < $units} {incr k} {
        mim f$net$k $x_centre [expr {$y_unit-$k*$pitch}] $filter_unit
    }
    set y_link [expr {$y_unit+$filter_unit/2.0+2.4}]
    rect metal5 [expr {$x_last-0.2}] $y_link [expr {$x_last+0.2}] $y_last
    up $x_last $y_link 5 6
    rect metal6 [expr {$x_last-1.0}] [expr {$y_unit-($units-1)*$pitch}] [expr {$x_last+1.0}] $y_link
    rect metal5 [expr {$x_centre-1.0}] [expr {$y_unit-($units-1)*$pitch}] [expr {$x_centre+1.0}] $y_unit
}
lassign $chain_end(VB1) x_last y_last x_centre
set x_filter_left [expr {$x_centre-$filter_unit/2.0-0.6}]
lassign $chain_end(VTS) x_last y_last x_centre
set x_filter_right [expr {$x_centre+$filter_unit/2.0+0.6}]
set y_filter $y_unit
rect metal5 $x_filter_left [expr {$y_filter-3.0}] $x_filter_right [expr {$y_filter+3.0}]

# chain rings and filter plates to the local VSS lane on the left
set x_vss [expr {min($x_first,$x_filter_left)-1.6}]
rect metal1 $x_vss [expr {$y_chain-1.0}] [expr {$x_first-0.81}] [expr {$y_chain-0.4}]
up $x_vss [expr {$y_chain-0.7}] 1 5
rect metal5 [expr {$x_vss-0.2}] $y_filter [expr {$x_filter_left+0.2}] [expr {$y_filter+0.4}]
drop $x_vss $y_filter local_VSS
rect metal4 [expr {$x_vss-0.4}] [expr {$lane(local_VSS)-0.2}] -$x_edge [expr {$lane(local_VSS)+0.2}]

# write the cell
save sousplit_core
gds write sousplit_core.gds
quit -noprompt
