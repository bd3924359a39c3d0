# Modulation current source

set top modulation_source

# Paint a rectangle given by any two corners
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

# Paint a contact centred on x, y
proc cut {layer x y {hw 0.1} {hh 0.1}} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Stack Via3 and Via4 on a Metal4 patch
proc stack {x y hw hh} {
    cut m4 $x $y [expr {$hw + 0.1}] [expr {$hh + 0.1}]
    cut via3 $x $y $hw $hh
    cut via4 $x $y $hw $hh
}

# Make a device cell and return its name and bounding box
proc device {type args} {
    global top
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    load $cell -silent
    select top cell
    set bbox [box values]
    load $top -silent
    return [list $cell {*}$bbox]
}

# Place a cell by its origin and name the instance
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    if {$orient} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y] $orient
    } else {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
}

# Take a Metal2 point at x, y1 on Metal3 to y2
proc lead {x y1 y2} {
    cut via2 $x $y1
    set back [expr {$y2 > $y1 ? -0.15 : 0.15}]
    rect m3 [expr {$x - 0.1}] [expr {$y1 + $back}] [expr {$x + 0.1}] $y2
}

# Take a strip out on Metal3 through two Via2 cuts, or one where asked
proc source {x y1 y2 {cuts 2}} {
    set s [expr {$y2 > $y1 ? 1 : -1}]
    set hh [expr {$cuts > 1 ? 0.35 : 0.1}]
    set yc [expr {$y1 - $s * ($hh - 0.1)}]
    cut via2 $x $yc 0.1 $hh
    rect m3 [expr {$x - 0.1}] [expr {$yc - $s * ($hh + 0.05)}] [expr {$x + 0.1}] $y2
}

# Stack the centre bus up to the TopMetal1 plane from x1 to x2
proc centre_stack {x1 x2} {
    rect m4 [expr {$x1 - 0.1}] -0.85 [expr {$x2 + 0.1}] 0.85
    rect via3 $x1 -0.75 $x2 0.75
    rect via4 $x1 -0.75 $x2 0.75
    rect m5 [expr {$x1 - 0.1}] -0.85 [expr {$x2 + 0.1}] 0.85
    rect via5 $x1 -0.75 $x2 0.75
}

# Take a Metal2 point up to its net's Metal4 track in the control channel
proc stub {net x y} {
    global track span
    lead $x $y [expr {$track($net) + 0.2}]
    cut via3 $x $track($net)
    lappend span($net) $x
}

# Join a MOS cell's gate pads on one side
# The generator's gate pads are under Metal2's minimum area below 0.72 um of length, so
# each of them gets an outward Metal2 extension.
proc gate_pads {x y w l nf side} {
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set half [expr {$l / 2.0 - 0.11}]
    for {set k 0} {$k < $nf && $l < 0.72} {incr k} {
        set px [expr {$first + $k * $pitch}]
        foreach s {1 -1} {
            rect m2 [expr {$px - $half}] [expr {$y + $s * ($w / 2.0 + 0.075)}] [expr {$px + $half}] [expr {$y + $s * ($w / 2.0 + 0.8)}]
        }
    }
    set py [expr {$y + $side * ($w / 2.0 + 0.22)}]
    if {$nf > 1} {
        rect m1 [expr {$first - 0.1}] [expr {$py - 0.105}] [expr {$first + ($nf - 1) * $pitch + 0.1}] [expr {$py + 0.105}]
    }
    return $first
}

# Height of a gate lead's via above the channel edge: on the pad, or on its extension
proc reach {w l} {
    return [expr {$w / 2.0 + ($l < 0.72 ? 0.5 : 0.22)}]
}

