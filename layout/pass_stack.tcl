# pass_stack layout: P1 to P3 in common centroid with their ladder, selectors, clamps and pull-downs
#
# Run by `make layout` in Magic with the kit's rcfile; writes build/layout/pass_stack.gds.
# Devices come from the kit's Magic generators (sg13_hv_pmos, sg13_hv_nmos, rhigh, rppd,
# cap_cmim). Each row of devices has a channel above it: every terminal rises on Metal4 to
# its net's Metal3 track there. A net on more than one channel, and each port, runs left
# to a Metal4 spine; the ports are labelled at the spines' top ends.
#
# | Row | Contents                                                             |
# |-----|----------------------------------------------------------------------|
# | 0-1 | P1 to P3, four units each, common centroid, one n-well a unit         |
# | 2   | PMOS selectors, clamps, pull-up, blocking diodes                      |
# | 3   | NMOS pull-down stacks, K string diodes, rail discharge               |
# | 4   | long rhigh and rppd resistors, each in series bars                   |
# | 5   | gate-bias string and its followers; share ladder; end dummies         |
# | 6   | grading and coupling MIM capacitors, interdigitated with end dummies |

set outdir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
drc off
load pass_stack -silent
box 0 0 0 0

# Round to the 5 nm grid.
proc g {v} { return [expr {round($v * 200) / 200.0}] }

# Set the box to a rectangle in um.
proc bx {x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
}

# Paint one layer on a rectangle.
proc rect {layer x0 y0 x1 y1} {
    bx $x0 $y0 $x1 $y1
    paint $layer
}

# Place a generator cell with its lower-left corner at x y; return its bounding box.
proc place {gen name params x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    move to [g $x]um [g $y]um
    set bb [box values]
    select clear
    return $bb
}

# Find a label of a placed cell.
proc pin {inst lab} {
    goto $inst/$lab
    return [lrange [box values] 0 1]
}

