# arlclamp layout

# Sizes
set out [lindex $argv end]
set groups {10 9 9 9 9 9 9} ;# 64 BigFET fingers, a tap stripe at most ten fingers apart
set mp_fingers 12 ;# Mp 60 um in fingers of 5 um
set coupling_width 6 ;# four coupling diodes of 6 um x 12.5 um
set rn_segments 5
set rn_length 12.18  ;# five segments and four bends extract as l = 60
set rp_length 12
set rbody_length 11
set reverse_length 70 ;# seven p+ stripes of 70 um x 1.5 um, n+ taps on both sides of each
set reverse_width 1.5 ;# spreading under the p+ equals the kit's 600 ohm um2 floor at this width
set reverse_stripes 7

# Drawing procedures
source [file join [file dirname [info script]] draw.tcl]

load arlclamp_core -silent
box 0um 0um 0um 0um

# BigFET groups, sharing their tap rings
set finger_pitch 0.49
set row_width 0
foreach nf $groups { set row_width [expr {$row_width + $nf * $finger_pitch + 1.14}] }
set row_half [expr {$row_width / 2.0}]
set centres {}
set edge -$row_half
foreach nf $groups {
    set width [expr {$nf * $finger_pitch + 1.14}]
    lappend centres [expr {$edge + $width / 2.0}]
    set edge [expr {$edge + $width}]
}
foreach nf $groups x $centres k [lsearch -all $groups *] {
    place bigfet$k sky130_fd_pr__nfet_01v8 $x 0 w 4 l 0.2 nf $nf
}
set first_stripe [expr {-$row_half + 0.57}]
set last_stripe [expr {$row_half - 0.57}]

# BigFET fingers: odd stripes up to VDD, even stripes down to VSS
foreach nf $groups x $centres {
    stripe_vias $x 0 $nf $finger_pitch 1.5
}
paint_rect metal2 [expr {$first_stripe - 0.2}] 0.25 [expr {$last_stripe + 0.2}] 1.85
paint_rect metal2 [expr {$first_stripe - 0.2}] -1.85 [expr {$last_stripe + 0.2}] -0.25
via2_rect [expr {$first_stripe - 0.1}] 0.35 [expr {$last_stripe + 0.1}] 1.75
via2_rect [expr {$first_stripe - 0.1}] -1.75 [expr {$last_stripe + 0.1}] -0.35
via3_rect [expr {$first_stripe - 0.1}] -1.75 [expr {$last_stripe + 0.1}] -0.35

# BigFET gate bars, joined beyond the right tap ring
set gate_left [expr {-$row_half - 1.3}]
set gate_right [expr {$row_half + 0.6}]
paint_rect metal1 $gate_left 2.16 $gate_right 2.39
paint_rect metal1 [expr {$first_stripe - 0.1}] -2.39 $gate_right -2.16
paint_rect metal1 [expr {$gate_right - 0.3}] -2.39 $gate_right 2.39
via1_rect $gate_left 2.115 [expr {$gate_left + 0.32}] 2.435

# Body tap on the left ring
paint_rect metal1 [expr {-$row_half - 0.13}] -1.1 [expr {-$row_half + 0.13}] 1.1
paint_rect viali [expr {-$row_half - 0.085}] -1.0 [expr {-$row_half + 0.085}] 1.0

# Coupling diodes above the BigFET, rings shared with each other
set diode_pitch [expr {$coupling_width + 0.85}]
set diode_y [expr {2.785 + 0.6 + 6.675}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {($k - 1.5) * $diode_pitch}]
    set reach [expr {$coupling_width / 2.0 - 0.3}]
    place coupling$k sky130_fd_pr__diode_pw2nd_05v5 $x $diode_y w $coupling_width l 12.5
    via1_rect [expr {$x - $reach}] [expr {$diode_y - 5.9}] [expr {$x + $reach}] [expr {$diode_y + 5.9}]
    via2_rect [expr {$x - $reach + 0.1}] [expr {$diode_y - 5.8}] [expr {$x + $reach - 0.1}] [expr {$diode_y + 5.8}]
}
set inner_top [expr {$diode_y + 6.675 + 0.085}]