# List the control row: name, type, width of a finger, length, fingers, drain gate source (or both ends)
# The left part ends and the right part starts under the array centre, where the array's
# lines come down, so the reference loop's sense node stays short.
set devices(left) {
    XRbias     rppd 0.5 80  1 {bias_gate bias_low}
    XMbcut     nmos 2   0.6 1 {bias_low enable vss}
    XMbp       pmos 8   1   2 {bias_gate bias_gate vdd}
    XMbo       pmos 8   1   4 {cascode_sense bias_gate vdd}
    XRcr       rppd 2   44  1 {bias_degen vss}
    XMcr       nmos 3   0.45 1 {cascode_sense cascode_near bias_degen}
    XMcpre     nmos 1   0.6 1 {cascode_sense en_b vss}
    XMcfol     nmos 12  0.6 8 {vdd cascode_sense cascode_near}
    XMcsink    nmos 1.5 0.5 1 {cascode_near vbias cascode_sink}
    XMccut     nmos 10  0.6 1 {cascode_sink enable vss}
    XMcclamp   nmos 1   0.6 1 {cascode_sink en_b vss}
    XRcasc     rppd 4   3   1 {cascode_near cascode}
    XMcoff     nmos 8   0.6 1 {cascode en_b vss}
    XMrs_n     nmos 10  0.6 1 {cascode range_high cascode_240}
    XMrs_p     pmos 10  0.5 1 {cascode range_b cascode_240}
    XMroff     nmos 6   0.6 1 {cascode_240 range_b vss}
    XRd        rppd 2   48  1 {diode_degen diode_foot}
    XMdcut     nmos 2   0.6 1 {diode_foot enable vss}
    XRtop      rppd 0.5 39  1 {vdd cascode_ref}
    XMd        nmos 3   0.5 2 {cascode_ref cascode_ref diode_degen}
    XMd80      nmos 6   0.6 1 {drain_80 en_b vss}
    XMd240     nmos 9   0.6 2 {drain_240 en_b vss}
}
set devices(right) {
    XMfol      nmos 10  0.6 8 {push_sense mirror_sense gate_near}
    XMpre      nmos 1   0.6 1 {mirror_sense en_b vss}
    XMpass     pmos 10  0.5 4 {iref_mod load_gate mirror_sense}
    XCsk       cmim 6.6 6.6 1 {enable mirror_sense}
    XMpush     pmos 10  0.5 6 {gate_near push_sense vdd}
    XMfload    pmos 10  1   1 {push_sense load_gate vdd}
    XMpup      pmos 1   0.5 1 {push_sense enable vdd}
    XMfsink    nmos 5   0.5 1 {gate_near vbias mirror_sink}
    XMfcut     nmos 10  0.6 1 {mirror_sink enable vss}
    XMfclamp   nmos 1   0.6 1 {mirror_sink en_b vss}
    XRgate     rppd 1.5 3.5 1 {gate_near gate}
    XRg240     rppd 4   2.66 1 {gate_near gate_240}
    XMgoff     nmos 4   0.6 1 {gate en_b vss}
    XMg240off  nmos 8   0.6 1 {gate_240 en_b vss}
    XRbleed    rppd 2   20  1 {gate_near vss}
    XMlp       pmos 5   1   1 {load_gate load_gate vdd}
    XRlp       rppd 0.5 36  1 {load_gate load_low}
    XMlcut     nmos 1   0.6 1 {load_low enable vss}
    XMlup      pmos 1   0.5 1 {load_gate enable vdd}
    XMen_n     nmos 4   0.6 1 {en_b en_mod vss}
    XMen_p     pmos 8   0.5 1 {en_b en_mod vdd}
    XMon_n     nmos 6   0.6 1 {enable en_b vss}
    XMon_p     pmos 8   0.5 2 {enable en_b vdd}
    XMrb_n1    nmos 2   0.6 1 {range_b range nand_mid}
    XMrb_n2    nmos 2   0.6 1 {nand_mid enable vss}
    XMrb_p1    pmos 2   0.5 1 {range_b range vdd}
    XMrb_p2    pmos 2   0.5 1 {range_b enable vdd}
    XMhi_n     nmos 4   0.6 1 {range_high range_b vss}
    XMhi_p     pmos 8   0.5 2 {range_high range_b vdd}
}

# Order the mirror rows
# A is a ten-unit element of the 80-unit segment, B one of the 240-unit segment, R half the
# reference unit and D a dummy. Each row is symmetric about R and holds four A and twelve B,
# so both segments and the reference share one centroid in either range. The cascode rows
# outside repeat the order. H and J at the ends hold the 240-unit and 80-unit gate lines,
# and in the cascode rows the matching cascode lines.
set rows {
    1  {J H D B A B B B A B B R B B A B B B A B D H J}
    -1 {J H D B B B A B B B A R A B B B A B B B D H J}
}

# Set the array levels above the centre line, mirrored below it
# Every path of the modulation current is sized by the current densities of the SG13G2 process
# specification at 85 C: 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1 cut, 2 mA/um of Metal2 to
# Metal5 and 15 mA/um of TopMetal1. A ten-unit element carries 1 mA at full scale, each of its
# mirror strips 0.1 mA and each of its cascode strips 0.2 mA. Drops are estimated at 85 C from
# the kit's typical sheet and via resistance (Metal1 110, Metal3 and Metal5 88 and TopMetal1
# 18 mohm a square, 9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 cut, each 21% higher), since
# the extraction holds no resistance.
set level(vss) 0.0
set level(gate_near) 1.3
set level(gate) 1.9
set level(gate_240) 2.5
set level(mirror) 6.55
set level(strap_low) 10.6
set level(strap_high) 12.2
set level(drain_80) 11.0
set level(drain_240) 11.8
set level(vss_line) 12.8
set level(cascode_row) 16.55
set level(cascode) 14.0
set level(cascode_240) 13.45
set level(cascode_ref) 20.5
set level(mirror_sense) 21.1
set level(tail_low) 21.7
set level(tail_high) 22.5
set level(tail_240) 27.7
set level(tail_80) 34.84
set level(plane) 21.5
set half_height 36.5

