# Amplifier layout

# Draw RZ from KLayout's rppd PCell and read it in unchanged
# Magic's own rppd leaves EXTBlock (111/0) out of its GDS, and LVS then finds no resistor.
set rz build/layout/amp_rz.gds
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
exec $python -c {
import os, sys
import pya
kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
layout = pya.Layout()
top = layout.create_cell("amp_rz")
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "5u"})
top.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans()))
layout.flatten(top.cell_index(), -1, True)
layout.write(sys.argv[1])
} $rz
gds readonly true
gds read $rz

load amp

# Paint a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# Drop a via, taller than wide so that its ends meet the endcap rules
proc via {type x y} {
    rect $type [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Set the rows, origin and the channels below and above
array set row {
    N  {0.0 C0 C1}
    P1 {9.0 C1 C2}
    P2 {16.4 C2 C3}
    P3 {24.6 C3 C4}
    P4 {32.5 C4 C5}
}

# Set the track of each net in each channel
# Gate tracks lie below source and drain tracks, so that stubs from the two rows never meet.
# Channels ending in x carry runs between M4 risers only.
foreach {chan y nets} {
    C0  -1.5 {vss}
    C0  -2.1 {vbo vbt vpc nstack mirror out}
    C0  -2.7 {fold_a first}
    C0  -3.3 {fold_b}
    C1   4.9 {vbn vsink first}
    C1   5.5 {vnc}
    C1x  6.1 {first}
    C1   7.1 {out}
    C1   7.7 {vdd}
    C2  12.9 {vbo}
    C2x 13.5 {vsink}
    C2  14.5 {tail vsink vnc pstack}
    C2  15.1 {vdd}
    C3  20.3 {vbt vpc vbo}
    C3x 20.9 {vpc}
    C3  21.5 {mirror first}
    C3  22.1 {fold_b top_b}
    C3  22.7 {fold_a top_a}
    C3  23.3 {tail vdd}
    C4  29.0 {inn mirror}
    C4  29.6 {inp vpc}
    C4  30.6 {fold_b}
    C4  31.2 {fold_a}
    C4  31.8 {tail}
    C5  36.9 {inn}
    C5  37.5 {inp}
} {
    foreach net $nets { set track($chan,$net) $y }
}

# Widen a track to take in x
proc reach {chan net x} {
    if {![info exists ::track($chan,$net)]} { error "no track for $net in $chan" }
    if {[info exists ::span($chan,$net)]} {
        lassign $::span($chan,$net) x1 x2
        set ::span($chan,$net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set ::span($chan,$net) [list $x $x]
    }
}

# Run a Metal2 stub from y to the net's track
proc stub {x y chan net} {
    reach $chan $net $x
    set level $::track($chan,$net)
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $level)}] [expr {$x + 0.1}] [expr {max($y, $level)}]
    via via2 $x $level
    lappend ::vias($level) $x
}

# Place a kit MOS with gate contacts on top, and wire it to its channels
# Strips alternate from the left, even ones on net a and odd ones on net b. The gate is a net,
# diode (gate on a) or dummy (every strip on the gate and on a).
proc mos {name type rowname x w l nf a b gate} {
    lassign $::row($rowname) y below above
    lassign [expr {$type eq "n" ? {0.15 0.0} : {0.46 0.13}}] dx dy
    set pitch [expr {$l + 0.38}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set params [list w $w l $l nf $nf botc 0]
    if {$gate eq "dummy"} { lappend params viagate 0 }
    select cell [magic::gencell_create sg13_lv_${type}mos sg13g2 $params]
    identify $name
    set left [expr {$x + $dx}]
    set pad [expr {$y + $dy + $w + 0.4}]

    # Tie the strips
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$left + $k * $pitch}]
        set net [expr {$k % 2 ? $b : $a}]
        if {$gate eq "dummy" || ($gate eq "diode" && $k % 2 == 0)} {
            rect metal1 [expr {$strip - 0.13}] [expr {$y + $dy + $w}] [expr {$strip + 0.13}] $pad
            if {$gate eq "diode"} continue
        }
        stub $strip [expr {$y + $dy + 0.58}] $below $net
    }

    # Join the gates on Metal1 and take each up to its track
    if {$gate in {diode dummy}} {
        rect metal1 [expr {$left - 0.13}] [expr {$pad - 0.105}] [expr {$left + $nf * $pitch + 0.13}] [expr {$pad + 0.105}]
    } elseif {$nf > 1} {
        rect metal1 [expr {$left + $pitch / 2 - 0.215}] [expr {$pad - 0.105}] [expr {$left + ($nf - 0.5) * $pitch + 0.215}] [expr {$pad + 0.105}]
    }
    if {$gate ne "dummy"} {
        set net [expr {$gate eq "diode" ? $a : $gate}]
        for {set k 0} {$k < $nf} {incr k} {
            stub [expr {$left + ($k + 0.5) * $pitch}] $pad $above $net
        }
    }
    return [expr {$x + $nf * $pitch + 0.9}]
}

