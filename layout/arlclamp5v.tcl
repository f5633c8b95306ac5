# arlclamp5v layout
#
# One cell, arlclamp5v_core, with the structure of arlclamp's: the thick-oxide
# BigFET, its stage's nfets and the coupling diode in one isolated p-well over
# deep n-well, tap stripes between the BigFET's groups, the VDD n-well ring
# with the reverse diode above it, and the control column (Mp, Rn, Rp, Rbody)
# on the substrate to the left. Every device is the kit's own generator.
# VDD is the metal3 plane and VSS the metal4 plane; the BigFET's drains and
# sources reach them through metal2 bars over the two halves of its fingers.

# Sizes
set out [lindex $argv end]
set groups {8 7 7}  ;# 22 BigFET fingers of 10 um, a tap stripe at most eight fingers apart
set finger_pitch 0.79 ;# the kit's finger pitch of a g5v0d10v5 device at L = 0.5 um
set ring_width 1.34 ;# a device's width beyond its fingers, tap ring included
set mos_height 11.93 ;# abutment height of a 10 um nfet
set mn_fingers 2 ;# Mn 20 um in fingers of 10 um
set mnh_fingers 6 ;# hold shunt 60 um in fingers of 10 um
set mp_fingers 8 ;# Mp 80 um in fingers of 10 um
set gap 1.2 ;# between two tap rings, with a gate join in it
set split 0.7 ;# between two tap rings, the tip implant's 0.7 um spacing beside the p+ taps
set coupling_width 12 ;# coupling diode 12 um x 12.5 um (150 um2, 49 um of edge)
set coupling_length 12.5
set rn_length 29 ;# Rn about 10 kohm at 1 um width
set rp_length 18.85 ;# Rp about 6.5 kohm, against the gate's lift on the 10 ns supply ramp
set rbody_length 15.3 ;# Rbody about 1 kohm at the kit's 5.73 um width
set reverse_length 50 ;# eight p+ stripes of 50 um x 1.5 um over the ring (600 um2): the reversed
                      ;# pulse against the 10 ns supply ramp, which charges its junction
set reverse_width 1.5
set reverse_stripes 8
set reverse_pitch 2.53 ;# the kit's stripe pitch of the thick-oxide diode

# Drawing procedures
source [file join [file dirname [info script]] draw.tcl]

load arlclamp5v_core -silent
box 0um 0um 0um 0um

# Row of the tub, left to right: Mnd, Mn, the hold shunt Mnh, the BigFET's
# groups and the coupling diode. The BigFET is centred on x = 0.
proc mos_width {nf} {
    global finger_pitch ring_width
    return [expr {$nf * $finger_pitch + $ring_width}]
}
set big_width [expr {([llength $groups] - 1) * $split}]
foreach nf $groups { set big_width [expr {$big_width + [mos_width $nf]}] }
set big_half [expr {$big_width / 2.0}]
set mnh_x [expr {-$big_half - $split - [mos_width $mnh_fingers] / 2.0}]
set mnh_left [expr {-$big_half - $split - [mos_width $mnh_fingers]}]
set mn_right [expr {$mnh_left - $gap}]
set mn_x [expr {$mn_right - [mos_width $mn_fingers] / 2.0}]
set mn_left [expr {$mn_right - [mos_width $mn_fingers]}]
set mnd_x [expr {$mn_left - $split - 1.315}]
set mnd_left [expr {$mn_left - $split - 2.63}]
set coupling_left [expr {$big_half + $gap}]
set coupling_x [expr {$coupling_left + ($coupling_width + 1.07) / 2.0}]
set coupling_right [expr {$coupling_left + $coupling_width + 1.07}]
set coupling_half [expr {($coupling_length + 1.07) / 2.0}]