# Size the cascode elements, one finger a unit and ten to an element
set cascode_w 3
set cascode_l 0.45
set cascode_fingers 10
set cascode_pitch [expr {$cascode_l + 0.38}]

# List the control channel tracks top to bottom, with their widths
set tracks {
    gate 0.3 gate_240 0.3 gate_near 0.3 cascode 0.3 cascode_240 0.3 cascode_ref 0.3
    mirror_sense 0.3 drain_80 0.3 drain_240 0.3 vss 2.0 en_b 0.3 vdd 2.0 enable 0.3
    push_sense 0.3 mirror_sink 0.3 vbias 0.3 cascode_near 0.3 cascode_sense 0.3 cascode_sink 0.3
    bias_degen 0.3 bias_gate 0.3 bias_low 0.3 diode_degen 0.3 diode_foot 0.3 load_gate 0.3
    load_low 0.3 iref_mod 0.3 range_high 0.3 range_b 0.3 range 0.3 nand_mid 0.3 en_mod 0.3
}

load $top -silent

# Assign track heights below the array
set y [expr {-$half_height - 1.0}]
foreach {net width} $tracks {
    set y [expr {$y - $width / 2.0}]
    set track($net) $y
    set track_width($net) $width
    set span($net) {}
    set y [expr {$y - $width / 2.0 - 0.4}]
}
set row_top [expr {$y - 0.6}]

# Make the array cells
set mirror [device sg13_hv_nmos w 5 l 1 nf 20 guard 1 viagl 100]
# Cover only the tail end of each cascode drain strip with vias, and the strap end of each
# source strip, which halves the coupling between the strips. The lower row has its ends swapped.
set cascode(1) [device sg13_hv_nmos w $cascode_w l $cascode_l nf $cascode_fingers guard 1 viagl 100 viadrn +40 viasrc -40]
set cascode(-1) [device sg13_hv_nmos w $cascode_w l $cascode_l nf $cascode_fingers guard 1 viagl 100 viadrn -40 viasrc +40]
set mirror_dummy [device sg13_hv_nmos w 5 l 1 nf 4 guard 1 viagl 100]
set cascode_dummy [device sg13_hv_nmos w $cascode_w l $cascode_l nf 4 guard 1 viagl 100]
set mirror_ref [device sg13_hv_nmos w 5 l 1 nf 5 guard 1 viagl 100]
set cascode_ref [device sg13_hv_nmos w 3 l 0.6 nf 1 guard 1 viagl 100]
set hold_fingers(H) 7
set hold_fingers(J) 3
set cascode_hold_fingers(H) 3
set cascode_hold_fingers(J) 1
foreach slot {H J} {
    set hold($slot) [device sg13_hv_nmos w 5 l 4 nf $hold_fingers($slot) guard 1 viagl 100]
    set cascode_hold($slot) [device sg13_hv_nmos w 3 l 4 nf $cascode_hold_fingers($slot) guard 1 viagl 100]
}

# Lay out the slots; both rows hold the same widths
set array_left 14.0
set x $array_left
foreach slot [lindex $rows 1] {
    switch $slot {
        D { set cell $mirror_dummy }
        R { set cell $mirror_ref }
        H - J { set cell $hold($slot) }
        default { set cell $mirror }
    }
    set width [expr {[lindex $cell 3] - [lindex $cell 1]}]
    lappend slot_x [expr {$x + $width / 2.0}]
    lappend slot_left $x
    lappend slot_right [expr {$x + $width}]
    set x [expr {$x + $width + 1.0}]
}
set array_right [expr {$x - 1.0}]
set centre [lindex $slot_x [lsearch [lindex $rows 1] R]]
set element_left [lindex $slot_left [lsearch [lindex $rows 1] B]]
set element_right [lindex $slot_right [lindex [lsearch -all [lindex $rows 1] B] end]]

# Make the control cells and find where the row starts
set x $centre
foreach {name type w l nf nets} [concat $devices(left) $devices(right)] {
    switch $type {
        nmos - pmos { set made($name) [device sg13_hv_$type w $w l $l nf $nf guard 1 viagl 100] }
        rppd { set made($name) [device rppd w $w l $l bar 0 viagl 100] }
        cmim { set made($name) [device cap_cmim w $w l $l] }
    }
}
foreach {name type w l nf nets} $devices(left) {
    lassign $made($name) cell x1 y1 x2 y2
    set x [expr {$x - ($type eq "rppd" ? $y2 - $y1 : $x2 - $x1) - 1.0}]
}
set row_start $x

