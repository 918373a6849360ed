set build [pwd]
set grid 0.005

proc rect {layer x0 y0 x1 y1} {
    box [format %.3f $x0]um [format %.3f $y0]um [format %.3f $x1]um [format %.3f $y1]um
    paint $layer
}

# via1 with both metals extended along a vertical stub, so that stripes at the
# minimum pitch keep their spacing
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via {kind x y {size 0}} {
    set half [expr {$size > 0 ? $size / 2.0 : ($kind eq "via1" ? 0.13 : ($kind eq "via2" ? 0.14 : ($kind eq "via3" ? 0.16 : 0.6)))}]
    box [format %.3f [expr {$x - $half}]]um [format %.3f [expr {$y - $half}]]um [format %.3f [expr {$x + $half}]]um [format %.3f [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# terminal shapes of a placed generator cell, in um: viali and via3 rectangles
proc shapes {instance layer} {
    global build grid written
    set def [instance list celldef $instance]
    set path [file join $build $def.mag]
    # a generated cell is written once a run, so that no file of an earlier run is read
    if {![info exists written($def)]} {
        cellname filepath $def $build
        writeall force $def
        set written($def) 1
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    lassign [instance list abutment $instance] px py
    set found {}
    set rects {}
    set current ""
    set fx ""
    set fy ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} { continue }
        # a cell without a fixed box is placed by the extent of its paint, wells aside
        if {$current ni {checkpaint pwell nwell} && [regexp {^rect (-?\d+) (-?\d+)} $line -> x0 y0]} {
            if {$fx eq "" || $x0 < $fx} { set fx $x0 }
            if {$fy eq "" || $y0 < $fy} { set fy $y0 }
        }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    regexp {FIXED_BBOX (-?\d+) (-?\d+)} $text -> fx fy
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        lappend found [lmap {v f p} [list $x0 $fx $px $y0 $fy $py $x1 $fx $px $y1 $fy $py] { expr {$grid * ($v - $f + $p)} }]
    }
    return $found
}

# a generator cell with its left edge at x and its centre at y; returns its right edge
proc place {name device x y args} {
    global grid
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    lassign [instance list abutment $name] x0 y0 x1 y1
    select cell $name
    set dx [expr {round(($x - $grid * $x0) / $grid) * $grid}]
    set dy [expr {round(($y - $grid * ($y0 + $y1) / 2.0) / $grid) * $grid}]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
    return [expr {$x + $grid * ($x1 - $x0)}]
}

# source, drain and gate contacts of a placed transistor
proc mos_terminals {name {flipped 0}} {
    set contacts [shapes $name viali]
    set diffusion {}
    foreach r $contacts {
        lassign $r x0 y0 x1 y1
        if {$y1 - $y0 > $x1 - $x0 + 0.01} { lappend diffusion $r }
    }
    set top [tcl::mathfunc::max {*}[lmap r $diffusion { lindex $r 3 }]]
    set bottom [tcl::mathfunc::min {*}[lmap r $diffusion { lindex $r 1 }]]
    set gates {}
    set ring {}
    foreach r $contacts {
        lassign $r x0 y0 x1 y1
        if {$r in $diffusion} { continue }
        set above [expr {$y0 >= $top}]
        set below [expr {$y1 <= $bottom}]
        if {($above && !$flipped) || ($below && $flipped)} { lappend gates $r } elseif {$above || $below} { lappend ring $r }
    }
    return [dict create diffusion [lsort -real -index 0 $diffusion] gates $gates ring $ring]
}

proc centre {r} {
    lassign $r x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# a metal2 stub from a metal1 contact to a metal3 rail
proc tap {r net block {lift 0} {shift 0}} {
    global rail_y
    lassign [centre $r] x y
    set x [expr {round($x / 0.005) * 0.005}]
    set y [expr {round($y / 0.005) * 0.005}]
    if {$lift != 0 || $shift != 0} {
        # metal1 from the contact to a via point clear of the neighbouring stubs
        set x1 [expr {round(($x + $shift) / 0.005) * 0.005}]
        set y1 [expr {round(($y + $lift) / 0.005) * 0.005}]
        rect metal1 [expr {min($x, $x1) - 0.13}] [expr {min($y, $y1) - 0.13}] [expr {max($x, $x1) + 0.13}] [expr {max($y, $y1) + 0.13}]
        set x $x1
        set y $y1
    }
    if {![info exists rail_y($net,$block)]} { error "no rail $net in block $block" }
    set target $rail_y($net,$block)
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $target)}] [expr {$x + 0.13}] [expr {max($y, $target)}]
    via via2 $x $target
}

