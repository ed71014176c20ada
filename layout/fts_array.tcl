# Run in batch:
#   FTS_LAYOUT_DIR=build/layout magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fts_array.tcl

set out_dir build/layout
if {[info exists ::env(FTS_LAYOUT_DIR)]} {set out_dir $::env(FTS_LAYOUT_DIR)}
file mkdir $out_dir

set weights {1 3 7 13 20 27 32 35 35 32 27 20 13 7 3 1}
set taps [llength $weights]

# GRID
set cols 24                     ;# active slots, without the dummy ring
set rows 12
set pitch_x 9.43                ;# fixed bbox of the 4/8 unit with its guard ring
set pitch_y 5.66
set track_pitch 0.7
set track_width 0.34
set bus_pitch 0.7

# Drawing works in Magic's internal units of 5 nm.
proc iu {um} {return [expr {int(round($um * 200.0))}]}

proc draw_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    paint $layer
}

# Vias are painted last, over the metals already drawn.
set vias {}
proc add_via {kind x y} {
    global vias
    switch $kind {
        via1 {
            draw_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            draw_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            lappend vias [list via1 0.13 $x $y]
        }
        via2 {
            draw_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.17}] [expr {$x + 0.185}] [expr {$y + 0.17}]
            lappend vias [list via2 0.14 $x $y]
        }
        via3 {
            lappend vias [list via3 0.16 $x $y]
        }
    }
}

proc grid_snap {um} {return [expr {round($um * 200.0) / 200.0}]}

# PLACEMENT TABLE
# Slots pair up through the centre, so every pair of units of one tap has its
# centroid exactly at the centre. The odd taps put their one unpaired unit on
# the slots nearest the centre, tap k opposite tap 15-k.
proc slot_distance {i j} {
    global cols rows pitch_x pitch_y
    set dx [expr {($i - ($cols - 1) / 2.0) * $pitch_x}]
    set dy [expr {($j - ($rows - 1) / 2.0) * $pitch_y}]
    return [expr {$dx * $dx + $dy * $dy}]
}

set half {}
for {set j 0} {$j < $rows / 2} {incr j} {
    for {set i 0} {$i < $cols} {incr i} {
        lappend half [list $i $j [slot_distance $i $j]]
    }
}
set by_distance [lsort -real -index 2 $half]

array set tap_of {}
proc mirror_slot {i j} {
    global cols rows
    return [list [expr {$cols - 1 - $i}] [expr {$rows - 1 - $j}]]
}

set singles {}
for {set k 0} {$k < $taps / 2} {incr k} {
    if {[lindex $weights $k] % 2} {lappend singles $k}
}
set used {}
set n 0
foreach k $singles {
    lassign [lindex $by_distance $n] i j
    set tap_of($i,$j) $k
    set tap_of([join [mirror_slot $i $j] ,]) [expr {$taps - 1 - $k}]
    lappend used "$i,$j"
    incr n
}

set pairs_total 0
for {set k 0} {$k < $taps} {incr k} {
    set pairs($k) [expr {[lindex $weights $k] / 2}]
    set given($k) 0
    incr pairs_total $pairs($k)
}
set spare [expr {[llength $half] - [llength $singles] - $pairs_total}]
foreach slot [lrange $by_distance end-[expr {$spare - 1}] end] {
    lassign $slot i j
    set tap_of($i,$j) dummy
    set tap_of([join [mirror_slot $i $j] ,]) dummy
    lappend used "$i,$j"
}

# Pairs are dealt over the free half slots in raster order, each tap in turn
# when it falls furthest behind its share, so every tap spreads over the grid.
set order 0
foreach slot $half {
    lassign $slot i j
    if {"$i,$j" in $used} continue
    incr order
    set best -1
    set lag_best -1e9
    for {set k 0} {$k < $taps} {incr k} {
        if {$given($k) >= $pairs($k)} continue
        set lag [expr {double($pairs($k)) * $order / $pairs_total - $given($k)}]
        if {$lag > $lag_best} {set lag_best $lag; set best $k}
    }
    set tap_of($i,$j) $best
    set tap_of([join [mirror_slot $i $j] ,]) $best
    incr given($best)
}

