# Pre-driver layout

# Mirror the drawing about x = y
# The coordinates below keep the block's axis vertical with the outputs at the
# top, and every shape and device is reflected as it is drawn, so the outputs
# leave on the east edge, level with the output stage's gate pins.
proc corners {x1 y1 x2 y2} {
    lmap v [list [expr {min($y1, $y2)}] [expr {min($x1, $x2)}] [expr {max($y1, $y2)}] [expr {max($x1, $x2)}]] {format %.3fum $v}
}
proc place {cell cx cy} {
    getcell $cell child 0 0 parent [format %.3fum $cy] [format %.3fum $cx] 90v
}

# Paint a box, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values {*}[corners $x1 $y1 $x2 $y2]
    paint $layer
}

# Locate strip k of a device
proc strip {cx nf l k} {
    expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}
}

# Drop via2 on every other strip
proc vias {cx nf l first y1 y2} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [strip $cx $nf $l $k]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# Drop via2 on the guard ring's Metal2
proc ringvia {cx nf l k side y1 y2} {
    set x [expr {[strip $cx $nf $l $k] + $side * 0.51}]
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Place a transistor and comb its gates
# Each gate pad is under Metal2's minimum area, and a bar inside the ring would
# sit too close to the strips, so the combs join the pads outside the ring.
proc mos {name type cx cy w l nf args} {
    set cell [magic::gencell_makecell sg13g2::$type w [expr {$w / double($nf)}] l $l nf $nf guard 1 {*}$args]
    load predriver -silent
    place $cell $cx $cy
    identify $name
    set h [expr {$w / double($nf) / 2.0}]
    set x1 [expr {$cx + (0.5 - $nf / 2.0) * ($l + 0.38) - 0.115}]
    set x2 [expr {$cx + ($nf / 2.0 - 0.5) * ($l + 0.38) + 0.115}]
    foreach s {1 -1} {
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {$x1 + $j * ($l + 0.38)}]
            rect metal2 $x [expr {$cy + $s * ($h + 0.2)}] [expr {$x + 0.23}] [expr {$cy + $s * ($h + 1.35)}]
        }
        rect metal2 $x1 [expr {$cy + $s * ($h + 0.95)}] $x2 [expr {$cy + $s * ($h + 1.35)}]
    }
}

# Place a resistor
proc res {name w l cx cy} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0]
    load predriver -silent
    place $cell $cx $cy
    identify $name
}

