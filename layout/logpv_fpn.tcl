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

proc label_port {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# channel tracks on metal2, one per net
set tracks {phi2 fb_stack fb_nor park_stack park_nor zero_n feedback feedback_n park park_n zero phi2_n vdd vss}
proc track {net} {
    return [expr {2.8 + 0.5 * [lsearch $::tracks $net]}]
}

# place a generator device centred at x y and return its pin geometry
proc device {name type w l gate x y} {
    box 0 0 0 0
    set extra [expr {$gate eq "top" ? {botc 0} : {topc 0}}]
    set params [dict merge [sky130::${type}_defaults] [list w $w l $l nf 1] $extra]
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]]um [grid [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear

    set ptype [string match *pfet* $type]
    set shift [expr {$ptype ? 0.18 : 0.155}]
    set reach [expr {$ptype ? 0.32 : 0.275}]
    if {$gate eq "top"} {
        set shift [expr {-$shift}]
    }
    set bottom [expr {$y + $shift - $w / 2.0}]
    set top [expr {$y + $shift + $w / 2.0}]
    set gy [expr {$gate eq "top" ? $top + $reach : $bottom - $reach}]
    set ry [expr {$w / 2.0 + ($ptype ? 0.74 : 0.715)}]
    return [dict create x $x sx [expr {$l / 2.0 + 0.145}] bottom $bottom top $top \
        gy $gy rx [expr {$l / 2.0 + 0.8}] ry $ry jog [expr {$l / 2.0 + 0.595}]]
}

proc strip {dev side} {
    set sign [expr {$side eq "left" ? -1 : 1}]
    return [expr {[dict get $dev x] + $sign * [dict get $dev sx]}]
}

proc vwire {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {half 0.1}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# rails and rows
set vss_rail {0 0.6}
set vdd_rail {12.95 13.45}
set ring_top 13.3
set nrow 1.175
array set span {}

proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

proc tap {stubs net} {
    set x [dict get $stubs $net]
    via1 $x [track $net]
    reach $net $x
}

# one logic column: pfet over nfet, shared gate, strips to a rail or down to a track
proc column {name x pdev ndev gate pnets nnets} {
    global ring_top nrow
    lassign $pdev ptype pw pl
    lassign $ndev ntype nw nl
    set py [expr {$ring_top - $pw / 2.0 - 0.74}]
    set p [device ${name}_p $ptype $pw $pl bottom $x $py]
    set n [device ${name}_n $ntype $nw $nl top $x $nrow]
    mcon $x [expr {$ring_top - 0.085}]
    mcon $x [expr {$nrow - $nw / 2.0 - 0.715 + 0.085}]

    vwire metal1 $x [dict get $p gy] [dict get $n gy]
    set stubs [dict create $gate $x]

    foreach side {left right} pnet $pnets nnet $nnets {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set pxs [strip $p $side]
        set nxs [strip $n $side]
        set pjog [expr {$x + $sign * [dict get $p jog]}]
        set njog [expr {$x + $sign * [dict get $n jog]}]
        set pend ""
        set nend ""
        if {$pnet eq "vdd"} {
            vwire metal1 $pxs [dict get $p top] [expr {$ring_top - 0.1}] 0.115
        } else {
            set pb [dict get $p bottom]
            hwire metal1 [expr {$pb + 0.085}] $pxs $pjog 0.085
            set pend [expr {$pb + 0.17}]
        }
        if {$nnet eq "vss"} {
            vwire metal1 $nxs [dict get $n bottom] 0.3 0.115
        } else {
            set nt [dict get $n top]
            hwire metal1 [expr {$nt - 0.085}] $nxs $njog 0.085
            set nend [expr {$nt - 0.17}]
        }
        if {$pnet eq $nnet} {
            vwire metal1 $pjog $pend $nend
            dict set stubs $pnet $pjog
        } else {
            if {$pend ne ""} {
                vwire metal1 $pjog $pend [expr {[track $pnet] - 0.1}]
                dict set stubs $pnet $pjog
            }
            if {$nend ne ""} {
                vwire metal1 $njog $nend [expr {[track $nnet] + 0.1}]
                dict set stubs $nnet $njog
            }
        }
    }
    return $stubs
}

# non-overlap logic
set inv_p {sky130_fd_pr__pfet_01v8 0.84 0.15}
set inv_n {sky130_fd_pr__nfet_01v8 0.42 0.15}
set nor_p {sky130_fd_pr__pfet_01v8 1.68 0.15}

set c1 [column invert 3.0 $inv_p $inv_n phi2 {vdd phi2_n} {vss phi2_n}]
tap $c1 phi2
tap $c1 phi2_n

set c2 [column buffer 5.5 $inv_p $inv_n phi2_n {vdd zero} {vss zero}]
tap $c2 phi2_n
tap $c2 zero

set c3 [column delay 8.425 {sky130_fd_pr__pfet_01v8 0.84 1} {sky130_fd_pr__nfet_01v8 0.42 1} zero {vdd zero_n} {vss zero_n}]
tap $c3 zero
tap $c3 zero_n

set c4 [column park_nor1 11.35 $nor_p $inv_n zero_n {park_stack vdd} {vss park_nor}]
tap $c4 zero_n
tap $c4 park_stack
tap $c4 park_nor

set c5 [column park_nor2 13.85 $nor_p $inv_n feedback {park_stack park_nor} {vss park_nor}]
tap $c5 feedback
tap $c5 park_stack
tap $c5 park_nor

set c6 [column park_invert 16.35 $inv_p $inv_n park_nor {vdd park_n} {vss park_n}]
tap $c6 park_nor
tap $c6 park_n

set c7 [column park_buffer 18.85 $inv_p $inv_n park_n {vdd park} {vss park}]
tap $c7 park_n
tap $c7 park

set c8 [column feedback_nor1 21.35 $nor_p $inv_n zero {fb_stack vdd} {vss fb_nor}]
tap $c8 zero
tap $c8 fb_stack
tap $c8 fb_nor

set c9 [column feedback_nor2 23.85 $nor_p $inv_n park {fb_stack fb_nor} {vss fb_nor}]
tap $c9 park
tap $c9 fb_stack
tap $c9 fb_nor

set c10 [column feedback_invert 26.35 $inv_p $inv_n fb_nor {vdd feedback_n} {vss feedback_n}]
tap $c10 fb_nor
tap $c10 feedback_n

set c11 [column feedback_buffer 28.85 $inv_p $inv_n feedback_n {vdd feedback} {vss feedback}]
tap $c11 feedback_n
tap $c11 feedback

# shared n-well of the logic pfets
rect nwell 1.945 9.96 29.905 13.48

# supply rails and their tracks
hwire metal1 [expr {[lindex $vdd_rail 0] + 0.25}] 0.85 29.905 0.25
hwire metal1 0.3 0.25 29.905 0.3
vwire metal1 1.0 [track vdd] 13.2 0.15
vwire metal1 0.4 0.3 [track vss] 0.15
via1 1.0 [track vdd]
via1 0.4 [track vss]
reach vdd 1.0
reach vss 0.4

# switches: the gates face the channel, the strips face C_f
set switch_y 11.9
set lvt_p sky130_fd_pr__pfet_01v8_lvt
set lvt_n sky130_fd_pr__nfet_01v8_lvt
set park_p [device Mpark_p $lvt_p 2 0.35 bottom 32.4 $switch_y]
set park_n [device Mpark_n $lvt_n 2 0.15 bottom 35.155 $switch_y]
set feedback_n [device Mfeedback_n $lvt_n 2 0.15 bottom 37.755 $switch_y]
set feedback_p [device Mfeedback_p $lvt_p 2 0.35 bottom 40.51 $switch_y]
set zero_n [device Mzero_n $lvt_n 2 0.15 bottom 43.265 $switch_y]
set zero_p [device Mzero_p $lvt_p 2 0.35 bottom 46.02 $switch_y]

foreach {dev gate body} [list $park_p park_n vdd $park_n park vss $feedback_n feedback vss \
        $feedback_p feedback_n vdd $zero_n zero vss $zero_p phi2_n vdd] {
    set x [dict get $dev x]
    vwire metal1 $x [dict get $dev gy] [expr {[track $gate] - 0.1}]
    set ring [expr {$switch_y - [dict get $dev ry] + 0.085}]
    mcon [expr {$x + 0.6}] $ring
    vwire metal1 [expr {$x + 0.6}] $ring [expr {[track $body] - 0.1}]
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
foreach {dev net} [list $park_p park_n $park_n park $feedback_n feedback $feedback_p feedback_n \
        $zero_n zero $zero_p phi2_n] {
    reach $net [dict get $dev x]
}
reach vdd [expr {[dict get $zero_p x] + 0.6}]
reach vss 48.6

# switch strips: inner joins at 14.3 on metal1, outer joins at 15.1
set low 14.3
set high 15.1
proc bridge {a b y} {
    foreach x [list $a $b] {
        vwire metal1 $x 12.9 $y 0.115
    }
    hwire metal1 $y $a $b 0.15
}
bridge [strip $park_p right] [strip $park_n left] $low
bridge [strip $park_p left] [strip $park_n right] $high
bridge [strip $feedback_n right] [strip $feedback_p left] $low
bridge [strip $feedback_n left] [strip $feedback_p right] $high
bridge [strip $zero_n right] [strip $zero_p left] $low
bridge [strip $zero_n left] [strip $zero_p right] $high

# f from the park switch to the feedback switch
set f_park [expr {([strip $park_p right] + [strip $park_n left]) / 2.0}]
set f_feedback [strip $feedback_n left]
via1 $f_park $low
via1 $f_feedback $low
hwire metal2 $low $f_park $f_feedback 0.15

# out between the feedback and auto-zero switches
set out_feedback [expr {([strip $feedback_n right] + [strip $feedback_p left]) / 2.0}]
set out_zero [expr {([strip $zero_n right] + [strip $zero_p left]) / 2.0}]
via1 $out_feedback $low
via1 $out_zero $low
hwire metal2 $low $out_feedback $out_zero 0.15
label_port out metal2 $out_feedback [expr {$low - 0.15}] $out_zero [expr {$low + 0.15}]

# vcm enters the park switch through this one via
set vcm_park [expr {([strip $park_p left] + [strip $park_n right]) / 2.0}]
via1 $vcm_park $high
hwire metal2 $high 31.0 $vcm_park 0.15
label_port vcm metal2 31.0 [expr {$high - 0.15}] 31.6 [expr {$high + 0.15}]

# C_f as a 2 x 2 array of unit MIMs
set cap_x 39.0
set cap_y 26.0
box [grid $cap_x]um [grid $cap_y]um [grid $cap_x]um [grid $cap_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cf {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7.3 l 7.3 nx 2 ny 2 bconnect 0}]
select cell Cf
lassign [box values] x1 y1 x2 y2
move to [grid [expr {$cap_x - ($x2 - $x1) / 2.0}]]um [grid [expr {$cap_y - ($y2 - $y1) / 2.0}]]um
select clear

# bottom plates joined on metal3, top plates joined by a metal4 bar below the array
rect metal3 [expr {$cap_x - 0.6}] [expr {$cap_y - 8.3}] [expr {$cap_x + 0.6}] [expr {$cap_y + 8.3}]
rect metal4 [expr {$cap_x - 9.365}] [expr {$cap_y - 9.4}] [expr {$cap_x + 7.905}] [expr {$cap_y - 8.6}]

# f up to the bottom plates
set f_cap [expr {([strip $feedback_n left] + [strip $feedback_p right]) / 2.0}]
via1 $f_cap $high
vwire metal2 $f_cap $high 15.8 0.15
via2 $f_cap 15.8
vwire metal3 $f_cap 15.8 [expr {$cap_y - 8.2}] 0.3

# x up to the top plates
set x_cap [expr {([strip $zero_n left] + [strip $zero_p right]) / 2.0}]
via1 $x_cap $high
vwire metal2 $x_cap $high 15.65 0.15
via2 $x_cap 15.65
vwire metal3 $x_cap 15.65 16.15 0.25
via3 $x_cap 16.15
vwire metal4 $x_cap 16.15 [expr {$cap_y - 9.0}] 0.25
label_port x metal4 [expr {$cap_x - 2}] [expr {$cap_y - 9.4}] [expr {$cap_x}] [expr {$cap_y - 8.6}]

# vss sheet under C_f
rect metal2 [expr {$cap_x - 9.76}] [expr {$cap_y - 8.0}] 48.76 [expr {$cap_y + 8.3}]
vwire metal2 48.6 [track vss] [expr {$cap_y - 7.9}] 0.15

# channel tracks
foreach net $tracks {
    lassign $span($net) x1 x2
    hwire metal2 [track $net] [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]
}

label_port phi2 metal2 [expr {[lindex $span(phi2) 0] - 0.16}] [expr {[track phi2] - 0.1}] [expr {[lindex $span(phi2) 0] + 0.16}] [expr {[track phi2] + 0.1}]
label_port vdd metal1 0.85 [lindex $vdd_rail 0] 2.0 [lindex $vdd_rail 1]
label_port vss metal1 0.25 0 2.0 0.6

gds write logpv_fpn
quit -noprompt
