# Magic stays in internal units: the kit's generators read box sizes in them and silently leave out
# contacts otherwise. Every coordinate below is in microns.
units internal
snap internal
drc off
load gempix_disc_core

# ---- DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.26}} {rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]}
proc vw {layer x y1 y2 {w 0.23}} {rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}
proc pad {layer x y w h} {rect $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]}

# vias with their landing pads; a stack is drawn from the lower metal up
proc mc {x y} {pad li $x $y 0.17 0.17; pad mcon $x $y 0.17 0.17; pad m1 $x $y 0.29 0.23}
proc v1 {x y} {pad m1 $x $y 0.26 0.36; pad m2 $x $y 0.36 0.26; pad via1 $x $y 0.26 0.26}
proc v2 {x y} {pad m2 $x $y 0.38 0.38; pad m3 $x $y 0.5 0.5; pad via2 $x $y 0.28 0.28}
proc v3 {x y} {pad m3 $x $y 0.5 0.5; pad m4 $x $y 0.5 0.5; pad via3 $x $y 0.32 0.32}
proc up {x y from to} {
    if {$from <= 0 && $to >= 1} {mc $x $y}
    if {$from <= 1 && $to >= 2} {v1 $x $y}
    if {$from <= 2 && $to >= 3} {v2 $x $y}
    if {$from <= 3 && $to >= 4} {v3 $x $y}
}

