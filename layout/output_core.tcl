units microns
snap internal
load output_core -silent

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# kit device centred on (x, y)
proc device {name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name l 0.5 guard 1 \
        set_x_to_guard 1.5 set_y_to_guard 1.5 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
}

# ring metal, contacts clear of the corners
proc ring {x y hx hy {contact ""}} {
    foreach {x1 y1 x2 y2} [list -$hx -$hy $hx -$hy  -$hx $hy $hx $hy  -$hx -$hy -$hx $hy  $hx -$hy $hx $hy] {
        rect locali [expr {$x + min($x1, $x2) - 0.085}] [expr {$y + min($y1, $y2) - 0.085}] \
            [expr {$x + max($x1, $x2) + 0.085}] [expr {$y + max($y1, $y2) + 0.085}]
        rect metal1 [expr {$x + min($x1, $x2) - 0.115}] [expr {$y + min($y1, $y2) - 0.115}] \
            [expr {$x + max($x1, $x2) + 0.115}] [expr {$y + max($y1, $y2) + 0.115}]
    }
    set cx [expr {$hx - 0.35}]
    set cy [expr {$hy - 0.35}]
    foreach {x1 y1 x2 y2} [list -$cx -$hy $cx -$hy  -$cx $hy $cx $hy  -$hx -$cy -$hx $cy  $hx -$cy $hx $cy] {
        foreach layer [concat $contact mcon] {
            rect $layer [expr {$x + $x1 - 0.085}] [expr {$y + $y1 - 0.085}] [expr {$x + $x2 + 0.085}] [expr {$y + $y2 + 0.085}]
        }
    }
}

# drain strips up, source strips down
proc strips {x y nf width top bottom {drain_via2 1}} {
    set pitch 0.79
    set half [expr {$width / 2.0}]
    set ring [expr {$y - $half - 1.94}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]
        rect metal1 [expr {$sx - 0.16}] [expr {$y - $half}] [expr {$sx + 0.16}] [expr {$y + $half}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - $half + 0.05}] [expr {$sx + 0.13}] [expr {$y + $half - 0.05}]
        if {$k % 2} {
            rect metal2 [expr {$sx - 0.2}] [expr {$y - $half}] [expr {$sx + 0.2}] $top
            if {$drain_via2} {
                rect via2 [expr {$sx - 0.14}] [expr {$top - 1.8}] [expr {$sx + 0.14}] [expr {$top - 0.1}]
            }
        } else {
            rect metal2 [expr {$sx - 0.2}] $bottom [expr {$sx + 0.2}] [expr {$y + $half}]
            rect via2 [expr {$sx - 0.14}] [expr {$bottom + 0.1}] [expr {$sx + 0.14}] [expr {$bottom + 1.8}]
            # ring tie
            rect metal1 [expr {$sx - 0.2}] [expr {$ring - 0.19}] [expr {$sx + 0.2}] [expr {$ring + 0.19}]
            rect via1 [expr {$sx - 0.13}] [expr {$ring - 0.13}] [expr {$sx + 0.13}] [expr {$ring + 0.13}]
        }
    }
    ring $x $y [expr {($nf * 0.79 + 0.29) / 2.0 + 1.5}] [expr {$half + 1.94}]
}

# gate straps and their exits
proc gates {x y nf width exits} {
    set half [expr {$width / 2.0}]
    set edge [expr {($nf * 0.79 + 0.29) / 2.0}]
    foreach dir {1 -1} {
        set y1 [expr {$y + $dir * ($half + 0.16)}]
        set y2 [expr {$y + $dir * ($half + 0.9)}]
        rect metal1 [expr {$x - $edge - 1.185}] $y1 [expr {$x + $edge + 1.185}] $y2
    }
    foreach {side dir reach} $exits {
        set y1 [expr {$y + $dir * ($half + 0.3)}]
        set y2 [expr {$y + $dir * ($half + 0.76)}]
        set inner [expr {$x + $side * ($edge + 0.45)}]
        set outer [expr {$x + $side * ($edge + 1.15)}]
        rect via1 $inner $y1 $outer $y2
        rect metal2 [expr {$inner - $side * 0.03}] [expr {$y1 - $dir * 0.03}] $reach [expr {$y2 + $dir * 0.03}]
    }
}

