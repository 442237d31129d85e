# GENERATOR GEOMETRY
# Coordinates are in um. With nf = 1 the generator puts each source/drain strip
# l/2 + 0.145 from the gate centre, and a one-sided gate contact 0.16 to 0.39 (nfet) or
# 0.205 to 0.435 (pfet) beyond the diffusion. Gate wires start 0.3 beyond the diffusion
# edge, inside both pads.
set sd_offset 0.145
set pad_reach 0.3

# DRAWING PRIMITIVES
proc set_box {x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round([magic::u2i $v])}}]
}

proc rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}

# horizontal metal2 track
proc track {y x0 x1} {
    rect m2 [expr {min($x0,$x1)-0.2}] [expr {$y-0.2}] [expr {max($x0,$x1)+0.2}] [expr {$y+0.2}]
}

# vertical metal3 riser
proc riser {x y0 y1} {
    set bottom [expr {min($y0,$y1) - 0.2}]
    set top [expr {max(max($y0,$y1) + 0.2, $bottom + 0.8)}]
    rect m3 [expr {$x-0.2}] $bottom [expr {$x+0.2}] $top
}

# vertical metal1 drop
proc drop {x y0 y1} {
    rect m1 [expr {$x-0.13}] [expr {min($y0,$y1)}] [expr {$x+0.13}] [expr {max($y0,$y1)}]
}

