# Residue amplifier ra: OTA, CMFB, bias, resets and capacitors, placed and wired by hand

# device sizes: w of one finger, l, fingers (the schematic's w is the product of the first and last)
# OTA
set size(tail)     {4 1 56}     ;# XM1
set size(pair)     {5 0.5 4}    ;# XM2, XM3, each drawn as four units
set size(pdummy)   {5 0.5 2}
set size(pcasc)    {5 0.3 32}   ;# XM4, XM5
set size(ncasc)    {9 1 16}     ;# XM6, XM7
set size(nload)    {2.6 1 4}    ;# XM8, XM9
set size(ncm)      {2 1 24}     ;# XM10, XM11
set size(nout)     {3 1 2}      ;# XM12, XM13
set size(pout)     {4 1 12}     ;# XM14, XM15
set size(stageq)   {2 0.13 1}   ;# XM16
# CMFB
set size(cmtail)   {8 1 8}      ;# XMT
set size(cmpair)   {4 1 4}      ;# XMC, XMR, each drawn as two units
set size(cmload)   {2 1 6}      ;# XMD, XMDR, XMDR2
set size(cmshare)  {8.1 1 3}    ;# XMS
set size(cmcasc)   {4.5 0.5 4}  ;# XMSC
set size(repp)     {8 1 1}      ;# XMBP
set size(switchn)  {0.5 0.13 1} ;# XM1, XM3, XM5, XM7, XM9, XM11, XM13, XM15
set size(switchp)  {1 0.13 1}   ;# XM2, XM4, XM6, XM8, XM10, XM12, XM14, XM16
# resets and equaliser
set size(rsum)     {4 0.13 1}   ;# XMRP, XMRN
set size(rdiff)    {6 0.13 2}   ;# XMRD, drawn as two halves
set size(eqn)      {4 0.13 1}   ;# XMEN
set size(eqp)      {8 0.13 1}   ;# XMEP
# bias
set size(bdiode)   {4 1 1}      ;# XM1
set size(bunit)    {8 1 1}      ;# XM3, XM4, XM8, XM10
set size(bcore)    {4 1 4}      ;# XM2
set size(bcasc)    {8 0.5 1}    ;# XM13
set size(bpullup)  {0.15 20 1}  ;# XM5
set size(bclear)   {8 0.5 1}    ;# XM6
set size(bpull)    {0.3 1 1}    ;# XM7
set size(breplica) {2.7 1 1}    ;# XM9
set size(bload)    {4 1 1}      ;# XM11
set size(bsink)    {4 1 1}      ;# XM14, XM16
set size(bicm)     {4 0.5 1}    ;# XM12
set size(bpcg)     {8 0.3 1}    ;# XM15
# resistors: model, w, l
set rsize(miller)  {rppd 0.5 15}    ;# ota XR1, XR2
set rsize(core)    {rppd 0.5 23}    ;# bias XR1
set rsize(casc)    {rhigh 0.5 8.6}  ;# bias XR2
set rsize(icm)     {rhigh 0.5 12.4} ;# bias XR3
set rsize(pcg)     {rhigh 0.5 28.7} ;# bias XR4
set rsize(refresh) {rppd 0.5 60}    ;# cmfb XRvr
# capacitors: w, l
set csize(cf)      {22.3 22.3}  ;# XCfp, XCfn
set csize(cmiller) {30.5 30.5}  ;# ota XC1, XC2
set csize(csense)  {8 8}        ;# XCsp, XCsn
set csize(crefresh) {14 14}     ;# XCrp, XCrn
set csize(cdiv)    {44 44}      ;# XCcm
set csize(creplica) {10 10}     ;# XCvr
set csize(cicm)    {20 20}      ;# bias XC1

# routing grid
set pitch 0.7
set half 0.15
set gap 1.6
set split 4.0
set made 0

proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {layer x y {hw 0.15} {hh 0.15}} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# every new instance is made in its own spot first, since an exact copy cannot sit on another
proc fresh {} {
    global made
    incr made
    box values [expr {-2000 - 100 * $made}] -2000 [expr {-2000 - 100 * $made}] -2000
}

proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

