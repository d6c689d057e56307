# SETUP
# Everything goes under build/layout, cleared of the last run's cells first: Magic's load would
# reopen them, and the generators would draw over the old shapes.
snap internal
drc off
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag *.ext *.spice *.gds] {file delete $f}

# SIZES
# stage, bank switches, decode, output stage
# name     kind                         w      l     nf
set devices {
    sp     sky130_fd_pr__pfet_01v8_lvt  286    0.35  44
    sn     sky130_fd_pr__nfet_01v8      119    1.5   14
    pinv   sky130_fd_pr__pfet_01v8      8      0.15  2
    ninv   sky130_fd_pr__nfet_01v8      4      0.15  2
    px     sky130_fd_pr__pfet_01v8_lvt  4      0.35  1
    nx     sky130_fd_pr__nfet_01v8      1      0.15  1
    s1     sky130_fd_pr__nfet_01v8      3      0.15  2
    s2     sky130_fd_pr__nfet_01v8      3.48   0.15  2
    s3     sky130_fd_pr__nfet_01v8      4.02   0.15  2
    s4     sky130_fd_pr__nfet_01v8      4.68   0.15  2
    s5     sky130_fd_pr__nfet_01v8      5.46   0.15  2
    s6     sky130_fd_pr__nfet_01v8      6.3    0.15  2
    s7     sky130_fd_pr__nfet_01v8      7.32   0.15  2
    pdec   sky130_fd_pr__pfet_01v8      1      0.15  1
    ndec   sky130_fd_pr__nfet_01v8      0.42   0.15  1
    pin    sky130_fd_pr__pfet_01v8      1      0.15  1
    nin    sky130_fd_pr__nfet_01v8      0.5    0.15  1
    pcross sky130_fd_pr__pfet_01v8      0.5    0.15  1
    ncross sky130_fd_pr__nfet_01v8      0.42   0.15  1
    pbuf   sky130_fd_pr__pfet_01v8      2      0.15  1
    nbuf   sky130_fd_pr__nfet_01v8      1      0.15  1
    pdrive sky130_fd_pr__pfet_01v8      6      0.15  1
    ndrive sky130_fd_pr__nfet_01v8      3      0.15  1
}
# bank MIM sides, unit 1 to 7
set caps {c1 4.56 c2 4.9 c3 5.28 c4 5.68 c5 6.14 c6 6.59 c7 7.1}
# unit plate pull-up, sky130_fd_pr__res_xhigh_po_0p35, drawn as two equal legs in series
set pullup_l 40
# bank units of each stage, the larger one in the upper slot
set stage_units {1 {7 1} 2 {6 2} 3 {5 3} 4 {4}}

# HELPERS
proc u {x} {expr {round($x*200)}}
proc um {n} {expr {$n/200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y s} {
    set h [expr {$s/2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc via1 {x y} {sq metal1 $x $y 0.32; sq metal2 $x $y 0.32; sq via1 $x $y 0.26}
proc via2 {x y} {sq metal2 $x $y 0.4; sq metal3 $x $y 0.4; sq via2 $x $y 0.28}
proc via3 {x y} {sq metal3 $x $y 0.45; sq metal4 $x $y 0.45; sq via3 $x $y 0.32}
proc hwire {layer y x1 x2 {wd 0.3}} {
    set h [expr {$wd/2.0}]
    rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}
proc vwire {layer x y1 y2 {wd 0.3}} {
    set h [expr {$wd/2.0}]
    rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}
proc label_on {name layer x y {port 1}} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$port} {port make}
}

proc span {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    list $x1 $y1 $x2 $y2
}

# the rectangles of a saved cell, by layer, in um
proc shapes {cell} {
    set f [open $cell.mag]
    set layer ""
    set result [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend result $layer [list [um $a] [um $b] [um $c] [um $d]]
        }
    }
    close $f
    return $result
}

# DEVICE CELLS
# Each device kind is drawn once at the origin of its own cell, named stage_<name> to stay clear
# of the kit's cell names; its diffusion contacts (stripes, left to right), gate contacts and
# extent are read back from the saved cell.
proc device {cell kind w l nf args} {
    global dev
    load stage_$cell -force
    box values 0 0 0 0
    set p [sky130::${kind}_defaults]
    dict set p w [expr {double($w)/$nf}]
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    foreach {k v} $args {dict set p $k $v}
    sky130::${kind}_draw $p
    save stage_$cell
    set s [shapes stage_$cell]
    set stripes {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $s $layer]} {set stripes [dict get $s $layer]}
    }
    set dev($cell,stripes) [lsort -real -index 0 $stripes]
    set dev($cell,pads) [dict get $s polycont]
    set dev($cell,poly) [dict get $s poly]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach layer {poly ndiff pdiff metal1} {
        if {![dict exists $s $layer]} continue
        foreach r [dict get $s $layer] {
            lassign $r a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    set dev($cell,core) [list $x1 $y1 $x2 $y2]
    set diff {}
    foreach layer {ndiff pdiff} {
        if {[dict exists $s $layer]} {set diff [dict get $s $layer]}
    }
    set dev($cell,diff) [span $diff]
}

proc cap {cell side} {
    global dev
    load stage_$cell -force
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save stage_$cell
    set s [shapes stage_$cell]
    set dev($cell,top) [lindex [dict get $s mimcapcontact] 0]
    set dev($cell,m3) [dict get $s metal3]
}

proc width {cell} {global dev; lassign $dev($cell,core) a b c d; expr {$c-$a}}
proc top {cell} {global dev; lindex $dev($cell,core) 3}
proc bottom {cell} {global dev; lindex $dev($cell,core) 1}

# PLACEMENT AND TERMINALS
# inst(NAME) = {cell x y flip}, flip -1 for a cell mirrored left to right; terminals come back
# in the stage's coordinates
proc place {name cell x y {flip 1}} {
    global inst
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flip < 0} {getcell stage_$cell h child 0 0} else {getcell stage_$cell child 0 0}
    set inst($name) [list $cell $x $y $flip]
}
proc xt {name lx} {
    global inst
    lassign $inst($name) cell x y flip
    expr {$x + $flip*$lx}
}
proc stripe_x {name k} {
    global inst dev
    lassign $inst($name) cell x y
    lassign [lindex $dev($cell,stripes) $k] a b c d
    xt $name [expr {($a+$c)/2.0}]
}
proc nstripes {name} {
    global inst dev
    llength $dev([lindex $inst($name) 0],stripes)
}
proc stripe_y {name} {
    global inst dev
    lassign $inst($name) cell x y
    lassign [lindex $dev($cell,stripes) 0] a b c d
    list [expr {$y+$b}] [expr {$y+$d}]
}
proc dev_bottom {name} {global inst; lassign $inst($name) cell x y; expr {$y + [bottom $cell]}}

# m2 strap across the even (parity 0) or odd stripes of a device at height y
proc strap {name parity y {x1 ""} {x2 ""}} {
    set xs {}
    for {set k $parity} {$k < [nstripes $name]} {incr k 2} {
        lappend xs [stripe_x $name $k]
        via1 [lindex $xs end] $y
    }
    if {$x1 eq ""} {set x1 [lindex $xs 0]}
    if {$x2 eq ""} {set x2 [lindex $xs end]}
    hwire metal2 $y [expr {min($x1,[lindex $xs 0])}] [expr {max($x2,[lindex $xs end])}] 0.32
    return $xs
}

# gate bar on the top or bottom row of gate contacts: poly reaches the ends of fingers whose
# contact sits at the other end, metal1 joins the contacts; returns the bar's centre height
proc gate_bar {name side} {
    global inst dev
    lassign $inst($name) cell x y
    lassign $dev($cell,diff) dx1 dy1 dx2 dy2
    set pads {}
    foreach r $dev($cell,pads) {
        set cy [expr {([lindex $r 1]+[lindex $r 3])/2.0}]
        if {($side eq "top" && $cy > 0) || ($side eq "bottom" && $cy < 0)} {lappend pads $r}
    }
    if {$pads eq ""} return
    set px1 1e9; set px2 -1e9
    foreach r $dev($cell,poly) {
        set px1 [expr {min($px1,[lindex $r 0])}]; set px2 [expr {max($px2,[lindex $r 2])}]
    }
    set cx1 1e9; set cx2 -1e9
    foreach r $pads {
        lassign $r a b c d
        set cx1 [expr {min($cx1,$a)}]; set cx2 [expr {max($cx2,$c)}]
        set cb $b; set ct $d
    }
    if {$side eq "top"} {
        rect poly [xt $name $px1] [expr {$y+$dy2+0.13}] [xt $name $px2] [expr {$y+$ct+0.08}]
    } else {
        rect poly [xt $name $px1] [expr {$y+$cb-0.08}] [xt $name $px2] [expr {$y+$dy1-0.13}]
    }
    rect metal1 [xt $name [expr {min($cx1-0.06,$px1)}]] [expr {$y+$cb-0.03}] [xt $name [expr {max($cx2+0.06,$px2)}]] [expr {$y+$ct+0.03}]
    expr {$y + ($cb+$ct)/2.0}
}

