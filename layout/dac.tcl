# ==== dac.tcl : band DAC array, cascodes and steering =================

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
