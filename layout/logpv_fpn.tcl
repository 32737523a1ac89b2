load logpv_fpn -force
units microns
snap internal

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {half 0.1}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc mcon {x y} {
    pad mcon $x $y 0.085
    pad metal1 $x $y 0.145
}

proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    pad metal1 $x $y 0.16
    pad metal2 $x $y 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    pad metal2 $x $y 0.19
    pad metal3 $x $y 0.25
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    pad via3 $x $y 0.16
}

proc port_label {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# gencell places the boundary corner, not the centre, at the box
proc centre {instance x y} {
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]]um [grid [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
}

# pin offsets follow the kit generator's drawing of a one-finger device with its gate
# contacted on one side only, which shifts the diffusion away from that contact.
proc device {name type w l gate x y} {
    box 0 0 0 0
    set side [expr {$gate eq "top" ? {botc 0} : {topc 0}}]
    magic::gencell sky130::$type $name {*}[dict merge [sky130::${type}_defaults] [list w $w l $l nf 1] $side]
    centre $name $x $y

    set pfet [string match *pfet* $type]
    set shift [expr {($gate eq "top" ? -1 : 1) * ($pfet ? 0.18 : 0.155)}]
    set bottom [expr {$y + $shift - $w / 2.0}]
    set top [expr {$y + $shift + $w / 2.0}]
    set reach [expr {$pfet ? 0.32 : 0.275}]
    return [dict create x $x strip [expr {$l / 2.0 + 0.145}] jog [expr {$l / 2.0 + 0.595}] \
        bottom $bottom top $top gate [expr {$gate eq "top" ? $top + $reach : $bottom - $reach}] \
        ring [expr {$w / 2.0 + ($pfet ? 0.74 : 0.715)}]]
}

proc strip {device side} {
    return [expr {[dict get $device x] + ($side eq "left" ? -1 : 1) * [dict get $device strip]}]
}

# channel tracks on metal2, crossed by metal1 stubs
set tracks {phi2 feedback_stack feedback_nor park_stack park_nor zero_n feedback feedback_n park park_n zero phi2_n vdd vss}
array set span {}

proc track {net} {
    return [expr {2.8 + 0.5 * [lsearch $::tracks $net]}]
}

proc extend {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

proc drop {stubs net} {
    set x [dict get $stubs $net]
    via1 $x [track $net]
    extend $net $x
}

# logic column
set ring_top 13.3
set nfet_y 1.175

proc column {name x pdevice ndevice gate pnets nnets} {
    global ring_top nfet_y
    lassign $pdevice ptype pw pl
    lassign $ndevice ntype nw nl
    set p [device ${name}_p $ptype $pw $pl bottom $x [expr {$ring_top - $pw / 2.0 - 0.74}]]
    set n [device ${name}_n $ntype $nw $nl top $x $nfet_y]
    mcon $x [expr {$ring_top - 0.085}]
    mcon $x [expr {$nfet_y - [dict get $n ring] + 0.085}]

    vwire metal1 $x [dict get $p gate] [dict get $n gate]
    set stubs [dict create $gate $x]

    foreach side {left right} pnet $pnets nnet $nnets {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set pjog [expr {$x + $sign * [dict get $p jog]}]
        set njog [expr {$x + $sign * [dict get $n jog]}]
        set pend ""
        set nend ""
        if {$pnet eq "vdd"} {
            vwire metal1 [strip $p $side] [dict get $p top] [expr {$ring_top - 0.1}] 0.115
        } else {
            set pend [expr {[dict get $p bottom] + 0.17}]
            hwire metal1 [expr {$pend - 0.085}] [strip $p $side] $pjog 0.085
        }
        if {$nnet eq "vss"} {
            vwire metal1 [strip $n $side] [dict get $n bottom] 0.3 0.115
        } else {
            set nend [expr {[dict get $n top] - 0.17}]
            hwire metal1 [expr {$nend + 0.085}] [strip $n $side] $njog 0.085
        }
        if {$pnet eq $nnet} {
            vwire metal1 $pjog $pend $nend
            dict set stubs $pnet $pjog
            continue
        }
        if {$pend ne ""} {
            vwire metal1 $pjog $pend [expr {[track $pnet] - 0.1}]
            dict set stubs $pnet $pjog
        }
        if {$nend ne ""} {
            vwire metal1 $njog $nend [expr {[track $nnet] + 0.1}]
            dict set stubs $nnet $njog
        }
    }
    return $stubs
}

# non-overlap logic
set inverter_p {sky130_fd_pr__pfet_01v8 0.84 0.15}
set inverter_n {sky130_fd_pr__nfet_01v8 0.42 0.15}
set nor_p {sky130_fd_pr__pfet_01v8 1.68 0.15}
set delay_p {sky130_fd_pr__pfet_01v8 0.84 1}
set delay_n {sky130_fd_pr__nfet_01v8 0.42 1}

foreach {name x pfet nfet gate pnets nnets} {
    invert          3.0   inverter_p inverter_n phi2         {vdd phi2_n} {vss phi2_n}
    buffer          5.5   inverter_p inverter_n phi2_n       {vdd zero} {vss zero}
    delay           8.425 delay_p    delay_n    zero         {vdd zero_n} {vss zero_n}
    park_nor1       11.35 nor_p      inverter_n zero_n       {park_stack vdd} {vss park_nor}
    park_nor2       13.85 nor_p      inverter_n feedback     {park_stack park_nor} {vss park_nor}
    park_invert     16.35 inverter_p inverter_n park_nor     {vdd park_n} {vss park_n}
    park_buffer     18.85 inverter_p inverter_n park_n       {vdd park} {vss park}
    feedback_nor1   21.35 nor_p      inverter_n zero         {feedback_stack vdd} {vss feedback_nor}
    feedback_nor2   23.85 nor_p      inverter_n park         {feedback_stack feedback_nor} {vss feedback_nor}
    feedback_invert 26.35 inverter_p inverter_n feedback_nor {vdd feedback_n} {vss feedback_n}
    feedback_buffer 28.85 inverter_p inverter_n feedback_n   {vdd feedback} {vss feedback}
} {
    set stubs [column $name $x [set $pfet] [set $nfet] $gate $pnets $nnets]
    foreach net [lsort -unique [concat $gate $pnets $nnets]] {
        if {$net ni {vdd vss}} {
            drop $stubs $net
        }
    }
}

# one n-well for the logic pfets
rect nwell 1.945 9.96 29.905 13.48

# supply rails
hwire metal1 13.2 0.85 29.905 0.25
hwire metal1 0.3 0.25 29.905 0.3
vwire metal1 1.0 [track vdd] 13.2 0.15
vwire metal1 0.4 0.3 [track vss] 0.15
via1 1.0 [track vdd]
via1 0.4 [track vss]
extend vdd 1.0
extend vss 0.4
port_label vdd metal1 0.85 12.95 2.0 13.45
port_label vss metal1 0.25 0 2.0 0.6

# switches
set switch_y 11.9
set lvt_p sky130_fd_pr__pfet_01v8_lvt
set lvt_n sky130_fd_pr__nfet_01v8_lvt
set park_p [device Mpark_p $lvt_p 2 0.35 bottom 32.4 $switch_y]
set park_n [device Mpark_n $lvt_n 2 0.15 bottom 35.155 $switch_y]
set feedback_n [device Mfeedback_n $lvt_n 2 0.15 bottom 37.755 $switch_y]
set feedback_p [device Mfeedback_p $lvt_p 2 0.35 bottom 40.51 $switch_y]
set zero_n [device Mzero_n $lvt_n 2 0.15 bottom 43.265 $switch_y]
set zero_p [device Mzero_p $lvt_p 2 0.35 bottom 46.02 $switch_y]

# switch gates and ring ties down to the channel
foreach {switch gate body} [list $park_p park_n vdd $park_n park vss $feedback_n feedback vss \
        $feedback_p feedback_n vdd $zero_n zero vss $zero_p phi2_n vdd] {
    set x [dict get $switch x]
    set ring [expr {$switch_y - [dict get $switch ring] + 0.085}]
    vwire metal1 $x [dict get $switch gate] [expr {[track $gate] - 0.1}]
    mcon [expr {$x + 0.6}] $ring
    vwire metal1 [expr {$x + 0.6}] $ring [expr {[track $body] - 0.1}]
    extend $gate $x
    extend $body [expr {$x + 0.6}]
}
via1 [dict get $park_p x] [track park_n]
via1 [dict get $park_n x] [track park]
via1 [dict get $feedback_n x] [track feedback]
via1 [dict get $feedback_p x] [track feedback_n]
via1 [dict get $zero_n x] [track zero]
via1 [dict get $zero_p x] [track phi2_n]
via1 [expr {[dict get $park_p x] + 0.6}] [track vdd]
via1 [expr {[dict get $park_n x] + 0.6}] [track vss]
via1 [expr {[dict get $feedback_n x] + 0.6}] [track vss]
via1 [expr {[dict get $feedback_p x] + 0.6}] [track vdd]
via1 [expr {[dict get $zero_n x] + 0.6}] [track vss]
via1 [expr {[dict get $zero_p x] + 0.6}] [track vdd]

# switch strips, inner pairs low and outer pairs high
set low 14.3
set high 15.1

proc bridge {a b y} {
    vwire metal1 $a 12.9 $y 0.115
    vwire metal1 $b 12.9 $y 0.115
    hwire metal1 $y $a $b 0.15
}

proc middle {a b} {
    return [expr {($a + $b) / 2.0}]
}

bridge [strip $park_p right] [strip $park_n left] $low
bridge [strip $park_p left] [strip $park_n right] $high
bridge [strip $feedback_n right] [strip $feedback_p left] $low
bridge [strip $feedback_n left] [strip $feedback_p right] $high
bridge [strip $zero_n right] [strip $zero_p left] $low
bridge [strip $zero_n left] [strip $zero_p right] $high

# f between park and feedback
set f_park [middle [strip $park_p right] [strip $park_n left]]
via1 $f_park $low
via1 [strip $feedback_n left] $low
hwire metal2 $low $f_park [strip $feedback_n left] 0.15

# out between feedback and auto-zero
set out_feedback [middle [strip $feedback_n right] [strip $feedback_p left]]
set out_zero [middle [strip $zero_n right] [strip $zero_p left]]
via1 $out_feedback $low
via1 $out_zero $low
hwire metal2 $low $out_feedback $out_zero 0.15
port_label out metal2 $out_feedback [expr {$low - 0.15}] $out_zero [expr {$low + 0.15}]

# vcm to the park switch
set vcm_park [middle [strip $park_p left] [strip $park_n right]]
via1 $vcm_park $high
hwire metal2 $high 31.0 $vcm_park 0.15
port_label vcm metal2 31.0 [expr {$high - 0.15}] 31.6 [expr {$high + 0.15}]

# C_f array
# unjoined bottom contacts (bconnect 0) leave room for the metal4 bar that joins the top plates.
set cap_x 39.0
set cap_y 26.0
box [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cf {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7.3 l 7.3 nx 2 ny 2 bconnect 0}]
centre Cf $cap_x $cap_y
rect metal3 [expr {$cap_x - 0.6}] [expr {$cap_y - 8.3}] [expr {$cap_x + 0.6}] [expr {$cap_y + 8.3}]
rect metal4 [expr {$cap_x - 9.365}] [expr {$cap_y - 9.4}] [expr {$cap_x + 7.905}] [expr {$cap_y - 8.6}]

# dummy units round C_f, a column on its left and a row above, with both plates on vss;
# the right side is the strip's edge and the bottom holds the x and f risers
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cf_dummy_left {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7.3 l 7.3 nx 1 ny 2 bconnect 0}]
centre Cf_dummy_left [expr {$cap_x - 15.54}] $cap_y
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cf_dummy_top {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7.3 l 7.3 nx 3 ny 1 bconnect 0}]
centre Cf_dummy_top [expr {$cap_x - 5.18}] [expr {$cap_y + 13.35}]

