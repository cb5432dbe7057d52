# ----------------------------------------------------------------------------
# diaxtal_squarer.tcl    squarer layout from the kit's generators
# ----------------------------------------------------------------------------

load diaxtal_squarer

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
}

# Pads are sized for the minimum metal areas, so a lone stack passes too.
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
    pad met3 $x $y 0.25 0.25
    pad met4 $x $y 0.25 0.25
    pad via3 $x $y 0.16 0.16
}

proc hwire {layer x1 x2 y half} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2 half} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set nmos  sky130_fd_pr__nfet_01v8
set pmos  sky130_fd_pr__pfet_01v8
set res   sky130_fd_pr__res_high_po_0p35
set mim   sky130_fd_pr__cap_mim_m3_1

# Guard rings of neighbouring devices stand 0.3 um apart, because Magic
# refuses ring contacts that abut across cells. Rails and li ties join them.
set sink_x {0 10.19 20.38}
foreach name {XMs1 XRs XMs2} x $sink_x {
    place $nmos $name $x 0 w 8 l 4 nf 2
}

# gain devices, replica between the two halves of the main device
set gain_x {6.2 9.1 12.0 14.9 17.8}
foreach name {XDn1 XMna XRn XMnb XDn2} x $gain_x {
    place $nmos $name $x 12 w 2 l 1 nf 1
}

# loads, replica pair in the middle of the row
set load_x {}
foreach name {XDp1 XMp1 XMp2 XRp1 XRp2 XMp3 XMp4 XDp2} k {0 1 2 3 4 5 6 7} {
    set x [expr {33.5 + 3.9 * $k}]
    lappend load_x $x
    place $pmos $name $x 0 w 8 l 2 nf 1
}

# resistors
# The filter snakes are drawn with longer fingers than the schematic needs,
# because Magic extracts them short: XRfn, 12 fingers of 45.23 um, as
# 540.03 um and XRfp, 6 fingers of 36.33 um, as 214.47 um. XRb, 60 fingers
# of 45 um, extracts as 2703.5 um, 0.13 % over its 2700 um.
place $res XRfn 0     18 l 45.23  nx 12 snake 1
place $res XRb  11.08 18 l 45     nx 60 snake 1
place $res XRfp 62.0  18 l 36.33  nx 6  snake 1

# capacitors over the bias resistor
place $mim XCc  13.5 21.5 w 22.4 l 22.4
place $mim XCfn 13 46 w 15.8 l 15.8
place $mim XCfp 44 46 w 15.8 l 15.8

# ----------------------------------------------------------------------------
# Dummies, sources and guard rings
# ----------------------------------------------------------------------------

# dummies shorted to their ring in li
foreach x [list [lindex $gain_x 0] [lindex $gain_x 4]] {
    rect li [expr {$x - 0.085}] 11.915 [expr {$x + 2.515}] 15.655
}
foreach x [list [lindex $load_x 0] [lindex $load_x 7]] {
    rect li [expr {$x - 0.085}] -0.085 [expr {$x + 3.515}] 9.745
}

# sink and load sources to their rings
foreach x $sink_x {
    rect li [expr {$x - 0.085}] 1.0 [expr {$x + 0.655}] 8.5
    rect li [expr {$x + 9.065}] 1.0 [expr {$x + 9.805}] 8.5
}
foreach x [lrange $load_x 1 6] {
    rect li [expr {$x - 0.085}] 1.0 [expr {$x + 0.655}] 8.6
}

# ring ties
rect li 6.115 15.485 20.515 15.655
rect li -0.085 9.5 0.085 18.0
rect li 6.3 15.5 6.6 18.0
rect li 10.6 17.915 11.1 18.085
rect li 61.5 17.915 62.0 18.085

# vss and vdd rails on the bottom ring edges
rect met1 -0.085 -0.145 30.185 0.145
rect mcon 0.2 -0.085 29.9 0.085
rect met1 33.415 -0.145 64.315 0.145
rect mcon 33.7 -0.085 64.0 0.085

# ----------------------------------------------------------------------------
# Gain row
# ----------------------------------------------------------------------------

# sn: main sources to both main sinks
hwire met2 4.86 25.24 13.0 0.15
via1 9.67 13.0
via1 15.47 13.0
foreach x {4.86 25.24} {
    via2 $x 13.0
    vwire met3 $x 5.0 13.0 0.2
    via2 $x 5.0
    via1 $x 5.0
}

# rsn: replica source to its sink
hwire met2 12.57 15.05 13.55 0.15
via1 12.57 13.55
via2 15.05 13.55
vwire met3 15.05 5.0 13.55 0.2
via2 15.05 5.0
via1 15.05 5.0

# trip: replica drain to its loads and the bias resistor
# The track rises on met3 straight from the replica drain and runs on met2
# 2.4 um clear of the stage track, because the trip level is a reference
# that the stage's full-swing edges must not kick.
via1 13.86 14.1
via2 13.86 14.1
vwire met3 13.86 14.1 17.0 0.2
via2 13.86 17.0
hwire met2 13.86 60.79 17.0 0.15
via2 60.79 17.0
vwire met3 60.79 6.0 19.645 0.2
via2 60.79 6.0
hwire met2 48.06 60.79 6.0 0.15
via1 48.06 6.0
via1 51.96 6.0
mcon 60.79 19.645
via1 60.79 19.645
via2 60.79 19.645

# stage: main drains to their loads
hwire met2 10.96 16.76 14.6 0.15
via1 10.96 14.6
via1 16.76 14.6
via2 16.76 14.6
hwire met3 16.76 42.2 14.6 0.2
vwire met3 42.0 3.0 14.8 0.2
via2 42.0 3.0
hwire met2 40.26 59.76 3.0 0.15
foreach x {40.26 44.16 55.86 59.76} {
    via1 $x 3.0
}

