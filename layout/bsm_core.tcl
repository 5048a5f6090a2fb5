# Run by make gds from the project's root. Coordinates are in um.

drc off
load bsm_core -force

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# one cut between two metals, with square landing pads on both
set metals {metal1 metal2 metal3 metal4 metal5}
proc via {lower x y {half 0.2}} {
    global metals
    set index [lsearch $metals $lower]
    set upper [lindex $metals [expr {$index + 1}]]
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via[expr {$index + 1}] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    global metals
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        via [lindex $metals $i] $x $y
    }
}

# a kit device centred on (x, y)
proc place {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {$x - ($x1 + $x2) / 2.0}]um
    move n [expr {$y - ($y1 + $y2) / 2.0}]um
    select clear
}

# substrate or well tie strip with its own metal1
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psubdiff; set cont psc} else {set diff nsubdiff; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# tie ring 0.6 um wide around a box
# All diffusion goes down before the contacts, because painting diffusion over a contact removes it.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psubdiff; set cont psc} else {set diff nsubdiff; set cont nsc}
    foreach {layer inset} [list $diff 0 $cont 0.07] {
        set left [expr {$x1 - 0.6 + $inset}]
        set right [expr {$x2 + 0.6 - $inset}]
        set bottom [expr {$y1 - 0.6 + $inset}]
        set top [expr {$y2 + 0.6 - $inset}]
        rect $layer $left $bottom $right [expr {$y1 - $inset}]
        rect $layer $left [expr {$y2 + $inset}] $right $top
        rect $layer $left $bottom [expr {$x1 - $inset}] $top
        rect $layer [expr {$x2 + $inset}] $bottom $right $top
    }
}

# small logic devices carry no vias of their own, since the generator's pads break M1.b and M2.b
set bare {viasrc 0 viadrn 0 viagate 0}

# C_IN
# Bottom plate (Metal5) on ANT, so that its parasitic loads the antenna and not G.
place C_IN cap_cmim 12.1 12.1 w 23 l 23
rect metal5 -3.0 10.1 0.5 14.1
label_pin ANT metal5 -2.0 12.1

# top plate to G over the shortest path: TopMetal1 bridge, then a via stack down to the G bus
rect metal6 22.0 10.2 27.6 14.0
rect metal5 25.1 11.1 27.4 13.1
rect via5 25.3 11.3 26.9 12.9
foreach layer {metal2 metal3 metal4} {rect $layer 25.4 11.3 27.2 12.9}
foreach cut {via2 via3 via4} {rect $cut 25.7 11.6 26.9 12.6}

# M1 ARRAY
# 16 RF cells, 3 um fingers, L = 1 um. Gate bars strapped on Metal2 at both ends of every cell.
set pitch_x 2.92
set pitch_y 4.18
set strap_end [expr {30.0 + 3 * $pitch_x + 0.69}]
for {set row 0} {$row < 4} {incr row} {
    set y [expr {12.1 + ($row - 1.5) * $pitch_y}]
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {30.0 + $col * $pitch_x}]
        place M1_[expr {4 * $row + $col + 1}] sg13_lv_rfnmos $x $y w 3 l 1 nf 1 viasrc 0 viadrn 0

        # drain and source up to the row's VSS bar
        # Short pads and no Metal3 across the array, because every um of VSS metal beside the gate
        # ring or the straps adds fixed capacitance to G and takes it from the depth.
        foreach side {-1 1} {
            set sx [expr {$x + $side * 0.69}]
            rect metal2 [expr {$sx - 0.15}] [expr {$y - 0.3}] [expr {$sx + 0.15}] [expr {$y + 0.3}]
            foreach cut {via1 via2} {
                rect $cut [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
            }
        }
    }

    # gate straps from the G bus to the last cell
    rect metal2 26.4 [expr {$y + 1.62}] $strap_end [expr {$y + 1.82}]
    rect metal2 26.4 [expr {$y - 1.82}] $strap_end [expr {$y - 1.62}]
}

# neighbouring cells share their guard rings, tied to the row's VSS bar at both ends
set tie_left [expr {30.0 - 1.74}]
set tie_right [expr {30.0 + 3 * $pitch_x + 1.74}]
for {set row 0} {$row < 4} {incr row} {
    set y [expr {12.1 + ($row - 1.5) * $pitch_y}]
    foreach x [list $tie_left $tie_right] {
        stack metal1 metal3 $x $y
    }
    rect metal3 $tie_left [expr {$y - 0.15}] $tie_right [expr {$y + 0.15}]
}
foreach x [list $tie_left $tie_right] {
    rect metal3 [expr {$x - 0.2}] 1.4 [expr {$x + 0.2}] [expr {12.1 + 1.5 * $pitch_y + 0.2}]
}
rect metal3 28.0 0.3 41.9 2.2
label_pin VSS metal3 35.0 1.8

