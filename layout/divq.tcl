# Quadrature divider layout

set design divq
snap internal
cellname create $design
load $design
box 0 0 0 0

# Grid and shapes

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set left [expr {round(min($x0, $x1) * 200.0)}]
    set right [expr {round(max($x0, $x1) * 200.0)}]
    set bottom [expr {round(min($y0, $y1) * 200.0)}]
    set top [expr {round(max($y0, $y1) * 200.0)}]
    box values $left $bottom $right $top
    paint $layer
}

proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Vias, each with its own metal enclosure

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
}

# Stack from first metal to third
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}

# Kit devices

proc place {generator params x y flip} {
    set cell [magic::gencell_makecell sky130::$generator {*}$params]
    box 0 0 0 0
    if {$flip < 0} {
        getcell $cell h child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
}

# Draw a transistor and return where its columns and gate pads lie.
# With l under 0.26 um the kit alternates the gate contacts, even fingers at
# the bottom and odd fingers at the top.
proc mos {type nf wf l x y flip {ring viagb}} {
    set generator [dict get {
        n sky130_fd_pr__nfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8
    } $type]
    place $generator [list w $wf l $l nf $nf $ring 100] $x $y $flip
    if {$nf == 1} {
        set pitch [expr {$l < 0.26 ? 0.44 : $l + 0.29}]
    } else {
        set pitch [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    }
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + $flip * ($k - $nf / 2.0) * $pitch}]
    }
    set gap [expr {$type eq "p" ? 0.205 : 0.16}]
    set halfpad [expr {$l < 0.26 ? 0.145 : 0.23}]
    set top {}
    set bottom {}
    for {set j 0} {$j < $nf} {incr j} {
        set fx [expr {$x + $flip * ($j + 0.5 - $nf / 2.0) * $pitch}]
        if {$l >= 0.26 || $nf == 1 || $j % 2 == 1} {lappend top $fx}
        if {$l >= 0.26 || $nf == 1 || $j % 2 == 0} {lappend bottom $fx}
    }
    return [dict create x $x y $y nf $nf wf $wf l $l \
        columns $columns top $top bottom $bottom halfpad $halfpad \
        padlow [expr {$wf / 2.0 + $gap}] padhigh [expr {$wf / 2.0 + $gap + 0.23}] \
        join [expr {$x + $flip * ($nf / 2.0 * $pitch + 0.40)}]]
}

# Strap the gate pads in first metal and return the x where the gate is reached
proc gates {device} {
    dict with device {}
    set ytop0 [expr {$y + $padlow}]
    set ytop1 [expr {$y + $padhigh}]
    set ybot0 [expr {$y - $padhigh}]
    set ybot1 [expr {$y - $padlow}]
    set left [expr {min([tcl::mathfunc::min {*}$top], [tcl::mathfunc::min {*}$bottom]) - $halfpad}]
    set right [expr {max([tcl::mathfunc::max {*}$top], [tcl::mathfunc::max {*}$bottom]) + $halfpad}]
    if {$l < 0.26 && $nf > 1} {
        set left [expr {min($left, $join - 0.115)}]
        set right [expr {max($right, $join + 0.115)}]
        rect m1 $left $ytop0 $right $ytop1
        rect m1 $left $ybot0 $right $ybot1
        vwire m1 $join $ybot0 $ytop1 0.23
        return $join
    }
    if {$nf == 1} {
        set left [expr {$left - 0.1}]
        set right [expr {$right + 0.1}]
    }
    rect m1 $left $ytop0 $right $ytop1
    rect m1 $left $ybot0 $right $ybot1
    return [lindex $top end]
}

# Put a first via on every listed column at height y and join them in second metal
proc strap {device indices y {left {}} {right {}}} {
    set xs {}
    foreach k $indices {
        set cx [lindex [dict get $device columns] $k]
        via1 $cx $y
        lappend xs $cx
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
    if {$left ne ""} {set x0 [expr {min($x0, $left)}]}
    if {$right ne ""} {set x1 [expr {max($x1, $right)}]}
    hwire m2 $y $x0 $x1 0.26
}

proc evens {nf} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k 2} {lappend result $k}
    return $result
}

proc odds {nf} {
    set result {}
    for {set k 1} {$k <= $nf} {incr k 2} {lappend result $k}
    return $result
}

