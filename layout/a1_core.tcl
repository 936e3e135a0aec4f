# a1_core.tcl: the layout of a1_core (cells/a1_core.spice and the a1_* cells under it), drawn by Magic with the
# kit's device generators. Run by `make layout` from build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/a1_core.tcl
# It writes a1_core.mag, the generated device cells and a1_core.gds there (built output, not committed).
#
# Plan: a device table (the schematic flattened, one line a device, its nets in SPICE order), placed in rows;
# above each row a channel with one horizontal metal3 track a net; every device terminal drops to its net's
# track on a vertical metal2 (metal4 for MIM plates). Nets that span rows (and every port) get one vertical
# metal4 column left of the rows, joined to their tracks by via3, and the ports are labelled on those columns.
# Matching: R_IN and R_FB units in one row, interleaved P/N in common centroid with a dummy at each end; the
# input pair as ABBA halves; each chopper's switch pair mirrored in one row; C1 as 4 x 8 MIM units in a checkerboard.
#
# Units: Magic internal units of 5 nm (magscale 1 2); [u x] converts um.

units internal
snap internal
cellname rename (UNNAMED) a1_core
proc u {x} {return [expr {int(round($x * 200))}]}
proc rect {layer x1 y1 x2 y2} {box values $x1 $y1 $x2 $y2; paint $layer}

# ---- device table ----
# Every size is the schematic's (cells/a1_*.spice, with the reasons for it); the table only says where it sits.
# dev ROW NAME TYPE SIZE NETS. TYPE: n p (01v8), nl pl (01v8_lvt): SIZE {W L nf}, NETS {D G S B}.
# r: res_high_po_1p41, SIZE {l}, NETS {R0 R1 B}; c: cap_mim_m3_1, SIZE {side}, NETS {top bottom}.
set gen {n nfet_01v8 p pfet_01v8 nl nfet_01v8_lvt pl pfet_01v8_lvt r res_high_po_1p41 c cap_mim_m3_1}
proc dev {row name type size nets} {global rows; lappend rows($row) [list $name $type $size $nets]}

# a1_cmfb_inv, a1_cmfb_nor2, a1_cmfb_tg, a1_core_nor2, a1_core_nand2 (the sizes of their subcircuits)
proc inv {row p a y} {
    dev $row ${p}N n {0.5 0.15 1} [list $y $a AGND AGND]
    dev $row ${p}P p {1 0.15 1} [list $y $a AVDD AVDD]
}
proc cmnor2 {row p a b y} {
    dev $row ${p}NA n {0.5 0.15 1} [list $y $a AGND AGND]
    dev $row ${p}NB n {0.5 0.15 1} [list $y $b AGND AGND]
    dev $row ${p}PA p {2 0.15 1} [list ${p}M $a AVDD AVDD]
    dev $row ${p}PB p {2 0.15 1} [list $y $b ${p}M AVDD]
}
proc tg {row p a b c cb} {
    dev $row ${p}N nl {0.42 0.15 1} [list $a $c $b AGND]
    dev $row ${p}P pl {0.42 0.35 1} [list $a $cb $b AVDD]
}
# a1_bsw: bootstrapped switch VIN-VOUT on PHI, switch width wsw (fingers of 5 um), CB a square of side cbw
proc bsw {row p vin vout phi wsw cbw} {
    inv $row ${p}I $phi ${p}PHIB
    dev $row ${p}MSW n [list $wsw 0.15 [expr {max(1, int($wsw / 5))}]] [list $vout ${p}G $vin AGND]
    dev $row ${p}CB c [list $cbw] [list ${p}T ${p}B]
    dev $row ${p}MC p {1 0.35 1} [list ${p}T ${p}G AVDD ${p}T]
    dev $row ${p}MT p {2 0.35 1} [list ${p}G ${p}Q ${p}T ${p}T]
    dev $row ${p}MG1 n {1 0.15 1} [list ${p}G AVDD ${p}N1 AGND]
    dev $row ${p}MG2 n {1 0.15 1} [list ${p}N1 ${p}PHIB AGND AGND]
    dev $row ${p}MB1 n {1 0.15 1} [list ${p}B ${p}PHIB AGND AGND]
    dev $row ${p}MB2 n {2 0.15 1} [list ${p}B ${p}G $vin AGND]
    dev $row ${p}MK n {0.5 0.15 1} [list ${p}Q $phi ${p}B AGND]
    dev $row ${p}MQ n {0.5 0.15 1} [list ${p}Q ${p}G ${p}B AGND]
    dev $row ${p}MQP p {0.5 0.35 1} [list ${p}Q $phi AVDD AVDD]
}
# a chopper's switch pair in one row, the second mirrored (its devices in reverse order)
proc bswpair {row p1 vin1 vout1 p2 vin2 vout2 phi wsw cbw} {
    global rows
    bsw $row $p1 $vin1 $vout1 $phi $wsw $cbw
    set n [llength $rows($row)]
    bsw $row $p2 $vin2 $vout2 $phi $wsw $cbw
    set rows($row) [concat [lrange $rows($row) 0 [expr {$n - 1}]] [lreverse [lrange $rows($row) $n end]]]
}