# A row of transistors from x, centred on y. Each entry is a name, a model, W, L,
# fingers, and the drain, gate, source and body nets. Gates are tapped to the
# block above and diffusion and body to the block below, or the other way round
# in a flipped row. A minimum-length device is drawn as parallel single fingers,
# since the generator alternates the gate contacts of its fingers. Returns the
# right edge.
proc row {devices x y gate_block diffusion_block {flipped 0} {gap 1.0}} {
    global requests
    set expanded {}
    foreach {name model w l nf drain gate source body} $devices {
        if {$l < 0.2 && $nf > 1} {
            for {set k 1} {$k <= $nf} {incr k} {
                lappend expanded ${name}_$k $model [expr {double($w) / $nf}] $l 1 $drain $gate $source $body
            }
        } else {
            lappend expanded $name $model $w $l $nf $drain $gate $source $body
        }
    }
    foreach {name model w l nf drain gate source body} $expanded {
        set options [expr {$flipped ? {topc 0 botc 1 viagt 100} : {topc 1 botc 0 viagb 100}}]
        set x [expr {[place $name sky130_fd_pr__$model $x $y w [expr {double($w) / $nf}] l $l nf $nf guard 1 {*}$options] + $gap}]
        set t [mos_terminals $name $flipped]
        set index 0
        foreach stripe [dict get $t diffusion] {
            lappend requests $stripe [expr {$index % 2 ? $source : $drain}] $diffusion_block 0 0
            incr index
        }
        foreach pad [dict get $t gates] {
            lappend requests $pad $gate $gate_block [expr {$flipped ? -0.3 : 0.3}] 0
        }
        set ring [lsort -real -index 0 [dict get $t ring]]
        lappend requests [lindex $ring 0] $body $diffusion_block 0 -0.45
    }
    return $x
}

# A resistor standing in a row, its upper end tapped up and its lower end down.
# Long resistors are folded by the generator into an odd number of legs, so
# that the ends stay at the top and bottom; their contacts get metal1 here.
proc resistor {name device x y length width top bottom up down {legs 1} args} {
    global requests
    set size [expr {$width ne "" ? [list w $width] : {}}]
    if {$legs > 1} {
        # each bend of an n-diffusion snake extracts 0.63 um short, so the legs make it up
        set leg [expr {($length + 0.63 * ($legs - 1)) / $legs}]
        set x [place $name $device $x $y l $leg nx $legs snake 1 {*}$size {*}$args]
    } else {
        set x [place $name $device $x $y l $length {*}$size {*}$args]
    }

    # the generator leaves the end contacts of a snake on li, so they get metal1 here
    set ends [shapes $name viali]
    if {[llength $ends] == 0} {
        foreach layer {ndiffc pdiffc xpolycontact} { lappend ends {*}[shapes $name $layer] }
        foreach r $ends {
            lassign $r x0 y0 x1 y1
            rect viali $x0 $y0 $x1 $y1
            rect metal1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
        }
    }
    set ends [lsort -real -index 1 $ends]
    lappend requests [lindex $ends end] $top $up 0 0 [lindex $ends 0] $bottom $down 0 0
    return [expr {$x + 0.6}]
}