proc label_at {inst args} {
    foreach name $args {
        if {![catch {goto $inst/$name} found] && $found ne ""} {
            set b [box values]
            return [list [lindex $b 0] [lindex $b 1]]
        }
    }
    return {}
}

# devices

proc mos {inst kind sizename gate drain source args} {
    global size dev
    lassign $size($sizename) w l nf
    set opts [dict merge {d up s down gdown 0 polycov 100} $args]
    set topc [expr {[dict get $opts gdown] ? 0 : 1}]
    fresh
    magic::gencell sg13g2::sg13_lv_$kind $inst w $w l $l nf $nf guard 0 \
        topc $topc botc [expr {1 - $topc}] viasrc 100 viadrn 100 viagate 0 \
        polycov [dict get $opts polycov]
    set dev($inst) [dict merge $opts [dict create kind $kind nf $nf w $w l $l gate $gate drain $drain source $source]]
    return $inst
}

proc res {inst sizename a b} {
    global rsize dev
    lassign $rsize($sizename) model w l
    fresh
    magic::gencell sg13g2::$model $inst w $w l $l bar 0 guard 0
    select cell $inst
    rotate 90
    select clear
    set dev($inst) [dict create kind res a $a b $b]
    return $inst
}

# The generator stops at 30 um, so the larger capacitor is painted the same way by hand.
proc cap {inst sizename top bottom} {
    global csize dev
    lassign $csize($sizename) w l
    fresh
    if {$w <= 30 && $l <= 30} {
        magic::gencell sg13g2::cap_cmim $inst w $w l $l
    } else {
        cellname create ${inst}_cell
        pushstack ${inst}_cell
        rect metal5 -0.6 -0.6 [expr {$w + 0.6}] [expr {$l + 0.6}]
        rect mimcap 0 0 $w $l
        rect mimcc 0.2 0.2 [expr {$w - 0.2}] [expr {$l - 0.2}]
        popstack
        fresh
        getcell ${inst}_cell
        identify $inst
        select clear
    }
    set dev($inst) [dict create kind cap top $top bottom $bottom]
    return $inst
}

proc place {inst x y} {
    select cell $inst
    move to [grid $x] [grid $y]
    select clear
}

proc wide {inst} {
    lassign [bbox $inst] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc tall {inst} {
    lassign [bbox $inst] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# a row of devices centred on x0, the centre group symmetric; left and right groups flank it,
# and a number in a group is a space in um
proc row {y x0 left centre right} {
    global gap split
    set total 0
    foreach inst $centre { set total [expr {$total + [wide $inst] + $gap}] }
    set x [expr {$x0 - ($total - $gap) / 2.0}]
    set top $y
    foreach inst $centre {
        place $inst $x $y
        set x [expr {$x + [wide $inst] + $gap}]
    }
    set rightx [expr {$x - $gap + $split}]
    set x [expr {$x0 - ($total - $gap) / 2.0 - $split + $gap}]
    foreach inst [lreverse $left] {
        if {[string is double $inst]} { set x [expr {$x - $inst}]; continue }
        set x [expr {$x - $gap - [wide $inst]}]
        place $inst $x $y
    }
    set x $rightx
    foreach inst $right {
        if {[string is double $inst]} { set x [expr {$x + $inst}]; continue }
        place $inst $x $y
        set x [expr {$x + [wide $inst] + $gap}]
    }
    foreach inst [devices $left $centre $right] {
        set top [expr {max($top, $y + [tall $inst])}]
    }
    return $top
}

proc devices {args} {
    set found {}
    foreach inst [concat {*}$args] {
        if {![string is double $inst]} { lappend found $inst }
    }
    return $found
}

# channels of metal3 tracks, one track for each net

proc channel {name y nets} {
    global chan pitch
    set chan($name) [dict create y $y nets $nets]
    return [expr {$y + [llength $nets] * $pitch + 0.4}]
}

proc track_y {name net} {
    global chan pitch
    set nets [dict get $chan($name) nets]
    set k [lsearch -exact $nets $net]
    if {$k < 0} { error "net $net has no track in channel $name" }
    return [expr {[dict get $chan($name) y] + 0.5 + $k * $pitch}]
}

# metal2 stub from a device point to its track, with the via on the track
proc stub {x y name net} {
    global half reach stubs
    set yt [track_y $name $net]
    if {$yt > $y} {
        rect metal2 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$yt + $half + 0.05}]
    } else {
        rect metal2 [expr {$x - $half}] [expr {$yt - $half - 0.05}] [expr {$x + $half}] [expr {$y + 0.2}]
    }
    set x1 $x
    set x2 $x
    if {[info exists reach($name,$net)]} {
        foreach other $reach($name,$net) {
            if {abs($other - $x) < 0.51} {
                set x1 [expr {min($x1, $other)}]
                set x2 [expr {max($x2, $other)}]
            }
        }
    }
    rect via2 [expr {$x1 - $half}] [expr {$yt - $half}] [expr {$x2 + $half}] [expr {$yt + $half}]
    rect metal2 [expr {$x1 - $half}] [expr {$yt - $half - 0.05}] [expr {$x2 + $half}] [expr {$yt + $half + 0.05}]
    lappend reach($name,$net) $x
    lappend stubs [list $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $net]
}