# tap strip: n+ in the n-well for vdd, p+ in the substrate for vss, up to metal1
proc tap {type x1 y1 x2 y2} {
    rect ${type}subdiff $x1 $y1 $x2 $y2
    rect ${type}subdiffcont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect locali [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    rect viali [expr {$x1+0.2}] [expr {$y1+0.16}] [expr {$x2-0.2}] [expr {$y2-0.16}]
    rect metal1 $x1 $y1 $x2 $y2
}

# vias whose metal pads are only 0.26 um across, for lines 0.44 um apart
proc via1_narrow {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    sq via1 $x $y 0.26
}
proc via2_narrow {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    sq metal3 $x $y 0.34
    sq via2 $x $y 0.28
}

# via stack from metal1 (1) up to metal4 (4) or metal5 (5); metal3 and metal4 pads grown to
# their least area
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        switch $k {
            1 {via1 $x $y}
            2 {via2 $x $y}
            3 {via3 $x $y}
            4 {sq metal4 $x $y 1.2; sq metal5 $x $y 1.6; sq via4 $x $y 1.18}
        }
    }
    if {$from < 3 && $to > 3} {sq metal3 $x $y 0.5}
    if {$to == 4} {sq metal4 $x $y 0.5}
}
proc metal {k} {lindex {- metal1 metal2 metal3 metal4 metal5} $k}

# one leg of a pull-up, its two contact pads (metal1, bottom first) and extent read back
proc resistor {cell l} {
    global dev
    load stage_$cell -force
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults]
    dict set p l $l
    dict set p guard 0
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $p
    save stage_$cell
    set s [shapes stage_$cell]
    foreach r [dict get $s metal1] {
        lassign $r a b c d
        if {$d > 0} {set k 1} else {set k 0}
        lappend pads$k $r
    }
    set dev($cell,pads) [list [span $pads0] [span $pads1]]
    set dev($cell,core) [span [concat [dict get $s xpolycontact] [dict get $s xpolyres]]]
}

# BIAS CELL
# ring_bias holds the V-to-I, the starving mirrors, the bias filters and the local decoupling.
# From the bottom: the nfet row in its substrate ring, the routing field (metal1 across, metal2 up
# and down) with XRV, then the pfet row in its n-well under the vdd and vss straps of the top
# edge. The filter resistors stand in a column on the left, and the MIMs roof the whole cell,
# since nothing under them switches.

# XMPB and XMPS share bias_mpb, and XMIB and XMNC share bias_mib. XMND is drawn as the stage's sn.
# name         kind                          w (total)  l     nf  gate contacts
set bias_devices {
    bias_mirror  sky130_fd_pr__pfet_01v8_lvt  922.2     0.5   106 bottom
    bias_dummy   sky130_fd_pr__pfet_01v8_lvt  8.7       0.5   1   bottom
    bias_mpc     sky130_fd_pr__pfet_01v8_lvt  286.5     0.35  34  bottom
    bias_mpb     sky130_fd_pr__pfet_01v8_lvt  16        1     2   bottom
    bias_mcb1    sky130_fd_pr__pfet_01v8_lvt  10        0.5   2   bottom
    bias_mcb2    sky130_fd_pr__pfet_01v8_lvt  5         0.35  1   bottom
    bias_msh     sky130_fd_pr__pfet_01v8_lvt  40        0.5   5   top
    bias_mnd     sky130_fd_pr__nfet_01v8      178.5     1.5   21  top
    bias_mf1     sky130_fd_pr__nfet_01v8      80        1     10  top
    bias_mfx     sky130_fd_pr__nfet_01v8      58        8     4   top
    bias_mnb     sky130_fd_pr__nfet_01v8      8         8     2   top
    bias_mib     sky130_fd_pr__nfet_01v8      4         8     1   top
}

# XMPD and XMPM share one row of 106 fingers of 8.7 um (40 and 66 of them, 348 and 574.2 um).
# Each letter is the pair of fingers around one drain, d for XMPD and m for XMPM: a common
# centroid, XMPD at both ends beside the dummies.
set bias_pattern dmdmmdmdmmdmdmmdmdmmdmdmmmmmmmdmdmmdmdmmdmdmmdmdmmdmd

# MIMs as columns of three equal pieces (XCIB three such columns), one row height for all
# name      w      l      nx  ny
set bias_caps {
    bias_cib  20.75  23.33  3   3
    bias_ccb  22.86  23.33  1   3
    bias_cdd  12.86  23.33  1   3
    bias_cpb  22.86  23.33  1   3
}

# metal1 tracks of the routing field, heights in um above the nfet row's top
array set bias_y {
    s1 3.2  ibf 4.4  cbd 5.6  pb 6.8  gp 8.0  gn 9.2  p1 10.4  ib 11.6  cb 12.8  pbf 14.0
}

proc bias_device {cell kind w l nf gates} {
    if {$gates eq "top"} {set c {botc 0}} else {set c {topc 0}}
    device $cell $kind $w $l $nf {*}$c
    cellname rename stage_$cell $cell
    save $cell
    file delete stage_$cell.mag
}

proc bias_cap {cell w l nx ny} {
    global dev
    load $cell -force
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nx $nx
    dict set p ny $ny
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $cell
    set s [shapes $cell]
    set dev($cell,top) [dict get $s mimcapcontact]
    set dev($cell,m3) [span [dict get $s metal3]]
    set dev($cell,strip) [span [dict get $s via3]]
}

proc bias_res {cell kind l} {
    global dev
    load $cell -force
    box values 0 0 0 0
    set p [sky130::${kind}_defaults]
    dict set p l $l
    dict set p guard 0
    sky130::${kind}_draw $p
    save $cell
    set s [shapes $cell]
    set dev($cell,pads) [lsort -real -index 1 [dict get $s xpolycontact]]
}

proc bias_place {name cell x y} {
    global inst
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    set inst($name) [list $cell $x $y 1]
}

# cells left to right from x, their diffusion's top (nfets) or bottom (pfets) at height y
proc bias_row {x y edge args} {
    global dev
    foreach {name cell gap} $args {
        lassign $dev($cell,core) cx1 cy1 cx2 cy2
        lassign $dev($cell,diff) dx1 dy1 dx2 dy2
        bias_place $name $cell [expr {$x - $cx1}] [expr {$y - ($edge eq "top" ? $dy2 : $dy1)}]
        set x [expr {$x - $cx1 + $cx2 + $gap}]
    }
}
proc bias_core {name side} {
    global inst dev
    lassign $inst($name) cell x y
    lassign $dev($cell,core) cx1 cy1 cx2 cy2
    expr {$side eq "left" ? $x + $cx1 : $x + $cx2}
}
proc bias_gate_x {name k} {expr {([stripe_x $name $k] + [stripe_x $name [expr {$k+1}]])/2.0}}

# metal1 on a stripe from its end to height y
proc bias_extend {name k y} {
    lassign [stripe_y $name] sy1 sy2
    set x [stripe_x $name $k]
    if {$y < $sy1} {set sy [expr {$sy1 + 0.1}]} else {set sy [expr {$sy2 - 0.1}]}
    rect metal1 [expr {$x-0.115}] $y [expr {$x+0.115}] $sy
}

# metal2 from a terminal to its track, with the track's via; via1 on the terminal unless it is
# already metal2
proc bias_link {net x y {via 1}} {
    global bias_y bias_x
    if {$via} {via1 $x $y}
    vwire metal2 $x $y $bias_y($net) 0.32
    via1 $x $bias_y($net)
    lappend bias_x($net) $x
}

# a MIM's top plate brought down to metal2 beside it: via3 at (x, y), via2 0.8 um above
proc bias_island {x y} {
    rect metal3 [expr {$x-0.225}] [expr {$y-0.225}] [expr {$x+0.225}] [expr {$y+1.025}]
    via3 $x $y
    via2 $x [expr {$y+0.8}]
}

