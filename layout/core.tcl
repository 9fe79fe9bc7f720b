# Oscillator core and detector layout

drc off
snap internal
random seed 1
load core

# Drawing procs, all in um

proc lo {a b} { expr {$a < $b ? $a : $b} }
proc hi {a b} { expr {$a > $b ? $a : $b} }

proc rect {layer x1 y1 x2 y2} {
    box values [lo $x1 $x2]um [lo $y1 $y2]um [hi $x1 $x2]um [hi $y1 $y2]um
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {[lo $x1 $x2] - $h}] [expr {[lo $y1 $y2] - $h}] \
        [expr {[hi $x1 $x2] + $h}] [expr {[hi $y1 $y2] + $h}]
}

# One cut with small landings, for strips and buses
proc via {level x y} {
    rect m$level [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m[expr {$level + 1}] [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Strip extended on Metal2 down to a bus, with its cut
proc drop {x from to} {
    wire m2 0.2 $x $from $x $to
    via 2 $x $to
}

# Via stack with square landings
# Metals are painted before the cuts, because paint over a contact cuts it.
proc stack {x y from to} {
    set metals {- m1 m2 m3 m4 m5 m6}
    for {set k $from} {$k <= $to} {incr k} {
        set h [expr {$k == 6 ? 1.0 : ($k == 5 && $to == 6 ? 0.5 : 0.2)}]
        rect [lindex $metals $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set k $from} {$k < $to} {incr k} {
        set h [expr {$k == 5 ? 0.4 : 0.15}]
        rect via$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Substrate tie, an M1-covered ptap
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}

# Kit devices, each generated once and placed by its own origin
array set devices {}
proc device {type args} {
    global devices
    set key "$type $args"
    if {![info exists devices($key)]} {
        box values 5000um 5000um 5000um 5000um
        set name generated[array size devices]
        magic::gencell sg13g2::$type $name {*}$args
        set devices($key) [instance list celldef $name]
        select cell $name
        delete
    }
    return $devices($key)
}

proc put {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Floorplan
# The tank is mirror-symmetric about x = 0, outp on the left and outn on
# the right. Each tank node runs down its side on a Metal5 spine and
# reaches the coil on TopMetal1 at the top edge.
set spine 34.5
set island 5.0
set edge 44.0
set ring 42.0
set y_pair 132.0
set y_mirror 120.0
set y_varactor 109.0
set y_fixed 96.0
set bank_rows {82 74 66 58 50}
set y_detector 38.0
set y_det_mirror 30.0
set y_filter_top 9.1
set y_filter_bottom -22.9
set y_bottom -39.0
set y_top 152.0

# Tank spines and coil pads
foreach side {-1 1} name {outp outn} {
    set x [expr {$side * $spine}]
    rect m5 [expr {$x - 1.0}] [expr {$y_detector + 1.6}] [expr {$x + 1.0}] [expr {$y_top - 4.0}]
    stack $x [expr {$y_top - 6.0}] 5 6
    pin $name m6 [expr {$x - 3.0}] [expr {$y_top - 9.0}] [expr {$x + 3.0}] [expr {$y_top - 3.0}]
}

# Cross-coupled pair
# Twenty two-finger units in A B B A order, mirrored about the axis, so
# both devices share one centroid and the tail source sits on the axis.
# A is Mpair_plus (drain outp, gate outn), B is Mpair_minus. The middle
# strip of each unit is its drain, so the tank sees shared drains only.
# Metal2 covers half of each strip, which cuts the drain-to-source coupling
# by a third.
set unit [device sg13_lv_nmos w 5 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 viasrc 50 viadrn 50]
set order {a b b a a b b a a b b a a b b a a b b a}
for {set i 0} {$i < 20} {incr i} {
    set x [expr {-19.0 + 2.0 * $i}]
    set role [lindex $order $i]
    put $unit $x $y_pair

    # Drain to own node, sources to tail
    set drain_bus [expr {$role eq "a" ? $y_pair + 0.7 : $y_pair - 0.9}]
    via 2 $x $drain_bus
    via 2 [expr {$x - 0.51}] [expr {$y_pair - 0.1}]
    via 2 [expr {$x + 0.51}] [expr {$y_pair - 0.1}]

    # Gates to the other node
    set gate_bus [expr {$role eq "a" ? $y_pair + 3.4 : $y_pair + 4.2}]
    rect m2 [expr {$x - 0.51}] [expr {$y_pair + 2.525}] [expr {$x + 0.51}] [expr {$y_pair + 2.9}]
    wire m2 0.3 $x [expr {$y_pair + 2.75}] $x $gate_bus
    via 2 $x $gate_bus
}
wire m3 0.4 [expr {-$spine}] [expr {$y_pair + 0.7}] 19.6 [expr {$y_pair + 0.7}]
wire m3 0.4 -19.6 [expr {$y_pair - 0.9}] $spine [expr {$y_pair - 0.9}]
wire m3 0.4 -19.6 [expr {$y_pair - 0.1}] 19.6 [expr {$y_pair - 0.1}]
wire m3 0.4 -19.6 [expr {$y_pair + 3.4}] $spine [expr {$y_pair + 3.4}]
wire m3 0.4 [expr {-$spine}] [expr {$y_pair + 4.2}] 19.6 [expr {$y_pair + 4.2}]
stack [expr {-$spine}] [expr {$y_pair + 0.7}] 3 5
stack [expr {-$spine}] [expr {$y_pair + 4.2}] 3 5
stack $spine [expr {$y_pair - 0.9}] 3 5
stack $spine [expr {$y_pair + 3.4}] 3 5

# Tail mirror
# One row: dummy, ten units, the diode, ten units, dummy.
set unit [device sg13_lv_nmos w 5 l 0.5 nf 1 topc 1 botc 0]
for {set j 0} {$j < 23} {incr j} {
    set x [expr {-17.6 + 1.6 * $j}]
    put $unit $x $y_mirror
    set drain [expr {$x - 0.44}]
    set source [expr {$x + 0.44}]

    # Short the dummies to vss
    if {$j == 0 || $j == 22} {
        rect m2 [expr {$x - 0.54}] [expr {$y_mirror + 2.0}] [expr {$x + 0.54}] [expr {$y_mirror + 2.77}]
        via 2 $drain [expr {$y_mirror - 1.4}]
        via 2 $source [expr {$y_mirror - 1.4}]
        continue
    }

    # Diode drain to its gate, other drains to the tail
    if {$j == 11} {
        rect m2 [expr {$x - 0.54}] [expr {$y_mirror + 2.3}] [expr {$x - 0.34}] [expr {$y_mirror + 2.77}]
        rect m2 [expr {$x - 0.54}] [expr {$y_mirror + 2.48}] [expr {$x + 0.14}] [expr {$y_mirror + 2.77}]
    } else {
        via 2 $drain [expr {$y_mirror + 1.2}]
    }
    via 2 $source [expr {$y_mirror - 1.4}]
    wire m2 0.28 $x [expr {$y_mirror + 2.75}] $x [expr {$y_mirror + 3.4}]
    via 2 $x [expr {$y_mirror + 3.4}]
}
wire m3 0.5 -18.0 [expr {$y_mirror + 1.2}] 18.0 [expr {$y_mirror + 1.2}]
wire m3 0.5 [expr {-$ring}] [expr {$y_mirror - 1.4}] $ring [expr {$y_mirror - 1.4}]
wire m3 0.4 [expr {-$edge}] [expr {$y_mirror + 3.4}] 16.2 [expr {$y_mirror + 3.4}]
pin itail m3 [expr {-$edge}] [expr {$y_mirror + 3.2}] [expr {-$edge + 0.6}] [expr {$y_mirror + 3.6}]

# Tail joins, one each side of the axis
foreach x {-10.0 10.0} {
    wire m4 0.4 $x [expr {$y_pair - 0.1}] $x [expr {$y_mirror + 1.2}]
    stack $x [expr {$y_pair - 0.1}] 3 4
    stack $x [expr {$y_mirror + 1.2}] 3 4
}

# Varactors
# Eight fingers each, drain and source on vtune, gate on the tank.
set unit [device sg13_lv_nmos w 2 l 0.3 nf 8 topc 1 botc 0 conn_gates 1]
foreach side {-1 1} {
    set x [expr {$side * 12.0}]
    put $unit $x $y_varactor
    for {set i 0} {$i <= 8} {incr i} {
        via 2 [expr {$x + ($i - 4) * 0.68}] [expr {$y_varactor - 0.1}]
    }
    rect m2 [expr {$x - 2.72}] [expr {$y_varactor + 1.025}] [expr {$x + 2.72}] [expr {$y_varactor + 1.4}]
    wire m2 0.3 $x [expr {$y_varactor + 1.25}] $x [expr {$y_varactor + 2.2}]
    via 2 $x [expr {$y_varactor + 2.2}]
    wire m3 0.4 $x [expr {$y_varactor + 2.2}] [expr {$side * $spine}] [expr {$y_varactor + 2.2}]
    stack [expr {$side * $spine}] [expr {$y_varactor + 2.2}] 3 5
}
wire m3 0.4 [expr {-$edge}] [expr {$y_varactor - 0.1}] 15.0 [expr {$y_varactor - 0.1}]
pin vtune m3 [expr {-$edge}] [expr {$y_varactor - 0.3}] [expr {-$edge + 0.6}] [expr {$y_varactor + 0.1}]

# Fixed MIMs
# Cfixed_plus on the left has its bottom plate on outp and its top plate
# on outn; Cfixed_minus is its mirror. The top plates cross the axis on
# TopMetal1, one above and one below the pair of caps.
set unit [device cap_cmim w 8.3 l 8.3]
foreach side {-1 1} {
    set x [expr {$side * 9.0}]
    put $unit $x $y_fixed
    rect m5 [expr {$side * 13.0}] [expr {$y_fixed - 2.0}] [expr {$side * $spine}] [expr {$y_fixed + 2.0}]
}
wire m6 2.0 -9.0 $y_fixed -9.0 [expr {$y_fixed + 8.0}]
wire m6 2.0 -9.0 [expr {$y_fixed + 8.0}] $spine [expr {$y_fixed + 8.0}]
stack $spine [expr {$y_fixed + 8.0}] 5 6
wire m6 2.0 9.0 $y_fixed 9.0 [expr {$y_fixed - 8.0}]
wire m6 2.0 9.0 [expr {$y_fixed - 8.0}] [expr {-$spine}] [expr {$y_fixed - 8.0}]
stack [expr {-$spine}] [expr {$y_fixed - 8.0}] 5 6

# Bank MIM units
# Each side's units share one Metal5 bottom plate on its tank node. Each
# row's top plates join on TopMetal1 and drop to the switch beside the axis.
set unit [device cap_cmim w 4.2 l 4.2]
set row_units {{-28 -22 -16 -10} {-28 -22 -16 -10} {-28 -22 -16 -10} {-16 -10} {-10}}
foreach side {-1 1} {
    set plate_top [expr {[lindex $bank_rows 0] + 2.7}]
    set plate_bottom [expr {[lindex $bank_rows end] - 2.7}]
    rect m5 [expr {$side * 7.6}] $plate_bottom [expr {$side * $spine}] $plate_top
    foreach y $bank_rows units $row_units {
        foreach x $units {
            put $unit [expr {$side * -$x}] $y
        }
        wire m6 2.0 [expr {$side * -[lindex $units 0]}] $y [expr {$side * $island}] $y
    }
}
foreach side {-1 1} {
    wire m6 2.0 [expr {$side * $island}] [lindex $bank_rows 0] [expr {$side * $island}] [lindex $bank_rows 1]
}

# Bank switches and their holds
# Bit 3 sits on the second row of units. Each switch's drains are the
# plus node and its sources the minus node, and each node is held at 0 V
# by an rhigh that lies under its side's plate.
set hold [device rhigh w 0.5 l 20 bar 0 guard 0]
foreach bit {3 2 1 0} y [lrange $bank_rows 1 end] {
    set fingers [expr {1 << $bit}]
    set unit [device sg13_lv_nmos w 5 l 0.13 nf $fingers topc 1 botc 0 conn_gates 1]
    set y_switch [expr {$y - 1.2}]
    put $unit 0 $y_switch
    set first [expr {-$fingers * 0.255}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$first + $i * 0.51}]
        via 2 $x [expr {$i % 2 == 0 ? $y : $y - 2.4}]
    }

    # Plus node to the left units and hold
    wire m3 0.5 -8.5 $y [expr {-$first}] $y
    stack [expr {-$island}] $y 3 6
    put $hold -18.8 $y 90
    rect m2 -8.72 [expr {$y - 0.2}] -8.32 [expr {$y + 0.2}]
    rect m2 -29.28 [expr {$y - 0.2}] -28.88 [expr {$y + 0.2}]
    via 2 -8.52 $y

    # Minus node to the right units and hold
    wire m3 0.5 $first [expr {$y - 2.4}] 8.5 [expr {$y - 2.4}]
    stack $island [expr {$y - 2.4}] 3 6
    wire m6 2.0 $island $y $island [expr {$y - 2.4}]
    put $hold 18.8 [expr {$y - 2.4}] 270
    rect m2 8.32 [expr {$y - 2.6}] 8.72 [expr {$y - 2.2}]
    rect m2 28.88 [expr {$y - 2.6}] 29.28 [expr {$y - 2.2}]
    via 2 8.52 [expr {$y - 2.4}]

    # Hold ends to ties
    foreach x {-29.08 29.08} y_hold [list $y [expr {$y - 2.4}]] {
        set outer [expr {$x < 0 ? $x - 1.6 : $x + 1.6}]
        wire m1 0.3 $x $y_hold $outer $y_hold
        tie [expr {$outer - 0.45}] [expr {$y_hold - 0.45}] [expr {$outer + 0.45}] [expr {$y_hold + 0.45}]
        stack $outer $y_hold 1 2
    }

    # Gates to the bank pin
    set reach [hi 0.51 [expr {-$first}]]
    rect m2 [expr {-$reach}] [expr {$y_switch + 2.525}] $reach [expr {$y_switch + 2.9}]
    wire m2 0.3 0 [expr {$y_switch + 2.75}] 0 [expr {$y + 2.4}]
    via 2 0 [expr {$y + 2.4}]
    wire m3 0.4 [expr {-$edge}] [expr {$y + 2.4}] 0.2 [expr {$y + 2.4}]
    pin bank$bit m3 [expr {-$edge}] [expr {$y + 2.2}] [expr {-$edge + 0.6}] [expr {$y + 2.6}]
}

# Hold returns to vss
foreach side {-1 1} top {74.0 71.6} {
    set x [expr {$side * 30.68}]
    wire m2 0.4 $x $top $x [expr {$y_detector - 3.8}]
    via 2 $x [expr {$y_detector - 3.8}]
}

# Detector pair
# Common centroid: dummy A B B A dummy, sources shared on det_out. A is
# Mplus (gate outp), B is Mminus (gate outn).
set yP $y_detector
set unit [device sg13_lv_nmos w 2 l 0.5 nf 1 topc 1 botc 0]
foreach role {dummy a b b a dummy} x {-4.5 -2.7 -0.9 0.9 2.7 4.5} {
    put $unit $x $yP
    set drain [expr {$x - 0.44}]
    set source [expr {$x + 0.44}]
    if {$role eq "dummy"} {
        rect m2 [expr {$x - 0.54}] [expr {$yP + 0.7}] [expr {$x + 0.54}] [expr {$yP + 1.27}]
        drop $drain [expr {$yP - 0.9}] [expr {$yP - 3.8}]
        continue
    }
    set gate [expr {$role eq "a" ? $yP + 2.0 : $yP + 2.8}]
    wire m2 0.28 $x [expr {$yP + 1.25}] $x $gate
    via 2 $x $gate
    drop $source [expr {$yP - 0.9}] [expr {$yP - 2.0}]
    drop $drain [expr {$yP - 0.9}] [expr {$yP - 2.8}]
}
wire m3 0.4 [expr {-$spine}] [expr {$yP + 2.0}] 4.0 [expr {$yP + 2.0}]
wire m3 0.4 -4.0 [expr {$yP + 2.8}] $spine [expr {$yP + 2.8}]
stack [expr {-$spine}] [expr {$yP + 2.0}] 3 5
stack $spine [expr {$yP + 2.8}] 3 5
wire m3 0.4 -9.8 [expr {$yP - 2.0}] $edge [expr {$yP - 2.0}]
wire m3 0.6 -3.4 [expr {$yP - 2.8}] $edge [expr {$yP - 2.8}]
wire m3 0.6 [expr {-$ring}] [expr {$yP - 3.8}] $ring [expr {$yP - 3.8}]
pin det_out m3 [expr {$edge - 0.6}] [expr {$yP - 2.2}] $edge [expr {$yP - 1.8}]
pin vdd m3 [expr {$edge - 0.6}] [expr {$yP - 3.1}] $edge [expr {$yP - 2.5}]

# Detector tail mirror
# One row: dummy, tail, diode, tail, dummy.
set yM $y_det_mirror
set unit [device sg13_lv_nmos w 1 l 2 nf 1 topc 1 botc 0]
foreach role {dummy tail diode tail dummy} x {-6.4 -3.2 0.0 3.2 6.4} {
    put $unit $x $yM
    set drain [expr {$x - 1.19}]
    set source [expr {$x + 1.19}]
    if {$role eq "dummy"} {
        rect m2 [expr {$x - 1.29}] [expr {$yM + 0.2}] [expr {$x + 1.29}] [expr {$yM + 0.77}]
        drop $source [expr {$yM - 0.4}] [expr {$yM - 3.0}]
        continue
    }
    wire m2 0.28 $x [expr {$yM + 0.6}] $x [expr {$yM + 1.5}]
    via 2 $x [expr {$yM + 1.5}]
    set bus [expr {$role eq "tail" ? $yM - 1.4 : $yM - 2.2}]
    drop $drain [expr {$yM - 0.4}] $bus
    drop $source [expr {$yM - 0.4}] [expr {$yM - 3.0}]
}
wire m3 0.4 -8.8 [expr {$yM + 1.5}] $edge [expr {$yM + 1.5}]
wire m3 0.4 -9.8 [expr {$yM - 1.4}] 4.4 [expr {$yM - 1.4}]
wire m3 0.4 -2.0 [expr {$yM - 2.2}] 8.8 [expr {$yM - 2.2}]
wire m3 0.6 [expr {-$ring}] [expr {$yM - 3.0}] $ring [expr {$yM - 3.0}]
pin idet m3 [expr {$edge - 0.6}] [expr {$yM + 1.3}] $edge [expr {$yM + 1.7}]

# Detector joins
wire m4 0.4 8.8 [expr {$yM - 2.2}] 8.8 [expr {$yM + 1.5}]
stack 8.8 [expr {$yM + 1.5}] 3 4
stack 8.8 [expr {$yM - 2.2}] 3 4
wire m4 0.4 -9.8 [expr {$yP - 2.0}] -9.8 [expr {$yM - 1.4}]
stack -9.8 [expr {$yP - 2.0}] 3 4
stack -9.8 [expr {$yM - 1.4}] 3 4

# Filter MIM
# Four 29 um units in a square, top plates on det_out, one Metal5 bottom
# plate on vss.
set unit [device cap_cmim w 29 l 29]
foreach x {-16 16} {
    foreach y [list $y_filter_top $y_filter_bottom] {
        put $unit $x $y
    }
}
rect m5 -31.1 [expr {$y_filter_bottom - 15.1}] 31.1 [expr {$y_filter_top + 15.1}]
wire m6 4.0 -16 $y_filter_top 16 $y_filter_top
wire m6 4.0 -16 $y_filter_bottom 16 $y_filter_bottom
wire m6 4.0 0 $y_filter_bottom 0 [expr {$yM - 4.6}]
wire m4 0.4 0 [expr {$yM - 1.4}] 0 [expr {$yM - 4.6}]
stack 0 [expr {$yM - 1.4}] 3 4
stack 0 [expr {$yM - 4.6}] 4 6
foreach x {-20 20} {
    wire m5 1.0 $x [expr {$y_filter_top + 15.0}] $x [expr {$yM - 3.0}]
    stack $x [expr {$yM - 3.0}] 3 5
}

# Substrate ties within reach of every device
tie -20.0 [expr {$y_pair + 4.6}] 20.0 [expr {$y_pair + 5.5}]
tie -20.0 [expr {$y_varactor + 4.6}] 20.0 [expr {$y_varactor + 5.5}]
tie -3.95 [expr {[lindex $bank_rows end] - 4.0}] -3.05 [expr {[lindex $bank_rows 0] - 2.0}]
tie 3.05 [expr {[lindex $bank_rows end] - 4.0}] 3.95 [expr {[lindex $bank_rows 0] - 2.0}]
tie -10.0 [expr {$y_detector + 3.4}] 10.0 [expr {$y_detector + 4.3}]
tie -10.0 [expr {$y_det_mirror - 4.4}] 10.0 [expr {$y_det_mirror - 3.5}]

# Substrate ring, tied to each vss bus
tie [expr {-$ring - 0.45}] $y_bottom [expr {$ring + 0.45}] [expr {$y_bottom + 0.9}]
tie [expr {-$ring - 0.45}] [expr {$y_top - 0.9}] [expr {$ring + 0.45}] $y_top
tie [expr {-$ring - 0.45}] $y_bottom [expr {-$ring + 0.45}] $y_top
tie [expr {$ring - 0.45}] $y_bottom [expr {$ring + 0.45}] $y_top
foreach y [list [expr {$y_mirror - 1.4}] [expr {$y_detector - 3.8}] [expr {$y_det_mirror - 3.0}]] {
    stack [expr {-$ring}] $y 1 3
    stack $ring $y 1 3
}
pin vss m3 [expr {$edge - 0.6}] [expr {$y_detector - 4.1}] $edge [expr {$y_detector - 3.5}]
wire m3 0.6 $ring [expr {$y_detector - 3.8}] $edge [expr {$y_detector - 3.8}]

# Write the layout
select top cell
gds write core.gds
quit -noprompt
