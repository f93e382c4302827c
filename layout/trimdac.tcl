cellname create trimdac
load trimdac

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# square contact of half-width h centred on (x, y)
proc cut {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# stacked vias from metal1 up to metal3, and up to metal4
proc stack3 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    cut metal2 $x $y 0.2
    cut metal3 $x $y 0.25
    cut via1 $x $y 0.13
    cut via2 $x $y 0.14
}

proc stack {x y} {
    stack3 $x $y
    cut metal4 $x $y 0.2
    cut via3 $x $y 0.16
}

proc label_net {net layer x0 y0 x1 y1 {port 0}} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    if {$port > 0} {
        port make $port
    }
}

proc place {cell x y {orient ""}} {
    load trimdac
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.5 l 14 nf 1 guard 0 \
    topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]

# unit array: 17 x 19 units inside a ring of dummies, 15.8 x 9.5 um a unit
set px 15.8
set py 9.5
set cols 19
set rows 21
set cc 9
set rc 10
set nets {bias half cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7}
set xr [expr {($cols-1)*$px + 7.6}]
set xb0 [expr {$xr + 3.0}]
foreach net $nets {
    set bus($net) [expr {$xb0 + [lsearch $nets $net]*1.0}]
}

# common centroid: every net takes mirrored pairs about the centre unit, interleaved by radius
for {set c 0} {$c < $cols} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set role($c,$r) dummy
    }
}

# bit 0 takes the centre and the half-step unit its right neighbour, whose mirror stays a dummy
set role($cc,$rc) cell0
set role([expr {$cc+1}],$rc) half
set reps {}
for {set c 1} {$c < $cols-1} {incr c} {
    for {set r 1} {$r < $rows-1} {incr r} {
        if {$r > $rc || ($r == $rc && $c > $cc+1)} {
            set dx [expr {($c-$cc)*$px}]
            set dy [expr {($r-$rc)*$py}]
            lappend reps [list $c $r [expr {hypot($dx,$dy)}] [expr {atan2($dy,$dx)}]]
        }
    }
}
set reps [lsort -real -index 3 $reps]
set reps [lsort -real -index 2 $reps]
set pairs {bias 32 cell7 64 cell6 32 cell5 16 cell4 8 cell3 4 cell2 2 cell1 1}
set total 159
foreach {net n} $pairs {
    set taken($net) 0
}
for {set i 0} {$i < $total} {incr i} {
    set best ""
    set most -1e9
    foreach {net n} $pairs {
        set deficit [expr {$n*($i+1.0)/$total - $taken($net)}]
        if {$deficit > $most + 1e-9} {
            set most $deficit
            set best $net
        }
    }
    incr taken($best)
    lassign [lindex $reps $i] c r
    set role($c,$r) $best
    set role([expr {2*$cc-$c}],[expr {2*$rc-$r}]) $best
}

for {set c 0} {$c < $cols} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set x [expr {$c*$px}]
        set y [expr {$r*$py}]
        place $unit $x $y
        rect metal1 [expr {$x-7.275}] [expr {$y-1.25}] [expr {$x-7.015}] [expr {$y-0.6}]
        set net $role($c,$r)
        if {$net eq "dummy"} {
            rect metal1 [expr {$x-7.275}] [expr {$y+0.4}] [expr {$x-6.9}] [expr {$y+0.985}]
            rect metal1 [expr {$x+6.9}] [expr {$y+0.4}] [expr {$x+7.275}] [expr {$y+0.985}]
            continue
        }
        rect metal1 [expr {$x-0.3}] [expr {$y+0.655}] [expr {$x+0.3}] [expr {$y+1.085}]
        cut via1 $x [expr {$y+0.87}] 0.13
        set xd [expr {$x+7.145}]
        rect metal1 [expr {$xd-0.13}] [expr {$y-0.85}] [expr {$xd+0.13}] [expr {$y-0.49}]
        cut metal2 $xd [expr {$y-0.67}] 0.2
        cut via1 $xd [expr {$y-0.67}] 0.13
        cut via2 $xd [expr {$y-0.67}] 0.14
        set yt [expr {$y + 1.6 + [lsearch $nets $net]*0.7}]
        if {![info exists first($r,$net)]} {
            set first($r,$net) $xd
        }
        rect metal3 [expr {$xd-0.2}] [expr {$y-0.95}] [expr {$xd+0.2}] [expr {$yt+0.2}]
        cut via3 $xd $yt 0.16
    }
}

