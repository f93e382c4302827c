drc off
snap internal
load vtc_pair -silent
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc pad {layer x y wx wy} {
    rect $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# via1 pads are elongated along x so that they fit between close metal1 lines
proc via1 {x y} {
    pad metal1 $x $y 0.32 0.26
    pad metal2 $x $y 0.32 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.5 0.5
    pad metal3 $x $y 0.5 0.5
    pad via2 $x $y 0.32 0.32
}

proc via3 {x y} {
    pad metal3 $x $y 0.6 0.6
    pad metal4 $x $y 0.6 0.6
    pad via3 $x $y 0.32 0.32
}

proc stack12 {x y} { via1 $x $y; via2 $x $y }

proc pin {name layer x y {wx 0.3} {wy 0.3}} {
    pad $layer $x $y $wx $wy
    box [expr {round(($x - 0.05) * 200)}] [expr {round(($y - 0.05) * 200)}] [expr {round(($x + 0.05) * 200)}] [expr {round(($y + 0.05) * 200)}]
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    box [expr {round(($x - 0.05) * 200)}] [expr {round(($y - 0.05) * 200)}] [expr {round(($x + 0.05) * 200)}] [expr {round(($y + 0.05) * 200)}]
    label $name c $layer
}

# generated device centred on x y
proc place {name device x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {round($x * 200 - $w / 2.0)}] [expr {round($y * 200 - $h / 2.0)}]
    select clear
}

# single-finger transistor: source to the body ring on the left, drain out to the right,
# gate from the top or bottom pad
proc mos {name type w l x y gate {rail b}} {
    if {$type eq "n"} { set gap 0.275; set half [expr {$w / 2.0 + 0.785}] } else { set gap 0.32; set half [expr {$w / 2.0 + 0.83}] }
    if {$rail eq "b"} { set vias {viagb 100} } else { set vias {viagt 100} }
    place $name sky130_fd_pr__${type}fet_01v8 $x $y 0 w $w l $l nf 1 guard 1 {*}$vias
    set sd [expr {$l / 2.0 + 0.145}]
    set ring [expr {$l / 2.0 + 0.715}]
    hwire locali [expr {$x - $ring}] [expr {$x - $sd}] $y 0.17
    set out [expr {$x + $ring + 0.5}]
    hwire metal1 [expr {$x + $sd}] $out $y 0.23
    set gy [expr {$y + ($gate eq "t" ? 1 : -1) * ($w / 2.0 + $gap)}]

    # the unused gate pad alone is below the metal1 minimum area
    if {$l < 1} { pad metal1 $x [expr {2 * $y - $gy}] 0.6 0.23 }
    return [list $out $gy [expr {$y - $half}] [expr {$y + $half}]]
}

# rows
set cap 6.5
set nrow2 20.5
set prow1 31.0
set nrow1 46.0
set nrow3 76.0
set prow3 88.0
set trackramp 27.0
set trackclk 28.5
set trackf 43.0
set trackx 44.5
set tracklogic 81.0
set trackclk3 79.9

# ramp capacitors: dummy, a, b, b, a, dummy in one row, left half mirrored so that
# every bottom-plate contact faces outwards
set units {dummy0 -37.5 1 c1a1 -22.5 1 c1b1 -7.5 1 c1b2 7.5 0 c1a2 22.5 0 dummy1 37.5 0}
# the generated cell is centred 0.73 um off its top plate
foreach {name x flip} $units {
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + ($flip ? -0.73 : 0.73)}] $cap $flip w 11.98 l 11.98
}
set c6 2
place c6a sky130_fd_pr__cap_mim_m3_1 -48.73 $cap 1 w $c6 l $c6
place c6b sky130_fd_pr__cap_mim_m3_1 48.73 $cap 0 w $c6 l $c6

# common bottom plate on vss
rect metal3 -52 -2.5 52 12.69
hwire metal2 -55 55 -1.5 0.5
foreach x {-45 -30 -15 0 15 30 45} { via2 $x -1.5 }

# dummies shorted
rect metal4 -45.0 [expr {$cap - 2}] -43.2 [expr {$cap + 2}]
rect metal4 43.2 [expr {$cap - 2}] 45.0 [expr {$cap + 2}]

