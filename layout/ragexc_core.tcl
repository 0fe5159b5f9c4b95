# ragexc drawn core: the output branch cells half_n and half_p from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ragexc_core.tcl
# LAYOUT_OUT is the output folder (default build/layout), LAYOUT_CELLS the cells to draw.

# box values are read and written in um
units microns
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "half_n half_p"}]

# port order of both cells; the signal ports are met1 labels at the left edge
set portnames(half_n) {OUT XN FN GN LO LG VBN VBNC VBP VBPC VDD VSS}
set portnames(half_p) {OUT XP FP GP LO LG VBN VBNC VBP VBPC VDD VSS}

# drawing procedures, all in um
proc q {x} {expr {round($x * 200.0) / 200.0}}

# Every metal shape drawn under a net (see on) is recorded, so that shapes of two
# nets that touch or come too close are found by name before Magic's DRC and the match.
set net ""
proc on {name body} {
    set saved $::net
    set ::net $name
    set code [catch {uplevel 1 $body} result]
    set ::net $saved
    return -code $code $result
}

proc rect {layer x1 y1 x2 y2} {
    set a [q [expr {min($x1, $x2)}]]
    set b [q [expr {min($y1, $y2)}]]
    set c [q [expr {max($x1, $x2)}]]
    set d [q [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
    if {$::net ne "" && $layer in {m1 m2 m3 m4}} {lappend ::shapes [list $layer $::net $a $b $c $d]}
}

# wire of width w between two points on one axis
proc wire {layer x1 y1 x2 y2 {w 0.28}} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# via tile with its metal margins: the directional margin runs along the longer side
proc via {n x1 y1 x2 y2} {
    lassign [dict get {
        1 {m1 0.03 0 m2 0.03 0 via1}
        2 {m2 0.045 0 m3 0.025 1 via2}
        3 {m3 0.03 0 m4 0.005 1 via3}
    } $n] lo elo alo hi ehi ahi cut
    set along [expr {abs($x2 - $x1) > abs($y2 - $y1) ? "x" : "y"}]
    foreach {layer e all} [list $lo $elo $alo $hi $ehi $ahi] {
        set ex [expr {$all || $along eq "x" ? $e : 0}]
        set ey [expr {$all || $along eq "y" ? $e : 0}]
        rect $layer [expr {min($x1,$x2) - $ex}] [expr {min($y1,$y2) - $ey}] \
            [expr {max($x1,$x2) + $ex}] [expr {max($y1,$y2) + $ey}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# one via of the least size centred on a point
proc vpt {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    via $n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal "from" up to metal "to" on a point, with met3 pads of the least area
proc vstack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n == 2 || $n == 3} {rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]}
        vpt $n $x $y
    }
}

# tap strip of kind p (ptap) or n (ntap) with its contacts up to met1
proc tap {kind x1 y1 x2 y2} {
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x1 $y1 $x2 $y2
    if {$horizontal} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
        rect m1 [expr {$x1 + 0.06}] [expr {$yc - 0.145}] [expr {$x2 - 0.06}] [expr {$yc + 0.145}]
        rect $c [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
        rect m1 [expr {$xc - 0.145}] [expr {$y1 + 0.06}] [expr {$xc + 0.145}] [expr {$y2 - 0.06}]
        rect $c [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port $name make [expr {[lsearch $::portorder $name] + 1}]
    port $name use [expr {$name in {VDD VSS} ? "power" : "signal"}]
}

# label that keeps an inner net's name in the extracted netlist
proc label_net {name layer x y} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name FreeSans 0.2 0 0 0 c $layer
}

# devices: D(name,key) holds type, w (one finger), l, nf, centre x, y and bounds
proc gen {name type args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

proc center {name x y} {
    global D
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$x - ($x2 - $x1) / 2.0}]]um [q [expr {$y - ($y2 - $y1) / 2.0}]]um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    array set D [list $name,x [expr {($x1 + $x2) / 2.0}] $name,y [expr {($y1 + $y2) / 2.0}] \
        $name,x1 $x1 $name,y1 $y1 $name,x2 $x2 $name,y2 $y2]
}

# transistor of nf fingers, each w wide, centred on (x, y); further generator
# parameters may follow
proc mos {name type w l nf x y args} {
    global D
    gen $name $type w $w l $l nf $nf guard 0 {*}$args
    center $name $x $y
    array set D [list $name,type $type $name,w $w $name,l $l $name,nf $nf]
}

# Cc and the other caps are single devices in the schematics and the rule deck sets no
# upper size, so the generator's 30 um limit is lifted.
proc mim {name w l x y} {
    gen $name cap_mim_m3_1 w $w l $l wmax 100 lmax 100
    center $name $x $y
}

# res_high_po of n straight segments in series, each l/n long, side by side (the match
# merges them); both ends come out at the top when n is even
proc res {name l n x ybottom} {
    global D
    set seg [expr {$l / double($n)}]
    gen $name res_high_po_0p35 l $seg nx $n guard 0
    center $name $x [expr {$ybottom + $seg / 2.0 + 2.28}]
    set pitch 0.83
    set yc $D($name,y)
    set yh [expr {$seg / 2.0 + 1.0}]
    array set D [list $name,n $n $name,pitch $pitch $name,yt [expr {$yc + $yh}] $name,yb [expr {$yc - $yh}]]
    for {set k 0} {$k < $n - 1} {incr k} {
        set x1 [rcol $name $k]
        set y [expr {$k % 2 ? $D($name,yt) : $D($name,yb)}]
        rect m1 [expr {$x1 - 0.125}] [expr {$y - 0.3}] [expr {$x1 + $pitch + 0.125}] [expr {$y + 0.3}]
    }
}
proc rcol {name k} {expr {$::D($name,x) + ($k - ($::D($name,n) - 1) / 2.0) * $::D($name,pitch)}}

# resistor end to a track: k is the segment, side t or b
proc rend {name k side key} {
    set x [rcol $name $k]
    set y [expr {$side eq "t" ? $::D($name,yt) : $::D($name,yb)}]
    on [netof $key] {
        lappend ::shapes [list m1 $::net [expr {$x - 0.125}] [expr {$y - 1.0}] [expr {$x + 0.125}] [expr {$y + 1.0}]]
        vpt 1 $x $y
        drop $key $x $y
    }
}

proc pitch {dev} {expr {$::D($dev,l) + 0.29}}
proc col {dev k} {expr {$::D($dev,x) + ($k - $::D($dev,nf) / 2.0) * [pitch $dev]}}
proc finger {dev f} {expr {[col $dev $f] + [pitch $dev] / 2.0}}
proc ptype {dev} {string match p* $::D($dev,type)}
proc padoff {dev} {expr {$::D($dev,w) / 2.0 + ([ptype $dev] ? 0.32 : 0.275)}}
proc top {dev} {expr {$::D($dev,y) + $::D($dev,w) / 2.0}}
proc bottom {dev} {expr {$::D($dev,y) - $::D($dev,w) / 2.0}}
proc width {nf l} {expr {$nf * ($l + 0.29) + 0.29}}

# via1 tile on column k near its top (t) or bottom (b) end, under the current net;
# returns the tile's outer end
proc cvia {dev k side} {
    global D
    set x [col $dev $k]
    set y $D($dev,y)
    set h [expr {$D($dev,w) / 2.0}]
    set len [expr {min(1.0, 2 * $h - 0.26)}]
    if {$side eq "t"} {
        set y2 [expr {$y + $h - 0.13}]
        set y1 [expr {$y2 - $len}]
        set end $y2
    } else {
        set y1 [expr {$y - $h + 0.13}]
        set y2 [expr {$y1 + $len}]
        set end $y1
    }
    via 1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    lappend ::shapes [list m1 $::net [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]]
    return $end
}

# met1 bar over the gate contacts of fingers f1..f2 on the top (t) or bottom (b);
# returns the height where a via lands on it
proc gbar {dev side f1 f2 {x1 ""} {x2 ""}} {
    global D
    set s [expr {$side eq "t" ? 1 : -1}]
    set yc [expr {$D($dev,y) + $s * [padoff $dev]}]
    set hw [expr {$D($dev,l) / 2.0 - 0.02}]
    if {$x1 eq ""} {set x1 [expr {[finger $dev $f1] - $hw}]}
    if {$x2 eq ""} {set x2 [expr {[finger $dev $f2] + $hw}]}
    rect m1 $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    rect m1 $x1 [expr {$yc + $s * 0.115}] $x2 [expr {$yc + $s * 0.215}]
    return [expr {$yc + $s * 0.05}]
}

# tracks: met1 lines in the routing channels, keyed CHANNEL:NET (a second track of one
# net in a channel is NET#2), reached by met2 risers; tap strips are keyed the same way
proc netof {key} {regsub {#.*} [lindex [split $key :] 1] {}}

proc channel {ch y names} {
    foreach name $names {
        set ::T($ch:$name) $y
        set y [expr {$y + 0.7}]
    }
    return [expr {$y - 0.7}]
}

# A riser to a track or strip that is not placed yet is kept and drawn by risers.
proc drop {key x y} {
    if {[info exists ::T($key)]} {
        on [netof $key] {
            wire m2 $x $y $x $::T($key)
            vpt 1 $x $::T($key)
        }
    } else {
        lappend ::LATER [list $key $x $y]
    }
    lappend ::TX($key) $x
}

proc risers {} {
    set later $::LATER
    set ::LATER {}
    foreach r $later {
        lassign $r key x y
        if {![info exists ::T($key)]} {error "no track or strip $key"}
        on [netof $key] {
            wire m2 $x $y $x $::T($key)
            vpt 1 $x $::T($key)
        }
    }
}

# column k of a device to a track or strip, from its top (t) or bottom (b) end
proc rise {dev k side key} {
    on [netof $key] {drop $key [col $dev $k] [cvia $dev $k $side]}
}

# gate bar over fingers f1..f2 and a riser from it at finger f (or at x) to a track
proc gate {dev side f1 f2 key {f ""} {x ""}} {
    on [netof $key] {
        set y [gbar $dev $side $f1 $f2]
        if {$x eq ""} {set x [finger $dev [expr {$f eq "" ? $f1 : $f}]]}
        vpt 1 $x $y
        drop $key $x $y
    }
}

# met2 link between column k1 of one device and column k2 of another at the same x
proc link {name d1 k1 s1 d2 k2 s2} {
    on $name {
        set y1 [cvia $d1 $k1 $s1]
        set y2 [cvia $d2 $k2 $s2]
        wire m2 [col $d1 $k1] $y1 [col $d1 $k1] $y2
    }
}

# via where a riser of the current net crosses a bar of that net
proc tie {name x y} {on $name {vpt 1 $x $y}}

# gate bar of a device's first finger on its top (t) or bottom (b), drawn on to xend,
# tied and dropped to a track at x
proc bar_to_track {name dev side xend x key} {
    on $name {set y [gbar $dev $side 0 0 "" $xend]}
    tie $name $x $y
    drop $key $x $y
}

# tap strip of kind p or n registered as a track of its net
proc strip {kind key x1 x2 y} {
    on [netof $key] {tap $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]}
    set ::T($key) $y
    set ::STRIP($key) [list $x1 $x2]
}

# A net with pieces in more than one channel (or a strip, or a cap's via stack) is joined
# by a vertical met2 spine in the margin at the left edge, or at the right edge where
# SIDE(net) says so. Power spines also drop onto their met3 rail.
proc spines {} {
    global T TX STRIP SPX SIDE G PT
    risers
    set pieces {}
    foreach key [array names T] {
        if {[info exists TX($key)] || [info exists STRIP($key)]} {
            dict lappend pieces [netof $key] $key
        }
    }
    foreach name [array names PT] {dict lappend pieces $name {}}
    set left 0
    set right 0
    foreach name [lsort [dict keys $pieces]] {
        set keys [lsearch -all -inline -not [dict get $pieces $name] {}]
        set n [expr {[llength $keys] + [llength [lsort -unique [expr {[info exists PT($name)] ? $PT($name) : {}}]]]}]
        if {$n < 2 && $name ni {VDD VSS}} continue
        if {[info exists SIDE($name)] && $SIDE($name) eq "right"} {
            set SPX($name) [expr {$G(width) - 1.0 - 0.6 * $right}]
            incr right
        } else {
            set SPX($name) [expr {1.0 + 0.6 * $left}]
            incr left
        }
        set x $SPX($name)
        set ys {}
        foreach key $keys {
            lappend ys $T($key)
            on $name {vpt 1 $x $T($key)}
            lappend TX($key) $x
        }
        if {[info exists PT($name)]} {lappend ys {*}$PT($name)}
        if {$name eq $G(rlo)} {lappend ys 1.5; on $name {vpt 2 $x 1.5}}
        if {$name eq $G(rhi)} {lappend ys $G(yrail); on $name {vpt 2 $x $G(yrail)}}
        on $name {wire m2 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]}
    }
    if {$left * 0.6 + 1.0 > $G(margin) - 0.6} {error "$left spines do not fit in the left margin"}
}

# each track runs between its outermost risers; a port's first track runs on to the left edge
proc tracks {} {
    global T TX STRIP G
    foreach key [lsort [array names TX]] {
        set name [netof $key]
        set x1 [expr {[tcl::mathfunc::min {*}$TX($key)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$TX($key)] + 0.3}]
        if {$name in $::portorder && $name ni {OUT VDD VSS} && ![info exists G(port,$name)]} {
            set G(port,$name) $key
            set x1 0
            label_port $name m1 0 [expr {$T($key) - 0.16}] 0.5 [expr {$T($key) + 0.16}]
        }
        if {[info exists STRIP($key)]} {
            lassign $STRIP($key) s1 s2
            if {$x1 < $s1} {on $name {wire m1 $x1 $T($key) [expr {$s1 + 0.5}] $T($key) 0.29}}
            if {$x2 > $s2} {on $name {wire m1 [expr {$s2 - 0.5}] $T($key) $x2 $T($key) 0.29}}
        } else {
            on $name {wire m1 $x1 $T($key) $x2 $T($key) 0.32}
        }
    }
}

# Shapes of different nets on one metal must neither touch nor come within its spacing.
proc check_shorts {} {
    set space {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
    set i 0
    foreach s $::shapes {
        lassign $s layer name x1 y1 x2 y2
        for {set bx [expr {int(floor($x1 / 8.0))}]} {$bx <= int(floor($x2 / 8.0))} {incr bx} {
            for {set by [expr {int(floor($y1 / 8.0))}]} {$by <= int(floor($y2 / 8.0))} {incr by} {
                lappend bin($layer,$bx,$by) $i
            }
        }
        incr i
    }
    set found {}
    foreach key [array names bin] {
        set d [dict get $space [lindex [split $key ,] 0]]
        set list $bin($key)
        set n [llength $list]
        for {set a 0} {$a < $n} {incr a} {
            lassign [lindex $::shapes [lindex $list $a]] la na ax1 ay1 ax2 ay2
            for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
                lassign [lindex $::shapes [lindex $list $b]] lb nb bx1 by1 bx2 by2
                if {$na eq $nb} continue
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                set gap [expr {$dx < 0 ? $dy : ($dy < 0 ? $dx : hypot($dx, $dy))}]
                if {$gap < $d - 0.001} {
                    lappend found "$la $na and $nb ([format %.3f $gap] um) near [format %.2f $ax1],[format %.2f $ay1]"
                }
            }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found]} {error "[llength $found] shapes of different nets too close:\n  [join [lrange $found 0 30] "\n  "]"}
}

# strap record for the strap budget: path, element, layer, parallel count, length, width,
# share of the 8 mA, and 1 where the current is collected evenly along the length
proc strap {args} {
    global straps
    lappend straps [join [lmap a $args {
        expr {[string is double -strict $a] && ![string is integer -strict $a] ? [format %.3f $a] : $a}
    }] "\t"]
}

# least number of cuts Magic puts in a via tile of this extent
proc cuts {n extent} {
    lassign [dict get {m {0 0.17 0.19} 1 {0.055 0.15 0.17} 2 {0.04 0.2 0.2} 3 {0.06 0.2 0.2}} $n] border size space
    expr {max(1, int(floor(($extent - 2 * $border + $space) / ($size + $space) + 1e-6)))}
}

# output mirror in one row: the input unit in the middle, five output units on each
# side, two dummies at each end with every terminal on the rail
proc mirror {xc name type w l fu} {
    global D G
    if {$fu % 2} {error "mirror units need an even number of fingers, so that units meet on sources"}
    set nf [expr {11 * $fu + 4}]
    set h [expr {$w / 2.0}]
    set ya [expr {$h + 4.7}]
    mos $name $type $w $l $nf $xc $ya
    set lo [expr {$ya - $h + 0.1}]
    set hi [expr {$ya + $h - 0.1}]
    set first [expr {2 + 5 * $fu}]
    set top [expr {$ya + $h + 1.0}]
    set rail $G(rlo)

    # column stacks: drains up to the OUT strap, sources down to the rail strap
    set inputs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [col $name $k]
        if {$k < 2 || $k > $nf - 2 || $k % 2 == 0} {
            on $rail {
                via 1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
                via 2 [expr {$x - 0.14}] $lo [expr {$x + 0.14}] [expr {$ya - 0.3}]
            }
        } elseif {$k > $first && $k < $first + $fu} {
            on $G(x) {via 1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi}
            lappend inputs $x
        } else {
            on OUT {
                via 1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
                via 2 [expr {$x - 0.14}] [expr {$ya + 0.3}] [expr {$x + 0.14}] $hi
            }
        }
    }

    # input drains joined above the gate bar; the sense tap is the next drain column
    on $G(x) {
        foreach x $inputs {rect m2 [expr {$x - 0.14}] $hi [expr {$x + 0.14}] [expr {$top + 0.14}]}
        rect m2 [expr {[lindex $inputs 0] - 0.14}] [expr {$top - 0.14}] \
            [expr {[lindex $inputs end] + 0.14}] [expr {$top + 0.14}]
    }
    set G(xrise) [lindex $inputs end]
    set G(srise) [col $name [expr {$first - 1}]]
    set G(grise) [finger $name 3]
    set G(ytop) $top
    set G(yhi) $hi

    # gate bar on the top contacts; dummy gates to the rail through the end columns
    set G(ygate) [on $G(g) {gbar $name t 2 [expr {$nf - 3}]}]
    foreach {f k} [list 0 0 [expr {$nf - 2}] $nf] {
        set x [col $name $k]
        set xa [expr {$k == 0 ? $x - 0.2 : [finger $name $f] - $l / 2.0 + 0.02}]
        set xb [expr {$k == 0 ? [finger $name 1] + $l / 2.0 - 0.02 : $x + 0.2}]
        on $rail {
            set yb [gbar $name b $f [expr {$f + 1}] $xa $xb]
            vpt 1 $x $yb
            rect m2 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] $lo
        }
    }

    # rail tap under the row, and the well of a pfet array
    set ax1 [expr {[col $name 0] - 0.6}]
    set ax2 [expr {[col $name $nf] + 0.6}]
    set yt [expr {$ya - $h - 1.1}]
    on $rail {
        tap [expr {[ptype $name] ? "n" : "p"}] [expr {$ax1 + 0.2}] [expr {$yt - 0.205}] [expr {$ax2 - 0.2}] [expr {$yt + 0.205}]
        via 1 [expr {$ax1 + 0.5}] [expr {$yt - 0.13}] [expr {$ax2 - 0.5}] [expr {$yt + 0.13}]
        via 2 [expr {$ax1 + 0.5}] [expr {$yt - 0.14}] [expr {$ax2 - 0.5}] [expr {$yt + 0.14}]
    }
    if {[ptype $name]} {
        rect nwell [expr {$ax1 - 0.6}] [expr {$yt - 0.6}] [expr {$ax2 + 0.6}] [expr {$ya + [padoff $name] + 0.6}]
    }

    # straps: rail in met3 below the row centre, OUT in met3 above it and in met4 over all
    on $rail {rect m3 $ax1 0 $ax2 [expr {$ya - 0.25}]}
    on OUT {
        rect m3 $ax1 [expr {$ya + 0.25}] $ax2 $top
        rect m4 $ax1 0 $ax2 $top
        via 3 [expr {$ax1 + 0.2}] [expr {$ya + 0.45}] [expr {$ax2 - 0.2}] [expr {$top - 0.2}]
    }
    label_port OUT m4 $ax1 0 $ax2 0.5
    set G(ax1) $ax1
    set G(ax2) $ax2

    # strap budget, from the finger's local interconnect to the pin
    set nd [expr {10 * $fu / 2}]
    set ns [expr {11 * $fu / 2}]
    set wid [expr {$ax2 - $ax1}]
    set band [expr {$top - 0.2 - $ya - 0.45}]
    strap OUT mcon mcon [expr {[cuts m [expr {$w - 0.12}]] * $nd}] - - 1 0
    strap OUT via1 via1 [expr {[cuts 1 [expr {$hi - $lo}]] * $nd}] - - 1 0
    strap OUT column m2 $nd $h 0.26 0.5 1
    strap OUT via2 via2 [expr {[cuts 2 [expr {$hi - $ya - 0.3}]] * $nd}] - - 1 0
    strap OUT via3 via3 [expr {[cuts 3 [expr {$wid - 0.4}]] * [cuts 3 $band]}] - - 1 0
    strap OUT plate m4 1 $band $wid 1 1
    strap OUT plate m4 1 [expr {$ya + 0.45}] $wid 1 0
    strap $rail mcon mcon [expr {[cuts m [expr {$w - 0.12}]] * $ns}] - - 1.1 0
    strap $rail via1 via1 [expr {[cuts 1 [expr {$hi - $lo}]] * $ns}] - - 1.1 0
    strap $rail column m2 $ns $h 0.26 0.55 1
    strap $rail via2 via2 [expr {[cuts 2 [expr {$ya - 0.3 - $lo}]] * $ns}] - - 1.1 0
    strap $rail strap m3 1 [expr {$ya - 0.3 - $lo}] $wid 1.1 1
    strap $rail strap m3 1 $lo $wid 1.1 0
}