# vertical wires of different nets that would touch, metal2 stubs or metal4 risers
proc clashes {listname} {
    upvar #0 $listname wires
    set found 0
    set sorted [lsort -real -index 0 $wires]
    set n [llength $sorted]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $sorted $i] xa ya1 ya2 na
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $sorted $j] xb yb1 yb2 nb
            if {$xb - $xa >= 0.505} break
            if {$na ne $nb && $yb1 < $ya2 + 0.3 && $ya1 < $yb2 + 0.3} {
                puts "CLASH $na/$nb at x $xa $xb y $ya1-$ya2 $yb1-$yb2"
                incr found
            }
        }
    }
    return $found
}

proc tracks {} {
    global reach half
    foreach key [array names reach] {
        lassign [split $key ,] name net
        set xs [lsort -real $reach($key)]
        set yt [track_y $name $net]
        rect metal3 [expr {[lindex $xs 0] - $half - 0.1}] [expr {$yt - $half}] \
            [expr {[lindex $xs end] + $half + 0.1}] [expr {$yt + $half}]
    }
}

# metal4 spine joining the tracks of one net in several channels
proc spine {net x names} {
    global half reach risers
    set ys {}
    foreach name $names {
        set yt [track_y $name $net]
        lappend ys $yt
        via via3 $x $yt
        lappend reach($name,$net) $x
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - $half}] [expr {[lindex $ys 0] - $half - 0.05}] \
        [expr {$x + $half}] [expr {[lindex $ys end] + $half + 0.05}]
    lappend risers [list $x [lindex $ys 0] [lindex $ys end] $net]
}

# terminals of a placed transistor to the channels above and below
proc wire_mos {inst up down} {
    global dev half
    set d $dev($inst)
    set nf [dict get $d nf]
    set gy [lindex [label_at $inst G G0] 1]
    set xs {}
    lassign [label_at $inst D0 D] x0 y
    set step [expr {[lindex [label_at $inst S1 S] 0] - $x0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $step}]
        set role [expr {$k % 2 ? "source" : "drain"}]
        lappend xs $x
        if {[dict get $d w] < 0.5} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.35}] [expr {$x + 0.13}] [expr {$y + 0.05}]
        }
        set net [dict get $d $role]
        set dir [dict get $d [string index $role 0]]
        stub $x $y [expr {$dir eq "up" ? $up : $down}] $net
    }
    set x0 [lindex $xs 0]
    if {[dict get $d l] >= 0.6} {
        set xg [expr {($x0 + [lindex $xs 1]) / 2.0}]
        if {$nf > 1} {
            rect metal1 [expr {$x0 + 0.3}] [expr {$gy - 0.08}] [expr {[lindex $xs end] - 0.3}] [expr {$gy + 0.08}]
        }
    } else {
        set xg [expr {$x0 - 0.75}]
        rect metal1 [expr {$xg - 0.2}] [expr {$gy - 0.08}] [lindex $xs end] [expr {$gy + 0.08}]
    }
    rect metal1 [expr {$xg - 0.2}] [expr {$gy - 0.15}] [expr {$xg + 0.2}] [expr {$gy + 0.15}]
    via via1 $xg $gy 0.13 0.13
    if {[dict get $d gdown]} {
        rect metal2 [expr {$xg - $half}] $gy [expr {$xg + $half}] [expr {$gy + 0.2}]
        stub $xg $gy $down [dict get $d gate]
    } else {
        rect metal2 [expr {$xg - $half}] [expr {$gy - 0.2}] [expr {$xg + $half}] $gy
        stub $xg $gy $up [dict get $d gate]
    }
}

