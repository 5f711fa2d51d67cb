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

# place a MOS centred on x y, and return strip 0, strip spacing, centre y and its box
proc device {kind name x y w nf {l 0.13}} {
    box 0 0 0 0

    # a plain device drawn with the RF device's rings, so that it extracts without RF mode
    set rings [expr {[string match rf* $kind] ? {} : {guard 1 gate_ring 1 conn_gates 1}}]
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf {*}$rings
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
    return [list $x0 $spacing $yc [box values]]
}

# RF devices for the tank, plain ones for the rest
proc rfnmos {name x y w nf {l 0.13}} { device rfnmos $name $x $y $w $nf $l }
proc rfpmos {name x y w nf {l 0.13}} { device rfpmos $name $x $y $w $nf $l }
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

# stack vias from one metal to another on a point, with top-metal pads wide enough for their rules
proc up {x y from to} {
    set names {via1 via2 via3 via4 via5 via6}
    for {set layer $from} {$layer < $to} {incr layer} {
        set size [expr {$layer == 5 ? 1.3 : ($layer == 6 ? 2.0 : 0.4)}]
        cut [lindex $names [expr {$layer-1}]] $x $y $size
    }
    if {$from <= 6 && $to >= 6} { cut metal6 $x $y 2.0 }
    if {$to == 7} { cut metal7 $x $y 2.6 }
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

# half height of an RF MOS from its centre to its guard ring's outer edge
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

# tie a device's guard ring sideways on metal1
proc guard {info side x} {
    lassign [lindex $info 3] x1 y1 x2 y2
    set yc [lindex $info 2]
    set edge [expr {$side < 0 ? $x1+0.46 : $x2-0.46}]
    rect metal1 $edge [expr {$yc-0.3}] $x [expr {$yc+0.3}]
}

# varactor and capacitor wings, the P side to the left and its N twin mirrored to the right

proc wing {s taps} {
    global var_l y_floor x_end x_track x_tap_pin y_lead var_w var_nf cap_size bank_size gate_res_l bank_res_l rows bank_y
    global wing_x ladder_taps
    set side [expr {$s < 0 ? "p" : "n"}]
    set var_x [expr {$var_nf*0.51+2.6}]
    set var_half [expr {$var_w/2.0+1.05}]
    set x_cap [expr {$x_track+8.6+$cap_size/2.0}]
    set x_plate [expr {$x_cap+$cap_size/2.0+1.2}]
    set x_res [expr {$x_plate+2.0}]
    set x_rail_res [expr {$x_res+1.6}]
    set x_f0 [expr {$x_res+2.4}]
    set x_var [expr {$x_f0+3.4+$var_x/2.0}]
    set x_gate [expr {$x_var-$var_x/2.0-0.8}]
    set x_tune [expr {$x_var+$var_x/2.0+1.0}]
    set x_rail_var [expr {$x_tune+0.8}]
    array set wing_x [list tune $x_tune f0 $x_f0 rail $x_rail_res edge [expr {$x_rail_var+1.0}]]

    # tap lead from the pin's column to a TopMetal1 sheet over the coupling capacitors' top plates
    set plate [expr {$cap_size/2.0-0.2}]
    set y_sheet [expr {[lindex $rows end]-$cap_size/2.0}]
    rect metal6 [expr {$s*($x_tap_pin-1.0)}] [expr {$y_lead-1.5}] [expr {$s*($x_cap+$plate)}] [expr {$y_lead+1.5}]
    rect metal6 [expr {$s*($x_cap-$plate)}] $y_sheet [expr {$s*($x_cap+$plate)}] [expr {$y_lead+1.5}]

    foreach y $rows f $taps {
        set index [lsearch $rows $y]

        # coupling capacitor, its bottom plate out to the gate line
        mim c$side$index [expr {$s*$x_cap}] $y $cap_size
        rect metal5 [expr {$s*($x_cap+$cap_size/2.0-0.2)}] [expr {$y-0.25}] [expr {$s*($x_plate+0.25)}] [expr {$y+0.25}]
        cut via4 [expr {$s*$x_plate}] $y 0.4

        # varactor group: source and drain strips to VTS on the outer bus, gate inward to the gate line
        set info [rfnmos v$side$index [expr {$s*$x_var}] $y $var_w $var_nf $var_l]
        set y_up [expr {$y+$var_half+0.5}]
        set y_down [expr {$y-$var_half-0.5}]
        strips $info $var_nf $y_up $y_down
        foreach yt [list $y_up $y_down] {
            rect metal4 [expr {$s*($x_var-$var_x/2.0+1.0)}] [expr {$yt-0.2}] [expr {$s*($x_tune+0.2)}] [expr {$yt+0.2}]
            cut via4 [expr {$s*$x_tune}] $yt 0.4
        }
        gate $info $var_nf $var_w 1 [expr {$s*$x_gate}] $y
        rect metal4 [expr {$s*($x_plate-0.2)}] [expr {$y-0.2}] [expr {$s*$x_gate}] [expr {$y+0.2}]

        # gate bias resistor from the gate line down to its ladder tap's bus
        lassign [poly rppd r$side$index [expr {$s*$x_res}] $y $gate_res_l] xb yb
        up [expr {$s*$x_res}] $y 2 4
        set x_f [expr {$x_f0+0.8*[lsearch $ladder_taps $f]}]
        up [expr {$s*$x_res}] $yb 2 4
        rect metal4 [expr {$s*$x_res}] [expr {$yb-0.2}] [expr {$s*($x_f+0.2)}] [expr {$yb+0.2}]
        cut via4 [expr {$s*$x_f}] $yb 0.4
        rect metal5 [expr {$s*($x_f-0.2)}] [expr {$yb+0.2}] [expr {$s*($x_f+0.2)}] $y_floor

        # substrate ties to the metal2 rails
        guard $info $s [expr {$s*$x_rail_var}]
        up [expr {$s*$x_rail_var}] $y 1 2
        rect metal1 [expr {$s*($x_res+0.75)}] [expr {$yb-0.3}] [expr {$s*$x_rail_res}] [expr {$yb+0.3}]
        up [expr {$s*$x_rail_res}] $yb 1 2
    }

    # bank capacitor under the column: top plate on the sheet, bottom plate out and back under it to the switch
    mim k$side [expr {$s*$x_cap}] $bank_y $bank_size
    set bank_plate [expr {$bank_size/2.0-0.2}]
    rect metal6 [expr {$s*($x_cap-$bank_plate)}] $bank_y [expr {$s*($x_cap+$bank_plate)}] $y_sheet
    set x_bank_plate [expr {$x_cap+$bank_size/2.0+1.2}]
    rect metal5 [expr {$s*($x_cap+$bank_size/2.0-0.2)}] [expr {$bank_y-0.25}] [expr {$s*($x_bank_plate+0.25)}] [expr {$bank_y+0.25}]
    cut via4 [expr {$s*$x_bank_plate}] $bank_y 0.4
    rect metal4 [expr {$s*($x_end-1.0)}] [expr {$bank_y-0.2}] [expr {$s*$x_res}] [expr {$bank_y+0.2}]
    lassign [poly rhigh q$side [expr {$s*$x_res}] $bank_y $bank_res_l] xb yb
    up [expr {$s*$x_res}] $bank_y 2 4
    rect metal2 [expr {$s*$x_res}] [expr {$yb-0.2}] [expr {$s*($x_rail_res+0.2)}] [expr {$yb+0.2}]
    rect metal1 [expr {$s*($x_res+0.75)}] [expr {$bank_y-0.3}] [expr {$s*$x_rail_res}] [expr {$bank_y+0.3}]
    up [expr {$s*$x_rail_res}] $bank_y 1 2

    # rails and buses down to the floor of the core
    set y_top [expr {[lindex $rows 0]+$var_half+0.7}]
    rect metal5 [expr {$s*($x_tune-0.2)}] $y_top [expr {$s*($x_tune+0.2)}] $y_floor
    foreach x [list $x_rail_res $x_rail_var] {
        rect metal2 [expr {$s*($x-0.2)}] $y_top [expr {$s*($x+0.2)}] $y_floor
    }
    rect metal2 [expr {$s*($x_rail_res-0.2)}] [expr {$y_floor-0.4}] [expr {$s*($x_rail_var+0.2)}] $y_floor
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
set track 0.8
set gate_track 1.6
set rows {0.0 -25.0}
set bank_y -50.0

# pair row, outer to inner on each side: dummy, A (drain on the side's own tap), B (drain on the other tap)
set half_nf [expr {$pair_nf/2}]
set unit_x [expr {$half_nf*0.51+2.6}]
set dummy_x [expr {$dummy_nf*0.51+2.6}]
set xb [expr {$gap/2.0+$unit_x/2.0}]
set xa [expr {$xb+$unit_x+$gap}]
set xd [expr {$xa+$unit_x/2.0+$gap+$dummy_x/2.0}]
set b1 [rfnmos mb1 -$xb 0 $pair_w $half_nf]
set b2 [rfnmos mb2 $xb 0 $pair_w $half_nf]
set a1 [rfnmos ma1 -$xa 0 $pair_w $half_nf]
set a2 [rfnmos ma2 $xa 0 $pair_w $half_nf]
set d1 [nmos md1 -$xd 0 $pair_w $dummy_nf]
set d2 [nmos md2 $xd 0 $pair_w $dummy_nf]

# tracks: two drain tracks above, the common source below, then two gate tracks
set reach [lindex $a1 3 3]
set y_inner [expr {$reach+0.5}]
set y_outer [expr {$y_inner+$track}]
set y_cs [expr {-$reach-0.5}]
set y_gate_in [expr {$y_cs-$track-0.4}]
set y_gate_out [expr {$y_gate_in-$gate_track}]

# A1 and B2 drain to the inner track, B1 and A2 to the outer one, every source down
strips $a1 $half_nf $y_inner $y_cs
strips $b1 $half_nf $y_outer $y_cs
strips $b2 $half_nf $y_inner $y_cs
strips $a2 $half_nf $y_outer $y_cs
foreach info [list $d1 $d2] { strips $info $dummy_nf $y_cs $y_cs }

# gates from their lower bars, A1 and B2 to the inner gate track, B1 and A2 to the outer one
set x_ga [expr {$xa+$unit_x/2.0+$gap/2.0}]
set x_gb [expr {$xb+$unit_x/2.0+$gap/2.0}]
set x_gd [expr {$xd+$dummy_x/2.0+0.5}]
gate $a1 $half_nf $pair_w -1 -$x_ga $y_gate_in
gate $b1 $half_nf $pair_w -1 -$x_gb $y_gate_out
gate $b2 $half_nf $pair_w -1 $x_gb $y_gate_in
gate $a2 $half_nf $pair_w -1 $x_ga $y_gate_out
gate $d1 $dummy_nf $pair_w -1 -$x_gd $y_cs
gate $d2 $dummy_nf $pair_w -1 $x_gd $y_cs

# guard rings joined across the gaps
guard $d1 1 [expr {[lindex $a1 3 0]+0.46}]
guard $a1 1 [expr {[lindex $b1 3 0]+0.46}]
guard $b1 1 [expr {[lindex $b2 3 0]+0.46}]
guard $b2 1 [expr {[lindex $a2 3 0]+0.46}]
guard $a2 1 [expr {[lindex $d2 3 0]+0.46}]

# two tracks that swap sides at the axis, so that each net runs inner on one half and outer on the other;
# the first net crosses on metal5, the second on metal3
proc twist {y_in y_out x_end width} {
    set half [expr {$width/2.0}]
    rect metal4 -$x_end [expr {$y_in-$half}] -0.4 [expr {$y_in+$half}]
    rect metal4 0.4 [expr {$y_out-$half}] $x_end [expr {$y_out+$half}]
    rect metal4 -$x_end [expr {$y_out-$half}] -0.8 [expr {$y_out+$half}]
    rect metal4 0.8 [expr {$y_in-$half}] $x_end [expr {$y_in+$half}]
    cut via4 -0.6 $y_in 0.4
    cut via4 0.6 $y_out 0.4
    rect metal5 -0.8 $y_in -0.4 $y_out
    rect metal5 -0.8 [expr {$y_out-0.2}] 0.8 [expr {$y_out+0.2}]
    cut via3 -1.0 $y_out 0.4
    cut via3 1.0 $y_in 0.4
    rect metal3 -1.2 $y_out -0.8 $y_in
    rect metal3 -1.2 [expr {$y_in-0.2}] 1.2 [expr {$y_in+0.2}]
}

# metal4 tracks out to the gate-end pins, each mirrored about the axis in length
set x_end [expr {$x_gd+0.5}]
set x_tap_pin [expr {$x_end-1.0}]
set x_end_pin [expr {$x_end+3.7}]
set x_track [expr {$x_end_pin+0.3}]
twist $y_inner $y_outer $x_track 0.4
twist $y_gate_in $y_gate_out $x_track 1.2
rect metal4 -$x_end [expr {$y_cs-0.2}] $x_end [expr {$y_cs+0.2}]

# pins on the top edge: taps on TopMetal1 leads from the inner drain track, gate ends on TopMetal2
# from the outer gate track, the P side left and the N side right
set y_lead [expr {[lindex $rows 0]+$cap_size/2.0+0.6+1.64+1.5}]
set y_top [expr {$y_lead+3.2}]
foreach s {-1 1} tap {DP DN} end {GP GN} {
    up [expr {$s*$x_tap_pin}] $y_inner 4 6
    rect metal6 [expr {$s*$x_tap_pin-1.0}] $y_inner [expr {$s*$x_tap_pin+1.0}] $y_top
    up [expr {$s*$x_tap_pin}] [expr {$y_top-1.3}] 6 7
    pin $tap metal7 [expr {$s*$x_tap_pin-1.3}] [expr {$y_top-2.6}] [expr {$s*$x_tap_pin+1.3}] $y_top
    up [expr {$s*$x_end_pin}] $y_gate_out 4 7
    rect metal7 [expr {$s*$x_end_pin-1.3}] $y_gate_out [expr {$s*$x_end_pin+1.3}] $y_top
    pin $end metal7 [expr {$s*$x_end_pin-1.3}] [expr {$y_top-2.6}] [expr {$s*$x_end_pin+1.3}] $y_top
}

# wings, with the floor under the bank switch and the bank rows
set y_en [expr {$y_gate_out-1.8-[half $en_w]}]
set y_en_on [expr {$y_en-[half $en_w]-1.3}]
set y_bypass [expr {$y_en_on-3.0-$bypass_size/2.0-0.6}]
set y_sw [expr {min($bank_y, $y_bypass-$bypass_size/2.0-0.6-2.5-[half $sw_w])}]
set y_floor [expr {min($bank_y-max($bank_res_l+2.5, $bank_size/2.0+0.6), $y_sw-[half $sw_w]-0.5)-1.5}]
wing -1 {VB1 VB2}
wing 1 {VB1 VB2}
set x_tune $wing_x(tune)
set x_rail $wing_x(rail)

# enable device under the pair: drains up to the common source, sources down, gate out to the right
set h [half $en_w]
set y_en_cs [expr {$y_en+$h+0.5}]
set y_en_vss [expr {$y_en-$h-0.5}]
set en [nmos men 0 $y_en $en_w $en_nf]
set en_right [lindex $en 3 2]
set x_side [expr {$bypass_size/2.0+1.6}]
strips $en $en_nf $y_en_cs $y_en_vss
track $en $en_nf $y_en_cs -$xb
track $en $en_nf $y_en_cs $xb
foreach x [list -$xb $xb] {
    rect metal5 [expr {$x-0.2}] $y_en_cs [expr {$x+0.2}] $y_cs
    cut via4 $x $y_en_cs 0.4
    cut via4 $x $y_cs 0.4
}

# sources and the gate's inverter run out beside the bypass capacitor below; the source vertical
# also takes the pair's joined guard rings from the bar between D1 and A1
track $en $en_nf $y_en_vss -$x_side
cut via4 -$x_side $y_en_vss 0.4
guard $en -1 -$x_side
up -$x_side $y_en 1 5
up -$x_side 0 1 5
rect metal5 [expr {-$x_side-0.2}] $y_en_vss [expr {-$x_side+0.2}] 0
set x_en_on [expr {$en_right+0.6}]
gate $en $en_nf $en_w -1 $x_en_on $y_en_on
rect metal4 [expr {$x_en_on-0.2}] [expr {$y_en_on-0.2}] [expr {$x_side+0.2}] [expr {$y_en_on+0.2}]
cut via4 $x_side $y_en_on 0.4

# gate-end varactors beside the pair's ends: gates inward to the outer gate track (GP left, GN right),
# source and drain strips to two VTUNE tracks underneath, rings tied to the dummy's ring
set h [half $end_var_w]
set end_var_x [expr {$end_var_nf*0.51+2.6}]
set y_end_var [expr {$y_gate_out-1.2-$h}]
set x_end_var [expr {$x_end+1.2+$end_var_x/2.0}]
set x_end_tune [expr {$x_end_var+$end_var_x/2.0+0.8}]
foreach s {-1 1} side {p n} {
    set info [rfnmos e$side [expr {$s*$x_end_var}] $y_end_var $end_var_w $end_var_nf $var_l]
    set y_lower [expr {$y_end_var-$h-0.5}]
    set y_lowest [expr {$y_end_var-$h-1.3}]
    strips $info $end_var_nf $y_lower $y_lowest
    foreach y [list $y_lower $y_lowest] {
        track $info $end_var_nf $y [expr {$s*$x_end_tune}]
        cut via4 [expr {$s*$x_end_tune}] $y 0.4
    }
    rect metal5 [expr {$s*$x_end_tune-0.2}] $y_lowest [expr {$s*$x_end_tune+0.2}] $y_lower
    gate $info $end_var_nf $end_var_w 1 [expr {$s*($x_end+0.6)}] $y_gate_out
    guard $info [expr {-$s}] [expr {$s*($x_end-1.46)}]
    rect metal1 [expr {$s*($x_end-1.46)-0.15}] [expr {$y_end_var-0.3}] [expr {$s*($x_end-1.46)+0.15}] 0
}

# common-source bypass under the enable device: top plate up to its drains, bottom plate to the sources
mim cbp 0 $y_bypass $bypass_size
set y_link [expr {$y_bypass+$bypass_size/2.0+2.2}]
rect metal5 -0.2 $y_link 0.2 $y_en_cs
cut via4 0 $y_en_cs 0.4
up 0 $y_link 5 6
rect metal6 -1.0 $y_bypass 1.0 $y_link
rect metal5 -$x_side [expr {$y_bypass-0.25}] [expr {-$bypass_size/2.0}] [expr {$y_bypass+0.25}]

# bank switch on the axis under the bypass capacitor: BA strips up, BB strips down
set h [half $sw_w]
set sw [rfnmos msw 0 $y_sw $sw_w $sw_nf]
set sw_left [expr {[lindex $sw 3 0]}]
set sw_right [expr {[lindex $sw 3 2]}]
set x_bank_link [expr {$x_end-1.0}]
strips $sw $sw_nf [expr {$y_sw+$h+0.5}] [expr {$y_sw-$h-0.5}]
track $sw $sw_nf [expr {$y_sw+$h+0.5}] -$x_bank_link
track $sw $sw_nf [expr {$y_sw-$h-0.5}] $x_bank_link
foreach s {-1 1} {
    set y_link [expr {$y_sw-$s*($h+0.5)}]
    rect metal5 [expr {$s*$x_bank_link-0.2}] [expr {min($bank_y,$y_link)}] [expr {$s*$x_bank_link+0.2}] [expr {max($bank_y,$y_link)}]
    cut via4 [expr {$s*$x_bank_link}] $bank_y 0.4
    cut via4 [expr {$s*$x_bank_link}] $y_link 0.4
}
set x_range_b [expr {$sw_left-0.6}]
gate $sw $sw_nf $sw_w 1 $x_range_b [expr {$y_sw+$h+1.3}]
cut via4 $x_range_b [expr {$y_sw+$h+1.3}] 0.4
set x_vss_sw [expr {$sw_right+0.6}]
guard $sw 1 $x_vss_sw
up $x_vss_sw $y_sw 1 5

# lanes under the floor, joined across the axis and run out to pins on the left edge
set x_edge [expr {$wing_x(edge)+2.0}]
set lanes {VTUNE VTS VB1 VB2 VSS EN_ON RANGE_B EN_B VREG EN RANGE}
set index 0
foreach net $lanes {
    set lane($net) [expr {$y_floor-1.0-0.8*$index}]
    incr index
}
set x_f0 $wing_x(f0)
foreach s {-1 1} {
    foreach net {VTS VB1 VB2} x [list $x_tune $x_f0 [expr {$x_f0+0.8}]] {
        rect metal5 [expr {$s*$x-0.2}] $lane($net) [expr {$s*$x+0.2}] $y_floor
        cut via4 [expr {$s*$x}] $lane($net) 0.4
    }
}
set x_lane_end $x_edge
foreach net $lanes {
    rect metal4 -$x_edge [expr {$lane($net)-0.2}] $x_lane_end [expr {$lane($net)+0.2}]
}
foreach net {VTUNE VSS VREG EN RANGE} {
    pin $net metal4 -$x_edge [expr {$lane($net)-0.2}] [expr {-$x_edge+0.6}] [expr {$lane($net)+0.2}]
}

# rail floors and device verticals down to their lanes
proc drop {x y net} {
    global lane
    rect metal5 [expr {$x-0.2}] [expr {min($y,$lane($net))}] [expr {$x+0.2}] [expr {max($y,$lane($net))}]
    cut via4 $x $lane($net) 0.4
}
drop -$x_side $y_en VSS
foreach s {-1 1} { drop [expr {$s*$x_end_tune}] $y_end_var VTUNE }
drop $x_side $y_en_on EN_ON
drop $x_range_b [expr {$y_sw+[half $sw_w]+1.3}] RANGE_B
drop $x_vss_sw $y_sw VSS
foreach s {-1 1} {
    up [expr {$s*$x_rail}] [expr {$y_floor-0.2}] 2 5
    drop [expr {$s*$x_rail}] [expr {$y_floor-0.2}] VSS
}

# inverters, replica load and the tuning follower in a row under the lanes: name, type, finger width,
# fingers, upper strips, lower strips, gate, guard ring
set logic {
    m7  pmos 2.0 4  EN_B    VREG EN    VREG
    m6  nmos 2.0 2  EN_B    VSS  EN    VSS
    m9  pmos 2.0 12 EN_ON   VREG EN_B  VREG
    m8  nmos 2.0 4  EN_ON   VSS  EN_B  VSS
    m11 pmos 2.0 1  RANGE_B VREG RANGE VREG
    m10 nmos 1.0 1  RANGE_B VSS  RANGE VSS
    m4  nmos 2.0 38 VREG    REP  VREG  VSS
    m5  nmos 2.0 34 VSS     REP  EN_B  VSS
    m15 nmos 2.0 8  VREG    VTS  VTUNE VSS
}
set tallest 0.0
foreach {name type w nf upper lower gate_net ring} $logic { set tallest [expr {max($tallest,$w)}] }
set y_row [expr {$lane(RANGE)-3.0-[half $tallest]}]
set x [expr {-$x_edge+2.0}]
foreach {name type w nf upper lower gate_net ring} $logic {
    set width [expr {$nf*0.51+2.5}]
    set h [half $w]
    set info [$type $name [expr {$x+1.0+$width/2.0}] $y_row $w $nf]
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
    set where_row($name) [list $x_lower $y_lower]
    set x [expr {$x+$width+4.2}]
}

# replica source node between its two devices
set y_rep [expr {$y_row-[half $tallest]-1.3}]
lassign $where_row(m4) x4 y4
lassign $where_row(m5) x5 y5
rect metal4 [expr {$x4-0.2}] [expr {$y_rep-0.2}] [expr {$x5+0.2}] [expr {$y_rep+0.2}]
foreach xv [list $x4 $x5] yv [list $y4 $y5] {
    rect metal5 [expr {$xv-0.2}] [expr {$y_rep-0.2}] [expr {$xv+0.2}] $yv
    cut via4 $xv $y_rep 0.4
}

# local lanes under the logic row, each joined once to its lane near the right edge
set local {VREG T1 T2 VB1 VB2 VSS VTS}
set y_local [expr {$y_rep-1.2}]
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
# joined on VSS
set y_unit [expr {$y_chain_bottom-3.0-$filter_unit/2.0}]
set pitch [expr {$filter_unit+1.6}]
set x_free -1e9
foreach {net units} [list VB1 $filter_units VB2 $filter_units VTS 1] {
    lassign $chain_end($net) x_last y_last x_centre
    # a column under a short chain moves right, clear of the column before it
    set x_centre [expr {max($x_centre, $x_free+$filter_unit/2.0)}]
    set chain_end($net) [list $x_last $y_last $x_centre]
    set x_free [expr {$x_centre+$filter_unit/2.0+1.6}]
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
