# Amplifier layout

# Draw the resistors from KLayout's rppd PCell and read them in unchanged
# Magic's own rppd leaves EXTBlock (111/0) out of its GDS, and LVS then finds no resistor.
# RF lies on its side in two halves, b 1.5 um above a, joined at their right ends.
set rfhalf 47.5
set resistors build/layout/amp_resistors.gds
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
exec $python -c {
import os, sys
import pya
kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
half = float(sys.argv[2])
layout = pya.Layout()
rz = layout.create_cell("amp_rz")
cell = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "5u"})
rz.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
rf = layout.create_cell("amp_rf")
cell = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": f"{half:g}u"})
for y in (0.0, 1.5):
    rf.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 90, False, half, y)))
for top in (rz, rf):
    layout.flatten(top.cell_index(), -1, True)
layout.write(sys.argv[1])
} $resistors $rfhalf
gds readonly true
gds read $resistors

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

# Set the rows from the bottom, each with the side its gate contacts face
# A row facing up takes its sources and drains to the channel below and its gates to the
# channel above. Channel k lies below row k.
set rows {sink1 up sink2 down out1 up out2 up out3 up out4 up mirror up pair1 up pair2 up}
set index 0
foreach {name face} $rows {
    set rowface($name) $face
    set rowindex($name) $index
    lappend rownames $name
    incr index
}

# Geometry of a kit MOS placed with its lower left corner at x 0
# Strips are the source and drain contacts, from the left. The generator leaves the
# contacts off devices narrower than 0.58 um, which get Metal1 tails and vias here.
proc geometry {type w l nf face} {
    set narrow [expr {$w < 0.58}]
    set dx [expr {$type eq "n" ? 0.15 : 0.46}]
    if {$face eq "up"} {
        set bottom [expr {$type eq "n" ? 0.18 : 0.31}]
        set pad [expr {$bottom + $w + 0.22}]
    } else {
        set bottom 0.37
        set pad 0.15
    }
    set top [expr {$bottom + $w}]
    dict create dx $dx pitch [expr {$l + 0.38}] bottom $bottom top $top pad $pad narrow $narrow \
        left [expr {$dx - 0.15}] right [expr {$dx - 0.15 + $nf * ($l + 0.38) + 0.3}]
}

# Record a device for the row, return the x of the next one
# strips lists the net of each strip, gate is a net or dummy (every terminal on the strips' net).
proc place {row name type x w l nf strips gate} {
    if {[llength $strips] != $nf + 1} { error "$name: [llength $strips] strips for $nf fingers" }
    lappend ::devices [dict create row $row name $name type $type x $x w $w l $l nf $nf strips $strips gate $gate]
    return [expr {$x + $nf * ($l + 0.38) + 0.9}]
}

# Record a guard ring around the devices of a row from first to last
# An NMOS group gets a p+ ring on net, a PMOS group an n-well with an n+ ring on net.
proc guard {row type first last net} {
    lappend ::guards [dict create row $row type $type first $first last $last net $net]
}
# Size each schematic device: type, drain, gate, source, finger width, length and the
# fingers of each drawn part
# A device drawn in parts is joined again by LVS, which merges parallel devices.
set table {
    MN1   n fold_a vsink  vss     3   1.5 {3 3 3 3 3 3}
    MN2   n fold_b vsink  vss     3   1.5 {3 3 3 3 3 3}
    MM1   p top_a  mirror vdd     2   0.5 {8 8}
    MM2   p top_b  mirror vdd     2   0.5 {8 8}
    MP1   p fold_a inn    tail    2.5 0.2 {2 2 2 2}
    MP2   p fold_b inp    tail    2.5 0.2 {2 2 2 2}
    MO1   n out    first  vss#out 2   0.7 {9 9}
    MO2   p out    vbo    vdd     2   0.5 {38 38 37 37}
    MT    p tail   vbt    vdd     2   0.5 {20 20 20}
    MC1   n mirror vnc    fold_a  3   0.5 {10}
    MC2   n first  vnc    fold_b  3   0.5 {10}
    MC3   p mirror vpc    top_a   2   0.3 {8}
    MC4   p first  vpc    top_b   2   0.3 {8}
    MB1   n vbt    vbf    vss     1   1   {1 1}
    MB2   p vbt    vbt    vdd     2   0.5 {12}
    MB3   p vsink  vbt    vdd     2   0.5 {6}
    MB4   n vsink  vsink  vss     3   1.5 {2}
    MB5   p vnc    vbt    vdd     2   0.5 {6}
    MB6   n vnc    vnc    nstack  2.5 0.5 {3}
    MB7   n nstack vnc    vss     0.9 1   {1}
    MB8   n vpc    vbf    vss     1   1   {1}
    MB9   p vpc    vpc    pstack  2   0.3 {2}
    MB10  p pstack vpc    vdd     1   0.7 {1}
    MB11  n vbo    vbf    vss     1   1   {4}
    MB13  p vbo    vbo    vdd     2   0.5 {24}
}
foreach {name type drain gate source w l split} $table {
    set parts($name) $split
    set unitnf($name) [lindex $split 0]
    set sizes($name) [list $type $drain $gate $source $w $l]
}

# Strip nets of nf fingers, from a
proc alternate {a b nf} {
    set list {}
    for {set k 0} {$k <= $nf} {incr k} { lappend list [expr {$k % 2 ? $b : $a}] }
    return $list
}