# draws ring_bias and returns its width and height, with bias_port(NAME) = {layer x y} for each
# port: vdd and vss are 1.6 um metal1 straps across the whole width, the others metal2 ends on
# the top edge
proc draw_bias {} {
    global dev inst bias_devices bias_caps bias_pattern bias_y bias_x bias_port
    foreach {cell kind w l nf gates} $bias_devices {bias_device $cell $kind $w $l $nf $gates}
    foreach {cell w l nx ny} $bias_caps {bias_cap $cell $w $l $nx $ny}
    bias_res bias_rseg sky130_fd_pr__res_high_po_0p35 53.6
    bias_res bias_rv sky130_fd_pr__res_high_po_5p73 34.7
    array unset bias_x

    load ring_bias -force
    box values 0 0 0 0

    # roof and strap heights
    # The generator's metal4 reaches 0.6 um past the MIMs' bottom plates, so the roof starts
    # 1.6 um up, over the top-plate joins at 0.45 um.
    set y_roof 1.6
    lassign $dev(bias_cib,m3) mx1 my1 mx2 my2
    set T [expr {$y_roof + $my2 - $my1 + 1.1}]
    set y_vss [expr {$T - 0.8}]
    set y_vdd [expr {$T - 3.0}]

    # NFET ROW
    # tops level, gates on top; sources down to the ring, XMIB and XMND drains up to their gates
    set y_ntop 0
    foreach cell {bias_mib bias_mnb bias_mfx bias_mf1 bias_mnd} {
        lassign $dev($cell,diff) dx1 dy1 dx2 dy2
        set y_ntop [expr {max($y_ntop, 1.5 + $dy2 - $dy1)}]
    }
    foreach net [array names bias_y] {set bias_y($net) [expr {$bias_y($net) + $y_ntop}]}
    bias_row 19.6 $y_ntop top XMIB bias_mib 0.6 XMNC bias_mib 0.6 XMNB bias_mnb 0.6 \
        XMFX bias_mfx 1.2 XMF1 bias_mf1 1.2 XMND bias_mnd 0
    foreach name {XMIB XMNC XMNB XMFX XMF1 XMND} {set g($name) [gate_bar $name top]}
    hwire metal1 $g(XMNC) [bias_core XMNC left] [bias_core XMFX right] 0.23
    foreach name {XMIB XMNC XMNB XMFX XMND} {
        for {set k 0} {$k < [nstripes $name]} {incr k 2} {bias_extend $name $k 0.6}
    }
    bias_extend XMIB 1 $g(XMIB)
    for {set k 1} {$k < [nstripes XMND]} {incr k 2} {bias_extend XMND $k $g(XMND)}
    # an odd finger count leaves a drain at the right end, past the gate bar: the bar is carried
    # over it to avoid a notch
    set k [expr {[nstripes XMND] - 1}]
    if {$k % 2} {hwire metal1 $g(XMND) [bias_gate_x XMND [expr {$k - 1}]] [expr {[stripe_x XMND $k] + 0.115}] 0.23}

    # substrate ring, its bottom side the vss rail
    set xl 18.6
    set xr [expr {[bias_core XMND right] + 1.3}]
    set y_ring [expr {$y_ntop + 1.0}]
    tap p $xl 0.3 $xr 0.9
    tap p $xl $y_ring $xr [expr {$y_ring + 0.6}]
    tap p $xl 0.3 [expr {$xl + 0.6}] [expr {$y_ring + 0.6}]
    tap p [expr {$xr - 0.6}] 0.3 $xr [expr {$y_ring + 0.6}]

    # nfet terminals up to the field
    bias_link ib [stripe_x XMIB 1] $g(XMIB)
    lassign [stripe_y XMNC] sy1 sy2
    set ym [expr {($sy1 + $sy2)/2.0}]
    bias_link cbd [stripe_x XMNC 1] $ym
    bias_link pb [stripe_x XMNB 1] $ym
    lassign [stripe_y XMFX] sy1 sy2
    set ym [expr {($sy1 + $sy2)/2.0}]
    bias_link gp [lindex [strap XMFX 1 $ym] end] $ym 0
    bias_link ibf [bias_gate_x XMFX 0] $g(XMFX)
    lassign [stripe_y XMF1] sy1 sy2
    strap XMF1 0 [expr {$sy1 + 0.4}]
    set xs [strap XMF1 1 [expr {$sy2 - 0.4}]]
    bias_link s1 [stripe_x XMF1 0] [expr {$sy1 + 0.4}] 0
    bias_link gp [lindex $xs end] [expr {$sy2 - 0.4}] 0
    bias_link p1 [bias_gate_x XMF1 2] $g(XMF1)
    bias_link gn [bias_gate_x XMND 7] $g(XMND)

    # PFET ROW
    # bottoms level, gates below; sources up to the vdd strap
    set y_pbot [expr {$T - 4.4 - [lindex $dev(bias_mirror,diff) 3] + [lindex $dev(bias_mirror,diff) 1]}]
    bias_row 19.8 $y_pbot bottom DUMMY1 bias_dummy 0.3 MIRROR bias_mirror 0.3 DUMMY2 bias_dummy 1.5 \
        XMPC bias_mpc 1.6 XMPB bias_mpb 1.2 XMPS bias_mpb 1.0 XMCB1 bias_mcb1 0.8 XMCB2 bias_mcb2 0
    foreach name {DUMMY1 MIRROR DUMMY2 XMPC XMPB XMPS XMCB1 XMCB2} {set g($name) [gate_bar $name bottom]}
    foreach name {DUMMY1 DUMMY2} {
        bias_extend $name 0 $y_vdd
        bias_extend $name 1 $y_vdd
        bias_extend $name 0 $g($name)
        hwire metal1 $g($name) [expr {[stripe_x $name 0] - 0.115}] [expr {[stripe_x $name 1] + 0.115}] 0.23
    }
    foreach name {MIRROR XMPB XMPS XMCB1} {
        for {set k 0} {$k < [nstripes $name]} {incr k 2} {bias_extend $name $k $y_vdd}
    }

    # mirror drains: XMPD to the gate bar, XMPM onto the mc strap, which runs on to the
    # cascode's sources on its odd stripes. The cascode's even stripes, both ends among them,
    # are its gn drains.
    lassign [stripe_y MIRROR] sy1 sy2
    set y_mc [expr {$sy1 + 1.0}]
    set x_mc {}
    for {set i 0} {$i < [string length $bias_pattern]} {incr i} {
        set k [expr {2*$i + 1}]
        if {[string index $bias_pattern $i] eq "d"} {
            bias_extend MIRROR $k $g(MIRROR)
        } else {
            via1 [stripe_x MIRROR $k] $y_mc
            lappend x_mc [stripe_x MIRROR $k]
        }
    }
    set x_mc2 [lindex [strap XMPC 1 $y_mc] end]
    hwire metal2 $y_mc [expr {[lindex $x_mc 0] - 0.16}] [expr {$x_mc2 + 0.16}] 0.32
    set n [string length $bias_pattern]
    set x_gp [stripe_x MIRROR [expr {2*$n - 1}]]
    via1 $x_gp [expr {$sy2 - 0.4}]
    vwire metal2 $x_gp [expr {$sy2 - 0.4}] $T 0.32
    bias_link gp [bias_gate_x MIRROR [expr {$n - 1}]] $g(MIRROR)

    # cascode: gn strap low, out down at the right end and up at the left end
    lassign [stripe_y XMPC] sy1 sy2
    set xs [strap XMPC 0 [expr {$sy1 + 0.4}]]
    bias_link gn [lindex $xs end] [expr {$sy1 + 0.4}] 0
    set x_gn [lindex $xs 0]
    via1 $x_gn [expr {$sy2 - 0.4}]
    vwire metal2 $x_gn [expr {$sy2 - 0.4}] $T 0.32
    set x [bias_core XMPC right]
    hwire metal1 $g(XMPC) [expr {$x - 0.6}] [expr {$x + 0.86}] 0.23
    bias_link cb [expr {$x + 0.7}] $g(XMPC)

    # shifter mirror and cascode bias diodes
    bias_extend XMPB 1 $g(XMPB)
    bias_link pb [stripe_x XMPB 1] $g(XMPB)
    lassign [stripe_y XMPS] sy1 sy2
    bias_link p1 [stripe_x XMPS 1] [expr {$sy1 + 0.4}]
    set x [bias_core XMPS left]
    hwire metal1 $g(XMPS) [expr {$x - 0.76}] [expr {$x + 0.6}] 0.23
    bias_link pbf [expr {$x - 0.6}] $g(XMPS)
    bias_extend XMCB1 1 $g(XMCB1)
    bias_extend XMCB2 1 $g(XMCB2)
    lassign [stripe_y XMCB1] sy1 sy2
    set ym [expr {($sy1 + $sy2)/2.0}]
    via1 [stripe_x XMCB1 1] $ym
    via1 [stripe_x XMCB2 0] $ym
    hwire metal2 $ym [stripe_x XMCB1 1] [stripe_x XMCB2 0] 0.32
    bias_link cbd [stripe_x XMCB2 1] $g(XMCB2)

    # n-well with its ties; the vdd strap is the top one
    set wl 18.6
    set wr [expr {[bias_core XMCB2 right] + 1.3}]
    set y_tie [expr {$y_pbot - 1.3}]
    rect nwell [expr {$wl - 0.2}] [expr {$y_tie - 0.5}] [expr {$wr + 0.2}] [expr {$T - 2.0}]
    tap n $wl [expr {$y_tie - 0.3}] $wr [expr {$y_tie + 0.3}]
    tap n $wl [expr {$y_tie - 0.3}] [expr {$wl + 0.6}] [expr {$y_vdd + 0.8}]
    tap n [expr {$wr - 0.6}] [expr {$y_tie - 0.3}] $wr [expr {$y_vdd + 0.8}]
    tap n $wl [expr {$y_vdd - 0.8}] $wr [expr {$y_vdd + 0.8}]

    # level shifter in its own n-well tied to p1 (body to source): gates on top, vctrl up to
    # the edge, drains up to the vss strap, sources down to the field through the well tie
    set x [expr {$wr + 2.8}]
    lassign $dev(bias_msh,core) cx1 cy1 cx2 cy2
    bias_place XMSH bias_msh [expr {$x - $cx1}] [expr {$y_pbot - [lindex $dev(bias_msh,diff) 1]}]
    set g(XMSH) [gate_bar XMSH top]
    lassign [stripe_y XMSH] sy1 sy2
    set x1 [bias_core XMSH left]
    set x2 [bias_core XMSH right]
    rect nwell [expr {$x1 - 1.2}] [expr {$y_tie - 0.5}] [expr {$x2 + 0.5}] [expr {$g(XMSH) + 0.6}]
    tap n [expr {$x1 - 0.6}] [expr {$y_tie - 0.3}] [expr {$x2 + 0.1}] [expr {$y_tie + 0.3}]
    set xs [strap XMSH 0 [expr {$sy1 + 0.4}]]
    bias_link p1 [lindex $xs 0] [expr {$sy1 + 0.4}] 0
    via1 [lindex $xs 0] $y_tie
    set xs [strap XMSH 1 [expr {$sy2 - 0.4}]]
    vwire metal2 [lindex $xs end] [expr {$sy2 - 0.4}] $y_vss 0.32
    via1 [lindex $xs end] $y_vss
    hwire metal1 $g(XMSH) [expr {$x1 - 0.86}] [expr {$x1 + 0.6}] 0.23
    set x_vctrl [expr {$x1 - 0.7}]
    via1 $x_vctrl $g(XMSH)
    vwire metal2 $x_vctrl $g(XMSH) $T 0.32

    # FILTER RESISTORS
    # five segments of 53.6 um in series each, joined on metal1 at alternate ends: XRIB from ibf
    # (bottom) to ib (top), XRPB from pb to pbf, XRCB from cbd to cb
    lassign $dev(bias_rseg,pads) pad1 pad2
    set yc [expr {0.5 - [lindex $pad1 1]}]
    set yb [expr {$yc + ([lindex $pad1 1] + [lindex $pad1 3])/2.0}]
    set yt [expr {$yc + ([lindex $pad2 1] + [lindex $pad2 3])/2.0}]
    for {set k 0} {$k < 15} {incr k} {
        bias_place XR$k bias_rseg [expr {3.0 + $k}] $yc
    }
    foreach {r a b} {0 ibf ib 1 pb pbf 2 cbd cb} {
        set x0 [expr {3.0 + 5*$r}]
        foreach {k y} [list 0 $yt 1 $yb 2 $yt 3 $yb] {
            hwire metal1 $y [expr {$x0 + $k - 0.125}] [expr {$x0 + $k + 1.125}] 1.8
        }
        bias_link $a $x0 $yb
        bias_link $b [expr {$x0 + 4}] $yt
    }
    set x_ib 7.0
    vwire metal2 $x_ib $yt $T 0.32

    # XRV east of the level shifter, so its vss wire crosses none of the pfet row's links: s1 at
    # the bottom on its track, vss at the top over to the riser, which ties the vss rail to the
    # vss strap
    lassign $dev(bias_rv,pads) pad1 pad2
    set x_rv [expr {[bias_core XMSH right] + 0.5 - [lindex $pad1 0]}]
    set x_riser [expr {$x_rv + [lindex $pad1 2] + 0.6}]
    set yc [expr {$bias_y(s1) - ([lindex $pad1 1] + [lindex $pad1 3])/2.0}]
    bias_place XRV bias_rv $x_rv $yc
    lappend bias_x(s1) $x_rv
    set yt [expr {$yc + ([lindex $pad2 1] + [lindex $pad2 3])/2.0}]
    via1 $x_rv $yt
    hwire metal2 $yt $x_rv $x_riser 0.32
    hwire metal1 0.6 [expr {$xr - 0.6}] [expr {$x_riser + 0.16}] 0.6
    via1 $x_riser 0.6
    vwire metal2 $x_riser 0.6 $y_vss 0.32
    via1 $x_riser $y_vss

    # ROOF
    # XCIB on the left, then XCCB, XCDD and XCPB, the last two moved right as far as the rows
    # reach
    set x_need [expr {$x_riser + 1.2}]
    set x_end 2.6
    foreach cell {bias_cib bias_ccb bias_cdd bias_cpb} gap {2.1 1.2 1.2 0} {
        lassign $dev($cell,m3) mx1 my1 mx2 my2
        set x_end [expr {$x_end + $mx2 - $mx1 + $gap}]
    }
    set stretch [expr {max(0.0, ceil(($x_need - $x_end - 1.35)*100.0/2.0)/100.0)}]
    set x 2.6
    foreach {name cell gap} [list XCIB bias_cib 2.1 XCCB bias_ccb [expr {1.2 + $stretch}] \
            XCDD bias_cdd [expr {1.2 + $stretch}] XCPB bias_cpb 0] {
        lassign $dev($cell,m3) mx1 my1 mx2 my2
        bias_place $name $cell [expr {$x - $mx1}] [expr {$y_roof - $my1}]
        set m3($name) [list $x $y_roof [expr {$x + $mx2 - $mx1}] [expr {$y_roof + $my2 - $my1}]]
        set x [expr {$x + $mx2 - $mx1 + $gap}]
    }
    set x_pbf [expr {$x + 0.75}]
    set W [expr {$x_pbf + 0.6}]

    # STRAPS
    hwire metal1 $y_vss 0 $W 1.6
    hwire metal1 $y_vdd 0 $W 1.6

    # MIM TERMINALS
    # XCIB: top plates joined on metal4 under the bottom row, out to ibf on the left edge;
    # bottom plate down to the vss rail
    set xs {}
    lassign $inst(XCIB) cell x0 y0
    foreach r $dev(bias_cib,top) {
        lassign $r a b c d
        if {$b > [lindex $dev(bias_cib,m3) 1] + 5} continue
        set x [expr {$x0 + ($a + $c)/2.0}]
        vwire metal4 $x 0.25 [expr {$y0 + $b + 0.5}] 1.0
        lappend xs $x
    }
    hwire metal4 0.45 0.8 [tcl::mathfunc::max {*}$xs] 0.4
    bias_island 0.8 0.45
    bias_link ibf 0.8 1.25 0
    foreach name {XCIB XCDD} {
        lassign $m3($name) a b c d
        rect metal3 [expr {max($a, $xl) + 0.5}] 0.3 [expr {min($c, $xr) - 0.5}] [expr {$b + 0.1}]
        for {set x [expr {max($a, $xl) + 0.9}]} {$x < min($c, $xr) - 0.8} {set x [expr {$x + 4.0}]} {
            via2 $x 0.6
            via1 $x 0.6
        }
    }

    # XCCB: top plates out to cb in the gap beside XCIB; its strip of bottom-plate contacts is
    # vdd, so metal4 joins it to XCDD's top plates
    set x_cb [expr {[lindex $m3(XCIB) 2] + 0.65}]
    lassign $inst(XCCB) cell x0 y0
    set rows [lsort -real -index 1 $dev(bias_ccb,top)]
    lassign [lindex $rows 1] a b c d
    set y_cb [expr {$y0 + ($b + $d)/2.0}]
    hwire metal4 $y_cb $x_cb [expr {$x0 + $a + 0.5}] 0.6
    bias_island $x_cb $y_cb
    bias_link cb $x_cb [expr {$y_cb + 0.8}] 0
    lassign $dev(bias_ccb,strip) a b c d
    lassign $inst(XCDD) cell x1 y1
    set top [lindex [lsort -real -index 1 $dev(bias_cdd,top)] 0]
    rect metal4 [expr {$x0 + $a - 0.08}] [expr {$y0 + $b}] [expr {$x1 + [lindex $top 0] + 0.5}] [expr {$y0 + $d}]

    # XCPB: top plates joined under its bottom row, out to pbf on the right edge
    lassign $inst(XCPB) cell x0 y0
    lassign [lindex [lsort -real -index 1 $dev(bias_cpb,top)] 0] a b c d
    set x [expr {$x0 + ($a + $c)/2.0}]
    vwire metal4 $x 0.25 [expr {$y0 + $b + 0.5}] 1.0
    hwire metal4 0.45 $x $x_pbf 0.4
    bias_island $x_pbf 0.45
    bias_link pbf $x_pbf 1.25 0

    # XCCB and XCPB bottom plates up over the top edge of the roof to the vdd strap
    foreach name {XCCB XCPB} {
        lassign $m3($name) a b c d
        set x [expr {$a + 10.0}]
        rect metal3 [expr {$x - 0.5}] [expr {$d - 0.1}] [expr {$x + 0.5}] [expr {$T - 0.3}]
        via2 $x [expr {$T - 0.7}]
        vwire metal2 $x [expr {$T - 0.7}] $y_vdd 0.32
        via1 $x $y_vdd
    }

    # FIELD
    foreach net [array names bias_x] {
        set xs [lsort -real $bias_x($net)]
        hwire metal1 $bias_y($net) [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.3
    }

    # PORTS
    set bias_port(vdd) [list metal1 [expr {$W - 1.0}] $y_vdd]
    set bias_port(vss) [list metal1 [expr {$W - 1.0}] $y_vss]
    set bias_port(vctrl) [list metal2 $x_vctrl $T]
    set bias_port(ib) [list metal2 $x_ib $T]
    set bias_port(gp) [list metal2 $x_gp $T]
    set bias_port(gn) [list metal2 $x_gn $T]
    foreach name {vdd vss vctrl ib gp gn} {
        lassign $bias_port($name) layer x y
        if {$layer eq "metal2"} {set y [expr {$y - 0.2}]}
        label_on $name $layer $x $y
    }
    save ring_bias
    return [list $W $T]
}
lassign [draw_bias] bias_w bias_h

# DRC of ring_bias in Magic's full rules, which stops the script on any error
drc on
set style [drc list style]
drc style drc(full)
select top cell
drc check
drc catchup
set bias_errors 0
foreach {why boxes} [drc listall why] {
    set where {}
    foreach b [lrange $boxes 0 3] {lappend where [lmap v $b {um $v}]}
    puts "DRC: ring_bias: $why ([llength $boxes]) at $where"
    incr bias_errors [llength $boxes]
}
drc style $style
drc off
puts "drc_errors ring_bias $bias_errors"
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "area_um2 ring_bias %.1f (%.2f x %.2f um)" [expr {[um [expr {$bx2-$bx1}]]*[um [expr {$by2-$by1}]]}] [um [expr {$bx2-$bx1}]] [um [expr {$by2-$by1}]]]
if {$bias_errors > 0} {exit 1}

