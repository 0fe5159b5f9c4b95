# ragexc drawn core: the output branch cells half_n and half_p from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ragexc_core.tcl
# LAYOUT_OUT is the output folder (default build/layout), LAYOUT_CELLS the cells to draw.

# device sizes: role, instance, type, W (um, all fingers), L (um), fingers
set sizes(half_n) {
    in       M13    nfet_01v8          20    0.5   4
    out      M14    nfet_01v8          20    0.5   4
    follow   MA2    nfet_01v8_lvt      60    0.5  12
    shift    LSN    nfet_01v8_lvt      60    0.5  12
    feed     MLF    pfet_01v8_lvt     128    4     8
    diode    MLD    pfet_01v8_lvt     128    4     8
    copy1    MDN1   pfet_01v8_lvt     128    4     8
    copy2    MDN2   pfet_01v8_lvt     128    4     8
    dcasc    MLDC   nfet_01v8           2    1     1
    dsink    MLDN   nfet_01v8           2    1     1
    rcasc    MONC   nfet_01v8           2    1     1
    rsink    MON    nfet_01v8           2    1     1
    fcasc    MFNC   nfet_01v8           2    1     1
    fsink    MFN    nfet_01v8           2    1     1
    gcasc    MGAC   nfet_01v8           2    1     1
    gsink    MGA    nfet_01v8           2    1     1
    fold     MA1    pfet_01v8_lvt       4    1     1
    replica  MA1R   pfet_01v8_lvt       4    1     1
    aux      MAX    pfet_01v8_lvt      40    0.5   8
    pair1a   MFA1a  nfet_01v8_lvt      10    0.5   2
    pair2    MFA2   nfet_01v8_lvt      10    0.5   2
    pair1b   MFA1b  nfet_01v8_lvt      10    0.5   2
    tail1    MFT1   nfet_01v8           2    1     1
    tail2    MFT2   nfet_01v8           2    1     1
    tail3    MFT3   nfet_01v8           2    1     1
    tail4    MFT4   nfet_01v8           2    1     1
    load1    MFL1   pfet_01v8_lvt       4    1     1
    load2    MFL2   pfet_01v8_lvt       4    1     1
    pull     MFPU   pfet_01v8_lvt       0.42 8     1
    rbias    RGA    res_high_po_0p35    0.35 37    1
    rzero    RAZ    res_high_po_0p35    0.35 21    1
    cc       XCCN   cap_mim_m3_1       78    78    1
    ca       XCAN   cap_mim_m3_1       44    44    1
    cm       XCMN   cap_mim_m3_1       18    18    1
}

set sizes(half_p) {
    in       M11    pfet_01v8_lvt      60    1     6
    out      M12    pfet_01v8_lvt      60    1     6
    follow   MB2    pfet_01v8_lvt     240    2    20
    shift    LSP    pfet_01v8_lvt     240    2    20
    feed     MLS    nfet_01v8          32    4     4
    diode    MLD    nfet_01v8          32    4     4
    copy1    MDP1   nfet_01v8          32    4     4
    copy2    MDP2   nfet_01v8          32    4     4
    dcasc    MLDC   pfet_01v8_lvt       4    1     1
    dsink    MLDP   pfet_01v8_lvt       4    1     1
    rcasc    MOPC   pfet_01v8_lvt       4    1     1
    rsink    MOP    pfet_01v8_lvt       4    1     1
    fcasc    MFPC   pfet_01v8_lvt       4    1     1
    fsink    MFP    pfet_01v8_lvt       4    1     1
    gcasc    MGBC   pfet_01v8_lvt       4    1     1
    gsink    MGB    pfet_01v8_lvt       4    1     1
    fold     MB1    nfet_01v8           2    1     1
    replica  MB1R   nfet_01v8           2    1     1
    aux      MAX    nfet_01v8_lvt      20    0.5   4
    pair1a   MFB1a  pfet_01v8_lvt      20    0.5   4
    pair2    MFB2   pfet_01v8_lvt      20    0.5   4
    pair1b   MFB1b  pfet_01v8_lvt      20    0.5   4
    tail1    MPT1   pfet_01v8_lvt       4    1     1
    tail2    MPT2   pfet_01v8_lvt       4    1     1
    tail3    MPT3   pfet_01v8_lvt       4    1     1
    tail4    MPT4   pfet_01v8_lvt       4    1     1
    load1    MFK1   nfet_01v8           2    1     1
    load2    MFK2   nfet_01v8           2    1     1
    pull     MFPD   nfet_01v8           0.42 8     1
    rbias    RGB    res_high_po_0p35    0.35 37    1
    rzero    RAZ    res_high_po_0p35    0.35 21    1
    cc       XCCP   cap_mim_m3_1       78    78    1
    ca       XCAP   cap_mim_m3_1       44    44    1
    cm       XCM    cap_mim_m3_1       22    22    1
}

# port names by function; the two halves are complements of each other
set ports(half_n) {rlo VSS rhi VDD x XN f FN g GN bsink VBN bcasc VBNC bpull VBP bfree VBPC}
set ports(half_p) {rlo VDD rhi VSS x XP f FP g GP bsink VBP bcasc VBPC bpull VBN bfree VBNC}

