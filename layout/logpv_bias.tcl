load logpv_bias -force

proc grid {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc mcon {x y} {
    centred metal1 $x $y 0.145 0.115
    centred mcon $x $y 0.085 0.085
}

proc via1 {x y} {
    centred metal1 $x $y 0.13 0.16
    centred metal2 $x $y 0.13 0.16
    centred via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    centred metal2 $x $y 0.14 0.185
    centred metal3 $x $y 0.2 0.2
    centred via2 $x $y 0.14 0.14
}

# rail to metal5, with pads wide enough for via4
proc stack {x y} {
    via1 $x $y
    centred metal2 $x $y 0.65 0.65
    centred via2 $x $y 0.14 0.14
    centred metal3 $x $y 0.65 0.65
    centred via3 $x $y 0.16 0.16
    centred metal4 $x $y 0.65 0.65
    centred via4 $x $y 0.59 0.59
}

# tap with its contact stack
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect ${kind}sc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

proc pin {name layer x y half_x half_y} {
    centred $layer $x $y $half_x $half_y
    label $name c $layer
    port make
}

# gencell drops the cell at the box corner. Place it again with its origin
# (the centre of the diffusion) on x y.
proc device {name type x y params} {
    set cell sky130_fd_pr__${type}_01v8
    box 0 0 0 0
    magic::gencell sky130::$cell $name {*}[dict merge [sky130::${cell}_defaults] {guard 0 viagate 0} $params]
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition child 0 0 parent [grid $x] [grid $y]
    identify $name
    lappend ::devices $name
}

proc pitch {l} {
    return [expr {$l + 0.29}]
}

# source/drain strip j of a row
proc strip {x l nf j} {
    return [expr {$x + ($j - $nf / 2.0) * [pitch $l]}]
}

proc finger {x l nf k} {
    return [expr {$x + ($k - ($nf - 1) / 2.0) * [pitch $l]}]
}

# li bar over the gate contacts on one side (1 top, -1 bottom), grown away from the row
proc gatebar {type x y w l nf side} {
    set near [expr {$w / 2.0 + ($type eq "pfet" ? 0.235 : 0.19)}]
    set x1 [expr {[finger $x $l $nf 0] - $l / 2.0}]
    set x2 [expr {[finger $x $l $nf [expr {$nf - 1}]] + $l / 2.0}]
    rect li $x1 [expr {$y + $side * $near}] $x2 [expr {$y + $side * ($near + 0.36)}]
    return [expr {$y + $side * ($near + 0.085)}]
}

# LVS drops a dummy only when gate, source and drain share one net, so each dummy
# gets its own diffusion 0.27 um past the row end and a metal1 cover out to its rails.
proc dummy {name type x_end y w l direction rails} {
    set half [expr {[pitch $l] / 2.0}]
    set x [expr {$x_end + $direction * (0.56 + $half)}]
    device $name $type $x $y [list w $w l $l nf 1 viagate 100]
    set reach [expr {$w / 2.0 + 0.45}]
    rect metal1 [expr {$x - $half - 0.115}] [tcl::mathfunc::min [expr {$y - $reach}] {*}$rails] \
        [expr {$x + $half + 0.115}] [tcl::mathfunc::max [expr {$y + $reach}] {*}$rails]
    return $x
}

set devices {}

# metal2 tracks, each drawn last over the span of the vias that landed on it
set spans [dict create]

proc land {net y x} {
    global spans
    set key [list $net $y]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

proc drop {net x y_from} {
    global track
    set y [dict get $track $net]
    vwire metal1 $x $y_from $y 0.23
    via1 $x $y
    land $net $y $x
}

# track heights, the main row's drains below the upper rows' nets
set track {
    iref 3.6 master_fast 4.3 vbp_load 5.0 load_fast 5.7
    fast_q 6.4 vbp_load_upper 6.4 vbp 7.1 vbn 7.8 vbnc 8.5 vbpc 9.2
}
set y_vss 0.5
set y_main 2.0
set y_base 10.3
set y_load_base 7.3
set y_rail 12.4
set x_break 18.6

# mirror row
# Two 16-finger halves meet at the middle, where the single master finger (vbp) faces the
# single switched master finger across a diffusion break. Sources are the odd strips.
set drains {
    left  {load_fast load_fast vbp_load load_fast iref load_fast master_fast load_fast vbp}
    right {master_fast master_fast load_fast master_fast iref load_fast vbp_load load_fast load_fast}
}
foreach half {left right} x [list -$x_break $x_break] {
    device mirror_$half nfet $x $y_main {w 1 l 2 nf 16}
    for {set j 0} {$j <= 16} {incr j} {
        set x_strip [strip $x 2 16 $j]
        if {$j % 2} {
            vwire metal1 $x_strip $y_vss $y_main 0.23
        } else {
            drop [lindex [dict get $drains $half] [expr {$j / 2}]] $x_strip $y_main
        }
    }
    set bar [gatebar nfet $x $y_main 1 2 16 1]
}
# gate bars joined across the break
rect li [expr {-$x_break + 8}] [expr {$y_main + 0.69}] [expr {$x_break - 8}] [expr {$y_main + 1.05}]
set row_end [strip $x_break 2 16 16]
dummy mirror_dummy_left nfet -$row_end $y_main 1 2 -1 $y_vss
set x_dummy [dummy mirror_dummy_right nfet $row_end $y_main 1 2 1 $y_vss]
foreach side {-1 1} {
    set x [expr {$side * [finger $x_break 2 16 7]}]
    mcon $x $bar
    drop iref $x $bar
}

# substrate rail under the mirror row
set rail_end [expr {$x_dummy + 0.2}]
tap p [expr {-$rail_end + 0.2}] [expr {$y_vss - 0.085}] [expr {$rail_end - 0.2}] [expr {$y_vss + 0.085}]
rect metal1 -$rail_end [expr {$y_vss - 0.4}] $rail_end [expr {$y_vss + 0.4}]
pin vss metal1 0 $y_vss 1.0 0.4

# speed switches
set x_master_switch -37.5
set x_load_switch -35.5
set y_switch [expr {$y_base + 0.5}]
foreach name {master_switch load_switch} {
    device $name nfet [set x_$name] $y_switch {w 1 l 0.15 nf 1}
}
foreach {x net} [list \
    [expr {$x_master_switch - 0.22}] master_fast [expr {$x_master_switch + 0.22}] vbp \
    [expr {$x_load_switch - 0.22}] load_fast [expr {$x_load_switch + 0.22}] vbp_load \
] {
    drop $net $x $y_switch
}
rect li [expr {$x_master_switch - 0.085}] [expr {$y_switch - 0.69}] \
    [expr {$x_load_switch + 0.085}] [expr {$y_switch - 1.05}]
set x [expr {($x_master_switch + $x_load_switch) / 2.0}]
mcon $x [expr {$y_switch - 0.775}]
drop fast_q $x [expr {$y_switch - 0.775}]

# nmos cascode diode
set x_vbnc -29.8
set y [expr {$y_base + 0.21}]
device vbnc_diode nfet $x_vbnc $y {w 0.42 l 8 nf 1}
drop vbnc [strip $x_vbnc 8 1 0] $y
vwire metal1 [strip $x_vbnc 8 1 1] $y $y_rail 0.23
set bar [gatebar nfet $x_vbnc $y 0.42 8 1 -1]
mcon $x_vbnc $bar
drop vbnc $x_vbnc $bar

# vbn diode and its copy feeding vbpc
set x_pair -19.2
set y [expr {$y_base + 0.5}]
device vbn_pair nfet $x_pair $y {w 1 l 2 nf 2}
drop vbn [strip $x_pair 2 2 0] $y
vwire metal1 $x_pair $y $y_rail 0.23
drop vbpc [strip $x_pair 2 2 2] $y
set bar [gatebar nfet $x_pair $y 1 2 2 -1]
set x [finger $x_pair 2 2 0]
mcon $x $bar
drop vbn $x $bar
dummy vbn_dummy_left nfet [strip $x_pair 2 2 0] $y 1 2 -1 $y_rail
set x_nmos_end [dummy vbn_dummy_right nfet [strip $x_pair 2 2 2] $y 1 2 1 $y_rail]

# substrate rail over the upper nmos
set x_well [expr {$x_nmos_end + 1.29 + 0.9}]
tap p [expr {-$rail_end + 0.2}] [expr {$y_rail - 0.085}] [expr {$x_well - 1.0}] [expr {$y_rail + 0.085}]
rect metal1 -$rail_end [expr {$y_rail - 0.4}] [expr {$x_well - 0.8}] [expr {$y_rail + 0.4}]

# pmos cascode diode
set x_vbpc [expr {$x_well + 0.5 + 8.29}]
set y [expr {$y_base + 0.21}]
device vbpc_diode pfet $x_vbpc $y {w 0.42 l 16 nf 1}
drop vbpc [strip $x_vbpc 16 1 0] $y
vwire metal1 [strip $x_vbpc 16 1 1] $y $y_rail 0.23
set bar [gatebar pfet $x_vbpc $y 0.42 16 1 -1]
mcon $x_vbpc $bar
drop vbpc $x_vbpc $bar

# vbp diode between its two copies, each unit on its own diffusion, sources on the left
set y [expr {$y_base + 0.5}]
set x_first [expr {$x_vbpc + 8.29 + 1.0 + 1.29 + 2.85}]
set units {vbn vbp vbnc}
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$x_first + 2.85 * $k}]
    device vbp_unit$k pfet $x $y {w 1 l 2 nf 1}
    vwire metal1 [expr {$x - 1.145}] $y $y_rail 0.23
    drop [lindex $units $k] [expr {$x + 1.145}] $y
    gatebar pfet $x $y 1 2 1 -1
}
set x_last [expr {$x_first + 5.7}]
rect li [expr {$x_first - 1.0}] [expr {$y - 0.735}] [expr {$x_last + 1.0}] [expr {$y - 1.095}]
set x [expr {$x_first + 2.85}]
mcon $x [expr {$y - 0.82}]
drop vbp $x [expr {$y - 0.82}]
dummy vbp_dummy_left pfet [expr {$x_first - 1.145}] $y 1 2 -1 $y_rail
set x_dummy [dummy vbp_dummy_right pfet [expr {$x_last + 1.145}] $y 1 2 1 $y_rail]

