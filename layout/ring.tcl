# SETUP
# Everything goes under build/layout, cleared of the last run's cells first: Magic's load would
# reopen them, and the generators would draw over the old shapes.
snap internal
drc off
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain *.mag *.ext ring_stage.spice ring_stage.gds] {file delete $f}

# SIZES
# name  kind                          w (total)  l     nf
set devices {
    sp    sky130_fd_pr__pfet_01v8_lvt  286   0.35  44
    sn    sky130_fd_pr__nfet_01v8      119   1.5   14
    pinv  sky130_fd_pr__pfet_01v8      8     0.15  2
    ninv  sky130_fd_pr__nfet_01v8      4     0.15  2
    px    sky130_fd_pr__pfet_01v8_lvt  4     0.35  1
    nx    sky130_fd_pr__nfet_01v8      1     0.15  1
    s1    sky130_fd_pr__nfet_01v8      3     0.15  2
    s2    sky130_fd_pr__nfet_01v8      7.32  0.15  2
}
set caps {c1 4.56 c2 7.1}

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

# BIAS CELL
# ring_bias holds the V-to-I, the starving mirrors, the bias filters and the local decoupling.
# From the bottom: the nfet row in its substrate ring, the routing field (metal1 across, metal2 up
# and down) with XRV, then the pfet row in its n-well under the vdd and vss straps of the top
# edge. The filter resistors stand in a column on the left, and the MIMs roof the whole cell,
# since nothing under them switches.

# XMPB and XMPS share bias_mpb, and XMIB and XMNC share bias_mib. XMND is drawn as the stage's sn.
# name         kind                          w (total)  l     nf  gate contacts
set bias_devices {
    bias_mirror  sky130_fd_pr__pfet_01v8_lvt  556.8     0.5   64  bottom
    bias_dummy   sky130_fd_pr__pfet_01v8_lvt  8.7       0.5   1   bottom
    bias_mpc     sky130_fd_pr__pfet_01v8_lvt  191       0.35  22  bottom
    bias_mpb     sky130_fd_pr__pfet_01v8_lvt  16        1     2   bottom
    bias_mcb1    sky130_fd_pr__pfet_01v8_lvt  10        0.5   2   bottom
    bias_mcb2    sky130_fd_pr__pfet_01v8_lvt  5         0.35  1   bottom
    bias_msh     sky130_fd_pr__pfet_01v8_lvt  40        0.5   5   top
    bias_mnd     sky130_fd_pr__nfet_01v8      119       1.5   14  top
    bias_mf1     sky130_fd_pr__nfet_01v8      40        1     5   top
    bias_mfx     sky130_fd_pr__nfet_01v8      29        8     4   top
    bias_mnb     sky130_fd_pr__nfet_01v8      8         8     2   top
    bias_mib     sky130_fd_pr__nfet_01v8      4         8     1   top
}

# XMPD and XMPM share one row of 64 fingers of 8.7 um (20 and 44 of them, 174 and 382.8 um).
# Each letter is the pair of fingers around one drain, d for XMPD and m for XMPM: a common
# centroid, XMPD at both ends beside the dummies.
set bias_pattern dmmdmmdmmdmmdmmmmmmdmmdmmdmmdmmd

# MIMs as columns of three equal pieces (XCIB three such columns), one row height for all
# name      w      l      nx  ny
set bias_caps {
    bias_cib  23.33  23.33  3   3
    bias_ccb  22.86  23.33  1   3
    bias_cdd  12.86  23.33  1   3
    bias_cpb  22.86  23.33  1   3
}

