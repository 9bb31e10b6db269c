# af_ota layout, every device from Magic's own SKY130 generators, wired with straight metal and vias

# units: name, device, side, column, row
set placement {
    {M22 M22 - 0 0}
    {M2 M2 - 0 1}
    {D2L DN dummy 0 2} {M25_1 M25 A 1 2} {M26_1 M26 B 2 2} {M26_2 M26 B 3 2} {M25_2 M25 A 4 2} {D2R DN dummy 5 2}
    {D3L DN dummy 0 3} {M8_1 M8 A 1 3} {M9_1 M9 B 2 3} {M9_2 M9 B 3 3} {M8_2 M8 A 4 3} {D3R DN dummy 5 3}
    {D4L DN dummy 0 4} {M23_1 M23 A 1 4} {M24_1 M24 B 2 4} {M24_2 M24 B 3 4} {M23_2 M23 A 4 4} {D4R DN dummy 5 4}
    {D5L DN dummy 0 5} {M6_1 M6 A 1 5} {M7_1 M7 B 2 5} {M7_2 M7 B 3 5} {M6_2 M6 A 4 5} {D5R DN dummy 5 5}
    {D6L DP dummy 0 6} {M4_1 M4 A 1 6} {M5_1 M5 B 2 6} {M5_2 M5 B 3 6} {M4_2 M4 A 4 6} {D6R DP dummy 5 6}
    {D7L DP dummy 0 7} {M5_3 M5 B 1 7} {M4_3 M4 A 2 7} {M4_4 M4 A 3 7} {M5_4 M5 B 4 7} {D7R DP dummy 5 7}
    {M10 M10 - 0 8} {M11 M11 - 1 8} {M14 M14 - 2 8} {M15 M15 - 3 8} {M20 M20 - 4 8} {M21 M21 - 5 8}
    {M16 M16 - 0 9} {M17 M17 - 1 9} {M18 M18 - 2 9} {M19 M19 - 3 9} {M12 M12 - 4 9} {M13 M13 - 5 9} {M3 M3 - 6 9} {M1 M1 - 7 9}
    {R3_1 R3 A 0 10} {R4_1 R4 B 1 10} {R4_2 R4 B 2 10} {R3_2 R3 A 3 10}
    {R1_1 R1 A 4 10} {R2_1 R2 B 5 10} {R2_2 R2 B 6 10} {R1_2 R1 A 7 10}
    {C1_1 C1 A 0 20} {C2_1 C2 B 1 20} {C2_2 C2 B 2 20} {C1_2 C1 A 3 20}
    {C1_3 C1 A 0 21} {C2_3 C2 B 1 21} {C2_4 C2 B 2 21} {C1_4 C1 A 3 21}
    {C3_1 C3 A 0 30} {C4_1 C4 B 1 30} {C4_2 C4 B 2 30} {C3_2 C3 A 3 30} {C3_3 C3 A 4 30} {C4_3 C4 B 5 30} {C4_4 C4 B 6 30} {C3_4 C3 A 7 30}
    {C3_5 C3 A 0 31} {C4_5 C4 B 1 31} {C4_6 C4 B 2 31} {C3_6 C3 A 3 31} {C3_7 C3 A 4 31} {C4_7 C4 B 5 31} {C4_8 C4 B 6 31} {C3_8 C3 A 7 31}
    {C3_9 C3 A 0 32} {C4_9 C4 B 1 32} {C4_10 C4 B 2 32} {C3_10 C3 A 3 32} {C3_11 C3 A 4 32} {C4_11 C4 B 5 32} {C4_12 C4 B 6 32} {C3_12 C3 A 7 32}
    {C3_13 C3 A 0 33} {C4_13 C4 B 1 33} {C4_14 C4 B 2 33} {C3_14 C3 A 3 33} {C3_15 C3 A 4 33} {C4_15 C4 B 5 33} {C4_16 C4 B 6 33} {C3_16 C3 A 7 33}
}