# BigFET groups, each in its own tap ring
set centres {}
set edge -$big_half
foreach nf $groups {
    set width [mos_width $nf]
    lappend centres [expr {$edge + $width / 2.0}]
    set edge [expr {$edge + $width + $split}]
}
foreach nf $groups x $centres k [lsearch -all $groups *] {
    place bigfet$k sky130_fd_pr__nfet_g5v0d10v5 $x 0 w 10 l 0.5 nf $nf
}
place mnh sky130_fd_pr__nfet_g5v0d10v5 $mnh_x 0 w 10 l 0.5 nf $mnh_fingers
place mn sky130_fd_pr__nfet_g5v0d10v5 $mn_x 0 w 10 l 0.5 nf $mn_fingers
place mnd sky130_fd_pr__nfet_g5v0d10v5 $mnd_x 0 w 1 l 1 nf 1
place coupling sky130_fd_pr__diode_pw2nd_11v0 $coupling_x 0 w $coupling_width l $coupling_length
set first_stripe [expr {-$big_half + 0.67}]
set last_stripe [expr {$big_half - 0.67}]

# BigFET fingers: odd stripes up to VDD, even stripes down to VSS, with vias
# over most of each half, since each finger carries 10 mA at 200 mA
set band 4.3
foreach nf $groups x $centres {
    stripe_vias $x 0 $nf $finger_pitch $band
}
set bar_top [expr {0.35 + $band}]
paint_rect metal2 [expr {$first_stripe - 0.2}] 0.25 [expr {$last_stripe + 0.2}] $bar_top
paint_rect metal2 [expr {$first_stripe - 0.2}] -$bar_top [expr {$last_stripe + 0.2}] -0.25
via2_rect [expr {$first_stripe - 0.1}] 0.35 [expr {$last_stripe + 0.1}] [expr {$bar_top - 0.1}]
via2_rect [expr {$first_stripe - 0.1}] [expr {0.1 - $bar_top}] [expr {$last_stripe + 0.1}] -0.35
via3_rect [expr {$first_stripe - 0.1}] [expr {0.1 - $bar_top}] [expr {$last_stripe + 0.1}] -0.35

# Hold shunt fingers: odd stripes up to BODY, even stripes down to VSS
set mnh_first [expr {$mnh_x - $mnh_fingers / 2.0 * $finger_pitch}]
set mnh_last [expr {$mnh_x + $mnh_fingers / 2.0 * $finger_pitch}]
stripe_vias $mnh_x 0 $mnh_fingers $finger_pitch 1.6
paint_rect metal2 [expr {$mnh_first - 0.2}] 0.25 [expr {$mnh_last + 0.2}] 1.95
paint_rect metal2 [expr {$mnh_first - 0.2}] -1.95 [expr {$mnh_last + 0.2}] -0.25

# Gate bars of the BigFET and the hold shunt, joined beyond the BigFET's right tap ring
set gate_left [expr {$mnh_first - 0.645}]
set gate_right [expr {$big_half + 0.6}]
paint_rect metal1 $gate_left 5.16 $gate_right 5.39
paint_rect metal1 $gate_left -5.39 $gate_right -5.16
paint_rect metal1 [expr {$gate_right - 0.3}] -5.39 $gate_right 5.39
via1_rect $gate_left 5.145 [expr {$gate_left + 0.26}] 5.405

# Mn: gate join to the right, in the gap before the hold shunt
set mn_join [wire_mos $mn_x 0 $mn_fingers 10 $finger_pitch nfet 1 [expr {[mos_width $mn_fingers] / 2.0}]]

# BODY: Mn's gate join tied to the tap rings of Mn and Mnh, and the hold
# shunt's drains over to it in metal2
paint_rect metal1 [expr {$mn_right - 0.13}] -1.1 [expr {$mnh_left + 0.13}] 1.1
paint_rect viali [expr {$mn_right - 0.085}] -1.0 [expr {$mn_right + 0.085}] 1.0
paint_rect viali [expr {$mnh_left - 0.085}] -1.0 [expr {$mnh_left + 0.085}] 1.0
paint_rect metal2 [expr {$mn_join - 0.15}] 0.25 [expr {$mnh_first - 0.2}] 1.95
via1_rect [expr {$mn_join - 0.13}] 1.25 [expr {$mn_join + 0.13}] 1.9

