# Integrator 1 layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
# The cell and its device cells are written to build/layout.

# ---------------------------------------------------------------- sizes
# One row a schematic device: name, type, finger width (um), length (um), fingers a unit,
# units, drain gate source. A device's total width is finger width x fingers x units, so
# the schematic's w and ng map to it directly. Bodies follow the row a unit is placed in.
# Nets inside a subcircuit instance take the instance's name as a prefix (xota_foldp).

set devices {
    bd      p  4.075  1.0   4  1  ib          ib          vdd
    bp_n    n  1.84   0.5   1  1  xota_vbpc   vbcm        vss
    bp_d    p  0.85   0.3   1  1  xota_vbpc   xota_vbpc   vdd
    bp_r    n  0.3    1.0   1  1  xota_vbpc   rst         vss
    bn_p    p  4.0    1.0   2  1  xota_vbnc   ib          vdd
    bn_d    n  5.0    0.5   2  1  xota_vbnc   xota_rp_m   vss
    rp_p    p  4.0    1.0   4  1  xota_rp_s   ib          vdd
    rp_pc   p  10.67  0.5   3  1  vbcm        xota_vbpc   xota_rp_s
    rp_c    n  2.67   0.3   1  1  vbcm        xota_vbnc   xota_rp_m
    rp_s    n  3.70   0.5   1  1  xota_rp_m   vbcm        vss
    tail    p  5.0    1.0   16 4  xota_tail   ib          vdd
    inp     p  10.0   0.13  2  4  xota_foldn  sumn        xota_tail
    inn     p  10.0   0.13  2  4  xota_foldp  sump        xota_tail
    sf_p    n  3.675  0.5   2  6  xota_foldp  vbcm        vss
    sf_n    n  3.675  0.5   2  6  xota_foldn  vbcm        vss
    sk_p    n  3.7    0.5   1  7  xota_foldp  cmg         vss
    sk_n    n  3.7    0.5   1  7  xota_foldn  cmg         vss
    nc_p    n  4.0    0.2   2  3  oap         xota_gncp   xota_foldp
    nc_n    n  4.0    0.2   2  3  oan         xota_gncn   xota_foldn
    bb_p    n  5.0    0.5   2  1  xota_gncp   xota_foldp  vss
    bb_n    n  5.0    0.5   2  1  xota_gncn   xota_foldn  vss
    bl_p    p  2.0    1.0   2  1  xota_gncp   ib          vdd
    bl_n    p  2.0    1.0   2  1  xota_gncn   ib          vdd
    pc_p    p  10.67  0.5   9  3  oap         xota_vbpc   xota_src_p
    pc_n    p  10.67  0.5   9  3  oan         xota_vbpc   xota_src_n
    ps_p    p  4.0    1.0   12 3  xota_src_p  ib          vdd
    ps_n    p  4.0    1.0   12 3  xota_src_n  ib          vdd
    s1_pn   n  0.5    0.13  1  1  xcmfb_cc_pt p1          vcm
    s1_pp   p  1.0    0.13  1  1  xcmfb_cc_pt p1b         vcm
    s1_nn   n  0.5    0.13  1  1  xcmfb_cc_nt p1          vcm
    s1_np   p  1.0    0.13  1  1  xcmfb_cc_nt p1b         vcm
    s2_p    n  0.5    0.13  1  1  xcmfb_cc_pb p1          vbcm
    s2_n    n  0.5    0.13  1  1  xcmfb_cc_nb p1          vbcm
    d2_p    n  0.15   0.13  1  1  xcmfb_cc_pb p1b         xcmfb_cc_pb
    d2_n    n  0.15   0.13  1  1  xcmfb_cc_nb p1b         xcmfb_cc_nb
    s3_pn   n  0.5    0.13  1  1  xcmfb_cc_pt p2          y1p
    s3_pp   p  1.0    0.13  1  1  xcmfb_cc_pt p2b         y1p
    s3_nn   n  0.5    0.13  1  1  xcmfb_cc_nt p2          y1n
    s3_np   p  1.0    0.13  1  1  xcmfb_cc_nt p2b         y1n
    s4_p    n  0.5    0.13  1  1  xcmfb_cc_pb p2          cmd
    s4_n    n  0.5    0.13  1  1  xcmfb_cc_nb p2          cmd
    cmfb_dummy n 0.5  0.13  1  1  cmd         p2b         cmd
    rst_n   n  0.5    0.13  1  1  rst         rstb        vss
    rst_p   p  1.0    0.13  1  1  rst         rstb        vdd
    rs_p    n  0.5    0.13  1  1  sump        rst         vcmi
    rs_n    n  0.5    0.13  1  1  sumn        rst         vcmi
    ro_p    p  4.0    0.13  1  1  y1p         rstb        vcm
    ro_n    p  4.0    0.13  1  1  y1n         rstb        vcm
    rc      n  0.5    0.13  1  1  cmg         rst         vbcm
    tc_p    n  4.0    0.13  1  1  topp        p1e         vcmi
    ts_p    n  5.0    0.13  1  1  topp        p2e         sump
    tc_n    n  4.0    0.13  1  1  topn        p1e         vcmi
    ts_n    n  5.0    0.13  1  1  topn        p2e         sumn
}

