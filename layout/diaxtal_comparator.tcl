# ----------------------------------------------------------------------------
# diaxtal_comparator.tcl    amplitude comparator, drawn
# ----------------------------------------------------------------------------

load diaxtal_comparator

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc place {device name x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

proc mcon {x y} {
    pad met1 $x $y 0.175 0.145
    pad mcon $x $y 0.085 0.085
}

proc via1 {x y} {
    pad met1 $x $y 0.16 0.16
    pad met2 $x $y 0.16 0.16
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad met2 $x $y 0.185 0.185
    pad met3 $x $y 0.25 0.25
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad met3 $x $y 0.3 0.3
    pad met4 $x $y 0.3 0.3
    pad via3 $x $y 0.16 0.16
}

proc hwire {layer x1 x2 y half} { rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}] }
proc vwire {layer x y1 y2 half} { rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}] }

# Channel buses are met1 tracks. A terminal reaches its bus on a met2 stub
# straight up or down, with a via at each end; the bus is drawn at the end
# over every stub that landed on it.
array set track {}
proc drop {net x y} {
    global bus_y track
    via1 $x $y
    vwire met2 $x $y $bus_y($net) 0.15
    via1 $x $bus_y($net)
    lappend track($net) $x
}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

# channel between the resistors and the NMOS row
array set bus_y {src_r -1.4 src_v -2.2 replica -3.0 valley_f -3.8 nbias -4.6 vss -5.4 valley -6.2}

# channel between the NMOS row and the PMOS copy
array set bus_y {vdd 12.35 out1 13.15 fold 13.95 pbias 14.75}

# NMOS rail on the ring bottoms, inverter PMOS rail on their ring tops
set y_vss_rail 0.0

# ----------------------------------------------------------------------------
# Input pair in isolated p-wells
# ----------------------------------------------------------------------------

# Each input device is split in halves, placed dummy, replica, valley,
# valley, replica, dummy across one deep n-well, so the pair shares one
# centroid. Every half and dummy sits alone in an isolated p-well of the same
# size with its own tap ring, which carries the half's source and body. The
# dummies give the outer halves a neighbouring well as the inner ones have,
# and keep the deep n-well's edge away from them.
set pair_x0    2.0
set pair_pitch 6.19
set pair_names {XMin_da XMin_ra XMin_va XMin_vb XMin_rb XMin_db}
set pair_nets  {d r v v r d}

foreach name $pair_names k {0 1 2 3 4 5} {
    set x [expr {$pair_x0 + $k * $pair_pitch}]
    set pair($name) $x
    place nfet_01v8 $name $x 0 w 10 l 1 nf 2 topc 0
}

# wells: holes in an n-well ring over the deep n-well
set hole_margin 0.4
set hole_y0 [expr {-0.085 - $hole_margin}]
set hole_y1 [expr {11.345 + $hole_margin}]
set hole_x0 [expr {$pair_x0 - 0.085 - $hole_margin}]
set hole_x1 [expr {$pair_x0 + 5 * $pair_pitch + 3.805 + $hole_margin}]
set dnw_x0 [expr {$hole_x0 - 1.03}]
set dnw_x1 [expr {$hole_x1 + 1.03}]
set dnw_y0 [expr {$hole_y0 - 1.03}]
set dnw_y1 [expr {$hole_y1 + 1.03}]
rect dnwell $dnw_x0 $dnw_y0 $dnw_x1 $dnw_y1
rect nwell [expr {$dnw_x0 - 0.4}] [expr {$dnw_y0 - 0.4}] [expr {$dnw_x1 + 0.4}] [expr {$dnw_y1 + 0.4}]
foreach name $pair_names {
    set x $pair($name)
    box [format %.3fum [expr {$x - 0.085 - $hole_margin}]] [format %.3fum $hole_y0] \
        [format %.3fum [expr {$x + 3.805 + $hole_margin}]] [format %.3fum $hole_y1]
    erase nwell
}

