set out build/layout
file mkdir $out
set pdk $::env(PDK_ROOT)/ihp-sg13g2

# kit npn13G2
# Magic's own npn generator gives GDS that the KLayout deck refuses, so the kit cell is read as is
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# generated devices
proc device {kind args} {
    global pins
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    load $cell
    foreach port {D S G R1 R2} {
        if {![catch {findlabel $port}]} {
            set b [box values]
            set pins($cell,$port) [list [lindex $b 0] [lindex $b 1]]
        }
    }
    return $cell
}

set pmos_unit [device sg13_hv_pmos w 6 l 25 nf 1 botc 0]
set pmos_cascode [device sg13_hv_pmos w 6 l 2 nf 1 botc 0]
# The dummy ring stands where dummy pairs would: a pair's poly runs from 1 um left of its
# column's x (the cascode, l 2, centred there) to 28.52 um right of it (the unit, l 25,
# centred 16.02 um right), and the ring's top and bottom rows span five columns.
set column_pitch 32.5
set pair_length 29.52
set row_length [expr {4 * $column_pitch + $pair_length}]
set pmos_dummy_row [device sg13_hv_pmos w 6 l $row_length nf 1 botc 0]
set pmos_dummy_end [device sg13_hv_pmos w 6 l $pair_length nf 1 botc 0]
set pmos_limiter [device sg13_hv_pmos w 1 l 10 nf 1 botc 0]
set nmos_switch [device sg13_hv_nmos w 2 l 0.5 nf 1 botc 0]
set nmos_off [device sg13_hv_nmos w 0.45 l 0.5 nf 1 botc 0]
set lv_nmos [device sg13_lv_nmos w 6 l 2 nf 1 botc 0]
set lv_pmos [device sg13_lv_pmos w 4 l 2 nf 1 botc 0]
# 'bar 0' draws square contacts, because the deck refuses Magic's contact bars (CntB.h1)
set rsil_leg [device rsil w 0.5 l 53.5 nx 1 bar 0 guard 0]
set rppd_leg [device rppd w 4 l 3.085 nx 1 bar 0 guard 0]