proc wire_res {inst up} {
    global dev
    foreach end {R2 R1} net [list [dict get $dev($inst) a] [dict get $dev($inst) b]] {
        lassign [label_at $inst $end] x y
        stub $x $y $up $net
    }
}

# Bottom plate by a metal5 tab, top plate by a TopMetal1 tab, each dropped to metal4 and down to the channel.
# Right of the axis the tabs are mirrored, so that both halves of a pair see the same wiring.
proc wire_cap {inst down} {
    global dev half axis reach risers
    lassign [bbox $inst] x1 y1 x2 y2
    set d $dev($inst)
    if {($x1 + $x2) / 2.0 < $axis} {
        set xb [expr {$x1 + 0.8}]
        set xt [expr {$x2 - 1.5}]
    } else {
        set xb [expr {$x2 - 0.8}]
        set xt [expr {$x1 + 1.5}]
    }
    rect metal5 [expr {$xb - 0.5}] [expr {$y1 - 1.2}] [expr {$xb + 0.5}] [expr {$y1 + 0.3}]
    via via4 $xb [expr {$y1 - 0.7}] 0.15 0.25
    set ytab [expr {$y1 - 2.2}]
    rect metal6 [expr {$xt - 0.9}] [expr {$ytab - 0.9}] [expr {$xt + 0.9}] [expr {$y1 + 2.0}]
    rect metal5 [expr {$xt - 0.5}] [expr {$ytab - 0.5}] [expr {$xt + 0.5}] [expr {$ytab + 0.5}]
    via via5 $xt $ytab 0.31 0.31
    via via4 $xt $ytab 0.15 0.25
    foreach x [list $xb $xt] y [list [expr {$y1 - 0.7}] $ytab] net [list [dict get $d bottom] [dict get $d top]] {
        set yt [track_y $down $net]
        rect metal4 [expr {$x - $half}] [expr {$yt - $half - 0.05}] [expr {$x + $half}] [expr {$y + 0.3}]
        lappend risers [list $x $yt [expr {$y + 0.3}] $net]
        via via3 $x $yt
        lappend reach($down,$net) $x
    }
}

# substrate and well ties: a strip of contacts, each end taken to a track
proc tie {kind x1 x2 y name net {ends {left right}}} {
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    foreach end $ends {
        set x [expr {$end eq "left" ? $x1 + 0.5 : $x2 - 0.5}]
        rect metal1 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        via via1 $x $y
        stub $x $y $name $net
    }
}

proc pin {net layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $net FreeSans 0.5 0 0 0 c $layer
    port make
}

# cell
load ra -force
snap internal
drc off
set stubs {}
set risers {}

# bias and refresh-level resistors
res bR1 core sr vss
res bR2 casc vbnc nd
res bR3 icm vdd rt
res bR4 pcg vdd rc
res cRvr refresh vr vss

# row 1: bias NMOS, load and common-mode devices of the OTA, CMFB loads with XMDR between its mirror partners
mos bM1  nmos bdiode   g1   g1   vss
mos bM2  nmos bcore    g1   d2   sr
mos bM13 nmos bcasc    vbnc vbp  d2  d down s up
mos bM6  nmos bclear   g1   st   vss
mos bM7  nmos bpull    st   vbp  vss
mos bM9  nmos breplica nd   nd   vss
mos bM11 nmos bload    vbn  vbn  vss
mos bM14 nmos bsink    vbn  vicm vss
mos bM16 nmos bsink    vbn  vpc  vss
mos M11  nmos ncm      cmn  sp   vss
mos M9   nmos nload    vbn  sp   vss
mos M8   nmos nload    vbn  sn   vss
mos M10  nmos ncm      cmn  sn   vss
mos cMD  nmos cmload   cmn  cmn  vss
mos cMDR nmos cmload   dr   dr   vss
mos cMDR2 nmos cmload  dr   cmn  vss