# in: main gates to the bias resistor and the coupling capacitor
# The via up to met3 sits above the gate strips, clear of the out track.
hwire met2 10.315 16.115 15.06 0.15
via1 10.315 15.06
via1 16.115 15.06
vwire met2 11.82 15.06 15.65 0.15
via2 11.82 15.65
vwire met3 11.82 15.65 22.15 0.2
mcon 11.82 19.645
via1 11.82 19.645
via2 11.82 19.645
via3 11.82 21.9
rect met4 11.57 21.65 14.2 22.9

# gate: replica gate to the left edge
via1 13.215 12.51
hwire met2 -0.3 13.215 12.51 0.15

# ----------------------------------------------------------------------------
# Bias filters
# ----------------------------------------------------------------------------

# nm: sink gates to the nbias filter
rect met1 0.735 8.945 29.365 9.175
via1 9.87 9.06
via2 9.87 9.06
vwire met3 9.87 9.06 21.25 0.2
mcon 9.87 19.645
via1 9.87 19.645
via2 9.87 19.645
via3 9.87 21.0
rect met4 9.37 20.75 10.37 51.0
rect met4 9.37 50.0 13.8 51.0

# nbias: filter input to the left edge
mcon 0.74 19.645
via1 0.74 19.645
hwire met2 -0.3 0.9 19.645 0.15

# pm: main load gates to the pbias filter
hwire met2 39.115 62.74 9.15 0.15
foreach x {39.115 43.015 54.715 58.615} {
    via1 $x 9.15
}
vwire met2 62.74 9.0 19.645 0.15
mcon 62.74 19.645
via1 62.74 19.645
via2 62.74 17.0
hwire met3 62.74 63.6 17.0 0.25
via3 63.6 17.0
rect met4 63.1 16.75 64.1 45.5
rect met4 54.5 44.5 64.1 45.5
rect met4 54.5 44.5 55.5 46.8

# pbias: replica load gates to the filter input
rect met1 45.935 0.395 51.795 0.625
via1 46.915 0.51
hwire met2 46.915 66.89 0.51 0.15
vwire met2 66.89 0.36 19.645 0.15
mcon 66.89 19.645
via1 66.89 19.645

# ----------------------------------------------------------------------------
# Capacitor plates
# ----------------------------------------------------------------------------

# xt: coupling capacitor bottom plate
rect met3 36.0 43.5 37.0 45.3

# vss: nm filter bottom plate to the resistor ring
rect met3 20.0 62.0 21.0 64.4
mcon 20.5 64.13
via1 20.5 64.13
via2 20.5 64.13

# vdd: pm filter bottom plate to the load ring
rect met4 61.16 62.0 61.64 64.5
rect met4 61.16 63.5 66.0 64.5
rect met4 65.0 4.5 66.0 64.5
rect met4 63.98 4.5 66.0 5.5
mcon 64.23 5.0
via1 64.23 5.0
via2 64.23 5.0
via3 64.23 5.0

# ----------------------------------------------------------------------------
# Output inverter
# ----------------------------------------------------------------------------

# Placed past the loads, so the stage output reaches its gates on met3 over
# the pbias track. Gate contacts face each other between the two devices.
place $nmos XMon 69.0 1.0 w 1.68 l 0.15 nf 1 guard 0 botc 0
place $pmos XMop 69.0 3.9 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
rect nwell 68.5 3.7 70.7 6.4

# stage: load drains to the inverter gates
rect met1 69.30 2.97 69.60 4.195
via2 59.76 3.0
hwire met3 59.76 69.45 3.0 0.2
vwire met3 69.45 2.8 3.85 0.25
via1 69.45 3.6
via2 69.45 3.6

# out: both drains
rect met1 70.05 1.3 70.35 4.8
rect met1 69.47 1.3 70.35 1.6
rect met1 69.65 4.5 70.35 4.8

# vss: p-tap under the NMOS, its source, and met2 back to the vss rail
rect psd 68.8 0.0 70.2 0.6
rect psc 68.92 0.215 70.08 0.385
rect li  68.84 0.215 70.16 0.385
rect mcon 69.0 0.215 70.0 0.385
rect met1 68.94 0.185 70.06 0.415
rect met1 69.03 0.3 69.26 1.13
via1 69.9 0.3
vwire met2 69.9 -0.85 0.3 0.15
hwire met2 29.5 69.9 -0.85 0.15
via1 29.5 0.0
vwire met2 29.5 -0.85 0.0 0.15

# vdd: n-tap over the PMOS, its source, and met1 back to the vdd rail
rect nsd 68.8 5.4 70.4 6.0
rect nsc 68.92 5.615 70.28 5.785
rect li  68.84 5.615 70.36 5.785
rect mcon 69.0 5.615 70.2 5.785
rect met1 68.94 5.585 70.26 5.815
rect met1 69.21 4.82 69.44 5.7
rect met1 67.6 5.585 68.94 5.815
rect met1 67.6 -0.145 67.9 5.815
rect met1 64.3 -0.145 67.9 0.145

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

port_label xt    met3 36.5 44.4
port_label out   met1 70.2 3.15
port_label gate  met2 0.0  12.51
port_label trip  met2 30.0 17.0
port_label pbias met2 66.89 10.0
port_label nbias met2 0.0  19.645
port_label vdd   met1 47.0 0.12
port_label vss   met1 15.0 0.12

select top cell
save diaxtal_squarer
gds write diaxtal_squarer.gds
quit -noprompt
