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
    XMbp       pmos 8   1   1 {bias_gate bias_gate vdd}
    XMbo       pmos 8   1   2 {cascode_sense bias_gate vdd}
    XRcr       rppd 2   48  1 {bias_degen vss}
    XMcr       nmos 3   0.5 2 {cascode_sense cascode_near bias_degen}
    XMcpre     nmos 1   0.6 1 {cascode_sense en_b vss}
    XMcfol     nmos 12  0.6 6 {vdd cascode_sense cascode_near}
    XMcsink    nmos 5   0.5 1 {cascode_near vbias cascode_sink}
    XMccut     nmos 10  0.6 1 {cascode_sink enable vss}
    XMcclamp   nmos 1   0.6 1 {cascode_sink en_b vss}
    XRcasc     rppd 4   1.5 1 {cascode_near cascode}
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
    XRg240     rppd 2   2.8 1 {gate_near gate_240}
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
# outside repeat the order.
set rows {
    1  {D B A B B B A B B R B B A B B B A B D}
    -1 {D B B B A B B B A R A B B B A B B B D}
}

# Set the array levels above the centre line, mirrored below it
# The tails and the centre vss line are sized by the maximum current densities of the SG13G2
# process specification (11 years at 105 C): TopMetal1 15 mA/um, Metal2 to Metal5 2 mA/um,
# Via1 to Via4 0.4 mA and TopVia1 1.4 mA a cut. Each tail line is 2 um of TopMetal1 (30 mA
# for up to 24 mA), the vss line 3 um (45 mA), and each ten-unit element (1 mA) reaches
# them through four Via3 and four Via4 cuts and a TopVia1.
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
set level(cascode_row) 16.15
set level(cascode) 19.3
set level(cascode_240) 19.9
set level(cascode_ref) 20.5
set level(mirror_sense) 21.1
set level(tail_low) 21.7
set level(tail_high) 22.5
set level(tail_80) 24.1
set level(tail_240) 27.74
set half_height 29.5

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
set cascode [device sg13_hv_nmos w 3 l 0.5 nf 20 guard 1 viagl 100]
set mirror_dummy [device sg13_hv_nmos w 5 l 1 nf 4 guard 1 viagl 100]
set cascode_dummy [device sg13_hv_nmos w 3 l 0.5 nf 4 guard 1 viagl 100]
set mirror_ref [device sg13_hv_nmos w 5 l 1 nf 1 guard 1 viagl 100]
set cascode_ref [device sg13_hv_nmos w 3 l 0.6 nf 1 guard 1 viagl 100]

