set build [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $build
cd $build
# Cells left from an earlier run would be read in place of the new ones
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load delay_network
drc off
# Coordinates below are on the 5 nm grid, finer than the default lambda snap
snap internal

# DRAWING HELPERS
proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc via2 {x y} {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
proc via3 {x y} {rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

# Tap strip with its metal1 rail, 0.5 um of tap diffusion from y
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    rect $diff $x1 $y $x2 [expr {$y + 0.5}]
    rect $contact [expr {$x1 + 0.17}] [expr {$y + 0.165}] [expr {$x2 - 0.17}] [expr {$y + 0.335}]
    rect locali [expr {$x1 + 0.09}] [expr {$y + 0.08}] [expr {$x2 - 0.09}] [expr {$y + 0.42}]
    rect mcon [expr {$x1 + 0.17}] [expr {$y + 0.165}] [expr {$x2 - 0.17}] [expr {$y + 0.335}]
    rect metal1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.6}]
}

# Device cells are generated once per size and placed by their origin
array set device_cells {}
proc device_cell {type args} {
    global device_cells
    set key [list $type {*}$args]
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    return $device_cells($key)
}

proc place {cell x y {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orientation == 0} {getcell $cell child 0 0} else {getcell $cell $orientation child 0 0}
}

# NETLIST
# Every transistor is listed as {section type w l drain gate source}, and a
# sampling switch adds its finger count and its side of the mirror axis.
# The procedures below name a section by the net of its well or tap, and the
# bank and stage in force choose the row section that it maps to.
set devices {}
set bank core
set stage inner
proc home {section} {
    switch -- $section {
        logic {return [expr {$::stage eq "out" ? "$::bank\_out" : "$::bank\_n"}]}
        vdd {return $::bank\_p}
        quiet {return $::bank\_quiet}
        default {return $section}
    }
}
proc nmos {section drain gate source w {l 0.15}} {
    lappend ::devices [list [home $section] nfet $w $l $drain $gate $source]
}
proc pmos {section drain gate source w {l 0.15}} {
    lappend ::devices [list [home $section] pfet $w $l $drain $gate $source]
}

proc inverter {in out {wp 1} {wn 0.5} {l 0.15}} {
    pmos vdd $out $in vdd $wp $l
    nmos logic $out $in vss $wn $l
}
proc driver {in out} {inverter $in $out 4 2}
proc slow_inverter {in out} {inverter $in $out 1 0.5 0.5}

proc nor {in0 in1 out mid} {
    pmos vdd $mid $in0 vdd 2
    pmos vdd $out $in1 $mid 2
    nmos logic $out $in0 vss 0.5
    nmos logic $out $in1 vss 0.5
}

proc nand {in0 in1 out mid} {
    pmos vdd $out $in0 vdd 1
    pmos vdd $out $in1 vdd 1
    nmos logic $out $in0 $mid 1
    nmos logic $mid $in1 vss 1
}

proc tgate {a b gn gp} {
    nmos logic $a $gn $b 0.5
    pmos vdd $a $gp $b 1
}

# Phase driver in three parts, so that its devices on the phase lines can be
# placed apart from the pulse timing
proc pulse_timing {name} {
    slow_inverter ${name}_ind0 ${name}_ind
    inverter ${name}_ind ${name}_indb
    nand ${name}_inb ${name}_ind ${name}_pulse ${name}_pulse_mid
    nand ${name}_inb ${name}_indb ${name}_hold ${name}_hold_mid
}
proc pulse_inputs {name in} {
    inverter $in ${name}_inb
    slow_inverter $in ${name}_ind0
}
proc pulse_output {name in out} {
    pmos vdd $out ${name}_pulse vdd 8
    pmos quiet $out ${name}_hold quiet 1
    nmos logic $out $in vss 4
}