# mirror taps into channel 1: gate, input drains, and the Kelvin sense column
proc mirror_taps {} {
    global G
    on $G(g) {vpt 1 $G(grise) $G(ygate)}
    drop c1:$G(g) $G(grise) $G(ygate)
    drop c1:$G(x) $G(xrise) $G(ytop)
    drop c1:OUT $G(srise) [expr {$G(yhi) - 0.3}]
}


# ---------------------------------------------------------------------------------------
# half_n
# ---------------------------------------------------------------------------------------

# channel with tracks of their own widths: spec is a list of name and width pairs;
# returns the centre of the last track
proc lanes_n {ch y spec} {
    set last 0.32
    set first 1
    foreach {name w} $spec {
        if {!$first} {set y [expr {$y + ($last + $w) / 2.0 + 0.38}]}
        set ::T($ch:$name) $y
        if {$w > 0.32} {set ::WIDE($ch:$name) $w}
        set last $w
        set first 0
    }
    return $y
}

# wide tracks drawn over the plain ones, along the same span
proc wide_n {} {
    global T TX WIDE
    foreach key [array names WIDE] {
        if {![info exists TX($key)]} continue
        set x1 [expr {[tcl::mathfunc::min {*}$TX($key)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$TX($key)] + 0.3}]
        on [netof $key] {wire m1 $x1 $T($key) $x2 $T($key) $WIDE($key)}
    }
}