# a and b units joined by metal2 lines of the same length above the row
foreach x {-48 48} y {16.6 16.6} {
    rect metal4 [expr {$x - 0.5}] [expr {$cap + $c6 / 2.0 - 0.7}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    via3 $x $y
}
foreach x {-22.5 22.5 -7.5 7.5} y {16.6 16.6 18.0 18.0} {
    rect metal4 [expr {$x - 0.5}] [expr {$cap + 1.3}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    via3 $x $y
    via2 $x $y
}
hwire metal2 -22.5 22.5 16.6 0.4
hwire metal2 -22.5 22.5 18.0 0.4
via2 0 18.0
vwire metal3 -22.5 16.6 $trackramp
vwire metal3 0 18.0 $trackramp
vwire metal3 -48 16.6 $tracklogic
vwire metal3 48 16.6 $tracklogic

# reset switches and threshold devices
set mn1a [mos mn1a n 2 0.15 -17 [expr {$nrow2 + 1.785}] t]
set mn2a [mos mn2a n 0.42 8 -7 [expr {$nrow2 + 0.995}] t]
set mn2b [mos mn2b n 0.42 8 7 [expr {$nrow2 + 0.995}] t]
set mn1b [mos mn1b n 2 0.15 17 [expr {$nrow2 + 1.785}] t]
hwire metal1 -57 57 $nrow2 0.23

foreach dev [list $mn1a $mn1b] x {-17 17} {
    lassign $dev out gy
    vwire metal1 $out [expr {$nrow2 + 1.785}] $trackramp 0.23
    via1 $out $trackramp
    vwire metal1 $x $gy $trackclk 0.23
    via1 $x $trackclk
}
foreach dev [list $mn2a $mn2b] x {-7 7} {
    lassign $dev out gy
    vwire metal1 $x $gy $trackramp 0.23
    via1 $x $trackramp
    vwire metal1 $out [expr {$nrow2 + 0.995}] $trackx 0.23
    via1 $out $trackx
}

# MP3 pair, each in its own n-well with the ring as V1
set mp3y [expr {$prow1 + 4.83}]
foreach name {mp3a mp3b} x {-4 4} {
    lassign [mos $name p 8 1 $x $mp3y t] out gy
    vwire metal1 $out $trackramp $mp3y 0.23
    via1 $out $trackramp
    vwire metal1 $x $gy $trackf 0.3
    via1 $x $trackf
}

# ramp and clock tracks
via2 -22.5 $trackramp
hwire metal2 -22.5 -2.285 $trackramp
via2 0 $trackramp
hwire metal2 0 18.29 $trackramp
hwire metal2 -44 17 $trackclk
via2 -44 $trackclk
via2 15.5 $trackclk

# V1 taps on the ring
via1 -4.6 $prow1
via2 -10 $prow1
hwire metal2 -10 -4.6 $prow1
via1 4.6 $prow1
via2 10.5 $prow1
hwire metal2 4.6 10.5 $prow1

# followers: ten fingers, even strips to f and odd strips to vdd on metal2 straps
set mn3y [expr {$nrow1 + 10.785}]
foreach name {mn3a mn3b} x {-6 6} {
    place $name sky130_fd_pr__nfet_01v8 $x $mn3y 0 w 20 l 0.15 nf 10 guard 1 viagb 100
    for {set k 0} {$k <= 10} {incr k} {
        set sx [expr {$x - 2.4 + 0.48 * $k}]
        set sy [expr {$mn3y + ($k % 2 ? 5 : -5)}]
        pad metal1 $sx $sy 0.32 0.5
        pad via1 $sx $sy 0.26 0.26
        pad metal2 $sx $sy 0.32 0.32
    }
    hwire metal2 [expr {$x - 2.4}] [expr {$x + 2.4}] [expr {$mn3y - 5}] 0.32
    hwire metal2 [expr {$x - 1.92}] [expr {$x + 1.92}] [expr {$mn3y + 5}] 0.32
    rect metal1 [expr {$x - 1.825}] [expr {$mn3y + 10.16}] [expr {$x + 2.305}] [expr {$mn3y + 10.39}]
    rect metal1 [expr {$x - 2.305}] [expr {$mn3y - 10.39}] [expr {$x + 1.825}] [expr {$mn3y - 10.16}]
    foreach side {1 -1} {
        set gy [expr {$mn3y + $side * 10.275}]
        via1 [expr {$x + 1.6}] $gy
        via2 [expr {$x + 1.6}] $gy
    }
    vwire metal3 [expr {$x + 1.6}] [expr {$mn3y - 10.275}] [expr {$mn3y + 10.275}]
}
hwire metal1 -57 57 $nrow1 0.23

# f to the MP3 gate and the R2 chain, vdd from the drains to the logic rail
hwire metal2 -14.175 -3.6 [expr {$mn3y - 5}] 0.32
hwire metal2 3.6 12.285 [expr {$mn3y - 5}] 0.32
hwire metal2 -7.92 -2.0 [expr {$mn3y + 5}] 0.32
hwire metal2 4.08 9.0 [expr {$mn3y + 5}] 0.32
foreach x {-14.175 12.285} {
    via2 $x [expr {$mn3y - 5}]
    via2 $x $trackf
}
hwire metal2 -14.175 -4 $trackf
hwire metal2 4 12.285 $trackf
foreach x {-2.0 9.0} {
    via2 $x [expr {$mn3y + 5}]
    vwire metal3 $x [expr {$mn3y + 5}] $prow3
    stack12 $x $prow3
}

# x from the threshold devices to the logic
hwire metal2 -48 -1.785 $trackx
hwire metal2 12.215 48 $trackx
via2 -48 $trackx
via2 48 $trackx

# output logic: clock inverter, precharge, three inverters, the same for both sides
foreach side {a b} base {-38 18} {
    set c0 $base
    set c1 [expr {$base + 5}]
    set c2 [expr {$base + 10}]
    set c3 [expr {$base + 15}]
    set c4 [expr {$base + 20}]
    set cols {}

    # the first inverter on x is long, because its threshold mismatch sets the level at which
    # the slowly falling drain is read, and the offset this gives grows with temperature
    foreach n {4 5 6 7} p {4 5 6 7} cx [list $c0 $c2 $c3 $c4] wn {0.42 1.68 0.42 1} wp {0.84 3.36 0.84 2} l {0.15 0.6 0.15 0.15} {
        set hn [expr {$wn / 2.0 + 0.785}]
        set hp [expr {$wp / 2.0 + 0.83}]
        set yn [expr {$nrow3 + $hn}]
        set yp [expr {$prow3 - $hp}]
        lassign [mos mn$n$side n $wn $l $cx $yn t] out gn
        lassign [mos mp$p$side p $wp $l $cx $yp b t] out gp
        vwire metal1 $cx $gn $gp 0.23
        vwire metal1 $out $yn $yp 0.23
        lappend cols $cx $out
    }
    set yp [expr {$prow3 - 1.04}]
    lassign [mos mp1$side p 0.42 0.15 $c1 $yp b t] out1 gp1
    vwire metal1 $c1 $tracklogic $gp1 0.23
    vwire metal1 $out1 $tracklogic $yp 0.23

    # clkb to the precharge gate, x to the first inverter, then the chain
    lassign $cols x0 o0 x2 o2 x3 o3 x4 o4
    hwire metal1 $o0 $c1 $tracklogic 0.23
    hwire metal1 $out1 $x2 $tracklogic 0.23
    hwire metal1 $o2 $x3 $tracklogic 0.23
    hwire metal1 $o3 $x4 $tracklogic 0.23
    set outx($side) $o4
    set precharge($side) $out1
    set clkgate($side) $x0
}
hwire metal1 -57 57 $nrow3 0.23
hwire metal1 -57 57 $prow3 0.3

# clock to both clock inverters, x from the capacitors to the precharge drains
vwire metal3 -44 $trackclk $trackclk3
via2 -44 $trackclk3
hwire metal2 -44 $clkgate(a) $trackclk3
via1 $clkgate(a) $trackclk3
vwire metal3 15.5 $trackclk $trackclk3
via2 15.5 $trackclk3
hwire metal2 15.5 $clkgate(b) $trackclk3
via1 $clkgate(b) $trackclk3
via2 -48 $tracklogic
hwire metal2 -48 $precharge(a) $tracklogic
via1 $precharge(a) $tracklogic
via2 48 $tracklogic
hwire metal2 $precharge(b) 48 $tracklogic
via1 $precharge(b) $tracklogic

# R1 and R2 interdigitated a b b a, chains start and end on the bottom heads
proc resistors {name x y l count} {
    place $name sky130_fd_pr__res_high_po_1p41 $x $y 0 l $l nx $count guard 1 viagl 100 viagr 100
    set top [expr {$y + $l / 2.0 + 1.0}]
    set bottom [expr {$y - $l / 2.0 - 1.0}]
    set columns {}
    for {set k 0} {$k < $count} {incr k} { lappend columns [expr {$x + ($k - ($count - 1) / 2.0) * 1.89}] }
    for {set j 0} {$j < $count} {incr j 4} {
        # top: a spans over b, b neighbours joined directly
        span [lindex $columns $j] [lindex $columns [expr {$j + 3}]] $top
        rect metal1 [lindex $columns [expr {$j + 1}]] [expr {$top - 0.4}] [lindex $columns [expr {$j + 2}]] [expr {$top + 0.4}]
        if {$j + 4 < $count} {
            rect metal1 [lindex $columns [expr {$j + 3}]] [expr {$bottom - 0.4}] [lindex $columns [expr {$j + 4}]] [expr {$bottom + 0.4}]
            span [lindex $columns [expr {$j + 2}]] [lindex $columns [expr {$j + 5}]] $bottom
        }
    }
    return [list $columns $bottom [expr {(($count - 1) * 1.89 + 1.41) / 2.0 + 0.565}]]
}

proc span {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    hwire metal2 $x1 $x2 $y 0.32
}

set r1y [expr {$prow3 + 4.0 + 17.055}]
lassign [resistors r1 0 $r1y 28.82 8] r1cols r1bottom r1ring
set r2y [expr {$r1y + 17.055 + 4.0 + 55.035}]
lassign [resistors r2 0 $r2y 104.78 16] r2cols r2bottom r2ring

# R1: vdd on columns 1 and 7, V1 of a on column 0 and of b on column 6
foreach k {1 7} {
    vwire metal1 [lindex $r1cols $k] $prow3 $r1bottom 0.5
}
via1 [lindex $r1cols 0] $r1bottom
hwire metal2 -10 [lindex $r1cols 0] $r1bottom 0.32
via2 -10 $r1bottom
vwire metal3 -10 $prow1 $r1bottom
via1 [lindex $r1cols 6] $r1bottom
hwire metal2 [lindex $r1cols 6] 10.5 $r1bottom 0.32
via2 10.5 $r1bottom
vwire metal3 10.5 $prow1 $r1bottom

# R2: f of a on column 0 and of b on column 14, vss on columns 1 and 15
foreach k {0 14} {
    set x [lindex $r2cols $k]
    stack12 $x [expr {$r2bottom - 0.5}]
    vwire metal3 $x $trackf [expr {$r2bottom - 0.5}]
}
via1 [lindex $r2cols 1] [expr {$r2bottom + 0.6}]
hwire metal2 -$r2ring [lindex $r2cols 1] [expr {$r2bottom + 0.6}] 0.32
via1 -$r2ring [expr {$r2bottom + 0.6}]
rect metal1 [lindex $r2cols 15] [expr {$r2bottom - 0.4}] $r2ring [expr {$r2bottom + 0.4}]

# vss: resistor rings and rails to the trunks on both sides
foreach x [list -$r1ring $r1ring] { hwire metal1 $x [expr {$x < 0 ? -55.3 : 55.3}] [expr {$r1y - 10}] 0.3 }
foreach x [list -$r2ring $r2ring] { hwire metal1 $x [expr {$x < 0 ? -55.3 : 55.3}] [expr {$r2y - 40}] 0.3 }
foreach x {-55 55} {
    vwire metal2 $x -1.75 [expr {$r2y - 39}] 0.5
    foreach y [list $nrow2 $nrow1 $nrow3 [expr {$r1y - 10}] [expr {$r2y - 40}]] { via1 $x $y }
}

# ports and probed nets
pin vss metal1 -56 $nrow2 0.3 0.23
pin vdd metal1 -56 $prow3 0.3 0.3
pin clk metal2 0 $trackclk 0.3 0.3
pin ina metal1 -5.5 [expr {$mn3y + 10.275}] 0.3 0.23
pin inb metal1 6.5 [expr {$mn3y + 10.275}] 0.3 0.23
pin v1a metal2 -8 $prow1 0.3 0.3
pin v1b metal2 8 $prow1 0.3 0.3
pin outa metal1 $outx(a) [expr {$nrow3 + 3}] 0.23 0.3
pin outb metal1 $outx(b) [expr {$nrow3 + 3}] 0.23 0.3
tag rampa metal2 -12 $trackramp
tag rampb metal2 12 $trackramp
tag xa metal2 -30 $trackx
tag xb metal2 30 $trackx
tag fa metal2 -12 [expr {$mn3y - 5}]
tag fb metal2 11 [expr {$mn3y - 5}]

select top cell
drc on
drc check
drc catchup
drc count total
gds write build/layout/vtc_pair.gds
quit -noprompt