# metal1 tracks of the routing field, heights in um
array set bias_y {
    s1 13.2  ibf 14.4  cbd 15.6  pb 16.8  gp 18.0  gn 19.2  p1 20.4  ib 21.6  cb 22.8  pbf 24.0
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
    bias_res bias_rv sky130_fd_pr__res_high_po_2p85 34.6
    array unset bias_x

    load ring_bias -force
    box values 0 0 0 0

    # ROOF
    # XCIB on the left, then XCCB, XCDD and XCPB. The generator's metal4 reaches 0.6 um past the
    # bottom plates, so the roof starts 1.6 um up, over the top-plate joins at 0.45 um.
    set y_roof 1.6
    set x 2.6
    foreach {name cell gap} {XCIB bias_cib 2.1 XCCB bias_ccb 1.2 XCDD bias_cdd 1.2 XCPB bias_cpb 0} {
        lassign $dev($cell,m3) mx1 my1 mx2 my2
        bias_place $name $cell [expr {$x - $mx1}] [expr {$y_roof - $my1}]
        set m3($name) [list $x $y_roof [expr {$x + $mx2 - $mx1}] [expr {$y_roof + $my2 - $my1}]]
        set x [expr {$x + $mx2 - $mx1 + $gap}]
    }
    set x_pbf [expr {$x + 0.75}]
    set W [expr {$x_pbf + 0.6}]
    set T [expr {[lindex $m3(XCIB) 3] + 1.1}]
    set y_vss [expr {$T - 0.8}]
    set y_vdd [expr {$T - 3.0}]

    # NFET ROW
    # tops level, gates on top; sources down to the ring, XMIB and XMND drains up to their gates
    set y_ntop [expr {1.5 + [lindex $dev(bias_mnd,diff) 3] - [lindex $dev(bias_mnd,diff) 1]}]
    bias_row 19.6 $y_ntop top XMIB bias_mib 0.6 XMNC bias_mib 0.6 XMNB bias_mnb 0.6 \
        XMFX bias_mfx 1.2 XMF1 bias_mf1 1.2 XMND bias_mnd 0
    foreach name {XMIB XMNC XMNB XMFX XMF1 XMND} {set g($name) [gate_bar $name top]}
    hwire metal1 $g(XMNC) [bias_core XMNC left] [bias_core XMFX right] 0.23
    foreach name {XMIB XMNC XMNB XMFX XMND} {
        for {set k 0} {$k < [nstripes $name]} {incr k 2} {bias_extend $name $k 0.6}
    }
    bias_extend XMIB 1 $g(XMIB)
    for {set k 1} {$k < [nstripes XMND]} {incr k 2} {bias_extend XMND $k $g(XMND)}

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
    strap XMF1 1 [expr {$sy2 - 0.4}]
    bias_link s1 [stripe_x XMF1 0] [expr {$sy1 + 0.4}] 0
    bias_link gp [stripe_x XMF1 5] [expr {$sy2 - 0.4}] 0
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
    set x_gp [stripe_x MIRROR 63]
    via1 $x_gp [expr {$sy2 - 0.4}]
    vwire metal2 $x_gp [expr {$sy2 - 0.4}] $T 0.32
    bias_link gp [bias_gate_x MIRROR 31] $g(MIRROR)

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

    # STRAPS
    hwire metal1 $y_vss 0 $W 1.6
    hwire metal1 $y_vdd 0 $W 1.6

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

    # XRV beside the ring: s1 at the bottom on its track, vss at the top over to the riser
    set x_riser [expr {$xr - 0.3}]
    set x_rv [expr {$xr + 2.4}]
    lassign $dev(bias_rv,pads) pad1 pad2
    set yc [expr {$bias_y(s1) - ([lindex $pad1 1] + [lindex $pad1 3])/2.0}]
    bias_place XRV bias_rv $x_rv $yc
    lappend bias_x(s1) $x_rv
    set yt [expr {$yc + ([lindex $pad2 1] + [lindex $pad2 3])/2.0}]
    via1 $x_rv $yt
    hwire metal2 $yt $x_riser $x_rv 0.32
    via1 $x_riser 0.6
    vwire metal2 $x_riser 0.6 $y_vss 0.32
    via1 $x_riser $y_vss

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
        p* - sp - s1 - s2 {device $cell $kind $w $l $nf topc 0}
        default {device $cell $kind $w $l $nf botc 0}
    }
}
foreach {cell side} $caps {cap $cell $side}

# STAGE FLOORPLAN
# Side a left, side b right, mirrored about x = 0. From the top: vdd rail and n-well ties, the
# pfet starver, the pfet row, the four signal tracks, the nfet row, the nfet starver, vss rail
# and substrate ties, the switch gate lines. Each side's two bank units stand in a column beside
# the rows, each MIM over its switch; beyond them run the switches' vss and gate risers.
load ring_stage -force
box values 0 0 0 0