# Place the next part of a schematic device, sources outside
proc part {row name x} {
    lassign $::sizes($name) type drain gate source w l
    set ::parts($name) [lassign $::parts($name) nf]
    if {$nf eq ""} { error "$name has no part left" }
    set index [incr ::partcount($name)]
    place $row ${name}_$index $type $x $w $l $nf [alternate $source $drain $nf] $gate
}

# Place a dummy of a device's size, every terminal on net
proc dummy {row name x net} {
    lassign $::sizes($name) type drain gate source w l
    set nf $::unitnf($name)
    set index [incr ::dummycount($name)]
    place $row D${name}_$index $type $x $w $l $nf [lrepeat [expr {$nf + 1}] $net] dummy
}

# Place a row of parts in order from x, where D is a dummy of the matched device on net
# Return the x of the next device and the names placed, from the left.
proc lineup {row x order matched net} {
    set names {}
    foreach name $order {
        if {$name eq "D"} {
            set x [dummy $row $matched $x $net]
            lappend names D${matched}_$::dummycount($matched)
        } else {
            set x [part $row $name $x]
            lappend names ${name}_$::partcount($name)
        }
    }
    list $x $names
}

# Place the folding sinks in two rows, ABBAAB below BAABBA, between dummies
# Each unit of the schematic is drawn as two halves of three fingers.
set sinkorder {
    sink1 {D MN1 MN2 MN2 MN1 MN1 MN2 D}
    sink2 {D MN2 MN1 MN1 MN2 MN2 MN1 D}
}
foreach {row order} $sinkorder {
    lassign [lineup $row 5.0 $order MN1 vss] sinkend($row) names
    guard $row n [lindex $names 0] [lindex $names end] vss
}

# Place the output NMOS at the right of the sinks, in rings of its own return
set outx [expr {$sinkend(sink1) + 2.4}]
foreach row {sink1 sink2} {
    set index [expr {[info exists partcount(MO1)] ? $partcount(MO1) + 1 : 1}]
    set right($row) [part $row MO1 $outx]
    guard $row n MO1_$index MO1_$index vss#out
}

# Place the output PMOS at the right end of four rows, with bias sources and tail parts
# at their left
set rowitems {
    out1 {MB13}
    out2 {MB2 MT}
    out3 {MB3 MB5 MT}
    out4 {MT}
}
set width [expr {[lindex $parts(MO2) 0] * 0.88 + 0.9}]
foreach {row items} $rowitems {
    set x 5.0
    set names {}
    foreach name $items {
        set index [expr {[info exists partcount($name)] ? $partcount($name) + 1 : 1}]
        lappend names ${name}_$index
        set x [part $row $name $x]
    }
    set right($row) $x
    set leftname($row) [lindex $names 0]
}
set mox [expr {max($right(out1), $right(out2), $right(out3), $right(out4), $right(sink1) - $width)}]
foreach {row items} $rowitems {
    set index [expr {[info exists partcount(MO2)] ? $partcount(MO2) + 1 : 1}]
    set right($row) [part $row MO2 $mox]
    guard $row p $leftname($row) MO2_$index vdd
}

# Place the top mirror ABBA between dummies, with its cascodes at the ends
lassign [lineup mirror 5.0 {MC3 D MM1 MM2 MM2 MM1 D MC4} MM1 vdd] x names
guard mirror p [lindex $names 0] [lindex $names end] vdd

# Place the NMOS bias at the left of the input pair, beside the vbn filter
set x 5.0
foreach name {MB8 MB11 MB1 MB1} { set x [part pair1 $name $x] }
set pairx $x
set x 5.0
foreach name {MB7 MB6 MB4} { set x [part pair2 $name $x] }
set pairx [expr {max($pairx, $x) + 2.4}]
guard pair1 n MB8_1 MB1_2 vss
guard pair2 n MB7_1 MB4_1 vss

# Place the input pair, ABBA below BAAB with a dummy at each end, in a well on tail
set pairorder {
    pair1 {D MP1 MP2 MP2 MP1 D}
    pair2 {D MP2 MP1 MP1 MP2 D}
}
foreach {row order} $pairorder {
    lassign [lineup $row $pairx $order MP1 tail] right($row) names
    guard $row p [lindex $names 0] [lindex $names end] tail
}

# Place the NMOS cascodes and the PMOS cascode bias right of the pair
set x [expr {$right(pair1) + 2.4}]
foreach name {MC1 MC2} { set x [part pair1 $name $x] }
guard pair1 n MC1_1 MC2_1 vss
set x [expr {$right(pair2) + 4.0}]
foreach name {MB9 MB10} { set x [part pair2 $name $x] }
guard pair2 p MB9_1 MB10_1 vdd

# Check that every part is placed
foreach name [array names parts] {
    if {[llength $parts($name)]} { error "$name: parts $parts($name) not placed" }
}

