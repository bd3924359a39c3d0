# Output switch pairs of Gotlume

# Make the switch unit
# Each unit is 6 fingers of 6.25 um, so that each switch is an even number of
# equal units (2 for the 80-unit pair, 6 for the 240-unit pair) at 75 and 225 um.
set unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6.25 l 0.45 nf 6 guard 1 viagl 100]
load output_stage -silent

proc area {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Size for current density
# SG13G2 Process Specification, section 2.15, Maximum Current Densities (11
# years at 105 C, which covers 85 C): Metal2 to Metal5 2 mA/um above 0.3 um
# width, TopMetal1 15 mA/um, Via2 to Via4 0.4 mA and TopVia1 1.4 mA a via.
# Drain plates are 20 um wide for 40 mA. An inner drain strip carries two
# fingers, 1.67 mA at 40 mA, and its 0.86 um of Metal3 carries 1.72 mA. The
# outer strips carry one finger and stay at 0.76 um, 1.02 um from the next
# unit's strip.
set plate 20.0
set drain_w 0.86
set edge_w 0.76

# Estimated drops at 85 C
# Sheet resistance at 85 C, 21% above the tool notes' figures at 27 C:
# Metal3 and Metal5 106 mohm, TopMetal1 22 mohm a square.
# Inner drain strip, 1.67 mA along 7 um outside the unit and 6 um inside it:
# 2.1 mV.
# Drain plate, 40 mA across 20 um of a 93 um plate fed along its outer edge:
# 0.9 mV, or 10 mV if the top level feeds it from one end only.
# tail_240 in TopMetal1, 26.4 mA at full scale plus 10% collected over 70 um
# and carried 25 um to the east edge on 12 um: 2.9 mV.
# tail_80 in Metal5, 8.8 mA collected over 23 um on 6 um: 1.8 mV.
# Each source column carries 1.47 mA up its via stack, 14 or 15 cuts of Via2
# to Via4 and 7 of TopVia1, so no cut takes more than 0.11 mA.

# Place the units
# A is the emitter switch (gp, outp) and B the dummy switch (gn, outn). The
# first 12 units are the 240-unit pair and the last 4 the 80-unit pair, each in
# ABBA order. Neighbours share their guard ring at a 6 um pitch.
set order {A B B A A B B A A B B A A B B A}
set pitch 6.0
set left 3.15
set count [llength $order]
set right [expr {$left + $pitch * ($count - 1) + 3.15}]
for {set k 0} {$k < $count} {incr k} {
    getcell $unit child 0 0 parent [expr {$left + $pitch * $k}]um 0um
    identify U$k
}

# Wire each unit
# Gates leave on one side of the row and drains on the other, so that a drain
# crosses only the other switch's gate bus.
set reach [expr {$plate / 2.0}]
for {set k 0} {$k < $count} {incr k} {
    set x [expr {$left + $pitch * $k}]
    set side [lindex $order $k]
    if {$side eq "A"} {set up 1} else {set up -1}

    # Stack sources up to Metal5
    # The unit's diffusion strips lie 0.83 um apart from x = -2.49, drain first,
    # and its gates from x = -2.075. Drains go to Metal3 and run to their plate.
    for {set j 0} {$j < 7} {incr j} {
        set sx [expr {$x - 2.49 + 0.83 * $j}]
        if {$j % 2} {
            area metal3 [expr {$sx - 0.1}] -3.1 [expr {$sx + 0.1}] 3.1
            area metal4 [expr {$sx - 0.1}] -3.05 [expr {$sx + 0.1}] 3.05
        }
        area via2 [expr {$sx - 0.1}] -3.05 [expr {$sx + 0.1}] 3.05
        if {$j % 2} {
            area via3 [expr {$sx - 0.1}] -3.0 [expr {$sx + 0.1}] 3.0
            area via4 [expr {$sx - 0.1}] -2.95 [expr {$sx + 0.1}] 2.95
        } else {
            set w [expr {$j == 0 || $j == 6 ? $edge_w : $drain_w}]
            area metal3 [expr {$sx - $w / 2}] [expr {3.05 * $up}] \
                [expr {$sx + $w / 2}] [expr {-$reach * $up}]
        }
    }

    # Tie the gates to their bus
    # Pads on the far side stay open, lengthened to Metal2's minimum area.
    for {set i 0} {$i < 6} {incr i} {
        set gx [expr {$x - 2.075 + 0.83 * $i}]
        area metal2 [expr {$gx - 0.115}] [expr {3.2 * $up}] [expr {$gx + 0.115}] [expr {4.5 * $up}]
        area metal2 [expr {$gx - 0.115}] [expr {-3.2 * $up}] [expr {$gx + 0.115}] [expr {-3.9 * $up}]
    }

    # Merge drains of neighbouring units of one switch
    if {$k > 0 && [lindex $order [expr {$k - 1}]] eq $side} {
        set edge [expr {$x - $pitch / 2.0}]
        area metal3 [expr {$edge - 0.2}] [expr {3.05 * $up}] [expr {$edge + 0.2}] [expr {-$reach * $up}]
    }
}

# Draw the gate buses
# gp runs above the row and gn below it, as mirror images, both from the west
# edge where the pre-driver sits.
area metal2 0 4.4 $right 5.0
area metal2 0 -5.0 $right -4.4

# Draw the drain plates
area metal3 0 [expr {-$reach - $plate}] $right -$reach
area metal3 0 $reach $right [expr {$reach + $plate}]

# Draw the tails
# Keep the tails off the drain strips, since every femtofarad on a tail costs
# pulse width at low current. tail_240 rises from each source column to a
# TopMetal1 plate, which passes over the 80-unit pair to the east edge, and
# tail_80 runs in a Metal5 strip no wider than the units.
set split [expr {$left + $pitch * 11.5}]
for {set k 0} {$k < 12} {incr k} {
    set x [expr {$left + $pitch * $k}]
    foreach j {1 3 5} {
        set sx [expr {$x - 2.49 + 0.83 * $j}]
        area metal5 [expr {$sx - 0.31}] -3.0 [expr {$sx + 0.31}] 3.0
        area via5 [expr {$sx - 0.31}] -3.0 [expr {$sx + 0.31}] 3.0
    }
}
area metal6 0 -6.0 $right 6.0
area metal5 [expr {$split + 0.5}] -3.0 $right 3.0

# Tie the guard rings to vss
area metal2 0.005 -3.6 0.295 3.6

# Label the ports
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}
pin gp metal2 0 4.4 1 5.0
pin gn metal2 0 -5.0 1 -4.4
pin outp metal3 0 [expr {-$reach - $plate}] $right [expr {-$reach - $plate + 1}]
pin outn metal3 0 [expr {$reach + $plate - 1}] $right [expr {$reach + $plate}]
pin tail_80 metal5 [expr {$right - 1}] -3.0 $right 3.0
pin tail_240 metal6 [expr {$right - 2}] -6.0 $right 6.0
pin vss metal2 0.005 -3.6 0.295 3.6

# Check and write
select top cell
drc check
drc catchup
puts "output_stage: [drc list count total] DRC errors in Magic"
gds write output_stage.gds
quit -noprompt