# n-well ring tap under the vdd bus
set y_tap $bus_y(vdd)
rect nsubdiff [expr {$dnw_x0 + 0.5}] [expr {$y_tap - 0.205}] [expr {$dnw_x1 - 0.5}] [expr {$y_tap + 0.205}]
rect nsubdiffcont [expr {$dnw_x0 + 0.7}] [expr {$y_tap - 0.085}] [expr {$dnw_x1 - 0.7}] [expr {$y_tap + 0.085}]
rect li [expr {$dnw_x0 + 0.6}] [expr {$y_tap - 0.085}] [expr {$dnw_x1 - 0.6}] [expr {$y_tap + 0.085}]
rect mcon [expr {$dnw_x0 + 0.8}] [expr {$y_tap - 0.085}] [expr {$dnw_x1 - 0.8}] [expr {$y_tap + 0.085}]

foreach name $pair_names side $pair_nets {
    set x $pair($name)

    # outer source strips onto the ring, which is the well tap
    rect li [expr {$x - 0.085}] 1.0 [expr {$x + 0.655}] 10.5
    rect li [expr {$x + 3.065}] 1.0 [expr {$x + 3.805}] 10.5
    mcon [expr {$x + 3.3}] 0.0

    # both finger gates, joined below the drain strip
    rect met1 [expr {$x + 0.735}] 0.395 [expr {$x + 2.985}] 0.625
    switch $side {
        r {
            drop src_r [expr {$x + 3.3}] 0.0
            drop replica [expr {$x + 1.2}] 0.51
            drop fold [expr {$x + 1.86}] 10.3
        }
        v {
            drop src_v [expr {$x + 3.3}] 0.0
            drop valley_f [expr {$x + 1.2}] 0.51
            drop vdd [expr {$x + 1.86}] 10.3
        }
        d {
            # gate, drain and sources onto the ring, the ring on vss
            rect met1 [expr {$x + 0.455}] 0.35 [expr {$x + 0.985}] 0.9
            rect met1 [expr {$x + 0.455}] 10.45 [expr {$x + 3.265}] 10.785
            drop vss [expr {$x + 3.3}] 0.0
        }
    }
}

# ----------------------------------------------------------------------------
# Tail and pull-down
# ----------------------------------------------------------------------------

# Guard rings of neighbouring devices stand 0.3 um apart, because Magic
# refuses ring contacts that abut across cells. Every source on vss is tied
# to its ring in li, and each ring sits on the vss rail.
set x_tail [expr {$dnw_x1 + 1.995}]
set x_row $x_tail
foreach name {XMt1 XMt2} {
    place nfet_01v8 $name $x_row 0 w 4 l 4 nf 1 topc 0
    rect li [expr {$x_row - 0.085}] 1.0 [expr {$x_row + 0.655}] 4.5
    mcon [expr {$x_row + 1.0}] $y_vss_rail
    drop nbias [expr {$x_row + 2.715}] 0.51
    drop src_v [expr {$x_row + 4.86}] 2.785
    set x_row [expr {$x_row + 5.9}]
}

set x_o $x_row
place nfet_01v8 XMo $x_o 0 w 1 l 16 nf 1 topc 0
rect li [expr {$x_o - 0.085}] 0.765 [expr {$x_o + 0.655}] 1.805
mcon [expr {$x_o + 1.0}] $y_vss_rail
drop nbias [expr {$x_o + 8.7}] 0.51
set x_out1 [expr {$x_o + 16.86}]
drop out1 $x_out1 1.4

# ----------------------------------------------------------------------------
# Output inverters
# ----------------------------------------------------------------------------