# each dummy's top plate bridged to its edge strip, and its bottom plate down to the vss sheet
set dummy_units {}
foreach bottom [list [expr {$cap_y - 8.3}] [expr {$cap_y + 0.6}]] {
    lappend dummy_units [list [expr {$cap_x - 20.12}] $bottom]
}
foreach column {0 1 2} {
    lappend dummy_units [list [expr {$cap_x - 20.12 + 10.36 * $column}] [expr {$cap_y + 9.5}]]
}
foreach unit $dummy_units {
    lassign $unit left bottom
    rect metal4 [expr {$left + 7.0}] [expr {$bottom + 3.3}] [expr {$left + 8.8}] [expr {$bottom + 4.3}]
    via2 [expr {$left + 8.2}] [expr {$bottom + 0.9}]
}
rect metal2 [expr {$cap_x - 20.12}] [expr {$cap_y - 8.0}] [expr {$cap_x - 9.76}] [expr {$cap_y + 8.3}]
rect metal2 [expr {$cap_x - 20.12}] [expr {$cap_y + 8.3}] [expr {$cap_x + 9.76}] [expr {$cap_y + 17.2}]

# f up to the bottom plates
set f_cap [middle [strip $feedback_n left] [strip $feedback_p right]]
via1 $f_cap $high
vwire metal2 $f_cap $high 15.8 0.15
via2 $f_cap 15.8
vwire metal3 $f_cap 15.8 [expr {$cap_y - 8.2}] 0.3