# Label a port on a square of its own metal in the top cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# Draw one row of transistor units side by side, each strapped in second metal
# at the heights of its nets. Returns the gate join x of every unit.
proc row {type nf l units u0 pitch ybottom s levels} {
    set wf 2.0
    set yc [expr {$ybottom + $wf / 2.0 + 0.785}]
    set joins {}
    set i 0
    foreach role $units {
        set u [expr {$u0 + ($i - ([llength $units] - 1) / 2.0) * $pitch}]
        set device [mos $type $nf $wf $l [expr {$s * $u}] $yc $s]
        lappend joins [gates $device]
        strap $device [evens $nf] [expr {$yc + [dict get $levels S]}]
        strap $device [odds $nf] [expr {$yc + [dict get $levels $role]}]
        incr i
    }
    return [list $yc $joins]
}

# Connect a trunk in third metal to a strap or bus in second metal
proc tap {x y} {
    via2 $x $y
}

# Lift every unit's gate to its bus above the ring
proc lift {joins roles ytop buses} {
    foreach x $joins role $roles {
        set y [expr {$ytop + [dict get $buses $role]}]
        vwire m1 $x [expr {$ytop - 0.6}] [expr {$y + 0.18}] 0.23
        via1 $x $y
    }
}

# Latch, one half of the divider

# Put the common source between the two drains, so that it shields them from each other
set pairs {A -0.6 S 0.0 B 0.6}
set tails {S -0.5 D 0.5}
set buses {A 0.5 B 1.7}
set rows {clock 10.94 data 17.01 hold 23.08}
set loadring 29.2
set latchu 16.5

proc latch {s outa outb dataa datab clocka clockb lines} {
    global pairs tails buses rows loadring latchu
    set u $latchu
    puts "divq: latch for $outa and $outb"

    # Draw the two tail rows
    foreach ybottom {0.0 5.47} {
        lassign [row n 30 0.5 {D} $u 0 $ybottom $s $tails] yc joins
        hwire m2 [expr {$yc - 0.5}] [expr {$s * ($u - 12.03)}] [expr {$s * ($u + 12.03)}] 0.26
        lift $joins {D} [expr {$yc + 1.785}] {D 0.5}
        lappend tail(S) [expr {$yc + [dict get $tails S]}]
        lappend tail(D) [expr {$yc + [dict get $tails D]}]
    }

    # Draw the clock, data and hold pairs as A B B A units
    foreach {name nf pitch} {clock 5 4.74 data 4 4.26 hold 5 4.74} {
        set ybottom [dict get $rows $name]
        lassign [row lvt $nf 0.15 {A B B A} $u $pitch $ybottom $s $pairs] yc joins
        set half [expr {1.5 * $pitch + $nf * 0.24 + 0.18}]
        dict for {role level} $pairs {
            set at($name,$role) [expr {$yc + $level}]
            hwire m2 $at($name,$role) [expr {$s * ($u - $half)}] [expr {$s * ($u + $half)}] 0.26
        }
        set top [expr {$yc + 1.785}]
        lift $joins {A B B A} $top $buses
        set bus($name,A) [list [expr {$top + [dict get $buses A]}] [list [lindex $joins 0] [lindex $joins 3]]]
        set bus($name,B) [list [expr {$top + [dict get $buses B]}] [list [lindex $joins 1] [lindex $joins 2]]]
        hwire m1 $ybottom [expr {$s * ($u - 9.65)}] [expr {$s * ($u + 9.65)}] 0.23
    }

    # Run each gate bus over its units and out to its trunk
    # Keep each crossing drop as far from its own latch output as the other, so that I and Q see
    # the same coupling.
    set reach {clock,A 5.6 clock,B 0.0 data,A -2.6 data,B 2.6 hold,A 1.5 hold,B -1.5}
    dict for {key offset} $reach {
        lassign $bus($key) ybus xs
        set xs [concat $xs [expr {$s * ($u + $offset)}]]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        hwire m2 $ybus $x0 $x1 0.26
        set ygate($key) $ybus
    }

    # Draw the load resistors, A nearer the axis
    set yload [expr {$loadring + 3.77}]
    set ypad [expr {$yload - 2.12}]
    set yvdd [expr {$yload + 2.12}]
    place sky130_fd_pr__res_high_po_2p85 {l 2.25 nx 2 viagb 100} [expr {$s * $u}] $yload $s
    hwire m1 $yvdd [expr {$s * ($u - 3.07)}] [expr {$s * ($u + 3.07)}] 1.0
    hwire m1 $loadring [expr {$s * ($u - 9.65)}] [expr {$s * ($u + 9.65)}] 0.23

    # Tie the rails and tail sources to ground
    foreach side {-9.5 9.5} {
        set x [expr {$s * ($u + $side)}]
        set ytop [expr {$side < 0 ? 44.2 : $loadring}]
        vwire m3 $x -0.1 $ytop 0.3
        stack13 $x -0.1
        foreach yrail [concat 5.47 [dict values $rows] $loadring] {stack13 $x $yrail}
        foreach y $tail(S) {tap $x $y}
    }

    # Join tail, track and hold
    set x [expr {$s * ($u - 5.4)}]
    vwire m3 $x [lindex $tail(D) 0] $at(clock,S) 0.3
    foreach y [concat $tail(D) $at(clock,S)] {tap $x $y}
    set x [expr {$s * ($u - 4.5)}]
    vwire m3 $x $at(clock,A) $at(data,S) 0.3
    tap $x $at(clock,A)
    tap $x $at(data,S)
    set x [expr {$s * ($u + 4.5)}]
    vwire m3 $x $at(clock,B) $at(hold,S) 0.3
    tap $x $at(clock,B)
    tap $x $at(hold,S)

    # Collect the outputs from both pairs and their loads
    set xa [expr {$s * ($u - 1.5)}]
    set xb [expr {$s * ($u + 1.5)}]
    vwire m3 $xa $at(data,A) $::yinn 0.3
    vwire m3 $xb $at(data,B) $::ceiling 0.3
    foreach name {data hold} {
        tap $xa $at($name,A)
        tap $xb $at($name,B)
    }
    tap $xa $ygate(hold,B)
    tap $xb $ygate(hold,A)
    stack13 $xa $ypad
    stack13 $xb $ypad
    via3 $xa [dict get $lines $outa]
    via3 $xb [dict get $lines $outb]

    # Carry the clock and data gates up to the crossing lines
    foreach {key net} [list clock,A $clocka clock,B $clockb data,A $dataa data,B $datab] {
        set x [expr {$s * ($u + [dict get $reach $key])}]
        set yline [dict get $lines $net]
        vwire m3 $x $ygate($key) $::ceiling 0.3
        tap $x $ygate($key)
        via3 $x $yline
    }

    # Lift the load supply to the supply line
    set x [expr {$s * ($u - 2.5)}]
    vwire m1 $x $yvdd 37.18 0.26
    via1 $x 37.0
}

