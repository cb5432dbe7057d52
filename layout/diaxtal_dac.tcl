# ----------------------------------------------------------------------------
# diaxtal_dac.tcl    common-centroid PMOS current DAC
# ----------------------------------------------------------------------------

load diaxtal_dac

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc cut {layer x y} {
    set half [expr {$layer eq "mcon" ? 0.085 : 0.13}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {y x1 x2} { rect met1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}] }
proc vline {x y1 y2} { rect met1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2 }

proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

set bare {nf 1 full_metal 0 viasrc 0 viadrn 0 viagate 0}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------

set pitch_x 2.9
set pitch_y 8.9

# Rows from the bottom. Digits are the segment of each unit, R the reference
# diode, N the nbias copy and D a dummy. Every segment is point-symmetric
# about the centre unit, which is the LSB.
set plan {
    {D D D D D D D D D}
    {D 4 3 4 2 4 3 4 D}
    {D 3 4 D 4 1 4 3 D}
    {D 4 2 R 0 N 2 4 D}
    {D 3 4 1 4 D 4 3 D}
    {D 4 3 4 2 4 3 4 D}
    {D D D D D D D D D}
}
array set drain {4 s4 3 s3 2 s2 1 s1 0 s0 R iref N nbias}

# met1 tracks across each row, offsets from the unit centre
array set slot {pbias -4.14 vdd -3.4 s4 -2.85 s3 -2.3 s2 -1.75 s1 -1.2 s0 -0.65 iref -0.1 nbias 0.45}

# met2 buses right of the array, left edges
array set bus {vdd 27.0 pbias 27.8 iref 28.6 nbias 29.4 s4 30.2 s3 31.0 s2 31.8 s1 32.6 s0 33.4}
set bus_bottom -0.9
set bus_top    62.9

set row 0
foreach line $plan {
    set yc [expr {$row * $pitch_y + 4.32}]
    array unset start
    set column 0
    foreach unit $line {
        set xc [expr {$column * $pitch_x + 1.47}]
        place pfet_01v8 u_${row}_$column [expr {$column * $pitch_x}] [expr {$row * $pitch_y}] \
            w 8 l 2 guard 0 topc 0 botc 1 {*}$bare
        set source [expr {$xc - 1.145}]
        cut mcon $source [expr {$yc + $slot(vdd)}]
        if {![info exists start(vdd)]} { set start(vdd) $source }
        if {$unit eq "D"} {
            # dummy, every terminal shorted in li
            rect li [expr {$xc - 1.23}] [expr {$yc - 4.225}] [expr {$xc + 1.23}] [expr {$yc + 4.2}]
        } else {
            set net $drain($unit)
            cut mcon [expr {$xc + 1.145}] [expr {$yc + $slot($net)}]
            if {![info exists start($net)]} { set start($net) [expr {$xc + 1.145}] }
            if {$unit eq "R"} {
                rect li [expr {$xc + 0.8}] [expr {$yc - 4.225}] [expr {$xc + 1.23}] [expr {$yc - 3.84}]
            } else {
                cut mcon $xc [expr {$yc + $slot(pbias)}]
                if {![info exists start(pbias)]} { set start(pbias) $xc }
            }
        }
        incr column
    }
    foreach net [array names start] {
        set y [expr {$yc + $slot($net)}]
        hline $y [expr {$start($net) - 0.2}] [expr {$bus($net) + 0.4}]
        cut via1 [expr {$bus($net) + 0.2}] $y
    }
    incr row
}

# n-well over the array, with a tap ring around it; the side strips keep
# every unit within the 15 um latch-up distance of a tap
set array_right [expr {8 * $pitch_x + 2.94}]
set tap_left  -0.545
set tap_right [expr {$array_right + 0.365}]
rect nwell -0.95 -1.1 [expr {$tap_right + 0.405}] 63.1
foreach y {-0.695 62.705} {
    rect nsubdiff [expr {$tap_left - 0.205}] [expr {$y - 0.205}] [expr {$tap_right + 0.205}] [expr {$y + 0.205}]
    rect nsubdiffcont 0.42 [expr {$y - 0.085}] [expr {$array_right - 0.42}] [expr {$y + 0.085}]
    rect li [expr {$tap_left - 0.085}] [expr {$y - 0.085}] [expr {$tap_right + 0.085}] [expr {$y + 0.085}]
    rect mcon 0.5 [expr {$y - 0.085}] [expr {$array_right - 0.5}] [expr {$y + 0.085}]
    hline $y 0.3 [expr {$bus(vdd) + 0.4}]
    cut via1 [expr {$bus(vdd) + 0.2}] $y
}
foreach x [list $tap_left $tap_right] {
    rect nsubdiff [expr {$x - 0.205}] -0.9 [expr {$x + 0.205}] 62.91
    rect nsubdiffcont [expr {$x - 0.085}] -0.3 [expr {$x + 0.085}] 62.3
    rect li [expr {$x - 0.085}] -0.78 [expr {$x + 0.085}] 62.79
}

