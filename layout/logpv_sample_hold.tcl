load logpv_sample_hold -force
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc vwire {layer x y1 y2 {w 0.23}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.19}] [expr {$x + 0.145}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.145}] [expr {$x + 0.19}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# tracks are m2 lines drawn at the end over every via that lands on them
set spans [dict create]

proc land {net y x} {
    global spans
    set key "$net $y"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] lo hi
        dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# place a generator cell with its origin at x y, or its left edge at x when left is set
proc place {gen name params x y {left 0}} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}[dict merge [sky130::${gen}_defaults] $params]
    lassign [instance list abutment $name] ax ay
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx fy
    if {$left} {set x [expr {$x - $fx * 0.005}]}
    set dx [expr {$x - ($ax - $fx) * 0.005}]
    set dy [expr {$y - ($ay - $fy) * 0.005}]
    select cell $name
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# one-finger transistor, gate contact below, source and drain leave upwards on m1
proc mos {name gen w l left y {extra {}}} {
    place $gen $name [dict merge [list w $w l $l topc 0 viagl 100 viagr 100] $extra] $left $y 1
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    set hw [expr {($ax2 - $ax1) * 0.0025}]
    set hh [expr {($ay2 - $ay1) * 0.0025}]
    set x [expr {($ax2 + $ax1) * 0.0025}]
    set kind [expr {[string match *pfet* $gen] ? "p" : "n"}]
    set bottom [expr {$y + ($kind eq "p" ? 0.18 : 0.155) - $w / 2.0}]
    return [dict create kind $kind x $x y $y hw $hw hh $hh \
        left [expr {$x - $l / 2.0 - 0.145}] right [expr {$x + $l / 2.0 + 0.145}] \
        bottom $bottom top [expr {$bottom + $w}] gate [expr {$bottom - 0.25}]]
}

proc up {dev side net y} {
    set x [dict get $dev $side]
    vwire m1 $x [expr {[dict get $dev top] - 0.1}] [expr {$y + 0.19}]
    via1 $x $y
    land $net $y $x
}

proc gate {dev net y} {
    set x [dict get $dev x]
    vwire m1 $x [dict get $dev gate] [expr {$y - 0.19}]
    via1 $x $y
    land $net $y $x
}

proc tie {dev side net y} {
    via1 [dict get $dev $side] $y
    land $net $y [dict get $dev $side]
}

proc ring {dev net y} {
    foreach x [list [expr {[dict get $dev x] - [dict get $dev hw]}] [expr {[dict get $dev x] + [dict get $dev hw]}]] {
        via1 $x $y
        land $net $y $x
    }
}

proc jumper {net x y1 y2} {
    vwire m3 $x $y1 $y2 0.3
    foreach y [list $y1 $y2] {
        via2 $x $y
        land $net $y $x
    }
}

proc well {devices} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach dev $devices {
        set x1 [expr {min($x1, [dict get $dev x] - [dict get $dev hw])}]
        set x2 [expr {max($x2, [dict get $dev x] + [dict get $dev hw])}]
        set y1 [expr {min($y1, [dict get $dev y] - [dict get $dev hh])}]
        set y2 [expr {max($y2, [dict get $dev y] + [dict get $dev hh])}]
    }
    rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
}

# track heights
set input {load_off 0.0 phi3 0.8 phi2 1.6 phi1 2.4}
set phase {nor_mid 6.7 load_on 7.5 load_off 8.3 phi3_n 9.1 phi3 9.9 phi2_n 10.7 phi2 11.5 phi1_n 12.3 phi1 13.1 vbp_load 13.9}
set channel {load 20.9 col 21.7 sig 23.1 drk 24.5}
set logic_vss 4.2
set logic_vdd 4.9
set switch_row 17.4
set switch_vss 16.9
set switch_vdd 17.9
set vss_spine -3.0
set vdd_spine -5.5


set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt

# devices are placed left to right from a cursor, with a wider gap where the well type changes
proc row {specs y} {
    global cursor
    set placed {}
    foreach spec $specs {
        lassign $spec name gen w l extra
        if {$name eq "|"} {
            set cursor [expr {$cursor + 0.9}]
            continue
        }
        set dev [mos $name $gen $w $l $cursor $y $extra]
        set cursor [expr {$cursor + 2 * [dict get $dev hw] + 0.6}]
        dict set placed $name $dev
    }
    return $placed
}

