# from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

# horizontal metal2 between x1 and x2, with a via at each x in taps
proc lane {y x1 x2 taps} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    foreach x $taps {
        via $x $y
    }
}

# vertical metal1 joining lanes, bottom to top
proc riser {x args} {
    rect metal1 [expr {$x - 0.2}] [expr {[lindex $args 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $args end] + 0.2}]
    foreach y $args {
        via $x $y
    }
}

# centres of the even (outer) or odd diffusion contact columns
proc columns {x l nf parity} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k [expr {$parity eq "odd"}]} {$k <= $nf} {incr k 2} {
        lappend result [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

# strap the gate contacts of one device and lift them to a lane
proc gate {x l nf pad lane} {
    set half [expr {$nf * ($l + 0.29) / 2.0 - 0.165}]
    rect metal1 [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$pad + 0.23}]
    rect metal1 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$lane + 0.13}]
    via $x $lane
}

proc device {cell kind w l nf guard} {
    load $cell
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard $guard
    dict set params botc 0
    sky130::sky130_fd_pr__${kind}_draw $params
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# the kit's draw procedures paint at the origin whatever the box, so each device
# gets a cell of its own, placed below and flattened away at the end
device ota_nfet nfet_01v8 5 2 4 0
device ota_dummy nfet_01v8 5 2 1 0
device ota_tail nfet_01v8 2 4 4 0
device ota_load pfet_01v8_lvt 5 2 4 0
device ota_cascode pfet_01v8_lvt 15 4 4 0

# substrate ring around the nmos group
load ota_ring
box values 0 0 0 0
sky130::guard_ring 48 19.4 [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagb 100}]

# one well and tap ring for every pmos, strapped on its sides
load ota_well
box values 0 0 0 0
sky130::guard_ring 40.8 37.9 [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagl 100 viagr 100}]

load ota_draft

# nmos group: tail, input row, cascodes
set tail_y 2.0
set input_y 7.5
set cascode_y 15.2
place ota_ring 0 9.7
place ota_tail 0 $tail_y
set side_a {-15.075 15.075}
set side_b {-5.025 5.025}
foreach x [concat $side_a $side_b] {
    place ota_nfet $x $input_y
}
foreach x {-21.69 21.69} {
    place ota_dummy $x $input_y
}
place ota_nfet -5.025 $cascode_y
place ota_nfet 5.025 $cascode_y

# pmos cascodes as a cross-coupled quad, loads above
set lower_y 28.5
set upper_y 44.35
set load_y 55.2
set quad {-9.1 9.1}
place ota_well 0 39.25
foreach x $quad {
    place ota_cascode $x $lower_y
    place ota_cascode $x $upper_y
}
foreach x [concat $side_a $side_b] {
    place ota_load $x $load_y
}

# a tap strip runs up the middle of the quad, because the ring alone leaves the
# inner pdiff more than 15 um from a tap (LU.3)
rect nsubdiff -0.085 20.3 0.085 [expr {$upper_y + 7.32}]
rect locali -0.085 20.3 0.085 [expr {$upper_y + 7.32}]
rect nsubdiffcont -0.085 20.6 0.085 [expr {$upper_y + 7.2}]

# dummies tied off to the ring
foreach x {-21.69 21.69} sign {-1 1} {
    rect metal1 [expr {$x - 1.26}] [expr {$input_y + 2.345}] [expr {$x + 1.26}] [expr {$input_y + 2.735}]
    set outer [expr {$x + $sign * 1.145}]
    rect locali [expr {min($outer, $sign * 24.0)}] [expr {$input_y - 0.3}] \
        [expr {max($outer, $sign * 24.0)}] [expr {$input_y + 0.3}]
}

# tail sources down to the ring
foreach x [columns 0 4 4 even] {
    rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$tail_y - 1.0}]
}

# tail
set taps {}
foreach x [concat $side_a $side_b] {
    lappend taps {*}[columns $x 2 4 even]
}
lane 1.85 -25.2 4.5 [columns 0 4 4 odd]
lane 5.5 -25.2 19.8 $taps
riser -25.0 1.85 5.5