# row 2: bias PMOS with the replica bM12 in a well of its own, OTA cascodes and output NMOS,
# CMFB NMOS switches, tail and share, the share's cascode cMSC in a well tied to msd, and the control
# pair interdigitated in a well tied to ct
set ctwell {}
foreach {unit part} {C 1 R 1 R 2 C 2} {
    if {$unit eq "C"} {
        lappend ctwell [mos cMC$part pmos cmpair cmc cmn ct d down s up]
    } else {
        lappend ctwell [mos cMR$part pmos cmpair vr dr ct d down s up]
    }
}
mos bM12 pmos bicm     vicm vicm rt   d down s up gdown 1
mos bM3  pmos bunit    vbp  g1   vdd  d down s up
mos bM4  pmos bunit    vbp  vbp  vdd  d down s up
mos bM8  pmos bunit    vbp  vbnc vdd  d down s up
mos bM10 pmos bunit    vbp  vbn  vdd  d down s up
mos bM15 pmos bpcg     vpc  vpc  rc   d down s up gdown 1
mos bM5  pmos bpullup  vss  st   vdd  d down s up polycov 90
mos cMBP pmos repp     vbp  vr   vdd  d down s up
mos cMT  pmos cmtail   vbp  ct   vdd  d up s up
mos cMS  pmos cmshare  vbp  msd  vdd  d up s up
mos cMSC pmos cmcasc   vicm cmn  msd  d down s up gdown 1
set biasp {bM3 bM4 bM8 bM10 bM15 bM5 cMBP}
mos M12  nmos nout     xp   otap vss
mos M7   nmos ncasc    vbnc xp   sp
mos M16  nmos stageq   phi1 xp   xn   d up s up gdown 1
mos M6   nmos ncasc    vbnc xn   sn
mos M13  nmos nout     xn   otan vss
mos MEN  nmos eqn      phi1 resp resn d up s up gdown 1
foreach {inst gate drain source} {
    cM1 phi2 rp1 vcm  cM3 phi2 rp2 vr  cM5 phi2 rn1 vcm  cM7 phi2 rn2 vr
    cM9 phi1e rp1 resp  cM11 phi1 rp2 cmc  cM13 phi1e rn1 resn  cM15 phi1 rn2 cmc
} { mos $inst nmos switchn $gate $drain $source d up s up gdown 1 }

# row 3: OTA PMOS, CMFB PMOS switches, output equaliser
mos M14  pmos pout     vbp  otap vdd  d down s up
mos M4   pmos pcasc    vpc  xp   dp   d down s up
mos M1   pmos tail     vbp  tail vdd  d up s up
mos M5   pmos pcasc    vpc  xn   dn   d down s up
mos M15  pmos pout     vbp  otan vdd  d down s up
mos MEP  pmos eqp      phi1b resp resn d down s down
foreach {inst gate drain source} {
    cM2 phi2b rp1 vcm  cM4 phi2b rp2 vr  cM6 phi2b rn1 vcm  cM8 phi2b rn2 vr
    cM10 phi1eb rp1 resp  cM12 phi1b rp2 cmc  cM14 phi1eb rn1 resn  cM16 phi1b rn2 cmc
} { mos $inst pmos switchp $gate $drain $source d down s down }

# row 4: input pair in its own well as common centroid ABBAABBA between dummies, Miller resistors, summing-node resets
set pair {}
mos PD1 pmos pdummy tail tail tail d down s down gdown 1
lappend pair PD1
foreach {unit part} {A 1 B 1 B 2 A 2 A 3 B 3 B 4 A 4} {
    if {$unit eq "A"} {
        lappend pair [mos M2$part pmos pair sumn dp tail d down s down]
    } else {
        lappend pair [mos M3$part pmos pair sump dn tail d down s down]
    }
}
mos PD2 pmos pdummy tail tail tail d down s down gdown 1
lappend pair PD2
res R1 miller xp mp
res R2 miller xn mn
mos MRP  nmos rsum     phi1e sump vicm d up s up
mos MRDa nmos rdiff    phi1e sump sumn d up s up
mos MRDb nmos rdiff    phi1e sumn sump d up s up
mos MRN  nmos rsum     phi1e sumn vicm d up s up