foreach net [array names bus] {
    rect met2 $bus($net) $bus_bottom [expr {$bus($net) + 0.4}] $bus_top
}

# ----------------------------------------------------------------------------
# Series switches
# ----------------------------------------------------------------------------

set switch_x   35.5
set inverter_x 39.5
set vdd_rail   40.465
set vss_rail   42.715
set pin_x      43.6

# segment, width and centre of each switch
# Each source contact sits in a gap between array rows, clear of the row tracks.
set switches {{4 16 51.22} {3 8 33.42} {2 4 24.52} {1 2 15.62} {0 2 6.72}}

rect nwell [expr {$switch_x - 1.23}] 4.8 [expr {$switch_x + 1.23}] 60.14
rect met2 [expr {$switch_x + 0.195}] 5.72 [expr {$switch_x + 0.595}] 59.22

# li chain joining the guard rings of all switches
rect li [expr {$switch_x - 1.05}] 5.385 [expr {$switch_x - 0.88}] 59.555
cut mcon [expr {$switch_x - 0.965}] 8.3
hline 8.3 $bus(vdd) [expr {$switch_x - 0.85}]
cut via1 [expr {$bus(vdd) + 0.2}] 8.3
# The inverters' vdd rail joins the vdd bus in met1 across the segment
# buses. Through the li chain alone each inverter saw 2.0 kohm to the vdd
# pin, and 0.39 kohm with this link, most of it in its own source tie.
cut mcon [expr {$switch_x - 0.965}] 38.2
hline 38.2 $bus(vdd) [expr {$vdd_rail + 0.2}]
cut via1 [expr {$bus(vdd) + 0.2}] 38.2
cut via1 $vdd_rail 38.2

foreach item $switches {
    lassign $item bit width yc
    set half [expr {$width / 2.0}]
    place pfet_01v8 s$bit [expr {$switch_x - 0.965}] [expr {$yc - $half - 0.655}] \
        w $width l 0.5 guard 1 topc 0 botc 1 {*}$bare

    # source to its segment bus
    set y [expr {$yc + 0.18}]
    cut mcon [expr {$switch_x - 0.395}] $y
    hline $y $bus(s$bit) [expr {$switch_x - 0.25}]
    cut via1 [expr {$bus(s$bit) + 0.2}] $y

    # drain to idac
    rect mcon [expr {$switch_x + 0.31}] [expr {$yc - $half + 0.3}] [expr {$switch_x + 0.48}] [expr {$yc + $half + 0.05}]
    rect met1 [expr {$switch_x + 0.235}] [expr {$yc - $half + 0.24}] [expr {$switch_x + 0.555}] [expr {$yc + $half + 0.11}]
    cut via1 [expr {$switch_x + 0.395}] $yc

    # gate to the inverter output
    set gate [expr {$yc - $half - 0.14}]
    cut mcon $switch_x $gate
    hline $gate [expr {$switch_x - 0.145}] [expr {$inverter_x - 0.28}]

    # ------------------------------------------------------------------------
    # Code inverter, PMOS above NMOS at the switch's gate line
    # ------------------------------------------------------------------------
    set yp [expr {$gate + 1.3}]
    set yn [expr {$gate - 1.59}]
    place pfet_01v8 ip$bit [expr {$inverter_x - 0.965}] [expr {$yp - 1.075}] \
        w 0.84 l 0.5 guard 1 topc 0 botc 1 {*}$bare
    place nfet_01v8 in$bit [expr {$inverter_x - 0.965}] [expr {$yn - 0.84}] \
        w 0.42 l 0.5 guard 1 topc 1 botc 0 {*}$bare

    # sources onto their guard rings
    rect li [expr {$inverter_x + 0.31}] [expr {$yp - 0.2}] [expr {$inverter_x + 1.05}] [expr {$yp + 0.5}]
    rect li [expr {$inverter_x + 0.31}] [expr {$yn - 0.3}] [expr {$inverter_x + 1.05}] [expr {$yn + 0.05}]
    cut mcon [expr {$inverter_x + 0.965}] [expr {$yp + 0.4}]
    rect met1 [expr {$inverter_x + 0.805}] [expr {$yp + 0.24}] [expr {$inverter_x + 1.125}] [expr {$yp + 0.56}]
    cut via1 $vdd_rail [expr {$yp + 0.4}]
    cut mcon [expr {$inverter_x + 0.965}] [expr {$yn - 0.3}]
    hline [expr {$yn - 0.3}] [expr {$inverter_x + 0.82}] [expr {$vss_rail + 0.2}]
    cut via1 $vss_rail [expr {$yn - 0.3}]

    # drains
    cut mcon [expr {$inverter_x - 0.395}] [expr {$yp + 0.18}]
    cut mcon [expr {$inverter_x - 0.395}] [expr {$yn - 0.155}]
    rect met1 [expr {$inverter_x - 0.51}] [expr {$yn - 0.3}] [expr {$inverter_x - 0.28}] [expr {$yp + 0.325}]

    # gates and code input
    cut mcon $inverter_x [expr {$yp - 0.56}]
    cut mcon $inverter_x [expr {$yn + 0.33}]
    rect met1 [expr {$inverter_x - 0.115}] [expr {$yn + 0.185}] [expr {$inverter_x + 0.115}] [expr {$yp - 0.415}]
    hline $gate [expr {$inverter_x - 0.115}] $pin_x
    box [format %.3fum [expr {$pin_x - 0.4}]] [format %.3fum [expr {$gate - 0.145}]] [format %.3fum $pin_x] [format %.3fum [expr {$gate + 0.145}]]
    label code$bit c met1
}