# DRAW THE DEVICES
foreach {cell kind w l nf} $devices {
    switch -glob $cell {
        p* - sp - s[1-7] {device $cell $kind $w $l $nf topc 0}
        default {device $cell $kind $w $l $nf botc 0}
    }
}
foreach {cell side} $caps {cap $cell $side}
resistor ru [expr {$pullup_l/2.0}]

# STAGE CELLS
# Side a left, side b right, mirrored about x = 0. From the top: vdd rail and n-well ties, the
# pfet starver, the pfet row, the four signal tracks, the nfet row, the nfet starver, vss rail
# and substrate ties, the switch gate lines. Each side's bank units stand in a column beside
# the rows, each MIM over its switch; beyond them run the switches' vss and gate risers, then
# the units' pull-ups. Every stage has the same outline and tracks (stage_geo), whatever its
# units, so the four abut.
set cw [expr {max([width px],[width nx])}]
set iw [expr {max([width pinv],[width ninv])}]
set a2 [expr {$cw/2.0 + 0.9}]
set a1 [expr {$a2 + $cw/2.0 + 1.8 + $iw/2.0}]
set xo [expr {($a1 + $a2)/2.0}]
set core [expr {$a1 + $iw/2.0 + 0.8}]

# bank column: plates' inner edges at the column's inner edge, top contacts on one line
proc column {units} {
    global dev core
    set result {}
    set xmim ""
    foreach c $units {
        lassign [span $dev(c$c,m3)] x1 y1 x2 y2
        set tc [expr {([lindex $dev(c$c,top) 0]+[lindex $dev(c$c,top) 2])/2.0}]
        if {$xmim eq ""} {
            set xc [expr {$core + 0.6 - $x1}]
            set xmim [expr {$xc + $tc}]
        } else {
            set xc [expr {$xmim - $tc}]
        }
        lappend result $xc [expr {$xc + $x2}]
    }
    list $xmim $result
}
set outer 0
foreach {k units} $stage_units {
    foreach {xc x2} [lindex [column $units] 1] {set outer [expr {max($outer, $x2)}]}
}
set x_vss [expr {$outer + 0.8}]
set x_on1 [expr {$x_vss + 0.8}]
set x_on2 [expr {$x_on1 + 0.8}]
set half [expr {max(max([width sp],[width sn])/2.0 + 1.0, $x_on2 + 0.6)}]

