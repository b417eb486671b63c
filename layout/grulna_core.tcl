# ----------------------------------------------------------------------------
# grulna_core.tcl  drawn core of the grulna LNA
# ----------------------------------------------------------------------------
# Run from an empty folder, with NPN_GDS and CORE_GDS in the environment.
# Magic reloads any .mag file it finds, so a stale cell from an earlier run
# would replace the one drawn here.

set layout_dir [file dirname [file normalize [info script]]]
set npn_gds    $env(NPN_GDS)
set out_gds    $env(CORE_GDS)

# ---------------------------------------------------------------- floorplan
# Block origins in um. The stages sit on the bottom edge, where the
# inductor nodes leave the core, and the bias spans both of them: its sense
# banks and resistors along its bottom edge, its MOS rows on the left, the
# loop-filter capacitors, the DAC and the PTAT array on the right. The DAC
# sits in the bias cell's place for it, by the top edge, and the VDD
# decoupling beside the bias at the right. The top edge follows the bias.

set origin(grulna_stage1)   {0.0    0.0}
set origin(grulna_stage2)   {310.0  0.0}
set origin(grulna_bias)     {0.0    195.0}
set origin(grulna_decap)    {500.0  195.0}

set core_left      -16.0
set core_right     586.73

# ---------------------------------------------------------------- helpers
# Shared by the block files. Coordinates are in um.

proc draw_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Via stack from metal level low to high over one box. The top metals
# need more room around their vias and more width, so they are grown more.
proc draw_stack {x0 y0 x1 y1 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level >= 6 ? 0.5 : 0.3}]
        draw_rect m$level [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        draw_rect via$level $x0 $y0 $x1 $y1
    }
}

# Rail of Metal2 to Metal4 in parallel, with via arrays along its length,
# about 41 mohm per square at 85 C.
proc draw_rail {x0 y0 x1 y1} {
    foreach layer {m2 m3 m4} {
        draw_rect $layer $x0 $y0 $x1 $y1
    }
    foreach via {via2 via3} {
        draw_rect $via [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
    }
}

proc draw_label {name layer x0 y0 x1 y1} {
    draw_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

proc draw_pin {name layer x0 y0 x1 y1} {
    draw_label $name $layer $x0 $y0 $x1 $y1
    port make
}

# A row of npn13G2 cells, named PREFIX_1 to PREFIX_count. Each cell's origin
# sits on its first emitter, 3.28 um right of and 3.26 um above the corner of
# its bounding box; the origins are returned.
proc place_npn_row {cell prefix x0 y count pitch} {
    set origins {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x0 + $index * $pitch}]
        lappend origins $x
        box [expr {$x - 3.28}]um [expr {$y - 3.26}]um [expr {$x - 3.28}]um [expr {$y - 3.26}]um
        getcell $cell
        identify ${prefix}_[expr {$index + 1}]
    }
    return $origins
}

# Capacitors and resistors are placed by their centre.
proc place_capacitor {device name side centre args} {
    lassign $centre x y
    set half [expr {($side + 1.2) / 2.0}]
    box [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x - $half}]um [expr {$y - $half}]um
    magic::gencell sg13g2::$device $name w $side l $side {*}$args
}

proc place_resistor {name width length x y} {
    box [expr {$x - ($width + 1.12) / 2.0}]um \
        [expr {$y - ($length + 1.98) / 2.0}]um \
        [expr {$x - ($width + 1.12) / 2.0}]um \
        [expr {$y - ($length + 1.98) / 2.0}]um
    magic::gencell sg13g2::rppd $name w $width l $length bar 0
}

# Head pad (Metal2) of an rppd placed at x y: returns x0 y0 x1 y1.
proc resistor_head {width length x y side} {
    set inner [expr {$length / 2.0 + 0.055}]
    set outer [expr {$length / 2.0 + 0.425}]
    if {$side eq "top"} {
        return [list [expr {$x - $width / 2.0 + 0.07}] [expr {$y + $inner}] \
                     [expr {$x + $width / 2.0 - 0.07}] [expr {$y + $outer}]]
    }
    return [list [expr {$x - $width / 2.0 + 0.07}] [expr {$y - $outer}] \
                 [expr {$x + $width / 2.0 - 0.07}] [expr {$y - $inner}]]
}

