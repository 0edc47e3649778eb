# captap ota layout, from the kit's device generators

# device sizes in um, per finger
set tail_w 6;      set tail_l 1;     set tail_fingers 30
set pair_w 14;     set pair_l 0.25
set fold_w 4;      set fold_l 1;     set fold_fingers 20
set cmsink_w 4;    set cmsink_l 0.25; set cmsink_fingers 4
set ncas_w 15;     set ncas_l 0.5
set pcas_w 20;     set pcas_l 0.5
set top_w 2;       set top_l 0.25;   set top_fingers 11
set drive_w 5;     set drive_l 0.25; set drive_fingers 20
set load_w 4;      set load_l 1;     set load_fingers 70
set cmtail_w 4;    set cmtail_l 1;   set cmtail_fingers 8
set cmpair_w 10;   set cmpair_l 0.5
set cmload_w 2;    set cmload_l 0.25
set cmdiode_w 4;   set cmdiode_l 0.25
set sink_w 8;      set sink_l 4;     set sink_fingers 45
set sinkcas_w 20;  set sinkcas_l 0.3; set sinkcas_fingers 6
set miller_w 25.6; set miller_l 20;   set miller_units 2
set null_w 1;      set null_l 4.5
set sense_w 0.5;   set sense_l 190;  set sense_segments 5
set lead_w 8;      set lead_l 8

# rows that long devices are split into
set load_rows 5
set fold_rows 2
set sink_rows 3

load ota
box 0 0 0 0

# ---------------------------------------------------------------- helpers

# New cells are made at a spot of their own, because Magic will not place
# a cell on an exact copy of itself.
set scratch 0
proc scratch_box {} {
    global scratch
    incr scratch
    box [expr {1000 + 200 * $scratch}] 1000 [expr {1000 + 200 * $scratch}] 1000
}