# bootstrapped gate of each side's input switches
foreach side {p n} {
    set b xbs_${side}
    lappend devices \
        bs${side}_ch_n     n 1.0 0.13 1 1 ${b}_bot  p1b       vss \
        bs${side}_ch_p     p 1.0 0.13 1 1 ${b}_top  gin$side  vdd \
        bs${side}_in       n 4.0 0.13 1 1 ${b}_bot  gin$side  vin$side \
        bs${side}_in_start n 0.7 0.13 1 1 ${b}_bot  p1        vin$side \
        bs${side}_top      p 2.0 0.13 3 1 gin$side ${b}_ctl  ${b}_top \
        bs${side}_ctl_p    p 1.0 0.13 1 1 ${b}_ctl  p1        vdd \
        bs${side}_ctl_n    n 2.0 0.13 1 1 ${b}_ctl  p1        ${b}_bot \
        bs${side}_off_c    n 4.0 0.13 1 1 gin$side vdd       ${b}_off \
        bs${side}_off_n    n 2.0 0.13 1 1 ${b}_off  p1b       vss
}

# bottom-plate switches of one unit k, P side then N side
foreach side {p n} other {n p} {
    for {set k 0} {$k < 7} {incr k} {
        lappend devices \
            in${side}${k} n 2.0 0.13 1 1 bot${side}${k} gin${side} vin${side} \
            rp${side}${k} p 4.0 0.13 1 1 bot${side}${k} sel${side}b${k} vrefp \
            rn${side}${k} n 4.0 0.13 1 1 bot${side}${k} sel${other}${k} vrefn
    }
}

# capacitors: side of the square plate (um)
set cunit 7.02
set csense 4.42
set cswitch 3.11
set cboot 16.28

# ---------------------------------------------------------------- floorplan
# Rows from the bottom up: title, body net and units in order. A unit is DEVICE.INDEX;
# "dummy:DEV" is a unit of DEV's size with every terminal on the row's body net.
# Pairs alternate in ABBA order, so each half has the same centroid.

proc abba {a b count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {lappend order $a.$i $b.$i} else {lappend order $b.$i $a.$i}
    }
    return $order
}

# rows under the capacitor array, the summing nodes' devices
set nearrows {}
lappend nearrows {summing-node switches} vss \
    [list rs_p.0 tc_p.0 ts_p.0 ts_n.0 tc_n.0 rs_n.0]
lappend nearrows {input pair} xota_tail \
    [concat dummy:inp [abba inp inn 4] dummy:inp]

set rows {}
lappend rows {tail} vdd [list tail.0 tail.1 tail.2 tail.3]
# The booster loads come first, above the boosters, because every femtofarad on gncp and gncn
# slows the boosters (10 fF more cost 0.17% of int1_step at tt on the extracted netlist).
lappend rows {PMOS sources} vdd [concat bl_p.0 bl_n.0 [abba ps_p ps_n 3] bd.0]
lappend rows {PMOS cascodes} vdd [concat [abba pc_p pc_n 3] bn_p.0 rp_p.0 rp_pc.0 bp_d.0]
lappend rows {NMOS cascodes and boosters} vss \
    [concat bb_p.0 [abba nc_p nc_n 3] bb_n.0 bp_n.0 bp_r.0 bn_d.0 rp_c.0 rp_s.0]
lappend rows {folding sinks} vss [abba sf_p sf_n 6]
lappend rows {CMFB sinks} vss [concat dummy:sk_p [abba sk_p sk_n 7] dummy:sk_p]
lappend rows {CMFB and reset switches} vss \
    [list s1_pn.0 s2_p.0 d2_p.0 s3_pn.0 s4_p.0 s4_n.0 s3_nn.0 d2_n.0 s2_n.0 s1_nn.0 \
         cmfb_dummy.0 rc.0 rst_n.0]
lappend rows {CMFB and bootstrap gates P} vdd \
    [list s1_pp.0 s3_pp.0 ro_p.0 rst_p.0 ro_n.0 s3_np.0 s1_np.0 bsp_ctl_p.0 bsn_ctl_p.0]
lappend rows {bootstrap P side, top-plate well} xbs_p_top [list bsp_ch_p.0 bsp_top.0]
lappend rows {bootstrap N side, top-plate well} xbs_n_top [list bsn_ch_p.0 bsn_top.0]
set boot {}
foreach side {n p} {
    foreach dev {ch_n in in_start ctl_n off_c off_n} { lappend boot bs${side}_$dev.0 }
}
lappend rows {bootstrap NMOS} vss $boot
set ins {}
set refn {}
set refp {}
foreach k {0 1 2 3 4 5 6} {
    lappend refn rnp${k}.0 rnn${k}.0
    lappend refp rpp${k}.0 rpn${k}.0
}
foreach side {n p} {
    foreach k {0 1 2 3 4 5 6} { lappend ins in${side}${k}.0 }
}
lappend rows {input switches} vss $ins
lappend rows {reference gates N} vss $refn
lappend rows {reference gates P} vdd $refp

# Capacitor array, 6 rows of 7 inside a ring of dummies, top row first. P and N are the
# integrating units of each side (14 each), a whole row each, so their top plates join in
# TopMetal1 along the row. a and b are the sampling units of each side, whose bottom plates
# are numbered along the rows. The integrating rows mirror through the centre.
set capmap {
    P P P P P P P
    N N N N N N N
    a b a b a b a
    b a b a b a b
    N N N N N N N
    P P P P P P P
}
# ---------------------------------------------------------------- drawing helpers
set out build/layout
file mkdir $out
cd $out
units microns
snap internal
drc off

proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [g5 [expr {min($x1, $x2)}]]
    set xb [g5 [expr {max($x1, $x2)}]]
    set ya [g5 [expr {min($y1, $y2)}]]
    set yb [g5 [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# paint a square of side s centred on x y
# The centre is snapped first, so that a via keeps its exact size and Magic can fit its cut.
proc square {layer x y s} {
    set x [g5 $x]
    set y [g5 $y]
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# draw a via of level n (metal n to metal n+1) with 0.4 um pads
proc via {n x y} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    square $lower $x $y 0.4
    square $upper $x $y 0.4
    square via$n $x $y 0.2
}

# draw a stack of vias from metal a up to metal b
proc stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y }
}

# draw a horizontal or vertical wire of width w
proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# ---------------------------------------------------------------- device cells
# Each size is generated once by the kit's generator into a scratch cell, one cell at a
# time, with the gates joined by a bar at the top and vias on every source and drain
# contact. Devices get no guard ring: the ring's first metal closes over the gate, and its
# second-metal crossing lands too close to the drain and source. Each row has a tap strip of
# its own instead. Label positions are read back from the generated cell.

load int1_scratch
array set cellof {}

proc devcell {type w l nf} {
    global cellof
    set key "$type $w $l $nf"
    if {[info exists cellof($key)]} { return $cellof($key) }
    set gen [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set params [sg13g2::${gen}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params conn_gates 1
    dict set params botc 0
    dict set params topc 1
    dict set params viagate 0
    load int1_scratch
    box values 0 0 0 0
    set inst "g[array size cellof]"
    magic::gencell sg13g2::$gen $inst {*}$params
    set name [instance list celldef $inst]

    # read the labels and extents back
    load $name
    select top cell
    set ext [box values]
    set info [dict create name $name ext $ext nf $nf w $w l $l type $type]
    set dlabel [expr {$nf == 1 ? "D" : "D0"}]
    set slabel [expr {$nf == 1 ? "S" : "S1"}]
    findlabel $dlabel
    dict set info xd0 [lindex [box values] 0]
    dict set info yc [lindex [box values] 1]
    findlabel G
    set yg [lindex [box values] 1]
    dict set info yg [expr {max($yg, 2 * [dict get $info yc] - $yg)}]
    findlabel $slabel
    dict set info pitch [expr {[lindex [box values] 0] - [dict get $info xd0]}]
    load int1_scratch
    set cellof($key) $info
    return $info
}

proc capcell {side} {
    global cellof
    set key "cap $side"
    if {[info exists cellof($key)]} { return $cellof($key) }
    set params [sg13g2::cap_cmim_defaults]
    dict set params w $side
    dict set params l $side
    load int1_scratch
    box values 0 0 0 0
    set inst "c[array size cellof]"
    magic::gencell sg13g2::cap_cmim $inst {*}$params
    set name [instance list celldef $inst]
    load int1_scratch
    set cellof($key) [dict create name $name side $side]
    return $cellof($key)
}


# draw a TopVia1 (metal5 to TopMetal1) at x y and a TopVia2 (TopMetal1 to TopMetal2) at x y2,
# joined by a TopMetal1 bar
# The two cuts are kept apart rather than stacked.
proc topstack {x y y2} {
    square metal5 $x $y 0.62
    rect metal6 [expr {$x - 1.0}] [expr {min($y, $y2) - 1.0}] [expr {$x + 1.0}] [expr {max($y, $y2) + 1.0}]
    square via5 $x $y 0.62
    square metal7 $x $y2 2.0
    square via6 $x $y2 1.9
}

# draw the top plate of a capacitor at cx cy out to the right and down to metal3 at yt,
# and return the x of the drop
# The tab stays within the contact of a small plate, because a notch between the two is
# narrower than TopMetal1 may be.
proc toptab {cx cy side yt} {
    set plate [expr {$side / 2.0 + 0.6}]
    set topm [expr {$side / 2.0 - 0.2}]
    set xl [expr {$cx + $plate + 0.21 + 0.31}]
    set reach [expr {max(0.0, $topm - 0.82)}]
    set ytab [expr {max($cy - $reach, min($cy + $reach, $yt))}]
    if {abs($ytab - $yt) > 0.001} {
        set xl [expr {$xl + 0.3}]
        rect metal6 [expr {$xl - 0.82}] [expr {min($ytab, $yt) - 0.82}] [expr {$xl + 0.82}] [expr {max($ytab, $yt) + 0.82}]
    }
    rect metal6 [expr {$cx + $topm - 0.8}] [expr {$ytab - 0.82}] [expr {$xl + 0.82}] [expr {$ytab + 0.82}]
    square via5 $xl $yt 0.62
    stack 3 5 $xl $yt
    return $xl
}

# ---------------------------------------------------------------- netlist bookkeeping
array set devinfo {}
foreach {name type fw l nf units d g s} $devices {
    set devinfo($name) [list $type $fw $l $nf $units $d $g $s]
}

load int1
box values 0 0 0 0

# ---------------------------------------------------------------- capacitor array
# lines: net -> list of {y row} metal3 lines of the array, run right to the net's trunk
set pitch 11.22
set cols 9
set caprows 8
set arrayx 0.0
set arrayy 0.0
set quiet {sump sumn}

# The bootstrap nets and the CMFB switched-capacitor nets stay beside their rows with no
# trunk, so that the boost capacitors and the switched capacitors see little wiring.
set bootnets {ginp ginn xbs_p_ctl xbs_n_ctl xbs_p_off xbs_n_off xbs_p_top xbs_p_bot xbs_n_top xbs_n_bot}
set ccnets {xcmfb_cc_pt xcmfb_cc_pb xcmfb_cc_nt xcmfb_cc_nb}
set local [concat $bootnets $ccnets]
array set capnet {}

# assign nets to the array, dummies on vss
set ka 0
set kb 0
for {set r 0} {$r < $caprows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set top vss
        set bot vss
        if {$r > 0 && $r < $caprows - 1 && $c > 0 && $c < $cols - 1} {
            set letter [lindex $capmap [expr {($caprows - 2 - $r) * 7 + ($c - 1)}]]
            switch $letter {
                P {set top sump; set bot y1p}
                N {set top sumn; set bot y1n}
                a {set top topp; set bot botp$ka; incr ka}
                b {set top topn; set bot botn$kb; incr kb}
            }
        }
        set capnet($r,$c) [list $top $bot $cunit]
    }
}

# CMFB sense capacitors in a row of their own above the array
# The switched capacitors stand beside their switches instead (see the local nets below).
set rowcmfb $caprows
set rowboot $caprows
set capnet($rowcmfb,1) [list y1p cmd $csense]
set capnet($rowcmfb,7) [list y1n cmd $csense]

# order the lines of each row: top-plate nets in the middle, vss beside them
# The summing nodes have no lines. Their plates join in TopMetal1 along the row.
array set rowlines {}
for {set r 0} {$r <= $rowboot} {incr r} {
    set tops {}
    set bots {}
    for {set c 0} {$c < $cols} {incr c} {
        if {![info exists capnet($r,$c)]} continue
        lassign $capnet($r,$c) top bot
        if {$top ne "vss" && [lsearch $quiet $top] < 0 && [lsearch $tops $top] < 0} {lappend tops $top}
        if {[lsearch $bots $bot] < 0 && [lsearch $tops $bot] < 0} {lappend bots $bot}
    }
    set bots [lsearch -all -inline -not $bots vss]
    set half [expr {[llength $bots] / 2}]
    set order [concat [lrange $bots 0 [expr {$half - 1}]] vss]
    foreach top $tops { lappend order $top vss }
    set order [concat $order [lrange $bots $half end]]
    set rowlines($r) $order
}

# the CMFB row is set by hand, with vss between the output lines and cmd
set rowlines($rowcmfb) {y1p vss cmd vss y1n}

set linepitch 0.7
array set caplines {}
for {set r 0} {$r <= $rowboot} {incr r} {
    set cy [expr {$arrayy + $r * $pitch}]
    set n [llength $rowlines($r)]
    set lineat($r) {}
    set i 0
    foreach net $rowlines($r) {
        set y [expr {$cy + ($i - ($n - 1) / 2.0) * $linepitch}]
        lappend caplines($net) [list $y $r]
        if {![dict exists $lineat($r) $net]} { dict set lineat($r) $net $y }
        incr i
    }
}

proc linefor {r net} {
    global lineat
    foreach {n y} $lineat($r) {
        if {$n eq $net} { return $y }
    }
    error "no line for $net in capacitor row $r"
}

# place the units and drop each plate onto its line
set capxmax 0
array set linestart {}
array set sumrows {}
for {set r 0} {$r <= $rowboot} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        if {![info exists capnet($r,$c)]} continue
        lassign $capnet($r,$c) top bot side
        set info [capcell $side]
        load int1
        set cx [expr {$arrayx + $c * $pitch}]
        set cy [expr {$arrayy + $r * $pitch}]
        box values ${cx}um ${cy}um ${cx}um ${cy}um
        getcell [dict get $info name] child 0 0 parent ${cx}um ${cy}um
        set plate [expr {$side / 2.0 + 0.6}]
        set topm [expr {$side / 2.0 - 0.2}]

        # bottom plate down to its line
        set yb [linefor $r $bot]
        stack 3 5 [expr {$cx - 1.0}] $yb
        set key "$r $yb"
        if {![info exists linestart($key)]} { set linestart($key) [expr {$cx - 1.3}] }
        if {![info exists rowstart($r)]} { set rowstart($r) [expr {$cx - 1.3}] }

        # summing-node plate: TopMetal1 bar to the next unit of the row
        if {[lsearch $quiet $top] >= 0} {
            if {$c < $cols - 2} {
                rect metal6 [expr {$cx + $topm - 0.5}] [expr {$cy - 0.82}] \
                    [expr {$cx + $pitch - $topm + 0.5}] [expr {$cy + 0.82}]
            }
            lappend sumrows($top) [list $c $cy]
            continue
        }

        # other top plates out to the right, down to their line
        set yt [linefor $r $top]
        set xl [toptab $cx $cy $side $yt]
        set key "$r $yt"
        if {![info exists linestart($key)]} { set linestart($key) [expr {$xl - 0.3}] }
        set capxmax [expr {max($capxmax, $xl + 1.0)}]
    }
}