# Isolated p-well over deep n-well, with the n-well ring to VDD
set tub_x [expr {$row_half + 0.085 + 1.0}]
set tub_bottom [expr {-2.87 - 1.0}]
set tub_top [expr {$inner_top + 1.0}]
set dnwell_x [expr {$tub_x + 1.05}]
set dnwell_bottom [expr {$tub_bottom - 1.05}]
set dnwell_top [expr {$tub_top + 1.05}]
set ring_x [expr {$dnwell_x + 0.5}]
set ring_bottom [expr {$dnwell_bottom - 0.5}]

# Columns of the control stage, left of the tub
set rp_x [expr {-$ring_x - 3.2}]
set rbody_x [expr {$rp_x - 3.0}]
set mp_half [expr {$mp_fingers * 0.24}]
set mos_x [expr {$rbody_x - 2.56 - $mp_half}]
set rn_x [expr {$mos_x - 7.06 - $mp_half}]
set control_left [expr {$rn_x - 4.5}]
set cell_left [expr {$control_left - 0.5}]
set cell_right [expr {$ring_x + 3.0}]

# Reverse diode above the tub, p+ to VSS
# One array of the kit's diode, whose n+ tap rows are shared between stripes,
# spans the cell's width, so the n-well's spreading path stays short.
set reverse_pitch [expr {$reverse_width + 0.85}]
set reverse_height [expr {($reverse_stripes - 1) * $reverse_pitch + $reverse_width + 1.38}]
set reverse_y [expr {$dnwell_top + 0.6 + $reverse_height / 2.0}]
set reverse_x [expr {($cell_left + $cell_right) / 2.0}]
set reverse_first [expr {$reverse_y - ($reverse_stripes - 1) / 2.0 * $reverse_pitch}]

# The kit's abutment box is the array's top stripe, and the rest lie below it
set reverse_top [expr {$reverse_first + ($reverse_stripes - 1) * $reverse_pitch}]
place reverse sky130_fd_pr__diode_pd2nw_05v5 $reverse_x $reverse_top w $reverse_length l $reverse_width \
    ny $reverse_stripes doverlap 1 guard 0 viagt 100 viagb 100
set ring_top [expr {$reverse_y + $reverse_height / 2.0 + 0.3}]

paint_rect dnwell -$dnwell_x $dnwell_bottom $dnwell_x $dnwell_top
paint_rect nwell -$ring_x $ring_bottom $ring_x $ring_top
paint_rect pwell -$tub_x $tub_bottom $tub_x $tub_top

# Reverse diode wiring: p+ through a slot in VDD metal3 to VSS metal4,
# n+ tap rows up to the VDD metal3 between the slots
set strap_right $cell_right
set half_reverse [expr {$reverse_length / 2.0}]
set reverse_left [expr {$reverse_x - $half_reverse}]
set reverse_right [expr {$reverse_x + $half_reverse}]
paint_rect metal3 -$ring_x 0.25 $ring_x $ring_top
paint_rect metal3 $cell_left [expr {$dnwell_top + 0.3}] $cell_right $ring_top
wire_reverse $reverse_left $reverse_right $reverse_first $reverse_pitch $reverse_stripes $reverse_width

# Control stage and body discharge, left of the tub
set mp_y 5.5
set mn_y -3.0
set mnd_y -8.8
place rp sky130_fd_pr__res_high_po_0p69 $rp_x 0 w 1.0 wmax 1.0 l $rp_length
place rbody sky130_fd_pr__res_high_po_0p69 $rbody_x 0 w 1.0 wmax 1.0 l $rbody_length
place rn sky130_fd_pr__res_high_po_0p69 $rn_x 0 w 1.0 wmax 1.0 l $rn_length nx $rn_segments snake 1
place mp sky130_fd_pr__pfet_01v8 $mos_x $mp_y w 5 l 0.15 nf $mp_fingers viagt 100
place mn sky130_fd_pr__nfet_01v8 $mos_x $mn_y w 5 l 0.15 nf 4 viagb 100
place mnd sky130_fd_pr__nfet_01v8 $mos_x $mnd_y w 1 l 1 nf 1 viagb 100

