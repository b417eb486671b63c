# ----------------------------------------------------------------------------
# trimdac.tcl  4-bit trim current DAC of the grulna core
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- devices
set dac_unit_w           4        ;# um, PMOS mirror unit
set dac_unit_l           2
set dac_trim_w           1.335    ;# fractional base device XMU0_27
set dac_switch_w         2        ;# XMW0..3
set dac_switch_l         0.13
set dac_inv_p_w          0.5      ;# XMV*P
set dac_inv_n_w          0.3      ;# XMV*N
set dac_inv_l            0.13

# ---------------------------------------------------------------- unit array
# One row per line, top row first. A is a base unit, 0..3 a unit of that
# bit, D a dummy. Every bit is point-symmetric about the centre unit, and a
# ring of dummies is added around the whole array.
set dac_map {
    {D A 3 A 3 A 3 A D}
    {A A 2 A 1 A 2 A A}
    {A A A 3 0 3 A A A}
    {A A 2 A 1 A 2 A A}
    {D A 3 A 3 A 3 A D}
}

# ---------------------------------------------------------------- floorplan
set dac_tap_x            5.1      ;# n-well tap column left of the array
set dac_array_x          6.2      ;# lower left of the dummy ring
set dac_array_y          3.0
set dac_bus_x            {VBP 0.7 IM 1.5 DB0 2.3 DB1 3.1 DB2 3.9 DB3 4.7}
set dac_track_y          {0.8 1.7 2.6 3.5}     ;# Metal2 tracks in a unit row, w >= 3.5 um
set dac_bit_pitch        4.2
set dac_pad              2.0      ;# signal port pads
set dac_vdd_h            3.0      ;# VDD strip on the bottom edge
set dac_vss_h            2.5      ;# VSS strip on the top edge

