# Comparator layout

# Draw the two loads from KLayout's rppd PCell and read them in unchanged
# Magic's own rppd leaves EXTBlock (111/0) out of its GDS, and LVS then finds no resistor.
# The loads lie on their side, b 1.5 um above a, with the same ends.
set loads build/layout/comparator_loads.gds
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
exec $python -c {
import os, sys
import pya
kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
layout = pya.Layout()
top = layout.create_cell("comparator_loads")
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "33.5u"})
for y in (0.0, 1.5):
    top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DCplxTrans(1, 90, False, 33.5, y)))
layout.flatten(top.cell_index(), -1, True)
layout.write(sys.argv[1])
} $loads
gds readonly true
gds read $loads

load comparator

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
set rows {tail down pair up switch up nlogic up plogic down}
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

# Place the tail row: bias copy in its own well, tail units about their diode, cascodes
set x 5.0
set x [place tail MPbias_ref p $x 2 1 1 {vdd bias_d} vbp]
set x [place tail MPbias_sw p $x 2 0.13 1 {bias_d bias_n} en_b]
guard tail p MPbias_ref MPbias_sw vdd
set x 12.0
set x [place tail MNbias_off n $x 0.5 0.13 1 {vss bias_n} en_b]
foreach name {MNtail1 MNtail2} { set x [place tail $name n $x 2 2 1 {tail vss} bias_n] }
set x [place tail MNbias_dio n $x 2 2 1 {bias_n vss} bias_n]
foreach name {MNtail3 MNtail4} { set x [place tail $name n $x 2 2 1 {vss tail} bias_n] }
set x [place tail MNcas_a n $x 4 2 1 {ca da} vdd]
set x [place tail MNcas_b n $x 4 2 1 {db cb} vdd]
guard tail n MNbias_off MNcas_b vss

# Place the input pair in one row, ABBAABBA between dummies
set x 5.0
set x [place pair MNin_dl n $x 10 1 1 {vss vss} dummy]
foreach {name side} {a1 a b1 b b2 b a2 a a3 a b3 b b4 b a4 a} {
    set x [place pair MNin_$name n $x 10 1 1 [list c$side tail] p$side]
}
set x [place pair MNin_dr n $x 10 1 1 {vss vss} dummy]
guard pair n MNin_dl MNin_dr vss

# Place the four swap gates, NMOS and PMOS halves alike, each row between dummies
set x 5.0
set x [place switch MNsw_dl n $x 4 0.5 1 {vss vss} dummy]
foreach {side input} {a inp a inm b inm b inp} {
    set x [place switch MN${side}_$input n $x 4 0.5 2 [list $input p$side $input] ${side}_${input}_n]
}
set x [place switch MNsw_dr n $x 4 0.5 1 {vss vss} dummy]
guard switch n MNsw_dl MNsw_dr vss#lo
set x 22.0
set x [place switch MPsw_dl p $x 4 0.2 1 {vdd vdd} dummy]
foreach {side input} {a inp a inm b inm b inp} {
    set x [place switch MP${side}_$input p $x 4 0.2 2 [list $input p$side $input] ${side}_${input}_p]
}
set x [place switch MPsw_dr p $x 4 0.2 1 {vdd vdd} dummy]
guard switch p MPsw_dl MPsw_dr vdd

# Place each logic gate as an NMOS in its row and a PMOS above it, their gates in line
# A slot is a gate net, then name, width, fingers and strips for the NMOS and for the PMOS.
proc slots {x list} {
    foreach {gate nname nw nnf nstrips pname pw pnf pstrips} $list {
        set nx [place nlogic MN$nname n $x $nw 0.13 $nnf $nstrips $gate]
        set px [expr {[place plogic MP$pname p [expr {$x - 0.31}] $pw 0.13 $pnf $pstrips $gate] + 0.31}]
        set x [expr {max($nx, $px)}]
    }
    return $x
}