# One phase with its two drivers and delay line. Every device on the phase
# lines goes to the output stage, which sits against the switches.
proc phase {number first second} {
    set name phase$number
    set ::bank $name
    set ::stage inner
    nor $first $second ${name}_n ${name}_nor_mid
    pulse_inputs ${name}_buffer0 ${name}_n
    pulse_timing ${name}_buffer0
    pulse_timing ${name}_buffer1
    slow_inverter ${name}_d0 late$number
    set ::stage out
    pulse_output ${name}_buffer0 ${name}_n p${number}b
    pulse_inputs ${name}_buffer1 p${number}b
    pulse_output ${name}_buffer1 p${number}b p$number
    slow_inverter p$number ${name}_d0
}

# Each switch is 20 um of nfet in one two-finger device and 40 um of pfet in
# two, with the capacitor on the shared drain
proc switch_nfet {side cap gate node} {
    lappend ::devices [list switch nfet 10 0.15 $cap $gate $node 2 $side]
}
proc switch_pfet {side cap gate node} {
    foreach device {0 1} {lappend ::devices [list ${cap}_$side pfet 10 0.15 $cap $gate $node 2 $side]}
}

# REFERENCE BUFFER
inverter ref ref_1
driver ref_1 clock
driver clock clockb

# DIVIDE BY TWO
tgate toggle master clock clockb
inverter master masterb
inverter masterb master_keep
tgate master_keep master clockb clock
nmos logic master vss vss 0.42
tgate masterb slave clockb clock
inverter slave half
inverter half slave_keep
tgate slave_keep slave clock clockb
nmos logic slave vss vss 0.42
inverter half toggle

# NON-OVERLAPPING PHASES
phase 1 half late2
phase 2 toggle late1

# SAMPLING SWITCHES
# Every switch on a sits left of the centre and every switch on b right of
# it, each facing its mirror image, the switch of the other branch that
# closes on the same phase. Each pfet pair keeps a well of its own on its
# capacitor net, so each side has a cs1 and a cs2 well.
switch_pfet left cs1 p1b a
switch_pfet left cs2 p2b a
switch_nfet left cs1 p1 a
switch_nfet left cs2 p2 a
switch_nfet right cs1 p2 b
switch_nfet right cs2 p1 b
switch_pfet right cs1 p2b b
switch_pfet right cs2 p1b b

# ROW PLACEMENT
# The phase drivers and switches form the main row, with phase 2 drawn as the
# mirror image of phase 1 about the switches. The reference buffer and divider
# form a short row of their own beside the sampling capacitors. Every terminal
# is brought up on its own metal2 column to a metal3 track of its net in the
# channel above its row.
set pitch 1.8
set diff_bottom 1.0
set switches {cs1_left cs2_left switch cs1_right cs2_right}
set main_sections [list phase1_n phase1_p phase1_out phase1_quiet {*}$switches phase2_quiet phase2_out phase2_p phase2_n]
set core_sections {core_n core_p}
array set section_kind {core_n n core_p p switch n cs1_left p cs2_left p cs1_right p cs2_right p}
array set section_tap {core_n vss core_p vdd switch vss cs1_left cs1 cs2_left cs2 cs1_right cs1 cs2_right cs2}
array set tap_sides {core_n left core_p left switch {left right} cs1_left left cs2_left left cs1_right right cs2_right right}
foreach {side number} {left 1 right 2} {
    foreach {part kind tap} {n n vss p p vdd out n vss quiet p quiet} {
        set section_kind(phase${number}_$part) $kind
        set section_tap(phase${number}_$part) $tap
        set tap_sides(phase${number}_$part) $side
    }
}
set pins {}
set row main

# Pins of the short row are kept apart under a prefix, as its channel has
# tracks of its own
proc pin {net x y} {
    if {$::row ne "main"} {set net $::row:$net}
    lappend ::pins [list $net $x $y]
}