# Stack vias from Metal2 to Metal4
proc stack {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Label a port
proc pin {name layer x1 y1 x2 y2} {
    box values {*}[corners $x1 $y1 $x2 $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

load predriver -silent

# Set the rows, bottom to top
set yD1 6.3
set yD2 14.3
set yC 25.2
set yB 39.5
set hB 6.25
set yE 40.0
set yR 49.34
set yL 49.45
set yA 58.8
set xD 14.67
set xB 6.5
set xA 17.38

# Place the mirror
mos XMtail0 sg13_hv_nmos -$xD $yD1 150 0.5 30 viagl 100
mos XMtail1 sg13_hv_nmos  $xD $yD1 150 0.5 30 viagr 100
mos XMtail2 sg13_hv_nmos -$xD $yD2 150 0.5 30 viagl 100
mos XMtail3 sg13_hv_nmos  $xD $yD2 150 0.5 30 viagr 100

# Place the switch, pair and inductors
# Short Metal2 ladders on these take about 30 fF off each output and the tail.
mos XMsw sg13_hv_nmos 0 $yC 600 0.6 60 viasrc 40 viadrn 40
mos XM1 sg13_hv_nmos -$xB $yB 150 0.45 12 viasrc 40 viadrn 40
mos XM2 sg13_hv_nmos  $xB $yB 150 0.45 12 viasrc 40 viadrn 40
mos XPn sg13_hv_pmos -$xA $yA 400 0.4 40 viagl 100 viasrc 40 viadrn 40
mos XPp sg13_hv_pmos  $xA $yA 400 0.4 40 viagr 100 viasrc 40 viadrn 40

# Place the inductor holds
# Each sits on the side of its input, clear of the pair and the resistors.
mos XMhp sg13_hv_nmos -13.0 $yL 5 0.45 2 viasrc 40 viadrn 40
mos XMhn sg13_hv_nmos  13.0 $yL 5 0.45 2 viasrc 40 viadrn 40

# Place the resistors
res XRgn 1.01 1.6 -6.5 $yR
res XRn  1.9 1.2 -2.5 $yR
res XRp  1.9 1.2  2.5 $yR
res XRgp 1.01 1.6  6.5 $yR

# Place the enable devices and clamp
mos XMsw_n   sg13_hv_nmos 14.6 $yE 4 0.6 1 viagl 100
mos XMsw_p   sg13_hv_pmos 21.6 $yE 64 0.5 8 viagr 100
mos XMen_p   sg13_hv_pmos 29.3 $yE 12 0.5 2 viagr 100
mos XMen_n   sg13_hv_nmos 33.6 $yE 6 0.6 1 viagr 100
mos XMtail_clamp sg13_hv_nmos 33.5 $yD2 8 0.6 1 viagl 100

# Tie the mirror sources to vss
rect metal3 -31.5 0 31.5 [expr {$yD1 - 0.4}]
rect metal3 -31.5 [expr {$yD2 - 2.3}] 31.5 [expr {$yD2 - 0.4}]
rect metal3 -31.5 0 -29.5 [expr {$yD2 - 0.4}]
rect metal3 29.5 0 31.5 [expr {$yD2 - 0.4}]
foreach y [list $yD1 $yD2] {
    foreach s {-1 1} {
        vias [expr {$s * $xD}] 30 0.5 1 [expr {$y - 2.3}] [expr {$y - 0.4}]
        ringvia [expr {$s * $xD}] 30 0.5 [expr {$s > 0 ? 30 : 0}] $s [expr {$y - 2.3}] [expr {$y - 0.4}]
        vias [expr {$s * $xD}] 30 0.5 0 [expr {$y + 0.4}] [expr {$y + 2.3}]
    }
    rect metal3 -28.05 [expr {$y + 0.4}] 28.05 [expr {$y + 2.3}]
}

# Join the mirror gates
rect metal2 -35 [expr {$yD1 + 3.45}] 27.6 [expr {$yD2 - 3.45}]

# Strap the switch
vias 0 60 0.6 1 [expr {$yC - 1.85}] [expr {$yC - 0.25}]
vias 0 60 0.6 0 [expr {$yC + 0.25}] [expr {$yC + 1.85}]
rect metal3 -29.6 [expr {$yC - 1.85}] 29.6 [expr {$yC - 0.25}]
rect metal3 -29.6 [expr {$yC + 0.25}] 29.6 [expr {$yC + 1.85}]

# Tie sleep_cut together
foreach x {-22 -4 4 22} {
    rect metal4 [expr {$x - 0.5}] [expr {$yD1 + 0.4}] [expr {$x + 0.5}] [expr {$yC - 0.25}]
    foreach y [list [expr {$yD1 + 1.35}] [expr {$yD2 + 1.35}] [expr {$yC - 1.05}]] {
        rect via3 [expr {$x - 0.4}] [expr {$y - 0.7}] [expr {$x + 0.4}] [expr {$y + 0.7}]
    }
}

# Strap the pair
# The drains take the inner strips of both devices, so both outputs carry the same junction.
foreach s {-1 1} {
    set cx [expr {$s * $xB}]
    vias $cx 12 0.45 1 [expr {$yB + 0.25}] [expr {$yB + 1.85}]
    vias $cx 12 0.45 0 [expr {$yB - 1.85}] [expr {$yB - 0.25}]
    rect metal3 [expr {$cx - 5.2}] [expr {$yB + 0.25}] [expr {$cx + 5.2}] [expr {$yB + 1.85}]
    rect metal3 [expr {$cx - $s * 5.2}] [expr {$yB - 1.85}] [expr {$cx + $s * 6.1}] [expr {$yB - 0.25}]

    # Drop the tail to the switch
    rect metal3 [expr {$s * 3.4}] [expr {$yC + 0.25}] [expr {$s * 9.6}] [expr {$yB - 0.25}]
}

# Strap the inductors
foreach s {-1 1} {
    set cx [expr {$s * $xA}]
    vias $cx 40 0.4 0 [expr {$yA + 0.25}] [expr {$yA + 1.85}]
    vias $cx 40 0.4 1 [expr {$yA - 1.85}] [expr {$yA - 0.25}]
    ringvia $cx 40 0.4 [expr {$s > 0 ? 40 : 0}] $s [expr {$yA + 0.25}] [expr {$yA + 1.85}]
    rect metal3 [expr {$cx - 15.8}] [expr {$yA - 1.85}] [expr {$cx + 15.8}] [expr {$yA - 0.25}]
}
rect metal3 -34.5 [expr {$yA + 0.25}] 34.5 [expr {$yA + 1.85}]

# Run the outputs to the output stage
# They end 9.4 um apart, the pitch of the output stage's gate pins.
set ytop [expr {$yA + 6.7}]
foreach s {-1 1} {
    rect metal4 [expr {$s * 5.5}] [expr {$yB + 0.25}] [expr {$s * 7.5}] $ytop
    rect metal4 [expr {$s * 3.7}] [expr {$ytop - 2.0}] [expr {$s * 5.5}] $ytop
    foreach y [list [expr {$yB + 1.05}] [expr {$yA - 1.05}]] {
        rect via3 [expr {$s * 5.6}] [expr {$y - 0.7}] [expr {$s * 7.4}] [expr {$y + 0.7}]
    }

    # Connect the gate resistor
    set x [expr {$s * 6.5}]
    rect metal2 [expr {$x - 0.43}] [expr {$yR + 0.855}] [expr {$x + 0.43}] [expr {$yA - 5.95}]
    stack $x [expr {$yR - 1.04}]

    # Connect the load
    set x [expr {$s * 2.5}]
    rect metal3 [expr {$s * 6.5}] [expr {$yR - 0.96}] [expr {$x - $s * 0.9}] [expr {$yR - 0.6}]
    rect via2 [expr {$x - 0.8}] [expr {$yR - 0.94}] [expr {$x + 0.8}] [expr {$yR - 0.74}]
    stack $x [expr {$yR + 0.84}]
    rect metal4 [expr {$x - 0.8}] [expr {$yR + 0.64}] [expr {$x + 0.8}] [expr {$yA + 1.85}]
    rect via3 [expr {$x - 0.7}] [expr {$yA + 0.35}] [expr {$x + 0.7}] [expr {$yA + 1.75}]
}

# Bring the inputs from the south
foreach s {-1 1} {
    set x [expr {$s * 10.5}]
    rect metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$yB - $hB - 0.95}]
    stack $x [expr {$yB - $hB - 1.15}]
}

# Wire the inductor holds
# Each hold's gate branches from its side's input, its source drops to the
# pair's tail, and its drain crosses in Metal5 to the far inductor's gate line.
foreach s {-1 1} {
    set cx [expr {$s * 13.0}]
    set yd [expr {$s < 0 ? 51.0 : 52.0}]

    # Gate from the input
    rect metal4 [expr {$s * 10.2}] [expr {$yB - $hB - 1.4}] [expr {$s * 15.8}] [expr {$yB - $hB - 0.9}]
    rect metal4 [expr {$s * 15.2}] [expr {$yB - $hB - 1.4}] [expr {$s * 15.8}] [expr {$yL - 2.2}]
    rect metal4 [expr {$s * 13.0}] [expr {$yL - 2.6}] [expr {$s * 15.8}] [expr {$yL - 2.2}]
    stack [expr {$s * 13.2}] [expr {$yL - 2.4}]

    # Source to the tail
    foreach k {0 2} {
        set x [strip $cx 2 0.45 $k]
        rect via2 [expr {$x - 0.1}] [expr {$yL - 0.3}] [expr {$x + 0.1}] [expr {$yL + 0.3}]
        rect metal3 [expr {$x - 0.2}] [expr {$yL - 0.4}] [expr {$x + 0.2}] [expr {$yL + 0.4}]
        rect via3 [expr {$x - 0.1}] [expr {$yL - 0.3}] [expr {$x + 0.1}] [expr {$yL + 0.3}]
        rect metal4 [expr {$x - 0.2}] [expr {$yL - 1.1}] [expr {$x + 0.2}] [expr {$yL + 0.4}]
    }
    rect metal4 [expr {$cx - 1.03}] [expr {$yL - 1.1}] [expr {$cx + 1.03}] [expr {$yL - 0.7}]
    rect metal4 [expr {$s * 12.0}] [expr {$yB - 1.4}] [expr {$s * 12.4}] [expr {$yL - 0.7}]
    rect via3 [expr {$s * 12.1}] [expr {$yB - 1.3}] [expr {$s * 12.3}] [expr {$yB - 0.8}]

    # Drain to the far inductor's gate
    set x [strip $cx 2 0.45 1]
    rect via2 [expr {$x - 0.1}] [expr {$yL - 0.3}] [expr {$x + 0.1}] [expr {$yL + 0.3}]
    rect metal3 [expr {$x - 0.2}] [expr {$yL - 0.4}] [expr {$x + 0.2}] [expr {$yL + 0.4}]
    rect via3 [expr {$x - 0.1}] [expr {$yL - 0.3}] [expr {$x + 0.1}] [expr {$yL + 0.3}]
    rect metal4 [expr {$x - 0.2}] [expr {$yL - 0.4}] [expr {$x + 0.2}] [expr {$yL + 0.4}]
    rect via4 [expr {$x - 0.1}] [expr {$yL - 0.3}] [expr {$x + 0.1}] [expr {$yL + 0.3}]
    rect metal5 [expr {$x - 0.2}] [expr {$yL - 0.4}] [expr {$x + 0.2}] [expr {$yd + 0.2}]
    rect metal5 [expr {$x + $s * 0.2}] [expr {$yd - 0.2}] [expr {-$s * 9.2}] [expr {$yd + 0.2}]
    set xd [expr {-$s * 9.0}]
    rect via4 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
    rect metal4 [expr {$xd - 0.2}] [expr {$yd - 0.2}] [expr {$xd + 0.2}] [expr {$yd + 0.2}]
    stack $xd $yd
    rect metal2 [expr {-$s * 6.5}] [expr {$yd - 0.2}] [expr {$xd - $s * 0.3}] [expr {$yd + 0.2}]
}

# Wire the sleep drivers
# The enable devices take their supplies through their own rings, which Metal1
# ties to the neighbouring rings.
vias 14.6 1 0.6 0 [expr {$yE - 1.7}] [expr {$yE - 0.3}]
ringvia 14.6 1 0.6 0 -1 [expr {$yE - 1.7}] [expr {$yE - 0.3}]
rect metal3 13.4 [expr {$yE - 1.7}] 14.3 [expr {$yE - 0.3}]
vias 14.6 1 0.6 1 [expr {$yE + 0.3}] [expr {$yE + 1.7}]
vias 21.6 8 0.5 0 [expr {$yE - 3.4}] [expr {$yE - 0.3}]
ringvia 21.6 8 0.5 8 1 [expr {$yE - 3.4}] [expr {$yE - 0.3}]
rect metal3 17.9 [expr {$yE - 3.4}] 25.85 [expr {$yE - 0.3}]
vias 21.6 8 0.5 1 [expr {$yE + 0.3}] [expr {$yE + 3.4}]
rect metal3 14.85 [expr {$yE + 0.3}] 24.45 [expr {$yE + 3.4}]
rect metal4 16.3 [expr {$yC + 5.95}] 16.8 [expr {$yE + 3.4}]
rect via3 16.35 [expr {$yE + 0.4}] 16.75 [expr {$yE + 3.3}]
stack 16.55 [expr {$yC + 6.15}]

# Wire the enable inverter
vias 29.3 2 0.5 0 [expr {$yE - 2.5}] [expr {$yE - 0.3}]
ringvia 29.3 2 0.5 2 1 [expr {$yE - 2.5}] [expr {$yE - 0.3}]
rect metal3 28.25 [expr {$yE - 2.5}] 30.9 [expr {$yE - 0.3}]
vias 33.6 1 0.6 1 [expr {$yE - 2.5}] [expr {$yE - 0.3}]
ringvia 33.6 1 0.6 1 1 [expr {$yE - 2.5}] [expr {$yE - 0.3}]
rect metal3 33.89 [expr {$yE - 2.5}] 34.8 [expr {$yE - 0.3}]
vias 29.3 2 0.5 1 [expr {$yE + 0.3}] [expr {$yE + 2.6}]
vias 33.6 1 0.6 0 [expr {$yE + 0.3}] [expr {$yE + 2.6}]
rect metal3 29.1 [expr {$yE + 0.3}] 33.3 [expr {$yE + 2.6}]
rect metal2 28.745 [expr {$yE + 3.95}] 35.5 [expr {$yE + 4.35}]

# Route en_b
rect metal4 31.3 [expr {$yD2 + 4.95}] 31.8 [expr {$yE + 2.6}]
rect via3 31.35 [expr {$yE + 0.4}] 31.75 [expr {$yE + 2.5}]
rect metal2 14.485 [expr {$yE - 5.35}] 31.8 [expr {$yE - 4.95}]
rect metal2 14.485 [expr {$yE - 5.35}] 14.715 [expr {$yE - 2.65}]
stack 31.55 [expr {$yE - 5.15}]
rect metal2 31.3 [expr {$yD2 + 4.95}] 33.615 [expr {$yD2 + 5.35}]
stack 31.55 [expr {$yD2 + 5.15}]

# Wire the clamp
rect via2 32.91 [expr {$yD2 + 0.4}] 33.11 [expr {$yD2 + 2.3}]
rect metal3 27.9 [expr {$yD2 + 0.4}] 33.2 [expr {$yD2 + 2.3}]
rect via2 33.89 [expr {$yD2 - 3.7}] 34.09 [expr {$yD2 - 0.8}]
rect via2 32.4 [expr {$yD2 - 3.7}] 32.6 [expr {$yD2 - 0.8}]
rect metal3 29.5 [expr {$yD2 - 3.7}] 34.19 [expr {$yD2 - 0.8}]

# Tie the rings in Metal1
foreach s {-1 1} {
    rect metal1 [expr {$s * 6.8}] [expr {$yB + $hB + 0.59}] [expr {$s * 6.2}] [expr {$yR - 1.49}]
    rect metal1 [expr {$s * 2.8}] [expr {$yB + $hB + 0.59}] [expr {$s * 2.2}] [expr {$yR - 1.59}]
    rect metal1 [expr {$s * 2.1}] [expr {$yC + 5.59}] [expr {$s * 1.6}] [expr {$yB - $hB - 0.59}]
    rect metal1 [expr {$s * 12.2}] [expr {$yB + $hB + 0.59}] [expr {$s * 11.6}] [expr {$yL - 1.84}]
    rect metal1 [expr {$s * 10.3}] [expr {$yD2 + 3.09}] [expr {$s * 9.7}] [expr {$yC - 5.59}]
}
rect metal1 14.3 [expr {$yC + 5.59}] 14.9 [expr {$yE - 2.59}]
rect metal1 33.3 [expr {$yD2 + 4.59}] 33.9 [expr {$yE - 3.59}]
rect metal1 21.3 [expr {$yE + 4.59}] 21.9 [expr {$yA - 5.59}]
rect metal1 29.0 [expr {$yE + 3.59}] 29.6 [expr {$yA - 5.59}]

# Label the ports
pin inp metal4 -10.8 0 -10.2 0.5
pin inn metal4 10.2 0 10.8 0.5
pin outp metal4 3.7 [expr {$ytop - 0.5}] 5.7 $ytop
pin outn metal4 -5.7 [expr {$ytop - 0.5}] -3.7 $ytop
pin vbias metal2 -35 [expr {$yD1 + 3.45}] -34.5 [expr {$yD2 - 3.45}]
pin en_mod metal2 35.0 [expr {$yE + 3.95}] 35.5 [expr {$yE + 4.35}]
pin vdd metal3 -1 [expr {$yA + 0.25}] 1 [expr {$yA + 1.85}]
pin vss metal3 -1 0 1 2

# Check and write the GDS
select top cell
drc check
drc catchup
puts "predriver: [drc list count total] Magic DRC errors"
gds write predriver
quit -noprompt