set cw [expr {max([width px],[width nx])}]
set iw [expr {max([width pinv],[width ninv])}]
set a2 [expr {$cw/2.0 + 0.9}]
set a1 [expr {$a2 + $cw/2.0 + 1.8 + $iw/2.0}]
set xo [expr {($a1 + $a2)/2.0}]
set core [expr {$a1 + $iw/2.0 + 0.8}]

# bank column: plates' inner edges at the column's inner edge, top contacts on one line
lassign [span $dev(c1,m3)] c1x1 c1y1 c1x2 c1y2
lassign [span $dev(c2,m3)] c2x1 c2y1 c2x2 c2y2
set tc1 [expr {([lindex $dev(c1,top) 0]+[lindex $dev(c1,top) 2])/2.0}]
set tc2 [expr {([lindex $dev(c2,top) 0]+[lindex $dev(c2,top) 2])/2.0}]
set xc2 [expr {$core + 0.6 - $c2x1}]
set xmim [expr {$xc2 + $tc2}]
set xc1 [expr {$xmim - $tc1}]
set outer [expr {max($xc2 + $c2x2, $xc1 + $c1x2)}]
set x_vss [expr {$outer + 0.8}]
set x_on1 [expr {$x_vss + 0.8}]
set x_on2 [expr {$x_on1 + 0.8}]
set half [expr {max(max([width sp],[width sn])/2.0 + 1.0, $x_on2 + 0.6)}]
set west [expr {-$half}]
set east $half

# vdd rail with n-well ties
set y_vdd -0.3
tap n $west -0.6 $east 0.0

# pfet starver: vdd strap high, tp strap low, gp bar below
set y [expr {-0.6 - 1.2 - [top sp]}]
place xsp sp 0 $y
lassign [stripe_y xsp] sy1 sy2
set y_sp_vdd [expr {$sy2 - 0.4}]
set y_sp_tp [expr {$sy1 + 0.4}]
foreach x [strap xsp 0 $y_sp_vdd] {vwire metal2 $x $y_sp_vdd $y_vdd 0.32; via1 $x $y_vdd}
strap xsp 1 $y_sp_tp
set y_gp [gate_bar xsp bottom]
hwire metal1 $y_gp $west $east 0.23