# switch row
set cursor 8.0
set switches [row [list \
    [list Mdummy1 $pfet 4 2] \
    [list Mload1 $pfet 4 2] \
    [list Mload2 $pfet 4 2] \
    [list Mload3 $pfet 4 2] \
    [list Mdummy2 $pfet 4 2] \
    [list Mload_switch_p $pfet 1 1] \
    [list Ms1_p $pfet_lvt 2 0.35] \
    [list Ms2_p $pfet_lvt 2 0.35] \
    [list Ms3_p $pfet_lvt 2 0.35] \
    {|} \
    [list Mload_switch_n $nfet 1 1] \
    [list Ms1_n $nfet_lvt 1 0.15] \
    [list Ms2_n $nfet_lvt 1 0.15] \
    [list Ms3_n $nfet_lvt 1 0.15] \
    [list Ms3_dummy $nfet_lvt 0.5 0.15] \
] $switch_row]

set pdevs {}
dict for {name dev} $switches {
    if {[dict get $dev kind] eq "n"} {
        ring $dev vss $switch_vss
    } else {
        ring $dev vdd $switch_vdd
        lappend pdevs $dev
    }
}
well $pdevs

foreach name {Mdummy1 Mdummy2} {
    set dev [dict get $switches $name]
    tie $dev left vdd $switch_vdd
    tie $dev right vdd $switch_vdd
    set x [dict get $dev left]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $dev bottom] - 0.3}] [expr {$x + 0.345}] [expr {[dict get $dev bottom] + 0.1}]
}
foreach name {Mload1 Mload2 Mload3} {
    set dev [dict get $switches $name]
    tie $dev left vdd $switch_vdd
    up $dev right load [dict get $channel load]
    gate $dev vbp_load [dict get $phase vbp_load]
}

# source and drain nets of each switch, and its gate
foreach {name left right control} {
    Mload_switch_p col load load_off
    Mload_switch_n load col load_on
    Ms1_p col sig phi1_n
    Ms1_n col sig phi1
    Ms2_p col drk phi2_n
    Ms2_n col drk phi2
    Ms3_p sig drk phi3_n
    Ms3_n sig drk phi3
    Ms3_dummy drk drk phi3_n
} {
    set dev [dict get $switches $name]
    up $dev left $left [dict get $channel $left]
    up $dev right $right [dict get $channel $right]
    gate $dev $control [dict get $phase $control]
}

# logic row, pfets on the vdd rail and nfets on the vss rail
set cursor -2.0
set logic [row [list \
    [list Mphi1_inverter_p $pfet 0.84 0.15] \
    [list Mnor_p1 $pfet 0.84 0.15] \
    [list Mnor_p2 $pfet 0.84 0.15] \
    [list Mphi2_inverter_p $pfet 0.84 0.15] \
    [list Mphi3_inverter_p $pfet 0.84 0.15] \
    [list Mload_inverter_p $pfet 0.84 0.15] \
] [expr {$logic_vdd - 0.18}]]
well [dict values $logic]
set cursor [expr {$cursor + 0.9}]
set logic [dict merge $logic [row [list \
    [list Mphi1_inverter_n $nfet 0.42 0.15] \
    [list Mnor_n1 $nfet 0.42 0.15] \
    [list Mnor_n2 $nfet 0.42 0.15] \
    [list Mphi2_inverter_n $nfet 0.42 0.15] \
    [list Mphi3_inverter_n $nfet 0.42 0.15] \
    [list Mload_inverter_n $nfet 0.42 0.15] \
] [expr {$logic_vss - 0.155}]]]

# left strip, right strip and gate of each logic device
foreach {name left right control} {
    Mphi1_inverter_p vdd phi1_n phi1
    Mphi1_inverter_n vss phi1_n phi1
    Mphi2_inverter_p vdd phi2_n phi2
    Mphi2_inverter_n vss phi2_n phi2
    Mphi3_inverter_p vdd phi3_n phi3
    Mphi3_inverter_n vss phi3_n phi3
    Mnor_p1 vdd nor_mid phi1
    Mnor_p2 nor_mid load_off phi2
    Mnor_n1 vss load_off phi1
    Mnor_n2 vss load_off phi2
    Mload_inverter_p vdd load_on load_off
    Mload_inverter_n vss load_on load_off
} {
    set dev [dict get $logic $name]
    set rail [expr {[dict get $dev kind] eq "p" ? "vdd" : "vss"}]
    set rail_y [expr {$rail eq "vdd" ? $logic_vdd : $logic_vss}]
    ring $dev $rail $rail_y
    foreach side {left right} net [list $left $right] {
        if {$net eq $rail} {
            tie $dev $side $net $rail_y
        } else {
            up $dev $side $net [dict get $phase $net]
        }
    }
    gate $dev $control [dict get $input $control]
}

# phase inputs and load_off cross the logic row on m3
set x [expr {$cursor + 0.2}]
foreach net {phi1 phi2 phi3 load_off} {
    jumper $net $x [dict get $input $net] [dict get $phase $net]
    set x [expr {$x + 0.8}]
}