# Two fingers on one diffusion, the drain in the middle and the source on
# both sides, each stripe with a column of its own at 0.48 um. The generator
# contacts one gate at the top and the other at the bottom, so a poly bar
# along the top joins both gates to the top contact, and the bottom contact
# only gets a pad for the metal1 minimum area. The gate column sits beside
# the outer source column. A device right of the mirror axis is drawn
# flipped, with its gate column on the left.
proc paired_device {type w x diff_top drain gate source side} {
    set cell [device_cell sky130_fd_pr__${type}_01v8 w $w l 0.15 nf 2 guard 0 topc 1 botc 0]
    set sign [expr {$side eq "right" ? -1 : 1}]
    place $cell $x [expr {$diff_top - $w / 2.0}] [expr {$sign < 0 ? "h" : 0}]
    set bar_x [lsort -real [list [expr {$x - $sign * 0.315}] [expr {$x + $sign * 0.405}]]]
    rect poly [lindex $bar_x 0] [expr {$diff_top + 0.11}] [lindex $bar_x 1] [expr {$diff_top + 0.44}]
    set gate_x [expr {$x + $sign * 0.96}]
    set gate_y [expr {$diff_top + 0.32}]
    set reach [lsort -real [list [expr {$x + $sign * 0.095}] [expr {$gate_x + $sign * 0.13}]]]
    rect metal1 [lindex $reach 0] [expr {$diff_top + 0.205}] [lindex $reach 1] [expr {$diff_top + 0.435}]
    rect metal1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.16}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.16}]
    via1 $gate_x $gate_y
    pin $gate $gate_x [expr {$gate_y - 0.16}]
    set bottom_x [expr {$x - $sign * 0.24}]
    set bottom_y [expr {$diff_top - $w - 0.32}]
    rect metal1 [expr {$bottom_x - 0.145}] [expr {$bottom_y - 0.16}] [expr {$bottom_x + 0.145}] [expr {$bottom_y + 0.16}]
    set via_y [expr {$diff_top - 0.6}]
    foreach offset {-0.48 0 0.48} net [list $source $drain $source] {
        set column [expr {$x + $offset}]
        rect metal1 [expr {$column - 0.13}] [expr {$via_y - 0.16}] [expr {$column + 0.13}] [expr {$via_y + 0.16}]
        via1 $column $via_y
        pin $net $column [expr {$via_y - 0.16}]
    }
}

