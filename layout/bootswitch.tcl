# Bootstrapped switch layout

load bootswitch

# Paint a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit device with its lower left corner at x y
proc device {name type params x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    select cell [magic::gencell_create $type sg13g2 [dict merge {l 0.13 botc 0} $params]]
    identify $name
}

# Set the track heights, source and drain nets below the row and gate nets above it
# Give pgate and top neighbors that follow the input while on, since static ones take boost charge.
array set track {
    vin -2.0 pgate -2.0 bottom -2.8 top -3.5 vdd -4.9 casc -5.6
    gate 5.4 pgate_up 6.1 vdd_up 6.8 en 7.5 enb 8.2
}

# Drop a via, taller than wide so that its ends meet the endcap rules
proc via {type x y} {
    rect $type [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Run a Metal2 stub from a terminal to its track
proc stub {x y net} {
    set level $::track($net)
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $level)}] [expr {$x + 0.1}] [expr {max($y, $level)}]
    via via2 $x $level
}

# Contact a small device by hand below its diffusion or above its gate
# The generator leaves vias off devices narrower than 0.58 um, whose own vias break the Metal2 spacing.
proc drop {x y net} {
    rect metal1 [expr {$x - 0.13}] -0.25 [expr {$x + 0.13}] $y
    via via1 $x -0.25
    stub $x -0.25 $net
}
proc lift {x y net} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.45}]
    via via1 $x [expr {$y + 0.35}]
    stub $x [expr {$y + 0.35}] $net
}

# Rise on Metal4 from a drain strip to the gate track
proc riser {x y} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.56}]
    via via3 $x [expr {$y + 0.4}]
    rect metal4 [expr {$x - 0.15}] [expr {$y + 0.2}] [expr {$x + 0.15}] [expr {$::track(gate) + 0.2}]
    via via3 $x $::track(gate)
}

# Lay a Metal3 track
proc lane {net x1 x2 {width 0.3}} {
    set level $::track($net)
    rect metal3 $x1 [expr {$level - $width / 2}] $x2 [expr {$level + $width / 2}]
}

# Place the bottom plate pull-down, source on the ring
device Mbpd sg13_lv_nmos {w 1} 0 0
stub 0.15 0.68 bottom
stub 0.405 1.4 enb
rect metal1 0.53 -0.9 0.79 0.68

# Place the bottom plate lift, Mbe1 and Mbe2 sharing mide
device Mbe sg13_lv_nmos {w 2 nf 2} 1.41 0
rect metal1 1.6 2.295 2.54 2.505
rect metal2 1.715 2.255 2.425 2.545
stub 1.56 1.18 vin
stub 2.58 1.18 bottom
stub 2.07 2.4 en

# Place the input stack, Min1 and Min2 sharing mid
device Min sg13_lv_nmos {w 0.5 nf 2 viasrc 0 viadrn 0 viagate 0} 3.33 0
rect metal1 3.52 0.795 4.46 1.005
rect metal1 3.86 -0.1 4.12 0.43
drop 3.48 0.43 vin
drop 4.50 0.43 bottom
lift 3.99 0.9 gate

# Place the pass switch, gates joined on Metal1 and Metal2, drains on a Metal1 bar below
# Leave the drains without Metal2, which would couple to the interleaved sources.
device Ms sg13_lv_nmos {w 2 nf 10 viadrn 0} 5.25 0
rect metal1 5.44 2.295 10.46 2.505
rect metal2 5.555 2.255 10.345 2.545
foreach k {0 2 4 6 8 10} { rect metal1 [expr {5.27 + 0.51 * $k}] -0.35 [expr {5.53 + 0.51 * $k}] 0.3 }
rect metal1 5.27 -0.35 10.63 -0.09
foreach k {1 3 5 7 9} { stub [expr {5.40 + 0.51 * $k}] 1.18 vin }
stub 8.205 2.4 gate

# Place the gate cascode and its pull-down, source on the ring
device Mgc sg13_lv_nmos {w 2} 11.25 0
riser 11.40 1.2
stub 11.91 1.18 casc
stub 11.655 2.4 vdd_up
device Mgpd sg13_lv_nmos {w 0.3 viasrc 0 viadrn 0 viagate 0} 12.66 0
drop 12.81 0.33 casc
lift 13.065 0.7 enb
rect metal1 13.19 -0.9 13.45 0.33

