# xo_core layout

# batch, from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/xo_core.tcl

set out build/layout
set cells build/layout/xo_core_mag
file mkdir $out $cells
set root [pwd]
puts "xo_core: drawing"

# ---- painting helpers (um)
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# metal pads on both layers, then the contact inset by m
proc via {type below above x1 y1 x2 y2 {m 0.06}} {
    rect $below $x1 $y1 $x2 $y2
    rect $above $x1 $y1 $x2 $y2
    rect $type [expr {min($x1,$x2) + $m}] [expr {min($y1,$y2) + $m}] [expr {max($x1,$x2) - $m}] [expr {max($y1,$y2) - $m}]
}

# a stack of contacts from layer a up to layer b over one box
set stackorder {locali metal1 metal2 metal3 metal4}
set stackvia {viali via1 via2 via3}
proc stack {from to x1 y1 x2 y2} {
    global stackorder stackvia
    set i [lsearch $stackorder $from]
    set j [lsearch $stackorder $to]
    for {set k $i} {$k < $j} {incr k} {
        via [lindex $stackvia $k] [lindex $stackorder $k] [lindex $stackorder [expr {$k + 1}]] $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ---- the kit's generators
# Each cell is drawn by its generator, written out, and read back for the places of its contacts.
set generated [dict create]
proc generate {type args} {
    global cells root generated
    set key "$type $args"
    if {[dict exists $generated $key]} {return [dict get $generated $key]}
    set name [magic::gencell_makecell sky130::$type {*}$args]
    cd $cells
    writeall force $name
    set f [open $name.mag]
    set text [read $f]
    close $f
    cd $root
    set scale 100.0
    set shapes [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^magscale 1 2} $line]} {set scale 200.0}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / $scale}] [expr {$b / $scale}] [expr {$c / $scale}] [expr {$d / $scale}]]
        }
    }
    dict set generated $key [list $name $shapes]
    return [list $name $shapes]
}

proc shapes {g layer} {
    set s [lindex $g 1]
    if {[dict exists $s $layer]} {return [dict get $s $layer]}
    return {}
}

# centres of rectangles, sorted by x: {xc y1 y2}
proc columns {g layer} {
    set out {}
    foreach r [shapes $g $layer] {
        lassign $r a b c d
        lappend out [list [expr {($a + $c) / 2.0}] $b $d [expr {$c - $a}]]
    }
    return [lsort -real -index 0 $out]
}

