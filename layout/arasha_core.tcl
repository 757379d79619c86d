# sizes as in the schematics: W is the total width, nf the fingers, and each
# device is drawn as `units` equal cells for interdigitation. Resistors take
# their two ends as drain and source, capacitors their bottom and top plates.
#   block  device model          W      L     nf  units drain   gate    source
set devices {
    opamp  MT    pfet_01v8      168    1     14  7    tail    vbp     vdda
    opamp  M1    pfet_01v8      96     0.35  12  4    d1      inp     tail
    opamp  M2    pfet_01v8      96     0.35  12  4    d2      inn     tail
    opamp  M3    pfet_01v8_lvt  256    0.5   32  8    outn    vcasp   d1
    opamp  M4    pfet_01v8_lvt  256    0.5   32  8    outp    vcasp   d2
    opamp  M5    nfet_01v8_lvt  48     0.5   8   4    outn    vcasn   s5
    opamp  M6    nfet_01v8_lvt  48     0.5   8   4    outp    vcasn   s6
    opamp  M7    nfet_01v8_lvt  24     0.35  8   4    s5      vcmfb   vssa
    opamp  M8    nfet_01v8_lvt  24     0.35  8   4    s6      vcmfb   vssa
    opamp  M10   nfet_01v8_lvt  4      0.15  1   1    outp    eq      outn
    cmfb   MTA   pfet_01v8      24     1     2   2    ta      vbp     vdda
    cmfb   MTB   pfet_01v8      24     1     2   2    tb      vbp     vdda
    cmfb   MA1   pfet_01v8_lvt  12     0.35  2   2    na      cmp     ta
    cmfb   MA2   pfet_01v8_lvt  12     0.35  2   2    vcmfb   vcmo    ta
    cmfb   MB1   pfet_01v8_lvt  12     0.35  2   2    na      cmn     tb
    cmfb   MB2   pfet_01v8_lvt  12     0.35  2   2    vcmfb   vcmo    tb
    cmfb   MDA   nfet_01v8_lvt  6.86   0.35  2   1    na      na      vssa
    cmfb   MDB   nfet_01v8_lvt  6.86   0.35  2   1    vcmfb   vcmfb   vssa
    bias   MI1   pfet_01v8      1      0.15  1   1    enb     en      vdda
    bias   MI2   nfet_01v8      0.42   0.15  1   1    enb     en      vssa
    bias   M3    pfet_01v8      12     1     1   1    vbp     vbp     vdda
    bias   M4    pfet_01v8      12     1     1   1    vn      vbp     vdda
    bias   M1    nfet_01v8      4      1     1   1    vn      vn      vssa
    bias   M2    nfet_01v8      16     1     4   4    vbp     vn      rs
    bias   R1    res_high_po    0.35   2.9   1   1    rs      -       vssa
    bias   MP1   pfet_01v8      1      0.15  1   1    vbp     en      vdda
    bias   MP2   nfet_01v8      1      0.15  1   1    vn      enb     vssa
    bias   MS1   pfet_01v8      0.42   20    1   1    start   enb     vdda
    bias   MS2   nfet_01v8      1      1     1   1    start   vn      vssa
    bias   MS3   nfet_01v8      1      1     1   1    vbp     start   vssa
    bias   MS4   nfet_01v8      0.42   0.15  1   1    start   enb     vssa
    bias   MB1   pfet_01v8      48     1     4   4    vbuf    vbuf    vdda
    bias   MB2   nfet_01v8      16     1     4   4    vbuf    vn      vssa
    bias   MB3   pfet_01v8      1      0.15  1   1    vbuf    en      vdda
    bias   R2    res_high_po    0.35   17    1   1    ptail   -       vdda
    bias   MC1   pfet_01v8      13.72  0.35  2   1    vcmr    vcmr    ptail
    bias   MC2   nfet_01v8      16     1     4   4    vcmr    vsink   vssa
    bias   MC3   pfet_01v8      12     1     1   1    shift   vbp     vdda
    bias   MC4   nfet_01v8_lvt  4      0.5   1   1    shift   shift   vcmr
    bias   MC5   nfet_01v8_lvt  16     0.5   4   2    vdda    shift   vcmi
    bias   MC6   nfet_01v8      32     1     8   8    vcmi    vsink   vssa
    bias   MC7   nfet_01v8      0.42   0.15  1   1    shift   enb     vssa
    bias   MC8   nfet_01v8      1      0.15  1   1    vcmi    enb     vssa
    bias   C1    cap_mim_m3_1   22.3   22.3  4   4    vcmi    -       vssa
    bias   R3    res_high_po    0.35   17    1   1    ptail2  -       vdda
    bias   R4    res_high_po    0.35   5.6   1   1    pdrain  -       ptail2
    bias   MQ1   pfet_01v8_lvt  36.56  0.5   4   1    vcasp   vcasp   pdrain
    bias   MQ2   nfet_01v8      8      1     2   2    vcasp   vsink   vssa
    bias   MQ3   pfet_01v8      1      0.15  1   1    vcasp   en      vdda
    bias   MN1   pfet_01v8      12     1     1   1    vcasn   vbp     vdda
    bias   MN2   nfet_01v8_lvt  6.86   0.5   1   1    vcasn   vcasn   nload
    bias   R5    res_high_po    0.35   8.5   1   1    nload   -       vssa
    bias   MN3   nfet_01v8      1      0.15  1   1    vcasn   enb     vssa
    bias   MO1   pfet_01v8      12     1     1   1    vcmo    vbp     vdda
    bias   MO2   nfet_01v8_lvt  24     0.5   6   3    vcmo    vcmo    oload
    bias   R6    res_high_po    0.35   1     1   1    oload   -       vssa
    bias   MO3   nfet_01v8      1      0.15  1   1    vcmo    enb     vssa
    bias   C2    cap_mim_m3_1   22.3   22.3  2   2    vcmo    -       vssa
    bias   MR1   pfet_01v8      12     1     1   1    vsink   vbp     vdda
    bias   MR2   nfet_01v8      8      1     2   2    vsink   vsink   vssa
    bias   MR3   nfet_01v8      1      0.15  1   1    vsink   enb     vssa
}

