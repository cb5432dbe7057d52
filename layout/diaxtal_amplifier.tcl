# ----------------------------------------------------------------------------
# diaxtal_amplifier.tcl    current-starved inverter, XT to XTB
# ----------------------------------------------------------------------------

load diaxtal_amplifier

# Wiring follows the finger width, so a change of size keeps it connected
set nmos_w 10
set pmos_w 20
set pmos_count 8
set pmos_pitch 1.5
set pmos_x0 8.0
set pmos_right [expr {$pmos_x0 + ($pmos_count - 1) * $pmos_pitch + 0.91}]
set gate_bar [expr {max($nmos_w, $pmos_w) + 0.9}]
set nmos_top [expr {0.13 + $nmos_w}]
set via_y    [expr {0.13 + $nmos_w / 2.0}]

proc strap {x0 y0 x1 y1 layer} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Magic draws a via as its metal overlap, 0.26 um at least, and cuts it
proc via1_at {x y} {
    strap [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] via1
    foreach layer {met1 met2} {
        strap [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}] $layer
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# NMOS gain device, four fingers, gate contacts on top only
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mn w $nmos_w l 1 nf 4 guard 0 botc 0

# PMOS row in one well on idac, single fingers so every gate contact is on top
for {set i 0} {$i < $pmos_count} {incr i} {
    set x [expr {$pmos_x0 + $i * $pmos_pitch}]
    box ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp[expr {$i + 1}] w $pmos_w l 0.15 nf 1 guard 0 botc 0
}
strap [expr {$pmos_x0 - 0.5}] -1.6 [expr {$pmos_right + 0.8}] [expr {max($nmos_w, $pmos_w) + 2.7}] nwell

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

# a 0.6 um tap strip with its bottom edge at y0
proc tap_strip {x0 x1 y0 diff contact} {
    strap $x0 $y0 $x1 [expr {$y0 + 0.6}] $diff
    strap [expr {$x0 + 0.12}] [expr {$y0 + 0.215}] [expr {$x1 - 0.12}] [expr {$y0 + 0.385}] $contact
    strap [expr {$x0 + 0.04}] [expr {$y0 + 0.215}] [expr {$x1 - 0.04}] [expr {$y0 + 0.385}] li
    strap [expr {$x0 + 0.2}]  [expr {$y0 + 0.215}] [expr {$x1 - 0.2}]  [expr {$y0 + 0.385}] mcon
    strap [expr {$x0 + 0.14}] [expr {$y0 + 0.185}] [expr {$x1 - 0.14}] [expr {$y0 + 0.415}] met1
}
# p-tap ring around the NMOS on vss
# XTB swings below vss at the bottom of each cycle, so the drains inject
# electrons. The ring collects them before they reach the PMOS well. Its top
# edge carries no met1 where the xt riser crosses it.
set ring_left   -1.2
set ring_right  6.65
set ring_bottom -1.1
set ring_top    [expr {$nmos_top + 1.07}]
tap_strip $ring_left $ring_right $ring_bottom psd psc
foreach x [list $ring_left [expr {$ring_right - 0.6}]] {
    strap $x $ring_bottom [expr {$x + 0.6}] [expr {$ring_top + 0.6}] psd
    strap [expr {$x + 0.215}] [expr {$ring_bottom + 0.7}] [expr {$x + 0.385}] [expr {$ring_top - 0.1}] psc
    strap [expr {$x + 0.215}] [expr {$ring_bottom + 0.04}] [expr {$x + 0.385}] [expr {$ring_top + 0.56}] li
    strap [expr {$x + 0.215}] [expr {$ring_bottom + 0.75}] [expr {$x + 0.385}] [expr {$ring_top - 0.15}] mcon
    strap [expr {$x + 0.185}] [expr {$ring_bottom + 0.14}] [expr {$x + 0.415}] [expr {$ring_top + 0.46}] met1
}
strap $ring_left $ring_top $ring_right [expr {$ring_top + 0.6}] psd
strap [expr {$ring_left + 0.12}] [expr {$ring_top + 0.215}] [expr {$ring_right - 0.12}] [expr {$ring_top + 0.385}] psc
strap [expr {$ring_left + 0.04}] [expr {$ring_top + 0.215}] [expr {$ring_right - 0.04}] [expr {$ring_top + 0.385}] li

# The well gets a tap above the row as well as below it, because no p-diff
# may lie more than 15 um from an n-tap. A strap past the row's end joins
# the two on idac.
set top_tap [expr {$gate_bar + 0.7}]
tap_strip $pmos_x0 $pmos_right -1.1 nsd nsc
tap_strip $pmos_x0 $pmos_right $top_tap nsd nsc
strap [expr {$pmos_right + 0.2}] -0.915 [expr {$pmos_right + 0.6}] [expr {$top_tap + 0.415}] met1
foreach y [list -0.915 [expr {$top_tap + 0.185}]] {
    strap [expr {$pmos_right - 0.2}] $y [expr {$pmos_right + 0.6}] [expr {$y + 0.23}] met1
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

foreach k {0 2 4} {
    set x [expr {0.03 + 1.29 * $k}]
    strap $x -0.8 [expr {$x + 0.23}] 0.13 met1
}
for {set i 0} {$i < $pmos_count} {incr i} {
    set x [expr {$pmos_x0 + $i * $pmos_pitch + 0.21}]
    strap $x -0.8 [expr {$x + 0.23}] 0.31 met1
}

# ----------------------------------------------------------------------------
# Drains on xtb
# ----------------------------------------------------------------------------

set drains [list [expr {0.03 + 1.29}] [expr {0.03 + 3 * 1.29}]]
for {set i 0} {$i < $pmos_count} {incr i} {
    lappend drains [expr {$pmos_x0 + $i * $pmos_pitch + 0.65}]
}
foreach x $drains {
    via1_at [expr {$x + 0.115}] $via_y
}
strap 1.215 [expr {$via_y - 0.16}] [expr {[lindex $drains end] + 0.245}] [expr {$via_y + 0.16}] met2

# ----------------------------------------------------------------------------
# Gates on xt
# ----------------------------------------------------------------------------

strap 0.31 [expr {$nmos_top + 0.16}] 5.14 [expr {$nmos_top + 0.39}] met1
strap 4.5 [expr {$nmos_top + 0.16}] 4.8 [expr {$gate_bar + 0.3}] met1
for {set i 0} {$i < $pmos_count} {incr i} {
    set x [expr {$pmos_x0 + $i * $pmos_pitch + 0.40}]
    strap $x [expr {$pmos_w + 0.5}] [expr {$x + 0.29}] [expr {$gate_bar + 0.3}] met1
}
strap 4.5 $gate_bar [expr {$pmos_right - 0.22}] [expr {$gate_bar + 0.3}] met1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

box 6.0um ${gate_bar}um 6.5um [expr {$gate_bar + 0.3}]um
label xt c met1
box 6.0um [expr {$via_y - 0.16}]um 6.5um [expr {$via_y + 0.16}]um
label xtb c met2
box 9.0um -0.915um 9.5um -0.685um
label idac c met1
box 2.0um -0.915um 2.5um -0.685um
label vss c met1
set x [expr {$pmos_right + 1.5}]
strap $x -0.915 [expr {$x + 0.5}] -0.4 met1
box ${x}um -0.915um [expr {$x + 0.5}]um -0.4um
label vdd c met1

select top cell
drc check
drc catchup
puts "drc: [drc list count total]"
puts [drc listall why]
save diaxtal_amplifier
gds write diaxtal_amplifier.gds
quit -noprompt