# input drains up to the cascodes
set taps {}
foreach x $side_a {
    lappend taps {*}[columns $x 2 4 odd]
}
lane 7.0 -26.0 17.6 $taps
set taps {}
foreach x $side_b {
    lappend taps {*}[columns $x 2 4 odd]
}
lane 8.5 -7.6 26.0 $taps
lane 13.1 -26.0 -0.2 [columns -5.025 2 4 even]
lane 14.1 0.2 26.0 [columns 5.025 2 4 even]
riser -25.8 7.0 13.1
riser 25.8 8.5 14.1

# outputs
lane 15.1 -21.8 -2.5 [columns -5.025 2 4 odd]
lane 26.8 -21.8 -4.55 [columns -9.1 4 4 odd]
lane 41.2 -21.8 13.65 [columns 9.1 4 4 odd]
riser -21.6 15.1 26.8 41.2
lane 16.1 2.5 21.8 [columns 5.025 2 4 odd]
lane 26.8 4.55 21.8 [columns 9.1 4 4 odd]
lane 43.2 -13.65 21.8 [columns -9.1 4 4 odd]
riser 21.6 16.1 26.8 43.2

# cascode sources to the loads
set taps {}
foreach x $side_a {
    lappend taps {*}[columns $x 2 4 odd]
}
lane 29.8 -22.6 -0.3 [columns -9.1 4 4 even]
lane 45.2 -22.6 17.93 [columns 9.1 4 4 even]
lane [expr {$load_y - 1.04}] -22.6 17.6 $taps
riser -22.4 29.8 45.2 [expr {$load_y - 1.04}]
set taps {}
foreach x $side_b {
    lappend taps {*}[columns $x 2 4 odd]
}
lane 29.8 0.3 22.6 [columns 9.1 4 4 even]
lane 47.2 -17.93 22.6 [columns -9.1 4 4 even]
lane [expr {$load_y + 0.06}] -7.55 22.6 $taps
riser 22.4 29.8 47.2 [expr {$load_y + 0.06}]

# supply, with the well ring at both ends
set taps {-20.4 20.4}
foreach x [concat $side_a $side_b] {
    lappend taps {*}[columns $x 2 4 even]
}
lane [expr {$load_y - 2.14}] -20.4 20.4 $taps

# gates
lane 3.8 -2.0 2.0 {}
gate 0 4 4 [expr {$tail_y + 1.005}] 3.8
lane 10.9 -15.3 15.3 {}
foreach x $side_a {
    gate $x 2 4 [expr {$input_y + 2.505}] 10.9
}
lane 11.6 -5.3 5.3 {}
foreach x $side_b {
    gate $x 2 4 [expr {$input_y + 2.505}] 11.6
}
lane 18.6 -5.3 5.3 {}
foreach x {-5.025 5.025} {
    gate $x 2 4 [expr {$cascode_y + 2.505}] 18.6
}
# the pmos cascode lanes lie on the gate straps, which lets the quad rows close up
lane 36.14 -19.2 9.4 {}
lane 51.99 -19.2 9.4 {}
riser -19.0 36.14 51.99
foreach x $quad {
    gate $x 4 4 [expr {$lower_y + 7.525}] 36.14
    gate $x 4 4 [expr {$upper_y + 7.525}] 51.99
}
lane [expr {$load_y + 2.64}] -15.35 15.35 {}
foreach x [concat $side_a $side_b] {
    gate $x 2 4 [expr {$load_y + 2.525}] [expr {$load_y + 2.64}]
}

# flatten and label the ports
flatten ota
load ota
pin vdd metal2 0 [expr {$load_y - 2.14}]
pin vss metal1 0 0
pin vip metal2 0 10.9
pin vin metal2 0 11.6
pin voutp metal1 21.6 19.5
pin voutn metal1 -21.6 18.5
pin vcmfb metal2 0 [expr {$load_y + 2.64}]
pin vtail metal2 0 3.8
pin vcasn metal2 0 18.6
pin vcasp metal2 0 36.14

# write the gds first, since saving under a path renames the cell
file mkdir build/layout
gds write build/layout/ota.gds
save build/layout/ota.mag
quit -noprompt