# ---------------------------------------------------------------- trunk order
set ports {vinp vinn vrefp vrefn vcm vcmi ib y1p y1n selp0 selp1 selp2 selp3 selp4 selp5 selp6 selpb0 selpb1 selpb2 selpb3 selpb4 selpb5 selpb6 seln0 seln1 seln2 seln3 seln4 seln5 seln6 selnb0 selnb1 selnb2 selnb3 selnb4 selnb5 selnb6 p1 p1b p1e p1eb p2 p2b p2e p2eb rstb oap oan cmd cmg vdd vss}
set probes {vbcm}

set allnets [concat [array names caplines] $ports]
foreach {name type fw l nf units d g s} $devices { lappend allnets $d $g $s }
foreach {title body units} [concat $nearrows $rows] { lappend allnets $body }
set allnets [lsort -unique $allnets]
set first {vss vcmi topp topn y1p y1n vcm cmd cmg vdd vbcm ib}
set last {p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb}
set trunkorder $first
foreach net $allnets {
    if {[lsearch $first $net] < 0 && [lsearch $last $net] < 0 && [lsearch $quiet $net] < 0
            && [lsearch $local $net] < 0} {
        lappend trunkorder $net
    }
}
set trunkorder [concat $trunkorder $last]

set tx0 [expr {$capxmax + 3.0}]
set tpitch 1.0