# row 5: capacitors
cap bC1 cicm     vicm vss
cap cCvr creplica vr  vss
cap Crp crefresh rp1  rp2
cap Csp csense   resp cmc
cap C1  cmiller  mp   otap
cap Cfp cf       resp sump
cap Cfn cf       resn sumn
cap C2  cmiller  mn   otan
cap Csn csense   resn cmc
cap Crn crefresh rn1  rn2
cap Ccm cdiv     cmc  vss

# nets each channel must carry, from below (stubs going up) and from above
proc need {name net side} {
    global want
    if {![info exists want($name)]} { set want($name) {} }
    if {![dict exists $want($name) $net]} {
        dict set want($name) $net $side
    } elseif {[dict get $want($name) $net] ne $side} {
        dict set want($name) $net both
    }
}

proc plan {inst up down} {
    global dev
    set d $dev($inst)
    switch [dict get $d kind] {
        res {
            need $up [dict get $d a] below
            need $up [dict get $d b] below
        }
        cap {
            need $down [dict get $d top] above
            need $down [dict get $d bottom] above
        }
        default {
            foreach role {d s} net [list [dict get $d drain] [dict get $d source]] {
                if {[dict get $d $role] eq "up"} { need $up $net below } else { need $down $net above }
            }
            if {[dict get $d gdown]} { need $down [dict get $d gate] above } else { need $up [dict get $d gate] below }
        }
    }
}

# track order: nets reached from below first, shared nets next, nets reached from above last
proc order {name} {
    global want
    set lists {below {} both {} above {} spine {}}
    dict for {net side} $want($name) { dict lappend lists $side $net }
    global prefer exact
    if {[info exists exact($name)]} {
        if {[lsort $exact($name)] ne [lsort [dict keys $want($name)]]} { error "track list of $name misses nets" }
        return $exact($name)
    }
    if {[info exists prefer($name)]} {
        set both {}
        foreach net $prefer($name) {
            if {[lsearch -exact [dict get $lists both] $net] >= 0} { lappend both $net }
        }
        foreach net [dict get $lists both] {
            if {[lsearch -exact $both $net] < 0} { set both [linsert $both 0 $net] }
        }
        dict set lists both $both
    }
    return [concat [dict get $lists below] [dict get $lists spine] [dict get $lists both] [dict get $lists above]]
}

# rows from the bottom: name, left, centre, right, channel above, channel below
set row2p [concat bM12 4.0 $biasp]
set rows [list \
    [list res {bR1 bR2 bR3 bR4} {cRvr} {} ch0 {}] \
    [list row1 {bM1 bM2 bM13 bM6 bM7 bM9 bM11 bM14 bM16} {M11 M9 M8 M10} {cMD cMDR cMDR2} ch1 ch0] \
    [list row2 [concat $row2p 4.0 {cM11 cM9 cM3 cM1}] {M12 M7 M16 M6 M13} [concat {MEN cM5 cM7 cM13 cM15 4.0 cMT cMS 4.0 cMSC 4.0} $ctwell] ch2 ch1] \
    [list row3 {cM12 cM10 cM4 cM2} {M14 M4 M1 M5 M15} {MEP cM6 cM8 cM14 cM16} ch3 ch2] \
    [list row4 {R1 MRDa MRP} $pair {MRN MRDb R2} ch4 ch3] \
    [list caps {Crp C1 Csp} {Cfp Cfn} {Csn C2 Crn} {} ch4]]

foreach r $rows {
    lassign $r name left centre right up down
    foreach inst [devices $left $centre $right] { plan $inst $up $down }
}
# The capacitors with a ground bottom plate (bC1, cCvr, Ccm) lie over the bias and CMFB devices, which they shield.
need ch1 vicm above
need ch1 vss above
need ch1 vr above
need ch1 cmc above