# Place the control row, tops aligned under the channel
foreach {name type w l nf nets} [concat $devices(left) $devices(right)] {
    lassign $made($name) cell x1 y1 x2 y2
    switch $type {
        nmos - pmos {
            set ring [expr {$type eq "nmos" ? "vss" : "vdd"}]
            set width [expr {$x2 - $x1}]
            set cx [expr {$x - $x1}]
            set cy [expr {$row_top - $y2}]
            place $cell $name $cx $cy
            lassign $nets drain gate source
            set first [gate_pads $cx $cy $w $l $nf 1]
            set pitch [expr {$l + 0.38}]
            set left [expr {$cx - $nf * $pitch / 2.0}]
            for {set i 0} {$i <= $nf} {incr i} {
                stub [expr {$i % 2 ? $source : $drain}] [expr {$left + $i * $pitch}] [expr {$cy + $w / 2.0 - 0.23}]
            }
            stub $gate $first [expr {$cy + [reach $w $l]}]
            stub $ring [expr {$left - 0.51}] [expr {$cy + $w / 2.0 + 0.29}]
        }
        rppd {
            # Turned a quarter, the cell's height becomes its width
            set width [expr {$y2 - $y1}]
            set cx [expr {$x + $width / 2.0}]
            set cy [expr {$row_top - $x2}]
            place $cell $name $cx $cy 90
            foreach net $nets s {-1 1} {
                set px [expr {$cx + $s * ($l / 2.0 + 0.24)}]
                rect m2 [expr {$px - 0.185 + ($s - 1) * 0.075}] [expr {$cy - 0.18}] [expr {$px + 0.185 + ($s + 1) * 0.075}] [expr {$cy + 0.18}]
                stub $net $px $cy
            }
            stub vss $cx [expr {$cy + $w / 2.0 + 0.56}]
        }
        cmim {
            set width [expr {$x2 - $x1}]
            set cx [expr {$x - $x1}]
            set cy [expr {$row_top - $y2}]
            place $cell $name $cx $cy
            lassign $nets plate bottom
            set edge [expr {$cy + $w / 2.0 + 0.6}]
            # Bring the top plate out on TopMetal1 past the bottom plate, then down to Metal5
            rect m6 [expr {$cx - 2.5}] $cy [expr {$cx - 0.86}] [expr {$edge + 1.8}]
            cut via5 [expr {$cx - 1.68}] [expr {$edge + 0.9}] 0.45 0.45
            foreach net [list $plate $bottom] px [list [expr {$cx - 1.68}] [expr {$cx + 2.0}]] from [list [expr {$edge + 0.45}] [expr {$edge - 0.2}]] {
                rect m5 [expr {$px - 0.3}] $from [expr {$px + 0.3}] [expr {$track($net) + 0.2}]
                cut via4 $px $track($net)
                lappend span($net) $px
            }
        }
    }
    set x [expr {$x + $width + 1.0}]
}
set row_end $x

