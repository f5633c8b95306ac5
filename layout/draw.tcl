# Drawing procedures that the clamps' layout scripts share

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

proc label_rect {text layer x1 y1 x2 y2 {pin 0}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
    if {$pin} { port make }
}

# Place a kit device with its abutment box centred at x, y
proc place {name device x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    lassign [instance list abutment $name] x1 y1 x2 y2
    set dx [expr {$x - ($x2 - $x1) / 400.0}]
    set dy [expr {$y - ($y2 - $y1) / 400.0}]
    select cell $name
    if {$dx != 0} { move e [um $dx] }
    if {$dy != 0} { move n [um $dy] }
    select clear
}

# Via stacks over one rectangle, with the extra metal that the end rules need
proc via1_rect {x1 y1 x2 y2} {
    paint_rect metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    paint_rect metal2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    paint_rect via1 $x1 $y1 $x2 $y2
}

proc via2_rect {x1 y1 x2 y2} {
    paint_rect metal2 $x1 [expr {$y1 - 0.045}] $x2 [expr {$y2 + 0.045}]
    paint_rect metal3 [expr {$x1 - 0.025}] [expr {$y1 - 0.025}] [expr {$x2 + 0.025}] [expr {$y2 + 0.025}]
    paint_rect via2 $x1 $y1 $x2 $y2
}

proc via3_rect {x1 y1 x2 y2} {
    paint_rect metal3 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    paint_rect metal4 $x1 $y1 $x2 $y2
    paint_rect via3 $x1 $y1 $x2 $y2
}

# Via1 over the nf + 1 source and drain stripes of a device centred at x, y:
# odd stripes over band um of the upper half, even stripes of the lower half
proc stripe_vias {x y nf pitch band} {
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2} {
            via1_rect [expr {$sx - 0.13}] [expr {$y + 0.3}] [expr {$sx + 0.13}] [expr {$y + 0.3 + $band}]
        } else {
            via1_rect [expr {$sx - 0.13}] [expr {$y - 0.3 - $band}] [expr {$sx + 0.13}] [expr {$y - 0.3}]
        }
    }
}

# Wire a kit MOS: gate bars above and below the fingers, joined at one side,
# and metal2 bars over the upper (odd stripes) and lower (even stripes) halves.
# The kit sets the pfet's gate pads 0.045 um further out. Returns the x of the
# gate join.
proc wire_mos {x y nf w pitch type join_side ring_half} {
    set half [expr {$w / 2.0}]
    set pad_low [expr {$half + ($type eq "pfet" ? 0.205 : 0.16)}]
    set pad_high [expr {$pad_low + 0.23}]
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    set join [expr {$join_side < 0 ? $x - $ring_half - 0.45 : $x + $ring_half + 0.45}]
    set left [expr {min($first - 0.145, $join - 0.15)}]
    set right [expr {max($last + 0.145, $join + 0.15)}]

    # Gate bars and join
    paint_rect metal1 $left [expr {$y + $pad_low}] $right [expr {$y + $pad_high}]
    paint_rect metal1 $left [expr {$y - $pad_high}] $right [expr {$y - $pad_low}]
    paint_rect metal1 [expr {$join - 0.15}] [expr {$y - $pad_high}] [expr {$join + 0.15}] [expr {$y + $pad_high}]

    # Source and drain bars
    set band [expr {min(1.6, $half - 0.4)}]
    stripe_vias $x $y $nf $pitch $band
    set bar_left [expr {$x - $nf / 2.0 * $pitch - 0.2}]
    set bar_right [expr {$x + $nf / 2.0 * $pitch + 0.2}]
    paint_rect metal2 $bar_left [expr {$y + 0.25}] $bar_right [expr {$y + 0.35 + $band}]
    paint_rect metal2 $bar_left [expr {$y - 0.35 - $band}] $bar_right [expr {$y - 0.25}]
    return $join
}

