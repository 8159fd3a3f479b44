# lna_core layout

snap internal
load lna_core -force

# Paint and label in um
proc u {x} { expr {round($x * 200)} }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Place a kit generator centred on (cx, cy)
proc device {gen name cx cy params} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$params
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    move to [expr {[u $cx] - ($x2 - $x1) / 2}] [expr {[u $cy] - ($y2 - $y1) / 2}]
    select clear
}

# Paint single vias
proc v1 {x1 y1 x2 y2} { rect via1 $x1 $y1 $x2 $y2 }
proc v2 {x1 y1 x2 y2} { rect via2 $x1 $y1 $x2 $y2 }

# Stack vias centred on (x, y) from metal a to metal b
proc stack {x y a b} {
    set cuts {1 via1 2 via2 3 via3}
    for {set m $a} {$m <= $b} {incr m} {
        rect m$m [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set m $a} {$m < $b} {incr m} {
        rect [dict get $cuts $m] [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}

# Via a contact column to m2
proc column_via {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
    v1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Draw a substrate ring in tap and li only, so that m1 can cross it
proc ring {x1 y1 x2 y2} {
    set w 0.5
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect li $a $b $c $d
        rect psc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

# Tie a ring to m1
proc ring_tie {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
}

# Take a 0.5 um ring section up to m2
proc ring_via {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect via1 [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]
}

# Take the well ring of a pfet generator (li 0.17 wide) up to m2
proc well_tie {x y1 y2} {
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1 [expr {$x - 0.2}] [expr {$y1 - 0.06}] [expr {$x + 0.2}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect m2 [expr {$x - 0.2}] [expr {$y1 - 0.1}] [expr {$x + 0.2}] [expr {$y2 + 0.1}]
}

# Place M1 in four rows
set px 8.0
set rows {16.0 22.2 28.4 34.6}
foreach cy $rows i {0 1 2 3} {
    device sky130_fd_pr__nfet_01v8 xm1_$i $px $cy {w 5 l 0.15 nf 24 guard 0}
    for {set k 0} {$k <= 24} {incr k} {
        set x [expr {$px + ($k - 12) * 0.48}]
        if {($k % 2 == 0) == ($i % 2 == 0)} {
            column_via $x [expr {$cy - 2.35}] [expr {$cy - 0.25}]
        } else {
            column_via $x [expr {$cy + 0.25}] [expr {$cy + 2.35}]
        }
    }
}

# Strap each half row on its own m2 plate, off the gate straps to spare GATE
set plates {
    SOURCE 13.55 15.85  MID 16.15 18.45  MID 19.75 22.05  SOURCE 22.35 24.65  SOURCE 25.95 28.25  MID 28.55 30.85  MID 32.15 34.45  SOURCE 34.75 37.05
    MID 39.4 40.5
}
foreach {net y1 y2} $plates {
    rect m2 [expr {$px - 5.95}] $y1 [expr {$px + 5.95}] $y2
}

# Join the plates of each net with m3 stripes, MID up to M2's first source plate
set stripes {-5.0 SOURCE -3.75 MID -1.25 SOURCE 0 MID 2.5 SOURCE 3.75 MID}
set reach {SOURCE {-4.0 37.05} MID {16.15 40.5}}
foreach {dx net} $stripes {
    set x [expr {$px + $dx}]
    lassign [dict get $reach $net] y1 y2
    rect m3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    foreach {plate p1 p2} $plates {
        if {$plate eq $net && $p2 <= $y2} {
            v2 [expr {$x - 0.33}] [expr {$p1 + 0.1}] [expr {$x + 0.33}] [expr {$p2 - 0.1}]
        }
    }
}

# Place M2 in three rows of seven 4-finger units, A for M2a, B for M2b and C
# for M2c. Every row reads B C C A B B C: the places of B and of C average to
# A's and have the same spread, so the 12:36:36 split holds against linear and
# quadratic gradients, and each unit column keeps one gate and one drain net.
set m2_rows {41.9 48.7 55.5}
set units BCCABBC
set gate_net {A VCAS B GB C GC}
set drain_net {A DRAIN B DRAIN C VDD}
proc unit_x {j} { expr {$::px + ($j - 3) * 1.92} }

# M2's contact columns reach m1 at one end only, the sources at one end of a
# row and the drains at the other. m1 along the whole finger couples MID to
# DRAIN past the cascode (about 55 fF), which takes Rollett K below 1 at 10 GHz.
proc end_contact {x y1 y2} {
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.07}] [expr {$x + 0.085}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}
foreach cy $m2_rows side {-1 1 -1} r {0 1 2} {
    device sky130_fd_pr__nfet_01v8 xm2_$r $px $cy {w 5 l 0.15 nf 28 guard 0 viasrc 0 viadrn 0}
    for {set k 0} {$k <= 28} {incr k} {
        set y [expr {$cy + ($k % 2 ? -$side : $side) * 1.95}]
        end_contact [expr {$px + ($k - 14) * 0.48}] [expr {$y - 0.5}] [expr {$y + 0.5}]
    }
}

# Plate the source ends with MID and each unit's drain end on its own
foreach cy $m2_rows side {-1 1 -1} {
    set ys [expr {$cy + $side * 1.95}]
    set yd [expr {$cy - $side * 1.95}]
    rect m2 0.3 [expr {$ys - 0.55}] [expr {$px + 6.95}] [expr {$ys + 0.55}]
    v2 0.38 [expr {$ys - 0.45}] 0.72 [expr {$ys + 0.45}]
    for {set j 0} {$j < 7} {incr j} {
        set x [unit_x $j]
        rect m2 [expr {$x - 0.73}] [expr {$yd - 0.55}] [expr {$x + 0.73}] [expr {$yd + 0.55}]
        v2 [expr {$x - 0.33}] [expr {$yd - 0.45}] [expr {$x + 0.33}] [expr {$yd + 0.45}]
    }
}

# Join the source plates up the west edge, clear of DRAIN
rect m3 0.3 39.4 0.8 54.1

# Raise each unit's drain stripe, DRAIN to the pin bar and VDD to an m4 bar below it
for {set j 0} {$j < 7} {incr j} {
    set x [unit_x $j]
    if {[dict get $drain_net [string index $units $j]] eq "DRAIN"} {
        rect m3 [expr {$x - 0.4}] 43.3 [expr {$x + 0.4}] 62.2
    } else {
        rect m3 [expr {$x - 0.4}] 43.3 [expr {$x + 0.4}] 60.35
        stack $x 60.1 3 4
    }
}
rect m4 3.91 59.85 14.01 60.35

# Take the east unit's VDD plate in the middle row over to the mirror row's VDD
rect m2 14.49 46.2 20.7 47.3
rect m2 20.2 46.2 20.7 47.65

# Label the RF pins
pin SOURCE m3 [expr {$px - 5.4}] -4.0 [expr {$px + 5.4}] -2.5
pin DRAIN m3 1.8 60.7 12.3 62.2

# Strap M1's gates on both sides
proc gate_straps {x1 x2 centres} {
    set first [lindex $centres 0]
    set last [lindex $centres end]
    rect m1 $x1 [expr {$first - 3.0}] $x2 [expr {$first - 2.66}]
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        rect m1 $x1 [expr {$a + 2.66}] $x2 [expr {$b - 2.66}]
    }
    rect m1 $x1 [expr {$last + 2.66}] $x2 [expr {$last + 3.0}]
}
gate_straps [expr {$px - 6.6}] [expr {$px + 6.6}] $rows
rect m1 [expr {$px - 6.6}] 13.0 [expr {$px - 6.1}] 37.6
rect m1 [expr {$px + 6.1}] 13.0 [expr {$px + 6.6}] 37.6
pin GATE m1 0 21.0 [expr {$px - 6.1}] 23.0

# Strap each unit's gates between the rows and via them to their net's m2
# line, GB, GC and VCAS upward, which runs east to the net's m3 riser
proc gate_lines {y} { list [expr {$y - 0.52}] $y [expr {$y + 0.52}] }
set risers {GB 16.95 GC 16.15 VCAS 17.75}
lassign $m2_rows y0 y1 y2
set gaps [list \
    37.74 [expr {$y0 - 2.66}] [gate_lines 38.51] \
    [expr {$y0 + 2.66}] [expr {$y1 - 2.66}] [gate_lines [expr {($y0 + $y1) / 2}]] \
    [expr {$y1 + 2.66}] [expr {$y2 - 2.66}] [gate_lines [expr {($y1 + $y2) / 2}]] \
    [expr {$y2 + 2.66}] [expr {$y2 + 4.16}] [gate_lines [expr {$y2 + 3.39}]]]
foreach {s1 s2 lines} $gaps {
    for {set j 0} {$j < 7} {incr j} {
        set x [unit_x $j]
        set y [lindex $lines [lsearch {B C A} [string index $units $j]]]
        rect m1 [expr {$x - 0.865}] $s1 [expr {$x + 0.865}] $s2
        v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    foreach letter {B C A} y $lines {
        set x1 [expr {[unit_x [string first $letter $units]] - 0.865}]
        set x2 [expr {[dict get $risers [dict get $gate_net $letter]] + 0.25}]
        rect m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
        v2 [expr {$x2 - 0.42}] [expr {$y - 0.17}] [expr {$x2 - 0.08}] [expr {$y + 0.17}]
    }
}
rect m3 15.9 37.7 16.4 69.45
rect m3 16.7 37.7 17.2 68.45
rect m3 17.5 38.74 18.0 59.7

# Ring the pair
ring 0.3 11.9 15.7 60.4
ring_tie 2.0 59.98 14.0 60.32
pin VSS m1 2.0 59.9 14.0 60.4

# Place Ma (A) and Mb (B) in one common-centroid row, dummies (D) at the ends
set bx 32.7
set by 34.6
set pattern DBBABBBBABBBBABBBBABBD
device sky130_fd_pr__nfet_01v8 xmab $bx $by {w 5 l 0.15 nf 22 guard 0 doverlap 0}
set bands {VSS -2.35 -1.5 NR -1.05 -0.2 NB 0.25 1.1 NA 1.55 2.35}
set nets {A {NA VSS} B {NB NR} D {VSS VSS}}
proc band {net} {
    global bands by
    foreach {name y1 y2} $bands {
        if {$name eq $net} { return [list [expr {$by + $y1}] [expr {$by + $y2}]] }
    }
}
for {set j 0} {$j < 22} {incr j} {
    set x [expr {$bx + ($j - 10.5) * 1.05}]
    lassign [dict get $nets [string index $pattern $j]] drain source
    set left [expr {$j % 2 ? $drain : $source}]
    set right [expr {$j % 2 ? $source : $drain}]
    column_via [expr {$x - 0.22}] {*}[band $left]
    column_via [expr {$x + 0.22}] {*}[band $right]
}
foreach {net y1 y2} $bands {
    rect m2 [expr {$bx - 11.45}] [expr {$by + $y1 - 0.1}] [expr {$bx + 11.45}] [expr {$by + $y2 + 0.1}]
}

# Tie the row's gates to VG and the end dummies' gates to their drains
set x0 [expr {$bx - 11.025}]
set x21 [expr {$bx + 11.025}]
rect m1 [expr {$x0 + 2.1 - 0.145}] [expr {$by - 3.1}] [expr {$x21 + 0.6}] [expr {$by - 2.66}]
rect m1 20.2 [expr {$by + 2.66}] [expr {$x21 - 2.1 + 0.145}] [expr {$by + 3.1}]
rect m1 [expr {$x0 - 0.335}] [expr {$by - 2.89}] [expr {$x0 + 0.335}] [expr {$by - 2.4}]
rect m1 [expr {$x21 - 0.335}] [expr {$by + 2.4}] [expr {$x21 + 0.335}] [expr {$by + 2.89}]
rect m3 [expr {$bx - 0.25}] [expr {$by - 3.1}] [expr {$bx + 0.25}] [expr {$by + 3.1}]
stack $bx [expr {$by - 2.93}] 1 3
stack $bx [expr {$by + 2.93}] 1 3

# Place the cascode replicas Ma2 (VG over NA) and Mb2 (PG over NB), gates on VCAS
foreach {name x drain source} {xma2 29.7 VG NA xmb2 35.7 PG NB} {
    set cy 41.2
    device sky130_fd_pr__nfet_01v8 $name $x $cy {w 5 l 0.15 nf 2 guard 0}
    foreach dx {-0.48 0.48} { column_via [expr {$x + $dx}] [expr {$cy - 2.35}] [expr {$cy - 0.25}] }
    column_via $x [expr {$cy + 0.25}] [expr {$cy + 2.35}]
    rect m1 [expr {$x - 1.1}] [expr {$cy - 2.89}] [expr {$x - 0.85}] [expr {$cy + 2.89}]
    rect m1 [expr {$x - 1.1}] [expr {$cy - 2.89}] [expr {$x - 0.095}] [expr {$cy - 2.66}]
    rect m1 [expr {$x - 1.1}] [expr {$cy + 2.66}] [expr {$x + 0.385}] 44.8
    stack [expr {$x - 0.6}] 44.55 1 2
}
rect m2 27.6 38.75 30.45 41.05
rect m2 20.2 41.35 30.3 43.65
rect m2 33.6 38.75 36.45 41.05
rect m2 35.1 41.35 37.6 43.65

# Take NA and NB up from the row and NR down to Rset
stack 27.9 36.55 2 3
rect m3 27.65 36.3 28.15 40.1
stack 27.9 39.85 2 3
stack 33.9 35.27 2 3
rect m3 33.65 35.0 34.15 40.1
stack 33.9 39.85 2 3
device sky130_fd_pr__res_high_po_5p73 xrset 27.7 25.5 {l 5.5 guard 0}
stack 27.9 29.25 1 3
rect m3 27.65 29.0 28.15 34.2
stack 27.9 33.95 2 3
rect m1 26.0 18.9 29.4 21.0
ring_tie 26.0 18.92 29.4 19.18

# Place Mc, the VCAS diode
set x 39.7
set cy 41.2
device sky130_fd_pr__nfet_01v8 xmc $x $cy {w 1.5 l 0.5 nf 1 guard 0}
rect m1 [expr {$x - 0.51}] [expr {$cy + 0.6}] [expr {$x - 0.28}] [expr {$cy + 1.14}]
rect m1 [expr {$x - 0.51}] [expr {$cy + 0.91}] [expr {$x + 0.23}] [expr {$cy + 1.14}]
column_via [expr {$x - 0.395}] [expr {$cy - 0.7}] [expr {$cy - 0.2}]
column_via [expr {$x + 0.395}] [expr {$cy + 0.2}] [expr {$cy + 0.68}]
rect m2 [expr {$x - 0.6}] [expr {$cy - 0.8}] 41.95 [expr {$cy - 0.1}]
rect m2 [expr {$x + 0.2}] [expr {$cy + 0.1}] 46.0 [expr {$cy + 0.78}]
ring_via 45.5 [expr {$cy + 0.1}] 46.0 [expr {$cy + 0.78}]
stack 41.7 [expr {$cy - 0.45}] 2 3

# Place Mcr, the VCASR diode, as two copies of Mc below it
set cy 39.2
foreach x {42.1 43.8} name {xmcr_0 xmcr_1} {
    device sky130_fd_pr__nfet_01v8 $name $x $cy {w 1.5 l 0.5 nf 1 guard 0}
    rect m1 [expr {$x - 0.51}] [expr {$cy + 0.6}] [expr {$x - 0.28}] [expr {$cy + 1.14}]
    rect m1 [expr {$x - 0.51}] [expr {$cy + 0.91}] [expr {$x + 0.23}] [expr {$cy + 1.14}]
    column_via [expr {$x - 0.395}] [expr {$cy - 0.7}] [expr {$cy - 0.2}]
    column_via [expr {$x + 0.395}] [expr {$cy + 0.2}] [expr {$cy + 0.68}]
}
rect m2 41.5 [expr {$cy - 0.8}] 43.6 [expr {$cy - 0.1}]
rect m2 42.3 [expr {$cy + 0.1}] 46.0 [expr {$cy + 0.78}]
ring_via 45.5 [expr {$cy + 0.1}] 46.0 [expr {$cy + 0.78}]
stack 43.25 [expr {$cy - 0.45}] 2 3
rect m3 43.0 [expr {$cy - 0.45}] 43.5 61.25

# Place Rfeed beside M1 with its GATE end at the gate strap
device sky130_fd_pr__res_high_po_0p35 xrfeed 17.3 25.8 {l 9.07 guard 0}
rect m1 [expr {$px + 6.1}] 19.7 17.425 20.5
stack 17.3 31.3 1 3
rect m3 17.05 31.05 20.85 31.55

# Run VG, PG, VCAS and VDD through the bias
rect m3 20.35 3.1 20.85 54.9
rect m3 37.05 2.1 37.55 52.4
rect m3 41.45 40.5 41.95 57.4
rect m3 44.55 -1.85 45.05 66.95
stack 20.6 [expr {$by + 2.93}] 1 3
stack 20.6 42.5 2 3
stack 37.3 42.5 2 3
rect m2 19.4 [expr {$by - 2.45}] 21.25 [expr {$by - 1.4}]
ring_via 19.4 [expr {$by - 2.45}] 19.9 [expr {$by - 1.4}]

# Carry VCAS across to the M2 gates and over to Ccas
rect m2 17.5 44.3 41.95 44.8
stack 17.75 44.55 2 3
stack 41.7 44.55 2 3
rect m2 41.45 42.8 47.75 43.3
stack 41.7 43.05 2 3
stack 47.5 43.05 2 4

# Ring the bias and tie Ccas's bottom plate to it
ring 19.4 18.8 46.0 45.7
ring_via 45.5 19.3 46.0 20.3
rect m2 45.5 19.55 48.15 20.05
stack 47.9 19.8 2 3
rect m3 47.65 19.55 49.2 20.05

# Place Ccas as 2 x 2 MIM units and join their bottom plates
set cx 72.0
set cy 23.0
device sky130_fd_pr__cap_mim_m3_1 xccas $cx $cy {w 20.5 l 20.5 nx 2 ny 2}
rect m3 [expr {$cx - 22.96}] [expr {$cy - 21.5}] [expr {$cx + 22.96}] [expr {$cy + 21.5}]
# Join the top plates above the array, clear of the bottom plate's m4 straps
rect m4 [expr {$cx - 12.77}] [expr {$cy + 22.4}] [expr {$cx + 11.31}] [expr {$cy + 23.0}]
rect m4 [expr {$cx - 12.77}] [expr {$cy + 21.9}] [expr {$cx - 12.25}] [expr {$cy + 22.4}]
rect m4 [expr {$cx + 10.79}] [expr {$cy + 21.9}] [expr {$cx + 11.31}] [expr {$cy + 22.4}]
rect m4 47.25 42.8 [expr {$cx - 22.4}] 43.3

# Place M5, M3 and M4 in one row of drain-sharing pairs, dummies at both ends
set cxp 48.5
set cyp 52.5
set pairs 55343434344343434355
device sky130_fd_pr__pfet_01v8_lvt xmp $cxp $cyp {w 10 l 1 nf 42 guard 1}
set pbands {VDD -4.85 -2.7 PG -2.3 -0.25 VG 0.25 2.3 VCAS 2.7 4.85}
proc pband {net} {
    global pbands cyp
    foreach {name y1 y2} $pbands {
        if {$name eq $net} { return [list [expr {$cyp + $y1}] [expr {$cyp + $y2}]] }
    }
}
for {set k 0} {$k <= 42} {incr k} {
    set net VDD
    if {$k % 2 == 0 && $k > 0 && $k < 42} {
        set net [dict get {5 VCAS 3 PG 4 VG} [string index $pairs [expr {$k / 2 - 1}]]]
    }
    column_via [expr {$cxp + ($k - 21) * 1.29}] {*}[pband $net]
}
foreach {net x1 x2} {VDD 20.2 80.5 PG 21.2 76.0 VG 20.2 76.0 VCAS 21.2 76.0} {
    lassign [pband $net] y1 y2
    rect m2 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y2 + 0.1}]
}

# Strap the gates to PG and tie the dummies' gates to VDD
set f1 [expr {$cxp - 19.5 * 1.29}]
set f40 [expr {$cxp + 19.5 * 1.29}]
rect m1 [expr {$f1 - 0.48}] [expr {$cyp - 5.6}] [expr {$f40 + 0.48}] [expr {$cyp - 5.205}]
rect m1 [expr {$f1 - 0.48}] [expr {$cyp + 5.205}] [expr {$f40 + 0.48}] [expr {$cyp + 5.6}]
foreach {c0 a b} [list [expr {$cxp - 27.09}] -0.115 0.6 [expr {$cxp + 27.09}] -0.6 0.115] {
    rect m1 [expr {$c0 + $a}] [expr {$cyp + 4.8}] [expr {$c0 + $b}] [expr {$cyp + 5.435}]
    rect m1 [expr {$c0 + $a}] [expr {$cyp - 5.435}] [expr {$c0 + $b}] [expr {$cyp - 4.8}]
}
stack 37.3 [expr {$cyp - 5.4}] 1 3
stack 37.3 [expr {$cyp - 1.3}] 2 3
stack 60.0 [expr {$cyp + 5.4}] 1 3
rect m3 59.75 [expr {$cyp - 1.3}] 60.25 [expr {$cyp + 5.4}]
stack 60.0 [expr {$cyp - 1.3}] 2 3

# Meet the verticals from the bias
stack 20.6 [expr {$cyp + 1.25}] 2 3
stack 44.8 [expr {$cyp - 3.8}] 2 3
stack 41.7 [expr {$cyp + 3.8}] 2 3

# Place Ms and its dummy in their own well beside the row
# Every Ms connection is taken at mid height or from the gate pad, so that the
# width can change without moving the wiring.
set ms_width 10
set half [expr {$ms_width / 2.0}]
set xs [expr {$cxp + 30.35}]
device sky130_fd_pr__pfet_01v8_lvt xms $xs $cyp [list w $ms_width l 1 nf 2 guard 1]
rect nwell [expr {$cxp + 27.8}] [expr {$cyp - 6.095}] [expr {$xs - 2.0}] [expr {$cyp + 6.095}]
foreach dx {-1.29 0 1.29} { column_via [expr {$xs + $dx}] [expr {$cyp - 0.2}] [expr {$cyp + 0.2}] }
foreach dx {0 1.29} {
    rect m2 [expr {$xs + $dx - 0.2}] [expr {$cyp - 4.95}] [expr {$xs + $dx + 0.2}] [expr {$cyp + 0.3}]
}
rect m2 [expr {$xs - 1.49}] [expr {$cyp - 0.3}] [expr {$xs - 1.09}] [expr {$cyp + 4.95}]
rect m2 [expr {$xs - 1.49}] [expr {$cyp + 2.6}] 82.2 [expr {$cyp + 4.95}]
foreach sign {1 -1} {
    set y2 [expr {$cyp + $sign * ($half + 0.435)}]
    rect m1 [expr {$xs + 0.75}] [expr {min($cyp, $y2)}] [expr {$xs + 1.405}] [expr {max($cyp, $y2)}]
}
rect m1 [expr {$xs - 1.05}] [expr {$cyp + $half + 0.205}] [expr {$xs - 0.25}] [expr {$cyp + 5.6}]
stack [expr {$xs - 0.65}] [expr {$cyp + 5.4}] 1 2
rect m2 59.75 [expr {$cyp + 5.15}] [expr {$xs - 0.4}] [expr {$cyp + 5.65}]
well_tie [expr {$cxp + 27.66}] {*}[pband VDD]
well_tie [expr {$xs - 1.86}] [expr {$cyp - 0.5}] [expr {$cyp + 0.5}]
rect m2 [expr {$xs - 2.06}] [expr {$cyp - 4.95}] [expr {$xs - 1.66}] [expr {$cyp + 0.6}]
pin VDD m2 79.0 [expr {$cyp - 4.95}] 80.5 [expr {$cyp - 2.6}]

# Place M6, M4's copy for VCASR, over the row in the row's well
set x6 48.5
set cy6 64.16
device sky130_fd_pr__pfet_01v8_lvt xm6 $x6 $cy6 {w 10 l 1 nf 16 guard 0}
rect nwell 37.6 58.4 59.2 69.7
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$x6 + ($k - 8) * 1.29}]
    if {$k % 2} {
        column_via $x [expr {$cy6 - 4.85}] [expr {$cy6 - 0.25}]
    } else {
        column_via $x [expr {$cy6 + 0.25}] [expr {$cy6 + 4.85}]
    }
}
rect m2 37.9 [expr {$cy6 - 4.95}] 59.1 [expr {$cy6 - 0.15}]
rect m2 37.9 [expr {$cy6 + 0.15}] 59.1 [expr {$cy6 + 4.95}]
stack 43.25 61.0 2 3
stack 44.8 66.7 2 3

