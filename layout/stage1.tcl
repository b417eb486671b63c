# ----------------------------------------------------------------------------
# stage1.tcl  input stage of the grulna core
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- devices
# Capacitor sides and resistor sizes in um.

set stage1_q1_count     5
set stage1_q1_pitch     24.0

set stage1_cin_side     60.0
set stage1_cex_side     9.4
set stage1_ct_side      25.8
set stage1_cbyp_side    70.0
set stage1_cbf_side     25.8

set stage1_rb_width     1.0
set stage1_rb_length    14.0
set stage1_rbf_width    1.0
set stage1_rbf_length   2.0
set stage1_rd_width     10.0
set stage1_rd_length    10.2
set stage1_rt_width     20.0
set stage1_rt_length    3.0

# ---------------------------------------------------------------- floorplan
# Outline and device anchors in um. Capacitors are placed by their centre
# and keep room for about 40 % more capacitance.

set stage1_width        302.0
set stage1_rail_x       215.0
set stage1_height       145.0

set stage1_q1_x         90.0
set stage1_q1_y         16.0

set stage1_cin_centre   {41.0 67.0}
set stage1_cex_centre   {66.0 15.0}
set stage1_ct_centre    {241.0 22.0}
set stage1_cbyp_centre  {263.3 101.3}
set stage1_rt_centre    {290.0 22.0}
set stage1_cbf_centre   {104.0 56.0}
set stage1_rd_centre    {200.0 33.0}
set stage1_bias_x       82.0
set stage1_bias_y       37.0

