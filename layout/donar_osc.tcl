# ============================================================================
# donar_osc.tcl  Oscillator core layout: ring, band DAC, V2I and top
# ============================================================================

# ============================================================================
# Ring oscillator, tail mirror array and enable devices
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

# ============================================================================
# Band DAC array, cascodes and steering
# ============================================================================

proc draw_dac {} {

    # ---- drawing helpers ----------------------------------------------
    # All coordinates are microns, snapped to the 5 nm grid.
    set snap {{v} {format %.3fum [expr {round($v * 200.0) / 200.0}]}}
    set rect {{layer x0 y0 x1 y1} {
        upvar 1 snap snap
        box [apply $snap [expr {min($x0, $x1)}]] [apply $snap [expr {min($y0, $y1)}]] \
            [apply $snap [expr {max($x0, $x1)}]] [apply $snap [expr {max($y0, $y1)}]]
        paint $layer
    }}
    set via1 {{x y} {
        upvar 1 rect rect snap snap
        apply $rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        apply $rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        apply $rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}
    set via2 {{x y} {
        upvar 1 rect rect snap snap
        apply $rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        apply $rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        apply $rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }}
    set pin {{name layer x0 y0 x1 y1} {
        upvar 1 rect rect snap snap
        apply $rect $layer $x0 $y0 $x1 $y1
        box [apply $snap $x0] [apply $snap $y0] [apply $snap $x1] [apply $snap $y1]
        label $name c $layer
        port make
    }}

    # Tap strip with contacts, local interconnect and metal1 on top.
    set tap {{kind x0 y0 x1 y1} {
        upvar 1 rect rect snap snap
        set w [expr {$x1 - $x0}]
        set h [expr {$y1 - $y0}]
        apply $rect ${kind}subdiff $x0 $y0 $x1 $y1
        if {$w > $h} {
            set cy [expr {($y0 + $y1) / 2.0}]
            apply $rect ${kind}subdiffcont [expr {$x0 + 0.2}] [expr {$cy - 0.085}] [expr {$x1 - 0.2}] [expr {$cy + 0.085}]
            apply $rect locali   [expr {$x0 + 0.1}] [expr {$cy - 0.17}] [expr {$x1 - 0.1}] [expr {$cy + 0.17}]
            apply $rect viali    [expr {$x0 + 0.2}] [expr {$cy - 0.085}] [expr {$x1 - 0.2}] [expr {$cy + 0.085}]
        } else {
            set cx [expr {($x0 + $x1) / 2.0}]
            apply $rect ${kind}subdiffcont [expr {$cx - 0.085}] [expr {$y0 + 0.2}] [expr {$cx + 0.085}] [expr {$y1 - 0.2}]
            apply $rect locali   [expr {$cx - 0.17}] [expr {$y0 + 0.1}] [expr {$cx + 0.17}] [expr {$y1 - 0.1}]
            apply $rect viali    [expr {$cx - 0.085}] [expr {$y0 + 0.2}] [expr {$cx + 0.085}] [expr {$y1 - 0.2}]
        }
        apply $rect metal1 $x0 $y0 $x1 $y1
    }}

    # Device cells from the kit generator, one finger each, measured once.
    # A finger's left contact strip is called its lower terminal and its
    # right one its upper terminal; the two are swapped freely by netgen.
    set geometry [dict create]
    set measure {{type w l} {
        upvar 1 geometry geometry
        set key $type/$w/$l
        if {![dict exists $geometry $key]} {
            set p [sky130::sky130_fd_pr__${type}_defaults]
            dict set p w $w
            dict set p l $l
            dict set p nf 1
            dict set p guard 0
            dict set p topc 1
            dict set p botc 0
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$p]
            load $cell
            select top cell
            set bb [box values]
            select clear
            select area [expr {$type eq "pfet_01v8" ? "pdiff" : "ndiff"}]
            set db [select bbox]
            select clear
            select area metal1
            set mb [select bbox]
            select clear
            load donar_osc_dac
            set s 0.005
            dict set geometry $key [dict create cell $cell \
                bx [expr {[lindex $bb 0] * $s}] by [expr {[lindex $bb 1] * $s}] \
                dx0 [expr {[lindex $db 0] * $s}] dy0 [expr {[lindex $db 1] * $s}] \
                dx1 [expr {[lindex $db 2] * $s}] top [expr {[lindex $mb 3] * $s}]]
        }
        return [dict get $geometry $key]
    }}
    set device {{type w l x y name} {
        upvar 1 geometry geometry snap snap measure measure
        set g [apply $measure $type $w $l]
        box [apply $snap [expr {$x + [dict get $g bx]}]] [apply $snap [expr {$y + [dict get $g by]}]] \
            [apply $snap [expr {$x + [dict get $g bx]}]] [apply $snap [expr {$y + [dict get $g by]}]]
        getcell [dict get $g cell]
        identify $name
        return [dict create \
            lo   [expr {$x + [dict get $g dx0] + 0.145}] \
            up   [expr {$x + [dict get $g dx1] - 0.145}] \
            gx   $x \
            bot  [expr {$y + [dict get $g dy0]}] \
            gy   [expr {$y + [dict get $g top] - 0.115}]]
    }}

    # Peripheral device: fingers side by side, gate pads along one line at
    # top, lower strips down to a metal1 bar, upper strips to a metal2 bar.
    set fingers {{type w l nf x0 top lowbar upbar name} {
        upvar 1 device device geometry geometry measure measure snap snap rect rect via1 via1
        set g [apply $measure $type $w $l]
        set half [expr {([dict get $g dx1] - [dict get $g dx0]) / 2.0}]
        set pitch [expr {2 * $half + 0.35}]
        set y [expr {$top - [dict get $g top]}]
        set placed {}
        for {set i 0} {$i < $nf} {incr i} {
            set x [expr {$x0 + $half + $i * $pitch}]
            lappend placed [apply $device $type $w $l $x $y ${name}_$i]
        }
        set first [lindex $placed 0]
        set last  [lindex $placed end]
        foreach f $placed {
            apply $rect metal1 [expr {[dict get $f lo] - 0.115}] [dict get $f bot] \
                            [expr {[dict get $f lo] + 0.115}] [expr {$lowbar - 0.2}]
            apply $rect metal1 [expr {[dict get $f up] - 0.115}] [dict get $f bot] \
                            [expr {[dict get $f up] + 0.115}] $upbar
            apply $via1 [dict get $f up] $upbar
        }
        apply $rect metal1 [expr {[dict get $first lo] - 0.115}] [expr {$lowbar - 0.2}] \
                        [expr {[dict get $last lo] + 0.115}]  [expr {$lowbar + 0.2}]
        apply $rect metal2 [expr {[dict get $first up] - 0.16}] [expr {$upbar - 0.15}] \
                        [expr {[dict get $last up] + 0.16}]  [expr {$upbar + 0.15}]
        apply $rect metal1 [expr {[dict get $first gx] - 0.16}] [expr {$top - 0.23}] \
                        [expr {[dict get $last gx] + 0.16}]  $top
        return [dict create lo [dict get $first lo] up [dict get $first up] \
                    uplast [dict get $last up] gx [dict get $first gx] \
                    gy [expr {$top - 0.07}] right [expr {$x0 + $nf * $pitch - 0.35}]]
    }}

    # ---- cell -------------------------------------------------------------
    load donar_osc_dac
    select top cell
    select area
    delete
    box 0 0 0 0

    # ---- unit array ---------------------------------------------------------
    # Common-centroid map, top row first: M = MB, B = MD_BASE, digits = MDk.
    set map {
        "5 M 4 5 4 3 5 3 4"
        "5 5 1 5 4 3 M M B"
        "5 5 M 5 B 4 5 5 2"
        "4 4 2 M 5 5 5 B B"
        "5 5 3 4 0 4 3 5 5"
        "B B 5 5 5 M 2 4 4"
        "2 5 5 4 B 5 M 5 5"
        "B M M 3 4 5 1 5 5"
        "4 3 5 3 4 5 4 M 5"
    }
    set pitchx 5.0
    set pitchy 7.2
    set size   11
    set drains {M B 0 1 2 3 4 5}
    set dname  {M MB B MD_BASE 0 MD0 1 MD1 2 MD2 3 MD3 4 MD4 5 MD5}

    # Eight drain tracks below each row, vdac and ibias gate tracks above.
    set trackx0 [expr {$pitchx - 2.6}]
    set collx0  55.5
    set collpitch 0.9
    set collectors [concat $drains vdac ibias]
    set spans [dict create]
    foreach n $collectors {dict set spans $n {}}

    set count [dict create]
    for {set r 0} {$r < $size} {incr r} {
        set y0 [expr {$r * $pitchy}]
        for {set c 0} {$c < $size} {incr c} {
            set x0 [expr {$c * $pitchx}]
            set dummy [expr {$r == 0 || $c == 0 || $r == $size - 1 || $c == $size - 1}]
            if {$dummy} {
                set code D
                set name XDUM_${r}_$c
            } else {
                set code [lindex [lindex $map [expr {$size - 2 - $r}]] [expr {$c - 1}]]
                dict incr count $code
                set name X[dict get $dname $code]_[dict get $count $code]
            }
            set u [apply $device nfet_01v8 1 4 $x0 $y0 $name]  ;# unit of MB and every leg
            set lo [dict get $u lo]
            set up [dict get $u up]
            set bot [dict get $u bot]
            set gy [dict get $u gy]

            # source, and a dummy's drain, down to the vss bus below
            apply $rect metal1 [expr {$lo - 0.115}] $bot [expr {$lo + 0.115}] [expr {$y0 - $pitchy + 2.15}]
            if {$dummy} {
                apply $rect metal1 [expr {$up - 0.115}] $bot [expr {$up + 0.115}] [expr {$y0 - $pitchy + 2.15}]
                apply $rect metal1 [expr {$x0 - 0.15}] $gy [expr {$x0 + 0.15}] [expr {$y0 + 1.65}]
                continue
            }

            # drain onto its own track
            set k [lsearch $drains $code]
            set ty [expr {$y0 - 0.3 - 0.6 * $k}]
            apply $rect metal1 [expr {$up - 0.115}] [expr {$ty - 0.16}] [expr {$up + 0.115}] $bot
            apply $via1 $up $ty

            # gate onto vdac, or ibias for the mirror diode
            if {$code eq "M"} {
                apply $rect metal1 [expr {$x0 - 0.15}] $gy [expr {$x0 + 0.15}] [expr {$gy + 0.76}]
                apply $via1 $x0 [expr {$gy + 0.6}]
            } else {
                apply $via1 $x0 $gy
            }
        }

        # row tracks out to their collectors
        if {$r == 0 || $r == $size - 1} {continue}
        set gy [expr {$y0 + 0.62}]
        foreach n $collectors {
            set i [lsearch $collectors $n]
            set cx [expr {$collx0 + $i * $collpitch}]
            switch -- $n {
                vdac    {set ty $gy}
                ibias   {set ty [expr {$gy + 0.6}]}
                default {set ty [expr {$y0 - 0.3 - 0.6 * [lsearch $drains $n]}]}
            }
            apply $rect metal2 $trackx0 [expr {$ty - 0.15}] $cx [expr {$ty + 0.15}]
            apply $via2 $cx $ty
            dict lappend spans $n $ty
        }
    }

    # vss buses between rows, tapped and tied to the guard ring
    for {set r -1} {$r < $size} {incr r} {
        set y0 [expr {$r * $pitchy}]
        apply $tap p -3.3 [expr {$y0 + 1.65}] [expr {($size - 1) * $pitchx + 3.3}] [expr {$y0 + 2.15}]
    }

    # p+ guard ring to vss
    set gl -3.9
    set gr [expr {($size - 1) * $pitchx + 3.9}]
    set gb [expr {-$pitchy + 0.3}]
    set gt [expr {($size - 1) * $pitchy + 3.5}]
    apply $tap p $gl $gb [expr {$gl + 0.6}] $gt
    apply $tap p [expr {$gr - 0.6}] $gb $gr $gt
    apply $tap p $gl $gb $gr [expr {$gb + 0.6}]
    apply $tap p $gl [expr {$gt - 0.6}] $gr $gt

    # ---- slices -------------------------------------------------------------
    # One slice a leg, aligned with the free metal2 slot under array rows
    # 1 to 8, so each leg's drain reaches its cascode on a straight line.
    set slices {M B 0 1 2 3 4 5}
    # finger width and count, from the schematic
    set cascodes {
        M {5   2}
        B {4   2}
        0 {2   1}
        1 {2   1}
        2 {4   1}
        3 {4   2}
        4 {4   4}
        5 {4   8}
    }
    set switches {
        0 {0.5 1}
        1 {0.5 1}
        2 {1   1}
        3 {1   2}
        4 {2   2}
        5 {2   4}
    }

    # slice columns, left to right
    set xtapcas  65.6
    set xcas     67.0
    set xms      80.0
    set xtapms   84.75
    set xband    85.0
    set xmsd     91.0
    set xjog     96.0
    set xinvn    97.5
    set xvss     99.5
    set nwl      100.6
    set xinvp    101.5
    set xvdd     103.9
    set nwr      106.0
    set sumx     [expr {$xms + 0.145}]
    set vddx     [expr {$xmsd + 0.145}]
    set vcasx    {}
    set enbx     {}
    set slicetop {}

    foreach s $slices {
        set i [lsearch $slices $s]
        # 1.76 puts the lower bar on the free slot 5.24 under the next row
        set ys [expr {1.76 + $i * $pitchy}]
        set lowbar [expr {$ys + 0.2}]
        set upbar  [expr {$ys + 0.85}]
        lassign [dict get $cascodes $s] cw cnf
        set top    [expr {$ys + 1.74 + max(4, $cw)}]
        set bandtrack  [expr {$top - 0.07}]
        set bandbtrack [expr {$top + 0.6}]
        set slicetop [expr {$top + 0.76}]

        # cascode, drain leg on the lower bar
        set casname [expr {$s eq "M" ? "MDCAS_M" : ($s eq "B" ? "MDCAS_B" : "MDCAS$s")}]
        set cas [apply $fingers nfet_01v8 $cw 0.5 $cnf $xcas $top $lowbar $upbar X$casname]
        set vcasx [dict get $cas gx]
        if {$s eq "M"} {set vcasy [dict get $cas gy]}
        apply $via1 [dict get $cas gx] [dict get $cas gy]
        apply $via2 [dict get $cas gx] [dict get $cas gy]

        # leg drain from its collector
        set leg [lsearch $collectors $s]
        set cx [expr {$collx0 + $leg * $collpitch}]
        apply $rect metal2 $cx [expr {$lowbar - 0.15}] [dict get $cas lo] [expr {$lowbar + 0.15}]
        apply $via2 $cx $lowbar
        apply $via1 [dict get $cas lo] $lowbar
        dict lappend spans $s $lowbar

        if {$s eq "M"} {
            # MEN_B and ibias
            set men [apply $fingers nfet_01v8 1 0.15 1 [expr {$xms + 1.5}] $top $lowbar $upbar XMEN_B]
            apply $rect metal2 [dict get $cas uplast] [expr {$upbar - 0.15}] [dict get $men up] [expr {$upbar + 0.15}]
            set ib [expr {$collx0 + [lsearch $collectors ibias] * $collpitch}]
            apply $rect metal2 $ib [expr {$upbar - 0.15}] [dict get $cas up] [expr {$upbar + 0.15}]
            apply $via2 $ib $upbar
            dict lappend spans ibias $upbar
            apply $rect metal1 [dict get $men lo] [expr {$lowbar - 0.2}] $xvss [expr {$lowbar + 0.2}]
            set enbx [dict get $men gx]
            set enby [dict get $men gy]
            apply $via1 $enbx $enby
            apply $via2 $enbx $enby
            continue
        }
        if {$s eq "B"} {
            # MDCAS_B drain straight onto sum
            apply $rect metal2 [dict get $cas uplast] [expr {$upbar - 0.15}] $sumx [expr {$upbar + 0.15}]
            apply $via2 $sumx $upbar
            set sumy $upbar
            continue
        }

        # steering pair on the leg
        lassign [dict get $switches $s] sw snf
        set ms  [apply $fingers nfet_01v8 $sw 0.15 $snf $xms  $top $lowbar $upbar XMS$s]
        set msd [apply $fingers nfet_01v8 $sw 0.15 $snf $xmsd $top $lowbar $upbar XMSD$s]
        apply $rect metal2 [dict get $cas uplast] [expr {$upbar - 0.15}] [dict get $msd uplast] [expr {$upbar + 0.15}]
        apply $via1 $sumx $lowbar
        apply $via2 $sumx $lowbar
        apply $via1 $vddx $lowbar
        apply $via2 $vddx $lowbar

        # inverter making bandb
        set invn [apply $fingers nfet_01v8 0.42 0.15 1 $xinvn $top $lowbar $upbar XMSI_N$s]
        set invp [apply $fingers pfet_01v8 0.84 0.15 1 $xinvp $top $lowbar $upbar XMSI_P$s]
        apply $rect metal2 [expr {$xjog - 0.16}] [expr {$upbar - 0.15}] [dict get $invp up] [expr {$upbar + 0.15}]
        apply $rect metal1 [dict get $invn lo] [expr {$lowbar - 0.2}] $xvss [expr {$lowbar + 0.2}]
        apply $rect metal1 [dict get $invp lo] [expr {$lowbar - 0.2}] $xvdd [expr {$lowbar + 0.2}]

        # band on the lower gate track, bandb on the upper one
        foreach d [list $ms $invn $invp] {apply $via1 [dict get $d gx] $bandtrack}
        apply $rect metal2 [expr {[dict get $ms gx] - 0.16}] [expr {$bandtrack - 0.15}] [expr {[dict get $invp gx] + 0.16}] [expr {$bandtrack + 0.15}]
        set bx [expr {$xband + 0.9 * $s}]
        apply $via2 $bx $bandtrack
        dict set bandy $s $bandtrack
        apply $rect metal1 [expr {[dict get $msd gx] - 0.15}] [expr {$bandtrack - 0.1}] [expr {[dict get $msd gx] + 0.15}] [expr {$bandbtrack + 0.16}]
        apply $via1 [dict get $msd gx] $bandbtrack
        apply $rect metal2 [expr {[dict get $msd gx] - 0.16}] [expr {$bandbtrack - 0.15}] [expr {$xjog + 0.16}] [expr {$bandbtrack + 0.15}]
        apply $rect metal1 [expr {$xjog - 0.15}] $upbar [expr {$xjog + 0.15}] $bandbtrack
        apply $via1 $xjog $upbar
        apply $via1 $xjog $bandbtrack
    }

    # ---- supplies -----------------------------------------------------------
    set bottom -11.1
    set topy   [expr {$gt + 4.0}]
    set left   $gl
    set right  [expr {$nwr + 1.0}]
    apply $rect metal2 $left [expr {$gb - 2.4}] $right [expr {$gb - 1.2}]
    apply $rect metal2 $left $bottom $right [expr {$bottom + 1.2}]
    apply $rect metal2 $left [expr {$gt + 1.0}] $right [expr {$gt + 2.2}]
    apply $rect metal2 $left [expr {$topy - 1.2}] $right $topy
    set vssbot [expr {$gb - 1.8}]
    set vddbot [expr {$bottom + 0.6}]
    set vsstop [expr {$gt + 1.6}]
    set vddtop [expr {$topy - 0.6}]

    # guard ring up and down to the vss straps
    foreach x {-1.0 10.0 25.0 40.0 51.0} {
        apply $rect metal1 [expr {$x - 0.3}] $vssbot [expr {$x + 0.3}] [expr {$gb + 0.3}]
        apply $rect metal1 [expr {$x - 0.3}] [expr {$gt - 0.3}] [expr {$x + 0.3}] $vsstop
        apply $via1 $x $vssbot
        apply $via1 $x $vsstop
    }

    # slice vss lines with their substrate taps
    set tapb [expr {1.76 - 0.6}]
    set tapt [expr {$slicetop + 0.4}]
    foreach x [list $xtapcas $xtapms $xvss] {
        apply $tap p [expr {$x - 0.3}] $tapb [expr {$x + 0.3}] $tapt
        apply $rect metal1 [expr {$x - 0.3}] $vssbot [expr {$x + 0.3}] $vsstop
        apply $via1 $x $vssbot
        apply $via1 $x $vsstop
    }

    # n-well of the inverters, tapped by the vdd line
    apply $rect nwell $nwl $tapb $nwr $tapt
    apply $tap n [expr {$xvdd - 0.4}] [expr {$tapb + 0.3}] [expr {$xvdd + 0.4}] [expr {$tapt - 0.3}]
    apply $rect metal1 [expr {$xvdd - 0.3}] $vddbot [expr {$xvdd + 0.3}] $vddtop
    apply $via1 $xvdd $vddbot
    apply $via1 $xvdd $vddtop

    # vdd line over the dump switches
    apply $rect metal3 [expr {$vddx - 0.2}] $vddbot [expr {$vddx + 0.2}] $vddtop
    apply $via2 $vddx $vddbot
    apply $via2 $vddx $vddtop

    # ---- collectors and vertical lines --------------------------------------
    foreach n $collectors {
        set i [lsearch $collectors $n]
        set cx [expr {$collx0 + $i * $collpitch}]
        set levels [lsort -real [dict get $spans $n]]
        set y0 [lindex $levels 0]
        set y1 [lindex $levels end]
        if {$n eq "vdac"} {set y1 [expr {$topy - 0.2}]}
        if {$n eq "ibias"} {set y0 [expr {$bottom + 0.2}]}
        apply $rect metal3 [expr {$cx - 0.2}] [expr {$y0 - 0.2}] [expr {$cx + 0.2}] [expr {$y1 + 0.2}]
    }
    set vdacx  [expr {$collx0 + [lsearch $collectors vdac] * $collpitch}]
    set ibiasx [expr {$collx0 + [lsearch $collectors ibias] * $collpitch}]

    apply $rect metal3 [expr {$vcasx - 0.2}] [expr {$vcasy - 0.2}] [expr {$vcasx + 0.2}] $topy
    apply $rect metal3 [expr {$sumx - 0.2}] [expr {$sumy - 0.2}] [expr {$sumx + 0.2}] $topy
    apply $rect metal3 [expr {$enbx - 0.2}] [expr {$enby - 0.2}] [expr {$enbx + 0.2}] $topy
    foreach s {0 1 2 3 4 5} {
        set bx [expr {$xband + 0.9 * $s}]
        apply $rect metal3 [expr {$bx - 0.2}] $bottom [expr {$bx + 0.2}] [expr {[dict get $bandy $s] + 0.2}]
    }

    # vss brought through the outer vdd straps to both edges
    set vsspinx [expr {$left + 1.6}]
    apply $rect metal3 [expr {$vsspinx - 0.2}] $vsstop [expr {$vsspinx + 0.2}] $topy
    apply $via2 $vsspinx $vsstop
    apply $rect metal3 [expr {$vsspinx - 0.2}] $bottom [expr {$vsspinx + 0.2}] $vssbot
    apply $via2 $vsspinx $vssbot

    # ---- pins ---------------------------------------------------------------
    apply $pin vss metal3 [expr {$vsspinx - 0.2}] [expr {$topy - 0.6}] [expr {$vsspinx + 0.2}] $topy
    apply $pin vss metal3 [expr {$vsspinx - 0.2}] $bottom [expr {$vsspinx + 0.2}] [expr {$bottom + 0.6}]
    foreach {name x} [list sum $sumx vcas $vcasx vdac $vdacx enb $enbx] {
        apply $pin $name metal3 [expr {$x - 0.2}] [expr {$topy - 0.6}] [expr {$x + 0.2}] $topy
    }
    foreach s {0 1 2 3 4 5} {
        set bx [expr {$xband + 0.9 * $s}]
        apply $pin band$s metal3 [expr {$bx - 0.2}] $bottom [expr {$bx + 0.2}] [expr {$bottom + 0.6}]
    }
    apply $pin ibias metal3 [expr {$ibiasx - 0.2}] $bottom [expr {$ibiasx + 0.2}] [expr {$bottom + 0.6}]
    apply $pin vdd metal2 $left [expr {$topy - 1.2}] [expr {$left + 1.2}] $topy
    apply $pin vss metal2 $left [expr {$gt + 1.0}] [expr {$left + 1.2}] [expr {$gt + 2.2}]
    apply $pin vdd metal2 $left $bottom [expr {$left + 1.2}] [expr {$bottom + 1.2}]
    apply $pin vss metal2 $left [expr {$gb - 2.4}] [expr {$left + 1.2}] [expr {$gb - 1.2}]

    select top cell
    return donar_osc_dac
}

