# the ilfd drawn from the kit's device generators; run from the repository's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ilfd.tcl

load ilfd -force
box values 0 0 0 0

# nets in the channel, bottom up: met3 tracks, met2 risers from the devices, met4 drops from the caps
# a spare track ("-") on each side of the tank's pair keeps its capacitance between its two ends
set nets {ib tail tx_a tx_b gp gn - tp tn - injp injn vss vdd trim trim_g c0 c0b b0p c1 b0n c1b b1p c2 b1n c2b b2p trp b2n trn}
set ports {vdd vss tp tn injp injn c0 c1 c2 trim ib tx_a tx_b}
set k 0
foreach n $nets {set track($n) [expr {1.0 + 1.2 * $k}]; set xmin($n) 1e9; set xmax($n) -1e9; incr k}
set nets [lsearch -all -inline -not $nets -]
set ctop [expr {1.0 + 1.2 * ($k - 1) + 1.5}]

proc s {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc r {layer x1 y1 x2 y2} {
    box values [s [expr {min($x1,$x2)}]]um [s [expr {min($y1,$y2)}]]um [s [expr {max($x1,$x2)}]]um [s [expr {max($y1,$y2)}]]um
    paint $layer
}
proc via {cut lo hi h x y {px 0.2}} {
    r $lo [expr {$x-$px}] [expr {$y-0.2}] [expr {$x+$px}] [expr {$y+0.2}]
    r $hi [expr {$x-$px}] [expr {$y-0.2}] [expr {$x+$px}] [expr {$y+0.2}]
    r $cut [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc mark {n x} {
    global xmin xmax
    set xmin($n) [expr {min($xmin($n), $x)}]
    set xmax($n) [expr {max($xmax($n), $x)}]
}
# a met2 riser from a device pin up to its net's track
proc up {n x y0} {
    global track
    set t $track($n)
    r metal2 [expr {$x-0.15}] [expr {$y0-0.2}] [expr {$x+0.15}] [expr {$t+0.3}]
    via via2 metal2 metal3 0.15 $x $t
    mark $n $x
}
# a met4 drop from a cap down to its net's track
proc down {n x y0} {
    global track
    set t $track($n)
    r metal4 [expr {$x-0.3}] [expr {$t-0.3}] [expr {$x+0.3}] $y0
    via via3 metal3 metal4 0.2 $x $t
    mark $n $x
}
proc place {gen name x y args} {
    box values [s $x]um [s $y]um [s $x]um [s $y]um
    eval magic::gencell sky130::$gen $name $args
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]
    move e [s [expr {$x - $cx}]]um
    move n [s [expr {$y - $cy}]]um
    select clear
}

# a transistor from xl, its top edge at -0.5: pins d g s, and b the net of its own ring
# ("" inside a group's ring); returns where the next one starts
proc fet {gen name xl w l nf d g s b} {
    set p [expr {$nf == 1 ? $l + 0.29 : max(0.48, $l + 0.29)}]
    set y [expr {-0.5 - $w / 2.0 - 0.87}]
    set xg [expr {$xl + 0.3}]
    if {$b eq ""} {
        set half [expr {$nf * $p / 2.0 + 0.115}]
        set x [expr {$xg + 0.5 + $half}]
        place $gen $name $x $y w $w l $l nf $nf guard 0
    } else {
        set half [expr {$nf * $p / 2.0 + 0.66}]
        set x [expr {$xg + 0.5 + $half}]
        place $gen $name $x $y w $w l $l nf $nf guard 1 viagt 100
    }
    set xs [expr {$x + $half + 0.5}]
    set go [expr {[string match *pfet* $gen] ? 0.32 : 0.275}]
    set yt [expr {$y + $w / 2.0 + $go}]
    set yb [expr {$y - $w / 2.0 - $go}]
    set c0 [expr {$x - $nf * $p / 2.0}]
    # gate: the pads above and below, joined on the left
    set last [expr {$c0 + ($nf - 0.5) * $p}]
    r metal1 [expr {$xg-0.15}] [expr {$yt-0.115}] [expr {$last+0.145}] [expr {$yt+0.115}]
    r metal1 [expr {$xg-0.15}] [expr {$yb-0.115}] [expr {$last+0.145}] [expr {$yb+0.115}]
    r metal1 [expr {$xg-0.15}] [expr {$yb-0.115}] [expr {$xg+0.15}] [expr {$yt+0.115}]
    via via1 metal1 metal2 0.13 $xg $yt
    up $g $xg $yt
    if {$nf == 1} {
        via via1 metal1 metal2 0.13 $c0 $y 0.13
        up $d $c0 $y
        via via1 metal1 metal2 0.13 [expr {$c0 + $p}] $y 0.13
        r metal2 [expr {$c0 + $p - 0.13}] [expr {$y-0.15}] $xs [expr {$y+0.15}]
        up $s $xs $y
    } else {
        set yd [expr {$y + $w / 2.0 - 0.5}]
        set ys [expr {$y - $w / 2.0 + 0.5}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$c0 + $k * $p}]
            if {$k % 2 == 0} {via via1 metal1 metal2 0.13 $cx $yd} else {via via1 metal1 metal2 0.13 $cx $ys}
        }
        r metal2 $c0 [expr {$yd-0.25}] [expr {$c0 + $nf * $p - ($nf % 2) * $p}] [expr {$yd+0.25}]
        r metal2 [expr {$c0 + $p}] [expr {$ys-0.25}] $xs [expr {$ys+0.25}]
        up $d [expr {$c0 + 2 * int($nf / 4) * $p}] $yd
        up $s $xs $ys
    }
    if {$b eq ""} {return [expr {$xs + 0.3}]}
    set yr [expr {$y + $w / 2.0 + ([string match *pfet* $gen] ? 0.83 : 0.785)}]
    via via1 metal1 metal2 0.13 [expr {$x + $half - 0.45}] $yr
    up $b [expr {$x + $half - 0.45}] $yr
    return [expr {$xs + 1.2}]
}