# Every device of a row hangs from the same top edge, so that all of its
# terminals come out just below the channel
proc place_row {name sections x base} {
    global devices pitch diff_bottom switches section_kind section_tap tap_sides extent well row_top
    set ::row $name
    set tallest 0
    foreach device $devices {
        if {[lindex $device 0] in $sections} {set tallest [expr {max($tallest, [lindex $device 2])}]}
    }
    set diff_top [expr {$base + $diff_bottom + $tallest}]
    set row_top($name) [expr {$diff_top - $base + 0.48}]
    foreach section $sections {
        set kind $section_kind($section)
        set start $x
        set members {}
        set deepest 0
        foreach device $devices {
            if {[lindex $device 0] eq $section} {
                lappend members $device
                set deepest [expr {max($deepest, [lindex $device 2])}]
            }
        }
        # The tap strip sits just below the section's tallest device, and
        # further below a paired device for its bottom gate contact
        set floor [expr {$diff_top - $deepest - $diff_bottom - ([lindex $members 0 7] eq "2" ? 0.6 : 0.0)}]
        set x [expr {$x + $pitch / 2}]
        if {"left" in $tap_sides($section)} {
            pin $section_tap($section) $x [expr {$floor + 0.09}]
            via1 $x [expr {$floor + 0.25}]
            set x [expr {$x + $pitch}]
        }
        # Phase 2 is drawn in reverse with drain and source exchanged, the
        # mirror image of phase 1
        if {[string match phase2_* $section]} {
            set members [lmap device [lreverse $members] {
                lassign $device where type w l drain gate source
                lreplace $device 4 6 $source $gate $drain
            }]
        }
        set last_side ""
        foreach device $members {
            lassign $device where type w l drain gate source fingers side
            if {$section in $switches} {set gate ${gate}_switch}
            if {$fingers eq "2"} {
                # Space at the mirror axis keeps a and b apart on their shared track
                if {$side eq "right" && $last_side eq "left"} {set x [expr {$x + 3.6}]}
                set last_side $side
                set x [expr {$x + 0.06}]
                paired_device $type $w $x $diff_top $drain $gate $source $side
                set x [expr {$x + $pitch + 0.06}]
                continue
            }
            set cell [device_cell sky130_fd_pr__${type}_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0]
            # The generator shifts a device with one gate contact off its origin
            set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
            place $cell $x [expr {$diff_top - $w / 2.0 + $shift}]
            set stripe [expr {$l / 2.0 + 0.105}]
            set bar [expr {$diff_top - 0.32}]
            rect metal1 [expr {$x - 0.73}] $bar [expr {$x - $stripe}] $diff_top
            rect metal1 [expr {$x + $stripe}] $bar [expr {$x + 0.73}] $diff_top
            set gate_y [expr {$diff_top + 0.32}]
            rect metal1 [expr {$x - 0.145}] [expr {$gate_y - 0.16}] [expr {$x + 0.145}] [expr {$gate_y + 0.16}]
            via1 [expr {$x - 0.6}] [expr {$bar + 0.16}]
            via1 $x $gate_y
            via1 [expr {$x + 0.6}] [expr {$bar + 0.16}]
            pin $source [expr {$x - 0.6}] $bar
            pin $gate $x [expr {$gate_y - 0.16}]
            pin $drain [expr {$x + 0.6}] $bar
            set x [expr {$x + $pitch}]
        }
        if {"right" in $tap_sides($section)} {
            pin $section_tap($section) $x [expr {$floor + 0.09}]
            via1 $x [expr {$floor + 0.25}]
            set x [expr {$x + $pitch}]
        }
        set end [expr {$x - $pitch / 2}]
        set extent($section) [list $start $end]
        if {$kind eq "n"} {
            tap_strip p $start $end $floor
        } else {
            tap_strip n $start $end $floor
            set well($section) [list $start $end]
            rect nwell [expr {$start - 0.4}] [expr {$floor - 0.4}] [expr {$end + 0.4}] [expr {$base + $row_top($name) + 0.4}]
        }
        # Wells of different nets need the wider gap
        set next [lindex $sections [expr {[lsearch -exact $sections $section] + 1}]]
        set x [expr {$end + ($kind eq "p" && $next ne "" && $section_kind($next) eq "p" ? 2.2 : 1.6)}]
    }
    set ::row main
}

place_row main $main_sections 0.0 0.0

# ARRAY AND SHORT ROW POSITIONS
set array_x [expr {([lindex $well(cs1_left) 0] + [lindex $well(cs2_right) 1]) / 2.0}]
set mim_pitch 33.0
set array_half 66.5  ;# clear of the outer vss strips
set core_left [expr {$array_x + $array_half + 3.0}]

# CHANNEL
set track_pitch 0.7
set channel_bottom [expr {$row_top(main) + 1.5}]

proc track_reach {net x} {
    if {![info exists ::track_left($net)]} {
        set ::track_left($net) $x
        set ::track_right($net) $x
    }
    set ::track_left($net) [expr {min($::track_left($net), $x)}]
    set ::track_right($net) [expr {max($::track_right($net), $x)}]
}

proc channel_nets {pattern} {
    set nets {}
    foreach pin $::pins {
        lassign $pin net x
        if {[regexp $pattern $net] && $net ni $nets} {lappend nets $net}
        track_reach $net $x
    }
    return $nets
}

# Left-edge packing of nets onto lanes from the given height, giving the
# number of lanes used
proc pack {names bottom} {
    set names [lsort -command {apply {{first second} {
        expr {$::track_left($first) < $::track_left($second) ? -1 : 1}
    }}} $names]
    set lanes {}
    foreach net $names {
        set lane 0
        while {$lane < [llength $lanes] && [lindex $lanes $lane] + 1.0 > $::track_left($net)} {incr lane}
        if {$lane == [llength $lanes]} {lappend lanes 0}
        lset lanes $lane $::track_right($net)
        set ::track($net) [expr {$bottom + 0.17 + $::track_pitch * $lane}]
    }
    return [llength $lanes]
}

set nets [channel_nets {^[^:]+$}]