# Mnd: gate and drain (right stripe) on its tap ring;
# source (left stripe) down to the VSS bar of Mn and the hold shunt
set mnd_source [expr {$mnd_x - 0.645}]
set mnd_drain [expr {$mnd_x + 0.645}]
paint_rect metal1 [expr {$mnd_x + 0.3}] 0.66 [expr {$mnd_drain + 0.115}] 0.89
paint_rect metal1 [expr {$mnd_drain - 0.115}] 0.4 [expr {$mnd_drain + 0.115}] 0.89
paint_rect metal1 [expr {$mnd_drain - 0.115}] -0.3 [expr {$mnd_x + 1.445}] 0.3
paint_rect viali [expr {$mnd_x + 1.23}] -0.25 [expr {$mnd_x + 1.4}] 0.25
via1_rect [expr {$mnd_source - 0.13}] -0.13 [expr {$mnd_source + 0.13}] 0.13
paint_rect metal2 [expr {$mnd_source - 0.2}] -1.95 [expr {$mn_x - 0.79}] -0.25
paint_rect metal2 [expr {$mnd_source - 0.2}] -0.25 [expr {$mnd_source + 0.2}] 0.16
paint_rect metal2 [expr {$mn_x - 0.99}] -1.95 [expr {$mnh_first - 0.2}] -0.25
via2_rect [expr {$mn_x - 0.89}] -1.85 [expr {$mnh_last + 0.1}] -0.35
via3_rect [expr {$mn_x - 0.89}] -1.85 [expr {$mnh_last + 0.1}] -0.35

# Coupling diode: its n+ up to the VDD plane
set reach [expr {$coupling_width / 2.0 - 0.3}]
set span [expr {$coupling_length / 2.0 - 0.35}]
via1_rect [expr {$coupling_x - $reach}] -$span [expr {$coupling_x + $reach}] $span
via2_rect [expr {$coupling_x - $reach + 0.1}] [expr {0.1 - $span}] [expr {$coupling_x + $reach - 0.1}] [expr {$span - 0.1}]

# Isolated p-well over deep n-well, with the n-well ring to VDD
set tub_left [expr {$mnd_left - 1.085}]
set tub_right [expr {$coupling_right + 1.085}]
set tub_bottom [expr {-$coupling_half - 1.085}]
set tub_top [expr {$coupling_half + 1.085}]
set dnwell_left [expr {$tub_left - 1.05}]
set dnwell_right [expr {$tub_right + 1.05}]
set dnwell_bottom [expr {$tub_bottom - 1.05}]
set dnwell_top [expr {$tub_top + 1.05}]
set ring_left [expr {$dnwell_left - 0.5}]
set ring_right [expr {$dnwell_right + 0.5}]
set ring_bottom [expr {$dnwell_bottom - 0.5}]

# Reverse diode above the ring, p+ to VSS: one array of the kit's diode, whose
# n+ tap rows are shared between stripes
set reverse_height [expr {$reverse_stripes * $reverse_pitch + 0.29}]
set reverse_bottom [expr {$dnwell_top + 1.0}]
set reverse_x [expr {($ring_left + $ring_right) / 2.0}]
set reverse_first [expr {$reverse_bottom + 0.145 + $reverse_pitch / 2.0}]
set reverse_top [expr {$reverse_first + ($reverse_stripes - 1) * $reverse_pitch}]
place reverse sky130_fd_pr__diode_pd2nw_11v0 $reverse_x $reverse_top w $reverse_length l $reverse_width \
    ny $reverse_stripes doverlap 1 guard 0 viagt 100 viagb 100
set ring_top [expr {$reverse_bottom + $reverse_height + 0.3}]

paint_rect dnwell $dnwell_left $dnwell_bottom $dnwell_right $dnwell_top
paint_rect nwell $ring_left $ring_bottom $ring_right $ring_top
paint_rect pwell $tub_left $tub_bottom $tub_right $tub_top