# Strap M6's gates at both ends and tie them to the row's PG strap
foreach y [list [expr {$cy6 - 5.6}] [expr {$cy6 + 5.205}]] {
    rect m1 [expr {$x6 - 10.155}] $y [expr {$x6 + 10.155}] [expr {$y + 0.395}]
}
foreach x {40.0 56.5} { rect m1 $x 57.9 [expr {$x + 0.5}] 58.7 }

# Place the cascode gate switches, the PMOS Mlp, Mbp and Mcp over the row
# and the NMOS Mln, Mbn and Mcn above them in their own ring, each drain and
# gate over its PMOS partner's
device sky130_fd_pr__pfet_01v8 xmlp 22.0 59.4025 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
device sky130_fd_pr__pfet_01v8_lvt xmbp 24.0 62.16 {w 6 l 0.35 nf 2 guard 0}
device sky130_fd_pr__pfet_01v8_lvt xmcp 26.42 62.16 {w 6 l 0.35 nf 2 guard 0}
device sky130_fd_pr__nfet_01v8 xmln 22.0 67.84 {w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1}
device sky130_fd_pr__nfet_01v8 xmbn 23.78 67.84 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
device sky130_fd_pr__nfet_01v8 xmcn 26.2 67.84 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
rect nwell 20.575 58.4 27.6 65.7
ring 20.8 66.4 27.6 69.35