# pull-up columns beyond the n-well's edge, two legs a unit, and the cell's edge
set res_pitch 1.0
set x_res [expr {$half + 1.4}]
set edge [expr {$x_res + 3*$res_pitch + 0.8}]

proc stage_cell {cell units} {
    global dev inst stage_geo
    global a1 a2 xo core x_vss x_on1 x_on2 half x_res res_pitch edge
    load $cell -force
    box values 0 0 0 0
    set west [expr {-$half}]
    set east $half

    # vdd rail with n-well ties, its metal1 over the pull-ups
    set y_vdd -0.3
    tap n $west -0.6 $east 0.0
    hwire metal1 $y_vdd [expr {-$edge}] $edge 0.6

    # pfet starver: vdd strap high, tp strap low, gp bar below
    set y [expr {-0.6 - 1.2 - [top sp]}]
    place xsp sp 0 $y
    lassign [stripe_y xsp] sy1 sy2
    set y_sp_vdd [expr {$sy2 - 0.4}]
    set y_sp_tp [expr {$sy1 + 0.4}]
    foreach x [strap xsp 0 $y_sp_vdd] {vwire metal2 $x $y_sp_vdd $y_vdd 0.32; via1 $x $y_vdd}
    strap xsp 1 $y_sp_tp
    set y_gp [gate_bar xsp bottom]
    hwire metal1 $y_gp [expr {-$edge}] $edge 0.23

    # pfet row: stripes level at the bottom, over the gate row; the cross pair is mirrored on
    # side a so that each side's drains face each other, and each source has its own tp drop
    set ylim [expr {[dev_bottom xsp] - 1.3}]
    set sb 1e9
    foreach c {pinv px} {
        lassign [lindex $dev($c,stripes) 0] a b c2 d
        set sb [expr {min($sb, $ylim - [top $c] + $b)}]
    }
    foreach {name c x flip} [list xpa pinv [expr {-$a1}] 1 xpb pinv $a1 1 \
                                  xpxa px [expr {-$a2}] -1 xpxb px $a2 1] {
        lassign [lindex $dev($c,stripes) 0] a b c2 d
        place $name $c $x [expr {$sb - $b}] $flip
    }
    set y_p_d [expr {$sb + 0.2}]
    strap xpa 1 $y_p_d "" [stripe_x xpxa 1]
    strap xpxa 1 $y_p_d
    strap xpb 1 $y_p_d [stripe_x xpxb 1] ""
    strap xpxb 1 $y_p_d
    foreach name {xpa xpxa xpxb xpb} {
        lassign [stripe_y $name] sy1 sy2
        set ys [expr {$sy2 - ([nstripes $name] > 2 ? 0.35 : 0.2)}]
        set x [lindex [strap $name 0 $ys] 0]
        vwire metal2 $x $ys $y_sp_tp 0.32
    }
    set g_pa [gate_bar xpa bottom]
    set g_pxa [gate_bar xpxa bottom]
    set g_pxb [gate_bar xpxb bottom]
    set g_pb [gate_bar xpb bottom]
    foreach name {xpa xpxa xpxb xpb} {gate_bar $name top}
    set pgate [expr {min($g_pa,$g_pxa) - 0.2}]

    # signal tracks: inputs leave west, outputs east; a wide pitch keeps oa and ob apart
    set pitch 1.2
    set y_xa [expr {$pgate - 0.8}]
    set y_xb [expr {$y_xa - $pitch}]
    set y_oa [expr {$y_xb - $pitch}]
    set y_ob [expr {$y_oa - $pitch}]
    hwire metal2 $y_xa [expr {-$edge}] $a1
    hwire metal2 $y_xb [expr {-$edge}] $a1
    hwire metal2 $y_oa [expr {-$xo}] $edge
    hwire metal2 $y_ob [expr {-$xo}] $edge

    # nfet row, gates on top: stripes level at the top, mirrored as the pfet row
    set ylim [expr {$y_ob - 0.8}]
    set st 1e9
    foreach c {ninv nx} {
        lassign [lindex $dev($c,stripes) 0] a b c2 d
        set st [expr {min($st, $ylim - [top $c] + $d)}]
    }
    foreach {name c x flip} [list xna ninv [expr {-$a1}] 1 xnb ninv $a1 1 \
                                  xnxa nx [expr {-$a2}] -1 xnxb nx $a2 1] {
        lassign [lindex $dev($c,stripes) 0] a b c2 d
        place $name $c $x [expr {$st - $d}] $flip
    }
    set g_na [gate_bar xna top]
    set g_nxa [gate_bar xnxa top]
    set g_nxb [gate_bar xnxb top]
    set g_nb [gate_bar xnb top]
    foreach name {xna xnxa xnxb xnb} {gate_bar $name bottom}
    set y_n_d [expr {$st - 0.2}]
    strap xna 1 $y_n_d "" [stripe_x xnxa 1]
    strap xnxa 1 $y_n_d
    strap xnb 1 $y_n_d [stripe_x xnxb 1] ""
    strap xnxb 1 $y_n_d
    set tn_drops {}
    foreach name {xna xnxa xnxb xnb} {
        lassign [stripe_y $name] sy1 sy2
        set ys [expr {$sy1 + ([nstripes $name] > 2 ? 0.35 : 0.2)}]
        lappend tn_drops [lindex [strap $name 0 $ys] 0] $ys
    }

    # gate links across the tracks, each tied to its own track
    foreach {x gp gn track} [list [expr {-$a1}] $g_pa $g_na $y_xa  $a1 $g_pb $g_nb $y_xb \
                                 [expr {-$a2}] $g_pxa $g_nxa $y_ob  $a2 $g_pxb $g_nxb $y_oa] {
        vwire metal1 $x $gn $gp 0.3
        via1 $x $track
    }

    # n-well: the starver's full width, then only the pfet row, its edge midway to the nfet row
    rect nwell [expr {$west - 0.2}] 0.2 [expr {$east + 0.2}] [expr {$y_gp - 0.3}]
    rect nwell [expr {-$core}] [expr {$y_gp - 0.3}] $core [expr {$y_xb - 0.3}]

    # outputs: drains joined through metal3 and the output track
    foreach {x track} [list [expr {-$xo}] $y_oa $xo $y_ob] {
        via2 $x $y_p_d
        via2 $x $y_n_d
        via2 $x $track
        vwire metal3 $x $y_n_d $y_p_d 0.4
    }

    # nfet starver: tn strap high, vss strap low, gn bar above
    set y [expr {min([dev_bottom xna],[dev_bottom xnxa]) - 1.4 - [top sn]}]
    place xsn sn 0 $y
    lassign [stripe_y xsn] sy1 sy2
    set y_sn_tn [expr {$sy2 - 0.3}]
    set y_sn_vss [expr {$sy1 + 0.3}]
    strap xsn 1 $y_sn_tn [expr {-$a1 - 1.0}] [expr {$a1 + 1.0}]
    set y_gn [gate_bar xsn top]
    gate_bar xsn bottom
    hwire metal1 $y_gn [expr {-$half - 0.3}] [expr {$half + 0.3}] 0.23

    # gn crosses the pull-ups on metal2, over the legs' lower pads
    foreach sign {-1 1} {
        via1 [expr {$sign*($half + 0.3)}] $y_gn
        hwire metal2 $y_gn [expr {$sign*($half + 0.3)}] [expr {$sign*$edge}] 0.23
    }
    foreach {x ys} $tn_drops {vwire metal2 $x $ys $y_sn_tn 0.32}

    # vss rail with substrate ties, across the pull-ups too
    set y_vss [expr {[dev_bottom xsn] - 1.0}]
    tap p [expr {-$edge}] [expr {$y_vss - 0.3}] $edge [expr {$y_vss + 0.3}]
    foreach x [strap xsn 0 $y_sn_vss] {vwire metal2 $x $y_sn_vss $y_vss 0.32; via1 $x $y_vss}

    # switch gate lines under the vss rail, each between its own risers
    set y_on1 [expr {$y_vss - 1.0}]
    set y_on2 [expr {$y_on1 - 0.8}]

    # BANK
    # The larger unit (slot 2) beside the pfet row, below the starver's n-well, the smaller
    # (slot 1) beside the nfet row. Each switch sits under its MIM with the bottom plate dropped
    # onto its drain; its source goes out to the vss riser beside a substrate tie, its gate out
    # to its gate riser, its drain on out to its pull-up. The MIMs of side a are mirrored so
    # that their bottom-plate contacts face outwards.
    lassign [column $units] xmim xcs
    set slots [lrange {2 1} 0 [expr {[llength $units] - 1}]]
    foreach k $slots c $units {xc x2} $xcs {
        set unit($k) $c
        set xc_($k) $xc
        lassign [span $dev(c$c,m3)] cx1($k) cy1($k) cx2($k) cy2($k)
        set tcy($k) [expr {([lindex $dev(c$c,top) 1]+[lindex $dev(c$c,top) 3])/2.0}]
    }
    set ytop(2) [expr {$y_gp - 0.3 - 1.0}]
    set ytop(1) [expr {$y_ob - 1.2}]
    set y_c(2) [expr {$y_gp - 0.8 - $cy2(2)}]
    if {[info exists unit(1)]} {
        set y_c(1) [expr {min($y_c(2) + $cy1(2) - 1.0 - $cy2(1), $y_ob - 0.9 - $cy2(1))}]
    }
    set xon(2) $x_on2
    set xon(1) $x_on1
    set y_on(2) $y_on2
    set y_on(1) $y_on1

    # pull-up legs: slot 2's unit in the inner two columns, slot 1's in the outer two; each
    # pair has its vdd end and its plate end at the top and is joined at the bottom
    lassign $dev(ru,pads) padb padt
    set y_leg [expr {-0.9 - [lindex $padt 3]}]
    set y_padt [expr {$y_leg + ([lindex $padt 1] + [lindex $padt 3])/2.0}]
    set y_padb1 [expr {$y_leg + [lindex $padb 1]}]
    if {$y_padb1 < $y_vss + 0.45} {error "pull-up legs reach the vss rail"}

    set inner {}
    foreach {side sign} {a -1 b 1} {
        foreach k $slots {
            set c $unit($k)
            set name xs$k$side
            set xmid [expr {$sign*($xc_($k) + ($cx1($k) + $cx2($k))/2.0)}]
            place $name s$c $xmid [expr {$ytop($k) - [top s$c]}]
            place c$k$side c$c [expr {$sign*$xc_($k)}] $y_c($k) $sign
            set n [nstripes $name]
            if {$sign*[stripe_x $name 0] > $sign*[stripe_x $name [expr {$n-1}]]} {
                set sp 0
            } else {
                set sp [expr {($n-1) % 2}]
            }
            lassign [stripe_y $name] sy1 sy2
            set ys [expr {($sy1+$sy2)/2.0 - 0.3}]
            set yd [expr {($sy1+$sy2)/2.0 + 0.3}]

            # drain up to the bottom plate, whose via keeps clear of the MIM above
            set xds [strap $name [expr {1 - $sp}] $yd]
            set xd [lindex $xds [expr {$sign < 0 ? "end" : 0}]]
            set yv [expr {$y_c($k) + $cy2($k) + 0.1}]
            vwire metal2 $xd $yd $yv 0.32
            via2 $xd $yv
            lappend inner u$c$side metal2 $xd $yd

            # source out to the vss riser, with a substrate tie on the way
            if {$sign < 0} {
                set xss [strap $name $sp $ys [expr {-$x_vss}] ""]
            } else {
                set xss [strap $name $sp $ys "" $x_vss]
            }
            set xs [lindex $xss [expr {$sign < 0 ? 0 : "end"}]]
            set xtap [expr {$xs + $sign*1.0}]
            tap p [expr {$xtap - 0.3}] [expr {$ys - 0.3}] [expr {$xtap + 0.3}] [expr {$ys + 0.3}]
            via1 $xtap $ys
            via2 [expr {$sign*$x_vss}] $ys

            # gate out to its riser, down to its gate line
            gate_bar $name top
            set g [expr {[gate_bar $name bottom] - 0.3}]
            vwire metal1 $xmid $g [expr {$g + 0.3}] 0.32
            via1 $xmid $g
            hwire metal2 $g $xmid [expr {$sign*$xon($k)}] 0.32
            via2 [expr {$sign*$xon($k)}] $g
            vwire metal3 [expr {$sign*$xon($k)}] $y_on($k) $g 0.4
            via2 [expr {$sign*$xon($k)}] $y_on($k)

            # drain on out to the plate end of its pull-up, up on metal3 to the leg's top pad
            set j [expr {$k == 2 ? 0 : 2}]
            set xu [expr {$sign*($x_res + $j*$res_pitch)}]
            set xv [expr {$sign*($x_res + ($j+1)*$res_pitch)}]
            set xout [lindex $xds [expr {$sign < 0 ? 0 : "end"}]]
            hwire metal2 $yd $xout $xu 0.32
            via2 $xu $yd
            vwire metal3 $xu $yd [expr {$y_padt - 0.6}] 0.4
            via2 $xu [expr {$y_padt - 0.6}]
            vwire metal2 $xu [expr {$y_padt - 0.6}] $y_padt 0.32
            via1 $xu $y_padt
            place ru$k$side ru $xu $y_leg
            place rv$k$side ru $xv $y_leg
            vwire metal1 $xv $y_padt $y_vdd 0.25
            rect metal1 [expr {min($xu,$xv) - 0.125}] $y_padb1 [expr {max($xu,$xv) + 0.125}] [expr {$y_padb1 + 0.3}]
        }
        vwire metal3 [expr {$sign*$x_vss}] $y_vss $ytop(2) 0.4
        via2 [expr {$sign*$x_vss}] $y_vss
        via1 [expr {$sign*$x_vss}] $y_vss

        # top plates: metal4 from the output's metal3 straight into the larger unit's top
        # contact, then down to the smaller one's
        set xt [expr {$sign*$xo}]
        set t2 [expr {$y_c(2) + $tcy(2)}]
        vwire metal3 $xt [expr {min($t2,$y_n_d)}] [expr {max($t2,$y_p_d)}] 0.4
        via3 $xt $t2
        set xm [expr {$sign*$xmim}]
        hwire metal4 $t2 $xt $xm 0.6
        if {[info exists unit(1)]} {
            vwire metal4 $xm [expr {$y_c(1) + $tcy(1)}] $t2 0.6
        }
    }
    foreach k $slots {hwire metal2 $y_on($k) [expr {-$xon($k)}] $xon($k)}

    # PORTS
    label_on vdd metal1 0 $y_vdd
    label_on vss metal1 0 $y_vss
    label_on gp metal1 [expr {-$edge + 0.2}] $y_gp
    label_on gn metal2 [expr {-$edge + 0.2}] $y_gn
    label_on xa metal2 [expr {-$edge + 0.2}] $y_xa
    label_on xb metal2 [expr {-$edge + 0.2}] $y_xb
    label_on oa metal2 [expr {$edge - 0.2}] $y_oa
    label_on ob metal2 [expr {$edge - 0.2}] $y_ob
    foreach k $slots {label_on on$k metal2 [expr {-$xon($k) + 0.3}] $y_on($k)}
    foreach {name layer x y} [concat $inner [list tp metal2 0 $y_sp_tp tn metal2 0 $y_sn_tn]] {
        label_on $name $layer $x $y 0
    }
    save $cell

    foreach v {y_vdd y_vss y_gp y_gn y_xa y_xb y_oa y_ob y_on1 y_on2} {set stage_geo($v) [set $v]}
    set stage_geo(bottom) [expr {$y_on2 - 0.3}]
}