proc grulna_stage1 {} {
    foreach name [info globals stage1_*] {
        upvar #0 $name [string range $name 7 end]
    }

    load grulna_stage1 -silent
    edit

    # ------------------------------------------------------------ Q1 row
    # Five npn13G2 (Nx=10) in one row. Each cell's origin sits on its first
    # emitter; the emitter is a Metal2 strip from y -0.785 to 0.77, the base
    # a Metal1 line below it and the collector a Metal1 line above it.

    set emitter_low  [expr {$q1_y - 0.785}]
    set emitter_high [expr {$q1_y + 0.77}]
    set base_low     [expr {$q1_y - 1.26}]
    set base_high    [expr {$q1_y - 1.02}]
    set collector_low [expr {$q1_y + 1.02}]
    set origins [place_npn_row npn13g2_nx10 Q1 $q1_x $q1_y $q1_count $q1_pitch]
    set row_left  [expr {$q1_x - 3.35}]
    set row_right [expr {[lindex $origins end] + 20.0}]
    set row_centre [expr {[lindex $origins 2] + 8.325}]

    # ------------------------------------------------------------ E1 strap
    # One Metal3 plate from the emitter strips straight down to the bottom
    # edge, so the strap is as wide as the row and about 16 um long.

    foreach x $origins {
        draw_rect via2 [expr {$x - 0.8}] [expr {$emitter_low + 0.085}] \
            [expr {$x + 17.45}] [expr {$emitter_high - 0.09}]
    }
    draw_rect m3 [expr {$row_left - 1.0}] 0 $row_right $emitter_high
    draw_label E1 m3 [expr {$row_centre - 5.0}] 0 [expr {$row_centre + 5.0}] 2.0

    # ------------------------------------------------------------ base comb
    # Metal1 comb under the E1 plate, fed at the centre device. B1 arrives
    # on TopMetal1 and drops through a window in the E1 plate, which keeps
    # the series base resistance and the B1 wiring small.

    set bus_low    [expr {$base_low - 5.74}]
    set bus_high   [expr {$bus_low + 1.5}]
    set trunk_low  4.0
    set trunk_high 8.8
    foreach x $origins {
        draw_rect m1 [expr {$x + 7.425}] $bus_low [expr {$x + 9.225}] $base_high
    }
    draw_rect m1 [expr {[lindex $origins 0] + 7.425}] $bus_low \
        [expr {[lindex $origins end] + 9.225}] $bus_high
    box [expr {$row_centre - 3.0}]um 2.5um [expr {$row_centre + 3.0}]um \
        [expr {$bus_low + 0.5}]um
    erase m3
    draw_stack [expr {$row_centre - 1.6}] [expr {$trunk_low + 0.4}] \
        [expr {$row_centre + 1.6}] [expr {$trunk_low + 3.6}] 1 6
    draw_rect m1 [expr {$row_centre - 0.9}] [expr {$trunk_low + 0.4}] \
        [expr {$row_centre + 0.9}] $bus_high

    # ------------------------------------------------------------ collector strap
    # Via1 lands on the collector line itself, which keeps C1 small.
    set strap_low  [expr {$collector_low + 0.05}]
    set strap_high [expr {$strap_low + 4.0}]
    foreach x $origins {
        draw_rect via1 [expr {$x - 0.8}] [expr {$collector_low + 0.06}] \
            [expr {$x + 17.45}] [expr {$collector_low + 0.38}]
    }
    set c1_left  [expr {$row_right + 2.0}]
    set c1_right [expr {$c1_left + 5.0}]
    draw_rect m2 [expr {$row_left + 0.5}] $strap_low $c1_right $strap_high
    draw_rect m2 $c1_left 0 $c1_right $strap_high
    draw_rect m3 $c1_left 0 $c1_right [expr {$strap_high + 6.0}]
    draw_rect via2 [expr {$c1_left + 0.3}] 0.3 [expr {$c1_right - 0.3}] \
        [expr {$strap_high - 0.3}]
    draw_label C1 m3 $c1_left 0 $c1_right 3.0
    draw_label C1 m3 $c1_left [expr {$strap_high + 0.5}] $width \
        [expr {$strap_high + 6.0}]

    # ------------------------------------------------------------ VF1 rail
    # from the bias feed down to Cbyp1
    set rail_left  $rail_x
    set rail_right [expr {$rail_x + 4.5}]
    draw_rail $rail_left 90.0 $rail_right $height
    draw_label VF1 m3 $rail_left [expr {$height - 3.0}] $rail_right $height

    # ------------------------------------------------------------ Cex
    place_capacitor cap_rfcmim Cex $cex_side $cex_centre tconnect 0 bconnect 0
    lassign $cex_centre x y
    set plate [expr {$cex_side / 2.0 + 0.6}]
    draw_rect m5 [expr {$x - 3.0}] 0.3 [expr {$x + 3.0}] [expr {$y - $plate + 1.0}]
    draw_stack [expr {$x - 2.5}] 0.8 [expr {$x + 2.5}] 2.6 3 5
    draw_rect m3 [expr {$x - 3.0}] 0 $row_left 3.0

    # ------------------------------------------------------------ B1 node
    # Cin and Cex top plates are joined on TopMetal1, and a TopMetal1 trunk
    # runs from them to the comb. A second stack feeds the base resistor.

    set tap_x0 80.4
    set tap_x1 83.6
    draw_stack $tap_x0 [expr {$trunk_low + 0.4}] $tap_x1 [expr {$trunk_low + 3.6}] 2 6
    draw_rect m6 [expr {$x + $cex_side / 2.0 - 2.0}] [expr {$trunk_low - 0.1}] \
        [expr {$x + $cex_side / 2.0 + 4.0}] [expr {$y - 2.0}]
    draw_rect m6 [expr {$x + $cex_side / 2.0 - 2.0}] [expr {$trunk_low - 0.1}] \
        [expr {$row_centre + 2.1}] $trunk_high
    lassign $cin_centre cx cy
    draw_rect m6 [expr {$x - 4.0}] $y [expr {$x + 1.0}] $cy

    # ------------------------------------------------------------ Cin
    place_capacitor cap_rfcmim Cin $cin_side $cin_centre tconnect 0 bconnect 0
    set plate [expr {$cin_side / 2.0 + 0.6}]
    draw_rect m5 0.3 [expr {$cy - 3.0}] [expr {$cx - $plate + 1.0}] [expr {$cy + 3.0}]
    draw_stack 0.8 [expr {$cy - 2.0}] 3.4 [expr {$cy + 2.0}] 3 5
    draw_label IN m3 0 [expr {$cy - 2.5}] 4.0 [expr {$cy + 2.5}]

    # ------------------------------------------------------------ base feed
    # Rb1 and Rbf1 stand in one column above the B1 stack, with Cbf1 at
    # their junction.

    set rb_y  [expr {$bias_y + ($rb_length + 1.98) / 2.0}]
    set rbf_y [expr {$bias_y + $rb_length + 1.98 + 3.0 + ($rbf_length + 1.98) / 2.0}]
    place_resistor Rb1 $rb_width $rb_length $bias_x $rb_y
    place_resistor Rbf1 $rbf_width $rbf_length $bias_x $rbf_y

    lassign [resistor_head $rb_width $rb_length $bias_x $rb_y bottom] x0 y0 x1 y1
    draw_rect m2 [expr {$bias_x - 0.5}] [expr {$trunk_low + 0.4}] \
        [expr {$bias_x + 0.5}] $y1

    lassign [resistor_head $rb_width $rb_length $bias_x $rb_y top] x0 y0 x1 y1
    set junction_low $y0
    lassign [resistor_head $rbf_width $rbf_length $bias_x $rbf_y bottom] x0 y0 x1 y1
    draw_rect m2 [expr {$bias_x - 0.5}] $junction_low [expr {$bias_x + 0.5}] $y1

    lassign $cbf_centre fx fy
    set junction_y [expr {($junction_low + $y1) / 2.0}]
    draw_rect m2 [expr {$bias_x - 0.5}] [expr {$junction_y - 0.8}] \
        86.6 [expr {$junction_y + 0.8}]
    draw_stack 85.0 [expr {$junction_y - 1.6}] 88.2 [expr {$junction_y + 1.6}] 2 6
    draw_rect m6 84.5 [expr {$junction_y - 2.1}] $fx [expr {$junction_y + 2.1}]
    place_capacitor cap_cmim Cbf1 $cbf_side $cbf_centre tconnect 0 bconnect 0

    lassign [resistor_head $rbf_width $rbf_length $bias_x $rbf_y top] x0 y0 x1 y1
    draw_rect m2 [expr {$bias_x - 1.0}] $y0 [expr {$bias_x + 1.0}] $height
    draw_rect via2 [expr {$bias_x - 0.7}] [expr {$height - 2.7}] \
        [expr {$bias_x + 0.7}] [expr {$height - 0.3}]
    draw_label VB1 m3 [expr {$bias_x - 2.0}] [expr {$height - 3.0}] \
        [expr {$bias_x + 2.0}] $height

    # ------------------------------------------------------------ VSS strip
    set vss_left  [expr {$bias_x + 8.0}]
    set vss_right [expr {$rail_left - 2.5}]
    draw_label VSS m3 $vss_left [expr {$height - 6.0}] $vss_right $height

    # Cbf1 bottom plate up to the RF ground plane
    set plate [expr {$cbf_side / 2.0 + 0.6}]
    draw_rect m5 [expr {$fx - 3.0}] [expr {$fy + $plate - 1.0}] \
        [expr {$fx + 3.0}] [expr {$fy + $plate + 10.0}]
    draw_stack [expr {$fx - 2.5}] [expr {$fy + $plate + 5.5}] \
        [expr {$fx + 2.5}] [expr {$fy + $plate + 9.5}] 5 7

    # ------------------------------------------------------------ Ct1
    # Ct1 sits where L1 lands, and the VCC1 port is a tab of its bottom
    # plate. Its top plate, and that of Cbyp1, is the RF ground, which the
    # core ties to the plane through the whole plate.

    place_capacitor cap_rfcmim Ct1 $ct_side $ct_centre tconnect 0 bconnect 0
    lassign $ct_centre x y
    set plate [expr {$ct_side / 2.0 + 0.6}]
    set ct_left  [expr {$x - $plate}]
    set ct_right [expr {$x + $plate}]

    set tab_x [expr {$ct_left + 12.0}]
    draw_rect m5 [expr {$tab_x - 5.0}] 0.3 [expr {$tab_x + 5.0}] [expr {$y - $plate + 1.0}]
    draw_stack [expr {$tab_x - 4.5}] 0.8 [expr {$tab_x + 4.5}] 6.5 3 5
    draw_label VCC1 m3 [expr {$tab_x - 5.0}] 0 [expr {$tab_x + 5.0}] 3.0
    set ::stage1_vcc1_port [expr {$tab_x - 5.0}]

    # ------------------------------------------------------------ Rd1
    lassign $rd_centre x y
    place_resistor Rd1 $rd_width $rd_length $x $y
    lassign [resistor_head $rd_width $rd_length $x $y bottom] x0 y0 x1 y1
    draw_rect m2 $x0 $strap_low $x1 $y1
    lassign [resistor_head $rd_width $rd_length $x $y top] x0 y0 x1 y1
    set top [expr {$y + $rd_length / 2.0 + 3.0}]
    draw_rect m2 $x0 $y0 $x1 $top
    draw_rect m2 $x0 [expr {$top - 2.0}] [expr {$ct_left + 3.0}] $top
    draw_rect m2 [expr {$ct_left - 1.0}] 28.0 [expr {$ct_left + 3.0}] $top
    draw_stack [expr {$ct_left - 0.7}] 28.3 [expr {$ct_left + 2.7}] 31.7 2 5

    # ------------------------------------------------------------ Rt1
    # Rt1 runs from the Ct1 plate up to the Cbyp1 plate. Both links carry
    # the stage current, so they are wide and stacked.
    lassign $rt_centre x y
    place_resistor Rt1 $rt_width $rt_length $x $y
    lassign [resistor_head $rt_width $rt_length $x $y bottom] x0 y0 x1 y1
    set link_low 5.0
    draw_rect m2 [expr {$ct_right - 6.0}] $link_low $x1 [expr {$link_low + 8.0}]
    draw_rect m2 $x0 $link_low $x1 $y1
    draw_stack [expr {$ct_right - 5.7}] [expr {$link_low + 0.3}] [expr {$ct_right + 1.0}] \
        [expr {$link_low + 7.7}] 2 5

    lassign [resistor_head $rt_width $rt_length $x $y top] x0 y0 x1 y1
    lassign $cbyp_centre bx by
    set cbyp_plate [expr {$cbyp_side / 2.0 + 0.6}]
    set feed_low [expr {$by - $cbyp_plate + 1.0}]
    set riser_low 29.0
    draw_rect m2 $x0 $y0 $x1 $y1
    draw_rect m2 [expr {$x - 5.0}] $y0 [expr {$x + 5.0}] $riser_low
    draw_rail [expr {$x - 5.0}] $riser_low [expr {$x + 5.0}] [expr {$feed_low + 8.0}]
    draw_stack [expr {$x - 4.7}] [expr {$feed_low + 0.3}] [expr {$x + 4.7}] \
        [expr {$feed_low + 7.7}] 4 5

    # ------------------------------------------------------------ Cbyp1
    # Cbyp1 holds the feed at RF ground, so the bias and VDD stay out of the
    # stage-1 load.
    place_capacitor cap_rfcmim Cbyp1 $cbyp_side $cbyp_centre tconnect 0 bconnect 0
    draw_rect m5 [expr {$rail_left + 0.1}] [expr {$by - 5.0}] \
        [expr {$bx - $cbyp_plate + 1.0}] [expr {$by + 5.0}]
    draw_stack [expr {$rail_left + 0.3}] [expr {$by - 4.7}] [expr {$rail_right - 0.3}] \
        [expr {$by + 4.7}] 4 5

    select clear
    save grulna_stage1
}