# Grid index g runs over the ring too: unit (i, j) sits at slot (i + 1, j + 1).
set grid_cols [expr {$cols + 2}]
set grid_rows [expr {$rows + 2}]
proc unit_x {g} {global pitch_x; return [expr {$g * $pitch_x}]}
proc unit_y {g} {global pitch_y; return [expr {$g * $pitch_y}]}
set array_left [expr {-$pitch_x / 2}]
set array_right [expr {($grid_cols - 0.5) * $pitch_x}]
set array_bottom [expr {-$pitch_y / 2}]
set array_top [expr {($grid_rows - 0.5) * $pitch_y}]
set centre_x [expr {($grid_cols - 1) * $pitch_x / 2}]
set centre_y [expr {($grid_rows - 1) * $pitch_y / 2}]

# CENTROIDS AND GRADIENT
proc stopband_db {w} {
    set total 0.0
    foreach v $w {set total [expr {$total + $v}]}
    set peak 0.0
    set points 3001
    for {set n 0} {$n < $points} {incr n} {
        set f [expr {0.2 + 0.3 * $n / ($points - 1)}]
        set re 0.0
        set im 0.0
        set k 0
        foreach v $w {
            set phase [expr {-2 * acos(-1) * $f * $k}]
            set re [expr {$re + $v * cos($phase)}]
            set im [expr {$im + $v * sin($phase)}]
            incr k
        }
        set mag [expr {hypot($re, $im) / $total}]
        if {$mag > $peak} {set peak $mag}
    }
    return [expr {-20 * log10($peak)}]
}

set gradient 1e-4               ;# 1% per 100 um
for {set k 0} {$k < $taps} {incr k} {
    set sum_x($k) 0.0
    set sum_y($k) 0.0
    set count($k) 0
    set grad_x($k) 0.0
    set grad_y($k) 0.0
}
foreach key [array names tap_of] {
    set k $tap_of($key)
    if {$k eq "dummy"} continue
    lassign [split $key ,] i j
    set x [expr {[unit_x [expr {$i + 1}]] - $centre_x}]
    set y [expr {[unit_y [expr {$j + 1}]] - $centre_y}]
    set sum_x($k) [expr {$sum_x($k) + $x / $pitch_x}]
    set sum_y($k) [expr {$sum_y($k) + $y / $pitch_y}]
    set grad_x($k) [expr {$grad_x($k) + 1 + $gradient * $x}]
    set grad_y($k) [expr {$grad_y($k) + 1 + $gradient * $y}]
    incr count($k)
}

# VDD DROP ESTIMATE
# The vdd pin is the metal4 strap along the top edge. Metal4 straps run down
# every column boundary. Each unit's 1 uA comes half from either side, so a
# strap and its via stacks carry one unit's current for every row.
set sheet_m4 0.047
set strap_width 3.0
set stack_ohm [expr {4.5 + 3.41 + 3.41}]
set unit_ua 1.0
set segment_ohm [expr {$sheet_m4 * $pitch_y / $strap_width}]
# strap current above row g: the units of that row and every row below
for {set g 0} {$g < $grid_rows} {incr g} {set drop_row($g) 0.0}
set below 0.0
for {set g 0} {$g < $grid_rows} {incr g} {
    if {$g >= 1 && $g <= $rows} {set below [expr {$below + $unit_ua}]}
}
set carried $below
set drop 0.0
for {set g [expr {$grid_rows - 1}]} {$g >= 0} {incr g -1} {
    set drop [expr {$drop + $carried * $segment_ohm}]
    set drop_row($g) [expr {$drop + $unit_ua * $stack_ohm}]
    if {$g >= 1 && $g <= $rows} {set carried [expr {$carried - $unit_ua}]}
}

puts "tap  units  centroid_x  centroid_y  vdd_drop_uV"
set worst_drop 0.0
set ideal {}
set tilt_x {}
set tilt_y {}
for {set k 0} {$k < $taps} {incr k} {
    set tap_drop 0.0
    foreach key [array names tap_of] {
        if {$tap_of($key) ne $k} continue
        lassign [split $key ,] i j
        set d $drop_row([expr {$j + 1}])
        if {$d > $tap_drop} {set tap_drop $d}
    }
    if {$tap_drop > $worst_drop} {set worst_drop $tap_drop}
    puts [format "%3d  %5d  %+10.3f  %+10.3f  %11.1f" $k $count($k) \
        [expr {$sum_x($k) / $count($k)}] [expr {$sum_y($k) / $count($k)}] $tap_drop]
    lappend ideal $count($k)
    lappend tilt_x $grad_x($k)
    lappend tilt_y $grad_y($k)
}
set stopband_ideal [stopband_db $ideal]
set stopband_x [stopband_db $tilt_x]
set stopband_y [stopband_db $tilt_y]
puts [format "vdd_drop_max_uV = %.1f" $worst_drop]
puts [format "stopband_ideal_db = %.2f" $stopband_ideal]
puts [format "stopband_gradient_x_db = %.2f" $stopband_x]
puts [format "stopband_gradient_y_db = %.2f" $stopband_y]