# Reverse diode stripes between left and right, the first centred at y = first:
# each p+ stripe up through a slot in the VDD metal3 to the VSS metal4, and the
# n+ tap rows between and beside them up to the VDD metal3
proc wire_reverse {left right first pitch stripes width} {
    set core [expr {$width / 2.0 - 0.5}]
    for {set k 0} {$k < $stripes} {incr k} {
        set y [expr {$first + $k * $pitch}]
        via1_rect [expr {$left + 0.3}] [expr {$y - $core}] [expr {$right - 0.3}] [expr {$y + $core}]
        erase_rect metal3 [expr {$left - 0.2}] [expr {$y - $core - 0.5}] [expr {$right + 0.2}] [expr {$y + $core + 0.5}]
        via2_rect [expr {$left + 0.3}] [expr {$y - $core}] [expr {$right - 0.3}] [expr {$y + $core}]
        via3_rect [expr {$left + 0.4}] [expr {$y - $core + 0.05}] [expr {$right - 0.4}] [expr {$y + $core - 0.05}]
    }
    for {set k 0} {$k <= $stripes} {incr k} {
        set ry [expr {$first + ($k - 0.5) * $pitch}]
        via1_rect [expr {$left + 0.3}] [expr {$ry - 0.13}] [expr {$right - 0.3}] [expr {$ry + 0.13}]
        via2_rect [expr {$left + 0.3}] [expr {$ry - 0.14}] [expr {$right - 0.3}] [expr {$ry + 0.14}]
    }
}

# Place a thick-oxide pfet of 0.42 um by length um with its channel centred at
# x, y, in an n-well of its own with a row of n+ taps above it. It is drawn
# without the kit's tap ring, which makes an n-well of 10.6 um by 3.4 um at
# 8 um, and flattened: Magic derives the thick-oxide layer from the n-well and
# the device together, and not across a cell boundary. With the gate contact
# below only, the kit draws the channel 0.095 um above the device's middle.
proc well_pfet {name x y length} {
    set half [expr {$length / 2.0}]
    place $name sky130_fd_pr__pfet_g5v0d10v5 $x [expr {$y - 0.095}] w 0.42 l $length nf 1 guard 0 topc 0
    flatten -doinplace $name
    paint_rect nwell [expr {$x - $half - 0.62}] [expr {$y - 0.71}] [expr {$x + $half + 0.62}] [expr {$y + 1.21}]
    paint_rect mvnsd [expr {$x - $half - 0.29}] [expr {$y + 0.59}] [expr {$x + $half + 0.29}] [expr {$y + 0.88}]
    paint_rect mvnsc [expr {$x - $half - 0.17}] [expr {$y + 0.65}] [expr {$x + $half + 0.17}] [expr {$y + 0.82}]
    paint_rect locali [expr {$x - $half - 0.25}] [expr {$y + 0.65}] [expr {$x + $half + 0.25}] [expr {$y + 0.82}]
    paint_rect viali [expr {$x - $half}] [expr {$y + 0.65}] [expr {$x + $half}] [expr {$y + 0.82}]
    paint_rect metal1 [expr {$x - $half - 0.06}] [expr {$y + 0.62}] [expr {$x + $half + 0.06}] [expr {$y + 0.85}]
}

# Stack diode-connected well_pfet devices down a column at x, one at each y of
# ys from the top: the first one's source joined to its taps, and each drain,
# with its gate, down to the next one's source and taps at the same end. The
# first drain is at side (-1 left, 1 right) and the ends alternate; the last
# drain is left to the caller.
proc pfet_stack {names x ys length side} {
    set half [expr {$length / 2.0}]
    foreach name $names y $ys {
        well_pfet $name $x $y $length
    }
    set y [lindex $ys 0]
    set source [expr {$x - $side * ($half + 0.26)}]
    paint_rect metal1 $source [expr {$y - 0.21}] [expr {$source + $side * 0.23}] [expr {$y + 0.85}]
    foreach y $ys next [lrange $ys 1 end] {
        set drain [expr {$x + $side * ($half + 0.26)}]
        paint_rect metal1 $drain [expr {$y - 0.645}] [expr {$x + $side * ($half - 0.4)}] [expr {$y + 0.21}]
        if {$next ne ""} {
            paint_rect metal1 $drain [expr {$next - 0.21}] [expr {$drain - $side * 0.23}] [expr {$y - 0.645}]
        }
        set side [expr {-$side}]
    }
}