# One row of the follower MA2 (A, source and body XN) and its replica LS_N (B, source
# and body OUT) in an A BB A order of 10 um fingers, two dummies at each end. Each block
# sits in an isolated p-well of its own, all in one deep n-well whose ring is tied to VDD.
# Sources go down into channel "below", drains and LG up into channel "above".
proc pair_row_n {tag x0 ys below above} {
    global D G
    set w 10.0
    set l 0.5
    set seq {A 45 B 90 A 45}
    set nets {A {XN dn} B {OUT dn_replica}}
    set yi1 [expr {$ys + 1.43}]
    set yc [expr {$yi1 + 1.54 + $w / 2.0}]
    set yi2 [expr {$yc + $w / 2.0 + 0.84}]
    set yt [expr {$yi2 + 1.43}]
    set n [expr {[llength $seq] / 2}]

    set x [expr {$x0 + 1.43}]
    set xw1 $x
    set i 0
    set names {}
    foreach {dev nf} $seq {
        set head [expr {$i == 0 ? 2 : 0}]
        set trail [expr {$i == $n - 1 ? 2 : 0}]
        set nd [expr {$nf + $head + $trail}]
        set bw [width $nd $l]
        set xc [expr {$x + 1.31 + $bw / 2.0}]
        set name M${dev}${tag}_$i
        mos $name nfet_01v8_lvt $w $l $nd $xc $yc
        lassign [dict get $nets $dev] src drn
        for {set k 0} {$k <= $nd} {incr k} {
            set j [expr {$k - $head}]
            set parity [expr {$i == $n - 1 ? $nf - $j : $j}]
            if {$j < 0 || $j > $nf || $parity % 2 == 0} {
                rise $name $k b $below:$src
            } else {
                rise $name $k t $above:$drn
            }
        }

        # body taps beside and under the block, joined to its sources
        set xt1 [expr {$xc - $bw / 2.0 - 0.605}]
        set xt2 [expr {$xc + $bw / 2.0 + 0.605}]
        set yb [expr {$yc - $w / 2.0 - 0.99}]
        on $src {tap p [expr {$xt1 - 0.205}] [expr {$yb - 0.205}] [expr {$xt2 + 0.205}] [expr {$yb + 0.205}]}
        foreach xt [list $xt1 $xt2] {
            on $src {
                tap p [expr {$xt - 0.205}] [expr {$yc - $w / 2.0}] [expr {$xt + 0.205}] [expr {$yc + $w / 2.0}]
                vpt 1 $xt [expr {$yc - $w / 2.0 + 0.3}]
            }
            drop $below:$src $xt [expr {$yc - $w / 2.0 + 0.3}]
        }
        set xi2 [expr {$xc + $bw / 2.0 + 1.31}]
        lappend wells $x $xi2
        lappend names $name
        set x [expr {$xi2 + 0.88}]
        incr i
    }
    set xw2 $xi2
    set first [lindex $names 0]
    set last [lindex $names end]
    set nl $D($last,nf)

    # LG bar over every active finger, with drops between the blocks
    set hw [expr {$l / 2.0 - 0.02}]
    set ga [expr {[finger $first 2] - $hw}]
    set gb [expr {[finger $last [expr {$nl - 3}]] + $hw}]
    on LG {set ygt [gbar $first t 2 2 $ga $gb]}
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set xg [expr {([col $a $D($a,nf)] + [col $b 0]) / 2.0}]
        on LG {vpt 1 $xg $ygt}
        drop $above:LG $xg $ygt
    }

    # dummies: gates on the sources through the end columns
    foreach {dev f k} [list $first 0 0 $last [expr {$nl - 2}] $nl] {
        set xk [col $dev $k]
        set xa [expr {$k == 0 ? $xk - 0.2 : [finger $dev $f] - $hw}]
        set xb [expr {$k == 0 ? [finger $dev 1] + $hw : $xk + 0.2}]
        on XN {tie XN $xk [gbar $dev b $f [expr {$f + 1}] $xa $xb]}
    }

    # deep n-well, its n-well ring and the dividers between the p-wells
    rect dnwell [expr {$xw1 - 1.03}] [expr {$yi1 - 1.03}] [expr {$xw2 + 1.03}] [expr {$yi2 + 1.03}]
    rect nwell [expr {$xw1 - 1.43}] $ys $xw1 $yt
    rect nwell $xw2 $ys [expr {$xw2 + 1.43}] $yt
    rect nwell $xw1 $ys $xw2 $yi1
    rect nwell $xw1 $yi2 $xw2 $yt
    foreach {a b} [lrange $wells 1 end-1] {rect nwell $a $yi1 $b $yi2}
    strip_n n $tag:VDD [expr {$xw1 - 0.9}] [expr {$xw2 + 0.9}] [expr {$ys + 0.715}]
    return $yt
}