# G bus
rect metal2 26.4 4.01 27.2 20.19
box 26.8um 20.0um 26.8um 20.0um
label G FreeSans 0.3 0 0 0 c metal2

# STARVE MIRRORS
# Unit devices of W/L = 1/16 in one column per type, the diode among its outputs and a dummy at
# each end. Drains face the switches on the left, sources face the tie strip on the right.
set unit_w 1.0
set unit_l 16
set unit_pitch [expr {$unit_w + 0.95}]
set unit_reach [expr {$unit_l / 2.0 + 0.19}]
set unit_pad [expr {$unit_w / 2.0 - 0.03}]
set unit_bar [expr {$unit_w / 2.0 + 0.365}]
set unit_gate [expr {$unit_w / 2.0 + 0.22}]

proc mirror_unit {name type x y role} {
    global unit_w unit_l unit_reach unit_pad unit_bar unit_gate
    place $name $type $x $y w $unit_w l $unit_l nf 1
    set left [expr {$x - $unit_reach}]
    set right [expr {$x + $unit_reach}]

    # pads widened outwards, clear of the gate bars
    rect metal2 [expr {$left - 0.4}] [expr {$y - $unit_pad}] [expr {$left + 0.1}] [expr {$y + $unit_pad}]
    rect metal2 [expr {$right - 0.1}] [expr {$y - $unit_pad}] [expr {$right + 0.4}] [expr {$y + $unit_pad}]
    rect via2 [expr {$right - 0.1}] [expr {$y - 0.1}] [expr {$right + 0.1}] [expr {$y + 0.1}]
    if {$role in {dummy diode}} {
        rect metal2 [expr {$left - 0.4}] [expr {$y - $unit_bar}] [expr {$left + 0.39}] [expr {$y + $unit_bar}]
    }
    if {$role eq "dummy"} {
        rect metal2 [expr {$right - 0.39}] [expr {$y - $unit_bar}] [expr {$right + 0.4}] [expr {$y + $unit_bar}]
        return
    }
    if {$role eq "output"} {
        rect via2 [expr {$left - 0.1}] [expr {$y - 0.1}] [expr {$left + 0.1}] [expr {$y + 0.1}]
    }
    foreach dy [list [expr {-$unit_gate}] $unit_gate] {
        rect via2 [expr {$x - 0.1}] [expr {$y + $dy - 0.1}] [expr {$x + 0.1}] [expr {$y + $dy + 0.1}]
    }
}