# devices: generator, unit parameters, then drain gate source body, or top bottom for a MIM,
# or first last for a resistor chain
set devices {
    M1  {pfet_01v8 {w 4 l 8 nf 5} IB_N IB_N VDD VDD}
    M2  {nfet_01v8 {w 8 l 20 nf 10} IB_P IB_P NB VSS}
    M22 {nfet_01v8 {w 8 l 20 nf 10} NB IB_P VSS VSS}
    M3  {pfet_01v8 {w 4 l 8 nf 8} TAIL IB_N VDD VDD}
    M4  {pfet_01v8_lvt {w 20 l 5 nf 5} O1P GP TAIL TAIL}
    M5  {pfet_01v8_lvt {w 20 l 5 nf 5} O1N GN TAIL TAIL}
    DP  {pfet_01v8_lvt {w 20 l 5 nf 1} TAIL TAIL TAIL TAIL}
    M6  {nfet_01v8 {w 8 l 20 nf 3} O1P IB_P LP VSS}
    M7  {nfet_01v8 {w 8 l 20 nf 3} O1N IB_P LN VSS}
    M23 {nfet_01v8 {w 8 l 20 nf 3} LP IB_P VSS VSS}
    M24 {nfet_01v8 {w 8 l 20 nf 3} LN IB_P VSS VSS}
    M8  {nfet_01v8 {w 8 l 20 nf 1} O1P CMC CP VSS}
    M9  {nfet_01v8 {w 8 l 20 nf 1} O1N CMC CN VSS}
    M25 {nfet_01v8 {w 8 l 20 nf 1} CP CMC VSS VSS}
    M26 {nfet_01v8 {w 8 l 20 nf 1} CN CMC VSS VSS}
    DN  {nfet_01v8 {w 8 l 20 nf 1} VSS VSS VSS VSS}
    M10 {nfet_01v8 {w 2 l 1 nf 2} O2P O1P VSS VSS}
    M11 {nfet_01v8 {w 2 l 1 nf 2} O2N O1N VSS VSS}
    M12 {pfet_01v8 {w 4 l 8 nf 8} O2P IB_N VDD VDD}
    M13 {pfet_01v8 {w 4 l 8 nf 8} O2N IB_N VDD VDD}
    M14 {nfet_01v8 {w 2 l 1 nf 1} UP_P O2P VSS VSS}
    M15 {nfet_01v8 {w 2 l 1 nf 1} UP_N O2N VSS VSS}
    M16 {pfet_01v8 {w 2 l 1 nf 1} UP_P UP_P VDD VDD}
    M17 {pfet_01v8 {w 2 l 1 nf 1} UP_N UP_N VDD VDD}
    M18 {pfet_01v8 {w 2 l 1 nf 4} OUTP UP_P VDD VDD}
    M19 {pfet_01v8 {w 2 l 1 nf 4} OUTN UP_N VDD VDD}
    M20 {nfet_01v8 {w 2 l 1 nf 5} OUTP O1P VSS VSS}
    M21 {nfet_01v8 {w 2 l 1 nf 5} OUTN O1N VSS VSS}
    R1  {res_high_po_0p35 {w 0.35 l 107.5} Z2P O2P}
    R2  {res_high_po_0p35 {w 0.35 l 107.5} Z2N O2N}
    R3  {res_high_po_0p35 {w 0.35 l 107.5} Z1P MP}
    R4  {res_high_po_0p35 {w 0.35 l 107.5} Z1N MN}
    C1  {cap_mim_m3_1 {w 15.5 l 15.5} O1P Z2P}
    C2  {cap_mim_m3_1 {w 15.5 l 15.5} O1N Z2N}
    C3  {cap_mim_m3_1 {w 26.75 l 26.75} Z1P OUTP}
    C4  {cap_mim_m3_1 {w 26.75 l 26.75} Z1N OUTN}
}

set ports {VDD VSS GP GN OUTP OUTN O1P O1N MP MN CMC IB_N IB_P}

# Spines from left to right. Each net that carries the differential signal has a quiet net or a
# grounded shield (-) on either side: side by side, such spines coupled 20 to 50 fF across stages
# and took 12 deg from the outer Miller loop at ss_cold. The stage 1 and stage 2 outputs sit
# nearest the rows, where their tracks are shortest.
set order {VDD IB_N CN Z2P - Z2N CP Z1P - Z1N LN OUTP - OUTN LP MP - MN IB_P - GP - GN - NB UP_P - UP_N CMC O2P - O2N TAIL O1P - O1N VSS}
set signals {GP GN O1P O1N MP MN O2P O2N UP_P UP_N OUTP OUTN Z1P Z1N Z2P Z2N}

# The gates see the common mode through 50 pF each, so every capacitance on GP must be matched
# on GN to within a fraction of a femtofarad. Their tracks, spines and shields are drawn alike,
# and the two pair rows take the gates in opposite order.
set gate_pair {GP GN}

# track and spine pitch, gaps around the passives
set track 1.2
set spine_pitch 2.5
set cap_gap_x 2.0
set cap_gap_y 3.0
set res_pitch 3.5

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# the kit's via procs paint the cut and its enclosures around the box
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::via${level}_draw
}