# row 0-3: C1, 16 units of 24.9 x 24.9 um a side (20.14 pF), P and N units in a checkerboard
for {set r 0} {$r < 4} {incr r} {
    for {set k 0} {$k < 8} {incr k} {
        if {($r + $k) % 2 == 0} {dev $r C1P$r$k c {24.9} {SP O1P}} else {dev $r C1N$r$k c {24.9} {SN O1N}}
    }
}
# row 4: R_IN and R_FB, 20 units of 12.5 k and a dummy at each end (both ends on AGND). Common centroid:
# R_FB P N N P P N N P | R_IN P N N P | R_FB P N N P P N N P (P and N centroids both at the middle)
set rfp {FBP NFP1 NFP2 NFP3 NFP4 NFP5 NFP6 NFP7 XP}
set rfn {FBN NFN1 NFN2 NFN3 NFN4 NFN5 NFN6 NFN7 XN}
set rip {RP NIP XP}
set rin {RN NIN XN}
dev 4 DUML r {53} {AGND AGND AGND}
set order {FP1 FN1 FN2 FP2 FP3 FN3 FN4 FP4 IP1 IN1 IN2 IP2 FP5 FN5 FN6 FP6 FP7 FN7 FN8 FP8}
foreach unit $order {
    set k [string index $unit 2]
    set chain [dict get {FP rfp FN rfn IP rip IN rin} [string range $unit 0 1]]
    set nets [set $chain]
    dev 4 XR$unit r {53} [list [lindex $nets [expr {$k - 1}]] [lindex $nets $k] AGND]
}
dev 4 DUMR r {53} {AGND AGND AGND}
# rows 5-8: CH_in (XCHIN: CHOP = PHB, CHOPB = PHA) and CH_vir (XCHVIR), each switch pair mirrored
bswpair 5 ci1 INP RP ci2 INN RN PHA 30 20
bswpair 6 ci3 INP RN ci4 INN RP PHB 30 20
bswpair 7 cv1 XP SP cv2 XN SN PHA 6 11
bswpair 8 cv3 XP SN cv4 XN SP PHB 6 11
# row 9: A1's NMOS (a1_ota: INP = SN, INN = SP, OUTP = O1P, OUTN = O1N), input pair ABBA (halves of W 14, nf 2),
# the sink chopper's two pairs mirrored between the sinks
dev 9 MB0 n {2 1 1} {IB IB AGND AGND}
dev 9 MB1 n {2 1 1} {oVBP IB AGND AGND}
dev 9 MB2 n {2 1 1} {oVCP IB AGND AGND}
dev 9 MBN n {0.6 2 1} {oVCN oVCN AGND AGND}
dev 9 MBR n {2.65 1 1} {VBNR VBNR AGND AGND}
dev 9 TS1N nl {4 0.15 1} {SN CHOPB oG1 AGND}
dev 9 TS2N nl {4 0.15 1} {SP CHOPB oG2 AGND}
dev 9 TX1N nl {4 0.15 1} {SN CHOP oG2 AGND}
dev 9 TX2N nl {4 0.15 1} {SP CHOP oG1 AGND}
dev 9 M1A nl {14 0.5 2} {oD1 oG1 oTL AGND}
dev 9 M2A nl {14 0.5 2} {oD2 oG2 oTL AGND}
dev 9 M2B nl {14 0.5 2} {oD2 oG2 oTL AGND}
dev 9 M1B nl {14 0.5 2} {oD1 oG1 oTL AGND}
dev 9 M0 n {32 1 8} {oTL IB AGND AGND}
dev 9 MN3 n {16 0.5 4} {O1N oVCN oK1 AGND}
dev 9 MN1 n {16 1 4} {oJ1 VCTRL AGND AGND}
dev 9 SK1 nl {8 0.15 2} {oJ1 CHOPB oK1 AGND}
dev 9 SK3 nl {8 0.15 2} {oJ1 CHOP oK2 AGND}
dev 9 SK4 nl {8 0.15 2} {oJ2 CHOP oK1 AGND}
dev 9 SK2 nl {8 0.15 2} {oJ2 CHOPB oK2 AGND}
dev 9 MN2 n {16 1 4} {oJ2 VCTRL AGND AGND}
dev 9 MN4 n {16 0.5 4} {O1P oVCN oK2 AGND}
# row 10: A1's PMOS, the output chopper mirrored between the two sides
dev 10 MBP p {8 1 1} {oVBP oVBP AVDD AVDD}
dev 10 MBC p {2.8 2 1} {oVCP oVCP AVDD AVDD}
dev 10 MBP3 p {8 1 1} {oVCN oVBP AVDD AVDD}
dev 10 MBP4 p {8 1 1} {VBNR oVBP AVDD AVDD}
dev 10 TS1P pl {4 0.35 1} {SN CHOP oG1 AVDD}
dev 10 TS2P pl {4 0.35 1} {SP CHOP oG2 AVDD}
dev 10 TX1P pl {4 0.35 1} {SN CHOPB oG2 AVDD}
dev 10 TX2P pl {4 0.35 1} {SP CHOPB oG1 AVDD}
dev 10 MP1 p {128 1 16} {oD1 oVBP AVDD AVDD}
dev 10 MC1 p {120 1 12} {O1N oVCP oE1 AVDD}
dev 10 SO1 pl {32 0.35 8} {oD1 CHOP oE1 AVDD}
dev 10 SO3 pl {32 0.35 8} {oD1 CHOPB oE2 AVDD}
dev 10 SO4 pl {32 0.35 8} {oD2 CHOPB oE1 AVDD}
dev 10 SO2 pl {32 0.35 8} {oD2 CHOP oE2 AVDD}
dev 10 MC2 p {120 1 12} {O1P oVCP oE2 AVDD}
dev 10 MP2 p {128 1 16} {oD2 oVBP AVDD AVDD}
# row 11: a1_cmfb (OUTP = O1P, OUTN = O1N)
inv 11 cmKI CLK cmCLKB
cmnor2 11 cmNO1 CLK cmP2 cmA1
inv 11 cmI11 cmA1 cmP1B
inv 11 cmI12 cmP1B cmP1
cmnor2 11 cmNO2 cmCLKB cmP1 cmA2
inv 11 cmI21 cmA2 cmP2B
inv 11 cmI22 cmP2B cmP2
inv 11 cmEI EN cmENB
dev 11 CCP c {10} {O1P VCTRL}
dev 11 CSP c {10} {cmSPT cmSPB}
dev 11 CSN c {10} {cmSNT cmSNB}
dev 11 CCN c {10} {O1N VCTRL}
tg 11 cmT1 VCM cmSPT cmP1 cmP1B
tg 11 cmT2 VCM cmSNT cmP1 cmP1B
dev 11 cmN1 nl {0.42 0.15 1} {cmSPB cmP1 VBNR AGND}
dev 11 cmN2 nl {0.42 0.15 1} {cmSNB cmP1 VBNR AGND}
tg 11 cmT3 O1P cmSPT cmP2 cmP2B
tg 11 cmT4 O1N cmSNT cmP2 cmP2B
dev 11 cmN3 nl {0.42 0.15 1} {cmSPB cmP2 VCTRL AGND}
dev 11 cmN4 nl {0.42 0.15 1} {cmSNB cmP2 VCTRL AGND}
dev 11 cmNR nl {1 0.15 1} {VCTRL cmENB O1P AGND}
# row 12: a1_core's chop gating and the C1 reset switches
inv 12 ENI EN ENB
dev 12 GANA n {1 0.15 1} {PHA CHOP AGND AGND}
dev 12 GANB n {1 0.15 1} {PHA ENB AGND AGND}
dev 12 GAPB p {4 0.15 1} {GAM ENB AVDD AVDD}
dev 12 GAPA p {4 0.15 1} {PHA CHOP GAM AVDD}
dev 12 GBNA n {2 0.15 1} {PHB CHOPB GBM AGND}
dev 12 GBNB n {2 0.15 1} {GBM EN AGND AGND}
dev 12 GBPA p {2 0.15 1} {PHB CHOPB AVDD AVDD}
dev 12 GBPB p {2 0.15 1} {PHB EN AVDD AVDD}
dev 12 RON nl {2 0.15 1} {O1P ENB O1N AGND}
dev 12 ROP pl {2 0.35 1} {O1P EN O1N AVDD}
dev 12 RSN nl {2 0.15 1} {SP ENB SN AGND}
dev 12 RSP pl {2 0.35 1} {SP EN SN AVDD}

