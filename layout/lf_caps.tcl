# lf_caps: layout of the loop-filter capacitors of nova-hush (nova-hush architecture, section Layout).
# Schematic: cells/lf_caps.spice (Cr1 = 4 Cu, Cr2 = Cr3 = 2 Cu a side, Cu = cap_cmim 29.39 um x 29.39 um).
#
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lf_caps.tcl
# It writes build/layout/lf_caps.gds (cells lf_caps and lf_caps_cu). The unit is drawn by the kit's
# generator (sg13g2::cap_cmim_draw); placement, straps and labels are by hand here.
#
# Floorplan, 6 x 6 units (x = -1..4 left to right, y = -1..4 bottom to top); dummies on the outer ring.
#
#   y=4   D    D    D    D    D    D
#   y=3   D   2P   1P   1P   3P    D      P half: Cr1P, Cr2P and Cr3P share one centroid, its centre
#         ---- P channel: S C1P S C2P S C3P S C1P S (TopMetal2; S: shield on the dummy net) ----
#   y=2   D   3P   1P   1P   2P    D
#         ---- middle gap: J2, J3 (Metal4) ----
#   y=1   D   3N   1N   1N   2N    D      N half: the P half mirrored about the middle gap
#         ---- N channel: S C1N S C2N S C3N S C1N S ----
#   y=0   D   2N   1N   1N   3N    D
#   y=-1  D    D    D    D    D    D
#
# Cr1 is in the centre columns, Cr2 and Cr3 either side, each pair point-symmetric about its half's
# centre, so a linear gradient moves Cr1 : Cr2 : Cr3 of a side by nothing.
# The outer plates (PLUS, TopMetal1 over the MIM, joined to it by Vmim) carry CkP / CkN; the bottom
# plates (MINUS, Metal5) carry Jk. The wiring of each outer plate grows with its units, so that its
# parasitics keep the ratio 2 : 1 : 1 too:
#   - each channel holds four tracks of one length, the full width of the block, each between two
#     grounded shields: C1 has two tracks, C2 and C3 one;
#   - each unit reaches its track by one TopMetal1 stub; C1's units pair up across the channel with a
#     jumper of the channel's full height (two of them), C2's and C3's stubs add up to that height once.
# The units are spaced (4 um between Metal5 plates, 11.24 um across the centre gap) and joined by
# metal: the kit's LVS does not extract MIM capacitors that abut (IHP-Open-PDK issue "LVS behaviour
# with parallel MIM Capacitors").
# Dummies: the same unit, its top plate shorted to its bottom plate (TopVia1), all joined in a ring
# with the channels' shields and tied to the substrate (VSS at the top level) by four p+ taps. The
# extraction finds each dummy with both plates on one net, and LVS drops such shorted dummies.
# Labels: on metal in the top cell; ports made in the schematic's order.

set out build/layout/lf_caps.gds

# ---- dimensions (um) ---------------------------------------------------------------------
set cu_w   29.39            ;# Cu: 1.3 pF at 1.5 fF/um2 (cells/lf_caps.spice)
set hp     15.295           ;# half the Metal5 bottom plate (MIM + 0.6 um each side, MIM.c)
set htm    14.495           ;# half the TopMetal1 top plate (the generator's MIM contact: MIM - 0.2 um)
set pitch  34.59            ;# 30.59 um plate + 4 um gap, in x and between rows of a half
set gcen   11.24            ;# centre gap: a grounded TopMetal1 line 1.64 um wide with 5.6 um to the top
                            ;# plates each side, as far as the dummies are from the outer columns' plates
set gmid   8.0              ;# middle gap (J2, J3 tracks)
set gch    36.0             ;# P and N channels: nine 2 um TopMetal2 lines at 2 um spacing (TM2.b), 1 um margins
set tw     2.0              ;# track, stub and spine width (TM2.a = 2.0, TM1.a = 1.64)

# column centres, x = -1..4, centre gap at x = 0
set cx(2) [expr {$gcen / 2 + $hp}]
set cx(3) [expr {$cx(2) + $pitch}]
set cx(4) [expr {$cx(3) + $pitch}]
foreach i {2 3 4} { set cx([expr {3 - $i}]) [expr {-$cx($i)}] }
# row centres, y = -1..4: rows 2 and 1 border the middle gap, rows 3 and 0 lie across the channels
set cy(2)  [expr {$gmid / 2 + $hp}]
set cy(3)  [expr {$cy(2) + 2 * $hp + $gch}]
set cy(4)  [expr {$cy(3) + $pitch}]
foreach j {2 3 4} { set cy([expr {3 - $j}]) [expr {-$cy($j)}] }
set xmax [expr {$cx(4) + $hp}]
set ymax [expr {$cy(4) + $hp}]