# pfet row: stripes level at the bottom, over the gate row; the cross pair is mirrored on side a
# so that each side's drains face each other, and each source has its own tp drop
set ylim [expr {[dev_bottom xsp] - 1.3}]
set sb 1e9
foreach cell {pinv px} {
    lassign [lindex $dev($cell,stripes) 0] a b c d
    set sb [expr {min($sb, $ylim - [top $cell] + $b)}]
}
foreach {name cell x flip} [list xpa pinv [expr {-$a1}] 1 xpb pinv $a1 1 \
                                 xpxa px [expr {-$a2}] -1 xpxb px $a2 1] {
    lassign [lindex $dev($cell,stripes) 0] a b c d
    place $name $cell $x [expr {$sb - $b}] $flip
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
hwire metal2 $y_xa $west $a1
hwire metal2 $y_xb $west $a1
hwire metal2 $y_oa [expr {-$xo}] $east
hwire metal2 $y_ob [expr {-$xo}] $east

# nfet row, gates on top: stripes level at the top, mirrored as the pfet row
set ylim [expr {$y_ob - 0.8}]
set st 1e9
foreach cell {ninv nx} {
    lassign [lindex $dev($cell,stripes) 0] a b c d
    set st [expr {min($st, $ylim - [top $cell] + $d)}]
}
foreach {name cell x flip} [list xna ninv [expr {-$a1}] 1 xnb ninv $a1 1 \
                                 xnxa nx [expr {-$a2}] -1 xnxb nx $a2 1] {
    lassign [lindex $dev($cell,stripes) 0] a b c d
    place $name $cell $x [expr {$st - $d}] $flip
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
hwire metal1 $y_gn $west $east 0.23
foreach {x ys} $tn_drops {vwire metal2 $x $ys $y_sn_tn 0.32}

# vss rail with substrate ties
set y_vss [expr {[dev_bottom xsn] - 1.0}]
tap p $west [expr {$y_vss - 0.3}] $east [expr {$y_vss + 0.3}]
foreach x [strap xsn 0 $y_sn_vss] {vwire metal2 $x $y_sn_vss $y_vss 0.32; via1 $x $y_vss}

# switch gate lines under the vss rail
set y_on1 [expr {$y_vss - 1.0}]
set y_on2 [expr {$y_on1 - 0.8}]
hwire metal2 $y_on1 $west $east
hwire metal2 $y_on2 $west $east

# BANK
# Unit 1 (c1, s1) beside the nfet row, unit 2 (c2, s2) beside the pfet row, below the starver's
# n-well. Each switch sits under its MIM with the bottom plate dropped onto its drain; its
# source goes out to the vss riser beside a substrate tie, its gate out to its gate riser.
# The MIMs of side a are mirrored so that their bottom-plate contacts face outwards.
set y_s2top [expr {$y_gp - 0.3 - 1.0}]
set y_s1top [expr {$y_ob - 1.2}]
set y_c2 [expr {$y_gp - 0.8 - $c2y2}]
set y_c1 [expr {min($y_c2 + $c2y1 - 1.0 - $c1y2, $y_ob - 0.9 - $c1y2)}]

foreach {side sign} {a -1 b 1} {
    foreach {k ytop xon} [list 2 $y_s2top $x_on2 1 $y_s1top $x_on1] {
        set name xs$k$side
        set cell s$k
        set xmid [expr {$sign*([set xc$k] + ([set c${k}x1] + [set c${k}x2])/2.0)}]
        place $name $cell $xmid [expr {$ytop - [top $cell]}]
        place c$k$side c$k [expr {$sign*[set xc$k]}] [set y_c$k] $sign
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
        set yv [expr {[set y_c$k] + [set c${k}y2] + 0.1}]
        vwire metal2 $xd $yd $yv 0.32
        via2 $xd $yv
        lappend inner u$k$side metal2 $xd $yd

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

        # gate out to its riser
        gate_bar $name top
        set g [expr {[gate_bar $name bottom] - 0.3}]
        vwire metal1 $xmid $g [expr {$g + 0.3}] 0.32
        via1 $xmid $g
        hwire metal2 $g $xmid [expr {$sign*$xon}] 0.32
        via2 [expr {$sign*$xon}] $g
        vwire metal3 [expr {$sign*$xon}] [set y_on$k] $g 0.4
        via2 [expr {$sign*$xon}] [set y_on$k]
    }
    vwire metal3 [expr {$sign*$x_vss}] $y_vss $y_s2top 0.4
    via2 [expr {$sign*$x_vss}] $y_vss
    via1 [expr {$sign*$x_vss}] $y_vss

    # top plates: metal4 from the output's metal3 straight into the larger unit's top contact,
    # then down to the smaller one's
    set xt [expr {$sign*$xo}]
    set t2 [expr {$y_c2 + ([lindex $dev(c2,top) 1]+[lindex $dev(c2,top) 3])/2.0}]
    set t1 [expr {$y_c1 + ([lindex $dev(c1,top) 1]+[lindex $dev(c1,top) 3])/2.0}]
    vwire metal3 $xt [expr {min($t2,$y_n_d)}] [expr {max($t2,$y_p_d)}] 0.4
    via3 $xt $t2
    set xm [expr {$sign*$xmim}]
    hwire metal4 $t2 $xt $xm 0.6
    vwire metal4 $xm $t1 $t2 0.6
}

# PORTS
label_on vdd metal1 0 -0.3
label_on vss metal1 0 $y_vss
label_on gp metal1 [expr {$west + 0.2}] $y_gp
label_on gn metal1 [expr {$west + 0.2}] $y_gn
label_on xa metal2 [expr {$west + 0.2}] $y_xa
label_on xb metal2 [expr {$west + 0.2}] $y_xb
label_on oa metal2 [expr {$east - 0.2}] $y_oa
label_on ob metal2 [expr {$east - 0.2}] $y_ob
label_on on1 metal2 [expr {$west + 0.2}] $y_on1
label_on on2 metal2 [expr {$west + 0.2}] $y_on2
foreach {name layer x y} [concat $inner [list tp metal2 0 $y_sp_tp tn metal2 0 $y_sn_tn]] {
    label_on $name $layer $x $y 0
}
save ring_stage
gds write ring_stage.gds

# DRC
drc on
select top cell
drc check
drc catchup
drc count total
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

# EXTRACTION
# capacitance only; the flat netlist keeps the port names
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o ring_stage.spice
if {$errors > 0} {exit 1}
quit -noprompt