# Draw both halves, s = 1 above the centre line and -1 below it
array set count {A 0 B 0 D 0 H 0 J 0}
foreach {s order} $rows {
    set ym [expr {$s * $level(mirror)}]
    set yc [expr {$s * $level(cascode_row)}]
    set half [expr {$s > 0 ? "a" : "b"}]
    foreach slot $order ex $slot_x {
        switch $slot {
            A - B {
                set segment [expr {$slot eq "A" ? "80" : "240"}]
                set gate [expr {$slot eq "A" ? "gate" : "gate_240"}]
                set casc [expr {$slot eq "A" ? "cascode" : "cascode_240"}]
                incr count($slot)
                place [lindex $mirror 0] XMo${segment}_$count($slot) $ex $ym
                place [lindex $cascode($s) 0] XMc${segment}_$count($slot) $ex $yc

                # Mirror: sources to the centre bus, drains out to the strap, gates to their bus
                set first [gate_pads $ex $ym 5 1 20 [expr {-$s}]]
                for {set i 0} {$i <= 20} {incr i} {
                    set sx [expr {$ex + ($i - 10) * 1.38}]
                    if {$i % 2 == 0} {
                        source $sx [expr {$ym - $s * 2.27}] [expr {$s * 0.5}]
                    } else {
                        lead $sx [expr {$ym + $s * 2.27}] [expr {$s * ($level(strap_low) + 0.2)}]
                    }
                }
                foreach k {4 15} {
                    set gx [expr {$first + $k * 1.38}]
                    lead $gx [expr {$ym - $s * [reach 5 1]}] [expr {$s * ($level($gate) - 0.2)}]
                    cut via3 $gx [expr {$s * $level($gate)}]
                    lappend bus_span($gate,$s) $gx
                }
                lead [expr {$ex - 14.31}] [expr {$ym - $s * 2.79}] [expr {$s * 0.5}]

                # Strap between the mirror drains and the cascode sources
                rect m3 [expr {$ex - 13.21}] [expr {$s * $level(strap_low)}] [expr {$ex + 13.21}] [expr {$s * $level(strap_high)}]
                cut via3 $ex [expr {$s * $level(drain_$segment)}]
                lappend bus_span(drain_$segment,$s) $ex

                # Cascode: sources down to the strap, drains up to the tail strap, gates to their bus
                # The gate comb and buses sit on the source side, clear of the drain leads.
                set nf $cascode_fingers
                set pitch $cascode_pitch
                set strip [expr {$cascode_w / 2.0 - 0.33}]
                set first [gate_pads $ex $yc $cascode_w $cascode_l $nf [expr {-$s}]]
                for {set i 0} {$i <= $nf} {incr i} {
                    set sx [expr {$ex + ($i - $nf / 2) * $pitch}]
                    if {$i % 2 == 0} {
                        source $sx [expr {$yc - $s * $strip}] [expr {$s * ($level(strap_high) - 0.2)}]
                    } else {
                        source $sx [expr {$yc + $s * $strip}] [expr {$s * ($level(tail_low) + 0.2)}]
                    }
                }
                foreach k [list [expr {$nf / 5}] [expr {$nf - 1 - $nf / 5}]] {
                    set gx [expr {$first + $k * $pitch}]
                    lead $gx [expr {$yc - $s * [reach $cascode_w $cascode_l]}] [expr {$s * ($level($casc) - 0.2)}]
                    cut via3 $gx [expr {$s * $level($casc)}]
                    lappend bus_span($casc,$s) $gx
                }
                set ring [expr {$nf * $pitch / 2.0 + 0.51}]
                lead [expr {$ex - $ring}] [expr {$yc - $s * ($cascode_w / 2.0 + 0.29)}] [expr {$s * ($level(vss_line) - 0.2)}]
                cut via3 [expr {$ex - $ring}] [expr {$s * $level(vss_line)}]

                # Tail strap and riser to the TopMetal1 tail line
                set ty [expr {$s * ($level(tail_low) + $level(tail_high)) / 2.0}]
                set reach_x [expr {($nf / 2 - 1) * $pitch + 0.54}]
                rect m3 [expr {$ex - $reach_x}] [expr {$s * $level(tail_low)}] [expr {$ex + $reach_x}] [expr {$s * $level(tail_high)}]
                stack $ex $ty 0.9 0.4
                rect m5 [expr {$ex - 1.0}] [expr {$ty - $s * 0.5}] [expr {$ex + 1.0}] [expr {$s * ($level(tail_$segment) + 0.5)}]
                cut via5 $ex [expr {$s * $level(tail_$segment)}] 0.9 0.45

                # Stack the centre bus to the plane, clear of the Metal5 at the array centre
                set x1 [expr {$ex - 12.0}]
                set x2 [expr {$ex + 12.0}]
                if {abs($ex - $centre) < 40.0} {
                    if {$ex < $centre} { set x2 [expr {$centre - 11.5}] } else { set x1 [expr {$centre + 11.5}] }
                }
                centre_stack $x1 $x2
            }
            D {
                incr count(D)
                place [lindex $mirror_dummy 0] XDm_$count(D) $ex $ym
                place [lindex $cascode_dummy 0] XDc_$count(D) $ex $yc

                # Tie every terminal of both dummies to vss
                set first [gate_pads $ex $ym 5 1 4 [expr {-$s}]]
                set points [list [expr {$ex - 3.27}] [expr {$ym - $s * 2.79}] $first [expr {$ym - $s * [reach 5 1]}]]
                for {set i 0} {$i <= 4} {incr i} {
                    lappend points [expr {$ex + ($i - 2) * 1.38}] [expr {$ym - $s * 2.27}]
                }
                foreach {px py} $points {
                    lead $px $py [expr {$s * 0.5}]
                }
                set pitch $cascode_pitch
                set first [gate_pads $ex $yc $cascode_w $cascode_l 4 [expr {-$s}]]
                set points [list [expr {$ex - 2 * $pitch - 0.51}] [expr {$yc - $s * ($cascode_w / 2.0 + 0.29)}] $first [expr {$yc - $s * [reach $cascode_w $cascode_l]}]]
                for {set i 0} {$i <= 4} {incr i} {
                    lappend points [expr {$ex + ($i - 2) * $pitch}] [expr {$yc - $s * ($cascode_w / 2.0 - 0.23)}]
                }
                foreach {px py} $points {
                    lead $px $py [expr {$s * ($level(vss_line) - 0.2)}]
                    cut via3 $px [expr {$s * $level(vss_line)}]
                }
            }
            H - J {
                set cell $hold($slot)
                set gate [expr {$slot eq "H" ? "gate_240" : "gate"}]
                set nf $hold_fingers($slot)
                incr count($slot)
                place [lindex $cell 0] X${slot}hold_$count($slot) $ex $ym

                # Hold: gate to its line's bus, every other terminal to vss
                set first [gate_pads $ex $ym 5 4 $nf [expr {-$s}]]
                for {set i 0} {$i <= $nf} {incr i} {
                    lead [expr {$ex + ($i - $nf / 2.0) * 4.38}] [expr {$ym - $s * 2.27}] [expr {$s * 0.5}]
                }
                foreach k [lsort -unique [list 1 [expr {$nf - 2}]]] {
                    set gx [expr {$first + $k * 4.38}]
                    lead $gx [expr {$ym - $s * [reach 5 4]}] [expr {$s * ($level($gate) - 0.2)}]
                    cut via3 $gx [expr {$s * $level($gate)}]
                    lappend bus_span($gate,$s) $gx
                }
                lead [expr {$ex + [lindex $cell 1] + 0.46}] [expr {$ym - $s * 2.79}] [expr {$s * 0.5}]

                # Cascode line hold in the cascode row: gate to its bus, every other terminal to vss
                set cell $cascode_hold($slot)
                set casc [expr {$slot eq "H" ? "cascode_240" : "cascode"}]
                set nf $cascode_hold_fingers($slot)
                place [lindex $cell 0] X${slot}cascode_hold_$count($slot) $ex $yc
                set first [gate_pads $ex $yc 3 4 $nf [expr {-$s}]]
                for {set i 0} {$i <= $nf} {incr i} {
                    set px [expr {$ex + ($i - $nf / 2.0) * 4.38}]
                    lead $px [expr {$yc - $s * 1.27}] [expr {$s * ($level(vss_line) - 0.2)}]
                    cut via3 $px [expr {$s * $level(vss_line)}]
                }
                foreach k [expr {$nf > 2 ? [lsort -unique [list 1 [expr {$nf - 2}]]] : 0}] {
                    set gx [expr {$first + $k * 4.38}]
                    lead $gx [expr {$yc - $s * [reach 3 4]}] [expr {$s * ($level($casc) - 0.2)}]
                    cut via3 $gx [expr {$s * $level($casc)}]
                    lappend bus_span($casc,$s) $gx
                }
                set rx [expr {$ex + [lindex $cell 1] + 0.46}]
                lead $rx [expr {$yc - $s * 1.79}] [expr {$s * ($level(vss_line) - 0.2)}]
                cut via3 $rx [expr {$s * $level(vss_line)}]
            }
            R {
                place [lindex $mirror_ref 0] XMref_$half $ex $ym
                place [lindex $cascode_ref 0] XMrc_$half $ex $yc

                # Reference half: the middle finger of five, so its diffusion continues past both
                # of its edges as an element finger's does. Its source and two dummies sit on one
                # side, and its drain and two dummies shorted to it on the other, mirrored in the
                # lower half. Its source strip carries half an element strip's current, so it
                # takes one Via2 cut for an element strip's two, and both drop about 0.7 mV.
                set first [expr {$ex - 2 * 1.38}]
                for {set k 0} {$k < 5} {incr k} {
                    set gx [expr {$first + $k * 1.38}]
                    if {$k == 2} {
                        lead $gx [expr {$ym - $s * [reach 5 1]}] [expr {$s * ($level(gate_near) - 0.2)}]
                        cut via3 $gx [expr {$s * $level(gate_near)}]
                    } else {
                        lead $gx [expr {$ym - $s * [reach 5 1]}] [expr {$s * 0.5}]
                    }
                }
                for {set i 0} {$i <= 5} {incr i} {
                    set sx [expr {$ex + $s * ($i - 2.5) * 1.38}]
                    if {$i < 3} {
                        source $sx [expr {$ym - $s * 2.27}] [expr {$s * 0.5}] 1
                    } else {
                        lead $sx [expr {$ym + $s * 2.27}] [expr {$s * $level(strap_high)}]
                    }
                }
                lead [expr {$ex - 3.96}] [expr {$ym - $s * 2.79}] [expr {$s * 0.5}]
                set reach_x [expr {$ex + $s * 3.55}]
                rect m3 [expr {min($ex - 0.59, $reach_x)}] [expr {$s * ($level(strap_low) - 1.0)}] [expr {max($ex + 0.79, $reach_x)}] [expr {$s * $level(strap_high)}]

                # Reference cascode: source to the strap, drain to mirror_sense, gate to cascode_ref
                gate_pads $ex $yc 3 0.6 1 $s
                lead [expr {$ex - 0.49}] [expr {$yc - $s * 1.27}] [expr {$s * ($level(strap_high) - 0.2)}]
                lead [expr {$ex + 0.49}] [expr {$yc + $s * 1.27}] [expr {$s * ($level(mirror_sense) + 0.2)}]
                cut via3 [expr {$ex + 0.49}] [expr {$s * $level(mirror_sense)}]
                lead $ex [expr {$yc + $s * 2.0}] [expr {$s * ($level(cascode_ref) + 0.2)}]
                cut via3 $ex [expr {$s * $level(cascode_ref)}]
                lead [expr {$ex - 1.0}] [expr {$yc - $s * 1.79}] [expr {$s * ($level(vss_line) - 0.2)}]
                cut via3 [expr {$ex - 1.0}] [expr {$s * $level(vss_line)}]
            }
        }
    }
}