# one kit device with its centre at x y
proc dev {name gen x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# MOS: a device records the centre of its channel, W and L; strips are its source/drain metal-1 columns.
# With gate contacts on one side only the generator centres the cell on channel and contact together,
# so the cell is moved by that offset (0.155 um for an nfet, 0.18 um for a pfet).
proc mos {name type x y w l args} {
    global D
    set D($name) [list $x $y $w $l]
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set p [dict merge {topc 1 botc 1} $args]
    set dy [expr {([dict get $p topc] - [dict get $p botc]) * $shift}]
    dev $name ${type}_01v8 $x [expr {$y + $dy}] w $w l $l nf 1 guard 0 {*}$args
}
proc sx {name side} {
    global D
    lassign $D($name) x y w l
    return [expr {$side eq "L" ? $x-$l/2.0-0.145 : $x+$l/2.0+0.145}]
}
proc strip {name side y2} {
    global D
    lassign $D($name) x y w l
    vw m1 [sx $name $side] $y $y2
}
# gate pad centre (nfet pads below, pfet pads above, unless drawn otherwise)
proc gate {name dir} {
    global D
    lassign $D($name) x y w l
    set d [expr {$dir eq "n" ? $w/2.0+0.275 : $w/2.0+0.32}]
    return [expr {$dir eq "n" ? $y-$d : $y+$d}]
}

# tap ring on the centre line x1 y1 x2 y2: li with contacts (psc or nsc) over the tap
proc ring {cont tap x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect li [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        rect $tap [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        rect $cont [expr {$a+0.3}] [expr {$b-0.085}] [expr {$c-0.3}] [expr {$d+0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect li [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        rect $tap [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        rect $cont [expr {$a-0.085}] [expr {$b+0.3}] [expr {$c+0.085}] [expr {$d-0.3}]
    }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ======================================================================================================
# ---- SWITCH ROWS
# NMOS row at yn (gate pads below, drains and sources up into the middle channel), PMOS row at yp
# (gate pads above). The storage and reference switches with their dummies are mirrored about x = 0.
set yn 3.5
set yp 8.4

mos XMU  nfet -9.675 $yn 0.5  4    topc 0 botc 1
mos XSGN nfet -6.42  $yn 1    0.15 topc 0 botc 1
mos XSB  nfet -5.015 $yn 0.84 0.3  topc 0 botc 1
mos XDB  nfet -3.535 $yn 0.42 0.3  topc 0 botc 1
mos XSGR nfet -2.13  $yn 0.84 0.15 topc 0 botc 1
mos XDGR nfet -0.8   $yn 0.42 0.15 topc 0 botc 1
mos XDS  nfet  0.8   $yn 0.42 0.15 topc 0 botc 1
mos XSS  nfet  2.13  $yn 0.84 0.15 topc 0 botc 1
mos XDA  nfet  3.535 $yn 0.42 0.3  topc 0 botc 1
mos XSA  nfet  5.015 $yn 0.84 0.3  topc 0 botc 1
mos XMD  nfet  6.47  $yn 1    0.25 topc 0 botc 1
mos XMR2 nfet  7.9   $yn 1    0.25 topc 0 botc 1
mos XMRC nfet  9.28  $yn 1    0.15 topc 0 botc 1
mos XMH1 nfet 10.61  $yn 0.42 0.15 topc 0 botc 1
mos XMXO nfet 12.115 $yn 0.42 0.5  topc 0 botc 1
mos XMYO nfet 13.795 $yn 0.42 0.5  topc 0 botc 1

mos XMPO pfet -9.5   $yp 0.42 0.5  topc 1 botc 0
mos XMP1 pfet -7.925 $yp 0.42 0.5  topc 1 botc 0
mos XSGP pfet -6.42  $yp 1    0.15 topc 1 botc 0
mos XSBP pfet -5.015 $yp 0.84 0.3  topc 1 botc 0
mos XDBP pfet -3.535 $yp 0.42 0.3  topc 1 botc 0
mos XPJ  pfet -0.8   $yp 0.84 0.15 topc 1 botc 0
mos XDSP pfet  0.8   $yp 0.42 0.15 topc 1 botc 0
mos XSSP pfet  2.13  $yp 0.84 0.15 topc 1 botc 0
mos XDAP pfet  3.535 $yp 0.42 0.3  topc 1 botc 0
mos XSAP pfet  5.015 $yp 0.84 0.3  topc 1 botc 0
mos XMP2 pfet  6.595 $yp 0.42 0.5  topc 1 botc 0
mos XMRP pfet  9.13  $yp 0.42 2.2  topc 1 botc 0

# wells and rings: VSSA taps around the NMOS row, VDDA taps around the PMOS row in one n-well
ring psc psd -12.7 0.4 15.5 4.9
ring nsc nsd -12.7 7.4 15.5 11.9
rect nwell -12.965 7.135 15.765 12.165

# channel levels: gate tracks below the NMOS row, drain tracks between the rows, gate tracks above
set L1 2.4; set L2 1.9; set L3 1.4; set L4 0.9
set M0 4.9; set M1 5.4; set M2 5.9; set M3 6.4; set M4 6.9; set M5 7.4
set T1 9.9; set T2 10.4; set T3 10.9; set T4 11.4

# supply tracks on the ring edges, tied to the taps between the device columns
hw m2 $M0 -12.7 15.5
hw m2 $M5 -12.7 15.5
foreach x {-12.3 -0.0 15.0} {up $x $M0 0 2}
foreach x {-12.3 -0.0 15.0} {up $x $M5 0 2}

# ---- NMOS drains and sources
strip XMU L $M0; v1 [sx XMU L] $M0
strip XMU R $yp
strip XSGN L $yp
strip XSGN R $yp
strip XDB L $yp; strip XDB R $yp
strip XSB L $yp; strip XSB R $yp
strip XSGR L $M3; v1 [sx XSGR L] $M3
strip XSGR R 4.53; strip XDGR L $yp
rect m1 [sx XSGR R] 4.3 [sx XDGR R] 4.53
strip XDGR R $yp; v1 [sx XDGR R] $M3
strip XDS L $yp; v1 [sx XDS L] $M3
strip XDS R $yp; strip XSS L $yp
rect m1 [sx XDS L] 4.3 [sx XSS L] 4.53
strip XSS R $yp
strip XSA L $yp; strip XSA R $yp
strip XDA L $yp; strip XDA R $yp
strip XMD L $yp
strip XMD R $M0; v1 [sx XMD R] $M0
strip XMR2 L $M0; v1 [sx XMR2 L] $M0
strip XMR2 R 4.53
strip XMRC L 4.53
rect m1 [sx XMR2 R] 4.3 [sx XMRC L] 4.53
strip XMRC R $M2; v1 [sx XMRC R] $M2
strip XMH1 L $M1; v1 [sx XMH1 L] $M1
strip XMH1 R $M4
strip XMXO L $M1; v1 [sx XMXO L] $M1
strip XMXO R $M0; v1 [sx XMXO R] $M0
strip XMYO L $M0; v1 [sx XMYO L] $M0
strip XMYO R $M2; v1 [sx XMYO R] $M2

# ---- PMOS drains and sources (the storage and input switches meet their NMOS halves straight down)
strip XMPO L $M5; v1 [sx XMPO L] $M5
strip XMPO R $M3; v1 [sx XMPO R] $M3
strip XMP1 L $M5; v1 [sx XMP1 L] $M5
v1 [sx XMP1 R] $M3
strip XMP2 R $M5; v1 [sx XMP2 R] $M5
strip XMRP L $M2; v1 [sx XMRP L] $M2
strip XMRP R $M5; v1 [sx XMRP R] $M5

# ---- middle channel tracks
hw m2 $M3 [sx XMPO R] [sx XMP1 R]                 ;# P
hw m2 $M3 [sx XSGN R] [sx XSGR L]                 ;# G
v1 [sx XSGN R] $M3
hw m2 $M3 [sx XDGR R] 3.2                         ;# REF
hw m2 $M4 [sx XSB R] [sx XDB R]                   ;# B, a level away from G
foreach x [list [sx XSB R] [sx XDB L] [sx XDB R]] {v1 $x $M4}
hw m2 $M4 [sx XDA L] [sx XSA L]                   ;# A
foreach x [list [sx XDA L] [sx XDA R] [sx XSA L]] {v1 $x $M4}
hw m2 $M1 [sx XSA R] [sx XMXO L]                  ;# X, crossing no A line
foreach x [list [sx XSA R] [sx XMD L]] {v1 $x $M1}
hw m2 $M2 [sx XMRP L] 15.0                        ;# Y

# ---- gate tracks below the NMOS row
proc ngate {name level} {
    global D
    lassign $D($name) x
    vw m1 $x [gate $name n] $level 0.29
    v1 $x $level
}
hw m2 $L1 -9.675 -4.4                             ;# B
ngate XMU $L1
hw m2 $L2 -5.015 5.015                            ;# AZS
foreach n {XSB XSS XSA} {ngate $n $L2}
hw m2 $L1 -3.535 3.535                            ;# AZSB
foreach n {XDB XDS XDA} {ngate $n $L1}
hw m2 $L3 -6.42 -0.8                              ;# AZIB
foreach n {XSGN XDGR} {ngate $n $L3}
hw m2 $L4 -7.5 -2.13                              ;# AZID
ngate XSGR $L4
hw m2 $L1 4.4 6.47                                ;# A
ngate XMD $L1
ngate XMR2 $L1                                    ;# X
ngate XMRC $L1                                    ;# BE
hw m2 $L1 10.61 11.6                              ;# HY
ngate XMH1 $L1
hw m2 $L1 12.115 13.8                             ;# BEB
foreach n {XMXO XMYO} {ngate $n $L1}

# ---- gate tracks above the PMOS row
proc pgate {name level} {
    global D
    lassign $D($name) x
    vw m1 $x [gate $name p] $level 0.29
    v1 $x $level
}
hw m2 $T1 -7.5 -6.42                              ;# AZID
pgate XSGP $T1
hw m2 $T1 -3.535 3.535                            ;# AZS
foreach n {XDBP XDSP XDAP} {pgate $n $T1}
hw m2 $T2 -5.015 5.015                            ;# AZSB
foreach n {XSBP XSSP XSAP} {pgate $n $T2}
vw m1 -0.8 [gate XPJ p] 11.9 0.29; mc -0.8 11.9   ;# VDDA on the junction device's gate
hw m2 $T3 -8.7 6.595                              ;# P
foreach n {XMP1 XMP2} {pgate $n $T3}
hw m2 $T4 -9.5 9.28                               ;# BE
pgate XMPO $T4
hw m2 $T1 9.13 12.5                               ;# VBPD
pgate XMRP $T1

# ---- metal-3 columns: between the channels and down to the ports on the lower edge
vw m3 -8.7 $M3 $T3 0.3;   v2 -8.7 $M3;  v2 -8.7 $T3          ;# P
vw m3 -7.5 0 $T1 0.3;     v2 -7.5 $L4;  v2 -7.5 $T1          ;# AZID
vw m3 -6.64 0 $M4 0.3;    up -6.64 $M4 1 3                   ;# INP
vw m3 -5.31 0 $M1 0.3;    up -5.31 $M1 1 3                   ;# VBZ
vw m3 -4.4 $L1 $M4 0.3;   v2 -4.4 $L1;  v2 -4.4 $M4          ;# B
vw m3 -2.7 0 $L3 0.3;     v2 -2.7 $L3                        ;# AZIB
vw m3 -1.4 0 $T2 0.3;     v2 -1.4 $L1;  v2 -1.4 $T2          ;# AZSB
vw m3 0 0 $T1 0.3;        v2 0 $L2;     v2 0 $T1             ;# AZS
vw m3 2.35 0 $M2 0.3;     up 2.35 $M2 1 3                    ;# NR
vw m3 4.4 $L1 $M4 0.3;    v2 4.4 $L1;   v2 4.4 $M4           ;# A
vw m3 7.9 $L1 $M1 0.3;    v2 7.9 $L1;   v2 7.9 $M1           ;# X
vw m3 9.28 0 $T4 0.3;     v2 9.28 $L1;  v2 9.28 $T4          ;# BE
vw m3 10.83 0 $M4 0.3;    up 10.83 $M4 1 3                   ;# XH
vw m3 11.6 0 $L1 0.3;     v2 11.6 $L1                        ;# HY
vw m3 12.5 0 $T1 0.3;     v2 12.5 $T1                        ;# VBPD
vw m3 13.8 0 $L1 0.3;     v2 13.8 $L1                        ;# BEB
vw m3 15.0 0 $M2 0.3;     v2 15.0 $M2                        ;# Y

# ======================================================================================================
# Nothing that switches runs under a MIM: the pair, cascodes, tail and loads sit under the capacitors, every
# switch drive stays in the rows below.

# ---- PREAMPLIFIER PAIR
# Common-centroid quad G R R G in its own n-well on TS, a dummy at each end (gate, source and drain on TS).
# G units have their gate contacts above, R units below, so G and REF each run on one metal-1 line.
set yq 17.2
mos XDQ1 pfet -3.0 $yq 5 0.15 topc 0 botc 1
mos XMGA pfet -1.8 $yq 5 0.15 topc 1 botc 0
mos XMRA pfet -0.6 $yq 5 0.15 topc 0 botc 1
mos XMRB pfet  0.6 $yq 5 0.15 topc 0 botc 1
mos XMGB pfet  1.8 $yq 5 0.15 topc 1 botc 0
mos XDQ2 pfet  3.0 $yq 5 0.15 topc 1 botc 0
ring nsc nsd -3.85 13.7 3.85 20.6
rect nwell -4.115 13.435 4.115 20.865

# sources and the dummies on TS (two buses), drains on DG and DR (mirrored, equal lengths)
foreach y [list [expr {$yq+1.25}] [expr {$yq-1.25}]] {
    hw m2 $y [sx XDQ1 L] [sx XDQ2 R]
    foreach x [list [sx XDQ1 L] [sx XDQ1 R] [sx XMGA L] [sx XMRA L] [sx XMRB R] [sx XMGB R] [sx XDQ2 L] [sx XDQ2 R]] {v1 $x $y}
}
rect m1 [expr {[sx XDQ1 L]-0.115}] [expr {$yq-2.935}] [expr {[sx XDQ1 R]+0.115}] [expr {$yq-2.4}]
rect m1 [expr {[sx XDQ2 L]-0.115}] [expr {$yq+2.4}] [expr {[sx XDQ2 R]+0.115}] [expr {$yq+2.935}]
hw m2 [expr {$yq+0.3}] -6.78 [sx XMGB L]                   ;# DG
foreach x [list [sx XMGA R] [sx XMGB L]] {v1 $x [expr {$yq+0.3}]}
hw m2 [expr {$yq-0.3}] [sx XMGA R] 6.78                    ;# DR
foreach x [list [sx XMRA R] [sx XMRB L]] {v1 $x [expr {$yq-0.3}]}

# TS to the ring and up to the tail
vw m2 0 13.7 [expr {$yq-1.25}] 0.26; up 0 13.7 0 2
vw m2 0 [expr {$yq+1.25}] 24.85 0.26; up 0 20.6 0 2

# gates: G on the upper line, REF on the lower, each brought up from the middle channel in metal 3
hw m1 [gate XMGA p] -4.3 [expr {1.8+0.145}] 0.23
hw m1 12.3 -4.3 -3.2 0.36
vw m1 -4.3 12.3 [expr {[gate XMGA p]+0.115}]
vw m3 -3.2 $M3 12.3 0.3; v2 -3.2 $M3; up -3.2 12.3 1 3
hw m1 [gate XMRA n] [expr {-0.6-0.145}] 3.7 0.23
vw m1 3.2 12.3 [gate XMRA n]
vw m3 3.2 $M3 12.3 0.3; v2 3.2 $M3; up 3.2 12.3 1 3

# ---- CASCODES
# gates on VSSA (taken from the dummy MIMs above), bodies on VDDA rings fed from the switch rows' ring
foreach {name x f} {XMCG -7.0 1 XMCR 7.0 -1} {
    mos $name pfet $x $yq 2 0.15 topc 0 botc 1
    ring nsc nsd [expr {$x-0.8}] 15.2 [expr {$x+0.8}] 19.2
    rect nwell [expr {$x-1.065}] 14.935 [expr {$x+1.065}] 19.465
    set gy [gate $name n]
    hw m1 $gy $x [expr {$x-$f*1.3}] 0.23
    up [expr {$x-$f*1.3}] $gy 1 3
    vw m1 [expr {$x-$f*0.3}] 11.9 15.2; up [expr {$x-$f*0.3}] 11.9 0 1; up [expr {$x-$f*0.3}] 15.2 0 1
    vw m1 [expr {$x+$f*0.6}] 19.2 22.55; up [expr {$x+$f*0.6}] 19.2 0 1; up [expr {$x+$f*0.6}] 22.55 0 1
}
strip XMCG R [expr {$yq+0.3}]; v1 [sx XMCG R] [expr {$yq+0.3}]
strip XMCR L [expr {$yq-0.3}]; v1 [sx XMCR L] [expr {$yq-0.3}]
# drains: OG and OR out to risers under the dummy columns, up to the joins above the MIMs
strip XMCG L 19.8; v1 [sx XMCG L] 19.8; hw m2 19.8 -14.5 [sx XMCG L]
strip XMCR R 19.8; v1 [sx XMCR R] 19.8; hw m2 19.8 [sx XMCR R] 14.5

# ---- TAIL
# six sources (W=1 L=2), two rows facing each other: drains and sources meet in the middle
set ya 24.0
set yb 26.2
foreach x {-5.2 0 5.2} i {1 2 3} {
    mos XMT$i pfet $x $ya 1 2 topc 0 botc 1
    mos XMT[expr {$i+3}] pfet $x $yb 1 2 topc 1 botc 0
    strip XMT$i L $yb; strip XMT$i R $yb
}
ring nsc nsd -8.1 22.55 8.1 27.6
rect nwell -8.365 22.285 8.365 27.865
hw m2 24.85 [sx XMT1 R] [sx XMT3 L]                         ;# TS
foreach x [list [sx XMT1 R] [sx XMT2 L] [sx XMT3 L]] {v1 $x 24.85}
hw m2 25.35 -8.1 8.1                                        ;# VDDA
foreach x [list [sx XMT1 L] [sx XMT2 R] [sx XMT3 R]] {v1 $x 25.35}
up 8.1 25.35 0 2
hw m1 [gate XMT1 n] -7.75 7.18 0.23                         ;# VBP
hw m1 [gate XMT4 p] -7.75 7.18 0.23
vw m1 -7.75 [expr {[gate XMT1 n]-0.115}] [expr {[gate XMT4 p]+0.115}]
hw m1 25.0 -20.4 -7.75 0.23

# ---- OFFSET STORAGE Cs
# 3.44 um units in four rows of six: columns A B B A between dummy columns, dummy rows above and below.
# The right half is mirrored. Each active column joins its top plates on a metal-4 line in the gap beside
# it and its bottom plates in metal 3; the dummies are shorted plate to plate and tied into one VSSA ring.
# The unit above the left B column is the threshold step into B (XCB): its top plate on that column's line,
# its bottom plate cut out of the ring and taken up to PU.
set cs [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.44 l 3.44]
set px 6.5
set py 5.04
set y0 16.25
set net {D A B B A D}
for {set c 0} {$c < 6} {incr c} {
    set xc [expr {($c-2.5)*$px}]
    set f [expr {$c < 3 ? 1 : -1}]
    for {set r 0} {$r < 4} {incr r} {
        set yc [expr {$y0+$r*$py}]
        set n [lindex $net $c]
        if {$r == 0 || $r == 3} {set n D}
        if {$r == 3 && $c == 2} {set n T}
        box 0 0 0 0
        if {$f > 0} {getcell $cs child 0 0 parent ${xc}um ${yc}um} else {getcell $cs h child 0 0 parent ${xc}um ${yc}um}
        if {$n eq "T"} {
            identify XCB
            rect m4 [expr {$xc-$f*2.255}] [expr {$yc-0.5}] [expr {$xc-$f*3.05}] [expr {$yc+0.5}]
        } elseif {$n eq "D"} {
            identify XDCS${c}_$r
            rect m4 [expr {$xc+$f*0.795}] [expr {$yc-0.5}] [expr {$xc+$f*2.15}] [expr {$yc+0.5}]
        } else {
            identify XCS${n}${c}_$r
            rect m4 [expr {$xc-$f*2.255}] [expr {$yc-0.5}] [expr {$xc-$f*3.05}] [expr {$yc+0.5}]
        }
    }
    if {[lindex $net $c] ne "D"} {
        # top plates: the line in the gap, down to the joins below the array
        set xl [expr {$xc-$f*3.25}]
        vw m4 $xl [expr {[lindex $net $c] eq "A" ? 11.75 : 12.7}] [expr {$y0+($c == 2 ? 3 : 2)*$py+0.5}] 0.4
        # bottom plates: rows 1 and 2 joined, taken up in metal 2 from the upper one
        rect m3 [expr {$xc-2.65}] [expr {$y0+$py+1.9}] [expr {$xc+2.65}] [expr {$y0+2*$py-1.9}]
        set xb [expr {$xc+$f*1.5}]
        up $xb [expr {$y0+2*$py+1.2}] 2 3
        vw m2 $xb [expr {$y0+2*$py+1.2}] [expr {[lindex $net $c] eq "A" ? 33.8 : 34.75}] 0.3
    }
}
# dummy ring in metal 3
rect m3 -18.9 [expr {$y0-1.92}] 18.9 [expr {$y0+1.92}]
rect m3 -18.9 [expr {$y0+3*$py-1.92}] -7.1 [expr {$y0+3*$py+1.92}]
rect m3 0.6 [expr {$y0+3*$py-1.92}] 18.9 [expr {$y0+3*$py+1.92}]
# XCB's bottom plate: a tab above the array, then metal 2 up to Cth_up's join
rect m3 -3.5 [expr {$y0+3*$py+1.5}] -3.0 34.05
v2 -3.25 33.8
vw m2 -3.25 33.8 54.4 0.3
foreach x {-16.25 16.25} {rect m3 [expr {$x-2.65}] [expr {$y0-1.92}] [expr {$x+2.65}] [expr {$y0+3*$py+1.92}]}
# joins: A (metal 4, lower) and B (metal 4, upper), each dropped into the switch rows in metal 3
hw m4 11.95 -13.0 13.0 0.4
hw m4 12.9 -6.5 6.5 0.4
vw m3 4.4 $M4 11.95 0.3; v3 4.4 11.95
vw m3 -4.4 $M4 12.9 0.3; v3 -4.4 12.9

# bottom plates: OR (columns 1 and 4, metal 1) and OG (columns 2 and 3, metal 3) above the array, with the
# cascode drains' risers; the OG join keeps 1.34 um from the dummies' MIM (capm.11)
hw m1 33.8 -8.25 14.5 0.3
foreach x {-8.25 8.25 14.5} {v1 $x 33.8}
vw m2 14.5 19.8 33.8 0.3
hw m3 34.75 -14.5 1.75 0.3
foreach x {-1.75 1.75 -14.5} {v2 $x 34.75}
vw m2 -14.5 19.8 34.75 0.3

# ---- LOADS
# two 55 um res_high_po snakes (14 legs of 4.10 um), ends at the bottom: the outer ends on OG and OR, the
# inner ends on the VSSA ring around both. The end contacts stay at yt, and the centres follow the legs
set rl 4.10
set yt 37.625
set yr [expr {$yt - 1.015 + $rl/2.0}]
dev XRLG res_high_po_0p35 -6.6 $yr l $rl nx 14 snake 1 guard 0
dev XRLR res_high_po_0p35  6.6 $yr l $rl nx 14 snake 1 guard 0
ring psc psd -13.2 35.6 13.2 52.6
foreach {x y} [list -11.995 34.75 11.995 33.8] {
    up $x $yt 0 2
    vw m2 $x $y $yt 0.3
}
v2 -11.995 34.75
v1 11.995 33.8
foreach x {-1.205 1.205} {rect li [expr {$x-0.175}] 35.6 [expr {$x+0.175}] $yt}

# ---- HOLD AND THRESHOLD CAPACITORS
# 2.19 um units, five by five: Ch (19, bottom plates on one VSSA sheet), the upper row Cth_dn, Cth_up, Ch,
# Cth_up, Cth_dn, and two more Cth_dn at the ends of the row below. Top plates (REF) joined on metal-4 lines in
# the gaps, down to a join below.
set ch [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2.19 l 2.19]
set qx 5.25
set qy 3.79
set yc0 37.55
for {set c 0} {$c < 5} {incr c} {
    set xc [expr {($c-2)*$qx}]
    for {set r 0} {$r < 5} {incr r} {
        set yc [expr {$yc0+$r*$qy}]
        box 0 0 0 0
        getcell $ch child 0 0 parent ${xc}um ${yc}um
        if {$r == 4 && $c % 2 == 1} {
            identify XCTU${c}
        } elseif {($c == 0 || $c == 4) && $r >= 3} {
            identify XCTD${c}_$r
        } else {
            identify XCH${c}_$r
        }
        rect m4 [expr {$xc-1.63}] [expr {$yc-0.5}] [expr {$xc-2.425}] [expr {$yc+0.5}]
    }
    vw m4 [expr {$xc-2.625}] 35.3 [expr {$yc0+4*$qy+0.5}] 0.4
}
hw m4 35.5 -13.325 20.6 0.4
rect m3 -12.525 [expr {$yc0-1.295}] 12.525 [expr {$yc0+2*$qy+1.295}]
rect m3 -7.275 [expr {$yc0+2*$qy}] 7.275 [expr {$yc0+3*$qy+1.295}]
foreach x {-10.5 0 10.5} {rect m3 [expr {$x-1.0}] [expr {$yc0+3*$qy}] [expr {$x+1.0}] [expr {$yc0+4*$qy}]}
# threshold plates out of the top edge: Cth_up's two joined in metal 2, the ends' Cth_dn in metal 2 above them
set ytop [expr {$yc0+4*$qy+1.295}]
foreach x {-5.25 5.25} {vw m3 $x $ytop 54.6 0.5; v2 $x 54.4}
hw m2 54.4 -5.25 5.25 0.38
vw m3 5.25 54.4 56.2 0.5
foreach x {-10.5 10.5} {vw m3 $x $ytop 55.4 0.5; v2 $x 55.2}
hw m2 55.2 -10.5 10.5 0.38

# ---- SUPPLY AND REFERENCE RISERS
# VSSA in metal 3 up the left side: the switch rows' ring, the dummy MIMs, the hold plate sheet, the loads' ring
hw m2 $M0 -19.6 -12.7
up -19.6 $M0 2 3
vw m3 -19.6 0 39.3 0.6
rect m3 -19.6 [expr {$y0-1.92}] -18.9 [expr {$y0+3*$py+1.92}]
hw m3 39.0 -19.6 -12.525 0.6
up -13.2 39.0 0 3
# REF in metal 2 under the dummy row to the right side, then metal 4 up to the hold capacitor's join
set yref [gate XMRA n]
v1 3.7 $yref; hw m2 $yref 3.7 20.4
up 20.4 $yref 2 4
vw m4 20.4 $yref 35.7 0.4

# ---- PORTS
foreach {name x} {INP -6.64 AZID -7.5 AZIB -2.7 VBZ -5.31 AZSB -1.4 AZS 0 NR 2.35 BE 9.28 XH 10.83 HY 11.6
                  VBPD 12.5 BEB 13.8 Y 15.0 VSSA -19.6} {
    pin $name m3 $x 0.2
}
pin VBP m1 -20.3 25.0
up -12.7 9.65 0 1
pad m1 -12.7 9.65 0.29 0.6
pin VDDA m1 -12.7 9.65
pin PD m3 -10.5 55.2
pin PU m3 5.25 56.0
pin REF m4 20.4 20.0

writeall force
gds write gempix_disc_core.gds
quit -noprompt