# ---------------------------------------------------------------- device rows
# Every unit brings three pins up to metal4: the drain on a metal3 strap (or a stub for a
# single finger), the gate above the bar and the source on a metal3 strap. Each row is
# followed by a channel of metal5 tracks, one a net, and every track runs to the net's
# metal4 trunk between the array and the rows. The summing nodes' tracks run only under
# their TopMetal2 straps and have no trunk.

set trackpitch 0.8
set gap 2.4
array set tracks {}
array set sumtracks {}
array set localtracks {}
set unitcount 0

proc place_unit {unit body x y} {
    global devinfo unitcount
    if {[string match dummy:* $unit]} {
        set dev [string range $unit 6 end]
        lassign $devinfo($dev) type fw l nf units
        set nets [list $body $body $body]
    } else {
        set dev [lindex [split $unit .] 0]
        lassign $devinfo($dev) type fw l nf units d g s
        set nets [list $d $g $s]
    }
    set info [devcell $type $fw $l $nf]
    load int1
    lassign [dict get $info ext] ex1 ey1 ex2 ey2
    set xo [expr {$x - $ex1}]
    set yo [expr {$y - $ey1}]
    box values ${xo}um ${yo}um ${xo}um ${yo}um
    getcell [dict get $info name] child 0 0 parent ${xo}um ${yo}um
    incr unitcount

    set p [dict get $info pitch]
    set xd0 [expr {$xo + [dict get $info xd0]}]
    set yc [expr {$yo + [dict get $info yc]}]
    set yg [expr {$yo + [dict get $info yg]}]
    lassign $nets dnet gnet snet
    set pins {}

    # gate bar up to metal4
    set xg [expr {$nf == 1 ? $xd0 + $p / 2.0 : $xd0 + 1.5 * $p}]
    set ytop [expr {$yg + 0.7}]
    vwire metal1 $xg $yg $ytop 0.2
    stack 1 4 $xg $ytop
    lappend pins [list $gnet $xg $ytop]

    if {$nf == 1} {
        # single finger: second-metal stubs out to the side, up to metal4 at their ends
        set xs [expr {$xd0 + $p}]
        hwire metal1 [expr {$xd0 - 0.6}] $xd0 $yc 0.2
        hwire metal1 $xs [expr {$xs + 0.6}] $yc 0.2
        hwire metal2 [expr {$xd0 - 0.6}] $xd0 $yc 0.2
        stack 2 4 [expr {$xd0 - 0.6}] $yc
        lappend pins [list $dnet [expr {$xd0 - 0.6}] $yc]
        hwire metal2 $xs [expr {$xs + 0.6}] $yc 0.2
        stack 2 4 [expr {$xs + 0.6}] $yc
        lappend pins [list $snet [expr {$xs + 0.6}] $yc]
    } else {
        # drain strap above the centre, source strap below
        set w [dict get $info w]
        set yd [expr {$yc + $w / 4.0}]
        set ys [expr {$yc - $w / 4.0}]
        set xlast [expr {$xd0 + $nf * $p}]
        hwire metal3 [expr {$xd0 - 0.2}] [expr {$xlast + 0.2}] $yd 0.4
        hwire metal3 [expr {$xd0 + $p - 0.2}] [expr {$xlast + 0.8}] $ys 0.4
        for {set i 0} {$i <= $nf} {incr i} {
            set xi [expr {$xd0 + $i * $p}]
            square via2 $xi [expr {$i % 2 == 0 ? $yd : $ys}] 0.2
        }
        via 3 $xd0 $yd
        via 3 [expr {$xlast + 0.6}] $ys
        lappend pins [list $dnet $xd0 $yd] [list $snet [expr {$xlast + 0.6}] $ys]
    }
    return [list $info $xo $yo $pins]
}