# The quiet rail capacitor sits under the sampling capacitors in two halves,
# and the rail resistor left of them. Each of them drops its columns into the
# channel in a gap between two phase sections, where the row has no terminal.
set quiet_columns [list \
    [expr {[lindex $extent(phase1_out) 1] + 0.6}] [expr {[lindex $extent(phase1_out) 1] + 1.6}] \
    [expr {[lindex $extent(phase2_out) 0] - 0.6}] [expr {[lindex $extent(phase2_out) 0] - 1.6}]]
foreach {vss_column quiet_column} $quiet_columns {
    track_reach vss $vss_column
    track_reach quiet $quiet_column
}
set resistor_column [expr {[lindex $extent(phase1_n) 1] + 0.6}]
track_reach vdd $resistor_column
track_reach quiet [expr {$resistor_column + 1.0}]

# The short row's rails and outputs join the main channel on metal4
set links {half toggle vdd vss}
set link_x {}
foreach net $links {
    set x [expr {$core_left + 0.5 + 1.0 * [llength $link_x]}]
    lappend link_x $x
    track_reach $net $x
}

# Drops from the capacitor array and the phase joints
foreach column {-3 -1 1 3} {
    set side [expr {$column < 0 ? -1 : 1}]
    track_reach vss [expr {$array_x + $column * $mim_pitch / 2 + $side * 14.29}]
}
foreach {side net} {-1 cs1 1 cs2} {
    track_reach $net [expr {$array_x + $side * $mim_pitch / 2}]
    track_reach $net [expr {$array_x - $side * 0.6}]
}
set clocks {p1 p1b p2 p2b}
foreach clock $clocks {
    track_reach $clock $array_x
    track_reach ${clock}_switch $array_x
}

# The halves a and b share the lowest track, a on the left of the joint and b
# on the right. Their columns then cross no other track, and each half of the
# track is crossed only by the capacitor columns of its own side, which keeps
# the a to cs1 and b to cs2 couplings mirror images.
set track(a) [expr {$channel_bottom + 0.17}]
set track(b) $track(a)

# The switch gates have tracks of their own just above, each joined to its
# phase track at the centre of the switches, so that both branches see the
# same length of clock line from that point. Neighbouring tracks of different
# phases overlap only near the joint, and the short p2 switch track lies next
# to the shared tracks above, past an empty track.
set index 1
foreach net {p1b_switch p1b p2b p2b_switch p1_switch p1 p2 p2_switch} {
    set track($net) [expr {$channel_bottom + 0.17 + $track_pitch * $index}]
    incr index
}
incr index

# The capacitor nets go to the top, so that the capacitor drops cross as few
# tracks as possible. The other nets share tracks wherever their spans leave
# room.
set capacitor_nets {vss cs1 cs2}
set others {}
foreach net $nets {
    if {$net ni $capacitor_nets && ![info exists track($net)]} {lappend others $net}
}
incr index [pack $others [expr {$channel_bottom + $track_pitch * $index}]]
foreach net $capacitor_nets {
    set track($net) [expr {$channel_bottom + 0.17 + $track_pitch * $index}]
    incr index
}
set channel_top [expr {$channel_bottom + $track_pitch * $index}]

# REFERENCE AND DIVIDER ROW
set core_base [expr {$channel_top + 3.0}]
place_row core $core_sections $core_left $core_base
set core_nets [channel_nets {^core:}]
foreach net $links x $link_x {track_reach core:$net $x}
set core_bottom [expr {$core_base + $row_top(core) + 1.5}]
pack $core_nets $core_bottom
foreach net $links x $link_x {
    rect metal4 [expr {$x - 0.17}] [expr {$track($net) - 0.165}] [expr {$x + 0.17}] [expr {$track(core:$net) + 0.165}]
    via3 $x $track($net)
    via3 $x $track(core:$net)
}
lappend nets {*}$core_nets