# ============================================================================
# V2I converter, bias mirrors and DAC start-up
# ============================================================================

proc draw_v2i {} {
    # Units are Magic internal units of 5 nm throughout.
    load donar_osc_v2i
    set savedunits [units]
    units internal
    snap internal
    box values 0 0 0 0

    # ---------------------------------------------------------------- helpers
    set rect {{layer x1 y1 x2 y2} {
        box values [expr {round($x1)}] [expr {round($y1)}] [expr {round($x2)}] [expr {round($y2)}]
        paint $layer
    }}
    # via1 pads are taller than wide on a stripe, wider than tall on a gate bar
    set via1 {{x y vertical} {
        upvar rect rect
        if {$vertical} {set hx 26; set hy 32} else {set hx 32; set hy 26}
        apply $rect m1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
        apply $rect m2 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
        apply $rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    }}
    set via2 {{x y} {
        upvar rect rect
        apply $rect m2 [expr {$x-37}] [expr {$y-28}] [expr {$x+37}] [expr {$y+28}]
        apply $rect m3 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
        apply $rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    }}
    # bounding box of one layer inside an area, as a list
    set find {{layer area} {
        select clear
        box values {*}$area
        select area $layer
        set found [select bbox]
        select clear
        return $found
    }}
    # place a kit device with its guard ring's lower left corner at x y
    set place {{name device x y params} {
        box values $x $y $x $y
        magic::gencell sky130::$device $name {*}$params
        select clear
        set def  [instance list celldef $name]
        set ring [cellname list property $def FIXED_BBOX]
        return [list [expr {$x}] [expr {$y}] \
                    [expr {$x + [lindex $ring 2] - [lindex $ring 0]}] \
                    [expr {$y + [lindex $ring 3] - [lindex $ring 1]}]]
    }}

    # ---------------------------------------------------------------- device table
    # name     kind                 W/nf   L     nf   drain  gate   source  reason for the size
    set nrow {
        MV      nfet_01v8_lvt       5      0.5   16   sum    vctrl  vsv    {V2I input, low overdrive}
        MR      nfet_01v8_lvt       5      0.5   16   rep    vmid   vsr    {replica of MV}
        MVE     nfet_01v8           2      0.15  1    vev    en     vss    {enable, small drop}
        MRE     nfet_01v8           2      0.15  1    ver    en     vss    {replica of MVE}
        RES     -                   -      -     -    -      -      -      {RV and RR, 34 um each}
        MCB     nfet_01v8           4      1     2    vbc    vtail  vss    {cascode bias copy of vtail}
        MDV_T   nfet_01v8           4      0.5   2    vcas   vcas   vcm    {vcas divider, upper diode}
        MDV_B   nfet_01v8_lvt       4      1     4    vcm    vcm    vss    {vcas divider, lower diode}
        MDB_N   nfet_01v8           2      0.15  1    vdac   early  ibias  {MDF bypass, n side}
        MDLZ    nfet_01v8           0.42   0.15  1    dly    enb    vss    {delay reset, minimum}
        MDLI1_N nfet_01v8           0.42   0.5   1    early  dly    vss    {slow threshold on dly}
        MDLI2_N nfet_01v8           0.42   0.15  1    late   early  vss    {minimum inverter}
    }
    set pupper {
        MPS     pfet_01v8_lvt       3      0.75  5    sum    sum    vdd    {sum diode, mirror unit}
        MPO     pfet_01v8_lvt       3      0.75  22   vtail  sum    vdd    {tail copy of MPS}
        MPI     pfet_01v8_lvt       3      0.75  9    ic     sum    vdd    {iref copy of MPS}
        MPR     pfet_01v8_lvt       5      1     2    rep    rep    vdd    {replica diode}
        MPR2    pfet_01v8_lvt       5      1     2    sum    rep    vdd    {replica copy into sum}
        MDV_P   pfet_01v8_lvt       5      1     2    vcas   rep    vdd    {replica copy into divider}
        MEP_S   pfet_01v8           1      0.15  1    sum    en     vdd    {holds sum high when off}
    }
    set plower {
        MDLI2_P pfet_01v8           0.84   0.15  1    late   early  vdd    {minimum inverter}
        MDLI1_P pfet_01v8           0.84   0.5   1    early  dly    vdd    {slow threshold on dly}
        MDB_P   pfet_01v8_lvt       4      0.35  1    vdac   late   ibias  {MDF bypass, charge-matched}
        MPB2    pfet_01v8_lvt       5      0.5   2    vbc    vbc    casn   {cascode bias level shift}
        MDLR    pfet_01v8_lvt       0.42   6     1    dly    vss    en     {delay resistor}
        MPB1    pfet_01v8_lvt       3      0.75  5    casn   casn   vdd    {cascode bias diode}
        MDF     pfet_01v8_lvt       0.42   10    1    vdac   vss    ibias  {filter resistor, 2.6 MOhm}
        MPC     pfet_01v8_lvt       5      0.5   16   iref   vbc    ic     {iref cascode, low drop}
        MDLC    pfet_01v8_lvt       12     12    1    vdd    dly    vdd    {delay capacitor, ~200 ns}
    }
    # channel tracks, bottom to top
    # The start-up delay's swinging nets sit three quiet bias tracks away from
    # the DAC gate line and ibias, which they would kick at release.
    set tracks {vss vctrl vmid vsv vsr vev ver en enb vcm vcas vdac ibias vbc casn ic
                early late dly iref rep sum vtail}

    # ---------------------------------------------------------------- nmos row
    # Guard rings sit on the vss strap, so their lower sides are all at y = 1 um.
    set ringy  200
    set gap    400
    set x      400
    set devices {}
    foreach {name kind w l nf drain gate source reason} $nrow {
        if {$name eq "RES"} {
            # RV and RR as four 8.5 um segments each, V R V R V R V R between two dummies
            set ring [apply $place RES sky130_fd_pr__res_high_po_0p35 $x $ringy \
                          {w 0.35 l 8.5 nx 10 guard 1 viagb 100}]
            set resring $ring
        } else {
            set ring [apply $place $name sky130_fd_pr__$kind $x $ringy \
                          [list w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100]]
            lappend devices $name n $ring $nf $drain $gate $source
        }
        set x [expr {[lindex $ring 2] + $gap}]
    }
    set nright $x
    set ntop 0
    foreach {name side ring nf drain gate source} $devices {
        set ntop [expr {max($ntop, [lindex $ring 3])}]
    }
    set ntop [expr {max($ntop, [lindex $resring 3])}]

    # ---------------------------------------------------------------- channel
    set pitch 160
    set ybase [expr {$ntop + 400}]
    set index 0
    foreach net $tracks {
        set ytrack($net) [expr {$ybase + $index * $pitch}]
        incr index
    }
    set chantop [expr {$ybase + ($index - 1) * $pitch}]

    # ---------------------------------------------------------------- pmos rows
    # Both rows are drawn low first, 30 um apart because two identical generated
    # cells may not share a spot, and are then lifted. The upper row's guard rings
    # end 1 um under the cell top on the vdd strap, the lower row's on a vdd rail
    # of their own, 2 um under the upper row.
    set pright 400
    foreach row {upper lower} start {0 -6000} {
        set x 400
        set placed($row) {}
        set tall($row) 0
        foreach {name kind w l nf drain gate source reason} [set p$row] {
            set ring [apply $place $name sky130_fd_pr__$kind $x $start \
                          [list w $w l $l nf $nf guard 1 topc 0 botc 1 viagt 100]]
            lappend placed($row) $name $ring $nf $drain $gate $source
            set tall($row) [expr {max($tall($row), [lindex $ring 3] - $start)}]
            set x [expr {[lindex $ring 2] + $gap}]
        }
        set pright [expr {max($pright, $x)}]
        set rowright($row) $x
    }
    set ytop [expr {$chantop + 400 + $tall(lower) + 400 + $tall(upper) + 200}]
    set ringtop(upper) [expr {$ytop - 200}]
    set ringtop(lower) [expr {$ytop - 200 - $tall(upper) - 400}]
    foreach row {upper lower} {
        foreach {name ring nf drain gate source} $placed($row) {
            set lift [expr {$ringtop($row) - [lindex $ring 3]}]
            select clear
            select cell $name
            move n $lift
            select clear
            lset ring 1 [expr {[lindex $ring 1] + $lift}]
            lset ring 3 [expr {[lindex $ring 3] + $lift}]
            lappend devices $name p $ring $nf $drain $gate $source
        }
    }
    set width [expr {max($nright, $pright)}]

    # ---------------------------------------------------------------- supplies
    apply $rect m1 0 0 $width 240
    apply $rect m1 0 [expr {$ytop - 240}] $width $ytop
    # lower pmos rail, fed from the top strap down the left edge
    apply $rect m1 80 [expr {$ringtop(lower) - 40}] $rowright(lower) [expr {$ringtop(lower) + 200}]
    apply $rect m1 80 [expr {$ringtop(lower) - 40}] 280 $ytop
    # one n-well over both pmos rows
    set wellx1 $width; set wellx2 0; set welly1 $ytop
    foreach {name side ring nf drain gate source} $devices {
        if {$side ne "p"} continue
        set wellx1 [expr {min($wellx1, [lindex $ring 0] - 53)}]
        set wellx2 [expr {max($wellx2, [lindex $ring 2] + 53)}]
        set welly1 [expr {min($welly1, [lindex $ring 1] - 53)}]
    }
    apply $rect nwell $wellx1 $welly1 $wellx2 [expr {$ytop - 147}]

    # ---------------------------------------------------------------- vertical tracks
    set used {}
    # first free column from x1 up, or from x2 down
    set alloc {{x1 x2 {direction up}} {
        upvar used used
        set xs {}
        for {set x [expr {int($x1)}]} {$x <= $x2} {incr x 10} {lappend xs $x}
        if {$direction eq "down"} {set xs [lreverse $xs]}
        foreach x $xs {
            set free 1
            foreach u $used {
                if {abs($x - $u) < 160} {set free 0; break}
            }
            if {$free} {lappend used $x; return $x}
        }
        error "no free metal3 column between $x1 and $x2 (taken [lsort -integer [lmap u $used {expr {abs($u - $x1) < 400 ? $u : [continue]}}]])"
    }}
    array set span {}
    # metal3 from a terminal at x y down or up to its channel track
    set drop {{x y net} {
        upvar span span ytrack ytrack rect rect via2 via2
        apply $via2 $x $y
        apply $via2 $x $ytrack($net)
        apply $rect m3 [expr {$x-30}] [expr {min($y, $ytrack($net))}] \
                       [expr {$x+30}] [expr {max($y, $ytrack($net))}]
        lappend span($net) $x
    }}

    # ---------------------------------------------------------------- resistor array
    set ends [apply $find xpolycontact $resring]
    lassign $ends ex1 ey1 ex2 ey2
    set rstep [expr {($ex2 - $ex1 - 70) / 9}]
    for {set i 0} {$i < 10} {incr i} {set col($i) [expr {$ex1 + 35 + $i * $rstep}]}
    # heights on the end pads: a and b are the two link levels, t the terminal level
    set top(a) [expr {$ey2 - 80}];  set top(b) [expr {$ey2 - 350}];  set top(t) [expr {$ey2 - 215}]
    set bot(a) [expr {$ey1 + 80}];  set bot(b) [expr {$ey1 + 350}]
    set links {
        bot a 1 3   top a 3 5   bot a 5 7
        bot b 2 4   top b 4 6   bot b 6 8
    }
    foreach {end level from to} $links {
        set y [expr {$end eq "top" ? $top($level) : $bot($level)}]
        apply $via1 $col($from) $y 1
        apply $via1 $col($to) $y 1
        apply $rect m2 [expr {$col($from) - 26}] [expr {$y - 30}] [expr {$col($to) + 26}] [expr {$y + 30}]
    }
    foreach {column net} {1 vsv 7 vev 2 vsr 8 ver} {
        apply $via1 $col($column) $top(t) 1
        apply $alloc $col($column) $col($column)
        apply $drop $col($column) $top(t) $net
    }
    # dummies shorted to vss along their whole length
    foreach column {0 9} {
        apply $rect m1 [expr {$col($column) - 25}] [lindex $resring 1] \
                       [expr {$col($column) + 25}] [expr {$ey2 - 6}]
    }

    # ---------------------------------------------------------------- mos wiring
    # narrow devices choose their metal3 columns first
    set records {}
    foreach {name side ring nf drain gate source} $devices {
        lappend records [list [expr {[lindex $ring 2] - [lindex $ring 0]}] $name $side $ring $nf $drain $gate $source]
    }
    foreach record [lsort -integer -index 0 $records] {
        lassign $record size name side ring nf drain gate source
        set kind [expr {$side eq "n" ? "ndiff" : "pdiff"}]
        set diff [apply $find $kind $ring]
        set poly [apply $find polycont $ring]
        lassign $diff dx1 dy1 dx2 dy2
        set step [expr {($dx2 - $dx1 - 58) / $nf}]
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} {lappend stripes [expr {$dx1 + 29 + $i * $step}]}

        # gate bar over every poly contact, across the whole device
        lassign $poly px1 py1 px2 py2
        set gy [expr {($py1 + $py2) / 2}]
        apply $rect m1 [expr {min($dx1, $px1 - 12)}] [expr {$py1 - 6}] \
                       [expr {max($dx2, $px2 + 12)}] [expr {$py2 + 6}]
        set gate1 [expr {min($dx1, $px1) + 40}]
        set gate2 [expr {max($dx2, $px2) - 40}]
        set gx [apply $alloc $gate1 $gate2]
        apply $via1 $gx $gy 0
        if {$gate ne $drain} {apply $drop $gx $gy $gate}

        # drains on even stripes, sources on odd ones
        foreach parity {0 1} net [list $drain $source] {
            set mine {}
            foreach sx $stripes {
                if {[lsearch $stripes $sx] % 2 == $parity} {lappend mine $sx}
            }
            if {$net in {vss vdd}} {
                # supply stripes run straight into the guard ring's metal side
                foreach sx $mine {
                    if {$side eq "n"} {
                        apply $rect m1 [expr {$sx-23}] [lindex $ring 1] [expr {$sx+23}] $dy1
                    } else {
                        apply $rect m1 [expr {$sx-23}] $dy2 [expr {$sx+23}] [lindex $ring 3]
                    }
                }
                continue
            }
            # the drain bar lies next to the gate bar, so a diode strap crosses no other bar
            if {$dy2 - $dy1 >= 200} {
                set near [expr {($parity == 0) == ($side eq "n")}]
                set by [expr {$near ? $dy2 - 60 : $dy1 + 60}]
            } else {
                set by [expr {($dy1 + $dy2) / 2}]
            }
            foreach sx $mine {apply $via1 $sx $by 1}
            set bx1 [lindex $stripes 0]
            set bx2 [lindex $stripes end]
            # A single finger's terminals leave sideways, the drain up to 0.9 um left and
            # the source up to 1.7 um right, so facing bars of two neighbours never meet.
            # A long source bar may also run back over the gate towards the drain.
            set ax1 $bx1
            set ax2 $bx2
            if {$nf == 1} {
                set bx1 [lindex $mine 0]
                set bx2 $bx1
                if {$parity == 0} {set ax1 [expr {$bx1 - 180}]; set ax2 $bx1} else {set ax1 [expr {min($bx1, [lindex $stripes 0] + 120)}]; set ax2 [expr {$bx1 + 340}]}
            }
            if {$parity == 0 && $gate eq $drain} {
                # diode: the gate column also carries the drain
                apply $rect m2 [expr {$gx - 37}] [expr {min($by, $gy)}] [expr {$gx + 37}] [expr {max($by, $gy)}]
                set tx $gx
            } elseif {$nf == 1 && $parity == 0} {
                set tx [apply $alloc $ax1 $ax2 down]
            } else {
                set tx [apply $alloc $ax1 $ax2]
            }
            set bx1 [expr {min($bx1, $tx)}]
            set bx2 [expr {max($bx2, $tx)}]
            apply $rect m2 [expr {$bx1 - 26}] [expr {$by - 32}] [expr {$bx2 + 26}] [expr {$by + 32}]
            apply $drop $tx $by $net
        }
    }

    # ---------------------------------------------------------------- channel tracks and pins
    set left  {sum vcas vdac ibias enb}
    set right {vctrl vmid iref}
    set up    {vtail en vss}
    # top pins 3 um apart from the middle of the cell
    set start [expr {$width / 2}]
    foreach net $up {
        set x [apply $alloc $start $width]
        set start [expr {$x + 600}]
        apply $via2 $x $ytrack($net)
        apply $rect m3 [expr {$x-30}] $ytrack($net) [expr {$x+30}] $ytop
        apply $rect m3 [expr {$x-50}] [expr {$ytop-200}] [expr {$x+50}] $ytop
        lappend span($net) $x
        set pin($net) [list m3 [expr {$x-50}] [expr {$ytop-200}] [expr {$x+50}] $ytop]
    }
    # vss track to the bottom strap, between MR and the enables
    set x [apply $alloc 200 $width]
    apply $via1 $x 120 0
    apply $via2 $x 120
    apply $rect m3 [expr {$x-30}] 120 [expr {$x+30}] $ytrack(vss)
    apply $via2 $x $ytrack(vss)
    lappend span(vss) $x
    foreach net $tracks {
        set xs $span($net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 37}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 37}]
        if {$net in $left}  {set x1 0}
        if {$net in $right} {set x2 $width}
        apply $rect m2 $x1 [expr {$ytrack($net) - 30}] $x2 [expr {$ytrack($net) + 30}]
        # edge pins widen to 0.5 um over their last 2 um
        if {$net in $left} {
            set pin($net) [list m2 0 [expr {$ytrack($net) - 50}] 400 [expr {$ytrack($net) + 50}]]
        }
        if {$net in $right} {
            set pin($net) [list m2 [expr {$width - 400}] [expr {$ytrack($net) - 50}] $width [expr {$ytrack($net) + 50}]]
        }
        if {[info exists pin($net)] && $net ni $up} {apply $rect {*}$pin($net)}
    }
    # vdd pin on a metal2 patch over the top strap
    set x [expr {$width - 600}]
    for {set i 0} {$i < 3} {incr i} {apply $via1 [expr {$x + 100 * $i}] [expr {$ytop - 120}] 0}
    apply $rect m2 [expr {$x - 60}] [expr {$ytop - 200}] [expr {$x + 260}] $ytop
    set pin(vdd) [list m2 [expr {$x - 60}] [expr {$ytop - 200}] [expr {$x + 260}] $ytop]

    # ---------------------------------------------------------------- port labels
    set order {sum vcas vdac ibias enb vtail en vdd vss vctrl vmid iref}
    set index 1
    foreach net $order {
        lassign $pin($net) layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c $layer
        port make $index
        incr index
    }
    box values 0 0 $width $ytop
    property FIXED_BBOX "0 0 $width $ytop"
    select clear
    # extraction reads device widths in the current units, so restore them
    units $savedunits
    return [list $width $ytop]
}