# A table that misses its own bounds stops the build.
set faults {}
for {set k 0} {$k < $taps} {incr k} {
    if {$count($k) != [lindex $weights $k]} {lappend faults "tap $k has $count($k) units"}
    foreach axis {x y} {
        set sum [set sum_${axis}($k)]
        if {abs($sum / $count($k)) > 1.0} {lappend faults "tap $k centroid off by more than a pitch in $axis"}
    }
}
if {$worst_drop >= 100.0} {lappend faults "vdd drop of $worst_drop uV"}
if {min($stopband_x, $stopband_y) < $stopband_ideal - 1.0} {lappend faults "gradient stopband more than 1 dB below ideal"}
if {[llength $faults]} {
    puts stderr "error: [join $faults {; }]"
    exit 1
}

# DEVICES
proc make_device {kind w l nf extra} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {key value} $extra {dict set p $key $value}
    return [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$p]
}

# channel and gate contact metal of a generated device, in um
proc device_geometry {cell} {
    load $cell
    select top cell
    select clear
    select area pmos,pmoslvt
    lassign [select bbox] x0 y0 x1 y1
    select clear
    box values [expr {$x0 - 100}] [expr {$y1 + 10}] [expr {$x1 + 100}] [expr {$y1 + 400}]
    select area metal1
    lassign [select bbox] gx0 gy0 gx1 gy1
    select clear
    return [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
        [expr {$gy0 / 200.0}] [expr {$gy1 / 200.0}]]
}

set unit_cell [make_device pfet_01v8 4 8 1 {viagl 100 viagr 100}]
set slice_extra {botc 0}
for {set k 0} {$k < $taps} {incr k} {
    set w [lindex $weights $k]
    set cascode_cell($k) [make_device pfet_01v8_lvt 1 0.5 $w $slice_extra]
    set switch_cell($k) [make_device pfet_01v8_lvt 0.5 0.35 $w $slice_extra]
}

load fts_array
proc place_cell {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [iu $x] [iu $y]
    identify $name
}

# UNIT GRID
for {set gj 0} {$gj < $grid_rows} {incr gj} {
    for {set gi 0} {$gi < $grid_cols} {incr gi} {
        set x [unit_x $gi]
        set y [unit_y $gj]
        set key "[expr {$gi - 1}],[expr {$gj - 1}]"
        if {[info exists tap_of($key)] && $tap_of($key) ne "dummy"} {
            set k $tap_of($key)
            place_cell $unit_cell unit_${gi}_${gj} $x $y
        } else {
            set k dummy
            place_cell $unit_cell dummy_${gi}_${gj} $x $y
        }
        set unit_at($gi,$gj) $k

        # source to the vdd line at the left boundary
        draw_rect metal1 [expr {$x - 4.80}] [expr {$y - 2.0}] [expr {$x - 4.03}] [expr {$y + 2.0}]
        if {$k eq "dummy"} {
            draw_rect metal1 [expr {$x + 4.03}] [expr {$y - 2.0}] [expr {$x + 4.80}] [expr {$y + 2.0}]
            draw_rect metal1 [expr {$x - 4.80}] [expr {$y + 2.205}] [expr {$x + 4.80}] [expr {$y + 2.435}]
            draw_rect metal1 [expr {$x - 4.80}] [expr {$y - 2.435}] [expr {$x + 4.80}] [expr {$y - 2.205}]
        } else {
            add_via via1 $x [expr {$y + 2.32}]
        }
    }
}