# rails, substrate taps, gate lines and drain tracks of each row
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r*$py}]
    rect metal1 -8.2 [expr {$y-1.65}] [expr {$xr+1.8}] [expr {$y-1.2}]
    rect psubdiff -8.0 [expr {$y-1.6}] $xr [expr {$y-1.25}]
    rect psubdiffcont -7.8 [expr {$y-1.51}] [expr {$xr-0.2}] [expr {$y-1.34}]
    rect locali -7.9 [expr {$y-1.6}] [expr {$xr-0.1}] [expr {$y-1.25}]
    rect mcon -7.8 [expr {$y-1.51}] [expr {$xr-0.2}] [expr {$y-1.34}]
    if {$r == 0 || $r == $rows-1} {
        continue
    }
    rect metal2 -8.0 [expr {$y+0.67}] [expr {$bus(bias)+0.2}] [expr {$y+1.07}]
    cut via2 $bus(bias) [expr {$y+0.87}] 0.14
    foreach net $nets {
        if {![info exists first($r,$net)]} {
            continue
        }
        set yt [expr {$y + 1.6 + [lsearch $nets $net]*0.7}]
        rect metal4 [expr {$first($r,$net)-0.3}] [expr {$yt-0.2}] [expr {$bus($net)+0.2}] [expr {$yt+0.2}]
        cut via3 $bus($net) $yt 0.16
    }
}
rect metal1 [expr {$xr+0.8}] -1.65 [expr {$xr+1.8}] [expr {($rows-1)*$py-1.2}]

# steering switches, one row a bit and one for the half-step cell; fingers of 0.42 um, 2^k a bit
# cascodes between the buses and the switches: a vdd column for their gates, then up to 24 um of devices
set xcv [expr {$bus(cell7) + 1.5}]
set xc0 [expr {$xcv + 1.0}]
set xs0 [expr {$xc0 + 25.5}]
set xa0 [expr {$xs0 + 1.0}]
set xjog [expr {$xa0 - 1.4}]
set xg [expr {$xa0 + 128*0.48 + 1.0}]
set xouta [expr {$xg + 0.5}]
set xb0s [expr {$xg + 2.0}]
set xoutb [expr {$xb0s + 128*0.48 + 1.5}]
set xvss [expr {$xoutb + 1.5}]
set xn [expr {$xvss + 2.0}]
set xp [expr {$xn + 3.5}]
set xvdd [expr {$xp + 2.4}]
set xmid [expr {($xn + $xp)/2.0}]

# low-threshold switch fingers from contact x0: sources down to the steering bar, drains up to the output bar
proc steering {x0 ys fingers gate_y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf $fingers \
        guard 0 topc 1 botc 1 full_metal 1 viasrc 100 viadrn 100 viagate 100]
    place $cell [expr {$x0 + $fingers*0.24}] $ys
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$x0 + $i*0.48}]
        rect metal1 [expr {$x-0.13}] [expr {$ys-0.2}] [expr {$x+0.13}] [expr {$ys+0.2}]
        rect metal2 [expr {$x-0.13}] [expr {$ys-0.16}] [expr {$x+0.19}] [expr {$ys+0.16}]
        cut via1 $x $ys 0.13
        if {$i % 2 == 0} {
            rect metal2 [expr {$x-0.13}] [expr {$ys-1.9}] [expr {$x+0.13}] [expr {$ys+0.13}]
        } else {
            rect metal2 [expr {$x-0.13}] [expr {$ys-0.13}] [expr {$x+0.13}] [expr {$ys+1.9}]
        }
    }
    set xl [expr {$x0 - 0.73}]
    set xe [expr {$x0 + $fingers*0.48 - 0.1}]
    rect metal1 $xl [expr {$ys+0.37}] $xe [expr {$ys+0.6}]
    rect metal1 $xl [expr {$ys-0.6}] $xe [expr {$ys-0.37}]
    rect metal1 $xl [expr {$ys-1.2}] [expr {$x0-0.47}] [expr {$ys+0.8}]
    stack [expr {$x0-0.6}] [expr {$ys+$gate_y}]
}

# cascode of a row, gate on vdd: the bus joins the sources through the cell bar at ys-1.7, the drains
# join the steering bar at ys+1.45, which drops to ys-1.7 at xjog and runs under the switches.
# Parallel devices of one size; the gate contact sits W/2 + 0.16 um above the diffusion's centre
set cascodes {cell0 {0.42 7.5 1} cell1 {0.42 3.75 1} cell2 {0.45 2 1} cell3 {0.9 2 1} cell4 {1.8 2 1}
    cell5 {1.8 2 2} cell6 {1.8 2 4} cell7 {1.8 2 8} half {0.42 7.5 1}}