# ---------------------------------------------------------------- blocks

gds readonly true
gds read $npn_gds

foreach block {stage1 stage2 bias trimdac decap} {
    source [file join $layout_dir $block.tcl]
}
# The DAC goes first: the bias cell leaves its place from its outline.
foreach cell {grulna_stage1 grulna_stage2 grulna_trimdac grulna_bias grulna_decap} {
    $cell
}
lassign $origin(grulna_bias) bias_x bias_y
lassign $bias_dac_origin dac_x dac_y
set origin(grulna_trimdac) [list [expr {$bias_x + $dac_x}] [expr {$bias_y + $dac_y}]]
set core_top [expr {ceil($bias_y + $bias_height)}]

# The second stage's C2 and VCC2 ports follow its transistor row.
set c2_x      [expr {[lindex $origin(grulna_stage2) 0] + $stage2_c2_port}]
set vcc2_x    [expr {[lindex $origin(grulna_stage2) 0] + $stage2_vcc2_port}]
set vcc1_x    [expr {[lindex $origin(grulna_stage1) 0] + $stage1_vcc1_port}]
set out_x     [expr {[lindex $origin(grulna_stage2) 0] + $stage2_out_port}]
lassign $stage2_grf_landing grf_x0 grf_x1
set grf_x0    [expr {[lindex $origin(grulna_stage2) 0] + $grf_x0}]
set grf_x1    [expr {[lindex $origin(grulna_stage2) 0] + $grf_x1}]

load grulna_core -silent
edit
foreach cell {grulna_stage1 grulna_stage2 grulna_bias grulna_trimdac grulna_decap} {
    lassign $origin($cell) x y
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify [string map {grulna_ x} $cell]
}

# ---------------------------------------------------------------- interstage
# C1 runs straight from the first stage's collector strap to Cc.

draw_rect m3 300.0   23.5 312.0   33.0

# ---------------------------------------------------------------- stage to bias channel
# Metal3 rises from each port, Metal4 runs across on its own track.

# VB1
draw_rect m3  80.0  142.0  84.0  152.0
draw_stack    80.5  150.3  83.5  151.7  3 4
draw_rect m4  80.0  150.0 129.5  152.0
draw_rect m3 126.75 150.0 129.25 197.5
draw_stack   126.9  150.3 129.1  151.7  3 4

# VCC1 on TopMetal1, dropped onto the rail's top end. The drop's Metal4
# stops 0.3 um short of the VSS trunk at y 166.
draw_rect m6  62.0  176.0  82.0  196.0
draw_rect m6  62.0  176.0 220.0  192.0
draw_rect m6 215.0  146.0 220.0  192.0
draw_rect m3 215.0  142.0 220.0  165.7
draw_stack   215.5  146.5 219.5  165.4  3 6

# VSS from both stages to the trunk on the left and the decoupling
draw_rect m3 150.0  139.0 156.0  172.0
draw_stack   150.3  166.3 155.7  171.7  3 4
set riser2_x [expr {[lindex $origin(grulna_stage2) 0] + $stage2_riser_x}]
draw_rect m3 $riser2_x 159.0 [expr {$riser2_x + 6.0}] 172.0
draw_stack   [expr {$riser2_x + 0.3}] 166.3 [expr {$riser2_x + 5.7}] 171.7  3 4
draw_rect m4 $core_left 166.0 504.0  172.0
draw_rect m3 500.0  166.0 504.0  203.0
draw_stack   500.3  166.3 503.7  171.7  3 4

# VB2
set vb2_x [expr {[lindex $origin(grulna_stage2) 0] + $stage2_bias_x - 2.0}]
draw_rect m3 $vb2_x 162.0 [expr {$vb2_x + 4.0}] 179.0
draw_stack   [expr {$vb2_x + 0.3}] 177.2 [expr {$vb2_x + 3.7}] 178.8  3 4
draw_rect m4 $vb2_x 177.0 471.25 179.0
draw_rect m3 468.75 177.0 471.25 197.5
draw_stack   468.9  177.2 471.1  178.8  3 4