# Lay out the slots; both rows hold the same widths
set array_left 14.0
set x $array_left
foreach slot [lindex $rows 1] {
    set cell [expr {$slot eq "D" ? $mirror_dummy : ($slot eq "R" ? $mirror_ref : $mirror)}]
    set width [expr {[lindex $cell 3] - [lindex $cell 1]}]
    lappend slot_x [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + 1.0}]
}
set array_right [expr {$x - 1.0}]
set centre [lindex $slot_x 9]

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
array set count {A 0 B 0 D 0}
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
                place [lindex $cascode 0] XMc${segment}_$count($slot) $ex $yc

                # Mirror: sources to the centre bus, drains out to the strap, gates to their bus
                set first [gate_pads $ex $ym 5 1 20 [expr {-$s}]]
                for {set i 0} {$i <= 20} {incr i} {
                    set sx [expr {$ex + ($i - 10) * 1.38}]
                    if {$i % 2 == 0} {
                        lead $sx [expr {$ym - $s * 2.27}] [expr {$s * 0.5}]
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
                set first [gate_pads $ex $yc 3 0.5 20 $s]
                for {set i 0} {$i <= 20} {incr i} {
                    set sx [expr {$ex + ($i - 10) * 0.88}]
                    if {$i % 2 == 0} {
                        lead $sx [expr {$yc - $s * 1.27}] [expr {$s * ($level(strap_high) - 0.2)}]
                    } else {
                        lead $sx [expr {$yc + $s * 1.27}] [expr {$s * ($level(tail_low) + 0.2)}]
                    }
                }
                foreach k {4 15} {
                    set gx [expr {$first + $k * 0.88}]
                    lead $gx [expr {$yc + $s * 2.0}] [expr {$s * ($level($casc) + 0.2)}]
                    cut via3 $gx [expr {$s * $level($casc)}]
                    lappend bus_span($casc,$s) $gx
                }
                lead [expr {$ex - 9.31}] [expr {$yc - $s * 1.79}] [expr {$s * ($level(vss_line) - 0.2)}]
                cut via3 [expr {$ex - 9.31}] [expr {$s * $level(vss_line)}]

                # Tail strap and riser to the TopMetal1 tail line
                set ty [expr {$s * ($level(tail_low) + $level(tail_high)) / 2.0}]
                rect m3 [expr {$ex - 8.46}] [expr {$s * $level(tail_low)}] [expr {$ex + 8.46}] [expr {$s * $level(tail_high)}]
                stack $ex $ty 0.35 0.4
                rect m5 [expr {$ex - 0.45}] [expr {$ty - $s * 0.45}] [expr {$ex + 0.45}] [expr {$s * ($level(tail_$segment) + 0.45)}]
                cut via5 $ex [expr {$s * $level(tail_$segment)}] 0.45 0.45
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
                set first [gate_pads $ex $yc 3 0.5 4 [expr {-$s}]]
                set points [list [expr {$ex - 2.27}] [expr {$yc - $s * 1.79}] $first [expr {$yc - $s * 2.0}]]
                for {set i 0} {$i <= 4} {incr i} {
                    lappend points [expr {$ex + ($i - 2) * 0.88}] [expr {$yc - $s * 1.27}]
                }
                foreach {px py} $points {
                    lead $px $py [expr {$s * ($level(vss_line) - 0.2)}]
                    cut via3 $px [expr {$s * $level(vss_line)}]
                }
            }
            R {
                place [lindex $mirror_ref 0] XMref_$half $ex $ym
                place [lindex $cascode_ref 0] XMrc_$half $ex $yc

                # Reference half: source to the centre bus, drain to its strap, gate to gate_near
                gate_pads $ex $ym 5 1 1 [expr {-$s}]
                lead [expr {$ex - 0.69}] [expr {$ym - $s * 2.27}] [expr {$s * 0.5}]
                lead [expr {$ex - 1.2}] [expr {$ym - $s * 2.79}] [expr {$s * 0.5}]
                lead $ex [expr {$ym - $s * [reach 5 1]}] [expr {$s * ($level(gate_near) - 0.2)}]
                cut via3 $ex [expr {$s * $level(gate_near)}]
                lead [expr {$ex + 0.69}] [expr {$ym + $s * 2.27}] [expr {$s * $level(strap_high)}]
                rect m3 [expr {$ex - 0.59}] [expr {$s * ($level(strap_low) - 1.0)}] [expr {$ex + 0.79}] [expr {$s * $level(strap_high)}]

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
        # Tie the centre bus up to its TopMetal1 line
        if {$slot ne "R"} {
            stack $ex 0 0.35 0.35
            cut via5 $ex 0 0.45 0.45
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

# Run the array's Metal3 and TopMetal1 vss along the centre
set first_slot [lindex $slot_x 0]
set last_slot [lindex $slot_x end]
set vss_x [expr {$array_left - 2.5}]
rect m3 [expr {$vss_x - 0.5}] -0.75 [expr {$last_slot + 3.0}] 0.75
rect m6 [expr {$vss_x - 1.5}] -1.5 [expr {$last_slot + 2.0}] 1.5

# Tie the vss lines of both halves and the control channel to one Metal5 drop
foreach s {1 -1} {
    rect m4 [expr {$vss_x - 0.3}] [expr {$s * $level(vss_line) - 0.25}] [expr {$last_slot + 3.0}] [expr {$s * $level(vss_line) + 0.25}]
    cut via4 $vss_x [expr {$s * $level(vss_line)}] 0.3 0.2
}
stack $vss_x 0 0.35 0.35
cut via5 $vss_x 0 0.9 0.9
rect m5 [expr {$vss_x - 1.0}] [expr {$level(vss_line) + 0.3}] [expr {$vss_x + 1.0}] [expr {$track(vss) - 0.9}]
cut via4 $vss_x $track(vss) 0.8 0.8
lappend span(vss) $vss_x

# Tails: TopMetal1 lines of both halves joined at the right end
set tail_x(80) [expr {$array_right + 2.0}]
set tail_x(240) [expr {$array_right + 6.0}]
foreach segment {80 240} {
    set ty $level(tail_$segment)
    foreach s {1 -1} {
        rect m6 [expr {$array_left + 6.0}] [expr {$s * $ty - 1.0}] [expr {$tail_x($segment) + 2.0}] [expr {$s * $ty + 1.0}]
    }
    rect m6 $tail_x($segment) [expr {-$ty - 1.0}] [expr {$tail_x($segment) + 2.0}] [expr {$ty + 1.0}]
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
pin tail_80 metal6 [expr {$tail_x(80) + 1.0}] 0.0
pin tail_240 metal6 [expr {$tail_x(240) + 1.0}] 0.0
pin vss metal6 [expr {$vss_x - 0.5}] 0.0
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