# x up to the top plates
# the metal3 hop of x ends 1.5 um below the MIM plates, clear of the 1.34 um capm.11 spacing.
set x_cap [middle [strip $zero_n left] [strip $zero_p right]]
via1 $x_cap $high
vwire metal2 $x_cap $high 15.65 0.15
via2 $x_cap 15.65
vwire metal3 $x_cap 15.65 16.15 0.25
via3 $x_cap 16.15
vwire metal4 $x_cap 16.15 [expr {$cap_y - 9.0}] 0.25
port_label x metal4 [expr {$cap_x - 2}] [expr {$cap_y - 9.4}] $cap_x [expr {$cap_y - 8.6}]

# vss sheet under C_f
set sheet_x [expr {$cap_x + 9.6}]
rect metal2 [expr {$cap_x - 9.76}] [expr {$cap_y - 8.0}] [expr {$cap_x + 9.76}] [expr {$cap_y + 8.3}]
vwire metal2 $sheet_x [track vss] [expr {$cap_y - 7.9}] 0.15
extend vss $sheet_x

# channel tracks
foreach net $tracks {
    lassign $span($net) x1 x2
    hwire metal2 [track $net] [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]
}
set phi2_x [lindex $span(phi2) 0]
port_label phi2 metal2 [expr {$phi2_x - 0.16}] [expr {[track phi2] - 0.1}] [expr {$phi2_x + 0.16}] [expr {[track phi2] + 0.1}]

# light shield
# metal5 on vss over the whole cell, at least 2 um past every diffusion and poly
set shield_x [expr {[lindex $span(vss) 0] + 1.2}]
via2 $shield_x [track vss]
via3 $shield_x [track vss]
pad metal4 $shield_x [track vss] 0.6
# the sheet goes first, since paint over a contact replaces it
rect metal5 0.1 -1.8 49.0 [expr {$cap_y + 17.2}]
pad via4 $shield_x [track vss] 0.6

gds write logpv_fpn
quit -noprompt