# Centre column: tail bias, clock bias resistors and capacitors

proc centre {} {
    puts "divq: clock bias and tail bias"

    # Draw the tail bias diode with drain and gate joined on the bus
    set diode [mos n 2 2.0 0.5 0.0 1.785 1]
    gates $diode
    strap $diode {0 2} 1.285
    strap $diode {1} 2.285
    vwire m1 0.0 2.95 4.25 0.23
    via1 0.0 4.07
    vwire m2 0.0 2.285 4.07 0.26
    foreach x {-0.79 0.79} {
        vwire m2 $x -0.1 1.285 0.26
        via1 $x -0.1
    }
    vwire m2 0.0 4.07 9.54 0.26

    # Draw the five 22 um resistor units: b1 gate_p top gate_n b2
    place sky130_fd_pr__res_high_po_0p35 {l 22 nx 5 viagb 100} 0.0 24.585 1
    hwire m1 10.94 -6.9 6.9 0.23
    rect m1 -0.955 12.6 1.785 13.3
    vwire m1 -1.66 10.94 11.8 0.25
    via1 -1.66 35.885
    via1 1.66 35.885
    hwire m2 35.885 -1.66 1.66 0.26
    via1 0.0 37.0
    stack13 0.0 12.95

    # Carry the clock gates from their resistors to the crossing lines and capacitors
    foreach {x net} {-0.83 gate_p 0.83 gate_n} {
        set line [dict get $::lines $net]
        set side [expr {$x < 0 ? -1 : 1}]
        set outer [expr {$side * 24.2}]
        stack13 $x 36.4
        vwire m3 $x $line 37.6 0.3
        via3 $x $line
        via2 $x 37.6
        hwire m2 37.6 $x $outer 0.26
        via2 $outer 37.6
        vwire m3 $outer 37.6 45.2 0.3
        via3 $outer 45.2
        rect m4 [expr {$side * 22.9}] 44.7 [expr {$side * 24.425}] 45.7
    }

    # Draw the clock coupling capacitors and the bias capacitor
    # Reach every bottom plate through the kit's contact strip in fourth metal, because no other
    # third metal may come within 1.34 um of a capacitor.
    place sky130_fd_pr__cap_mim_m3_1 {w 12 l 12} -16.5 45.2 -1
    place sky130_fd_pr__cap_mim_m3_1 {w 12 l 12} 16.5 45.2 1
    place sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} 0.23 44.2 1
    vwire m3 0.0 12.95 37.5 0.3
    via3 0.0 37.5
    vwire m4 0.0 37.3 39.8 0.4
    rect m4 5.6 42.0 7.225 46.0
    via3 7.0 44.0
}

