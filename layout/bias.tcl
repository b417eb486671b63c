# ----------------------------------------------------------------------------
# bias.tcl  PTAT core, sense banks and servos of grulna
# ----------------------------------------------------------------------------
# Floorplan, from the bottom edge up:
#   - the two sense banks, with each gate resistor left of its bank and the
#     other resistors between the banks, under the VDD trunk on TopMetal1;
#   - channel 0, which takes the lines of everything below it and of the
#     right-hand column above it;
#   - on the left the risers, then the MOS rows, each over its own channel;
#   - on the right the loop-filter capacitors side by side on channel 0,
#     the DAC's place above CC1 and the PTAT array above CC2.
# Every line leaves its device as a vertical Metal2 pin down to its net's
# Metal1 track in the channel below; nets on more than one channel climb
# on Metal2 risers left of the rows.

# ============================================================================
# Device sizes
# ============================================================================

# PTAT array, npn13G2 Nx=1 units
set bias_npn_cell      npn13g2_nx1
set bias_npn_width     6.70
set bias_npn_height    7.11
set bias_npn_originx   3.35
set bias_npn_originy   3.33
set bias_npn_gapx      4.10
set bias_npn_gapy      1.00

# Unit map, row by row from the bottom: A to PA, B to PC, S to SB, D dummy
set bias_npn_map {
    {D D D D D D D D -}
    {D B B B B B B D -}
    {D B B B B B B D -}
    {D B B A A B B D S}
    {D B B A A B B D -}
    {D B B B B B B D -}
    {D B B B B B B D -}
    {D D D D D D D D -}
}

# Sense banks (rppd, um)
set bias_bank_width    3.00
set bias_bank1_length  3.20
set bias_bank2_length  6.68
set bias_bank_pitch    5.20
set bias_bank_units    10
set bias_bank1_extra   0
set bias_bank2_extra   0
set bias_comb_width    6.00

# Other resistors: name, width, piece length, pieces, pitch, ends, x, first, last
# A long resistor is drawn as series pieces of one width, so that both of its
# ends sit on the same side of the chain. RG1 and RG2 sit left of their
# banks, on the Kelvin lines from the banks' VCC ends.
set bias_resistors {
    RSU  0.50 18.125 32 1.60 top    143.5 SUT  SB
    RP   3.00  6.00  2 5.00 top    197.0 PB   PC
    RG1  0.50  4.75  2 1.60 bottom   8.0 VCC1 G1
    RZ1  1.00  9.75  4 2.00 top    130.3 Z1   VB1
    RG2  0.50  4.75  2 1.60 bottom 284.0 VCC2 G2
    RZ2  1.00 13.75  8 2.10 top    209.0 Z2   VB2
}
set bias_resistor_y    1.50

# Loop filter capacitors (cap_rfcmim). The right-hand column and the room
# for the rows follow the side.
set bias_cap_side      60.00
set bias_caps          {CC1 O1 Z1 CC2 O2 Z2}