# Place the selection logic
set slots {
    en en_b 0.74 1 {vss en_b} en_b 1.12 1 {vdd en_b}
    swap swap_b 0.74 1 {vss swap_b} swap_b 1.12 1 {vdd swap_b}
}
foreach {side swap} {a swap b swap_b} {
    lappend slots \
        en_b ${side}_inm_p_1 0.74 1 [list ${side}_inm_p ${side}_inm_s] ${side}_inm_p_1 1.12 1 [list ${side}_inm_t vdd] \
        $swap ${side}_inm_p_2 0.74 1 [list ${side}_inm_s ${side}_inm_p] ${side}_inm_p_2 1.12 1 [list ${side}_inm_t ${side}_inm_p] \
        ${side}_inp_p ${side}_inm_p_3 0.74 1 [list vss ${side}_inm_s] ${side}_inm_p_3 1.12 1 [list vdd ${side}_inm_p] \
        ${side}_inm_p ${side}_inm_n 0.74 1 [list ${side}_inm_n vss] ${side}_inm_n 1.12 1 [list ${side}_inm_n vdd] \
        en_b ${side}_inp_n_1 0.74 1 [list vss ${side}_inp_n] ${side}_inp_n_1 1.68 1 [list vdd ${side}_inp_r1] \
        $swap ${side}_inp_n_2 0.74 1 [list ${side}_inp_n vss] ${side}_inp_n_2 1.68 1 [list ${side}_inp_r1 ${side}_inp_r2] \
        ${side}_inm_n ${side}_inp_n_3 0.74 1 [list vss ${side}_inp_n] ${side}_inp_n_3 1.68 1 [list ${side}_inp_r2 ${side}_inp_n] \
        ${side}_inp_n ${side}_inp_p 0.74 1 [list ${side}_inp_p vss] ${side}_inp_p 1.12 1 [list ${side}_inp_p vdd]
}
set x [slots 5.0 $slots]
guard nlogic n MNen_b MNb_inp_p vss
guard plogic p MPen_b MPb_inp_p vdd

# Keep the strobe buffer apart, since its edges kick whatever runs beside it
set x [slots [expr {$x + 3.0}] {
    strobe strobe_m 0.74 1 {vss strobe_m} strobe_m 0.84 2 {vdd strobe_m vdd}
    strobe_m clk_latch 1.48 2 {vss clk_latch vss} clk_latch 2.24 2 {vdd clk_latch vdd}
}]
guard nlogic n MNstrobe_m MNclk_latch vss
guard plogic p MPstrobe_m MPclk_latch vdd

# Place the StrongARM latch between its output inverters and the halves of the set-reset
# latch, side a mirrored into side b
# Each cross-coupled PMOS sits over the NMOS that shares its gate net.
set slots {
    q sr_qb_2 0.74 1 {qb vss} sr_qb_2 1.12 1 {qb sr_qb_s}
    dec_a sr_qb_1 0.74 1 {vss qb} sr_qb_1 1.12 1 {sr_qb_s vdd}
    outn dec_a 0.74 1 {dec_a vss} dec_a 1.12 1 {dec_a vdd}
}
set x [slots [expr {$x + 4.0}] $slots]
set left $x
set x [place nlogic MNl_in_a n $x 2 0.5 2 {lt xa lt} db]
set x [place nlogic MNl_nx_a n $x 2 0.3 1 {xa outn} outp]
set x [place nlogic MNl_tail n $x 2 0.13 2 {vss lt vss} clk_latch]
set x [place nlogic MNl_nx_b n $x 2 0.3 1 {outp xb} outn]
set x [place nlogic MNl_in_b n $x 2 0.5 2 {lt xb lt} da]
foreach {name offset strips gate} {
    rst_xa -0.47 {xa vdd} clk_latch
    rst_oa 0.94 {outn vdd} clk_latch
    px_a 2.35 {vdd outn} outp
    px_b 5.85 {outp vdd} outn
    rst_ob 7.43 {vdd outp} clk_latch
    rst_xb 8.84 {vdd xb} clk_latch
} {
    set w [expr {[string match px* $name] ? 2 : 1}]
    set l [expr {[string match px* $name] ? 0.3 : 0.13}]
    place plogic MPl_$name p [expr {$left + $offset}] $w $l 1 $strips $gate
}
set slots {
    outp dec_b 0.74 1 {vss dec_b} dec_b 1.12 1 {vdd dec_b}
    dec_b sr_q_1 0.74 1 {q vss} sr_q_1 1.12 1 {vdd sr_q_s}
    qb sr_q_2 0.74 1 {vss q} sr_q_2 1.12 1 {sr_q_s q}
}
set x [slots $x $slots]
guard nlogic n MNsr_qb_2 MNsr_q_2 vss
guard plogic p MPsr_qb_2 MPsr_q_2 vdd