# Find where each terminal meets its channel
# A stub runs on Metal2 from the terminal to its net's track; y is in the row's own frame.
foreach device $devices {
    dict with device {
        set face $rowface($row)
        set k $rowindex($row)
        set g [geometry $type $w $l $nf $face]
        set pitch [dict get $g pitch]
        set strip0 [expr {$x + [dict get $g dx]}]
        set bychannel [expr {$face eq "up" ? $k : $k + 1}]
        set gatechannel [expr {$face eq "up" ? $k + 1 : $k}]
        set byside [expr {$face eq "up" ? "above" : "below"}]
        set gateside [expr {$face eq "up" ? "below" : "above"}]
        if {$face eq "up"} {
            set byy [expr {[dict get $g bottom] + 0.4}]
        } elseif {[dict get $g narrow]} {
            set byy [expr {[dict get $g top] + 0.3}]
        } else {
            set byy [expr {[dict get $g top] - 0.4}]
        }
        set gatey [expr {[dict get $g pad] - ([dict get $g narrow] ? 0.35 : 0)}]
        set byname($name) $device
        if {$gate eq "dummy"} continue
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stubs [list $bychannel [lindex $strips $i] [expr {$strip0 + $i * $pitch}] $row $byy $byside]
        }
        set gatekey [expr {$row eq "switch" ? "$gate#gate" : $gate}]
        for {set i 0} {$i < $nf} {incr i} {
            lappend stubs [list $gatechannel $gatekey [expr {$strip0 + ($i + 0.5) * $pitch}] $row $gatey $gateside]
        }
    }
}

# Size each guard ring about its devices, in the row's frame
set rings {}
foreach ring $guards {
    set row [dict get $ring row]
    set type [dict get $ring type]
    set face $rowface($row)
    set a [dict get $byname([dict get $ring first]) x]
    set b [dict get $byname([dict get $ring last]) x]
    lassign {1e9 1e9 -1e9 -1e9} x1 y1 x2 y2
    foreach device $devices {
        if {[dict get $device row] ne $row || [dict get $device type] ne $type} continue
        set dx [dict get $device x]
        if {$dx < $a || $dx > $b} continue
        set g [geometry $type [dict get $device w] [dict get $device l] [dict get $device nf] $face]
        set margin [expr {$type eq "n" ? 0.8 : 1.0}]
        set x1 [expr {min($x1, $dx + [dict get $g left] - $margin)}]
        set x2 [expr {max($x2, $dx + [dict get $g right] + $margin)}]
        set y1 [expr {min($y1, [dict get $g bottom] - $margin, [dict get $g pad] - 0.8)}]
        set y2 [expr {max($y2, [dict get $g top] + $margin, [dict get $g pad] + 0.8)}]
    }
    set outer [expr {$type eq "n" ? 0.15 : 0.39}]
    dict set ring box [list $x1 $y1 $x2 $y2]
    dict set ring outer [list [expr {$y1 - $outer}] [expr {$y2 + $outer}]]

    # Tie the ring near both ends of its edge on the source and drain side
    set k $rowindex($row)
    set edge [expr {$face eq "up" ? $y1 : $y2}]
    set channel [expr {$face eq "up" ? $k : $k + 1}]
    set side [expr {$face eq "up" ? "above" : "below"}]
    foreach tx [list [expr {$x1 + 0.45}] [expr {$x2 - 0.45}]] {
        lappend stubs [list $channel [dict get $ring net] $tx $row $edge $side]
    }
    lappend rings $ring
}

# Metal reach of each row toward the channels below and above it, and its ring edges
foreach row $rownames {
    set face $rowface($row)
    set low 1e9
    set high -1e9
    foreach name [array names byname] {
        set device $byname($name)
        if {[dict get $device row] ne $row} continue
        set g [geometry [dict get $device type] [dict get $device w] [dict get $device l] [dict get $device nf] $face]
        if {$face eq "up"} {
            set low [expr {min($low, [dict get $g bottom] + 0.135)}]
            set high [expr {max($high, [dict get $g pad] + 0.145)}]
        } else {
            set narrow [dict get $g narrow]
            set low [expr {min($low, [dict get $g pad] - ($narrow ? 0.5 : 0.145))}]
            set high [expr {max($high, [dict get $g top] + ($narrow ? 0.45 : -0.135))}]
        }
    }
    set ringlow 1e9
    set ringhigh -1e9
    foreach ring $rings {
        if {[dict get $ring row] ne $row} continue
        lassign [dict get $ring outer] a b
        set ringlow [expr {min($ringlow, $a)}]
        set ringhigh [expr {max($ringhigh, $b)}]
    }
    set reach($row) [list $low $high $ringlow $ringhigh]
}


# Set the ends of RF below the bottom channel, a on y 0.25 and b on y 1.75
# The vbn end of a is carried outward on Metal1, so that its stub passes clear of b.
set loadx 8.0
set loadends [list \
    vbn [expr {$loadx - 0.28}] 0.25 [expr {$loadx - 1.25}] \
    vbf [expr {$loadx - 0.28}] 1.75 [expr {$loadx - 0.28}]]
foreach {net hx hy vx} $loadends {
    lappend stubs [list 0 $net $vx {} $hy below]
}