foreach {k units} $stage_units {stage_cell ring_stage$k $units}

# LOGIC STRIPS
# A row of pfets over a channel of metal3 tracks over a row of nfets, every device in a column
# of its own, the nfets half a slot to the right of the pfets. Each terminal drops on metal2 to
# its net's track; vdd and vss terminals run straight on metal1 to the rails. A device is
# {slot cell drain gate source}, its source on the left stripe. Track 0 is at y = 0, and nets
# on one track must not meet. strip_net(CELL,NET) = {y x1 x2} comes back for every track, and
# strip_rail(CELL,vdd|vss) for the rails.
set slot_pitch 2.8
set track_pitch 0.8

proc strip {cell pdevs ndevs tracks west east} {
    global dev inst slot_pitch track_pitch strip_net strip_rail
    load $cell -force
    box values 0 0 0 0
    set ntracks [expr {[lindex [lsort -integer [dict values $tracks]] end] + 1}]
    set y_low [expr {-($ntracks - 1)*$track_pitch}]
    set xs {}
    set p_top -1e9
    set p_low 1e9
    set n_low 1e9
    set drops {}
    set rails {}

    # devices, gate pads toward the channel
    foreach row {p n} devs [list $pdevs $ndevs] {
        foreach d $devs {
            lassign $d slot c drain gate source
            set name x$row$slot
            set x [expr {$slot*$slot_pitch + ($row eq "n" ? $slot_pitch/2.0 : 0)}]
            if {$row eq "p"} {
                set y [expr {0.8 - [bottom $c]}]
                set p_top [expr {max($p_top, $y + [top $c])}]
                set p_low [expr {min($p_low, $y + [bottom $c])}]
            } else {
                set y [expr {$y_low - 0.8 - [top $c]}]
                set n_low [expr {min($n_low, $y + [bottom $c])}]
            }
            place $name $c $x $y
            lappend xs [expr {$x - 1.0}] [expr {$x + 0.6}]
            lassign [stripe_y $name] sy1 sy2
            foreach net [list $source $drain] k {0 1} {
                set xk [stripe_x $name $k]
                if {$net eq "vdd" || $net eq "vss"} {
                    lappend rails $net $xk [expr {$net eq "vdd" ? $sy2 : $sy1}]
                } else {
                    set ym [expr {($sy1 + $sy2)/2.0}]
                    via1_narrow $xk $ym
                    lappend drops $net $xk $ym
                }
            }
            lassign [lindex $dev($c,pads) 0] a b c2 d2
            set xg [expr {$x - 0.75}]
            set yg [expr {$y + ($b + $d2)/2.0}]
            rect metal1 [expr {$xg - 0.13}] [expr {$y + $b - 0.03}] [expr {$x + $a}] [expr {$y + $d2 + 0.03}]
            via1_narrow $xg $yg
            lappend drops $gate $xg $yg
        }
    }
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], 0) - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]

    # rails: n-well ties over the pfets, substrate ties under the nfets
    set y_vdd [expr {$p_top + 0.8}]
    set y_vss [expr {$n_low - 0.8}]
    tap n $x1 [expr {$y_vdd - 0.3}] $x2 [expr {$y_vdd + 0.3}]
    tap p $x1 [expr {$y_vss - 0.3}] $x2 [expr {$y_vss + 0.3}]
    rect nwell [expr {$x1 - 0.3}] [expr {$p_low - 0.3}] [expr {$x2 + 0.3}] [expr {$y_vdd + 0.5}]
    foreach {net x y} $rails {
        vwire metal1 $x $y [expr {$net eq "vdd" ? $y_vdd : $y_vss}] 0.23
    }
    set strip_rail($cell,vdd) $y_vdd
    set strip_rail($cell,vss) $y_vss

    # drops and tracks
    set span [dict create]
    foreach {net x y} $drops {
        set yt [expr {-[dict get $tracks $net]*$track_pitch}]
        vwire metal2 $x $y $yt 0.2
        via2_narrow $x $yt
        dict lappend span $net $x
    }
    dict for {net xl} $span {
        set a [expr {[tcl::mathfunc::min {*}$xl] - 0.2}]
        set b [expr {[tcl::mathfunc::max {*}$xl] + 0.2}]
        if {$net in $west} {set a $x1}
        if {$net in $east} {set b $x2}
        set yt [expr {-[dict get $tracks $net]*$track_pitch}]
        hwire metal3 $yt $a $b 0.34
        label_on $net metal3 [expr {($a + $b)/2.0}] $yt 0
        set strip_net($cell,$net) [list $yt $a $b]
    }
    save $cell
}