# Tie Mlp's source to the well and the NMOS sources to the ring
rect m1 21.665 58.185 21.895 59.0
rect mcon 21.695 58.245 21.865 58.415
foreach x {21.78 23.56 25.98} {
    rect m1 [expr {$x - 0.115}] 68.15 [expr {$x + 0.115}] 69.2
    rect mcon [expr {$x - 0.085}] 68.95 [expr {$x + 0.085}] 69.12
}

# Join the drains on m2, LGB at 22.22, GB at 24.0 and GC at 26.42
column_via 22.22 58.9 59.7
column_via 22.22 67.85 68.15
rect m2 22.02 58.85 22.42 68.25
foreach x {24.0 26.42} {
    column_via $x 64.3 64.9
    column_via $x 67.65 68.35
}
rect m2 23.85 64.2 24.15 68.45
rect m2 26.27 64.2 26.57 69.45

# Join the gates on m1, LOWGAIN to Mlp, Mln, Mbp and Mbn, LGB to Mcp and Mcn
rect m1 21.855 60.01 22.145 67.595
foreach x {24.0 26.42} {
    rect m1 [expr {$x - 0.475}] 58.725 [expr {$x + 0.475}] 58.955
    rect m1 [expr {$x - 0.475}] 65.365 [expr {$x + 0.475}] 65.595
    rect m1 [expr {$x - 0.365}] 65.365 [expr {$x - 0.075}] 67.345
}
rect m1 20.35 65.9 23.925 66.3
rect m1 25.15 66.05 26.345 66.55
stack 22.22 66.3 2 3
stack 25.4 66.3 1 3
rect m3 21.97 66.05 25.65 66.55