# Collect the stubs of each net by channel
foreach stub $stubs {
    lassign $stub channel key sx
    set net [lindex [split $key #] 0]
    dict lappend stubx($channel,$net) x $sx
    lappend tracksof($net) [list $channel $key]
}

# Set the risers, Metal4 columns that join a net's tracks across channels
# Each stop is a channel and the track's key there. The supplies come down the left edge
# as two returns each, analog and digital, joined only on their bottom track.
set risers {}
proc riser {net x stops {width 0.3} {fixed 0} {cover {}}} {
    lappend ::risers [dict create net $net x $x stops $stops width $width fixed $fixed cover $cover]
}

# Find the right edge of the rows
set edge 0.0
foreach device $devices {
    set g [geometry [dict get $device type] [dict get $device w] [dict get $device l] [dict get $device nf] up]
    set edge [expr {max($edge, [dict get $device x] + [dict get $g right] + 1.5)}]
}

# Set the supply straps, Metal4 columns at both ends of the rows, and the out bus
# Each strap is 1 um wide. The amplifier returns at most 0.81 mA (ff, 85 C, 1.32 V, deck
# amp_supply), and SG13G2 Process Specification, section 2.15, allows 2 mA/um on Metal2 to
# Metal5 (JMAXM4, JMAXM5, w > 0.3 um) and 0.4 mA a via for 11 years at 105 C, so a strap runs
# at 0.81 mA/um, 41 % of the limit, and every supply joint has at least four vias.
# The output NMOS returns on its own strap, which joins the Metal5 vss strap at its right end, beside
# the pin, so the output current does not pass the sinks.
proc stops {key} {
    set found {}
    foreach stop [lsort -unique $::tracksof([lindex [split $key #] 0])] {
        if {[lindex $stop 1] eq $key} { lappend found $stop }
    }
    return $found
}
set strapwidth 1.0
set left(vss) 1.0
set left(vdd) 2.5
set strap(vss#out) [expr {$edge + 0.8}]
set strap(vss) [expr {$edge + 2.3}]
set strap(vdd) [expr {$edge + 3.8}]
set strap(out) [expr {$edge + 5.8}]
set buswidth 2.0
foreach net {vss vdd} {
    riser $net $left($net) [stops $net] $strapwidth 1
    riser $net $strap($net) [stops $net] $strapwidth 1
}
riser vss $strap(vss#out) [stops vss#out] $strapwidth 1
riser out $strap(out) [stops out] $buswidth 1

# Join every other net that has more than one track
foreach net [lsort [array names tracksof]] {
    set stops [lsort -unique $tracksof($net)]
    if {[llength $stops] < 2 || $net in {vss vdd out}} continue
    set xs {}
    foreach stop $stops { lappend xs {*}[dict get $stubx([lindex $stop 0],$net) x] }
    set xs [lsort -real $xs]
    riser $net [lindex $xs [expr {[llength $xs] / 2}]] $stops
}

# Move each riser that is not fixed until it clears the stubs of its own net and other risers
proc span {item} {
    if {[dict get $item cover] ne ""} { return [dict get $item cover] }
    set cs [lmap stop [dict get $item stops] {lindex $stop 0}]
    list [tcl::mathfunc::min {*}$cs] [tcl::mathfunc::max {*}$cs]
}
set placed {}
foreach item [lsort -command {apply {{a b} {expr {[dict get $b fixed] - [dict get $a fixed]}}}} $risers] {
    set x0 [dict get $item x]
    lassign [span $item] low high
    set width [dict get $item width]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$x0 + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05}]
        if {[dict get $item fixed]} { set x $x0 }
        set clear 1
        foreach stop [dict get $item stops] {
            lassign $stop channel key
            set net [lindex [split $key #] 0]
            if {![info exists stubx($channel,$net)]} continue
            foreach sx [dict get $stubx($channel,$net) x] {
                if {abs($sx - $x) < 0.35} { set clear 0 }
            }
        }
        foreach other $placed {
            lassign [span $other] olow ohigh
            set gap [expr {($width + [dict get $other width]) / 2 + 0.3}]
            if {abs([dict get $other x] - $x) < $gap && $olow <= $high && $ohigh >= $low} { set clear 0 }
        }
        if {$clear || [dict get $item fixed]} break
    }
    if {!$clear && ![dict get $item fixed]} { error "riser [dict get $item net] finds no room near $x0" }
    dict set item x $x
    lappend placed $item
}
set risers $placed

# Gather what each track must reach: its stubs, its risers and its port
# Ports sit at the left edge, apart from cmp at the right.
foreach stub $stubs {
    lassign $stub channel key sx row sy side
    dict lappend need($channel,$key) x $sx
    dict lappend need($channel,$key) $side $sx
}
foreach item $risers {
    foreach stop [dict get $item stops] {
        lassign $stop channel key
        dict lappend need($channel,$key) x [dict get $item x]
    }
}

# Take the signal ports to the left edge, and the plates' nets to their capacitors
# Left of the straps lie CS and CF, right of the out bus CC, RZ and CB.
set dropleft -0.8
set capleft -1.9
set dropright [expr {$edge + 7.9}]
set capright [expr {$edge + 8.9}]
set rzx [expr {$capright + 1.0}]
set ports {inp inn fold_a fold_b vbn}
foreach net $ports {
    set portchannel($net) [lindex [lsort -integer -index 0 [lsort -unique $tracksof($net)]] 0 0]
    dict lappend need($portchannel($net),$net) x 0.0
}
set plates [list vsink 1 $dropleft vbf 8 $dropleft vbo 5 $dropright first 6 [expr {$rzx + 0.7}]]
foreach {net channel x} $plates {
    if {![info exists need($channel,$net)]} { error "no $net track in channel $channel" }
    dict lappend need($channel,$net) x $x
}

# Lay the tracks of each channel in three bands: nets reached only from the row below,
# from both rows, and only from the row above, so that stubs from the two rows never meet
# In the middle band a net whose stub from below lies under another's stub from above takes
# a lower track.
proc pack {keys channel} {
    set range {}
    foreach key $keys {
        set xs [lsort -real [dict get $::need($channel,$key) x]]
        dict set range $key [list [lindex $xs 0] [lindex $xs end]]
    }
    set under {}
    foreach upper $keys {
        dict set under $upper {}
        if {![dict exists $::need($channel,$upper) above]} continue
        foreach lower $keys {
            if {$lower eq $upper || ![dict exists $::need($channel,$lower) below]} continue
            foreach a [dict get $::need($channel,$upper) above] {
                foreach b [dict get $::need($channel,$lower) below] {
                    if {abs($a - $b) < 0.45} { dict lappend under $upper $lower }
                }
            }
        }
    }
    set placed {}
    set done {}
    set remaining $keys
    set t 0
    while {[llength $remaining]} {
        set ready [lmap key $remaining {
            set ok 1
            foreach lower [dict get $under $key] { if {$lower ni $done} { set ok 0 } }
            expr {$ok ? $key : [continue]}
        }]
        if {![llength $ready]} { error "channel $channel: the stubs of $remaining cross each other" }
        set ready [lsort -command [list apply {{range a b} {
            expr {[lindex [dict get $range $a] 0] < [lindex [dict get $range $b] 0] ? -1 : 1}
        }} $range] $ready]
        set end -1e9
        set level {}
        foreach key $ready {
            lassign [dict get $range $key] x1 x2
            if {$x1 > $end + 0.65} {
                lappend placed $key $t
                lappend level $key
                set end $x2
            }
        }
        lappend done {*}$level
        set remaining [lmap key $remaining { expr {$key in $level ? [continue] : $key} }]
        incr t
    }
    list $t $placed
}
set channelcount [expr {[llength $rownames] + 1}]
for {set c 0} {$c < $channelcount} {incr c} {
    set bands {{} {} {}}
    foreach name [array names need $c,*] {
        set key [lindex [split $name ,] 1]
        set forced {}
        if {[info exists order($c)]} { foreach {band items} $order($c) { lappend forced {*}[concat {*}$items] } }
        if {$key in $forced} continue
        set from [dict exists $need($name) below]
        set to [dict exists $need($name) above]
        set band [expr {$from && $to ? 1 : ($to ? 2 : 0)}]
        lset bands $band [concat [lindex $bands $band] [list $key]]
    }
    set base 0
    foreach band {0 1 2} {
        if {[info exists order($c)] && [dict exists $order($c) $band]} {
            foreach item [dict get $order($c) $band] {
                foreach key $item { set track($c,$key) $base }
                incr base
            }
        }
        lassign [pack [lindex $bands $band] $c] count placed
        foreach {key t} $placed { set track($c,$key) [expr {$base + $t}] }
        incr base $count
    }
    set trackcount($c) $base
}


# Stack the channels and rows from RF up
# A track keeps 0.45 um from the metal of the rows about it, and rings keep 1 um apart.
set pitch 0.6
set first(0) 3.0
set ringtop 2.2
for {set k 0} {$k < [llength $rownames]} {incr k} {
    set row [lindex $rownames $k]
    lassign $reach($row) low high ringlow ringhigh
    set last [expr {$first($k) + max($trackcount($k) - 1, 0) * $pitch}]
    set y [expr {max($last + 0.45 - $low, $ringtop + 1.4 - $ringlow)}]
    set rowy($row) $y
    set first([expr {$k + 1}]) [expr {$y + $high + 0.45}]
    set ringtop [expr {$y + $ringhigh}]
}
proc level {channel key} {
    expr {$::first($channel) + $::track($channel,$key) * $::pitch}
}

# Draw the devices with their gate bars, the tails of narrow devices and the dummies' ties
proc ringof {row x} {
    foreach ring $::rings {
        lassign [dict get $ring box] x1 y1 x2 y2
        if {[dict get $ring row] eq $row && $x > $x1 && $x < $x2} { return $ring }
    }
    error "no ring about $x in $row"
}
foreach device $devices {
    dict with device {
        set face $rowface($row)
        set y $rowy($row)
        set g [geometry $type $w $l $nf $face]
        set p [dict get $g pitch]
        set strip0 [expr {$x + [dict get $g dx]}]
        set pad [expr {$y + [dict get $g pad]}]
        set params [list w $w l $l nf $nf]
        lappend params {*}[expr {$face eq "up" ? {botc 0 topc 1} : {botc 1 topc 0}}]
        if {[dict get $g narrow]} { lappend params viasrc 0 viadrn 0 viagate 0 }
        if {$gate eq "dummy"} { lappend params viagate 0 }
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        select cell [magic::gencell_create sg13_lv_${type}mos sg13g2 $params]
        identify $name

        # Join the gates on Metal1
        if {$nf > 1 || $gate eq "dummy"} {
            rect metal1 [expr {$strip0 + ($gate eq "dummy" ? -0.13 : $p / 2 - 0.215)}] [expr {$pad - 0.105}] \
                [expr {$strip0 + ($gate eq "dummy" ? $nf * $p + 0.13 : ($nf - 0.5) * $p + 0.215)}] [expr {$pad + 0.105}]
        }

        # Tie a dummy's strips to its gate bar and the bar to the ring on its gate side
        if {$gate eq "dummy"} {
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [expr {$strip0 + $i * $p}]
                rect metal1 [expr {$sx - 0.13}] [expr {$y + [dict get $g top] - 0.3}] [expr {$sx + 0.13}] $pad
            }
            lassign [dict get [ringof $row $strip0] box] x1 y1 x2 y2
            set ringedge [expr {$face eq "up" ? $y + $y2 : $y + $y1}]
            rect metal1 [expr {$strip0 - 0.13}] [expr {min($pad, $ringedge)}] [expr {$strip0 + 0.13}] [expr {max($pad, $ringedge)}]
        }

        # Bring the contacts of a narrow device out on Metal1 to vias
        if {[dict get $g narrow]} {
            if {$face ne "down"} { error "$name: narrow devices face down only" }
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [expr {$strip0 + $i * $p}]
                set top [expr {$y + [dict get $g top]}]
                rect metal1 [expr {$sx - 0.13}] [expr {$y + [dict get $g bottom] + 0.1}] [expr {$sx + 0.13}] [expr {$top + 0.46}]
                via via1 $sx [expr {$top + 0.3}]
            }
            for {set i 0} {$i < $nf} {incr i} {
                set gx [expr {$strip0 + ($i + 0.5) * $p}]
                rect metal1 [expr {$gx - 0.13}] [expr {$pad - 0.51}] [expr {$gx + 0.13}] $pad
                via via1 $gx [expr {$pad - 0.35}]
            }
        }
    }
}

# Draw the guard rings and the vias that tie them
foreach ring $rings {
    set y $rowy([dict get $ring row])
    lassign [dict get $ring box] x1 y1 x2 y2
    box values [format %.3fum $x1] [format %.3fum [expr {$y + $y1}]] [format %.3fum $x2] [format %.3fum [expr {$y + $y2}]]
    if {[dict get $ring type] eq "n"} { sg13g2::subconn_guard_draw } else { sg13g2::nwell_draw }
    set edge [expr {$y + ($rowface([dict get $ring row]) eq "up" ? $y1 : $y2)}]
    foreach tx [list [expr {$x1 + 0.45}] [expr {$x2 - 0.45}]] { via via1 $tx $edge }
}

# Run each stub on Metal2 from its terminal to its track, as wide as the vias
set metal2 {}
foreach stub $stubs {
    lassign $stub channel key sx row sy
    set from [expr {$row eq "" ? $sy : $rowy($row) + $sy}]
    set to [level $channel $key]
    set y1 [expr {min($from, $to) - ($from < $to ? 0 : 0.16)}]
    set y2 [expr {max($from, $to) + ($from < $to ? 0.16 : 0)}]

    # Lengthen a short stub away from its track, to meet the Metal2 area rule
    if {$y2 - $y1 < 0.6} {
        if {$from < $to} { set y1 [expr {$y2 - 0.6}] } else { set y2 [expr {$y1 + 0.6}] }
    }
    rect metal2 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2

    # Share the via of a stub of the same net that lands beside this one
    set shared ""
    foreach other [expr {[info exists landed($channel,$key)] ? $landed($channel,$key) : {}}] {
        if {abs($other - $sx) > 0.001 && abs($other - $sx) < 0.47} { set shared $other }
        if {abs($other - $sx) <= 0.001} { set shared $sx }
    }
    if {$shared eq ""} {
        via via2 $sx $to
        lappend landed($channel,$key) $sx
    } elseif {$shared != $sx} {
        rect metal2 [expr {min($shared, $sx) - 0.13}] [expr {$to - 0.16}] [expr {max($shared, $sx) + 0.13}] [expr {$to + 0.16}]
    }
    lappend metal2 [list [lindex [split $key #] 0] [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2]
}

# Check that no two stubs of different nets come within 0.21 um
set sorted [lsort -real -index 1 $metal2]
for {set i 0} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted $i] net ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
        lassign [lindex $sorted $j] other bx1 by1 bx2 by2
        if {$bx1 > $ax2 + 0.21} break
        set overlap [expr {min($ay2, $by2) - max($ay1, $by1)}]
        if {$net ne $other && $overlap > -0.21 || $net eq $other && abs($bx1 - $ax1) > 0.001 && $overlap > 0.4} {
            error "stubs $net and $other meet: [lindex $sorted $i] and [lindex $sorted $j]"
        }
    }
}

# Lay the tracks, checking that no two nets share a stretch of one level
foreach name [array names need] {
    lassign [split $name ,] channel key
    set xs [lsort -real [dict get $need($name) x]]
    set y [level $channel $key]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    foreach {other range} [array get drawn] {
        lassign [split $other ,] oy onet
        lassign $range ox1 ox2
        if {abs($oy - $y) < 0.01 && $ox1 < $x2 + 0.65 && $ox2 > $x1 - 0.65} { error "tracks $key and $onet overlap at $y" }
    }
    set drawn($y,$key) [list $x1 $x2]
    set spans($channel,$key) [list $x1 $x2]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.16}] [expr {$x2 + 0.2}] [expr {$y + 0.16}]
}

# Draw the risers with a via on each of their tracks
foreach item $risers {
    set x [dict get $item x]
    set levels [lmap stop [dict get $item stops] {level {*}$stop}]
    foreach level $levels { via via3 $x $level }
    set half [expr {[dict get $item width] / 2}]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    rect metal4 [expr {$x - $half}] [expr {$low - 0.16}] [expr {$x + $half}] [expr {$high + 0.16}]
    lappend columns [list [dict get $item net] $x $low $high]
}


# Place RF and carry the vbn end of a outward, then join the right ends of a and b
box values [format %.3fum [expr {$loadx - 0.61}]] -0.2um [format %.3fum [expr {$loadx - 0.61}]] -0.2um
getcell amp_rf
identify RF
foreach {net hx hy vx} $loadends {
    rect metal1 [expr {min($hx, $vx) - 0.15}] [expr {$hy - 0.23}] [expr {max($hx, $vx) + 0.15}] [expr {$hy + 0.23}]
    via via1 $vx $hy
}
set joint [expr {$loadx + $rfhalf + 0.28}]
rect metal1 [expr {$joint - 0.15}] 0.02 [expr {$joint + 0.15}] 1.98

# Paint a via array over a box, for the supply joints
proc vias {type x1 y1 x2 y2} {
    set lower [dict get {via3 metal3 via4 metal4} $type]
    set upper [dict get {via3 metal4 via4 metal5} $type]
    rect $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $type $x1 $y1 $x2 $y2
}

# Lay the Metal5 straps, vss below RF and vdd above the top channel, on the Metal4 straps
set top [expr {$first([expr {$channelcount - 1}]) + $trackcount([expr {$channelcount - 1}]) * $pitch + 0.5}]
set bottom -2.6
set half [expr {$strapwidth / 2}]
rect metal5 [expr {$left(vss) - $half}] $bottom [expr {$strap(vss) + $half}] [expr {$bottom + $strapwidth}]
rect metal5 [expr {$left(vdd) - $half}] $top [expr {$strap(vdd) + $half}] [expr {$top + $strapwidth}]
foreach {x level} [list $left(vss) $bottom $strap(vss) $bottom $strap(vss#out) $bottom $left(vdd) $top $strap(vdd) $top] {
    set low [tcl::mathfunc::min {*}[lmap column $columns {
        expr {abs([lindex $column 1] - $x) < 0.01 ? [lindex $column 2] : [continue]}
    }]]
    set high [tcl::mathfunc::max {*}[lmap column $columns {
        expr {abs([lindex $column 1] - $x) < 0.01 ? [lindex $column 3] : [continue]}
    }]]
    rect metal4 [expr {$x - $half}] [expr {min($low, $level)}] [expr {$x + $half}] [expr {max($high, $level + $strapwidth)}]
    vias via4 [expr {$x - $half + 0.15}] [expr {$level + 0.15}] [expr {$x + $half - 0.15}] [expr {$level + $strapwidth - 0.15}]
}

# Place the capacitors, CS and CF left of the straps, CC, RZ and CB right of the out bus
# The generator stops at 30 um a side, which the kit's rules do not, so CS lifts that limit.
# A plate's Metal5 reaches 0.6 um past the capacitor on every side.
proc capacitor {name x y w params} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    select cell [magic::gencell_create cap_cmim sg13g2 [concat [list w $w l $w] $params]]
    identify $name
    set ::plate($name) [list $x $y [expr {$x + $w + 1.2}] [expr {$y + $w + 1.2}]]
}
set csw 36.5
capacitor CS [expr {$capleft - $csw - 1.2}] $first(0) $csw {wmax 40 lmax 40}
lassign $plate(CS) x1 y1 x2 y2
capacitor CF [expr {$capleft - 25.8 - 1.2}] [expr {$y2 + 3.4}] 25.8 {}
capacitor CC $capright $first(0) 25.8 {}
lassign $plate(CC) x1 y1 x2 y2
set rzy [expr {$y2 + 1.5}]
capacitor CB $capright [expr {$rzy + 9.0}] 10 {}

# Bring a top plate to a track through TopMetal1, TopVia1, Metal5 and a Metal4 pad
proc drop {name x channel net} {
    set y [level $channel $net]
    lassign $::plate($name) x1 y1 x2 y2
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 $x $y
    via via3 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    set cy [expr {min(max($y, $y1 + 2.0), $y2 - 2.0)}]
    set cx [expr {($x1 + $x2) / 2}]
    set a [expr {$x < $x1 ? $x - 0.85 : min($x - 0.85, $x2 - 1.0)}]
    set b [expr {$x < $x1 ? max($x + 0.85, $x1 + 1.0) : $x + 0.85}]
    rect metal6 $a [expr {min($y, $cy) - 0.85}] $b [expr {max($y, $cy) + 0.85}]
    rect metal6 [expr {min($x, $cx) - 0.85}] [expr {$cy - 0.85}] [expr {max($x, $cx) + 0.85}] [expr {$cy + 0.85}]
}
drop CS $dropleft 1 vsink
drop CF $dropleft 8 vbf
drop CB $dropright 5 vbo

# Tie a bottom plate to a Metal4 column through a branch and a via array
proc branch {name x y} {
    lassign $::plate($name) x1 y1 x2 y2
    set inner [expr {$x < $x1 ? $x1 + 1.0 : $x2 - 1.0}]
    set far [expr {$x < $x1 ? $x1 + 4.0 : $x2 - 4.0}]
    rect metal4 [expr {min($x, $far)}] [expr {$y - 0.7}] [expr {max($x, $far)}] [expr {$y + 0.7}]
    vias via4 [expr {min($inner, $far)}] [expr {$y - 0.45}] [expr {max($inner, $far)}] [expr {$y + 0.45}]
}
foreach name {CS CF} {
    lassign $plate($name) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    foreach {channel net} {1 vsink 8 vbf} {
        if {abs($y - [level $channel $net]) < 2.0} { set y [expr {$y + 3.0}] }
    }
    branch $name [expr {$left(vss) + $half}] $y
    rect metal4 [expr {$left(vss) - $half}] [expr {min($y - 0.7, $first(0))}] [expr {$left(vss) + $half}] [expr {max($y + 0.7, $first(0))}]
}
lassign $plate(CC) x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2}]
if {abs($y - [level 5 vbo]) < 2.0} { set y [expr {$y + 3.0}] }
branch CC [expr {$strap(out) - $buswidth / 2}] $y
rect metal4 [expr {$strap(out) - $buswidth / 2}] [expr {$y - 0.7}] [expr {$strap(out) + $buswidth / 2}] [expr {$y + 0.7}]