# tie strip beside a column, stitched to the metal3 rail above it
proc tie_column {kind x y1 y2} {
    tie $kind [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    for {set y [expr {$y1 + 0.9}]} {$y < $y2 - 0.5} {set y [expr {$y + 3.0}]} {
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# NMOS column: MN_STARVE (24 units), MN_DIODE and MN_LEG, with VSS on the right
set nx [expr {55.81 + $unit_reach}]
set px [expr {$nx + 2 * $unit_reach + 5.62}]
set roles [concat dummy [lrepeat 12 output] diode [lrepeat 12 output] leg dummy]
set count 0
for {set i 0} {$i < [llength $roles]} {incr i} {
    set role [lindex $roles $i]
    set y [expr {2.0 + $i * $unit_pitch}]
    switch $role {
        output {set name MN_STARVE_[incr count]}
        diode {set name MN_DIODE}
        leg {set name MN_LEG}
        dummy {set name MN_DUMMY_$i}
    }
    mirror_unit $name sg13_lv_nmos $nx $y $role

    # BIAS_P leaves the leg over metal4, above the switches
    if {$role eq "leg"} {
        set bias_y $y
        set left [expr {$nx - $unit_reach}]
        rect metal2 [expr {$left - 1.81}] [expr {$y - 0.22}] [expr {$left + 0.1}] [expr {$y + 0.22}]
        stack metal2 metal4 [expr {$left - 1.61}] $y
        rect metal4 [expr {$left - 1.81}] [expr {$y - 0.2}] [expr {$px + 0.2}] [expr {$y + 0.2}]
    }
}
set top [expr {2.0 + ([llength $roles] - 1) * $unit_pitch + $unit_bar}]
set core_top [expr {$top + 1.5}]
set pin_y [expr {$core_top - 0.4}]
set rail_y [expr {$core_top - 1.5}]
set nx_right [expr {$nx + $unit_reach}]
rect metal3 [expr {$nx - $unit_reach - 0.15}] 1.0 [expr {$nx - $unit_reach + 0.15}] $top
rect metal3 [expr {$nx - 0.15}] 1.0 [expr {$nx + 0.15}] $core_top
rect metal3 [expr {$nx_right - 0.15}] 0.3 [expr {$nx_right + 1.31}] $top
tie_column p [expr {$nx_right + 1.11}] 1.6 [expr {$top - 0.6}]
label_pin IB_DRV metal3 $nx $pin_y

# PMOS column: MP_STARVE (21 units) and MP_DIODE in one well on VQ
set roles [concat dummy [lrepeat 10 output] diode [lrepeat 11 output] dummy]
set count 0
for {set i 0} {$i < [llength $roles]} {incr i} {
    set role [lindex $roles $i]
    switch $role {
        output {set name MP_STARVE_[incr count]}
        diode {set name MP_DIODE}
        dummy {set name MP_DUMMY_$i}
    }
    mirror_unit $name sg13_lv_pmos $px [expr {2.0 + $i * $unit_pitch}] $role
}
set top [expr {2.0 + ([llength $roles] - 1) * $unit_pitch + $unit_bar}]
set px_left [expr {$px - $unit_reach}]
set px_right [expr {$px + $unit_reach}]
rect nwell [expr {$px_left - 0.91}] 1.0 [expr {$px_right + 2.81}] [expr {$top + 0.6}]
rect metal3 [expr {$px_left - 0.15}] 1.0 [expr {$px_left + 0.15}] $top
rect metal3 [expr {$px - 0.15}] 1.0 [expr {$px + 0.15}] [expr {$bias_y + 0.2}]
stack metal3 metal4 $px $bias_y
rect metal3 [expr {$px_right - 0.15}] 1.0 [expr {$px_right + 2.01}] [expr {$rail_y + 0.2}]
tie_column n [expr {$px_right + 1.71}] 1.6 [expr {$top - 0.2}]

# SWITCHES, PRE-INVERTER AND M2
# Each source, drain and gate is brought out on metal1 to a via of its own.
proc bring_out {x y contact via_dx gate_edge gate_dy} {
    foreach side {-1 1} {
        set inner [expr {$x + $side * ($contact + 0.05)}]
        set outer [expr {$x + $side * $via_dx}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.08}] [expr {max($inner, $outer)}] [expr {$y + 0.08}]
        via metal1 $outer $y
    }
    set edge [expr {$y + ($gate_dy > 0 ? $gate_edge : -$gate_edge)}]
    set end [expr {$y + $gate_dy}]
    rect metal1 [expr {$x - 0.13}] [expr {min($edge, $end)}] [expr {$x + 0.13}] [expr {max($edge, $end)}]
    via metal1 $x $end

    # the unused gate contact is too small on its own for M1.d
    set far [expr {2 * $y - $edge}]
    set outside [expr {$far + ($gate_dy > 0 ? -0.4 : 0.4)}]
    rect metal1 [expr {$x - 0.3}] [expr {min($far, $outside)}] [expr {$x + 0.3}] [expr {max($far, $outside)}]
}

# horizontal metal2 run between two x positions
proc run2 {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

set vq_x 45.0
set vss_x 46.2
set vdd_x 47.4
set drv_x 51.5
set data_inv_x 54.6
set small_x 52.7

# MN_SWITCH: D on DRV, S on STARVE_N, gate on DATA_INV
place MN_SWITCH sg13_lv_nmos $small_x 6.5 w 0.5 l 0.13 nf 1 {*}$bare
bring_out $small_x 6.5 0.125 1.2 0.39 1.0
via metal2 53.9 6.5
rect metal3 53.7 6.3 [expr {$nx - $unit_reach + 0.15}] 6.7
run2 $small_x $data_inv_x 7.5

# MP_SWITCH: D on DRV, S on STARVE_P, gate on DATA_INV
place MP_SWITCH sg13_lv_pmos $small_x 11.0 w 0.5 l 0.13 nf 1 {*}$bare
bring_out $small_x 11.0 0.125 1.2 0.39 1.0
stack metal2 metal4 53.9 11.0
rect metal4 53.7 10.8 [expr {$px_left + 0.2}] 11.2
stack metal3 metal4 $px_left 11.0
run2 $small_x $data_inv_x 12.0

# DRV trunk, rising on metal3 to M2
rect metal2 [expr {$drv_x - 0.2}] 6.3 [expr {$drv_x + 0.2}] 11.2
via metal2 $drv_x 11.0

# MP_SWITCH well on VQ
rect nwell 50.2 10.0 53.5 14.0
tie n 50.5 13.1 53.2 13.6
via metal1 50.8 13.35
run2 $vq_x 50.8 13.35
via metal2 $vq_x 13.35

# MN_PRE: D on DATA_INV, S on VSS, gate on DATA
place MN_PRE sg13_lv_nmos $small_x 23.0 w 0.15 l 0.13 nf 1 {*}$bare
bring_out $small_x 23.0 0.155 1.2 0.29 1.0
run2 $vss_x 51.5 23.0
via metal2 $vss_x 23.0
run2 53.9 $data_inv_x 23.0
via metal2 $small_x 24.0

# MP_PRE: D on DATA_INV, S on VQ, gate on DATA
place MP_PRE sg13_lv_pmos $small_x 27.0 w 0.15 l 0.13 nf 1 {*}$bare
bring_out $small_x 27.0 0.155 1.2 0.29 -1.0
run2 $vq_x 51.5 27.0
via metal2 $vq_x 27.0
run2 53.9 $data_inv_x 27.0
via metal2 $small_x 26.0
rect nwell 50.2 26.3 53.6 29.4
tie n 50.5 28.5 53.3 29.0
via metal1 50.8 28.75
run2 $vq_x 50.8 28.75
via metal2 $vq_x 28.75

# DATA_INV trunk
rect metal2 [expr {$data_inv_x - 0.2}] 7.3 [expr {$data_inv_x + 0.2}] 27.2

# M2, R_FEED AND C_FEED
# M2 sits above the pre-inverter, clear of the carrier, with FEED kept to a few um between R_FEED's
# head, C_FEED's top plate and M2.
set m2_x 48.9
set m2_y 35.0
set mp_y [expr {$m2_y + 4.6}]

# MN_M2: S on FEED, D on DRV, gate on VDD
# Gated from VQ the thick-oxide device would hardly conduct at slow_cold, so its gate goes to VDD.
place MN_M2 sg13_hv_nmos $m2_x $m2_y w 0.3 l 2 nf 1 {*}$bare
bring_out $m2_x $m2_y 1.06 1.7 0.29 -1.0
run2 $vdd_x $m2_x [expr {$m2_y - 1.0}]
via metal2 $vdd_x [expr {$m2_y - 1.0}]
via metal2 [expr {$m2_x + 1.7}] $m2_y
rect metal3 [expr {$m2_x + 1.5}] [expr {$m2_y - 0.15}] [expr {$drv_x + 0.15}] [expr {$m2_y + 0.15}]

# Its N+ areas would be the emitter of a lateral NPN into the VQ wells nearby. The P+ ring on VSS
# and the N-well ring on VDD around it collect that current first.
rect nwell [expr {$m2_x - 4.6}] [expr {$m2_y - 3.7}] [expr {$m2_x + 4.6}] [expr {$m2_y + 3.3}]
box [expr {$m2_x - 3.4}]um [expr {$m2_y - 2.5}]um [expr {$m2_x + 3.4}]um [expr {$m2_y + 2.1}]um
erase nwell
ring p [expr {$m2_x - 2.4}] [expr {$m2_y - 1.5}] [expr {$m2_x + 2.4}] [expr {$m2_y + 1.1}]
stack metal1 metal3 $vss_x [expr {$m2_y - 1.0}]
ring n [expr {$m2_x - 3.7}] [expr {$m2_y - 2.8}] [expr {$m2_x + 3.7}] [expr {$m2_y + 2.4}]
stack metal1 metal3 $vdd_x [expr {$m2_y - 3.1}]

# MP_M2: D on FEED, S on DRV, gate on VSS
# Its well joins the N-well ring on VDD, so that the RF left on FEED cannot pump VQ through its junctions.
place MP_M2 sg13_lv_pmos [expr {$m2_x - 0.2}] $mp_y w 0.4 l 0.5 nf 1 {*}$bare
bring_out [expr {$m2_x - 0.2}] $mp_y 0.31 1.5 0.34 1.0
rect nwell [expr {$m2_x - 1.1}] [expr {$m2_y + 3.0}] [expr {$m2_x + 0.7}] [expr {$mp_y + 0.7}]
run2 $vss_x [expr {$m2_x - 0.2}] [expr {$mp_y + 1.0}]
via metal2 $vss_x [expr {$mp_y + 1.0}]
via metal2 [expr {$m2_x + 1.3}] $mp_y
rect metal3 [expr {$m2_x + 1.1}] [expr {$mp_y - 0.15}] [expr {$drv_x + 0.15}] [expr {$mp_y + 0.15}]
rect metal3 [expr {$drv_x - 0.15}] 10.8 [expr {$drv_x + 0.15}] [expr {$mp_y + 0.15}]

# R_FEED: rhigh, five segments (b = 4), G at the foot and FEED at the head
# Magic's own rhigh lacks nSD and EXTBlock, so the kit's KLayout PCell draws it and Magic writes its
# layers as read.
set r_x 40.3
set r_y 22.13
exec -ignorestderr $::env(PYTHON_EXE) layout/pcell.py build/gds/r_feed.gds r_feed rhigh w=0.5u l=11.45u b=4
gds readonly true
gds read build/gds/r_feed.gds
box ${r_x}um ${r_y}um ${r_x}um ${r_y}um
getcell r_feed child 0 0
identify R_FEED
select clear
set head_x [expr {$r_x + 2.97}]
via metal1 [expr {$r_x + 0.25}] [expr {$r_y - 0.28}]
rect metal2 $strap_end 19.99 [expr {$r_x + 0.45}] 20.19
rect metal2 [expr {$r_x + 0.05}] 19.99 [expr {$r_x + 0.45}] [expr {$r_y - 0.08}]
via metal1 $head_x $m2_y
run2 $head_x [expr {$m2_x - 1.7}] $m2_y
rect metal2 [expr {$m2_x - 1.9}] $m2_y [expr {$m2_x - 1.5}] $mp_y

# C_FEED: bottom plate on the VSS rail, top plate bridged on TopMetal1 to a via stack at R_FEED's head
place C_FEED cap_cmim $m2_x [expr {$m2_y + 2.0}] w 6 l 6
stack metal3 metal5 $vss_x [expr {$m2_y + 3.0}]
stack metal2 metal5 $head_x $m2_y
rect metal5 [expr {$head_x - 0.7}] [expr {$m2_y - 0.7}] [expr {$head_x + 0.7}] [expr {$m2_y + 0.7}]
rect via5 [expr {$head_x - 0.5}] [expr {$m2_y - 0.5}] [expr {$head_x + 0.5}] [expr {$m2_y + 0.5}]
rect metal6 [expr {$head_x - 1.0}] [expr {$m2_y - 1.1}] [expr {$m2_x - 2.3}] [expr {$m2_y + 1.1}]

# vertical rails of the driver
rect metal3 [expr {$vq_x - 0.15}] 13.15 [expr {$vq_x + 0.15}] $core_top
rect metal3 [expr {$vss_x - 0.15}] 0.3 [expr {$vss_x + 0.15}] [expr {$mp_y + 1.2}]
rect metal3 [expr {$small_x - 0.15}] 23.8 [expr {$small_x + 0.15}] $core_top
label_pin VQ metal3 $vq_x $pin_y
label_pin DATA metal3 $small_x $pin_y
rect metal3 [expr {$vdd_x - 0.15}] [expr {$m2_y - 3.3}] [expr {$vdd_x + 0.15}] $core_top
label_pin VDD metal3 $vdd_x $pin_y

# VQ across the top to the PMOS column, VSS along the bottom to the NMOS column
rect metal4 [expr {$vq_x - 0.2}] [expr {$rail_y - 0.2}] [expr {$px_right + 2.01}] [expr {$rail_y + 0.2}]
stack metal3 metal4 $vq_x $rail_y
stack metal3 metal4 [expr {$px_right + 0.81}] $rail_y
rect metal4 28.0 0.3 [expr {$nx_right + 1.31}] 0.9
foreach x [list 30.0 $vss_x [expr {$nx_right + 0.61}]] {
    stack metal3 metal4 $x 0.6
}

select top cell
gds write build/gds/bsm_core.gds
quit -noprompt