# Ring the active area from x1 to x2 with taps, tied at the lower left to a track
proc ring {type x1 x2 rowname height chan net} {
    lassign $::row($rowname) y
    set bottom [expr {$y + ($type eq "n" ? -0.6 : -0.7)}]
    box values [format %.3fum [expr {$x1 - 0.8}]] [format %.3fum $bottom] [format %.3fum [expr {$x2 + 0.8}]] [format %.3fum [expr {$y + $height}]]
    if {$type eq "n"} { sg13g2::nwell_draw } else { sg13g2::subconn_guard_draw }
    via via1 [expr {$x1 - 0.35}] $bottom
    stub [expr {$x1 - 0.35}] $bottom $chan $net
}

# Join a net's tracks with a Metal4 riser, moved right until it clears other vias and risers
proc riser {net x args} {
    set levels [lmap chan $args {set ::track($chan,$net)}]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    while 1 {
        set clear 1
        foreach level $levels {
            foreach other [expr {[info exists ::vias($level)] ? $::vias($level) : {}}] {
                if {abs($other - $x) < 0.3} { set clear 0 }
            }
        }
        foreach other $::risers {
            lassign $other ox olow ohigh
            if {abs($ox - $x) < 0.6 && $olow < $high + 0.5 && $ohigh > $low - 0.5} { set clear 0 }
        }
        if {$clear} break
        set x [expr {$x + 0.05}]
    }
    foreach chan $args {
        reach $chan $net $x
        via via3 $x $::track($chan,$net)
    }
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.16}] [expr {$x + 0.15}] [expr {$high + 0.16}]
    lappend ::risers [list $x $low $high]
}
set risers {}

# Place the NMOS row: bias mirrors, vnc stack, cascodes, folding sinks and output device
set x 0.8
set x [mos MB8 n N $x 1 1 1 vpc vss vbn]
foreach unit {a b c d} { set x [mos MB11$unit n N $x 1 1 1 vbo vss vbn] }
foreach unit {a b} { set x [mos MB1$unit n N $x 1 1 1 vbt vss vbn] }
set x [mos MB7 n N $x 0.9 1 1 nstack vss vnc]
set x [mos MB6 n N $x 2.5 0.5 3 vnc nstack diode]
set x [mos MB4 n N $x 3 1.5 2 vsink vss diode]
set x [mos MC1 n N $x 3 0.5 10 mirror fold_a vnc]

# Interleave the folding sinks unit by unit, sources outside
foreach {unit net} {MN1a fold_a MN2a fold_b MN1b fold_a MN2b fold_b MN1c fold_a MN2c fold_b} {
    set x [mos $unit n N $x 3 1.5 6 vss $net vsink]
}
set x [mos MC2 n N $x 3 0.5 10 first fold_b vnc]
set x [mos MO1 n N $x 2 0.7 18 vss out first]
ring p 0.8 [expr {$x - 0.6}] N 4.2 C0 vss

# Place the output PMOS alone in its row
set x [mos MO2 p P1 0.6 2 0.5 150 vdd out vbo]
ring n 0.91 [expr {$x - 0.29}] P1 3.21 C1 vdd

# Place the PMOS bias row: vpc stack, tail, vsink and vnc sources, vbt and vbo diodes
set x 0.6
set x [mos MB9 p P2 $x 2 0.3 2 vpc pstack diode]
set x [mos MB10 p P2 $x 1 0.7 1 pstack vdd vpc]
set x [mos MT p P2 $x 2 0.5 60 vdd tail vbt]
set x [mos MB3 p P2 $x 2 0.5 6 vdd vsink vbt]
set x [mos MB5 p P2 $x 2 0.5 6 vdd vnc vbt]
set x [mos MB2 p P2 $x 2 0.5 12 vbt vdd diode]
set x [mos MB13 p P2 $x 2 0.5 24 vbo vdd diode]
ring n 0.91 [expr {$x - 0.29}] P2 3.21 C2 vdd

# Place the input pair, ABBA over BAAB with a dummy at each end, in a well on tail
# A loop types out the two rows of six.
array set units {A {MP1a MP1b MP1c MP1d} B {MP2a MP2b MP2c MP2d} D {MD1 MD2 MD3 MD4}}
array set wiring {A {fold_a inn} B {fold_b inp} D {tail dummy}}
foreach {rowname order} {P3 {D A B B A D} P4 {D B A A B D}} {
    set x 0.6
    foreach unit $order {
        set units($unit) [lassign $units($unit) name]
        lassign $wiring($unit) drain gate
        set x [mos $name p $rowname $x 2.5 0.2 2 tail $drain $gate]
    }
}
ring n 0.91 [expr {$x - 0.29}] P3 11.61 C3 tail