# Feed CB from the vdd strap on Metal5, over the out bus
lassign $plate(CB) x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2}]
if {abs($y - [level 5 vbo]) < 2.0} { set y [expr {$y1 + 1.0}] }
rect metal4 [expr {$strap(vdd) - $half}] [expr {$y - 0.5}] [expr {$strap(vdd) + $half}] [expr {$y + 0.5}]
vias via4 [expr {$strap(vdd) - $half + 0.15}] [expr {$y - 0.35}] [expr {$strap(vdd) + $half - 0.15}] [expr {$y + 0.35}]
rect metal5 [expr {$strap(vdd) - $half}] [expr {$y - 0.5}] [expr {$x1 + 1.0}] [expr {$y + 0.5}]

# Place RZ between CC and CB, first at its foot and zero at its head
box values [format %.3fum $rzx] [format %.3fum $rzy] [format %.3fum $rzx] [format %.3fum $rzy]
getcell amp_rz
identify RZ
set footx [expr {$rzx + 0.7}]
set foot [expr {$rzy + 0.33}]
set head [expr {$rzy + 5.89}]
via via1 $footx $foot
rect metal2 [expr {$footx - 0.13}] [expr {$foot - 0.3}] [expr {$footx + 0.13}] [expr {$foot + 0.3}]
via via2 $footx $foot
rect metal3 [expr {$footx - 0.13}] [expr {$foot - 0.3}] [expr {$footx + 0.13}] [expr {$foot + 0.3}]
via via3 $footx $foot
set firsty [level 6 first]
rect metal4 [expr {$footx - 0.15}] [expr {min($foot, $firsty) - 0.16}] [expr {$footx + 0.15}] [expr {max($foot, $firsty) + 0.16}]
via via3 $footx $firsty