# QUIET RAIL CAPACITOR
# Fifteen 20 x 20 um nfet gates, eight left and seven right of the centre
# gap of the sampling capacitors, kept clear of the capacitor drops there.
# Tap strips between the rows tie the sources and drains to vss, and the
# gates of a row meet on a metal1 rail along its bottom.
set quiet_cell [device_cell sky130_fd_pr__nfet_01v8 w 20 l 20 nf 1 guard 0 topc 0 botc 1]
set quiet_pitch 21.5
set array_y [expr {$channel_top + 3.0 + 14.0 + 1.5 * $mim_pitch}]
set quiet_bottom [expr {$array_y - $mim_pitch / 2 - 12.0}]

proc quiet_half {left count vss_column quiet_column outer_side} {
    global quiet_cell quiet_pitch quiet_bottom
    set right [expr {$left + 2 * $quiet_pitch + 1.0}]
    tap_strip p $left $right [expr {$quiet_bottom - 1.0}]
    via1 $vss_column [expr {$quiet_bottom - 0.75}]
    pin vss $vss_column [expr {$quiet_bottom - 0.59}]
    set outer [expr {$outer_side eq "right" ? $right - 0.5 : $left}]
    for {set row 0} {$row < 4} {incr row} {
        set base [expr {$quiet_bottom + 22.2 * $row}]
        for {set column 0} {$column < 2} {incr column} {
            if {[incr count -1] < 0} continue
            set center_x [expr {$left + 11.0 + $quiet_pitch * $column}]
            place $quiet_cell $center_x [expr {$base + 10.6 - 0.155}]
            foreach side {-1 1} {
                set stripe [expr {$center_x + $side * 10.145}]
                rect metal1 [expr {$stripe - 0.115}] [expr {$base + 20.5}] [expr {$stripe + 0.115}] [expr {$base + 21.2}]
            }
        }
        tap_strip p $left $right [expr {$base + 21.2}]
        rect metal1 [expr {$left + 1.0}] [expr {$base + 0.21}] [expr {$right - 1.0}] [expr {$base + 0.44}]
        rect metal1 [expr {$quiet_column - 0.13}] [expr {$base + 0.165}] [expr {$quiet_column + 0.13}] [expr {$base + 0.485}]
        via1 $quiet_column [expr {$base + 0.325}]
    }
    rect metal1 $outer [expr {$quiet_bottom - 1.1}] [expr {$outer + 0.5}] [expr {$base + 21.8}]
    pin quiet $quiet_column [expr {$base + 0.485}]
}

lassign $quiet_columns left_vss left_quiet right_vss right_quiet
quiet_half [expr {$array_x - 4.5 - 2 * $quiet_pitch - 1.0}] 8 $left_vss $left_quiet left
quiet_half [expr {$array_x + 4.5}] 7 $right_vss $right_quiet right

# QUIET RAIL RESISTOR
# The kit draws res_high_po only in fixed widths, so the rail resistor is the
# 0.69 um device. Its length gives the 10.14 kohm that the kit's model gives
# for the schematic's w=1 l=30.
set resistor_length 20.38
set resistor_y [expr {$quiet_bottom + $resistor_length / 2 + 1.5}]
place [device_cell sky130_fd_pr__res_high_po_0p69 w 0.69 l $resistor_length guard 0] $resistor_column $resistor_y
set pad [expr {$resistor_length / 2 + 1.0}]
via1 $resistor_column [expr {$resistor_y - $pad}]
pin vdd $resistor_column [expr {$resistor_y - $pad + 0.16}]
rect metal1 [expr {$resistor_column - 0.13}] [expr {$resistor_y + $pad - 0.16}] [expr {$resistor_column + 1.13}] [expr {$resistor_y + $pad + 0.16}]
via1 [expr {$resistor_column + 1.0}] [expr {$resistor_y + $pad}]
pin quiet [expr {$resistor_column + 1.0}] [expr {$resistor_y + $pad + 0.16}]

# PIN COLUMNS
foreach pin $pins {
    lassign $pin net x y
    set y_track $track($net)
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $y_track - 0.185)}] [expr {$x + 0.15}] [expr {max($y, $y_track + 0.185)}]
    via2 $x $y_track
    track_reach $net $x
}