# order the tracks of a channel: bootstrap nets first, the summing nodes last, behind a
# track of the body net
# An empty slot ("-") is left between the two summing nodes.
# In a channel that holds a CMFB net, the phase lines and the bootstrap nets (which swing
# with them) take the first tracks, then the static nets, then the switched-capacitor nets,
# and the CMFB line (cmd, cmg) runs between the two sides of a differential pair that shares
# its channel (OTA1's folding nodes or outputs), right before the body net, so that both
# sides couple into it alike. In alphabetical order cmg lay beside p1 (4.6 fF), which put
# 5.6 fC on the line at every p1 edge and held the output common mode 88 mV low in phase 1
# at tt; with only the line moved, a switched capacitor's bottom plate came beside p1
# (1.9 fF) and its charge, shared into cmd every cycle, held the common mode about 30 mV high.
set cmline {cmd cmg}
set cmpairs {{xota_foldn xota_foldp} {y1n y1p}}
set phases {p1 p1b p1e p1eb p2 p2b p2e p2eb}
set statics {rst rstb vbcm vcm vcmi ib}
proc track_order {nets body} {
    global quiet local bootnets ccnets cmline cmpairs phases statics
    set cmfb 0
    foreach net [concat $cmline $ccnets] {
        if {[lsearch $nets $net] >= 0} {set cmfb 1}
    }
    set order {}
    set groups [expr {$cmfb ? [list $phases $bootnets $statics $ccnets] : [list $local]}]
    foreach group $groups {
        foreach net $group {
            if {[lsearch $nets $net] >= 0 && $net ne $body} {lappend order $net}
        }
    }
    set cm {}
    set pair {}
    if {$cmfb} {
        foreach net $cmline {
            if {[lsearch $nets $net] >= 0} {lappend cm $net}
        }
        foreach candidate $cmpairs {
            if {[lsearch $nets [lindex $candidate 0]] >= 0 && [lsearch $nets [lindex $candidate 1]] >= 0} {
                set pair $candidate
                break
            }
        }
    }
    foreach net [lsort $nets] {
        if {[lsearch $quiet $net] < 0 && [lsearch $order $net] < 0 && $net ne $body
                && [lsearch $cm $net] < 0 && [lsearch $pair $net] < 0} {
            lappend order $net
        }
    }
    if {[llength $pair] > 0} {
        set order [concat $order [lindex $pair 0] $cm [lindex $pair 1]]
    } else {
        set order [concat $order $cm]
    }
    lappend order $body
    set sums {}
    foreach net $quiet {
        if {[lsearch $nets $net] >= 0} {lappend sums $net}
    }
    if {[llength $sums] > 0} {lappend order -}
    return [concat $order [join $sums " - "]]
}