# Climb from the RZ head to CC's top plate
via via1 $footx $head
rect metal2 [expr {$footx - 0.13}] [expr {$head - 0.16}] [expr {$footx + 0.83}] [expr {$head + 0.16}]
via via2 [expr {$footx + 0.7}] $head
rect metal3 [expr {$footx + 0.57}] [expr {$head - 0.16}] [expr {$footx + 1.53}] [expr {$head + 0.16}]
via via3 [expr {$footx + 1.4}] $head
rect metal4 [expr {$footx + 1.25}] [expr {$head - 0.16}] [expr {$footx + 2.23}] [expr {$head + 0.16}]
via via4 [expr {$footx + 2.1}] $head
rect metal5 [expr {$footx + 1.5}] [expr {$head - 0.6}] [expr {$footx + 3.3}] [expr {$head + 0.6}]
rect via5 [expr {$footx + 2.59}] [expr {$head - 0.31}] [expr {$footx + 3.21}] [expr {$head + 0.31}]
lassign $plate(CC) x1 y1 x2 y2
rect metal6 [expr {$footx + 2.05}] [expr {$y2 - 3.0}] [expr {$footx + 3.75}] [expr {$head + 0.85}]

# Label the signal ports at the left ends of their tracks
set index 0
foreach net $ports {
    set channel $portchannel($net)
    lassign $spans($channel,$net) x1 x2
    set y [level $channel $net]
    rect metal3 $x1 [expr {$y - 0.16}] [expr {$x1 + 0.4}] [expr {$y + 0.16}]
    label $net c metal3
    port make [incr index]
}

