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
set middle_y [expr {4*$pitch_y - $gap/2.0}]
set cap_x 0.455
set island_y 1.6

# right of the array: plate trunks, ramp spines on m3, the switch bank, gate trunks
set columns 17
set plate_x0 131.0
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

# MIM cap with its top plate on m4; the bottom plate is the row's m3
proc lcap {x size} {
    lrect mimcap $x [expr {-$size}] [expr {$x+$size}] 0
    lrect mimcc [expr {$x+0.2}] [expr {-$size+0.2}] [expr {$x+$size-0.2}] -0.2
    lrect m4 [expr {$x+0.195}] [expr {-$size+0.195}] [expr {$x+$size-0.195}] -0.195
}

# a dummy's top plate goes to the bottom plate in the gap on its right
proc ldummy {x size} {
    lcap $x $size
    set via [expr {$x + $size + 0.455}]
    set mid [expr {-$size/2.0}]
    lrect m4 [expr {$x+$size-0.3}] [expr {$mid-0.22}] [expr {$via+0.22}] [expr {$mid+0.22}]
    lvia3 $via $mid
}

# Plate track under the row's caps, made on first use. The middle rows share theirs, centred
# on the gap between the two rows, so that each bit there needs only one track.
proc track {signal x} {
    global frame row tracks middle_y
    lassign $frame ox oy sx sy
    set group [expr {$row in {7 8} ? "middle" : $row}]
    set key "$group,$signal"
    if {![dict exists $tracks $key]} {
        set index [llength [dict keys [dict filter $tracks key "$group,*"]]]
        if {$group eq "middle"} {
            set gy [expr {$middle_y + 1.2*(($index + 1)/2)*($index % 2 ? -1 : 1)}]
        } else {
            set gy [lindex [at 0 [expr {-0.7 - 0.4*$index}]] 1]
        }
        dict set tracks $key [list $gy [lindex [at $x 0] 0]]
    }
    lassign [dict get $tracks $key] gy xmin
    dict set tracks $key [list $gy [expr {min($xmin, [lindex [at $x 0] 0])}]]
    return [expr {($gy - $oy)/$sy}]
}
proc stub {x signal top} {
    set y [track $signal $x]
    lrect m1 [expr {$x-0.07}] $y [expr {$x+0.07}] $top
    lvia1 $x $y
}

# top plate up through the strip and down again to the plate track
proc plate {x signal} {
    global island_y
    lrect m4 [expr {$x-0.22}] -0.5 [expr {$x+0.22}] [expr {$island_y+0.22}]
    lvia3 $x $island_y
    lvia2 $x $island_y
    lvia1 $x $island_y
    stub $x $signal $island_y
}

# --- placement ---
# C_REF and bits 9 to 3 are point-symmetric about the array's centre. C_REF, bit 9 and bit 8 fill whole rows.
# Bits 7 to 3 share the two middle rows, row 8 mirroring row 7, with the smallest bits nearest
# the centre; bit 3 is two half-size units. Even on one shared track, the plate wiring of a
# small bit weighs 2 to 3 LSB, so the units of bits 8 to 3 are trimmed until each bit, wiring
# included, weighs as much per unit as bit 9. The sides come from the step errors of the
# extracted array at tt. Bits 2 to 0 are lighter than any track into the array, so they stay in
# the bank beside their switches.
set middle {7 7 7 7 6 6 5 3 4 5 6 6 7 7 7 7}
set side {9 6.29 8 6.285 7 6.255 6 6.225 5 6.14 4 5.975 3 3.92}
proc kind {r c} {
    global ref_cells middle
    if {$c < 0 || $c > 15 || $r < 0 || $r > 15} { return dummy }
    if {$r in {4 5 10 11}} { return d9 }
    if {$r in {6 9}} { return d8 }
    if {$r == 7} { return d[lindex $middle $c] }
    if {$r == 8} { return d[lindex $middle [expr {15 - $c}]] }
    return [expr {[dict exists $ref_cells $r,$c] ? "ref" : "dummy"}]
}

# C_REF fills its rows but for dummies placed in point-symmetric pairs, an odd one in a corner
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

tech unlock *
snap internal
cellname rename (UNNAMED) cap_array
set tracks [dict create]

