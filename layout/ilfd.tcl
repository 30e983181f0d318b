load ilfd -force
box values 0 0 0 0

# nets with a top-metal pad for an off-block coil
set coil {tp tn vdd tx_a tx_b}

# the netlist: ports, and each device's pins, model and sizes
proc netlist {path} {
    global ports devs order
    set f [open $path]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    set devs [dict create]
    set order {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim [lindex [split $line \$] 0]]
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "" || [string index $line 0] in {* .}} {
            if {[lindex $words 0] eq ".subckt"} {set ports [lrange $words 2 end]}
            continue
        }
        if {[string index $line 0] ne "x"} {error "ilfd.tcl: [lindex $words 0] is no kit device, it cannot be drawn"}
        set pins {}
        set size [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $w -> k v]} {
                if {![string is double -strict $v]} {error "ilfd.tcl: [lindex $words 0] has $k=$v, not a number"}
                dict set size $k $v
            } else {lappend pins $w}
        }
        dict set devs [lindex $words 0] [list [lrange $pins 0 end-1] [lindex $pins end] $size]
        lappend order [lindex $words 0]
    }
}
netlist blocks/ilfd.spice
proc pins {d} {global devs; lindex [dict get $devs $d] 0}
proc model {d} {global devs; lindex [dict get $devs $d] 1}
proc size {d k {def ""}} {
    global devs
    set p [lindex [dict get $devs $d] 2]
    if {[dict exists $p $k]} {return [dict get $p $k]}
    if {$def eq ""} {error "ilfd.tcl: $d has no $k"}
    return $def
}

# a net's side: p or n for a net with a twin ending in the other letter, "" for a shared one
set allnets {}
foreach d $order {lappend allnets {*}[pins $d]}
proc side {n} {
    global allnets
    set stem [string range $n 0 end-1]
    foreach {a b} {p n n p} {
        if {[string index $n end] eq $a && "$stem$b" in $allnets} {return $a}
    }
    return ""
}
proc sides {d} {
    set s {}
    foreach n [pins $d] {if {[side $n] ne "" && [side $n] ni $s} {lappend s [side $n]}}
    return [lsort $s]
}

