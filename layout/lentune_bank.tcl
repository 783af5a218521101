# lentune_bank: common-centroid row of 15 trim units and two dummies, fixed MIM at the right

load lentune_bank -force
snap internal
box 0 0 1um 1um
set scale [lindex [box values] 2]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via centred at (x, y) with pads on both metals
proc via {cut lower upper x y size pad} {
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

# the generators place by the corner, so each device is moved to its centre
proc place {name device cx cy args} {
    global scale
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [expr {round($cx * $scale - ($x1 + $x2) / 2.0)}] [expr {round($cy * $scale - ($y1 + $y2) / 2.0)}]
    select clear
}

# slot map, left to right: bit of each unit (D for a dummy) and its plate net in the schematic
set slots {
    D -  3 p3_0  2 p2_0  3 p3_1  1 p1_0  3 p3_2  2 p2_1  3 p3_3  0 p0_0
    3 p3_4  2 p2_2  3 p3_5  1 p1_1  3 p3_6  2 p2_3  3 p3_7  D -
}
set pitch 6.0
set left 4.0
set right [expr {$left + $pitch * ([llength $slots] / 2 - 1)}]

# rows (y of each centre) and buses, bottom to top: TRIM0..TRIM3, VPLATE, VOUT, VSS
set y_hold 7.9
set y_switch 13.8
set y_stack 18.4
set y_divider 21.6
set y_unit 26.5
set rf_bottom 28.9
set buses {TRIM0 TRIM1 TRIM2 TRIM3 VPLATE VOUT VSS}
foreach name $buses {
    set bus($name) [expr {0.5 + 0.9 * [lsearch $buses $name]}]
}

set index 0
foreach {bit plate} $slots {
    set x [expr {$left + $pitch * $index}]
    if {$bit eq "D"} {
        set gate VSS
        set source VSS
    } else {
        set gate TRIM$bit
        set source VPLATE
    }

    # unit and plate divider MIMs, top plates (c0) on the plate
    place unit$index sky130_fd_pr__cap_mim_m3_1 $x $y_unit w 3.53 l 3.53
    place divider$index sky130_fd_pr__cap_mim_m3_1 $x $y_divider w 2.87 l 2.87
    rect metal4 [expr {$x + 2.195}] [expr {$y_unit + 1.8}] [expr {$x + 2.675}] [expr {$rf_bottom + 0.2}]
    via via3 metal3 metal4 $x $y_stack 0.16 0.3
    via via2 metal2 metal3 $x $y_stack 0.14 0.3
    if {$bit eq "D"} {
        # dummy: each MIM shorted to its own bottom plate (RF above, VSS below), so the switch sits on VSS
        rect metal4 [expr {$x + 0.8}] [expr {$y_unit - 0.3}] [expr {$x + 2.2}] [expr {$y_unit + 0.3}]
        rect metal4 [expr {$x + 0.45}] [expr {$y_divider - 0.3}] [expr {$x + 1.9}] [expr {$y_divider + 0.3}]
        rect metal4 [expr {$x - 0.4}] [expr {$y_stack - 0.3}] [expr {$x + 0.4}] [expr {$y_divider - 1.0}]
    } else {
        rect metal4 [expr {$x - 0.4}] [expr {$y_stack - 0.3}] [expr {$x + 0.4}] [expr {$y_unit - 1.2}]
    }

    # switch: sources tied to its ring, plate on the centre drain
    place switch$index sky130_fd_pr__nfet_01v8 $x $y_switch w 6 l 0.15 nf 2 m 1 viagl 100
    rect locali [expr {$x - 1.05}] [expr {$y_switch - 0.6}] [expr {$x - 0.45}] [expr {$y_switch + 0.6}]
    rect locali [expr {$x + 0.45}] [expr {$y_switch - 0.6}] [expr {$x + 1.05}] [expr {$y_switch + 0.6}]
    via via1 metal1 metal2 $x $y_switch 0.13 0.215

    # hold device: drain on the plate, source on VPLATE, well on VOUT
    place hold$index sky130_fd_pr__pfet_01v8 $x $y_hold w 0.42 l 1 nf 1 m 1 viagl 100 botc 0
    via via1 metal1 metal2 [expr {$x - 0.645}] [expr {$y_hold - 0.18}] 0.13 0.215

    # plate on metal2 from the MIM stack over the switch to the hold device, labelled so that
    # testbenches reach it by its schematic name in the extracted netlist
    rect metal2 [expr {$x - 0.15}] [expr {$y_switch - 4.6}] [expr {$x + 0.15}] $y_stack
    if {$plate ne "-"} {
        label $plate c metal2
    }
    rect metal2 [expr {$x - 0.795}] [expr {$y_switch - 4.6}] [expr {$x + 0.15}] [expr {$y_switch - 4.3}]
    rect metal2 [expr {$x - 0.795}] [expr {$y_hold - 0.18}] [expr {$x - 0.495}] [expr {$y_switch - 4.3}]

    # gate: the L 0.15 switch has its finger contacts at opposite ends, joined on the right
    rect metal1 [expr {$x - 0.385}] [expr {$y_switch - 3.39}] [expr {$x + 1.9}] [expr {$y_switch - 3.16}]
    rect metal1 [expr {$x + 0.095}] [expr {$y_switch + 3.16}] [expr {$x + 1.9}] [expr {$y_switch + 3.39}]
    rect metal1 [expr {$x - 0.48}] [expr {$y_hold + 0.235}] [expr {$x + 1.9}] [expr {$y_hold + 0.465}]
    rect metal1 [expr {$x + 1.6}] [expr {$bus($gate) - 0.2}] [expr {$x + 1.9}] [expr {$y_switch + 3.39}]
    via via1 metal1 metal2 [expr {$x + 1.75}] $bus($gate) 0.13 0.215

    # stubs down to the buses
    rect metal1 [expr {$x - 2.2}] [expr {$y_switch - 3.76}] [expr {$x - 0.935}] [expr {$y_switch - 3.46}]
    rect metal1 [expr {$x - 2.2}] [expr {$bus(VSS) - 0.2}] [expr {$x - 1.9}] [expr {$y_switch - 3.46}]
    via via1 metal1 metal2 [expr {$x - 2.05}] $bus(VSS) 0.13 0.215
    rect metal1 [expr {$x - 1.33}] [expr {$bus(VOUT) - 0.2}] [expr {$x - 1.03}] [expr {$y_hold + 0.84}]
    via via1 metal1 metal2 [expr {$x - 1.18}] $bus(VOUT) 0.13 0.215
    rect metal1 [expr {$x + 0.53}] [expr {$bus($source) - 0.2}] [expr {$x + 0.83}] [expr {$y_hold + 0.03}]
    via via1 metal1 metal2 [expr {$x + 0.68}] $bus($source) 0.13 0.215

    incr index
}

# fixed MIM, top plate on RF, bottom plate on the divider row's VSS strip
set x_fixed [expr {$right + 10.0}]
place fixed sky130_fd_pr__cap_mim_m3_1 $x_fixed 24.9 w 9.72 l 9.72

# buses and straps
foreach name $buses {
    rect metal2 [expr {$left - 3.4}] [expr {$bus($name) - 0.2}] [expr {$right + 2.4}] [expr {$bus($name) + 0.2}]
}
rect metal4 [expr {$left - 2.7}] $rf_bottom [expr {$x_fixed + 3.8}] [expr {$rf_bottom + 1.0}]
rect metal3 [expr {$left - 2.695}] [expr {$y_unit - 1.965}] [expr {$right + 2.695}] [expr {$y_unit + 1.965}]
rect metal3 [expr {$left - 3.4}] [expr {$y_divider - 1.635}] $x_fixed [expr {$y_divider + 1.635}]
rect metal2 [expr {$left - 3.4}] [expr {$bus(VSS) - 0.2}] [expr {$left - 3.0}] [expr {$y_divider + 0.3}]
via via2 metal2 metal3 [expr {$left - 3.2}] $y_divider 0.14 0.3

# port labels on metal
proc port_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
    port class inout
}
port_label RF metal4 [expr {$left - 2.7}] $rf_bottom [expr {$left - 1.7}] [expr {$rf_bottom + 1.0}]
foreach name {VOUT VPLATE TRIM3 TRIM2 TRIM1 TRIM0 VSS} {
    port_label $name metal2 [expr {$left - 3.4}] [expr {$bus($name) - 0.2}] [expr {$left - 2.6}] [expr {$bus($name) + 0.2}]
}

select top cell
gds write lentune_bank
quit -noprompt