# MOS rows: name, type, fingers, finger width, length, gate, outer, inner.
# The outer diffusion strips (even) take the supply side where there is one.
# To add a device, add its line to a row: it goes right of the row's last
# device, its strips and gate get pins into the channel below the row, and
# a net that reaches another channel gets its own riser. A row may mix n
# and p devices: each run of one type gets its own tap strip, and a p run
# its own n-well. The build prints the room left at the end of each row
# (rows end a lane short of the capacitors) and stops if a row overflows.
# A row's height follows its widest finger; the column on the right sets
# the cell's height, and the rows leave about 24 um of it free, enough for
# a short sixth row (bias_row6, bias_row_count 6).
set bias_row1 {
    MKM1  n  4 7.325 5 IM   VSS  DM
    MKR11 n  3  7.5  5 IM   VSS  DR1
    MKR16 n  3 7.665 5 IM   VSS  DS1
    MKT1  n  4  7.6  5 IM   VSS  DT
    MKR21 n  2  7.5  5 IM   VSS  DR2
    MKR23 n  2  7.5  5 IM   VSS  DS2
    MKT2  n  4  7.6  5 IM   VSS  DT
    MKR13 n  2  7.5  5 IM   VSS  DR1
    MKM2  n  4 7.325 5 IM   VSS  DM
    MS7   n  4  7.5  5 IM   VSS  SB
    MRDN  n  1 10.0  5 IM   VSS  RAW
}
set bias_row2 {
    MCM1  n  8 15.0  4 VCN  DM   IM
    MCR11 n  6 15.0  4 VCN  DR1  REF1
    MCR16 n  6 15.0  4 VCF1 DS1  REF1
    MCT1  n  8 15.0  4 VCT  DT   ITEST
    MCR21 n  4 15.0  4 VCN  DR2  REF2
    MCR23 n  4 15.0  4 VCF2 DS2  REF2
    MCT2  n  8 15.0  4 VCT  DT   ITEST
    MCR13 n  4 15.0  4 VCN  DR1  REF1
    MCM2  n  8 15.0  4 VCN  DM   IM
}
set bias_row3 {
    MF1A  n  2 12.0 10 G1   VDD  FC1
    MF1B  n  2 12.0 10 REF1 VDD  FR1
    MI1A  n  2  3.0 10 FR1  X1   T1
    MI1B  n  2  3.0 10 FC1  O1   T1
    MI2B  n  2 12.0 10 FC2  O2   T2
    MI2A  n  2 12.0 10 FR2  X2   T2
    MF2B  n  2 12.0 10 REF2 VDD  FR2
    MF2A  n  2 12.0 10 G2   VDD  FC2
    MT1   n  1 5.76 10 IM   T1   VSS
    MT2   n  1  4.4 10 IM   T2   VSS
    MNC   n  1  6.0 10 VCN  VCN  VSS
    MT    n  2  7.2  5 IM   AT   VSS
}
set bias_row4 {
    MG1A  n  2  9.6 16 IM   FC1  VSS
    MG1B  n  2  9.6 16 IM   FR1  VSS
    MN1   n  2 10.0 20 PB   AX   AT
    MN2   n  2 10.0 20 PA   VBP  AT
    MG2B  n  2  9.6 16 IM   FR2  VSS
    MG2A  n  2  9.6 16 IM   FC2  VSS
    MS5   n  1  1.0  2 SB   VBP  VSS
    MRD1N n  1  0.5  0.5 RAW VSS RDY
    MRD2N n  1  0.5  0.5 RDY VSS NRDY
    MRB1  n  1  1.0 0.13 NRDY VSS VB1
    MRB2  n  1  1.0 0.13 NRDY VSS VB2
    MST1  n  1  2.0  0.5 ENI  AT   STM
    MST2  n  1  2.0  0.5 NRDY VSS  STM
}
set bias_row5 {
    MPA   p 34  4.0  2 VBP  VDD  PA
    MPB   p 34  4.0  2 VBP  VDD  PB
    ML1A  p  1 12.0  5 X1   VDD  X1
    ML1B  p  1 12.0  5 X1   VDD  O1
    ML2B  p  1 12.0  5 X2   VDD  O2
    ML2A  p  1 12.0  5 X2   VDD  X2
    MP1   p  4  4.0  2 AX   VDD  AX
    MP2   p  4  4.0  2 AX   VDD  VBP
    MPC   p  8  4.0  2 VBP  VDD  VCN
}
set bias_row6 {
    MO1   p 20  4.8  1 O1   VDD  VB1
    MO2   p 20  4.8  1 O2   VDD  VB2
    MXO1  p  1  1.0 0.13 ENI VDD O1
    MXO2  p  1  1.0 0.13 ENI VDD O2
    MXVBP p  1  2.0 0.13 ENI VDD VBP
    MXSU  p  1  1.0 0.13 ENB VDD SUT
    MEN1P p  1  1.0  0.5 EN  VDD ENB
    MEN2P p  1  1.0  0.5 ENB VDD ENI
    MSLIP p  1  2.0 0.13 LP  VDD LPB
    MCAS  p  8  5.0  1 AT   IMD  IM
    MRDP  p  1  0.5 10 VSS  VDD  RAW
    MRD1P p  1  1.0  0.5 RAW VDD RDY
    MRD2P p  1  1.0  0.5 RDY VDD NRDY
    MRO1  p  1  1.0 0.13 RDY VDD O1
    MRO2  p  1  1.0 0.13 RDY VDD O2
    MQ1   n  4 12.0 10 IM   VSS  VB1
    MQ2   n  4 12.0 10 IM   VSS  VB2
    MXB1  n  1  1.0 0.13 ENB VSS VB1
    MXB2  n  1  1.0 0.13 ENB VSS VB2
    MXIM  n  1  2.0 0.13 ENB VSS IM
    MXSB  n  1  0.5 0.13 ENB VSS SB
    MEN1N n  1  0.5  0.5 EN  VSS ENB
    MEN2N n  1  0.5  0.5 ENB VSS ENI
    MSLIN n  1  1.0 0.13 LP  VSS LPB
    MVL11 n  1  1.0 0.13 LPB VCN VCF1
    MSL11 n  1  1.0  0.5 LP  VSS VCF1
    MVLT  n  1  1.0 0.13 LPB VCN VCT
    MSLT  n  1  1.0  0.5 LP  VSS VCT
    MVL21 n  1  1.0 0.13 LPB VCN VCF2
    MSL21 n  1  1.0  0.5 LP  VSS VCF2
}
set bias_row_count 6

# ============================================================================
# Floorplan (um)
# ============================================================================

set bias_cell_width    497.00
set bias_bank1_x       20.00
set bias_bank2_x       294.80
set bias_bank_y        6.00
set bias_pad_size      2.50

set bias_device_gap    2.50
set bias_type_gap      4.00
set bias_track_pitch   0.70
set bias_track_width   0.40
set bias_supply_width  1.50
set bias_supply_riser  6.00
set bias_feed_width    3.00
set bias_vcc_width     20.00
set bias_trunk_y       21.50
set bias_trunk_width   10.00
set bias_tab_width     10.00
set bias_channel0_y    19.75