# capacitor array, columns of three units, C_sig (s) and C_dark (d) interleaved
set array_y 41.7
set pitch 10.36
set columns {}
foreach kind {s d d s s d} index {0 1 2 3 4 5} {
    set cx [expr {4.58 + $index * $pitch}]
    place sky130_fd_pr__cap_mim_m3_1 C$index {w 7.3 l 7.3 ny 3} $cx $array_y
    lappend columns [list $kind $cx]
}
set top_strip_lo -0.99
set top_strip_hi -0.47

# vss sheet under the array
set sheet_lo [expr {$array_y - 14.0}]
rect m1 -3.5 $sheet_lo 61.2 [expr {$array_y + 12.9}]

set sig_bus [expr {$array_y - 15.3}]
set drk_bus [expr {$array_y + 16.2}]
set x_bus [expr {$array_y + 14.5}]
set drk_drop 62.0
foreach column $columns {
    lassign $column kind cx
    if {$kind eq "s"} {
        # bottom plate down to the sheet, top plate down to the sig bus
        rect m3 [expr {$cx - 4.58}] [expr {$array_y - 13.8}] [expr {$cx + 4.58}] [expr {$array_y - 12.7}]
        for {set x [expr {$cx - 4.0}]} {$x < $cx + 4.1} {set x [expr {$x + 1.0}]} {
            via2 $x [expr {$array_y - 13.3}]
            via1 $x [expr {$array_y - 13.3}]
        }
        rect m4 [expr {$cx + $top_strip_lo}] [expr {$sig_bus - 0.5}] [expr {$cx + $top_strip_hi}] [expr {$array_y - 13.3}]
    } else {
        # bottom plate up to the x bus, top plate up to the drk bus
        rect m3 [expr {$cx - 4.58}] [expr {$array_y + 12.7}] [expr {$cx + 4.58}] $x_bus
        rect m4 [expr {$cx + $top_strip_lo}] [expr {$array_y + 13.3}] [expr {$cx + $top_strip_hi}] [expr {$drk_bus + 0.5}]
    }
}
set first_sig [lindex $columns 0 1]
set last_sig [lindex $columns 4 1]
set first_drk [lindex $columns 1 1]
set last_drk [lindex $columns 5 1]
hwire m4 $sig_bus [expr {$first_sig + $top_strip_lo}] [expr {$last_sig + $top_strip_hi}] 1.0
hwire m3 $x_bus [expr {$first_drk - 4.58}] [expr {$last_drk + 4.58}] 1.0
hwire m4 $drk_bus [expr {$first_drk + $top_strip_lo}] [expr {$drk_drop + 0.5}] 1.0

# top plates down to the switch channel
set sig_drop [expr {[lindex $columns 3 1] + ($top_strip_lo + $top_strip_hi) / 2}]
vwire m4 $sig_drop [dict get $channel sig] $sig_bus 0.52
via3 $sig_drop [dict get $channel sig]
via2 $sig_drop [dict get $channel sig]
land sig [dict get $channel sig] $sig_drop
vwire m4 $drk_drop [dict get $channel drk] $drk_bus 1.0
via3 $drk_drop [dict get $channel drk]
via2 $drk_drop [dict get $channel drk]
land drk [dict get $channel drk] $drk_drop

# supplies
vwire m3 $vss_spine $logic_vss [expr {$sheet_lo + 0.5}] 0.3
foreach y [list $logic_vss $switch_vss [expr {$sheet_lo + 0.5}]] {
    via2 $vss_spine $y
}
via1 $vss_spine [expr {$sheet_lo + 0.5}]
land vss $logic_vss $vss_spine
land vss $switch_vss $vss_spine
vwire m3 $vdd_spine $logic_vdd $switch_vdd 0.3
foreach y [list $logic_vdd $switch_vdd] {
    via2 $vdd_spine $y
    land vdd $y $vdd_spine
}

# tracks
dict for {key span} $spans {
    lassign $key net y
    lassign $span lo hi
    hwire m2 $y [expr {$lo - 0.25}] [expr {$hi + 0.25}]
}

# ports
proc pin {net layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    port make
}
pin col m2 [lindex [dict get $spans "col [dict get $channel col]"] 0] [dict get $channel col]
pin x m3 [expr {$last_drk + 4.0}] $x_bus
foreach net {phi1 phi2 phi3} {
    pin $net m2 [lindex [dict get $spans "$net [dict get $input $net]"] 0] [dict get $input $net]
}
pin vbp_load m2 [lindex [dict get $spans "vbp_load [dict get $phase vbp_load]"] 0] [dict get $phase vbp_load]
pin vdd m2 $vdd_spine $switch_vdd
pin vss m2 $vss_spine $switch_vss

gds write logpv_sample_hold
quit -noprompt