# a dummy finger from xl, all its pins on vss
proc dummy {name xl w} {
    set x [expr {$xl + 0.6}]
    set y [expr {-0.5 - $w / 2.0 - 0.87}]
    place sky130_fd_pr__nfet_01v8 $name $x $y w $w l 0.15 nf 1 guard 0
    r metal1 [expr {$x-0.355}] [expr {$y + $w/2.0 - 0.3}] [expr {$x+0.355}] [expr {$y + $w/2.0 + 0.39}]
    r metal1 [expr {$x-0.3}] [expr {$y - $w/2.0 - 0.39}] [expr {$x+0.3}] [expr {$y - $w/2.0 - 0.16}]
    via via1 metal1 metal2 0.13 $x [expr {$y + $w/2.0 + 0.2}]
    up vss $x [expr {$y + $w/2.0 + 0.2}]
    return [expr {$x + 0.6}]
}

# a substrate tie ring, tied to vss on its top side
proc ring {x1 y1 x2 y2} {
    r psubdiff $x1 $y1 $x2 $y2
    box values [s [expr {$x1+0.17}]]um [s [expr {$y1+0.17}]]um [s [expr {$x2-0.17}]]um [s [expr {$y2-0.17}]]um
    erase psubdiff
    r psubdiffcont [expr {$x1+0.3}] $y1 [expr {$x2-0.3}] [expr {$y1+0.17}]
    r psubdiffcont [expr {$x1+0.3}] [expr {$y2-0.17}] [expr {$x2-0.3}] $y2
    r psubdiffcont $x1 [expr {$y1+0.3}] [expr {$x1+0.17}] [expr {$y2-0.3}]
    r psubdiffcont [expr {$x2-0.17}] [expr {$y1+0.3}] $x2 [expr {$y2-0.3}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.17}] $x1 [expr {$y2-0.17}] $x2 $y2 \
                           $x1 $y1 [expr {$x1+0.17}] $y2 [expr {$x2-0.17}] $y1 $x2 $y2] {
        r locali $a $b $c $d
    }
    r viali [expr {$x1+0.3}] [expr {$y2-0.17}] [expr {$x2-0.3}] $y2
    r metal1 [expr {$x1+0.25}] [expr {$y2-0.2}] [expr {$x2-0.25}] [expr {$y2+0.03}]
    via via1 metal1 metal2 0.13 [expr {$x1+0.6}] [expr {$y2-0.085}]
    up vss [expr {$x1+0.6}] [expr {$y2-0.085}]
}

# a matched group in one ring: a dummy at each end, and halves a b b a between
proc group {x0 w nf l a b} {
    set x [dummy [lindex $a 0]_dl [expr {$x0 + 0.3}] $w]
    set n 0
    foreach pins [list $a $b $b $a] {
        set x [fet sky130_fd_pr__nfet_01v8 [lindex $pins 0]_[incr n] $x $w $l $nf {*}[lrange $pins 1 3] ""]
    }
    set x [expr {[dummy [lindex $a 0]_dr $x $w] + 0.3}]
    ring $x0 [expr {-0.5 - $w - 1.74}] $x -0.5
    return [expr {$x + 1.5}]
}

# a resistor standing, its top pad just under the channel
proc res {name x l top bottom} {
    set y [expr {-0.5 - $l / 2.0 - 2.05}]
    place sky130_fd_pr__res_high_po_0p35 $name $x $y w 0.35 l $l guard 0
    set yt [expr {$y + $l / 2.0 + 1.0}]
    set yb [expr {$y - $l / 2.0 - 1.0}]
    via via1 metal1 metal2 0.13 $x $yt
    up $top $x $yt
    via via1 metal1 metal2 0.13 $x $yb
    r metal2 $x [expr {$yb-0.15}] [expr {$x+0.8}] [expr {$yb+0.15}]
    up $bottom [expr {$x+0.8}] [expr {$yb-0.15}]
    return [expr {$x + 1.8}]
}

