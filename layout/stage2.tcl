# ----------------------------------------------------------------------------
# stage2.tcl  output stage of the grulna core
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- devices
# Capacitor sides and resistor sizes in um.

set stage2_q2_count     3
set stage2_q2_pitch     17.0

set stage2_cc_side      44.9
set stage2_cf_side      30.0
set stage2_cout_side    65.2
set stage2_cbyp_side    60.0
set stage2_cout_out_offset 20.0
set stage2_cbf_side     25.8

set stage2_rb_width     1.0
set stage2_rb_length    38.4
set stage2_rbf_width    1.0
set stage2_rbf_length   19.1
set stage2_rf_width     2.0
set stage2_rf_length    2.88
set stage2_rd_width     4.0
set stage2_rd_length    1.81

# ---------------------------------------------------------------- floorplan
# Outline and device anchors in um. Capacitors are placed by their centre
# and keep room for about 30 % more capacitance, which takes Cout to the
# 75 um limit of one cap_rfcmim.

set stage2_width        240.0
set stage2_height       165.0

set stage2_q2_x         104.0
set stage2_q2_y         16.0

set stage2_cc_centre    {30.5 30.5}
set stage2_cf_centre    {117.0 64.0}
set stage2_cout_centre  {196.5 43.5}
set stage2_cbyp_centre  {205.5 124.5}
set stage2_cbf_centre   {24.0 128.0}
set stage2_rf_centre    {110.0 32.0}
set stage2_rd_centre    {128.0 32.0}
set stage2_bias_x       70.0
set stage2_bias_y       64.0
set stage2_riser_x      54.0