# VDD LINES AND MESH
for {set m 0} {$m <= $grid_cols} {incr m} {
    set b [expr {($m - 0.5) * $pitch_x}]
    draw_rect metal1 [expr {$b - 0.115}] $array_bottom [expr {$b + 0.115}] $array_top
    draw_rect metal4 [expr {$b - $strap_width / 2}] $array_bottom [expr {$b + $strap_width / 2}] [expr {$array_top + 4.5}]
    for {set gj 0} {$gj < $grid_rows} {incr gj} {
        set y [unit_y $gj]
        draw_rect metal2 [expr {$b - 0.185}] [expr {$y - 1.8}] [expr {$b + 0.185}] [expr {$y - 0.84}]
        draw_rect metal3 [expr {$b - 0.19}] [expr {$y - 1.8}] [expr {$b + 0.19}] [expr {$y - 0.8}]
        add_via via1 $b [expr {$y - 1.0}]
        add_via via2 $b [expr {$y - 1.5}]
        add_via via3 $b [expr {$y - 1.0}]
    }
}
set vdd_bar [list [expr {$array_left - $strap_width / 2}] [expr {$array_top + 0.5}] \
    [expr {$array_right + $strap_width / 2}] [expr {$array_top + 4.5}]]
draw_rect metal4 {*}$vdd_bar

# VBP
set vbp_x [expr {$array_left - 1.2}]
draw_rect metal2 [expr {$vbp_x - 0.2}] [expr {[unit_y 1] + 2.17}] [expr {$vbp_x + 0.2}] [expr {[unit_y $rows] + 2.47}]
for {set gj 1} {$gj <= $rows} {incr gj} {
    set y [unit_y $gj]
    draw_rect metal2 [expr {$vbp_x - 0.2}] [expr {$y + 2.17}] [expr {[unit_x $cols] + 0.4}] [expr {$y + 2.47}]
}

# DRAIN TRACKS
# Every column carries one metal3 track for each tap that has units in it.
proc bus_y {k} {
    global array_bottom bus_pitch
    return [expr {$array_bottom - 1.2 - $k * $bus_pitch}]
}
for {set gi 1} {$gi <= $cols} {incr gi} {
    set present {}
    for {set gj 1} {$gj <= $rows} {incr gj} {
        if {$unit_at($gi,$gj) ne "dummy" && $unit_at($gi,$gj) ni $present} {lappend present $unit_at($gi,$gj)}
    }
    set present [lsort -integer $present]
    set n [llength $present]
    set x [unit_x $gi]
    set t 0
    foreach k $present {
        set track_x($gi,$k) [grid_snap [expr {$x + ($t - ($n - 1) / 2.0) * $track_pitch}]]
        incr t
    }
    foreach k $present {
        set tx $track_x($gi,$k)
        set top -1e9
        for {set gj 1} {$gj <= $rows} {incr gj} {
            if {$unit_at($gi,$gj) ne $k} continue
            set y [unit_y $gj]
            if {$y > $top} {set top $y}
            # drain stub over the unit to its track
            set stub_x $tx
            add_via via1 [expr {$x + 4.145}] $y
            draw_rect metal2 [expr {$stub_x - 0.2}] [expr {$y - 0.16}] [expr {$x + 4.305}] [expr {$y + 0.16}]
            add_via via2 $stub_x $y
        }
        draw_rect metal3 [expr {$tx - $track_width / 2}] [expr {[bus_y $k] - 0.17}] [expr {$tx + $track_width / 2}] [expr {$top + 0.2}]
        add_via via2 $tx [bus_y $k]
    }
}

# SLICES
set cascode_pitch 0.79
set slice_total 0.0
for {set k 0} {$k < $taps} {incr k} {
    set slice_width($k) [expr {[lindex $weights $k] * $cascode_pitch + 3.0}]
    set slice_total [expr {$slice_total + $slice_width($k)}]
}
set row_left [grid_snap [expr {$centre_x - $slice_total / 2}]]
set row_right [expr {$row_left + $slice_total}]
set bus_left [expr {min($row_left, $array_left)}]
set bus_right [expr {max($row_right, $array_right)}]
for {set k 0} {$k < $taps} {incr k} {
    draw_rect metal2 $bus_left [expr {[bus_y $k] - 0.17}] $bus_right [expr {[bus_y $k] + 0.17}]
}