# VCC2 on TopMetal1 from the bank. The VSS trunk on Metal4 leaves no room
# for a stack at the rail's top, so Metal3 rises to a wide island above
# the trunk, under VB2's Metal4.
draw_rect m6 342.0  176.0 362.0  196.0
draw_rect m6 342.0  176.0 [expr {$vcc2_x + 10.0}] 192.0
draw_rect m3 $vcc2_x 162.0 [expr {$vcc2_x + 5.0}] 175.7
draw_stack   [expr {$vcc2_x - 4.5}] 172.6 [expr {$vcc2_x + 9.5}] 175.4  3 5
draw_rect m5 [expr {$vcc2_x - 5.0}] 172.3 [expr {$vcc2_x + 10.0}] 192.0
draw_stack   [expr {$vcc2_x - 4.5}] 176.5 [expr {$vcc2_x + 9.5}] 191.5  5 6

# ---------------------------------------------------------------- supplies
# VSS runs on Metal4 down the left side and along the top edge to the DAC.
# VDD enters on the left edge and runs on the bias cell's TopMetal1 trunk
# past both bank star points to the decoupling. The bias cell feeds the
# DAC's VDD, IM and VBP pads from its channel 0.

set rail_low [expr {$core_top - 4.0}]
lassign $origin(grulna_trimdac) dac_x dac_y
lassign $dac_outline dac_w dac_h
lassign $dac_vss vss_x0 vss_x1
draw_rect m4 $core_left $rail_low [expr {$dac_x + $vss_x1 - 3.2}] $core_top
draw_rect m4 $core_left 166.0 [expr {$core_left + 10.0}] $core_top

set trunk_low  [expr {$bias_y + $bias_trunk_y}]
set trunk_high [expr {$trunk_low + $bias_trunk_width}]
draw_rect m6 $core_left $trunk_low   0.0 $trunk_high
draw_rect m6 $bias_cell_width $trunk_low 504.0 $trunk_high

# bias VSS pad into the rail
draw_stack 0.3 [expr {$core_top - 2.7}] 9.7 [expr {$core_top - 0.3}] 3 4

# DAC VSS up to the rail, clear of the TRIM pins
set vss_x [expr {$dac_x + $vss_x1 - 9.2}]
draw_rect m3 $vss_x [expr {$dac_y + $dac_h - 2.5}] [expr {$vss_x + 6.0}] $core_top
draw_stack [expr {$vss_x + 0.3}] [expr {$rail_low + 0.3}] [expr {$vss_x + 5.7}] [expr {$core_top - 0.3}] 3 4

# ---------------------------------------------------------------- RF ground plane
# One TopMetal2 plane over both stages carries every RF return: Q2's
# emitters, the top plates of Cbyp1 and Cbyp2, the base-feed filters and
# the VDD decoupling. It reaches the bottom edge at two landings of VSS,
# for the macro's VSSRF beside RFIN and VSSOUT under Q2 beside RFOUT, and
# stays clear of the signal capacitors, whose top plates would otherwise
# load B1, B2, FB and C2.
#
# The kit allows no solid TopMetal2 wider than 30 um, so the plane is cut
# into 27 um bands by 3 um slots that run along the current. A slot is
# 45 um long, with a 20 um bridge to the next: the kit asks 5 um of space
# beside a TopMetal2 line wider than 5 um over a run of more than 50 um
# (TM2.bR), and a 3 um slot between two bands is such a space.

set plane_bottom 6.0
set plane_top    148.0
set slot_rows    {28.0 58.0 88.0 118.0}
set slot_height  3.0
set slot_length  45.0
set slot_bridge  20.0

draw_rect m7   4.0   0.0           78.0  28.0
draw_rect m7  78.0   $plane_bottom 306.0 $plane_top
draw_rect m7 306.0   $plane_bottom 548.0 $plane_top
draw_rect m7 $grf_x0 0.0           $grf_x1 $plane_bottom

