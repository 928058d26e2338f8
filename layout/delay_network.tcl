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
# Every transistor of the row is one finger, listed as {section type w l drain gate source}.
# The pfet sections are named after the net of their own well.
set devices {}
proc nmos {section drain gate source w {l 0.15}} {
    lappend ::devices [list $section nfet $w $l $drain $gate $source]
}
proc pmos {section drain gate source w {l 0.15}} {
    lappend ::devices [list $section pfet $w $l $drain $gate $source]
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

proc phase_driver {name in out} {
    inverter $in ${name}_inb
    slow_inverter $in ${name}_ind0
    slow_inverter ${name}_ind0 ${name}_ind
    inverter ${name}_ind ${name}_indb
    nand ${name}_inb ${name}_ind ${name}_pulse ${name}_pulse_mid
    nand ${name}_inb ${name}_indb ${name}_hold ${name}_hold_mid
    pmos vdd $out ${name}_pulse vdd 8
    pmos quiet $out ${name}_hold quiet 1
    nmos logic $out $in vss 4
}

# Each switch is 20 um of nfet in two fingers and 40 um of pfet in four. The
# cs2 switches are listed with drain and source exchanged, which mirrors their
# terminal columns against those of cs1.
proc switch_nfet {cap gate node} {
    if {$cap eq "cs2"} {lassign [list $node $cap] cap node}
    foreach finger {0 1} {nmos switch $cap $gate $node 10}
}
proc switch_pfet {cap gate node} {
    set well $cap
    if {$cap eq "cs2"} {lassign [list $node $cap] cap node}
    foreach finger {0 1 2 3} {pmos $well $cap $gate $node 10}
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
nor half late2 phase1_n phase1_nor_mid
phase_driver phase1_buffer0 phase1_n p1b
phase_driver phase1_buffer1 p1b p1
slow_inverter p1 phase1_d0
slow_inverter phase1_d0 late1
nor toggle late1 phase2_n phase2_nor_mid
phase_driver phase2_buffer0 phase2_n p2b
phase_driver phase2_buffer1 p2b p2
slow_inverter p2 phase2_d0
slow_inverter phase2_d0 late2

# SAMPLING SWITCHES
# Mirrored about the centre of the nfets, so that each switch of one branch
# faces the switch of the other branch that closes on the same phase.
switch_pfet cs1 p1b a
switch_pfet cs1 p2b b
switch_nfet cs1 p1 a
switch_nfet cs1 p2 b
switch_nfet cs2 p2 a
switch_nfet cs2 p1 b
switch_pfet cs2 p2b a
switch_pfet cs2 p1b b

# ROW PLACEMENT
# Sections from left to right. Every terminal is brought up on its own metal2
# column to a metal3 track of its net in the channel above the row.
set pitch 1.8
set diff_bottom 1.0
set sections {logic cs1 switch cs2 quiet vdd}
array set section_kind {logic n switch n cs1 p cs2 p quiet p vdd p}
array set section_tap {logic vss switch vss cs1 cs1 cs2 cs2 quiet quiet vdd vdd}
array set tap_sides {logic left switch {left right} cs1 left cs2 right quiet left vdd left}
set pins {}
set row_top 0
set resistor_length 20.38
set x 0.0

proc pin {net x y} {lappend ::pins [list $net $x $y]}

foreach section $sections {
    set kind $section_kind($section)
    set start $x
    if {$section eq "logic"} {
        # The kit draws res_high_po only in fixed widths, so the quiet rail
        # resistor is the 0.69 um device. Its length gives the 10.14 kohm that
        # the kit's model gives for the schematic's w=1 l=30.
        set cell [device_cell sky130_fd_pr__res_high_po_0p69 w 0.69 l $resistor_length guard 0]
        set center [expr {$x + $resistor_length / 2 + 3.0}]
        set y [expr {$diff_bottom + 0.6}]
        place $cell $center $y 90
        foreach {side net} {-1 vdd 1 quiet} {
            set pad [expr {$center + $side * ($resistor_length / 2 + 1.0)}]
            via1 $pad $y
            pin $net $pad [expr {$y - 0.16}]
        }
        set x [expr {$x + $resistor_length + 6.0}]
    }
    set x [expr {$x + $pitch / 2}]
    if {"left" in $tap_sides($section)} {
        pin $section_tap($section) $x 0.09
        via1 $x 0.25
        set x [expr {$x + $pitch}]
    }
    foreach device $devices {
        lassign $device where type w l drain gate source
        if {$where ne $section} continue
        set cell [device_cell sky130_fd_pr__${type}_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0]
        # The generator shifts a device with one gate contact off its origin
        set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
        set center_y [expr {$diff_bottom + $w / 2.0 + $shift}]
        place $cell $x $center_y
        set stripe [expr {$l / 2.0 + 0.105}]
        rect metal1 [expr {$x - 0.73}] $diff_bottom [expr {$x - $stripe}] [expr {$diff_bottom + 0.32}]
        rect metal1 [expr {$x + $stripe}] $diff_bottom [expr {$x + 0.73}] [expr {$diff_bottom + 0.32}]
        set gate_y [expr {$diff_bottom + $w + 0.32}]
        rect metal1 [expr {$x - 0.145}] [expr {$gate_y - 0.16}] [expr {$x + 0.145}] [expr {$gate_y + 0.16}]
        via1 [expr {$x - 0.6}] [expr {$diff_bottom + 0.16}]
        via1 $x $gate_y
        via1 [expr {$x + 0.6}] [expr {$diff_bottom + 0.16}]
        pin $source [expr {$x - 0.6}] $diff_bottom
        if {$section in {cs1 switch cs2}} {set gate ${gate}_switch}
        pin $gate $x [expr {$gate_y - 0.16}]
        pin $drain [expr {$x + 0.6}] $diff_bottom
        set row_top [expr {max($row_top, $gate_y + 0.16)}]
        set x [expr {$x + $pitch}]
    }
    if {"right" in $tap_sides($section)} {
        pin $section_tap($section) $x 0.09
        via1 $x 0.25
        set x [expr {$x + $pitch}]
    }
    set end [expr {$x - $pitch / 2}]
    if {$kind eq "n"} {
        tap_strip p $start $end 0
    } else {
        tap_strip n $start $end 0
        set well($section) [list $start $end]
    }
    set x [expr {$end + 3.0}]
}

# WELLS
foreach section {cs1 cs2 quiet vdd} {
    lassign $well($section) start end
    rect nwell [expr {$start - 0.4}] -0.4 [expr {$end + 0.4}] [expr {$row_top + 0.4}]
}

# CHANNEL
set track_pitch 0.7
set channel_bottom [expr {$row_top + 1.5}]
set nets {}
foreach pin $pins {
    set net [lindex $pin 0]
    if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
}

# The switch gates have tracks of their own, each placed just above its phase
# track and joined to it at the centre of the switches, so that both branches
# see the same length of clock line from that point.
set clocks {p1 p1b p2 p2b}
set nets [lsearch -all -inline -not -regexp $nets {_switch$}]
foreach clock $clocks {
    set nets [linsert $nets [expr {[lsearch -exact $nets $clock] + 1}] ${clock}_switch]
}

# The sampling nets go to the top of the channel, so that the capacitor drops
# cross as few tracks as possible.
set sampling {vss a cs1 cs2 b}
set others {}
foreach net $nets {if {$net ni $sampling} {lappend others $net}}
set nets [concat $others $sampling]
set index 0
foreach net $nets {
    set track($net) [expr {$channel_bottom + 0.17 + $track_pitch * $index}]
    set track_left($net) 1e9
    set track_right($net) -1e9
    incr index
}
set channel_top [expr {$channel_bottom + $track_pitch * $index}]

proc track_reach {net x} {
    set ::track_left($net) [expr {min($::track_left($net), $x)}]
    set ::track_right($net) [expr {max($::track_right($net), $x)}]
}

# QUIET RAIL CAPACITOR
# Fifteen 20 x 20 um nfet gates above the channel, left of the sampling
# capacitors, in four rows. Tap strips between the rows tie the sources and
# drains to vss. The gates meet on a metal2 column at the left that drops to
# the quiet track, and a second column takes the taps to the vss track.
set quiet_cell [device_cell sky130_fd_pr__nfet_01v8 w 20 l 20 nf 1 guard 0 topc 0 botc 1]
set quiet_column -1.0
set quiet_vss_column -2.0
set quiet_pitch 21.5
set quiet_bottom [expr {$channel_top + 4.1}]
set quiet_right [expr {11.0 + $quiet_pitch * 3 + 11.5}]
tap_strip p [expr {$quiet_vss_column - 0.2}] $quiet_right [expr {$quiet_bottom - 1.0}]
via1 $quiet_vss_column [expr {$quiet_bottom - 0.75}]
pin vss $quiet_vss_column [expr {$quiet_bottom - 0.59}]
for {set row 0} {$row < 4} {incr row} {
    set base [expr {$quiet_bottom + 22.2 * $row}]
    for {set column 0} {$column < ($row < 3 ? 4 : 3)} {incr column} {
        set center_x [expr {11.0 + $quiet_pitch * $column}]
        place $quiet_cell $center_x [expr {$base + 10.6 - 0.155}]
        foreach side {-1 1} {
            set stripe [expr {$center_x + $side * 10.145}]
            rect metal1 [expr {$stripe - 0.115}] [expr {$base + 20.5}] [expr {$stripe + 0.115}] [expr {$base + 21.2}]
        }
    }
    tap_strip p 0.0 $quiet_right [expr {$base + 21.2}]
    rect metal1 [expr {$quiet_column - 0.13}] [expr {$base + 0.21}] [expr {$quiet_right - 1.0}] [expr {$base + 0.44}]
    rect metal1 [expr {$quiet_column - 0.13}] [expr {$base + 0.165}] [expr {$quiet_column + 0.13}] [expr {$base + 0.485}]
    via1 $quiet_column [expr {$base + 0.325}]
}
rect metal1 [expr {$quiet_right - 0.5}] [expr {$quiet_bottom - 1.1}] $quiet_right [expr {$base + 21.8}]
pin quiet $quiet_column [expr {$base + 0.485}]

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
lassign $well(cs1) cs1_start cs1_end
lassign $well(cs2) cs2_start cs2_end
set array_x [expr {($cs1_start + $cs2_end) / 2.0}]
set mim_pitch 33.0
set array_y [expr {$channel_top + 3.0 + 14.0 + 1.5 * $mim_pitch}]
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
    set lower_track $track($clock)
    rect metal4 [expr {$array_x - 0.17}] [expr {$lower_track - 0.165}] [expr {$array_x + 0.17}] [expr {$track(${clock}_switch) + 0.165}]
    via3 $array_x $lower_track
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
    set y $track($net)
    box [um $track_left($net)] [um [expr {$y - 0.17}]] [um [expr {$track_left($net) + 0.3}]] [um [expr {$y + 0.17}]]
    label $net c metal3
    if {$net in $ports} {port make [expr {[lsearch -exact $ports $net] + 1}]}
}

# OUTPUT
select top cell
puts [format "delay_network %.2f x %.2f um" {*}[lmap size [box size] {expr {$size * 0.005}}]]
save delay_network
writeall force
gds write delay_network.gds
quit -noprompt