# NMOS on the vss rail, PMOS above it with the gate contacts facing. Each
# drain leaves sideways in met1 to a met2 riser clear of the gate column,
# which at L 0.15 leaves no room for a via beside it. The keeper (k) sits
# between the second and third stages: it shares their input line on
# above_b, and its riser joins the first stage's on trip above the row.
set y_p    2.72
set y_in   2.2
set y_trip 5.6
set x_inv [expr {$x_o + 17.9}]
set x_prev $x_out1
set x_inv_first $x_inv
foreach stage {1 2 k 3} length {0.5 0.15 4 0.15} {
    set x $x_inv
    set name [expr {$stage eq "k" ? "XMk" : "XMi$stage"}]
    place nfet_01v8 ${name}n $x 0 w 0.42 l $length nf 1 botc 0
    place pfet_01v8 ${name}p $x $y_p w 0.84 l $length nf 1 topc 0

    # sources onto the rings
    rect li [expr {$x - 0.085}] 0.455 [expr {$x + 0.655}] 0.915
    rect li [expr {$x - 0.085}] [expr {$y_p + 0.815}] [expr {$x + 0.655}] [expr {$y_p + 1.695}]
    mcon [expr {$x + 0.3}] $y_vss_rail
    mcon [expr {$x + 0.3}] [expr {$y_p + 2.15}]

    # gate column and input from the previous stage
    set xg [expr {$x + 0.715 + $length / 2.0}]
    rect met1 [expr {$xg - 0.145}] 1.055 [expr {$xg + 0.145}] [expr {$y_p + 0.63}]
    via1 $x_prev $y_in
    hwire met1 [expr {$x_prev - 0.16}] [expr {$xg + 0.145}] $y_in 0.145

    # drains out to the riser
    set xd [expr {$x + $length + 0.86}]
    set xr [expr {$x + $length + 1.85}]
    rect met1 [expr {$xd - 0.115}] 0.475 [expr {$xr + 0.16}] 0.895
    rect met1 [expr {$xd - 0.115}] [expr {$y_p + 0.835}] [expr {$xr + 0.16}] [expr {$y_p + 1.675}]
    via1 $xr 0.685
    via1 $xr [expr {$y_p + 1.255}]
    vwire met2 $xr 0.685 [expr {$y_p + 1.255}] 0.15

    set riser($stage) $xr
    if {$stage ne "k"} { set x_prev $xr }
    set x_inv [expr {$xr + 0.5}]
}

# keeper output back to trip
foreach stage {1 k} { vwire met2 $riser($stage) [expr {$y_p + 1.255}] $y_trip 0.15 }
hwire met2 [expr {$riser(1) - 0.15}] [expr {$riser(k) + 0.15}] $y_trip 0.15

# one n-well over the four PMOS, their ring tops on a vdd rail
set y_vdd_rail [expr {$y_p + 2.15}]
rect nwell [expr {$x_inv_first - 0.265}] [expr {$y_p - 0.265}] [expr {$x_prev + 0.3}] [expr {$y_p + 2.415}]
hwire met1 [expr {$x_inv_first - 0.1}] [expr {$x_prev + 1.2}] $y_vdd_rail 0.145
drop vdd [expr {$x_prev + 1.0}] $y_vdd_rail

# ----------------------------------------------------------------------------
# Hysteresis
# ----------------------------------------------------------------------------

# The hysteresis devices sit after the inverters, so above is wired only at
# the end of the row and never runs beside out1. Routed along the channel it
# took 2 fF from out1, which closed a loop through the three inverters and
# made above oscillate near 500 MHz at the trip.
set x_h [expr {$x_prev + 1.6}]
place nfet_01v8 XMh $x_h 0 w 0.42 l 4 nf 1 topc 0
rect li [expr {$x_h - 0.085}] 0.765 [expr {$x_h + 0.655}] 1.225
mcon [expr {$x_h + 1.0}] $y_vss_rail
drop nbias [expr {$x_h + 2.715}] 0.51

