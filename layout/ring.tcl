# ============================================================================
# ring.tcl  Ring oscillator, tail mirror array and enable devices
# ============================================================================

proc draw_ring {} {

    # ------------------------------------------------------------------------
    # Drawing helpers
    # ------------------------------------------------------------------------

    set snap {{v} {format %.3f [expr {round($v * 200.0) / 200.0}]}}
    set rect {{snap layer x1 y1 x2 y2} {
        box [apply $snap $x1]um [apply $snap $y1]um [apply $snap $x2]um [apply $snap $y2]um
        paint $layer
    }}
    set via1 {{snap x y} {
        box [apply $snap [expr {$x - 0.13}]]um [apply $snap [expr {$y - 0.13}]]um \
            [apply $snap [expr {$x + 0.13}]]um [apply $snap [expr {$y + 0.13}]]um
        sky130::via1_draw
    }}
    set via2 {{snap x y} {
        box [apply $snap [expr {$x - 0.14}]]um [apply $snap [expr {$y - 0.14}]]um \
            [apply $snap [expr {$x + 0.14}]]um [apply $snap [expr {$y + 0.14}]]um
        sky130::via2_draw
    }}

    # Tap strip: diffusion, licon, li and mcon, with metal1 left to the caller
    set tap {{rect snap diff x1 y1 x2 y2} {
        set contact [expr {$diff eq "psd" ? "psc" : "nsc"}]
        apply $rect $snap $diff $x1 $y1 $x2 $y2
        apply $rect $snap $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] \
            [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        apply $rect $snap li [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] \
            [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
        apply $rect $snap mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] \
            [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }}

    # Kit device cell, generated once and placed by its origin
    set device {{type params} {
        box 0um 0um 0um 0um
        set values [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0} $params]
        magic::gencell sky130::sky130_fd_pr__$type scratch {*}$values
        set cell [instance list celldef scratch]
        select cell scratch
        delete
        return $cell
    }}
    set place {{snap cell name x y} {
        getcell $cell child 0 0 parent [apply $snap $x]um [apply $snap $y]um
        identify $name
        select clear
    }}

    set pin {{snap name layer x1 y1 x2 y2} {
        box [apply $snap $x1]um [apply $snap $y1]um [apply $snap $x2]um [apply $snap $y2]um
        label $name c $layer
        port make
    }}

    # ------------------------------------------------------------------------
    # Delay stage cell
    # ------------------------------------------------------------------------
    # Origin at the lower left; the tail bar is at the bottom, the vdd strap
    # on top and the m3 track band of the parent crosses between the pair
    # and the loads, where the cell leaves m2 stubs ending at y 7.2 and 12.3.

    load donar_osc_ring_stage
    set width  19.2
    set centre 9.6

    set pair_cell  [apply $device nfet_01v8 {w 5 l 0.3 nf 6 topc 1 botc 0}]
    set diode_cell [apply $device pfet_01v8_lvt {w 6 l 0.5 nf 3 topc 0 botc 1}]
    set load_cell  [apply $device pfet_01v8_lvt {w 4.5 l 0.5 nf 2 topc 0 botc 1}]
    load donar_osc_ring_stage

    # Pair, channel 1.6..6.6; nfet origin sits 0.155 above the channel centre
    # because the generator centres its box with the gate pads on top.
    foreach {name side} {MN1 -1 MN2 1} {
        set x [expr {$centre + $side * 2.6}]
        apply $place $snap $pair_cell $name $x 4.255
        for {set k 0} {$k <= 6} {incr k} {
            set xs [expr {$x + ($k - 3) * 0.59}]
            if {$k % 2 == 0} {
                apply $rect $snap m1 [expr {$xs - 0.115}] 1.1 [expr {$xs + 0.115}] 1.6
            } else {
                apply $via1 $snap $xs 5.2
            }
        }
        apply $rect $snap m2 [expr {$x - 1.31}] 5.02 [expr {$x + 1.31}] 5.38
        apply $rect $snap m1 [expr {$x - 1.62}] 6.76 [expr {$x + 1.62}] 7.06

        # Drain stub on the inner drain strip, gate stub on the outer one
        set inner [expr {$x - $side * 1.18}]
        set outer [expr {$x + $side * 1.18}]
        apply $rect $snap m2 [expr {$inner - 0.15}] 5.02 [expr {$inner + 0.15}] 7.2
        apply $via1 $snap $outer 6.91
        apply $rect $snap m2 [expr {$outer - 0.15}] 6.73 [expr {$outer + 0.15}] 7.2
    }
    apply $rect $snap m1 [expr {$centre - 4.6}] 0.3 [expr {$centre + 4.6}] 1.1

    # Loads, channels from 13.0 up; pfet origin 0.18 below the channel centre
    foreach side {-1 1} {
        set diode [expr {$centre + $side * 2.0}]
        set cross [expr {$centre + $side * 5.2}]
        set feed  [expr {$centre + $side * 8.0}]
        set names [expr {$side < 0 ? {MP1 MP3 MP5} : {MP2 MP4 MP6}}]

        # Diode load, three fingers; drains mirrored between the two sides
        apply $place $snap $diode_cell [lindex $names 0] $diode 15.82
        for {set k 0} {$k <= 3} {incr k} {
            set xs [expr {$diode + ($k - 1.5) * 0.79}]
            if {($k % 2 == 0) == ($side < 0)} {
                apply $rect $snap m1 [expr {$xs - 0.115}] 19.0 [expr {$xs + 0.115}] 19.4
            } else {
                apply $via1 $snap $xs 13.6
            }
        }
        apply $rect $snap m1 [expr {$diode - 1.02}] 12.495 [expr {$diode + 1.02}] 12.795

        # Cross-coupled and feed-forward loads, two fingers each
        foreach x [list $cross $feed] name [lrange $names 1 2] {
            apply $place $snap $load_cell $name $x 15.07
            foreach xs [list [expr {$x - 0.79}] [expr {$x + 0.79}]] {
                apply $rect $snap m1 [expr {$xs - 0.115}] 17.5 [expr {$xs + 0.115}] 19.4
            }
            apply $via1 $snap $x 13.6
            apply $rect $snap m1 [expr {$x - 0.625}] 12.495 [expr {$x + 0.625}] 12.795
            apply $via1 $snap $x 12.645
            apply $rect $snap m2 [expr {$x - 0.15}] 12.3 [expr {$x + 0.15}] 12.825
        }

        # Drain bar; the diode stub also lands on the diode gate bar
        set inner [expr {$diode - $side * 1.185}]
        if {$side < 0} {
            apply $rect $snap m2 [expr {$feed - 0.13}] 13.42 [expr {$diode + 1.315}] 13.78
        } else {
            apply $rect $snap m2 [expr {$diode - 1.315}] 13.42 [expr {$feed + 0.13}] 13.78
        }
        apply $via1 $snap $diode 12.645
        apply $rect $snap m2 [expr {$diode - 0.15}] 12.3 [expr {$diode + 0.15}] 13.78
    }

    # Load well, its tap and the vdd strap; the tap stops 0.3 short of the
    # cell sides so abutted stages keep their well enclosure.
    apply $rect $snap nwell 0 12.2 $width 20.9
    apply $tap $rect $snap nsd 0.3 19.6 [expr {$width - 0.3}] 20.2
    apply $rect $snap m1 0 19.4 $width 21.4

    # ------------------------------------------------------------------------
    # Ring cell
    # ------------------------------------------------------------------------

    set tail_cell   [apply $device nfet_01v8 {w 8 l 1 nf 34 topc 1 botc 0}]
    set switch_cell [apply $device nfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0}]
    set inv_n_cell  [apply $device nfet_01v8 {w 0.5 l 0.15 nf 1 topc 1 botc 0}]
    set inv_p_cell  [apply $device pfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1}]
    load donar_osc_ring

    # Stages
    set base 25.0
    for {set i 0} {$i < 3} {incr i} {
        apply $place $snap donar_osc_ring_stage stage_$i [expr {$i * $width}] $base
    }

    # Track band: every ring node reaches all three stages, so each gets one
    # full-length m3 track and the six nodes carry equal wire. Tracks are in
    # phase order, 60 degrees apart, so no neighbours swing in antiphase.
    set nets   {on0 on1 outn op0 op1 outp}
    set stages {
        {on0  op0  outn outp on1  op1}
        {on1  op1  op0  on0  outn outp}
        {outn outp op1  on1  op0  on0}
    }
    foreach net $nets {
        set track($net) [expr {$base + 7.8 + 0.8 * [lsearch $nets $net]}]
        set right [expr {$net in {outn outp} ? 64.0 : 56.3}]
        apply $rect $snap m3 1.3 [expr {$track($net) - 0.2}] $right [expr {$track($net) + 0.2}]
    }
    set load_stubs {-2.0 dn -5.2 a -8.0 c 2.0 dp 5.2 b 8.0 d}
    set pair_stubs {-1.42 dn -3.78 a 1.42 dp 3.78 b}
    for {set i 0} {$i < 3} {incr i} {
        set centre_i [expr {$i * $width + $centre}]
        foreach role {dn dp a b c d} net [lindex $stages $i] {
            set role_net($role) $net
        }
        foreach {dx role} $load_stubs {
            set x [expr {$centre_i + $dx}]
            set y $track($role_net($role))
            apply $rect $snap m2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$base + 12.3}]
            apply $via2 $snap $x $y
        }
        foreach {dx role} $pair_stubs {
            set x [expr {$centre_i + $dx}]
            set y $track($role_net($role))
            apply $rect $snap m2 [expr {$x - 0.15}] [expr {$base + 7.2}] [expr {$x + 0.15}] [expr {$y + 0.19}]
            apply $via2 $snap $x $y
        }
    }

    # Tail array: two rows of one 34-finger device, a dummy finger at each
    # end and four 8-finger units between, MM and MT_0..2 placed about the
    # array centre in both axes.
    set array_x 28.8
    set rows {
        {6.755  2.6  2.0  {tail2 vtail tail1 tail0}}
        {17.755 13.6 13.0 {tail0 tail1 vtail tail2}}
    }
    set bar_offset {tail0 1.4 tail1 2.8 tail2 4.2 vtail 5.6}
    set strip_x {{array_x k} {expr {$array_x + ($k - 17) * 1.29}}}
    set finger_x {{array_x f} {expr {$array_x + ($f - 16.5) * 1.29}}}
    foreach row $rows {
        lassign $row origin bottom strap units
        set top [expr {$bottom + 8.0}]
        apply $place $snap $tail_cell tail_row_[expr {$origin < 10 ? "b" : "a"}] $array_x $origin
        foreach {net offset} $bar_offset {
            set y [expr {$bottom + $offset}]
            set bar($net,$bottom) $y
            apply $rect $snap m2 8.9 [expr {$y - 0.25}] 49.1 [expr {$y + 0.25}]
        }
        for {set k 0} {$k <= 34} {incr k} {
            set xs [apply $strip_x $array_x $k]
            if {$k % 2 == 1 || $k == 0 || $k == 34} {
                apply $rect $snap m1 [expr {$xs - 0.115}] $strap [expr {$xs + 0.115}] $bottom
            } else {
                set net [lindex $units [expr {($k - 1) / 8}]]
                apply $via1 $snap $xs $bar($net,$bottom)
            }
        }

        # Gate bar over fingers 1..32, dummy gates tied to their outer strip
        set gate_y [expr {$top + 0.16}]
        apply $rect $snap m1 [expr {[apply $finger_x $array_x 1] - 0.48}] $gate_y \
            [expr {[apply $finger_x $array_x 32] + 0.48}] [expr {$gate_y + 0.3}]
        foreach {k f} {0 0 34 33} {
            set xs [apply $strip_x $array_x $k]
            set xf [apply $finger_x $array_x $f]
            apply $rect $snap m1 [expr {min($xs, $xf) - 0.115}] [expr {$top - 0.2}] \
                [expr {max($xs, $xf) + 0.115}] [expr {$gate_y + 0.23}]
        }
        set gate($bottom) [expr {$gate_y + 0.15}]
    }

    # Tail lines from each stage's tail bar down to its units, on odd
    # (source) strip positions so no via2 lands on a drain via1.
    set tail_x {10.74 28.8 46.86}
    for {set i 0} {$i < 3} {incr i} {
        set x [lindex $tail_x $i]
        apply $via1 $snap $x [expr {$base + 0.7}]
        apply $rect $snap m2 [expr {$x - 0.15}] 24.71 [expr {$x + 0.15}] [expr {$base + 0.88}]
        apply $via2 $snap $x 24.9
        apply $rect $snap m3 [expr {$x - 0.2}] [expr {$bar(tail$i,2.6) - 0.165}] [expr {$x + 0.2}] 25.065
        apply $via2 $snap $x $bar(tail$i,2.6)
        apply $via2 $snap $x $bar(tail$i,13.6)
    }

    # vtail spine over finger 32, down to the bottom pin and over to MEN_T
    set spine [apply $finger_x $array_x 32]
    apply $rect $snap m3 [expr {$spine - 0.2}] 0 [expr {$spine + 0.2}] 23.1
    foreach bottom {2.6 13.6} {
        apply $via2 $snap $spine $bar(vtail,$bottom)
        apply $via1 $snap $spine $gate($bottom)
        apply $via2 $snap $spine $gate($bottom)
    }
    apply $rect $snap m3 [expr {$spine - 0.2}] 22.7 54.42 23.1

    # Enable devices: MEN_T beside the array, the inverter right of the stages
    set en_x  58.4
    set enb_x 60.6
    apply $place $snap $switch_cell MEN_T 54.0 17.655
    apply $rect $snap m1 53.665 13.0 53.895 17.0
    apply $via1 $snap 54.22 17.5
    apply $rect $snap m2 54.07 17.32 54.37 22.9
    apply $via2 $snap 54.22 22.9
    apply $rect $snap m1 53.855 18.16 [expr {$enb_x + 0.18}] 18.46
    apply $via1 $snap $enb_x 18.31

    apply $place $snap $inv_n_cell MEI_N 59.5 29.405
    apply $rect $snap m1 59.165 24.6 59.395 29.0
    apply $rect $snap m1 59.605 29.12 $enb_x 29.38
    apply $via1 $snap $enb_x 29.25
    apply $rect $snap m1 [expr {$en_x - 0.18}] 29.66 59.645 29.96
    apply $via1 $snap $en_x 29.81

    apply $place $snap $inv_p_cell MEI_P 59.5 40.32
    apply $rect $snap m1 59.165 41.0 59.395 44.4
    apply $rect $snap m1 59.605 40.37 $enb_x 40.63
    apply $via1 $snap $enb_x 40.5
    apply $rect $snap m1 [expr {$en_x - 0.18}] 39.495 59.645 39.795
    apply $via1 $snap $en_x 39.645

    apply $rect $snap m2 [expr {$en_x - 0.15}] 0 [expr {$en_x + 0.15}] 39.825
    apply $rect $snap m2 [expr {$enb_x - 0.15}] 0 [expr {$enb_x + 0.15}] 40.68

    # Well, tap and vdd strap carried on over the inverter
    apply $rect $snap nwell 57.6 37.2 61.5 45.9
    apply $tap $rect $snap nsd 57.9 44.6 61.2 45.2
    apply $rect $snap m1 57.6 44.4 62.8 46.4

    # vdd drop on m2 to the bottom edge, over the guard ring's right side
    foreach x {61.45 61.95 62.45} {
        foreach y {44.7 45.2 45.7 46.1} {
            apply $via1 $snap $x $y
        }
    }
    apply $rect $snap m2 61.2 0 64.0 46.4

    # ------------------------------------------------------------------------
    # Guard ring and vss straps
    # ------------------------------------------------------------------------
    # The bottom strap is the ring's lower side; the middle straps tap the
    # array rows and the pair.

    foreach {x1 y1 x2 y2} {-2 0 -1 48  63 0 64 48  -2 47 64 48} {
        apply $rect $snap m1 $x1 $y1 $x2 $y2
        apply $tap $rect $snap psd [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] \
            [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    foreach {y1 y2} {0 2  11.6 13.0  23.4 24.6} {
        apply $rect $snap m1 -2 $y1 64 $y2
        apply $tap $rect $snap psd -1.8 [expr {$y1 + 0.2}] 63.8 [expr {$y2 - 0.2}]
    }

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    apply $pin $snap vdd   metal2 61.2 0 64.0 0.4
    apply $pin $snap vss   metal1 -2 0 64 2
    apply $pin $snap vtail metal3 [expr {$spine - 0.2}] 0 [expr {$spine + 0.2}] 0.4
    apply $pin $snap en    metal2 [expr {$en_x - 0.15}] 0 [expr {$en_x + 0.15}] 0.4
    apply $pin $snap enb   metal2 [expr {$enb_x - 0.15}] 0 [expr {$enb_x + 0.15}] 0.4
    apply $pin $snap outn  metal3 63.6 [expr {$track(outn) - 0.2}] 64 [expr {$track(outn) + 0.2}]
    apply $pin $snap outp  metal3 63.6 [expr {$track(outp) - 0.2}] 64 [expr {$track(outp) + 0.2}]
}