# nets that join blocks, on the bus under them, bottom first
set bus {vssa vdda vcmi vcasp vcasn vbp vcmo vcmfb}

# ports, labelled on the bus or else on the column of their block
set ports {inp inn outp outn cmp cmn eq en vcmi vbuf vdda vssa}

# labelled inner nets that benches probe
set probes {bias rs}

# grid and pitches in Magic's internal unit of 5 nm
proc u {x} {expr {int(round($x * 200.0))}}
set track_pitch [u 0.7]
set track_width [u 0.3]
set column_pitch [u 0.8]
set column_width [u 0.4]
set unit_gap [u 0.6]
set model_gap [u 1.2]
set ring_margin [u 0.9]
set ring_gap [u 2.0]
set block_gap [u 4]

units internal
snap internal
tech unlock *

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# metal 1 must pass a via1 by 0.03 um on two opposite sides, and the
# generators' stripes are narrower than the via, so each via1 gets a pad
proc via {cut x y} {
    switch $cut {
        via1 {
            set size [u 0.26]
            set pads {}
            rect m1 [expr {$x - $size / 2}] [expr {$y - [u 0.19]}] [expr {$x + $size / 2}] [expr {$y + [u 0.19]}]
        }
        via2 {set size [u 0.28]; set pads {m2 m3}}
        via3 {set size [u 0.32]; set pads {m3 m4}}
    }
    foreach layer $pads {
        set half [u 0.2]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal of a subcell under a thin probe, for terminal positions
proc probe {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    lassign [select bbox] px1 py1 px2 py2
    select clear
    if {$py2 - $py1 < 20 || $px1 < $x1 || $px2 > $x2} {
        error "no $layer under $x1 $y1 $x2 $y2 in [cellname list self]"
    }
    return [list $py1 $py2]
}

# device lookup
proc device {block name} {
    global devices
    foreach {b n model w l nf units drain gate source} $devices {
        if {$b eq $block && $n eq $name} {
            return [dict create model $model w $w l $l nf $nf units $units \
                drain $drain gate $gate source $source]
        }
    }
    error "no device $block $name"
}

# unit cells from the kit's generators, with terminals relative to the
# lower left corner of the cell's bounding box
proc cell_name {args} {
    string map {. p} "arasha_[join $args _]"
}

proc mos_cell {model w l fingers} {
    global cellinfo
    set name [cell_name $model w$w l$l f$fingers]
    if {[info exists cellinfo($name)]} {return $name}

    set generator sky130::sky130_fd_pr__$model
    set parameters [dict merge [${generator}_defaults] \
        [dict create w $w l $l nf $fingers guard 0 topc 1 botc 0]]
    cellname create $name
    magic::pushstack $name
    ${generator}_draw $parameters
    select top cell
    lassign [box values] x1 y1 x2 y2

    # source and drain stripes at the finger pitch, gate pads above them
    set pitch [u [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]]
    set stripes {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {int(round(($k - $fingers / 2.0) * $pitch))}]
        lassign [probe m1 [expr {$x - 1}] $y1 [expr {$x + 1}] $y2] low high
        lappend stripes [list [expr {$x - $x1}] [expr {($low + $high) / 2 - $y1}] [expr {$high - $y1}]]
    }
    set first [expr {int(round((0.5 - $fingers / 2.0) * $pitch))}]
    set last [expr {-$first}]
    set stripe_top [lindex $stripes 0 2]
    lassign [probe m1 [expr {$first - 1}] [expr {$stripe_top + $y1 + 1}] [expr {$first + 1}] $y2] low high
    magic::popstack

    set cellinfo($name) [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
        stripes $stripes gate [list [expr {$first - $x1}] [expr {$last - $x1}] \
        [expr {$low - $y1}] [expr {$high - $y1}]] riser [expr {-$x1}]]
    return $name
}

proc res_cell {w l} {
    global cellinfo
    set name [cell_name res_high_po w$w l$l]
    if {[info exists cellinfo($name)]} {return $name}

    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set parameters [dict merge [${generator}_defaults] [dict create w $w l $l guard 0]]
    cellname create $name
    magic::pushstack $name
    ${generator}_draw $parameters
    select top cell
    lassign [box values] x1 y1 x2 y2
    lassign [probe m1 -1 $y1 1 0] bottom_low bottom_high
    lassign [probe m1 -1 0 1 $y2] top_low top_high
    magic::popstack

    set cellinfo($name) [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
        stripes [list [list [expr {-$x1}] [expr {($bottom_low + $bottom_high) / 2 - $y1}] 0]] \
        top [list [expr {-$x1}] [expr {($top_low + $top_high) / 2 - $y1}]]]
    return $name
}

proc mim_cell {w l} {
    global cellinfo
    set name [cell_name cap_mim_m3_1 w$w l$l]
    if {[info exists cellinfo($name)]} {return $name}

    set generator sky130::sky130_fd_pr__cap_mim_m3_1
    cellname create $name
    magic::pushstack $name
    ${generator}_draw [dict merge [${generator}_defaults] [dict create w $w l $l]]
    select top cell
    lassign [box values] x1 y1 x2 y2
    magic::popstack

    set cellinfo($name) [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
        left [expr {-$x1}] bottom [expr {-$y1}]]
    return $name
}

# unit cell and terminal nets of one token: a device name, or ~name for a
# dummy drawn in that device's cell with every terminal on the rail
proc unit {block token rail} {
    set dummy [string match ~* $token]
    set spec [device $block [string trimleft $token ~]]
    dict with spec {}
    if {$model eq "res_high_po"} {
        return [list [res_cell $w $l] [list $source] $drain]
    }
    set fingers [expr {$nf / $units}]
    set cell [mos_cell $model [expr {$w / double($nf)}] $l $fingers]
    if {$dummy} {
        set drain $rail
        set gate $rail
        set source $rail
    }
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return [list $cell $nets $gate]
}

proc model_of {block token} {
    dict get [device $block [string trimleft $token ~]] model
}

# placement patterns, built from the unit counts of the table
proc count {block name} {
    dict get [device $block $name] units
}

proc dummies {tokens} {
    concat ~[lindex $tokens 0] $tokens ~[lindex $tokens end]
}

proc array_of {block name} {
    lrepeat [count $block $name] $name
}

# ABBA ABBA ... so that equal counts share one centroid
proc interleave {block a b {na ""} {nb ""}} {
    set left($a) [expr {$na eq "" ? [count $block $a] : $na}]
    set left($b) [expr {$nb eq "" ? [count $block $b] : $nb}]
    set tokens {}
    for {set k 0} {$left($a) > 0 || $left($b) > 0} {incr k} {
        foreach name [expr {$k % 2 ? [list $b $a] : [list $a $b]}] {
            if {$left($name) > 0} {
                lappend tokens $name
                incr left($name) -1
            }
        }
    }
    return $tokens
}

# two lines crossed so that each device of the pair sits on both diagonals
proc cross {block a b} {
    set na [expr {[count $block $a] / 2}]
    set nb [expr {[count $block $b] / 2}]
    list [interleave $block $a $b $na $nb] [interleave $block $b $a $nb $na]
}

# halves mirrored about the centre, odd units in the middle
proc centroid {block names} {
    set half {}
    set middle {}
    foreach name $names {
        set n [count $block $name]
        if {$n % 2} {lappend middle $name}
        set counts($name) [expr {$n / 2}]
    }
    while {1} {
        set added 0
        foreach name $names {
            if {$counts($name) > 0} {
                lappend half $name
                incr counts($name) -1
                set added 1
            }
        }
        if {!$added} break
    }
    concat $half $middle [lreverse $half]
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell
}

# one line of unit cells: source and drain tracks below, gate tracks above.
# Returns the line's top and right edges, and adds each track to the block.
proc draw_line {block tokens rail x0 y0} {
    global cellinfo track_pitch track_width unit_gap model_gap tracks

    set units {}
    set down [list $rail]
    set up {}
    foreach token $tokens {
        lassign [unit $block $token $rail] cell nets gate
        lappend units [list $cell $nets $gate [model_of $block $token]]
        foreach net $nets {
            if {$net ni $down} {lappend down $net}
        }
        if {$gate ni $up} {lappend up $gate}
    }

    # unit cells
    set base [expr {$y0 + [llength $down] * $track_pitch + $track_pitch / 2}]
    set x $x0
    set top $base
    set previous ""
    set placed {}
    foreach entry $units {
        lassign $entry cell nets gate model
        if {$previous ne "" && $previous ne $model} {incr x [expr {$model_gap - $unit_gap}]}
        place $cell $x $base
        lappend placed [list $cell $nets $gate $x]
        set info $cellinfo($cell)
        set top [expr {max($top, $base + [dict get $info height])}]
        incr x [expr {[dict get $info width] + $unit_gap}]
        set previous $model
    }
    set right [expr {$x - $unit_gap}]
    set gate_base [expr {$top + $track_pitch / 2}]

    foreach entry $placed {
        lassign $entry cell nets gate x
        set info $cellinfo($cell)

        # sources and drains down to their tracks
        foreach stripe [dict get $info stripes] net $nets {
            lassign $stripe sx sy
            set sx [expr {$x + $sx}]
            set ty [expr {$y0 + [lsearch $down $net] * $track_pitch + $track_pitch / 2}]
            vwire m1 $sx [expr {$ty - $track_width / 2 - [u 0.06]}] [expr {$base + $sy}] [u 0.23]
            via via1 $sx $ty
            dict lappend tracks $net [list $ty $sx]
        }

        # gate, or the top end of a resistor, up to its track
        set ty [expr {$gate_base + [lsearch $up $gate] * $track_pitch + $track_pitch / 2}]
        if {[dict exists $info gate]} {
            lassign [dict get $info gate] gx1 gx2 gy1 gy2
            if {$gx2 > $gx1} {
                rect m1 [expr {$x + $gx1}] [expr {$base + $gy1}] [expr {$x + $gx2}] [expr {$base + $gy2}]
            }
            set rx [expr {$x + [dict get $info riser]}]
            set ry [expr {$base + ($gy1 + $gy2) / 2}]
        } else {
            lassign [dict get $info top] rx ry
            set rx [expr {$x + $rx}]
            set ry [expr {$base + $ry}]
        }
        vwire m1 $rx $ry [expr {$ty + $track_width / 2 + [u 0.06]}] [u 0.26]
        via via1 $rx $ty
        dict lappend tracks $gate [list $ty $rx]
    }

    return [list [expr {$gate_base + [llength $up] * $track_pitch}] $right]
}

# a group of lines in one guard ring, tied to the rail through its own track
proc draw_group {block kind lines x0 y0} {
    global ring_margin tracks
    if {$kind eq "p"} {
        set rail vdda
        set ring {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set rail vssa
        set ring {plus_diff_type psd plus_contact_type psc sub_type psub}
    }

    set contact [u [dict get $sky130::ruleset contact_size]]
    set inner [expr {$ring_margin + $contact}]
    set y [expr {$y0 + $inner}]
    set right $x0
    foreach tokens $lines {
        lassign [draw_line $block $tokens $rail [expr {$x0 + $inner}] $y] y line_right
        set right [expr {max($right, $line_right)}]
    }

    # ring centreline, measured to the contacts
    set left [expr {$x0 + $contact / 2}]
    set bottom [expr {$y0 + $contact / 2}]
    set ring_right [expr {$right + $ring_margin + $contact / 2}]
    set ring_top [expr {$y + $ring_margin + $contact / 2}]
    set cx [expr {($left + $ring_right) / 2}]
    set cy [expr {($bottom + $ring_top) / 2}]
    box values $cx $cy $cx $cy
    sky130::guard_ring [expr {($ring_right - $left) / 200.0}] [expr {($ring_top - $bottom) / 200.0}] \
        [dict merge $sky130::ruleset $ring {viagl 100 viagr 100}]

    # rail tracks meet the ring's left side
    foreach entry [dict get $tracks $rail] {
        lassign $entry ty tx
        if {$ty > $y0 && $ty < $ring_top} {
            via via1 $left $ty
        }
    }
    return [list [expr {$ring_top + $contact / 2}] [expr {$ring_right + $contact / 2}]]
}

# a block: a spine of metal 3 columns at its left, one for each net, with
# every track running left to its column, and the groups stacked to the right
proc draw_block {block groups x0 y0 bus_lines} {
    global column_pitch column_width track_width ring_gap tracks placed spans
    set tracks {}
    set placed($block) {}
    set spans($block) {}

    set nets {}
    foreach {kind lines} $groups {
        lappend nets [expr {$kind eq "p" ? "vdda" : "vssa"}]
        foreach tokens $lines {
            foreach token $tokens {
                if {![string match ~* $token]} {lappend placed($block) $token}
                set spec [device $block [string trimleft $token ~]]
                foreach key {drain gate source} {lappend nets [dict get $spec $key]}
            }
        }
    }
    set nets [lsearch -all -inline -not -exact [lsort -unique $nets] -]
    set columns {}
    set x [expr {$x0 + $column_width / 2}]
    foreach net $nets {
        dict set columns $net $x
        incr x $column_pitch
    }

    set y $y0
    incr x [u 1]
    set right $x
    foreach {kind lines} $groups {
        lassign [draw_group $block $kind $lines $x $y] top group_right
        set y [expr {$top + $ring_gap}]
        set right [expr {max($right, $group_right)}]
    }

    # tracks to the spine, and the spine to the bus
    dict for {net entries} $tracks {
        set cx [dict get $columns $net]
        set low 1e9
        set high -1e9
        foreach ty [lsort -unique [lmap entry $entries {lindex $entry 0}]] {
            set far [tcl::mathfunc::max {*}[lmap entry $entries {
                expr {[lindex $entry 0] == $ty ? [lindex $entry 1] : $cx}}]]
            hwire m2 $ty [expr {$cx - [u 0.2]}] [expr {$far + [u 0.2]}] $track_width
            via via2 $cx $ty
            set low [expr {min($low, $ty)}]
            set high [expr {max($high, $ty)}]
        }
        if {[dict exists $bus_lines $net]} {
            set by [dict get $bus_lines $net]
            via via2 $cx $by
            set low [expr {min($low, $by)}]
        }
        vwire m3 $cx [expr {$low - [u 0.4]}] [expr {$high + [u 0.4]}] $column_width
        dict set spans($block) $net [list $cx $low $high]
    }
    return [list $right $y $columns]
}

# decoupling capacitors stacked in one column, top plates joined by a metal 4
# strap on the left. The first device's bottom plates drop to the bus through
# their own metal 3 strap, each later one through a lane to the right.
proc draw_caps {block names x0 y0 bus_lines} {
    global cellinfo column_width
    set gap [u 2]
    set lane [u 1.5]
    set y $y0
    set drops {}
    foreach name $names {
        set spec [device $block $name]
        dict with spec {}
        set cell [mim_cell $w $l]
        set width [dict get $cellinfo($cell) width]
        set height [dict get $cellinfo($cell) height]
        set bottom $y
        for {set k 0} {$k < $nf} {incr k} {
            place $cell $x0 $y
            incr y [expr {$height + $gap}]
        }
        set top [expr {$y - $gap}]

        set bx [expr {$x0 + $width - [u 2]}]
        set by [dict get $bus_lines $drain]
        if {$bottom == $y0} {
            vwire m3 $bx $by $top [u 2]
        } else {
            set lx [expr {$x0 + $width + $lane * [llength $drops] / 2}]
            vwire m3 $bx $bottom $top [u 2]
            rect m3 $bx [expr {$bottom + [u 2]}] [expr {$lx + $column_width / 2}] [expr {$bottom + [u 4]}]
            set bx $lx
            vwire m3 $bx $by [expr {$bottom + [u 4]}] $column_width
        }
        via via2 $bx $by
        lappend drops $drain $bx
    }

    set tx [expr {$x0 + [u 3]}]
    vwire m4 $tx [expr {$y0 - [u 1.5]}] [expr {$y - $gap - [u 1]}] [u 2]
    via via3 $tx [expr {$y0 - [u 1.5]}]
    vwire m3 $tx [dict get $bus_lines vssa] [expr {$y0 - [u 1.3]}] $column_width
    via via2 $tx [dict get $bus_lines vssa]
    lappend drops vssa $tx
    return [list [expr {$x0 + $width + $lane * [llength $drops] / 2}] $drops]
}

# blocks side by side above the bus
load arasha_core
set bus_lines {}
set y [u 0.5]
foreach net $bus {
    dict set bus_lines $net $y
    incr y [u [expr {$net in {vdda vssa} ? 2.0 : 0.8}]]
}
set y0 [expr {$y + [u 2]}]

set x [u 0]
lassign [draw_caps bias {C2 C1} $x $y0 $bus_lines] right drops
set x [expr {$right + $block_gap}]

set bias [list \
    n [list {R1 R2 R3 R4 R5 R6}] \
    n [list [dummies [centroid bias {M1 M2 MB2}]]] \
    n [list [dummies [centroid bias {MR2 MC2 MC6 MQ2}]]] \
    n [list [dummies [list MC4 MN2 {*}[array_of bias MO2] {*}[array_of bias MC5]]]] \
    n [list {MS2 MS3 MI2 MP2 MS4 MC7 MC8 MN3 MO3 MR3}] \
    p [list {MI1 MP1 MB3 MQ3 MS1}] \
    p [list [dummies {MC1 MQ1}]] \
    p [list [dummies [centroid bias {M3 M4 MB1 MN1 MC3 MO1 MR1}]]]]
lassign [draw_block bias $bias $x $y0 $bus_lines] right top columns(bias)
set x [expr {$right + $block_gap}]

set cmfb [list \
    n [list [dummies [interleave cmfb MDA MDB]]] \
    p [list [dummies [concat [interleave cmfb MA1 MA2] [interleave cmfb MB1 MB2]]]] \
    p [list [dummies [interleave cmfb MTA MTB]]]]
lassign [draw_block cmfb $cmfb $x $y0 $bus_lines] right top columns(cmfb)
set x [expr {$right + $block_gap}]

set opamp [list \
    n [list [dummies [interleave opamp M7 M8]]] \
    n [list [concat [dummies [interleave opamp M5 M6]] M10]] \
    p [list [dummies [interleave opamp M3 M4]]] \
    p [lmap tokens [cross opamp M1 M2] {dummies $tokens}] \
    p [list [dummies [array_of opamp MT]]]]
lassign [draw_block opamp $opamp $x $y0 $bus_lines] right top columns(opamp)

# every unit of the table placed exactly once
foreach {block name model w l nf units drain gate source} $devices {
    if {$model ne "cap_mim_m3_1" && [llength [lsearch -all -exact $placed($block) $name]] != $units} {
        error "$block $name: [llength [lsearch -all -exact $placed($block) $name]] units placed, $units in the table"
    }
}

# bus lines between their outermost drops
set labels {}
set ends {}
foreach block {bias cmfb opamp} {
    dict for {net cx} $columns($block) {
        if {[dict exists $bus_lines $net]} {dict lappend ends $net $cx}
    }
}
foreach {net cx} $drops {dict lappend ends $net $cx}
foreach net $bus {
    set xs [dict get $ends $net]
    set y [dict get $bus_lines $net]
    set width [u [expr {$net in {vdda vssa} ? 1.4 : 0.4}]]
    set low [expr {[tcl::mathfunc::min {*}$xs] - [u 2]}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + [u 0.3]}]
    hwire m2 $y $low $high $width
    dict set labels $net [list m2 [expr {$low + [u 0.3]}] $y]
}

# ports and the inner nets that benches probe
foreach block {bias cmfb opamp} {
    dict for {net span} $spans($block) {
        if {$net in $ports && ![dict exists $labels $net]} {
            lassign $span cx low high
            dict set labels $net [list m3 $cx [expr {($low + $high) / 2}]]
        }
    }
}
foreach {block net} $probes {
    lassign [dict get $spans($block) $net] cx low high
    dict set labels x${block}_$net [list m3 $cx [expr {($low + $high) / 2}]]
}
dict for {net place} $labels {
    lassign $place layer x y
    box values $x $y $x $y
    label $net c $layer
    if {$net in $ports} {port make}
}

file mkdir build/layout
gds write build/layout/arasha_core.gds
quit -noprompt