proc cascode {net ys} {
    global cascodes bus xcv xc0 xjog
    lassign [dict get $cascodes $net] w l count
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0 \
        topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set yp [expr {$ys-0.155}]
    set yg [expr {$yp + $w/2.0 + 0.275}]
    set half [expr {$l/2.0 + 0.145}]
    for {set i 0} {$i < $count} {incr i} {
        set xd [expr {$xc0 + $l/2.0 + 0.3 + $i*($l+1.0)}]
        place $cell $xd $ys
        foreach side {-1 1} {
            set x [expr {$xd + $side*$half}]
            rect metal1 [expr {$x-0.13}] [expr {$yp-0.18}] [expr {$x+0.13}] [expr {$yp+0.18}]
            cut metal2 $x $yp 0.2
            cut via1 $x $yp 0.13
            if {$side < 0} {
                rect metal2 [expr {$x-0.13}] [expr {$ys-1.9}] [expr {$x+0.13}] $yp
            } else {
                rect metal2 [expr {$x-0.13}] $yp [expr {$x+0.13}] [expr {$ys+1.65}]
            }
        }
    }
    set xlast $xd
    rect metal2 [expr {$bus($net)-0.2}] [expr {$ys-1.9}] [expr {$xlast-$half+0.13}] [expr {$ys-1.5}]
    cut via2 $bus($net) [expr {$ys-1.7}] 0.14
    rect metal2 [expr {$xc0 + $l + 0.3 - 0.13}] [expr {$ys+1.25}] [expr {$xjog+0.15}] [expr {$ys+1.65}]
    rect metal2 [expr {$xjog-0.15}] [expr {$ys-1.9}] [expr {$xjog+0.15}] [expr {$ys+1.65}]
    label_net [string map {cell st half sth} $net] metal2 [expr {$xjog-0.15}] [expr {$ys-0.2}] \
        [expr {$xjog+0.15}] [expr {$ys+0.2}]
    rect metal1 [expr {$xcv-0.13}] [expr {$yg-0.115}] [expr {$xlast+$l/2.0-0.02}] [expr {$yg+0.115}]
    stack3 $xcv $yg
}

set rows_s {cell0 1 cell1 2 cell2 4 cell3 8 cell4 16 cell5 32 cell6 64 cell7 128 half 1}
set inputs {trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 cal}
set port_index {trim7 1 trim6 2 trim5 3 trim4 4 trim3 5 trim2 6 trim1 7 trim0 8 cal 9 outa 10 outb 11 vdd 12 vss 13}
set pcell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 \
    topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
set ncell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 \
    topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