# tap strip whose ends meet the met1 that the track drawing adds beyond them
proc strip_n {kind key x1 x2 y} {
    strip $kind $key $x1 $x2 $y
    on [netof $key] {
        rect m1 $x1 [expr {$y - 0.145}] [expr {$x1 + 0.2}] [expr {$y + 0.145}]
        rect m1 [expr {$x2 - 0.2}] [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    }
}

# the nfet tier: bias sinks under their cascodes, the second stage's tails, pair and
# reference diode; sources down to the VSS strip, drains up into channel 3
proc tier_n_half_n {x0 ys} {
    global D G T
    set ydb [expr {$ys + 0.99}]
    set T(N0:VSS) $ys

    # Ion: MON under MONC (8/4 as two 4 um fingers, drains XN on the outer columns)
    set bw [width 2 4]
    set xc [expr {$x0 + $bw / 2.0}]
    mos MONC nfet_01v8 4 4 2 $xc [expr {$ydb + 5.6}]
    mos MON nfet_01v8 2 1 1 [expr {[col MONC 1] - 0.645}] [expr {$ydb + 1}]
    rise MONC 0 t c3:XN
    rise MONC 2 t c3:XN
    link on1 MON 1 t MONC 1 b
    rise MON 0 b N0:VSS
    gate MONC t 0 1 c3:VBNC 0
    set x [expr {$x0 + $bw + 1.2}]

    # 2/1 sinks on VBN under their VBNC cascodes, the fold's and the replica fold's
    # alternating
    set first ""
    foreach {sink casc drain mid} {MLDN MLDC VBPL ld1 MGA MGAC VGA ga2 MFN1 MFNC1 FN fn1
            MFR1 MFRC1 fn_replica fr1 MFN2 MFNC2 FN fn2 MFR2 MFRC2 fn_replica fr2} {
        set bw [width 1 1]
        mos $sink nfet_01v8 2 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 1}]
        mos $casc nfet_01v8 2 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 4.6}]
        rise $sink 0 b N0:VSS
        rise $casc 0 t c3:$drain
        link $mid $sink 1 t $casc 1 b
        if {$first eq ""} {set first $casc}
        set x [expr {$x + $bw + 1.2}]
    }
    set xe [expr {$x - 1.2}]
    on VBNC {set yg [gbar $first t 0 0 "" [expr {$xe + 0.6}]]}
    tie VBNC [expr {$xe + 0.45}] $yg
    drop c3:VBNC [expr {$xe + 0.45}] $yg

    # second stage tails
    set x [expr {$xe + 1.4}]
    foreach dev {MOT1 MOT2} drain {os1 os2} {
        set bw [width 1 1]
        mos $dev nfet_01v8 2 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 1}]
        rise $dev 0 b N0:VSS
        rise $dev 1 t c3:$drain
        set x [expr {$x + $bw + 1.2}]
    }
    set xe [expr {$x - 1.2}]
    on VBN {set yg [gbar MON t 0 0 "" [expr {$xe + 0.6}]]}
    tie VBN [expr {$xe + 0.45}] $yg
    drop c3:VBN [expr {$xe + 0.45}] $yg

    # second stage pair and the reference diode, 10/1 as two 5 um fingers
    set x [expr {$xe + 2.0}]
    foreach {dev s d g} {MOI1 os1 oa1 fn_replica MOI2 os2 LO vref MRD rs vref vref} {
        set bw [width 2 1]
        mos $dev nfet_01v8_lvt 5 1 2 [expr {$x + $bw / 2.0}] [expr {$ydb + 2.5}]
        rise $dev 0 t c3:$s
        rise $dev 2 t c3:$s
        rise $dev 1 t c3:$d
        gate $dev t 0 1 c3:$g 0
        set x [expr {$x + $bw + 1.2}]
    }
    tie vref [col MRD 1] [expr {[top MRD] + 0.325}]
    set xe [expr {$x - 1.2}]
    set G(xn) $xe

    strip_n p N0:VSS [expr {$x0 - 0.5}] [expr {$xe + 0.5}] $ys
    return [expr {$ydb + 7.6 + 0.6}]
}