# a generated unit with its lower left corner at x, y; returns its box in um
proc unit {name generator parameters x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid $x]um [grid $y]um
    select clear
    return [list $x $y [expr {$x + ($x2 - $x1) * 0.005}] [expr {$y + ($y2 - $y1) * 0.005}]]
}

# a wire end that the net's track or spine picks up
proc attach {net layer x y} {
    global taps
    dict lappend taps $net [list $layer [grid $x] [grid $y]]
}

# stubs from a row of units to its channel tracks, m1 up or down to a via1 on the track
proc channel {stubs tracks} {
    foreach stub $stubs {
        lassign $stub net x y
        set track_y [dict get $tracks $net]
        rect metal1 [expr {$x - 0.115}] [expr {min($y, $track_y)}] [expr {$x + 0.115}] [expr {max($y, $track_y)}]
        via 1 $x $track_y
        attach $net metal2 $x $track_y
    }
}

# channel tracks in spine order, with a VSS shield between two signal tracks
proc stack_tracks {nets start} {
    global track order signals shields
    set ordered [lsort -command {apply {{a b} {
        global order
        expr {[lsearch $order $a] - [lsearch $order $b]}
    }}} [lsort -unique $nets]]
    set tracks [dict create]
    set y $start
    set previous ""
    foreach net $ordered {
        if {$net in $signals && $previous in $signals} {
            set y [expr {$y + $track}]
            lappend shields $y
        }
        set y [expr {$y + $track}]
        dict set tracks $net $y
        set previous $net
    }
    return [list $tracks $y]
}

# the pair's gate channel: both gate tracks between shields, the first nearer the row below
proc gate_pair_tracks {first second start} {
    global track shields pair_heights
    set tracks [dict create]
    set y $start
    foreach net [list - $first - $second -] {
        set y [expr {$y + $track}]
        if {$net eq "-"} {
            lappend shields $y
        } else {
            dict set tracks $net $y
        }
        # Kept on the grid, as the taps are. An unrounded height missed its match, which left
        # one gate's track 5 um longer and 0.5 fF heavier to VSS than its partner's.
        lappend pair_heights [grid $y]
    }
    return [list $tracks $y]
}

# shields laid so far run out to the right end of their channel
proc close_shields {right} {
    global shields
    foreach height $shields {
        attach VSS metal2 $right $height
    }
    set shields {}
}

load af_ota
units internal
snap internal
set taps [dict create]
set shields {}
set pair_heights {}
set gate_order $gate_pair

# MOS rows, bottom up: gate channel, units, drain and source channel
set y 0.0
for {set row 0} {$row <= 9} {incr row} {
    set units [lsort -integer -index 3 [lsearch -all -inline -index 4 -exact $placement $row]]
    set sd_nets {}
    set gate_nets {}
    foreach entry $units {
        lassign [dict get $devices [lindex $entry 1]] generator parameters drain gate source body
        if {[lindex $entry 2] ne "dummy"} {
            lappend gate_nets $gate
            lappend sd_nets $drain $source
        }
        lappend sd_nets $body
    }
    set pair_row [expr {[lsort -unique $gate_nets] eq [lsort $gate_pair]}]
    if {$pair_row} {
        lassign [gate_pair_tracks {*}$gate_order $y] gate_tracks gate_top
        set gate_order [lreverse $gate_order]
    } else {
        lassign [stack_tracks $gate_nets $y] gate_tracks gate_top
    }
    set gate_shields $shields
    set shields {}
    set bottom [expr {$gate_top + 1.0}]
    set x 0.0
    set top $bottom
    set up {}
    set down {}
    foreach entry $units {
        lassign $entry name device side
        lassign [dict get $devices $device] generator parameters drain gate source body
        dict with parameters {}
        lassign [unit $name $generator [concat $parameters {topc 0 botc 1 viagl 100}] $x $bottom] x1 y1 x2 y2
        set x $x2
        set top [expr {max($top, $y2)}]

        # offsets of the generator's contacts from the unit's centre
        if {[string match p* $generator]} {
            lassign {0.18 0.32} offset strap_gap
        } else {
            lassign {0.155 0.275} offset strap_gap
        }
        set pitch [expr {$l + 0.29}]
        set cy [expr {($y1 + $y2) / 2}]
        set column_bottom [expr {$cy - $w / 2 + $offset}]
        set strap_y [expr {$column_bottom - $strap_gap}]
        set x0 [expr {($x1 + $x2) / 2 - $nf / 2.0 * $pitch}]

        # gate fingers joined along the bottom contacts; a dummy's gate goes to its first column
        rect metal1 [expr {$x0 + 0.165}] [expr {$strap_y - 0.115}] [expr {$x0 + $nf * $pitch - 0.165}] [expr {$strap_y + 0.115}]
        if {$side eq "dummy"} {
            rect metal1 [expr {$x0 - 0.115}] [expr {$strap_y - 0.115}] [expr {$x0 + 0.3}] [expr {$column_bottom + 0.1}]
        } else {
            lappend down [list $gate [expr {$x0 + $pitch / 2}] $strap_y]
        }

        # drain on the even columns, where the generator starts
        for {set i 0} {$i <= $nf} {incr i} {
            lappend up [list [expr {$i % 2 == 0 ? $drain : $source}] [expr {$x0 + $i * $pitch}] [expr {$column_bottom + $w - 0.1}]]
        }

        # well or substrate ring, tapped along its left side
        lappend up [list $body [expr {$x1 + 0.265}] [expr {$y2 - 0.3}]]
    }
    lassign [stack_tracks $sd_nets [expr {$top + 1.0}]] sd_tracks sd_top
    lappend shields {*}$gate_shields
    close_shields $x
    if {$pair_row} {
        dict for {net height} $gate_tracks {
            attach $net metal2 $x $height
        }
    }
    channel $down $gate_tracks
    channel $up $sd_tracks
    set y [expr {$sd_top + 2.0}]
}
set mos_top $y