# switch from src_v to hys, gate on above
set x_hs [expr {$x_h + 5.9}]
place nfet_01v8 XMhs $x_hs 0 w 0.42 l 0.15 nf 1 botc 0
mcon [expr {$x_hs + 1.0}] $y_vss_rail
rect met1 [expr {$x_h + 4.745}] 0.785 [expr {$x_hs + 0.3}] 1.085
rect met1 $x_hs 0.6 [expr {$x_hs + 0.685}] 0.895
drop src_v [expr {$x_hs + 1.01}] 0.685

# above from the last riser over to the switch gate, labelled there
set y_above [expr {$y_p + 1.255}]
set x_above [expr {$x_hs + 0.79}]
hwire met2 [expr {$x_prev - 0.15}] [expr {$x_above + 0.15}] $y_above 0.15
vwire met2 $x_above 1.25 $y_above 0.15
via1 $x_above 1.25
box [format %.3fum [expr {$x_above - 0.1}]] [format %.3fum [expr {$y_above - 0.1}]] \
    [format %.3fum [expr {$x_above + 0.1}]] [format %.3fum [expr {$y_above + 0.1}]]
label above c met2
set x_row_end [expr {$x_hs + 2.0}]

# vss rail along the ring bottoms, down to the channel at its left end
hwire met1 [expr {$x_tail - 0.6}] $x_row_end $y_vss_rail 0.145
drop vss [expr {$x_tail - 0.4}] $y_vss_rail

# ----------------------------------------------------------------------------
# Fold copy
# ----------------------------------------------------------------------------

# Four strings of four W 8 L 2 units in a 4 x 4 array between dummy columns.
# Row r holds stage r of every string, and each string has one unit in every
# column (a Latin square), so all four strings share one centroid and every
# row and column edge alike.
set pitch_x 2.9
set pitch_y 8.9
set array_x 0.0
set array_y 18.5
set plan {
    {D a b c d D}
    {D c d a b D}
    {D d c b a D}
    {D b a d c D}
}
array set slot {pbias -4.14 vdd -3.4 a,prev -2.85 b,prev -2.3 c,prev -1.75 d,prev -1.2
                a,next -0.65 b,next -0.1 c,next 0.45 d,next 1.0 fold -0.65}

set bare {nf 1 full_metal 0 viasrc 0 viadrn 0 viagate 0}
set columns [llength [lindex $plan 0]]
set array_right [expr {$array_x + ($columns - 1) * $pitch_x + 2.94}]

# met2 buses right of the array, left edges
set bus_names {vdd pbias fold}
foreach stage {1 2 3} {
    foreach string {a b c d} { lappend bus_names f$string$stage }
}
set k 0
foreach net $bus_names {
    set column($net) [expr {$array_right + 0.9 + $k * 0.8}]
    incr k
}
set array_top [expr {$array_y + [llength $plan] * $pitch_y}]

set row 0
foreach line $plan {
    set yc [expr {$array_y + $row * $pitch_y + 4.32}]
    array unset start
    set col 0
    foreach unit $line {
        set x [expr {$array_x + $col * $pitch_x}]
        set xc [expr {$x + 1.47}]
        place pfet_01v8 XMu_${row}_$col $x [expr {$array_y + $row * $pitch_y}] \
            w 8 l 2 guard 0 topc 0 botc 1 {*}$bare
        set source [expr {$xc - 1.145}]
        set drain  [expr {$xc + 1.145}]
        if {$unit eq "D"} {
            # dummy, every terminal on vdd
            rect li [expr {$xc - 1.23}] [expr {$yc - 4.225}] [expr {$xc + 1.23}] [expr {$yc + 4.2}]
            set contacts [list vdd $source $slot(vdd)]
        } else {
            set stage [expr {$row + 1}]
            set from [expr {$row == 0 ? "vdd" : "f$unit$row"}]
            set to   [expr {$row == 3 ? "fold" : "f$unit$stage"}]
            set from_slot [expr {$row == 0 ? $slot(vdd) : $slot($unit,prev)}]
            set to_slot   [expr {$row == 3 ? $slot(fold) : $slot($unit,next)}]
            set contacts [list $from $source $from_slot $to $drain $to_slot pbias $xc $slot(pbias)]
        }
        foreach {net xcut offset} $contacts {
            pad mcon $xcut [expr {$yc + $offset}] 0.085 0.085
            if {![info exists start($net)]} {
                set start($net) $xcut
                set level($net) [expr {$yc + $offset}]
            }
        }
        incr col
    }
    foreach net [array names start] {
        hwire met1 [expr {$start($net) - 0.2}] [expr {$column($net) + 0.4}] $level($net) 0.145
        pad via1 [expr {$column($net) + 0.2}] $level($net) 0.13 0.13
    }
    incr row
}