# DECODE AND OUTPUT STAGE
# Decode in two strips, one beside each row of stages, whose on lines leave west on tracks
# level with that row's gate line channel: on7, on1, on6, on2 for stages 1 and 2, and on5,
# on3, on4 for stages 3 and 4. b0 to b2 leave both strips east.
strip ring_decode12 {
    {0 pdec d7a b0 vdd} {1 pdec d7b b1 d7a} {2 pdec on7 b2 d7b}
    {3 pdec on1 b0 vdd} {4 pdec on1 b1 vdd} {5 pdec on1 b2 vdd}
    {6 pdec d6a b1 vdd} {7 pdec on6 b2 d6a}
    {8 pdec on2 b1 vdd} {9 pdec on2 b2 vdd}
} {
    {0 ndec on7 b0 vss} {1 ndec on7 b1 vss} {2 ndec on7 b2 vss}
    {3 ndec d1a b0 on1} {4 ndec d1b b1 d1a} {5 ndec vss b2 d1b}
    {6 ndec on6 b1 vss} {7 ndec on6 b2 vss}
    {8 ndec d2a b1 on2} {9 ndec vss b2 d2a}
} {on7 0 on1 1 on6 2 on2 3 d7a 4 d7b 5 d1a 4 d1b 5 d6a 4 d2a 5 b0 6 b1 7 b2 8} \
  {on7 on1 on6 on2} {b0 b1 b2}

strip ring_decode34 {
    {0 pdec on3 b2 vdd} {1 pdec on3 b1 d3a} {2 pdec d3a b0 vdd}
    {3 pdec d5a b2 vdd} {4 pdec on5 b1 d5a} {5 pdec on5 b0 d5a}
    {6 pdec on4 b2 vdd}
} {
    {0 ndec on3 b2 d3b} {1 ndec d3b b1 vss} {2 ndec d3b b0 vss}
    {3 ndec on5 b2 vss} {4 ndec on5 b1 d5b} {5 ndec d5b b0 vss}
    {6 ndec on4 b2 vss}
} {on5 0 on3 1 on4 2 d3a 3 d5a 3 d3b 4 d5b 4 b0 5 b1 6 b2 7} \
  {on5 on3 on4} {b0 b1 b2}

# output stage: ck leaves west, the inputs east, ra4's track under rb4's
strip ring_out {
    {0 pdrive ck za vdd} {1 pbuf za ya vdd} {2 pbuf zb yb vdd}
    {3 pcross ya yb vdd} {4 pcross yb ya vdd} {5 pin ya ra4 vdd} {6 pin yb rb4 vdd}
} {
    {0 ndrive ck za vss} {1 nbuf za ya vss} {2 nbuf zb yb vss}
    {3 ncross ya yb vss} {4 ncross yb ya vss} {5 nin ya ra4 vss} {6 nin yb rb4 vss}
} {ck 0 za 1 zb 1 ya 2 yb 3 rb4 4 ra4 5} {ck} {ra4 rb4}

# TOP CELL
# Stages 1 and 2 on top, 4 and 3 below them mirrored, so the links from 1 to 2 and from 3 to 4
# cross the gap between the columns, and the links from 2 to 3 and from 4 back to 1 run down the
# block's east and west sides. Beyond the side links stand the vdd and vss straps (metal4),
# then the decode strips on the east and the output stage on the west. Each row's gate line
# channel runs under it from the stages' risers to its decode strip. The bias cell sits below,
# with gp and gn rising through the middle gap and vdd and vss buses (metal5) out to the straps.
load ring_bias
select top cell
set bias_box [lmap v [box values] {um $v}]
load ring -force
box values 0 0 0 0
proc put {cell x y {flip 1}} {
    global placed
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flip < 0} {getcell $cell h child 0 0} else {getcell $cell child 0 0}
    set placed($cell) [list $x $y]
}
foreach v {y_vdd y_vss y_gp y_gn y_xa y_xb y_oa y_ob y_on1 y_on2 bottom} {set $v $stage_geo($v)}

set gap 5.0
set xl 0.0
set xr [expr {2*$edge + $gap}]
set y1 0.0
set ch1 [expr {$y1 + $bottom - 0.8}]
set y2 [expr {$ch1 - 3*$track_pitch - 1.0}]
set ch2 [expr {$y2 + $bottom - 0.8}]
put ring_stage1 $xl $y1
put ring_stage2 $xr $y1
put ring_stage4 $xl $y2 -1
put ring_stage3 $xr $y2 -1

# middle gap: rails and bias lines carried across, each row's link pair jogging up two tracks
set gw $edge
set ge [expr {$xr - $edge}]
set xj1 [expr {$gw + 0.8}]
set xj2 [expr {$gw + 1.6}]
set x_gp [expr {$gw + 2.8}]
set x_gn [expr {$gw + 3.9}]
foreach y0 [list $y1 $y2] {
    hwire metal1 [expr {$y0 + $y_vdd}] $gw $ge 0.6
    hwire metal1 [expr {$y0 + $y_vss}] $gw $ge 0.6
    hwire metal1 [expr {$y0 + $y_gp}] $gw $ge 0.23
    hwire metal2 [expr {$y0 + $y_gn}] $gw $ge 0.23
    foreach {x out in} [list $xj1 $y_oa $y_xa $xj2 $y_ob $y_xb] {
        if {$y0 == $y1} {
            hwire metal2 [expr {$y0 + $out}] $gw $x
            hwire metal2 [expr {$y0 + $in}] $x $ge
        } else {
            hwire metal2 [expr {$y0 + $out}] $x $ge
            hwire metal2 [expr {$y0 + $in}] $gw $x
        }
        via2 $x [expr {$y0 + $out}]
        via2 $x [expr {$y0 + $in}]
        vwire metal3 $x [expr {$y0 + $out}] [expr {$y0 + $in}] 0.4
    }
    stack $x_gp [expr {$y0 + $y_gp}] 1 4
    stack $x_gn [expr {$y0 + $y_gn}] 2 4
}

