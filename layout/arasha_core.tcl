# sizes as in the schematics: W is the total width, nf the fingers, and each
# device is drawn as `units` equal cells. Resistors take their top and bottom
# ends as drain and source, capacitors their bottom and top plates.
#   block  device model          W       L      nf  units drain   gate    source
set devices {
    opamp  MT    pfet_01v8      168     1      14  7    tail    vbp     vdda
    opamp  M1    pfet_01v8      96.04   0.35   14  2    d1      inp     tail
    opamp  M2    pfet_01v8      96.04   0.35   14  2    d2      inn     tail
    opamp  M3    pfet_01v8_lvt  255.92  0.5    28  4    outn    vcasp   d1
    opamp  M4    pfet_01v8_lvt  255.92  0.5    28  4    outp    vcasp   d2
    opamp  M5    nfet_01v8_lvt  48.02   0.5    14  2    outn    vcasn   s5
    opamp  M6    nfet_01v8_lvt  48.02   0.5    14  2    outp    vcasn   s6
    opamp  M7    nfet_01v8_lvt  24      0.35   8   4    s5      vcmfb   vssa
    opamp  M8    nfet_01v8_lvt  24      0.35   8   4    s6      vcmfb   vssa
    opamp  M10   nfet_01v8_lvt  4       0.15   1   1    outp    eq      outn
    cmfb   MTA   pfet_01v8      24      1      2   2    ta      vbp     vdda
    cmfb   MTB   pfet_01v8      24      1      2   2    tb      vbp     vdda
    cmfb   MA1   pfet_01v8_lvt  12      0.35   2   2    na      cmp     ta
    cmfb   MA2   pfet_01v8_lvt  12      0.35   2   2    vcmfb   vcmo    ta
    cmfb   MB1   pfet_01v8_lvt  12      0.35   2   2    na      cmn     tb
    cmfb   MB2   pfet_01v8_lvt  12      0.35   2   2    vcmfb   vcmo    tb
    cmfb   MDA   nfet_01v8_lvt  6.86    0.35   2   2    na      na      vssa
    cmfb   MDB   nfet_01v8_lvt  6.86    0.35   2   2    vcmfb   vcmfb   vssa
    bias   MI1   pfet_01v8      1       0.15   1   1    enb     en      vdda
    bias   MI2   nfet_01v8      0.42    0.15   1   1    enb     en      vssa
    bias   M3    pfet_01v8      48      1      4   4    vbp     vbp     vdda
    bias   M4    pfet_01v8      48      1      4   4    vn      vbp     vdda
    bias   M1    nfet_01v8      16      1      4   4    vn      vn      vssa
    bias   M2    nfet_01v8      64      1      16  16   vbp     vn      rs
    bias   R1A   res_high_po    1.41    7.175  1   1    rs      -       vssa
    bias   R1B   res_high_po    1.41    7.175  1   1    rs      -       vssa
    bias   MP1   pfet_01v8      1       0.15   1   1    vbp     en      vdda
    bias   MP2   nfet_01v8      1       0.15   1   1    vn      enb     vssa
    bias   MS1   pfet_01v8      0.42    20     1   1    start   enb     vdda
    bias   MS2   nfet_01v8      1       1      1   1    start   vn      vssa
    bias   MS3   nfet_01v8      1       1      1   1    vbp     start   vssa
    bias   MS4   nfet_01v8      0.42    0.15   1   1    start   enb     vssa
    bias   MB1   pfet_01v8      48      1      4   4    vbuf    vbuf    vdda
    bias   MB2   nfet_01v8      16      1      4   4    vbuf    vn      vssa
    bias   MB3   pfet_01v8      1       0.15   1   1    vbuf    en      vdda
    bias   MR1   pfet_01v8      48      1      4   4    vsink   vbp     vdda
    bias   MR2   nfet_01v8      64      2      8   4    vsink   vsink   vssa
    bias   MR3   nfet_01v8      1       0.15   1   1    vsink   enb     vssa
    bias   MC9   pfet_01v8      32      0.15   4   4    ptop    enb     vdda
    bias   R2A   res_high_po    1.41    12.75  1   1    ptop    -       pmid
    bias   R2B   res_high_po    1.41    12.75  1   1    pmid    -       ptail
    bias   MC1   pfet_01v8      27.44   0.35   4   2    shift   vcmi    ptail
    bias   MC2   nfet_01v8      32      2      4   2    shift   vsink   vssa
    bias   MC4   nfet_01v8_lvt  20      10     1   1    vssa    shift   vssa
    bias   MC5   nfet_01v8_lvt  16      0.5    4   2    vdda    shift   vcmi
    bias   MC6   nfet_01v8      64      2      8   4    vcmi    vsink   vssa
    bias   MC7   nfet_01v8      0.42    0.15   1   1    shift   enb     vssa
    bias   MC8   nfet_01v8      1       0.15   1   1    vcmi    enb     vssa
    bias   C1    cap_mim_m3_1   22.3    22.3   4   4    vcmi    -       vssa
    bias   MQ1   pfet_01v8_lvt  73.12   0.5    8   4    vcasp   vcasp   ctop
    bias   MQ2   nfet_01v8      32      2      4   2    vcasp   vsink   vssa
    bias   MQ3   nfet_01v8      1       0.15   1   1    vcasp   enb     vssa
    bias   MN1   pfet_01v8      24      1      2   2    vcasn   vbp     vdda
    bias   MN2   nfet_01v8_lvt  13.72   0.5    4   1    vcasn   vcasn   nload
    bias   R5    res_high_po    1.41    21     1   1    nload   -       vssa
    bias   MN3   nfet_01v8      1       0.15   1   1    vcasn   enb     vssa
    bias   MO1   pfet_01v8      48      1      4   4    ctop    vbp     vdda
    bias   R3    res_high_po    1.41    19.7   1   1    ctop    -       vcmo
    bias   MO2   nfet_01v8_lvt  48      0.5    12  6    vcmo    vcmo    oload
    bias   R6A   res_high_po    0.35    1      1   1    oload   -       vssa
    bias   R6B   res_high_po    0.35    1      1   1    oload   -       vssa
    bias   MO3   nfet_01v8      1       0.15   1   1    vcmo    enb     vssa
    bias   C2    cap_mim_m3_1   22.3    22.3   2   2    vcmo    -       vssa
}