set mp_join [wire_mos $mos_x $mp_y $mp_fingers 5 0.48 pfet -1 [expr {$mp_half + 0.57}]]
set mn_join [wire_mos $mos_x $mn_y 4 5 0.48 nfet 1 1.53]

# Rails of the control stage
set control_right [expr {$rp_x + 1.2}]
set vdd_bus 12.0
set vss_bus -11.2
paint_rect metal2 $control_left $vdd_bus $control_right [expr {$vdd_bus + 1.0}]
via2_rect [expr {$control_left + 0.1}] [expr {$vdd_bus + 0.1}] [expr {$control_right - 0.1}] [expr {$vdd_bus + 0.9}]
paint_rect metal3 $cell_left [expr {$vdd_bus - 0.2}] -$ring_x [expr {$dnwell_top + 0.3}]
paint_rect metal2 $control_left $vss_bus $control_right [expr {$vss_bus + 0.9}]
via2_rect [expr {$control_left + 0.1}] [expr {$vss_bus + 0.1}] [expr {$control_right - 0.1}] [expr {$vss_bus + 0.8}]
via3_rect [expr {$control_left + 0.1}] [expr {$vss_bus + 0.1}] [expr {$control_right - 0.1}] [expr {$vss_bus + 0.8}]

# Gate: BigFET to Rp top and Mp drains
set rp_top [expr {$rp_length / 2.0 + 1.0}]
paint_rect metal2 $gate_left 2.1 [expr {$rp_x - 0.2}] 2.45
paint_rect metal2 [expr {$rp_x - 0.2}] 2.1 [expr {$rp_x + 0.2}] [expr {$rp_top + 0.2}]
via1_rect [expr {$rp_x - 0.15}] [expr {$rp_top - 0.15}] [expr {$rp_x + 0.15}] [expr {$rp_top + 0.15}]
paint_rect metal2 [expr {$mos_x + 1.0}] [expr {$rp_top - 0.2}] [expr {$rp_x + 0.2}] [expr {$rp_top + 0.15}]

# Body: BigFET tap to Mn gate, Rbody top and Mnd
set rbody_top [expr {$rbody_length / 2.0 + 1.0}]
paint_rect metal1 $mn_join -0.15 [expr {-$row_half + 0.13}] 0.15
paint_rect metal1 [expr {$mn_join - 0.15}] [expr {$mnd_y + 0.66}] [expr {$mn_join + 0.15}] 0.15
paint_rect metal1 [expr {$rbody_x - 0.15}] -0.15 [expr {$rbody_x + 0.15}] $rbody_top
paint_rect metal1 [expr {$mos_x - 0.48}] [expr {$mnd_y + 0.66}] [expr {$mn_join + 0.15}] [expr {$mnd_y + 0.89}]
paint_rect metal1 [expr {$mos_x + 0.53}] [expr {$mnd_y + 0.45}] [expr {$mos_x + 0.76}] [expr {$mnd_y + 0.7}]

# Contact the ends of Rn, which the kit draws bare when it folds a resistor
set rn_pad_x [expr {$rn_x - 2.96}]
set rn_top_x [expr {$rn_x + 2.96}]
foreach {x y side} [list $rn_top_x 7.33 1 $rn_pad_x -7.33 -1] {
    paint_rect locali [expr {$x - 0.5}] [expr {$y - 1.08}] [expr {$x + 0.5}] [expr {$y + 1.08}]
    paint_rect metal1 [expr {$x - 0.45}] [expr {$y - 1.03}] [expr {$x + 0.45}] [expr {$y + 1.03}]
    paint_rect viali [expr {$x - 0.4}] [expr {$y - $side * 0.95}] [expr {$x + 0.4}] [expr {$y + $side * 0.1}]
}