load sense_core
units microns
snap internal

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# tap strip along a centreline, as the kit's guard ring draws one side, with wider diffusion
# for hv taps, because a 0.3 um strip leaves ThickGateOx under its minimum width (TGO.f)
proc strip {x1 y1 x2 y2 contact diffusion {edge 0.22}} {
    rect m1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    if {$x1 == $x2} {
        rect $contact [expr {$x1 - 0.08}] [expr {$y1 + 0.6}] [expr {$x2 + 0.08}] [expr {$y2 - 0.6}]
    } else {
        rect $contact [expr {$x1 + 0.6}] [expr {$y1 - 0.08}] [expr {$x2 - 0.6}] [expr {$y2 + 0.08}]
    }
    set g [expr {0.08 + $edge}]
    rect $diffusion [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
}

proc ring {x1 y1 x2 y2 contact diffusion {edge 0.22}} {
    strip $x1 $y1 $x2 $y1 $contact $diffusion $edge
    strip $x1 $y2 $x2 $y2 $contact $diffusion $edge
    strip $x1 $y1 $x1 $y2 $contact $diffusion $edge
    strip $x2 $y1 $x2 $y2 $contact $diffusion $edge
}

proc place {name cell x y} {
    global origin cell_of
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
    set origin($name) [list $x $y]
    set cell_of($name) $cell
}

proc pin {name port} {
    global origin cell_of pins
    lassign $origin($name) x y
    lassign $pins($cell_of($name),$port) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# channels
# Every terminal reaches its net by a metal2 stub, straight up or down into a channel of
# metal3 tracks, and the tracks of one net meet on its metal4 spine at the left. Only metal3
# and metal4 cross other nets, so the generated metal1 and metal2 of the devices stay as drawn.
proc channel {name y0 step nets} {
    global track
    set k 0
    foreach net $nets {
        set track($name,$net) [expr {$y0 + $k * $step}]
        incr k
    }
}

# stub from a point to the net's track in a channel
proc hook {x y chan net {width 0.2}} {
    global track reach
    set yt $track($chan,$net)
    set h [expr {$width / 2.0}]
    rect m2 [expr {$x - $h}] $y [expr {$x + $h}] $yt
    via v2 $x $yt
    lappend reach($chan,$net) $x
}

proc hookpin {name port chan net} {
    lassign [pin $name $port] x y
    hook $x $y $chan $net
}

# metal4 spine of every net that leaves its channel, or is a port
set spines {avdd vss vbp vbc one eight vbe_a vbe_b mid_a mid_b en_h enb_h swap_h swapb_h mon_n mon_p}
set k 0
foreach net $spines {
    set spine($net) [expr {2.0 + 1.2 * $k}]
    incr k
}

# pmos block
# Rows 1 to 3 and columns 1 to 3 hold the units u1 u2 u3 / u4 u5 u6 / u7 u8 u9, top row first.
# u5 in the centre is the 1 and the eight around it are the 8. Every unit has its cascode at its
# left, unmirrored, so each one sees the same stubs, jog and tracks, and only its cascode drain
# track differs. Rows 0 and 4 and columns 0 and 4 are a ring of dummies tied to avdd.
set row_y0 96.0
set row_pitch 15.0
proc column_x {j} { expr {32.0 + $j * $::column_pitch} }
proc row_y {r} { expr {$::row_y0 + $r * $::row_pitch} }

for {set r -1} {$r <= 5} {incr r} {
    set y [row_y $r]
    set gates {}
    set drains {}
    if {$r >= 0 && $r <= 4} { set gates {vbp vbc avdd} }
    if {$r == 5} { set gates {vbp vbc vss} }
    if {$r + 1 <= 4} { set drains {avdd one eight} }
    if {$r + 1 == 5} { set drains {avdd cmn cmp mon_n mon_p} }
    channel g$r [expr {$y + 4.4}] 0.9 $gates
    channel d[expr {$r + 1}] [expr {$y + $row_pitch - 4.4}] -0.9 $drains
}

set units {{3 1 1} {3 2 2} {3 3 3} {2 1 4} {2 2 5} {2 3 6} {1 1 7} {1 2 8} {1 3 9}}
foreach entry $units {
    lassign $entry r j n
    set unit_at($r,$j) $n
}

# pair of a unit (l 25) and its cascode (l 2), cascode source jogged to the unit drain below the row
proc pair {tag r j gate_unit gate_cascode drain} {
    global pmos_unit pmos_cascode
    set xc [column_x $j]
    set xu [expr {$xc + 16.02}]
    set y [row_y $r]
    place mc$tag $pmos_cascode $xc $y
    place mu$tag $pmos_unit $xu $y
    lassign [pin mc$tag S] xs ys
    lassign [pin mu$tag D] xd yd
    if {$drain eq "avdd"} {
        hook $xs $ys d$r avdd
        hook $xd $yd d$r avdd
    } else {
        rect m2 [expr {$xs - 0.1}] $ys [expr {$xs + 0.1}] [expr {$y - 4.1}]
        rect m2 [expr {$xd - 0.1}] $yd [expr {$xd + 0.1}] [expr {$y - 4.1}]
        rect m2 [expr {$xs - 0.1}] [expr {$y - 4.3}] [expr {$xd + 0.1}] [expr {$y - 3.9}]
    }
    hookpin mc$tag G g$r $gate_cascode
    hookpin mu$tag G g$r $gate_unit
    hookpin mc$tag D d$r $drain
    hookpin mu$tag S d$r avdd
}

# dummy ring
# Each side of the ring is drawn as few long devices, each with its poly and diffusion edge
# where the dummy pair's would be, because a device with every terminal on avdd carries
# nothing and still costs its evaluation in every time step of a whole-circuit run. The top
# and bottom rows are one device each, and the ends of rows 1 to 3 one device a pair.
proc dummy {tag cell x r} {
    place md$tag $cell $x [row_y $r]
    hookpin md$tag G g$r avdd
    hookpin md$tag D d$r avdd
    hookpin md$tag S d$r avdd
}
# each device is placed by its gate centre, half its length right of the pair's poly edge
foreach r {0 4} {
    dummy row$r $pmos_dummy_row [expr {[column_x 0] - 1 + $row_length / 2}] $r
}
for {set r 1} {$r <= 3} {incr r} {
    dummy left$r $pmos_dummy_end [expr {[column_x 0] - 1 + $pair_length / 2}] $r
    dummy right$r $pmos_dummy_end [expr {[column_x 4] - 1 + $pair_length / 2}] $r
}

for {set r 1} {$r <= 3} {incr r} {
    for {set j 1} {$j <= 3} {incr j} {
        set n $unit_at($r,$j)
        pair $n $r $j vbp vbc [expr {$n == 5 ? "one" : "eight"}]
    }
}

# monitor sources, two pairs each, and their limiters
pair mn1 5 0 vbp vbc cmn
pair mn2 5 1 vbp vbc cmn
pair mp1 5 2 vbp vbc cmp
pair mp2 5 3 vbp vbc cmp
set x4 [column_x 4]
place mmnl $pmos_limiter [expr {$x4 + 6.0}] [row_y 5]
place mmpl $pmos_limiter [expr {$x4 + 20.0}] [row_y 5]
foreach {name source drain} {mmnl cmn mon_n mmpl cmp mon_p} {
    hookpin $name G g5 vss
    hookpin $name S d5 $source
    hookpin $name D d5 $drain
}

# nwell of the block, its avdd ring and a tie strip in every channel (LU.a, 20 um)
set well_x1 27.5
set well_x2 [expr {[column_x 4] + 16.02 + 13.46 + 2.5}]
set well_y1 [expr {[row_y 0] - 6.5}]
set well_y2 [expr {[row_y 5] + 7.5}]
rect nwell $well_x1 $well_y1 $well_x2 $well_y2
set tie_x1 [expr {$well_x1 + 1.0}]
set tie_x2 [expr {$well_x2 - 1.0}]
ring $tie_x1 [expr {$well_y1 + 1.0}] $tie_x2 [expr {$well_y2 - 1.0}] hvnsc hvnsd
for {set r 0} {$r <= 4} {incr r} {
    set y [expr {[row_y $r] + 7.5}]
    strip $tie_x1 $y $tie_x2 $y hvnsc hvnsd
}
set ring_y [row_y 0]
via v1 [expr {$well_x1 + 1.0}] $ring_y
via v2 [expr {$well_x1 + 1.0}] $ring_y
rect m3 $spine(avdd) [expr {$ring_y - 0.2}] [expr {$well_x1 + 1.2}] [expr {$ring_y + 0.2}]
via v3 $spine(avdd) $ring_y

# lower channels
channel top 73.4 0.9 {vbe_a vbe_b sa2 sb2 mid_a mid_b top_a top_b swap_h swapb_h enb_h mon_n vss}
channel bottom 16.6 -0.9 {sa1 sb1 sa3 sb3 vss vbe_a vbe_b one eight mid_a mid_b mon_n mon_p}

# rsil legs interdigitated a1 b1 a2 b2 a3 b3 a4 b4, so both sides share one gradient
set k 0
foreach {leg top bottom} {
    a1 vbe_a sa1  b1 vbe_b sb1
    a2 sa2 sa1    b2 sb2 sb1
    a3 sa2 sa3    b3 sb2 sb3
    a4 mid_a sa3  b4 mid_b sb3
} {
    place rs$leg $rsil_leg [expr {32.0 + 2.0 * $k}] 45.0
    hookpin rs$leg R1 top $top
    hookpin rs$leg R2 bottom $bottom
    incr k
}

# rppd legs side by side
place rpa $rppd_leg 52.0 45.0
place rpb $rppd_leg 57.0 45.0
foreach {side} {a b} {
    hookpin rp$side R1 top top_$side
    hookpin rp$side R2 bottom mid_$side
}

# npn13G2 pair side by side, base tied to collector on metal1 beside the emitter
foreach {side x} {a 66.0 b 74.0} {
    set y 30.0
    place q$side npn13G2 $x $y
    rect m1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x - 0.755}] [expr {$y + 1.25}]
    rect m1 [expr {$x - 0.2}] [expr {$y + 1.1}] [expr {$x + 0.2}] [expr {$y + 4.3}]
    via v1 $x [expr {$y + 4.3}]
    hook $x [expr {$y + 4.3}] top top_$side
    hook $x $y bottom vss 0.4
}
ring 60.5 24.5 79.5 36.8 psc psd 0.07
via v1 70.0 24.5
hook 70.0 24.5 bottom vss