proc bbox {g layers} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach layer $layers {
        foreach r [shapes $g $layer] {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc place {g x y {orient 0}} {
    box values 0 0 0 0
    getcell [lindex $g 0] $orient child 0 0 parent ${x}um ${y}um
}

# a MOS row: stripes {x y1 y2} and gate pads {x y1 y2 w} in the top cell's um
proc mos {type x y args} {
    set g [generate $type {*}$args]
    place $g $x $y
    set s {}
    foreach c [concat [columns $g ndiffc] [columns $g pdiffc]] {
        lassign $c xc a b
        lappend s [list [expr {$xc + $x}] [expr {$a - 0.06 + $y}] [expr {$b + 0.06 + $y}]]
    }
    set p {}
    foreach c [columns $g polycont] {
        lassign $c xc a b w
        lappend p [list [expr {$xc + $x}] [expr {$a - 0.03 + $y}] [expr {$b + 0.03 + $y}] [expr {$w + 0.12}]]
    }
    lassign [bbox $g {psubdiffcont nsubdiffcont}] r1 r2 r3 r4
    set ring [list [expr {$r1 + $x}] [expr {$r2 + $y}] [expr {$r3 + $x}] [expr {$r4 + $y}]]
    return [dict create stripes [lsort -real -index 0 $s] pads [lsort -real -index 0 $p] ring $ring]
}

proc sx {d i} {lindex [lindex [dict get $d stripes] $i] 0}
proc px {d i} {lindex [lindex [dict get $d pads] $i] 0}
proc stripe {d i} {lindex [dict get $d stripes] $i}
proc pad {d i} {lindex [dict get $d pads] $i}

# stripe i to an m2 bar between y1 and y2
proc tap {d i y1 y2} {
    set x [sx $d $i]
    rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.09}] [expr {$x + 0.16}] [expr {$y2 + 0.09}]
    rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.09}] [expr {$x + 0.16}] [expr {$y2 + 0.09}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# stripe i down to the ring's bottom metal (a source at the body's net)
proc tie {d i} {
    lassign [stripe $d $i] x a b
    set rb [lindex [dict get $d ring] 1]
    rect metal1 [expr {$x - 0.115}] [expr {$rb - 0.02}] [expr {$x + 0.115}] [expr {$a + 0.05}]
}

# gate pad k joined to stripe i beside it (dummies, and gates at their drain)
proc strap {d k i} {
    lassign [pad $d $k] xp p1 p2 w
    lassign [stripe $d $i] xs a b
    rect metal1 [expr {min($xp, $xs - 0.115)}] [expr {$b - 0.3}] [expr {max($xp, $xs + 0.115)}] $p2
}

# ================================================================
cellname create xo_core
load xo_core
snap internal

puts "xo_core: M1 and its deep n-well"
# ---- M1: 48 fingers of 10/1 in an isolated p-well, body and source at XS
set m1 [mos sky130_fd_pr__nfet_01v8 0 0 w 10 l 1 nf 48 guard 1 topc 1 botc 0 viagb 100]
set n [llength [dict get $m1 stripes]]
lassign [stripe $m1 0] x0 ylo yhi
set xn [sx $m1 [expr {$n - 1}]]
# even stripes VDD (drain), odd XS (source)
for {set i 0} {$i < $n} {incr i} {
    if {$i % 2 == 0} {
        tap $m1 $i 0.8 [expr {$yhi - 0.2}]
    } else {
        tap $m1 $i [expr {$ylo + 0.2}] -0.8
        tie $m1 $i
    }
}
set m1ring [dict get $m1 ring]
rect metal2 [expr {$x0 - 0.3}] -5.0 [expr {$xn + 0.3}] -0.6
# gate bar, XI, up to metal4
lassign [pad $m1 0] g0 gy1 gy2 gw
set gn [px $m1 [expr {[llength [dict get $m1 pads]] - 1}]]
rect metal1 [expr {$g0 - $gw / 2}] $gy1 [expr {$gn + $gw / 2}] [expr {$gy2 + 1.0}]
stack metal1 metal4 [expr {$g0}] [expr {$gy2 + 0.2}] [expr {$gn}] [expr {$gy2 + 1.0}]
set xi_y1 [expr {$gy2 - 0.3}]
set xi_y2 [expr {$gy2 + 1.8}]

# deep n-well under M1, its ring at VDD
lassign $m1ring a b c d
set dn [list [expr {$a - 3.0}] [expr {$b - 3.0}] [expr {$c + 3.0}] [expr {$d + 3.0}]]
lassign $dn a b c d
box values ${a}um ${b}um ${c}um ${d}um
sky130::deep_nwell_draw
# VDD bar over the drains, out to the ring on both sides
set vdd_y1 0.6
set vdd_y2 [expr {$yhi - 0.1}]
rect metal2 [expr {$a - 3.2}] $vdd_y1 [expr {$c + 3.2}] $vdd_y2
foreach xl [list [expr {$a - 0.03}] [expr {$c + 0.03}]] {
    rect viali [expr {$xl - 0.085}] [expr {$vdd_y1 + 0.1}] [expr {$xl + 0.085}] [expr {$vdd_y2 - 0.1}]
    rect metal1 [expr {$xl - 0.3}] $vdd_y1 [expr {$xl + 0.3}] $vdd_y2
    rect via1 [expr {$xl - 0.2}] [expr {$vdd_y1 + 0.1}] [expr {$xl + 0.2}] [expr {$vdd_y2 - 0.1}]
}
set vdd_col_l [list [expr {$a - 3.2}] [expr {$a - 1.7}]]
set vdd_col_r [list [expr {$c + 1.7}] [expr {$c + 3.2}]]
set m1_dnw_bottom [expr {$b - 0.4}]

puts "xo_core: CA and CB"
# ---- feedback capacitors: CA in two halves mirrored about M1, CB below M1
# Top-plate contact on a fifth of each plate: Magic counts metal4 over metal3 inside a MIM as
# wiring on top of the device (4 % of CA), though the MIM's own top plate screens it in silicon.
set ca [generate sky130_fd_pr__cap_mim_m3_1 w 63.2 l 63.2 ccov 20]
lassign [bbox $ca metal3] cx1 cy1 cx2 cy2
lassign [bbox $ca mimcapcontact] tx1 ty1 tx2 ty2
set ca_in [expr {[lindex $vdd_col_r 1] + 1.3}]
set xca [expr {$ca_in - $cx1}]
set yca -22.0
place $ca $xca $yca
place $ca [expr {-$xca}] $yca h
# XI: the top plates to M1's gate on metal4
rect metal4 [expr {-($xca + $tx1 + 2.0)}] $xi_y1 [expr {$xca + $tx1 + 2.0}] $xi_y2
# XS: the bottom plates to M1's sources on metal3
set xs_y1 -4.9
set xs_y2 -0.8
rect metal3 [expr {-($ca_in + 0.5)}] $xs_y1 [expr {$ca_in + 0.5}] $xs_y2
rect via2 [expr {[sx $m1 1] - 0.1}] [expr {$xs_y1 + 0.3}] [expr {[sx $m1 [expr {$n - 2}]] + 0.1}] [expr {$xs_y2 - 0.3}]

set cb [generate sky130_fd_pr__cap_mim_m3_1 w 43.3 l 43.3 ccov 20]
lassign [bbox $cb metal3] bx1 by1 bx2 by2
lassign [bbox $cb mimcapcontact] btx1 bty1 btx2 bty2
set ycb [expr {$m1_dnw_bottom - 2.5 - $by2}]
set xcb [expr {-($bx1 + $bx2) / 2.0}]
place $cb $xcb $ycb
# CB's top plate (XS) up to the XS strip
rect metal4 -8 [expr {$ycb + $bty2 - 3.0}] 8 [expr {$xs_y2}]
rect via3 -7.5 [expr {$xs_y1 + 0.3}] 7.5 [expr {$xs_y2 - 0.3}]
set cb_bottom [expr {$ycb + $by1}]

puts "xo_core: cascode and sink rows"
# ---- cascode row: MC1 41 and MC2 88 fingers of 10/0.5 lvt, one dummy
set yc [expr {$cb_bottom - 9.0}]
set cas [mos sky130_fd_pr__nfet_01v8_lvt 0 $yc w 10 l 0.5 nf 130 guard 1 topc 1 botc 0 viagb 100]
# sink row order: 65 drain stripes of two fingers, MD at stripe 32
# MS1's 20 stripes sit so that, with its odd finger at the right end, its centroid falls on MD's.
set order [lrepeat 65 MS2]
lset order 32 MD
foreach j {0 3 7 10 13 16 20 23 26 29 33 36 39 42 46 49 53 56 60 63} {lset order $j MS1}
# cascode source stripes follow the same order without MD
set corder [lsearch -all -inline -not $order MD]
lassign [stripe $cas 0] c0 cylo cyhi
set cn [llength [dict get $cas stripes]]
set cas_bar [dict create XS [list [expr {$yc + 2.3}] [expr {$yc + 4.6}]] NS1 [list [expr {$yc - 1.0}] [expr {$yc + 1.7}]] NS2 [list [expr {$yc - 4.9}] [expr {$yc - 1.6}]]]
for {set i 0} {$i < $cn} {incr i} {
    if {$i == $cn - 2 || $i == $cn - 1} {
        set net NS1
    } elseif {$i % 2 == 0} {
        set net XS
    } else {
        set net [expr {[lindex $corder [expr {($i - 1) / 2}]] eq "MS1" ? "NS1" : "NS2"}]
    }
    lassign [dict get $cas_bar $net] y1 y2
    tap $cas $i [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
}
set cx0 [expr {$c0 - 0.3}]
set cxn [expr {[sx $cas [expr {$cn - 1}]] + 0.3}]
dict for {net ys} $cas_bar {
    lassign $ys y1 y2
    rect metal2 $cx0 $y1 $cxn $y2
}
# gates to VBC; the last finger is a dummy on NS1
set np [llength [dict get $cas pads]]
lassign [pad $cas 0] p0 py1 py2 pw
set pl [px $cas [expr {$np - 2}]]
set vbc_x [expr {$c0 - 3.0}]
rect metal1 [expr {$vbc_x - 0.8}] $py1 [expr {$pl + $pw / 2}] [expr {$py2 + 0.9}]
strap $cas [expr {$np - 1}] [expr {$cn - 1}]
stack metal1 metal3 [expr {$vbc_x - 0.7}] [expr {$py2 + 0.1}] [expr {$vbc_x + 0.7}] [expr {$py2 + 0.9}]

# ---- XS down to the cascode drains
foreach xd {-30 30} {
    rect metal3 [expr {$xd - 1}] [lindex [dict get $cas_bar XS] 0] [expr {$xd + 1}] $xs_y2
    rect via2 [expr {$xd - 0.8}] [expr {[lindex [dict get $cas_bar XS] 0] + 0.2}] [expr {$xd + 0.8}] [expr {[lindex [dict get $cas_bar XS] 1] - 0.2}]
}

# ---- sink row: MD 2, MS1 41, MS2 88 fingers of 10/1, dummies at both ends
set ys [expr {$yc - 5.75 - 1.5 - 9.3}]
set snk [mos sky130_fd_pr__nfet_01v8 0 $ys w 10 l 1 nf 133 guard 1 topc 1 botc 0 viagb 100]
set sn [llength [dict get $snk stripes]]
set snk_bar [dict create NS2 [list [expr {$ys + 2.0}] [expr {$ys + 4.6}]] NS1 [list [expr {$ys - 1.0}] [expr {$ys + 1.6}]] NM [list [expr {$ys - 4.9}] [expr {$ys - 1.4}]]]
set gate_bar [dict create VBN [list [expr {$ys + 6.0}] [expr {$ys + 6.8}]] VBS [list [expr {$ys + 7.2}] [expr {$ys + 8.0}]] G2 [list [expr {$ys + 8.4}] [expr {$ys + 9.2}]]]
set dev_gate [dict create MD VBN MS1 VBS MS2 G2]
set dev_drain [dict create MD NM MS1 NS1 MS2 NS2]
for {set i 0} {$i < $sn} {incr i} {
    if {$i >= $sn - 2} {
        set net NS1
    } elseif {$i % 2 == 1 || $i == 0} {
        set net VSS
    } else {
        set net [dict get $dev_drain [lindex $order [expr {$i / 2 - 1}]]]
    }
    if {$net eq "VSS"} {
        tie $snk $i
    } else {
        lassign [dict get $snk_bar $net] y1 y2
        tap $snk $i [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }
}
set sx0 [expr {[sx $snk 0] - 0.3}]
set sxn [expr {[sx $snk [expr {$sn - 1}]] + 0.3}]
dict for {net ys2} $snk_bar {
    lassign $ys2 y1 y2
    rect metal2 $sx0 $y1 $sxn $y2
}
# gates: risers from each pad to its bar
set spn [llength [dict get $snk pads]]
for {set k 0} {$k < $spn} {incr k} {
    lassign [pad $snk $k] xp p1 p2 w
    if {$k == 0} {
        strap $snk 0 0
        continue
    }
    if {$k == $spn - 1} {
        strap $snk $k [expr {$sn - 1}]
        continue
    }
    if {$k == $spn - 2} {
        set dev MS1
    } else {
        set dev [lindex $order [expr {($k - 1) / 2}]]
    }
    lassign [dict get $gate_bar [dict get $dev_gate $dev]] y1 y2
    rect metal1 [expr {$xp - 0.2}] $p1 [expr {$xp + 0.2}] $y2
    rect via1 [expr {$xp - 0.13}] [expr {$y1 + 0.12}] [expr {$xp + 0.13}] [expr {$y2 - 0.12}]
}
set gx1 [expr {[px $snk 1] - 0.5}]
set gx2 [expr {[px $snk [expr {$spn - 2}]] + 0.5}]
set right_end [expr {[lindex [dict get $snk ring] 2] + 3.0}]
set vbn_end [expr {[lindex [dict get $cas ring] 0] - 12.0}]
foreach {net x1 x2} [list VBN $vbn_end $gx2 VBS $gx1 $right_end G2 $gx1 $right_end] {
    lassign [dict get $gate_bar $net] y1 y2
    rect metal2 $x1 $y1 $x2 $y2
}

# ---- NS1, NS2 from the sink drains to the cascode sources
foreach {net xv} {NS1 -10 NS1 10 NS2 -20 NS2 20} {
    lassign [dict get $cas_bar $net] a1 a2
    lassign [dict get $snk_bar $net] b1 b2
    rect metal3 [expr {$xv - 0.75}] $b1 [expr {$xv + 0.75}] $a2
    rect via2 [expr {$xv - 0.6}] [expr {$a1 + 0.2}] [expr {$xv + 0.6}] [expr {$a2 - 0.2}]
    rect via2 [expr {$xv - 0.6}] [expr {$b1 + 0.2}] [expr {$xv + 0.6}] [expr {$b2 - 0.2}]
}

# ---- VSS: CB's bottom plate, both rows' rings, CBC's bottom plate
set vss_x1 -3.0
set vss_x2 3.0
foreach d [list $cas $snk] {
    set rb [lindex [dict get $d ring] 1]
    rect metal1 -1.2 [expr {$rb - 1.1}] 1.2 [expr {$rb + 0.1}]
    stack metal1 metal3 -1.2 [expr {$rb - 1.1}] 1.2 [expr {$rb - 0.2}]
}

puts "xo_core: reference, replica, bias resistors"
# ---- MX: reference cascode, 2 fingers of 10/0.5 lvt, drain and gate at VBN, source NM
set xmx [expr {[lindex [dict get $cas ring] 0] - 6.0}]
set mx [mos sky130_fd_pr__nfet_01v8_lvt $xmx $yc w 10 l 0.5 nf 2 guard 1 topc 1 botc 0 viagb 100]
set mxv [list [expr {$yc + 1.0}] [expr {$yc + 4.6}]]
set mxn [list [expr {$yc - 4.9}] [expr {$yc - 1.0}]]
tap $mx 0 [expr {[lindex $mxv 0] + 0.1}] [expr {[lindex $mxv 1] - 0.1}]
tap $mx 2 [expr {[lindex $mxv 0] + 0.1}] [expr {[lindex $mxv 1] - 0.1}]
tap $mx 1 [expr {[lindex $mxn 0] + 0.1}] [expr {[lindex $mxn 1] - 0.1}]
lassign [pad $mx 0] q0 qy1 qy2 qw
rect metal1 [expr {$q0 - $qw / 2}] $qy1 [expr {[px $mx 1] + $qw / 2}] $qy2
strap $mx 0 0
set vbn_x [expr {$xmx - 2.5}]
rect metal2 [expr {$vbn_x - 0.5}] [lindex $mxv 0] [expr {[sx $mx 2] + 0.3}] [lindex $mxv 1]
set nm_x $xmx
rect metal2 [expr {[sx $mx 0] - 0.3}] [lindex $mxn 0] [expr {[sx $mx 2] + 0.3}] [lindex $mxn 1]
rect metal3 [expr {$nm_x - 0.5}] [lindex [dict get $snk_bar NM] 0] [expr {$nm_x + 0.5}] [lindex $mxn 1]
rect via2 [expr {$nm_x - 0.4}] [expr {[lindex $mxn 0] + 0.2}] [expr {$nm_x + 0.4}] [expr {[lindex $mxn 1] - 0.2}]
lassign [dict get $snk_bar NM] b1 b2
rect via2 [expr {$nm_x - 0.4}] [expr {$b1 + 0.2}] [expr {$nm_x + 0.4}] [expr {$b2 - 0.2}]

# ---- MR: gate bias replica, 4 fingers of 6/1 in its own isolated p-well, body and source at VBN
set xmr [expr {$xmx - 15.0}]
set mr [mos sky130_fd_pr__nfet_01v8 $xmr $yc w 6 l 1 nf 4 guard 1 topc 1 botc 0 viagb 100]
lassign [stripe $mr 0] r0 rylo ryhi
set mri [list [expr {$yc + 1.0}] [expr {$ryhi - 0.1}]]
set mrv [list [expr {$rylo + 0.1}] [expr {$yc - 1.0}]]
foreach i {0 2 4} {
    tap $mr $i [expr {[lindex $mrv 0] + 0.1}] [expr {[lindex $mrv 1] - 0.1}]
    tie $mr $i
}
foreach i {1 3} {tap $mr $i [expr {[lindex $mri 0] + 0.1}] [expr {[lindex $mri 1] - 0.1}]}
lassign [pad $mr 0] q0 qy1 qy2 qw
rect metal1 [expr {$q0 - $qw / 2}] $qy1 [expr {[px $mr 3] + $qw / 2}] $qy2
strap $mr 0 1
rect metal2 [expr {[sx $mr 0] - 0.3}] [lindex $mrv 0] [expr {$vbn_x + 0.5}] [lindex $mrv 1]
lassign [dict get $mr ring] a b c d
set mrdn [list [expr {$a - 3.0}] [expr {$b - 3.0}] [expr {$c + 3.0}] [expr {$d + 3.0}]]
lassign $mrdn a b c d
box values ${a}um ${b}um ${c}um ${d}um
sky130::deep_nwell_draw
set mr_li_top [expr {$d + 0.03}]
set mr_dnw [list $a $b $c $d]
# IREF bar over the drains
rect metal2 [expr {[sx $mr 0] - 0.3}] [lindex $mri 0] [expr {[sx $mr 4] + 0.3}] [lindex $mri 1]

# ---- VBN: MX, MR, MD's gate bar, down to RBC
set vbn_bottom [expr {$ys - 12.5}]
rect metal3 [expr {$vbn_x - 0.5}] $vbn_bottom [expr {$vbn_x + 0.5}] [lindex $mxv 1]
rect via2 [expr {$vbn_x - 0.4}] [expr {[lindex $mxv 0] + 0.2}] [expr {$vbn_x + 0.4}] [expr {[lindex $mxv 1] - 0.2}]
rect via2 [expr {$vbn_x - 0.4}] [expr {[lindex $mrv 0] + 0.2}] [expr {$vbn_x + 0.4}] [expr {[lindex $mrv 1] - 0.2}]
lassign [dict get $gate_bar VBN] y1 y2
rect via2 [expr {$vbn_x - 0.4}] [expr {$y1 + 0.1}] [expr {$vbn_x + 0.4}] [expr {$y2 - 0.1}]

# ---- VDD: M1's bar, down both sides, to MR's deep n-well ring and the inverter
set vdd_h [list [expr {$mr_li_top + 1.2}] [expr {$mr_li_top + 2.7}]]
lassign $vdd_h h1 h2
rect metal2 [lindex $vdd_col_l 0] $h1 [lindex $vdd_col_l 1] $vdd_y2
rect metal2 [lindex $vdd_col_r 0] $h1 [lindex $vdd_col_r 1] $vdd_y2
lassign $mr_dnw a b c d
set mxc [expr {($a + $c) / 2.0}]
rect metal2 [expr {$mxc - 2.0}] $h1 [lindex $vdd_col_l 1] $h2
rect viali [expr {$mxc - 1.9}] [expr {$mr_li_top - 0.085}] [expr {$mxc + 1.9}] [expr {$mr_li_top + 0.085}]
rect metal1 [expr {$mxc - 2.0}] [expr {$mr_li_top - 0.115}] [expr {$mxc + 2.0}] $h2
rect via1 [expr {$mxc - 1.8}] [expr {$h1 + 0.1}] [expr {$mxc + 1.8}] [expr {$h2 - 0.1}]

# ---- RB: 2 Mohm, 40 bars of 50 um in series, IREF to XI
set rb [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l 50 nx 40 guard 1 viagb 100]
set rbe [columns $rb xpolycontact]
lassign [bbox $rb {psubdiffcont}] q1 q2 q3 q4
# left of MR's deep n-well and of the sink row, whichever reaches further
set xrb [expr {min($a, [lindex [dict get $snk ring] 0]) - 2.5 - $q3}]
set yrb [expr {$yc + 1.0 - [lindex [lindex [lsort -real -index 2 $rbe] end] 2]}]
place $rb $xrb $yrb
# ends: {x y1 y2} per bar, top and bottom
proc resends {ends x y} {
    set top {}; set bot {}
    foreach e $ends {
        lassign $e xc a b
        if {$a > 0} {lappend top [list [expr {$xc + $x}] [expr {$a + $y}] [expr {$b + $y}]]} else {lappend bot [list [expr {$xc + $x}] [expr {$a + $y}] [expr {$b + $y}]]}
    }
    return [list [lsort -real -index 0 $top] [lsort -real -index 0 $bot]]
}
proc series {top bot} {
    set nb [llength $top]
    for {set i 0} {$i < $nb - 1} {incr i} {
        set ends [expr {$i % 2 == 0 ? $bot : $top}]
        lassign [lindex $ends $i] xa a1 a2
        lassign [lindex $ends [expr {$i + 1}]] xb b1 b2
        rect metal1 [expr {$xa - 0.16}] [expr {$a1 + 0.1}] [expr {$xb + 0.16}] [expr {$a2 - 0.1}]
    }
}
lassign [resends $rbe $xrb $yrb] rbt rbb
series $rbt $rbb
# IREF end: bar 0; XI end: the last bar, up to CA's top plate on the left
lassign [lindex $rbt 0] xa a1 a2
stack metal1 metal2 [expr {$xa - 0.3}] [expr {$a1 + 0.1}] [expr {$xa + 0.3}] [expr {$a2 - 0.1}]
rect metal2 [expr {$xa - 0.5}] [expr {$a1 + 0.1}] [expr {$xa + 0.5}] [expr {$a2 + 2.0}]
rect metal2 [expr {$xa - 0.5}] [expr {$a2 + 1.0}] [expr {[sx $mr 3] + 0.3}] [expr {$a2 + 2.0}]
set iref_pin [list [expr {$xa - 0.5}] [expr {$a2 + 1.0}] [expr {$xa + 0.5}] [expr {$a2 + 2.0}]]
foreach i {1 3} {
    rect metal2 [expr {[sx $mr $i] - 0.3}] [lindex $mri 1] [expr {[sx $mr $i] + 0.3}] [expr {$a2 + 2.0}]
}
lassign [lindex $rbt end] xb b1 b2
stack metal1 metal4 [expr {$xb - 0.3}] [expr {$b1 + 0.1}] [expr {$xb + 0.3}] [expr {$b2 - 0.1}]
rect metal4 [expr {$xb - 0.6}] [expr {$b1 + 0.1}] [expr {$xb + 0.6}] [expr {$yca + $ty1 + 2.0}]
# over to the left half's contact column where RB ends left of it
set col_x [expr {-($xca + $tx2) + 1.0}]
rect metal4 [expr {min($xb - 0.6, $col_x)}] [expr {$yca + $ty1 + 0.6}] [expr {max($xb + 0.6, $col_x)}] [expr {$yca + $ty1 + 2.0}]

puts "xo_core: CBC"
# ---- CBC: 20 pF hold on VBC, below the sink row
set cbc [generate sky130_fd_pr__cap_mim_m3_1 w 100 l 100]
lassign [bbox $cbc metal3] kx1 ky1 kx2 ky2
lassign [bbox $cbc mimcapcontact] ktx1 kty1 ktx2 kty2
set ycbc [expr {$ys - 5.75 - 12.0 - $ky2}]
set xcbc [expr {$vbc_x + 8.0 - $kx1}]
place $cbc $xcbc $ycbc
# VSS spine: CB's bottom plate to CBC's
rect metal3 $vss_x1 [expr {$ycbc + $ky2 - 0.5}] $vss_x2 [expr {$cb_bottom + 0.5}]
# VBC: cascode gates down to CBC's top plate
set vbc_h [list [expr {$ys - 9.0}] [expr {$ys - 7.5}]]
rect metal3 [expr {$vbc_x - 0.7}] [lindex $vbc_h 0] [expr {$vbc_x + 0.7}] [expr {$py2 + 0.9}]
set vbc_drop [expr {$xcbc + $ktx1 + 3.0}]
rect metal3 [expr {$vbc_x - 0.7}] [lindex $vbc_h 0] [expr {$vbc_drop + 0.7}] [lindex $vbc_h 1]
rect metal4 [expr {$vbc_drop - 0.7}] [expr {$ycbc + $kty2 - 3.0}] [expr {$vbc_drop + 0.7}] [lindex $vbc_h 1]
rect via3 [expr {$vbc_drop - 0.5}] [expr {[lindex $vbc_h 0] + 0.2}] [expr {$vbc_drop + 0.5}] [expr {[lindex $vbc_h 1] - 0.2}]

# ---- RBC: 400 kohm, 8 bars of 50 um, VBN to VBC, left of CBC
set rbc [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l 50 nx 8 guard 1 viagb 100]
set rce [columns $rbc xpolycontact]
lassign [bbox $rbc {psubdiffcont}] q1 q2 q3 q4
set xrbc [expr {$vbn_x + 1.0 - $q1}]
set yrbc [expr {[lindex $vbc_h 0] - 3.0 - $q4}]
place $rbc $xrbc $yrbc
lassign [resends $rce $xrbc $yrbc] rct rcb
series $rct $rcb
lassign [lindex $rct 0] xa a1 a2
rect metal3 [expr {$vbn_x - 0.5}] [expr {$a1 + 0.1}] [expr {$vbn_x + 0.5}] $vbn_bottom
stack metal1 metal3 [expr {$xa - 0.3}] [expr {$a1 + 0.1}] [expr {$xa + 0.3}] [expr {$a2 - 0.1}]
lassign [lindex $rct end] xb b1 b2
stack metal1 metal3 [expr {$xb - 0.3}] [expr {$b1 + 0.1}] [expr {$xb + 0.3}] [expr {$b2 - 0.1}]
# VBN end (left) to the VBN spine, VBC end (right) up to the VBC run
rect metal3 [expr {$vbn_x - 0.5}] [expr {$a1 + 0.1}] [expr {$xa + 0.16}] [expr {$a2 - 0.1}]
rect metal3 [expr {$xb - 0.5}] [expr {$b1 + 0.1}] [expr {$xb + 0.5}] [lindex $vbc_h 1]
rect metal3 [expr {$xb - 0.5}] [lindex $vbc_h 0] [expr {$vbc_x}] [lindex $vbc_h 1]

puts "xo_core: RANGE switches"
# ---- RANGE switches and inverter, right of the sink row
set ring_bot [expr {[lindex [dict get $snk ring] 1] - 0.03}]
set small {}
set xsw [expr {[lindex [dict get $snk ring] 2] + 8.0}]
foreach {name type w} {SW1 sky130_fd_pr__nfet_01v8 1 SW2 sky130_fd_pr__nfet_01v8 1 XIN sky130_fd_pr__nfet_01v8 0.5 XIP sky130_fd_pr__pfet_01v8 1} {
    set g [generate $type w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
    lassign [bbox $g {psubdiffcont nsubdiffcont}] q1 q2 q3 q4
    set yd [expr {$ring_bot + 0.03 - $q2}]
    if {$name eq "XIP"} {set xsw [expr {$xsw + 2.0}]}
    set d [mos $type $xsw $yd w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
    dict set small $name $d
    set xsw [expr {$xsw + 7.0}]
}
# tracks on metal3 above the devices
set trk [dict create G2 [dict get $gate_bar G2] VBS [dict get $gate_bar VBS] RANGEB [list [expr {$ys + 11.0}] [expr {$ys + 11.8}]] RANGE [list [expr {$ys + 12.4}] [expr {$ys + 13.2}]]]
set tx1 [expr {$right_end - 1.5}]
set tx2 [expr {$xsw + 1.0}]
dict for {net yy} $trk {
    lassign $yy y1 y2
    set x1 [expr {$net eq "G2" || $net eq "VBS" ? $tx1 : $tx1 + 2.0}]
    rect metal3 $x1 $y1 $tx2 $y2
}
foreach net {G2 VBS} {
    lassign [dict get $trk $net] y1 y2
    rect via2 [expr {$tx1 + 0.1}] [expr {$y1 + 0.1}] [expr {$right_end - 0.1}] [expr {$y2 - 0.1}]
}
# a device's stripe or gate up to a track
proc riser {x ybot net} {
    global trk
    lassign [dict get $trk $net] y1 y2
    rect metal2 [expr {$x - 0.22}] $ybot [expr {$x + 0.22}] $y2
    rect via2 [expr {$x - 0.15}] [expr {$y1 + 0.12}] [expr {$x + 0.15}] [expr {$y2 - 0.12}]
}
set conn {SW1 {VBS G2 RANGE} SW2 {G2 VSS RANGEB} XIN {RANGEB VSS RANGE} XIP {RANGEB VDD RANGE}}
dict for {name nets} $conn {
    set d [dict get $small $name]
    lassign $nets n0 n1 ng
    foreach i {0 1} net [list $n0 $n1] {
        lassign [stripe $d $i] x a b
        if {$net eq "VSS" || $net eq "VDD"} {
            tie $d $i
            continue
        }
        # one cut low on the left stripe, high on the right, then out sideways
        if {$i == 0} {set v1 [expr {$a - 0.1}]} else {set v1 [expr {$b - 0.35}]}
        set v2 [expr {$v1 + 0.26}]
        set rx [expr {$i == 0 ? $x - 0.62 : $x + 0.62}]
        rect metal1 [expr {$x - 0.16}] [expr {$v1 - 0.09}] [expr {$x + 0.16}] [expr {$v2 + 0.09}]
        rect metal2 [expr {min($x, $rx) - 0.22}] [expr {$v1 - 0.09}] [expr {max($x, $rx) + 0.22}] [expr {$v2 + 0.09}]
        rect via1 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v2
        riser $rx [expr {$v1 - 0.09}] $net
    }
    # gate: out to the left of the ring on metal1, then up
    lassign [pad $d 0] xp p1 p2 w
    set xg [expr {[lindex [dict get $d ring] 0] - 1.0}]
    rect metal1 $xg $p1 $xp $p2
    rect metal1 [expr {$xg - 0.05}] $p1 [expr {$xg + 0.45}] [expr {$p2 + 0.6}]
    rect via1 [expr {$xg + 0.07}] [expr {$p2 + 0.1}] [expr {$xg + 0.33}] [expr {$p2 + 0.48}]
    riser [expr {$xg + 0.2}] [expr {$p2 + 0.01}] $ng
}
# VSS of the small devices: their rings joined to the sink row's ring
set rsw [dict get [dict get $small XIN] ring]
rect metal1 [expr {[lindex [dict get $snk ring] 2] - 1.0}] [expr {$ring_bot - 0.2}] [expr {[lindex $rsw 2] + 0.1}] [expr {$ring_bot + 0.2}]
foreach name {SW1 SW2 XIN} {
    set r [dict get [dict get $small $name] ring]
    rect metal1 [lindex $r 0] [expr {$ring_bot - 0.2}] [lindex $r 2] [expr {[lindex $r 1] + 0.1}]
}
# VDD of XIP: its ring to the VDD run from the right column
set rp [dict get [dict get $small XIP] ring]
set vdd_x [expr {[lindex $rp 2] + 2.0}]
rect metal1 [lindex $rp 0] [expr {[lindex $rp 1] - 0.4}] [expr {$vdd_x + 0.5}] [expr {[lindex $rp 1] + 0.1}]
stack metal1 metal2 [expr {$vdd_x - 0.5}] [expr {[lindex $rp 1] - 0.4}] [expr {$vdd_x + 0.5}] [expr {[lindex $rp 1] + 0.1}]
rect metal2 [lindex $vdd_col_r 0] $h1 [expr {$vdd_x + 0.5}] $h2
rect metal2 [expr {$vdd_x - 0.5}] [expr {[lindex $rp 1] - 0.4}] [expr {$vdd_x + 0.5}] $h2

# ---- ports
pin XI metal4 -2 $xi_y1 2 $xi_y2
pin XS metal3 -36 $xs_y1 -33 $xs_y2
pin VDD metal2 [lindex $vdd_col_l 0] -20 [lindex $vdd_col_l 1] -16
pin VSS metal3 $vss_x1 [expr {$cb_bottom - 1.5}] $vss_x2 [expr {$cb_bottom - 0.5}]
pin IREF metal2 {*}$iref_pin
pin VBN metal3 [expr {$vbn_x - 0.5}] [expr {$ys - 10.0}] [expr {$vbn_x + 0.5}] [expr {$ys - 9.5}]
lassign [dict get $trk VBS] y1 y2
pin VBS metal3 [expr {$tx2 - 1.0}] $y1 $tx2 $y2
lassign [dict get $trk RANGE] y1 y2
pin RANGE metal3 [expr {$tx2 - 1.0}] $y1 $tx2 $y2

puts "xo_core: checking and writing"
# ---- write
select top cell
set bb [box values]
puts "xo_core: box [box values] (internal units)"
drc check
drc catchup
catch {puts "xo_core: magic drc count [drc list count total]"}
gds write $out/xo_core.gds
cd $cells
writeall force
cd $root
puts "xo_core: wrote $out/xo_core.gds"
quit -noprompt