# The units of the core: (x, y) -> {outer net, joined net}
array set unit {
    0,3 {C2P J2}  1,3 {C1P J1}  2,3 {C1P J1}  3,3 {C3P J3}
    0,2 {C3P J3}  1,2 {C1P J1}  2,2 {C1P J1}  3,2 {C2P J2}
    0,1 {C3N J3}  1,1 {C1N J1}  2,1 {C1N J1}  3,1 {C2N J2}
    0,0 {C2N J2}  1,0 {C1N J1}  2,0 {C1N J1}  3,0 {C3N J3}
}

# ---- helpers -----------------------------------------------------------------------------
proc um {v} { return [format %.3fum $v] }
proc r {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
# a square of side a centred at (x, y)
proc sq {layer x y a} {
    set h [expr {$a / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ---- the unit: the kit's generator --------------------------------------------------------
load lf_caps_cu
set p [sg13g2::cap_cmim_defaults]
dict set p w $cu_w
dict set p l $cu_w
dict set p doports 0
set p [sg13g2::cap_cmim_check $p]
sg13g2::cap_cmim_draw $p

load lf_caps
# ---- placement: 16 units and 20 dummies ---------------------------------------------------
foreach i {-1 0 1 2 3 4} {
    foreach j {-1 0 1 2 3 4} {
        box values [um $cx($i)] [um $cy($j)] [um $cx($i)] [um $cy($j)]
        getcell lf_caps_cu child 0 0
    }
}
select clear

# ---- outer plates: tracks in the channels, stubs and jumpers on TopMetal1 --------------------
# Drawn for the P half in its own coordinates, y multiplied by s: s = 1 the P half (channel between
# rows 3 and 2), s = -1 its mirror, the N half (channel between rows 0 and 1).
# A channel holds nine TopMetal2 lines at a 4 um pitch, from the far row: S T1 S T2 S T3 S T4 S, the
# shields S tied to the dummy ring, the tracks T1..T4 = C1, C2, C3, C1. Each track so sees the same
# shields and nothing of another track, and C1 has twice the wire of C2 and of C3.
proc line_y {m} {
    global cy hp
    return [expr {$cy(3) - $hp - 2.0 - 4.0 * $m}]
}
proc half {s} {
    global cx cy hp htm tw xmax unit
    set side [expr {$s > 0 ? "P" : "N"}]
    set far  [expr {$s > 0 ? 3 : 0}]
    set near [expr {$s > 0 ? 2 : 1}]
    set ftop [expr {$cy(3) - $htm + 1.0}]   ;# stubs run 1 um into the top plates
    set ntop [expr {$cy(2) + $htm - 1.0}]
    for {set m 0} {$m <= 8} {incr m} {
        set y [line_y $m]
        r m7 -$xmax [expr {$s * ($y - $tw / 2)}] $xmax [expr {$s * ($y + $tw / 2)}]
    }
    foreach k {1 2 3 4} { set ty($k) [line_y [expr {2 * $k - 1}]] }
    array set track [list C1$side {1 4} C2$side 2 C3$side 3]
    foreach i {0 1 2 3} {
        set fnet [lindex $unit($i,$far) 0]
        set nnet [lindex $unit($i,$near) 0]
        if {$fnet eq "C1$side"} {
            # Cr1: one jumper from the far unit to the near one, the channel's full height, on both C1 tracks
            set x $cx($i)
            r m6 [expr {$x - $tw / 2}] [expr {$s * $ntop}] [expr {$x + $tw / 2}] [expr {$s * $ftop}]
            foreach k $track($fnet) { sq via6 $x [expr {$s * $ty($k)}] $tw }
            continue
        }
        # Cr2, Cr3: the far unit's stub comes down to its track 3 um left of the column's centre,
        # the near unit's goes up 3 um right of it; the two add up to the channel's height
        set k $track($fnet)
        set x [expr {$cx($i) - 3.0}]
        r m6 [expr {$x - $tw / 2}] [expr {$s * ($ty($k) - $tw / 2)}] [expr {$x + $tw / 2}] [expr {$s * $ftop}]
        sq via6 $x [expr {$s * $ty($k)}] $tw
        set k $track($nnet)
        set x [expr {$cx($i) + 3.0}]
        r m6 [expr {$x - $tw / 2}] [expr {$s * $ntop}] [expr {$x + $tw / 2}] [expr {$s * ($ty($k) + $tw / 2)}]
        sq via6 $x [expr {$s * $ty($k)}] $tw
    }
    # port labels at the left end of the C1, C2, C3 tracks
    return [list [list C1$side $ty(1)] [list C2$side $ty(2)] [list C3$side $ty(3)]]
}
set plabels [concat [half 1] [half -1]]

# ---- bottom plates: spines on Metal5, the middle gap's tracks on Metal4 ----------------------
# J1: spine in the centre gap; J2: spine in the left gap; J3: spine in the right gap. Each spine runs
# the block's full height (the ports sit at its top) and takes its units by 1 um Metal5 stubs.
set gx(L) [expr {($cx(-1) + $cx(0)) / 2}]
set gx(C) 0.0
set gx(R) [expr {($cx(3) + $cx(4)) / 2}]
foreach g {L C R} {
    r m5 [expr {$gx($g) - $tw / 2}] -$ymax [expr {$gx($g) + $tw / 2}] $ymax
}
foreach key [array names unit] {
    lassign [split $key ,] i j
    set jn [lindex $unit($key) 1]
    set y $cy($j)
    if {$jn eq "J1"} {
        set e [expr {$cx($i) < 0 ? $cx($i) + $hp : $cx($i) - $hp}]
        r m5 $e [expr {$y - 2}] 0.0 [expr {$y + 2}]
    } elseif {$jn eq "J2" && $i == 0} {
        r m5 $gx(L) [expr {$y - 2}] [expr {$cx(0) - $hp}] [expr {$y + 2}]
    } elseif {$jn eq "J3" && $i == 3} {
        r m5 [expr {$cx(3) + $hp}] [expr {$y - 2}] $gx(R) [expr {$y + 2}]
    }
}
# Middle gap: J3's units (0,2)-(0,1) and J2's (3,2)-(3,1) face each other across it: Metal5 straps.
foreach i {0 3} {
    r m5 [expr {$cx($i) - 2}] [expr {-$gmid / 2 - 1}] [expr {$cx($i) + 2}] [expr {$gmid / 2 + 1}]
}
# J2 from the left spine to the right strap at y = +2, J3 from the left strap to the right spine at
# y = -2 (point-symmetric), on Metal4 under the Metal5 they cross.
r m4 [expr {$gx(L) - $tw / 2}] 1.0 [expr {$cx(3) + 2}] 3.0
sq via4 $gx(L) 2.0 1.6
sq via4 $cx(3) 2.0 1.6
r m4 [expr {$cx(0) - 2}] -3.0 [expr {$gx(R) + $tw / 2}] -1.0
sq via4 $cx(0) -2.0 1.6
sq via4 $gx(R) -2.0 1.6

# ---- dummies: top plate to bottom plate, the ring joined, tied to the substrate ------------
# A bridge between two neighbouring dummies: Metal5 and TopMetal1 across the gap with TopVia1 between
# them ("full"), TopMetal1 alone where a J spine runs in the gap ("m6"). Across a channel ("chan")
# the bridge is 6 um wide and also takes each shield down by TopVia2. Every dummy has a full bridge,
# which shorts its plates.
proc bridge {kind dir x y gap} {
    global hp htm
    set hm [expr {$gap / 2 + ($hp - $htm) + 1.0}]   ;# half length, 1 um into each top plate
    set h5 [expr {$gap / 2 + 1.0}]                   ;# half length, 1 um into each bottom plate
    set hw [expr {$kind eq "chan" ? 3.0 : 2.0}]      ;# half width
    if {$dir eq "x"} {
        r m6 [expr {$x - $hm}] [expr {$y - $hw}] [expr {$x + $hm}] [expr {$y + $hw}]
        if {$kind ne "m6"} { r m5 [expr {$x - $h5}] [expr {$y - $hw}] [expr {$x + $h5}] [expr {$y + $hw}] }
        if {$kind eq "full"} { r via5 [expr {$x - 0.8}] [expr {$y - 1}] [expr {$x + 0.8}] [expr {$y + 1}] }
    } else {
        r m6 [expr {$x - $hw}] [expr {$y - $hm}] [expr {$x + $hw}] [expr {$y + $hm}]
        if {$kind ne "m6"} { r m5 [expr {$x - $hw}] [expr {$y - $h5}] [expr {$x + $hw}] [expr {$y + $h5}] }
        if {$kind eq "full"} { r via5 [expr {$x - 1}] [expr {$y - 0.8}] [expr {$x + 1}] [expr {$y + 0.8}] }
    }
}
set gap [expr {$pitch - 2 * $hp}]
foreach j {-1 4} {
    foreach i {-1 0 1 2 3} {
        set i1 [expr {$i + 1}]
        set kind [expr {$i in {-1 1 3} ? "m6" : "full"}]
        bridge $kind x [expr {($cx($i) + $cx($i1)) / 2}] $cy($j) [expr {$cx($i1) - $cx($i) - 2 * $hp}]
    }
}
# The centre gap's grounded line: Cr1's top plates face it on the side where Cr2's and Cr3's face
# a dummy, so each unit of each capacitor sees ground on one side (it joins the two m6 bridges).
r m6 -0.82 $cy(-1) 0.82 $cy(4)
foreach i {-1 4} {
    foreach j {-1 0 1 2 3} {
        set j1 [expr {$j + 1}]
        set g [expr {$cy($j1) - $cy($j) - 2 * $hp}]
        set kind [expr {$j in {0 2} ? "chan" : "full"}]
        bridge $kind y $cx($i) [expr {($cy($j) + $cy($j1)) / 2}] $g
        if {$kind eq "chan"} {
            # each shield line down to the bridge: TopVia2 left of the column's centre, TopVia1 right
            set s [expr {$j == 2 ? 1 : -1}]
            for {set m 0} {$m <= 8} {incr m 2} {
                set y [expr {$s * [line_y $m]}]
                r via6 [expr {$cx($i) - 2.5}] [expr {$y - 1}] [expr {$cx($i) - 0.5}] [expr {$y + 1}]
                r via5 [expr {$cx($i) + 0.6}] [expr {$y - 0.8}] [expr {$cx($i) + 2.2}] [expr {$y + 0.8}]
            }
        }
    }
}
# Substrate taps: in the two free gaps of the top and of the bottom dummy row, 8 um off the bridge,
# a p+ tap and a via stack up to a Metal5 bridge (the kit's sg13g2::subconn_draw and via*_draw).
foreach j {-1 4} {
    foreach i {0 2} {
        set x [expr {($cx($i) + $cx([expr {$i + 1}])) / 2}]
        set y [expr {$cy($j) + ($j > 0 ? 8.0 : -8.0)}]
        r m5 [expr {$x - $gap / 2 - 1}] [expr {$y - 1.5}] [expr {$x + $gap / 2 + 1}] [expr {$y + 1.5}]
        box values [um [expr {$x - 0.8}]] [um [expr {$y - 0.8}]] [um [expr {$x + 0.8}]] [um [expr {$y + 0.8}]]
        sg13g2::subconn_draw
        set u [units]
        units internal                          ;# the via generators read the box in internal units
        foreach v {1 2 3 4} { sg13g2::via${v}_draw }
        units {*}$u
    }
}

# ---- labels, in the schematic's port order ------------------------------------------------
# C1P C1N J1 C2P C2N J2 C3P C3N J3
set lx [expr {-$xmax + 1.0}]
foreach pair $plabels { lassign $pair name y; set ly($name) $y }
set jy [expr {$ymax - 1.0}]
set n 1
foreach name {C1P C1N J1 C2P C2N J2 C3P C3N J3} {
    switch $name {
        J1 { pin J1 m5 $gx(C) $jy $n }
        J2 { pin J2 m5 $gx(L) $jy $n }
        J3 { pin J3 m5 $gx(R) $jy $n }
        default {
            set s [expr {[string index $name end] eq "P" ? 1 : -1}]
            pin $name m7 $lx [expr {$s * $ly($name)}] $n
        }
    }
    incr n
}

select top cell
file mkdir [file dirname $out]
gds write $out
puts "lf_caps: [box width] x [box height] um written to $out"
quit -noprompt
