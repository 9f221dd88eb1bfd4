# run from the project root by make layout

# regulating amplifier, per half
set load_w 1.8
set load_l 0.5
set load_count 3
set pair_w 8
set pair_l 0.5
set pair_nf 2
set tail_w 3
set tail_l 8
set tail_count 27
set tail_nf 3

# unit array and sinks, per half
set unit_w 1.5
set unit_l 2
set sink_w 3
set sink_l 8
set pcas_w 8
set ncas_w 4
set cas_l 0.5
set switch_w 0.5
set switch_l 0.5
set inverter_pw 1

set pitch 4.6
set slot 0.6
set switch_pitch 2.8

# mirror image about the centre with p and n swapped; 4 = units 4 to 7, 2 = units 2 and 3
set pattern {4p 4n 4p 4n 2n 2p ip 1p 0p 0n 1n in 2p 2n 4n 4p 4n 4p}

# code bit that steers each unit; unit 0 is always on
set steering {{} 0 1 1 2 2 2 2}

drc off
load daca
units microns

proc fmt {args} {
    set out {}
    foreach value $args {lappend out [format %.3f $value]}
    return $out
}

proc fill {layer x1 y1 x2 y2} {
    box {*}[fmt [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    paint $layer
}

proc turn {orient x y} {
    switch $orient {
        N {return [list $x $y]}
        FN {return [list [expr {-$x}] $y]}
        CW {return [list $y [expr {-$x}]]}
        CCW {return [list [expr {-$y}] $x]}
        FCCW {return [list $y $x]}
    }
}

# one kit device with its origin at x y; strips and the gate contact go into term()
proc device {name type w l nf contact x y {orient N}} {
    global shape term
    set top [expr {$contact eq "top"}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w [expr {double($w) / $nf}] l $l nf $nf \
        topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0 conn_gates 1
    set def [instance list celldef $name]
    if {![info exists shape($def)]} {
        pushstack $def
        select top cell
        set bbox [box values]
        set first [expr {$nf == 1 ? "D" : "D0"}]
        findlabel $first
        lassign [box values] dx dy
        findlabel G
        set gy [lindex [box values] 1]
        if {$nf == 1} {
            set step [expr {-2 * $dx}]
        } else {
            findlabel S1
            set step [expr {[lindex [box values] 0] - $dx}]
        }
        popstack
        set shape($def) [list $bbox $dx $dy $step $gy]
    }
    lassign $shape($def) bbox dx dy step gy

    select cell $name
    switch $orient {FN {sideways} CW {rotate 90} CCW {rotate 270} FCCW {rotate 270; sideways}}
    set xs {}
    set ys {}
    foreach {cx cy} [list [lindex $bbox 0] [lindex $bbox 1] [lindex $bbox 2] [lindex $bbox 3]] {
        lassign [turn $orient $cx $cy] px py
        lappend xs $px
        lappend ys $py
    }
    move to {*}[fmt [expr {$x + [tcl::mathfunc::min {*}$xs]}] [expr {$y + [tcl::mathfunc::min {*}$ys]}]]
    select clear

    # the generator stops the diffusion strips 0.07 um inside the channel width, and the gate via
    # sits 0.1 um outside the poly contact so that its metal1 square clears the strips
    set half [expr {double($w) / $nf / 2 - 0.07}]
    set term($name,D) {}
    set term($name,S) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$dx + $k * $step}]
        lassign [turn $orient $sx [expr {$dy - $half}]] x1 y1
        lassign [turn $orient $sx [expr {$dy + $half}]] x2 y2
        lappend term($name,[expr {$k % 2 ? "S" : "D"}]) [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    set gx [expr {$nf == 1 ? 0 : $dx + $step / 2.0}]
    lassign [turn $orient $gx [expr {$gy + ($gy > 0 ? 0.1 : -0.1)}]] px py
    set term($name,G) [list [list [expr {$x + $px}] [expr {$y + $py}]]]
}

# via points of a terminal, at the strip end that faces y, or at x on a strip that runs across
proc points {name pin y {at {}}} {
    global term
    set out {}
    foreach strip $term($name,$pin) {
        if {$pin eq "G"} {
            lappend out $strip
            continue
        }
        lassign $strip x1 y1 x2 y2
        if {abs($x1 - $x2) < 0.001} {
            set low [expr {min($y1, $y2) + 0.15}]
            set high [expr {max($y1, $y2) - 0.15}]
            lappend out [list $x1 [expr {$y > $high ? $high : $low}]]
        } else {
            if {$at eq ""} {set at [expr {($x1 + $x2) / 2}]}
            lappend out [list $at $y1]
        }
    }
    return $out
}

proc via {layer x y} {
    if {$layer eq "gate"} {
        fill metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        set layer via1
    }
    fill $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

proc rise {x y1 y2} {
    fill metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

# terminal to the metal3 track of a net
proc drop {name pin net {at {}}} {
    global track reach
    set y $track($net)
    foreach point [points $name $pin $y $at] {
        lassign $point x py
        via [expr {$pin eq "G" ? "gate" : "via1"}] $x $py
        rise $x $py $y
        via via2 $x $y
        lappend reach($net) $x
    }
}

# terminal to a metal1 rail at y
proc tie {name pin y {at {}}} {
    foreach point [points $name $pin $y $at] {
        lassign $point x py
        via [expr {$pin eq "G" ? "gate" : "via1"}] $x $py
        rise $x $py $y
        via via1 $x $y
    }
}

proc column {c} {
    global pitch
    return [expr {$c * $pitch}]
}

# every device of the unit array and the sinks, per column
set units {}
set counter(p,4) 4
set counter(n,4) 4
set counter(p,2) 2
set counter(n,2) 2
foreach entry $pattern {
    set group [string index $entry 0]
    set half [string index $entry 1]
    switch $group {
        i {set unit i}
        0 - 1 {set unit $group}
        default {set unit $counter($half,$group); incr counter($half,$group)}
    }
    lappend units [list $half $unit]
}
set columns [llength $units]
set last [expr {$columns + 1}]
set middle [expr {([column 0] + [column $last]) / 2.0}]

# rows from the bottom up; 0.275, 0.34 and 0.405 um are the generator's outline beyond w/2 or l/2,
# and a multi-finger device grows by l + 0.38 um for each finger
set track(vbn.low) 0.3
set track(vcmc) 0.9
set rail_low 2.0
set sink_y [expr {$rail_low + 1.0 + $sink_l / 2.0 + 0.34}]
set sink_top [expr {$sink_y + $sink_l / 2.0 + 0.34}]
set ncas_y [expr {$sink_top + 1.2 + $ncas_w / 2.0 + 0.275}]
set channel [expr {$ncas_y + $ncas_w / 2.0 + 0.275 + 1.0}]
# the code lines run over the switches only, so the inputs share their slots under the array;
# inputs, outputs and the switched gate lines keep a free slot or a supply between them
set slots {noff2 noff1 noff0 non2 non1 non0 vbnc vdd b0 {b0n inn} b1 {b1n inp} b2 b2n outn vss outp {}
    poff2 poff1 poff0 pon2 pon1 pon0 vbpc}
foreach nets $slots {
    foreach net $nets {set track($net) $channel}
    set channel [expr {$channel + $slot}]
}
set pcas_y [expr {$channel + 0.85 + $pcas_w / 2.0 + 0.275}]
set bar [expr {$pcas_y + $pcas_w / 2.0 + 0.405 + 0.8}]
set unit_y [expr {$bar + 0.8 + $unit_w / 2.0 + 0.405}]
# the gate lines run side by side across the array, so they are kept three slots apart and
# away from the rail; a vdd line between them added more to each than the coupling it removed
set track(gn) [expr {$unit_y + $unit_w / 2.0 + 1.1}]
set track(gp) [expr {$track(gn) + 3 * $slot}]
set rail_vdd [expr {$track(gp) + 2.0}]
set load_y [expr {$rail_vdd + 1.1 + $load_w / 2.0 + 0.405}]
set track(g) [expr {$load_y + $load_w / 2.0 + 0.3 + 0.9}]
set track(load) [expr {$track(g) + 3 * $slot}]
set pair_y [expr {$track(load) + 0.9 + $pair_w / $pair_nf / 2.0 + 0.275}]
set track(vcm) [expr {$pair_y + $pair_w / $pair_nf / 2.0 + 0.275 + 0.9}]
set track(s) [expr {$track(vcm) + $slot}]
set track(tail) [expr {$track(s) + $slot}]
set track(vbn.high) [expr {$track(tail) + $slot}]
set tail_half [expr {$tail_nf * ($tail_l + 0.38) / 2.0 + 0.15}]
# a tap row under the tail keeps the pair within 20 um of a substrate tie (LU.b)
set rail_tail [expr {$track(vbn.high) + 1.0}]
set tail_y [expr {$rail_tail + 1.0 + $tail_half}]
set rail_high [expr {$tail_y + $tail_half + 1.0}]
foreach half {p n} {
    set track(amp.g$half) $track(g)
    set track(amp.load$half) $track(load)
    set track(s$half) $track(s)
    set track(tail$half) $track(tail)
}

if {$tail_count % $tail_nf} {error "tail_count $tail_count is no multiple of tail_nf $tail_nf"}
set tail_devices [expr {$tail_count / $tail_nf}]

# left edge straps and the switch block on the right
set amp_left [expr {min([column 0], $middle - $pitch * (2 * $load_count - 0.5), $middle - $pitch * ($tail_devices - 0.5))}]
set strap(vbn) [expr {$amp_left - 2.4}]
set strap(vdd) [expr {$amp_left - 3.0}]
set strap(vss) [expr {$amp_left - 3.6}]
set edge [expr {$amp_left - 4.5}]
set switch_x [expr {[column $last] + $pitch}]

# pmos unit array: input device and units over their cascodes
for {set c 0} {$c <= $last} {incr c} {
    set x [column $c]
    if {$c == 0 || $c == $last} {
        device XDP$c sg13_lv_pmos $unit_w $unit_l 1 top $x $unit_y
        foreach pin {D G S} {tie XDP$c $pin $rail_vdd}
        continue
    }
    lassign [lindex $units [expr {$c - 1}]] half unit
    set H [string toupper $half]
    set out out$half
    if {$unit eq "i"} {
        set name XMI$H
        set cascode XMIC$H
        set out in$half
        set gates {vbpc {}}
    } else {
        set name XMU$unit$H
        set cascode XMUO$unit$H
        set bit [lindex $steering $unit]
        set gates [expr {$unit == 0 ? {vbpc {}} : [list pon$bit poff$bit]}]
    }
    device $name sg13_lv_pmos $unit_w $unit_l 1 top $x $unit_y
    drop $name G g$half
    tie $name S $rail_vdd

    # the same drain wiring in every column, whether or not the second cascode is there
    lassign [lindex [points $name D $bar] 0] dx dy
    via via1 $dx $dy
    rise $dx $dy $bar
    fill metal2 [expr {$dx - 0.1}] [expr {$bar - 0.1}] [expr {$x + 0.66}] [expr {$bar + 0.1}]
    # the units of one bit are interchangeable, so their drains are named here as in the schematic;
    # otherwise the extraction names them by position and no starting guess can reach them
    if {$unit ne "i"} {
        box {*}[fmt [expr {$dx - 0.05}] [expr {$bar - 0.05}] [expr {$dx + 0.05}] [expr {$bar + 0.05}]]
        label pu$unit$half c metal2
    }
    device $cascode sg13_lv_pmos $pcas_w $cas_l 1 bottom [expr {$x - 1.0}] $pcas_y
    drop $cascode G [lindex $gates 0]
    drop $cascode D $out
    lassign [lindex [points $cascode S $bar] 0] sx sy
    via via1 $sx $sy
    rise $sx $sy $bar
    if {[lindex $gates 1] ne ""} {
        device XMUD$unit$H sg13_lv_pmos $pcas_w $cas_l 1 bottom [expr {$x + 1.0}] $pcas_y FN
        drop XMUD$unit$H G [lindex $gates 1]
        drop XMUD$unit$H D vss
        lassign [lindex [points XMUD$unit$H S $bar] 0] sx sy
        via via1 $sx $sy
        rise $sx $sy $bar
    }
}

# nmos sinks under their cascodes, in the same pattern
for {set c 0} {$c <= $last} {incr c} {
    set x [column $c]
    if {$c == 0 || $c == $last} {
        device XDN$c sg13_lv_nmos $sink_w $sink_l 1 top $x $sink_y CW
        fill metal1 [expr {$x - 1.0}] $rail_low [expr {$x + 1.0}] [expr {$sink_y - $sink_l / 2.0 - 0.1}]
        tie XDN$c G $rail_low
        tie XDN$c D $rail_low [expr {$x - 0.5}]
        continue
    }
    lassign [lindex $units [expr {$c - 1}]] half unit
    set H [string toupper $half]
    set out out$half
    if {$unit eq "i"} {
        set name XMINS$H
        set cascode XMINC$H
        set out in$half
        set gates {vbnc {}}
        set gate vbn.low
    } else {
        set name XMR$unit$H
        set cascode XMRO$unit$H
        set bit [lindex $steering $unit]
        set gates [expr {$unit == 0 ? {vbnc {}} : [list non$bit noff$bit]}]
        set gate vcmc
    }
    device $name sg13_lv_nmos $sink_w $sink_l 1 top $x $sink_y CW
    drop $name G $gate
    fill metal1 [expr {$x - 1.0}] $rail_low [expr {$x + 1.0}] [expr {$sink_y - $sink_l / 2.0 - 0.1}]
    set top [lindex [lindex $term($name,D) 0] 1]

    device $cascode sg13_lv_nmos $ncas_w $cas_l 1 top [expr {$x - 1.0}] $ncas_y
    drop $cascode G [lindex $gates 0]
    drop $cascode D $out
    set legs [list $cascode]
    if {[lindex $gates 1] ne ""} {
        device XMRD$unit$H sg13_lv_nmos $ncas_w $cas_l 1 top [expr {$x + 1.0}] $ncas_y FN
        drop XMRD$unit$H G [lindex $gates 1]
        drop XMRD$unit$H D vdd
        lappend legs XMRD$unit$H
    }
    foreach leg $legs {
        lassign [lindex [points $leg S $top] 0] sx sy
        via via1 $sx $sy
        rise $sx $sy $top
        via via1 $sx $top
    }
    if {$unit ne "i"} {
        lassign [lindex [points $cascode S $top] 0] sx
        box {*}[fmt [expr {$sx - 0.05}] [expr {$top - 0.05}] [expr {$sx + 0.05}] [expr {$top + 0.05}]]
        label nu$unit$half c metal2
    }
}

# code switches and bit inverters, pmos over the channel and nmos under it, offset by half a
# pitch so that no two of their legs into the channel share a column
set switches {}
foreach b {0 1 2} {
    lappend switches \
        [list XMBP$b b${b}n b$b vdd XMBN$b b${b}n b$b vss] \
        [list XMSAP$b pon$b b${b}n vbpc XMSAN$b pon$b b$b vbpc] \
        [list XMSAU$b pon$b b$b vdd XMSBN$b poff$b b${b}n vbpc] \
        [list XMSBP$b poff$b b$b vbpc XMSCN$b non$b b$b vbnc] \
        [list XMSBU$b poff$b b${b}n vdd XMSCD$b non$b b${b}n vss] \
        [list XMSCP$b non$b b${b}n vbnc XMSDN$b noff$b b${b}n vbnc] \
        [list XMSDP$b noff$b b$b vbnc XMSDD$b noff$b b$b vss]
}
set x $switch_x
foreach entry $switches {
    lassign $entry pname pd pg ps nname nd ng ns
    set pw [expr {[string match XMBP* $pname] ? $inverter_pw : $switch_w}]
    device $pname sg13_lv_pmos $pw $switch_l 1 bottom $x [expr {$pcas_y - $pcas_w / 2.0 + $pw / 2.0}]
    foreach pin {D G S} net [list $pd $pg $ps] {drop $pname $pin $net}
    device $nname sg13_lv_nmos $switch_w $switch_l 1 top [expr {$x + $switch_pitch / 2}] \
        [expr {$ncas_y + $ncas_w / 2.0 - $switch_w / 2.0}]
    foreach pin {D G S} net [list $nd $ng $ns] {drop $nname $pin $net}
    set x [expr {$x + $switch_pitch}]
}
set right [expr {$x - $switch_pitch / 2 + 1.0}]

# regulating amplifiers: p left of the centre, n right of it and drawn as its mirror image
foreach half {p n} side {-1 1} flat {FN N} turned {FCCW CCW} {
    set H [string toupper $half]
    for {set k 0} {$k < 2 * $load_count} {incr k} {
        set x [expr {$middle + $side * $pitch * ($k + 0.5)}]
        set name [expr {$k % 2 ? "XMLG" : "XMLX"}][expr {$k / 2}]$H
        device $name sg13_lv_pmos $load_w $load_l 1 top $x $load_y $flat
        lassign [lindex $term($name,D) 0] sx - - sy
        fill metal1 [expr {$sx - 0.13}] [expr {$sy - 0.1}] [expr {$sx + 0.13}] [expr {$sy + 0.37}]
        drop $name G amp.[expr {$k % 2 ? "g" : "load"}]$half
        lassign [lindex $term($name,S) 0] sx sy
        fill metal1 [expr {$sx - 0.13}] $rail_vdd [expr {$sx + 0.13}] [expr {$sy + 0.1}]
    }
    foreach name [list XMAV$H XMAX$H] k {1 2} drain [list amp.g$half amp.load$half] gate [list vcm s$half] {
        device $name sg13_lv_nmos $pair_w $pair_l $pair_nf top [expr {$middle + $side * $pitch * $k}] $pair_y $flat
        drop $name D $drain
        drop $name S tail$half
        drop $name G $gate
    }

    # tail in multi-finger devices on their side, drains down to the tail track, sources up to the rail
    for {set k 0} {$k < $tail_devices} {incr k} {
        set x [expr {$middle + $side * $pitch * ($k + 0.5)}]
        set name XMT$k$H
        device $name sg13_lv_nmos [expr {$tail_w * $tail_nf}] $tail_l $tail_nf top $x $tail_y $turned
        drop $name D tail$half [expr {$x - $side * 0.6}]
        drop $name G vbn.high
        tie $name S $rail_high [expr {$x + $side * 0.6}]
        set top [lindex [lindex $term($name,S) end] 1]
        fill metal1 [expr {$x - 1.0}] [expr {$top - 0.09}] [expr {$x + 1.0}] $rail_high
    }

    # gate line into the array at its centre
    set x [expr {$middle + $side * 0.3}]
    foreach key [list amp.g$half g$half] {
        via via2 $x $track($key)
        lappend reach($key) $x
    }
    rise $x $track(amp.g$half) $track(g$half)
}

# rails, wells and straps to the left edge
set tap_left [expr {$amp_left - 1.5}]
set tap_right [expr {$right - 0.5}]
foreach {y tap} [list $rail_low psc $rail_tail psc $rail_high psc $rail_vdd nsc] {
    fill metal1 [expr {$strap(vss) - 0.3}] [expr {$y - 0.6}] $right [expr {$y + 0.6}]
    fill $tap $tap_left [expr {$y - 0.22}] $tap_right [expr {$y + 0.22}]
}
fill nwell [expr {$tap_left - 0.5}] [expr {$pcas_y - $pcas_w / 2.0 - 0.6}] [expr {$tap_right + 0.5}] \
    [expr {$load_y + $load_w / 2.0 + 0.6}]
rise $strap(vss) $rail_low $rail_high
via via1 $strap(vss) $rail_low
via via1 $strap(vss) $rail_tail
via via1 $strap(vss) $rail_high
rise $strap(vdd) $track(vdd) $rail_vdd
via via1 $strap(vdd) $rail_vdd
rise $strap(vbn) $track(vbn.low) $track(vbn.high)
foreach {key net} {vss vss vdd vdd vbn.low vbn vbn.high vbn} {
    via via2 $strap($net) $track($key)
    lappend reach($key) $strap($net)
}

# ports, on the ends of their tracks; the inputs and sense pins are labelled where their devices
# are, since every micron of track on them costs loop margin in the filter
foreach key {outp outn vss vdd vcmc vbn.low vcm} {lappend reach($key) $edge}
foreach key {vbpc vbnc b0 b1 b2} {lappend reach($key) $right}
foreach key {inp inn sp sn} {
    set x [tcl::mathfunc::min {*}$reach($key)]
    lappend reach($key) [expr {$x - 0.6}] [expr {$x + 0.6}]
    set label($key) [expr {$x - 0.5}]
}
foreach key [array names reach] {
    set low [tcl::mathfunc::min {*}$reach($key)]
    set high [tcl::mathfunc::max {*}$reach($key)]
    fill metal3 [expr {$low - 0.15}] [expr {$track($key) - 0.15}] [expr {$high + 0.15}] [expr {$track($key) + 0.15}]
}
foreach {net key x} [list inp inp $label(inp) inn inn $label(inn) outp outp $edge outn outn $edge vss vss $edge \
        vdd vdd $edge vcmc vcmc $edge vbn vbn.low $edge vcm vcm $edge sp sp $label(sp) \
        vbpc vbpc $right vbnc vbnc $right b0 b0 $right b1 b1 $right b2 b2 $right sn sn $label(sn)] {
    box {*}[fmt [expr {$x - 0.1}] [expr {$track($key) - 0.1}] [expr {$x + 0.1}] [expr {$track($key) + 0.1}]]
    label $net c metal3
}

# vbp is a port of the cell that no device here uses
fill metal3 $edge [expr {$track(load) - 0.15}] [expr {$edge + 0.6}] [expr {$track(load) + 0.15}]
box {*}[fmt [expr {$edge + 0.2}] [expr {$track(load) - 0.1}] [expr {$edge + 0.4}] [expr {$track(load) + 0.1}]]
label vbp c metal3

select top cell
puts "daca: [box values] um"
file mkdir build/layout
gds write build/layout/daca.gds
quit -noprompt