# ties
need ch0 vss above
need ch1 vss above
need ch2 vdd below
need ch3 vdd above
need ch2 ct below
need ch2 rt below
need ch3 tail above
need ch4 vss below

# nets that cross rows, each on a metal4 spine at a chosen x
# The output spines drop beside the Miller capacitors, away from the summing nodes. A fraction of a fF
# from otap to sump bypasses the loop probe of ra_loop and costs about 1 dB of measured loop gain.
set spines {
    vicm -57   {ch1 ch4}
    vbnc -45   {ch0 ch1 ch2}
    vss  -33.5 {ch0 ch1 ch2 ch4}
    vbp  -28   {ch0 ch1 ch2 ch3}
    otap -69   {ch2 ch4}
    vdd  -20   {ch0 ch2 ch3}
    nd   -18.5 {ch0 ch1}
    rt   -60   {ch0 ch2}
    rc   -62   {ch0 ch2}
    xp   -54.5 {ch2 ch4}
    vpc  -43.5 {ch1 ch3}
    xn   54.5  {ch2 ch4}
    otan 69    {ch2 ch4}
    resp -35   {ch2 ch4}
    rp1  -37.5 {ch2 ch4}
    rp2  -39   {ch2 ch4}
    resn 35    {ch2 ch4}
    rn1  37.5  {ch2 ch4}
    rn2  39    {ch2 ch4}
    cmc  42.5  {ch1 ch2 ch4}
    vr   -48   {ch0 ch1 ch2}
}
# The share clock phi1e climbs left of the OTA, clear of the input pair and the summing nodes.
append spines {
    phi1e -51  {ch1 ch4}
}
foreach {net x names} $spines {
    foreach name $names { need $name $net spine }
}

# every net that several channels carry needs its spine
foreach name [array names want] {
    dict for {net side} $want($name) { lappend carriers($net) $name }
}
foreach net [array names carriers] {
    if {[llength $carriers($net)] < 2} continue
    set found [lsearch -exact $spines $net]
    if {$found < 0 || [lsort [lindex $spines [expr {$found + 2}]]] ne [lsort $carriers($net)]} {
        error "net $net is in [lsort $carriers($net)] with no spine to match"
    }
}

# where stubs from both sides meet, a net reached from below at the same x must lie lower
set prefer(ch3) {tail dn dp}
# In ch2, vcm keeps resp off cmc and vr. 20 fF from resp to vr cost the common-mode loop 3 degrees of margin.
set prefer(ch2) {vdd ct rt rc vbp vr cmc vcm resp resn rp1 rp2 rn1 rn2 xp xn otap otan}
# the resistors reach ch0 from below, so the nets of row 1's sources go on top
set exact(ch0) {vbnc nd vdd rt rc vr sr vss vbp}
# the clocks of the nmos switches come from below, on top of ch1, behind a ground track from the bias nets
set exact(ch1) {d2 g1 vbnc st vbp nd vbn vpc sp cmn sn dr vr vicm cmc vss phi1e phi1 phi2}
# the summing nodes lie between ground and vicm tracks, five tracks from the reset clock
set exact(ch4) {phi1e xp xn mp mn vss sump sumn vicm rp1 rp2 resp otap cmc otan resn rn1 rn2}
foreach name {ch0 ch1 ch2 ch3 ch4} {
    set chanlist($name) [order $name]
}

# placement from the bottom up
set y 0
set axis 0
foreach r $rows {
    lassign $r name left centre right up down
    if {$down ne "" && ![info exists chan($down)]} {
        set y [expr {[channel $down $y $chanlist($down)] + 1.4}]
    }
    set base($name) $y
    set top($name) [row $y $axis $left $centre $right]
    set y [expr {$top($name) + 0.9}]
}