# box values are read and written in um
units microns
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "half_n half_p"}]

# drawing helpers, all in um
proc q {x} {expr {round($x * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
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
    global portorder
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port $name make [expr {[lsearch $portorder $name] + 1}]
    port $name use [expr {$name in {VDD VSS} ? "power" : "signal"}]
}

# devices by role: D(role,key) holds type, w (one finger), l, nf, centre x, y and bounds
proc place {role x y} {
    global D S
    lassign $S($role) name type wall l nf
    set w [expr {$wall / double($nf)}]
    box values 0 0 0 0
    # The kit's MIM generator stops at 30 um a side. Cc and the assist cap are single
    # devices in the schematic and the rule deck sets no upper size, so the limit is lifted.
    if {[string match cap* $type]} {
        magic::gencell sky130::sky130_fd_pr__$type $name w $wall l $l wmax 100 lmax 100
    } elseif {[string match res* $type]} {
        magic::gencell sky130::sky130_fd_pr__$type $name l $l guard 0
    } else {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$x - ($x2 - $x1) / 2.0}]]um [q [expr {$y - ($y2 - $y1) / 2.0}]]um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    array set D [list $role,type $type $role,w $w $role,l $l $role,nf $nf \
        $role,x [expr {($x1 + $x2) / 2.0}] $role,y [expr {($y1 + $y2) / 2.0}] \
        $role,x1 $x1 $role,y1 $y1 $role,x2 $x2 $role,y2 $y2]

    # Below L = 0.4 um a lone gate contact's met1 is under the least area, so both
    # rows of a device's gate contacts are joined (the mirror array has dummy gates).
    if {[string match ?fet* $type] && $l < 0.4 && $role ne "array"} {
        gate $role t 0 [expr {$nf - 1}]
        gate $role b 0 [expr {$nf - 1}]
    }
}

proc pitch {role} {expr {$::D($role,l) + 0.29}}
proc col {role k} {expr {$::D($role,x) + ($k - $::D($role,nf) / 2.0) * [pitch $role]}}
proc finger {role f} {expr {[col $role $f] + [pitch $role] / 2.0}}
proc ptype {role} {string match p* $::D($role,type)}
proc padoff {role} {expr {$::D($role,w) / 2.0 + ([ptype $role] ? 0.32 : 0.275)}}

# met2 bar over one half of a device (lo, hi, all), joined to its columns by via1
proc bar {role half cols {x1 ""} {x2 ""}} {
    global D
    set y $D($role,y)
    set h [expr {$D($role,w) / 2.0}]
    switch $half {
        lo  {set ya [expr {$y - $h + 0.1}]; set yb [expr {$y - 0.15}]}
        hi  {set ya [expr {$y + 0.15}]; set yb [expr {$y + $h - 0.1}]}
        all {set ya [expr {$y - $h + min(0.1, $h - 0.18)}]; set yb [expr {$y + $h - min(0.1, $h - 0.18)}]}
    }
    set xs {}
    foreach k $cols {
        set x [col $role $k]
        lappend xs $x
        via 1 [expr {$x - 0.13}] [expr {$ya + 0.03}] [expr {$x + 0.13}] [expr {$yb - 0.03}]
    }
    if {$x1 eq ""} {set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]}
    if {$x2 eq ""} {set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]}
    rect m2 $x1 $ya $x2 $yb
    return [list $ya $yb]
}

# met1 bar over the gate contacts of fingers f1..f2 on the top (t) or bottom (b)
proc gate {role side f1 f2 {x1 ""} {x2 ""}} {
    global D
    set s [expr {$side eq "t" ? 1 : -1}]
    set yc [expr {$D($role,y) + $s * [padoff $role]}]
    set hw [expr {$D($role,l) / 2.0 - 0.02}]
    if {$x1 eq ""} {set x1 [expr {[finger $role $f1] - $hw}]}
    if {$x2 eq ""} {set x2 [expr {[finger $role $f2] + $hw}]}
    rect m1 $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    rect m1 $x1 [expr {$yc + $s * 0.115}] $x2 [expr {$yc + $s * 0.215}]
    return [expr {$yc + $s * 0.05}]
}

# tracks: met1 lines in the routing channels, reached by met2 risers
proc hit {name x} {
    vpt 1 $x $::T($name)
    lappend ::TX($name) $x
}
proc drop {name x y {from m2}} {
    lappend ::risers [list $name $x $y $::T($name)]
    if {$from eq "m1"} {vpt 1 $x $y}
    wire m2 $x $y $x $::T($name)
    hit $name $x
}

# two risers must not share a column where their spans overlap, nor two of one net
# end on one track a via apart
proc check_risers {} {
    foreach a $::risers {
        lassign $a na xa ya1 ya2
        foreach b $::risers {
            lassign $b nb xb yb1 yb2
            set dx [expr {abs($xa - $xb)}]
            set overlap [expr {min(max($ya1, $ya2), max($yb1, $yb2)) - max(min($ya1, $ya2), min($yb1, $yb2))}]
            if {$dx < 0.45 && (($na ne $nb && $overlap > 0) || ($na eq $nb && $dx > 0.001 && $overlap >= 0))} {
                error "risers of $na and $nb meet near x = $xa"
            }
        }
    }
}