# the pfet tier: two rows of the long fold sources and MLD (16 um fingers under 4 um
# gates, one diffusion per row), then MA1 beside its replica, MA1's gate diode, the
# second stage's load and the reference's source. Row 1 drains down into channel 3,
# row 2 drains up into channel 5; the VDD strip between them takes both rows' sources.
proc tier_p_half_n {x0 ys} {
    global D G
    set ydb [expr {$ys + 0.99}]
    set bw [width 28 4]
    set xc [expr {$x0 + $bw / 2.0}]
    set ym [expr {$ydb + 16 + 0.99}]
    set yd2 [expr {$ym + 0.99}]
    set yt [expr {$yd2 + 16 + 0.99}]
    set ::T(Pm:VDD) $ym
    set nets(D) dn
    set nets(R) dn_replica
    set nets(V) VBPL
    mos MDL1 pfet_01v8_lvt 16 4 28 $xc [expr {$ydb + 8}]
    mos MDL2 pfet_01v8_lvt 16 4 28 $xc [expr {$yd2 + 8}]
    foreach dev {MDL1 MDL2} order {{D R D R D R V V R D R D R D} {R D R D R D V V D R D R D R}} \
            side {b t} far {t b} ch {c3 c5} {
        for {set k 0} {$k <= 28} {incr k 2} {rise $dev $k $far Pm:VDD}
        foreach k {1 3 5 7 9 11 13 15 17 19 21 23 25 27} m $order {
            rise $dev $k $side $ch:$nets($m)
        }
        on VBPL {set yg [gbar $dev $side 0 27]}
        foreach k {13 15} {tie VBPL [col $dev $k] $yg}
    }
    set x [expr {$x0 + $bw + 1.6}]

    # MA1 and its replica, 10 um fingers, every terminal down into channel 3
    foreach {dev s d} {MA1 dn FN MA1R dn_replica fn_replica} {
        set bw [width 4 1]
        mos $dev pfet_01v8_lvt 10 1 4 [expr {$x + $bw / 2.0}] [expr {$ydb + 5}]
        foreach k {0 2 4} {rise $dev $k b c3:$s}
        foreach k {1 3} {rise $dev $k b c3:$d}
        gate $dev b 0 3 c3:VGA 1
        set x [expr {$x + $bw + 1.2}]
    }

    # MA1's gate diode on ga1
    set bw [width 2 1]
    mos MA1D pfet_01v8_lvt 10 1 2 [expr {$x + $bw / 2.0}] [expr {$ydb + 5}]
    rise MA1D 0 b c3:ga1
    rise MA1D 2 b c3:ga1
    rise MA1D 1 b c3:VGA
    on VGA {set yg [gbar MA1D b 0 1]}
    tie VGA [col MA1D 1] $yg
    set x [expr {$x + $bw + 1.2}]

    # second stage load: the diode on oa1 (fingers 0 and 1) and LO (2 and 3)
    set bw [width 4 1]
    mos MOL pfet_01v8_lvt 10 1 4 [expr {$x + $bw / 2.0}] [expr {$ydb + 5}]
    foreach k {0 2 4} {rise MOL $k t Pm:VDD}
    rise MOL 1 b c3:oa1
    rise MOL 3 b c3:LO
    on oa1 {set yg [gbar MOL b 0 3]}
    tie oa1 [col MOL 1] $yg
    set x [expr {$x + $bw + 1.2}]

    # reference source: MRP on VDD over its VBPC cascode MRPC
    set bw [width 1 1]
    mos MRPC pfet_01v8_lvt 4 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 2}]
    mos MRP pfet_01v8_lvt 4 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 7.6}]
    rise MRPC 0 b c3:vref
    rise MRP 0 t Pm:VDD
    link rp1 MRPC 1 t MRP 1 b
    gate MRPC b 0 0 c3:VBPC
    set xv [expr {$x + $bw + 0.5}]
    on VBP {set yg [gbar MRP t 0 0 "" [expr {$xv + 0.15}]]}
    tie VBP $xv $yg
    drop c3:VBP $xv $yg
    set xe [expr {$xv + 0.5}]

    strip_n n Pa:VDD [expr {$x0 - 0.5}] [expr {$xe + 0.5}] $ys
    strip_n n Pm:VDD [expr {$x0 - 0.5}] [expr {$xe + 0.5}] $ym
    strip_n n Pt:VDD [expr {$x0 - 0.5}] [expr {$x0 + [width 28 4] + 0.5}] $yt
    rect nwell [expr {$x0 - 1.2}] [expr {$ys - 0.6}] [expr {$xe + 1.2}] [expr {$ym + 0.6}]
    rect nwell [expr {$x0 - 1.2}] [expr {$ym - 0.6}] [expr {$x0 + [width 28 4] + 1.2}] [expr {$yt + 0.6}]
    set G(xp) $xe
    return $yt
}

# resistors in the substrate at the right, every end at the top, down into channel 3
proc resistors_n {x ybottom} {
    global D G
    foreach {name l n ends} {XRGA 37 2 {VDD ga1} XRRS 42 2 {rs VSS} XRZ 105 6 {fn_replica fz} XROD 160 8 {os1 os2}} {
        set wd [expr {($n - 1) * 0.83}]
        res $name $l $n [expr {$x + $wd / 2.0}] $ybottom
        rend $name 0 t c3:[lindex $ends 0]
        rend $name [expr {$n - 1}] t c3:[lindex $ends 1]
        set x [expr {$x + $wd + 2.0}]
    }
    return [expr {$x - 2.0}]
}

proc half_n {} {
    global D G T
    set G(margin) 12.0
    set xa 46.0
    mirror $xa M13_M14 nfet_01v8 5 0.5 4
    set y [lanes_n c1 [expr {$G(ytop) + 0.6}] {GN 0.32 OUT 0.32 XN 1.0}]
    mirror_taps

    # channels are laid out before the rows and tiers that drop onto them
    set x0 [expr {$G(margin) + 2.0}]
    set row 15.24
    set y1 [expr {$y + 0.75}]
    set y [lanes_n c2 [expr {$y1 + $row + 1.05}] {dn 0.32 dn_replica 0.32 LG 0.32 XN 1.0 OUT 0.32}]
    set y2 [expr {$y + 1.05}]
    set y [channel c4 [expr {$y2 + $row + 0.75}] {dn dn_replica LG}]
    set yn [expr {$y + 0.75}]
    set y [channel c3 [expr {$yn + 9.19 + 0.75}] {XN VBN VBNC os1 os2 rs VSS VBPL FN VGA fn_replica oa1 LO vref fz ga1 dn dn_replica VBP VBPC VDD}]
    set yp [expr {$y + 0.75}]
    set y [channel c5 [expr {$yp + 35.96 + 0.75}] {dn dn_replica VBPL}]
    foreach {top expect} [list [pair_row_n 1 $x0 $y1 c1 c2] [expr {$y1 + $row}] \
            [pair_row_n 2 $x0 $y2 c2 c4] [expr {$y2 + $row}] \
            [tier_n_half_n $x0 $yn] [expr {$yn + 9.19}] [tier_p_half_n $x0 $yp] [expr {$yp + 35.96}]] {
        if {abs($top - $expect) > 0.001} {error "a row or tier ends at $top um, its channel expects $expect um"}
    }
    set xr [resistors_n [expr {max($G(xn), $G(xp)) + 3.0}] [expr {$yn + 0.99}]]

    # XN from the second row's sources down to the first's, past the spines
    set xb [expr {$G(margin) + 0.9}]
    on XN {
        rect m2 [expr {$xb - 0.6}] $T(c1:XN) [expr {$xb + 0.6}] $T(c2:XN)
        foreach key {c1:XN c2:XN} {via 1 [expr {$xb - 0.5}] [expr {$T($key) - 0.3}] [expr {$xb + 0.5}] [expr {$T($key) + 0.3}]}
    }
    lappend ::TX(c1:XN) $xb
    lappend ::TX(c2:XN) $xb

    # VDD rail above channel 5; the strips reach it through the VDD spine
    set G(yrail) [expr {$y + 2.1}]
    set G(height) [expr {$G(yrail) + 1.5}]
    caps_n
    set G(width) [expr {max($xr + 3.0, $G(capx) + 4.5)}]
    on VDD {rect m3 0 [expr {$G(yrail) - 1.5}] $G(width) $G(height)}
    label_port VDD m3 0 [expr {$G(height) - 0.5}] 0.5 $G(height)
    on VSS {rect m3 0 0 $G(width) 3.0}
    label_port VSS m3 0 0 0.5 0.5

    spines
    cap_tabs
    cap_tabs_n
    tracks
    wide_n
    foreach {name key} {dn c3:dn dn_replica c3:dn_replica fn_replica c3:fn_replica} {
        label_net $name m1 [expr {[tcl::mathfunc::min {*}$::TX($key)] + 0.5}] $T($key)
    }
}