# follower load diode, dropped lower where only its own track runs beneath
set x_load [expr {$x_dummy + 1.29 + 1.0 + 1.29}]
set y [expr {$y_load_base + 2.0}]
device vbp_load_diode pfet $x_load $y {w 4 l 2 nf 1}
vwire metal1 [expr {$x_load - 1.145}] $y $y_rail 0.23
drop vbp_load_upper [expr {$x_load + 1.145}] $y
set bar [gatebar pfet $x_load $y 4 2 1 -1]
mcon $x_load $bar
drop vbp_load_upper $x_load $bar

# power-down switches
# The pull-ups on power_down_n stand in the n-well right of the load diode, the local
# inverter straddles the well edge, and the pull-downs on power_down follow past it.
# The pfets sit 45 nm higher than the nfets, so that every gate contact is on one bar height.
set y_down_n [expr {$y_base + 0.21}]
set y_down_p [expr {$y_down_n + 0.045}]
set y_bar [expr {$y_down_n - 0.4}]
set y_gate [expr {$y_bar - 0.085}]
set y_power_down_n 11.6
set x_stub [expr {$x_load + 2.665}]
set x_up [expr {$x_load + 3.865}]
set pulled {vbp_load_upper vbp vbpc}
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$x_up + 1.85 * $k}]
    device up_$k pfet $x $y_down_p {w 0.42 l 1 nf 1}
    vwire metal1 [expr {$x - 0.645}] $y_down_p $y_rail 0.23
    drop [lindex $pulled $k] [expr {$x + 0.645}] $y_down_p
}
rect li [expr {$x_stub - 0.2}] [expr {$y_bar - 0.36}] [expr {$x_up + 3.7 + 0.5}] $y_bar
mcon $x_stub $y_gate
vwire metal1 $x_stub $y_gate $y_power_down_n 0.23
via1 $x_stub $y_power_down_n