# nets shared by the blocks; any other net is local to its block and named
# block:net here. The bus under the blocks carries the first group, bottom first.
set bus {vssa vdda vcmi vcasp vcasn vbp vcmo bias:ctop bias:ptop bias:shift vcmfb}
set shared [concat $bus {inp inn outp outn cmp cmn eq en vbuf}]

# ports, labelled on the bus or else on a column of their block
set ports {inp inn outp outn cmp cmn eq en vcmi vbuf vdda vssa}

# labelled inner nets that benches probe
set probes {bias:rs}

# mirror partners of the opamp: the first of each pair has its column at the
# left of the opamp, the second at the right, the innermost pair first
set pairs {outn outp opamp:d1 opamp:d2 opamp:s5 opamp:s6 inp inn}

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

# device lookup; a net that the blocks do not share is named block:net
proc device {block name} {
    global devices shared
    foreach {b n model w l nf units drain gate source} $devices {
        if {$b eq $block && $n eq $name} {
            foreach key {drain gate source} {
                set net [set $key]
                if {$net ne "-" && $net ni $shared} {set $key $block:$net}
            }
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

# a token is block:device, with ~ in front for a dummy drawn in that device's
# cell with every terminal on the rail, and ' behind for the cell with its
# source and drain stripes swapped, as the mirror image of its partner
proc token_parts {token} {
    set dummy [string match ~* $token]
    set flip [string match *' $token]
    lassign [split [string trim $token ~'] :] block name
    list $block $name $dummy $flip
}

proc unit {token rail} {
    lassign [token_parts $token] block name dummy flip
    set spec [device $block $name]
    dict with spec {}
    if {$model eq "res_high_po"} {
        return [list [res_cell $w $l] [list $source] $drain $model]
    }
    set fingers [expr {$nf / $units}]
    set cell [mos_cell $model [expr {round($w / double($nf) * 200) / 200.0}] $l $fingers]
    if {$dummy} {
        set drain $rail
        set gate $rail
        set source $rail
    }
    if {$flip} {lassign [list $drain $source] source drain}
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return [list $cell $nets $gate $model]
}

# placement patterns, built from the unit counts of the table
proc count {token} {
    lassign [token_parts $token] block name
    dict get [device $block $name] units
}

proc dummies {tokens} {
    concat ~[lindex $tokens 0] $tokens ~[lindex $tokens end]
}

# ABBA ABBA ... so that equal counts share one centroid
proc interleave {a b} {
    set left($a) [count $a]
    set left($b) [count $b]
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

# halves mirrored about the centre, odd units in the middle
proc centroid {names} {
    set half {}
    set middle {}
    foreach name $names {
        set n [count $name]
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

# as centroid, with each device's units spread evenly over the half
proc spread {names} {
    set slots {}
    set middle {}
    foreach name $names {
        set n [count $name]
        if {$n % 2} {lappend middle $name}
        set n [expr {$n / 2}]
        for {set k 0} {$k < $n} {incr k} {
            lappend slots [list [expr {($k + 0.5) / $n}] [lsearch $names $name] $name]
        }
    }
    set half [lmap slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {lindex $slot 2}]
    concat $half $middle [lreverse $half]
}

# the left half as given, the right half its mirror image: each device
# replaced by its partner, with the stripes swapped in a cell of odd fingers
proc mirrored {half {middle {}}} {
    global partner
    set right {}
    foreach token [lreverse $half] {
        lassign [token_parts $token] block name dummy flip
        set other [expr {[info exists partner($block:$name)] ? $partner($block:$name) : "$block:$name"}]
        set spec [device $block $name]
        if {[dict get $spec nf] / [dict get $spec units] % 2} {set flip [expr {!$flip}]}
        lappend right [expr {$dummy ? "~" : ""}]$other[expr {$flip ? "'" : ""}]
    }
    concat $half $middle $right
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell
}

# track rows of a line: the rail farthest from the devices, then the other
# nets, then the mirror pairs with the innermost in the middle. A line with
# swapped rows takes each pair the other way round, so that two such lines
# give both nets of a pair the same riser lengths.
proc rows {nets rail below swapped} {
    global pairs
    set inner {}
    set outer {}
    foreach {a b} $pairs {
        if {$swapped} {lassign [list $a $b] b a}
        if {$a in $nets} {set inner [concat [list $a] $inner]}
        if {$b in $nets} {lappend outer $b}
    }
    set others {}
    foreach net $nets {
        if {$net ni $inner && $net ni $outer && $net ne $rail} {lappend others $net}
    }
    if {$below} {
        return [concat [expr {$rail in $nets ? [list $rail] : {}}] $others $inner $outer]
    }
    return [concat $inner $outer $others]
}

proc line_width {tokens rail} {
    global cellinfo unit_gap model_gap
    if {[lindex $tokens 0] eq "<>"} {set tokens [lrange $tokens 1 end]}
    set width 0
    set previous ""
    foreach token $tokens {
        lassign [unit $token $rail] cell nets gate model
        if {$previous ne ""} {
            incr width [expr {$previous eq $model ? $unit_gap : $model_gap}]
        }
        incr width [dict get $cellinfo($cell) width]
        set previous $model
    }
    return $width
}

# one line of unit cells: source and drain tracks below, gate tracks above.
# Returns the line's top and right edges, and adds each track to the block.
proc draw_line {tokens rail x0 y0} {
    global cellinfo track_pitch track_width unit_gap model_gap tracks placed
    set swapped [expr {[lindex $tokens 0] eq "<>"}]
    if {$swapped} {set tokens [lrange $tokens 1 end]}

    set units {}
    set down [list $rail]
    set up {}
    foreach token $tokens {
        lassign [unit $token $rail] cell nets gate model
        lappend units [list $cell $nets $gate $model]
        foreach net $nets {
            if {$net ni $down} {lappend down $net}
        }
        if {$gate ni $up} {lappend up $gate}
        lassign [token_parts $token] block name dummy
        if {!$dummy} {lappend placed $block:$name}
    }
    set down [rows $down $rail 1 $swapped]
    set up [rows $up $rail 0 $swapped]

    # unit cells
    set base [expr {$y0 + [llength $down] * $track_pitch + $track_pitch / 2}]
    set x $x0
    set top $base
    set previous ""
    set cells {}
    foreach entry $units {
        lassign $entry cell nets gate model
        if {$previous ne "" && $previous ne $model} {incr x [expr {$model_gap - $unit_gap}]}
        place $cell $x $base
        lappend cells [list $cell $nets $gate $x]
        set info $cellinfo($cell)
        set top [expr {max($top, $base + [dict get $info height])}]
        incr x [expr {[dict get $info width] + $unit_gap}]
        set previous $model
    }
    set right [expr {$x - $unit_gap}]
    set gate_base [expr {$top + $track_pitch / 2}]

    foreach entry $cells {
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

# a group of lines in one guard ring, tied to the rail through its own track.
# The lines start at x0, or are centred on the axis when one is given.
proc draw_group {kind lines x0 y0 {axis ""}} {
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
    set widths [lmap tokens $lines {line_width $tokens $rail}]
    set widest [tcl::mathfunc::max {*}$widths]
    if {$axis ne ""} {set x0 [expr {$axis - $widest / 2 - $inner}]}
    set y [expr {$y0 + $inner}]
    foreach tokens $lines width $widths {
        set start [expr {$axis eq "" ? $x0 + $inner : $axis - $width / 2}]
        lassign [draw_line $tokens $rail $start $y] y
    }

    # ring centreline, measured to the contacts
    set left [expr {$x0 + $contact / 2}]
    set bottom [expr {$y0 + $contact / 2}]
    set ring_right [expr {$x0 + $inner + $widest + $ring_margin + $contact / 2}]
    set ring_top [expr {$y + $ring_margin + $contact / 2}]
    set cx [expr {($left + $ring_right) / 2}]
    set cy [expr {($bottom + $ring_top) / 2}]
    box values $cx $cy $cx $cy
    sky130::guard_ring [expr {($ring_right - $left) / 200.0}] [expr {($ring_top - $bottom) / 200.0}] \
        [dict merge $sky130::ruleset $ring {viagl 100 viagr 100}]

    # rail tracks meet both sides of the ring
    foreach entry [dict get $tracks $rail] {
        lassign $entry ty tx
        if {$ty > $y0 && $ty < $ring_top} {
            via via1 $left $ty
            via via1 $ring_right $ty
            dict lappend tracks $rail [list $ty $left] [list $ty $ring_right]
        }
    }
    return [list [expr {$ring_top + $contact / 2}] [expr {$x0 - $contact / 2}] [expr {$ring_right + $contact / 2}]]
}

# nets of a block's groups, in the order they first appear
proc block_nets {groups} {
    set nets {}
    foreach {kind lines} $groups {
        set rail [expr {$kind eq "p" ? "vdda" : "vssa"}]
        if {$rail ni $nets} {lappend nets $rail}
        foreach tokens $lines {
            foreach token $tokens {
                if {$token eq "<>"} continue
                lassign [token_parts $token] block name dummy
                if {$dummy} continue
                set spec [device $block $name]
                foreach key {drain gate source} {
                    set net [dict get $spec $key]
                    if {$net ne "-" && $net ni $nets} {lappend nets $net}
                }
            }
        }
    }
    return $nets
}

# groups stacked from y0, then every track run to the metal 3 column of its
# net and each column of a bus net down to its bus line
proc draw_block {groups columns y0 bus_lines {axis ""}} {
    global column_width ring_gap tracks spans
    set tracks {}
    set y $y0
    set left 1e12
    set right -1e12
    foreach {kind lines} $groups {
        lassign [draw_group $kind $lines [dict get $columns :start] $y $axis] top group_left group_right
        set y [expr {$top + $ring_gap}]
        set left [expr {min($left, $group_left)}]
        set right [expr {max($right, $group_right)}]
    }

    dict for {net entries} $tracks {
        set cx [dict get $columns $net]
        set low 1e12
        set high -1e12
        foreach ty [lsort -unique [lmap entry $entries {lindex $entry 0}]] {
            set xs [list $cx]
            foreach entry $entries {
                if {[lindex $entry 0] == $ty} {lappend xs [lindex $entry 1]}
            }
            hwire m2 $ty [expr {[tcl::mathfunc::min {*}$xs] - [u 0.2]}] \
                [expr {[tcl::mathfunc::max {*}$xs] + [u 0.2]}] [u 0.3]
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
        dict set spans $net [list $cx $low $high]
    }
    return [list $left $right $y]
}

# columns at the left of a block, one for each net, then the groups
proc spine_columns {nets x0} {
    global column_pitch column_width
    set columns {}
    set x [expr {$x0 + $column_width / 2}]
    foreach net $nets {
        dict set columns $net $x
        incr x $column_pitch
    }
    dict set columns :start [expr {$x + [u 1]}]
    return $columns
}

# columns of a mirrored block: the first of each pair outside the groups on
# the left, its partner mirrored on the right, and every other net on the axis
proc mirror_columns {nets axis half_width} {
    global pairs column_pitch
    set columns {}
    set k 0
    foreach {a b} $pairs {
        if {$a ni $nets && $b ni $nets} continue
        set offset [expr {$half_width + [u 1] + ([llength $pairs] / 2 - $k) * $column_pitch}]
        dict set columns $a [expr {$axis - $offset}]
        dict set columns $b [expr {$axis + $offset}]
        incr k
    }
    set others [lmap net $nets {expr {[dict exists $columns $net] ? [continue] : $net}}]
    set x [expr {$axis - (([llength $others] - 1) * $column_pitch) / 2}]
    foreach net $others {
        dict set columns $net $x
        incr x $column_pitch
    }
    dict set columns :start 0
    return $columns
}

# decoupling capacitors stacked in one column, top plates joined by a metal 4
# strap on the left. The first device's bottom plates drop to the bus through
# their own metal 3 strap, each later one through a lane to the right.
proc draw_caps {names x0 y0 bus_lines} {
    global cellinfo column_width
    set gap [u 2]
    set lane [u 1.5]
    set y $y0
    set drops {}
    foreach name $names {
        set spec [device bias $name]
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

# bias: the vbp mirror and the vn and vsink mirrors as common-centroid arrays
set bias [list \
    n [list {bias:R1A bias:R1B bias:R6A bias:R6B}] \
    n [list [dummies [spread {bias:M2 bias:M1 bias:MB2}]]] \
    n [list [dummies [spread {bias:MR2 bias:MQ2 bias:MC6 bias:MC2}]]] \
    n [list [concat [dummies [spread {bias:MC5 bias:MO2}]] bias:MC4]] \
    n [list {bias:MS2 bias:MS3 bias:MI2 bias:MP2 bias:MS4 bias:MC7 bias:MC8 bias:MN3 bias:MO3 bias:MR3 bias:MQ3}] \
    p [list {bias:MI1 bias:MP1 bias:MB3 bias:MS1 bias:MC9 bias:MC9 bias:MC9 bias:MC9}] \
    p [list [dummies [spread {bias:M3 bias:M4 bias:MR1 bias:MB1 bias:MN1 bias:MO1}]]]]

# cmfb: both sensing pairs in one array
set cmfb [list \
    n [list [dummies [interleave cmfb:MDA cmfb:MDB]]] \
    p [list [dummies [centroid {cmfb:MA1 cmfb:MA2 cmfb:MB1 cmfb:MB2}]]] \
    p [list [dummies [interleave cmfb:MTA cmfb:MTB]]]]

# opamp: each line the mirror image of itself and each pair of lines crossed,
# the cascode lines in rings of their own for the latch-up distance,
# with the replicas of the bias beside the devices they copy, and the replica
# resistors in a line below. <> swaps the track rows of a line.
foreach {a b} {opamp:M1 opamp:M2 opamp:M3 opamp:M4 opamp:M5 opamp:M6 opamp:M7 opamp:M8} {
    set partner($a) $b
    set partner($b) $a
}
set opamp [list \
    n [list {bias:R5 bias:R2A bias:R3 bias:R2B}] \
    n [list [mirrored {~opamp:M7 opamp:M7 opamp:M8 opamp:M8 opamp:M7}]] \
    n [list [mirrored {~opamp:M5 opamp:M5} bias:MN2] [concat <> [mirrored {~opamp:M6 opamp:M6} opamp:M10]]] \
    p [list [mirrored {~bias:MQ1 bias:MQ1 opamp:M3 opamp:M4}]] \
    p [list [concat <> [mirrored {~bias:MQ1 bias:MQ1 opamp:M4 opamp:M3}]]] \
    p [list [mirrored {~opamp:M1 opamp:M1} bias:MC1] [concat <> [mirrored {~opamp:M2 opamp:M2} bias:MC1]]] \
    p [list [mirrored {~opamp:MT opamp:MT opamp:MT opamp:MT} opamp:MT]]]

# blocks side by side above the bus
load arasha_core
set bus_lines {}
set y [u 0.5]
foreach net $bus {
    dict set bus_lines $net $y
    incr y [u [expr {$net in {vdda vssa} ? 2.0 : 0.8}]]
}
set y0 [expr {$y + [u 2]}]
set placed {}

set x [u 0]
lassign [draw_caps {C2 C1} $x $y0 $bus_lines] right drops
set x [expr {$right + $block_gap}]

set ends {}
foreach {net cx} $drops {dict lappend ends $net $cx}
foreach name {bias cmfb} {
    set columns [spine_columns [block_nets [set $name]] $x]
    lassign [draw_block [set $name] $columns $y0 $bus_lines] left right
    dict for {net cx} $columns {
        if {[dict exists $bus_lines $net]} {dict lappend ends $net $cx}
    }
    set x [expr {$right + $block_gap}]
}

# the opamp's axis, half its widest line and ring from the left columns
set nets [block_nets $opamp]
set widest 0
foreach {kind lines} $opamp {
    foreach tokens $lines {
        set widest [expr {max($widest, [line_width $tokens [expr {$kind eq "p" ? "vdda" : "vssa"}]])}]
    }
}
set half_width [expr {$widest / 2 + $ring_margin + 2 * [u [dict get $sky130::ruleset contact_size]]}]
set axis [expr {$x + $half_width + [u 1] + ([llength $pairs] / 2 + 1) * $column_pitch}]
set columns [mirror_columns $nets $axis $half_width]
draw_block $opamp $columns $y0 $bus_lines $axis
dict for {net cx} $columns {
    if {[dict exists $bus_lines $net]} {dict lappend ends $net $cx}
}

# every unit of the table placed exactly once
foreach {block name model w l nf units drain gate source} $devices {
    set drawn [llength [lsearch -all -exact $placed $block:$name]]
    if {$model ne "cap_mim_m3_1" && $drawn != $units} {
        error "$block $name: $drawn units placed, $units in the table"
    }
}

# bus lines between their outermost drops
set labels {}
foreach net $bus {
    set xs [dict get $ends $net]
    set y [dict get $bus_lines $net]
    set width [u [expr {$net in {vdda vssa} ? 1.4 : 0.4}]]
    set low [expr {[tcl::mathfunc::min {*}$xs] - [u 2]}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + [u 0.3]}]
    hwire m2 $y $low $high $width
    dict set labels $net [list m2 [expr {$low + [u 0.3]}] $y]
}

# ports and the inner nets that benches probe, besides the bus lines
foreach net [concat $ports $probes] {
    if {[dict exists $labels $net]} continue
    lassign [dict get $spans $net] cx low high
    dict set labels $net [list m3 $cx [expr {($low + $high) / 2}]]
}
dict for {net place} $labels {
    lassign $place layer x y
    box values $x $y $x $y
    label [expr {[string match *:* $net] ? "x[string map {: _} $net]" : $net}] c $layer
    if {$net in $ports} {port make}
}

file mkdir build/layout
gds write build/layout/arasha_core.gds
quit -noprompt