# Feed VCASR to the sources of Mbp and Mcp
foreach x {23.36 24.64 25.78 27.06} { column_via $x 59.5 61.5 }
rect m2 23.1 59.4 38.0 61.6

# Bring LOWGAIN in from the west edge and GB out to M2's riser
v1 20.45 65.97 20.71 66.23
rect m2 0 65.9 20.8 66.3
pin LOWGAIN m2 0 65.9 0.8 66.3
stack 24.0 64.6 2 3
rect m3 16.7 64.35 24.25 64.85

# Place Cgb and Cgc as one 4 x 2 array, its columns taken GB, GC, GB, GC,
# so that each gate net has a column right over M2's risers
set cx 46.52
set cy 92.3
device sky130_fd_pr__cap_mim_m3_1 xcg $cx $cy {w 20.5 l 20.5 nx 4 ny 2}
rect m3 [expr {$cx - 46.52}] [expr {$cy - 21.5}] [expr {$cx + 46.52}] [expr {$cy + 21.5}]

# Tie the bottom plates to the switch ring and the pair's ring
ring_via 27.1 68.85 27.6 69.35
stack 27.35 69.1 2 3
rect m3 27.1 68.85 27.6 70.9
ring_via 14.5 59.9 15.0 60.4
stack 14.75 60.15 2 3
rect m3 14.5 59.9 15.0 70.9