set x_inverter_p [expr {$x_up + 3.7 + 1.425}]
set y [expr {$y_down_p + 0.21}]
device inverter_p pfet $x_inverter_p $y {w 0.84 l 0.15 nf 1}
vwire metal1 [expr {$x_inverter_p - 0.22}] $y $y_rail 0.23
set x_drain_p [expr {$x_inverter_p + 0.22}]
vwire metal1 $x_drain_p $y $y_power_down_n 0.23
via1 $x_drain_p $y_power_down_n
hwire metal2 [expr {$x_stub - 0.13}] [expr {$x_drain_p + 0.13}] $y_power_down_n 0.3
set x_switch_well_end [expr {$x_drain_p + 0.36}]
set x_inverter_n [expr {$x_switch_well_end + 0.71}]
device inverter_n nfet $x_inverter_n $y_down_n {w 0.42 l 0.15 nf 1}
set x_drain_n [expr {$x_inverter_n - 0.22}]
vwire metal1 $x_drain_n $y_down_n $y_power_down_n 0.23
hwire metal1 $x_drain_p $x_drain_n $y_power_down_n 0.23
vwire metal1 [expr {$x_inverter_n + 0.22}] $y_down_n $y_rail 0.23

set x_down [expr {$x_inverter_n + 1.425}]
set pulled {iref vbn vbnc}
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$x_down + 1.85 * $k}]
    device down_$k nfet $x $y_down_n {w 0.42 l 1 nf 1}
    vwire metal1 [expr {$x - 0.645}] $y_down_n $y_rail 0.23
    drop [lindex $pulled $k] [expr {$x + 0.645}] $y_down_n
}
rect li [expr {$x_inverter_p - 0.085}] [expr {$y_bar - 0.36}] [expr {$x_down + 3.7 + 0.5}] $y_bar
set x_power_down [expr {($x_drain_p + $x_drain_n) / 2.0}]
mcon $x_power_down $y_gate
via1 $x_power_down $y_gate
via2 $x_power_down $y_gate