# ports, in a1_core's .subckt order
set ports {INP INN FBP FBN O1P O1N CHOP CHOPB EN CLK IB VCM AVDD AGND}

# ---- device geometry: terminal positions read from each generated cell ----
# A cell's rectangles by layer, from the .mag that Magic writes for it (internal units, cell origin).
proc magrects {def} {
    if {![file exists $def.mag]} {writeall force $def}
    set f [open $def.mag]; set layer ""; set out [dict create]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {dict lappend out $layer [list $a $b $c $d]}
    }
    close $f
    return $out
}
proc span {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]; set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
# pins of a placed device: {net layer x y} (layer m1: a via1 pad to draw at x,y; m4: a metal4 plate edge at y)
set pins {}
proc pin {net layer x y} {global pins; lappend pins [list $net $layer $x $y]}
set gap [u 1.4]
proc place {row name type size nets x y} {
    global gen
    set g sky130::sky130_fd_pr__[dict get $gen $type]
    if {$type eq "r"} {set par [list w 1.41 l [lindex $size 0]]
    } elseif {$type eq "c"} {set par [list w [lindex $size 0] l [lindex $size 0]]
    } else {lassign $size w l nf; set par [list w [expr {double($w) / $nf}] l $l nf $nf m 1]}
    # make the device's cell (one for each set of sizes) and read it; then place its left and bottom edges at x, y
    set def [magic::gencell_makecell $g {*}$par]
    set R [magrects $def]
    set all {}; dict for {k v} $R {if {$k ne "checkpaint"} {lappend all {*}$v}}
    lassign [span $all] bx1 by1 bx2 by2
    set f [open $def.mag]; regexp {FIXED_BBOX (-?\d+) (-?\d+)} [read $f] -> fx1 fy1; close $f
    set ox [expr {$x - $bx1}]; set oy [expr {$y - $by1}]
    box values [expr {$ox + $fx1}] [expr {$oy + $fy1}] [expr {$ox + $fx1}] [expr {$oy + $fy1}]
    getcell $def
    identify $name
    if {$type eq "c"} {
        # top plate: metal4 over the contact; bottom plate: the via3 strip at the right edge
        lassign [span [dict get $R mimcapcontact]] a b c d
        pin [lindex $nets 0] m4 [expr {$ox + ($a + $c) / 2}] [expr {$oy + $d}]
        lassign [span [dict get $R via3]] a b c d
        pin [lindex $nets 1] m4 [expr {$ox + ($a + $c) / 2}] [expr {$oy + $d}]
    } elseif {$type eq "r"} {
        set top {}; set bot {}
        foreach r [dict get $R metal1] {if {[lindex $r 1] > 0} {lappend top $r} else {lappend bot $r}}
        lassign [span $top] a b c d
        pin [lindex $nets 0] m1 [expr {$ox - 60}] [expr {$oy + $d - 40}]
        lassign [span $bot] a b c d
        pin [lindex $nets 1] m1 [expr {$ox + 60}] [expr {$oy + $b + 40}]
        body $R [lindex $nets 2] $ox $oy
    } else {
        lassign $nets nd ng ns nb
        set dc [expr {[string index $type 0] eq "n" ? "ndiffc" : "pdiffc"}]
        set stripes [lsort -integer -index 0 [dict get $R $dc]]
        set k 0
        foreach r $stripes {
            lassign $r a b c d
            pin [expr {$k % 2 ? $ns : $nd}] m1 [expr {$ox + ($a + $c) / 2}] [expr {$oy + $d + 6 - 32}]
            incr k
        }
        # gate: straps over the top and the bottom poly contacts, joined right of the last stripe
        lassign [lindex $stripes end] a b c d
        set xg [expr {$ox + ($a + $c) / 2 + [u 0.5]}]
        set top {}; set bot {}
        foreach r [dict get $R polycont] {if {[lindex $r 1] > 0} {lappend top $r} else {lappend bot $r}}
        lassign [span $top] a b c d
        rect metal1 [expr {$ox + $a - 12}] [expr {$oy + $b - 6}] [expr {$xg + 26}] [expr {$oy + $d + 6}]
        set ytop [expr {$oy + $d + 6}]
        lassign [span $bot] a b c d
        rect metal1 [expr {$ox + $a - 12}] [expr {$oy + $b - 6}] [expr {$xg + 26}] [expr {$oy + $d + 6}]
        rect metal1 [expr {$xg - 26}] [expr {$oy + $b - 6}] [expr {$xg + 26}] $ytop
        pin $ng m1 $xg [expr {$ytop - 26}]
        body $R $nb $ox $oy
    }
    return [list [expr {$ox + $bx2}] [expr {$oy + $by2}]]
}
# body: a contact on the guard ring's top left corner (local interconnect, 0.17 um wide)
proc body {R net ox oy} {
    lassign [span [dict get $R locali]] a b c d
    set x [expr {$ox + $a + 17}]; set y [expr {$oy + $d - 17}]
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    pin $net m1 $x $y
}

