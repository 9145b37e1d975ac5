proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# one cell for each device shape, drawn by the kit at the cell origin
proc device {cell model w l nf} {
    load $cell
    set params [sky130::${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc 1
    dict set params botc 1
    # a narrow gate contact leaves room for the source and drain drops to pass it
    dict set params polycov 50
    dict set params viagate 50
    sky130::${model}_draw $params
    set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set ::shape($cell) [list $w $l $nf [expr {$w / 2.0 + $reach}]]
}

# distance from a row's centre line to its gate contacts
proc reach {args} {
    set most 0
    foreach cell $args {
        set most [expr {max($most, [lindex $::shape($cell) 3])}]
    }
    return $most
}

proc buses {y nets} {
    set buses {}
    foreach net $nets {
        dict set buses $net $y
        set y [expr {$y + 0.8}]
    }
    return $buses
}

# m1 from a terminal to its bus, via1 on the bus
proc drop {x y bus} {
    set up [expr {$bus > $y ? 1 : -1}]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$bus + $up * 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$bus - 0.13}] [expr {$x + 0.13}] [expr {$bus + 0.13}]
}

# place a device, then drop its pads from left to right and its gates on the bus side
proc place {cell x y buses pads gates} {
    lassign $::shape($cell) w l nf reach
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    set step [expr {$l + 0.29}]
    set side [expr {[dict get $buses [lindex $gates 0]] > $y ? 1 : -1}]
    set index 0
    foreach net $pads {
        drop [expr {$x + ($index - $nf / 2.0) * $step}] $y [dict get $buses $net]
        incr index
    }
    set index 0
    foreach net $gates {
        drop [expr {$x + ($index - ($nf - 1) / 2.0) * $step}] [expr {$y + $side * $reach}] [dict get $buses $net]
        incr index
    }
}

# contacts stop short of the corners, where the tap and li could not enclose them
proc ring {x0 y0 x1 y1 tap contact} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        set dx [expr {$b == $d ? 0.3 : -0.085}]
        set dy [expr {$b == $d ? -0.085 : 0.3}]
        rect $tap [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $contact [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c - $dx}] [expr {$d - $dy}]
        rect mcon [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c - $dx}] [expr {$d - $dy}]
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
}

proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name x y index} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c metal2
    port make $index
}

device biasgen_pmos_unit sky130_fd_pr__pfet_01v8_lvt 4 2 1
device biasgen_pmos_diode sky130_fd_pr__pfet_01v8_lvt 6 4 1
device biasgen_nmos_unit sky130_fd_pr__nfet_01v8 2 4 1
device biasgen_nmos_cascode sky130_fd_pr__nfet_01v8 1.5 4 1
device biasgen_nmos_replica sky130_fd_pr__nfet_01v8 5 2 4

load biasgen

# rows and buses from the bottom up, each row with its own channel inside its ring
set nmos_reach [reach biasgen_nmos_unit biasgen_nmos_cascode biasgen_nmos_replica]
set pmos_reach [reach biasgen_pmos_unit biasgen_pmos_diode]
set nmos_row [expr {1.2 + $nmos_reach}]
set nmos_buses [buses [expr {$nmos_row + $nmos_reach + 0.8}] {vss vtail replica vcasn vcasp vocm vdd}]
set nmos_top [expr {[dict get $nmos_buses vdd] + 1.0}]
set pmos_bottom [expr {$nmos_top + 1.8}]
set pmos_buses [buses [expr {$pmos_bottom + 1.0}] {vcasp vcasn vtail im vdd}]
set pmos_row [expr {[dict get $pmos_buses vdd] + 0.8 + $pmos_reach}]
set pmos_top [expr {$pmos_row + $pmos_reach + 1.2}]
set east 53.0

dict for {net y} $nmos_buses {
    rect m2 0.5 [expr {$y - 0.2}] [expr {$net eq "replica" ? 47.0 : $east}] [expr {$y + 0.2}]
}
dict for {net y} $pmos_buses {
    rect m2 0.5 [expr {$y - 0.2}] $east [expr {$y + 0.2}]
}

# nmos row: m6 m2 m7 m6 between dummies, then m4 and m5
set x 3.0
foreach drain {vss replica vtail vcasp replica vss} {
    place biasgen_nmos_unit $x $nmos_row $nmos_buses [list vss $drain] [expr {$drain eq "vss" ? "vss" : "vtail"}]
    set x [expr {$x + 5.2}]
}
place biasgen_nmos_cascode 34.2 $nmos_row $nmos_buses {replica vcasn} vcasn
place biasgen_nmos_replica 42.0 $nmos_row $nmos_buses {vdd replica vdd replica vdd} {vocm vocm vocm vocm}

# pmos row: m0 m1 m0 m0 m3 m0 between dummies, then m8
set x 3.0
foreach drain {vdd im vtail im im vcasn im vdd} {
    place biasgen_pmos_unit $x $pmos_row $pmos_buses [list vdd $drain] [expr {$drain eq "vdd" ? "vdd" : "im"}]
    set x [expr {$x + 3.2}]
}
place biasgen_pmos_diode 30.4 $pmos_row $pmos_buses {vdd vcasp} vcasp

# taps and well
ring 0 0 48.0 $nmos_top psd psc
ring 0 $pmos_bottom 34.6 $pmos_top nsd nsc
rect nwell -0.5 [expr {$pmos_bottom - 0.5}] 35.1 [expr {$pmos_top + 0.5}]
via 48.0 [dict get $nmos_buses vss]
via 34.6 [dict get $pmos_buses vdd]

# nets shared by both rows, joined east of the rings
foreach {net x} {vdd 49.5 vtail 50.3 vcasn 51.1 vcasp 51.9} {
    set low [dict get $nmos_buses $net]
    set high [dict get $pmos_buses $net]
    rect m1 [expr {$x - 0.13}] [expr {$low - 0.2}] [expr {$x + 0.13}] [expr {$high + 0.2}]
    via $x $low
    via $x $high
}

# ports in the schematic's order
set index 0
foreach {net y} [list vdd [dict get $pmos_buses vdd] vss [dict get $nmos_buses vss] im [dict get $pmos_buses im] \
        vocm [dict get $nmos_buses vocm] vtail [dict get $nmos_buses vtail] vcasn [dict get $nmos_buses vcasn] \
        vcasp [dict get $nmos_buses vcasp]] {
    pin $net 52.7 $y [incr index]
}

file mkdir build/layout
gds write build/layout/biasgen.gds
quit -noprompt
