drc off
units internal
snap internal

# placement: origin and mirror signs, in um
set place {0 0 1 1}

proc at {x y {sx 1} {sy 1}} { set ::place [list $x $y $sx $sy] }

proc rect {layer x1 y1 x2 y2} {
    lassign $::place ox oy sx sy
    set xa [expr {round(200 * ($ox + $sx * $x1))}]
    set xb [expr {round(200 * ($ox + $sx * $x2))}]
    set ya [expr {round(200 * ($oy + $sy * $y1))}]
    set yb [expr {round(200 * ($oy + $sy * $y2))}]
    box values [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# straight wire of width w, ends extended by half the width
proc wire {layer x1 y1 x2 y2 {w 0.17}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# contact stack at one point, from the lowest named cut upwards
proc cut {types x y {dir x}} {
    foreach type $types {
        switch $type {
            pc {
                if {$dir eq "x"} { pad poly $x $y 0.33 0.27; pad li $x $y 0.33 0.17 } else { pad poly $x $y 0.27 0.33; pad li $x $y 0.17 0.33 }
                pad pc $x $y 0.17 0.17
            }
            mcon { pad m1 $x $y 0.29 0.29; pad mcon $x $y 0.17 0.17 }
            via1 { pad m1 $x $y 0.32 0.32; pad m2 $x $y 0.32 0.32; pad via1 $x $y 0.26 0.26 }
        }
    }
}

# vertical diffusion strip from y up, with gates of lengths ls across it and a
# contact row in every gap; returns the centres of contacts and gates in turn
proc fet {kind x y w ls {extra {}}} {
    set n [llength $ls]
    if {[llength $w] == 1} { set w [lrepeat $n $w] }
    set edges [list $y]
    set centres {}
    for {set i 0} {$i <= $n} {incr i} {
        set gap [lindex $extra $i]
        set len [expr {0.32 + ($gap eq "" ? 0 : $gap)}]
        if {$i > 0 && $i < $n && [lindex $w $i] != [lindex $w [expr {$i - 1}]]} { set len [expr {max($len, 0.34)}] }
        lappend centres [expr {[lindex $edges end] + $len / 2.0}]
        lappend edges [expr {[lindex $edges end] + $len}]
        if {$i < $n} {
            lappend centres [expr {[lindex $edges end] + [lindex $ls $i] / 2.0}]
            lappend edges [expr {[lindex $edges end] + [lindex $ls $i]}]
        }
    }

    # a wider gate keeps 0.26 of its own width beyond it before the strip narrows
    for {set i 0} {$i < $n} {incr i} {
        set wi [lindex $w $i]
        set below [lindex $w [expr {max($i - 1, 0)}]]
        set above [lindex $w [expr {min($i + 1, $n - 1)}]]
        set y1 [lindex $edges [expr {2 * $i}]]
        set y2 [lindex $edges [expr {2 * $i + 3}]]
        if {$i > 0 && $wi > $below} { set y1 [expr {[lindex $edges [expr {2 * $i + 1}]] - 0.26}] }
        if {$i < $n - 1 && $wi > $above} { set y2 [expr {[lindex $edges [expr {2 * $i + 2}]] + 0.26}] }
        rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x $y1 [expr {$x + $wi}] $y2
        rect poly [expr {$x - 0.13}] [lindex $edges [expr {2 * $i + 1}]] [expr {$x + $wi + 0.13}] [lindex $edges [expr {2 * $i + 2}]]
    }

    for {set i 0} {$i <= $n} {incr i} {
        set wc [expr {min([lindex $w [expr {max($i - 1, 0)}]], [lindex $w [expr {min($i, $n - 1)}]])}]
        set cy [lindex $centres [expr {2 * $i}]]
        rect li [expr {$x - 0.04}] [expr {$cy - 0.085}] [expr {$x + $wc + 0.04}] [expr {$cy + 0.085}]
        rect ${kind}dc [expr {$x + 0.04}] [expr {$cy - 0.085}] [expr {$x + $wc - 0.04}] [expr {$cy + 0.085}]
    }
    return $centres
}

# bitcell, with its bitline contacts on y = 0 and its supply contacts on
# y = cell_h, so that mirrored rows share both
set cell_w 5.6
set cell_h 1.21

proc bitcell_half {} {
    global cell_w cell_h

    # access and pull-down
    fet n 0.5 -0.16 {0.42 0.64} {0.15 0.15} {0 0.27 0}
    rect poly 0.035 0.16 [expr {$cell_w / 2}] 0.31
    cut pc 0.2 0.27 y

    # pull-up
    rect nwell 1.48 0 [expr {$cell_w / 2}] [expr {$cell_h + 0.4}]
    fet p 1.66 0.39 0.42 {0.25} {0.09 0}
    rect poly 1.27 0.9 1.53 1.05
    rect poly 2.21 0.8 2.4 1.05
    cut pc 2.5 0.95
    rect li 0.46 0.51 2.12 0.69

    # wordline and ground spine
    rect li 0.115 0 0.285 $cell_h
    rect li 0.115 [expr {$cell_h - 0.085}] 1.18 [expr {$cell_h + 0.085}]
    rect m1 0 0 0.36 $cell_h
    cut mcon 0.2 $cell_h

    # bitline and supply
    rect m2 0.58 0 0.84 $cell_h
    rect m2 1.74 0 2.0 $cell_h
    cut {mcon via1} 1.87 $cell_h
}

proc bitcell {} {
    global cell_w cell_h
    at $cell_w 0 -1 1
    bitcell_half
    at 0 0
    bitcell_half

    # bitline contacts
    cut {mcon via1} 0.71 0
    cut {mcon via1} [expr {$cell_w - 0.71}] 0

    # cross coupling: q in li, qb in metal1
    rect li 2.12 0.51 3.185 0.69
    rect li 3.015 0.51 3.185 1.035
    cut mcon 3.73 0.595
    wire m1 2.5 0.595 3.73 0.595 0.29
    wire m1 2.5 0.595 2.5 0.95 0.29
    cut mcon 2.5 0.95
}

# channel routing: a net has one m2 level in each channel it uses, and a
# terminal reaches it by a straight m1 stub
proc level {channel y args} { foreach net $args { set ::level($channel,$net) $y } }

proc reach {channel net x} {
    lassign $::place ox oy sx
    set x [expr {$ox + $sx * $x}]
    set key $channel,$net
    if {![info exists ::span($key)]} { set ::span($key) [list $x $x] }
    lassign $::span($key) x1 x2
    set ::span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}

proc stub {x y channel net} {
    set target $::level($channel,$net)
    wire m1 $x $y $x $target 0.26
    cut via1 $x $target
    reach $channel $net $x
}

# strip with its hook-ups {terminal dx channel net}, c<i> a contact row and
# g<i> a gate whose contact sits at dx, its poly pad long in dir
proc dev {kind x y w ls hooks {extra {}} {dir x}} {
    set centres [fet $kind $x $y $w $ls $extra]
    if {[llength $w] == 1} { set w [lrepeat [llength $ls] $w] }
    foreach {terminal dx channel net} $hooks {
        set at [expr {$x + $dx}]
        set i [string range $terminal 1 end]
        if {[string index $terminal 0] eq "c"} {
            set cy [lindex $centres [expr {2 * $i}]]
            rect li [expr {min($x, $at - 0.085)}] [expr {$cy - 0.085}] [expr {max($x + 0.17, $at + 0.085)}] [expr {$cy + 0.085}]
            cut mcon $at $cy
        } else {
            set cy [lindex $centres [expr {2 * $i + 1}]]
            set half [expr {[lindex $ls $i] / 2.0}]
            set end [expr {$dx < 0 ? $x : $x + [lindex $w $i]}]
            rect poly $end [expr {$cy - $half}] $at [expr {$cy + $half}]
            cut {pc mcon} $at $cy $dir
        }
        stub $at $cy $channel $net
    }
    return $centres
}

proc tap {kind x y w dx channel net} {
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x $y [expr {$x + $w}] [expr {$y + 0.41}]
    rect ${kind}sc [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + $w - 0.12}] [expr {$y + 0.29}]
    rect li [expr {$x + 0.04}] [expr {$y + 0.12}] [expr {$x + $w - 0.04}] [expr {$y + 0.29}]
    cut mcon [expr {$x + $dx}] [expr {$y + 0.205}]
    stub [expr {$x + $dx}] [expr {$y + 0.205}] $channel $net
}

# m3 link between two levels of one net
proc drop {net x channels} {
    set ys {}
    foreach channel $channels {
        set y $::level($channel,$net)
        lappend ys $y
        pad m2 $x $y 0.32 0.37
        pad via2 $x $y 0.28 0.28
        reach $channel $net $x
    }
    wire m3 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys] 0.34
}

proc tracks {} {
    foreach key [array names ::span] {
        lassign [split $key ,] channel net
        lassign $::span($key) x1 x2
        wire m2 $x1 $::level($key) $x2 $::level($key) 0.26
    }
}

proc pin {name channel net x} {
    reach $channel $net $x
    set y $::level($channel,$net)
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c m2
    port make
}

# column end: substrate taps on the ground lines, well taps on the supply lines
proc strap {} {
    global cell_w
    set x2 [expr {$cell_w - 1.48}]
    rect nwell 1.48 0 $x2 1.1
    rect nsd 1.7 0.5 [expr {$cell_w - 1.7}] 0.91
    foreach x [list 1.87 [expr {$cell_w - 1.87}]] {
        rect li [expr {$x - 0.085}] 0.54 [expr {$x + 0.085}] 0.87
        pad nsc $x 0.705 0.17 0.17
        cut {mcon via1} $x 0.705
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.865
    }
    foreach x [list 0.2 [expr {$cell_w - 0.2}]] {
        rect psd [expr {$x - 0.2}] 0.5 [expr {$x + 0.2}] 0.91
        rect li [expr {$x - 0.085}] 0.54 [expr {$x + 0.085}] 0.87
        pad psc $x 0.705 0.17 0.17
        cut mcon $x 0.705
    }
}

load bitcell -silent
bitcell

load rcore -silent

# rows from the bottom: channel ch0, replica driver nfets, ch1, its pfets, ch2,
# nfets of the sense amplifier and the bitline drains, ch3, pfets of the sense
# amplifier and the precharge, ch4, then the column
set pitch 5.6
set width [expr {10 * $pitch}]
set nr0 2.9
set pr0 7.75
set nr1 12.9
set pr1 19.3
set col_x [expr {3 * $pitch}]
set col_y 23.8

# trip stage and cut-off widths. The SAE_RAW driver is drawn as two gates of
# half its width
set trip_wp 4.0
set trip_wn 1.3
set buf_wp 3.0
set buf_wn 1.5
set sae_wp 6.0
set sae_wn 3.0
set cut_wp 2.0
set cut_wn 1.0

# pass and pull-down row, above ch0
set unit_y 3.4

# nets share a level where their spans do not overlap. where a stub from the
# row below meets one from the row above, the lower row's net takes the lower level
level ch0 0.4 VSS
level ch0 0.9 g2_0
level ch0 1.4 g2_1
level ch0 1.9 g2_2
level ch0 2.4 g2_3
level ch0 2.9 g2_4
level unit [expr {$unit_y + 0.16}] dbl
level ch1 5.3 g1_0 g1_1 g1_2 g1_3 g1_4
level ch1 5.8 WLSUM
level ch1 6.3 en_0 en_1 en_2 en_3 en_4 cut
level ch1 6.8 g2_0 g2_1 g2_2 g2_3 g2_4 pre
level ch1 7.3 VVDD
level ch2 10.3 VVDD
level ch2 10.8 VSS
level ch2 11.3 TAIL
level ch2 11.8 XO
level ch3 14.6 XO SLN SLBN cut
level ch3 15.1 OUT OUTB SAE_RAW
level ch3 15.6 SL tripb
level ch3 16.1 SLB
level ch3 16.6 dbl
level ch3 17.1 dblb
level ch3 17.6 VSS
level ch3 18.1 PRE_N
level ch3 18.6 pre
level ch4 21.6 VVDD
level ch4 22.1 dblb
level ch4 22.6 VSS
level col [expr {$col_y - 0.7}] dbl dblb

# replica driver branches: nand and inverter nfets in one strip, and the
# inverter and nand pfets in another
proc branch {i slot en} {
    global nr0 pr0 pitch
    set x [expr {$slot * $pitch}]
    at 0 0
    dev n [expr {$x + 1.3}] $nr0 {0.64 1.5 1.5} {0.15 0.15 0.15} [list \
        c0 0.32 ch0 g2_$i c1 1.2 ch0 VSS g0 -0.4 ch1 g1_$i \
        g1 -0.88 ch1 $en g2 1.9 ch1 WLSUM c3 0.75 ch1 g1_$i] {0 0.1 0 0}
    dev p [expr {$x + 1.0}] $pr0 {3 1 1} {0.25 0.25 0.25} [list \
        c0 2.5 ch1 g2_$i g0 3.4 ch1 g1_$i c1 0.2 ch2 VVDD c3 0.2 ch2 VVDD \
        g1 1.4 ch1 WLSUM c2 0.8 ch1 g1_$i g2 -0.4 ch1 $en] {0 0.15 0 0}
    tap p [expr {$x + 3.7}] [expr {$nr0 + 0.2}] 0.41 0.2 ch0 VSS
    tap n [expr {$x + 4.9}] [expr {$pr0 + 0.2}] 0.41 0.2 ch2 VVDD
    drop g2_$i [expr {$x + 3.5}] {ch0 ch1}
}

# the units take the five middle slots, from under the column rightwards, so
# branches 0 to 2 are on their left and 3 and 4 on their right. The base
# branch, whose g2 drives twelve units, takes the slot next to them
set slots {2 1 0 8 9}
branch 0 [lindex $slots 0] VVDD
foreach i {1 2 3 4} { branch $i [lindex $slots $i] en_$i }
rect nwell 0 [expr {$pr0 - 0.2}] [expr {3 * $pitch}] [expr {$pr0 + 2.4}]
rect nwell [expr {8 * $pitch}] [expr {$pr0 - 0.2}] $width [expr {$pr0 + 2.4}]

# pass and pull-down unit, the bitcell's access and pull-down strip with dbl
# at the bottom and VSS at the top. The pass gate's metal 1 contact sits below
# the gate, clear of the z wire
proc unit {x i} {
    global unit_y
    set c [fet n $x $unit_y {0.42 0.64} {0.15 0.15} {0 0.27 0}]
    lassign $c c0 g0 c1 g1 c2
    cut mcon [expr {$x + 0.21}] $c0
    stub [expr {$x + 0.21}] $c0 unit dbl
    set px [expr {$x + 0.715}]
    rect poly [expr {$x + 0.42}] [expr {$g0 - 0.075}] $px [expr {$g0 + 0.075}]
    cut pc $px $g0 y
    rect li [expr {$px - 0.085}] [expr {$g0 - 0.185}] [expr {$px + 0.085}] $g0
    cut mcon $px [expr {$g0 - 0.1}]
    stub $px [expr {$g0 - 0.1}] ch0 g2_$i
    cut mcon [expr {$x + 0.21}] $c1
    cut mcon [expr {$x + 0.32}] $c2
    return $c
}

# twenty units at a pitch of 1.2, mirrored about the row's centre. The base
# branch, IADJ2 and IADJ3 come in mirrored pairs and centre on it exactly;
# IADJ1 and IADJ4 each have one unit of the middle pair, so their centroids
# sit 0.6 um left and 0.2 um right of it
set unit_x 16.7
set unit_order {0 4 0 3 0 0 2 0 0 1 4 0 0 2 0 0 3 0 4 0}
set x $unit_x
foreach i $unit_order {
    lassign [unit $x $i] c0 g0 c1 g1 c2
    set x [expr {$x + 1.2}]
}
set unit_end [expr {$x - 1.2}]

# dummy poly in line with the pass gates
rect poly [expr {$unit_x - 0.85}] [expr {$g0 - 0.075}] [expr {$unit_x - 0.35}] [expr {$g0 + 0.075}]
rect poly [expr {$x - 0.13}] [expr {$g0 - 0.075}] [expr {$x + 0.37}] [expr {$g0 + 0.075}]

# reset of z, its z contact in line with the units'
set rst_x [expr {$x + 0.8}]
dev n $rst_x [expr {$c1 - 0.63}] 0.42 {0.15} {c0 0.21 ch0 VSS g0 0.715 ch1 pre} {} y
cut mcon [expr {$rst_x + 0.21}] $c1

# z and VSS wires
set vl [expr {$unit_x - 0.5}]
wire m1 [expr {$unit_x + 0.21}] $c1 [expr {$rst_x + 0.21}] $c1 0.23
wire m1 $vl $c2 [expr {$unit_end + 0.32}] $c2 0.23
stub $vl $c2 ch0 VSS

# pull-down gates, one poly line on cut. It is contacted at the right end
# only, so that no cut track runs back along the row beside WLSUM
set tr [expr {$rst_x + 1.3}]
rect poly $vl [expr {$g1 - 0.075}] $tr [expr {$g1 + 0.075}]
cut {pc mcon} $tr $g1
stub $tr $g1 ch1 cut
drop cut [expr {$tr + 0.5}] {ch1 ch3}

# sense amplifier halves, drawn twice about the column centre
proc sense_half {bl sl slb sln out} {
    global nr1 pr1
    # cross-coupled pairs, dummy poly in line outside the gate contacts
    dev n 16.7 $nr1 2.5 {0.3} [list c0 1.25 ch2 TAIL g0 -0.4 ch3 $slb c1 1.25 ch3 $sl]
    rect poly 15.3 [expr {$nr1 + 0.32}] 15.9 [expr {$nr1 + 0.62}]
    dev p 17.8 $pr1 1 {0.15 0.15} [list c0 0.2 ch3 $bl g0 -0.4 ch3 VSS c1 0.8 ch3 $sl g1 -0.88 ch3 $slb c2 0.5 ch4 VVDD]
    rect poly 16.08 [expr {$pr1 + 0.79}] 16.54 [expr {$pr1 + 0.94}]

    # output stages
    dev n 13.4 $nr1 1 {0.15} [list c0 0.5 ch2 XO c1 0.5 ch3 $out g0 1.4 ch3 $sln]
    dev n 11.8 $nr1 0.42 {0.15} [list c0 0.21 ch2 VSS c1 0.21 ch3 $sln g0 0.82 ch3 $sl]
    dev p 14.3 $pr1 {1 1 0.42} {0.15 0.15 0.15} [list c0 0.75 ch3 $sln g0 -0.4 ch3 $sl c1 0.8 ch4 VVDD \
        g1 1.4 ch3 $sln c2 0.2 ch3 $out g2 -0.88 ch3 VSS c3 0.2 ch4 VVDD]
}
at 0 0
sense_half dbl SL SLB SLN OUT
at [expr {2 * $col_x + $cell_w}] 0 -1 1
sense_half dblb SLB SL SLBN OUTB
at 0 0

# tail and output pull-down
dev n 8.0 $nr1 {2 1} {0.15 0.15} {c0 0.5 ch2 TAIL g0 -0.4 ch2 VSS c1 1.6 ch2 VSS g1 -0.88 ch2 VSS c2 0.5 ch3 XO}
drop XO 11.0 {ch2 ch3}

# write driver drains, idle
dev n 29.0 $nr1 1.5 {0.15} {c0 0.3 ch2 VSS g0 -0.4 ch2 VSS c1 0.75 ch3 dbl}
dev n 31.5 $nr1 1.5 {0.15} {c0 0.3 ch2 VSS g0 -0.4 ch2 VSS c1 0.75 ch3 dblb}

# precharge and equaliser
dev p 27.3 $pr1 {1 0.5 1} {0.15 0.15 0.15} {c0 0.8 ch4 VVDD c3 0.8 ch4 VVDD c1 0.2 ch3 dbl c2 0.2 ch4 dblb \
    g0 -0.4 ch3 PRE_N g1 -0.88 ch3 PRE_N g2 1.4 ch3 PRE_N}

# dummy bitline precharge and the reset inverter
dev p 29.7 $pr1 1 {0.25} {c0 0.8 ch3 dbl g0 -0.4 ch3 PRE_N c1 0.5 ch4 VVDD}
dev p 4.0 $pr1 0.42 {0.25} {c0 0.21 ch3 pre g0 0.82 ch3 PRE_N c1 0.21 ch4 VVDD}
dev n 4.0 $nr1 0.42 {0.15} {c0 0.21 ch2 VSS g0 0.82 ch3 PRE_N c1 0.21 ch3 pre}
drop pre [expr {$rst_x + 0.2}] {ch1 ch3}

# trip inverter and buffer, stacked so that dbl, trip and tripb each cross the
# channel as one straight metal 1 line, trip apart from dbl and tripb. trip
# joins the buffer's gate pad to the inverter's drain in each strip and needs
# no track
set trip_x 34.9
proc trip_stage {kind x y wt wb supply} {
    lassign [dev $kind $x $y [list $wt $wb] {0.15 0.15} [list g0 -1.3 ch3 dbl \
        c1 0.7 {*}$supply c2 [expr {min($::buf_wp, $::buf_wn) - 0.25}] ch3 tripb]] c0 g0 c1 g1 c2
    rect poly [expr {$x - 0.4}] [expr {$g1 - 0.075}] $x [expr {$g1 + 0.075}]
    cut {pc mcon} [expr {$x - 0.4}] $g1
    cut mcon [expr {$x + 0.21}] $c0
    wire m1 [expr {$x - 0.4}] $c0 [expr {$x + 0.21}] $c0 0.26
    return [list $c0 $g1]
}
lassign [trip_stage p $trip_x $pr1 $trip_wp $buf_wp {ch4 VVDD}] - trip_top
lassign [trip_stage n $trip_x $nr1 $trip_wn $buf_wn {ch2 VSS}] trip_bottom
wire m1 [expr {$trip_x - 0.4}] $trip_bottom [expr {$trip_x - 0.4}] $trip_top 0.26

# output stage to SAE_RAW, two gates about a shared SAE_RAW contact
set sae_x [expr {$trip_x + max($trip_wp, $trip_wn, $buf_wp, $buf_wn) + 1.4}]
proc sae_stage {kind x y w supply} {
    dev $kind $x $y $w {0.15 0.15} [list c0 0.25 {*}$supply g0 -0.4 ch3 tripb \
        c1 [expr {max($w / 2, 0.75)}] ch3 SAE_RAW g1 -0.88 ch3 tripb c2 [expr {max($w - 0.25, 1.25)}] {*}$supply]
}
sae_stage p $sae_x $pr1 [expr {$sae_wp / 2}] {ch4 VVDD}
sae_stage n $sae_x $nr1 [expr {$sae_wn / 2}] {ch2 VSS}
set sae_end [expr {$sae_x + max($sae_wp, $sae_wn) / 2}]

# cut-off inverter, right of the SAE_RAW driver and its taps
set cut_x [expr {$sae_end + 1.7}]
dev p $cut_x $pr1 $cut_wp {0.15} [list c0 0.6 ch3 cut g0 -0.4 ch3 SAE_RAW c1 0.2 ch4 VVDD]
dev n $cut_x $nr1 $cut_wn {0.15} [list c0 0.2 ch2 VSS g0 -0.4 ch3 SAE_RAW c1 0.6 ch3 cut]
set cut_end [expr {$cut_x + max($cut_wp, $cut_wn)}]

# taps of the upper rows
foreach x [list 1.5 10.6 [expr {$sae_end + 0.5}] [expr {$cut_end + 0.5}]] { tap p $x [expr {$nr1 + 0.2}] 0.41 0.2 ch2 VSS }
foreach x [list 2.0 12.5 31.6 [expr {$sae_end + 0.5}] [expr {$cut_end + 0.5}]] { tap n $x [expr {$pr1 + 0.2}] 0.41 0.2 ch4 VVDD }
rect nwell 0 [expr {$pr1 - 0.2}] $width [expr {$pr1 + 2.0}]

# dummy column, rows mirrored in turn, wordlines tied to ground in the cells
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$col_y + $cell_h * ($row + $row % 2)}]
    getcell bitcell child 0 0 parent ${col_x}um ${y}um [expr {$row % 2 ? "v" : "0"}]
}
set col_top [expr {$col_y + 16 * $cell_h}]
at $col_x $col_y 1 -1
strap
at $col_x $col_top
strap
at $col_x 0
foreach x [list 0.18 [expr {$cell_w - 0.18}]] {
    wire m1 $x [expr {$col_y - 1.0}] $x [expr {$col_top + 1.0}] 0.36
    stub $x [expr {$col_y - 1.0}] ch4 VSS
}
foreach x [list 0.71 [expr {$cell_w - 0.71}]] { rect m2 [expr {$x - 0.13}] [expr {$col_y - 0.9}] [expr {$x + 0.13}] $col_y }
drop dbl 0.71 {col ch3 unit}
drop dblb [expr {$cell_w - 0.71}] {col ch4 ch3}

# supply links between channels
at 0 0
foreach x [list 0.3 [expr {$width - 0.3}]] { drop VSS $x {ch0 ch2 ch3 ch4} }
foreach x [list 1.1 [expr {$width - 1.1}]] { drop VVDD $x {ch1 ch2 ch4} }

pin WLSUM ch1 WLSUM [expr {$col_x + $cell_w / 2}]
foreach i {1 2 3 4} { pin IADJ$i ch1 en_$i [expr {[lindex $slots $i] * $pitch + 0.6}] }
pin PRE_N ch3 PRE_N 26.2
pin SAE_RAW ch3 SAE_RAW 40.0
pin VVDD ch2 VVDD 1.0
pin VSS ch0 VSS 1.0
tracks

at $col_x $col_y
rect m2 1.77 -0.8 1.97 -0.6
label VDD c m2
port make
at 0 0

gds write rcore
quit -noprompt