# nulling resistors: each chain of two units runs from its first net up to a link and back down
set units [lsort -integer -index 3 [lsearch -all -inline -index 4 -exact $placement 10]]
lassign [stack_tracks {MN MP O2N O2P VSS Z1N Z1P Z2N Z2P} $mos_top] bottom_tracks bottom
set bottom [expr {$bottom + 1.0}]
set up {}
set down {}
foreach entry $units {
    lassign $entry name device
    lassign [dict get $devices $device] generator parameters first last
    set l [dict get $parameters l]
    set x [expr {[lindex $entry 3] * $res_pitch}]
    lassign [unit $name $generator [concat $parameters {viagl 100}] $x $bottom] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    lappend down [list [expr {[string match *_1 $name] ? $first : $last}] $cx [expr {$cy - $l / 2 - 1.9}]]
    lappend down [list VSS [expr {$cx - 0.74}] [expr {$cy - $l / 2 - 2.5}]]
    lappend up [list ${device}_link $cx [expr {$cy + $l / 2 + 1.9}]]
}
close_shields $x2
channel $down $bottom_tracks
channel $up [lindex [stack_tracks {R1_link R2_link R3_link R4_link} [expr {$y2 + 1.0}]] 0]

# Miller capacitors in columns of one side each: side A joins above its array, side B below
proc cap_array {first second x0 y0 drop} {
    global placement devices cap_gap_x cap_gap_y
    set entries [lsearch -all -inline -regexp -index 1 $placement "^($first|$second)\$"]
    set row0 [lindex [lsort -integer -index 4 $entries] 0 4]
    set rows [llength [lsort -unique [lmap entry $entries {lindex $entry 4}]]]
    set right $x0
    set columns [dict create]
    foreach entry $entries {
        lassign $entry name device side column row
        lassign [dict get $devices $device] generator parameters top_net bottom_net
        set w [dict get $parameters w]
        set pitch_x [expr {$w + 1.86 + $cap_gap_x}]
        set pitch_y [expr {$w + 0.4 + $cap_gap_y}]
        lassign [unit $name $generator $parameters [expr {$x0 + $column * $pitch_x}] [expr {$y0 + ($row - $row0) * $pitch_y}]] x1 y1 x2 y2
        set right [expr {max($right, $x2)}]
        dict set columns $column [list $side $top_net $bottom_net [expr {($x1 + $x2) / 2}]]
    }
    set top [expr {$y0 + $rows * $pitch_y - $cap_gap_y}]

    # plates joined down each column, then to a bus of each plate
    dict for {column info} $columns {
        lassign $info side top_net bottom_net cx
        set plate_x [expr {$cx - 0.73}]
        if {$side eq "A"} {
            set m3_y [expr {$top + 2.0}]
            set m4_y [expr {$top + 4.5}]
            rect metal3 [expr {$cx - 2}] [expr {$y0 + 5}] [expr {$cx + 2}] [expr {$m3_y + 0.5}]
            rect metal4 [expr {$plate_x - 2}] [expr {$y0 + 5}] [expr {$plate_x + 2}] [expr {$m4_y + 0.5}]
        } else {
            set m3_y [expr {$y0 - 2.0 - $drop}]
            set m4_y [expr {$y0 - 4.5 - $drop}]
            rect metal3 [expr {$cx - 2}] [expr {$m3_y - 0.5}] [expr {$cx + 2}] [expr {$top - 5}]
            rect metal4 [expr {$plate_x - 2}] [expr {$m4_y - 0.5}] [expr {$plate_x + 2}] [expr {$top - 5}]
        }
        rect metal3 [expr {$x0 - 3.5}] [expr {$m3_y - 0.5}] [expr {$cx + 2}] [expr {$m3_y + 0.5}]
        via 3 [expr {$x0 - 3.0}] $m3_y
        attach $bottom_net metal4 [expr {$x0 - 3.0}] $m3_y
        attach $top_net metal4 [expr {$plate_x + 2}] $m4_y
    }
    return $right
}