# Join GB's columns over the top and GC's under the bottom, clear of the
# bottom plate's m4 straps
stack 16.95 68.2 3 4
rect m4 10.19 67.95 17.2 68.45
rect m4 10.19 67.95 10.71 70.2
rect m4 10.19 114.7 57.83 115.3
foreach x {10.19 57.31} { rect m4 $x 114.4 [expr {$x + 0.52}] 114.7 }
stack 16.15 69.2 3 4
stack 26.42 69.2 2 4
rect m4 15.9 68.9 81.39 69.5
foreach x {33.75 80.87} { rect m4 $x 69.5 [expr {$x + 0.52}] 70.2 }

# Ring the start-up and enable strip along the south edge
ring 15.2 -4.0 47.0 18.3
foreach x {22.0 43.0} { rect li $x 18.0 [expr {$x + 1.0}] 19.1 }

# Lay the m2 buses between the strip's rows
set buses {
    VSS 0.75  NS 1.32  KICK 1.82  PG 2.32  ENB 2.82  VG 3.32
    SNS 7.5  KICKG 7.96  EN 8.42  ENBG 8.88
    VDD 13.8  KICKP 14.26  ENBP 14.72  PGP 15.18
}
foreach {net x1 x2} {
    NS 25.2 29.4  KICK 23.05 24.45  PG 26.5 37.55  ENB 32.05 33.65  VG 20.35 35.4
    SNS 22.8 82.2  KICKG 24.0 26.2  EN 28.8 42.3  ENBG 33.15 35.2
    VDD 22.6 45.05  KICKP 23.05 24.45  ENBP 32.05 33.65  PGP 37.05 40.4
} {
    set y [dict get $buses $net]
    rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}
