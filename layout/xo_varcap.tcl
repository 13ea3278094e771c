# xo_varcap layout

set out build/layout
set mag build/varcap/mag
file mkdir $out $mag
puts "xo_varcap: drawing"

# ---- elements, left to right
# name, MIM side (um), switch, switch w (um), switches, gate, side
# The fine segments sit in the middle, the equal MIMs of CF3 and CF4 mirror images across the
# centre line; the coarse bank takes the ends. CF1's w = 30, nf = 2 switch is drawn as two
# w = 15 devices, which LVS merges.
set elements {
    {CC2 33.2  sky130_fd_pr__nfet_01v8     4.8  1 TRIM_CAP2 -1}
    {CF2 39    sky130_fd_pr__nfet_01v8_lvt 9.1  1 VCTRL     -1}
    {CF3 43.6  sky130_fd_pr__nfet_01v8     9.1  1 VCTRL     -1}
    {CF4 43.6  sky130_fd_pr__nfet_01v8     3.36 1 VCTRL      1}
    {CF1 27.6  sky130_fd_pr__nfet_01v8_lvt 15   2 VCTRL      1}
    {CC1 23.45 sky130_fd_pr__nfet_01v8     2.4  1 TRIM_CAP1  1}
    {CC0 16.6  sky130_fd_pr__nfet_01v8     1.2  1 TRIM_CAP0  1}
}

# ---- resistor: 25 series bars of 40 um make the schematic's l = 1000 um
set rbars 25
set rlen 40
set rpitch 0.83
set rhalf [expr {($rbars - 1) / 2.0 * $rpitch + 0.175 + 0.65}]

# ---- rows (um, y = 0 is the top of every bottom plate)
set y_xs_lo 0.6
set y_xs_hi 3.6
set y_nk_lo -47.2
set y_nk_hi -46.2
set y_nk_via -46.7
set y_res_top -47.0
set y_res [expr {$y_res_top - $rlen / 2.0 - 2.73}]
set y_res_bot [expr {$y_res - $rlen / 2.0 - 2.73}]
set y_vss_lo [expr {$y_res_bot - 2.5}]
set y_vss_hi [expr {$y_res_bot + 0.26}]
set rail_half 0.5
set rail_y [dict create]
set y [expr {$y_vss_lo - 2.14}]
foreach net {VCTRL TRIM_CAP0 TRIM_CAP1 TRIM_CAP2} {
    dict set rail_y $net $y
    set y [expr {$y - 1.8}]
}
set gap 2.0
set ccov 20
set sw_ring 0.875
set sw_pitch 2.25

