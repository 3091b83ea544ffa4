# ============================================================================
# donar_osc.tcl  Oscillator core layout: ring, band DAC, V2I and top
# ============================================================================

# ============================================================================
# Drawing helpers
# ============================================================================
# Coordinates are microns, or 5 nm units in a part begun with scale 0.005,
# and coordinate arguments are expressions read in the caller.

# via pads: half width and height of the lower and the upper metal, half cut
array set pads {
    1,kit   {0.18 0.13 0.13 0.18 0.13}    1,square {0.16 0.16 0.16 0.16 0.13}    1,tall {0.13 0.16 0.13 0.16 0.13}
    2,kit   {0.14 0.19 0.19 0.165 0.14}   2,square {0.2  0.2  0.2  0.2  0.14}    2,tall {0.185 0.14 0.2 0.2 0.14}
    1,wide  {0.16 0.13 0.16 0.13 0.13}
}
proc values {args} {lmap v $args {uplevel 2 [list expr $v]}}
proc um {v} {format %.3fum [expr {round($v * $::scale * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    lassign [values $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {levels x y {style {}}} {
    lassign [values $x $y] x y
    foreach level $levels {
        set pad $::pads($level,[expr {$style eq "" ? $::style : $style}])
        lassign [lmap h $pad {expr {$h / $::scale}}] lx ly ux uy c
        foreach {layer hx hy} [list m$level $lx $ly m[expr {$level + 1}] $ux $uy via$level $c $c] {rect $layer {$x - $hx} {$y - $hy} {$x + $hx} {$y + $hy}}
    }
}

# shape list: a layer and x1 y1 x2 y2, or via1, via2 or via12 and x y
proc shapes {list} {
    while {[llength $list]} {
        set list [lassign $list what]
        if {[regexp {^via(\d+)$} $what - levels]} {
            set list [lassign $list x y]
            uplevel 1 [list via [split $levels ""] $x $y]
        } else {
            set list [lassign $list x1 y1 x2 y2]
            uplevel 1 [list rect $what $x1 $y1 $x2 $y2]
        }
    }
}
proc pin {name layer x1 y1 x2 y2 {index {}}} {
    rect $layer {*}[values $x1 $y1 $x2 $y2]
    label $name c $layer
    port make {*}$index
}

# block tap without metal1, or strip tap with one contact line and metal1
proc tap {diff x1 y1 x2 y2 {strip 0}} {
    lassign [values $x1 $y1 $x2 $y2] x1 y1 x2 y2
    lassign [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] cx cy
    rect $diff $x1 $y1 $x2 $y2
    foreach {layer dx dy along across} [list [string map {sd sc} $diff] 0.12 0.12 0.2 0.085 li 0.04 0.12 0.1 0.17 mcon 0.12 0.12 0.2 0.085] {
        if {!$strip} {
            rect $layer {$x1 + $dx} {$y1 + $dy} {$x2 - $dx} {$y2 - $dy}
        } elseif {$x2 - $x1 > $y2 - $y1} {
            rect $layer {$x1 + $along} {$cy - $across} {$x2 - $along} {$cy + $across}
        } else {
            rect $layer {$cx - $across} {$y1 + $along} {$cx + $across} {$y2 - $along}
        }
    }
    if {$strip} {rect m1 $x1 $y1 $x2 $y2}
}

# kit device cell, generated once for each parameter set
proc device {type args} {
    if {![info exists ::cells($type/$args)]} {
        set options [dict get {n {guard 0 topc 1 botc 0} p {guard 0 topc 0 botc 1} r {guard 0}} [string index $type 0]]
        set values [dict merge [sky130::sky130_fd_pr__${type}_defaults] $options $args]
        catch {set values [sky130::sky130_fd_pr__${type}_check $values]}
        set ::cells($type/$args) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$values]
    }
    return $::cells($type/$args)
}
proc place {cell name x y} {
    lassign [values $x $y] x y
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# bounding box of one layer in a cell, or the cell's fixed box, in internal units
proc extent {cell {layer {}}} {
    if {$layer eq ""} {return [cellname list property $cell FIXED_BBOX]}
    load $cell
    select top cell; select clear; select area $layer
    set found [select bbox]
    select clear; load $::part
    return $found
}

# instance by its fixed box's lower left corner, and a layer's extent in it
proc put {cell name x y} {
    lassign [extent $cell] x1 y1 x2 y2
    place $cell $name [expr {$x - $x1}] [expr {$y - $y1}]
    list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]
}
proc inside {cell box layer} {
    lassign [concat [extent $cell] $box] fx fy - - bx by
    lmap v [extent $cell $layer] o {x y x y} {expr {$v + [set b$o] - [set f$o]}}
}

# one-finger device and its contact strips, gate pad and channel bottom
proc finger {type w l x y name} {
    set cell [device $type w $w l $l nf 1 topc 1 botc 0]
    if {![info exists ::shape($cell)]} {
        lassign [extent $cell [expr {$type eq "pfet_01v8" ? "pdiff" : "ndiff"}]] x1 y1 x2
        set ::shape($cell) [lmap v [list $x1 $y1 $x2 [lindex [extent $cell metal1] 3]] {expr {$v * 0.005}}]
    }
    lassign $::shape($cell) dx1 dy1 dx2 top
    if {$name eq ""} {return $::shape($cell)}
    place $cell $name $x $y
    dict create lo [expr {$x + $dx1 + 0.145}] up [expr {$x + $dx2 - 0.145}] gx $x \
        bot [expr {$y + $dy1}] gy [expr {$y + $top - 0.115}]
}

# fingers in a row, lower strips to a metal1 bar, upper ones to metal2
proc fingers {type w l nf x0 top lowbar upbar name} {
    lassign [finger $type $w $l 0 0 {}] dx1 dy1 dx2 mtop
    set half [expr {($dx2 - $dx1) / 2.0}]
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$x0 + $half + $i * (2 * $half + 0.35)}]
        lappend placed [set f [finger $type $w $l $x [expr {$top - $mtop}] ${name}_$i]]
        dict with f {}
        shapes {m1 {$lo - 0.115} $bot {$lo + 0.115} {$lowbar - 0.2}   m1 {$up - 0.115} $bot {$up + 0.115} $upbar   via1 $up $upbar}
    }
    lassign [list [lindex $placed 0] [lindex $placed end]] first last
    rect m1 {[dict get $first lo] - 0.115} {$lowbar - 0.2} {[dict get $last lo] + 0.115} {$lowbar + 0.2}
    rect m2 {[dict get $first up] - 0.16} {$upbar - 0.15} {[dict get $last up] + 0.16} {$upbar + 0.15}
    rect m1 {[dict get $first gx] - 0.16} {$top - 0.23} {[dict get $last gx] + 0.16} $top
    dict create lo [dict get $first lo] up [dict get $first up] uplast [dict get $last up] \
        gx [dict get $first gx] gy [expr {$top - 0.07}]
}
proc begin {cell style {scale 1.0}} {
    load $cell
    lassign [list $cell $style $scale] ::part ::style ::scale
}
# free metal3 column, 0.8 um from any other
proc column {x1 x2 {direction up}} {
    upvar 1 used used
    set xs {}
    for {set x [expr {int($x1)}]} {$x <= $x2} {incr x 10} {lappend xs $x}
    foreach x [expr {$direction eq "down" ? [lreverse $xs] : $xs}] {
        if {[lsearch [lmap u $used {expr {abs($x - $u) < 160}}] 1] < 0} {lappend used $x; return $x}
    }
    error "no free metal3 column between $x1 and $x2"
}
# terminal down to its channel track
proc drop {x y net} {
    upvar 1 span span ytrack ytrack
    shapes {via2 $x $y   via2 $x $ytrack($net)   m3 {$x - 30} $y {$x + 30} $ytrack($net)}
    lappend span($net) $x
}

# ============================================================================
# Ring oscillator, tail mirror array and enable devices
# ============================================================================

proc draw_ring {} {
    # The generator centres a device's box with its gate pads, so an nfet's
    # origin sits 0.155 above its channel centre and a pfet's 0.18 below.
    #   name        type           w     l     nf  cell   x       y
    set devices {
        MN1         nfet_01v8      5     0.3   6   stage  7.0     4.255
        MN2         nfet_01v8      5     0.3   6   stage  12.2    4.255
        MP1         pfet_01v8_lvt  6     0.5   3   stage  7.6     15.82
        MP2         pfet_01v8_lvt  6     0.5   3   stage  11.6    15.82
        MP3         pfet_01v8_lvt  4.5   0.5   2   stage  4.4     15.07
        MP5         pfet_01v8_lvt  4.5   0.5   2   stage  1.6     15.07
        MP4         pfet_01v8_lvt  4.5   0.5   2   stage  14.8    15.07
        MP6         pfet_01v8_lvt  4.5   0.5   2   stage  17.6    15.07
        tail_row_b  nfet_01v8      8     1     34  ring   28.8    6.755
        tail_row_a  nfet_01v8      8     1     34  ring   28.8    17.755
        MEN_T       nfet_01v8      1     0.15  1   ring   54.0    17.655
        MEI_N       nfet_01v8      0.5   0.15  1   ring   59.5    29.405
        MEI_P       pfet_01v8      1     0.15  1   ring   59.5    40.32
    }

    # ---- delay stage cell ---------------------------------------------------
    begin donar_osc_ring_stage kit
    lassign {19.2 9.6} width centre
    foreach {name type w l nf cell x y} $devices {if {$cell eq "stage"} {place [device $type w $w l $l nf $nf] $name $x $y}}

    # input pair and stubs
    foreach side {-1 1} {
        set x [expr {$centre + $side * 2.6}]
        lassign [list [expr {$x - $side * 1.18}] [expr {$x + $side * 1.18}]] inner outer
        for {set k 0} {$k <= 6} {incr k} {
            set xs [expr {$x + ($k - 3) * 0.59}]
            if {$k % 2 == 0} {rect m1 {$xs - 0.115} 1.1 {$xs + 0.115} 1.6} else {via 1 $xs 5.2}
        }
        shapes {m2 {$x - 1.31} 5.02 {$x + 1.31} 5.38   m1 {$x - 1.62} 6.76 {$x + 1.62} 7.06}
        shapes {m2 {$inner - 0.15} 5.02 {$inner + 0.15} 7.2   m2 {$outer - 0.15} 6.73 {$outer + 0.15} 7.2   via1 $outer 6.91}
    }

    # loads, drain bars and stubs
    foreach side {-1 1} {
        lassign [list [expr {$centre + $side * 2.0}] [expr {$centre + $side * 8.0}]] diode feed
        for {set k 0} {$k <= 3} {incr k} {
            set xs [expr {$diode + ($k - 1.5) * 0.79}]
            if {($k % 2 == 0) == ($side < 0)} {rect m1 {$xs - 0.115} 19.0 {$xs + 0.115} 19.4} else {via 1 $xs 13.6}
        }
        foreach x [list [expr {$centre + $side * 5.2}] $feed] {
            foreach xs [list [expr {$x - 0.79}] [expr {$x + 0.79}]] {rect m1 {$xs - 0.115} 17.5 {$xs + 0.115} 19.4}
            shapes {m1 {$x - 0.625} 12.495 {$x + 0.625} 12.795   m2 {$x - 0.15} 12.3 {$x + 0.15} 12.825   via1 $x 13.6   via1 $x 12.645}
        }
        shapes {m1 {$diode - 1.02} 12.495 {$diode + 1.02} 12.795   m2 {$diode - 0.15} 12.3 {$diode + 0.15} 13.78}
        shapes {m2 {$feed + $side * 0.13} 13.42 {$diode - $side * 1.315} 13.78   via1 $diode 12.645}
    }

    # Tail bar, well and vdd strap. The well tap stops 0.3 short of the cell
    # sides so that abutted stages keep their well enclosure.
    shapes {nwell 0 12.2 $width 20.9   m1 0 19.4 $width 21.4   m1 {$centre - 4.6} 0.3 {$centre + 4.6} 1.1}
    tap nsd 0.3 19.6 {$width - 0.3} 20.2

    # ---- ring cell ----------------------------------------------------------
    begin donar_osc_ring kit
    foreach {name type w l nf cell x y} $devices {if {$cell eq "ring"} {place [device $type w $w l $l nf $nf] $name $x $y}}
    set base 25.0
    foreach i {0 1 2} {place donar_osc_ring_stage stage_$i {$i * $width} $base}

    # Every ring node gets one full-length m3 track, so the six carry equal
    # wire, in phase order so that no neighbours swing in antiphase.
    set nets {on0 on1 outn op0 op1 outp}
    foreach net $nets {
        set track($net) [expr {$base + 7.8 + 0.8 * [lsearch $nets $net]}]
        rect m3 1.3 {$track($net) - 0.2} {$net in {outn outp} ? 64.0 : 56.3} {$track($net) + 0.2}
    }
    set stubs {
        -2.0  dn 12.3   -5.2  a 12.3   -8.0 c 12.3   2.0 dp 12.3   5.2 b 12.3   8.0 d 12.3
        -1.42 dn 7.2    -3.78 a 7.2    1.42 dp 7.2   3.78 b 7.2
    }
    foreach i {0 1 2} stage {
        {on0  op0  outn outp on1  op1}
        {on1  op1  op0  on0  outn outp}
        {outn outp op1  on1  op0  on0}
    } {
        foreach role {dn dp a b c d} net $stage {set role_net($role) $net}
        foreach {dx role end} $stubs {
            lassign [list [expr {$i * $width + $centre + $dx}] $track($role_net($role))] x y
            shapes {m2 {$x - 0.15} {$end > 10 ? $y - 0.19 : $y + 0.19} {$x + 0.15} {$base + $end}   via2 $x $y}
        }
    }

    # Tail array: two rows of 8-finger units between dummy fingers, with MM
    # and MT_0..2 placed about the array centre in both axes.
    lassign [list 28.8 [expr {28.8 + 15.5 * 1.29}]] array_x spine
    foreach {bottom strap units} {
        2.6   2.0   {tail2 vtail tail1 tail0}
        13.6  13.0  {tail0 tail1 vtail tail2}
    } {
        foreach {net offset} {tail0 1.4 tail1 2.8 tail2 4.2 vtail 5.6} {
            set bar($net,$bottom) [expr {$bottom + $offset}]
            rect m2 8.9 {$bar($net,$bottom) - 0.25} 49.1 {$bar($net,$bottom) + 0.25}
        }
        for {set k 0} {$k <= 34} {incr k} {
            set xs [expr {$array_x + ($k - 17) * 1.29}]
            if {$k % 2 == 1 || $k == 0 || $k == 34} {
                rect m1 {$xs - 0.115} $strap {$xs + 0.115} $bottom
            } else {
                via 1 $xs $bar([lindex $units [expr {($k - 1) / 8}]],$bottom)
            }
        }
        lassign [list [expr {$bottom + 8.0}] [expr {$bottom + 8.16}]] top gate_y
        rect m1 {$array_x - 15.5 * 1.29 - 0.48} $gate_y {$array_x + 15.5 * 1.29 + 0.48} {$gate_y + 0.3}
        shapes {m1 {$array_x - 17 * 1.29 - 0.115} {$top - 0.2} {$array_x - 16.5 * 1.29 + 0.115} {$gate_y + 0.23}
                m1 {$array_x + 16.5 * 1.29 - 0.115} {$top - 0.2} {$array_x + 17 * 1.29 + 0.115} {$gate_y + 0.23}}
        shapes {via2 $spine $bar(vtail,$bottom)   via12 $spine {$gate_y + 0.15}}
    }

    # Tail lines run on source strips so no via2 lands on a drain via1.
    foreach i {0 1 2} x {10.74 28.8 46.86} {
        shapes {via1 $x {$base + 0.7}   m2 {$x - 0.15} 24.71 {$x + 0.15} {$base + 0.88}   via2 $x 24.9}
        shapes {m3 {$x - 0.2} {$bar(tail$i,2.6) - 0.165} {$x + 0.2} 25.065   via2 $x $bar(tail$i,2.6)   via2 $x $bar(tail$i,13.6)}
    }
    shapes {m3 {$spine - 0.2} 0 {$spine + 0.2} 23.1   m3 {$spine - 0.2} 22.7 54.42 23.1}

    # enable switch and inverter
    lassign {58.4 60.6} en_x enb_x
    shapes {m1 53.665 13.0 53.895 17.0   m2 54.07 17.32 54.37 22.9   via2 54.22 22.9}
    via 1 54.22 17.5
    shapes {m1 53.855 18.16 {$enb_x + 0.18} 18.46   via1 $enb_x 18.31}
    #        source strap  output bar     input bar
    foreach {ys1  ys2      yo1   yo2      yi1    yi2} {
             24.6 29.0     29.12 29.38    29.66  29.96
             41.0 44.4     40.37 40.63    39.495 39.795
    } {
        shapes {m1 59.165 $ys1 59.395 $ys2   m1 59.605 $yo1 $enb_x $yo2   m1 {$en_x - 0.18} $yi1 59.645 $yi2}
        shapes {via1 $enb_x {($yo1 + $yo2) / 2}   via1 $en_x {($yi1 + $yi2) / 2}}
    }
    shapes {m2 {$en_x - 0.15} 0 {$en_x + 0.15} 39.825   m2 {$enb_x - 0.15} 0 {$enb_x + 0.15} 40.68}

    # supplies, and the guard ring 6 um over the stages to leave a free band
    shapes {nwell 57.6 37.2 61.5 45.9   m1 57.6 44.4 62.8 46.4   m2 61.2 0 64.0 46.4}
    tap nsd 57.9 44.6 61.2 45.2
    foreach x {61.45 61.95 62.45} {foreach y {44.7 45.2 45.7 46.1} {via 1 $x $y}}
    foreach {x1 y1 x2 y2} {-2 0 -1 54   63 0 64 54   -2 53 64 54   -2 0 64 2   -2 11.6 64 13.0   -2 23.4 64 24.6} {
        rect m1 $x1 $y1 $x2 $y2
        tap psd {$x1 + 0.2} {$y1 + 0.2} {$x2 - 0.2} {$y2 - 0.2}
    }

    # ---- pins ---------------------------------------------------------------
    pin vdd   metal2  61.2              0                     64.0              0.4
    pin vss   metal1  -2                0                     64                2
    pin vtail metal3  {$spine - 0.2}    0                     {$spine + 0.2}    0.4
    pin en    metal2  {$en_x - 0.15}    0                     {$en_x + 0.15}    0.4
    pin enb   metal2  {$enb_x - 0.15}   0                     {$enb_x + 0.15}   0.4
    pin outn  metal3  63.6              {$track(outn) - 0.2}  64                {$track(outn) + 0.2}
    pin outp  metal3  63.6              {$track(outp) - 0.2}  64                {$track(outp) + 0.2}
}

# ============================================================================
# Band DAC array, cascodes and steering
# ============================================================================

proc draw_dac {} {
    begin donar_osc_dac square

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
    lassign {5.0 7.2 11} pitchx pitchy size
    lassign {{M B 0 1 2 3 4 5} {M MB B MD_BASE 0 MD0 1 MD1 2 MD2 3 MD3 4 MD4 5 MD5}} drains dname

    # units, drain and gate tracks to the collectors
    set collectors [concat $drains vdac ibias]
    foreach n $collectors {set cx($n) [expr {55.5 + 0.9 * [lsearch $collectors $n]}]}
    for {set r 0} {$r < $size} {incr r} {
        set y0 [expr {$r * $pitchy}]
        for {set c 0} {$c < $size} {incr c} {
            set x0 [expr {$c * $pitchx}]
            set dummy [expr {$r == 0 || $c == 0 || $r == $size - 1 || $c == $size - 1}]
            if {$dummy} {
                lassign [list D XDUM_${r}_$c] code name
            } else {
                set code [lindex [lindex $map [expr {$size - 2 - $r}]] [expr {$c - 1}]]
                dict incr count $code
                set name X[dict get $dname $code]_[dict get $count $code]
            }
            set unit [finger nfet_01v8 1 4 $x0 $y0 $name]
            dict with unit {}
            rect m1 {$lo - 0.115} $bot {$lo + 0.115} {$y0 - $pitchy + 2.15}
            if {$dummy} {
                shapes {m1 {$up - 0.115} $bot {$up + 0.115} {$y0 - $pitchy + 2.15}   m1 {$x0 - 0.15} $gy {$x0 + 0.15} {$y0 + 1.65}}
                continue
            }
            set ty [expr {$y0 - 0.3 - 0.6 * [lsearch $drains $code]}]
            shapes {m1 {$up - 0.115} {$ty - 0.16} {$up + 0.115} $bot   via1 $up $ty}
            if {$code eq "M"} {rect m1 {$x0 - 0.15} $gy {$x0 + 0.15} {$gy + 0.76}}
            via 1 $x0 {$code eq "M" ? $gy + 0.6 : $gy}
        }
        if {$r == 0 || $r == $size - 1} continue
        foreach n $collectors {
            set ty [expr {$y0 + ($n eq "vdac" ? 0.62 : ($n eq "ibias" ? 1.22 : -0.3 - 0.6 * [lsearch $drains $n]))}]
            shapes {m2 2.4 {$ty - 0.15} $cx($n) {$ty + 0.15}   via2 $cx($n) $ty}
            lappend span($n) $ty
        }
    }

    # vss buses and guard ring
    for {set r -1} {$r < $size} {incr r} {tap psd -3.3 {$r * $pitchy + 1.65} 53.3 {$r * $pitchy + 2.15} 1}
    foreach {x1 y1 x2 y2} {-3.9 -6.9 -3.3 75.5   53.3 -6.9 53.9 75.5   -3.9 -6.9 53.9 -6.3   -3.9 74.9 53.9 75.5} {tap psd $x1 $y1 $x2 $y2 1}

    # ---- slices -------------------------------------------------------------
    # Each slice lies on the free metal2 slot under an array row, so that
    # its leg's drain reaches the cascode on a straight line.
    #   leg  cascode w, nf  switch w, nf
    set slices {
        M    5  2           -    -
        B    4  2           -    -
        0    2  1           0.5  1
        1    2  1           0.5  1
        2    4  1           1    1
        3    4  2           1    2
        4    4  4           2    2
        5    4  8           2    4
    }
    lassign {65.6 67.0 80.0 84.75 85.0 91.0 96.0 97.5 99.5 100.6 101.5 103.9 106.0} \
        xtapcas xcas xms xtapms xband xmsd xjog xinvn xvss nwl xinvp xvdd nwr
    lassign [list [expr {$xms + 0.145}] [expr {$xmsd + 0.145}] 1.76] sumx vddx ys
    foreach {s cw cnf sw snf} $slices {
        lassign [list [expr {$ys + 0.2}] [expr {$ys + 0.85}] [expr {$ys + 1.74 + max(4, $cw)}] [expr {$ys + $pitchy}]] lowbar upbar top ys
        set cas [fingers nfet_01v8 $cw 0.5 $cnf $xcas $top $lowbar $upbar X[expr {$s in {M B} ? "MDCAS_$s" : "MDCAS$s"}]]
        lassign [list [dict get $cas gx] [dict get $cas gy]] vcasx y
        if {$s eq "M"} {set vcasy $y}
        shapes {via12 $vcasx $y   m2 $cx($s) {$lowbar - 0.15} {[dict get $cas lo]} {$lowbar + 0.15}}
        shapes {via2 $cx($s) $lowbar   via1 {[dict get $cas lo]} $lowbar}
        lappend span($s) $lowbar
        if {$s eq "M"} {
            set men [fingers nfet_01v8 1 0.15 1 [expr {$xms + 1.5}] $top $lowbar $upbar XMEN_B]
            lassign [list [dict get $men gx] [dict get $men gy]] enbx enby
            shapes {m2 {[dict get $cas uplast]} {$upbar - 0.15} {[dict get $men up]} {$upbar + 0.15}   via12 $enbx $enby}
            shapes {m2 $cx(ibias) {$upbar - 0.15} {[dict get $cas up]} {$upbar + 0.15}   via2 $cx(ibias) $upbar}
            rect m1 [dict get $men lo] {$lowbar - 0.2} $xvss {$lowbar + 0.2}
            lappend span(ibias) $upbar
            continue
        }
        if {$s eq "B"} {
            shapes {m2 {[dict get $cas uplast]} {$upbar - 0.15} $sumx {$upbar + 0.15}   via2 $sumx $upbar}
            set sumy $upbar
            continue
        }
        set ms   [fingers nfet_01v8 $sw   0.15 $snf $xms   $top $lowbar $upbar XMS$s]
        set msd  [fingers nfet_01v8 $sw   0.15 $snf $xmsd  $top $lowbar $upbar XMSD$s]
        set invn [fingers nfet_01v8 0.42 0.15 1    $xinvn $top $lowbar $upbar XMSI_N$s]
        set invp [fingers pfet_01v8 0.84 0.15 1    $xinvp $top $lowbar $upbar XMSI_P$s]
        shapes {m2 {[dict get $cas uplast]} {$upbar - 0.15} {[dict get $msd uplast]} {$upbar + 0.15}   via12 $sumx $lowbar   via12 $vddx $lowbar}
        shapes {m2 {$xjog - 0.16} {$upbar - 0.15} {[dict get $invp up]} {$upbar + 0.15}   m1 {[dict get $invn lo]} {$lowbar - 0.2} $xvss {$lowbar + 0.2}}
        rect m1 [dict get $invp lo] {$lowbar - 0.2} $xvdd {$lowbar + 0.2}
        lassign [list [expr {$top - 0.07}] [expr {$top + 0.6}] [dict get $msd gx]] band bandb gx
        foreach d [list $ms $invn $invp] {via 1 [dict get $d gx] $band}
        shapes {m2 {[dict get $ms gx] - 0.16} {$band - 0.15} {[dict get $invp gx] + 0.16} {$band + 0.15}   via2 {$xband + 0.9 * $s} $band}
        shapes {m1 {$gx - 0.15} {$band - 0.1} {$gx + 0.15} {$bandb + 0.16}   via1 $gx $bandb   m2 {$gx - 0.16} {$bandb - 0.15} {$xjog + 0.16} {$bandb + 0.15}}
        shapes {m1 {$xjog - 0.15} $upbar {$xjog + 0.15} $bandb   via1 $xjog $upbar   via1 $xjog $bandb}
        set bandy($s) $band
    }

    # ---- supplies -----------------------------------------------------------
    foreach {y1 y2} {-9.3 -8.1   -11.1 -9.9   76.5 77.7   78.3 79.5} {rect m2 -3.9 $y1 107.0 $y2}
    set tapt [expr {$top + 1.16}]
    foreach x [list -1.0 10.0 25.0 40.0 51.0 $xtapcas $xtapms $xvss] {
        if {$x > 60} {
            tap psd {$x - 0.3} 1.16 {$x + 0.3} $tapt 1
            rect m1 {$x - 0.3} -8.7 {$x + 0.3} 77.1
        } else {
            shapes {m1 {$x - 0.3} -8.7 {$x + 0.3} -6.6   m1 {$x - 0.3} 75.2 {$x + 0.3} 77.1}
        }
        shapes {via1 $x -8.7   via1 $x 77.1}
    }
    rect nwell $nwl 1.16 $nwr $tapt
    tap nsd {$xvdd - 0.4} 1.46 {$xvdd + 0.4} {$tapt - 0.3} 1
    shapes {m1 {$xvdd - 0.3} -10.5 {$xvdd + 0.3} 78.9   m3 {$vddx - 0.2} -10.5 {$vddx + 0.2} 78.9}
    foreach y {-10.5 78.9} {shapes {via1 $xvdd $y   via2 $vddx $y}}

    # ---- collectors, vertical lines and pins --------------------------------
    foreach n $collectors {
        set levels [lsort -real $span($n)]
        set y1 [expr {$n eq "ibias" ? -11.1 : [lindex $levels 0] - 0.2}]
        set y2 [expr {$n eq "vdac" ? 79.5 : [lindex $levels end] + 0.2}]
        rect m3 {$cx($n) - 0.2} $y1 {$cx($n) + 0.2} $y2
    }
    foreach {x y} [list $vcasx $vcasy $sumx $sumy $enbx $enby] {rect m3 {$x - 0.2} {$y - 0.2} {$x + 0.2} 79.5}
    foreach s {0 1 2 3 4 5} {
        rect m3 {$xband + 0.9 * $s - 0.2} -11.1 {$xband + 0.9 * $s + 0.2} {$bandy($s) + 0.2}
        lappend bottom band$s [expr {$xband + 0.9 * $s}]
    }
    shapes {m3 -2.5 -11.1 -2.1 -8.7   m3 -2.5 77.1 -2.1 79.5   via2 -2.3 -8.7   via2 -2.3 77.1}
    foreach {y1 y2} {78.9 79.5 -11.1 -10.5} {pin vss metal3 -2.5 $y1 -2.1 $y2}
    foreach {name x} [list sum $sumx vcas $vcasx vdac $cx(vdac) enb $enbx] {pin $name metal3 {$x - 0.2} 78.9 {$x + 0.2} 79.5}
    foreach {name x} [list {*}$bottom ibias $cx(ibias)] {pin $name metal3 {$x - 0.2} -11.1 {$x + 0.2} -10.5}
    foreach {name y1 y2} {vdd 78.3 79.5   vss 76.5 77.7   vdd -11.1 -9.9   vss -9.3 -8.1} {pin $name metal2 -3.9 $y1 -2.7 $y2}
}

# ============================================================================
# V2I converter, bias mirrors and DAC start-up
# ============================================================================

proc draw_v2i {} {
    begin donar_osc_v2i tall 0.005

    # ---- device table -------------------------------------------------------
    # row   name     kind              W/nf  L     nf  drain  gate   source  reason for the size
    set table {
        n      MV      nfet_01v8_lvt     5     0.5   16  sum    vctrl  vsv     {V2I input, low overdrive}
        n      MR      nfet_01v8_lvt     5     0.5   16  rep    vmid   vsr     {replica of MV}
        n      MVE     nfet_01v8         2     0.15  1   vev    en     vss     {enable, small drop}
        n      MRE     nfet_01v8         2     0.15  1   ver    en     vss     {replica of MVE}
        n      RES     res_high_po_0p35  0.35  8.5   10  -      -      -       {RV and RR, 34 um each}
        n      MCB     nfet_01v8         4     1     2   vbc    vtail  vss     {cascode bias copy of vtail}
        n      MDV_T   nfet_01v8         4     0.5   2   vcas   vcas   vcm     {vcas divider, upper diode}
        n      MDV_B   nfet_01v8_lvt     4     1     4   vcm    vcm    vss     {vcas divider, lower diode}
        n      MDB_N   nfet_01v8         2     0.15  1   vdac   early  ibias   {MDF bypass, n side}
        n      MDLZ    nfet_01v8         0.42  0.15  1   dly    enb    vss     {delay reset, minimum}
        n      MDLI1_N nfet_01v8         0.42  0.5   1   early  dly    vss     {slow threshold on dly}
        n      MDLI2_N nfet_01v8         0.42  0.15  1   late   early  vss     {minimum inverter}
        upper  MPS     pfet_01v8_lvt     3     0.75  5   sum    sum    vdd     {sum diode, mirror unit}
        upper  MPO     pfet_01v8_lvt     3     0.75  22  vtail  sum    vdd     {tail copy of MPS}
        upper  MPI     pfet_01v8_lvt     3     0.75  9   ic     sum    vdd     {iref copy of MPS}
        upper  MPR     pfet_01v8_lvt     5     1     2   rep    rep    vdd     {replica diode}
        upper  MPR2    pfet_01v8_lvt     5     1     2   sum    rep    vdd     {replica copy into sum}
        upper  MDV_P   pfet_01v8_lvt     5     1     2   vcas   rep    vdd     {replica copy into divider}
        upper  MEP_S   pfet_01v8         1     0.15  1   sum    en     vdd     {holds sum high when off}
        lower  MDLI2_P pfet_01v8         0.84  0.15  1   late   early  vdd     {minimum inverter}
        lower  MDLI1_P pfet_01v8         0.84  0.5   1   early  dly    vdd     {slow threshold on dly}
        lower  MDB_P   pfet_01v8_lvt     4     0.35  1   vdac   late   ibias   {MDF bypass, charge-matched}
        lower  MPB2    pfet_01v8_lvt     5     0.5   2   vbc    vbc    casn    {cascode bias level shift}
        lower  MDLR    pfet_01v8_lvt     0.42  6     1   dly    vss    en      {delay resistor}
        lower  MPB1    pfet_01v8_lvt     3     0.75  5   casn   casn   vdd     {cascode bias diode}
        lower  MDF     pfet_01v8_lvt     0.42  10    1   vdac   vss    ibias   {filter resistor, 2.6 MOhm}
        lower  MPC     pfet_01v8_lvt     5     0.5   16  iref   vbc    ic      {iref cascode, low drop}
        lower  MDLC    pfet_01v8_lvt     12    12    1   vdd    dly    vdd     {delay capacitor, ~200 ns}
    }
    # The start-up delay's swinging nets sit three quiet bias tracks away
    # from the DAC gate line and ibias, which they would kick at release.
    set tracks {vss vctrl vmid vsv vsr vev ver en enb vcm vcas vdac ibias vbc casn ic
                early late dly iref rep sum vtail}

    # ---- rows ---------------------------------------------------------------
    array set tall {n 0 upper 0 lower 0}; array set next {n 400 upper 400 lower 400}
    foreach {row name kind w l nf drain gate source reason} $table {
        set via [expr {$row eq "n" ? "viagb" : "viagt"}]
        set cell($name) [device $kind w $w l $l [expr {$name eq "RES" ? "nx" : "nf"}] $nf guard 1 $via 100]
        lassign [extent $cell($name)] x1 y1 x2 y2
        set tall($row) [expr {max($tall($row), $y2 - $y1)}]
    }
    lassign [list [expr {600 + $tall(n)}] [expr {600 + $tall(n) + 22 * 160 + 1000 + $tall(lower) + $tall(upper)}]] ybase ytop
    array set ceiling [list upper [expr {$ytop - 200}] lower [expr {$ytop - 600 - $tall(upper)}]]
    foreach {row name kind w l nf drain gate source reason} $table {
        lassign [extent $cell($name)] x1 y1 x2 y2
        set ring [put $cell($name) $name $next($row) [expr {$row eq "n" ? 200 : $ceiling($row) - ($y2 - $y1)}]]
        set next($row) [expr {[lindex $ring 2] + 400}]
        if {$name eq "RES"} {set resring $ring; continue}
        lappend devices [list [expr {$x2 - $x1}] $name [expr {$row eq "n" ? "n" : "p"}] $ring $nf $drain $gate $source]
    }
    lassign [list [expr {max($next(n), $next(upper), $next(lower))}] $ceiling(lower)] width rail
    foreach net $tracks {set ytrack($net) [expr {$ybase + [lsearch $tracks $net] * 160}]}
    shapes {m1 0 0 $width 240   m1 0 {$ytop - 240} $width $ytop   m1 80 {$rail - 40} $next(lower) {$rail + 200}}
    shapes {m1 80 {$rail - 40} 280 $ytop   nwell 347 {$rail - $tall(lower) - 53} {max($next(upper), $next(lower)) - 347} {$ytop - 147}}

    # ---- resistor array -----------------------------------------------------
    # The terminal columns are taken before any transistor is wired.
    set used {}
    lassign [inside $cell(RES) $resring xpolycontact] ex1 ey1 ex2 ey2
    for {set i 0} {$i < 10} {incr i} {set col($i) [expr {$ex1 + 35 + $i * (($ex2 - $ex1 - 70) / 9)}]}
    array set level [list top,a [expr {$ey2 - 80}] top,b [expr {$ey2 - 350}] top,t [expr {$ey2 - 215}] \
                          bot,a [expr {$ey1 + 80}] bot,b [expr {$ey1 + 350}]]
    set links {
        bot a 1 3   top a 3 5   bot a 5 7
        bot b 2 4   top b 4 6   bot b 6 8
    }
    foreach {end height from to} $links {
        set y $level($end,$height)
        shapes {via1 $col($from) $y   via1 $col($to) $y   m2 {$col($from) - 26} {$y - 30} {$col($to) + 26} {$y + 30}}
    }
    foreach {c net} {1 vsv 7 vev 2 vsr 8 ver} {
        via 1 $col($c) $level(top,t)
        column $col($c) $col($c)
        drop $col($c) $level(top,t) $net
    }
    foreach c {0 9} {rect m1 {$col($c) - 25} [lindex $resring 1] {$col($c) + 25} {$ey2 - 6}}

    # ---- transistor wiring --------------------------------------------------
    # Narrow devices choose their metal3 columns first. A single finger's
    # drain leaves up to 0.9 um left and its source up to 1.7 um right, or
    # back over the gate, so that the facing bars of neighbours never meet.
    foreach device [lsort -integer -index 0 $devices] {
        lassign $device size name side ring nf drain gate source
        lassign [inside $cell($name) $ring ${side}diff] dx1 dy1 dx2 dy2
        lassign [inside $cell($name) $ring polycont] px1 py1 px2 py2
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} {lappend stripes [expr {$dx1 + 29 + $i * (($dx2 - $dx1 - 58) / $nf)}]}
        set gy [expr {($py1 + $py2) / 2}]
        rect m1 {min($dx1, $px1 - 12)} {$py1 - 6} {max($dx2, $px2 + 12)} {$py2 + 6}
        set gx [column [expr {min($dx1, $px1) + 40}] [expr {max($dx2, $px2) - 40}]]
        via 1 $gx $gy wide
        if {$gate ne $drain} {drop $gx $gy $gate}
        foreach parity {0 1} net [list $drain $source] {
            set mine [lmap sx $stripes {expr {[lsearch $stripes $sx] % 2 == $parity ? $sx : [continue]}}]
            if {$net in {vss vdd}} {
                set edge [lindex $ring [expr {$side eq "n" ? 1 : 3}]]
                foreach sx $mine {rect m1 {$sx - 23} $edge {$sx + 23} {$side eq "n" ? $dy1 : $dy2}}
                continue
            }
            set near [expr {($parity == 0) == ($side eq "n")}]
            set by [expr {$dy2 - $dy1 < 200 ? ($dy1 + $dy2) / 2 : ($near ? $dy2 - 60 : $dy1 + 60)}]
            foreach sx $mine {via 1 $sx $by}
            lassign [list [lindex $stripes 0] [lindex $stripes end] [lindex $stripes 0] [lindex $stripes end]] bx1 bx2 ax1 ax2
            if {$nf == 1} {
                lassign [list [lindex $mine 0] [lindex $mine 0]] bx1 bx2
                set ax1 [expr {$parity == 0 ? $bx1 - 180 : min($bx1, [lindex $stripes 0] + 120)}]
                set ax2 [expr {$parity == 0 ? $bx1 : $bx1 + 340}]
            }
            set diode [expr {$parity == 0 && $gate eq $drain}]
            if {$diode} {rect m2 {$gx - 37} $by {$gx + 37} $gy}
            set tx [expr {$diode ? $gx : [column $ax1 $ax2 [expr {$nf == 1 && $parity == 0 ? "down" : "up"}]]}]
            rect m2 {min($bx1, $tx) - 26} {$by - 32} {max($bx2, $tx) + 26} {$by + 32}
            drop $tx $by $net
        }
    }

    # ---- channel tracks and pins --------------------------------------------
    set start [expr {$width / 2}]
    foreach net {vtail en vss} {
        set x [column $start $width]
        set start [expr {$x + 600}]
        shapes {via2 $x $ytrack($net)   m3 {$x - 30} $ytrack($net) {$x + 30} $ytop}
        lappend span($net) $x
        set pin($net) [list m3 [expr {$x - 50}] [expr {$ytop - 200}] [expr {$x + 50}] $ytop]
    }
    set x [column 200 $width]
    via 1 $x 120 wide
    shapes {via2 $x 120   m3 {$x - 30} 120 {$x + 30} $ytrack(vss)   via2 $x $ytrack(vss)}
    lappend span(vss) $x
    foreach net $tracks {
        set y $ytrack($net)
        lassign [list [expr {$net in {sum vcas vdac ibias enb}}] [expr {$net in {vctrl vmid iref}}]] left right
        set x1 [expr {$left ? 0 : [tcl::mathfunc::min {*}$span($net)] - 37}]
        set x2 [expr {$right ? $width : [tcl::mathfunc::max {*}$span($net)] + 37}]
        rect m2 $x1 {$y - 30} $x2 {$y + 30}
        if {$left}  {set pin($net) [list m2 0 [expr {$y - 50}] 400 [expr {$y + 50}]]}
        if {$right} {set pin($net) [list m2 [expr {$width - 400}] [expr {$y - 50}] $width [expr {$y + 50}]]}
    }
    foreach dx {0 100 200} {via 1 {$width - 600 + $dx} {$ytop - 120} wide}
    set pin(vdd) [list m2 [expr {$width - 660}] [expr {$ytop - 200}] [expr {$width - 340}] $ytop]
    foreach net {sum vcas vdac ibias enb vtail en vdd vss vctrl vmid iref} {pin $net {*}$pin($net) [incr index]}
    box values 0 0 $width $ytop
    property FIXED_BBOX "0 0 $width $ytop"
    select clear
}