# pgate: Mp gate to Mn drains and Rn bottom
set pgate_y [expr {$mn_y + 1.0}]
paint_rect metal1 [expr {$mp_join - 0.15}] [expr {$pgate_y - 0.15}] [expr {$mp_join + 0.15}] [expr {$mp_y - 2.705}]
via1_rect [expr {$mp_join - 0.15}] [expr {$pgate_y - 0.15}] [expr {$mp_join + 0.15}] [expr {$pgate_y + 0.15}]
paint_rect metal2 [expr {$rn_pad_x - 0.2}] [expr {$pgate_y - 0.15}] [expr {$mos_x - 0.5}] [expr {$pgate_y + 0.15}]
paint_rect metal2 [expr {$rn_pad_x - 0.2}] -8.0 [expr {$rn_pad_x + 0.2}] [expr {$pgate_y + 0.15}]
via1_rect [expr {$rn_pad_x - 0.15}] -8.0 [expr {$rn_pad_x + 0.15}] -7.7

# VDD: Rn top, Mp sources and ring
paint_rect metal2 [expr {$rn_top_x - 0.2}] 7.7 [expr {$rn_top_x + 0.2}] $vdd_bus
via1_rect [expr {$rn_top_x - 0.15}] 7.7 [expr {$rn_top_x + 0.15}] 8.0
set mp_tap [expr {$mos_x - $mp_half - 0.36}]
paint_rect metal2 [expr {$mp_tap - 0.4}] [expr {$mp_y - 0.25}] [expr {$mp_tap + 0.9}] [expr {$mp_y - 2.05}]
paint_rect metal2 [expr {$mp_tap - 0.4}] [expr {$mp_y - 2.05}] $mp_tap $vdd_bus
via1_rect [expr {$mos_x - 0.5}] [expr {$mp_y + 3.2}] [expr {$mos_x + 0.5}] [expr {$mp_y + 3.46}]
paint_rect metal2 [expr {$mos_x - 0.5}] [expr {$mp_y + 3.2}] [expr {$mos_x + 0.5}] $vdd_bus

# VSS: Mn sources and ring, Mnd source and ring, resistor bottoms
paint_rect metal2 [expr {$mos_x + 0.9}] [expr {$mn_y - 1.6}] [expr {$mos_x + 1.2}] $vss_bus
via1_rect [expr {$mos_x + 0.9}] [expr {$mn_y - 3.415}] [expr {$mos_x + 1.2}] [expr {$mn_y - 3.155}]
via1_rect [expr {$mos_x - 0.775}] [expr {$mnd_y - 0.4}] [expr {$mos_x - 0.515}] [expr {$mnd_y + 0.1}]
paint_rect metal2 [expr {$mos_x - 0.775}] $vss_bus [expr {$mos_x - 0.515}] [expr {$mnd_y + 0.1}]
via1_rect [expr {$mos_x - 0.775}] [expr {$mnd_y - 1.415}] [expr {$mos_x + 0.5}] [expr {$mnd_y - 1.155}]
paint_rect metal2 [expr {$mos_x - 0.775}] $vss_bus [expr {$mos_x + 0.5}] [expr {$mnd_y - 1.155}]
foreach {x length} [list $rp_x $rp_length $rbody_x $rbody_length] {
    set bottom [expr {-$length / 2.0 - 1.0}]
    via1_rect [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$bottom + 0.15}]
    paint_rect metal2 [expr {$x - 0.2}] $vss_bus [expr {$x + 0.2}] [expr {$bottom + 0.15}]
}