# n-well with a tap ring, each unit within reach of a tap
set tap_left  [expr {$array_x - 0.545}]
set tap_right [expr {$array_right + 0.365}]
rect nwell [expr {$array_x - 0.95}] [expr {$array_y - 1.1}] [expr {$tap_right + 0.405}] [expr {$array_top + 0.6}]
foreach y [list [expr {$array_y - 0.695}] [expr {$array_top + 0.205}]] {
    rect nsubdiff [expr {$tap_left - 0.205}] [expr {$y - 0.205}] [expr {$tap_right + 0.205}] [expr {$y + 0.205}]
    rect nsubdiffcont [expr {$array_x + 0.42}] [expr {$y - 0.085}] [expr {$array_right - 0.42}] [expr {$y + 0.085}]
    rect li [expr {$tap_left - 0.085}] [expr {$y - 0.085}] [expr {$tap_right + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$array_x + 0.5}] [expr {$y - 0.085}] [expr {$array_right - 0.5}] [expr {$y + 0.085}]
    hwire met1 [expr {$array_x + 0.3}] [expr {$column(vdd) + 0.4}] $y 0.145
    pad via1 [expr {$column(vdd) + 0.2}] $y 0.13 0.13
}
foreach x [list $tap_left $tap_right] {
    rect nsubdiff [expr {$x - 0.205}] [expr {$array_y - 0.9}] [expr {$x + 0.205}] [expr {$array_top + 0.41}]
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$array_y - 0.3}] [expr {$x + 0.085}] [expr {$array_top - 0.3}]
    rect li [expr {$x - 0.085}] [expr {$array_y - 0.78}] [expr {$x + 0.085}] [expr {$array_top + 0.29}]
}

# buses, the three shared ones down to the channel
foreach net $bus_names {
    set bottom [expr {$array_y - 0.9}]
    if {[info exists bus_y($net)]} {
        set bottom [expr {$bus_y($net) - 0.2}]
        via1 [expr {$column($net) + 0.2}] $bus_y($net)
        lappend track($net) [expr {$column($net) + 0.2}]
    }
    rect met2 $column($net) $bottom [expr {$column($net) + 0.4}] [expr {$array_top + 0.6}]
}

# ----------------------------------------------------------------------------
# Cascode
# ----------------------------------------------------------------------------

# own n-well on fold, gate contact below
set x_c [expr {$column(fd3) + 2.0}]
place pfet_01v8 XMc $x_c $array_y w 8 l 0.25 nf 1 topc 0
rect li [expr {$x_c - 0.085}] [expr {$array_y + 1.2}] [expr {$x_c + 0.655}] [expr {$array_y + 8.5}]
mcon [expr {$x_c + 0.3}] $array_y
drop fold [expr {$x_c + 0.3}] $array_y
drop pbias [expr {$x_c + 0.84}] [expr {$array_y + 0.515}]
via1 [expr {$x_c + 1.11}] [expr {$array_y + 8.5}]
hwire met2 [expr {$x_c + 1.11}] [expr {$x_c + 2.4}] [expr {$array_y + 8.5}] 0.15
vwire met2 [expr {$x_c + 2.4}] [expr {$array_y + 8.5}] $bus_y(out1) 0.15
via1 [expr {$x_c + 2.4}] $bus_y(out1)
lappend track(out1) [expr {$x_c + 2.4}]