proc grulna_stage2 {} {
    foreach name [info globals stage2_*] {
        upvar #0 $name [string range $name 7 end]
    }

    load grulna_stage2 -silent
    edit

    # ------------------------------------------------------------ Q2 pair
    # Two npn13G2 (Nx=6) side by side, laid out as the stage 1 row: the
    # emitter is a Metal2 strip, the base a Metal1 line below it and the
    # collector a Metal1 line above it.

    set emitter_low  [expr {$q2_y - 0.785}]
    set emitter_high [expr {$q2_y + 0.77}]
    set base_low     [expr {$q2_y - 1.26}]
    set base_high    [expr {$q2_y - 1.02}]
    set collector_low [expr {$q2_y + 1.02}]
    set origins [place_npn_row npn13g2_nx6 Q2 $q2_x $q2_y $q2_count $q2_pitch]
    set row_left  [expr {$q2_x - 3.35}]
    set row_right [expr {[lindex $origins end] + 12.6}]
    set row_centre [expr {([lindex $origins 0] + [lindex $origins end]) / 2.0 + 4.625}]

    # ------------------------------------------------------------ GRF
    # The emitters sit on a Metal3 plate that runs straight down to the
    # bottom edge, where the plate is the output-side landing of the RF
    # ground. Stacks beside and above the B2 window lift it to TopMetal2.

    foreach x $origins {
        draw_rect via2 [expr {$x - 0.8}] [expr {$emitter_low + 0.085}] \
            [expr {$x + 10.05}] [expr {$emitter_high - 0.09}]
    }
    draw_rect m3 [expr {$row_left - 1.0}] 0 $row_right $emitter_high
    draw_label GRF m3 $row_left 0 $row_right 3.0
    set ::stage2_grf_landing [list [expr {$row_left - 1.0}] $row_right]

    # ------------------------------------------------------------ VSS
    # The riser ties the guard ring of Cc to the top strip.

    draw_rect m3 $riser_x 0 [expr {$riser_x + 6.0}] $height
    draw_label VSS m3 $riser_x [expr {$height - 6.0}] [expr {$bias_x - 3.0}] $height

    # ------------------------------------------------------------ base comb
    # B2 reaches the centre of the comb on TopMetal1 through a window in
    # the VSS plate.

    set bus_low    [expr {$base_low - 5.74}]
    set bus_high   [expr {$bus_low + 1.5}]
    set trunk_low  5.0
    foreach x $origins {
        draw_rect m1 [expr {$x + 3.725}] $bus_low [expr {$x + 5.525}] $base_high
    }
    draw_rect m1 [expr {[lindex $origins 0] + 3.725}] $bus_low \
        [expr {[lindex $origins end] + 5.525}] $bus_high
    set tap_x0 92.0
    set tap_x1 95.2
    box [expr {$row_centre - 3.0}]um 2.5um [expr {$row_centre + 3.0}]um \
        [expr {$bus_low + 0.5}]um
    erase m3
    draw_stack [expr {$row_centre - 1.6}] $trunk_low [expr {$row_centre + 1.6}] \
        [expr {$trunk_low + 3.2}] 1 6
    draw_rect m1 [expr {$row_centre - 0.9}] $trunk_low \
        [expr {$row_centre + 0.9}] $bus_high
    draw_rect m6 [expr {$tap_x0 - 0.5}] [expr {$trunk_low - 0.5}] \
        [expr {$row_centre + 2.1}] [expr {$trunk_low + 3.7}]

    # emitter plate to the plane, clear of the B2 trunk
    set trunk_right [expr {$row_centre + 2.1}]
    draw_stack [expr {$row_left + 1.5}] [expr {$trunk_low + 6.2}] \
        [expr {$trunk_right - 1.0}] [expr {$emitter_high - 1.0}] 3 7
    draw_stack [expr {$trunk_right + 2.5}] 1.0 \
        [expr {$row_right - 1.0}] [expr {$emitter_high - 1.0}] 3 7

    # ------------------------------------------------------------ collector strap
    # Via1 lands on the collector line itself, which keeps C2 small.
    set strap_low  [expr {$collector_low + 0.05}]
    set strap_high [expr {$strap_low + 4.0}]
    foreach x $origins {
        draw_rect via1 [expr {$x - 0.8}] [expr {$collector_low + 0.06}] \
            [expr {$x + 10.05}] [expr {$collector_low + 0.38}]
    }
    set c2_left  [expr {$row_right + 2.0}]
    set c2_right [expr {$c2_left + 5.0}]
    set c2_top   [expr {$strap_high + 5.5}]
    draw_rect m2 [expr {$row_left + 0.5}] $strap_low $c2_right $strap_high
    draw_rect m2 $c2_left 0 $c2_right $c2_top
    draw_rect m3 $c2_left 0 $c2_right $c2_top
    draw_rect via2 [expr {$c2_left + 0.3}] 0.3 [expr {$c2_right - 0.3}] \
        [expr {$strap_high - 0.3}]
    draw_label C2 m3 $c2_left 0 $c2_right 3.0

    # ------------------------------------------------------------ VCC2 rail
    set rail_left  [expr {$c2_right + 4.5}]
    set rail_right [expr {$rail_left + 5.0}]
    # The core places its C2 and VCC2 pins on these two ports.
    set ::stage2_c2_port   $c2_left
    set ::stage2_vcc2_port $rail_left
    draw_rail $rail_left 0 $rail_right $height
    draw_label VCC2 m3 $rail_left 0 $rail_right 3.0
    draw_label VCC2 m3 $rail_left [expr {$height - 3.0}] $rail_right $height

    # ------------------------------------------------------------ Cout
    place_capacitor cap_rfcmim Cout $cout_side $cout_centre tconnect 0 bconnect 0
    lassign $cout_centre x y
    set plate [expr {$cout_side / 2.0 + 0.6}]
    set stack_low [expr {$strap_high + 1.1}]
    draw_stack [expr {$c2_left + 0.8}] $stack_low [expr {$c2_right - 0.8}] \
        [expr {$c2_top - 0.6}] 2 6
    draw_rect m6 [expr {$c2_left + 0.3}] [expr {$stack_low - 0.5}] $x \
        [expr {$c2_top - 0.1}]
    # OUT leaves the bottom plate straight down to the bottom edge
    set out_x [expr {$x + $cout_out_offset}]
    draw_rect m5 [expr {$out_x - 5.0}] 0.3 [expr {$out_x + 5.0}] [expr {$y - $plate + 1.0}]
    draw_stack [expr {$out_x - 4.5}] 0.8 [expr {$out_x + 4.5}] 2.6 3 5
    draw_label OUT m3 [expr {$out_x - 5.0}] 0 [expr {$out_x + 5.0}] 3.0
    set ::stage2_out_port [expr {$out_x - 5.0}]

    # ------------------------------------------------------------ Rd2
    lassign $rd_centre x y
    place_resistor Rd2 $rd_width $rd_length $x $y
    lassign [resistor_head $rd_width $rd_length $x $y bottom] x0 y0 x1 y1
    draw_rect m2 $x0 $strap_low $x1 $y1
    lassign [resistor_head $rd_width $rd_length $x $y top] x0 y0 x1 y1
    set top [expr {$y + $rd_length / 2.0 + 3.5}]
    draw_rect m2 $x0 $y0 $x1 $top
    draw_rect m2 $x0 [expr {$top - 2.0}] $rail_right $top

    # ------------------------------------------------------------ feedback
    # Rf stands on the collector strap and Cf sits right above it, so the
    # loop C2, Rf, Cf, B2 closes within the height of Cf.

    lassign $rf_centre x y
    place_resistor Rf $rf_width $rf_length $x $y
    lassign [resistor_head $rf_width $rf_length $x $y bottom] x0 y0 x1 y1
    draw_rect m2 $x0 $strap_low $x1 $y1
    lassign [resistor_head $rf_width $rf_length $x $y top] x0 y0 x1 y1
    set feedback_low [expr {$y + $rf_length / 2.0 + 4.0}]
    draw_rect m2 $x0 $y0 $x1 [expr {$feedback_low + 1.0}]
    draw_stack [expr {$x - 1.6}] $feedback_low [expr {$x + 1.6}] \
        [expr {$feedback_low + 3.2}] 2 6
    lassign $cf_centre fx fy
    draw_rect m6 [expr {$x - 2.1}] [expr {$feedback_low - 0.5}] \
        [expr {$x + 2.1}] $fy

    place_capacitor cap_rfcmim Cf $cf_side $cf_centre tconnect 0 bconnect 0
    set plate [expr {$cf_side / 2.0 + 0.6}]
    draw_rect m5 [expr {$tap_x0 - 0.3}] [expr {$fy - 3.0}] \
        [expr {$fx - $plate + 1.0}] [expr {$fy + 3.0}]
    draw_rect m5 [expr {$tap_x0 - 0.3}] [expr {$trunk_low - 0.3}] \
        [expr {$tap_x1 + 0.3}] [expr {$fy + 3.0}]

    # ------------------------------------------------------------ B2 node
    draw_stack $tap_x0 $trunk_low $tap_x1 [expr {$trunk_low + 3.2}] 2 6

    place_capacitor cap_rfcmim Cc $cc_side $cc_centre tconnect 0 bconnect 0
    lassign $cc_centre cx cy
    set plate [expr {$cc_side / 2.0 + 0.6}]
    draw_rect m6 [expr {$cx + $cc_side / 2.0 - 2.0}] [expr {$trunk_low - 0.5}] \
        [expr {$tap_x1 + 0.5}] [expr {$cy - $cc_side / 2.0 + 2.0}]
    draw_rect m5 0.3 [expr {$cy - 3.0}] [expr {$cx - $plate + 1.0}] [expr {$cy + 3.0}]
    draw_stack 0.8 [expr {$cy - 2.0}] 3.4 [expr {$cy + 2.0}] 3 5
    draw_label IN m3 0 [expr {$cy - 2.5}] 4.0 [expr {$cy + 2.5}]

    # Substrate tie: the guard ring of Cc is wired to the VSS riser.
    set ring [expr {$cx + $plate + 4.93}]
    draw_rect m1 [expr {$ring - 1.5}] [expr {$cy - 3.0}] \
        [expr {$riser_x + 5.5}] [expr {$cy + 3.0}]
    draw_stack [expr {$riser_x + 1.0}] [expr {$cy - 2.5}] \
        [expr {$riser_x + 5.0}] [expr {$cy + 2.5}] 1 3

    # ------------------------------------------------------------ base feed
    set rb_y  [expr {$bias_y + ($rb_length + 1.98) / 2.0}]
    set rbf_y [expr {$bias_y + $rb_length + 1.98 + 3.0 + ($rbf_length + 1.98) / 2.0}]
    place_resistor Rb2 $rb_width $rb_length $bias_x $rb_y
    place_resistor Rbf2 $rbf_width $rbf_length $bias_x $rbf_y

    lassign [resistor_head $rb_width $rb_length $bias_x $rb_y bottom] x0 y0 x1 y1
    draw_rect m2 [expr {$bias_x - 0.5}] $trunk_low [expr {$bias_x + 0.5}] $y1
    draw_rect m2 [expr {$bias_x - 0.5}] $trunk_low $tap_x1 [expr {$trunk_low + 1.5}]

    lassign [resistor_head $rb_width $rb_length $bias_x $rb_y top] x0 y0 x1 y1
    set junction_low $y0
    lassign [resistor_head $rbf_width $rbf_length $bias_x $rbf_y bottom] x0 y0 x1 y1
    draw_rect m2 [expr {$bias_x - 0.5}] $junction_low [expr {$bias_x + 0.5}] $y1

    lassign $cbf_centre fx fy
    set junction_y [expr {($junction_low + $y1) / 2.0}]
    draw_rect m2 [expr {$bias_x - 4.2}] [expr {$junction_y - 0.8}] \
        [expr {$bias_x + 0.5}] [expr {$junction_y + 0.8}]
    draw_stack [expr {$bias_x - 6.8}] [expr {$junction_y - 1.6}] \
        [expr {$bias_x - 3.6}] [expr {$junction_y + 1.6}] 2 6
    draw_rect m6 $fx [expr {$junction_y - 2.1}] [expr {$bias_x - 3.1}] $fy
    place_capacitor cap_cmim Cbf2 $cbf_side $cbf_centre tconnect 0 bconnect 0

    # bottom plate up to the RF ground plane
    set plate [expr {$cbf_side / 2.0 + 0.6}]
    draw_rect m5 [expr {$fx + $plate - 1.0}] [expr {$fy + 4.0}] \
        [expr {$riser_x - 0.2}] [expr {$fy + 10.0}]
    draw_stack [expr {$riser_x - 4.5}] [expr {$fy + 5.0}] \
        [expr {$riser_x - 0.7}] [expr {$fy + 9.0}] 5 7

    lassign [resistor_head $rbf_width $rbf_length $bias_x $rbf_y top] x0 y0 x1 y1
    draw_rect m2 [expr {$bias_x - 1.0}] $y0 [expr {$bias_x + 1.0}] $height
    draw_rect via2 [expr {$bias_x - 0.7}] [expr {$height - 2.7}] \
        [expr {$bias_x + 0.7}] [expr {$height - 0.3}]
    draw_label VB2 m3 [expr {$bias_x - 2.0}] [expr {$height - 3.0}] \
        [expr {$bias_x + 2.0}] $height

    # ------------------------------------------------------------ Cbyp2
    # The top plate is the RF ground, which the core ties to the plane
    # through the whole plate. The bottom plate reaches the VCC2 rail on
    # Metal5.
    place_capacitor cap_rfcmim Cbyp2 $cbyp_side $cbyp_centre tconnect 0 bconnect 0
    lassign $cbyp_centre x y
    set plate [expr {$cbyp_side / 2.0 + 0.6}]
    draw_rect m5 [expr {$rail_left + 0.1}] [expr {$y - 5.0}] \
        [expr {$x - $plate + 1.0}] [expr {$y + 5.0}]
    draw_rect via4 [expr {$rail_left + 0.4}] [expr {$y - 4.7}] \
        [expr {$rail_right - 0.4}] [expr {$y + 4.7}]

    select clear
    save grulna_stage2
}