# SAMPLING CAPACITORS
# Common centroid, cs1 on the lower left and upper right, with a ring of dummy
# squares. Each square brings its bottom plate up on a metal4 strip along one
# edge. The left half is flipped so that the strips face outwards and the
# array is mirrored about its centre, where the upper plates drop to their
# tracks. The strips of a column are joined into one vss drop.
set mim_cell [device_cell sky130_fd_pr__cap_mim_m3_1 w 27.24 l 27.24]
set lower [expr {$array_y - $mim_pitch / 2}]
set upper [expr {$array_y + $mim_pitch / 2}]

proc square {column row} {
    set x [expr {$::array_x + $column * $::mim_pitch / 2}]
    set y [expr {$::array_y + $row * $::mim_pitch / 2}]
    place $::mim_cell $x $y [expr {$column < 0 ? "h" : 0}]
    return [list $x $y]
}

foreach {column row} {-1 -1 1 -1 -1 1 1 1} {square $column $row}

# The two dummies below the centre are left out, because the plate
# connections drop through that space.
foreach {column row} {-3 -3 3 -3 -3 -1 3 -1 -3 1 3 1 -3 3 -1 3 1 3 3 3} {
    lassign [square $column $row] x y
    # top plate tied to the bottom plate strip
    set side [expr {$column < 0 ? -1 : 1}]
    rect metal4 [expr {$x + $side * 12.5}] [expr {$y - 2.0}] [expr {$x + $side * 14.2}] [expr {$y + 2.0}]
}

proc drop {net x width y_top} {
    set y_track $::track($net)
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$y_track - 0.165}] [expr {$x + $half}] $y_top
    via3 $x $y_track
    track_reach $net $x
}

foreach column {-3 -1 1 3} {
    set side [expr {$column < 0 ? -1 : 1}]
    set strip [expr {$array_x + $column * $mim_pitch / 2 + $side * 14.29}]
    drop vss $strip 0.48 [expr {$upper + $mim_pitch - 13.0}]
}
foreach {side net} {-1 cs1 1 cs2} {
    drop $net [expr {$array_x + $side * $mim_pitch / 2}] 1.0 [expr {$lower - 13.0}]
}
foreach {side net} {-1 cs2 1 cs1} {
    set middle [expr {$array_x + $side * 0.6}]
    set plate [expr {$array_x + $side * ($mim_pitch / 2 - 14.0)}]
    rect metal4 [expr {min($middle, $plate) - 0.25}] [expr {$upper - 1.0}] [expr {max($middle, $plate) + 0.25}] [expr {$upper + 1.0}]
    drop $net $middle 0.5 [expr {$upper + 1.0}]
}

foreach clock $clocks {
    set ends [lsort -real [list $track($clock) $track(${clock}_switch)]]
    rect metal4 [expr {$array_x - 0.17}] [expr {[lindex $ends 0] - 0.165}] [expr {$array_x + 0.17}] [expr {[lindex $ends 1] + 0.165}]
    via3 $array_x $track($clock)
    via3 $array_x $track(${clock}_switch)
    track_reach $clock $array_x
    track_reach ${clock}_switch $array_x
}

# TRACKS
foreach net $nets {
    set y $track($net)
    rect metal3 [expr {$track_left($net) - 0.2}] [expr {$y - 0.17}] [expr {$track_right($net) + 0.2}] [expr {$y + 0.17}]
}

# LABELS AND PORTS
set ports {ref a b vdd vss}
foreach net $nets {
    if {[string match *_switch $net]} continue
    if {[string match core:* $net]} {
        if {[string range $net 5 end] in $links} continue
        set name [string range $net 5 end]
    } else {
        set name $net
    }
    set y $track($net)
    box [um $track_left($net)] [um [expr {$y - 0.17}]] [um [expr {$track_left($net) + 0.3}]] [um [expr {$y + 0.17}]]
    label $name c metal3
    if {$name in $ports} {port make [expr {[lsearch -exact $ports $name] + 1}]}
}

# OUTPUT
select top cell
puts [format "delay_network %.2f x %.2f um" {*}[lmap size [box size] {expr {$size * 0.005}}]]
save delay_network
writeall force
gds write delay_network.gds
quit -noprompt