# unit nets of a row, for its height before it is placed
proc row_nets {units body} {
    global devinfo
    set nets [list $body]
    foreach unit $units {
        if {[string match dummy:* $unit]} continue
        lassign $devinfo([lindex [split $unit .] 0]) type fw l nf count d g s
        foreach net [list $d $g $s] {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
    return $nets
}

# width and height of a row, channel included
proc row_size {units body} {
    global devinfo gap trackpitch
    set width 0
    set height 0
    foreach unit $units {
        set dev [expr {[string match dummy:* $unit] ? [string range $unit 6 end] : [lindex [split $unit .] 0]}]
        lassign $devinfo($dev) type fw l nf
        lassign [dict get [devcell $type $fw $l $nf] ext] ex1 ey1 ex2 ey2
        set width [expr {$width + $ex2 - $ex1 + $gap}]
        set height [expr {max($height, $ey2 - $ey1)}]
    }
    set ntracks [llength [track_order [row_nets $units $body] $body]]
    return [list [expr {$width - $gap}] [expr {1.4 + $height + 1.2 + $ntracks * $trackpitch + 1.5}]]
}

# place rows upward from x0 y0; side says where the trunks are (left or right)
set rowindex 0
proc place_rows {rowlist x0 y0 side} {
    global gap trackpitch tracks sumtracks quiet local localtracks rowindex rowend
    set rowy $y0
    foreach {title body units} $rowlist {
        set x $x0
        set rowpins {}
        set top $rowy
        set placed {}
        foreach unit $units {
            lassign [place_unit $unit $body $x [expr {$rowy + 1.4}]] info xo yo pins
            lassign [dict get $info ext] ex1 ey1 ex2 ey2
            lappend placed [list $info $xo $yo]
            set rowpins [concat $rowpins $pins]
            set x [expr {$xo + $ex2 + $gap}]
            set top [expr {max($top, $yo + $ey2)}]
        }

        # tap strip under the row, tied at its left end
        set type [dict get [lindex [lindex $placed 0] 0] type]
        set tap [expr {$type eq "p" ? "nsubdiff" : "psubdiff"}]
        set tapy [expr {$rowy + 0.5}]
        set tapx [expr {$x0 - 2.0}]
        hwire $tap $tapx [expr {$x - $gap}] $tapy 0.6
        hwire ${tap}cont [expr {$tapx + 0.15}] [expr {$x - $gap - 0.15}] $tapy 0.3
        stack 1 4 [expr {$tapx + 0.6}] $tapy
        lappend rowpins [list $body [expr {$tapx + 0.6}] $tapy]

        # one well for a PMOS row
        if {$type eq "p"} {
            rect nwell [expr {$tapx - 0.5}] [expr {$rowy - 0.3}] [expr {$x - $gap + 0.5}] [expr {$top + 0.3}]
        }

        # channel above the row
        set nets {}
        foreach pin $rowpins {
            set net [lindex $pin 0]
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
        set order [track_order $nets $body]
        set chy [expr {$top + 1.2}]
        set i 0
        array unset trackat
        foreach net $order {
            set trackat($net) [expr {$chy + $i * $trackpitch}]
            incr i
        }
        array unset xmin
        array unset xmax
        foreach pin $rowpins {
            lassign $pin net px py
            set ty $trackat($net)
            vwire metal4 $px $py $ty 0.3
            via 4 $px $ty
            if {![info exists xmax($net)] || $px > $xmax($net)} {set xmax($net) $px}
            if {![info exists xmin($net)] || $px < $xmin($net)} {set xmin($net) $px}
        }
        foreach net $order {
            if {$net eq "-"} continue
            if {[lsearch $quiet $net] >= 0} {
                lappend sumtracks($net) [list $trackat($net) $xmin($net) $xmax($net)]
            } elseif {[lsearch $local $net] >= 0} {
                lappend localtracks($net) [list $trackat($net) $xmin($net) $xmax($net)]
            } elseif {$side eq "left"} {
                lappend tracks($net) [list $trackat($net) $xmax($net)]
            } else {
                lappend tracks($net) [list $trackat($net) $xmin($net)]
            }
        }
        set rowy [expr {$chy + [llength $order] * $trackpitch + 1.5}]
        set rowend($rowindex) [list [expr {$x - $gap}] $rowy]
        puts "row $rowindex ($title): [llength $units] units, [llength $order] tracks, top at [format %.2f $rowy] um"
        incr rowindex
    }
    return $rowy
}

# rows under the array, right-aligned short of the trunks, ending 6 um under the array
set nearwidth 0
set nearheight 0
foreach {title body units} $nearrows {
    lassign [row_size $units $body] width height
    set nearwidth [expr {max($nearwidth, $width)}]
    set nearheight [expr {$nearheight + $height}]
}
set nearx0 [expr {$tx0 - 3.0 - $nearwidth}]
set neary0 [expr {$arrayy - $pitch / 2.0 - 6.0 - $nearheight}]
place_rows $nearrows $nearx0 $neary0 right

# rows right of the trunks
set devx0 [expr {$tx0 + [llength $trunkorder] * $tpitch + 4.0}]
set rowtop [place_rows $rows $devx0 [expr {$arrayy - 5.0}] left]

# ---------------------------------------------------------------- bootstrap nets
# Each bootstrap net has a metal4 joiner right of the rows that hold it, and the boost
# capacitors stand right of the joiners, on metal3 lines to their joiners. The N side's
# gate is joined left of the rows instead, because its switches are the left half of
# their row.

set joinx0 0
set joiny {}
foreach net $local {
    foreach track $localtracks($net) { lappend joiny [lindex $track 0] }
}
foreach index [lsort -integer [array names rowend]] {
    lassign $rowend($index) xend ytop
    if {$index >= [llength $nearrows] / 3 && $ytop > [tcl::mathfunc::min {*}$joiny]} {
        set joinx0 [expr {max($joinx0, $xend + 3.0)}]
    }
    if {$ytop > [tcl::mathfunc::max {*}$joiny]} break
}
set i 0
foreach net $local {
    set joinx($net) [expr {$joinx0 + $i * $tpitch}]
    if {$net eq "ginn"} { set joinx($net) [expr {$devx0 - 2.4}] }
    set joinys($net) {}
    foreach track $localtracks($net) {
        lassign $track ty xmin xmax
        set x1 [expr {min($xmin, $joinx($net)) - 0.2}]
        set x2 [expr {max($xmax, $joinx($net)) + 0.2}]
        hwire metal5 $x1 $x2 $ty 0.3
        via 4 $joinx($net) $ty
        lappend joinys($net) $ty
    }
    incr i
}

set bootplate [expr {$cboot + 1.2}]
set bootx [expr {$joinx0 + [llength $local] * $tpitch + 3.0 + $bootplate / 2.0}]
set bootys {}
foreach net $bootnets {
    foreach track $localtracks($net) { lappend bootys [lindex $track 0] }
}
set booty [expr {([tcl::mathfunc::min {*}$bootys] + [tcl::mathfunc::max {*}$bootys]) / 2.0}]
foreach side {p n} offset {2.0 1.0} {
    set info [capcell $cboot]
    load int1
    box values ${bootx}um ${booty}um ${bootx}um ${booty}um
    getcell [dict get $info name] child 0 0 parent ${bootx}um ${booty}um

    # bottom plate down to its line
    set yb [expr {$booty - $offset}]
    stack 3 5 [expr {$bootx - 1.0}] $yb
    hwire metal3 $joinx(xbs_${side}_bot) [expr {$bootx - 0.8}] $yb 0.3
    via 3 $joinx(xbs_${side}_bot) $yb
    lappend joinys(xbs_${side}_bot) $yb

    # top plate out to the right, down to its line
    set yt [expr {$booty + $offset}]
    set xl [expr {$bootx + $bootplate / 2.0 + 0.52}]
    rect metal6 [expr {$bootx + $cboot / 2.0 - 1.0}] [expr {$yt - 0.82}] [expr {$xl + 0.82}] [expr {$yt + 0.82}]
    square via5 $xl $yt 0.62
    stack 3 5 $xl $yt
    hwire metal3 $joinx(xbs_${side}_top) [expr {$xl + 0.2}] $yt 0.3
    via 3 $joinx(xbs_${side}_top) $yt
    lappend joinys(xbs_${side}_top) $yt
    set bootx [expr {$bootx + $bootplate + 5.0}]
}

# CMFB switched capacitors right of the joiners, one above the other, level with their
# switches
set ccys {}
foreach net $ccnets {
    foreach track $localtracks($net) { lappend ccys [lindex $track 0] }
}
set ccx [expr {$joinx0 + [llength $local] * $tpitch + 3.0 + ($cswitch + 1.2) / 2.0}]
set ccy [expr {([tcl::mathfunc::min {*}$ccys] + [tcl::mathfunc::max {*}$ccys]) / 2.0}]
foreach side {p n} dy {-4.0 4.0} {
    set info [capcell $cswitch]
    load int1
    set cy [expr {$ccy + $dy}]
    box values ${ccx}um ${cy}um ${ccx}um ${cy}um
    getcell [dict get $info name] child 0 0 parent ${ccx}um ${cy}um

    # bottom plate down to its line
    set bot xcmfb_cc_${side}b
    set yb [expr {$cy - 0.7}]
    stack 3 5 [expr {$ccx - 1.0}] $yb
    hwire metal3 $joinx($bot) [expr {$ccx - 0.8}] $yb 0.3
    via 3 $joinx($bot) $yb
    lappend joinys($bot) $yb

    # top plate out to the right, down to its line
    set top xcmfb_cc_${side}t
    set yt [expr {$cy + 0.7}]
    set xl [toptab $ccx $cy $cswitch $yt]
    hwire metal3 $joinx($top) [expr {$xl + 0.2}] $yt 0.3
    via 3 $joinx($top) $yt
    lappend joinys($top) $yt
}

# draw the joiners
foreach net $local {
    set y1 [tcl::mathfunc::min {*}$joinys($net)]
    set y2 [tcl::mathfunc::max {*}$joinys($net)]
    vwire metal4 $joinx($net) [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.3
}

# ---------------------------------------------------------------- summing-node straps
# Each summing node has one TopMetal2 strap in a column gap of the array, beside its
# rows' last unit, down to its tracks under the array. The strap of sump is in the gap
# after the last column and that of sumn one gap further in, so neither crosses a line of
# the DAC or the clock.

set strapx(sump) [g5 [expr {$arrayx + 7 * $pitch + $cunit / 2.0 - 0.2 + 1.0}]]
set strapx(sumn) [g5 [expr {$arrayx + 6 * $pitch + $cunit / 2.0 - 0.2 + 1.0}]]
foreach net $quiet {
    set sx $strapx($net)
    set ys {}

    # join the strap to each of its rows beside the unit left of the gap
    foreach unit $sumrows($net) {
        lassign $unit c cy
        set cx [expr {$arrayx + $c * $pitch}]
        if {abs($cx + $cunit / 2.0 - 0.2 + 1.0 - $sx) > 0.01} continue
        rect metal6 [expr {$cx + $cunit / 2.0 - 0.7}] [expr {$cy - 1.0}] [expr {$sx + 1.0}] [expr {$cy + 1.0}]
        square metal7 $sx $cy 2.0
        square via6 $sx $cy 1.9
        lappend ys [expr {$cy + 1.0}]
    }

    # bring the tracks under the strap and drop to them
    foreach track $sumtracks($net) {
        lassign $track ty x1 x2
        hwire metal5 [expr {min($x1, $sx) - 0.2}] [expr {max($x2, $sx) + 0.2}] $ty 0.3
        topstack $sx $ty [expr {$ty + 3.0}]

        # fill between the drop and a pin close beside it, which would leave a notch
        foreach xe [list $x1 $x2] {
            if {abs($xe - $sx) < 1.0} {
                rect metal5 [expr {min($xe, $sx) - 0.31}] [expr {$ty - 0.31}] [expr {max($xe, $sx) + 0.31}] [expr {$ty + 0.31}]
            }
        }
        lappend ys [expr {$ty + 2.0}]
    }
    vwire metal7 $sx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 2.0
    set sumlabel($net) [list $sx [lindex [lindex $sumtracks($net) end] 0]]
}

# ---------------------------------------------------------------- trunks
# The trunks nearest the array carry vss, vcmi and the sampling top plates, apart from
# the clock and select trunks.

set i 0
foreach net $trunkorder {
    set tx [expr {$tx0 + $i * $tpitch}]
    incr i
    set ys {}
    if {[info exists tracks($net)]} {
        foreach t $tracks($net) {
            lassign $t y xend
            hwire metal5 [expr {min($tx, $xend) - 0.2}] [expr {max($tx, $xend) + 0.2}] $y 0.3
            via 4 $tx $y
            lappend ys $y
        }
    }
    if {[info exists caplines($net)]} {
        foreach line $caplines($net) {
            lassign $line y r
            set x1 $rowstart($r)
            set key "$r $y"
            if {[info exists linestart($key)]} { set x1 $linestart($key) }
            hwire metal3 $x1 [expr {$tx + 0.2}] $y 0.3
            via 3 $tx $y
            lappend ys $y
        }
    }
    if {[llength $ys] == 0} {
        set ys [list $rowtop [expr {$rowtop + 2.0}]]
    }
    set y1 [expr {min([tcl::mathfunc::min {*}$ys], [tcl::mathfunc::max {*}$ys] - 1.0)}]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire metal4 $tx [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    set trunktop($net) [list $tx $y2]
}

# ---------------------------------------------------------------- labels
set index 1
foreach net [concat $ports $probes] {
    lassign $trunktop($net) tx ty
    box values [expr {$tx - 0.1}]um [expr {$ty - 0.1}]um [expr {$tx + 0.1}]um [expr {$ty + 0.1}]um
    label $net FreeSans 0.2 0 0 0 c metal4
    if {[lsearch $ports $net] >= 0} {
        port make $index
        incr index
    }
}
foreach net $quiet {
    lassign $sumlabel($net) sx ty
    box values [expr {$sx - 0.1}]um [expr {$ty - 0.1}]um [expr {$sx + 0.1}]um [expr {$ty + 0.1}]um
    label $net FreeSans 0.2 0 0 0 c metal5
}

puts "int1: $unitcount transistor units, [array size trunktop] trunks"
select top cell
puts "int1: extent [box values]"
cellname delete int1_scratch
save int1
writeall force
gds write int1.gds
quit -noprompt