# each track runs between its outermost risers, port tracks on to the left edge
proc tracks {} {
    global T TX G
    foreach name [array names TX] {
        if {$name in {rlo rhi rtop}} continue
        set x1 [expr {[tcl::mathfunc::min {*}$TX($name)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$TX($name)] + 0.3}]
        if {[info exists G(port,$name)]} {
            set x1 0
            label_port $G(port,$name) m1 0 [expr {$T($name) - 0.16}] 0.5 [expr {$T($name) + 0.16}]
        }
        wire m1 $x1 $T($name) $x2 $T($name) 0.32
    }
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
proc mirror {xc} {
    global D S G
    lassign $S(out) name type wall l fu
    if {$fu % 2} {error "mirror units need an even number of fingers, so that units meet on sources"}
    set w [expr {$wall / double($fu)}]
    set nf [expr {11 * $fu + 4}]
    set S(array) [list [lindex $S(in) 0]_$name $type [expr {$w * $nf}] $l $nf]
    set h [expr {$w / 2.0}]
    set ya [expr {$h + 4.7}]
    place array $xc $ya
    set lo [expr {$ya - $h + 0.1}]
    set hi [expr {$ya + $h - 0.1}]
    set first [expr {2 + 5 * $fu}]
    set top [expr {$ya + $h + 1.0}]

    # column stacks: drains up to the OUT strap, sources down to the rail strap
    set inputs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [col array $k]
        via 1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
        if {$k < 2 || $k > $nf - 2 || $k % 2 == 0} {
            via 2 [expr {$x - 0.14}] $lo [expr {$x + 0.14}] [expr {$ya - 0.3}]
        } elseif {$k > $first && $k < $first + $fu} {
            lappend inputs $x
        } else {
            via 2 [expr {$x - 0.14}] [expr {$ya + 0.3}] [expr {$x + 0.14}] $hi
        }
    }

    # input drains joined above the gate bar; the sense tap is the next drain column
    foreach x $inputs {rect m2 [expr {$x - 0.14}] $hi [expr {$x + 0.14}] [expr {$top + 0.14}]}
    rect m2 [expr {[lindex $inputs 0] - 0.14}] [expr {$top - 0.14}] \
        [expr {[lindex $inputs end] + 0.14}] [expr {$top + 0.14}]
    set G(xrise) [lindex $inputs end]
    set G(srise) [col array [expr {$first - 1}]]
    set G(grise) [finger array 3]
    set G(ytop) $top
    set G(yhi) $hi

    # gate bar on the top contacts; dummy gates to the rail through the end columns
    set G(ygate) [gate array t 2 [expr {$nf - 3}]]
    foreach {f k} [list 0 0 [expr {$nf - 2}] $nf] {
        set x [col array $k]
        set xa [expr {$k == 0 ? $x - 0.2 : [finger array $f] - $D(array,l) / 2.0 + 0.02}]
        set xb [expr {$k == 0 ? [finger array 1] + $D(array,l) / 2.0 - 0.02 : $x + 0.2}]
        set yb [gate array b $f [expr {$f + 1}] $xa $xb]
        vpt 1 $x $yb
        rect m2 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] $lo
    }

    # rail tap under the row, and the well of a pfet array
    set ax1 [expr {[col array 0] - 0.6}]
    set ax2 [expr {[col array $nf] + 0.6}]
    set yt [expr {$ya - $h - 1.1}]
    tap $G(kind_lo) [expr {$ax1 + 0.2}] [expr {$yt - 0.205}] [expr {$ax2 - 0.2}] [expr {$yt + 0.205}]
    via 1 [expr {$ax1 + 0.5}] [expr {$yt - 0.13}] [expr {$ax2 - 0.5}] [expr {$yt + 0.13}]
    via 2 [expr {$ax1 + 0.5}] [expr {$yt - 0.14}] [expr {$ax2 - 0.5}] [expr {$yt + 0.14}]
    if {[ptype array]} {
        rect nwell [expr {$ax1 - 0.6}] [expr {$yt - 0.6}] [expr {$ax2 + 0.6}] [expr {$ya + [padoff array] + 0.6}]
    }

    # straps: rail in met3 below the row centre, OUT in met3 above it and in met4 over all
    rect m3 $ax1 0 $ax2 [expr {$ya - 0.25}]
    rect m3 $ax1 [expr {$ya + 0.25}] $ax2 $top
    rect m4 $ax1 0 $ax2 $top
    via 3 [expr {$ax1 + 0.2}] [expr {$ya + 0.45}] [expr {$ax2 - 0.2}] [expr {$top - 0.2}]
    label_port OUT m4 $ax1 0 $ax2 0.5
    label_port $G(rlo) m3 $ax1 0 $ax2 0.5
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
    strap $G(rlo) mcon mcon [expr {[cuts m [expr {$w - 0.12}]] * $ns}] - - 1.1 0
    strap $G(rlo) via1 via1 [expr {[cuts 1 [expr {$hi - $lo}]] * $ns}] - - 1.1 0
    strap $G(rlo) column m2 $ns $h 0.26 0.55 1
    strap $G(rlo) via2 via2 [expr {[cuts 2 [expr {$ya - 0.3 - $lo}]] * $ns}] - - 1.1 0
    strap $G(rlo) strap m3 1 [expr {$ya - 0.3 - $lo}] $wid 1.1 1
    strap $G(rlo) strap m3 1 $lo $wid 1.1 0
}