# Port pads on the top edge (net, x, pad width), with a riser each; the
# other risers follow from bias_riser_x, VDD's as wide as VSS's. Gate
# ports, nets that come in from the core's top edge beside the TRIM pins
# (EN, LP), are listed in bias_gate_ports: each gets a riser in the lane
# between the rows and the right-hand column, from its lowest track to a
# Metal3 pad on the top edge, and grulna_core.tcl labels it as a core pin.
set bias_top_ports     {VSS 5.0 10.0 ITEST 23.5 2.5}
set bias_gate_ports    {EN LP}
set bias_gate_slots    3
set bias_gate_pitch    1.60
set bias_riser_x       26.00

# Lines from the DAC's ports (IM, VBP, VDD) down to channel 0: x left of
# the DAC and width. VDD's is doubled on Metal3 and Metal4. The DAC's IM
# output is IMD here, the source side of the cascode MCAS.
set bias_dac_lines     {IMD 5.0 0.4 VBP 4.1 0.4 VDD 2.2 2.0}
set bias_dac_port_of   {IMD IM VBP VBP VDD VDD}

# ============================================================================
# Drawing helpers
# ============================================================================

proc bias_via {x y {size 0.5}} {
    set half [expr {$size / 2.0}]
    draw_rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Record a vertical Metal2 pin that ends on its net's track in a channel
proc bias_pin {channel net x y {width 0.4}} {
    lappend ::bias_pins [list $channel $net $x $y $width]
}

# Width of a MOS drawn by the generator with gate contacts below
proc bias_mos_width {type fingers length} {
    set width [expr {$fingers * ($length + 0.38) + 0.30}]
    if {$type eq "p"} {set width [expr {$width + 0.62}]}
    return $width
}

# One MOS with its lower left corner at x y. The gates are joined below the
# channel; every diffusion strip gets its own pin into the channel below.
proc bias_mos {channel name type fingers width length gate outer inner x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set device [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    magic::gencell sg13g2::$device $name w $width l $length nf $fingers \
        topc 0 botc 1 conn_gates 1 guard 0 viasrc 100 viadrn 100 viagate 0
    set well  [expr {$type eq "p" ? 0.31 : 0.0}]
    set first [expr {$x + $well + 0.15}]
    # strips closer than 0.62 um (short fingers) get narrower pins
    set pinw  [expr {min(0.4, $length + 0.38 - 0.22)}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$first + $strip * ($length + 0.38)}]
        bias_pin $channel [expr {$strip % 2 ? $inner : $outer}] $sx [expr {$y + 0.6}] $pinw
    }

    # gate tap left of the first strip
    set gx [expr {$first - 1.0}]
    draw_rect metal1 [expr {$gx - 0.2}] [expr {$y + 0.07}] $first [expr {$y + 0.23}]
    draw_rect metal1 [expr {$gx - 0.25}] [expr {$y - 0.1}] [expr {$gx + 0.25}] [expr {$y + 0.4}]
    bias_via $gx [expr {$y + 0.15}] 0.3
    bias_pin $channel $gate $gx [expr {$y + 0.15}]
}

# Series chain of rppd pieces with both ends on one side. Returns the
# centres of the two end heads.
proc bias_chain {name width length pieces pitch ends x y} {
    set halfpad [expr {$width / 2.0 - 0.07}]
    set top    [list [expr {$y + $length + 0.485}] [expr {$y + $length + 0.855}]]
    set bottom [list [expr {$y + 0.005}] [expr {$y + 0.375}]]
    for {set piece 0} {$piece < $pieces} {incr piece} {
        set px [expr {$x + $piece * $pitch}]
        box [format %.3fum $px] [format %.3fum $y] [format %.3fum $px] [format %.3fum $y]
        magic::gencell sg13g2::rppd ${name}_[expr {$piece + 1}] \
            w $width l $length bar 0 guard 0
        lappend centres [expr {$px + $width / 2.0}]
    }
    for {set piece 0} {$piece < $pieces - 1} {incr piece} {
        set far [expr {($piece % 2 == 0) == ($ends eq "top")}]
        lassign [expr {$far ? $bottom : $top}] y1 y2
        draw_rect metal2 [expr {[lindex $centres $piece] - $halfpad}] $y1 \
            [expr {[lindex $centres [expr {$piece + 1}]] + $halfpad}] $y2
    }
    lassign [expr {$ends eq "top" ? $top : $bottom}] y1 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    return [list [lindex $centres 0] $yc [lindex $centres end] $yc]
}

# ============================================================================
# Cell
# ============================================================================