set cap_y [expr {$mos_top + 14.0}]
set inner_x [expr {8 * $res_pitch + 6.0}]
set outer_x [expr {[cap_array C1 C2 $inner_x $cap_y 0.0] + 8.0}]
cap_array C3 C4 $outer_x $cap_y 5.0

# one vertical metal3 spine for each net of the order, left of everything
set spines [dict create]
set shield_spines {}
set x -4.0
foreach net [lreverse $order] {
    if {$net eq "-"} {
        lappend shield_spines $x
    } elseif {[dict exists $taps $net]} {
        dict set spines $net $x
    } else {
        continue
    }
    set x [expr {$x - $spine_pitch}]
}

# shield spines tied to VSS by a strap below the rows
set strap_y -2.0
foreach shield_x $shield_spines {
    via 2 $shield_x $strap_y
    attach VSS metal2 $shield_x $strap_y
}

# Every track of the pair's gate channels, shields too, runs on past the outer shield spine, so
# that both gate spines cross the same tracks, and both gate spines span the heights of both gates.
set pair_left [expr {min([dict get $spines [lindex $gate_pair 0]], [dict get $spines [lindex $gate_pair 1]]) - $spine_pitch - 0.6}]
set pair_span [lsort -real [lmap tap [concat {*}[lmap net $gate_pair {dict get $taps $net}]] {lindex $tap 2}]]

# every height of a net is one horizontal wire, from its spine or between its ends
dict for {net points} $taps {
    set heights [lsort -unique -real [lmap tap $points {lindex $tap 2}]]
    foreach height $heights {
        set here [lsearch -all -inline -index 2 -real $points $height]
        set layer [lindex $here 0 0]
        set xs [lsort -real [lmap tap $here {lindex $tap 1}]]
        set half [expr {$layer eq "metal2" ? 0.1 : 0.5}]
        if {[dict exists $spines $net]} {
            set spine_x [dict get $spines $net]
            set left [expr {min($spine_x, [lindex $xs 0]) - 0.3}]
            if {$height in $pair_heights} {
                set left [expr {min($left, $pair_left)}]
            }
            rect $layer $left [expr {$height - $half}] [expr {max($spine_x, [lindex $xs end]) + 0.13}] [expr {$height + $half}]
            via [expr {$layer eq "metal2" ? 2 : 3}] $spine_x $height
        } else {
            rect $layer [expr {[lindex $xs 0] - 0.13}] [expr {$height - $half}] [expr {[lindex $xs end] + 0.13}] [expr {$height + $half}]
        }
    }
    if {[dict exists $spines $net]} {
        set spine_x [dict get $spines $net]
        if {$net in $gate_pair} {
            set heights $pair_span
        }
        rect metal3 [expr {$spine_x - 0.3}] [expr {[lindex $heights 0] - 0.5}] [expr {$spine_x + 0.3}] [expr {[lindex $heights end] + 0.5}]
    }
}

# shield spines over the whole height
set highest [tcl::mathfunc::max {*}[lmap tap [concat {*}[dict values $taps]] {lindex $tap 2}]]
foreach shield_x $shield_spines {
    rect metal3 [expr {$shield_x - 0.3}] [expr {$strap_y - 0.5}] [expr {$shield_x + 0.3}] [expr {$highest + 0.5}]
}

# ports labelled on their spines
foreach net $ports {
    set spine_x [dict get $spines $net]
    set height [lindex [lsort -real [lmap tap [dict get $taps $net] {lindex $tap 2}]] 0]
    box [grid [expr {$spine_x - 0.3}]]um [grid [expr {$height - 0.5}]]um [grid [expr {$spine_x + 0.3}]]um [grid $height]um
    label $net c metal3
    port make
}

select top cell
puts "af_ota size [expr {[box width] * 0.005}] um x [expr {[box height] * 0.005}] um"
file mkdir build
gds write build/af_ota.gds
quit -noprompt