# Control column, left of the ring: Mp against it, sharing its n-well, then Rn, Rp and Rbody
set mp_y 4.0 ;# Mp's drain bar meets the gate line at y = 5.27
set mp_half [expr {[mos_width $mp_fingers] / 2.0}]
set mp_x [expr {$ring_left - $mp_half}]
place mp sky130_fd_pr__pfet_g5v0d10v5 $mp_x $mp_y w 10 l 0.5 nf $mp_fingers viagt 100
set mp_join [wire_mos $mp_x $mp_y $mp_fingers 10 $finger_pitch pfet -1 $mp_half]
set rn_x [expr {$mp_join - 0.75 - 1.065}]
set rp_x [expr {$rn_x - 2.13 - 0.6}]
set rbody_x [expr {$rp_x - 1.065 - 0.6 - 3.43}]
proc pad {length} { return [expr {$length / 2.0 + 0.9975}] } ;# a resistor's centre to the centre of its end pads
set rn_pad [pad $rn_length]
set rp_pad [pad $rp_length]
set rbody_pad [pad $rbody_length]
set rn_y [expr {1.0 + $rn_pad}] ;# pgate end at y = 1
set rp_y [expr {5.275 + $rp_pad}] ;# gate end at y = 5.275
set rbody_y [expr {-6.85 + $rbody_pad}] ;# BODY end at y = -6.85
place rn sky130_fd_pr__res_high_po_0p69 $rn_x $rn_y w 1.0 wmax 1.0 l $rn_length
place rp sky130_fd_pr__res_high_po_0p69 $rp_x $rp_y w 1.0 wmax 1.0 l $rp_length
place rbody sky130_fd_pr__res_high_po_5p73 $rbody_x $rbody_y l $rbody_length

set cell_left [expr {$rbody_x - 3.43 - 0.5}]
set cell_right [expr {$ring_right + 0.5}]
set cell_bottom [expr {min($ring_bottom, $rbody_y - $rbody_length / 2.0 - 2.645) - 0.5}]
set cell_top [expr {max($ring_top, $rp_y + $rp_length / 2.0 + 2.645) + 0.5}]

# Gate: BigFET and hold shunt to Mp's drains and Rp's lower end
paint_rect metal2 [expr {$rp_x - 0.2}] 5.115 [expr {$gate_left + 0.26}] 5.435
via1_rect [expr {$rp_x - 0.15}] 5.125 [expr {$rp_x + 0.15}] 5.425

# pgate: Mn's drains to Mp's gate and Rn's lower end
paint_rect metal2 [expr {$rn_x - 0.2}] 0.5 [expr {$mn_x - 0.6}] 1.5
via1_rect [expr {$mp_join - 0.13}] 0.87 [expr {$mp_join + 0.13}] 1.13
via1_rect [expr {$rn_x - 0.15}] 0.85 [expr {$rn_x + 0.15}] 1.15

# BODY: down from Mn's gate join and over to Rbody's lower end
paint_rect metal1 [expr {$mn_join - 0.15}] -7.0 [expr {$mn_join + 0.15}] -5.16
paint_rect metal1 [expr {$rbody_x - 0.5}] -7.0 [expr {$mn_join + 0.15}] -6.7

# VDD: metal3 over the tub's upper half, Mp and the ring, over the coupling
# diode, and over the reverse diode with a slot round each p+ stripe. VSS:
# metal4 over the rest, so that the two planes overlap only over the reverse
# diode, since their overlap is capacitance that a supply ramp charges
set vdd_left [expr {$mp_x - $mp_half + 0.47}]
set vdd_right [expr {$coupling_x + $reach + 0.2}]
set vdd_top [expr {$reverse_first - $reverse_pitch / 2.0 + 0.165}]
paint_rect metal3 $vdd_left 0.25 $vdd_right $vdd_top
paint_rect metal3 [expr {$gate_right + 0.2}] [expr {-$coupling_half}] $vdd_right 0.25
set mp_bar [expr {$mp_half - 0.47}]
via2_rect [expr {$mp_x - $mp_bar + 0.1}] [expr {$mp_y - 1.85}] [expr {$mp_x + $mp_bar - 0.1}] [expr {$mp_y - 0.35}]
set mp_ring [expr {$mp_y + 6.01}]
via1_rect [expr {$mp_x - 2.0}] [expr {$mp_ring - 0.13}] [expr {$mp_x + 2.0}] [expr {$mp_ring + 0.13}]
via2_rect [expr {$mp_x - 2.0}] [expr {$mp_ring - 0.14}] [expr {$mp_x + 2.0}] [expr {$mp_ring + 0.14}]