# ----------------------------------------------------------------------------
# Resistors and filter capacitor
# ----------------------------------------------------------------------------

# Magic extracts a snake 0.5 to 1.4 um short of its fingers' sum, depending
# on how the bends fall on the grid, so the fingers are drawn long: 22 of
# 10.06 um extract as 219.9 um for XRoff, 28 of 19.31 um as 540.0 um for
# XRin. Both ends of an even snake sit at its bottom and rise to the channel
# over its body.
set x_roff 1.5
set y_roff -18.215
place res_high_po_0p35 XRoff $x_roff $y_roff l 10.06 nx 22 snake 1
drop src_r [expr {$x_roff + 0.74}] [expr {$y_roff + 1.2}]
drop src_v [expr {$x_roff + 18.17}] [expr {$y_roff + 1.2}]
foreach x [list [expr {$x_roff + 0.74}] [expr {$x_roff + 18.17}]] {
    mcon $x [expr {$y_roff + 1.2}]
}
mcon [expr {$x_roff + 9.45}] [expr {$y_roff + 11.13}]
drop vss [expr {$x_roff + 9.45}] [expr {$y_roff + 11.13}]

set x_rin 22.0
set y_rin -27.505
place res_high_po_0p35 XRin $x_rin $y_rin l 19.31 nx 28 snake 1
set x_rin_end [expr {$x_rin + 0.565 + 27 * 0.83 + 0.175}]
foreach x [list [expr {$x_rin + 0.74}] $x_rin_end] {
    mcon $x [expr {$y_rin + 1.2}]
}
drop valley [expr {$x_rin + 0.74}] [expr {$y_rin + 1.2}]
drop valley_f $x_rin_end [expr {$y_rin + 1.2}]
mcon [expr {$x_rin + 12.0}] [expr {$y_rin + 20.42}]
drop vss [expr {$x_rin + 12.0}] [expr {$y_rin + 20.42}]

# 22 x 22 um MIM; top plate up on met4 to valley_f, bottom plate to vss
set x_cap 47.0
set y_cap -29.4
place cap_mim_m3_1 XCin $x_cap $y_cap w 22 l 22
set y_cap_top [expr {$y_cap + 22.4}]
set x_top [expr {$x_cap + 5.0}]
rect met4 [expr {$x_top - 0.3}] [expr {$y_cap_top - 1.0}] [expr {$x_top + 0.3}] -4.7
via3 $x_top -5.0
via2 $x_top -5.0
vwire met2 $x_top -5.0 $bus_y(valley_f) 0.15
via1 $x_top $bus_y(valley_f)
lappend track(valley_f) $x_top
set x_bottom [expr {$x_cap + 1.5}]
rect met3 [expr {$x_bottom - 0.5}] [expr {$y_cap_top - 0.5}] [expr {$x_bottom + 0.5}] [expr {$bus_y(vss) + 0.25}]
via2 $x_bottom $bus_y(vss)
via1 $x_bottom $bus_y(vss)
lappend track(vss) $x_bottom

# ----------------------------------------------------------------------------
# Channel buses and ports
# ----------------------------------------------------------------------------

set ports {replica nbias vss valley vdd pbias}
foreach net [array names bus_y] {
    set xs $track($net)
    if {$net in $ports} { lappend xs 0.0 }
    set x1 [expr {min(0.0, [tcl::mathfunc::min {*}$xs]) - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net ni $ports} { set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] }
    hwire met1 $x1 $x2 $bus_y($net) 0.15
}

foreach net $ports {
    box 0.0um [format %.3fum [expr {$bus_y($net) - 0.1}]] 0.2um [format %.3fum [expr {$bus_y($net) + 0.1}]]
    label $net c met1
}

select top cell
save diaxtal_comparator
gds write diaxtal_comparator.gds
quit -noprompt