# Join the two reference halves on Metal5
set ry [expr {$level(strap_low) - 0.6}]
foreach s {1 -1} {
    stack [expr {$centre + 0.1}] [expr {$s * $ry}] 0.3 0.3
}
rect m5 [expr {$centre - 0.3}] [expr {-$ry - 0.4}] [expr {$centre + 0.5}] [expr {$ry + 0.4}]

# Bring every array line down to the control channel beside the centre
array set drop {
    drain_240 -6.4 drain_80 -5.2 gate_240 -4.0 gate -2.8 gate_near -1.6
    mirror_sense 1.6 cascode_ref 3.0 cascode 4.2 cascode_240 5.4
}
foreach {net tap} {gate_near 0.0 cascode_ref 0.0 mirror_sense 0.49} {
    foreach s {1 -1} {
        set ends [lsort -real [list [expr {$centre + $tap}] [expr {$centre + $drop($net)}]]]
        rect m4 [expr {[lindex $ends 0] - 0.2}] [expr {$s * $level($net) - 0.15}] [expr {[lindex $ends 1] + 0.2}] [expr {$s * $level($net) + 0.15}]
    }
}
foreach net {gate gate_240 cascode cascode_240 drain_80 drain_240} {
    foreach s {1 -1} {
        set xs [lsort -real $bus_span($net,$s)]
        set w [expr {[string match drain* $net] ? 0.2 : 0.15}]
        rect m4 [expr {[lindex $xs 0] - 0.3}] [expr {$s * $level($net) - $w}] [expr {[lindex $xs end] + 0.3}] [expr {$s * $level($net) + $w}]
    }
}
foreach net [array names drop] {
    set dx [expr {$centre + $drop($net)}]
    foreach s {1 -1} {
        cut via4 $dx [expr {$s * $level($net)}]
    }
    rect m5 [expr {$dx - 0.2}] [expr {$level($net) + 0.2}] [expr {$dx + 0.2}] [expr {$track($net) - 0.2}]
    cut via4 $dx $track($net)
    lappend span($net) $dx
}