# Place the guard above the control stage: the thick-oxide pfets one over the
# other at the left, MG over Mp's gate join, and the native pair to its right
set guard_x [expr {$cell_left + 6.37}] ;# n-wells 1.75 um in, so the 2 um round them stays inside the abstract
set mp2_y 11.86 ;# n-well 2 um above Mp's
set mp1_y 15.81 ;# n-well 2 um above MP2's and 2.4 um below the reverse diode's
set mg_x [expr {$guard_x + 6.815}] ;# ring 0.98 um from MP2's p+, which must keep 0.76 um, and the pgate via clear of the VDD metal2
set mg_y 11.71 ;# thick-oxide layer 0.82 um above Mp's n-well, as the natives'
set ms_y [expr {$mg_y + 0.775}] ;# SENSE enters MS1's drain at MG's upper gate bars
set sense_y 11.31 ;# SENSE leaves MP2 under the metal1 of MP2's source
set ms1_x [expr {$mg_x + 3.655}] ;# rings 0.76 um apart, so that their p+ implants keep 0.38 um
set ms2_x [expr {$ms1_x + 3.89}] ;# thick-oxide layers 0.7 um apart; a shared ring side leaves hvntm 0.68 um apart

# Draw the thick-oxide pfets, each in an n-well of its own with a row of n+ taps
# above it, and mid from MP1's drain and gate down the left to MP2's source and taps
# The kit's tap ring makes each n-well 10.6 um by 3.4 um, which fits here neither
# two abreast nor two stacked, so well_pfet in draw.tcl draws them without it.
pfet_stack {mp1 mp2} $guard_x [list $mp1_y $mp2_y] 8 -1

# Place the native nfets and MG
place ms1 sky130_fd_pr__nfet_03v3_nvt $ms1_x $ms_y w 0.42 l 0.9 nf 1
place ms2 sky130_fd_pr__nfet_03v3_nvt $ms2_x $ms_y w 0.42 l 0.9 nf 1
place mg sky130_fd_pr__nfet_g5v0d10v5 $mg_x $mg_y w 1 l 0.5 nf 2

# VDD: MP1's source and taps
via1_rect [expr {$guard_x - 3.5}] [expr {$mp1_y + 0.605}] [expr {$guard_x + 3.5}] [expr {$mp1_y + 0.865}]
via2_rect [expr {$guard_x - 3.5}] [expr {$mp1_y + 0.595}] [expr {$guard_x + 3.5}] [expr {$mp1_y + 0.875}]

# SENSE: MP2's drain and gate, up beside MG's left source, then over MG's gate bars to MS1's drain
paint_rect metal1 [expr {$guard_x + 3.6}] $sense_y [expr {$mg_x - 1.1}] [expr {$sense_y + 0.23}]
paint_rect metal1 [expr {$mg_x - 1.33}] $sense_y [expr {$mg_x - 1.1}] [expr {$mg_y + 0.89}]
paint_rect metal1 [expr {$mg_x - 1.33}] [expr {$mg_y + 0.66}] [expr {$ms1_x - 0.48}] [expr {$mg_y + 0.89}]

# pgate: Mp's gate join up under MG's ring, then in metal2 past the lower gate bars to
# MG's drain, the middle stripe
paint_rect metal1 [expr {$mp_join - 0.15}] [expr {$mp_y + 2.5}] [expr {$mp_join + 0.15}] [expr {$mg_y - 1.46}]
paint_rect metal1 [expr {$mp_join - 0.15}] [expr {$mg_y - 1.76}] [expr {$mg_x + 0.13}] [expr {$mg_y - 1.46}]
via1_rect [expr {$mg_x - 0.13}] [expr {$mg_y - 1.73}] [expr {$mg_x + 0.13}] [expr {$mg_y - 1.47}]
via1_rect [expr {$mg_x - 0.13}] [expr {$mg_y - 0.45}] [expr {$mg_x + 0.13}] [expr {$mg_y - 0.19}]
paint_rect metal2 [expr {$mg_x - 0.13}] [expr {$mg_y - 1.73}] [expr {$mg_x + 0.13}] [expr {$mg_y - 0.19}]

# tail: MS1's source to MS2's drain
paint_rect metal1 [expr {$ms1_x + 0.48}] [expr {$ms_y - 0.21}] [expr {$ms2_x - 0.48}] [expr {$ms_y + 0.21}]

