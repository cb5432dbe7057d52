# ----------------------------------------------------------------------------
# diaxtal_pseudo_resistor.tcl    five long NMOS in series, XT to XTB
# ----------------------------------------------------------------------------

load diaxtal_pseudo_resistor

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One row at a 21 um pitch. The guard ring is left off each device, so drain
# and source of neighbours join on met1 and one tap strip serves the row.
set pitch 21.0
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$i * $pitch}]
    box ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 m[expr {$i + 1}] \
        w 0.5 l 20 nf 1 guard 0 botc 0
}
set right [expr {4 * $pitch + 20.58}]

# ----------------------------------------------------------------------------
# Series links
# ----------------------------------------------------------------------------

for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {$i * $pitch + 20.32}]
    set x1 [expr {($i + 1) * $pitch + 0.26}]
    box ${x0}um 0.13um ${x1}um 0.63um
    paint met1
}

# ----------------------------------------------------------------------------
# Gates on vdd
# ----------------------------------------------------------------------------

box 0.31um 0.79um [expr {4 * $pitch + 20.27}]um 1.02um
paint met1
box 10um 0.79um 11um 1.6um
paint met1
box 10um 1.3um 11um 1.6um
label vdd c met1

# ----------------------------------------------------------------------------
# Substrate tap on vss
# ----------------------------------------------------------------------------

box 0um -1.1um ${right}um -0.5um
paint psd
box 0.12um -0.885um [expr {$right - 0.12}]um -0.715um
paint psc
box 0.04um -0.885um [expr {$right - 0.04}]um -0.715um
paint li
box 0.2um -0.885um [expr {$right - 0.2}]um -0.715um
paint mcon
box 0.14um -0.915um [expr {$right - 0.14}]um -0.685um
paint met1
box 10um -0.915um 11um -0.685um
label vss c met1

# ----------------------------------------------------------------------------
# Ends
# ----------------------------------------------------------------------------

box 0.03um 0.13um 0.26um 0.63um
paint met1
label a c met1
box [expr {4 * $pitch + 20.32}]um 0.13um [expr {4 * $pitch + 20.55}]um 0.63um
paint met1
label b c met1

select top cell
drc check
drc catchup
puts "drc: [drc list count total]"
puts [drc listall why]
save diaxtal_pseudo_resistor
gds write diaxtal_pseudo_resistor.gds
quit -noprompt
