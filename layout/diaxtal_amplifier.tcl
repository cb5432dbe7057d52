# ----------------------------------------------------------------------------
# diaxtal_amplifier.tcl    current-starved inverter, XT to XTB
# ----------------------------------------------------------------------------

load diaxtal_amplifier

# Wiring follows the finger width, so a change of size keeps it connected
set nmos_w 10
set pmos_w 12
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

# PMOS pair in one well on idac
foreach {name x} {mp1 8.0 mp2 9.5} {
    box ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $pmos_w l 0.15 nf 1 guard 0 botc 0
}
strap 7.5 -1.6 11.0 13.2 nwell

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

proc tap_strip {x0 x1 diff contact} {
    strap $x0 -1.1 $x1 -0.5 $diff
    strap [expr {$x0 + 0.12}] -0.885 [expr {$x1 - 0.12}] -0.715 $contact
    strap [expr {$x0 + 0.04}] -0.885 [expr {$x1 - 0.04}] -0.715 li
    strap [expr {$x0 + 0.2}]  -0.885 [expr {$x1 - 0.2}]  -0.715 mcon
    strap [expr {$x0 + 0.14}] -0.915 [expr {$x1 - 0.14}] -0.685 met1
}
tap_strip 0.0 5.45 psd psc
tap_strip 8.0 10.6 nsd nsc

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

foreach k {0 2 4} {
    set x [expr {0.03 + 1.29 * $k}]
    strap $x -0.8 [expr {$x + 0.23}] 0.13 met1
}
foreach x {8.21 9.71} {
    strap $x -0.8 [expr {$x + 0.23}] 0.31 met1
}

# ----------------------------------------------------------------------------
# Drains on xtb
# ----------------------------------------------------------------------------

foreach x [list [expr {0.03 + 1.29}] [expr {0.03 + 3 * 1.29}] 8.65 10.15] {
    via1_at [expr {$x + 0.115}] $via_y
}
strap 1.215 [expr {$via_y - 0.16}] 10.395 [expr {$via_y + 0.16}] met2

# ----------------------------------------------------------------------------
# Gates on xt
# ----------------------------------------------------------------------------

strap 0.31 [expr {$nmos_top + 0.16}] 5.14 [expr {$nmos_top + 0.39}] met1
strap 4.5 [expr {$nmos_top + 0.16}] 4.8 13.5 met1
foreach x {8.40 9.90} {
    strap $x 12.5 [expr {$x + 0.29}] 13.5 met1
}
strap 4.5 13.2 10.19 13.5 met1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

box 6.0um 13.2um 6.5um 13.5um
label xt c met1
box 6.0um [expr {$via_y - 0.16}]um 6.5um [expr {$via_y + 0.16}]um
label xtb c met2
box 9.0um -0.915um 9.5um -0.685um
label idac c met1
box 2.0um -0.915um 2.5um -0.685um
label vss c met1
strap 12.0 -0.915 12.5 -0.4 met1
box 12.0um -0.915um 12.5um -0.4um
label vdd c met1

select top cell
drc check
drc catchup
puts "drc: [drc list count total]"
puts [drc listall why]
save diaxtal_amplifier
gds write diaxtal_amplifier.gds
quit -noprompt