# hv nmos row: swap steering and disable
set k 0
foreach {name cell gate drain source} [list \
    sw1a $nmos_switch swap_h vbe_a one \
    sw1b $nmos_switch swapb_h vbe_b one \
    sw8a $nmos_switch swapb_h mid_a eight \
    sw8b $nmos_switch swap_h mid_b eight \
    offa $nmos_off enb_h vbe_a vss \
    offb $nmos_off enb_h vbe_b vss \
    offn $nmos_off enb_h mon_n vss \
    offp $nmos_off enb_h mon_p vss] {
    place m$name $cell [expr {86.0 + 4.0 * $k}] 45.0
    hookpin m$name G top $gate
    hookpin m$name D bottom $drain
    hookpin m$name S bottom $source
    incr k
}
ring 83.0 41.5 117.0 49.0 psc psd 0.07
via v1 84.0 41.5
hook 84.0 41.5 bottom vss

# lv process monitors, clear of the thick-oxide area
place monn $lv_nmos 125.0 45.0
hookpin monn G top mon_n
hookpin monn D bottom mon_n
hookpin monn S bottom vss
place monp $lv_pmos 133.0 45.0
hookpin monp G top vss
hookpin monp D bottom vss
hookpin monp S bottom mon_p
rect nwell 129.5 39.0 136.5 49.5
box 130.5 40.2 135.5 40.5
paint nsc
box grow c 0.07
paint nsd
rect m1 130.4 40.15 135.6 40.55
via v1 133.0 40.35
hook 133.0 40.35 bottom mon_p
ring 121.0 36.5 140.0 52.5 psc psd 0.07
via v1 122.0 36.5
hook 122.0 36.5 bottom vss

# tracks, joined to their spines
foreach key [array names reach] {
    lassign [split $key ,] chan net
    set y $track($chan,$net)
    set xs $reach($key)
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        via v3 $spine($net) $y
        lappend spine_y($net) $y
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}
lappend spine_y(avdd) $ring_y

# spines and port labels
foreach net $spines {
    set x $spine($net)
    if {[info exists spine_y($net)]} {
        set y1 [tcl::mathfunc::min {*}$spine_y($net)]
        set y2 [tcl::mathfunc::max {*}$spine_y($net)]
    } else {
        set y1 2.0
        set y2 2.0
    }
    rect m4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}
set index 1
foreach net {avdd vss vbp vbc en_h enb_h swap_h swapb_h vbe_a vbe_b mon_n mon_p} {
    set x $spine($net)
    if {[info exists spine_y($net)]} {
        set y [tcl::mathfunc::min {*}$spine_y($net)]
    } else {
        set y 2.0
    }
    box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c m4
    port make $index
    incr index
}

# write
select top cell
cd $out
save sense_core
gds write sense_core
quit -noprompt