# half_n's caps. Left column: XCGO just above the mirror (bottom plate onto the OUT
# strap), the Miller cap XCMN over it. Cc (XCCN) to their right, XCZ beyond, XCD over XCZ.
proc caps_n {} {
    global D G
    set y0 [expr {$G(ytop) + 1.4}]
    set x0 [expr {$G(margin) + 1.5}]
    mim XCGO 60 60 [expr {$x0 + 61.86 / 2.0}] [expr {$y0 + 60.4 / 2.0}]
    mim XCMN 36 36 [expr {$D(XCGO,x2) - 37.86 / 2.0}] [expr {$D(XCGO,y2) + 3.0 + 36.4 / 2.0}]
    mim XCCN 78 78 [expr {$D(XCGO,x2) + 3.5 + 79.86 / 2.0}] [expr {$y0 + 78.4 / 2.0}]
    mim XCZ 55 55 [expr {$D(XCCN,x2) + 3.5 + 56.86 / 2.0}] [expr {$y0 + 55.4 / 2.0}]
    mim XCD 11 11 [expr {$D(XCZ,x2) - 12.86 / 2.0 - 4.0}] [expr {$D(XCZ,y2) + 5.0 + 11.4 / 2.0}]
    set G(capx) $D(XCZ,x2)
    if {$D(XCMN,y2) > $G(yrail) - 1.5 - 1.34 || $D(XCD,y2) + 1.6 > $G(yrail) - 1.5 - 0.3} {
        error "the caps do not fit under the VDD rail"
    }

    # bottom plates: XCGO onto the mirror's OUT strap, XCCN and XCZ down to the VSS rail,
    # XCMN's met4 strip across and down into XCCN's top plate (both FN)
    on OUT {rect m3 [expr {$G(ax1) + 2.0}] [expr {$G(ytop) - 0.5}] [expr {$G(ax1) + 20.0}] [expr {$D(XCGO,y1) + 1.0}]}
    on VSS {
        rect m3 [expr {$D(XCCN,x1) + 2.0}] 2.0 [expr {$D(XCCN,x2) - 2.0}] [expr {$D(XCCN,y1) + 1.0}]
        rect m3 [expr {$D(XCZ,x1) + 2.0}] 2.0 [expr {$D(XCZ,x2) - 2.0}] [expr {$D(XCZ,y1) + 1.0}]
    }
    on FN {
        rect m4 [expr {$D(XCMN,x2) - 0.5}] [expr {$D(XCMN,y) - 2.0}] [expr {$D(XCCN,x1) + 5.0}] [expr {$D(XCMN,y) + 2.0}]
        rect m4 [expr {$D(XCCN,x1) + 1.0}] [expr {$D(XCCN,y2) - 2.0}] [expr {$D(XCCN,x1) + 5.0}] [expr {$D(XCMN,y) + 2.0}]
    }

    # plates to the spines: the left column to the left margin, XCZ's and XCD's to the right
    set G(tabs) [list LG m4 XCGO $D(XCGO,y) XN m4 XCMN [expr {$D(XCMN,y) + 5.0}] FN m3 XCMN [expr {$D(XCMN,y) - 5.0}]]
    foreach {name layer cap y} $G(tabs) {lappend ::PT($name) $y}
    set G(rtabs) [list fz XCZ [expr {$D(XCZ,y2) + 1.2}] os1 XCD [expr {$D(XCD,y2) + 1.2}] os2 XCD $D(XCD,y)]
    foreach {name cap y} $G(rtabs) {
        lappend ::PT($name) $y
        set ::SIDE($name) right
    }
}