# metal1 drop from (x, y0) ending on a via1 at track y
proc drop_via {x y0 y} {
    if {$y < $y0} {drop $x $y0 [expr {$y-0.18}]} else {drop $x $y0 [expr {$y+0.18}]}
    via1 $x $y
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# substrate (psd) or n-well (nsd) tap strip with its metal1 rail
proc tap_rail {kind x0 x1 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff [expr {$x0-0.12}] [expr {$y-0.25}] [expr {$x1+0.12}] [expr {$y+0.25}]
    rect $cont $x0 [expr {$y-0.085}] $x1 [expr {$y+0.085}]
    rect li [expr {$x0-0.08}] [expr {$y-0.085}] [expr {$x1+0.08}] [expr {$y+0.085}]
    rect mcon $x0 [expr {$y-0.085}] $x1 [expr {$y+0.085}]
    rect m1 [expr {$x0-0.1}] [expr {$y-0.25}] [expr {$x1+0.1}] [expr {$y+0.25}]
}

proc tap_column {kind x y0 y1 {metal 1}} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff [expr {$x-0.25}] [expr {$y0-0.12}] [expr {$x+0.25}] [expr {$y1+0.12}]
    rect $cont [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    rect li [expr {$x-0.085}] [expr {$y0-0.08}] [expr {$x+0.085}] [expr {$y1+0.08}]
    if {!$metal} return
    rect mcon [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1
    rect m1 [expr {$x-0.25}] [expr {$y0-0.1}] [expr {$x+0.25}] [expr {$y1+0.1}]
}

# substrate guard ring on avss around a box
proc guard_ring {x0 y0 x1 y1} {
    tap_rail p $x0 $x1 $y0
    tap_rail p $x0 $x1 $y1
    tap_column p $x0 $y0 $y1
    tap_column p $x1 $y0 $y1
}

# DEVICES
# channel layer of each model
set gate_types {
    sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__nfet_01v8_lvt nfetlvt
    sky130_fd_pr__pfet_01v8 pfet sky130_fd_pr__pfet_01v8_lvt pfetlvt
}

# Places a generator device with its diffusion centred on (x, y). gate is "up" or "down",
# the side of its gate contact. Returns the centre x of its left and right strips.
proc device {name model w l x y gate} {
    global sd_offset
    if {$gate eq "up"} {set top 1; set bottom 0} else {set top 0; set bottom 1}
    if {[string match *nfet* $model]} {set diff ndiff} else {set diff pdiff}

    # The generator grows the diffusion by w/2 to each side on the 5 nm grid, so a width
    # that is an odd multiple of 5 nm would come out 5 nm wide. Such a device is drawn 5 nm
    # narrower, and the last 5 nm of channel and poly end are painted on the side away from
    # the gate contact, which has no room to spare from the diffusion.
    set odd [expr {round($w * 200) % 2}]
    set drawn [expr {$odd ? round($w * 200 - 1) / 200.0 : $w}]
    set cell [magic::gencell_makecell sky130::$model w $drawn l $l nf 1 guard 0 \
        topc $top botc $bottom]
    load $cell
    select clear
    select top cell
    select area $diff
    set area [select bbox]
    select clear
    if {$odd && ![info exists ::widened($cell)]} {
        select top cell
        select area poly
        lassign [select bbox] - poly_y0 - poly_y1
        select clear
        lassign $area x0 y0 x1 y1
        set gate_x0 [expr {($x0 + $x1) / 2 - round($l * 100)}]
        set gate_x1 [expr {($x0 + $x1) / 2 + round($l * 100)}]
        if {$top} {
            set strip [list [expr {$y0 - 1}] $y0]
            set poly_end [list [expr {$poly_y0 - 1}] $poly_y0]
        } else {
            set strip [list $y1 [expr {$y1 + 1}]]
            set poly_end [list $poly_y1 [expr {$poly_y1 + 1}]]
        }
        foreach {left right layer} [list $x0 $gate_x0 $diff $gate_x0 $gate_x1 \
                [dict get $::gate_types $model] $gate_x1 $x1 $diff] {
            box values $left [lindex $strip 0] $right [lindex $strip 1]
            paint $layer
        }
        box values $gate_x0 [lindex $poly_end 0] $gate_x1 [lindex $poly_end 1]
        paint poly
        set ::widened($cell) 1
        set area [list $x0 [expr {min($y0, [lindex $strip 0])}] $x1 [expr {max($y1, [lindex $strip 1])}]]
    }
    set centre [expr {([lindex $area 1] + [lindex $area 3]) / 2}]
    load $::current_top
    box values 0 0 0 0
    getcell $cell child 0 [magic::i2u $centre]um parent ${x}um ${y}um
    identify $name
    set offset [expr {$l/2.0 + $sd_offset}]
    return [list [expr {$x-$offset}] [expr {$x+$offset}]]
}

# gate wire from the contact pad towards y
proc gate_wire {x y w gate ytarget} {
    global pad_reach
    if {$gate eq "up"} {set ypad [expr {$y + $w/2.0 + $pad_reach}]} \
    else {set ypad [expr {$y - $w/2.0 - $pad_reach}]}
    drop $x $ypad $ytarget
}

proc new_cell {name} {
    set ::current_top $name
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc write_cell {name} {
    load $name
    select top cell
    gds write $name.gds
}

# ROWS AND TRACKS
# A row has its diffusion bottoms on one line and its gate contacts up. Its source/drain
# tracks and a tap rail lie below it, its gate tracks above. A net that reaches more than
# one row, or a port, rises on metal3 in the channel left of x = 0.
set row_gap 0.45

proc riser_x {net} {
    set index [lsearch $::riser_nets $net]
    if {$index < 0} {return ""}
    return [expr {-1.5 - 0.8*$index}]
}

proc track_index {nets net} {
    set index [lsearch $nets $net]
    if {$index < 0} {error "no track for $net in {$nets}"}
    return $index
}

proc note_track {net y x} {
    global tracks
    if {![info exists tracks($net,$y)]} {set tracks($net,$y) [list $x $x]}
    lassign $tracks($net,$y) x0 x1
    set tracks($net,$y) [list [expr {min($x0,$x)}] [expr {max($x1,$x)}]]
}

# devices: list of {name model w l gate left right}, placed left to right from x = 0.
# With columns set, a tap column joining both rails stands before, between and after the
# devices, for diffusion too tall to reach a rail within 15 um.
set column_gap 1.3

proc row {y devices gate_nets sd_nets tap_kind tap_net {columns 0}} {
    global row_gap column_gap rails
    set n_sd [llength $sd_nets]
    set y_bottom [expr {$y + 1.0 + 0.7*max($n_sd-1, 0) + ($n_sd > 0 ? 0.8 : 0.0)}]
    set devices [lmap device $devices {lset device 2 [expr {round([lindex $device 2] * 200) / 200.0}]}]
    set w_max 0
    foreach device $devices {set w_max [expr {max($w_max, [lindex $device 2])}]}
    set y_gate0 [expr {$y_bottom + $w_max + 0.8}]
    set top [expr {$y_gate0 + 0.7*max([llength $gate_nets]-1, 0) + 1.0}]

    set gap [expr {$columns ? $column_gap : $row_gap}]
    set cursor [expr {$columns ? $gap : 0.0}]
    set column_xs {}
    foreach device $devices {
        lassign $device name model w l gate left right
        lappend column_xs [expr {$cursor - $gap/2.0}]
        set x [expr {$cursor + $l/2.0 + 0.29}]
        set cursor [expr {$cursor + $l + 0.58 + $gap}]
        set strips [device $name $model $w $l $x [expr {$y_bottom + $w/2.0}] up]

        set y_track [expr {$y_gate0 + 0.7*[track_index $gate_nets $gate]}]
        gate_wire $x [expr {$y_bottom + $w/2.0}] $w up $y_track
        via1 $x $y_track
        note_track $gate $y_track $x

        foreach net [list $left $right] xs $strips {
            set ys [expr {$y_bottom + $w/2.0}]
            if {$net eq $tap_net} {
                drop $xs $ys $y
            } else {
                set y_track [expr {$y_bottom - 0.8 - 0.7*[track_index $sd_nets $net]}]
                drop_via $xs $ys $y_track
                note_track $net $y_track $xs
            }
        }
    }
    if {$columns} {
        lappend column_xs [expr {$cursor - $gap/2.0}]
        foreach x $column_xs {
            tap_column $tap_kind $x $y_bottom [expr {$y_bottom + $w_max}]
            rect m1 [expr {$x-0.25}] $y [expr {$x+0.25}] $top
        }
        set end [expr {$cursor - $gap/2.0}]
    } else {
        set end [expr {$cursor - $row_gap}]
    }

    # a second tap above the gate tracks keeps tall diffusion within 15 um of a tap
    foreach y_rail [list $y $top] {
        tap_rail $tap_kind 0.0 $end $y_rail
        lappend rails($tap_net) $y_rail
    }
    if {$tap_kind eq "n"} {
        rect nwell -0.6 [expr {$y - 0.6}] [expr {$cursor + 0.2}] [expr {$top + 0.6}]
    }
    return [list [expr {$top + 0.6}] $cursor]
}

# tracks, rails and risers once every row is placed
proc finish_routing {ports} {
    global tracks rails
    array set span {}
    foreach key [array names tracks] {
        lassign [split $key ,] net y
        lassign $tracks($key) x0 x1
        set xr [riser_x $net]
        if {$xr ne ""} {
            set x0 $xr
            via2 $xr $y
            lappend span($net) $y
        }
        track $y $x0 $x1
    }
    foreach net [array names rails] {
        set xr [riser_x $net]
        if {$xr eq ""} continue
        foreach y $rails($net) {
            rect m1 $xr [expr {$y-0.25}] 0.0 [expr {$y+0.25}]
            via1 $xr $y
            via2 $xr $y
            lappend span($net) $y
        }
    }
    foreach net [array names ::extra_span] {
        foreach y $::extra_span($net) {lappend span($net) $y}
    }
    array unset ::extra_span
    foreach net [array names span] {
        set ys [lsort -real $span($net)]
        set xr [riser_x $net]
        riser $xr [lindex $ys 0] [lindex $ys end]
        if {[lsearch $ports $net] >= 0} {
            set y [lindex $ys end]
            port_label $net m3 [expr {$xr-0.2}] [expr {$y-0.2}] [expr {$xr+0.2}] [expr {$y+0.2}]
        }
    }
    array unset tracks
    array unset rails
}

# substrate guard ring around everything drawn so far and the riser channel
proc cell_ring {} {
    global rails
    select top cell
    set bbox [lmap v [box values] {magic::i2u $v}]
    select clear
    set x0 [expr {-1.5 - 0.8*[llength $::riser_nets] - 0.6}]
    set y0 [expr {[lindex $bbox 1] - 1.5}]
    set x1 [expr {[lindex $bbox 2] + 1.5}]
    set y1 [expr {[lindex $bbox 3] + 1.5}]
    guard_ring $x0 $y0 $x1 $y1
    lappend rails(avss) $y0 $y1
}

# Centro-symmetric arrangement of unit devices. counts lists group and count, slot k
# mirrors slot S-1-k through the centre, and spare slots hold dummies.
proc centroid_pattern {counts rows cols} {
    set slots [expr {$rows * $cols}]
    set half [expr {$slots / 2}]
    set odd {}
    set total 0
    foreach {group count} $counts {
        dict set pairs $group [expr {$count / 2}]
        if {$count % 2} {lappend odd $group}
        incr total $count
    }
    if {$total > $slots} {error "$total units do not fit $rows x $cols"}
    set centre dummy
    if {$slots % 2} {
        if {[llength $odd]} {set centre [lindex $odd 0]; set odd [lrange $odd 1 end]}
    }
    # groups left with one unit share the pairs of slots nearest the centre
    if {[llength $odd] % 2} {lappend odd dummy}
    set reserved [expr {[llength $odd] / 2}]
    set distances {}
    for {set k 0} {$k < $half} {incr k} {
        set dr [expr {$k / $cols - ($rows - 1) / 2.0}]
        set dc [expr {$k % $cols - ($cols - 1) / 2.0}]
        lappend distances [list $k [expr {$dr*$dr + $dc*$dc}]]
    }
    set nearest [lmap item [lrange [lsort -real -index 1 $distances] 0 [expr {$reserved - 1}]] \
        {lindex $item 0}]
    set order {}
    for {set k 0} {$k < $half} {incr k} {
        if {$k ni $nearest} {lappend order $k}
    }
    set used 0
    dict for {group n} $pairs {incr used $n}
    set spare [expr {[llength $order] - $used}]

    # spare pairs take the corners, the groups are spread evenly over the rest
    set pattern [lrepeat $slots dummy]
    dict for {group n} $pairs {dict set placed $group 0}
    set free [expr {[llength $order] - $spare}]
    for {set i 0} {$i < $free} {incr i} {
        set best ""
        set best_lag -1e9
        dict for {group n} $pairs {
            set lag [expr {double($n) * ($i + 1) / $free - [dict get $placed $group]}]
            if {$n > [dict get $placed $group] && $lag > $best_lag} {set best $group; set best_lag $lag}
        }
        dict incr placed $best
        set k [lindex $order [expr {$spare + $i}]]
        lset pattern $k $best
        lset pattern [expr {$slots - 1 - $k}] $best
    }
    foreach {first second} $odd k $nearest {
        lset pattern $k $first
        lset pattern [expr {$slots - 1 - $k}] $second
    }
    if {$slots % 2} {lset pattern $half $centre}
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [lrange $pattern [expr {$r*$cols}] [expr {($r+1)*$cols - 1}]]
    }
    return $result
}

# One row of unit devices from a pattern row. kinds maps a group to {gate left right}, and
# widths gives a group a width of its own in place of w.
proc unit_devices {prefix model w l groups kinds dummy {widths {}}} {
    set devices {}
    set index 0
    foreach group [concat dummy $groups dummy] {
        if {$group eq "dummy"} {set nets $dummy} else {set nets [dict get $kinds $group]}
        set width [expr {[dict exists $widths $group] ? [dict get $widths $group] : $w}]
        lappend devices [list $prefix$index $model $width $l {*}$nets]
        incr index
    }
    return $devices
}

# a device of nf fingers as parallel nf = 1 devices
proc fingers {name model w l nf gate left right} {
    set devices {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend devices [list ${name}_$i $model [expr {double($w) / $nf}] $l $gate $left $right]
    }
    return $devices
}

# COMBINER

# gate cell rows, top down
set comb(vdd)      0.0
set comb(up_line)  -1.0
set comb(up_lineb) -1.7
set comb(p_row)    -3.3
set comb(mid0)     -5.3
set comb(pitch)    0.7
set comb(n_row)    [expr {$comb(mid0) - 10*$comb(pitch) - 1.2}]
set comb(lo_lineb) [expr {$comb(n_row) - 0.21 - 0.6}]
set comb(lo_mid)   [expr {$comb(lo_lineb) - $comb(pitch)}]
set comb(lo_line)  [expr {$comb(lo_mid) - $comb(pitch)}]
set comb(vss)      [expr {$comb(lo_line) - 1.0}]
set comb(sw_gate)  [expr {$comb(vss) - 1.0}]
set comb(sw_row)   [expr {$comb(sw_gate) - 2.0}]
set comb(sw_track0) [expr {$comb(sw_row) - 1.0 - 0.6}]

# middle tracks shared by every gate cell
set mid_nets {sel en neg_sin neg_cos sel_gated_b sel_gated neg_sin_gated_b neg_sin_gated
    neg_cos_gated_b neg_cos_gated}
set index 0
foreach net $mid_nets {
    set mid_track($net) [expr {$comb(mid0) - $index*$comb(pitch)}]
    incr index
}
set mid_track(local) [expr {$comb(mid0) - 10*$comb(pitch)}]

set switch_nets {s_p s_n c_p c_n sin_p sin_n cos_p cos_n}
set index 0
foreach net $switch_nets {
    set sw_track($net) [expr {$comb(sw_track0) - $index*$comb(pitch)}]
    incr index
}

# NAND2 into an inverter: the enable gating (out_b and out both used) and the gate line
# drivers (long weak pull-down). Columns: a, b, then the inverter on line_b.
proc gate_cell {prefix x0 a b out_b out up_w down_l} {
    global comb mid_track
    set c1 [expr {$x0 + 0.8}]
    set c2 [expr {$x0 + 2.1}]
    set c3 [expr {$c2 + max(1.3, $down_l/2.0 + 1.0)}]
    set riser_b [expr {$x0 + 1.45}]
    set riser_out [expr {$c3 + 0.7}]

    set p1 [device ${prefix}nand_p1 sky130_fd_pr__pfet_01v8 1 0.25 $c1 $comb(p_row) down]
    set p2 [device ${prefix}nand_p2 sky130_fd_pr__pfet_01v8 1 0.25 $c2 $comb(p_row) down]
    set pu [device ${prefix}up sky130_fd_pr__pfet_01v8 $up_w 0.25 $c3 $comb(p_row) down]
    set n1 [device ${prefix}nand_n1 sky130_fd_pr__nfet_01v8 0.42 0.15 $c1 $comb(n_row) up]
    set n2 [device ${prefix}nand_n2 sky130_fd_pr__nfet_01v8 0.42 0.15 $c2 $comb(n_row) up]
    set nd [device ${prefix}down sky130_fd_pr__nfet_01v8 0.42 $down_l $c3 $comb(n_row) up]

    # gate columns
    foreach c [list $c1 $c2 $c3] pw [list 1 1 $up_w] net [list $a $b local] {
        set ytop [expr {$comb(p_row) - $pw/2.0 - 0.3}]
        set ybot [expr {$comb(n_row) + 0.21 + 0.3}]
        drop $c $ytop $ybot
        via1 $c $mid_track($net)
    }
    track $mid_track(local) $c3 $riser_b

    # pmos: nand outputs and pull-up
    set yp $comb(p_row)
    drop_via [lindex $p1 0] $yp $comb(up_lineb)
    drop_via [lindex $p2 1] $yp $comb(up_lineb)
    drop_via [lindex $pu 0] $yp $comb(up_line)
    foreach x [list [lindex $p1 1] [lindex $p2 0] [lindex $pu 1]] {drop $x $yp $comb(vdd)}
    track $comb(up_lineb) [lindex $p1 0] [lindex $p2 1]
    track $comb(up_line) [lindex $pu 0] $riser_out

    # nmos: series stack and pull-down
    set yn $comb(n_row)
    drop_via [lindex $n1 0] $yn $comb(lo_lineb)
    drop_via [lindex $n1 1] $yn $comb(lo_mid)
    drop_via [lindex $n2 0] $yn $comb(lo_mid)
    drop_via [lindex $nd 0] $yn $comb(lo_line)
    foreach x [list [lindex $n2 1] [lindex $nd 1]] {drop $x $yn $comb(vss)}
    track $comb(lo_lineb) [lindex $n1 0] $riser_b
    track $comb(lo_mid) [lindex $n1 1] [lindex $n2 0]
    track $comb(lo_line) [lindex $nd 0] $riser_out

    # risers
    riser $riser_b $comb(up_lineb) $comb(lo_lineb)
    foreach y [list $comb(up_lineb) $mid_track(local) $comb(lo_lineb)] {via2 $riser_b $y}
    riser $riser_out $comb(up_line) $comb(lo_line)
    foreach y [list $comb(up_line) $comb(lo_line)] {via2 $riser_out $y}
    if {$out_b ne ""} {
        via2 $riser_b $mid_track($out_b)
        via2 $riser_out $mid_track($out)
    }
    return [list $riser_out [expr {$c3 + $down_l/2.0 + 0.9}]]
}

# two current switches under a driver, sharing its gate line
proc switch_pair {x0 riser_out first second} {
    global comb sw_track
    riser $riser_out $comb(lo_line) $comb(sw_gate)
    via2 $riser_out $comb(sw_gate)
    set xs [list [expr {$x0 + 1.0}] [expr {$x0 + 2.6}]]
    foreach x $xs pair [list $first $second] {
        lassign $pair name drain source
        set sd [device $name sky130_fd_pr__nfet_01v8 2 0.15 $x $comb(sw_row) up]
        gate_wire $x $comb(sw_row) 2 up $comb(sw_gate)
        via1 $x $comb(sw_gate)
        drop_via [lindex $sd 0] $comb(sw_row) $sw_track($drain)
        drop_via [lindex $sd 1] $comb(sw_row) $sw_track($source)
    }
    track $comb(sw_gate) [lindex $xs 0] $riser_out
}

# Loads: each 8.3 kohm load is two parallel strips of half its width, placed
# dummy A B C D D C B A dummy from the top so that every load has the same centroid.
# Parallel halves keep the head resistance of one strip, where series halves would add one.
set load_l 100.9
set load_w 2
set load_pitch 3.2
set load_order {dummy sin_p sin_n cos_p cos_n cos_n cos_p sin_n sin_p dummy}
set load_columns {sin_p sin_n cos_p cos_n}

proc load_array {ring_x0 ytop} {
    global load_l load_w load_pitch load_order load_columns sw_track
    set head [expr {($load_l - 0.16) / 2.0 + 1.08}]
    set column0 [expr {$ring_x0 + 1.8}]
    set xc [expr {$column0 + 0.8*[llength $load_columns] + 1.0 + 1.03 + $head}]
    set x_left [expr {$xc - $head}]
    set x_right [expr {$xc + $head}]
    set ring_x1 [expr {$x_right + 1.03 + 1.5}]
    set y0 [expr {$ytop - 4.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w $load_w l $load_l wmax $load_w guard 0]

    set index 0
    foreach net $load_order {
        set y [expr {$y0 - $index * $load_pitch}]
        box values 0 0 0 0
        getcell $cell 90 child 0 0 parent ${xc}um ${y}um
        if {$net eq "dummy"} {
            identify load_dummy$index
            rect m1 $ring_x0 [expr {$y-0.2}] $x_left [expr {$y+0.2}]
        } else {
            identify load_${net}_$index
            set x [expr {$column0 + 0.8*[lsearch $load_columns $net]}]
            rect m1 $x [expr {$y-0.2}] $x_left [expr {$y+0.2}]
            via1 $x $y
            lappend ends($net) $y
        }
        incr index
    }
    set y_last [expr {$y0 - ($index - 1) * $load_pitch}]

    # signal columns on metal2, up to the switch tracks on metal3
    foreach net $load_columns {
        set x [expr {$column0 + 0.8*[lsearch $load_columns $net]}]
        set ys [lsort -real $ends($net)]
        rect m2 [expr {$x-0.2}] [expr {[lindex $ys 0]-0.2}] [expr {$x+0.2}] [expr {[lindex $ys end]+0.2}]
        via2 $x [lindex $ys end]
        riser $x [lindex $ys end] $sw_track($net)
        via2 $x $sw_track($net)
    }

    # every far head on one avss bar
    rect m1 [expr {$x_right-0.5}] [expr {$y_last-0.2}] [expr {$x_right+0.5}] [expr {$y0+0.2}]
    rect m1 $x_right [expr {$y0-0.2}] $ring_x1 [expr {$y0+0.2}]
    set ring_y0 [expr {$y_last - 2.5}]
    set ring_y1 [expr {$y0 + 2.5}]
    guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1
    return [list $ring_x0 $ring_y0 $ring_x1 $ring_y1]
}

proc combiner {} {
    global comb mid_nets mid_track switch_nets sw_track
    new_cell rebquad_combiner

    # enable gating, then the eight line drivers
    set x 0.0
    foreach select {sel neg_sin neg_cos} {
        set result [gate_cell x${select}_ $x $select en ${select}_gated_b ${select}_gated 1 0.15]
        set x [lindex $result 1]
    }
    set drivers {
        {xd1 sel_gated_b neg_sin_gated_b {xs_p_sin_p s_p sin_p} {xs_n_sin_n s_n sin_n}}
        {xd2 sel_gated_b neg_sin_gated {xs_p_sin_n s_p sin_n} {xs_n_sin_p s_n sin_p}}
        {xd3 sel_gated neg_cos_gated_b {xs_p_cos_p s_p cos_p} {xs_n_cos_n s_n cos_n}}
        {xd4 sel_gated neg_cos_gated {xs_p_cos_n s_p cos_n} {xs_n_cos_p s_n cos_p}}
        {xd5 sel_gated_b neg_cos_gated_b {xc_p_cos_p c_p cos_p} {xc_n_cos_n c_n cos_n}}
        {xd6 sel_gated_b neg_cos_gated {xc_p_cos_n c_p cos_n} {xc_n_cos_p c_n cos_p}}
        {xd7 sel_gated neg_sin_gated_b {xc_p_sin_p c_p sin_p} {xc_n_sin_n c_n sin_n}}
        {xd8 sel_gated neg_sin_gated {xc_p_sin_n c_p sin_n} {xc_n_sin_p c_n sin_p}}
    }
    foreach driver $drivers {
        lassign $driver name a b first second
        set result [gate_cell ${name}_ $x $a $b "" "" 2 4]
        switch_pair $x [lindex $result 0] $first $second
        set x [lindex $result 1]
    }
    set width $x

    # shared tracks, supplies and wells
    foreach net $mid_nets {track $mid_track($net) -1.0 $width}
    foreach net $switch_nets {track $sw_track($net) -1.0 $width}
    tap_rail n -0.8 $width $comb(vdd)
    rect nwell -1.3 [expr {$comb(p_row) - 1.0 - 0.435 - 0.25}] [expr {$width + 0.5}] 0.6
    tap_rail p -0.8 $width $comb(vss)
    set sw_bottom [expr {$sw_track(cos_n) - 1.2}]
    set ring [load_array -0.8 $sw_bottom]
    tap_rail p -0.8 $width $sw_bottom
    set strap_x -0.8
    rect m1 [expr {$strap_x - 0.25}] [lindex $ring 1] [expr {$strap_x + 0.25}] $comb(vss)
    tap_column p $strap_x [expr {$comb(sw_row) - 1.0}] [expr {$comb(sw_row) + 1.0}]

    # ports
    port_label avdd m1 -0.9 -0.25 0.0 0.25
    port_label avss m1 -0.9 [expr {$comb(vss)-0.25}] 0.0 [expr {$comb(vss)+0.25}]
    foreach net {sel en neg_sin neg_cos} {
        set y $mid_track($net)
        port_label $net m2 -1.2 [expr {$y-0.2}] -0.6 [expr {$y+0.2}]
    }
    foreach net $switch_nets {
        set y $sw_track($net)
        port_label $net m2 -1.2 [expr {$y-0.2}] -0.6 [expr {$y+0.2}]
    }
    write_cell rebquad_combiner
}

# n-diffusion resistor as series strips joined alternately at top and bottom
proc nd_resistor {name w l strips y left right} {
    global rails
    if {$strips % 2} {error "$name needs an even number of strips"}
    set segment [expr {double($l) / $strips}]
    set y_track [list [expr {$y + 1.7}] [expr {$y + 1.0}]]
    set yc [expr {$y + 2.6 + $segment/2.0 + 0.5}]
    set head [expr {$segment/2.0 + 0.27}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_nd w $w l $segment guard 0]
    for {set i 0} {$i < $strips} {incr i} {
        set x [expr {1.0 + 2.0*$i}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${yc}um
        identify ${name}_$i
        if {$i > 0} {
            set side [expr {$i % 2 ? $head : -$head}]
            rect m1 [expr {$x - 2.0 - 0.3}] [expr {$yc + $side - 0.22}] [expr {$x + 0.3}] \
                [expr {$yc + $side + 0.22}]
        }
    }
    set x_last [expr {1.0 + 2.0*($strips - 1)}]
    drop_via 1.0 [expr {$yc - $head}] [lindex $y_track 0]
    note_track $left [lindex $y_track 0] 1.0
    drop_via $x_last [expr {$yc - $head}] [lindex $y_track 1]
    note_track $right [lindex $y_track 1] $x_last
    set y_top [expr {$yc + $head + 1.0}]
    foreach y_tap [list $y $y_top] {
        tap_rail p 0.0 [expr {$x_last + 1.0}] $y_tap
        lappend rails(avss) $y_tap
    }
    return [expr {$y_top + 0.5}]
}

proc stack_rows {y rows} {
    foreach spec $rows {
        set y [expr {[lindex [row $y {*}$spec] 0] + 2.0}]
    }
    return $y
}

# Unit array in avdd wells. groups holds name, drain and count, or name, drain, source and
# count when source is "". Mirror units take one centro-symmetric pattern. Cascodes are
# grouped in the order given instead, so that each output runs only through the rows it
# uses, because their match matters little.
proc bank_array {y prefix groups gate source w l cols arrangement} {
    set stride [expr {$source eq "" ? 4 : 3}]
    set counts {}
    set kinds {}
    set order {}
    set total 0
    for {set i 0} {$i < [llength $groups]} {incr i $stride} {
        set unit [lrange $groups $i [expr {$i + $stride - 1}]]
        set group [lindex $unit 0]
        set own [expr {$source eq "" ? [lindex $unit 2] : $source}]
        set count [lindex $unit end]
        lappend counts $group $count
        dict set kinds $group [list $gate [lindex $unit 1] $own]
        lappend order {*}[lrepeat $count $group]
        incr total $count
    }
    set rows [expr {($total + $cols - 1) / $cols}]
    if {$arrangement eq "centroid"} {
        set pattern [centroid_pattern $counts $rows $cols]
    } else {
        set pattern {}
        for {set r 0} {$r < $rows} {incr r} {
            lappend pattern [lrange $order [expr {$r*$cols}] [expr {($r+1)*$cols - 1}]]
        }
    }
    set specs {}
    set index 0
    foreach units $pattern {
        set sources {}
        set drains {}
        foreach group [lsort -unique $units] {
            if {$group eq "dummy"} continue
            lassign [dict get $kinds $group] - drain own
            if {$own ni $sources} {lappend sources $own}
            lappend drains $drain
        }
        lappend specs [list [unit_devices $prefix${index}_ sky130_fd_pr__pfet_01v8_lvt $w $l \
            $units $kinds {avdd avdd avdd}] [list $gate avdd] [concat $sources $drains] n avdd]
        incr index
    }
    return [stack_rows $y $specs]
}

# SINE SHAPER

# bias bank: group, mirror drain, cascode drain, units
set bank_groups {
    sp      sp_d    s_p     7
    sn      sn_d    s_n     7
    tail    tail_d  common  50
    cp      cp_d    c_p     55
    cn      cn_d    i_cos6  7
    diode   bank_d  bank_g  16
    rep     rep_d   i_cos1  7
    feed_a  fa_d    i_cos2  57
    feed_b  fb_d    i_cos3  28
    feed_a2 fa2_d   i_cos4  40
    feed_b2 fb2_d   i_cos5  24
}
set bank_unit {3 4}       ;# w l of a mirror unit
set cascode_unit {4 1}
set bank_columns 32
set cascode_columns 76    ;# four rows for the 303 units

proc sine {} {
    global bank_groups bank_unit cascode_unit bank_columns cascode_columns
    set ::riser_nets {avdd avss en en_b bank_g bank_rail bank_d tail_d sp_d sn_d cp_d cn_d rep_d
        fa_d fb_d fa2_d fb2_d ib_core common c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_s
        s_p s_n}
    new_cell rebquad_sine
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt

    set y [nd_resistor xrcasc 1 120 8 0.0 bank_g ib_core]
    set y [expr {$y + 1.5}]

    # enable, clamps and bank header
    set logic [list \
        [list xinvn $nfet 0.5 0.15 en en_b avss] \
        [list xclamp_r $nfet 1 0.15 en_b bank_rail avss] \
        [list xclamp_s $nfet 1 0.15 en_b common avss]]
    set supply [list \
        [list xinvp $pfet 1 0.15 en en_b avdd] \
        [list xclamp_g $pfet 1 0.15 en bank_g avdd] \
        [list xclamp_c $pfet 1 0.15 en ib_core avdd] \
        {*}[fingers xheader $pfet 100 0.5 8 en_b bank_rail avdd]]
    set y [stack_rows $y [list \
        [list $logic {en en_b} {en_b bank_rail common} p avss] \
        [list $supply {en en_b} {en_b bank_g ib_core bank_rail} n avdd]]]

    # bias bank
    set mirror {}
    set cascode {}
    foreach {group mirror_drain cascode_drain count} $bank_groups {
        lappend mirror $group $mirror_drain $count
        lappend cascode $group $cascode_drain $mirror_drain $count
    }
    set y [bank_array $y xbank $mirror bank_g bank_rail {*}$bank_unit $bank_columns centroid]
    set y [bank_array $y xcasc $cascode ib_core "" {*}$cascode_unit $cascode_columns grouped]

    # sine pair, common centroid with dummies in its own well
    set pair [unit_devices xpair_ $lvt [expr {47.82/4}] 7.7 {p n n p p n n p} \
        {p {ref_s s_p common} n {tri s_n common}} {common common common}]
    stack_rows $y [list [list $pair {ref_s tri common} {s_p s_n} n common]]

    cell_ring
    finish_routing {avdd avss en ib_core tri ref_s s_p s_n c_p i_cos1 i_cos2 i_cos3 i_cos4 i_cos5
        i_cos6}
    write_cell rebquad_sine
}

# COSINE SHAPER

# main followers A and B
set follower_w 7.34     ;# finger of the replica and square
set follower_copy_w 3.67
set follower_l 4
set follower_nf 1       ;# fingers a device, one or even
set sink_w 16           ;# also the replica sink diode
set miller_side 8

# dense followers A2 and B2
set dense_w 1.835
set dense_copy_w 0.92
set dense_l 4
set dense_nf 1
set dense_sink_w 16.8
set dense_miller_side 6.5

# shared by all four
set sink_l 4
set shunt_w 10
set shunt_l 0.5
set mirror_w 10         ;# diode in one finger, output in two
set mirror_l 2

# c_n level shift
set level_w 1
set level_l 48

# source, drain, replica gate, square gate, square drain, copy drain
set follower_nets {
    a  {i_cos2 drain_a  tri   ref_c i_cos6 copy}
    b  {i_cos3 drain_b  ref_c tri   i_cos6 copy}
    a2 {i_cos4 drain_a2 tri   ref_c c_p copy2}
    b2 {i_cos5 drain_b2 ref_c tri   c_p copy2}
}

# MIM capacitors in one column, each given as name, top, bottom and side. Both plates
# leave on metal4 to their risers, the top plate at the centre height and the bottom plate
# from a metal3 tab under the capacitor, so that they can cross the follower islands.
proc mim_column {y x caps} {
    foreach cap $caps {
        lassign $cap name top bottom side
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
        set y_tab [expr {$y + 0.5}]
        set yc [expr {$y_tab + 1.2 + $side/2.0}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${yc}um
        identify $name

        set xr [riser_x $top]
        rect m4 [expr {$xr - 0.3}] [expr {$yc - 0.5}] $x [expr {$yc + 0.5}]
        via3 $xr $yc
        lappend ::extra_span($top) $yc

        set xr [riser_x $bottom]
        rect m3 [expr {$x - 0.5}] [expr {$y_tab - 0.3}] [expr {$x + 0.5}] [expr {$yc - $side/2.0}]
        via3 $x $y_tab
        rect m4 [expr {$xr - 0.3}] [expr {$y_tab - 0.3}] $x [expr {$y_tab + 0.3}]
        via3 $xr $y_tab
        lappend ::extra_span($bottom) $y_tab
        set y [expr {$yc + $side/2.0 + 1.5}]
    }
    return $y
}

# Vertical res_high_po with its lower end at y. Each head leaves on metal4 to its net's
# riser, as the MIM plates do, so that it can cross the rows to its left.
proc level_resistor {name w l x y bottom top} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $w l $l wmax $w \
        guard 0]
    set head [expr {($l - 0.16) / 2.0 + 1.08}]
    set yc [expr {$y + $head + 1.08}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${yc}um
    identify $name

    foreach net [list $bottom $top] y_head [list [expr {$yc - $head}] [expr {$yc + $head}]] {
        via1 $x $y_head
        via2 $x $y_head
        via3 $x $y_head
        set xr [riser_x $net]
        rect m4 [expr {$xr - 0.3}] [expr {$y_head - 0.3}] $x [expr {$y_head + 0.3}]
        via3 $xr $y_head
        lappend ::extra_span($net) $y_head
    }
    return [expr {$yc + $head + 1.08}]
}

# islands of one follower pair, A B B A once for every two fingers
proc island_sequence {first second nf} {
    if {$nf < 1 || ($nf > 1 && $nf % 2)} {error "follower fingers must be one or even, not $nf"}
    if {$nf == 1} {return [list $first $second]}
    return [concat {*}[lrepeat [expr {$nf / 2}] [list $first $second $second $first]]]
}

# Follower islands, each an n-well on its own follower's source with one finger of the
# replica, square and half-width copy between dummies of the square's width. The main pair's
# islands sit in the middle of the stack and the dense pair's split around them, so both pairs
# share the stack's centre. Islands in the upper half take the mirrored order c s r, so each
# copy stays beside its square. With one finger a device the stack is A2 A B B2, the two
# squares of a pair one above the other and the replicas and copies crossed. A substrate ring
# on avss runs around every island. Its left side is on li alone because the rails' metal1
# straps to the risers cross it.
proc follower_islands {y} {
    global rails follower_nets follower_w follower_copy_w follower_l follower_nf dense_w \
        dense_copy_w dense_l dense_nf
    set main [island_sequence a b $follower_nf]
    set dense [island_sequence a2 b2 $dense_nf]
    set half [expr {[llength $dense] / 2}]
    set islands [concat [lrange $dense 0 [expr {$half - 1}]] $main [lrange $dense $half end]]

    set ring_ys [list [expr {$y - 1.3}]]
    set width 0.0
    set index 0
    foreach side $islands {
        lassign [dict get $follower_nets $side] source drain replica square out copy
        if {$side in {a b}} {
            set w $follower_w; set copy_w $follower_copy_w; set l $follower_l
        } else {
            set w $dense_w; set copy_w $dense_copy_w; set l $dense_l
        }
        set order [expr {$index < [llength $islands] / 2 ? {r s c} : {c s r}}]
        set kinds [list r [list $replica $drain $source] s [list $square $out $source] \
            c [list $square $copy $source]]
        set devices [unit_devices xfollower_$side${index}_ sky130_fd_pr__pfet_01v8_lvt $w $l \
            $order $kinds [list $source $source $source] [list c $copy_w]]
        lassign [row $y $devices [list tri ref_c $source] [list $drain $out $copy] n $source] \
            well_top row_width
        set width [expr {max($width, $row_width)}]
        lappend ring_ys [expr {$well_top + 0.7}]
        set y [expr {$well_top + 2.0}]
        incr index
    }

    set x0 -1.0
    set x1 [expr {$width + 0.8}]
    foreach y_ring $ring_ys {
        tap_rail p $x0 $x1 $y_ring
        lappend rails(avss) $y_ring
    }
    tap_column p $x0 [lindex $ring_ys 0] [lindex $ring_ys end] 0
    tap_column p $x1 [lindex $ring_ys 0] [lindex $ring_ys end]
    return [list $y $x1]
}

proc cosine {} {
    global sink_w sink_l dense_sink_w shunt_w shunt_l mirror_w mirror_l miller_side \
        dense_miller_side level_w level_l
    set ::riser_nets {avdd avss en en_b i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 drain_a drain_b
        drain_a2 drain_b2 copy copy2 tri ref_c c_p c_n}
    new_cell rebquad_cosine
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8

    # sinks, symmetric about the replica sink diode
    set sinks [list \
        [list xsink_dummy0 $nfet $sink_w $sink_l avss avss avss] \
        [list xsink_a2 $nfet $dense_sink_w $sink_l i_cos1 drain_a2 avss] \
        [list xsink_a $nfet $sink_w $sink_l i_cos1 drain_a avss] \
        [list xsink_diode $nfet $sink_w $sink_l i_cos1 i_cos1 avss] \
        [list xsink_b $nfet $sink_w $sink_l i_cos1 drain_b avss] \
        [list xsink_b2 $nfet $dense_sink_w $sink_l i_cos1 drain_b2 avss] \
        [list xsink_dummy1 $nfet $sink_w $sink_l avss avss avss]]

    # both complement mirrors in one row, each diode between its output's two fingers
    set mirrors [unit_devices xcopy_ $nfet $mirror_w $mirror_l {out diode out out2 diode2 out2} \
        {diode {copy copy avss} out {copy c_p avss} diode2 {copy2 copy2 avss}
            out2 {copy2 i_cos6 avss}} {avss avss avss}]

    set shunts [list \
        [list xshunt_a2 $nlvt $shunt_w $shunt_l drain_a2 i_cos4 avss] \
        [list xshunt_a $nlvt $shunt_w $shunt_l drain_a i_cos2 avss] \
        [list xshunt_b $nlvt $shunt_w $shunt_l drain_b i_cos3 avss] \
        [list xshunt_b2 $nlvt $shunt_w $shunt_l drain_b2 i_cos5 avss]]

    set logic [list [list xinvn $nfet 0.5 0.15 en en_b avss]]
    foreach {name net} {sink i_cos1 da drain_a db drain_b da2 drain_a2 db2 drain_b2 sa i_cos2
            sb i_cos3 sa2 i_cos4 sb2 i_cos5 copy copy copy2 copy2} {
        lappend logic [list xclamp_$name $nfet 1 0.15 en_b $net avss]
    }

    set y_mirrors [stack_rows 0.0 [list \
        [list $sinks {i_cos1 avss} {drain_a2 drain_a drain_b drain_b2 i_cos1} p avss 1]]]
    set y $y_mirrors
    set width 0.0
    foreach spec [list \
            [list $mirrors {copy copy2 avss} {copy c_p copy2 i_cos6} p avss] \
            [list $shunts {drain_a2 drain_a drain_b drain_b2} {i_cos4 i_cos2 i_cos3 i_cos5} p \
                avss] \
            [list $logic {en en_b} {en_b i_cos1 drain_a drain_b drain_a2 drain_b2 i_cos2 i_cos3
                i_cos4 i_cos5 copy copy2} p avss] \
            [list [list [list xinvp $pfet 1 0.15 en en_b avdd]] {en} {en_b} n avdd]] {
        lassign [row $y {*}$spec] top row_width
        set width [expr {max($width, $row_width)}]
        set y [expr {$top + 2.0}]
    }

    # level shift in the free space right of the mirrors
    set level_top [level_resistor xlevel $level_w $level_l [expr {$width + 2.0}] $y_mirrors \
        i_cos6 c_n]
    set y [expr {max($y, $level_top + 2.0)}]

    # every finger keeps the schematic's width, because a narrower one shifts Vth and delta
    lassign [follower_islands $y] y_top x_islands
    set x [expr {$x_islands + 2.0 + max($miller_side, $dense_miller_side)/2.0}]
    mim_column $y $x [list \
        [list xcomp_a2 drain_a2 i_cos4 $dense_miller_side] \
        [list xcomp_a drain_a i_cos2 $miller_side] \
        [list xcomp_b drain_b i_cos3 $miller_side] \
        [list xcomp_b2 drain_b2 i_cos5 $dense_miller_side]]

    cell_ring
    finish_routing {avdd avss en i_cos1 i_cos2 i_cos3 i_cos4 i_cos5 i_cos6 tri ref_c c_p c_n}
    write_cell rebquad_cosine
}

# BUILD
units internal
snap internal
if {[catch {combiner; sine; cosine} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
