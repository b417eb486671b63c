# ----------------------------------------------------------------------------
# decap.tcl  damped VDD decoupling of the grulna core
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- devices
set decap_cap_count      2        ;# cap_rfcmim units, stacked upwards
set decap_cap_w          70       ;# um
set decap_cap_l          70       ;# um
set decap_res_w          32       ;# um, total width of the damping rppd
set decap_res_l          1        ;# um
set decap_res_pieces     1        ;# parallel rppd pieces of equal length

# ---------------------------------------------------------------- floorplan
set decap_port_w         4.0      ;# Metal3 port strips on the left edge
set decap_vss_h          8.0      ;# height of the VSS strip
set decap_cap_x          10.5     ;# origin of the capacitor column
set decap_res_y          0.5      ;# origin of the damping resistor
set decap_res_gap        1.0      ;# resistor guard ring to capacitor guard ring
set decap_ring           5.0      ;# capacitor guard ring and feeds past the plate edge
set decap_margin         0.5

proc grulna_decap {} {
    global decap_cap_count decap_cap_w decap_cap_l decap_res_w decap_res_l \
        decap_res_pieces decap_port_w decap_vss_h decap_cap_x decap_res_y \
        decap_res_gap decap_ring decap_margin


    load grulna_decap
    edit

    # ------------------------------------------------------------ geometry
    # The kit's cap_rfcmim draws its plates 1.2 um wider than w and l, with
    # the feeds of both plates running out to the guard ring edge at -5 um.
    set plate_w   [expr {$decap_cap_w + 1.2}]
    set plate_h   [expr {$decap_cap_l + 1.2}]
    set cap_pitch [expr {$plate_h + 2 * $decap_ring}]
    set piece_w   [expr {double($decap_res_w) / $decap_res_pieces}]
    set res_span  [expr {$decap_res_pieces * ($piece_w + 0.48) + 0.64}]
    set res_x     [expr {$decap_cap_x + ($plate_w - $res_span) / 2.0}]
    set res_top   [expr {$decap_res_y + $decap_res_l + 1.98}]
    set cap_y     [expr {$res_top + 0.1 + $decap_res_gap + $decap_ring}]
    set top_y     [expr {$cap_y + ($decap_cap_count - 1) * $cap_pitch \
                             + $plate_h + $decap_ring + $decap_margin}]

    # ------------------------------------------------------------ damping resistor
    box ${res_x}um ${decap_res_y}um ${res_x}um ${decap_res_y}um
    magic::gencell sg13g2::rppd XRD w $piece_w l $decap_res_l nx $decap_res_pieces bar 0

    # ------------------------------------------------------------ capacitors
    for {set index 1} {$index <= $decap_cap_count} {incr index} {
        set y [expr {$cap_y + ($index - 1) * $cap_pitch}]
        box ${decap_cap_x}um ${y}um ${decap_cap_x}um ${y}um
        magic::gencell sg13g2::cap_rfcmim XCD$index w $decap_cap_w l $decap_cap_l
    }

    # ------------------------------------------------------------ DK node
    # The bottom plates meet at their abutting feeds. The lowest feed is
    # carried down on Metal5 to the upper head of the resistor. Vias are not
    # stacked here or in the VDD column, so each via layer has its own third
    # of the area.
    set head_x1 [expr {$res_x + 0.63}]
    set head_x2 [expr {$res_x + $res_span - 0.63}]
    set head_y1 [expr {$decap_res_y + $decap_res_l + 1.045}]
    set via_y1  [expr {$head_y1 + 0.6}]
    set via_y2  [expr {$via_y1 + 0.8}]
    draw_rect m2 $head_x1 $head_y1 $head_x2 $via_y2
    draw_rect m3 $head_x1 $head_y1 $head_x2 [expr {$cap_y - $decap_ring}]
    draw_rect m4 $head_x1 $head_y1 $head_x2 [expr {$cap_y - $decap_ring}]
    draw_rect m5 $head_x1 $head_y1 $head_x2 [expr {$cap_y - $decap_ring}]
    set third [expr {($head_x2 - $head_x1) / 3.0}]
    foreach index {0 1 2} via {via2 via3 via4} {
        set x1 [expr {$head_x1 + $index * $third + 0.3}]
        draw_rect $via $x1 $via_y1 [expr {$x1 + $third - 0.6}] $via_y2
    }

    # ------------------------------------------------------------ VSS
    set spine_x1 1.0
    set spine_x2 3.0
    draw_rect m3 0 0 $decap_port_w $decap_vss_h
    draw_rect m1 0.5 0.5 [expr {$decap_port_w - 0.5}] [expr {$decap_vss_h - 0.5}]
    draw_rect m2 0.5 0.5 [expr {$decap_port_w - 0.5}] [expr {$decap_vss_h - 0.5}]
    draw_rect via1 0.7 0.7 [expr {$decap_port_w - 0.7}] 3.7
    draw_rect via2 0.7 4.3 [expr {$decap_port_w - 0.7}] [expr {$decap_vss_h - 0.7}]
    draw_rect m1 $spine_x1 0.5 $spine_x2 [expr {$top_y - 1.0}]

    # lower head and guard ring of the resistor
    # The lower head returns to the RF ground plane under the cell.
    set low_y1 [expr {$decap_res_y + 0.565}]
    draw_rect m2 $head_x1 -6.0 $head_x2 [expr {$low_y1 + 0.37}]
    draw_stack [expr {$head_x1 + 0.6}] -5.4 [expr {$head_x2 - 0.6}] -1.6 2 7
    draw_rect m1 $spine_x2 [expr {$decap_res_y + 1.3}] [expr {$res_x + 0.05}] [expr {$decap_res_y + 1.8}]

    # capacitor guard rings
    # Abutting rings leave a 0.14 um Metal1 notch, which is filled.
    for {set index 1} {$index <= $decap_cap_count} {incr index} {
        set y [expr {$cap_y + ($index - 1) * $cap_pitch}]
        draw_rect m1 $spine_x2 [expr {$y + $plate_h / 2.0 - 2.0}] [expr {$decap_cap_x - 4.0}] [expr {$y + $plate_h / 2.0 + 2.0}]
        if {$index > 1} {
            draw_rect m1 [expr {$decap_cap_x - 4.93}] [expr {$y - 6.93}] [expr {$decap_cap_x + $plate_w + 4.93}] [expr {$y - 3.07}]
        }
    }

    # ------------------------------------------------------------ VDD
    # The top plates are joined on TopMetal1 and brought down to the Metal3
    # strip by a stack along the left edge.
    set vdd_y1 [expr {$decap_vss_h + 2.0}]
    set vdd_y2 [expr {$top_y - 1.0}]
    set plate_y1 [expr {$cap_y - $decap_ring}]
    set plate_y2 [expr {$cap_y + ($decap_cap_count - 1) * $cap_pitch + $plate_h + $decap_ring}]
    draw_rect m3 0 $vdd_y1 $decap_port_w $vdd_y2
    draw_rect m4 0 $vdd_y1 $decap_port_w $vdd_y2
    draw_rect m5 0 $vdd_y1 $decap_port_w $vdd_y2
    draw_rect m6 0 $vdd_y1 $decap_port_w $vdd_y2
    set third [expr {($vdd_y2 - $vdd_y1) / 3.0}]
    foreach index {0 1 2} via {via3 via4 via5} {
        set y1 [expr {$vdd_y1 + $index * $third + 0.6}]
        draw_rect $via 0.6 $y1 [expr {$decap_port_w - 0.6}] [expr {$y1 + $third - 1.2}]
    }
    draw_rect m6 0 $plate_y1 [expr {$decap_cap_x + 2.0}] $plate_y2

    # ------------------------------------------------------------ ports
    box 0um 0um ${decap_port_w}um ${decap_vss_h}um
    label VSS c metal3
    box 0um ${vdd_y1}um ${decap_port_w}um ${vdd_y2}um
    label VDD c metal3

    box values 0 0 0 0
    save grulna_decap
}