# side links: 4 back to 1 crossed on the west (ra4 inner, rb4 outer, both also down to the
# output stage's inputs), 2 to 3 on the east
set xa4 [expr {-$edge - 1.0}]
set xb4 [expr {-$edge - 2.6}]
set xa2 [expr {$xr + $edge + 1.0}]
set xb2 [expr {$xr + $edge + 2.6}]
set y_rb4 [expr {$y2 + $y_ob - 0.8}]
set y_ra4 [expr {$y_rb4 - $track_pitch}]
foreach {x ylow out in} [list $xa4 $y_ra4 $y_oa $y_xb $xb4 $y_rb4 $y_ob $y_xa] {
    hwire metal2 [expr {$y2 + $out}] $x [expr {-$edge}]
    via2 $x [expr {$y2 + $out}]
    vwire metal3 $x [expr {$ylow - 0.17}] [expr {$y1 + $in}] 0.4
    via2 $x [expr {$y1 + $in}]
    hwire metal2 [expr {$y1 + $in}] $x [expr {-$edge}]
}
foreach {x out in} [list $xa2 $y_oa $y_xa $xb2 $y_ob $y_xb] {
    hwire metal2 [expr {$y1 + $out}] [expr {$xr + $edge}] $x
    via2 $x [expr {$y1 + $out}]
    vwire metal3 $x [expr {$y2 + $in}] [expr {$y1 + $out}] 0.4
    via2 $x [expr {$y2 + $in}]
    hwire metal2 [expr {$y2 + $in}] [expr {$xr + $edge}] $x
}

# straps: vdd inside on the west and vss inside on the east, so that the strips' rails reach
# their straps clear of the rows' rails
set xwv [expr {-$edge - 4.2}]
set xws [expr {-$edge - 6.2}]
set xes [expr {$xr + $edge + 4.2}]
set xev [expr {$xr + $edge + 6.2}]
foreach y0 [list $y1 $y2] {
    hwire metal1 [expr {$y0 + $y_vdd}] $xwv [expr {-$edge}] 0.6
    hwire metal1 [expr {$y0 + $y_vss}] $xws [expr {-$edge}] 0.6
    hwire metal1 [expr {$y0 + $y_vss}] [expr {$xr + $edge}] $xes 0.6
    hwire metal1 [expr {$y0 + $y_vdd}] [expr {$xr + $edge}] $xev 0.6
    foreach {x y} [list $xwv $y_vdd $xws $y_vss $xes $y_vss $xev $y_vdd] {
        stack $x [expr {$y0 + $y}] 1 4
    }
}

# gate line channels: each stage's east riser of a slot down to its row's track, east under
# the row to the decode strip's track
set strip_x [expr {$xev + 2.0}]
foreach {y0 ch cell nets} [list $y1 $ch1 ring_decode12 {1 2 on7 1 1 on1 2 2 on6 2 1 on2} \
                                $y2 $ch2 ring_decode34 {3 2 on5 3 1 on3 4 2 on4}] {
    put $cell [expr {$strip_x - [lindex $strip_net($cell,[lindex $nets 2]) 1]}] $ch
    foreach {stage k net} $nets {
        set xk [expr {($stage == 1 || $stage == 4 ? $xl : $xr) + [set x_on$k]}]
        set yt [expr {$ch + [lindex $strip_net($cell,$net) 0]}]
        vwire metal3 $xk [expr {$y0 + [set y_on$k]}] $yt 0.4
        via2 $xk $yt
        hwire metal2 $yt $xk $strip_x
        via2 $strip_x $yt
    }
    foreach {net x} [list vdd $xev vss $xes] {
        set y [expr {$ch + $strip_rail($cell,$net)}]
        hwire metal1 $y $x $strip_x 0.6
        stack $x $y 1 4
    }
}

# b0 to b2: the two strips' tracks joined east of them on metal2
set x_join -1e9
foreach cell {ring_decode12 ring_decode34} {
    set x_join [expr {max($x_join, [lindex $placed($cell) 0] + [lindex $strip_net($cell,b0) 2])}]
}
foreach net {b0 b1 b2} {
    set x_join [expr {$x_join + 0.8}]
    set ys {}
    foreach cell {ring_decode12 ring_decode34} {
        lassign $placed($cell) dx dy
        lassign $strip_net($cell,$net) y a b
        hwire metal3 [expr {$dy + $y}] [expr {$dx + $b}] $x_join 0.34
        via2 $x_join [expr {$dy + $y}]
        lappend ys [expr {$dy + $y}]
    }
    vwire metal2 $x_join {*}$ys 0.3
    label_on $net metal2 $x_join [lindex $ys 0]
}

# output stage: its ra4 and rb4 tracks level with the links' lower ends, ck out west
set x_out [expr {$xws - 2.0}]
put ring_out [expr {$x_out - [lindex $strip_net(ring_out,rb4) 2]}] [expr {$y_rb4 - [lindex $strip_net(ring_out,rb4) 0]}]
lassign $placed(ring_out) dx dy
foreach {net x} [list ra4 $xa4 rb4 $xb4] {
    hwire metal3 [expr {$dy + [lindex $strip_net(ring_out,$net) 0]}] $x_out [expr {$x + 0.2}] 0.34
}
foreach {net x} [list vdd $xwv vss $xws] {
    set y [expr {$dy + $strip_rail(ring_out,$net)}]
    hwire metal1 $y $x $x_out 0.6
    stack $x $y 1 4
}
lassign $strip_net(ring_out,ck) y a b
hwire metal3 [expr {$dy + $y}] [expr {$dx + $a - 1.0}] [expr {$dx + $a}] 0.34
label_on ck metal3 [expr {$dx + $a - 0.5}] [expr {$dy + $y}]

# bias cell centred under the rest, its top edge 11 um below it
select top cell
lassign [lmap v [box values] {um $v}] rx1 ry1 rx2 ry2
lassign $bias_box bx1 by1 bx2 by2
set y_bt [expr {$ry1 - 11.0}]
put ring_bias [expr {($rx1 + $rx2 - $bx1 - $bx2)/2.0}] [expr {$y_bt - [lindex $bias_port(gp) 2]}]
lassign $placed(ring_bias) bx by
foreach net {gp gn vdd vss vctrl ib} {
    lassign $bias_port($net) layer px py
    set bp($net) [list [expr {$bx + $px}] [expr {$by + $py}] [string index $layer end]]
}

# from the bias cell up: gp and gn on metal3 to the middle gap's risers (metal4); vdd and vss
# straps out past the bias cell's east edge, up on metal2 and onto metal5 buses out to the
# straps; vctrl and ib end in labelled stubs
set y_gph [expr {$y_bt + 2.0}]
set y_gnh [expr {$y_bt + 3.0}]
set y_vddb [expr {$y_bt + 5.0}]
set y_vssb [expr {$y_bt + 8.4}]
foreach {net yh xr_} [list gp $y_gph $x_gp gn $y_gnh $x_gn] {
    lassign $bp($net) px py k
    vwire [metal $k] $px $py $yh 0.3
    stack $px $yh $k 3
    hwire metal3 $yh [expr {min($px,$xr_) - 0.25}] [expr {max($px,$xr_) + 0.25}] 0.5
    via3 $xr_ $yh
    vwire metal4 $xr_ $yh [expr {$y1 + [set y_$net]}] 0.6
}
foreach {net yb x1 x2 dx} [list vdd $y_vddb $xwv $xev 2.5 vss $y_vssb $xws $xes 1.0] {
    lassign $bp($net) px py k
    set xs [expr {$bx + [lindex $bias_box 2] + $dx}]
    hwire metal1 $py $px $xs 0.6
    via1 $xs $py
    vwire metal2 $xs $py $yb 0.32
    stack $xs $yb 2 5
    hwire metal5 $yb [expr {min($x1,$xs) - 0.8}] [expr {max($x2,$xs) + 0.8}] 1.6
    foreach x [list $x1 $x2] {
        vwire metal4 $x $yb [expr {$y1 + $y_vdd}] 1.2
        stack $x $yb 4 5
    }
    label_on $net metal5 [expr {($x1 + $x2)/2.0}] $yb
}
foreach net {vctrl ib} {
    lassign $bp($net) px py k
    vwire [metal $k] $px $py [expr {$py + 1.0}] 0.3
    label_on $net [metal $k] $px [expr {$py + 0.5}]
}
save ring
gds write ring.gds

# LINKS
# metal added between the stages on each link, beyond the cells' own tracks
puts [format "links_um 1-2 %.1f 3-4 %.1f 2-3 %.1f/%.1f 4-1 %.1f/%.1f" \
    [expr {$gap + $y_xa - $y_oa}] [expr {$gap + $y_xa - $y_oa}] \
    [expr {2*($xa2 - $xr - $edge) + $y1 + $y_oa - $y2 - $y_xa}] \
    [expr {2*($xb2 - $xr - $edge) + $y1 + $y_ob - $y2 - $y_xb}] \
    [expr {2*(-$edge - $xa4) + $y1 + $y_xb - $y2 - $y_oa}] \
    [expr {2*(-$edge - $xb4) + $y1 + $y_xa - $y2 - $y_ob}]]

# DRC
# in Magic's full rules, on a flattened copy so that errors inside the subcells count too
flatten ring_flat
load ring_flat
drc on
drc style drc(full)
select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    set where {}
    foreach b [lrange $boxes 0 3] {lappend where [lmap v $b {um $v}]}
    puts "DRC: $why ([llength $boxes]) at $where"
    incr errors [llength $boxes]
}
puts "drc_errors $errors"
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "area_um2 %.1f (%.2f x %.2f um)" [expr {[um [expr {$bx2-$bx1}]]*[um [expr {$by2-$by1}]]}] [um [expr {$bx2-$bx1}]] [um [expr {$by2-$by1}]]]
file delete ring_flat.mag
if {$errors > 0} {exit 1}
quit -noprompt