proc grulna_bias {} {
    foreach name [info globals bias_*] {
        if {$name eq "bias_pins"} continue
        upvar #0 $name [string range $name 5 end]
    }
    set ::bias_pins {}

    load grulna_bias -silent
    edit

    # ------------------------------------------------------------------------
    # Sense banks
    # ------------------------------------------------------------------------

    foreach bank {1 2} {
        set length [set bank${bank}_length]
        set x0     [set bank${bank}_x]
        set head   [expr {$length / 2.0}]
        set height [expr {$length + 1.22}]
        set cy     [expr {$bank_y + $height / 2.0}]
        set extra  [set bank${bank}_extra]
        set units  [expr {2 * $bank_units + 2 * $extra}]
        set xend   [expr {$x0 + $units * $bank_pitch}]

        # Rs and Rref units alternate along the row. A bank whose Rs has two
        # more units than its Rref takes one at each end, so the row stays
        # symmetric.
        set spare $bank_units
        for {set unit 0} {$unit < $units} {incr unit} {
            set cx [expr {$x0 + $unit * $bank_pitch + 1.7}]
            box [format %.3fum [expr {$cx - 1.7}]] [format %.3fum $bank_y] \
                [format %.3fum [expr {$cx - 1.7}]] [format %.3fum $bank_y]
            set offset [expr {$unit - $extra}]
            set index [expr {$offset / 2 + 1}]
            if {$offset < 0 || $offset >= 2 * $bank_units} {
                set index [incr spare]
            }
            if {$offset < 0 || $offset >= 2 * $bank_units || $offset % 2 == 0} {
                magic::gencell sg13g2::rppd RS${bank}_$index \
                    w $bank_width l $length bar 0 guard 0 vias 1
                draw_rect metal2 [expr {$cx - 1.63}] [expr {$cy - $head - 1.1}] \
                    [expr {$cx + 1.23}] [expr {$cy - $head - 0.1}]
            } else {
                set vias [expr {$index == 1 ? 1 : 0}]
                magic::gencell sg13g2::rppd RR${bank}_$index \
                    w $bank_width l $length bar 0 guard 0 vias $vias
            }
        }

        # Rref chain, links alternate below and above the row
        for {set index 1} {$index < $bank_units} {incr index} {
            set xa [expr {$x0 + (2 * $index - 1 + $extra) * $bank_pitch + 1.7}]
            set xb [expr {$xa + 2 * $bank_pitch}]
            if {$index % 2 == 1} {
                set yh [expr {$cy - $head - 0.385}]
                set yl [expr {$yh - 0.9}]
                draw_rect metal1 [expr {$xa - 0.25}] $yl [expr {$xa + 0.25}] [expr {$yh + 0.29}]
                draw_rect metal1 [expr {$xb - 0.25}] $yl [expr {$xb + 0.25}] [expr {$yh + 0.29}]
                draw_rect metal1 [expr {$xa - 0.25}] $yl [expr {$xb + 0.25}] [expr {$yl + 0.5}]
            } else {
                set yh [expr {$cy + $head + 0.385}]
                set yl [expr {$yh + 0.4}]
                draw_rect metal1 [expr {$xa - 0.25}] [expr {$yh - 0.29}] [expr {$xa + 0.25}] [expr {$yl + 0.5}]
                draw_rect metal1 [expr {$xb - 0.25}] [expr {$yh - 0.29}] [expr {$xb + 0.25}] [expr {$yl + 0.5}]
                draw_rect metal1 [expr {$xa - 0.25}] $yl [expr {$xb + 0.25}] [expr {$yl + 0.5}]
            }
        }

        # VDD comb over the top heads, VCC comb under the bottom heads
        set ytop [expr {$cy + $head + 0.055}]
        set ybot [expr {$cy - $head - 0.055}]
        draw_rect metal2 $x0 $ytop $xend [expr {$ytop + $comb_width}]
        draw_rect via2   $x0 [expr {$ytop + 0.6}] $xend [expr {$ytop + $comb_width}]
        draw_rect metal2 $x0 [expr {$ybot - $comb_width}] $xend [expr {$ybot - 1.0}]
        draw_rect via2   $x0 [expr {$ybot - $comb_width}] $xend [expr {$ybot - 1.6}]

        # both combs doubled on TopMetal1
        draw_stack [expr {$x0 + 0.5}] [expr {$ytop + 1.2}] [expr {$xend - 0.5}] \
            [expr {$ytop + $comb_width - 0.6}] 3 6
        draw_stack [expr {$x0 + 0.5}] [expr {$ybot - $comb_width + 0.6}] [expr {$xend - 0.5}] \
            [expr {$ybot - 2.2}] 3 6

        # heavy VCC line to the port on TopMetal1
        set xmid [expr {($x0 + $xend) / 2.0}]
        draw_pin VCC$bank metal6 [expr {$xmid - $vcc_width / 2.0}] 0 \
            [expr {$xmid + $vcc_width / 2.0}] [expr {$ybot - 2.2}]

        # VDD star point at the middle of the comb, fed from the trunk
        set ycomb [expr {$ytop + $comb_width}]
        bias_pin 0 VDD $xmid [expr {$ycomb - 1.0}] 2.0
        draw_rect metal6 [expr {$xmid - $tab_width / 2.0}] [expr {$ycomb - 1.0}] \
            [expr {$xmid + $tab_width / 2.0}] [expr {$trunk_y + 0.5}]

        # REF node at the top head of the last Rref unit
        set xref [expr {$x0 + (2 * $bank_units - 1 + $extra) * $bank_pitch + 1.7}]
        draw_rect metal1 [expr {$xref - 0.25}] [expr {$ytop - 0.2}] [expr {$xref + 0.25}] [expr {$ycomb + 1.2}]
        bias_via $xref [expr {$ycomb + 0.9}]
        bias_pin 0 REF$bank $xref [expr {$ycomb + 0.9}]

        # Kelvin line from the VCC comb's left end down and across to the
        # bottom head of the gate resistor, which carries no current
        set xs [expr {$x0 - 1.0}]
        set ykelvin [expr {$resistor_y - 1.2}]
        draw_rect metal2 [expr {$xs - 0.25}] [expr {$ybot - 1.7}] $x0 [expr {$ybot - 1.2}]
        bias_via $xs [expr {$ybot - 1.45}]
        draw_rect metal1 [expr {$xs - 0.25}] [expr {$ykelvin - 0.25}] [expr {$xs + 0.25}] [expr {$ybot - 1.2}]
        bias_via $xs $ykelvin
        set xrg [expr {[lindex $resistors [expr {[lsearch -exact $resistors RG$bank] + 6}]] + 0.25}]
        draw_rect metal2 [expr {$xrg - 0.2}] [expr {$ykelvin - 0.25}] [expr {$xs + 0.25}] [expr {$ykelvin + 0.25}]
        draw_rect metal2 [expr {$xrg - 0.2}] [expr {$ykelvin - 0.25}] [expr {$xrg + 0.2}] [expr {$resistor_y + 0.3}]
    }

    # VDD trunk on TopMetal1 across the cell, over channel 0
    draw_label VDD metal6 0 $trunk_y $cell_width [expr {$trunk_y + $trunk_width}]

    # ------------------------------------------------------------------------
    # Resistors beside and between the banks
    # ------------------------------------------------------------------------

    foreach {name width length pieces pitch ends x first last} $resistors {
        lassign [bias_chain $name $width $length $pieces $pitch $ends $x $resistor_y] x1 y1 x2 y2
        if {$ends eq "top"} {
            bias_pin 0 $first $x1 $y1
            bias_pin 0 $last $x2 $y2
        } else {
            # gate end climbs beside its chain
            draw_rect metal2 [expr {$x2 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 1.2}] [expr {$y2 + 0.2}]
            bias_pin 0 $last [expr {$x2 + 1.0}] $y2
        }
    }

    # bottom ports of the stage bias lines
    foreach {net x} {VB1 128.0 VB2 470.0} {
        draw_rect via2 [expr {$x - 0.9}] 0.3 [expr {$x + 0.9}] [expr {$pad_size - 0.3}]
        draw_rect metal2 [expr {$x - 1.25}] 0 [expr {$x + 1.25}] $pad_size
        draw_pin $net metal3 [expr {$x - 1.25}] 0 [expr {$x + 1.25}] $pad_size
        bias_pin 0 $net $x 1.0
    }

    # ------------------------------------------------------------------------
    # Right-hand column, in x: CC2 at the right edge, CC1 beside it, the
    # PTAT array above CC2 with its taps right of CC2's plate, the DAC above
    # CC1. The rows end a lane short of the column.
    # ------------------------------------------------------------------------

    set plate_half [expr {($cap_side + 1.2) / 2.0}]
    set ring_half  [expr {$plate_half + 5.03}]
    set cap_pitch  [expr {2.0 * $ring_half + 2.24}]
    set cap_lead   [expr {min(20.0, $cap_side / 2.0 - 5.0)}]
    set cap_x2     [expr {$cell_width - 0.3 - $ring_half}]
    set cap_x1     [expr {$cap_x2 - $cap_pitch}]

    set npn_rows    [llength $npn_map]
    set npn_columns [llength [lindex $npn_map 0]]
    set pitchx      [expr {$npn_width + $npn_gapx}]
    set pitchy      [expr {$npn_height + $npn_gapy}]
    set array_x     [expr {$cell_width - $npn_columns * $pitchx - $npn_gapx - 1.2}]

    lassign $::dac_outline dac_w dac_h
    set dac_x [expr {min($cap_x1 - $plate_half + 0.5, $array_x - 5.0 - $dac_w)}]
    set column_x [expr {min($cap_x1 - $ring_half, $dac_x - 5.0)}]
    set gate_x [expr {$column_x - 0.5 - $gate_slots * $gate_pitch}]
    set rows_right [expr {$gate_x - 0.5}]
    set ::bias_gate_x {}
    foreach net $gate_ports {
        set gate_x [expr {$gate_x + $gate_pitch / 2.0}]
        lappend top_ports $net $gate_x 1.0
        lappend ::bias_gate_x $net $gate_x
        set gate_x [expr {$gate_x + $gate_pitch / 2.0}]
    }

    # ------------------------------------------------------------------------
    # Channel plan
    # ------------------------------------------------------------------------

    # nets per channel: 0 below the rows and the column, 1 to N under each row
    set channels [dict create]
    foreach pin $::bias_pins {dict lappend channels 0 [lindex $pin 1]}
    foreach {name top bottom} $caps {dict lappend channels 0 $top $bottom}
    dict lappend channels 0 VSS PA PC SB
    foreach {net left width} $dac_lines {dict lappend channels 0 $net}
    for {set row 1} {$row <= $row_count} {incr row} {
        foreach {name type fingers width length gate outer inner} [set row$row] {
            dict lappend channels $row $gate $outer $inner [expr {$type eq "p" ? "VDD" : "VSS"}]
        }
    }

    # risers: nets on more than one channel, and the top ports
    set seen [dict create]
    dict for {channel nets} $channels {
        foreach net [lsort -unique $nets] {dict lappend seen $net $channel}
    }
    set risers [dict create]
    foreach {net x padwidth} $top_ports {
        dict set risers $net [list $x [expr {$net in {VSS VDD} ? $supply_riser : $track_width}]]
    }
    set rx $riser_x
    foreach net [lsort [dict keys $seen]] {
        if {[dict exists $risers $net] || [llength [dict get $seen $net]] < 2} continue
        set width [expr {$net in {VSS VDD} ? $supply_riser : $track_width}]
        dict set risers $net [list [expr {$rx + $width / 2.0}] $width]
        set rx [expr {$rx + $width + $track_pitch - $track_width}]
    }
    set row_x [expr {$rx + 3.0}]

    # track heights, supplies first, and the rows over their channels
    set tracks [dict create]
    set y $channel0_y
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set nets [lsort -unique [dict get $channels $channel]]
        set ordered [concat [lsearch -all -inline $nets VSS] [lsearch -all -inline $nets VDD] \
            [lsearch -all -inline -not -regexp $nets {^(VSS|VDD)$}]]
        set y [expr {$y + 1.0}]
        foreach net $ordered {
            set width [expr {$net in {VSS VDD} ? $supply_width : $track_width}]
            if {$channel == 0 && $net eq "VDD"} {set width $feed_width}
            set y [expr {$y + $width / 2.0}]
            dict set tracks $channel $net [list $y $width]
            set y [expr {$y + $width / 2.0 + $track_pitch - $track_width}]
        }
        if {$channel == 0} {
            # the column's pins start on Metal2 just above the last track
            set column_y [expr {$y + 0.3}]
            continue
        }
        set y [expr {$y + 1.0}]

        # the row above this channel, in runs of one device type
        set y [expr {$y + 0.5}]
        set x $row_x
        set tallest 0
        set runs {}
        set type_now ""
        foreach {name type fingers width length gate outer inner} [set row$channel] {
            if {$type ne $type_now} {
                if {$type_now ne ""} {
                    lappend runs [list $type_now $run_x [expr {$x - $device_gap + 0.5}]]
                    set x [expr {$x - $device_gap + $type_gap}]
                }
                set type_now $type
                set run_x $x
                set x [expr {$x + 1.5}]
            }
            bias_mos $channel $name $type $fingers $width $length $gate $outer $inner $x $y
            set x [expr {$x + [bias_mos_width $type $fingers $length] + $device_gap}]
            set tallest [expr {max($tallest, $width)}]
        }
        lappend runs [list $type_now $run_x [expr {$x - $device_gap + 0.5}]]
        set room [expr {$rows_right - ($x - $device_gap)}]
        if {$room < 0} {
            error "bias row $channel ends [expr {-$room}] um past its room"
        }
        puts [format "bias: row %d at y %.2f, %.2f um of room left" $channel $y $room]
        set ytap [expr {$y + $tallest + 1.05}]
        set top [expr {$ytap + 1.3}]
        foreach run $runs {
            lassign $run type x0 xend
            if {$type eq "p"} {
                # n-well and its tap to VDD
                draw_rect metal1 [expr {$x0 - 1.0}] [expr {$ytap + 0.15}] $xend [expr {$ytap + 0.85}]
                draw_rect ntap   $x0 $ytap $xend [expr {$ytap + 1.0}]
                draw_rect ntapc  [expr {$x0 + 0.3}] [expr {$ytap + 0.35}] [expr {$xend - 0.3}] [expr {$ytap + 0.65}]
                draw_rect nwell  [expr {$x0 - 0.5}] [expr {$y - 0.3}] [expr {$xend + 0.5}] [expr {$ytap + 1.5}]
                set tie VDD
                set top [expr {$ytap + 2.0}]
            } else {
                draw_rect metal1 [expr {$x0 - 1.0}] [expr {$ytap + 0.1}] $xend [expr {$ytap + 0.7}]
                draw_rect ptap   $x0 $ytap $xend [expr {$ytap + 0.8}]
                draw_rect ptapc  [expr {$x0 + 0.3}] [expr {$ytap + 0.25}] [expr {$xend - 0.3}] [expr {$ytap + 0.55}]
                set tie VSS
            }
            set xtie [expr {$x0 - 0.5}]
            bias_via $xtie [expr {$ytap + 0.4}] 0.3
            bias_pin $channel $tie $xtie [expr {$ytap + 0.4}]
        }
        set y $top
    }
    set rows_top $y
    set height $y

    # ------------------------------------------------------------------------
    # Loop filter capacitors on channel 0
    # ------------------------------------------------------------------------

    # Both plates leave through the bottom side of the guard ring on their
    # own stacks, so Metal4 and above stay on the capacitor only.
    set cy [expr {$column_y + $plate_half + 9.9}]
    set cx $cap_x1
    foreach {name top bottom} $caps {
        box [format %.3fum [expr {$cx - $plate_half}]] [format %.3fum [expr {$cy - $plate_half}]] \
            [format %.3fum [expr {$cx - $plate_half}]] [format %.3fum [expr {$cy - $plate_half}]]
        magic::gencell sg13g2::cap_rfcmim $name w $cap_side l $cap_side

        set ring [expr {$cy - $ring_half}]
        draw_rect metal5 [expr {$cx - 1.5}] [expr {$ring - 4.17}] [expr {$cx + 1.5}] [expr {$ring + 0.03}]
        draw_stack [expr {$cx - 1.0}] [expr {$ring - 3.87}] [expr {$cx + 1.0}] [expr {$ring - 1.37}] 2 5
        bias_pin 0 $bottom $cx [expr {$ring - 2.37}]

        set xo [expr {$cx - $cap_lead}]
        draw_rect metal6 [expr {$xo - 2.0}] [expr {$ring - 4.37}] [expr {$xo + 2.0}] [expr {$cy - $plate_half + 1.6}]
        draw_stack [expr {$xo - 1.2}] [expr {$ring - 3.87}] [expr {$xo + 1.2}] [expr {$ring - 1.37}] 2 6
        bias_pin 0 $top $xo [expr {$ring - 2.37}]

        bias_via [expr {$cx + $cap_lead}] [expr {$ring + 1.03}]
        bias_pin 0 VSS [expr {$cx + $cap_lead}] [expr {$ring + 1.03}]
        set cx [expr {$cx + $cap_pitch}]
    }
    set column_top [expr {$cy + $ring_half}]

    # ------------------------------------------------------------------------
    # The DAC's place above CC1: its IM, VBP and VDD pads come down on
    # Metal2 lines beside it to channel 0.
    # ------------------------------------------------------------------------

    set dac_y [expr {$column_top + 1.0}]
    set ::bias_dac_origin [list $dac_x $dac_y]
    foreach {net left width} $dac_lines {
        set x  [expr {$dac_x - $left}]
        set yp [expr {$dac_y + [dict get $::dac_ports [dict get $::bias_dac_port_of $net]]}]
        set half [expr {max($width, 0.6) / 2.0}]
        bias_pin 0 $net $x $yp $width
        if {$net eq "VDD"} {
            # the supply line doubled on Metal3 and Metal4 up to the DAC's strip
            lassign [dict get $tracks 0 VDD] yt tw
            draw_rail [expr {$x - $half}] [expr {$yt - $tw / 2.0}] [expr {$x + $half}] [expr {$yp + 1.2}]
            draw_rect metal3 [expr {$x - $half}] [expr {$yp - 1.2}] [expr {$dac_x + 1.0}] [expr {$yp + 1.2}]
            continue
        }
        draw_rect via2 [expr {$x - $half + 0.05}] [expr {$yp - 0.25}] [expr {$x + $half - 0.05}] [expr {$yp + 0.25}]
        draw_rect metal2 [expr {$x - $half}] [expr {$yp - 0.35}] [expr {$x + $half}] [expr {$yp + 0.35}]
        draw_pin $net metal3 [expr {$x - $half}] [expr {$yp - 0.5}] [expr {$dac_x + 1.0}] [expr {$yp + 0.5}]
    }
    set height [expr {max($height, $dac_y + $dac_h + 1.0)}]

    # ------------------------------------------------------------------------
    # PTAT array above CC2
    # ------------------------------------------------------------------------

    set left    [expr {$array_x + $npn_gapx}]
    set bottom  [expr {$column_top + 6.35}]
    set top     [expr {$bottom + $npn_rows * $pitchy}]
    set offsets {VSS 0.7 PA 1.6 PC 2.5 SB 3.4}
    set netof   {A PA B PC S SB D VSS}
    set counter {A 0 B 0 S 0 D 0}
    set names   {A QA B QB S QS D QD}

    for {set row 0} {$row < $npn_rows} {incr row} {
        for {set column 0} {$column < $npn_columns} {incr column} {
            set type [lindex $npn_map $row $column]
            if {$type eq "-"} continue
            set x0 [expr {$left + $column * $pitchx}]
            set y0 [expr {$bottom + $row * $pitchy}]
            set cx [expr {$x0 + $npn_originx}]
            set cy [expr {$y0 + $npn_originy}]
            dict incr counter $type
            box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
            getcell $npn_cell
            identify [dict get $names $type][dict get $counter $type]

            # collector to base, left clear of the emitter
            set net   [dict get $netof $type]
            set right [expr {$x0 + $npn_width + [dict get $offsets $net]}]
            draw_rect metal1 [expr {$cx + 0.6}] [expr {$cy - 2.6}] [expr {$cx + 1.1}] [expr {$cy + 1.25}]
            bias_via [expr {$cx + 0.85}] [expr {$cy - 2.35}]
            draw_rect metal2 [expr {$cx + 0.6}] [expr {$cy - 2.6}] [expr {$right + 0.25}] [expr {$cy - 2.1}]
            bias_via $right [expr {$cy - 2.35}]

            # emitter strap to the gap on the left
            set vss [expr {$x0 - $npn_gapx + [dict get $offsets VSS]}]
            draw_rect metal2 [expr {$vss - 0.25}] [expr {$cy - 0.3}] [expr {$cx - 0.5}] [expr {$cy + 0.3}]
            bias_via $vss $cy
        }
    }

    # gap lines and buses below the array; the lines of the last gap run on
    # below the buses, where the taps drop to channel 0 right of CC2's plate
    set buses {VSS 1.2 PA 2.4 PC 3.6 SB 4.8}
    set first $array_x
    set last  [expr {$left + $npn_columns * $pitchx}]
    set ytap  [expr {$bottom - 5.5}]
    for {set gap 0} {$gap <= $npn_columns} {incr gap} {
        set gx [expr {$array_x + $gap * $pitchx}]
        foreach {net offset} $offsets {
            set x  [expr {$gx + $offset}]
            set yb [expr {$bottom - [dict get $buses $net]}]
            set ylow [expr {$gap == $npn_columns ? $ytap : $yb}]
            draw_rect metal1 [expr {$x - 0.25}] [expr {$ylow - 0.25}] [expr {$x + 0.25}] [expr {$top - 0.5}]
            bias_via $x $yb
            if {$gap == $npn_columns} {
                bias_via $x $ytap 0.3
                bias_pin 0 $net $x $ytap
            }
        }
    }
    foreach {net offset} $buses {
        set yb [expr {$bottom - $offset}]
        draw_rect metal2 [expr {$first}] [expr {$yb - 0.3}] [expr {$last}] [expr {$yb + 0.3}]
    }
    set height [expr {max($height, $top - 0.4)}]
    set height [expr {ceil($height)}]
    set ::bias_height $height
    puts [format "bias: rows end at y %.2f, column at y %.2f, cell height %.2f" \
        $rows_top $top $height]

    # ------------------------------------------------------------------------
    # Tracks, pins and risers
    # ------------------------------------------------------------------------

    # Metal2 pins of one channel must not meet: a pin from above and one
    # from below at the same x would short through the channel.
    set pins [lsort -real -index 2 $::bias_pins]
    for {set i 1} {$i < [llength $pins]} {incr i} {
        lassign [lindex $pins [expr {$i - 1}]] c1 n1 x1 y1 w1
        lassign [lindex $pins $i] c2 n2 x2 y2 w2
        if {$c1 == $c2 && $n1 ne $n2 && $x2 - $x1 < ($w1 + $w2) / 2.0 + 0.21} {
            puts "bias: pins $n1 and $n2 of channel $c1 too close at x $x1 and $x2"
        }
    }

    set extent [dict create]
    foreach pin $::bias_pins {
        lassign $pin channel net x ypin width
        lassign [dict get $tracks $channel $net] yt tw
        set half [expr {$width / 2.0}]
        draw_rect metal2 [expr {$x - $half}] [expr {min($ypin, $yt - $tw / 2.0)}] \
            [expr {$x + $half}] [expr {max($ypin, $yt + $tw / 2.0)}]
        # a via area under 0.2 um holds no cut, so narrow pins get a wider one
        set edge [expr {min(0.05, $half - 0.1)}]
        draw_rect via1 [expr {$x - $half + $edge}] [expr {$yt - $tw / 2.0 + 0.05}] \
            [expr {$x + $half - $edge}] [expr {$yt + $tw / 2.0 - 0.05}]
        dict lappend extent "$channel $net" [expr {$x - $half}] [expr {$x + $half}]
    }
    dict for {net riser} $risers {
        lassign $riser x width
        set half [expr {$width / 2.0}]
        set low  1e9
        set high -1e9
        dict for {channel nets} $tracks {
            if {![dict exists $nets $net]} continue
            lassign [dict get $nets $net] yt tw
            dict lappend extent "$channel $net" [expr {$x - $half}] [expr {$x + $half}]
            draw_rect via1 [expr {$x - $half + 0.05}] [expr {$yt - $tw / 2.0 + 0.05}] \
                [expr {$x + $half - 0.05}] [expr {$yt + $tw / 2.0 - 0.05}]
            set low  [expr {min($low, $yt - $tw / 2.0)}]
            set high [expr {max($high, $yt + $tw / 2.0)}]
        }
        set port [lsearch -exact $top_ports $net]
        if {$port >= 0} {
            set padwidth [lindex $top_ports [expr {$port + 2}]]
            set pad [expr {max($half, 0.3)}]
            set high $height
            draw_rect metal2 [expr {$x - $pad}] [expr {$height - 3.0}] [expr {$x + $pad}] $height
            draw_rect via2 [expr {$x - $pad + 0.1}] [expr {$height - 2.7}] \
                [expr {$x + $pad - 0.1}] [expr {$height - 0.3}]
            draw_pin $net metal3 [expr {$x - $padwidth / 2.0}] [expr {$height - 3.0}] \
                [expr {$x + $padwidth / 2.0}] $height
        }
        draw_rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
    dict for {key span} $extent {
        lassign $key channel net
        lassign [dict get $tracks $channel $net] yt tw
        set span [lsort -real $span]
        draw_rect metal1 [lindex $span 0] [expr {$yt - $tw / 2.0}] [lindex $span end] [expr {$yt + $tw / 2.0}]
    }

    select top cell
    save grulna_bias
}
