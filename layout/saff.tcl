cellname create saff
load saff

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc label_net {net layer x0 y0 x1 y1 {port 0}} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    if {$port > 0} {
        port make $port
    }
}

# device table, left half from the axis outwards: name w l outer gate inner
set nfets {
    MN0a 1    0.15 vss  clk  tail
    MN1  1    0.15 sn   d    tail
    MN3  1    0.15 outn outp sn
    MN5  0.42 4    outn outp tail
    MN7a 0.84 0.15 q    outn n7
    MN7b 0.84 0.15 vss  qb   n7
}
set pfets {
    MP5  0.42 0.15 vdd  clk  sn
    MP3  1    0.15 vdd  outp outn
    MP1  0.42 0.15 vdd  clk  outn
    MP7a 0.84 0.15 vdd  outn q
    MP7b 0.84 0.15 vdd  qb   q
}
array set mirror {
    vss vss vdd vdd clk clk tail tail d db db d sn sp sp sn
    outn outp outp outn q qb qb q n7 n8 n8 n7
}

# tracks: bottom channel for nfet sources and drains, middle for gates, top for pfet sources and drains
set pitch 0.8
set bottom_nets {vss tail sn sp outn outp n7 n8 q qb}
set middle_nets {clk d db outn outp q qb}
set top_nets {sn sp outn outp q qb vdd}
set y_bottom 0.6
set y_nfet [expr {$y_bottom + [llength $bottom_nets]*$pitch + 0.4}]
set y_middle [expr {$y_nfet + 1.0 + 0.39 + 1.0}]
set y_pfet [expr {$y_middle + [llength $middle_nets]*$pitch + 0.6 + 0.435}]
set y_top [expr {$y_pfet + 1.0 + 1.0}]

foreach net $bottom_nets {
    set track(B,$net) [expr {$y_bottom + [lsearch $bottom_nets $net]*$pitch}]
}
foreach net $middle_nets {
    set track(M,$net) [expr {$y_middle + [lsearch $middle_nets $net]*$pitch}]
}
foreach net $top_nets {
    set track(T,$net) [expr {$y_top + [lsearch $top_nets $net]*$pitch}]
}

# vertical m1 stub from y0 to a track, with its via1
proc stub {x y0 channel net} {
    global track
    set yt $track($channel,$net)
    if {$yt < $y0} {
        rect metal1 [expr {$x-0.13}] [expr {$yt-0.23}] [expr {$x+0.13}] $y0
    } else {
        rect metal1 [expr {$x-0.13}] $y0 [expr {$x+0.13}] [expr {$yt+0.23}]
    }
    rect via1 [expr {$x-0.13}] [expr {$yt-0.13}] [expr {$x+0.13}] [expr {$yt+0.13}]
}

# one transistor, diffusion bottom at y, gate centre at x; side -1 puts the outer contact on the left
proc device {kind w l x y side outer gate inner} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 w $w l $l nf 1 guard 0 \
        topc [expr {$kind eq "nfet"}] botc [expr {$kind eq "pfet"}] full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]
    load saff
    if {$kind eq "nfet"} {
        set yo [expr {$y + $w/2.0 + 0.155}]
    } else {
        set yo [expr {$y + $w/2.0 - 0.18}]
    }
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${yo}um
    set dx [expr {$l/2.0 + 0.145}]
    set top [expr {$y + $w}]
    if {$kind eq "nfet"} {
        stub [expr {$x + $side*$dx}] $top B $outer
        stub [expr {$x - $side*$dx}] $top B $inner
        stub $x [expr {$top + 0.16}] M $gate
    } else {
        stub [expr {$x + $side*$dx}] $y T $outer
        stub [expr {$x - $side*$dx}] $y T $inner
        stub $x [expr {$y - 0.205}] M $gate
    }
}

# place both halves, mirrored about x = 0
set gates {}
set x 0.6
foreach {name w l outer gate inner} $nfets {
    set x [expr {$x + $l/2.0 + 0.3}]
    device nfet $w $l -$x $y_nfet -1 $outer $gate $inner
    device nfet $w $l $x $y_nfet 1 $mirror($outer) $mirror($gate) $mirror($inner)
    lappend gates $x
    set x [expr {$x + $l/2.0 + 0.3 + 0.6}]
}
set x_edge $x