# Place the top mirror, interleaved between its cascodes, MC3 over MC1
set x 27.0
set x [mos MC3 p P3 $x 2 0.3 8 top_a mirror vpc]
foreach {unit net} {MM1a top_a MM2a top_b MM1b top_a MM2b top_b} {
    set x [mos $unit p P3 $x 2 0.5 8 vdd $net mirror]
}
set x [mos MC4 p P3 $x 2 0.3 8 top_b first vpc]
ring n 27.31 [expr {$x - 0.29}] P3 3.21 C3 vdd

# Join the bias nets across the rows
riser vpc 0.4 C0 C3 C3x
riser vpc 31.5 C3x C4
riser vbo 4.58 C0 C2
riser vbo 83.78 C2 C3
riser vbt 13.22 C0 C3
riser vnc 68.0 C1 C2
riser vsink 61.5 C1 C2x C2

# Join the signal nets across the rows
riser mirror 29.83 C0 C3 C4
riser first 115.0 C0 C1 C1x
riser first 71.5 C1x C3
foreach x {121.0 125.0 129.0 133.0 137.0} { riser out $x C0 C1 }
riser tail 6.0 C2 C3 C4
riser fold_a 7.0 C0 C3 C4
riser fold_b 8.0 C0 C3 C4
riser inn 3.0 C4 C5
riser inp 10.0 C4 C5

# Join the supplies, several risers for the output current
foreach x {36.0 42.0 48.0 54.0} { riser vdd $x C1 C2 C3 }

# Step from a track up to Metal5 through a short Metal4 bridge
proc bridge {chan net x} {
    reach $chan $net $x
    set y $::track($chan,$net)
    via via3 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.85}] [expr {$y + 0.16}]
    via via4 [expr {$x + 0.7}] $y
}

# Bring a plate's TopMetal1 down to Metal5 through a TopVia1 at x y
proc drop {x y} {
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Place the capacitors to the right of the rows
# The generator stops at 30 um a side, which the kit's rules do not, so CS lifts that limit.
foreach {name x y params} {
    CS 143.0 -4.5 {w 36.5 l 36.5 wmax 40 lmax 40}
    CC 183.0 -4.5 {w 25.8 l 25.8}
    CB 183.0 25.0 {w 10 l 10}
} {
    box values ${x}um ${y}um ${x}um ${y}um
    select cell [magic::gencell_create cap_cmim sg13g2 $params]
    identify $name
}

# Tie CS between vss and vsink
bridge C0 vss 142.6
bridge C2x vsink 139.6
drop 140.7 14.4
rect metal5 140.0 13.2 141.3 14.0
rect metal6 139.9 13.0 145.0 16.0

# Tie CC bottom plate to out, and CB between vdd and vbo
bridge C1 out 182.6
reach C1 vdd 183.9
via via3 183.9 7.7
rect metal4 183.75 7.54 184.05 25.46
via via4 183.9 25.3
reach C2 vbo 195.5
via via3 195.5 12.9
rect metal4 195.35 12.74 195.65 30.66
via via4 195.5 30.5
rect metal5 195.2 30.2 196.8 31.0
drop 196.2 31.1
rect metal6 193.0 29.0 197.2 32.5

# Place RZ right of CC, first at its foot and zero at its head
box values 212.8um 4.57um 212.8um 4.57um
getcell amp_rz
identify RZ
reach C1 first 212.4
via via2 212.4 4.9
rect metal2 212.27 4.74 213.63 5.06
via via1 213.5 4.9

# Climb from the RZ head to CC's top plate
via via1 213.5 10.46
rect metal2 213.37 10.3 214.33 10.62
via via2 214.2 10.46
rect metal3 214.07 10.3 215.03 10.62
via via3 214.9 10.46
rect metal4 214.75 10.3 215.73 10.62
via via4 215.6 10.46
rect metal5 215.3 10.1 217.0 11.9
drop 216.4 11.3
rect metal6 208.0 10.0 217.6 13.0

# Lay the tracks as tall as the vias, checking that no two nets share a stretch of one level
foreach key [lsort [array names span]] {
    lassign [split $key ,] chan net
    lassign $span($key) x1 x2
    set y $track($key)
    foreach {other range} [array get drawn] {
        lassign [split $other ,] oy onet
        lassign $range ox1 ox2
        if {$oy == $y && $ox1 < $x2 + 0.65 && $ox2 > $x1 - 0.65} { error "tracks $net and $onet overlap at $y" }
    }
    set drawn($y,$net) [list $x1 $x2]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.16}] [expr {$x2 + 0.2}] [expr {$y + 0.16}]
}

# Label the ports on their tracks
set index 0
foreach {net chan} {inp C5 inn C5 out C1 fold_a C0 fold_b C0 vbn C1 vdd C1 vss C0} {
    lassign $span($chan,$net) x1
    set y $track($chan,$net)
    rect metal3 $x1 [expr {$y - 0.16}] [expr {$x1 + 0.4}] [expr {$y + 0.16}]
    label $net c metal3
    port make [incr index]
}

# Write the GDS
select top cell
gds write build/gds/amp.gds
quit -noprompt