# Run the vss bus and plane along the whole array, fed at both ends
# The plane is cut at the centre for the tail_240 riser, so each half feeds out at its own end.
# Each column's two elements (2 mA) reach the plane through 150 Via3, 150 Via4 and 56 TopVia1
# cuts, or 129, 129 and 48 beside the centre. An element's source then sits 1.8 to 2.8 mV above
# the vss pins, 0.7 mV of it in its strips, 0.4 to 0.5 mV in its column's stack and up to
# 1.6 mV along the plane. The reference has no stack and sits at the centre's 2.7 mV, 0.35 mV
# above the elements' mean (0.5 mV with the kit's high-resistance corner values).
set vss_x(left) [expr {$array_left - 2.5}]
set vss_x(right) [expr {$array_right + 2.5}]
set gap [expr {2.5 + 1.64}]
# TopMetal1 wider than 30 um needs slits, so the plane is a 29 um strip with two outer strips
# bridged to it at every slot.
rect m3 [expr {$vss_x(left) - 0.5}] -0.75 [expr {$vss_x(right) + 0.5}] 0.75
set inner [expr {$level(plane) - 1.64 - 5.36}]
foreach {x1 x2} [list [expr {$vss_x(left) - 1.5}] [expr {$centre - $gap}] [expr {$centre + $gap}] [expr {$vss_x(right) + 1.5}]] {
    rect m6 $x1 [expr {-$inner}] $x2 $inner
    foreach s {1 -1} {
        rect m6 $x1 [expr {$s * ($inner + 1.64)}] $x2 [expr {$s * $level(plane)}]
    }
}
foreach ex [concat $slot_x $vss_x(left) $vss_x(right)] {
    if {abs($ex - $centre) > 5.0} {
        rect m6 [expr {$ex - 1.5}] [expr {-$level(plane)}] [expr {$ex + 1.5}] $level(plane)
    }
}