proc hh {role} {
    lassign $::S($role) name type wall l nf
    expr {$wall / double($nf) / 2.0 + 0.5}
}
proc evens {role} {
    set c {}
    for {set k 0} {$k <= $::D($role,nf)} {incr k 2} {lappend c $k}
    return $c
}
proc odds {role} {
    set c {}
    for {set k 1} {$k <= $::D($role,nf)} {incr k 2} {lappend c $k}
    return $c
}
proc mid {pair} {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}

# follower and shifter side by side, each in a well of its own with the body on its source
proc iso {xa yc} {
    global D S G
    lassign $S(shift) name type wall l nf
    set w [expr {$wall / double($nf)}]
    set bw [expr {$nf * ($l + 0.29) + 0.29}]
    set nwell [string match p* $type]
    set d [expr {$bw / 2.0 + 1.31 + ($nwell ? 0.7 : 0.44)}]
    place shift [expr {$xa - $d}] $yc
    place follow [expr {$xa + $d}] $yc
    set hd [expr {$w / 2.0 + 0.44}]
    set yi1 [expr {$yc - $hd - 1.1}]
    set yi2 [expr {$yc + $hd + 0.4}]
    set tk [expr {$nwell ? "n" : "p"}]
    foreach r {shift follow} {
        set xc $D($r,x)
        set xi1 [expr {$xc - $bw / 2.0 - 1.31}]
        set xi2 [expr {$xc + $bw / 2.0 + 1.31}]
        set xt1 [expr {$xc - $bw / 2.0 - 0.605}]
        set xt2 [expr {$xc + $bw / 2.0 + 0.605}]
        foreach x [list $xt1 $xt2] {
            tap $tk [expr {$x - 0.205}] [expr {$yc - $w / 2.0}] [expr {$x + 0.205}] [expr {$yc + $w / 2.0}]
        }
        set yt [expr {$yc - $hd - 0.55}]
        tap $tk [expr {$xt1 - 0.205}] [expr {$yt - 0.205}] [expr {$xt2 + 0.205}] [expr {$yt + 0.205}]
        set sx1 [expr {$xt1 - 0.2}]
        set sx2 [expr {$xt2 + 0.2}]
        if {$r eq "follow"} {set sx1 [expr {min($sx1, $G(xrise) - 0.2)}]}
        set G($r,s) [bar $r lo [evens $r] $sx1 $sx2]
        lassign $G($r,s) ya yb
        foreach x [list $xt1 $xt2] {via 1 [expr {$x - 0.13}] [expr {$ya + 0.03}] [expr {$x + 0.13}] [expr {$yb - 0.03}]}
        set G($r,d) [bar $r hi [odds $r]]
        if {$nwell} {rect nwell $xi1 $yi1 $xi2 $yi2}
        set G($r,xi1) $xi1
        set G($r,xi2) $xi2
    }
    set G(ygn) [gate shift t 0 [expr {$nf - 1}] "" [expr {[finger follow [expr {$nf - 1}]] + $l / 2.0 - 0.02}]]

    # deep n-well under both, its n-well ring and the divider tied high
    set x1 $G(shift,xi1)
    set x2 $G(follow,xi2)
    if {$nwell} {
        set G(iso) [list $x1 $yi1 $x2 $yi2]
        return
    }
    rect dnwell [expr {$x1 - 1.03}] [expr {$yi1 - 1.03}] [expr {$x2 + 1.03}] [expr {$yi2 + 1.03}]
    rect nwell [expr {$x1 - 1.43}] [expr {$yi1 - 1.43}] $x1 [expr {$yi2 + 1.43}]
    rect nwell $x2 [expr {$yi1 - 1.43}] [expr {$x2 + 1.43}] [expr {$yi2 + 1.43}]
    rect nwell $x1 [expr {$yi1 - 1.43}] $x2 $yi1
    rect nwell $x1 $yi2 $x2 [expr {$yi2 + 1.43}]
    rect nwell $G(shift,xi2) $yi1 $G(follow,xi1) $yi2
    set G(ytap) [expr {$yi2 + 0.715}]
    tap n [expr {$x1 - 0.9}] [expr {$G(ytap) - 0.205}] [expr {$x2 + 0.9}] [expr {$G(ytap) + 0.205}]
    set G(iso) [list [expr {$x1 - 1.43}] [expr {$yi1 - 1.43}] [expr {$x2 + 1.43}] [expr {$yi2 + 1.43}]]
}

