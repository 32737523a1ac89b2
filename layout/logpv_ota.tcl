load logpv_ota -force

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

# li bar over the gate contacts on one side (1 top, -1 bottom). The generator puts
# them 0.19 um (nfet) or 0.235 um (pfet) past the diffusion, and the bar grows away
# from the row to keep li spacing to the source/drain strips.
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
}

# rows, bottom up
set y_vss 0.5
set y_tail 2.0
set y_tail_bus 3.4
set y_substrate 4.15
set y_mirror 7.0
set y_gate 10.1
set y_lowp 10.9
set y_lown 11.7
set y_stack 17.9
set y_input 19.4
set y_cascode 29.4
set y_fold 38.4
set y_foldp [expr {$y_fold - 2.45}]
set y_foldn [expr {$y_fold - 1.65}]
set y_vdd [expr {$y_fold + 1.45}]
set x_stack 6.0
set fold_end [strip 0 2 54 54]
set tail_end [strip 0 2 25 25]
set rail_end [expr {$tail_end + 3.0}]

# tail row
device tail nfet 0 $y_tail {w 1 l 2 nf 25}
dummy tail_left nfet -$tail_end $y_tail 1 2 -1 [list $y_vss $y_substrate]
dummy tail_right nfet $tail_end $y_tail 1 2 1 [list $y_vss $y_substrate]
for {set j 0} {$j <= 25} {incr j} {
    set x [strip 0 2 25 $j]
    if {$j % 2 == 0} {
        vwire metal1 $x $y_vss $y_tail 0.23
    } else {
        vwire metal1 $x $y_tail $y_tail_bus 0.23
        via1 $x $y_tail_bus
    }
}
hwire metal2 [strip 0 2 25 1] $tail_end $y_tail_bus 0.4
set bar [gatebar nfet 0 $y_tail 1 2 25 -1]
mcon 0 $bar
pin vbn metal1 0 $bar 0.3 0.115

# substrate rails
foreach y [list $y_vss $y_substrate] {
    tap p [expr {-$rail_end + 0.2}] [expr {$y - 0.085}] [expr {$rail_end - 0.2}] [expr {$y + 0.085}]
}
pin vss metal1 0 $y_vss $rail_end 0.4
hwire metal1 -$rail_end $rail_end $y_substrate 0.5

# bottom mirror, A B B A
device mirror nfet 0 $y_mirror {w 4 l 2 nf 4}
dummy mirror_left nfet [strip 0 2 4 0] $y_mirror 4 2 -1 $y_substrate
dummy mirror_right nfet [strip 0 2 4 4] $y_mirror 4 2 1 $y_substrate
foreach j {1 3} {
    vwire metal1 [strip 0 2 4 $j] $y_substrate $y_mirror 0.23
}
foreach j {0 4} {
    vwire metal1 [strip 0 2 4 $j] $y_mirror $y_lowp 0.23
    via1 [strip 0 2 4 $j] $y_lowp
}
vwire metal1 0 $y_mirror $y_lown 0.23
via1 0 $y_lown
set bar [gatebar nfet 0 $y_mirror 4 2 4 1]
set x_gate [finger 0 2 4 0]
mcon $x_gate $bar
vwire metal1 $x_gate $bar $y_gate 0.26
via1 $x_gate $y_gate

# nmos stack
device stackp nfet -$x_stack $y_stack {w 10 l 0.5 nf 2}
device stackn nfet $x_stack $y_stack {w 10 l 0.5 nf 2}
vwire metal1 -$x_stack $y_stack $y_lowp 0.23
via1 -$x_stack $y_lowp
hwire metal2 -$x_stack [strip 0 2 4 4] $y_lowp 0.4
vwire metal1 $x_stack $y_stack $y_lown 0.23
via1 $x_stack $y_lown
hwire metal2 0 $x_stack $y_lown 0.4
set bar [gatebar nfet -$x_stack $y_stack 10 0.5 2 -1]
gatebar nfet $x_stack $y_stack 10 0.5 2 -1
rect li [expr {-$x_stack + 0.645}] [expr {$bar - 0.275}] [expr {$x_stack - 0.645}] [expr {$bar + 0.085}]
mcon -4.0 $bar
pin vbnc metal1 -4.0 $bar 0.25 0.115
set x_inner [strip -$x_stack 0.5 2 2]
vwire metal1 $x_inner $y_stack $y_gate 0.23
via1 $x_inner $y_gate
hwire metal2 $x_inner $x_gate $y_gate 0.4