# Reverse diode wiring: p+ through a slot in the VDD metal3 to the VSS metal4,
# n+ tap rows up to the VDD metal3 between the slots, which is joined at both ends
set reverse_left [expr {$reverse_x - $reverse_length / 2.0}]
set reverse_right [expr {$reverse_x + $reverse_length / 2.0}]
set plane_left [expr {$reverse_left - 1.2}]
paint_rect metal3 $plane_left [expr {$vdd_top - 0.33}] [expr {$reverse_right + 1.2}] \
    [expr {$reverse_top + $reverse_pitch / 2.0 + 0.165}]
wire_reverse $reverse_left $reverse_right $reverse_first $reverse_pitch $reverse_stripes $reverse_width

# Rn's upper end to the VDD metal3 over the reverse diode
set rn_top [expr {$rn_y + $rn_pad}]
via1_rect [expr {$rn_x - 0.15}] [expr {$rn_top - 0.6}] [expr {$rn_x + 0.15}] [expr {$rn_top + 0.6}]
via2_rect [expr {$rn_x - 0.15}] [expr {$rn_top - 0.5}] [expr {$rn_x + 0.15}] [expr {$rn_top + 0.5}]
set rn_run [expr {$reverse_first + 8 * $reverse_pitch - $reverse_pitch / 2.0}] ;# between two slots
paint_rect metal3 [expr {$rn_x - 0.175}] [expr {$rn_top - 0.3}] [expr {$rn_x + 0.175}] [expr {$rn_run + 0.3}]
paint_rect metal3 [expr {$rn_x - 0.175}] [expr {$rn_run - 0.3}] [expr {$plane_left + 0.1}] [expr {$rn_run + 0.3}]

# VSS at the upper ends of Rp and Rbody, whose tap rings tie the substrate to VSS there
foreach {x y half} [list $rp_x [expr {$rp_y + $rp_pad}] 0.15 $rbody_x [expr {$rbody_y + $rbody_pad}] 2.0] {
    via1_rect [expr {$x - $half}] [expr {$y - 0.6}] [expr {$x + $half}] [expr {$y + 0.6}]
    via2_rect [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}]
    via3_rect [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}]
}
foreach {x y half} [list $rp_x [expr {$rp_y + $rp_length / 2.0 + 2.645}] 0.4 $rbody_x [expr {$rbody_y + $rbody_length / 2.0 + 2.645}] 2.5] {
    paint_rect metal1 [expr {$x - $half - 0.05}] [expr {$y - 0.7}] [expr {$x + $half + 0.05}] [expr {$y + 0.13}]
    paint_rect viali [expr {$x - $half}] [expr {$y - 0.085}] [expr {$x + $half}] [expr {$y + 0.085}]
}

# VSS: metal4 over the whole cell but the VDD metal3 of the tub and the coupling diode
paint_rect metal4 $cell_left $cell_bottom $cell_right $cell_top
erase_rect metal4 [expr {$vdd_left - 0.3}] -0.05 [expr {$vdd_right + 0.3}] [expr {$vdd_top + 0.3}]
erase_rect metal4 [expr {$gate_right - 0.1}] [expr {-$coupling_half - 0.3}] [expr {$vdd_right + 0.3}] 0.0
# Pins
label_rect VDD metal3 [expr {$coupling_x - 2.0}] -4.0 [expr {$coupling_x + 2.0}] -2.0 1
label_rect VSS metal4 -2.0 -4.0 2.0 -2.0 1
label_rect BODY metal1 [expr {$mn_right + 0.2}] -0.9 [expr {$mnh_left - 0.2}] -0.5 1
label_rect gate metal2 [expr {$rp_x + 0.5}] 5.115 [expr {$rp_x + 1.0}] 5.435
label_rect pgate metal2 [expr {$rn_x + 0.5}] 0.5 [expr {$rn_x + 1.0}] 1.5

# Write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "arlclamp5v_core: %.2f um x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $out
quit -noprompt
