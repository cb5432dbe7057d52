# ----------------------------------------------------------------------------
# diaxtal_detector.tcl    valley and replica followers, drawn
# ----------------------------------------------------------------------------

load diaxtal_detector

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a generated device with its lower-left corner at x y, return its centre
proc place {name device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    return [list [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}] \
                 [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]]
}

proc mcon {x y} {
    rect met1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect met1 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect met2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect met2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect met4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# vertical met1 stub, 0.2 um wide
proc vstub {x y1 y2} {
    rect met1 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# horizontal met2 bus, 0.44 um wide
proc bus {y x1 x2} {
    rect met2 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

set cap_pitch  31.86
set cap_bottom 36.6
set row_y      23.2
set well_pitch 4.55

# buses below the row
set y_vss   14.0
set y_pbias 15.0
set y_vdd   16.0

# buses above the row
set y_xt      30.6
set y_xt_lp   31.6
set y_valley  32.6
set y_replica 33.6

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Valley and replica hold capacitors sit at the two ends, each with the
# filter capacitor on one side, in the same orientation.
foreach name {XCv XCf XCr} k {0 1 2} {
    set cap($name) [place $name sky130_fd_pr__cap_mim_m3_1 [expr {$k * $cap_pitch}] $cap_bottom w 28 l 28]
}

# ----------------------------------------------------------------------------
# Mean filter resistors
# ----------------------------------------------------------------------------

# Magic extracts each snake of 34 fingers of 10 um as 340.13 um, against
# 340 um in the schematic. Each resistor is turned over so that both ends
# face the row, and centred under its capacitor.
foreach name {XRf1 XRf2 XRf3} k {0 1 2} {
    place $name sky130_fd_pr__res_high_po_0p35 [expr {$k * $cap_pitch}] 1.0 l 10 nx 34 snake 1
    select cell $name
    upsidedown
    set b [box values]
    set dx [expr {[lindex $cap([lindex {XCv XCf XCr} $k]) 0] - ([lindex $b 0] + [lindex $b 2]) * 0.0025}]
    move e ${dx}um
    set b [box values]
    set res($name) [list [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}] \
                         [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}] \
                         [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]]
}

# end contacts sit 1.125 um below the top of the turned cell, 13.695 um either
# side of its centre
foreach name {XRf1 XRf2 XRf3} {
    lassign $res($name) cx cy h
    set y_end [expr {$cy + $h / 2 - 1.125}]
    set end($name,left)  [list [expr {$cx - 13.695}] $y_end]
    set end($name,right) [list [expr {$cx + 13.695}] $y_end]
}

# ----------------------------------------------------------------------------
# Follower row
# ----------------------------------------------------------------------------

# Halves in their own wells, A B B A between dummies, centred under the
# filter capacitor. The terminal offsets used below are those of the
# generated cells, taken from their centres.
set row_names {XMdl XMva XMra XMrb XMvb XMdr}
set x0 [expr {[lindex $cap(XCf) 0] - 2.5 * $well_pitch}]
foreach name $row_names k {0 1 2 3 4 5} {
    set cx [expr {$x0 + $k * $well_pitch}]
    set mos($name) [place $name sky130_fd_pr__pfet_01v8 [expr {$cx - 1.31}] [expr {$row_y - 5.655}] \
        w 10 l 0.45 nf 2 botc 0]
}

# pull-ups side by side, gates contacted below
set x_pv [expr {$x0 + 5 * $well_pitch + 1.575 + 1.4 + 2.98}]
set x_pr [expr {$x_pv + 5.96 + 1.4}]
foreach name {XMvsrc XMrsrc} cx [list $x_pv $x_pr] {
    set mos($name) [place $name sky130_fd_pr__pfet_01v8 [expr {$cx - 2.715}] [expr {$row_y - 6.155}] \
        w 11 l 4 nf 1 topc 0]
}

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

set x_right [expr {3 * $cap_pitch - 2.0}]
bus $y_vss     -1.4 [expr {$x_right + 1.4}]
bus $y_pbias    0.0 [expr {$x_pr + 0.3}]
bus $y_vdd      0.0 [expr {$x_pr + 0.3}]
bus $y_xt       0.0 [expr {[lindex $mos(XMvb) 0] + 0.3}]
bus $y_xt_lp   [expr {[lindex $mos(XMra) 0] - 0.3}] [expr {[lindex $end(XRf3,right) 0] + 0.3}]
bus $y_valley   0.0 [expr {$x_pv + 2.45}]
bus $y_replica  0.0 [expr {[lindex $cap(XCr) 0] + 0.3}]

# ----------------------------------------------------------------------------
# Followers
# ----------------------------------------------------------------------------

foreach name {XMva XMvb XMra XMrb} {
    lassign $mos($name) cx cy
    if {[string match XMv* $name]} {
        set y_gate $y_xt
        set y_source $y_valley
    } else {
        set y_gate $y_xt_lp
        set y_source $y_replica
    }

    # both finger gates to the bus above
    rect met1 [expr {$cx - 0.575}] [expr {$cy + 5.025}] [expr {$cx + 0.575}] [expr {$cy + 5.255}]
    vstub $cx [expr {$cy + 5.1}] $y_gate
    via1 $cx $y_gate

    # outer source strips tied to the well ring
    rect li [expr {$cx - 1.395}] [expr {$cy - 0.3}] [expr {$cx - 0.655}] [expr {$cy + 0.3}]
    rect li [expr {$cx + 0.655}] [expr {$cy - 0.3}] [expr {$cx + 1.395}] [expr {$cy + 0.3}]
    mcon [expr {$cx - 1.05}] [expr {$cy + 5.655}]
    vstub [expr {$cx - 1.05}] [expr {$cy + 5.655}] $y_source
    via1 [expr {$cx - 1.05}] $y_source

    # middle drain strip down to vss
    vstub $cx [expr {$cy - 5.1}] $y_vss
    via1 $cx $y_vss
}

# dummies: every terminal and the well on vdd
foreach name {XMdl XMdr} {
    lassign $mos($name) cx cy
    rect met1 [expr {$cx - 1.395}] [expr {$cy - 5.74}] [expr {$cx + 1.395}] [expr {$cy + 5.74}]
    mcon $cx [expr {$cy + 5.655}]
    mcon $cx [expr {$cy - 5.655}]
    vstub $cx [expr {$cy - 5.7}] $y_vdd
    via1 $cx $y_vdd
}

# ----------------------------------------------------------------------------
# Pull-ups
# ----------------------------------------------------------------------------

foreach name {XMvsrc XMrsrc} y_drain [list $y_valley $y_replica] {
    lassign $mos($name) cx cy

    # left strip is the source, tied to the well ring and down to vdd
    rect li [expr {$cx - 2.8}] [expr {$cy - 0.3}] [expr {$cx - 2.06}] [expr {$cy + 0.3}]
    mcon [expr {$cx - 2.3}] [expr {$cy - 6.155}]
    vstub [expr {$cx - 2.3}] [expr {$cy - 6.155}] $y_vdd
    via1 [expr {$cx - 2.3}] $y_vdd

    # gate down to pbias
    vstub $cx [expr {$cy - 5.6}] $y_pbias
    via1 $cx $y_pbias

    # right strip is the drain, up to its follower's bus
    rect met1 [expr {$cx + 2.03}] [expr {$cy + 5.0}] [expr {$cx + 2.26}] [expr {$cy + 6.4}]
    vstub [expr {$cx + 2.145}] [expr {$cy + 6.3}] $y_drain
    via1 [expr {$cx + 2.145}] $y_drain
}

# ----------------------------------------------------------------------------
# Resistor ends
# ----------------------------------------------------------------------------

foreach name {XRf1 XRf2 XRf3} {
    lassign $res($name) cx cy h
    foreach side {left right} {
        mcon {*}$end($name,$side)
    }

    # guard ring to vss
    set y_ring [expr {$cy + $h / 2 - 0.21}]
    mcon $cx $y_ring
    vstub $cx $y_ring $y_vss
    via1 $cx $y_vss
}

set y_jump 12.65
foreach {a b} {XRf1 XRf2 XRf2 XRf3} {
    lassign $end($a,right) xa ya
    lassign $end($b,left) xb yb
    vstub $xa $ya $y_jump
    vstub $xb $yb $y_jump
    rect met1 [expr {$xa - 0.1}] [expr {$y_jump - 0.15}] [expr {$xb + 0.1}] [expr {$y_jump + 0.15}]
}

# xt into the first resistor, the last resistor into xt_lp
lassign $end(XRf1,left) x y
vstub $x $y $y_xt
via1 $x $y_xt
lassign $end(XRf3,right) x y
vstub $x $y $y_xt_lp
via1 $x $y_xt_lp

# ----------------------------------------------------------------------------
# Capacitor plates
# ----------------------------------------------------------------------------

# bottom plates joined below the capacitors and taken down both sides to vss
rect met3 -1.4 [expr {$cap_bottom - 1.0}] [expr {$x_right + 1.4}] $cap_bottom
rect met3 -1.4 [expr {$y_vss - 0.3}] -0.6 $cap_bottom
rect met3 $x_right [expr {$y_vss - 0.3}] [expr {$x_right + 1.4}] $cap_bottom
via2 -1.0 $y_vss
via2 [expr {$x_right + 0.7}] $y_vss

# top plates from their buses through via2 and via3 beside it
foreach name {XCv XCf XCr} y [list $y_valley $y_xt_lp $y_replica] {
    set x [lindex $cap($name) 0]
    via2 $x $y
    rect met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 1.2}] [expr {$y + 0.3}]
    via3 [expr {$x + 0.9}] $y
    rect met4 [expr {$x + 0.6}] [expr {$y - 0.3}] [expr {$x + 1.2}] [expr {$cap_bottom + 0.8}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach port {xt valley replica pbias vdd vss} y [list $y_xt $y_valley $y_replica $y_pbias $y_vdd $y_vss] {
    box 0.0um [expr {$y - 0.2}]um 0.4um [expr {$y + 0.2}]um
    label $port c met2
}

# nbias is not used inside, but the port is kept for the common bias bundle
rect met2 0.0 17.4 0.44 18.2
box 0.0um 17.6um 0.4um 18.0um
label nbias c met2

save diaxtal_detector
gds write diaxtal_detector.gds
quit -noprompt