# Metal3 rails for every tap request, in the order given for each block from
# its top y down. A rail runs from x0 to its last tap, so that rails of the same
# block share no more length than they must. Nets met in more than one block are
# joined by metal4 columns left of x0, in the order of columns; ports are
# labelled at x0.
proc route {blocks x0 ports {columns {}}} {
    global requests risers rail_y
    foreach {r net block lift shift} $requests {
        lassign [centre $r] x
        set end($net,$block) [expr {max([info exists end($net,$block)] ? $end($net,$block) : $x0, $x + $shift + 1.0)}]
    }
    foreach {x y net block width} $risers {
        set end($net,$block) [expr {max([info exists end($net,$block)] ? $end($net,$block) : $x0, $x + 1.0)}]
    }
    foreach {block top order} $blocks {
        set y $top
        set below 0.25
        foreach entry $order {
            lassign [split $entry /] net width
            set half [expr {$width eq "" ? 0.25 : $width / 2.0}]
            set y [expr {$y - $below - 0.4 - $half}]
            set rail_y($net,$block) $y
            set x1 [expr {[info exists end($net,$block)] ? $end($net,$block) : $x0 + 2.0}]
            rect metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            set below $half
        }
    }
    foreach {r net block lift shift} $requests { tap $r $net $block $lift $shift }
    foreach {x y net block width} $risers {
        set target $rail_y($net,$block)
        rect metal4 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] [expr {$target + 0.3}]
        via via3 $x $target 0.4
    }
    set nets [lsort -unique [lmap key [array names rail_y] { lindex [split $key ,] 0 }]]
    set column [expr {$x0 - 1.0}]
    foreach net [concat $columns [lmap net $nets { expr {$net in $columns ? [continue] : $net} }]] {
        set ys [lmap key [array names rail_y $net,*] { set rail_y($key) }]
        if {[llength $ys] < 2} { continue }
        rect metal4 [expr {$column - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$column + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        foreach y $ys {
            rect metal3 [expr {$column - 0.3}] [expr {$y - 0.25}] $x0 [expr {$y + 0.25}]
            via via3 $column $y
        }
        set column [expr {$column - 1.2}]
    }
    foreach {net block} $ports {
        set y $rail_y($net,$block)
        box [format %.3f $x0]um [format %.3f [expr {$y - 0.25}]]um [format %.3f [expr {$x0 + 1.0}]]um [format %.3f [expr {$y + 0.25}]]um
        label $net center metal3
        port make
    }
    set requests {}
    set risers {}
    array unset rail_y
}

proc shift {name dx dy} {
    select cell $name
    if {$dx >= 0} { move e [format %.3f $dx]um } else { move w [format %.3f [expr {-$dx}]]um }
    if {$dy >= 0} { move n [format %.3f $dy]um } else { move s [format %.3f [expr {-$dy}]]um }
    select clear
}

# a MIM array with its top-left plate corner at x y; returns the plates and
# strips by column and row, columns from the left and rows from the top
proc mim_array {name x y nx ny tconnect} {
    place $name sky130_fd_pr__cap_mim_m3_1 0 0 w 6.32 l 6.32 nx $nx ny $ny tconnect $tconnect bconnect 1
    set plates [shapes $name mimcapcontact]
    set left [tcl::mathfunc::min {*}[lmap r $plates { lindex $r 0 }]]
    set top [tcl::mathfunc::max {*}[lmap r $plates { lindex $r 3 }]]
    set dx [expr {round(($x - $left) / 0.005) * 0.005}]
    set dy [expr {round(($y - $top) / 0.005) * 0.005}]
    shift $name $dx $dy
    set plates [lsort -real -index 0 [shapes $name mimcapcontact]]
    set strips [lsort -real -index 0 [shapes $name via3]]
    set grid [dict create]
    foreach kind {plate strip} list [list $plates $strips] {
        set xs [lsort -unique -real [lmap r $list { format %.2f [lindex $r 0] }]]
        set ys [lsort -unique -real -decreasing [lmap r $list { format %.2f [lindex $r 1] }]]
        foreach r $list {
            set column [lsearch -exact $xs [format %.2f [lindex $r 0]]]
            set row [lsearch -exact $ys [format %.2f [lindex $r 1]]]
            dict set grid $kind,$column,$row $r
        }
    }
    return $grid
}

# metal4 bar over the strip ends that join each column's bottom plates
proc bottom_bar {grid nx} {
    set first [dict get $grid strip,0,0]
    set last [dict get $grid strip,[expr {$nx - 1}],0]
    set y [lindex $first 3]
    rect metal4 [expr {[lindex $first 0] - 0.1}] [expr {$y + 0.2}] [expr {[lindex $last 2] + 0.1}] [expr {$y + 0.9}]
    return [list [expr {[lindex $first 0] - 0.1}] [expr {$y + 0.2}] [expr {[lindex $last 2] + 0.1}] [expr {$y + 0.9}]]
}

# a metal4 riser from y up to a rail, drawn once the rails exist
proc riser {x y net block {width 1.0}} {
    global risers
    lappend risers $x $y $net $block $width
}

# A MIM array of one capacitor: every top plate through via4 to metal5 row
# straps and a metal5 spine at the right, the bottom plates by the metal4 bar;
# both reach their rails by risers. Returns the right edge.
proc mim_block {name x y nx ny top bottom top_block bottom_block {width 1.0}} {
    set grid [mim_array $name $x $y $nx $ny 0]
    set right [expr {[lindex [dict get $grid strip,[expr {$nx - 1}],0] 2] + 3.0}]
    set top_edge [lindex [dict get $grid plate,0,0] 3]
    for {set row 0} {$row < $ny} {incr row} {
        for {set column 0} {$column < $nx} {incr column} {
            lassign [centre [dict get $grid plate,$column,$row]] px py
            via4_at $px $py
        }
        lassign [centre [dict get $grid plate,0,$row]] px py
        rect metal5 [expr {$px - 0.8}] [expr {$py - 0.8}] [expr {$right + 0.8}] [expr {$py + 0.8}]
    }
    rect metal5 [expr {$right - 0.8}] [expr {$py - 0.8}] [expr {$right + 0.8}] [expr {$top_edge + 3.0}]
    via4_at $right [expr {$top_edge + 2.2}]
    riser $right [expr {$top_edge + 2.2}] $top $top_block $width
    set bar [bottom_bar $grid $nx]
    riser [expr {([lindex $bar 0] + [lindex $bar 2]) / 2.0}] [lindex $bar 3] $bottom $bottom_block
    return [expr {$right + 0.8}]
}

proc via4_at {x y} {
    box [format %.3f [expr {$x - 0.7}]]um [format %.3f [expr {$y - 0.7}]]um [format %.3f [expr {$x + 0.7}]]um [format %.3f [expr {$y + 0.7}]]um
    sky130::via4_draw
}


proc draw_csa_amp {} {
    global requests risers

    # The rows and rails stand on the tallest finger of each row, 16 um of nfet
    # and 20 um of pfet.
    set n_half 8.0
    set p_half 10.0
    set ngate_top [expr {$n_half + 6.6}]
    set low_top [expr {-$n_half - 4.0}]
    set pgate_top [expr {$ngate_top + 9.4}]
    set p_row [expr {$pgate_top + 5.0 + $p_half}]
    set high_top [expr {$p_row + $p_half + 10.0}]
    set mim_top [expr {$low_top - 21.0}]

    # fold sink, its degeneration resistor and the fold cascode
    set x [row {
        M5 nfet_01v8 315 1 21 fold sink_gate sink_source vss
        M6 nfet_01v8 160 0.6 10 out casn fold vss
    } 1.5 0 ngate low]
    set x [resistor R1 sky130_fd_pr__res_generic_nd $x 0 13.85 5 sink_source vss ngate low]

    # boost sense and its cascode
    set x [row {
        M9 nfet_01v8 6 0.15 1 sense_drain fold sink_source vss
        M10 nfet_01v8 6 0.15 1 boost_gate casn sense_drain vss
    } [expr {$x + 1.0}] 0 ngate low]

    # The boost resistor and device, then the input quarters, each in its own guard
    # ring, then the load and load cascode, flipped above. The boost comes first so
    # that its gate rail stays short and clear of the unfiltered casp rail. The
    # input gate poly, contacted on one side at 48 ohm per square, is 9.2 ohm over
    # the 100 fingers of 20 um; the sink gate poly is 11 ohm over 21 fingers and
    # the load gate poly 10 ohm over 16 fingers.
    set x [resistor R2 sky130_fd_pr__res_high_po_0p35 1.5 $p_row 30 "" vdda boost_gate high pgate 1 guard 0]
    set x [row {
        M11 pfet_01v8 4 0.15 1 out boost_gate vdda vdda
        M1 pfet_01v8 500 0.35 25 fold in vdda vdda
        M2 pfet_01v8 500 0.35 25 fold in vdda vdda
        M3 pfet_01v8 500 0.35 25 fold in vdda vdda
        M4 pfet_01v8 500 0.35 25 fold in vdda vdda
        M7 pfet_01v8 320 2 16 load load_gate vdda vdda
        M8 pfet_01v8 200 0.5 10 out casp load vdda
    } [expr {$x + 1.0}] $p_row pgate high 1 2.5]
    set width [expr {max($x, 200) + 2.0}]

    # gate filter capacitors below, their risers 2 um of metal4 straight up to the gate rails
    set x [mim_block C1 4.0 $mim_top 16 15 sink_gate vss ngate low 2.0]
    set x [mim_block C2 [expr {$x + 6.0}] $mim_top 16 15 load_gate vdda pgate high 2.0]

    # output load
    set x [mim_block C3 [expr {$x + 6.0}] $mim_top 4 3 out vss low low]
    set width [expr {max($width, $x + 3.0)}]

    # Strap resistance, metal3 and metal4 at 0.047 ohm per square over the 321 um
    # of the cell: the in and vdda rails are 4 um wide, 3.8 ohm end to end and
    # about 2.5 ohm as seen by the distributed input quarters. The sink gate
    # reaches M5 through 2 ohm of riser and 3 ohm of 2 um rail, about 5 ohm; the
    # load gate reaches M7 through 2 ohm of riser and up to 4 ohm of rail, about 6 ohm.
    route [list \
        high $high_top {fold out load vdda/4.0} \
        pgate $pgate_top {in/4.0 load_gate/2.0 casp boost_gate} \
        ngate $ngate_top {sink_gate/2.0 casn sink_source fold} \
        low $low_top {fold out sink_source vss/2.0 sense_drain boost_gate} \
    ] 0 {vdda high vss low in pgate out low sink_gate ngate load_gate pgate casn ngate casp pgate}
}

proc draw_csa_network {} {
    global requests risers

    # nfet row: range and reset switches, then the feedback units with the three
    # Mf1 units in the middle of the 26 Mf2 units
    set x [row {
        M1 nfet_01v8 12 0.15 3 in range feedback_top vss
        M3 nfet_01v8 4 0.15 1 feedback_top range_b out vss
        M7 nfet_01v8 0.42 0.15 1 vgf range vgf_range vss
        M9 nfet_01v8 0.42 0.15 1 vgf_range range_b vss vss
        M10 nfet_01v8 0.42 0.15 1 out reset reset_mid vss
    } 1.5 0 gate low]
    set first_unit [llength $requests]
    set units {}
    for {set unit 0} {$unit < 29} {incr unit} {
        lappend units U$unit nfet_01v8 0.42 4 1 out [expr {$unit in {12 14 16} ? "vgf" : "vgf_range"}] in vss
    }
    set x [row $units $x 0 gate low]
    set x [resistor R1 sky130_fd_pr__res_high_po_0p35 $x 0 35 "" in reset_mid gate low 1 guard 0]
    set width [expr {$x + 2.0}]

    # pfet halves of the range and reset switches, flipped above
    set first_pfet [llength $requests]
    row {
        M2 pfet_01v8 8 0.15 1 in range_b feedback_top vdda
        M4 pfet_01v8 8 0.15 1 out range feedback_top vdda
        M8 pfet_01v8 0.42 0.15 1 vgf_range range_b vgf vdda
        M11 pfet_01v8 0.42 0.15 1 out reset_b reset_mid vdda
    } 1.5 22 pgate high 1 2.5

    # The Mf sources tap up to the gate block, so that no out stub crosses an in
    # rail. M1 and M2 have in beside feedback_top, so their in stubs leave the
    # contact to the left, past the body stub, which then runs between the two
    # stubs. M1 is drawn with in as its drain for this, and M2 taps the in rail of
    # the gate block rather than one among the pfet rails.
    set retapped {}
    set index 0
    foreach {r net block lift shift} $requests {
        if {$net eq "in" && ($index < $first_unit || $index >= $first_pfet)} {
            set shift -1.6
        }
        if {$net eq "in" && $index >= $first_unit} {
            set block gate
        }
        lappend retapped $r $net $block $lift $shift
        incr index 5
    }
    set requests $retapped

    # test capacitor, left of the feedback array so that the in rail below the
    # nfet row ends short of the array's risers
    place CT sky130_fd_pr__cap_mim_m3_1 4.0 -40 w 22.2 l 22.2
    set plate [lindex [shapes CT mimcapcontact] 0]
    set strip [lindex [shapes CT via3] 0]
    lassign [centre $plate] px py
    riser $px [lindex $plate 3] in low
    riser [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}] [lindex $strip 3] test low

    # feedback capacitors: Cf1 in the middle of the centre row, Cf2 around it, dummies
    # on the ring and the corners, all units on one bottom plate
    set cf [mim_array CF [expr {[lindex $strip 2] + 11.0}] -26.0 7 9 0]
    for {set column 0} {$column < 7} {incr column} {
        for {set row 0} {$row < 9} {incr row} {
            set inner [expr {$column > 0 && $column < 6 && $row > 0 && $row < 8}]
            set corner [expr {$column in {1 5} && $row in {1 7}}]
            if {!$inner || $corner || ($row == 4 && $column in {1 5})} {
                set role dummy
            } elseif {$row == 4} {
                set role cf1
            } else {
                set role cf2
            }
            set plate [dict get $cf plate,$column,$row]
            set strip [dict get $cf strip,$column,$row]
            lassign [centre $plate] px py
            if {$role eq "dummy"} {
                rect metal4 [expr {[lindex $plate 2] - 0.2}] [expr {$py - 0.5}] [expr {[lindex $strip 0] + 0.1}] [expr {$py + 0.5}]
            } else {
                via4_at $px $py
                dict lappend members $role $px $py
            }
        }
    }
    set cf_left [expr {[lindex [dict get $cf plate,0,0] 0] - 3.0}]
    set cf_right [expr {[lindex [dict get $cf strip,6,0] 2] + 3.0}]
    set cf_top [lindex [dict get $cf plate,0,0] 3]
    set pitch [expr {[lindex [centre [dict get $cf plate,0,0]] 1] - [lindex [centre [dict get $cf plate,0,1]] 1]}]
    set cf1_y [lindex [dict get $members cf1] 1]
    foreach {x y} [dict get $members cf1] {
        rect metal5 [expr {$cf_left - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
    # Cf2 beside the Cf1 row joins the row beyond it, so that no Cf2 strap runs
    # beside the Cf1 strap
    foreach {x y} [dict get $members cf2] {
        if {abs($y - $cf1_y) < 1.5 * $pitch} {
            set beyond [expr {$y > $cf1_y ? $y + $pitch : $y - $pitch}]
            rect metal5 [expr {$x - 0.8}] [expr {min($y, $beyond) - 0.8}] [expr {$x + 0.8}] [expr {max($y, $beyond) + 0.8}]
        } else {
            rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$cf_right + 0.8}] [expr {$y + 0.8}]
        }
    }
    set cf2_ys [lmap {x y} [dict get $members cf2] { set y }]
    rect metal5 [expr {$cf_right - 0.8}] [expr {[tcl::mathfunc::min {*}$cf2_ys] - 0.8}] [expr {$cf_right + 0.8}] [expr {$cf_top + 3.0}]
    rect metal5 [expr {$cf_left - 0.8}] [expr {$cf1_y - 0.8}] [expr {$cf_left + 0.8}] [expr {$cf_top + 3.0}]
    via4_at $cf_right [expr {$cf_top + 2.2}]
    via4_at $cf_left [expr {$cf_top + 2.2}]
    riser $cf_right [expr {$cf_top + 2.2}] feedback_top low
    riser $cf_left [expr {$cf_top + 2.2}] in low

    # The dummy columns at the ends of the Cf1 row sit on vss, so that the Cf1
    # strap and its spine leave the array over vss. The bar joins the bottom
    # plates of the five inner columns only.
    set first [dict get $cf strip,1,0]
    set last [dict get $cf strip,5,0]
    set bar_y [lindex $first 3]
    rect metal4 [expr {[lindex $first 0] - 0.1}] [expr {$bar_y + 0.2}] [expr {[lindex $last 2] + 0.1}] [expr {$bar_y + 0.9}]
    riser [expr {([lindex $first 0] + [lindex $last 2]) / 2.0}] [expr {$bar_y + 0.9}] out low
    foreach column {0 6} {
        set strip [dict get $cf strip,$column,0]
        riser [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}] [expr {$bar_y + 0.2}] vss low
    }

    # VGF decoupling to vss
    set decoupling_x [expr {$cf_right + 6.0}]
    set cd_right [expr {[mim_block CD $decoupling_x -26.0 9 5 vgf vss low low] + 3.0}]
    set width [expr {max($width, $cd_right)}]

    # The input is kept away from the output and the Cf2 top plate, and VGF from
    # the output, by the order of the rails and of the columns: every parallel run
    # of in beside out or feedback_top adds to Cf1. Below the nfet row the in rail
    # runs last, behind vss, and above the pfet row reset_mid, which is the input
    # behind R1, runs first, beside vdda.
    route {
        high 34 {reset_mid vdda vgf vgf_range feedback_top out}
        pgate 16.5 {range range_b reset_b}
        gate 13.5 {range range_b reset vgf vgf_range in}
        low -9.5 {test reset_mid vgf vgf_range feedback_top out vss in}
    } 0 {vdda high vss low in low out low test low vgf gate range gate range_b gate reset gate reset_b pgate} {in vgf range out feedback_top vgf_range range_b}
}