# Place the PMOS gate kick
device Mkn sg13_lv_nmos {w 0.5 viasrc 0 viadrn 0 viagate 0} 14.07 0
drop 14.22 0.43 pgate
drop 14.73 0.43 bottom
lift 14.475 0.9 en

# Ring the NMOS devices with p+ on vss
box -0.9um -0.9um 15.78um 3.45um
sg13g2::subconn_guard_draw

# Place the charge and gate PMOS in the well on top
device Mchg sg13_lv_pmos {w 2} 18.5 0
stub 18.96 1.245 vdd
stub 19.47 1.245 top
stub 19.215 2.465 gate
device Mtg sg13_lv_pmos {w 3} 20.33 0
riser 20.79 2.3
stub 21.30 1.745 top
stub 21.045 3.465 pgate_up
box 17.9um -0.9um 22.36um 4.6um
sg13g2::nwell_draw
via via1 20.1 -0.9
stub 20.1 -0.9 top

# Place the drive PMOS in the well on vdd
device Mcu sg13_lv_pmos {w 0.3 viasrc 0 viadrn 0 viagate 0} 25.74 0
drop 26.20 0.395 casc
drop 26.71 0.395 vdd
lift 26.455 0.765 enb
device Mkp sg13_lv_pmos {w 0.5 viasrc 0 viadrn 0 viagate 0} 27.67 0
drop 28.13 0.495 pgate
drop 28.64 0.495 bottom
lift 28.385 0.965 enb
device Mxu sg13_lv_pmos {w 0.5 viasrc 0 viadrn 0 viagate 0} 29.6 0
drop 30.06 0.495 pgate
drop 30.57 0.495 vdd
lift 30.315 0.965 en
box 25.14um -0.9um 31.63um 2.2um
sg13g2::nwell_draw
via via1 27.4 -0.9
stub 27.4 -0.9 vdd

# Lay the tracks below the row
lane vin 1.4 10.1 0.5
lane casc 11.7 26.35
lane pgate 14.0 30.2
lane vdd 16.55 30.75
lane bottom 0 28.8
lane top 19.3 23.0

# Lay the tracks above the row
lane gate 3.85 20.95
lane pgate_up 20.9 24.05
lane vdd_up 11.5 16.85
lane en 1.9 30.45
lane enb 0.25 28.5

# Join the tracks above and below on Metal4
foreach {x low high} {16.7 vdd vdd_up 23.9 pgate pgate_up} {
    rect metal4 [expr {$x - 0.15}] [expr {$track($low) - 0.2}] [expr {$x + 0.15}] [expr {$track($high) + 0.2}]
    via via3 $x $track($low)
    via via3 $x $track($high)
}

# Place the boost capacitor below the tracks
box values 7.5um -24.5um 7.5um -24.5um
select cell [magic::gencell_create cap_cmim sg13g2 {w 16.3 l 16.3}]
identify Cb

# Bring the bottom plate up to its track through a Metal5 tab
rect metal5 7.5 -7.1 11.5 -5.9
foreach x {8.0 9.5 11.0} {
    via via3 $x -2.8
    rect metal4 [expr {$x - 0.15}] -6.3 [expr {$x + 0.15}] -2.6
    via via4 $x -6.1
}

# Bring the top plate up to its track through TopMetal1
via via3 22.6 -3.5
rect metal4 22.45 -4.1 22.75 -3.3
via via4 22.6 -3.9
rect metal5 22.1 -5.4 23.2 -3.55
rect via5 22.34 -5.15 22.96 -4.53
rect metal6 21.8 -8.5 23.6 -4.1

# Label the ports
foreach {net layer x1 y1 x2 y2} {
    vin metal3 1.4 -2.25 1.8 -1.75
    vout metal1 5.27 -0.35 5.67 -0.09
    en metal3 1.9 7.35 2.3 7.65
    enb metal3 0.25 8.05 0.65 8.35
    vdd metal3 30.35 -5.05 30.75 -4.75
    vss metal1 -0.98 1.0 -0.82 1.5
} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# Write the GDS
select top cell
gds write build/gds/bootswitch.gds
quit -noprompt