# ---- painting helpers (um)
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# a square contact of half side h with metal margin m on both layers
proc via {type below above x y h m} {
    rect $below [expr {$x - $h - $m}] [expr {$y - $h - $m}] [expr {$x + $h + $m}] [expr {$y + $h + $m}]
    rect $above [expr {$x - $h - $m}] [expr {$y - $h - $m}] [expr {$x + $h + $m}] [expr {$y + $h + $m}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via1 {x y} { via via1 metal1 metal2 $x $y 0.13 0.07 }
proc via2 {x y} { via via2 metal2 metal3 $x $y 0.16 0.1 }

# ---- device cells from the kit's generators
set top xo_varcap
cellname create $top
set cells [dict create]
proc devcell {gen args} {
    global cells
    set key [list $gen {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$gen {*}$args]
    }
    return [dict get $cells $key]
}
proc place {cell x y {orient {}}} {
    global top
    load $top
    if {$orient eq {}} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

# ---- column widths
set res_group_extra 1.0
set centres {}
set x 0.0
foreach e $elements {
    lassign $e name s type w n gate m
    set plate [expr {$s + 1.86}]
    set lower [expr {2 * $rhalf + $res_group_extra + ($n - 1) * $sw_pitch + 2 * $sw_ring}]
    set width [expr {max($plate, $lower)}]
    lappend centres [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $gap}]
}
set x_right [expr {$x - $gap}]

# ---- one element a column
set index 0
foreach e $elements {
    lassign $e name s type w n gate m
    set X [lindex $centres $index]
    incr index
    puts "xo_varcap: $name at x = [format %.2f $X] um"

    # MIM, top plate XS, bottom plate at the top of the column
    set yc [expr {-($s / 2.0 + 0.2)}]
    # Top-plate contact on a fifth of the plate: Magic counts m4 over m3 inside a MIM as
    # wiring from XS to N on top of the device (0.084 fF/um2, 4 % of the MIM); the MIM's own
    # top plate screens it in silicon.
    set cap [devcell sky130_fd_pr__cap_mim_m3_1 w $s l $s ccov $ccov]
    if {$m > 0} { place $cap $X $yc } else { place $cap $X $yc h }
    load $top

    # XS stub from the top-plate contact to the bus
    set cw [expr {($s - 0.4) * $ccov / 100.0}]
    set xa [expr {$X + $m * (-0.73 - $cw / 2.0)}]
    set xb [expr {$X + $m * (-0.73 + $cw / 2.0)}]
    rect metal4 $xa [expr {$yc + $s / 2.0 - 1.0}] $xb [expr {$y_xs_lo + 0.5}]

    # group below the plate: resistor, then the switches on the side m
    set group [expr {2 * $rhalf + $res_group_extra + ($n - 1) * $sw_pitch + 2 * $sw_ring}]
    set xr_local [expr {-$group / 2.0 + $rhalf}]
    set xr [expr {$X + $m * $xr_local}]
    set res [devcell sky130_fd_pr__res_high_po_0p35 w 0.35 l $rlen nx $rbars]
    place $res $xr $y_res
    load $top

    # series bars: bar 0 (switch side) takes N, the last bar goes to VSS
    set bar {}
    for {set b 0} {$b < $rbars} {incr b} {
        lappend bar [expr {$xr + $m * ($rbars - 1 - 2 * $b) / 2.0 * $rpitch}]
    }
    set pad_top_lo [expr {$y_res + $rlen / 2.0 - 0.055}]
    set pad_top_hi [expr {$y_res + $rlen / 2.0 + 2.05}]
    set pad_bot_lo [expr {$y_res - $rlen / 2.0 - 2.05}]
    set pad_bot_hi [expr {$y_res - $rlen / 2.0 + 0.055}]
    for {set b 0} {$b < $rbars - 1} {incr b} {
        set xa [lindex $bar $b]; set xb [lindex $bar [expr {$b + 1}]]
        if {$b % 2 == 0} {
            rect metal1 [expr {min($xa,$xb) - 0.125}] $pad_bot_lo [expr {max($xa,$xb) + 0.125}] $pad_bot_hi
        } else {
            rect metal1 [expr {min($xa,$xb) - 0.125}] $pad_top_lo [expr {max($xa,$xb) + 0.125}] $pad_top_hi
        }
    }
    set x0 [lindex $bar 0]
    rect metal1 [expr {$x0 - 0.2}] [expr {$pad_top_hi - 1.0}] [expr {$x0 + 0.2}] [expr {$y_nk_via + 0.25}]
    via1 $x0 $y_nk_via
    set xl [lindex $bar end]
    rect metal1 [expr {$xl - 0.125}] [expr {$pad_bot_lo + 0.5}] [expr {$xl + 0.125}] $y_vss_hi

    # resistor guard ring to VSS
    rect metal1 [expr {$xr - $rhalf}] $y_vss_lo [expr {$xr + $rhalf}] $y_vss_hi
    rect mcon [expr {$xr - $rhalf + 0.2}] $y_res_bot [expr {$xr + $rhalf - 0.2}] [expr {$y_res_bot + 0.17}]

    # switches; offsets from the generator's one-finger nfet with its gate contact below
    set ys [expr {$y_nk_via - 1.2 - $w / 2.0}]
    set sw [devcell $type w $w l 0.15 nf 1 topc 0 botc 1]
    set xs_first [expr {$X + $m * ($xr_local + $rhalf + $res_group_extra + $sw_ring)}]
    set xd_far $x0
    for {set k 0} {$k < $n} {incr k} {
        set xsw [expr {$xs_first + $m * $k * $sw_pitch}]
        place $sw $xsw $ys
        load $top
        # drain up to N
        set xd [expr {$xsw - $m * 0.3775}]
        rect metal1 [expr {$xsw - $m * 0.335}] [expr {$ys + $w / 2.0}] [expr {$xsw - $m * 0.105}] [expr {$ys + $w / 2.0 + 1.0}]
        rect metal1 [expr {$xsw - $m * 0.65}] [expr {$ys + $w / 2.0 + 0.95}] [expr {$xsw - $m * 0.105}] [expr {$ys + $w / 2.0 + 1.45}]
        via1 $xd $y_nk_via
        set xd_far $xd
        # source to the guard ring in local interconnect
        rect locali [expr {$xsw + $m * 0.135}] [expr {$ys + $w / 2.0}] [expr {$xsw + $m * 0.305}] [expr {$ys + $w / 2.0 + 0.65}]
        # guard ring to VSS on the outer side
        rect mcon [expr {$xsw + $m * 0.705}] [expr {$ys - $w / 2.0}] [expr {$xsw + $m * 0.875}] [expr {$ys + $w / 2.0}]
        rect metal1 [expr {$xsw + $m * 0.675}] [expr {$ys + $w / 2.0 + 0.1}] [expr {$xsw + $m * 0.905}] [expr {$y_vss_lo + 1.0}]
        # gate down to its rail
        set yg [expr {$ys - $w / 2.0 - 1.275}]
        rect metal1 [expr {$xsw - 0.145}] [expr {$ys - $w / 2.0 - 0.1}] [expr {$xsw + 0.145}] $yg
        rect metal1 [expr {$xsw - 0.25}] [expr {$yg - 0.275}] [expr {$xsw + 0.25}] [expr {$yg + 0.275}]
        via1 $xsw $yg
        set yr [dict get $rail_y $gate]
        rect metal2 [expr {$xsw - 0.3}] [expr {$yg + 0.3}] [expr {$xsw + 0.3}] [expr {$yr - 0.3}]
        via2 $xsw $yr
    }

    # N: bottom plate down to the bar joining resistor and drains
    rect metal2 [expr {min($x0, $xd_far) - 0.3}] $y_nk_lo [expr {max($x0, $xd_far) + 0.3}] $y_nk_hi
    set xn [expr {$x0 + $m * 1.16}]
    set plate_edge [expr {$X + $m * ($s / 2.0 + 0.93 - 1.0)}]
    set xa [expr {$xn - $m * 0.5}]
    if {$m * ($plate_edge - $xa) < 0} { set xa $plate_edge }
    rect metal3 $xa $y_nk_lo [expr {$xn + $m * 0.5}] [expr {-($s + 0.4) + 0.5}]
    via2 $xn $y_nk_via
}

# ---- rails and ports
puts "xo_varcap: rails and ports"
rect metal4 0 $y_xs_lo $x_right $y_xs_hi
rect metal1 0 $y_vss_lo $x_right [expr {$y_vss_lo + 2.0}]
dict for {net y} $rail_y {
    rect metal3 0 [expr {$y - $rail_half}] $x_right [expr {$y + $rail_half}]
}
set ports [list XS metal4 [expr {($y_xs_lo + $y_xs_hi) / 2.0}] \
    VCTRL metal3 [dict get $rail_y VCTRL] \
    TRIM_CAP0 metal3 [dict get $rail_y TRIM_CAP0] \
    TRIM_CAP1 metal3 [dict get $rail_y TRIM_CAP1] \
    TRIM_CAP2 metal3 [dict get $rail_y TRIM_CAP2] \
    VSS metal1 [expr {$y_vss_lo + 1.0}]]
set index 1
foreach {net layer y} $ports {
    box values 0.2um [expr {$y - 0.2}]um 0.6um [expr {$y + 0.2}]um
    label $net w $layer
    port make $index
    incr index
}

# ---- write
select top cell
box values 0 0 0 0
set y_bottom [expr {[dict get $rail_y TRIM_CAP2] - $rail_half}]
puts "xo_varcap: [format %.2f $x_right] um wide, [format %.2f [expr {$y_xs_hi - $y_bottom}]] um tall"
gds write $out/xo_varcap.gds
cellname delete (UNNAMED)
cd $mag
writeall force
puts "xo_varcap: wrote $out/xo_varcap.gds, and $mag/xo_varcap.mag with its device cells"
quit -noprompt