# substrate rail over the pull-downs, tied to the shield
set x_rail_start [expr {$x_switch_well_end + 0.3}]
set x_rail_end [expr {$x_down + 3.7 + 1.3}]
tap p [expr {$x_rail_start + 0.2}] [expr {$y_rail - 0.085}] [expr {$x_rail_end - 0.2}] [expr {$y_rail + 0.085}]
hwire metal1 $x_rail_start $x_rail_end $y_rail 0.8
stack [expr {$x_rail_end - 0.7}] $y_rail

# n-well and its tie
set x_well_end [expr {$x_load + 1.29 + 0.6}]
rect nwell $x_well [expr {$y_base - 0.6}] $x_switch_well_end [expr {$y_rail + 0.5}]
rect nwell [expr {$x_load - 1.8}] [expr {$y_load_base - 0.4}] $x_well_end $y_base
tap n [expr {$x_well + 0.5}] [expr {$y_rail - 0.085}] [expr {$x_switch_well_end - 0.5}] [expr {$y_rail + 0.085}]
hwire metal1 [expr {$x_well + 0.3}] [expr {$x_switch_well_end - 0.3}] $y_rail 0.8
pin vdd metal1 [expr {($x_well + $x_well_end) / 2.0}] $y_rail 1.0 0.4

# shield ties, and a metal4 strap that joins the two substrate rails
foreach x {-30.0 30.0} {
    stack $x $y_vss
}
via1 -30.0 $y_rail
via2 -30.0 $y_rail
centred metal3 -30.0 $y_rail 0.25 0.25
centred via3 -30.0 $y_rail 0.16 0.16
vwire metal4 -30.0 $y_vss [expr {$y_rail + 0.3}] 0.6

# light shield extent, over all wiring and 2 um past every device and tap
proc bounds {} {
    set bounds [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $bounds
}
select top cell
lassign [bounds] sheet_x1 sheet_y1 sheet_x2 sheet_y2
box values -1000um -1000um 1000um 1000um
select area psd,nsd
set boxes [list [bounds]]
foreach name $devices {
    select cell $name
    lappend boxes [bounds]
}
foreach bounds $boxes {
    lassign $bounds x1 y1 x2 y2
    set sheet_x1 [expr {min($sheet_x1, $x1 - 2.0)}]
    set sheet_y1 [expr {min($sheet_y1, $y1 - 2.0)}]
    set sheet_x2 [expr {max($sheet_x2, $x2 + 2.0)}]
    set sheet_y2 [expr {max($sheet_y2, $y2 + 2.0)}]
}
foreach corner {x1 y1} {
    set sheet_$corner [expr {floor([set sheet_$corner] * 10) / 10.0}]
}
foreach corner {x2 y2} {
    set sheet_$corner [expr {ceil([set sheet_$corner] * 10) / 10.0}]
}

# bias lines up to the top edge
set x_load_riser [expr {$x_well_end + 1.5}]
foreach {net x} [list vbpc -7.5 vbnc -6.5 vbn -5.5 vbp -4.5 vbp_load $x_load_riser] {
    set y_low [dict get $track $net]
    vwire metal3 $x $y_low $sheet_y2 0.3
    foreach key [list $net ${net}_upper] {
        if {[dict exists $track $key]} {
            via2 $x [dict get $track $key]
            land $key [dict get $track $key] $x
        }
    }
    pin $net metal3 $x [expr {$sheet_y2 - 0.2}] 0.15 0.2
}

vwire metal3 $x_power_down $y_gate $sheet_y2 0.3
pin power_down metal3 $x_power_down [expr {$sheet_y2 - 0.2}] 0.15 0.2

# inputs from the left edge
foreach net {iref fast_q} {
    land $net [dict get $track $net] [expr {$sheet_x1 + 0.2}]
}

# tracks
dict for {key extent} $spans {
    lassign $key net y
    lassign $extent low high
    hwire metal2 [expr {$low - 0.2}] [expr {$high + 0.2}] $y 0.3
}
foreach net {iref fast_q} {
    pin $net metal2 [expr {$sheet_x1 + 0.2}] [dict get $track $net] 0.2 0.15
}

# light shield
rect metal5 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2

gds write logpv_bias
quit -noprompt