set vbc_y [expr {[bus_y [expr {$taps - 1}]] - 1.1}]
draw_rect metal2 $row_left [expr {$vbc_y - 0.15}] $row_right [expr {$vbc_y + 0.15}]
set cascode_y [expr {$vbc_y - 1.9}]
set switch_p_y [expr {$cascode_y - 2.6}]
set switch_n_y [expr {$switch_p_y - 3.35}]   ;# room for the second bar of node c
set sumn_y [expr {$switch_n_y - 1.9}]
set sump_y [expr {$switch_n_y - 2.7}]
draw_rect metal2 $row_left [expr {$sumn_y - 0.17}] $row_right [expr {$sumn_y + 0.17}]
draw_rect metal2 $row_left [expr {$sump_y - 0.17}] $row_right [expr {$sump_y + 0.17}]

# Strips alternate source and drain from the left: sources are joined by a
# metal2 bar across the diffusion, drains run down in metal1 to a bar below.
proc draw_device {cell name left centre_y} {
    lassign [device_geometry $cell] x0 y0 x1 y1 gy0 gy1
    load fts_array
    set x [expr {$left - ($x0 - 0.145)}]
    set y [expr {$centre_y - ($y0 + $y1) / 2}]
    place_cell $cell $name $x $y
    set bottom [expr {$y + $y0}]
    set top [expr {$y + $y1}]
    set middle [expr {($bottom + $top) / 2}]
    draw_rect metal1 [expr {$x + $x0 - 0.08}] [expr {$y + $gy0}] [expr {$x + $x1 + 0.08}] [expr {$y + $gy1}]
    return [list $x $y $bottom $top $middle [expr {$y + $gy0}] [expr {$y + $gy1}] [expr {$x + $x0}] [expr {$x + $x1}]]
}

proc strip_positions {x0 x1 nf} {
    set l [expr {($x1 - $x0 - 0.29 * ($nf - 1)) / $nf}]
    set pitch [expr {$l + 0.29}]
    set list {}
    for {set s 0} {$s <= $nf} {incr s} {
        lappend list [expr {$x0 - 0.145 + $s * $pitch}]
    }
    return $list
}

set left $row_left
for {set k 0} {$k < $taps} {incr k} {
    set w [lindex $weights $k]
    set drop_x [expr {$left + 0.5}]
    set device_left [expr {$left + 1.5}]
    set tie_x [expr {$left + $slice_width($k) - 0.8}]

    foreach role {cascode switch_p switch_n} centre [list $cascode_y $switch_p_y $switch_n_y] {
        set cell [expr {$role eq "cascode" ? $cascode_cell($k) : $switch_cell($k)}]
        lassign [draw_device $cell ${role}_$k $device_left $centre] \
            x y bottom top middle gate_lo gate_hi chan_lo chan_hi
        set strip_x [strip_positions $chan_lo $chan_hi $w]
        set sources [list]
        set drains [list]
        set s 0
        foreach sx $strip_x {
            if {$s % 2 == 0} {lappend sources $sx} else {lappend drains $sx}
            incr s
        }
        set bar_lo [expr {$bottom - 0.75}]
        set bar_hi [expr {$bottom - 0.45}]
        foreach sx $sources {add_via via1 $sx $middle}
        foreach dx $drains {
            draw_rect metal1 [expr {$dx - 0.115}] $bar_lo [expr {$dx + 0.115}] $bottom
        }
        set first_drain [lindex $drains 0]
        set last_drain [lindex $drains end]
        set last_source [lindex $sources end]
        set gate_mid [expr {($gate_lo + $gate_hi) / 2}]
        set gate_x [expr {($chan_lo + $chan_hi) / 2}]
        set info($role,$k) [list $gate_lo $gate_hi $chan_lo $chan_hi]

        switch $role {
            cascode {
                # source from the tap's bus, drain to the slice's node c
                draw_rect metal2 [expr {$drop_x - 0.16}] [expr {$middle - 0.16}] [expr {$last_source + 0.16}] [expr {$middle + 0.16}]
                draw_rect metal1 [expr {$drop_x - 0.15}] [bus_y $k] [expr {$drop_x + 0.15}] $middle
                add_via via1 $drop_x [bus_y $k]
                add_via via1 $drop_x $middle
                set c_bar_left [expr {$first_drain - 0.115}]
                draw_rect metal1 $c_bar_left $bar_lo [expr {$tie_x + 0.16}] $bar_hi
                add_via via1 $tie_x [expr {($bar_lo + $bar_hi) / 2}]
                set c_top [expr {($bar_lo + $bar_hi) / 2}]
                set c_bar_lo $bar_lo
                add_via via1 $gate_x $gate_mid
                draw_rect metal2 [expr {$gate_x - 0.16}] $gate_mid [expr {$gate_x + 0.16}] $vbc_y
            }
            switch_p {
                draw_rect metal2 [expr {[lindex $sources 0] - 0.16}] [expr {$middle - 0.16}] [expr {$tie_x + 0.16}] [expr {$middle + 0.16}]
                draw_rect metal1 [expr {$drop_x - 0.15}] $bar_lo [expr {$last_drain + 0.115}] $bar_hi
                draw_rect metal1 [expr {$drop_x - 0.15}] $sump_y [expr {$drop_x + 0.15}] $bar_hi
                add_via via1 $drop_x $sump_y
                set c_gap [expr {$c_bar_lo - $gate_hi}]
            }
            switch_n {
                draw_rect metal2 [expr {[lindex $sources 0] - 0.16}] [expr {$middle - 0.16}] [expr {$tie_x + 0.16}] [expr {$middle + 0.16}]
                draw_rect metal2 [expr {$tie_x - 0.16}] $middle [expr {$tie_x + 0.16}] $c_top

                # A second bar of node c runs above the dn strip at the distance that the
                # cascode's bar keeps above dp, so both gate lines couple equally into c.
                # Unequal coupling leaves a charge of one sign at every edge, because the
                # kick leaves c through the switch that is turning on (note 31).
                set balance_lo [expr {$gate_hi + $c_gap}]
                draw_rect metal1 $c_bar_left $balance_lo [expr {$tie_x + 0.16}] [expr {$balance_lo + 0.3}]
                add_via via1 $tie_x [expr {$balance_lo + 0.15}]
                draw_rect metal1 [expr {$first_drain - 0.115}] $bar_lo [expr {$last_drain + 0.115}] $bar_hi
                set mid_drain [lindex $drains [expr {[llength $drains] / 2}]]
                add_via via1 $mid_drain [expr {($bar_lo + $bar_hi) / 2}]
                draw_rect metal2 [expr {$mid_drain - 0.16}] $sumn_y [expr {$mid_drain + 0.16}] [expr {($bar_lo + $bar_hi) / 2}]
            }
        }
    }
    set left [expr {$left + $slice_width($k)}]
}