# Clock buffer, one inverter column per stage

proc column {u s nmos pmos} {
    lassign $nmos nfn wfn
    lassign $pmos nfp wfp
    set x [expr {$s * $u}]
    set yn [expr {0.785 + $wfn / 2.0}]
    set yp [expr {14.5 - 0.83 - $wfp / 2.0}]
    set n [mos n $nfn $wfn 0.15 $x $yn $s viagb]
    set p [mos p $nfp $wfp 0.15 $x $yp $s viagt]
    gates $n
    gates $p
    set dn [expr {$wfn > 2 ? 0.6 : 0.3}]
    set dp [expr {$wfp > 2 ? 0.6 : 0.3}]
    foreach device [list $n $p] yd [list [expr {$yn + $dn}] [expr {$yp - $dp}]] ys [list [expr {$yn - $dn}] [expr {$yp + $dp}]] yrail {-0.1 14.6} {
        set nf [dict get $device nf]
        set sources [expr {$nf == 1 ? {0} : [evens $nf]}]
        set drains [expr {$nf == 1 ? {1} : [odds $nf]}]
        strap $device $sources $ys
        strap $device $drains $yd [expr {$x - 0.3}] [expr {$x + 0.3}]
        foreach k $sources {
            set xs [lindex [dict get $device columns] $k]
            vwire m2 $xs $yrail $ys 0.26
            via1 $xs $yrail
        }
    }

    # Join gates in first metal and drains in third metal
    set ygn [expr {$yn + $wfn / 2.0 + 0.3}]
    set ygp [expr {$yp - $wfp / 2.0 - 0.3}]
    vwire m1 $x $ygn $ygp 0.23
    vwire m3 $x [expr {$yn + $dn}] [expr {$yp - $dp}] 0.3
    tap $x [expr {$yn + $dn}]
    tap $x [expr {$yp - $dp}]
    return $x
}

set channel {bias_p 5.3 bias_n 5.9 first_p 6.5 first_n 7.1 second_p 7.7 second_n 8.3 third_p 8.9}