proc draw_pz_network {} {
    global requests risers

    # range switch, Mpz, the level-shift sink and its reference, and the resistors
    set x [row {
        MRN nfet_01v8 2 0.15 1 csa_out range_b rs_mid vss
        MPZ nfet_01v8 20.16 4 48 csa_out vgf vg vss
        MSO nfet_01v8_lvt 16 4 2 vg sink_gate sink_source vss
        MSD nfet_01v8_lvt 16 4 2 sink_diode sink_diode diode_source vss
        MSDF nfet_01v8_lvt 128 4 16 fast_drain sink_diode fast_diode_source vss
        MFG nfet_01v8 2 0.15 1 vref_in bypass fast_gate vss
    } 1.5 0 ngate low]
    set resistors {
        RSB sky130_fd_pr__res_generic_nd 102 1 rs_mid csa_out 3
        RSA sky130_fd_pr__res_generic_nd 25 1 rs_cpz rs_mid 1
        R2 sky130_fd_pr__res_generic_nd 564 1 out vg 7
        RSO sky130_fd_pr__res_high_po_0p35 61 "" sink_source vss 1
        RSD sky130_fd_pr__res_high_po_0p35 61 "" diode_source vss 1
    }
    # unit copies of RSD and RREP for the hold copy, as in the schematic
    for {set copy 1} {$copy <= 8} {incr copy} {
        lappend resistors RSDF$copy sky130_fd_pr__res_high_po_0p35 61 "" fast_diode_source vss 1
    }
    lappend resistors RREP sky130_fd_pr__res_generic_nd 577 1 follower_source supply 7
    for {set copy 1} {$copy <= 8} {incr copy} {
        lappend resistors RREPF$copy sky130_fd_pr__res_generic_nd 577 1 fast_source fast_supply 7
    }
    lappend resistors RLATE sky130_fd_pr__res_high_po_0p35 216 "" bypass_late bypass_b 1
    foreach {name device length width top bottom legs} $resistors {
        set x [resistor $name $device $x 0 $length $width $top $bottom ngate low $legs]
    }
    set width [expr {$x + 2.0}]

    # range switch p side, the reference follower and its precharge copy, flipped
    # above on 20 um fingers
    set p_row 73.5
    set x [row {
        MRP pfet_01v8_lvt 4 0.35 1 rs_mid range csa_out vdda
        MSW pfet_01v8 20 0.5 1 supply en_b vdda vdda
        MFO pfet_01v8_lvt 80 1 4 sink_diode vref_in follower_source follower_source
        MFW pfet_01v8 320 0.5 16 fast_enabled en_b vdda vdda
        MFX pfet_01v8 320 0.5 16 fast_supply bypass_b fast_enabled vdda
        MFOF pfet_01v8_lvt 640 1 32 sink_diode fast_gate fast_source fast_source
        MFD pfet_01v8 80 0.15 4 fast_drain bypass_late sink_diode vdda
    } 1.5 $p_row pgate high 1 2.5]
    set width [expr {max($width, $x + 2.0)}]

    # sink gate filter, its riser 2 um of metal4 straight up to the sink gate rail
    set csf_right [mim_block CSF 4.0 -64.0 15 10 sink_gate vss ngate low 2.0]

    # Cpz and C2 by whole columns, C2 on the three columns about the centre and Cpz on
    # the eight around them, a ring of dummies; Cpz bottoms join above, C2 bottoms below
    set cells [mim_array CP [expr {$csf_right + 8.0}] -64.0 13 8 0]
    set left [expr {[lindex [dict get $cells plate,0,0] 0] - 3.0}]
    set right [expr {[lindex [dict get $cells strip,12,0] 2] + 3.0}]
    set top_strip [lindex [dict get $cells strip,0,0] 3]
    set bottom_strip [lindex [dict get $cells strip,0,7] 1]
    set cp_top [lindex [dict get $cells plate,0,0] 3]
    set cp_bottom [lindex [dict get $cells plate,0,7] 1]
    for {set column 0} {$column < 13} {incr column} {
        set role [expr {$column in {0 12} ? "dummy" : ($column in {3 6 9} ? "c2" : "cpz")}]
        lassign [dict get $cells strip,$column,0] sx0 - sx1
        if {$role eq "c2"} {
            rect metal4 $sx0 [expr {$bottom_strip - 2.0}] $sx1 $bottom_strip
        } else {
            rect metal4 $sx0 $top_strip $sx1 [expr {$top_strip + 2.0}]
        }
        set ys {}
        for {set row 0} {$row < 8} {incr row} {
            set plate [dict get $cells plate,$column,$row]
            lassign [centre $plate] px py
            if {$role eq "dummy" || $row in {0 7}} {
                set strip [dict get $cells strip,$column,$row]
                rect metal4 [expr {[lindex $plate 2] - 0.2}] [expr {$py - 0.5}] [expr {[lindex $strip 0] + 0.1}] [expr {$py + 0.5}]
            } else {
                via4_at $px $py
                lappend ys $py
            }
        }
        if {$role eq "cpz"} {
            rect metal5 [expr {$px - 0.8}] [tcl::mathfunc::min {*}$ys] [expr {$px + 0.8}] [expr {$cp_top + 4.6}]
        } elseif {$role eq "c2"} {
            rect metal5 [expr {$px - 0.8}] [expr {$cp_bottom - 4.6}] [expr {$px + 0.8}] [tcl::mathfunc::max {*}$ys]
        }
    }
    set first [lindex [dict get $cells strip,0,0] 0]
    set last [lindex [dict get $cells strip,12,0] 2]
    rect metal4 [expr {$first - 0.1}] [expr {$top_strip + 1.3}] [expr {$last + 0.1}] [expr {$top_strip + 2.0}]
    riser [expr {($first + $last) / 2.0}] [expr {$top_strip + 2.0}] vg low
    rect metal4 [expr {[lindex [dict get $cells strip,3,0] 0] - 0.1}] [expr {$bottom_strip - 2.0}] [expr {$right + 0.5}] [expr {$bottom_strip - 1.3}]
    rect metal4 [expr {$right - 0.5}] [expr {$bottom_strip - 2.0}] [expr {$right + 0.5}] [expr {$bottom_strip - 1.3}]
    riser $right [expr {$bottom_strip - 1.3}] out low
    rect metal5 [expr {$left - 0.8}] [expr {$cp_bottom - 6.2}] [expr {[lindex [dict get $cells plate,9,0] 2]}] [expr {$cp_bottom - 4.6}]
    rect metal5 [expr {$left - 0.8}] [expr {$cp_bottom - 6.2}] [expr {$left + 0.8}] [expr {$cp_bottom - 3.0}]
    via4_at $left [expr {$cp_bottom - 3.8}]
    riser $left [expr {$cp_bottom - 3.8}] vg low
    rect metal5 [expr {[lindex [dict get $cells plate,1,0] 0]}] [expr {$cp_top + 3.0}] [expr {$right + 3.8}] [expr {$cp_top + 4.6}]
    via4_at [expr {$right + 3.0}] [expr {$cp_top + 3.8}]
    riser [expr {$right + 3.0}] [expr {$cp_top + 3.8}] rs_cpz low
    set width [expr {max($width, $right + 6.0)}]


    # Strap resistance, metal3 and metal4 at 0.047 ohm per square: the sink gate
    # reaches MSO through 2.6 ohm of riser and 2.4 ohm of 2 um rail, about 5 ohm.
    route {
        high 97 {csa_out rs_mid supply sink_diode follower_source fast_enabled fast_supply fast_source fast_drain vdda/2.0}
        pgate 58 {range en_b vref_in bypass_b fast_gate bypass_late}
        ngate 50 {range_b vgf sink_gate/2.0 sink_diode bypass rs_mid rs_cpz out sink_source diode_source fast_diode_source follower_source fast_source bypass_late}
        low -44 {csa_out rs_mid vg sink_source sink_diode diode_source vref_in fast_gate fast_drain fast_diode_source supply fast_supply out rs_cpz bypass_b vss/2.0}
    } 0 {vss low csa_out low vg low out low vgf ngate vdda high bypass ngate bypass_b pgate range pgate range_b ngate vref_in pgate en_b pgate sink_diode ngate sink_gate ngate}
}