# a mim cap, its bottom edge over the channel: top plate first
proc cap {name x w top bottom} {
    global ctop
    set y [expr {$ctop + $w / 2.0 + 0.2}]
    set cx [expr {$x + $w / 2.0 + 0.93}]
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $y w $w l $w
    down $top [expr {$cx - 0.73}] [expr {$y - $w / 2.0 + 0.4}]
    down $bottom [expr {$cx + $w / 2.0 + 0.67}] [expr {$y - $w / 2.0 + 0.2}]
    return [expr {$cx + $w / 2.0 + 0.93 + 1.5}]
}

# devices, left to right
set x 0
set x [group $x 4 6 0.15 {xm1 tail tn tp} {xm2 tail tp tn}]
set x [group $x 4 18 0.15 {xm3 tx_b gp tp} {xm4 tx_b gn tn}]
foreach {name w nf d g s} {xms2 5.25 4 b2p c2b b2n xms1 5 2 b1p c1b b1n xms0 5 1 b0p c0b b0n xmtrs 5 1 trp trim_g trn} {
    set x [fet sky130_fd_pr__nfet_01v8 $name $x $w 0.15 $nf $d $g $s vss]
}
foreach {name l a b} {xrb0p 16 b0p c0 xrb0n 16 b0n c0 xrtrp 16 trp trim xrtrn 16 trn trim
                      xrb1p 16 b1p c1 xrb1n 16 b1n c1 xrb2p 16 b2p c2 xrb2n 16 b2n c2} {
    set x [res $name [expr {$x + 0.5}] $l $a $b]
}
set x [fet sky130_fd_pr__nfet_01v8 xmt [expr {$x + 1.0}] 4 0.3 10 tail ib vss vss]
set x [fet sky130_fd_pr__nfet_01v8 xmd $x 4 0.3 1 ib ib vss vss]
set x [fet sky130_fd_pr__nfet_01v8 xmti $x 4 0.3 16 tx_b ib vss vss]
foreach {name l a b} {xrgp 20 gp vdd xrgn 20 gn vdd} {
    set x [res $name [expr {$x + 0.5}] $l $a $b]
}
foreach {i in out} {0 c0 c0b 1 c1 c1b 2 c2 c2b t trim trim_g} {
    set x [fet sky130_fd_pr__pfet_01v8 xmi${i}p [expr {$x + 0.5}] 1 0.15 1 $out $in vdd vdd]
    set x [fet sky130_fd_pr__nfet_01v8 xmi${i}n $x 0.5 0.15 1 $out $in ib vss]
}

# caps over the channel: the tank's over the pairs and the bank's switches
set x 0
foreach {name w a b} {xcf1 9.33 tp tn xcf2 9.33 tn tp xcb2p 11.96 tp b2p xcb2n 11.96 tn b2n
                      xcb1p 8.27 tp b1p xcb1n 8.27 tn b1n xcb0p 5.8 tp b0p xcb0n 5.8 tn b0n
                      xctrp 3.4 tp trp xctrn 3.4 tn trn xccp 22 injp gp xccn 22 injn gn
                      xctx 30 tail tx_a xcib 10 ib vss} {
    set x [cap $name $x $w $a $b]
}

# pads on the top metal for the coil: its ends and its centre tap
foreach {n px dy} {tp -5 -2.6 tn -5 2.6 vdd -11 0} {
    set t $track($n)
    set py [expr {$t + $dy}]
    mark $n $px
    via via3 metal3 metal4 0.2 $px $t
    r metal4 [expr {$px-2}] [expr {$py-2}] [expr {$px+2}] [expr {$py+2}]
    r metal4 [expr {$px-0.3}] $t [expr {$px+0.3}] $py
    r via4 [expr {$px-0.8}] [expr {$py-0.8}] [expr {$px+0.8}] [expr {$py+0.8}]
    r metal5 [expr {$px-2}] [expr {$py-2}] [expr {$px+2}] [expr {$py+2}]
    box values [s $px]um [s $py]um [s $px]um [s $py]um
    label $n c metal5
}

# tracks, each labelled with its net at its left end
foreach n $nets {
    set t $track($n)
    r metal3 [expr {$xmin($n)-0.5}] [expr {$t-0.2}] [expr {$xmax($n)+0.5}] [expr {$t+0.2}]
    box values [s [expr {$xmin($n)-0.3}]]um [s $t]um [s [expr {$xmin($n)-0.3}]]um [s $t]um
    label $n c metal3
    set i [lsearch $ports $n]
    if {$i >= 0} {port make [expr {$i + 1}]}
}

select top cell
file mkdir build/layout
gds write build/layout/ilfd.gds
quit -noprompt