# Tie the vss lines of both halves and the control channel to a Metal5 drop at each end
foreach s {1 -1} {
    rect m4 [expr {$vss_x(left) - 0.3}] [expr {$s * $level(vss_line) - 0.25}] [expr {$vss_x(right) + 0.3}] [expr {$s * $level(vss_line) + 0.25}]
}
foreach end {left right} {
    set vx $vss_x($end)
    foreach s {1 -1} {
        cut via4 $vx [expr {$s * $level(vss_line)}] 0.3 0.2
    }
    stack $vx 0 0.35 0.35
    cut via5 $vx 0 0.9 0.9
    rect m5 [expr {$vx - 1.0}] [expr {$level(vss_line) + 0.3}] [expr {$vx + 1.0}] [expr {$track(vss) - 0.9}]
    cut via4 $vx $track(vss) 0.8 0.8
    lappend span(vss) [expr {$vx - 0.8}] [expr {$vx + 0.8}]
}

# Tails: TopMetal1 lines of both halves joined at the array centre
# tail_240 rises from its lower line through the plane's cut and on past the upper tail_80
# line, which is bridged under it on Metal5. The lower tail_80 line rises on two Metal5
# columns, one each side of the centre, to the upper one. The tail_240 lines run 4.7 um from
# the plane and the tail_80 lines 4.6 um beyond them, because TopMetal1's thick sidewalls
# couple strongly over the array's length. Each cascode drain strip (0.2 mA) reaches its strap
# through three Via1 and two Via2 cuts (2.4 mV with its lead), and each element reaches its
# line through eight Via3, eight Via4 and two TopVia1 cuts (4.1 mV at 1 mA). The tail_240
# lines and riser are 3 and 5 um wide (45 and 75 mA for 6 and 24 mA), the tail_80 lines 2 um,
# its columns 3 um (6 mA for 2 mA) and its TopVia1 rows of four and eight cuts carry 2 and 4 mA.
# The farthest element's drain sits 13 mV (upper) and 17 mV (lower) below the tail_240 pin,
# and 14 and 18 mV below the tail_80 pin, strips and risers included.
set top_edge [expr {$level(tail_80) + 3.0}]
foreach s {1 -1} {
    rect m6 $element_left [expr {$s * $level(tail_240) - 1.5}] $element_right [expr {$s * $level(tail_240) + 1.5}]
}
rect m6 [expr {$centre - 2.5}] [expr {-$level(tail_240) - 1.5}] [expr {$centre + 2.5}] $top_edge
rect m6 $element_left [expr {-$level(tail_80) - 1.0}] $element_right [expr {-$level(tail_80) + 1.0}]
rect m6 $element_left [expr {$level(tail_80) - 1.0}] [expr {$centre - $gap}] [expr {$level(tail_80) + 1.0}]
rect m6 [expr {$centre + $gap}] [expr {$level(tail_80) - 1.0}] $element_right [expr {$level(tail_80) + 1.0}]
rect m6 [expr {$centre + $gap}] $level(tail_80) [expr {$centre + $gap + 2.4}] $top_edge
rect m5 [expr {$centre - 12.0}] [expr {$level(tail_80) - 1.0}] [expr {$centre + 12.0}] [expr {$level(tail_80) + 1.0}]
foreach side {-1 1} {
    set cx [expr {$centre + $side * 9.0}]
    rect m5 [expr {$cx - 1.5}] [expr {-$level(tail_80) - 1.0}] [expr {$cx + 1.5}] [expr {$level(tail_80) + 1.0}]
    rect via5 [expr {$cx - 1.9}] [expr {-$level(tail_80) - 0.45}] [expr {$cx + 1.9}] [expr {-$level(tail_80) + 0.45}]
    set x1 [expr {$centre + $side * ($gap + 0.55)}]
    set x2 [expr {$centre + $side * 11.9}]
    rect via5 [expr {min($x1, $x2)}] [expr {$level(tail_80) - 0.45}] [expr {max($x1, $x2)}] [expr {$level(tail_80) + 0.45}]
}

# Paint the control channel tracks
foreach {net width} $tracks {
    set xs [lsort -real $span($net)]
    rect m4 [expr {[lindex $xs 0] - 0.3}] [expr {$track($net) - $width / 2.0}] [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + $width / 2.0}]
}

# Label the ports
proc pin {net layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net c $layer
    select area label
    port make
}
pin tail_240 metal6 $centre [expr {$top_edge - 0.5}]
pin tail_80 metal6 [expr {$centre + $gap + 1.2}] [expr {$top_edge - 0.5}]
pin vss metal6 [expr {$vss_x(left) - 0.5}] 0.0
pin vss metal6 [expr {$vss_x(right) + 0.5}] 0.0
foreach net {iref_mod range en_mod vbias vdd} {
    pin $net metal4 [lindex [lsort -real $span($net)] 0] $track($net)
}

select top cell
puts "array from [format %.2f $array_left] to [format %.2f $array_right] um, control row from [format %.2f $row_start] to [format %.2f $row_end] um"
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
gds write $top.gds
quit -noprompt
