# cap_array: C_REF and the DAC in one MIM array beside their switch bank, drawn flat in Magic
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_array.tcl

set ref_units 119
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# pitches in um
set unit 6.29
set pitch_x 7.2
set strip 3.2
set gap 1.0
set pitch_y [expr {2*$unit + $strip + $gap}]
set cap_x 0.455
set island_y 1.6
set line 0.37

# right of the array: plate trunks, ramp spines on m3, the switch bank, gate trunks, bank caps
set columns 17
set plate_x0 131.0
set plate_pitch 1.0
set trunk_pitch 0.7
set spine_ref 139.0
set spine_dac 142.5
set bank_x 143.4
set strap_x 158.8
set trunk_x0 160.9
set east 176.3
set inv_y -12.0

proc um {value} { return [expr {round($value*200)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# unit frame: local y runs from the cap (negative) into the strip (positive)
proc frame {x y sx sy} { global frame; set frame [list $x $y $sx $sy] }
proc at {x y} {
    global frame
    lassign $frame ox oy sx sy
    return [list [expr {$ox + $sx*$x}] [expr {$oy + $sy*$y}]]
}
proc lrect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] gx1 gy1
    lassign [at $x2 $y2] gx2 gy2
    rect $layer $gx1 $gy1 $gx2 $gy2
}

# contacts centred on a point, with their metal
proc lmcon {x y} {
    lrect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    lrect m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
proc lvia1 {x y} {
    lrect m1 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    lrect m2 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    lrect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc lvia2 {x y} {
    lrect m2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    lrect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    lrect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc lvia3 {x y} {
    lrect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    lrect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    lrect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# MIM cap with its top plate on m4; the bottom plate is the m3 below
proc lmim {x1 y1 x2 y2} {
    lrect mimcap $x1 $y1 $x2 $y2
    lrect mimcc [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
    lrect m4 [expr {$x1+0.195}] [expr {$y1+0.195}] [expr {$x2-0.195}] [expr {$y2-0.195}]
}
proc lcap {x size} { lmim $x [expr {-$size}] [expr {$x+$size}] 0 }

# a dummy's top plate goes to the bottom plate in the gap on its right
proc ldummy {x size} {
    lcap $x $size
    set via [expr {$x + $size + 0.455}]
    set mid [expr {-$size/2.0}]
    lrect m4 [expr {$x+$size-0.3}] [expr {$mid-0.22}] [expr {$via+0.22}] [expr {$mid+0.22}]
    lvia3 $via $mid
}

# --- placement ---
# Every pair of rows that shares a strip holds one row of C_REF and one of the DAC: across a strip
# the top plates face each other unshielded, so each DAC unit faces a C_REF unit or a dummy and
# none faces another bit. Bit 9 takes rows 1, 3, 12 and 14, bit 8 rows 5 and 10, and bits 7, 6
# and 5 share the middle rows, row 8 mirroring row 7, so every bit is point-symmetric about the
# array's centre. Bits 4 to 0 are smaller than the four units of one track and sit beside the bank.
set middle {d 7 7 7 7 6 6 5 5 6 6 7 7 7 7 d}
set ref_rows {0 2 4 6 9 11 13 15}
proc kind {r c} {
    global ref_cells ref_rows middle
    if {$c < 0 || $c > 15 || $r < 0 || $r > 15} { return dummy }
    if {$r in {1 3 12 14}} { return d9 }
    if {$r in {5 10}} { return d8 }
    if {$r in {7 8}} {
        set bit [lindex $middle [expr {$r == 7 ? $c : 15 - $c}]]
        return [expr {$bit eq "d" ? "dummy" : "d$bit"}]
    }
    set row [lindex {0 1 2 3 12 13 14 15} [lsearch $ref_rows $r]]
    return [expr {[dict exists $ref_cells $row,$c] ? "ref" : "dummy"}]
}

# C_REF fills its rows but for dummies placed in point-symmetric pairs, an odd one in a corner.
# The table counts C_REF's rows 0 to 3 and 12 to 15, in the order of ref_rows.
set ref_cells [dict create]
foreach r {0 1 2 3 12 13 14 15} { for {set c 0} {$c < 16} {incr c} { dict set ref_cells $r,$c 1 } }
set spare [expr {128 - $ref_units}]
set order {{0 0} {15 15} {1 0} {14 15} {2 0} {13 15} {3 0} {12 15} {0 15} {15 0} {1 15} {14 0} {2 15} {13 0} {3 15} {12 0}}
foreach cell [lrange $order 0 [expr {$spare-1}]] { dict unset ref_cells [join $cell ,] }

proc row_y {r} {
    global unit strip gap pitch_y
    if {$r < 0} { return [expr {-$gap - $unit}] }
    if {$r > 15} { return [expr {8*$pitch_y}] }
    set base [expr {($r/2)*$pitch_y}]
    return [expr {$r % 2 ? $base + $unit + $strip : $base}]
}

# Plate tracks run in bands under the caps on either side of each gap between row pairs. A row
# owns the half band next to its cap, with four track slots between VSS shields; the middle band
# also has a track on its centre line, which both middle rows reach. Every stub runs from its
# strip to the band centre, so all units have the same stub whatever track they take.
proc band {r} { return [expr {($r + 1)/2}] }
proc band_y {b} { global pitch_y gap; return [expr {$b*$pitch_y - $gap/2.0}] }
proc side {r} { return [expr {$r % 2 ? -1 : 1}] }
proc slot_y {r slot} { global line; return [expr {[band_y [band $r]] + [side $r]*2*$line*$slot}] }

tech unlock *
snap internal
cellname rename (UNNAMED) cap_array
set tracks [dict create]
set track_end [dict create]

for {set r -1} {$r <= 16} {incr r} {
    set slots [dict create]
    set used [dict create]
    for {set c -1} {$c <= $columns} {incr c} {
        set x [expr {$c*$pitch_x}]
        if {$r >= 0 && $r <= 15 && $r % 2} {
            frame [expr {$x+$pitch_x}] [row_y $r] -1 -1
        } else {
            frame $x [expr {[row_y $r] + $unit}] 1 1
        }
        set kind [kind $r $c]
        if {$kind eq "dummy"} {
            ldummy $cap_x $unit
            continue
        }
        lcap $cap_x $unit
        set signal [expr {$kind eq "ref" ? "plate_ref" : "plate[string index $kind 1]"}]

        # four units to a track, in column order
        set index [expr {[dict exists $used $signal] ? [dict get $used $signal] : 0}]
        dict set used $signal [expr {$index + 1}]
        set key "$signal,[expr {$index/4}]"
        if {$signal eq "plate5"} {
            set slot 0
        } elseif {[dict exists $slots $key]} {
            set slot [dict get $slots $key]
        } else {
            set slot [expr {[dict size $slots] + 1}]
            dict set slots $key $slot
        }
        dict set tracks [format %.3f [slot_y $r $slot]] $signal

        # top plate up through the strip, then the stub down to the band centre
        set xs 1.075
        lrect m4 [expr {$xs-0.22}] -0.5 [expr {$xs+0.22}] [expr {$island_y+0.22}]
        lvia3 $xs $island_y
        lvia2 $xs $island_y
        lvia1 $xs $island_y
        lassign [at $xs 0] gx
        set far [expr {[band_y [band $r]] - [side $r]*0.19}]
        rect m1 [expr {$gx-0.07}] [lindex [at 0 $island_y] 1] [expr {$gx+0.07}] $far
        frame 0 0 1 1
        lvia1 $gx [slot_y $r $slot]
        set y [format %.3f [slot_y $r $slot]]
        dict set track_end $y [expr {[dict exists $track_end $y] ? min([dict get $track_end $y], $gx) : $gx}]
    }
}

# bottom plates: one m3 sheet per pair of rows, open only at the strips, and one sheet over the bank
set right [expr {($columns+1)*$pitch_x + $cap_x}]
set left [expr {-$pitch_x - $cap_x}]
set bottom [expr {[row_y -1] - 0.2}]
for {set k 0} {$k <= 8} {incr k} {
    set top [expr {$k < 8 ? $k*$pitch_y + $unit + 0.2 : [row_y 16] + $unit + 0.2}]
    rect m3 $left $bottom $right $top
    set bottom [expr {$k*$pitch_y + $unit + $strip - 0.2}]
}
# The sheet stops short of the spines, and a strap reaches the bank's VSS lines: m3 over the
# ramp lines would add to p.
set north [expr {[row_y 16] + $unit + 0.2}]
set sheet [expr {$right + 0.55}]
rect m3 $sheet [expr {$inv_y - 0.5}] [expr {$spine_ref - 0.6}] $north
rect m3 [expr {$strap_x - 0.3}] [expr {$inv_y - 0.5}] [expr {$strap_x + 0.3}] $north
for {set k 0} {$k <= 8} {incr k} {
    set low [expr {$k == 0 ? [row_y -1] - 0.2 : ($k-1)*$pitch_y + $unit + $strip - 0.2}]
    set high [expr {$k < 8 ? $k*$pitch_y + $unit + 0.2 : $north}]
    rect m3 $right $low $sheet $high
}

# A VSS grid on m4 runs between all caps. Without it the top plates of neighbouring rows coupled
# bits 9 and 8 by 12 fF, which counts at some code steps and not at others.
set north_y [expr {[row_y 16] + $unit + 0.5}]
set south_y [expr {[row_y -1] - 0.5}]
for {set c -1} {$c <= $columns + 1} {incr c} {
    rect m4 [expr {$c*$pitch_x - 0.15}] $south_y [expr {$c*$pitch_x + 0.15}] $north_y
}
frame 0 0 1 1
for {set k 0} {$k <= 8} {incr k} {
    set y [expr {$k*$pitch_y - $gap/2.0}]
    rect m4 [expr {-$pitch_x}] [expr {$y - 0.15}] [expr {($columns + 1)*$pitch_x}] [expr {$y + 0.15}]
    for {set c -1} {$c <= $columns + 1} {incr c} { lvia3 [expr {$c*$pitch_x}] $y }
}

# plate trunks beside the array, the smallest bits nearest, with VSS lines between them
set plates {plate5 plate6 plate7 plate8 plate9 plate_ref}
proc trunk_x {signal} {
    global signals plates trunk_x0 plate_x0 plate_pitch trunk_pitch
    set index [lsearch $plates $signal]
    if {$index >= 0} { return [expr {$plate_x0 + $plate_pitch*$index}] }
    return [expr {$trunk_x0 + $trunk_pitch*[lsearch $signals $signal]}]
}

# Every track runs the whole row and on to the last trunk, so every four units carry the same
# length of track. The VSS lines between them end on a bar that drops to the sheet. The tracks
# of bits 8 to 5 start earlier or later than bit 9's by the length (um) that evens out their
# wiring per unit, set from extraction: their trunks and bank lines are shared by fewer units.
frame 0 0 1 1
set track_x0 0.5
set track_x1 [expr {[trunk_x plate_ref] + 0.5}]
set bar_x [expr {$track_x1 + 0.8}]
set trunk_ys [dict create]
set track_extra {plate_ref 0 plate9 0.77 plate8 3.85 plate7 7.3 plate6 -0.3 plate5 -12.2}
dict for {y signal} $tracks {
    set start [expr {$track_x0 - [dict get $track_extra $signal]}]
    if {$start > [dict get $track_end $y] - 0.2} { error "track of $signal at $y is trimmed past its first unit" }
    rect m2 $start [expr {$y-0.07}] $track_x1 [expr {$y+0.07}]
    lvia1 [trunk_x $signal] $y
    dict lappend trunk_ys $signal $y
}
for {set k 0} {$k <= [llength $plates]} {incr k} {
    set x [expr {$plate_x0 + $plate_pitch*($k - 0.5)}]
    rect m1 [expr {$x - 0.07}] [expr {[band_y 0] - 0.5}] [expr {$x + 0.07}] [expr {[band_y 8] + 0.5}]
    for {set b 0} {$b <= 8} {incr b} { lvia1 $x [expr {[band_y $b] + ($b == 4 ? -9 : 0)*$line}] }
}
for {set b 0} {$b <= 8} {incr b} {
    set lines {}
    for {set j -9} {$j <= 9} {incr j} {
        set y [expr {[band_y $b] + $j*$line}]
        if {($b == 0 && $j < 0) || ($b == 8 && $j > 0)} { continue }
        if {[dict exists $tracks [format %.3f $y]]} { continue }
        lappend lines $y
        rect m2 $track_x0 [expr {$y-0.07}] [expr {$bar_x+0.07}] [expr {$y+0.07}]
    }
    set low [tcl::mathfunc::min {*}$lines]
    set high [tcl::mathfunc::max {*}$lines]
    rect m2 [expr {$bar_x-0.25}] [expr {$low-0.07}] [expr {$bar_x+0.25}] [expr {$high+0.07}]
    foreach j {-5 0 5} {
        set y [expr {[band_y $b] + $j*$line}]
        if {$y in $lines} { lvia2 $bar_x $y }
    }
}

# --- switch bank ---
# Each plate net gets fingers of bit switches (ramp to plate) and pull-downs (plate to VSS) on
# one diffusion, V P R P V ..., so neighbouring switches share their ramp contact and the
# diffusion's open ends are on VSS. Every finger stands for one unit of the schematic.
proc device {y n ramp on off plate} {
    global bank_x spine_dac spine_ref strap_x ramps trunk_ys
    frame $bank_x $y 1 1
    set kinds {V}
    for {set i 0} {$i < $n} {incr i} { lappend kinds P [expr {$i % 2 ? "V" : "R"}] }
    set x 0.0
    set xs {}
    set gates {}
    foreach kind $kinds next [lrange $kinds 1 end] {
        lappend xs $x
        if {$next eq ""} { break }
        lappend gates [list [expr {$x + 0.225}] [expr {"R" in [list $kind $next] ? "on" : "off"}]]
        set x [expr {$x + 0.43}]
    }
    set end [lindex $xs end]
    set last_ramp [lindex $xs [lindex [lsearch -all $kinds R] end]]
    lrect ndiff -0.06 0 [expr {$end + 0.23}] 0.42
    foreach kind $kinds x $xs {
        lrect ndc $x 0.125 [expr {$x+0.17}] 0.295
        switch $kind {
            R {
                lrect li $x 0.045 [expr {$x+0.17}] 0.375
                lrect mcon $x 0.125 [expr {$x+0.17}] 0.295
            }
            P {
                lrect li $x 0.045 [expr {$x+0.17}] 1.58
                lmcon [expr {$x+0.085}] 1.415
            }
            V {
                lrect li $x -1.165 [expr {$x+0.17}] 0.375
                lrect psc $x -1.085 [expr {$x+0.17}] -0.915
                lmcon [expr {$x+0.085}] -1.0
            }
        }
    }
    set first_on 0
    set first_off 0
    foreach gate $gates {
        lassign $gate x kind
        if {$kind eq "on"} {
            lrect poly $x -0.13 [expr {$x+0.15}] 1.0
            if {!$first_on} { set first_on $x }
        } else {
            lrect poly $x -0.58 [expr {$x+0.15}] 0.55
            if {!$first_off} { set first_off $x }
        }
    }

    # gate bars, contacted at the right end
    set pad [expr {$end + 0.7}]
    lrect poly $first_on 0.8 [expr {$pad+0.165}] 1.0
    lrect poly [expr {$pad-0.165}] 0.735 [expr {$pad+0.165}] 1.065
    lrect pc [expr {$pad-0.085}] 0.815 [expr {$pad+0.085}] 0.985
    lrect li [expr {$pad-0.085}] 0.735 [expr {$pad+0.085}] 1.065
    lmcon $pad 0.9
    lvia1 $pad 0.9
    lrect poly $first_off -0.58 [expr {$pad+0.165}] -0.38
    lrect poly [expr {$pad-0.165}] -0.645 [expr {$pad+0.165}] -0.315
    lrect pc [expr {$pad-0.085}] -0.565 [expr {$pad+0.085}] -0.395
    lrect li [expr {$pad-0.085}] -0.645 [expr {$pad+0.085}] -0.315
    lmcon $pad -0.48

    # The ramp takes the short path along the diffusion, and the plates go up on li: an li
    # riser on every ramp contact would add about 9 fF to p.
    set spine [expr {$ramp eq "ramp_dac" ? $spine_dac : $spine_ref}]
    set xs [expr {$spine - $bank_x}]
    lrect m1 [expr {$xs - 0.16}] 0.095 [expr {$last_ramp + 0.23}] 0.325
    lvia1 $xs 0.21
    lvia2 $xs 0.21
    dict lappend ramps $ramp [expr {$y + 0.21}]
    lrect psd -0.2 -1.2 [expr {$end + 0.4}] -0.8
    set vss [expr {$strap_x - $bank_x}]
    lrect m1 -0.2 -1.115 [expr {$vss + 0.16}] -0.885
    lvia1 $vss -1.0
    lvia2 $vss -1.0

    # plate bar: to its trunk on the left, or on to a bank cap on the right
    if {[dict exists $trunk_ys $plate]} {
        lrect m1 -1.36 1.3 $end 1.53
        lvia1 -1.2 1.415
    } else {
        lrect m1 0 1.3 4.66 1.53
        lvia1 4.5 1.415
    }

    # to the trunks
    frame 0 0 1 1
    foreach signal [list $on $plate $off] dy {0.9 1.415 -0.48} dx [list $pad -1.2 $pad] {
        if {$signal eq "VSS"} {
            rect m1 [expr {$bank_x + $pad - 0.07}] [expr {$y - 0.9}] [expr {$bank_x + $pad + 0.07}] [expr {$y - 0.5}]
            continue
        }
        if {$signal eq $plate && ![dict exists $trunk_ys $plate]} { continue }
        if {$signal ne $plate} { lvia1 [expr {$bank_x + $dx}] [expr {$y + $dy}] }
        set xt [trunk_x $signal]
        rect m2 $xt [expr {$y + $dy - 0.07}] [expr {$bank_x + $dx}] [expr {$y + $dy + 0.07}]
        lvia1 $xt [expr {$y + $dy}]
        dict lappend trunk_ys $signal [expr {$y + $dy}]
    }
}

# Bank slots, numbered up from the bottom of the array: a device's plate line, 1.415 um above it,
# must cross the trunks between two bands of tracks, where each pair of rows leaves room for four.
# A bank cap's device needs no such room, so it may also take the slot between two windows.
proc slot {pair index} {
    global pitch_y
    set plate [expr {$index eq "gap" ? 15.94 : 3.2 + 2.9*$index}]
    return [expr {$pair*$pitch_y + $plate - 1.415}]
}

# gate trunks, after the plate trunks: VDD, dac9, dac9_n ... dac0, dac0_n
set signals {VDD}
for {set bit 9} {$bit >= 0} {incr bit -1} { lappend signals dac$bit dac${bit}_n }

# name, gates, plate, fingers and the slot of each device. C_REF sits by its rows; the DAC packs
# round the middle, since the ramp_dac spine spans it all.
set ramps [dict create]
set groups [list \
    ramp_ref VDD VSS plate_ref 15 {{0 1} {0 2} {1 1} {1 2} {6 1} {6 2} {7 1} {7 2}} \
    ramp_dac dac9 dac9_n plate9 16 {{2 1} {2 2} {2 3} {3 0}} \
    ramp_dac dac8 dac8_n plate8 16 {{3 1} {3 3}} \
    ramp_dac dac7 dac7_n plate7 16 {{4 0}} \
    ramp_dac dac6 dac6_n plate6 8 {{4 1}} \
    ramp_dac dac5 dac5_n plate5 4 {{4 3}}]
set index 0
foreach {ramp on off plate n places} $groups {
    foreach place $places {
        if {$ramp eq "ramp_ref"} { set n [expr {$ref_units/8 + ($index < $ref_units % 8)}]; incr index }
        device [slot {*}$place] $n $ramp $on $off $plate
    }
}

# --- bank caps ---
# Bits 4 and 3 are two and one array units, each with a stub plate of m2 under the VSS sheet
# that is trimmed until its wiring matches theirs, so they follow the array at every corner.
# Bits 2 to 0 have no stub plate and a MIM side trimmed at tt: their wiring is a few fF, and
# the corners move them by less than 0.1 LSB (design notes, bank bits trimmed by extraction).
set island_x [expr {$east + 1.5}]
set stub_w 4.0
set bank_caps {
    plate3 dac3 1 {2 gap} 1 6.29  11.0
    plate1 dac1 1 {3 2}   1 2.835 0
    plate4 dac4 2 {3 gap} 2 6.29  17.5
    plate0 dac0 1 {4 2}   1 1.545 0
    plate2 dac2 1 {4 gap} 1 4.445 0
}
set cap_low 1e9
set cap_high -1e9
set cap_right 0
foreach {plate gate n place count side stub} $bank_caps {
    set yc [expr {[slot {*}$place] + 1.415}]
    device [slot {*}$place] $n ramp_dac $gate ${gate}_n $plate
    frame 0 0 1 1
    rect m2 [expr {$bank_x + 4.5}] [expr {$yc - 0.07}] $island_x [expr {$yc + 0.07}]
    if {$stub > 0} {
        rect m2 [expr {$island_x - 0.2}] [expr {$yc - $count*$stub_w/2}] [expr {$island_x + $stub}] [expr {$yc + $count*$stub_w/2}]
    }
    lvia2 $island_x $yc
    lvia3 $island_x $yc
    set x1 [expr {$island_x + 1.6}]
    set x2 [expr {$x1 + $count*$side + ($count - 1)*0.84}]
    rect m4 [expr {$island_x - 0.22}] [expr {$yc - 0.22}] [expr {$x2 - 0.5}] [expr {$yc + 0.22}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x1 + $k*($side + 0.84)}]
        lmim $x [expr {$yc - $side/2}] [expr {$x + $side}] [expr {$yc + $side/2}]
    }
    box values [um [expr {$island_x - 1.05}]] [um [expr {$yc - 0.05}]] [um [expr {$island_x - 0.95}]] [um [expr {$yc + 0.05}]]
    label $plate c m2
    set cap_low [expr {min($cap_low, $yc - $side/2)}]
    set cap_high [expr {max($cap_high, $yc + $side/2)}]
    set cap_right [expr {max($cap_right, $x2)}]
}

# dummies round the bank caps, tied to their sheet
set x0 [expr {$island_x + 1.6}]
set dummy_x [expr {$x0 + ceil(($cap_right + 0.84 - $x0)/$pitch_x)*$pitch_x}]
set dummy_low [expr {$cap_low - 0.84 - $unit}]
set count [expr {int(ceil(($cap_high - $dummy_low + 0.84)/($unit + 0.84))) + 1}]
set dummy_high [expr {$dummy_low + $count*($unit + 0.84) - 0.84}]
for {set k 0} {$k < $count} {incr k} {
    frame $dummy_x [expr {$dummy_low + $k*($unit + 0.84) + $unit}] 1 1
    ldummy 0 $unit
}
for {set x $x0} {$x < $dummy_x - 1} {set x [expr {$x + $pitch_x}]} {
    foreach y [list [expr {$dummy_low + $unit}] $dummy_high] {
        frame $x $y 1 1
        ldummy 0 $unit
    }
}
set sheet_east [expr {$dummy_x + $unit + 1.2}]
rect m3 [expr {$island_x + 1.4}] [expr {$dummy_low - 0.2}] $sheet_east [expr {$dummy_high + 0.2}]
rect m3 [expr {$sheet_east - 0.6}] [expr {$inv_y - 0.5}] $sheet_east [expr {$dummy_low}]
rect m3 $sheet [expr {$inv_y - 0.5}] $sheet_east [expr {$inv_y + 0.5}]

# trunks, spines and the reset switches below the bank's DAC devices
foreach signal [concat $plates $signals] {
    if {![dict exists $trunk_ys $signal]} { continue }
    set ys [dict get $trunk_ys $signal]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.19}]
    if {$signal eq "VDD"} { set low [expr {$inv_y + 3.35}] }
    if {[string match dac* $signal]} { set low [expr {$inv_y + 1.41}] }
    rect m1 [expr {[trunk_x $signal]-0.07}] $low [expr {[trunk_x $signal]+0.07}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}
foreach signal [concat $plates $signals] {
    if {[dict exists $trunk_ys $signal] && ([string match plate* $signal] || [string match *_n $signal])} {
        set y [expr {[tcl::mathfunc::max {*}[dict get $trunk_ys $signal]] + 0.1}]
        box values [um [expr {[trunk_x $signal] - 0.05}]] [um $y] [um [expr {[trunk_x $signal] + 0.05}]] [um [expr {$y + 0.05}]]
        label $signal c m1
    }
}
set reset_y [expr {[slot 2 1] - 1.3 - 7.0}]
foreach ramp {ramp_dac ramp_ref} spine [list $spine_dac $spine_ref] {
    set ys [concat [dict get $ramps $ramp] [expr {$reset_y + 1.0}] [expr {$reset_y + 4.5}]]
    rect m3 [expr {$spine-0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$spine+0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
set reset_x $bank_x
foreach spine [list $spine_dac $spine_ref] yr [list $reset_y [expr {$reset_y + 3.5}]] {
    frame $reset_x $yr 1 1
    lrect ndiff 0 0 0.72 2.0
    lrect poly 0.285 -0.13 0.435 2.5
    lrect poly 0.225 2.17 0.495 2.5
    lrect pc 0.275 2.25 0.445 2.42
    lrect li 0.275 2.17 0.445 2.5
    lmcon 0.36 2.335
    lrect m1 0.215 2.22 1.6 2.45
    foreach k {0 1 2 3} {
        set y [expr {0.12 + 0.44*$k}]
        lrect ndc 0.06 $y 0.23 [expr {$y+0.17}]
        lrect ndc 0.49 $y 0.66 [expr {$y+0.17}]
    }
    lrect li 0.06 0.04 0.23 1.96
    lrect li 0.49 0.04 0.66 1.96
    lrect psd 0.99 0.5 1.33 1.5
    lrect psc 1.075 0.915 1.245 1.085
    lrect li 0.49 0.915 1.325 1.085
    lmcon 0.145 1.0
    lrect m1 [expr {$spine - $reset_x}] 0.87 0.29 1.13
    lvia1 [expr {$spine - $reset_x}] 1.0
    lvia2 [expr {$spine - $reset_x}] 1.0
    lmcon 0.575 0.56
    set vss [expr {$strap_x - $reset_x}]
    lrect m1 0.43 0.43 [expr {$vss + 0.16}] 0.69
    lvia1 $vss 0.56
    lvia2 $vss 0.56
}
frame $reset_x $reset_y 1 1
lvia1 1.45 2.335
lvia1 1.45 5.835
lrect m2 1.38 2.335 1.52 5.835

# inverters below the trunks
rect nwell [expr {$trunk_x0 + 0.35}] [expr {$inv_y + 1.75}] [expr {$trunk_x0 + 21*$trunk_pitch}] [expr {$inv_y + 3.8}]
rect nsd [expr {$trunk_x0 + 0.75}] [expr {$inv_y + 3.14}] [expr {$trunk_x0 + 20.6*$trunk_pitch}] [expr {$inv_y + 3.56}]
rect li [expr {$trunk_x0 - 0.3}] [expr {$inv_y + 3.22}] [expr {$trunk_x0 + 20.6*$trunk_pitch}] [expr {$inv_y + 3.48}]
frame 0 $inv_y 1 1
lmcon $trunk_x0 3.35
rect m1 [expr {$trunk_x0 - 1.2}] [expr {$inv_y - 0.12}] [expr {$trunk_x0 + 21*$trunk_pitch}] [expr {$inv_y + 0.2}]
lvia1 [expr {$trunk_x0 - 0.9}] 0.04
lvia2 [expr {$trunk_x0 - 0.9}] 0.04
for {set bit 9} {$bit >= 0} {incr bit -1} {
    set xg [expr {$trunk_x0 + $trunk_pitch*[lsearch $signals dac$bit] + 0.35}]
    frame $xg $inv_y 1 1
    lrect ndiff -0.36 0.8 0.36 1.22
    lrect pdiff -0.36 2.0 0.36 2.84
    lrect poly -0.075 0.67 0.075 2.97
    lrect poly -0.515 1.39 0.075 1.66
    lrect pc -0.435 1.44 -0.265 1.61
    lrect li -0.435 1.36 -0.265 1.69
    lmcon -0.35 1.525
    foreach side {-0.3 0.13} {
        lrect ndc $side 0.925 [expr {$side+0.17}] 1.095
        lrect pdc $side 2.12 [expr {$side+0.17}] 2.29
        lrect pdc $side 2.55 [expr {$side+0.17}] 2.72
    }
    lrect li -0.3 -0.125 -0.13 1.175
    lrect li -0.3 2.04 -0.13 3.48
    lrect li 0.13 0.845 0.3 2.8
    lmcon 0.215 1.525
    lrect m1 0.07 1.41 0.42 1.64
    lrect psd -0.385 -0.17 -0.045 0.25
    lrect psc -0.3 -0.045 -0.13 0.125
    lrect mcon -0.3 -0.045 -0.13 0.125
    lrect nsc -0.3 3.265 -0.13 3.435
}

# ports in the schematic's order
set ports [list \
    VDD m1 [expr {$trunk_x0 - 0.05}] 0.0 \
    VSS m3 [expr {$sheet + 1.0}] 0.0 \
    ramp_ref m3 [expr {$spine_ref - 0.05}] [expr {$reset_y + 3.0}] \
    ramp_dac m3 [expr {$spine_dac - 0.05}] [expr {$reset_y + 3.0}] \
    rst_ramp m2 [expr {$reset_x + 1.4}] [expr {$reset_y + 4.0}]]
for {set bit 0} {$bit <= 9} {incr bit} {
    lappend ports dac$bit m1 [expr {$trunk_x0 + $trunk_pitch*[lsearch $signals dac$bit] - 0.05}] [expr {$inv_y + 3.0}]
}
set index 1
foreach {name layer x y} $ports {
    box values [um $x] [um $y] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
drc check
drc catchup
puts "cap_array: drc [drc list count total]"
file mkdir $out
gds write $out/cap_array.gds
quit -noprompt