proc half {cell} {
    global sizes ports S D G T TX straps portorder risers
    array unset S; array unset D; array unset G; array unset T; array unset TX
    set straps {}
    set risers {}
    foreach {role name type wall l nf} $sizes($cell) {set S($role) [list $name $type $wall $l $nf]}
    array set G $ports($cell)
    set kl [expr {[string match p* [lindex $S(out) 1]] ? "n" : "p"}]
    set G(kind_lo) $kl
    set portorder [list OUT $G(x) $G(f) $G(g) AN AG VBN VBNC VBP VBPC VDD VSS]
    load $cell -force
    set xa 66.0
    mirror $xa

    # channel 1: mirror gate, mirror input, sense tap, sink bias; band B's rail tap on top
    set y [expr {$G(ytop) + 0.6}]
    foreach name {g x s bsink} {set T($name) $y; set y [expr {$y + 0.7}]}
    set T(rlo) [expr {$y + 0.2}]

    # band B: the isolated pair over the array centre, bias stacks to its left,
    # assist pair and its tails to its right
    set hb1 [tcl::mathfunc::max {*}[lmap r {dsink rsink fsink gsink tail1} {hh $r}]]
    set hb2 [tcl::mathfunc::max {*}[lmap r {dcasc rcasc fcasc gcasc pair1a} {hh $r}]]
    set yb1 [expr {$T(rlo) + 0.75 + $hb1}]
    set yb2 [expr {$yb1 + $hb1 + 1.0 + $hb2}]
    set hs [expr {[lindex $S(shift) 2] / double([lindex $S(shift) 4]) / 2.0 + 0.84}]
    set yi [expr {max(($yb1 + $yb2) / 2.0, $T(bsink) + 2.2 + $hs)}]
    iso $xa $yi
    lassign $G(iso) ix1 iy1 ix2 iy2

    set x [expr {$ix1 - 2.2}]
    foreach {casc sink} {dcasc dsink rcasc rsink fcasc fsink gcasc gsink} {
        set wd [expr {[lindex $S($sink) 3] + 0.58}]
        set x [expr {$x - $wd / 2.0}]
        place $sink $x $yb1
        place $casc $x $yb2
        set x [expr {$x - $wd / 2.0 - 1.4}]
    }
    set xb1 [expr {min($x - 0.6, $G(ax1) - 1.5)}]
    # the assist pair clears band C's long copies, so its loads can sit over it
    set x 5.0
    foreach r {diode feed copy1 copy2} {
        set x [expr {$x + [lindex $S($r) 4] * ([lindex $S($r) 3] + 0.29) + 2.29}]
    }
    set x [expr {max($ix2 + 2.2, $x + 1.0)}]
    foreach r {pair1a pair2 pair1b} {
        set wd [expr {[lindex $S($r) 4] * ([lindex $S($r) 3] + 0.29) + 0.29}]
        place $r [expr {$x + $wd / 2.0}] $yb2
        set x [expr {$x + $wd + 1.4}]
    }
    foreach r {tail1 tail2 tail3 tail4} {
        set wd [expr {[lindex $S($r) 3] + 0.58}]
        place $r [expr {$x + $wd / 2.0}] $yb1
        set x [expr {$x + $wd + 1.4}]
    }
    set xb2 [expr {max($x - 0.8, $G(ax2) + 1.5)}]
    set G(xb2) $xb2

    # band B rail taps on both sides of the isolated pair, down to the mirror rail
    tap $kl $xb1 [expr {$T(rlo) - 0.205}] [expr {$ix1 - 1.8}] [expr {$T(rlo) + 0.205}]
    tap $kl [expr {$ix2 + 1.8}] [expr {$T(rlo) - 0.205}] $xb2 [expr {$T(rlo) + 0.205}]
    foreach xr [list [expr {$xb1 + 0.5}] [expr {$xb2 - 0.5}]] {
        drop rlo $xr 1.5
        vpt 2 $xr 1.5
    }
    if {$kl eq "n"} {
        set yw [expr {$yb2 + $hb2 + 0.3}]
        rect nwell [expr {$xb1 - 0.4}] [expr {$T(rlo) - 0.6}] [expr {$ix1 - 1.5}] $yw
        rect nwell [expr {$ix2 + 1.5}] [expr {$T(rlo) - 0.6}] [expr {$xb2 + 0.4}] $yw
    }

    # bias stacks: sink source to the rail, cascode source on the sink drain
    foreach {casc sink} {dcasc dsink rcasc rsink fcasc fsink gcasc gsink} {
        set b [bar $sink all 0]
        wire m2 [col $sink 0] [lindex $b 0] [col $sink 0] $T(rlo)
        vpt 1 [col $sink 0] $T(rlo)
        set b1 [bar $sink all 1]
        set b2 [bar $casc all 1]
        wire m2 [col $sink 1] [lindex $b1 1] [col $sink 1] [lindex $b2 0]
        drop bsink $D($sink,x) [gate $sink b 0 0] m1
        set G($casc,d) [bar $casc all 0]
    }
    set G(ybcasc) [gate dcasc t 0 0 0.0]

    # assist pair: tail on the sources, gates from channel 1, drains up to channel 2
    foreach r {pair1a pair2 pair1b} {
        set G($r,s) [bar $r lo [evens $r]]
        set G($r,d) [bar $r hi [odds $r]]
    }
    set xt [expr {[col tail4 1] + 0.2}]
    rect m2 [col pair1a 0] [lindex $G(pair1a,s) 0] $xt [lindex $G(pair1a,s) 1]
    foreach {r net} {pair1a x pair2 s pair1b x} {
        drop $net $D($r,x) [gate $r b 0 [expr {$D($r,nf) - 1}]] m1
    }
    foreach r {tail1 tail2 tail3 tail4} {
        set b [bar $r all 0]
        wire m2 [col $r 0] [lindex $b 0] [col $r 0] $T(rlo)
        vpt 1 [col $r 0] $T(rlo)
        set b [bar $r all 1]
        wire m2 [col $r 1] [lindex $b 1] [col $r 1] [lindex $G(pair1a,s) 0]
        drop bsink $D($r,x) [gate $r b 0 0] m1
    }

    # taps from the mirror: gate, input drains and the sense column
    drop g $G(grise) $G(ygate) m1
    wire m2 $G(srise) [expr {$G(yhi) - 0.3}] $G(srise) [mid $G(shift,s)]
    hit s $G(srise)
    wire m2 $G(xrise) $G(ytop) $G(xrise) [mid $G(follow,s)]
    hit x $G(xrise)
    label_port $G(bcasc) m1 0 [expr {$G(ybcasc) - 0.1}] 0.5 [expr {$G(ybcasc) + 0.1}]
    foreach {name port} [list g $G(g) x $G(x) bsink $G(bsink) f $G(f) an AN ag AG bpull $G(bpull) bfree $G(bfree)] {
        set G(port,$name) $port
    }

    set G(yrail) [expr {$G(ytop) + 1.4 + [lindex $S(cc) 3] + 0.4 + 1.3}]
    upper
    check_risers
    tracks
    caps
}