# NWELL
# One well under everything, tied to vdd through the guard rings of the units.
set well_bottom [expr {$sump_y - 1.0}]
draw_rect nwell [expr {$bus_left - 2.0}] $well_bottom [expr {$bus_right + 2.0}] [expr {$array_top + 0.4}]

# VIAS
foreach v $vias {
    lassign $v kind half x y
    draw_rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# PORTS
proc port_label {name layer x0 y0 x1 y1 index} {
    draw_rect $layer $x0 $y0 $x1 $y1
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    label $name c $layer
    port make $index
}
set index 1
port_label vdd metal4 {*}$vdd_bar $index
incr index
port_label vbp metal2 [expr {$vbp_x - 0.2}] [unit_y 1] [expr {$vbp_x + 0.2}] [unit_y 2] $index
incr index
port_label vbc metal2 $row_left [expr {$vbc_y - 0.15}] [expr {$row_left + 1.0}] [expr {$vbc_y + 0.15}] $index
incr index
foreach role {switch_p switch_n} prefix {dp dn} {
    for {set k [expr {$taps - 1}]} {$k >= 0} {incr k -1} {
        lassign $info($role,$k) gate_lo gate_hi chan_lo chan_hi
        port_label "$prefix\[$k\]" metal1 [expr {$chan_lo + 0.02}] $gate_lo [expr {$chan_hi - 0.02}] $gate_hi $index
        incr index
    }
}
port_label sump metal2 $row_left [expr {$sump_y - 0.17}] [expr {$row_left + 1.0}] [expr {$sump_y + 0.17}] $index
incr index
port_label sumn metal2 $row_left [expr {$sumn_y - 0.17}] [expr {$row_left + 1.0}] [expr {$sumn_y + 0.17}] $index

# OUTPUT
select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "size_um = %.2f x %.2f" [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}]]
if {[info exists ::env(FTS_LAYOUT_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    puts "magic_drc_errors = [drc list count total]"
}
gds write $out_dir/fts_array.gds
puts "wrote $out_dir/fts_array.gds"
quit -noprompt