# ============================================================================
# Top: floorplan, crossing nets, supplies and ports
# ============================================================================

proc draw_osc {} {

    # ------------------------------------------------------------------------
    # Drawing helpers
    # ------------------------------------------------------------------------

    set snap {{v} {format %.3fum [expr {round($v * 200.0) / 200.0}]}}
    set rect {{snap layer x1 y1 x2 y2} {
        box [apply $snap [expr {min($x1, $x2)}]] [apply $snap [expr {min($y1, $y2)}]] \
            [apply $snap [expr {max($x1, $x2)}]] [apply $snap [expr {max($y1, $y2)}]]
        paint $layer
    }}
    set via1 {{snap x y} {
        box [apply $snap [expr {$x - 0.13}]] [apply $snap [expr {$y - 0.13}]] \
            [apply $snap [expr {$x + 0.13}]] [apply $snap [expr {$y + 0.13}]]
        sky130::via1_draw
    }}
    set via2 {{snap x y} {
        box [apply $snap [expr {$x - 0.14}]] [apply $snap [expr {$y - 0.14}]] \
            [apply $snap [expr {$x + 0.14}]] [apply $snap [expr {$y + 0.14}]]
        sky130::via2_draw
    }}
    set pin {{snap rect name layer x1 y1 x2 y2} {
        apply $rect $snap $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }}

    # ------------------------------------------------------------------------
    # Parts
    # ------------------------------------------------------------------------

    draw_dac
    draw_v2i
    draw_ring
    load donar_osc
    box 0um 0um 0um 0um

    # dac from x 0, v2i past a 6.6 um channel, ring over the v2i beside the
    # dac with a 4 um gap; the ring's vss via at its x 56.0 sits over the
    # v2i's vss pin.
    set dac_x   3.9
    set dac_y   11.1
    set v2i_x   117.5
    set top_v2i 59.01
    set ring_x  [expr {$v2i_x + 59.89 - 56.0}]
    set ring_y  [expr {$top_v2i + 4.0}]
    getcell donar_osc_dac  child 0 0 parent [apply $snap $dac_x] [apply $snap $dac_y]
    identify dac
    getcell donar_osc_v2i  child 0 0 parent [apply $snap $v2i_x] 0um
    identify v2i
    getcell donar_osc_ring child 0 0 parent [apply $snap $ring_x] [apply $snap $ring_y]
    identify ring
    select clear

    # ------------------------------------------------------------------------
    # Ring to v2i, in the 4 um gap above the v2i
    # ------------------------------------------------------------------------

    # vtail: spine down, jog left onto the v2i pin
    set spine [expr {$ring_x + 48.795}]
    set vtail [expr {$v2i_x + 43.94}]
    set jog   [expr {$top_v2i + 2.0}]
    apply $rect $snap m3 [expr {$spine - 0.2}] [expr {$jog - 0.2}] [expr {$spine + 0.2}] $ring_y
    apply $rect $snap m3 [expr {$vtail - 0.25}] [expr {$jog - 0.2}] [expr {$spine + 0.2}] [expr {$jog + 0.2}]
    apply $rect $snap m3 [expr {$vtail - 0.25}] $top_v2i [expr {$vtail + 0.25}] [expr {$jog + 0.2}]

    # en: metal2 from the ring, metal3 down onto the v2i pin
    set en_ring [expr {$ring_x + 58.4}]
    set en_v2i  [expr {$v2i_x + 56.89}]
    set en_y    [expr {$top_v2i + 2.8}]
    apply $rect $snap m2 [expr {$en_ring - 0.15}] [expr {$en_y - 0.15}] [expr {$en_ring + 0.15}] $ring_y
    apply $rect $snap m2 [expr {$en_v2i - 0.2}] [expr {$en_y - 0.15}] [expr {$en_ring + 0.15}] [expr {$en_y + 0.15}]
    apply $via2 $snap $en_v2i $en_y
    apply $rect $snap m3 [expr {$en_v2i - 0.25}] $top_v2i [expr {$en_v2i + 0.25}] [expr {$en_y + 0.19}]

    # vss: from the ring's bottom strap straight down onto the v2i pin
    set vss_x [expr {$v2i_x + 59.89}]
    apply $via1 $snap $vss_x [expr {$ring_y + 1.0}]
    apply $via2 $snap $vss_x [expr {$ring_y + 1.0}]
    apply $rect $snap m3 [expr {$vss_x - 0.25}] $top_v2i [expr {$vss_x + 0.25}] [expr {$ring_y + 1.165}]

    # vdd: the ring's metal2 drop lands on the v2i's top strap
    set drop [expr {$ring_x + 61.2}]
    set strap [expr {$top_v2i - 0.6}]
    apply $rect $snap m2 $drop [expr {$strap - 0.5}] [expr {$drop + 2.8}] $ring_y
    for {set x [expr {$drop + 0.35}]} {$x < $drop + 2.6} {set x [expr {$x + 0.5}]} {
        apply $via1 $snap $x $strap
    }

    # ------------------------------------------------------------------------
    # Channel between dac and v2i
    # ------------------------------------------------------------------------
    # One metal3 column a net; metal2 stubs into the v2i's left pins and
    # metal2 runs over the dac's top and under its bottom. Every crossing
    # is metal2 against metal3.

    set dac_top  90.6
    set column   {sum 112.0 vdac 113.0 vcas 114.0 ibias 115.0 enb 116.0}
    set v2i_pin  {sum 33.59 vdac 25.59 vcas 24.79 ibias 26.39 enb 23.19}
    set dac_pin  {sum 84.045 vdac 66.6 vcas 71.44 enb 85.765}
    set over     {sum 91.6 vcas 92.4 vdac 93.2 enb 94.0}
    foreach {net x} $column {
        set y_pin [dict get $v2i_pin $net]
        apply $via2 $snap $x $y_pin
        apply $rect $snap m2 [expr {$x - 0.2}] [expr {$y_pin - 0.25}] [expr {$v2i_x + 0.4}] [expr {$y_pin + 0.25}]
        if {$net eq "ibias"} continue
        set y_over [dict get $over $net]
        set x_dac  [dict get $dac_pin $net]
        apply $rect $snap m3 [expr {$x - 0.2}] [expr {$y_pin - 0.165}] [expr {$x + 0.2}] [expr {$y_over + 0.165}]
        apply $via2 $snap $x $y_over
        apply $rect $snap m2 [expr {$x_dac - 0.2}] [expr {$y_over - 0.2}] [expr {$x + 0.2}] [expr {$y_over + 0.2}]
        apply $via2 $snap $x_dac $y_over
        apply $rect $snap m3 [expr {$x_dac - 0.2}] $dac_top [expr {$x_dac + 0.2}] [expr {$y_over + 0.165}]
    }

    # enb from the ring, left over the v2i to its column
    set enb_ring [expr {$ring_x + 60.6}]
    set enb_x    [dict get $column enb]
    set enb_y    [expr {$top_v2i + 1.4}]
    apply $rect $snap m2 [expr {$enb_ring - 0.15}] [expr {$enb_y - 0.15}] [expr {$enb_ring + 0.15}] $ring_y
    apply $rect $snap m2 [expr {$enb_x - 0.2}] [expr {$enb_y - 0.15}] [expr {$enb_ring + 0.15}] [expr {$enb_y + 0.15}]
    apply $via2 $snap $enb_x $enb_y

    # ibias from the dac's bottom pin under the dac to its column, and out
    set ibias_dac 67.5
    set ibias_x   [dict get $column ibias]
    apply $rect $snap m3 [expr {$ibias_dac - 0.2}] -4.0 [expr {$ibias_dac + 0.2}] 0
    apply $via2 $snap $ibias_dac -2.0
    apply $rect $snap m2 [expr {$ibias_dac - 0.2}] -2.2 [expr {$ibias_x + 0.2}] -1.8
    apply $via2 $snap $ibias_x -2.0
    apply $rect $snap m3 [expr {$ibias_x - 0.2}] -2.165 [expr {$ibias_x + 0.2}] [expr {[dict get $v2i_pin ibias] + 0.165}]

    # band inputs straight down to the bottom edge
    for {set bit 0} {$bit < 6} {incr bit} {
        set x [expr {88.9 + 0.9 * $bit}]
        apply $rect $snap m3 [expr {$x - 0.2}] -4.0 [expr {$x + 0.2}] 0
    }

    # ------------------------------------------------------------------------
    # Supplies between dac and v2i
    # ------------------------------------------------------------------------

    # vdd: the dac's top strap carried right, then metal3 down to the v2i
    # strap between the channel and the ring
    set vdd_x [expr {$v2i_x + 0.9}]
    apply $rect $snap m2 110.9 89.4 [expr {$vdd_x + 0.4}] 90.6
    apply $via2 $snap $vdd_x 90.0
    apply $rect $snap m3 [expr {$vdd_x - 0.3}] [expr {$strap - 0.165}] [expr {$vdd_x + 0.3}] 90.165
    apply $via2 $snap $vdd_x $strap
    apply $rect $snap m2 [expr {$vdd_x - 0.2}] [expr {$strap - 0.2}] [expr {$vdd_x + 0.8}] [expr {$strap + 0.2}]
    apply $via1 $snap [expr {$vdd_x + 0.6}] $strap

    # vss: the dac's bottom vss strap meets the v2i's bottom strap
    apply $rect $snap m2 110.9 1.8 117.2 3.0
    apply $rect $snap m1 116.4 0 $v2i_x 1.2
    apply $rect $snap m1 116.4 0 117.2 3.0
    apply $via1 $snap 116.8 2.4

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    set right [expr {$v2i_x + 85.08}]
    apply $pin $snap $rect vctrl m2 [expr {$right - 0.4}] 17.34 $right 17.84
    apply $pin $snap $rect vmid  m2 [expr {$right - 0.4}] 18.14 $right 18.64
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set x [expr {88.9 + 0.9 * $bit}]
        apply $pin $snap $rect band$bit m3 [expr {$x - 0.2}] -4.0 [expr {$x + 0.2}] -3.4
    }
    apply $pin $snap $rect ibias m3 [expr {$ibias_dac - 0.2}] -4.0 [expr {$ibias_dac + 0.2}] -3.4
    set label_y [expr {$top_v2i + 0.3}]
    apply $pin $snap $rect en    m3 [expr {$en_v2i - 0.25}] $label_y [expr {$en_v2i + 0.25}] [expr {$label_y + 0.6}]
    set outer [expr {$ring_x + 64.0}]
    apply $pin $snap $rect outp  m3 [expr {$outer - 0.4}] [expr {$ring_y + 36.6}] $outer [expr {$ring_y + 37.0}]
    apply $pin $snap $rect outn  m3 [expr {$outer - 0.4}] [expr {$ring_y + 34.2}] $outer [expr {$ring_y + 34.6}]
    apply $pin $snap $rect iref  m2 [expr {$right - 0.4}] 31.74 $right 32.24
    apply $pin $snap $rect vdd   m2 $drop $label_y [expr {$drop + 2.8}] [expr {$label_y + 0.6}]
    apply $pin $snap $rect vss   m3 [expr {$vss_x - 0.25}] $label_y [expr {$vss_x + 0.25}] [expr {$label_y + 0.6}]
}

# ============================================================================
# Build
# ============================================================================

# Magic reloads a cell saved by an earlier run from the working folder and
# draws over it, and the GDS of such a run lost the high-resistance poly
# marker, so the output folder is emptied of cells first.
set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.ext]

draw_osc
load donar_osc
gds write donar_osc.gds
cellname delete (UNNAMED)
writeall force
quit -noprompt