for {set r -1} {$r <= 16} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set x [expr {$c*$pitch_x}]
        if {$r >= 0 && $r <= 15 && $r % 2} {
            frame [expr {$x+$pitch_x}] [row_y $r] -1 -1
        } else {
            frame $x [expr {[row_y $r] + $unit}] 1 1
        }
        set row $r
        switch -glob -- [kind $r $c] {
            dummy { ldummy $cap_x $unit }
            ref {
                lcap $cap_x $unit
                plate 1.075 plate_ref
            }
            d? {
                set bit [string index [kind $r $c] 1]
                lcap $cap_x [dict get $side $bit]
                plate 1.075 plate$bit
            }
        }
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
rect m3 $sheet [expr {$inv_y - 0.5}] $east [expr {$inv_y + 0.5}]
for {set k 0} {$k <= 8} {incr k} {
    set low [expr {$k == 0 ? [row_y -1] - 0.2 : ($k-1)*$pitch_y + $unit + $strip - 0.2}]
    set high [expr {$k < 8 ? $k*$pitch_y + $unit + 0.2 : $north}]
    rect m3 $right $low $sheet $high
}

# trunks: plates next to the array, the smallest bits nearest, then VDD, dac9, dac9_n ... dac0, dac0_n
set signals {VDD}
for {set bit 9} {$bit >= 0} {incr bit -1} { lappend signals dac$bit dac${bit}_n }
set plates {plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate_ref}
proc trunk_x {signal} {
    global signals plates trunk_x0 plate_x0 trunk_pitch
    set index [lsearch $plates $signal]
    if {$index >= 0} { return [expr {$plate_x0 + $trunk_pitch*$index}] }
    return [expr {$trunk_x0 + $trunk_pitch*[lsearch $signals $signal]}]
}
frame 0 0 1 1
set trunk_ys [dict create]
set busy {}
foreach key [dict keys $tracks] {
    lassign [split $key ,] r signal
    lassign [dict get $tracks $key] y xmin
    set xt [trunk_x $signal]
    rect m2 [expr {$xmin - 0.19}] [expr {$y-0.07}] $xt [expr {$y+0.07}]
    lvia1 $xt $y
    dict lappend trunk_ys $signal $y
    lappend busy $y
}

# VSS shields between the shared tracks, tied up to the sheet between columns. Unshielded, the
# tracks coupled neighbouring bits by up to 11 fF, which no trim takes out: a coupling between
# two plates counts at some code steps and not at others.
set ys {}
set west $right
foreach key [dict keys $tracks "middle,*"] {
    lassign [dict get $tracks $key] y xmin
    lappend ys $y
    set west [expr {min($west, $xmin)}]
}
set ys [lsort -real $ys]
foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
    set y [expr {($low + $high)/2.0}]
    rect m2 [expr {$west - 0.19}] [expr {$y - 0.07}] [expr {$right - 0.4}] [expr {$y + 0.07}]
    for {set c 1} {$c <= $columns} {incr c} {
        if {$c*$pitch_x > $west} { lvia2 [expr {$c*$pitch_x}] $y }
    }
}