# input pair, A B B A
device input nfet 0 $y_input {w 5 l 0.5 nf 4 viagate 100}
dummy input_left nfet [strip 0 0.5 4 0] $y_input 5 0.5 -1 {}
dummy input_right nfet [strip 0 0.5 4 4] $y_input 5 0.5 1 {}
foreach side {-1 1} {
    vwire metal1 [expr {$side * [strip 0 2 4 3]}] $y_mirror [expr {$y_input - 2.5}] 0.23
}
set pad_low [expr {$y_input - 2.5 - 0.275}]
set pad_high [expr {$y_input + 2.5 + 0.275}]
pin inn metal1 0 $pad_low 0.625 0.115
foreach k {0 3} {
    rect metal1 [expr {[finger 0 0.5 4 $k] - 0.23}] [expr {$pad_high - 0.115}] \
        [expr {[finger 0 0.5 4 $k] + 0.23}] [expr {$pad_high + 0.525}]
}
pin inp metal1 0 [expr {$pad_high + 0.4}] [finger 0 0.5 4 3] 0.125
set y_foldp_bar [expr {$y_input + 1.2}]
set y_tail_bar [expr {$y_input - 1.2}]
foreach j {0 4} {via1 [strip 0 0.5 4 $j] $y_foldp_bar}
foreach j {1 3} {via1 [strip 0 0.5 4 $j] $y_tail_bar}
via1 0 $y_input
hwire metal2 [strip 0 0.5 4 0] [strip 0 0.5 4 4] $y_foldp_bar 0.4
hwire metal2 [strip 0 0.5 4 1] [strip 0 0.5 4 3] $y_tail_bar 0.4
hwire metal2 0 0.8 $y_input 0.3
via2 -0.8 $y_foldp_bar
via2 0.8 $y_input
via2 0 $y_tail_bar
via2 0 $y_tail_bus
vwire metal3 0 $y_tail_bus $y_tail_bar 0.4

# pmos cascodes
device cascodep pfet -$x_stack $y_cascode {w 10 l 0.5 nf 2}
device cascoden pfet $x_stack $y_cascode {w 10 l 0.5 nf 2}
set y_join [expr {$y_cascode - 5.775}]
foreach x [list -$x_stack $x_stack] {
    foreach j {0 2} {
        vwire metal1 [strip $x 0.5 2 $j] $y_stack $y_cascode 0.23
    }
    hwire metal1 [expr {[strip $x 0.5 2 0] - 0.115}] [expr {[strip $x 0.5 2 2] + 0.115}] $y_join 0.35
}
pin out metal1 $x_stack $y_join 0.905 0.175
set bar [gatebar pfet -$x_stack $y_cascode 10 0.5 2 1]
gatebar pfet $x_stack $y_cascode 10 0.5 2 1
rect li [expr {-$x_stack + 0.645}] [expr {$bar - 0.085}] [expr {$x_stack - 0.645}] [expr {$bar + 0.275}]
mcon -3.5 $bar
pin vbpc metal1 -3.5 $bar 0.25 0.115

# fold sources, interleaved
device fold pfet 0 $y_fold {w 1 l 2 nf 54}
dummy fold_left pfet -$fold_end $y_fold 1 2 -1 $y_vdd
dummy fold_right pfet $fold_end $y_fold 1 2 1 $y_vdd
tap n [expr {-$fold_end - 2.8}] [expr {$y_vdd - 0.085}] [expr {$fold_end + 2.8}] [expr {$y_vdd + 0.085}]
pin vdd metal1 0 $y_vdd [expr {$fold_end + 3.0}] 0.35
for {set j 0} {$j <= 54} {incr j} {
    set x [strip 0 2 54 $j]
    if {$j % 2} {
        vwire metal1 $x $y_fold $y_vdd 0.23
    } elseif {$j % 4 == 0} {
        vwire metal1 $x $y_fold $y_foldp 0.23
        via1 $x $y_foldp
    } else {
        vwire metal1 $x $y_fold $y_foldn 0.23
        via1 $x $y_foldn
    }
}
hwire metal2 -$fold_end $fold_end $y_foldp 0.4
hwire metal2 -$fold_end $fold_end $y_foldn 0.4
set bar [gatebar pfet 0 $y_fold 1 2 54 -1]
mcon [finger 0 2 54 26] $bar
pin vbp metal1 [finger 0 2 54 26] $bar 0.3 0.115

# fold nodes
vwire metal1 -$x_stack $y_cascode $y_foldp 0.23
via1 -$x_stack $y_foldp
vwire metal1 $x_stack $y_cascode $y_foldn 0.23
via1 $x_stack $y_foldn
via2 -0.8 $y_foldp
via2 0.8 $y_foldn
vwire metal3 -0.8 $y_foldp_bar $y_foldp 0.4
vwire metal3 0.8 $y_input $y_foldn 0.4

# ties beside stack and cascodes
foreach side {-1 1} {
    set x [strip 0 2 54 [expr {27 + 4 * $side}]]
    tap p [expr {$x - 0.085}] [expr {$y_stack - 4}] [expr {$x + 0.085}] [expr {$y_stack + 4}]
    vwire metal1 $x $y_substrate [expr {$y_stack + 4}] 0.23
    tap n [expr {$x - 0.085}] [expr {$y_cascode - 4}] [expr {$x + 0.085}] [expr {$y_cascode + 4}]
    vwire metal1 $x [expr {$y_cascode - 4}] $y_fold 0.23
}
set x_well [expr {[strip 0 2 54 31] + 0.6}]
rect nwell [expr {-$fold_end - 3.7}] [expr {$y_fold - 1.2}] [expr {$fold_end + 3.7}] [expr {$y_vdd + 0.5}]
rect nwell -$x_well [expr {$y_cascode - 5.5}] $x_well [expr {$y_fold - 1.2}]

gds write logpv_ota
quit -noprompt