# Place the output inverter
set x [slots [expr {$x + 3.4}] {qb out 0.74 2 {vss cmp vss} out 1.12 2 {vdd cmp vdd}}]
guard nlogic n MNout MNout vss
guard plogic p MPout MPout vdd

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

# Set the load ends below the bottom channel, a on y 0.25 and b on y 1.75
# The ends of a are carried outward on Metal1, so that their stubs pass clear of b.
set loadx 6.0
set loadends [list \
    vdd [expr {$loadx - 0.28}] 0.25 [expr {$loadx - 1.25}] \
    da [expr {$loadx + 33.78}] 0.25 [expr {$loadx + 34.75}] \
    vdd [expr {$loadx - 0.28}] 1.75 [expr {$loadx - 0.28}] \
    db [expr {$loadx + 33.78}] 1.75 [expr {$loadx + 33.78}]]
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
riser vss 0.8 {{0 vss} {1 vss} {2 vss#lo} {2 vss#hi}} 0.6 1
riser vss 1.7 {{0 vss} {3 vss}} 0.6 1
riser vdd 2.6 {{0 vdd} {1 vdd} {2 vdd}} 0.6 1
riser vdd 3.5 {{0 vdd} {5 vdd} {5 vdd#s}} 0.6 1

# Bring strobe in along the top, over a vdd shield
# Beside the gate nets of the swap gates, its edge kicked them and through them out.
set strobein [expr {[dict get $byname(MNstrobe_m) x] + 0.9}]
riser strobe $strobein {{4 strobe} {5 strobe}}

# Take en_b down right of the swap gates, clear of inp and inm
riser en_b 37.0 {{0 en_b} {3 en_b}}
riser en_b 6.0 {{3 en_b} {4 en_b} {5 en_b}}

# Route the latch mirror-symmetric about its middle
# A coupling to one half alone is an offset: 1.4 fF more from clk_latch to da than to db
# gave 5.5 mV, and 0.37 fF more from dec_b to outn than from dec_a to outp gave 1.4 mV.
# da and db straddle the middle and cross the latch between shields, clk_latch rises
# beside its driver, and mirrored nets rise at mirrored places.
set middle [expr {[dict get $byname(MNl_tail) x] + 0.66}]
set latch [list [expr {$middle - 4.9}] [expr {$middle + 4.9}]]
set group [expr {$middle - [dict get $byname(MNsr_qb_2) x] + 1.2}]
riser da [expr {$middle - 0.45}] {{0 da} {1 da} {4 da}} 0.3 1
riser db [expr {$middle + 0.45}] {{0 db} {1 db} {4 db}} 0.3 1
foreach side {-1 1} {
    riser vss [expr {$middle + $side * $group}] {{3 vss} {4 vss#l1} {4 vss#l2} {4 vss#l3}} 0.3 1
}
set driver [dict get $byname(MNclk_latch) x]
riser clk_latch [expr {$driver + 0.66}] {{3 clk_latch} {4 clk_latch} {5 clk_latch}}
proc mirrored {a b channels start} {
    for {set d $start} {$d < $start + 5.0} {set d [expr {$d + 0.05}]} {
        set ok 1
        foreach net [list $a $b] x [list [expr {$::middle - $d}] [expr {$::middle + $d}]] {
            foreach channel $channels {
                if {![info exists ::stubx($channel,$net)]} continue
                foreach sx [dict get $::stubx($channel,$net) x] {
                    if {abs($sx - $x) < 0.35} { set ok 0 }
                }
            }
            foreach other $::risers {
                if {[dict get $other fixed] && abs([dict get $other x] - $x) < 0.75} { set ok 0 }
            }
        }
        if {$ok} {
            riser $a [expr {$::middle - $d}] [lmap channel $channels {list $channel $a}] 0.3 1
            riser $b [expr {$::middle + $d}] [lmap channel $channels {list $channel $b}] 0.3 1
            return
        }
    }
    error "no mirrored places for $a and $b"
}
mirrored outn outp {3 4 5} 0.9
mirrored xa xb {3 5} 0.9
mirrored dec_a dec_b {3 4 5} 5.0
mirrored qb q {3 4 5} 5.0
set capx [expr {$middle + 3.6}]

# Tie the kick capacitors' bottom plates to the analog return
riser vss [expr {$capx + 0.3}] {{1 vss}} 0.3 1 {1 3}

# Join every other net that has more than one track
# The swap gates' gates have tracks of their own, below those of the logic that drives them.
foreach net [lsort [array names tracksof]] {
    set stops [lsort -unique $tracksof($net)]
    if {[llength $stops] < 2 || $net in {vss vdd en_b da db clk_latch outn outp xa xb dec_a dec_b q qb}} continue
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
set edge 0.0
foreach device $devices {
    set g [geometry [dict get $device type] [dict get $device w] [dict get $device l] [dict get $device nf] up]
    set edge [expr {max($edge, [dict get $device x] + [dict get $g right] + 1.5)}]
}
set ports {inp 2 inm 2 en 4 swap 4 strobe 5 vbp 0 vdd 0 vss 0}
foreach {net channel} $ports { dict lappend need($channel,$net) x 0.0 }
dict lappend need(5,cmp) x $edge
set far [tcl::mathfunc::max {*}[dict get $need(2,inp) x] {*}[dict get $need(2,inm) x]]
foreach key {vss#lo vss#hi} { dict lappend need(2,$key) x 0.0 [expr {$far + 0.3}] }
foreach key {da db vss#l1 vss#l2 vss#l3 outn outp} { dict lappend need(4,$key) x {*}$latch }
set outend [tcl::mathfunc::max {*}[dict get $need(4,outp) x] {*}[dict get $need(4,outn) x]]
foreach key {vss#l2 vss#l3} { dict lappend need(4,$key) x $outend }
dict lappend need(5,vdd#s) x [expr {[tcl::mathfunc::max {*}[dict get $need(5,strobe) x]] + 0.5}]

# Lay the tracks of each channel in three bands: nets reached only from the row below,
# from both rows, and only from the row above, so that stubs from the two rows never meet
# In the middle band a net whose stub from below lies under another's stub from above takes
# a lower track. The shields and inp and inm take the lowest tracks of the top band, and
# the latch inputs with their shields the lowest of the bottom band.
# A braced group of keys shares one track.
array set order {
    2 {2 {vss#lo inp inm vss#hi}}
    3 {2 {lt {xa xb} {outn outp} {dec_a dec_b} {qb q}}}
    4 {0 {vss#l1 db da vss#l2} 1 {outp outn vss#l3 {dec_a dec_b} q qb}}
    5 {0 {{xa xb} {outn outp} vdd {dec_a dec_b} {qb q} {sr_qb_s sr_q_s}} 2 {vdd#s strobe}}
}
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

# Stack the channels and rows from the loads up
# A track keeps 0.45 um from the metal of the rows about it, and rings keep 1 um apart.
set pitch 0.6
set first(0) 3.0
set ringtop 2.2
for {set k 0} {$k < [llength $rownames]} {incr k} {
    set row [lindex $rownames $k]
    lassign $reach($row) low high ringlow ringhigh
    set last [expr {$first($k) + max($trackcount($k) - 1, 0) * $pitch}]
    set y [expr {max($last + 0.45 - $low, $ringtop + 1.0 - $ringlow)}]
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

        # Tie a dummy's strips to its gate bar and the bar to the ring above
        if {$gate eq "dummy"} {
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [expr {$strip0 + $i * $p}]
                rect metal1 [expr {$sx - 0.13}] [expr {$y + [dict get $g top] - 0.3}] [expr {$sx + 0.13}] $pad
            }
            lassign [dict get [ringof $row $strip0] box] x1 y1 x2 y2
            rect metal1 [expr {$strip0 - 0.13}] $pad [expr {$strip0 + 0.13}] [expr {$y + $y2}]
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

# Place the loads and carry the ends of a outward
box values [format %.3fum [expr {$loadx - 0.61}]] -0.2um [format %.3fum [expr {$loadx - 0.61}]] -0.2um
getcell comparator_loads
identify Rload
foreach {net hx hy vx} $loadends {
    rect metal1 [expr {min($hx, $vx) - 0.15}] [expr {$hy - 0.23}] [expr {max($hx, $vx) + 0.15}] [expr {$hy + 0.23}]
    via via1 $vx $hy
}

# Place the kick capacitors right of the rows, a above the tail row and b over a
# The generator stops at 30 um a side, which does not bind here.
set capy(a) [expr {$first(1) - 1.0}]
set capy(b) [expr {$capy(a) + 13.7}]
if {$capy(b) + 12.7 > $rowy(nlogic) - 2.0} { error "the capacitors reach the logic rows" }
foreach side {a b} {
    box values [format %.3fum $capx] [format %.3fum $capy($side)] [format %.3fum $capx] [format %.3fum $capy($side)]
    select cell [magic::gencell_create cap_cmim sg13g2 {w 11.5 l 11.5}]
    identify Ckick_$side
}

# Tie the bottom plates to the analog return through their left margins
set x [expr {$capx + 0.3}]
set low [level 1 vss]
set high [expr {$capy(b) + 6.35}]
rect metal4 [expr {$x - 0.15}] [expr {$low - 0.16}] [expr {$x + 0.15}] [expr {$high + 0.16}]
foreach side {a b} { via via4 $x [expr {$capy($side) + 6.35}] }

# Bring each top plate down to its riser through TopMetal1, TopVia1 and Metal5
foreach side {a b} net {da db} {
    foreach item $risers {
        if {[dict get $item net] eq $net} { set x [dict get $item x] }
    }
    set y [expr {$capy($side) + 6.35}]
    rect metal5 [expr {$x - 0.6}] [expr {$y - 1.0}] [expr {$x + 0.6}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.21}] [expr {$x + 0.31}] [expr {$y + 0.41}]
    via via4 $x [expr {$y - 0.6}]
    rect metal6 [expr {$x - 0.8}] [expr {$y - 1.2}] [expr {$capx + 3.0}] [expr {$y + 1.2}]
}

# Label the ports at the ends of their tracks
set index 0
foreach {net channel} {inp 2 inm 2 en 4 swap 4 strobe 5 vbp 0 cmp 5 vdd 0 vss 0} {
    lassign $spans($channel,$net) x1 x2
    set y [level $channel $net]
    set at [expr {$net eq "cmp" ? $x2 - 0.4 : $x1}]
    rect metal3 $at [expr {$y - 0.16}] [expr {$at + 0.4}] [expr {$y + 0.16}]
    label $net c metal3
    port make [incr index]
}

# Write the GDS
select top cell
gds write build/gds/comparator.gds
quit -noprompt