foreach cap {cc cf cout} {
    lassign [set stage2_${cap}_centre] x y
    set x [expr {$x + [lindex $origin(grulna_stage2) 0]}]
    set half [expr {[set stage2_${cap}_side] / 2.0 + 2.5}]
    set low [expr {$cap eq "cf" ? $y - $half : 0.0}]
    set high [expr {$y + $half}]
    # Cc's clearance reaches the first slot row, which leaves no sliver.
    if {$cap eq "cc"} {set high [expr {max($high, [lindex $slot_rows 1])}]}
    box [expr {$x - $half}]um ${low}um [expr {$x + $half}]um ${high}um
    erase m7
}

foreach y $slot_rows {
    for {set x 98.0} {$x < 548.0} {set x [expr {$x + $slot_length + $slot_bridge}]} {
        box ${x}um ${y}um [expr {min($x + $slot_length, 548.0)}]um [expr {$y + $slot_height}]um
        erase m7
    }
}

# Ct1, Cbyp1 and Cbyp2 top plates to the plane, band by band
foreach {stage cap} {stage1 ct stage1 cbyp stage2 cbyp} {
    lassign [set ${stage}_${cap}_centre] x y
    set x [expr {$x + [lindex $origin(grulna_$stage) 0]}]
    set inner [expr {[set ${stage}_${cap}_side] / 2.0 - 2.0}]
    set edges [concat $plane_bottom $slot_rows $plane_top]
    for {set index 0} {$index < [llength $edges] - 1} {incr index} {
        set low  [expr {[lindex $edges $index] + ($index == 0 ? 0.0 : $slot_height) + 1.0}]
        set high [expr {[lindex $edges [expr {$index + 1}]] - 1.0}]
        set low  [expr {max($low, $y - $inner)}]
        set high [expr {min($high, $y + $inner)}]
        if {$high - $low < 2.0} continue
        draw_rect via6 [expr {$x - $inner}] $low [expr {$x + $inner}] $high
    }
}

# decoupling ground down to the plane
draw_rect m7 532.0 140.0 560.0 194.0

# The bias, DAC and substrate ground meets the plane at the first stage's
# VSS strip, so the substrate under the stages returns on the plane and
# not through the VSS pin at the far corner.
draw_stack 100.0 140.0 200.0 144.0 3 7

# ---------------------------------------------------------------- pins
# Every port is labelled on metal at the core's edge.

draw_pin IN1    m3 $core_left  64.5    4.0   69.5
draw_pin E1     m3 140.0       0.0   150.0    2.0
draw_pin C1     m3 208.0       0.0   213.0    3.0
draw_pin VCC1   m3 $vcc1_x     0.0   [expr {$vcc1_x + 10.0}] 3.0
draw_pin C2     m3 $c2_x       0.0   [expr {$c2_x + 5.0}]   3.0
draw_pin VCC2   m3 $vcc2_x     0.0   [expr {$vcc2_x + 5.0}] 3.0
draw_pin RFOUT  m3 $out_x      0.0   [expr {$out_x + 10.0}]  3.0
draw_pin VSS    m7  12.0       0.0    56.0    4.0
draw_pin VSS    m7 $grf_x0     0.0   $grf_x1  4.0
draw_pin VSS    m4 $core_left $rail_low [expr {$core_left + 10.0}] $core_top
draw_pin VDD    m6 $core_left $trunk_low [expr {$core_left + 6.0}] $trunk_high
draw_pin ITEST  m3  22.25 [expr {$core_top - 3.0}] 24.75 $core_top
foreach {name x} $dac_trim_x {
    set x [expr {$dac_x + $x}]
    draw_pin $name m3 [expr {$x - 1.0}] [expr {$dac_y + $dac_h - 2.0}] [expr {$x + 1.0}] $core_top
}

# Gate ports of the bias cell (bias_gate_ports), as EN and LP, come in
# from the top edge beside the TRIM pins.
foreach {name x} $bias_gate_x {
    set x [expr {$bias_x + $x}]
    draw_pin $name m3 [expr {$x - 0.5}] [expr {$core_top - 3.0}] [expr {$x + 0.5}] $core_top
}

save grulna_core
gds write $out_gds
quit -noprompt