set j 0
foreach {net fingers} $rows_s {
    set ys [expr {20.0 + $j*5.0}]
    set input [lindex $inputs $j]
    set x_b [expr {$xb0s}]

    # the half-step row dumps to vdd through slot a and steers to outb through slot b while cal is high
    if {$net eq "half"} {
        steering $xa0 $ys 1 -1.0
        steering $xb0s $ys 1 0.6
        rect metal2 [expr {$xa0+0.35}] [expr {$ys+1.5}] [expr {$xa0+0.61}] [expr {$ys+1.9}]
        cut metal2 [expr {$xa0+0.48}] [expr {$ys+1.7}] 0.2
        cut metal3 [expr {$xa0+0.48}] [expr {$ys+1.7}] 0.25
        cut via2 [expr {$xa0+0.48}] [expr {$ys+1.7}] 0.14
        cut via3 [expr {$xa0+0.48}] [expr {$ys+1.7}] 0.16
        rect metal4 [expr {$xa0+0.28}] [expr {$ys+1.5}] [expr {$xvdd+0.2}] [expr {$ys+1.9}]
        cut via3 $xvdd [expr {$ys+1.7}] 0.16
        rect metal4 [expr {$xa0-0.8}] [expr {$ys-1.2}] [expr {$xmid+0.2}] [expr {$ys-0.8}]
        rect metal4 [expr {$xb0s-0.8}] [expr {$ys+0.4}] [expr {$xmid+0.2}] [expr {$ys+0.8}]
    } else {
        steering $xa0 $ys $fingers 0.6
        steering $xb0s $ys $fingers -1.0
        rect metal2 [expr {$xa0+0.35}] [expr {$ys+1.5}] [expr {$xouta+0.2}] [expr {$ys+1.9}]
        cut via2 $xouta [expr {$ys+1.7}] 0.14
        rect metal4 [expr {$xa0-0.8}] [expr {$ys+0.4}] [expr {$xmid+0.2}] [expr {$ys+0.8}]
        rect metal4 [expr {$xb0s-0.8}] [expr {$ys-1.2}] [expr {$xmid+0.2}] [expr {$ys-0.8}]
    }
    rect metal2 [expr {$xb0s+0.35}] [expr {$ys+1.5}] [expr {$xoutb+0.2}] [expr {$ys+1.9}]
    cut via2 $xoutb [expr {$ys+1.7}] 0.14
    cascode $net $ys
    rect metal2 [expr {$xjog-0.15}] [expr {$ys-1.9}] [expr {$xb0s+$fingers*0.48+0.13}] [expr {$ys-1.5}]

    # inverter: input bar over both gates, output joined below
    place $ncell $xn [expr {$ys+0.155}]
    place $pcell $xp [expr {$ys-0.03}]
    rect metal1 [expr {$xn-0.145}] [expr {$ys+0.37}] [expr {$xp+0.145}] [expr {$ys+0.645}]
    rect metal1 [expr {$xmid-0.2}] [expr {$ys+0.37}] [expr {$xmid+0.2}] [expr {$ys+0.8}]
    stack $xmid [expr {$ys+0.6}]
    rect metal1 [expr {$xn+0.09}] [expr {$ys-1.2}] [expr {$xn+0.35}] [expr {$ys-0.1}]
    rect metal1 [expr {$xp-0.35}] [expr {$ys-1.2}] [expr {$xp-0.09}] [expr {$ys-0.5}]
    rect metal1 [expr {$xn+0.09}] [expr {$ys-1.2}] [expr {$xp-0.09}] [expr {$ys-0.8}]
    stack $xmid [expr {$ys-1.0}]
    rect metal1 [expr {$xn-0.35}] [expr {$ys-0.2}] [expr {$xn-0.09}] [expr {$ys+0.2}]
    cut via1 [expr {$xn-0.22}] $ys 0.13
    rect metal2 [expr {$xvss-0.2}] [expr {$ys-0.2}] [expr {$xn-0.09}] [expr {$ys+0.2}]
    cut via2 $xvss $ys 0.14
    rect metal1 [expr {$xp+0.09}] [expr {$ys-0.41}] [expr {$xp+0.35}] [expr {$ys-0.01}]
    cut via1 [expr {$xp+0.22}] [expr {$ys-0.21}] 0.13
    rect metal2 [expr {$xp+0.09}] [expr {$ys-0.41}] [expr {$xvdd+0.2}] [expr {$ys-0.01}]
    cut via1 [expr {$xp+1.2}] [expr {$ys-0.21}] 0.13
    cut via2 $xvdd [expr {$ys-0.21}] 0.14
    label_net $input metal4 [expr {$xmid-0.2}] [expr {$ys+0.4}] [expr {$xmid+0.2}] [expr {$ys+0.8}] [dict get $port_index $input]

    # substrate tap between switch rows, tied to both vss buses
    set yt [expr {$ys+2.5}]
    rect metal1 [expr {$xr+0.8}] [expr {$yt-0.25}] [expr {$xvss+0.2}] [expr {$yt+0.25}]
    rect psubdiff $xc0 [expr {$yt-0.2}] [expr {$xvss-0.5}] [expr {$yt+0.2}]
    rect psubdiffcont [expr {$xc0+0.2}] [expr {$yt-0.085}] [expr {$xvss-0.7}] [expr {$yt+0.085}]
    rect locali [expr {$xc0+0.1}] [expr {$yt-0.2}] [expr {$xvss-0.6}] [expr {$yt+0.2}]
    rect mcon [expr {$xc0+0.2}] [expr {$yt-0.085}] [expr {$xvss-0.7}] [expr {$yt+0.085}]
    cut metal2 $xvss $yt 0.2
    cut via1 $xvss $yt 0.13
    cut via2 $xvss $yt 0.14
    incr j
}
set ys_low 20.0
set ys_high [expr {20.0 + 8*5.0}]