# pfet gate stubs must miss the nfet gate stubs in the middle channel
set x 0.6
foreach {name w l outer gate inner} $pfets {
    set x [expr {$x + $l/2.0 + 0.3}]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach g $gates {
            if {abs($x - $g) < 0.55} {
                set clear 0
                set x [expr {$g + 0.6}]
            }
        }
    }
    device pfet $w $l -$x $y_pfet -1 $outer $gate $inner
    device pfet $w $l $x $y_pfet 1 $mirror($outer) $mirror($gate) $mirror($inner)
    set x [expr {$x + $l/2.0 + 0.3 + 0.6}]
}
if {$x > $x_edge} {
    set x_edge $x
}

# nets joined across channels by m3 at the sides, left for one half and right for its mirror
set joined {outn q sn}
set x_track [expr {$x_edge + 0.3 + [llength $joined]*1.0}]
foreach key [array names track] {
    set y $track($key)
    rect metal2 -$x_track [expr {$y-0.2}] $x_track [expr {$y+0.2}]
}
set i 0
foreach net $joined {
    set xc [expr {$x_edge + 0.8 + $i*1.0}]
    foreach {x n} [list -$xc $net $xc $mirror($net)] {
        set ys {}
        foreach channel {B M T} {
            if {[info exists track($channel,$n)]} {
                lappend ys $track($channel,$n)
                rect via2 [expr {$x-0.2}] [expr {$track($channel,$n)-0.2}] [expr {$x+0.2}] [expr {$track($channel,$n)+0.2}]
            }
        }
        set ys [lsort -real $ys]
        rect metal3 [expr {$x-0.2}] [expr {[lindex $ys 0]-0.2}] [expr {$x+0.2}] [expr {[lindex $ys end]+0.2}]
    }
    incr i
}

# substrate tap under the vss track, n-well tap over the vdd track
set yv $track(B,vss)
rect psubdiff -$x_track [expr {$yv-0.45}] $x_track [expr {$yv-0.05}]
rect psubdiffcont [expr {-$x_track+0.2}] [expr {$yv-0.34}] [expr {$x_track-0.2}] [expr {$yv-0.17}]
rect locali -$x_track [expr {$yv-0.4}] $x_track [expr {$yv-0.1}]
rect mcon [expr {-$x_track+0.2}] [expr {$yv-0.34}] [expr {$x_track-0.2}] [expr {$yv-0.17}]
rect metal1 -$x_track [expr {$yv-0.45}] $x_track [expr {$yv+0.2}]
rect via1 [expr {-$x_track+0.2}] [expr {$yv-0.13}] [expr {$x_track-0.2}] [expr {$yv+0.13}]

set yd $track(T,vdd)
rect nwell [expr {-$x_track-0.4}] [expr {$y_pfet-0.9}] [expr {$x_track+0.4}] [expr {$yd+0.85}]
rect nsubdiff -$x_track [expr {$yd+0.05}] $x_track [expr {$yd+0.45}]
rect nsubdiffcont [expr {-$x_track+0.2}] [expr {$yd+0.17}] [expr {$x_track-0.2}] [expr {$yd+0.34}]
rect locali -$x_track [expr {$yd+0.1}] $x_track [expr {$yd+0.4}]
rect mcon [expr {-$x_track+0.2}] [expr {$yd+0.17}] [expr {$x_track-0.2}] [expr {$yd+0.34}]
rect metal1 -$x_track [expr {$yd-0.2}] $x_track [expr {$yd+0.45}]
rect via1 [expr {-$x_track+0.2}] [expr {$yd-0.13}] [expr {$x_track-0.2}] [expr {$yd+0.13}]

# ports and inner nets on their tracks at the left end
set ports {clk 1 d 2 db 3 q 4 qb 5 vdd 6 vss 7}
foreach key [lsort [array names track]] {
    lassign [split $key ,] channel net
    if {[info exists labelled($net)]} {
        continue
    }
    set labelled($net) 1
    set y $track($key)
    set index 0
    if {[dict exists $ports $net]} {
        set index [dict get $ports $net]
    }
    label_net $net metal2 -$x_track [expr {$y-0.2}] [expr {-$x_track+0.4}] [expr {$y+0.2}] $index
}

select top cell
gds write build/layout/saff.gds
quit -noprompt
