# lentune_rect: 16-stage Dickson pump, Magic batch script

drc off
load lentune_rect

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc label_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# floor plan (um)
# Odd caps (RF-coupled) sit in the top row, even caps (VSS-coupled) in the bottom row,
# offset by half a pitch, and the diodes run in ladder order along the strip at y = 0.
set pitch 19.0
set top_y 12.0
set bottom_y -12.0
set stages 16
set diode_offset 2.0

# generator cell outlines: MIM plate centre and MOS centre from the lower-left corner
set cap_offset_x 8.83
set cap_offset_y 8.1
set cap_plate_edge 7.705
set mos_offset_x 1.065
set mos_offset_y 1.175

proc column_x {j} { return [expr {$::pitch * $j}] }
# the two diodes of a doubler flank its RF-coupled node, so that node's met1 stays short
proc diode_x {k} {
    set j [expr {($k - 1) / 2}]
    set side [expr {$k % 2 ? -1 : 1}]
    return [expr {[column_x $j] + $side * $::diode_offset}]
}

# met1 to met4 on a ladder node at (x, 0), with the met4 strap running to y_end
proc node_stack {x y_end} {
    rect via1 [expr {$x - 0.83}] -0.13 [expr {$x - 0.57}] 0.13
    rect metal2 [expr {$x - 1.0}] -0.3 [expr {$x + 0.2}] 0.3
    rect via2 [expr {$x - 0.14}] -0.14 [expr {$x + 0.14}] 0.14
    rect metal3 [expr {$x - 0.3}] -0.3 [expr {$x + 1.0}] 0.3
    rect via3 [expr {$x + 0.54}] -0.16 [expr {$x + 0.86}] 0.16
    if {$y_end > 0} {
        rect metal4 [expr {$x + 0.3}] -0.3 [expr {$x + 1.1}] $y_end
    } else {
        rect metal4 [expr {$x + 0.3}] $y_end [expr {$x + 1.1}] 0.3
    }
}

# VSS rail down to the bottom plate sheet at x
proc ground_stack {x} {
    rect metal1 [expr {$x - 0.3}] -3.2 [expr {$x + 0.3}] -1.1
    rect via1 [expr {$x - 0.13}] -3.0 [expr {$x + 0.13}] -2.74
    rect metal2 [expr {$x - 0.3}] -3.2 [expr {$x + 0.3}] -2.0
    rect via2 [expr {$x - 0.14}] -2.6 [expr {$x + 0.14}] -2.32
    rect metal3 [expr {$x - 0.3}] -4.0 [expr {$x + 0.3}] -2.0
}

# coupling capacitors
for {set n 1} {$n < $stages} {incr n} {
    set j [expr {($n - 1) / 2}]
    if {$n % 2} {
        set x [column_x $j]
        set y $top_y
    } else {
        set x [expr {[column_x $j] + $pitch / 2.0}]
        set y $bottom_y
    }
    box [expr {$x - $cap_offset_x}]um [expr {$y - $cap_offset_y}]um \
        [expr {$x - $cap_offset_x}]um [expr {$y - $cap_offset_y}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$n w 15.8 l 15.8
}

# diodes, anode (drain and gate) on the left
for {set k 1} {$k <= $stages} {incr k} {
    set x [diode_x $k]
    box [expr {$x - $mos_offset_x}]um [expr {-$mos_offset_y}]um \
        [expr {$x - $mos_offset_x}]um [expr {-$mos_offset_y}]um
    magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt M$k w 0.42 l 0.5 nf 1 m 1 viagb 100
    rect metal1 [expr {$x - 0.51}] -0.21 [expr {$x - 0.28}] 0.6
    rect metal1 [expr {$x - 0.51}] 0.37 [expr {$x + 0.23}] 0.6
}

# plates: RF sheet over the top row, VSS sheet over the bottom row
set left [expr {[column_x 0] - $cap_offset_x}]
set right [expr {[column_x 7] + $cap_offset_x}]
rect metal3 $left [expr {$top_y - $cap_offset_y}] $right [expr {$top_y + $cap_offset_y}]
rect metal3 [expr {$left + $pitch / 2.0}] [expr {$bottom_y - $cap_offset_y}] \
    [expr {$right - $pitch / 2.0}] [expr {$bottom_y + $cap_offset_y}]

# ladder nodes: met1 between diodes, met4 to the top plates
for {set n 1} {$n < $stages} {incr n} {
    set x0 [expr {[diode_x $n] + 0.28}]
    set x1 [expr {[diode_x [expr {$n + 1}]] - 0.28}]
    rect metal1 $x0 -0.21 $x1 0.21
    set x [expr {($x0 + $x1) / 2.0}]
    if {$n % 2} {
        node_stack $x [expr {$top_y - $cap_plate_edge + 0.5}]
    } else {
        node_stack $x [expr {$bottom_y + $cap_plate_edge - 0.5}]
    }
}

# VSS: rail on the guard rings' met1, first diode's anode, bottom plates
set rail_left [expr {[diode_x 1] - 1.5}]
set rail_right [expr {[diode_x $stages] + 1.5}]
rect metal1 $rail_left -1.29 $rail_right -1.06
set x [diode_x 1]
rect metal1 [expr {$x - 0.51}] -1.29 [expr {$x - 0.28}] 0.21
rect metal1 [expr {$x - 0.51}] -0.6 [expr {$x + 0.23}] -0.37
for {set j 1} {$j < 7} {incr j} {
    ground_stack [column_x $j]
}

# VOUT on met1 past the last diode
set x [expr {[diode_x $stages] + 0.28}]
rect metal1 $x -0.21 [expr {$x + 3.0}] 0.21

# ports
label_at RF metal3 [column_x 0] [expr {$top_y + 7.0}]
label_at VOUT metal1 [expr {[diode_x $stages] + 2.5}] 0
label_at VPLATE metal4 [expr {[column_x 4] + $pitch / 2.0 + 0.7}] -2.0
label_at VSS metal1 [expr {$rail_left + 0.5}] -1.175

select top cell
gds write lentune_rect
quit -noprompt