# channel 2 and band C: the rail-side copies, the fold, the assist's loads, the resistors
proc upper {} {
    global D S G T
    set kh [expr {$G(kind_lo) eq "p" ? "n" : "p"}]
    set top [tcl::mathfunc::max [lindex $G(iso) 3] \
        {*}[lmap r {dcasc pair1a} {expr {$D($r,y2)}}]]
    set y [expr {$top + 0.6}]
    foreach name {fa1 an vbpl x2 f vga gn dn ga1 ag bpull bfree} {
        set T($name) $y
        set y [expr {$y + 0.7}]
    }
    set T(rhi) [expr {$y + 0.2}]

    set roles {diode feed copy1 copy2 fold replica aux load1 load2 pull}
    set hc [tcl::mathfunc::max {*}[lmap r $roles {hh $r}]]
    set yc [expr {$T(rhi) + 0.75 + $hc}]
    set T(rtop) [expr {$yc + $hc + 0.75}]

    # each assist load sits over its pair device, drain column on drain column;
    # the others fill the band from the left, around the loads
    foreach {r p} {load1 pair1a load2 pair2} {
        lassign $S($r) name type wall l nf
        place $r [expr {[col $p 1] - ($l + 0.29) / 2.0}] $yc
    }
    set keep [list [expr {$D(load1,x1) - 1.6}] [expr {$D(load2,x2) + 1.6}]]
    set x 5.0
    foreach r {diode feed copy1 copy2 fold replica aux pull} {
        lassign $S($r) name type wall l nf
        set wd [expr {$nf * ($l + 0.29) + 0.29 + ($r eq "aux" ? 0.8 : 0)}]
        if {$x + $wd > [lindex $keep 0] && $x < [lindex $keep 1]} {set x [lindex $keep 1]}
        place $r [expr {$x + $wd / 2.0 + ($r eq "aux" ? 0.4 : 0)}] $yc
        set x [expr {$x + $wd + ($nf == 1 ? 1.6 : 2.0)}]
    }
    set x [expr {max($x, [lindex $keep 1])}]
    set xc2 [expr {$x - 1.0}]

    # band C taps and well
    tap $kh 1.9 [expr {$T(rhi) - 0.205}] $xc2 [expr {$T(rhi) + 0.205}]
    tap $kh 1.9 [expr {$T(rtop) - 0.205}] $xc2 [expr {$T(rtop) + 0.205}]
    if {$kh eq "n"} {rect nwell 1.5 [expr {$T(rhi) - 0.6}] [expr {$xc2 + 0.4}] [expr {$T(rtop) + 0.6}]}
    wire m2 2.2 $T(rhi) 2.2 [expr {$G(yrail) + 1.2}]
    vpt 1 2.2 $T(rhi)
    vpt 1 2.2 $T(rtop)
    vpt 2 2.2 [expr {$G(yrail) + 1.0}]

    # the four long copies: sources up, drains down, one gate bar
    foreach {r net} {diode vbpl feed gn copy1 dn copy2 dn} {
        set b [bar $r hi [evens $r]]
        wire m2 [col $r 0] [lindex $b 1] [col $r 0] $T(rtop)
        vpt 1 [col $r 0] $T(rtop)
        set b [bar $r lo [odds $r]]
        drop $net [col $r 1] [lindex $b 0]
    }
    set xg [expr {$D(diode,x1) - 0.5}]
    set yg [gate diode t 0 0 [expr {$xg - 0.2}] [expr {[finger copy2 [expr {$D(copy2,nf) - 1}]] + $D(copy2,l) / 2.0 - 0.02}]]
    drop vbpl $xg $yg m1

    # single-finger devices: column 0, column 1, gate from the bottom contacts
    foreach {r s d g} {fold dn f vga replica ga1 vga vga load1 rtop fa1 fa1 load2 rtop an fa1 pull rtop an bpull} {
        foreach k {0 1} net [list $s $d] {
            set b [bar $r all $k]
            if {$net eq "rtop"} {
                wire m2 [col $r $k] [lindex $b 1] [col $r $k] $T(rtop)
                vpt 1 [col $r $k] $T(rtop)
            } else {
                drop $net [col $r $k] [lindex $b 0]
            }
        }
        drop $g $D($r,x) [gate $r b 0 0] m1
    }

    # auxiliary device: sources to the fold node beside it, drains to the mirror input
    set xs [expr {[col aux 0] - 0.7}]
    set b [bar aux hi [evens aux] [expr {$xs - 0.14}]]
    drop dn $xs [lindex $b 1]
    set b [bar aux lo [odds aux]]
    drop x2 [col aux 1] [lindex $b 0]
    drop ag [finger aux [expr {$D(aux,nf) - 1}]] [gate aux b 0 [expr {$D(aux,nf) - 1}]] m1

    # band B drains and the isolated pair up into channel 2
    foreach {casc net} {dcasc vbpl rcasc x2 fcasc f gcasc vga} {
        drop $net [col $casc 0] [lindex $G($casc,d) 1]
    }
    foreach {r net} {pair1a fa1 pair2 an pair1b fa1} {
        drop $net [col $r 1] [lindex $G($r,d) 1]
    }
    set xs [col shift [expr {$D(shift,nf) - 1}]]
    vpt 1 $xs $G(ygn)
    drop gn $xs [lindex $G(shift,d) 1]
    drop dn [col follow 1] [lindex $G(follow,d) 1]
    set xl [expr {[lindex $G(iso) 0] - 1.2}]
    wire m2 $xl $T(x) $xl $T(x2)
    hit x $xl
    hit x2 $xl
    if {[info exists G(ytap)]} {
        set xr [expr {[lindex $G(iso) 0] + 0.8}]
        vpt 1 $xr $G(ytap)
        wire m2 $xr $G(ytap) $xr $T(rhi)
        vpt 1 $xr $T(rhi)
    }
    hit bfree 0.3

    # resistors beyond the band, in the substrate
    set x [expr {$xc2 + 3.0}]
    foreach {r net} {rbias ga1 rzero an} {
        lassign $S($r) name type wall l nf
        place $r $x [expr {$T(rhi) + 1.0 + ($l + 4.2) / 2.0}]
        set yb [expr {$D($r,y1) + 1.05}]
        drop $net $D($r,x) $yb m1
        set G($r,top) [expr {$D($r,y2) - 1.05}]
        set x [expr {$x + 2.5}]
    }
}