# n-well of the inverter pfets with its tap
rect nwell [expr {$xp-1.0}] [expr {$ys_low-1.5}] [expr {$xp+1.7}] [expr {$ys_high+1.5}]
rect nsubdiff [expr {$xp+1.0}] [expr {$ys_low-1.2}] [expr {$xp+1.4}] [expr {$ys_high+1.2}]
rect nsubdiffcont [expr {$xp+1.115}] [expr {$ys_low-1.0}] [expr {$xp+1.285}] [expr {$ys_high+1.0}]
rect locali [expr {$xp+1.0}] [expr {$ys_low-1.2}] [expr {$xp+1.4}] [expr {$ys_high+1.2}]
rect mcon [expr {$xp+1.115}] [expr {$ys_low-1.0}] [expr {$xp+1.285}] [expr {$ys_high+1.0}]
rect metal1 [expr {$xp+1.0}] [expr {$ys_low-1.2}] [expr {$xp+1.4}] [expr {$ys_high+1.2}]

# replica branch: res_high_po snake from vdd straight into the diode units on bias
# 24 segments of 172 um at a pitch of 0.83 um, about 3.8 MOhm; the heads sit 1.08 um inside the segment ends
set nsnake 24
set lsnake 172
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $lsnake nx $nsnake snake 1 \
    guard 0 full_metal 1]
set xsnake -21.1
set ysnake 96.0
place $res $xsnake $ysnake
set xh1 [expr {$xsnake-($nsnake-1)*0.415}]
set xh2 [expr {$xsnake+($nsnake-1)*0.415}]
set yh [expr {$ysnake-$lsnake/2.0+1.08}]
foreach xh [list $xh1 $xh2] {
    rect mcon [expr {$xh-0.085}] [expr {$yh-0.8}] [expr {$xh+0.085}] [expr {$yh+0.8}]
    rect metal1 [expr {$xh-0.15}] [expr {$yh-0.9}] [expr {$xh+0.15}] [expr {$yh+0.9}]
}

rect metal1 [expr {$xh2-0.15}] -4.2 [expr {$xh2+0.15}] $yh
stack $xh2 -4.0
rect metal4 [expr {$xh2-0.2}] -4.2 [expr {$bus(bias)+0.2}] -3.8
cut via3 $bus(bias) -4.0 0.16

rect metal1 [expr {$xh1-0.15}] -8.2 [expr {$xh1+0.15}] $yh
stack $xh1 -8.0
rect metal4 [expr {$xh1-0.2}] -8.2 [expr {$xvdd+0.2}] -7.8
cut via3 $xvdd -8.0 0.16

# vertical buses
set ytop [expr {($rows-2)*$py + 1.6 + 9*0.7 + 0.2}]
set ybot [expr {$py + 1.6 - 0.2}]
foreach net $nets {
    set y0 $ybot
    if {$net eq "bias"} {
        set y0 -4.2
    }
    rect metal3 [expr {$bus($net)-0.2}] $y0 [expr {$bus($net)+0.2}] $ytop
    label_net $net metal3 [expr {$bus($net)-0.2}] [expr {$ytop-1.0}] [expr {$bus($net)+0.2}] $ytop
}
rect metal3 [expr {$xouta-0.2}] [expr {$ys_low+1.5}] [expr {$xouta+0.2}] [expr {$ys_high+1.9}]
rect metal3 [expr {$xoutb-0.2}] [expr {$ys_low+1.5}] [expr {$xoutb+0.2}] [expr {$ys_high+1.9}]
rect metal3 [expr {$xvss-0.2}] [expr {$ys_low-0.2}] [expr {$xvss+0.2}] [expr {$ys_high+2.7}]
rect metal3 [expr {$xvdd-0.2}] -8.2 [expr {$xvdd+0.2}] [expr {$ys_high+1.9}]
rect metal3 [expr {$xcv-0.2}] -8.2 [expr {$xcv+0.2}] [expr {$ys_high+1.5}]
cut via3 $xcv -8.0 0.16

# ports
label_net outa metal3 [expr {$xouta-0.2}] [expr {$ys_high+0.9}] [expr {$xouta+0.2}] [expr {$ys_high+1.9}] 10
label_net outb metal3 [expr {$xoutb-0.2}] [expr {$ys_high+0.9}] [expr {$xoutb+0.2}] [expr {$ys_high+1.9}] 11
label_net vdd metal3 [expr {$xvdd-0.2}] [expr {$ys_high+0.9}] [expr {$xvdd+0.2}] [expr {$ys_high+1.9}] 12
label_net vss metal1 [expr {$xr+0.8}] 10.0 [expr {$xr+1.8}] 11.0 13

select top cell
gds write build/layout/trimdac.gds
quit -noprompt