proc fmt {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# square contact of the given size centred at x y
proc contact {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc bbox {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

proc label_at {name} {
    findlabel $name
    set values [box values]
    return [list [lindex $values 0] [lindex $values 1]]
}

# Generates a MOS row (flipped left to right if asked) and records where
# its strips, gate pads and guard ring are.
proc mos {name type w l nf {flip 0} {guard 1}} {
    global dev
    set params [sg13g2::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard $guard
    scratch_box
    magic::gencell sg13g2::$type $name {*}$params
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    dict set dev $name [dict create w $w l $l nf $nf guard $guard]
    locate $name
}

# The generator's Metal2 gate pads are under the kit's minimum area, so
# each one gets a stub away from the strips.
proc gate_stubs {name} {
    global dev
    set nf [dict get $dev $name nf]
    set ytop [dict get $dev $name ytop]
    set ybot [dict get $dev $name ybot]
    for {set k 0} {$k < $nf} {incr k} {
        set x [gate_x $name $k]
        rect m2 [expr {$x - 0.1}] [expr {$ytop - 0.145}] [expr {$x + 0.1}] [expr {$ytop + 0.6}]
        rect m2 [expr {$x - 0.1}] [expr {$ybot + 0.145}] [expr {$x + 0.1}] [expr {$ybot - 0.6}]
    }
}

# the same for a resistor's head pads
proc head_pads {name} {
    foreach head {R1 R2} {
        lassign [label_at $name/$head] x y
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    }
}

proc locate {name} {
    global dev
    set nf [dict get $dev $name nf]
    if {$nf == 1} {
        set first [label_at $name/D]
        set second [label_at $name/S]
        set gate [label_at $name/G]
    } else {
        set first [label_at $name/D0]
        set second [label_at $name/S1]
        set gate [label_at $name/G0]
    }
    set box [bbox $name]
    set yc [lindex $first 1]
    set ytop [lindex $gate 1]
    dict set dev $name x0 [lindex $first 0]
    dict set dev $name pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    dict set dev $name yc $yc
    dict set dev $name ytop $ytop
    dict set dev $name ybot [expr {2 * $yc - $ytop}]
    dict set dev $name box $box
    if {[dict get $dev $name guard]} {
        set ring [label_at $name/B]
        set inset [expr {[lindex $ring 1] - [lindex $box 1]}]
        dict set dev $name ringl [expr {[lindex $box 0] + $inset}]
        dict set dev $name ringr [expr {[lindex $box 2] - $inset}]
    }
}

# moves a cell's lower left corner to x y
proc put {name x y} {
    global dev
    select cell $name
    move to [fmt $x] [fmt $y]
    select clear
    if {[dict exists $dev $name]} { locate $name }
}

proc size {name} {
    lassign [bbox $name] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc strip_x {name k} {
    global dev
    set d [dict get $dev $name]
    return [expr {[dict get $d x0] + $k * [dict get $d pitch]}]
}

proc gate_x {name k} {
    global dev
    set d [dict get $dev $name]
    return [expr {[dict get $d x0] + ($k + 0.5) * [dict get $d pitch]}]
}

# Trunks are vertical Metal4 lines, one per net in each column.  A row
# asks for a via to the trunk at the height of its track.
proc trunk_via {column net y} {
    global trunk_x trunk_y
    if {![dict exists $trunk_x $column $net]} {
        error "no trunk for $net in column $column"
    }
    dict lappend trunk_y "$column $net" $y
    return [dict get $trunk_x $column $net]
}

# Metal3 track at y from the pins at xs to the column's trunk
proc track {column net y xs} {
    set xt [trunk_via $column $net $y]
    set lo [expr {min($xt, [tcl::mathfunc::min {*}$xs]) - 0.15}]
    set hi [expr {max($xt, [tcl::mathfunc::max {*}$xs]) + 0.15}]
    rect m3 $lo [expr {$y - 0.1}] $hi [expr {$y + 0.1}]
    contact via3 $xt $y
}

# Wires a row of one or more devices of equal height.  Each item names a
# device, its strip nets left to right (nf + 1 entries, "-" for none) and
# its gate nets per finger ("dummy" ties a gate to its outer strip).  All
# items share one Metal3 track per net.  The first gate net uses the top
# pads, a second one the bottom pads.  The guard rings are tied on the
# ring net's track at the side given by tie.
proc wire_row {column ring tie items} {
    global dev
    foreach item $items { gate_stubs [lindex $item 0] }
    set first [lindex $items 0 0]
    set d [dict get $dev $first]
    set w [dict get $d w]
    set yc [dict get $d yc]

    # source and drain tracks, spread over the strips' height
    set nets {}
    foreach item $items {
        foreach net [lindex $item 1] {
            if {$net ne "-" && [lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    if {$ring ne "" && [lsearch $nets $ring] < 0} { lappend nets $ring }
    set count [llength $nets]
    set span [expr {$w / 2.0 - 0.3}]
    set pitch [expr {$count > 1 ? min(2.0 * $span / ($count - 1), 1.0) : 0}]
    if {$count > 1 && $pitch < 0.41} { error "$first: $count tracks do not fit" }
    set index 0
    foreach net $nets {
        set y [expr {$yc + ($index - ($count - 1) / 2.0) * $pitch}]
        set xs {}
        foreach item $items {
            lassign $item name strips gates
            set nf [dict get $dev $name nf]
            for {set k 0} {$k <= $nf} {incr k} {
                if {[lindex $strips $k] eq $net} {
                    set x [strip_x $name $k]
                    lappend xs $x
                    contact via2 $x $y
                }
            }
            if {$net eq $ring} {
                set x [dict get $dev $name ring[string index $tie 0]]
                lappend xs $x
                rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
                contact via1 $x $y
                rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
                contact via2 $x $y
            }
        }
        track $column $net $y $xs
        incr index
    }

    # gate tracks on the top and bottom pads
    set gate_nets {}
    foreach item $items {
        foreach net [lindex $item 2] {
            if {$net ne "dummy" && [lsearch $gate_nets $net] < 0} { lappend gate_nets $net }
        }
    }
    if {[llength $gate_nets] > 2} { error "$first: more than two gate nets" }
    foreach net $gate_nets side {ytop ybot} {
        if {$net eq ""} continue
        set y [dict get $d $side]
        set xs {}
        foreach item $items {
            lassign $item name strips gates
            set nf [dict get $dev $name nf]
            for {set k 0} {$k < $nf} {incr k} {
                if {[lindex $gates $k] eq $net} {
                    set x [gate_x $name $k]
                    lappend xs $x
                    contact via2 $x $y
                }
            }
        }
        track $column $net $y $xs
    }

    # dummies: gate joined to the outer strip on Metal1
    foreach item $items {
        lassign $item name strips gates
        set nf [dict get $dev $name nf]
        set ytop [dict get $dev $name ytop]
        set top_strip [expr {$yc + $w / 2.0 - 0.2}]
        for {set k 0} {$k < $nf} {incr k} {
            if {[lindex $gates $k] ne "dummy"} continue
            set outer [expr {$k == 0 ? 0 : $nf}]
            set xs [strip_x $name $outer]
            set xg [gate_x $name $k]
            set edge [expr {$xs < $xg ? $xs - 0.13 : $xs + 0.13}]
            rect m1 $edge $top_strip $xg $ytop
        }
    }
}

# Series of straight rppd segments side by side, joined head to head.
proc resistor_chain {prefix w l count x y pitch} {
    global dev
    set heads {}
    for {set k 0} {$k < $count} {incr k} {
        set params [sg13g2::rppd_defaults]
        dict set params w $w
        dict set params l $l
        dict set params bar 0
        dict set params guard 0
        scratch_box
        magic::gencell sg13g2::rppd $prefix$k {*}$params
        put $prefix$k [expr {$x + $k * $pitch}] $y
        head_pads $prefix$k
        lappend heads [list [label_at $prefix$k/R1] [label_at $prefix$k/R2]]
    }
    # join alternate ends so that the segments run in series
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? 0 : 1}]
        set a [lindex $heads $k $end]
        set b [lindex $heads [expr {$k + 1}] $end]
        rect m2 [expr {[lindex $a 0] - 0.18}] [expr {[lindex $a 1] - 0.18}] \
                [expr {[lindex $b 0] + 0.18}] [expr {[lindex $b 1] + 0.18}]
    }
    set first [lindex $heads 0 1]
    set last_end [expr {($count - 1) % 2 == 0 ? 0 : 1}]
    set last [lindex $heads end $last_end]
    return [list $first $last]
}

proc mim {name w l} {
    set params [sg13g2::cap_cmim_defaults]
    dict set params w $w
    dict set params l $l
    scratch_box
    magic::gencell sg13g2::cap_cmim $name {*}$params
}

# Metal5 link between two trunks at height y
proc link {net y columns} {
    global trunk_x trunk_y
    set xs {}
    foreach column $columns {
        lappend xs [trunk_via $column $net $y]
    }
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set half [expr {$net in {vdd vss} ? 0.5 : 0.2}]
    rect m5 $lo [expr {$y - $half}] $hi [expr {$y + $half}]
    foreach x $xs { contact via4 $x $y }
}

# mirror of a p-side x for the n side
proc mx {side x} { return [expr {$side eq "p" ? $x : -$x}] }

# p-side lower left corner x for a cell of width w, mirrored for the n side
proc side_x {side x w} { return [expr {$side eq "p" ? $x : -$x - $w}] }

# ---------------------------------------------------------------- devices

set gap 1.0
set well_gap 2.0

# centre column, top down
set tail_half [expr {$tail_fingers / 2}]
mos xmt_a sg13_lv_pmos $tail_w $tail_l $tail_half
mos xmt_b sg13_lv_pmos $tail_w $tail_l [expr {$tail_fingers - $tail_half}]
mos xm_a sg13_lv_pmos $pair_w $pair_l 6
mos xm_b sg13_lv_pmos $pair_w $pair_l 6
mos xmcl sg13_lv_pmos $cmload_w $cmload_l 6
mos xmcn sg13_lv_nmos $cmdiode_w $cmdiode_l 1
mos xmc sg13_lv_nmos $cmpair_w $cmpair_l 2
mos xmct sg13_lv_nmos $cmtail_w $cmtail_l $cmtail_fingers

set y 0
set centre_width 0
foreach {name after} [list xmt_a $gap xmt_b $well_gap xm_a $gap xm_b $well_gap \
                          xmcl $well_gap xmcn $gap xmc $gap xmct $gap] {
    lassign [size $name] w h
    put $name [expr {-$w / 2.0}] [expr {$y - $h}]
    set y [expr {$y - $h - $after}]
    set centre_width [expr {max($centre_width, $w)}]
}

# sink cascodes, two-finger units alternating between the sides
set cascode_units [expr {$sinkcas_fingers / 2 * 2}]
set unit_names {}
for {set k 0} {$k < $cascode_units} {incr k} {
    mos xmkc$k sg13_lv_nmos $sinkcas_w $sinkcas_l 2
    lappend unit_names xmkc$k
}
lassign [size xmkc0] unit_w unit_h
set unit_gap 0.5
set band [expr {$cascode_units * $unit_w + ($cascode_units - 1) * $unit_gap}]
for {set k 0} {$k < $cascode_units} {incr k} {
    put xmkc$k [expr {-$band / 2.0 + $k * ($unit_w + $unit_gap)}] [expr {$y - $unit_h}]
}
set y [expr {$y - $unit_h - $gap}]
set centre_width [expr {max($centre_width, $band)}]
set centre_bottom $y

# side columns, top down, inner edge at x_inner on the p side
set x_inner [expr {-$centre_width / 2.0 - 3.0}]
set side_width 0
foreach side {p n} {
    set flip [expr {$side eq "n"}]
    mos xmo$side sg13_lv_pmos $drive_w $drive_l $drive_fingers $flip
    mos xms$side sg13_lv_pmos $top_w $top_l $top_fingers $flip
    mos xmcp$side sg13_lv_pmos $pcas_w $pcas_l 2 $flip
    mos xmcn$side sg13_lv_nmos $ncas_w $ncas_l 2 $flip
    mos xmg$side sg13_lv_nmos $cmsink_w $cmsink_l $cmsink_fingers $flip
    set rows [list xmo$side $gap xms$side $gap xmcp$side $well_gap xmcn$side $gap xmg$side $gap]
    for {set k 0} {$k < $fold_rows} {incr k} {
        mos xmf$side$k sg13_lv_nmos $fold_w $fold_l [expr {$fold_fingers / $fold_rows}] $flip
        lappend rows xmf$side$k $gap
    }
    for {set k 0} {$k < $load_rows} {incr k} {
        mos xml$side$k sg13_lv_nmos $load_w $load_l [expr {$load_fingers / $load_rows}] $flip
        lappend rows xml$side$k $gap
    }
    set y 0
    foreach {name after} $rows {
        lassign [size $name] w h
        put $name [side_x $side [expr {$x_inner - $w}] $w] [expr {$y - $h}]
        set y [expr {$y - $h - $after}]
        set side_width [expr {max($side_width, $w)}]
    }
    set side_bottom $y
}

# input sinks, rows of interdigitated fingers under everything
set sink_per_row [expr {2 * $sink_fingers / $sink_rows}]
set y [expr {min($centre_bottom, $side_bottom) - $gap}]
for {set r 0} {$r < $sink_rows} {incr r} {
    mos xmk$r sg13_lv_nmos $sink_w $sink_l $sink_per_row
    lassign [size xmk$r] w h
    put xmk$r [expr {-$w / 2.0}] [expr {$y - $h}]
    set y [expr {$y - $h - $gap}]
}
set sink_width $w
set bottom $y

# passives beside the side columns: trunk channel, sense chain, caps
set x_channel [expr {$x_inner - $side_width - 3.0}]
set sense_seg_l [expr {double($sense_l) / $sense_segments}]
set chain_pitch 1.6
set chain_x [expr {$x_channel - 6.0 - $sense_segments * $chain_pitch}]
foreach side {p n} {
    mim xcc${side}0 $miller_w $miller_l
}
lassign [size xccp0] cap_w cap_h
set cap_x [expr {$chain_x - 2.0 - $cap_w}]

proc rename {net side} {
    if {$side eq "n" && [string index $net end] eq "p" && $net ni {vbcasp}} {
        return "[string range $net 0 end-1]n"
    }
    return $net
}

# ---------------------------------------------------------------- trunks

set trunk_x [dict create]
set trunk_y [dict create]

proc spread {column nets lo hi} {
    global trunk_x
    set step [expr {($hi - $lo) / ([llength $nets] - 1)}]
    set k 0
    foreach net $nets {
        dict set trunk_x $column $net [expr {$lo + $k * $step}]
        incr k
    }
}

set centre_half [expr {$centre_width / 2.0}]
spread C {vdd vbtail fp inp kp cmd cmi ct vbout vss vbn vcm cmn cmx kn inn fn tail vbnc} \
    [expr {-$centre_half + 0.6}] [expr {$centre_half - 0.6}]
foreach side {p n} column {L R} {
    set nets {}
    foreach net {outp op vdd tp cmd vbcasp vbcasn fp cmn vss vbout vbload} {
        lappend nets [rename $net $side]
    }
    spread $column $nets [mx $side [expr {$x_inner - $side_width + 0.6}]] [mx $side [expr {$x_inner - 0.6}]]
}
foreach side {p n} column {PL PR} {
    set nets {}
    foreach net {zp op outp senp cms} { lappend nets [rename $net $side] }
    spread $column $nets [mx $side [expr {$x_channel - 4.2}]] [mx $side [expr {$x_channel - 0.6}]]
}

# ---------------------------------------------------------------- centre wiring

proc alternate {count even odd} {
    set nets {}
    for {set k 0} {$k < $count} {incr k} { lappend nets [expr {$k % 2 ? $odd : $even}] }
    return $nets
}

proc repeat {count net} { return [lrepeat $count $net] }

foreach name {xmt_a xmt_b} {
    set nf [dict get $dev $name nf]
    wire_row C vdd left [list [list $name [alternate [expr {$nf + 1}] vdd tail] [repeat $nf vbtail]]]
}
wire_row C tail left [list [list xm_a {fp fp tail fn tail fp fp} {dummy inp inn inn inp dummy}]]
wire_row C tail left [list [list xm_b {fn fn tail fp tail fn fn} {dummy inn inp inp inn dummy}]]
wire_row C vdd left [list [list xmcl {vdd cmd vdd cmx vdd cmn vdd} {cmd cmd cmx cmx cmx cmx}]]
wire_row C vss left [list [list xmcn {cmn vss} {cmn}]]
wire_row C vss left [list [list xmc {cmd ct cmx} {cmi vcm}]]
wire_row C vss left [list [list xmct [alternate [expr {$cmtail_fingers + 1}] vss ct] [repeat $cmtail_fingers vbout]]]

set items {}
set k 0
foreach name $unit_names {
    if {$k % 2 == 0} {
        lappend items [list $name {kp inp kp} {vbnc vbnc}]
    } else {
        lappend items [list $name {kn inn kn} {vbnc vbnc}]
    }
    incr k
}
wire_row C vss left $items

# Sink rows: drains shared by two fingers alternate between the sides.
# Rows start with a source strip and alternately with either side; if that
# leaves the sides unequal, the last row starts with a drain strip.
set fingers [dict create kp 0 kn 0]
set patterns {}
for {set r 0} {$r < $sink_rows} {incr r} {
    set drain_start [expr {$r == $sink_rows - 1 && $sink_rows % 2 == 1}]
    set strips {}
    set unit 0
    for {set k 0} {$k <= $sink_per_row} {incr k} {
        if {($k % 2 == 1) != $drain_start} {
            lappend strips [expr {($unit + $r) % 2 ? "kn" : "kp"}]
            incr unit
        } else {
            lappend strips vss
        }
    }
    for {set k 0} {$k <= $sink_per_row} {incr k} {
        set net [lindex $strips $k]
        if {$net eq "vss"} continue
        dict incr fingers $net [expr {($k > 0) + ($k < $sink_per_row)}]
    }
    lappend patterns $strips
}
if {[dict get $fingers kp] != $sink_fingers || [dict get $fingers kn] != $sink_fingers} {
    error "sink rows give $fingers fingers instead of $sink_fingers each"
}
for {set r 0} {$r < $sink_rows} {incr r} {
    wire_row C vss left [list [list xmk$r [lindex $patterns $r] [repeat $sink_per_row vbn]]]
}

# ---------------------------------------------------------------- side wiring

foreach side {p n} column {L R} tie {left right} {
    set out [rename outp $side]
    set first [rename op $side]
    set top [rename tp $side]
    set fold [rename fp $side]
    wire_row $column vdd $tie [list [list xmo$side [alternate [expr {$drive_fingers + 1}] vdd $out] [repeat $drive_fingers $first]]]
    wire_row $column vdd $tie [list [list xms$side [alternate [expr {$top_fingers + 1}] vdd $top] [repeat $top_fingers cmd]]]
    wire_row $column vdd $tie [list [list xmcp$side [list $top $first $top] {vbcasp vbcasp}]]
    wire_row $column vss $tie [list [list xmcn$side [list $fold $first $fold] {vbcasn vbcasn}]]
    wire_row $column vss $tie [list [list xmg$side [alternate [expr {$cmsink_fingers + 1}] vss $fold] [repeat $cmsink_fingers cmn]]]
    for {set k 0} {$k < $fold_rows} {incr k} {
        set nf [dict get $dev xmf$side$k nf]
        wire_row $column vss $tie [list [list xmf$side$k [alternate [expr {$nf + 1}] vss $fold] [repeat $nf vbout]]]
    }
    for {set k 0} {$k < $load_rows} {incr k} {
        set nf [dict get $dev xml$side$k nf]
        wire_row $column vss $tie [list [list xml$side$k [alternate [expr {$nf + 1}] vss $out] [repeat $nf vbload]]]
    }
}

# ---------------------------------------------------------------- passives

# Metal5 pad under a TopMetal1 strap end, with TopVia1 and Via4 down to the trunk
proc strap_down {column net x y} {
    rect m5 [expr {$x - 0.4}] [expr {$y - 1.5}] [expr {$x + 0.4}] [expr {$y + 0.45}]
    contact via5 $x $y 0.62
    contact via4 $x [expr {$y - 1.1}]
    trunk_via $column $net [expr {$y - 1.1}]
}

# top plate to one trunk on TopMetal1, bottom plate to another on Metal5
proc wire_cap {name column top bottom side} {
    global trunk_x
    lassign [bbox $name] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set inner [expr {$side eq "p" ? $x2 : $x1}]
    set sign [expr {$side eq "p" ? 1 : -1}]
    set xt [dict get $trunk_x $column $top]
    set xb [dict get $trunk_x $column $bottom]
    set ys [expr {$yc + 2.0}]
    rect m6 [expr {$inner - $sign * 3.0}] [expr {$ys - 0.82}] [expr {$xt + $sign * 0.82}] [expr {$ys + 0.82}]
    strap_down $column $top $xt $ys
    set yb [expr {$yc - 2.5}]
    rect m5 [expr {$inner - $sign * 1.0}] [expr {$yb - 0.4}] [expr {$xb + $sign * 0.3}] [expr {$yb + 0.4}]
    contact via4 $xb $yb
    trunk_via $column $bottom $yb
}

# head of a resistor to a trunk on Metal3
proc wire_head {column net head} {
    lassign $head x y
    contact via2 $x $y
    track $column $net $y [list $x]
}

foreach side {p n} column {PL PR} {
    set zero [rename zp $side]
    set first [rename op $side]
    set out [rename outp $side]
    set sense [rename senp $side]

    # Miller capacitor units, stacked
    set y 0
    for {set k 0} {$k < $miller_units} {incr k} {
        if {$k > 0} { mim xcc$side$k $miller_w $miller_l }
        put xcc$side$k [side_x $side $cap_x $cap_w] [expr {$y - $cap_h}]
        wire_cap xcc$side$k $column $first $zero $side
        set y [expr {$y - $cap_h - 1.0}]
    }

    # sense resistor in straight segments, from its port to cms
    set sign [expr {$side eq "p" ? 1 : -1}]
    lassign [resistor_chain xrs$side $sense_w $sense_seg_l $sense_segments \
        [side_x $side $chain_x $sense_w] [expr {-$sense_seg_l - 1.0}] [expr {$sign * $chain_pitch}]] start end
    wire_head $column $sense $start
    wire_head $column cms $end
    set y [expr {-$sense_seg_l - 4.0}]

    # nulling resistor
    set params [sg13g2::rppd_defaults]
    dict set params w $null_w
    dict set params l $null_l
    dict set params bar 0
    dict set params guard 0
    scratch_box
    magic::gencell sg13g2::rppd xrz$side {*}$params
    lassign [size xrz$side] w h
    put xrz$side [side_x $side [expr {$x_channel - 8.0}] $w] [expr {$y - $h}]
    head_pads xrz$side
    wire_head $column $zero [label_at xrz$side/R1]
    wire_head $column $out [label_at xrz$side/R2]
    set y [expr {$y - $h - 3.0}]

    # lead capacitor from the sense port to cms
    mim xcs$side $lead_w $lead_l
    lassign [size xcs$side] w h
    put xcs$side [side_x $side [expr {$x_channel - 8.0 - $w}] $w] [expr {$y - $h}]
    wire_cap xcs$side $column $sense cms $side
}

# ---------------------------------------------------------------- links

set y [expr {-$cap_h + 6.0}]
foreach {net columns} {
    vdd {L C R} vss {L C R} vbout {L C R} vbload {L R} cmd {L C R} cmn {L C R}
    vbcasp {L R} vbcasn {L R}
    fp {L C} fn {C R} op {PL L} on {R PR} outp {PL L} outn {R PR} cms {PL PR}
} {
    link $net $y $columns
    if {$net ni {fp op outp}} {
        set y [expr {$y - ($net in {vdd vss} ? 1.6 : 1.2)}]
    }
}

# ---------------------------------------------------------------- trunks

dict for {key ys} $trunk_y {
    lassign $key column net
    set x [dict get $trunk_x $column $net]
    set half [expr {$net in {vdd vss} ? 0.4 : 0.15}]
    rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ---------------------------------------------------------------- ports

set index 1
foreach {net column} {
    vdd C vss C inp C inn C outp L outn R senp PL senn PR cms PL cmi C
    vbtail C vbcasp L vbcasn L vbout C vbload L vbn C vbnc C vcm C
} {
    set x [dict get $trunk_x $column $net]
    set ys [dict get $trunk_y "$column $net"]
    set y [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    box [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $net c m4
    select area label
    port make $index
    select clear
    incr index
}

# inner nets that the benches probe, labelled so that they keep their names
foreach {net column} {op L on R fp C fn C tail C} {
    set x [dict get $trunk_x $column $net]
    set y [expr {[tcl::mathfunc::max {*}[dict get $trunk_y "$column $net"]] + 0.25}]
    box [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $net c m4
}

select top cell
puts "ota: [box values]"
gds write build/layout/ota.gds

# ---------------------------------------------------------------- extraction

# A flat copy is extracted here, where the ports and the resistor devices are
# still known. Capacitance only, every finger a device of its own.
flatten ota_flat
load ota_flat
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ota_fingers.spice
quit -noprompt