# devices sorted into the drawing's places
set pairs {}; set switches {}; set axis {}; set misc {}; set shared {}
foreach k {p n} {set caps($k) {}; set res($k) {}}
foreach d $order {
    set m [model $d]
    set s [sides $d]
    if {[size $d m 1] != 1 && $m ne "sky130_fd_pr__cap_mim_m3_1"} {error "ilfd.tcl: $d has m=[size $d m], which this drawing does not repeat"}
    lassign [pins $d] a b c
    if {$m eq "sky130_fd_pr__cap_mim_m3_1"} {
        if {$s eq ""} {lappend shared $d} elseif {[llength $s] == 1} {lappend caps($s) $d} else {lappend caps([side $a]) $d}
    } elseif {$m eq "sky130_fd_pr__res_high_po"} {
        if {[llength $s] == 1} {lappend res($s) $d} else {lappend axis $d}
    } elseif {$m in {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
        if {$a in {tp tn} && $m eq "sky130_fd_pr__nfet_01v8"} {
            lappend pairs $d
        } elseif {[side $a] ne "" && [side $c] ne "" && [string range $a 0 end-1] eq [string range $c 0 end-1]} {
            lappend switches $d
        } else {lappend misc $d}
    } else {error "ilfd.tcl: $d is a $m, which this drawing cannot place"}
}

# the pairs: the core's gates on the tank, the injection pair's not
set core {}; set inj {}
foreach d $pairs {
    lassign [pins $d] dr g s
    set twin ""
    foreach e $pairs {
        lassign [pins $e] dr2 g2 s2
        if {$e ne $d && $s2 eq $s && $dr2 ne $dr} {set twin $e}
    }
    if {$twin eq "" || [size $d w] != [size $twin w] || [size $d nf 1] != [size $twin nf 1]} {
        error "ilfd.tcl: $d has no twin of its size on the other tank node, it cannot be drawn as a pair"
    }
    if {$dr ne "tp"} continue
    if {$g eq "tn"} {lappend core $d $twin} else {lappend inj $d $twin}
}
if {[llength $core] != 2 || [llength $inj] != 2} {error "ilfd.tcl: one core pair and one injection pair expected, found $core and $inj"}

# the inverters that drive the switches sit on the switches' side of the axis
set sw_gates {}
foreach d $switches {lappend sw_gates [lindex [pins $d] 1]}
set inv {}; set tailside {}
foreach d $misc {if {[lindex [pins $d] 0] in $sw_gates} {lappend inv $d} else {lappend tailside $d}}

# resistors: a tank node's first, then the bank's and trim's bias, then the rest
foreach k {p n} {
    set first {}; set bias {}; set rest {}
    foreach d $res($k) {
        if {[lindex [pins $d] 0] in {tp tn} || [lindex [pins $d] 1] in {tp tn}} {lappend first $d
        } elseif {[string range [lindex [pins $d] 0] 0 end-1] in [lmap s $switches {string range [lindex [pins $s] 0] 0 end-1}]} {lappend bias $d
        } else {lappend rest $d}
    }
    set res($k) [concat $first $bias $rest]
}

# caps: those across the tank nearest the axis, the rest of the tank's by size, then the others
foreach k {p n} {
    set across {}; set tank {}; set rest {}
    foreach d $caps($k) {
        lassign [pins $d] a b
        if {$a in {tp tn} && $b in {tp tn}} {lappend across $d
        } elseif {$a in {tp tn} || $b in {tp tn}} {lappend tank [list $d [expr {[size $d w] * [size $d l]}]]
        } else {lappend rest $d}
    }
    set caps($k) [concat $across [lmap e [lsort -real -index 1 $tank] {lindex $e 0}]]
    set far($k) $rest
}

# drawing: x is mirrored about the axis at xa when mx is -1
set xa 0.0
set mx 1
proc X {x} {global xa mx; expr {$xa + $mx * $x}}
proc s {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc bx {x1 y1 x2 y2} {
    set x1 [X $x1]; set x2 [X $x2]
    box values [s [expr {min($x1,$x2)}]]um [s [expr {min($y1,$y2)}]]um [s [expr {max($x1,$x2)}]]um [s [expr {max($y1,$y2)}]]um
}
proc r {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
proc via {cut lo hi h x y {px 0.2}} {
    r $lo [expr {$x-$px}] [expr {$y-0.2}] [expr {$x+$px}] [expr {$y+0.2}]
    r $hi [expr {$x-$px}] [expr {$y-0.2}] [expr {$x+$px}] [expr {$y+0.2}]
    r $cut [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc mark {n x} {
    global xmin xmax
    if {![info exists xmin($n)]} {set xmin($n) 1e9; set xmax($n) -1e9}
    set xmin($n) [expr {min($xmin($n), $x)}]
    set xmax($n) [expr {max($xmax($n), $x)}]
}
# a met2 riser from a device pin up to its net's track, drawn once the tracks are known
proc up {n x y0} {
    global risers
    lappend risers [list $n [X $x] $y0]
    mark $n [X $x]
}
proc place {gen name x y args} {
    global mx
    bx $x $y $x $y
    eval magic::gencell sky130::$gen $name $args
    select cell $name
    if {$mx < 0} {sideways}
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]
    move e [s [expr {[X $x] - $cx}]]um
    move n [s [expr {$y - $cy}]]um
    select clear
}

# a transistor in its own ring from xl, its top edge at -0.5, the ring on its body's net;
# returns where the next one starts
proc fet {name xl} {
    set gen [model $name]
    set nf [expr {int([size $name nf 1])}]
    set w [expr {double([size $name w]) / $nf}]
    set l [size $name l]
    lassign [pins $name] d g s b
    set p [expr {$nf == 1 ? $l + 0.29 : max(0.48, $l + 0.29)}]
    set y [expr {-0.5 - $w / 2.0 - 0.87}]
    set xg [expr {$xl + 0.3}]
    set half [expr {$nf * $p / 2.0 + 0.66}]
    set x [expr {$xg + 0.5 + $half}]
    place $gen $name $x $y w $w l $l nf $nf guard 1 viagt 100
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
    set yr [expr {$y + $w / 2.0 + ([string match *pfet* $gen] ? 0.83 : 0.785)}]
    via via1 metal1 metal2 0.13 [expr {$x + $half - 0.45}] $yr
    up $b [expr {$x + $half - 0.45}] $yr
    return [expr {$xs + 1.2}]
}

# a resistor standing, its top pad just under the channel
proc res {d x} {
    lassign [pins $d] top bottom
    set w [size $d w]
    set l [size $d l]
    set widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    if {![dict exists $widths [format %.2f $w]]} {error "ilfd.tcl: $d is $w um wide, the kit draws res_high_po at [dict keys $widths] only"}
    set gen [dict get $widths [format %.2f $w]]
    set x [expr {$x + $w / 2.0}]
    set y [expr {-0.5 - $l / 2.0 - 2.05}]
    place sky130_fd_pr__res_high_po_$gen $d $x $y w $w l $l guard 0
    set yt [expr {$y + $l / 2.0 + 1.0}]
    set yb [expr {$y - $l / 2.0 - 1.0}]
    via via1 metal1 metal2 0.13 $x $yt
    up $top $x $yt
    via via1 metal1 metal2 0.13 $x $yb
    r metal2 $x [expr {$yb-0.15}] [expr {$x+$w/2.0+0.625}] [expr {$yb+0.15}]
    up $bottom [expr {$x+$w/2.0+0.625}] [expr {$yb-0.15}]
    return [expr {$x + $w / 2.0 + 1.625}]
}

# the row of caps and pads above the channel, drawn once the tracks are known: each entry is
# placed from x, drops to its nets' tracks, and returns where the next one starts
proc cap {d x} {
    global caprow mx
    lassign [pins $d] top bottom
    set w [size $d w]
    set l [size $d l]
    # a mim beyond the generator's 30 um is drawn as equal pieces in parallel
    set nw [expr {int(ceil($w / 30.0 - 1e-9))}]
    set nl [expr {int(ceil($l / 30.0 - 1e-9))}]
    set pw [expr {double($w) / $nw}]
    set pl [expr {double($l) / $nl}]
    set n [expr {$nw * $nl * int([size $d m 1])}]
    for {set k 0} {$k < $n} {incr k} {
        set cx [expr {$x + $pw / 2.0 + 0.93}]
        lappend caprow [list cap [expr {$n > 1 ? "${d}_$k" : $d}] [X $cx] $pw $pl $mx]
        mark $top [X [expr {$cx - 0.73}]]
        mark $bottom [X [expr {$cx + $pw / 2.0 + 0.67}]]
        lappend caprow [list drop $top [X [expr {$cx - 0.73}]] $pl 0.4] [list drop $bottom [X [expr {$cx + $pw / 2.0 + 0.67}]] $pl 0.2]
        set x [expr {$cx + $pw / 2.0 + 0.93 + 1.5}]
    }
    return $x
}
proc pad {n x} {
    global caprow
    lappend caprow [list pad $n [X [expr {$x + 2.0}]]]
    mark $n [X [expr {$x + 2.0}]]
    return [expr {$x + 6.0}]
}

# the axis: the switches that join the halves, resistors across the tank or on shared nets
set risers {}
set caprow {}
set x 0.0
foreach d $switches {set x [fet $d $x]}
foreach d $axis {set x [res $d [expr {$x + 0.5}]]}
set xa [s [expr {$x / 2.0}]]
set x0 [expr {$x - $xa + 1.0}]

# the halves, mirror images from the axis outward: each side's device of the pairs, its
# resistors, then the devices that only one side holds
foreach k {n p} m {1 -1} own [list $tailside $inv] {
    set mx $m
    set x $x0
    foreach pair [list $core $inj] {set x [fet [lindex $pair [expr {$k eq "n"}]] $x]}
    foreach d $res($k) {set x [res $d [expr {$x + 0.5}]]}
    set x [expr {$x + 1.0}]
    foreach d $own {set x [fet $d $x]}
}

# the caps: each side's tank caps and its coil pad beside the axis, then the others; the shared
# ones and pads beyond, the tail's on the tail's side, the rest beside the inverters
foreach k {n p} {set ends($k) $far($k)}
foreach d $shared {if {"vss" in [pins $d]} {lappend ends(p) $d} else {lappend ends(n) $d}}
foreach k {n p} m {1 -1} t {tn tp} {
    set mx $m
    set x 0.75
    foreach d $caps($k) {set x [cap $d $x]}
    set x [pad $t $x]
    foreach d $ends($k) {set x [cap $d $x]}
    foreach n $coil {
        if {$n ni {tp tn} && (($k eq "p") == ($n eq "vdd"))} {set x [pad $n $x]}
    }
}
set axis_x $xa
set mx 1
set xa 0.0

# tp's and tn's tracks as mirror images
set lo [expr {min($xmin(tp), 2 * $axis_x - $xmax(tn))}]
set hi [expr {max($xmax(tp), 2 * $axis_x - $xmin(tn))}]
set xmin(tp) $lo; set xmax(tp) $hi
set xmin(tn) [expr {2 * $axis_x - $hi}]; set xmax(tn) [expr {2 * $axis_x - $lo}]

# tracks: tp and tn at the bottom, by the devices; the others packed above
# with a net's twin beside it on the same track when their spans leave room
set items {}
foreach n [array names xmin] {
    if {$n in {tp tn} || [side $n] eq "n"} continue
    set twin [string range $n 0 end-1]n
    if {[side $n] eq "p" && [info exists xmin($twin)] && $xmax($n) + 1.4 <= $xmin($twin)} {
        lappend items [list $xmin($n) $xmax($twin) $n $twin]
    } else {
        lappend items [list $xmin($n) $xmax($n) $n]
        if {[info exists xmin($twin)]} {lappend items [list $xmin($twin) $xmax($twin) $twin]}
    }
}
set rows {}
foreach e [lsort -real -index 0 $items] {
    set k 0
    while {$k < [llength $rows] && [lindex $rows $k] > [lindex $e 0] - 2.5} {incr k}
    if {$k == [llength $rows]} {lappend rows 0}
    lset rows $k [lindex $e 1]
    foreach n [lrange $e 2 end] {set row($n) [expr {$k + 2}]}
}
set row(tp) 0
set row(tn) 1
foreach n [array names row] {set track($n) [expr {1.0 + 1.2 * $row($n)}]}
set ctop [expr {1.0 + 1.2 * ([llength $rows] + 1) + 1.5}]

foreach e $risers {
    lassign $e n x y0
    set t $track($n)
    r metal2 [expr {$x-0.15}] [expr {$y0-0.2}] [expr {$x+0.15}] [expr {$t+0.3}]
    via via2 metal2 metal3 0.15 $x $t
}

# a met4 drop from a cap or pad down to its net's track
proc down {n x y0} {
    global track
    set t $track($n)
    r metal4 [expr {$x-0.3}] [expr {$t-0.3}] [expr {$x+0.3}] $y0
    via via3 metal3 metal4 0.2 $x $t
}
foreach e $caprow {
    switch [lindex $e 0] {
        cap {
            lassign $e - name cx w l m
            set mx $m
            set y [expr {$ctop + $l / 2.0 + 0.2}]
            place sky130_fd_pr__cap_mim_m3_1 $name [expr {$m * $cx}] $y w $w l $l
            set mx 1
        }
        drop {
            lassign $e - n x l dy
            down $n $x [expr {$ctop + 0.2 + $dy}]
        }
        pad {
            lassign $e - n x
            set y [expr {$ctop + 2.2}]
            down $n $x $y
            r metal4 [expr {$x-2}] [expr {$y-2}] [expr {$x+2}] [expr {$y+2}]
            r via4 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
            r metal5 [expr {$x-2}] [expr {$y-2}] [expr {$x+2}] [expr {$y+2}]
            bx $x $y $x $y
            label $n c metal5
        }
    }
}

# tracks, each labelled with its net at its left end
foreach n [array names track] {
    set t $track($n)
    r metal3 [expr {$xmin($n)-0.5}] [expr {$t-0.2}] [expr {$xmax($n)+0.5}] [expr {$t+0.2}]
    bx [expr {$xmin($n)-0.3}] $t [expr {$xmin($n)-0.3}] $t
    label $n c metal3
    set i [lsearch $ports $n]
    if {$i >= 0} {port make [expr {$i + 1}]}
}

select top cell
file mkdir build/layout
gds write build/layout/ilfd.gds
quit -noprompt
