# ==== v2i.tcl: V2I converter, bias mirrors and DAC start-up ====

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
    set tracks {vss vctrl vmid vsv vsr vev ver en enb vcm vcas vdac ibias early late dly
                vbc casn ic iref rep sum vtail}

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