set ytop [track_y ch1 [lindex $chanlist(ch1) end]]
place bC1 [lindex [bbox bM12] 0] [expr {$ytop + 3.2}]
place cCvr [expr {[lindex [bbox bC1] 2] + 2.0}] [expr {$ytop + 3.2}]
# Ccm stands on ch1 because from ch2 it would reach the capacitor row. Its right edge follows row 2,
# so its ground plate stays clear of the xn spine, which the xp side could not match.
set xright [expr {max([lindex [bbox cM16] 2], [lindex [bbox [lindex $ctwell end]] 2])}]
place Ccm [expr {$xright - [wide Ccm]}] [expr {$ytop + 3.2}]

# wiring of every device
wire_cap bC1 ch1
wire_cap cCvr ch1
wire_cap Ccm ch1
foreach r $rows {
    lassign $r name left centre right up down
    foreach inst [devices $left $centre $right] {
        switch [dict get $dev($inst) kind] {
            res { wire_res $inst $up }
            cap { wire_cap $inst $down }
            default { wire_mos $inst $up $down }
        }
    }
}

proc span {insts} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach inst $insts {
        lassign [bbox $inst] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# wells and ties
lassign [lindex $rows 1] name left centre right
lassign [span [devices $left $centre $right]] x1 y1 x2 y2
tie p [expr {$x1 - 2.0}] [expr {$x2 + 2.0}] [expr {$base(row1) - 0.7}] ch0 vss right

# row 2 holds n-wells for ct, msd, rt and vdd
foreach {group net} [list bM12 rt $biasp vdd {cMT cMS} vdd cMSC msd $ctwell ct] {
    lassign [span $group] x1 y1 x2 y2
    rect nwell [expr {$x1 - 1.4}] [expr {$y1 - 0.4}] [expr {$x2 + 1.4}] [expr {$top(row2) + 1.2}]
    tie n [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] [expr {$top(row2) + 0.6}] ch2 $net left
}
lassign [lindex $rows 2] name left centre right
set row2n {}
foreach inst [devices $left $centre $right] {
    if {[dict get $dev($inst) kind] eq "nmos"} { lappend row2n $inst }
}
lassign [span $row2n] x1 y1 x2 y2
tie p [expr {$x1 - 2.0}] [expr {$x2 + 2.0}] [expr {$base(row2) - 0.7}] ch1 vss

lassign [lindex $rows 3] name left centre right
lassign [span [devices $left $centre $right]] x1 y1 x2 y2
rect nwell [expr {$x1 - 2.5}] [expr {$base(row3) - 1.3}] [expr {$x2 + 2.5}] [expr {$y2 + 0.4}]
tie n [expr {$x1 - 2.0}] [expr {$x2 + 2.0}] [expr {$base(row3) - 0.7}] ch3 vdd

lassign [span $pair] x1 y1 x2 y2
rect nwell [expr {$x1 - 2.5}] [expr {$base(row4) - 1.3}] [expr {$x2 + 2.5}] [expr {$y2 + 0.4}]
tie n [expr {$x1 - 2.0}] [expr {$x2 + 2.0}] [expr {$base(row4) - 0.7}] ch3 tail
lassign [span {MRDa MRP}] x1 y1 x2 y2
tie p [expr {$x1 - 0.5}] [expr {$x2 + 1.1}] [expr {$top(row4) + 0.4}] ch4 vss right
lassign [span {MRN MRDb}] x1 y1 x2 y2
tie p [expr {$x1 - 0.5}] [expr {$x2 + 1.6}] [expr {$top(row4) + 0.4}] ch4 vss right

if {[clashes stubs]} { error "stubs of different nets touch" }
foreach {net x names} $spines { spine $net $x $names }
if {[clashes risers]} { error "metal4 of different nets touch" }
tracks

# ports on their metal3 tracks
foreach {net name} {
    vdd ch2  vss ch0  vcm ch2  sump ch4  sumn ch4  otap ch4  otan ch4  resp ch4  resn ch4
    phi1 ch1  phi1b ch3  phi1e ch4  phi1eb ch3  phi2 ch1  phi2b ch3
} {
    set xs [lsort -real $reach($name,$net)]
    pin $net metal3 [expr {[lindex $xs 0] - 0.2}] [track_y $name $net]
}

# output
select top cell
drc on
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "magic drc: [llength $boxes] x $why" }
file mkdir build/layout
gds write build/layout/ra.gds
quit -noprompt