# Stack vias from a layer up to Metal4 at x y and ask for a rise to the channel.
set rises {}
proc term {net x y w from} {
    global rises
    set h [expr {$w / 2.0}]
    set vias [dict get {m1 {via1 via2 via3} m2 {via2 via3} m3 {via3} m5 {via4}} $from]
    foreach v $vias { rect $v [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
    # pads of at least 0.4 um square on the middle layers (minimum metal area 0.144 um2)
    set p [expr {max($h, 0.2)}]
    foreach m [dict get {m1 {metal2 metal3} m2 {metal2 metal3} m3 {metal3} m5 {}} $from] {
        rect $m [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
    }
    lappend rises [list $net $x $y $w]
}

# Width of a track, a rise and a spine: the current path is wide.
proc wid {net} {
    if {$net in {VPIN N1 N2 VRAIL}} { return 2.0 }
    return 0.3
}

# Add a PMOS n-well (its generator cell's bounding box) to its net's area and perimeter.
set wells {}
proc well {net x0 y0 x1 y1} {
    global wells
    set a [expr {($x1-$x0)*($y1-$y0)}]
    set p [expr {2*(($x1-$x0)+($y1-$y0))}]
    if {[dict exists $wells $net]} { lassign [dict get $wells $net] a0 p0 n0 } else { set a0 0; set p0 0; set n0 0 }
    dict set wells $net [list [expr {$a0+$a}] [expr {$p0+$p}] [expr {$n0+1}]]
}

# Tap a device's guard ring at xr, y: a via, Metal2 out past the cell's left edge x0,
# and a rise there.
proc body {net x0 xr y} {
    rect via1 [expr {$xr-0.15}] [expr {$y-0.15}] [expr {$xr+0.15}] [expr {$y+0.15}]
    rect metal2 [expr {$x0-0.75}] [expr {$y-0.15}] [expr {$xr+0.15}] [expr {$y+0.15}]
    term $net [expr {$x0-0.6}] $y 0.3 m2
}

# MOS device: generator, own guard ring (body), drain and source bars, gate row.
# Gate contacts at both ends (a gate end without one loses its pSD enclosure); the kit
# generator's own S/D and gate vias are off, so every Metal2 shape here is drawn by this script.
set X 0
set RY 0
set GAP 3.0
proc mos {name type wt l ng nets} {
    global X RY GAP
    lassign $nets nd ngate ns nb
    set wf [expr {double($wt) / $ng}]
    set p [list w $wf l $l nf $ng guard 1 conn_gates 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0]
    lassign [place sg13_$type $name $p $X $RY] x0 y0 x1 y1
    set ring [expr {$type eq "hv_pmos" ? 0.77 : 0.46}]
    if {$type eq "hv_pmos"} { well $nb $x0 $y0 $x1 $y1 }
    if {$ng == 1} {
        lassign [pin $name D] xd yc
        lassign [pin $name S] xs -
        term $nd $xd $yc 0.3 m1
        term $ns $xs $yc 0.3 m1
    } else {
        # join drains in the lower half and sources in the upper half on Metal2
        lassign [pin $name D0] xd yc
        lassign [pin $name S1] xs -
        set pitch [expr {$xs - $xd}]
        set bot [expr {$yc - $wf/2}]
        set top [expr {$yc + $wf/2}]
        set dy0 [expr {$bot + 0.2}]; set dy1 [expr {$bot + 0.4*$wf}]
        set sy0 [expr {$top - 0.4*$wf}]; set sy1 [expr {$top - 0.2}]
        for {set k 0} {$k <= $ng} {incr k} {
            set xk [expr {$xd + $k*$pitch}]
            if {$k % 2 == 0} {
                rect via1 [expr {$xk-0.13}] $dy0 [expr {$xk+0.13}] $dy1
            } else {
                rect via1 [expr {$xk-0.13}] $sy0 [expr {$xk+0.13}] $sy1
            }
        }
        set xe [expr {$xd + $ng*$pitch}]
        rect metal2 [expr {$xd-0.13}] $dy0 [expr {$xe+0.13}] $dy1
        rect metal2 [expr {$xs-0.13}] $sy0 [expr {$xe-$pitch+0.13}] $sy1
        set nr [expr {max(1, int(($xe - $xd) / 20.0))}]
        set wr [expr {[wid $nd] < 1 ? 0.3 : 1.0}]
        set wp [expr {min($wr, 0.4*$wf-0.3)}]
        set xsl [expr {$xe - $pitch}]
        for {set r 0} {$r < $nr} {incr r} {
            term $nd [expr {$xd + ($r + 0.1) * ($xe - $xd) / $nr}] [expr {($dy0+$dy1)/2}] $wp m2
            term $ns [expr {$xs + ($r + 0.5) * ($xsl - $xs) / $nr}] [expr {($sy0+$sy1)/2}] $wp m2
        }
    }
    # gate: via on the gate row above the first finger, Metal2 out to the right
    lassign [pin $name G] - yg
    set xg [expr {($xd + $xs)/2.0}]
    rect via1 [expr {$xg-0.15}] [expr {$yg-0.105}] [expr {$xg+0.15}] [expr {$yg+0.105}]
    rect metal2 [expr {$xg-0.15}] [expr {$yg-0.15}] [expr {$x1+0.75}] [expr {$yg+0.15}]
    term $ngate [expr {$x1+0.6}] $yg 0.3 m2
    # body: the ring's left side below the first drain pad
    body $nb $x0 [expr {$x0 + $ring}] [expr {$yc - 0.6}]
    set X [expr {$x1 + $GAP}]
}

# Resistor of k equal bars in series inside one guard ring (k even, both ends on top).
# Metal2 jumpers join the bars: bottoms of 0-1, 2-3, ...; tops of 1-2, 3-4, ...
set markers {}
proc res {name type l k nets {w 0.5}} {
    global X RY GAP markers
    lassign $nets na nb nsub
    set seg [expr {double($l) / $k}]
    set bb [place $type $name [list w $w l $seg nx $k snake 0 bar 0 guard 1] $X $RY]
    lassign $bb x0 y0 x1 y1
    if {$k == 1} {
        lassign [pin $name R1] xa ya
        lassign [pin $name R2] - yb
        rect metal2 [expr {$xa-0.15}] [expr {$yb-0.15}] [expr {$x1+0.75}] [expr {$yb+0.15}]
        term $na $xa $ya 0.3 m2
        term $nb [expr {$x1+0.6}] $yb 0.3 m2
    } else {
        for {set i 0} {$i < $k - 1} {incr i} {
            set end [expr {$i % 2 == 0 ? "R2" : "R1"}]
            lassign [pin $name ${end}_$i] xi yi
            lassign [pin $name ${end}_[expr {$i+1}]] xj -
            rect metal2 [expr {$xi-0.2}] [expr {$yi-0.2}] [expr {$xj+0.2}] [expr {$yi+0.2}]
        }
        lassign [pin $name R1_0] xa ya
        lassign [pin $name R1_[expr {$k-1}]] xe -
        term $na $xa $ya 0.3 m2
        term $nb $xe $ya 0.3 m2
    }
    # body: the guard ring's left side to the substrate net
    body $nsub $x0 [expr {$x0 + 0.46}] [expr {($y0 + $y1)/2.0}]
    # implant markers that Magic leaves out of the GDS: poly grown by 0.18 um
    set m 0.84
    set r [list [expr {$x0+$m}] [expr {$y0+$m}] [expr {$x1-$m}] [expr {$y1-$m}]]
    lappend markers [list 111 0 {*}$r]
    if {$type eq "rhigh"} { lappend markers [list 7 0 {*}$r] }
    set X [expr {$x1 + $GAP}]
}

# MIM capacitor: top plate up through TopMetal1 and TopVia1, bottom plate out on Metal5.
proc cap {name side nets} {
    global X RY GAP
    lassign $nets nt nbot
    lassign [place cap_cmim $name [list w $side l $side] $X $RY] x0 y0 x1 y1
    lassign [pin $name C1] xc yc
    lassign [pin $name C2] xb yb
    set yt [expr {$y1 + 2.5}]
    rect metal6 [expr {$xc-1.35}] $yc [expr {$xc+1.35}] [expr {$yt+1.35}]
    rect via5 [expr {$xc-0.9}] [expr {$yt-0.9}] [expr {$xc+0.9}] [expr {$yt+0.9}]
    rect metal5 [expr {$xc-0.9}] [expr {$yt-0.9}] [expr {$xc+0.9}] [expr {$yt+0.9}]
    term $nt $xc $yt 0.6 m5
    rect metal5 $xb [expr {$yb-0.5}] [expr {$x1+1.5}] [expr {$yb+0.5}]
    term $nbot [expr {$x1+1.0}] $yb 0.6 m5
    set X [expr {$x1 + $GAP + 1.5}]
}

# Channel above a row: one Metal3 track a net, rises on Metal4, vias where they meet.
# The tracks are painted at the end, once it is known which nets need a spine.
set tracks {}
proc channel {ytop_row} {
    global rises tracks
    set nets {}
    foreach r $rises { set n [lindex $r 0]; if {$n ni $nets} { lappend nets $n } }
    set y [expr {$ytop_row + 1.5}]
    foreach n $nets {
        set tw [wid $n]
        set ty [expr {$y + $tw/2}]
        set xmin 1e9
        set xmax -1e9
        foreach r $rises {
            lassign $r rn rx ry rw
            if {$rn ne $n} continue
            set h [expr {$rw/2.0}]
            rect metal4 [expr {$rx-$h}] [expr {$ry-$h}] [expr {$rx+$h}] [expr {$ty+$tw/2}]
            rect via3 [expr {$rx-$h}] [expr {$ty-$tw/2}] [expr {$rx+$h}] [expr {$ty+$tw/2}]
            set xmin [expr {min($xmin, $rx-$h)}]
            set xmax [expr {max($xmax, $rx+$h)}]
        }
        lappend tracks [list $n $ty $tw $xmin $xmax]
        set y [expr {$ty + $tw/2 + 0.6}]
    }
    set rises {}
    return [expr {$y + 2.0}]
}

# Start a row at height y.
proc row {y} { global X RY; set X 0; set RY $y }

# Top of the row just placed.
proc rowtop {} {
    select top cell
    return [lindex [box values] 3]
}

# ---- rows 0 and 1: the pass devices, four units each, common centroid ----
set unit {P1 {N1 G1 VPIN W1} P2 {N2 G2 N1 W2} P3 {VRAIL G3 N2 W3}}
set y 0
foreach order {{P1 P2 P3 P3 P2 P1} {P3 P2 P1 P1 P2 P3}} suffix {{A A A B B B} {C C C D D D}} {
    row $y
    foreach dev $order s $suffix {
        mos X${dev}$s hv_pmos 1120 0.5 112 [dict get $unit $dev]
    }
    set y [channel [rowtop]]
}

# ---- row 2: PMOS selectors, clamps, pull-up and blocking diodes, grouped by well ----
row $y
foreach {name w l ng nets} {
    XW1A 2 2 1 {WS1 N1 VPIN W1}      XW1B 2 2 1 {WS1 VPIN N1 W1}
    XG1A 1 33 1 {G1 N1 VPIN W1}      XG1B 4 1 1 {G1 VPIN N1 W1}
    XC1A 4 0.5 1 {C1 C1 VPIN W1}     XC1B 4 0.5 1 {G1 G1 C1 W1}
    XBD1 40 0.5 4 {D1C D1C G1 W1}    XPU 200 0.5 20 {G1 PG VPIN W1}
    XPGA 1 10 1 {PG G1 VPIN W1}      XPGB 4 1 1 {PG VPIN G1 W1}
    XCPA 4 0.5 1 {CP CP VPIN W1}     XCPB 4 0.5 1 {PG PG CP W1}
    XBDP 10 0.5 1 {DPC DPC PG W1}    XD1 200 0.5 20 {HD2A HD2A G1 W1}
    XD1B 200 0.5 20 {HD2 HD2 HD2A W1}
    XW2A 2 2 1 {WS2 N2 N1 W2}        XW2B 2 2 1 {WS2 N1 N2 W2}
    XG2A 1 33 1 {G2 N2 N1 W2}        XG2B 4 1 1 {G2 N1 N2 W2}
    XC2A 4 0.5 1 {C2 C2 N1 W2}       XC2B 4 0.5 1 {G2 G2 C2 W2}
    XBD2 10 0.5 1 {D2C D2C G2 W2}    XMR2 2 1 1 {G2 Y N2 W2}
    XD3 40 0.5 4 {HD3 HD3 G2 W2}
    XW3A 2 2 1 {WS3 VRAIL N2 W3}     XW3B 2 2 1 {WS3 N2 VRAIL W3}
    XG3A 1 33 1 {G3 VRAIL N2 W3}     XG3B 4 1 1 {G3 N2 VRAIL W3}
    XC3A 4 0.5 1 {C3 C3 N2 W3}       XC3B 4 0.5 1 {G3 G3 C3 W3}
    XMR 2 1 1 {G3 X VRAIL W3}
} {
    mos $name hv_pmos $w $l $ng $nets
}
set y [channel [rowtop]]

# ---- row 3: NMOS pull-downs, K string diodes, rail discharge ----
row $y
foreach {name w l ng nets} {
    XKA 1 1 1 {K2 K2 K1 VSS}        XKB 1 1 1 {K3 K3 K2 VSS}
    XKC 1 1 1 {K4 K4 K3 VSS}        XKD 1 1 1 {VSS VSS K4 VSS}
    XKE 1 1 1 {D2C D2C KE VSS}      XKF 1 1 1 {KE KE K2 VSS}
    XM1C 4 0.5 1 {D1C K1 D1B VSS}   XM1B 4 0.5 1 {D1B K2 D1E VSS}
    XM1E 4 0.5 1 {D1E K3 D1A VSS}   XM1S 4 0.5 1 {D1A CON D1S VSS}
    XM1H 8 4 1 {D1S VBN VSS VSS}    XM1X 4 0.5 1 {D1A BOOST D1X VSS}
    XM1Y 20 4 2 {D1X VBN VSS VSS}
    XM2C 4 0.5 1 {D2C K2 D2B VSS}   XM2B 4 0.5 1 {D2B K3 D2A VSS}
    XM2S 4 0.5 1 {D2A CON D2S VSS}  XM2H 8 4 1 {D2S VBN VSS VSS}
    XM2X 4 0.5 1 {D2A BOOST D2X VSS} XM2Y 20 4 2 {D2X VBN VSS VSS}
    XM3B 4 0.5 1 {D3C KD D3A VSS}   XM3S 4 0.5 1 {D3A CON D3S VSS}
    XM3H 8 4 1 {D3S VBN VSS VSS}    XM3X 4 0.5 1 {D3A BOOST D3X VSS}
    XM3Y 20 4 2 {D3X VBN VSS VSS}
    XMPC 4 0.5 1 {DPC K2 DPB VSS}   XMPB 4 0.5 1 {DPB K2 DPE VSS}
    XMPE 4 0.5 1 {DPE K3 DPA VSS}   XMPS 4 0.5 1 {DPA PUON DPS VSS}
    XMPH 20 4 2 {DPS VBN VSS VSS}
    XMDC 40 0.5 4 {VRAIL KD DD VSS} XMDS 6 2 1 {DD DISON VSS VSS}
} {
    mos $name hv_nmos $w $l $ng $nets
}
set y [channel [rowtop]]

# ---- row 4: long resistors as series bars (length, bars) ----
row $y
foreach {name type l k nets} {
    XRW1 rppd 1950 20 {WS1 W1 VSS}    XRW2 rppd 1950 20 {WS2 W2 VSS}
    XRW3 rppd 1950 20 {WS3 W3 VSS}    XRD3 rppd 20 2 {G3 D3C VSS}
    XRWS rhigh 1700 20 {VPIN WS1 VSS} XRWS2 rhigh 1700 20 {N1 WS2 VSS}
    XRWS3 rhigh 1700 20 {N2 WS3 VSS}  XC1R rhigh 680 8 {C1 G1 VSS}
    XC2R rhigh 680 8 {C2 G2 VSS}      XC3R rhigh 680 8 {C3 G3 VSS}
    XCPR rhigh 680 8 {CP PG VSS}      XRPG rhigh 340 4 {WS1 PG VSS}
    XRH2 rhigh 680 8 {HD2 N1 VSS}     XRV1 rhigh 700 8 {VCTL KD VSS}
    XRV2 rhigh 700 8 {KD VRAIL VSS}   XRX1 rhigh 612 8 {VRAIL X VSS}
    XRX2 rhigh 748 8 {X N1 VSS}       XRY1 rhigh 612 8 {N2 Y VSS}
    XRY2 rhigh 748 8 {Y VPIN VSS}     XK1 rhigh 68 2 {VPIN K1 VSS}
    XK2 rhigh 68 2 {K1 K2 VSS}        XK3 rhigh 68 2 {K2 K3 VSS}
    XK4 rhigh 68 2 {K3 K4 VSS}        XK5 rhigh 68 2 {K4 VSS VSS}
} {
    res $name $type $l $k $nets
}
set y [channel [rowtop]]

# ---- row 5: gate-bias string and its followers, share ladder ----
# String: 100 um units, T1 four, T2 eight, T3 eight, in a sequence mirrored about its
# middle, a dummy at each end, then the hold followers F2 and F3 and G3's diode Q3 beside
# it, so that the taps T2 and T3 stay short. Ladder: RL1 RL2 RL3 RL3 RL2 RL1, two 6 um
# units each (w 1 um), a dummy at each end.
row $y
res XTD0 rhigh 100 1 {VSS VSS VSS}
set half {T2 T3 T1 T2 T3 T2 T3 T1 T2 T3}
set seq [concat $half [lreverse $half]]
set chain {T1 {G1 T2} T2 {T2 T3} T3 {T3 VSS}}
set count {T1 0 T2 0 T3 0}
set total {T1 4 T2 8 T3 8}
foreach u $seq {
    lassign [dict get $chain $u] a b
    set i [dict get $count $u]
    set n [dict get $total $u]
    set na [expr {$i == 0 ? $a : "${u}_$i"}]
    set nb [expr {$i == $n - 1 ? $b : "${u}_[expr {$i+1}]"}]
    res X${u}_$i rhigh 100 1 [list $na $nb VSS]
    dict incr count $u
}
res XTD1 rhigh 100 1 {VSS VSS VSS}
mos XF2 hv_nmos 100 0.5 10 {HD2 T2 G2 VSS}
mos XF3 hv_nmos 20 0.5 2 {HD3 T3 G3 VSS}
mos XQ3A hv_pmos 4 0.5 1 {Q3 Q3 G3 W3}
mos XQ3B hv_pmos 4 0.5 1 {T3 T3 Q3 W3}
set X [expr {$X + 4.0}]
res XRLD0 rhigh 6 1 {VSS VSS VSS} 1
set ladder {RL1 {VPIN RL1M N1} RL2 {N1 RL2M N2} RL3 {N2 RL3M VRAIL}}
set ladder_unit {RL1 6 RL2 6 RL3 6}
set done {}
foreach u {RL1 RL2 RL3 RL3 RL2 RL1} {
    lassign [dict get $ladder $u] a m b
    set lu [dict get $ladder_unit $u]
    if {$u in $done} {
        res X${u}_1 rhigh $lu 1 [list $m $b VSS] 1
    } else {
        res X${u}_0 rhigh $lu 1 [list $a $m VSS] 1
        lappend done $u
    }
}
res XRLD1 rhigh 6 1 {VSS VSS VSS} 1
set y [channel [rowtop]]

# ---- row 6: capacitors, grading units in common centroid with end dummies ----
row $y
cap XCTD0 19.6 {VSS VSS}
set ci {CT1 0 CT2 0 CT3 0}
foreach u {CT1 CT2 CT3 CT1 CT1 CT1 CT3 CT2 CT1} {
    set nets [dict get {CT1 {G1 T2} CT2 {T2 T3} CT3 {T3 VSS}} $u]
    cap X${u}_[dict get $ci $u] 19.6 $nets
    dict incr ci $u
}
cap XCTD1 19.6 {VSS VSS}
set X [expr {$X + 4.0}]
cap XCX1 19.1 {VRAIL X}
cap XCX2 17.3 {X N1}
cap XCY1 19.1 {N2 Y}
cap XCY2 17.3 {Y VPIN}
set y [channel [rowtop]]

# ---- spines and ports ----
# A net on more than one channel, or a port, gets a Metal4 spine at the left
# edge; the gate-bias taps take the innermost, so that their wiring stays short.
set ports {VPIN VRAIL VSS VCTL VBN CON BOOST PUON DISON W1 W2 W3}
set ytop [expr {$y + 2.0}]
set seen {}
foreach t $tracks { dict incr seen [lindex $t 0] }
set order {T2 T3}
foreach t $tracks { set n [lindex $t 0]; if {$n ni $order} { lappend order $n } }
set spine_x {}
set SX -1.0
foreach n $order {
    if {[dict get $seen $n] < 2 && $n ni $ports} continue
    set tw [wid $n]
    set SX [expr {$SX - 0.6 - $tw}]
    dict set spine_x $n [expr {$SX + $tw/2}]
}
set spine_taps {}
foreach t $tracks {
    lassign $t n ty tw xmin xmax
    if {[dict exists $spine_x $n]} {
        set xs [dict get $spine_x $n]
        set xmin [expr {$xs - $tw/2}]
        rect via3 $xmin [expr {$ty-$tw/2}] [expr {$xs+$tw/2}] [expr {$ty+$tw/2}]
        dict lappend spine_taps $n $ty
    }
    set xmax [expr {max($xmax, $xmin + 1.0)}]
    rect metal3 $xmin [expr {$ty-$tw/2}] $xmax [expr {$ty+$tw/2}]
}
dict for {n xs} $spine_x {
    set tw [wid $n]
    set taps [lsort -real [dict get $spine_taps $n]]
    set ya [lindex $taps 0]
    set yb [expr {$n in $ports ? $ytop : max([lindex $taps end], $ya + 1.0)}]
    rect metal4 [expr {$xs-$tw/2}] [expr {$ya-$tw/2}] [expr {$xs+$tw/2}] [expr {$yb+$tw/2}]
}
set i 1
foreach p $ports {
    set xs [dict get $spine_x $p]
    set tw [wid $p]
    bx [expr {$xs-$tw/2}] [expr {$ytop-0.3}] [expr {$xs+$tw/2}] [expr {$ytop+$tw/2}]
    label $p c metal4
    port make $i
    incr i
}

# ---- write the GDS and add the implant markers ----
# Magic leaves EXTBlock (111/0) off rppd and rhigh, and nSD (7/0) off rhigh.
proc gds_add_boxes {file top boxes} {
    set f [open $file rb]; set data [read $f]; close $f
    set pos 0; set n [string length $data]; set in_top 0; set cut -1
    while {$pos < $n} {
        binary scan $data @${pos}Sucu len rtype
        if {$len == 0} break
        if {$rtype == 6} {
            set name [string trimright [string range $data [expr {$pos+4}] [expr {$pos+$len-1}]] "\0"]
            set in_top [expr {$name eq $top}]
        }
        if {$rtype == 7 && $in_top} { set cut $pos; break }
        incr pos $len
    }
    if {$cut < 0} { error "no structure $top in $file" }
    set rec ""
    foreach b $boxes {
        lassign $b layer dtype x0 y0 x1 y1
        set xy [lmap v [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {expr {round($v*1000)}}]
        append rec [binary format SuSu 4 0x0800]
        append rec [binary format SuSuSu 6 0x0D02 $layer]
        append rec [binary format SuSuSu 6 0x0E02 $dtype]
        append rec [binary format SuSuI10 44 0x1003 $xy]
        append rec [binary format SuSu 4 0x1100]
    }
    set data "[string range $data 0 [expr {$cut-1}]]$rec[string range $data $cut end]"
    set f [open $file wb]; puts -nonewline $f $data; close $f
}
# ---- report the n-wells: the top level's ddnwpsub of equal area and perimeter ----
set f [open $outdir/pass_stack_wells.md w]
puts $f "# pass_stack n-wells, written by layout/pass_stack.tcl\n"
puts $f "| Well | Wells drawn | Area (um2) | Perimeter (um) | ddnwpsub w (um) | ddnwpsub l (um) |"
puts $f "|------|-------------|------------|----------------|-----------------|-----------------|"
dict for {n v} $wells {
    lassign $v a p cnt
    set hs [expr {$p/4.0}]
    set d [expr {sqrt($hs*$hs - $a)}]
    puts $f [format "| %s | %d | %.1f | %.1f | %.2f | %.2f |" $n $cnt $a $p [expr {$hs+$d}] [expr {$hs-$d}]]
}
close $f
puts [exec cat $outdir/pass_stack_wells.md]
select top cell
puts "pass_stack bounding box (um): [box values]"
gds write $outdir/pass_stack.gds
gds_add_boxes $outdir/pass_stack.gds pass_stack $markers
puts "wrote $outdir/pass_stack.gds"
quit -noprompt