proc grulna_trimdac {} {
    global dac_unit_w dac_unit_l dac_trim_w dac_switch_w dac_switch_l \
        dac_inv_p_w dac_inv_n_w dac_inv_l dac_map \
        dac_tap_x dac_array_x dac_array_y dac_bus_x dac_track_y dac_bit_pitch dac_pad \
        dac_vdd_h dac_vss_h

    # via with 0.05 um of metal on every side
    set via {{x y {layer via1}} {
        box [expr {$x - 0.145}]um [expr {$y - 0.145}]um \
            [expr {$x + 0.145}]um [expr {$y + 0.145}]um
        if {$layer eq "via1"} {paint m1; paint m2} else {paint m2; paint m3}
        box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
        paint $layer
    }}

    load grulna_trimdac
    edit

    # ------------------------------------------------------------ geometry
    # Offsets follow the kit generator's PMOS with its gate contact on top:
    # drain stripe at 0.33 to 0.59 um, source stripe l + 0.71 um further on,
    # gate contact w + 0.45 to w + 0.61 um up. Unit cells abut in x.
    set dac_pitch_x [expr {$dac_unit_l + 1.3}]
    set dac_pitch_y [expr {$dac_unit_w + 1.0}]
    set rows     [llength $dac_map]
    set columns  [llength [lindex $dac_map 0]]
    set ring_x   [expr {$columns + 2}]
    set ring_y   [expr {$rows + 2}]
    set array_x2 [expr {$dac_array_x + $ring_x * $dac_pitch_x}]
    set array_y2 [expr {$dac_array_y + $ring_y * $dac_pitch_y}]
    set vdd_x1   [expr {$array_x2 + 0.3}]
    set vdd_x2   [expr {$vdd_x1 + 2.0}]
    set right_x  [expr {$vdd_x2 + 0.4}]
    set band_y   [expr {$array_y2 + 0.2}]
    set switch_y [expr {$band_y + 4.4}]
    set top_y    [expr {$switch_y + 5.0}]
    array set bus $dac_bus_x
    set band_nets {IM DB0 DB1 DB2 DB3}
    foreach net $band_nets index {0 1 2 3 4} {
        set band($net) [expr {$band_y + 0.2 + 0.8 * $index}]
    }
    set track_vdd [lindex $dac_track_y 0]

    set drain_x  0.46
    set source_x [expr {$dac_unit_l + 0.84}]
    set gate_y   [expr {$dac_unit_w + 0.53}]

    # ------------------------------------------------------------ unit array
    set units(A) 0
    foreach bit {0 1 2 3} {set units($bit) 0}
    set dummies 0
    for {set row 0} {$row < $ring_y} {incr row} {
        set y [expr {$dac_array_y + $row * $dac_pitch_y}]
        set line [expr {$rows - $row}]
        for {set column 0} {$column < $ring_x} {incr column} {
            set x [expr {$dac_array_x + $column * $dac_pitch_x}]
            if {$row == 0 || $row == $ring_y - 1 || $column == 0 || $column == $ring_x - 1} {
                set kind D
            } else {
                set kind [lindex $dac_map $line [expr {$column - 1}]]
            }
            switch $kind {
                D {set name XDU[incr dummies]}
                A {set name XMU0_[incr units(A)]}
                default {set name XMU[expr {$kind + 1}]_[incr units($kind)]}
            }
            box ${x}um ${y}um ${x}um ${y}um
            magic::gencell sg13g2::sg13_lv_pmos $name w $dac_unit_w l $dac_unit_l \
                nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
            set cell($row,$column) $kind
        }
    }

    # ------------------------------------------------------------ array wiring
    for {set row 0} {$row < $ring_y} {incr row} {
        set y [expr {$dac_array_y + $row * $dac_pitch_y}]

        # tracks of this row
        set nets {}
        for {set column 0} {$column < $ring_x} {incr column} {
            switch $cell($row,$column) {
                D       {}
                A       {lappend nets IM}
                default {lappend nets DB$cell($row,$column)}
            }
        }
        set nets [lsort -unique $nets]
        set order {}
        foreach net {IM DB0 DB1 DB2 DB3} {
            if {$net in $nets} {lappend order $net}
        }
        foreach net $order index {1 2 3} {
            if {$net eq ""} {continue}
            set track($net) [expr {$y + [lindex $dac_track_y $index]}]
            set last($net) 0
        }

        # dummies, drains and sources
        set first_active -1
        set last_active -1
        set vdd_y [expr {$y + $track_vdd}]
        for {set column 0} {$column < $ring_x} {incr column} {
            set x [expr {$dac_array_x + $column * $dac_pitch_x}]
            set kind $cell($row,$column)
            if {$kind eq "D"} {
                draw_rect m1 [expr {$x + 0.33}] [expr {$y + 0.38}] [expr {$x + $source_x + 0.13}] [expr {$y + $gate_y + 0.08}]
                apply $via [expr {$x + $dac_pitch_x / 2.0}] $vdd_y
                continue
            }
            if {$first_active < 0} {set first_active $column}
            set last_active $column
            set net [expr {$kind eq "A" ? "IM" : "DB$kind"}]
            apply $via [expr {$x + $drain_x}] $track($net)
            apply $via [expr {$x + $source_x}] $vdd_y
            set last($net) [expr {$x + $drain_x + 0.2}]
        }
        draw_rect m2 $dac_array_x [expr {$vdd_y - 0.2}] [expr {$vdd_x1 + 1.0}] [expr {$vdd_y + 0.2}]
        foreach net $order {
            draw_rect m2 [expr {$bus($net) - 0.15}] [expr {$track($net) - 0.2}] $last($net) [expr {$track($net) + 0.2}]
            apply $via $bus($net) $track($net)
            lappend taps($net) $track($net)
        }

        # gate line, taken out to the VBP bus on Metal2
        if {$first_active >= 0} {
            set x1 [expr {$dac_array_x + $first_active * $dac_pitch_x}]
            set x2 [expr {$dac_array_x + $last_active * $dac_pitch_x + $source_x - 0.21}]
            draw_rect m1 [expr {$x1 - 0.145}] [expr {$y + $gate_y - 0.08}] $x2 [expr {$y + $gate_y + 0.08}]
            apply $via $x1 [expr {$y + $gate_y}]
            draw_rect m2 [expr {$bus(VBP) - 0.15}] [expr {$y + $gate_y - 0.2}] [expr {$x1 + 0.145}] [expr {$y + $gate_y + 0.2}]
            apply $via $bus(VBP) [expr {$y + $gate_y}]
            lappend taps(VBP) [expr {$y + $gate_y}]
        }
    }

    # ------------------------------------------------------------ band lines
    foreach net $band_nets {
        lappend taps($net) $band($net)
        apply $via $bus($net) $band($net)
    }

    # ------------------------------------------------------------ fractional device
    set frac_x $dac_array_x
    set frac_y [expr {$switch_y - 0.4}]
    box ${frac_x}um ${frac_y}um ${frac_x}um ${frac_y}um
    magic::gencell sg13g2::sg13_lv_pmos XMU0_27 w $dac_trim_w l $dac_unit_l \
        nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set vdd_line [expr {$switch_y + 1.76}]
    draw_rect m1 [expr {$frac_x + 0.33}] $band(IM) [expr {$frac_x + 0.59}] [expr {$frac_y + 1.0}]
    apply $via [expr {$frac_x + $drain_x}] $band(IM)
    set band_end(IM) [expr {$frac_x + $drain_x}]
    apply $via [expr {$frac_x + $source_x}] [expr {$frac_y + 0.6}]
    draw_rect m2 [expr {$frac_x + $source_x - 0.145}] [expr {$frac_y + 0.6}] [expr {$frac_x + $source_x + 0.145}] $vdd_line
    set frac_gate [expr {$frac_y + $dac_trim_w + 0.71}]
    set frac_mid  [expr {$frac_x + $dac_pitch_x / 2.0}]
    draw_rect m1 [expr {$frac_mid - 0.14}] [expr {$frac_gate - 0.26}] [expr {$frac_mid + 0.14}] [expr {$frac_gate + 0.145}]
    apply $via $frac_mid $frac_gate
    draw_rect m2 [expr {$bus(VBP) - 0.15}] [expr {$frac_gate - 0.2}] [expr {$frac_mid + 0.145}] [expr {$frac_gate + 0.2}]
    apply $via $bus(VBP) $frac_gate
    lappend taps(VBP) $frac_gate

    # ------------------------------------------------------------ switches and inverters
    # Each inverter is a PMOS under an NMOS on one poly line, beside its
    # switch. Its output line passes the switch gate contact.
    set bit_x0 [expr {$frac_x + $dac_pitch_x + 0.8}]
    set p_y    [expr {$switch_y + $dac_switch_w - 0.8}]
    set n_y    [expr {$p_y + 1.35}]
    set vss_line [expr {$n_y + 0.1}]
    set tap_y  [expr {$n_y + 1.5}]
    foreach bit {0 1 2 3} {
        set x  [expr {$bit_x0 + $bit * $dac_bit_pitch}]
        set ix [expr {$x + 2.0}]
        box ${x}um ${switch_y}um ${x}um ${switch_y}um
        magic::gencell sg13g2::sg13_lv_pmos XMW$bit w $dac_switch_w l $dac_switch_l \
            nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        box ${ix}um ${p_y}um ${ix}um ${p_y}um
        magic::gencell sg13g2::sg13_lv_pmos XMV${bit}P w $dac_inv_p_w l $dac_inv_l \
            nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
        set nx [expr {$ix + 0.31}]
        box ${nx}um ${n_y}um ${nx}um ${n_y}um
        magic::gencell sg13g2::sg13_lv_nmos XMV${bit}N w $dac_inv_n_w l $dac_inv_l \
            nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

        # switch drain to IM, source to its bit line
        draw_rect m1 [expr {$x + 0.33}] $band(IM) [expr {$x + 0.59}] [expr {$switch_y + 1.0}]
        apply $via [expr {$x + 0.46}] $band(IM)
        draw_rect m1 [expr {$x + 0.84}] $band(DB$bit) [expr {$x + 1.10}] [expr {$switch_y + 1.0}]
        apply $via [expr {$x + 0.97}] $band(DB$bit)
        set band_end(IM) [expr {$x + 0.46}]
        set band_end(DB$bit) [expr {$x + 0.97}]

        # inverter gate, output and switch gate
        draw_rect poly [expr {$ix + 0.65}] [expr {$p_y + 0.9}] [expr {$ix + 0.78}] [expr {$n_y + 0.1}]
        draw_rect m1 [expr {$ix + 0.33}] [expr {$p_y + 0.38}] [expr {$ix + 0.59}] [expr {$n_y + 0.41}]
        draw_rect m1 [expr {$x + 0.585}] [expr {$switch_y + $dac_switch_w + 0.45}] [expr {$ix + 0.59}] [expr {$switch_y + $dac_switch_w + 0.61}]

        # inverter supplies
        apply $via [expr {$ix + 0.97}] $vdd_line
        draw_rect m1 [expr {$ix + 0.84}] [expr {$n_y - 0.1}] [expr {$ix + 1.10}] [expr {$n_y + 0.41}]
        apply $via [expr {$ix + 0.97}] [expr {$vss_line + 0.045}]

        # TRIM input from the top edge
        set trim_x [expr {$ix + 0.715}]
        set trim_y [expr {$n_y + 1.05}]
        draw_rect m1 [expr {$ix + 0.585}] [expr {$n_y + 0.62}] [expr {$ix + 0.845}] $trim_y
        apply $via $trim_x $trim_y
        draw_rect m2 [expr {$trim_x - 0.15}] $trim_y [expr {$trim_x + 0.15}] [expr {$top_y - 0.8}]
        apply $via $trim_x [expr {$top_y - 0.9}] via2
        set pad_x [expr {$trim_x - $dac_pad / 2.0}]
        draw_rect m3 $pad_x [expr {$top_y - $dac_pad}] [expr {$pad_x + $dac_pad}] $top_y
        box ${pad_x}um [expr {$top_y - $dac_pad}]um [expr {$pad_x + $dac_pad}]um ${top_y}um
        label TRIM$bit c metal3
    }
    set bits_x2 [expr {$bit_x0 + 3 * $dac_bit_pitch + 3.5}]

    # band lines out to the last device on each
    foreach net $band_nets {
        draw_rect m2 [expr {$bus($net) - 0.15}] [expr {$band($net) - 0.2}] [expr {$band_end($net) + 0.145}] [expr {$band($net) + 0.2}]
    }

    # ------------------------------------------------------------ bus lines
    foreach net {VBP IM DB0 DB1 DB2 DB3} {
        set ys [lsort -real $taps($net)]
        draw_rect m1 [expr {$bus($net) - 0.15}] [expr {[lindex $ys 0] - 0.145}] [expr {$bus($net) + 0.15}] [expr {[lindex $ys end] + 0.145}]
    }

    # ------------------------------------------------------------ VDD
    # Bottom strip over an n-well tap row, and a Metal2 spine on the right
    # over a second tap column, which also feeds the switch band. The tap
    # column on the left keeps the array centre within the 20 um latch-up
    # distance (LU.a).
    draw_rect m3 0 0 $right_x $dac_vdd_h
    draw_rect m2 $dac_array_x 0.4 $right_x 2.6
    draw_rect via2 [expr {$dac_array_x + 0.3}] 0.6 [expr {$right_x - 0.3}] 2.4
    draw_rect m1 $dac_tap_x 1.0 $vdd_x2 1.9
    draw_rect m1 $dac_tap_x 1.0 [expr {$dac_tap_x + 0.8}] [expr {$array_y2 - 0.5}]
    draw_rect nsd [expr {$dac_tap_x + 0.1}] 1.0 [expr {$dac_tap_x + 0.7}] [expr {$array_y2 - 0.6}]
    draw_rect nsc [expr {$dac_tap_x + 0.25}] 1.15 [expr {$dac_tap_x + 0.55}] [expr {$array_y2 - 0.75}]
    draw_rect nsd [expr {$dac_array_x + 0.1}] 1.0 [expr {$vdd_x2 - 0.1}] 1.6
    draw_rect nsc [expr {$dac_array_x + 0.2}] 1.15 [expr {$vdd_x2 - 0.2}] 1.45
    draw_rect via1 [expr {$dac_array_x + 0.3}] 1.6 [expr {$vdd_x2 - 0.3}] 1.8
    draw_rect m2 $vdd_x1 0.4 $vdd_x2 [expr {$vdd_line + 0.2}]
    draw_rect m1 [expr {$vdd_x1 + 0.3}] 1.0 [expr {$vdd_x2 - 0.3}] $array_y2
    draw_rect nsd [expr {$vdd_x1 + 0.3}] 1.0 [expr {$vdd_x1 + 0.9}] [expr {$array_y2 - 0.1}]
    draw_rect nsc [expr {$vdd_x1 + 0.45}] 1.15 [expr {$vdd_x1 + 0.75}] [expr {$array_y2 - 0.25}]
    draw_rect via1 [expr {$vdd_x1 + 1.1}] 2.0 [expr {$vdd_x1 + 1.5}] [expr {$array_y2 - 0.5}]
    draw_rect m2 [expr {$frac_x + $source_x - 0.145}] [expr {$vdd_line - 0.2}] $vdd_x2 [expr {$vdd_line + 0.2}]
    draw_rect nwell [expr {$dac_tap_x - 0.4}] 0.5 [expr {$right_x - 0.1}] [expr {$p_y + 1.12}]
    box 0um 0um ${right_x}um ${dac_vdd_h}um
    label VDD c metal3

    # ------------------------------------------------------------ VSS
    set vss_x1 [expr {$bits_x2 + 0.5}]
    draw_rect m2 [expr {$bit_x0 + 2.5}] [expr {$vss_line - 0.155}] [expr {$right_x - 0.3}] [expr {$vss_line + 0.245}]
    draw_rect m1 [expr {$bit_x0 + 1.8}] [expr {$tap_y - 0.05}] [expr {$right_x - 0.3}] [expr {$tap_y + 0.45}]
    draw_rect psd [expr {$bit_x0 + 1.8}] [expr {$tap_y - 0.05}] [expr {$right_x - 0.3}] [expr {$tap_y + 0.45}]
    draw_rect psc [expr {$bit_x0 + 1.95}] [expr {$tap_y + 0.05}] [expr {$right_x - 0.45}] [expr {$tap_y + 0.35}]
    draw_rect m1 [expr {$right_x - 1.3}] [expr {$vss_line - 0.155}] [expr {$right_x - 0.3}] [expr {$tap_y + 0.45}]
    apply $via [expr {$right_x - 0.8}] [expr {$vss_line + 0.045}]
    draw_rect m3 $vss_x1 [expr {$top_y - $dac_vss_h}] $right_x $top_y
    draw_rect via2 [expr {$vss_x1 + 0.3}] [expr {$vss_line - 0.1}] [expr {$right_x - 1.6}] [expr {$vss_line + 0.19}]
    box ${vss_x1}um [expr {$top_y - $dac_vss_h}]um ${right_x}um ${top_y}um
    label VSS c metal3

    # ------------------------------------------------------------ left ports
    set vbp_y [lindex [lsort -real $taps(VBP)] [expr {[llength $taps(VBP)] / 2}]]
    apply $via [expr {$bus(VBP) + 0.5}] $vbp_y via2
    draw_rect m3 0 [expr {$vbp_y - $dac_pad / 2.0}] $dac_pad [expr {$vbp_y + $dac_pad / 2.0}]
    box 0um [expr {$vbp_y - $dac_pad / 2.0}]um ${dac_pad}um [expr {$vbp_y + $dac_pad / 2.0}]um
    label VBP c metal3

    set im_taps [lsort -real $taps(IM)]
    set im_y [lindex $im_taps [expr {[llength $im_taps] / 2 - 1}]]
    draw_rect m2 [expr {$bus(IM) - 0.65}] [expr {$im_y - 0.2}] $bus(IM) [expr {$im_y + 0.2}]
    apply $via [expr {$bus(IM) - 0.5}] $im_y via2
    draw_rect m3 0 [expr {$im_y - $dac_pad / 2.0}] $dac_pad [expr {$im_y + $dac_pad / 2.0}]
    box 0um [expr {$im_y - $dac_pad / 2.0}]um ${dac_pad}um [expr {$im_y + $dac_pad / 2.0}]um
    label IM c metal3

    # Outline and port positions for the floorplan: the bias cell draws its
    # IM, VBP and VDD lines up to these pads, and the core its pins.
    set ::dac_outline [list $right_x $top_y]
    set ::dac_ports [dict create IM $im_y VBP $vbp_y VDD [expr {$dac_vdd_h / 2.0}]]
    set ::dac_vss [list $vss_x1 $right_x]
    set ::dac_trim_x {}
    foreach bit {0 1 2 3} {
        lappend ::dac_trim_x TRIM$bit [expr {$bit_x0 + $bit * $dac_bit_pitch + 2.715}]
    }

    box values 0 0 0 0
    save grulna_trimdac
}