proc draw_ota_p {} {
    global requests risers

    # mirror, second-stage and bias nfets; gates up, diffusion down
    set x [row {
        MNB nfet_01v8 4 2 2 ib ib vss vss
        MNR nfet_01v8 2 2 1 pbias ib vss vss
        MN1 nfet_01v8 12 8 2 first_diode first_diode vss vss
        MN2 nfet_01v8 12 8 2 first_out first_diode vss vss
        MN3 nfet_01v8 5.6 0.5 2 out first_out vss vss
    } 1.5 0 ngate low]
    set x [resistor RZ sky130_fd_pr__res_generic_nd $x 0 8.5 1 first_out comp ngate low]

    # input pair in halves, ABBA, with the tail, bias and load, flipped above on
    # fingers of up to 15 um
    set x [row {
        MPB pfet_01v8_lvt 8 1 1 pbias pbias vdda vdda
        MPT pfet_01v8_lvt 72 1 9 tail pbias vdda vdda
        MP1A pfet_01v8_lvt 45 0.5 3 first_diode inn tail tail
        MP2A pfet_01v8_lvt 45 0.5 3 first_out inp tail tail
        MP2B pfet_01v8_lvt 45 0.5 3 first_out inp tail tail
        MP1B pfet_01v8_lvt 45 0.5 3 first_diode inn tail tail
        MPL pfet_01v8_lvt 160 1 20 out pbias vdda vdda
    } 1.5 25.5 pgate high 1 2.5]
    set width [expr {$x + 2.0}]

    # compensation capacitor below
    set x [mim_block CC 4.0 -22.0 4 2 out comp low low]
    set width [expr {max($width, $x + 3.0)}]

    route {
        high 40.5 {tail first_diode first_out out pbias vdda/2.0}
        pgate 13 {pbias inp/1.0 inn/1.0}
        ngate 9 {ib first_diode first_out}
        low -6 {ib pbias first_diode first_out out vss/2.0 comp}
    } 0 {vdda high vss low inp pgate inn pgate out low ib low}
}

# one cell a run, named by CELL, since the generator loses the edit cell when
# the top cell changes within a session
set cell $env(CELL)
load $cell
set requests {}
set risers {}
if {[catch {draw_$cell} message]} {
    puts stderr "layout of $cell: $message"
    exit 1
}
save $cell
gds write $cell.gds
# writeall also tries the unnamed scratch cell and reports it; the named cells are written
catch {writeall force}
quit -noprompt