rect m2 15.2 0.5 35.0 1.0
ring_via 15.2 0.5 15.7 1.0

# Drop m1 from y0 to a bus and via it
proc drop {x y0 net} {
    set y [dict get $::buses $net]
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y)}] [expr {$x + 0.115}] [expr {max($y0, $y)}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via a bus up to m3
proc v2at {x net} {
    set y [dict get $::buses $net]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Place the strip's devices, NMOS gates up and PMOS gates down
set yn 5.6
set yp 11.4
foreach {name x w l source drain gate} {
    xmin_s 23.0 0.42 0.15 VSS KICK SNS
    xmst 26.0 0.42 1 NS PG KICKG
    xmen 29.0 0.42 0.15 VSS NS EN
    xmin_e 32.0 1 0.15 VSS ENB EN
    xmvg 35.0 2 0.15 VSS VG ENBG
} {
    device sky130_fd_pr__nfet_01v8 $name $x $yn [list w $w l $l nf 1 guard 0 botc 0]
    set dx [expr {$l == 1 ? 0.645 : 0.22}]
    set bottom [expr {$yn - $w / 2.0 - 0.155}]
    drop [expr {$x - $dx}] [expr {$bottom + 0.1}] $source
    drop [expr {$x + $dx}] [expr {$bottom + 0.1}] $drain
    drop $x [expr {$yn + $w / 2.0 + 0.2}] $gate
}
foreach {name x w source drain gate} {
    xmip_s 23.0 1 VDD KICKP SNS
    xmip_e 32.0 2 VDD ENBP EN
    xmpg 40.0 2 VDD PGP EN
} {
    device sky130_fd_pr__pfet_01v8 $name $x $yp [list w $w l 0.15 nf 1 guard 1 topc 0 botc 1]
    set top [expr {$yp + $w / 2.0 + 0.18}]
    drop [expr {$x - 0.22}] [expr {$top - 0.1}] $source
    drop [expr {$x + 0.22}] [expr {$top - 0.1}] $drain
    drop $x [expr {$yp - $w / 2.0 - 0.2}] $gate
    # Tie the well where the source drop crosses the guard ring
    set ring [expr {$yp + $w / 2.0 + 0.57}]
    rect mcon [expr {$x - 0.305}] $ring [expr {$x - 0.135}] [expr {$ring + 0.17}]
}

# Link the buses vertically
foreach {x nets} {24.2 {KICK KICKG KICKP} 33.4 {ENB ENBG ENBP} 20.6 {VG} 37.3 {PG PGP} 44.8 {VDD}} {
    foreach net $nets { v2at $x $net }
}
rect m3 23.95 1.6 24.45 14.48
rect m3 33.15 2.6 33.65 14.94

# Place the weak pull-down, four 0.42/8 devices in series in two rows, gates on VDD
set xs2 30.29
device sky130_fd_pr__nfet_01v8 xmpda $xs2 -0.6 {w 0.42 l 8 nf 2 guard 0}
device sky130_fd_pr__nfet_01v8 xmpdb $xs2 -2.6 {w 0.42 l 8 nf 2 guard 0}
rect m1 [expr {$xs2 - 8.125}] -2.23 [expr {$xs2 + 8.125}] -0.97
set c0 [expr {$xs2 - 8.29}]
set c2 [expr {$xs2 + 8.29}]
column_via $c0 -0.73 -0.47
column_via $c0 -2.73 -2.47
rect m2 [expr {$c0 - 0.2}] -2.83 [expr {$c0 + 0.2}] -0.37
column_via $c2 -0.73 -0.47
rect m2 [expr {$c2 - 0.2}] -0.83 39.45 -0.37
stack 39.2 -0.6 2 3
rect m3 38.95 -0.6 39.45 7.7
v2at 39.2 SNS
v1 37.77 -1.73 38.03 -1.47
rect m2 37.7 -1.85 45.05 -1.35
stack 44.8 -1.6 2 3
rect m1 [expr {$c2 - 0.115}] -2.81 [expr {$c2 + 0.6}] -2.39
rect m1 [expr {$c2 + 0.37}] -3.9 [expr {$c2 + 0.6}] -2.39
ring_tie [expr {$c2 + 0.4}] -3.88 [expr {$c2 + 0.57}] -3.62

# Bring SNS from Ms down over Ccas
rect m2 81.7 7.34 82.2 57.45

# Bring EN in from the south edge
rect m3 41.8 -4.0 42.3 8.65
v2at 42.05 EN
pin EN m3 41.8 -4.0 42.3 -3.2

# Label the probed nets
pin VG m3 20.35 10.0 20.85 11.0
pin KICK m3 23.95 4.0 24.45 5.0
pin PG m3 37.05 46.0 37.55 47.0
pin VCAS m3 41.45 46.0 41.95 47.0
pin VCASR m3 43.0 50.0 43.5 51.0
pin MID m3 0.3 45.0 0.8 46.0
pin GB m3 16.7 50.0 17.2 51.0
pin GC m3 15.9 50.0 16.4 51.0

# Write the GDS, then check it
# The full DRC style switches the CIF output style, and a GDS written after it
# loses the resistor implant (RPM), so the GDS is written first.
select top cell
gds write build/layout/lna_core.gds
puts "lna_core: wrote build/layout/lna_core.gds"
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "lna_core: [drc list count total] Magic DRC errors"
if {[info exists ::env(LAYOUT_WHY)]} {
    foreach {why boxes} [drc listall why] { puts "$why: [llength $boxes] at [lrange $boxes 0 2]" }
}
quit -noprompt