# --- switch bank ---
# Each plate net gets fingers of bit switches (ramp to plate) and pull-downs (plate to VSS) on
# one diffusion, V P R P V ..., so neighbouring switches share their ramp contact and the
# diffusion's open ends are on VSS. Every finger stands for one unit of the schematic.
proc device {y n ramp on off plate {length 0.15} {cap 0}} {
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
        set width [expr {"R" in [list $kind $next] ? $length : 0.15}]
        lappend gates [list [expr {$x + 0.225}] $width [expr {"R" in [list $kind $next] ? "on" : "off"}]]
        set x [expr {$x + 0.17 + 0.11 + $width}]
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
        lassign $gate x width kind
        if {$kind eq "on"} {
            lrect poly $x -0.13 [expr {$x+$width}] 1.0
            if {!$first_on} { set first_on $x }
        } else {
            lrect poly $x -0.58 [expr {$x+$width}] 0.55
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
    lrect m1 -1.36 1.3 $end 1.53
    lvia1 -1.2 1.415
    lrect psd -0.2 -1.2 [expr {$end + 0.4}] -0.8
    set vss [expr {$strap_x - $bank_x}]
    lrect m1 -0.2 -1.115 [expr {$vss + 0.16}] -0.885
    lvia1 $vss -1.0
    lvia2 $vss -1.0

    # a bit of the bank's own: plate up to m4 and across to the cap, bottom plate to the strap
    if {$cap > 0} {
        set island [expr {$end + 1.6}]
        set left [expr {$end + 3.4}]
        set low [expr {1.415 - $cap/2.0}]
        lrect m1 $end 1.3 [expr {$island + 0.16}] 1.53
        lvia1 $island 1.415
        lvia2 $island 1.415
        lvia3 $island 1.415
        lrect m4 $island 1.195 [expr {$left + 0.6}] 1.635
        lrect mimcap $left $low [expr {$left + $cap}] [expr {$low + $cap}]
        lrect mimcc [expr {$left + 0.2}] [expr {$low + 0.2}] [expr {$left + $cap - 0.2}] [expr {$low + $cap - 0.2}]
        lrect m4 [expr {$left + 0.195}] [expr {$low + 0.195}] [expr {$left + $cap - 0.195}] [expr {$low + $cap - 0.195}]
        lrect m3 [expr {$left - 0.2}] [expr {$low - 0.2}] [expr {$strap_x - $bank_x}] [expr {$low + $cap + 0.2}]
    }

    # to the trunks
    frame 0 0 1 1
    foreach signal [list $on $plate $off] dy {0.9 1.415 -0.48} dx [list $pad -1.2 $pad] {
        if {$cap > 0 && $signal eq $plate} { continue }
        if {$signal eq "VSS"} {
            rect m1 [expr {$bank_x + $pad - 0.07}] [expr {$y - 0.9}] [expr {$bank_x + $pad + 0.07}] [expr {$y - 0.5}]
            continue
        }
        if {$signal ne $plate} { lvia1 [expr {$bank_x + $dx}] [expr {$y + $dy}] }
        set xt [trunk_x $signal]
        rect m2 $xt [expr {$y + $dy - 0.07}] [expr {$bank_x + $dx}] [expr {$y + $dy + 0.07}]
        lvia1 $xt [expr {$y + $dy}]
        dict lappend trunk_ys $signal [expr {$y + $dy}]
    }
}

# Devices sit near their rows, clear of each other and of the plate tracks that reach the trunks.
# A device spans 1.3 um below its diffusion and 1.6 um above, more with a cap of its own.
set taken {}
proc clear {y {below 1.3} {above 1.6}} {
    global busy taken
    foreach track $busy {
        if {$track > $y - 1.2 && $track < $y + 2.0} { return 0 }
    }
    foreach other $taken {
        lassign $other low high
        if {$y - $below < $high && $y + $above > $low} { return 0 }
    }
    return 1
}
proc place {y {cap 0}} {
    global taken
    set below [expr {max(1.3, $cap/2.0 - 1.415 + 0.8)}]
    set above [expr {max(1.6, $cap/2.0 + 1.415 + 0.8)}]
    for {set step 0} {$step < 2000} {incr step} {
        foreach try [list [expr {$y + 0.1*$step}] [expr {$y - 0.1*$step}]] {
            if {[clear $try $below $above]} {
                lappend taken [list [expr {$try - $below}] [expr {$try + $above}]]
                return $try
            }
        }
    }
    error "no room for a device near $y"
}

# name, gates, plate, units per device, switch length, and the rows each device sits by.
# The DAC's devices pack round the middle row, since the ramp_dac spine spans them all.
set ramps [dict create]
set units [expr {$ref_units/8}]
set groups [list \
    ramp_ref VDD VSS plate_ref $units 0.15 {0 1 2 3 12 13 14 15} \
    ramp_dac dac9 dac9_n plate9 16 0.15 {7.5 7.5 7.5 7.5} \
    ramp_dac dac8 dac8_n plate8 16 0.15 {7.5 7.5} \
    ramp_dac dac7 dac7_n plate7 16 0.15 {7.5} \
    ramp_dac dac6 dac6_n plate6 8 0.15 {7.5} \
    ramp_dac dac5 dac5_n plate5 4 0.15 {7.5} \
    ramp_dac dac4 dac4_n plate4 2 0.15 {7.5} \
    ramp_dac dac3 dac3_n plate3 1 0.15 {7.5} \
    ramp_dac dac2 dac2_n plate2 1 0.3 {7.5} \
    ramp_dac dac1 dac1_n plate1 1 0.6 {7.5} \
    ramp_dac dac0 dac0_n plate0 1 1.2 {7.5}]
set own {plate2 4.33 plate1 2.85 plate0 1.45}
set index 0
foreach {ramp on off plate n length rows} $groups {
    foreach r $rows {
        set anchor [expr {[row_y [expr {int($r)}]] + ($r - int($r))*$pitch_y + 2.0}]
        if {$ramp eq "ramp_ref"} { set n [expr {$ref_units/8 + ($index < $ref_units % 8)}]; incr index }
        set cap [expr {[dict exists $own $plate] ? [dict get $own $plate] : 0}]
        device [place $anchor $cap] $n $ramp $on $off $plate $length $cap
    }
}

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
set reset_y [expr {[tcl::mathfunc::min {*}[dict get $ramps ramp_dac]] - 8.0}]
for {set step 0} {$step < 2000 && ![clear $reset_y 0.5 6.5]} {incr step} {
    set reset_y [expr {$reset_y - 0.1}]
}
lappend taken [list [expr {$reset_y - 0.5}] [expr {$reset_y + 6.5}]]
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
