# ra: layout of the residue amplifier of nova-hush (nova-hush architecture, section Layout:
# common-centroid pair, interdigitated loads). Schematic: cells/ra.spice.
#
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ra.tcl
# It writes build/layout/ra.gds (cell ra and its device cells ra_*). Every device is drawn by the
# kit's generators (sg13g2::sg13_lv_pmos_draw, sg13_lv_nmos_draw, rhigh_draw, cap_cmim_draw);
# placement, straps and labels are by hand here. Magic leaves an rhigh's nSD (7/0) and EXTBlock
# (111/0) out of its GDS: the last step adds both over each rhigh body and its end poly with
# KLayout (grown 0.18 um, as the kit's rhigh PCell draws them, and gaps under 0.31 um closed).
#
# Floorplan (x = 0 is the axis of the two halves; the P half, INP and OUTP, is on the left):
#
#   top     XCN1 (INP / OUTP)        TAIL        XCN2 (INN / OUTN)       cap_cmim, centres 24 um apart
#           INP stack                                         INN stack    M4 to TopMetal1 at the sides
#   pair    D  A  B  B  A  D     row 1      A = XM1 (INP, OUTN), B = XM2 (INN, OUTP):
#           ---- INP, INN ----   gate channel                4 units of 150u/0.25u ng=15 a side,
#           D  B  A  A  B  D     row 2      ABBA over BAAB, one centroid; D: off dummies (VDD)
#           in an n-well ringed by its n+ tap (VDD)
#   loads   XR0 (10 x 11u)   Dl R1 R2 Dr                R1, R2 side by side, dummy rhigh each side
#   sinks   Dn  XM3 | XM4  Dn                           40u/2.7u ng=4 each, mirrored about x = 0
#           in a p+ tap ring (VSS)
#   bottom  XRS3 XRS4
#
# Matching of the halves: the row tracks, the gate channel and the trunks are drawn for both halves
# alike. Each row carries three Metal3 tracks over its diffusion (OUTN, TAIL, OUTP), the full row
# long; each gate net has one Metal3 track in the channel, of one length, reached from two units by
# a short stub and from two by a long one. OUTP and OUTN run on Metal4 trunks at x = -/+10.5 from
# their cross caps' bottom plates through the pair to the loads and the sinks; TAIL on a Metal4
# trunk at x = 0.
# XR0 (0.5u x 110u) is ten segments of 11u in series, joined by Metal2 (the schematic's one resistor;
# LVS merges the series). The cross caps are spaced, never abutting (the kit's LVS does not extract
# abutting MIM capacitors; IHP-Open-PDK issue "LVS behaviour with parallel MIM Capacitors").
# Extracted wiring (signoff extract, 2026-12-20): INP 57.8 / INN 57.9 fF, OUTP 171.9 / OUTN 172.3 fF
# (of which ~130 fF a side to TAIL, mostly the interleaved source and drain strips).
# Size 54.0 um x 78.7 um, 4252 um2 (scripts/layout_png.py).
# Labels: on metal in the top cell; ports made in the schematic's order.

set out build/layout/ra.gds

# ---- helpers -----------------------------------------------------------------------------
proc um {v} { return [format %.3fum $v] }
proc r {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
# a via of side a centred at (x, y), with both metals 0.06 um beyond it
proc via {n x y a} {
    set lo [expr {$n == 5 ? "m5" : "m$n"}]
    set hi "m[expr {$n + 1}]"
    set h [expr {$a / 2.0 + 0.06}]
    r $lo [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    r $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$a / 2.0}]
    r via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}
proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ---- devices: the kit's generators, one cell each ------------------------------------------
# MOS cells are centred by the generator except for the one-sided gate contact: the diffusion
# centre sits 0.095 um from the cell's origin, away from the contact.
proc mos {cell kind w l nf top {sdvia 100}} {
    load $cell
    set p [sg13g2::${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc $top
    dict set p botc [expr {1 - $top}]
    dict set p conn_gates 1
    dict set p viasrc $sdvia
    dict set p viadrn $sdvia
    dict set p doports 0
    sg13g2::${kind}_draw [sg13g2::${kind}_check $p]
}
proc rhigh {cell w l nx} {
    load $cell
    set p [sg13g2::rhigh_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nx $nx
    dict set p bar 0
    dict set p doports 0
    sg13g2::rhigh_draw [sg13g2::rhigh_check $p]
}
# pair unit: 150u/0.25u, 15 fingers of 10u (a quarter of XM1 or XM2); gate contact towards the channel
mos ra_pt sg13_lv_pmos 10 0.25 15 0
mos ra_pb sg13_lv_pmos 10 0.25 15 1
mos ra_pdt sg13_lv_pmos 10 0.25 1 0
mos ra_pdb sg13_lv_pmos 10 0.25 1 1
# sink: 40u/2.7u, 4 fingers of 10u; gate contact on top. Source and drain vias over 90 % of the
# finger: at full length their Metal2 came 0.15 um from the gate bar's (M2.b: 0.21 um)
mos ra_nu sg13_lv_nmos 10 2.7 4 1 90
mos ra_nd sg13_lv_nmos 10 2.7 1 1
# loads: Dl R1 R2 Dr, 2u x 16.6u; XR0: ten 0.5u x 11u segments; XRS3 XRS4: 4u x 1.6u
rhigh ra_rl 2 16.6 4
rhigh ra_r0 0.5 11 10
rhigh ra_rs 4 1.6 2
load ra_cn
set p [sg13g2::cap_cmim_defaults]
dict set p w 12.65
dict set p l 12.65
dict set p doports 0
sg13g2::cap_cmim_draw [sg13g2::cap_cmim_check $p]

load ra

# ---- pair: two rows of four units, dummies at the ends --------------------------------------
set yr   6.9                 ;# row centres at +-yr (diffusion centre)
set pp   10.5                ;# unit pitch: 9.75 um of diffusion, 0.75 um gap
set fp   0.63                ;# finger pitch
set xd   21.84               ;# dummies: the same 0.75 um gap from the end units
foreach u {0 1 2 3} { set px($u) [expr {($u - 1.5) * $pp}] }
# unit nets: A = XM1 (drain OUTN, gate INP), B = XM2 (drain OUTP, gate INN)
set row(1) {A B B A}
set row(-1) {B A A B}
array set dnet {A OUTN B OUTP}
array set gnet {A INP B INN}
# Metal3 tracks over each row, relative to its centre: OUTN above, TAIL in the middle, OUTP below
array set tk {OUTN 3.0 TAIL 0.0 OUTP -3.0}
set tw 1.2
# the gate channel's tracks
array set gy {INP 0.5 INN -0.5}

foreach s {1 -1} {
    set yc [expr {$s * $yr}]
    set cell [expr {$s > 0 ? "ra_pt" : "ra_pb"}]
    set dcell [expr {$s > 0 ? "ra_pdt" : "ra_pdb"}]
    foreach u {0 1 2 3} {
        place $cell $px($u) [expr {$yc - $s * 0.095}]
        set t [lindex $row($s) $u]
        # source and drain strips (Metal2, 0.2 um wide): drains at even j, sources at odd j
        for {set j 0} {$j <= 15} {incr j} {
            set x [expr {$px($u) + ($j - 7.5) * $fp}]
            set net [expr {$j % 2 == 0 ? $dnet($t) : "TAIL"}]
            set y [expr {$yc + $tk($net)}]
            r via2 [expr {$x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
        }
        # gate: a Metal2 stub from the gate bar to the unit's channel track
        set gb [expr {$s * 1.68}]          ;# centre of the gate bar
        set x [expr {$px($u) - $s * 2 * $fp}]   ;# on a finger's gate contact
        set yt $gy($gnet($t))
        set yend [expr {$yt - $s * 0.3}]
        r m2 [expr {$x - 0.2}] $gb [expr {$x + 0.2}] $yend
        via 2 $x $yt 0.28
    }
    foreach x [list [expr {-$xd}] $xd] {
        place $dcell $x [expr {$yc - $s * 0.095}]
        # dummy: gate, drain and source joined by a Metal2 plate, tied to the n-well ring (VDD)
        r m2 [expr {$x - 0.415}] [expr {$s * 1.535}] [expr {$x + 0.415}] [expr {$s * 13.1}]
        r m1 [expr {$x - 0.4}] [expr {$s * 12.75}] [expr {$x + 0.4}] [expr {$s * 13.25}]
        via 1 $x [expr {$s * 13.0}] 0.3
    }
    foreach net {OUTN TAIL OUTP} {
        set y [expr {$yc + $tk($net)}]
        r m3 -22.5 [expr {$y - $tw / 2}] 22.5 [expr {$y + $tw / 2}]
    }
}
# channel tracks, one length each, mirror images of each other
r m3 -26.3 [expr {$gy(INP) - 0.3}] 14.5 [expr {$gy(INP) + 0.3}]
r m3 -14.5 [expr {$gy(INN) - 0.3}] 26.3 [expr {$gy(INN) + 0.3}]
# n-well and its n+ tap ring (VDD), the kit's sg13g2::nwell_draw on the ring's centre line
box values [um -23.2] [um -13.0] [um 23.2] [um 13.0]
sg13g2::nwell_draw

# ---- trunks (Metal4) -------------------------------------------------------------------------
set xo   10.5                ;# OUTP at -xo, OUTN at +xo
set yc_cap 21.6              ;# cap centres
set yL   -23.86              ;# load resistors' centre
set yS   -39.9               ;# sinks' diffusion centre
set yRS  -48.24              ;# source resistors' centre
r m4 [expr {-$xo - 0.5}] [expr {$yS + 2.0}] [expr {-$xo + 0.5}] 15.8
r m4 [expr {$xo - 0.5}] [expr {$yS + 2.0}] [expr {$xo + 0.5}] 15.8
r m4 -0.5 [expr {-$yr - 0.5}] 0.5 28.4
foreach s {1 -1} {
    via 3 [expr {-$xo}] [expr {$s * $yr + $tk(OUTP)}] 0.6
    via 3 $xo [expr {$s * $yr + $tk(OUTN)}] 0.6
    via 3 0 [expr {$s * $yr}] 0.6
}

# ---- cross caps: XCN1 (INP top plate, OUTP bottom plate) left, XCN2 right ---------------------
set xcap 12.0
place ra_cn [expr {-$xcap}] $yc_cap
place ra_cn $xcap $yc_cap
# bottom plates (Metal5) from the output trunks
via 4 [expr {-$xo}] 15.3 0.6
via 4 $xo 15.3 0.6
# top plates (TopMetal1) from the gate tracks: Metal4 up the side, Via4, TopVia1, a TopMetal1 strap
foreach s {-1 1} net {INP INN} {
    set x [expr {$s * 26.0}]
    r m4 [expr {$x - 0.5}] [expr {$gy($net) - 0.5}] [expr {$x + 0.5}] [expr {$yc_cap + 1.0}]
    via 3 $x $gy($net) 0.4
    via 4 $x $yc_cap 0.6
    r m5 [expr {$x - 0.6}] [expr {$yc_cap - 0.6}] [expr {$x + 0.6}] [expr {$yc_cap + 0.6}]
    r via5 [expr {$x - 0.4}] [expr {$yc_cap - 0.4}] [expr {$x + 0.4}] [expr {$yc_cap + 0.4}]
    r m6 [expr {$s * 27.0}] [expr {$yc_cap - 1.0}] [expr {$s * ($xcap + 5.0)}] [expr {$yc_cap + 1.0}]
}

# ---- loads: Dl R1 R2 Dr (R1 = OUTP to M, R2 = OUTN to M) -------------------------------------
place ra_rl 0 $yL
set ytop [expr {$yL + 8.54}]
set ybot [expr {$yL - 8.54}]
foreach s {-1 1} {
    set x [expr {$s * 1.24}]
    via 3 [expr {$s * $xo}] $ytop 0.6
    r m3 [expr {$s * $xo}] [expr {$ytop - 0.3}] $x [expr {$ytop + 0.3}]
    via 2 $x $ytop 0.28
    # dummy: both ends to the guard ring (VSS)
    set x [expr {$s * 3.72}]
    r m1 [expr {$x - 0.8}] [expr {$yL + 8.45}] [expr {$x + 0.8}] [expr {$yL + 9.3}]
    r m1 [expr {$x - 0.8}] [expr {$yL - 9.3}] [expr {$x + 0.8}] [expr {$yL - 8.45}]
}
# M: the loads' lower ends joined on Metal2
r m2 -2.1 [expr {$ybot - 0.185}] 2.1 [expr {$ybot + 0.185}]
via 2 0 $ybot 0.28

# ---- XR0: ten segments in series, M at the inner lower end, VSS at the outer lower end ---------
set xr0 -11.8
place ra_r0 $xr0 $yL
foreach k {0 1 2 3 4 5 6 7 8 9} { set sx($k) [expr {$xr0 + ($k - 4.5) * 0.98}] }
set y0t [expr {$yL + 5.74}]
set y0b [expr {$yL - 5.74}]
foreach {a b} {9 8 7 6 5 4 3 2 1 0} {
    r m2 $sx($a) [expr {$y0t - 0.185}] $sx($b) [expr {$y0t + 0.185}]
}
foreach {a b} {8 7 6 5 4 3 2 1} {
    r m2 $sx($a) [expr {$y0b - 0.185}] $sx($b) [expr {$y0b + 0.185}]
}
via 2 $sx(9) $y0b 0.28
r m3 $sx(9) [expr {$y0b - 0.3}] 0.3 [expr {$y0b + 0.3}]
r m1 [expr {$sx(0) - 0.23}] [expr {$y0b - 0.8}] [expr {$sx(0) + 0.23}] [expr {$y0b - 0.1}]
r m2 [expr {$sx(0) - 0.2}] [expr {$y0b - 0.2}] [expr {$sx(0) + 0.2}] [expr {$y0b + 0.2}]   ;# M2.d: min area
# XR0's guard ring to the loads' ring
r m1 [expr {$xr0 + 5.2}] [expr {$yL - 0.2}] -5.26 [expr {$yL + 0.2}]

# ---- sinks: XM3 (OUTP, SP) left, XM4 (OUTN, SN) right, dummies outside, in a p+ tap ring ------
set xs  7.5
set xnd 17.88
foreach s {-1 1} d {OUTP OUTN} {
    set xc [expr {$s * $xs}]
    place ra_nu $xc [expr {$yS + 0.095}]
    for {set j 0} {$j <= 4} {incr j} {
        set x [expr {$xc + ($j - 2) * 3.08}]
        set y [expr {$j % 2 == 0 ? $yS + 2.5 : $yS - 2.5}]
        r via2 [expr {$x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]
    }
    r m3 [expr {$xc - 6.4}] [expr {$yS + 1.9}] [expr {$xc + 6.4}] [expr {$yS + 3.1}]
    r m3 [expr {$xc - 6.4}] [expr {$yS - 3.1}] [expr {$xc + 6.4}] [expr {$yS - 1.9}]
    via 3 [expr {$s * $xo}] [expr {$yS + 2.5}] 0.6
    # source to its resistor: Metal3 down to the upper end of XRS3 / XRS4
    set x [expr {$s * 2.24}]
    r m3 [expr {$x - 0.3}] [expr {$yS - 2.5}] [expr {$x + 0.3}] [expr {$yRS + 1.04}]
    via 2 $x [expr {$yRS + 1.04}] 0.28
    # dummy: gate, drain and source joined by a Metal2 plate, tied to the ring (VSS)
    set x [expr {$s * $xnd}]
    place ra_nd $x [expr {$yS + 0.095}]
    r m2 [expr {$x - 1.64}] [expr {$yS - 4.97}] [expr {$x + 1.64}] -33.9
    r m1 [expr {$x - 0.5}] -34.25 [expr {$x + 0.5}] -33.75
    via 1 $x -34.0 0.3
}
# M: the two gate bars joined across the middle, and a Metal3 line from the loads and XR0
r m2 -1.44 [expr {$yS + 5.12}] 1.44 [expr {$yS + 5.32}]
r m2 -0.5 [expr {$yS + 5.0}] 0.5 [expr {$yS + 5.45}]
via 2 0 [expr {$yS + 5.225}] 0.28
r m3 -0.3 [expr {$yS + 5.0}] 0.3 [expr {$y0b + 0.3}]
# p+ tap ring (VSS), the kit's sg13g2::subconn_guard_draw on the ring's centre line
box values [um -20.3] [um -45.6] [um 20.3] [um -34.0]
sg13g2::subconn_guard_draw
# the loads' ring to the sinks' ring
foreach x {-4.5 4.5} { r m1 [expr {$x - 0.25}] -34.0 [expr {$x + 0.25}] [expr {$yL - 9.3}] }

# ---- XRS3, XRS4: upper ends SP, SN; lower ends to their ring (VSS) ---------------------------
place ra_rs 0 $yRS
foreach x {-2.24 2.24} {
    r m1 [expr {$x - 1.8}] [expr {$yRS - 1.79}] [expr {$x + 1.8}] [expr {$yRS - 1.1}]
}
foreach x {-4.5 4.5} { r m1 [expr {$x - 0.25}] [expr {$yRS + 1.79}] [expr {$x + 0.25}] -45.6 }

# ---- labels, in the schematic's port order ------------------------------------------------
# INP INN OUTP OUTN TAIL VDD VSS
pin INP  m4 -26.0 10.0 1
pin INN  m4 26.0 10.0 2
pin OUTP m4 [expr {-$xo}] 14.0 3
pin OUTN m4 $xo 14.0 4
pin TAIL m4 0 28.0 5
pin VDD  m2 [expr {-$xd}] 12.0 6
pin VSS  m2 [expr {-$xnd}] -36.0 7

select top cell
file mkdir [file dirname $out]
gds write $out
set bw [box width]
set bh [box height]

# ---- rhigh implants: nSD (7/0) and EXTBlock (111/0) over each body and its end poly ----------
set fix [file join [file dirname $out] ra_rhigh_marks.py]
set f [open $fix w]
puts $f {import pya
ly = pya.Layout()
ly.read(gds)
top = ly.cell("ra")
body = pya.Region(top.begin_shapes_rec(ly.layer(128, 0)))
poly = pya.Region(top.begin_shapes_rec(ly.layer(5, 0)))
grow, close = int(round(0.18 / ly.dbu)), int(round(0.155 / ly.dbu))
# grown 0.18 um, then gaps under 0.31 um closed (EXTB.b), as Magic's own EXTBLOCK rule does
mark = (body + poly.interacting(body.sized(1))).merged().sized(grow).sized(close).sized(-close)
for layer in ((7, 0), (111, 0)):
    top.shapes(ly.layer(*layer)).insert(mark)
ly.write(gds)
print(f"rhigh marks: {mark.count()} areas")}
close $f
if {[catch {exec klayout -zz -r $fix -rd gds=$out} msg]} {
    puts "rhigh marks failed: $msg"
    file delete $out
    quit -noprompt
}
puts $msg
puts "ra: $bw x $bh um written to $out"
quit -noprompt