# VSS: MG's source to MS1's gate, and on to MS2's gate and source
paint_rect metal1 [expr {$mg_x + 0.675}] [expr {$ms_y - 0.6}] $ms1_x [expr {$ms_y - 0.37}]
paint_rect metal1 [expr {$ms1_x - 0.43}] [expr {$ms_y + 0.37}] [expr {$ms2_x + 0.71}] [expr {$ms_y + 0.6}]
paint_rect metal1 [expr {$ms2_x + 0.48}] [expr {$ms_y - 0.21}] [expr {$ms2_x + 0.71}] [expr {$ms_y + 0.6}]

# Tie MG's and MS2's sources to their rings, and MS1's ring to MS2's
paint_rect locali [expr {$mg_x - 1.4}] [expr {$mg_y - 0.25}] [expr {$mg_x - 0.78}] [expr {$mg_y + 0.25}]
paint_rect locali [expr {$mg_x + 0.78}] [expr {$mg_y - 0.25}] [expr {$mg_x + 1.4}] [expr {$mg_y + 0.25}]
paint_rect locali [expr {$ms2_x + 0.51}] [expr {$ms_y - 0.2}] [expr {$ms2_x + 1.35}] [expr {$ms_y + 0.2}]
paint_rect locali [expr {$ms1_x + 1.18}] [expr {$ms_y + 1.09}] [expr {$ms2_x - 1.18}] [expr {$ms_y + 1.26}]

# Take VSS up to the metal4 strap through a hole in the VDD metal3
set stack_y 13.6 ;# metal2 and the hole in metal3 clear of the VDD bus
paint_rect metal1 [expr {$ms2_x - 0.15}] [expr {$ms_y + 0.37}] [expr {$ms2_x + 0.15}] [expr {$stack_y + 0.4}]
erase_rect metal3 [expr {$ms2_x - 0.95}] [expr {$stack_y - 0.55}] [expr {$ms2_x + 0.95}] [expr {$stack_y + 0.95}]
via1_rect [expr {$ms2_x - 0.4}] $stack_y [expr {$ms2_x + 0.4}] [expr {$stack_y + 0.4}]
via2_rect [expr {$ms2_x - 0.4}] $stack_y [expr {$ms2_x + 0.4}] [expr {$stack_y + 0.4}]
via3_rect [expr {$ms2_x - 0.4}] $stack_y [expr {$ms2_x + 0.4}] [expr {$stack_y + 0.4}]
paint_rect metal4 [expr {$ms2_x - 0.4}] $stack_y [expr {$ms2_x + 0.4}] [expr {$dnwell_top + 0.8}]

# VSS strap in metal4, over the BigFET sources, the control stage and the reverse diodes
set strap_bottom [expr {$vss_bus - 1.0}]
paint_rect metal4 [expr {$control_left - 0.5}] $strap_bottom $strap_right -0.25
paint_rect metal4 [expr {$ring_x + 0.5}] $strap_bottom $strap_right $ring_top
paint_rect metal4 $cell_left [expr {$dnwell_top + 0.3}] $strap_right $ring_top

# Pins
label_rect VDD metal3 -2.0 [expr {$inner_top - 3.0}] 2.0 [expr {$inner_top - 1.0}] 1
label_rect VSS metal4 -2.0 [expr {$strap_bottom + 1.0}] 2.0 [expr {$strap_bottom + 3.0}] 1
label_rect gate metal2 [expr {$gate_left - 1.0}] 2.1 [expr {$gate_left - 0.5}] 2.45
label_rect BODY metal1 [expr {-$row_half - 1.5}] -0.15 [expr {-$row_half - 1.0}] 0.15 1

label_rect pgate metal2 [expr {$rn_pad_x - 0.2}] [expr {$pgate_y - 0.15}] [expr {$rn_pad_x + 0.2}] [expr {$pgate_y + 0.15}]

# Write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "arlclamp_core: %.2f um x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $out
quit -noprompt