# Cc and the assist cap over the bands, the rails, and the plates' connections
proc caps {} {
    global D S G T
    set y0 [expr {$G(ytop) + 1.4}]
    lassign $S(cc) name type wall l nf
    place cc [expr {3.5 + ($wall + 1.86) / 2.0}] [expr {$y0 + ($l + 0.4) / 2.0}]
    lassign $S(ca) name type wall l nf
    set xa [expr {$D(cc,x2) + 1.5}]
    place ca [expr {$xa + ($wall + 1.86) / 2.0}] [expr {$y0 + ($l + 0.4) / 2.0}]
    set width [expr {max(max($D(ca,x2), $D(rzero,x2) + 1.0), $G(xb2) + 0.4) + 1.5}]
    set ytop $G(yrail)
    rect m3 0 0 $width 3.0
    rect m3 0 $ytop $width [expr {$ytop + 3.0}]
    label_port $G(rhi) m3 0 [expr {$ytop + 2.5}] 0.5 [expr {$ytop + 3.0}]
    set G(width) $width
    set G(height) [expr {$ytop + 3.0}]

    # Cc: bottom plate down to the mirror rail, top plate out to the left edge
    rect m3 4.0 2.0 [expr {$G(ax1) - 1.5}] [expr {$D(cc,y1) + 1.0}]
    rect m4 0.5 [expr {$T(f) - 0.8}] [expr {$D(cc,x1) + 1.0}] [expr {$T(f) + 0.8}]
    rect m3 0.5 [expr {$T(f) - 0.5}] 2.1 [expr {$T(f) + 0.5}]
    vpt 3 1.3 $T(f)
    vpt 2 1.3 $T(f)
    hit f 1.3

    # assist cap: bottom plate up to the top rail, top plate to the zero resistor
    rect m3 $D(ca,x1) [expr {$D(ca,y2) - 1.0}] [expr {$D(ca,x1) + 4.0}] $ytop
    set xz $D(rzero,x)
    set xt [expr {min($xz, $D(ca,x1) + $wall - 0.8)}]
    set yz [expr {$D(ca,y2) + 2.0}]
    rect m4 [expr {$xt - 0.8}] [expr {$D(ca,y2) - 1.0}] [expr {$xt + 0.8}] [expr {$yz + 0.6}]
    rect m3 [expr {$xt - 0.6}] [expr {$yz - 0.5}] [expr {max($xt, $xz) + 0.6}] [expr {$yz + 0.5}]
    vpt 3 $xt $yz
    vpt 2 $xz $yz
    wire m2 $xz $yz $xz $G(rzero,top)
    vpt 1 $xz $G(rzero,top)

    # bias resistor to the top rail
    set xr $D(rbias,x)
    vpt 1 $xr $G(rbias,top)
    wire m2 $xr $G(rbias,top) $xr [expr {$ytop + 1.0}]
    vpt 2 $xr [expr {$ytop + 1.0}]

    if {[info exists S(cm)]} miller
}