# ============================================================================
# Top: floorplan, crossing nets, supplies and ports
# ============================================================================

proc draw_osc {} {
    draw_dac
    draw_v2i
    draw_ring
    begin donar_osc kit

    # ring 10 um over the V2I, its vss via (x 56.0) over the V2I's vss pin (x 59.89)
    lassign {117.5 59.01 121.39 69.01} v2i_x v2i_y ring_x ring_y
    place donar_osc_dac  dac  3.9     11.1
    place donar_osc_v2i  v2i  $v2i_x  0
    place donar_osc_ring ring $ring_x $ring_y

    # ---- routes -------------------------------------------------------------
    lassign [list [expr {$ring_x + 48.795}] [expr {$ring_x + 58.4}] [expr {$v2i_x + 56.89}] [expr {$v2i_x + 59.89}]] x en en_pin vss
    lassign [list [expr {$ring_x + 60.6}] [expr {$ring_x + 61.2}] [expr {$v2i_x + 0.9}]] enb drop vdd
    shapes {m3 {$x - 0.2} {$v2i_y + 1.8} {$x + 0.2} $ring_y   m3 {$v2i_x + 43.69} {$v2i_y + 1.8} {$x + 0.2} {$v2i_y + 2.2}}
    shapes {m3 {$v2i_x + 43.69} $v2i_y {$v2i_x + 44.19} {$v2i_y + 2.2}   m2 {$en - 0.15} {$v2i_y + 2.65} {$en + 0.15} $ring_y}
    shapes {m2 {$en_pin - 0.2} {$v2i_y + 2.65} {$en + 0.15} {$v2i_y + 2.95}   via2 $en_pin {$v2i_y + 2.8}}
    shapes {m3 {$en_pin - 0.25} $v2i_y {$en_pin + 0.25} {$v2i_y + 2.99}   via12 $vss {$ring_y + 1.0}}
    shapes {m3 {$vss - 0.25} $v2i_y {$vss + 0.25} {$ring_y + 1.165}   m2 $drop {$v2i_y - 1.1} {$drop + 2.8} $ring_y}
    shapes {m2 {$enb - 0.15} {$v2i_y + 1.25} {$enb + 0.15} $ring_y   m2 115.8 {$v2i_y + 1.25} {$enb + 0.15} {$v2i_y + 1.55}}
    shapes {via2 116.0 {$v2i_y + 1.4}   m3 67.3 -4.0 67.7 0   m2 67.3 -2.2 115.2 -1.8   m3 114.8 -2.165 115.2 26.555}
    shapes {via2 67.5 -2.0   via2 115.0 -2.0   m2 110.9 89.4 {$vdd + 0.4} 90.6   via2 $vdd 90.0   via2 $vdd {$v2i_y - 0.6}}
    shapes {m3 {$vdd - 0.3} {$v2i_y - 0.765} {$vdd + 0.3} 90.165   m2 {$vdd - 0.2} {$v2i_y - 0.8} {$vdd + 0.8} {$v2i_y - 0.4}}
    shapes {via1 {$vdd + 0.6} {$v2i_y - 0.6}   m2 110.9 1.8 117.2 3.0   m1 116.4 0 $v2i_x 1.2   m1 116.4 0 117.2 3.0   via1 116.8 2.4}
    foreach dx {0.35 0.85 1.35 1.85 2.35} {via 1 {$drop + $dx} {$v2i_y - 0.6}}
    foreach bit {0 1 2 3 4 5} {rect m3 {88.7 + 0.9 * $bit} -4.0 {89.1 + 0.9 * $bit} 0}
    #        net    column  V2I pin  DAC pin  over the DAC
    foreach {net    x       y_pin    x_dac    y_over} {
             sum    112.0   33.59    84.045   91.6
             vdac   113.0   25.59    66.6     93.2
             vcas   114.0   24.79    71.44    92.4
             ibias  115.0   26.39    -        -
             enb    116.0   23.19    85.765   94.0
    } {
        shapes {via2 $x $y_pin   m2 {$x - 0.2} {$y_pin - 0.25} {$v2i_x + 0.4} {$y_pin + 0.25}}
        if {$net eq "ibias"} continue
        shapes {via2 $x $y_over   via2 $x_dac $y_over   m3 {$x - 0.2} {$y_pin - 0.165} {$x + 0.2} {$y_over + 0.165}}
        shapes {m2 {$x_dac - 0.2} {$y_over - 0.2} {$x + 0.2} {$y_over + 0.2}   m3 {$x_dac - 0.2} 90.6 {$x_dac + 0.2} {$y_over + 0.165}}
    }

    # ---- ports --------------------------------------------------------------
    lassign [list [expr {$v2i_x + 85.08}] [expr {$v2i_y + 0.3}]] right label
    pin vctrl  m2  {$right - 0.4}    17.34              $right            17.84
    pin vmid   m2  {$right - 0.4}    18.14              $right            18.64
    foreach bit {5 4 3 2 1 0} {pin band$bit m3 {88.7 + 0.9 * $bit} -4.0 {89.1 + 0.9 * $bit} -3.4}
    pin ibias  m3  67.3              -4.0               67.7              -3.4
    pin en     m3  {$en_pin - 0.25}  $label             {$en_pin + 0.25}  {$label + 0.6}
    pin outp   m3  {$ring_x + 63.6}  {$ring_y + 36.6}   {$ring_x + 64.0}  {$ring_y + 37.0}
    pin outn   m3  {$ring_x + 63.6}  {$ring_y + 34.2}   {$ring_x + 64.0}  {$ring_y + 34.6}
    pin iref   m2  {$right - 0.4}    31.74              $right            32.24
    pin vdd    m2  $drop             $label             {$drop + 2.8}     {$label + 0.6}
    pin vss    m3  {$vss - 0.25}     $label             {$vss + 0.25}     {$label + 0.6}
}

# ============================================================================
# Build
# ============================================================================
# Magic would reload cells saved by an earlier run and draw over them, which
# once lost the high-resistance poly marker, so the folder is emptied first.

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