rect met2 [expr {$vdd_rail - 0.2}] 4.6 [expr {$vdd_rail + 0.2}] 46.2
rect met2 [expr {$vss_rail - 0.2}] 3.0 [expr {$vss_rail + 0.2}] 41.5

# ----------------------------------------------------------------------------
# nbias diode
# ----------------------------------------------------------------------------

set diode_x 40.0
set diode_y 35.8
place nfet_01v8 mndio [expr {$diode_x - 2.715}] [expr {$diode_y - 2.63}] \
    w 4 l 4 guard 1 topc 1 botc 0 {*}$bare
rect li [expr {$diode_x - 2.8}] [expr {$diode_y - 0.5}] [expr {$diode_x - 2.06}] [expr {$diode_y + 0.5}]
rect li [expr {$diode_x + 1.8}] [expr {$diode_y + 1.6}] [expr {$diode_x + 2.23}] [expr {$diode_y + 2.205}]
cut mcon [expr {$diode_x + 2.715}] $diode_y
rect met1 [expr {$diode_x + 2.555}] [expr {$diode_y - 0.16}] [expr {$diode_x + 2.875}] [expr {$diode_y + 0.16}]
cut via1 $vss_rail $diode_y

# nbias leaves through the gap between the two upper switches, on the row-4
# nbias slot, which that row does not use
set nbias_y [expr {4 * $pitch_y + 4.32 + $slot(nbias)}]
cut mcon [expr {$diode_x + 2.145}] [expr {$diode_y + 0.7}]
vline [expr {$diode_x + 2.145}] [expr {$diode_y + 0.555}] [expr {$nbias_y + 0.145}]
hline $nbias_y $bus(nbias) [expr {$diode_x + 2.29}]
cut via1 [expr {$bus(nbias) + 0.2}] $nbias_y

# ----------------------------------------------------------------------------
# pbias filter resistor
# ----------------------------------------------------------------------------

# Magic extracts the five fingers of 10.73 um as 50.01 um, the schematic's
# 50 um.
set resistor_x 40.5
set resistor_y 57.5
place res_high_po_0p35 rfilt [expr {$resistor_x - 1.835}] [expr {$resistor_y - 5.365}] \
    l 10.73 nx 5 snake 1 guard 0 full_metal 0

set low [expr {$resistor_x - 1.66}]
cut mcon $low [expr {$resistor_y - 4.3}]
vline $low [expr {$resistor_y - 4.445}] 61.145
hline 61.0 $bus(iref) [expr {$low + 0.145}]
cut via1 [expr {$bus(iref) + 0.2}] 61.0

set high [expr {$resistor_x + 1.66}]
cut mcon $high 61.8
hline 61.8 $bus(pbias) [expr {$high + 0.145}]
cut via1 [expr {$bus(pbias) + 0.2}] 61.8

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach net {vdd pbias iref nbias} {
    box [format %.3fum $bus($net)] 62.0um [format %.3fum [expr {$bus($net) + 0.4}]] 62.4um
    label $net c met2
}
box [format %.3fum [expr {$switch_x + 0.195}]] 58.6um [format %.3fum [expr {$switch_x + 0.595}]] 59.0um
label idac c met2
box [format %.3fum [expr {$vss_rail - 0.2}]] 3.2um [format %.3fum [expr {$vss_rail + 0.2}]] 3.6um
label vss c met2

save diaxtal_dac
gds write diaxtal_dac.gds
quit -noprompt