# Miller cap (a cell with role cm) over the assist cap, clear of the assist cap's
# bottom-plate strip and top-plate tab. The generator brings each MIM's bottom plate up
# to a met4 strip along its right side, so Cc's top plate (the f node) is open to met4
# only on its other sides, and no met3 may come within 1.34 um of a MIM (capm.11).
# Top plate (x node): met4 up to a run above Cc, a met2 riser at the left edge down to
# the x2 track. Bottom plate (f node): met3 tab, met4 down the gap between Cc and the
# assist cap and along under Cc's bottom edge, up into Cc's top plate.
proc miller {} {
    global D S G T TX
    lassign $S(cm) name type wall l nf
    place cm [expr {$D(ca,x1) + 7.5 + ($wall + 1.86) / 2.0}] \
        [expr {$D(ca,y2) + 4.1 + ($l + 0.4) / 2.0}]
    if {$D(cm,y2) > $D(cc,y2) - 0.5 || $D(cm,x2) > $D(ca,x2)} {
        error "the Miller cap does not fit over the assist cap"
    }

    set yr [expr {$D(cc,y2) + 0.65}]
    if {$yr + 0.5 > $G(yrail)} {error "no room for the Miller cap's run above Cc"}
    set xt $D(cm,x)
    rect m4 [expr {$xt - 0.8}] [expr {$D(cm,y2) - 1.0}] [expr {$xt + 0.8}] [expr {$yr + 0.3}]
    rect m4 0.5 [expr {$yr - 0.3}] [expr {$xt + 0.8}] [expr {$yr + 0.3}]
    rect m3 0.5 [expr {$yr - 0.3}] 1.1 [expr {$yr + 0.3}]
    vpt 3 0.8 $yr
    vpt 2 0.8 $yr
    lappend ::risers [list x2 0.8 $yr $T(x2)]
    check_risers
    wire m2 0.8 $yr 0.8 $T(x2)
    vpt 1 0.8 $T(x2)
    wire m1 0.5 $T(x2) [tcl::mathfunc::min {*}$TX(x2)] $T(x2) 0.32

    set ym $D(cm,y)
    set xv [expr {$D(cm,x1) - 2.2}]
    set xg [expr {$D(cc,x2) + 0.8}]
    set yb [expr {$D(cc,y1) - 0.7}]
    if {$yb - 0.3 < $G(ytop) + 0.4} {error "no room for the Miller cap's run under Cc"}
    rect m3 [expr {$xv - 0.6}] [expr {$ym - 0.6}] [expr {$D(cm,x1) + 0.5}] [expr {$ym + 0.6}]
    vpt 3 $xv $ym
    rect m4 [expr {$xg - 0.35}] [expr {$ym - 0.5}] [expr {$xv + 0.5}] [expr {$ym + 0.5}]
    rect m4 [expr {$xg - 0.35}] [expr {$yb - 0.3}] [expr {$xg + 0.35}] [expr {$ym + 0.5}]
    rect m4 [expr {$D(cc,x2) - 4.5}] [expr {$yb - 0.3}] [expr {$xg + 0.35}] [expr {$yb + 0.3}]
    rect m4 [expr {$D(cc,x2) - 4.5}] [expr {$yb - 0.3}] [expr {$D(cc,x2) - 3.5}] [expr {$D(cc,y1) + 1.5}]
}

# build: each cell with its GDS and strap record, then Magic's DRC for quick feedback.
# Every GDS is written before the first check: after a check in the full DRC style,
# Magic writes GDS without the resistor implant (rpm), and res_high_po reads back as poly.
set failed 0
set built {}
foreach cell $cells {
    if {[catch {half $cell} err]} {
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