# Label out at the foot of its bus, and every supply strap at both ends
set outlow [tcl::mathfunc::min {*}[lmap column $columns {expr {[lindex $column 0] eq "out" ? [lindex $column 2] : [continue]}}]]
box values [format %.3fum [expr {$strap(out) - 0.5}]] [format %.3fum [expr {$outlow - 0.1}]] [format %.3fum [expr {$strap(out) + 0.5}]] [format %.3fum [expr {$outlow + 0.3}]]
label out c metal4
port make [incr index]
set made {}
foreach {net x1 x2 y layer} [list \
    vss [expr {$left(vss) - $half}] [expr {$left(vss) + $half}] [expr {$bottom + $half}] metal5 \
    vss [expr {$strap(vss) - $half}] [expr {$strap(vss) + $half}] [expr {$bottom + $half}] metal5 \
    vdd [expr {$left(vdd) - $half}] [expr {$left(vdd) + $half}] [expr {$top + $half}] metal5 \
    vdd [expr {$strap(vdd) - $half}] [expr {$strap(vdd) + $half}] [expr {$top + $half}] metal5] {
    box values [format %.3fum $x1] [format %.3fum [expr {$y - 0.2}]] [format %.3fum $x2] [format %.3fum [expr {$y + 0.2}]]
    label $net c $layer
    if {$net ni $made} {
        port make [incr index]
        lappend made $net
    }
}

# Write the GDS
select top cell
gds write build/gds/amp.gds
quit -noprompt