# right-side tabs: a top plate leaves over its cap's top edge on met4, since the cap's
# bottom plate comes up to met4 along the right edge; a bottom plate (os2) goes out on met3
proc cap_tabs_n {} {
    global D G SPX
    foreach {name cap y} $G(rtabs) {
        set x $SPX($name)
        on $name {
            if {$name eq "os2"} {
                rect m3 [expr {$D($cap,x2) - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
                vpt 2 $x $y
            } else {
                set xt [expr {$D($cap,x2) - 4.0}]
                rect m4 [expr {$xt - 0.8}] [expr {$D($cap,y2) - 1.5}] [expr {$xt + 0.8}] [expr {$y + 0.4}]
                rect m4 [expr {$xt - 0.8}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
                vstack $x $y 2 4
            }
        }
    }
}


# ---------------------------------------------------------------------------------------
# half_p
# ---------------------------------------------------------------------------------------

# MB2 and its replica LS_P in one n-well on OUT, 25 um fingers in a one-dimensional
# common centroid (B AA BB AA BB AA BB AA B, B being LS_P), two dummies at each end.
# Sources go down into channel 1, drains up into channel 2, LG between the blocks.
# Source columns carry met1 only over their lowest metal percent and drain columns only
# over their highest. Full columns put 0.32 pF between LS_P's drains and sources, which
# took 1.3 deg of the replica loop's margin at ss_cold.
proc pair_p {xc ys} {
    global D G
    set w 25.0
    set l 0.35
    set metal 8
    set seq {LSP 12 MB2 24 LSP 24 MB2 24 LSP 24 MB2 24 LSP 24 MB2 24 LSP 12}
    set nets {MB2 {XP DP} LSP {OUT dp_replica}}
    set yc [expr {$ys + 0.99 + $w / 2.0}]
    set yt [expr {$yc + $w / 2.0 + 0.99}]
    set n [expr {[llength $seq] / 2}]
    set total [expr {($n - 1) * 0.5 + 4 * ($l + 0.29)}]
    foreach {dev nf} $seq {set total [expr {$total + [width $nf $l]}]}
    set x0 [expr {$xc - $total / 2.0}]
    set x $x0
    set i 0
    set names {}
    foreach {dev nf} $seq {
        set head [expr {$i == 0 ? 2 : 0}]
        set nd [expr {$nf + $head + ($i == $n - 1 ? 2 : 0)}]
        set name ${dev}_$i
        set bw [width $nd $l]
        mos $name pfet_01v8_lvt $w $l $nd [expr {$x + $bw / 2.0}] $yc viasrc -$metal viadrn +$metal
        lassign [dict get $nets $dev] src drn
        for {set k 0} {$k <= $nd} {incr k} {
            set dummy [expr {$k < $head || $k > $head + $nf}]
            if {$k % 2 == 0} {
                set s [expr {$dummy ? "OUT" : $src}]
                rise $name $k b c1:$s
                if {$s eq "OUT"} {tie OUT [col $name $k] $ys}
            } elseif {$dummy} {
                on OUT {
                    wire m2 [col $name $k] [cvia $name $k t] [col $name $k] $yt
                    vpt 1 [col $name $k] $yt
                }
            } else {
                rise $name $k t c2:$drn
            }
        }
        lappend names $name
        set x [expr {$x + $bw + 0.5}]
        incr i
    }
    set x1 [expr {$x - 0.5}]
    set first [lindex $names 0]
    set last [lindex $names end]
    set nl $D($last,nf)

    # gate bars over every active finger, both rows of contacts (L under 0.4 um)
    set ga [expr {[finger $first 2] - $l / 2.0 + 0.02}]
    set gb [expr {[finger $last [expr {$nl - 3}]] + $l / 2.0 - 0.02}]
    on LG {
        set ygt [gbar $first t 2 2 $ga $gb]
        gbar $first b 2 2 $ga $gb
    }
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set xg [expr {([col $a $D($a,nf)] + [col $b 0]) / 2.0}]
        on LG {vpt 1 $xg $ygt}
        drop c2:LG $xg $ygt
    }

    # dummies: gates tied to the end columns, which run in met2 up to the top strip, so
    # that the middle columns of the dummies reach OUT through metal and not the well
    foreach {dev f k} [list $first 0 0 $last [expr {$nl - 2}] $nl] {
        set xk [col $dev $k]
        set xa [expr {$k == 0 ? $xk - 0.2 : [finger $dev $f] - $l / 2.0 + 0.02}]
        set xb [expr {$k == 0 ? [finger $dev 1] + $l / 2.0 - 0.02 : $xk + 0.2}]
        on OUT {
            tie OUT $xk [gbar $dev b $f [expr {$f + 1}] $xa $xb]
            gbar $dev t $f [expr {$f + 1}] $xa $xb
            wire m2 $xk [expr {$D($dev,y) - $w / 2.0}] $xk $yt
            vpt 1 $xk $yt
        }
    }

    # the well and its taps on OUT
    on OUT {
        tap n [expr {$x0 - 0.5}] [expr {$ys - 0.205}] [expr {$x1 + 0.5}] [expr {$ys + 0.205}]
        tap n [expr {$x0 - 0.5}] [expr {$yt - 0.205}] [expr {$x1 + 0.5}] [expr {$yt + 0.205}]
    }
    rect nwell [expr {$x0 - 1.2}] [expr {$ys - 0.6}] [expr {$x1 + 1.2}] [expr {$yt + 0.6}]
    set G(pair) [list $x0 $x1]
    return $yt
}

# the pfet tier: the fold's and bias's cascoded sources (sinks under their cascodes) and
# the second stage's load, all on VDD; drains up into channel 3
proc tier_p_half_p {x0 ys} {
    global D G
    set ydb [expr {$ys + 0.99}]
    set wf 10.0

    # 4/1 units on VBP under their VBPC cascodes
    set x $x0
    foreach {sink casc drain mid} {MLDP MLDC VBNL ld1 MGB MGBC VGB gb1 MVR MVRC VREF vr1} {
        set bw [width 1 1]
        mos $sink pfet_01v8_lvt 4 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 2}]
        mos $casc pfet_01v8_lvt 4 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 7.6}]
        rise $sink 0 b P0:VDD
        rise $casc 0 t c3:$drain
        link $mid $sink 1 t $casc 1 b
        set x [expr {$x + $bw + 1.2}]
    }
    set xe [expr {$x - 1.2}]
    bar_to_track VBP MLDP t [expr {$xe + 0.6}] [expr {$xe + 0.45}] c3:VBP
    bar_to_track VBPC MLDC t [expr {[finger MVRC 0] + 0.48}] [finger MLDC 0] c3:VBPC

    # second stage load: MSX, the diodes in an A A B B B B A A order of 4/2 fingers
    # (A on sa, B on sb), MSO
    # The loads sit at the top of the tier with their sources on the top strip, and each
    # diode group's drains meet on its gate bar, so sa and sb rise into channel 3 once a group.
    set x [expr {$xe + 2.0}]
    set yl [expr {$ydb + 2 * $wf + 1.6 - 2.0}]
    set bw [width 1 2]
    mos MSX pfet_01v8_lvt 4 2 1 [expr {$x + $bw / 2.0}] $yl
    set x [expr {$x + $bw + 1.2}]
    set bl [width 16 2]
    mos MSL pfet_01v8_lvt 4 2 16 [expr {$x + $bl / 2.0}] $yl
    set x [expr {$x + $bl + 1.2}]
    mos MSO pfet_01v8_lvt 4 2 1 [expr {$x + $bw / 2.0}] $yl
    set xe [expr {$x + $bw}]
    foreach dev {MSX MSO} drain {sx LO} g {sa sb} {
        rise $dev 0 t P1:VDD
        rise $dev 1 t c3:$drain
        gate $dev t 0 0 c3:$g
    }
    for {set k 0} {$k <= 16} {incr k 2} {rise MSL $k t P1:VDD}
    foreach {f1 f2 g} {0 3 sa 4 11 sb 12 15 sa} {
        on $g {set yg [gbar MSL t $f1 $f2]}
        set kr [expr {$f1 + 1 + 2 * (($f2 - $f1) / 4)}]
        for {set k [expr {$f1 + 1}]} {$k <= $f2} {incr k 2} {
            if {$k == $kr} {
                rise MSL $k t c3:$g
            } else {
                on $g {wire m2 [col MSL $k] [cvia MSL $k t] [col MSL $k] $yg}
            }
            tie $g [col MSL $k] $yg
        }
    }

    # 40/2 sources on PBG under their PBC cascodes, four fingers of wf each
    # fp_replica is the replica loop's node most sensitive to wiring, so MRF ends the row
    # next to RFOLD, with MB1's copy and the stage's pair under them in the nfet tier. Each
    # cascode's drains are joined at its top and rise once, and its columns carry met1
    # only at the end they are wired from.
    set x [expr {$xe + 2.0}]
    foreach {sink casc drain mid} {MPB MPBC PBG pb1 MOP MOPC XP op1 MFP MFPC FP fp1 MRF MRFC fp_replica rf1} {
        set bw [width 4 2]
        mos $sink pfet_01v8_lvt $wf 2 4 [expr {$x + $bw / 2.0}] [expr {$ydb + $wf / 2.0}]
        mos $casc pfet_01v8_lvt $wf 2 4 [expr {$x + $bw / 2.0}] [expr {$ydb + 1.5 * $wf + 1.6}] \
            viasrc +15 viadrn -15
        foreach k {0 2 4} {rise $sink $k b P0:VDD}
        on $drain {
            set ye [expr {[cvia $casc 0 t] - 0.5}]
            cvia $casc 4 t
            wire m2 [col $casc 0] $ye [col $casc 4] $ye
        }
        rise $casc 2 t c3:$drain
        foreach k {1 3} {link $mid $sink $k t $casc $k b}
        on $mid {wire m2 [col $sink 1] [expr {$ydb + $wf + 0.9}] [col $sink 3] [expr {$ydb + $wf + 0.9}]}
        set x [expr {$x + $bw + 1.0}]
    }
    set xe [expr {$x - 1.0}]
    bar_to_track PBG MPB t [expr {$xe + 0.6}] [expr {$xe + 0.45}] c3:PBG
    bar_to_track PBC MPBC t [expr {[finger MRFC 3] + 0.98}] [finger MPBC 0] c3:PBC

    set yt [expr {$ydb + 2 * $wf + 1.6 + 0.99}]
    strip n P0:VDD [expr {$x0 - 0.5}] [expr {$xe + 0.5}] $ys
    strip n P1:VDD [expr {$x0 - 0.5}] [expr {$xe + 0.5}] $yt
    rect nwell [expr {$x0 - 1.2}] [expr {$ys - 0.6}] [expr {$xe + 1.2}] [expr {$yt + 0.6}]

    # resistors in the substrate beyond the well, every end at the top
    set x [expr {$xe + 4.0}]
    foreach {name l n ends} {RFOLD 150 12 {fp_replica VREF} RPB 55 4 {PBG PBC} RGB 37 2 {gb2 VSS} RVR 37 2 {vr2 VSS}} {
        set wd [expr {($n - 1) * 0.83}]
        res $name $l $n [expr {$x + $wd / 2.0}] [expr {$ydb - 1.0}]
        rend $name 0 t c3:[lindex $ends 0]
        rend $name [expr {$n - 1}] t c3:[lindex $ends 1]
        set x [expr {$x + $wd + 2.0}]
    }
    set G(xtier) [expr {$x - 2.0}]
    return $yt
}