# ---- placement: rows bottom up, each followed by its channel ----
set pitch [u 0.9]
set y 0
set channels {}
for {set row 0} {[info exists rows($row)]} {incr row} {
    set x 0; set top $y; set pins {}
    foreach d $rows($row) {
        lassign $d name type size nets
        lassign [place $row $name $type $size $nets $x $y] x2 y2
        set x [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
    }
    # tracks: one a net, in order of first use
    set nets {}
    foreach p $pins {if {[lsearch -exact $nets [lindex $p 0]] < 0} {lappend nets [lindex $p 0]}}
    set base [expr {$top + [u 1.6]}]   ;# capm.11: MIM 1.34 um from unrelated metal3
    set tracks [dict create]
    set i 0
    foreach n $nets {dict set tracks $n [expr {$base + $i * $pitch}]; incr i}
    lappend channels [list $row $pins $tracks]
    set y [expr {$base + $i * $pitch + [u 2.0]}]
}

# nets on more than one row, and every port, get a metal4 column left of the rows
set count [dict create]
foreach ch $channels {foreach n [dict keys [lindex $ch 2]] {dict incr count $n}}
set columns [dict create]
set i 0
foreach n [concat $ports [dict keys $count]] {
    if {![dict exists $columns $n] && ([lsearch $ports $n] >= 0 || [dict get $count $n] > 1)} {
        dict set columns $n [expr {-[u 2.0] - $i * [u 1.0]}]; incr i
    }
}

# ---- wiring: drops to the tracks, tracks to the columns ----
set colys [dict create]
foreach ch $channels {
    lassign $ch row pins tracks
    set xend [lindex [lsort -integer -index 2 $pins] end 2]
    dict for {n ty} $tracks {
        set xs {}
        foreach p $pins {
            lassign $p pn layer px py
            if {$pn ne $n} continue
            lappend xs $px
            if {$layer eq "m1"} {
                # via1 pad on the terminal, a metal2 drop, via2 onto the track
                rect metal1 [expr {$px - 26}] [expr {$py - 32}] [expr {$px + 26}] [expr {$py + 32}]
                rect via1 [expr {$px - 26}] [expr {$py - 26}] [expr {$px + 26}] [expr {$py + 26}]
                rect metal2 [expr {$px - 28}] [expr {$py - 32}] [expr {$px + 28}] [expr {$ty + 37}]
                rect via2 [expr {$px - 28}] [expr {$ty - 28}] [expr {$px + 28}] [expr {$ty + 28}]
            } else {
                # a metal4 drop from the MIM plate, via3 onto the track
                rect metal4 [expr {$px - 40}] [expr {$py - 80}] [expr {$px + 40}] [expr {$ty + 40}]
                rect via3 [expr {$px - 32}] [expr {$ty - 32}] [expr {$px + 32}] [expr {$ty + 32}]
            }
        }
        # a net with a column runs the whole row, so that P and N nets of a mirrored row load alike
        if {[dict exists $columns $n]} {lappend xs [dict get $columns $n] $xend}
        set xs [lsort -integer $xs]
        rect metal3 [expr {[lindex $xs 0] - 40}] [expr {$ty - 40}] [expr {[lindex $xs end] + 40}] [expr {$ty + 40}]
        if {[dict exists $columns $n]} {
            set cx [dict get $columns $n]
            rect via3 [expr {$cx - 32}] [expr {$ty - 32}] [expr {$cx + 32}] [expr {$ty + 32}]
            dict lappend colys $n $ty
        }
    }
}
# each column 0.5 um past its end tracks (met4.4a: a port on one track keeps the minimum area)
dict for {n cx} $columns {
    set ys [lsort -integer [dict get $colys $n]]
    rect metal4 [expr {$cx - 40}] [expr {[lindex $ys 0] - 100}] [expr {$cx + 40}] [expr {[lindex $ys end] + 100}]
}
set k 1
foreach n $ports {
    set cx [dict get $columns $n]; set ys [lsort -integer [dict get $colys $n]]
    box values [expr {$cx - 40}] [expr {[lindex $ys end] - 40}] [expr {$cx + 40}] [expr {[lindex $ys end] + 40}]
    label $n c metal4
    port $n make $k; incr k
}

select clear
save a1_core
writeall force
gds write a1_core
quit -noprompt