# m2
device m2 0 0 w 20 nf 40
strips 0 0 40 20 18.0 -18.0
gates 0 0 40 20 {-1 1 -22.5  -1 -1 -22.5  1 1 22.5  1 -1 22.5}

# n-well ring around m2
# the m2 drain junction injects electrons into the substrate when d2 rings below
# ground (about -0.65 V at ff, 0 C), and this ring collects them. it is tied to vss
# because the core has no supply pin, and a junction at zero bias still collects.
foreach {x1 y1 x2 y2} {-20.39 -14.885 20.39 -13.585  -20.39 13.585 20.39 14.885
                       -20.39 -14.885 -19.09 14.885  19.09 -14.885 20.39 14.885} {
    rect nwell $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {-19.885 -14.38 19.885 -14.09  -19.885 14.09 19.885 14.38
                       -19.885 -14.38 -19.595 14.38  19.595 -14.38 19.885 14.38} {
    rect mvnsd $x1 $y1 $x2 $y2
}
ring 0 0 19.74 14.235 mvnsc
for {set k 0} {$k <= 40} {incr k 2} {
    set sx [expr {-15.8 + $k * 0.79}]
    rect metal1 [expr {$sx - 0.2}] -14.425 [expr {$sx + 0.2}] -14.045
    rect via1 [expr {$sx - 0.13}] -14.365 [expr {$sx + 0.13}] -14.105
}

# gate feeders to both ends of the straps
# the gate takes about 1 mA (1.4 pF swinging 4 V at 33 MHz), so straps and feeders
# are sized for delay. they add a few ohms, under 10 ps at any finger.
rect metal2 -22.5 -21.5 -21.0 10.83
rect metal2 21.0 -21.5 22.5 10.83
rect metal2 -22.5 -21.5 22.5 -19.0

# m4
device m4 -26.5 0 w 10 nf 3
strips -26.5 0 3 10 8.6 -18.0 0
gates -26.5 0 3 10 {-1 -1 -30.5}
rect metal2 -27.1 7.6 -21.0 8.6

# m3
device m3 29.1 0 w 10 nf 10
strips 29.1 0 10 10 18.0 -18.0
gates 29.1 0 10 10 {1 -1 36.0}

# pd
rect metal2 -31.0 -24.5 -30.0 -5.27
rect metal2 35.5 -24.5 36.5 -5.27
rect metal2 -31.0 -24.5 36.5 -23.0

# d2 and vss bands
# m2 pulses peak at 60 to 80 mA. 6 um of met3 under 6 um of met4 carries 80 mA dc
# within the kit's limit of 6.8 mA/um a layer at 90 C, so the peak needs no derating.
rect metal3 -21.0 16.0 36.0 22.0
rect via3 -20.8 16.2 35.8 21.8
rect metal4 -21.0 16.0 202.5 22.0
rect metal3 -31.0 -22.0 36.0 -16.0
rect via3 -30.8 -21.8 35.8 -16.2
rect metal4 -31.0 -22.0 36.0 -16.0

# cp2, bottom plates joined on met3
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cp2 w 30 l 30 nx 5
select cell cp2
lassign [box values] x1 y1 x2 y2
move [expr {120.05 - ($x1 + $x2) / 2.0}] [expr {-1.0 - ($y1 + $y2) / 2.0}]
select clear
rect metal3 36.0 -22.0 202.1 -16.0
rect metal3 38.0 -16.2 202.1 14.2

# top plates to the d2 band
# the generator puts a bottom-plate strip on met4 between units, so each top plate
# rises straight into the band instead of joining its neighbour.
for {set n 0} {$n < 5} {incr n} {
    set left [expr {38.0 + 0.395 + $n * 33.06}]
    rect metal4 $left 13.0 [expr {$left + 29.61}] 16.0
}

# ports
foreach {name layer x1 y1 x2 y2} {
    D1 metal2 -22.5 -1.0 -21.0 1.0
    D2 metal4 100.0 17.0 104.0 21.0
    PD metal2 0.0 -24.5 2.0 -23.0
    VSS metal3 36.5 -21.0 37.5 -17.0
} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

select top cell
gds write output_core
quit -noprompt