# the nfet tier: the fold's sinks, MB1 and its copies, the second stage's pair and
# output sink, the pfet bias's sink; drains down into channel 3, sources up to VSS
proc tier_n_half_p {x0 ys} {
    global D G
    set ydb [expr {$ys + 0.99}]

    # fold sinks and VBNL's diode in one diffusion, drains DP dp_replica VBNL dp_replica DP,
    # two fingers of wd each on a drain
    set wd 16.0
    set bw [width 10 4]
    mos MDF nfet_01v8 $wd 4 10 [expr {$x0 + $bw / 2.0}] [expr {$ydb + $wd / 2.0}]
    on VBNL {set yg [gbar MDF b 0 9]}
    foreach k {1 3 5 7 9} drain {DP dp_replica VBNL dp_replica DP} {rise MDF $k b c3:$drain}
    tie VBNL [col MDF 5] $yg
    for {set k 0} {$k <= 10} {incr k 2} {rise MDF $k t N1:VSS}
    set x [expr {$x0 + $bw + 2.0}]

    # MSXD and MSN on a common source
    set bw [width 2 4]
    mos MSXN nfet_01v8 1 4 2 [expr {$x + $bw / 2.0}] [expr {$ydb + 0.5}]
    on sx {set yg [gbar MSXN b 0 1 [expr {[col MSXN 0] - 0.13}]]}
    rise MSXN 0 b c3:sx
    tie sx [col MSXN 0] $yg
    rise MSXN 2 b c3:LO
    rise MSXN 1 t N1:VSS
    set x [expr {$x + $bw + 1.2}]

    # the pfet bias's sink under its cascode
    set bw [width 1 1]
    mos MPBNC nfet_01v8 2 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 1}]
    mos MPBN nfet_01v8 2 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 4.6}]
    rise MPBNC 0 b c3:PBC
    gate MPBNC b 0 0 c3:VBNC
    link pb2 MPBNC 1 t MPBN 1 b
    rise MPBN 0 t N1:VSS
    set xv [expr {$x + $bw + 0.5}]
    bar_to_track VBN MPBN b [expr {$xv + 0.15}] $xv c3:VBN
    set x [expr {$xv + 1.2}]

    # the reference diode on VREF
    set bw [width 1 1]
    mos MVD nfet_01v8 8 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 4}]
    rise MVD 0 b c3:vr2
    rise MVD 1 b c3:VREF
    on VREF {set yg [gbar MVD b 0 0 "" [expr {[col MVD 1] + 0.2}]]}
    tie VREF [col MVD 1] $yg
    set x [expr {$x + $bw + 1.2}]

    # MB1's gate diode, MB1 and its copy on VGB, under MRF
    set x [expr {max($x, $D(MRF,x1) - 2.0)}]
    foreach dev {MB1R MB1 MRB1} src {gb2 DP dp_replica} drain {VGB FP fp_replica} {
        mos $dev nfet_01v8 8 1 1 [expr {$x + $bw / 2.0}] [expr {$ydb + 4}]
        rise $dev 0 b c3:$src
        rise $dev 1 b c3:$drain
        set x [expr {$x + $bw + 1.2}]
    }
    on VGB {set yg [gbar MB1R b 0 0 "" [expr {[finger MRB1 0] + 0.48}]]}
    tie VGB [col MB1R 1] $yg

    # second stage pair on a common source, MST above it
    set x [expr {$x + 0.6}]
    set bw [width 2 1]
    mos MSAB nfet_01v8_lvt 2 1 2 [expr {$x + $bw / 2.0}] [expr {$ydb + 1}]
    mos MST nfet_01v8 2 1 1 [expr {[col MSAB 1] - 0.645}] [expr {$ydb + 4.6}]
    rise MSAB 0 b c3:sa
    rise MSAB 2 b c3:sb
    gate MSAB b 0 0 c3:VREF
    gate MSAB b 1 1 c3:fp_replica
    link stail MSAB 1 t MST 1 b
    rise MST 0 t N1:VSS
    set xv [expr {$x + $bw + 0.5}]
    bar_to_track VBN MST b [expr {$xv + 0.15}] $xv c3:VBN
    set xe [expr {$xv + 0.5}]
    set G(xn) $xe

    set yt [expr {$ydb + max($wd, 8.0) + 0.99}]
    strip p N0:VSS [expr {$x0 - 0.5}] [expr {$xe + 0.5}] $ys
    strip p N1:VSS [expr {$x0 - 0.5}] [expr {$xe + 0.5}] $yt
    return $yt
}

proc half_p {} {
    global D G T
    set G(margin) 12.0
    set xa 82.0
    mirror $xa M11_M12 pfet_01v8_lvt 10 1 6
    set y [channel c1 [expr {$G(ytop) + 0.6}] {GP XP OUT}]
    mirror_taps

    set y [pair_p $xa [expr {$y + 0.75}]]
    set y [channel c2 [expr {$y + 0.75}] {LG DP dp_replica}]
    set y [tier_p_half_p [expr {$G(margin) + 2.0}] [expr {$y + 0.75}]]
    set y [channel c3 [expr {$y + 0.75}] {fp_replica XP PBG VBP VBPC VSS FP VBNL VGB sx VREF PBC sa sb LO gb2 vr2 DP dp_replica VBN VBNC}]
    set y [tier_n_half_p [expr {$G(margin) + 2.0}] [expr {$y + 0.75}]]

    # VSS rail over the top strip, joined to it along its length
    set G(yrail) $y
    set G(width) [expr {[lindex $G(pair) 1] + 2.0}]
    set G(height) [expr {$y + 1.5}]
    on VSS {
        rect m3 0 [expr {$y - 1.5}] $G(width) $G(height)
        for {set x [expr {$G(margin) + 2.0}]} {$x < $G(xn)} {set x [expr {$x + 10.0}]} {
            set clear 1
            foreach xr $::TX(N1:VSS) {if {abs($xr - $x) < 0.8} {set clear 0}}
            if {$clear} {vstack $x $y 1 3}
        }
    }
    label_port VSS m3 0 [expr {$G(height) - 0.5}] 0.5 $G(height)
    on VDD {rect m3 0 0 $G(width) 3.0}
    label_port VDD m3 0 0 0.5 0.5

    caps_p
    spines
    cap_tabs
    tracks
    foreach {name key} {DP c2:DP dp_replica c2:dp_replica fp_replica c3:fp_replica} {
        label_net $name m1 [expr {[tcl::mathfunc::min {*}$::TX($key)] + 0.5}] $T($key)
    }
}

# half_p's caps: LS_P's gate cap and the Miller cap in a column at the left, Cc at the right
proc caps_p {} {
    global D G
    set y0 [expr {$G(ytop) + 1.4}]
    set x0 [expr {$G(margin) + 1.5}]
    mim XCLG 50 50 [expr {$x0 + 51.86 / 2.0}] [expr {$y0 + 50.4 / 2.0}]
    mim XCM 30 30 [expr {$x0 + 31.86 / 2.0}] [expr {$D(XCLG,y2) + 3.0 + 30.4 / 2.0}]
    mim XCCP 78 78 [expr {$D(XCLG,x2) + 3.5 + 79.86 / 2.0}] [expr {$y0 + 78.4 / 2.0}]
    if {$D(XCCP,x2) > $G(width) - 0.5 || $D(XCM,y2) > $G(yrail) - 1.5 - 1.34} {error "the caps do not fit"}

    # bottom plates: XCLG onto the mirror's OUT strap, XCCP down to the VDD rail beyond
    # the mirror, and a met4 strip from XCM's bottom plate contact into XCCP's top plate (both FP)
    on OUT {rect m3 [expr {$G(ax1) + 2.0}] [expr {$G(ytop) - 0.5}] [expr {$G(ax1) + 20.0}] [expr {$D(XCLG,y1) + 1.0}]}
    on VDD {rect m3 [expr {$G(ax2) + 1.5}] 2.0 $D(XCCP,x2) [expr {$D(XCCP,y1) + 1.0}]}
    on FP {rect m4 [expr {$D(XCM,x2) - 0.5}] [expr {$D(XCM,y) - 2.0}] [expr {$D(XCCP,x1) + 3.0}] [expr {$D(XCM,y) + 2.0}]}

    # plates to the spines: top plates on met4, FP from XCM's bottom plate on met3
    set G(tabs) [list LG m4 XCLG $D(XCLG,y) XP m4 XCM [expr {$D(XCM,y) + 5.0}] FP m3 XCM [expr {$D(XCM,y) - 5.0}]]
    foreach {name layer cap y} $G(tabs) {lappend ::PT($name) $y}
}

# met4 or met3 tabs from the caps' left edges to the spines, with their via stacks
proc cap_tabs {} {
    global D G SPX
    foreach {name layer cap y} $G(tabs) {
        set x $SPX($name)
        on $name {
            if {$layer eq "m4"} {
                rect m4 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$D($cap,x1) + 1.0}] [expr {$y + 0.4}]
                vstack $x $y 2 4
            } else {
                rect m3 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$D($cap,x1) + 0.5}] [expr {$y + 0.4}]
                vpt 2 $x $y
            }
        }
    }
}

# ---------------------------------------------------------------------------------------
# build: each cell with its GDS and strap record, then Magic's DRC for quick feedback.
# Every GDS is written before the first check: after a check in the full DRC style,
# Magic writes GDS without the resistor implant (rpm), and res_high_po reads back as poly.
set failed 0
set built {}
foreach cell $cells {
    array unset D
    array unset G
    array unset T
    array unset TX
    array unset STRIP
    array unset SPX
    array unset SIDE
    array unset PT
    set straps {}
    set shapes {}
    set LATER {}
    set portorder $portnames($cell)
    load $cell -force
    if {$cell eq "half_p"} {
        array set G {rlo VDD rhi VSS x XP g GP}
    } else {
        array set G {rlo VSS rhi VDD x XN g GN}
    }
    if {[catch {$cell; check_shorts} err]} {
        puts stderr "$cell: $err"
        set failed 1
        continue
    }
    gds write $out/$cell.gds
    set f [open $out/${cell}_straps.tsv w]
    puts $f "path\telement\tlayer\tparallel\tlength\twidth\tshare\tuniform"
    puts $f [join $straps "\n"]
    close $f
    lappend built $cell [format "%.1f x %.1f um" $G(width) $G(height)]
}
drc style drc(full)
foreach {cell size} $built {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$cell: $size, Magic DRC errors: $count"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes], first at [lindex $boxes 0]"}
    if {$count > 0} {set failed 1}
}
exit $failed