proc buffer {s inp inn out ibias yinp yinn} {
    global channel
    puts "divq: buffer $out"

    # Place the nine inverter columns
    set stages {
        33.5 {3 3.0} {6 3.0} bias_p first_p
        38.8 {3 3.0} {6 3.0} bias_n first_n
        43.6 {2 3.0} {4 3.0} first_p second_p
        47.9 {2 3.0} {4 3.0} first_n second_n
        51.7 {2 1.26} {2 2.52} second_p second_n
        55.0 {2 1.26} {2 2.52} second_n second_p
        58.8 {2 3.0} {4 3.0} second_p third_p
        63.1 {2 3.0} {4 3.0} second_n third_n
        68.35 {4 3.0} {8 3.0} third_p out
    }
    set reach {}
    foreach {u nmos pmos gate drain} $stages {
        set x [column $u $s $nmos $pmos]
        if {[dict exists $channel $gate]} {
            via1 $x [dict get $channel $gate]
            dict lappend reach $gate $x
        }
        if {[dict exists $channel $drain]} {
            tap $x [dict get $channel $drain]
            dict lappend reach $drain $x
        }
        if {$drain eq "out"} {set xout $x}
    }
    rect nwell [expr {$s * 31.2}] 9.5 [expr {$s * 71.2}] 14.8
    hwire m1 14.6 [expr {$s * 29.4}] [expr {$s * 71.2}] 0.4

    # Draw the two 100 kOhm resistors as four 25 um units each
    set ur 34.6
    set ring [dict get $::rows data]
    set yr [expr {$ring + 15.145}]
    place sky130_fd_pr__res_high_po_0p35 {l 25 nx 8 viagb 100} [expr {$s * $ur}] $yr $s
    hwire m1 $ring [expr {$s * 26.0}] [expr {$s * ($ur + 3.6)}] 0.23
    set pad(low) [expr {$yr - 13.5}]
    set pad(high) [expr {$yr + 13.5}]
    foreach {i j end} {0 1 high 1 2 low 2 3 high 4 5 high 5 6 low 6 7 high} {
        set x0 [expr {$s * ($ur + ($i - 3.5) * 0.83)}]
        set x1 [expr {$s * ($ur + ($j - 3.5) * 0.83)}]
        hwire m1 $pad($end) $x0 $x1 0.5
    }
    foreach {i net} {0 first_p 3 bias_p 4 bias_n 7 first_n} {
        set x [expr {$s * ($ur + ($i - 3.5) * 0.83)}]
        stack13 $x $pad(low)
        vwire m3 $x [dict get $channel $net] $pad(low) 0.3
        tap $x [dict get $channel $net]
        dict lappend reach $net $x
    }

    # Draw the input coupling capacitors and bring their bottom plates down
    place sky130_fd_pr__cap_mim_m3_1 {w 12 l 12} [expr {$s * 47.6}] 23.5 $s
    place sky130_fd_pr__cap_mim_m3_1 {w 12 l 12} [expr {$s * 62.8}] 23.5 $s
    foreach {u net} {54.27 bias_p 69.47 bias_n} {
        set x [expr {$s * $u}]
        set ybus [dict get $channel $net]
        vwire m4 $x 15.4 17.5 0.4
        via3 $x 15.6
        vwire m3 $x $ybus 15.6 0.3
        tap $x $ybus
        dict lappend reach $net $x
    }

    # Run the channel buses
    dict for {net xs} $reach {
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        hwire m2 [dict get $channel $net] $x0 $x1 0.26
    }

    # Draw the bias diode
    set diode [mos n 2 2.0 0.5 [expr {$s * 73.4}] 1.785 $s]
    gates $diode
    set xd [expr {$s * 73.4}]
    strap $diode {0 2} 1.285
    strap $diode {1} 2.285
    vwire m1 $xd 2.95 4.25 0.23
    via1 $xd 4.07
    vwire m2 $xd 2.285 4.07 0.26
    foreach k {0 2} {
        set xs [lindex [dict get $diode columns] $k]
        vwire m2 $xs -0.1 1.285 0.26
        via1 $xs -0.1
    }
    pin $ibias m2 $xd 3.5

    # Bring the latch outputs to the capacitor top plates
    hwire m4 $yinp [expr {$s * ($::latchu + 1.5)}] [expr {$s * 41.6}] 0.4
    via3 [expr {$s * ($::latchu + 1.5)}] $yinp
    hwire m4 $yinn [expr {$s * ($::latchu - 1.5)}] [expr {$s * 62.8}] 0.4
    via3 [expr {$s * ($::latchu - 1.5)}] $yinn
    vwire m4 [expr {$s * 62.6}] 28.5 [expr {$yinn + 0.2}] 0.4

    # Join the buffer supply to the supply line
    vwire m3 [expr {$s * 29.4}] 14.6 37.0 0.3
    stack13 [expr {$s * 29.4}] 14.6
    stack13 [expr {$s * 29.4}] 37.0
    pin $out m3 $xout 7.0
    pin $inp m4 [expr {$s * 35.0}] $yinp
    pin $inn m4 [expr {$s * 35.0}] $yinn
}

# Whole block

set lines {qn 28.5 ip 29.9 gate_p 31.3 gate_n 32.7 qp 34.1 in 35.5}
set shields {27.8 29.2 30.6 32.0 33.4 34.8 36.2}

# Run every trunk that meets a crossing line up to the highest shield, so that each pair of
# neighbouring trunks runs side by side for the same length on both halves.
set ceiling 36.2
set yinp 24.5
set yinn 37.0

latch 1 qn qp ip in gate_n gate_p $lines
latch -1 in ip qn qp gate_p gate_n $lines
centre
buffer 1 qp qn ck90 ibias_ck90 $yinp $yinn
buffer -1 ip in ck ibias_ck $yinp $yinn

# Draw the shared rails, buses and crossing lines
hwire m1 -0.1 -74.9 74.9 0.4
hwire m2 4.07 -28.9 28.9 0.26
hwire m2 9.54 -28.9 28.9 0.26
hwire m2 37.0 -29.4 29.4 0.26
dict for {net y} $lines {
    hwire m4 $y -22.5 22.5 0.3
}

# Shield every crossing line from its neighbours, since the I and Q lines would otherwise couple
# unequally and skew CK90 against CK.
foreach y $shields {
    hwire m4 $y -22.5 22.5 0.3
    foreach x {-7.0 7.0} {via3 $x $y}
}

# Label the ports
pin clkp m4 -15.77 45.2
pin clkn m4 15.77 45.2
pin ibias_div m2 0.0 6.0
pin vdd m2 -20.0 37.0
pin vss m1 0.0 -0.1

puts "divq: writing $design.gds"
select top cell
expand
gds write $design.gds
quit -noprompt
