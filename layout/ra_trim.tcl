# ra_trim: layout of the residue amplifier's trim branch of nova-hush (nova-hush architecture, section
# Layout: "ra_trim (binary fingers interleaved with the reference, dummies)").
# Schematic: cells/ra_trim.spice (tail = 51 + code fingers of PMOS 0.35u x 0.35u, KC 16 fingers, held gate
# VBH on C_R, bit switches, enable switch, hold gate and its timing logic).
#
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ra_trim.tcl
# It writes build/layout/ra_trim.gds. Every device is drawn by the kit's generators
# (sg13g2::sg13_lv_pmos_draw, sg13g2::sg13_lv_nmos_draw, sg13g2::cap_cmim_draw); placement, straps and
# labels are by hand here.
#
# Floorplan (x to the right, y up; um):
#
#   C_R (cap_cmim 36.5 x 36.5)   | finger array, 7 rows x (tap D 14 fingers D tap) | switches and logic
#   x -41.7 .. -4.0              | x -3.1 .. 26.4, y -4.0 .. 28.2                    | x 27.5 .. 71.6
#   y -7.15 .. 30.55             |                                                   |
#   VSS rail (Metal3) along the bottom, y -8.65; the cell is 113.33 x 39.50 um = 4477 um2.
#
# Finger array. The tail's reference (the stacks of ra_bias, another cell) is counted in the same finger,
# and a code step is one finger against the 51 of the fixed part: what must not move is each bit's ratio to
# the fixed part. So the bits' fingers are interleaved with the fixed part's: all 98 active fingers are
# identical units (nf = 1, each its own device) in one grid, every bit and KC point-symmetric about the
# grid's centre (common centroid: a linear gradient moves no bit's ratio to the fixed part), spread over
# all rows; bit 0 (one finger) sits next to the centre, its mirror place is a fixed finger. Letters:
# F fixed part (XMF0/XMF1, drain TS), 4..0 bit k (XMBk, drain Dk), K kick cancel (XKC, drain = source =
# TON). Each row has an off dummy at each end (gate, drain, source at VDD, as XMD0/XMD1) and an n-well
# tap beyond it. Row 6 is the top.
set fingers {
    {F F 2 F K F 4 F 3 F K F 4 F}
    {4 K F F 3 F 4 K F F F 4 K F}
    {3 F K F 4 F 2 F F K 4 F F 3}
    {F 4 F K 1 F 0 F F 1 K F 4 F}
    {3 F F 4 K F F 2 F 4 F K F 3}
    {F K 4 F F F K 4 F 3 F F K 4}
    {F 4 F K F 3 F 4 F K F 2 F F}
}
# Wiring of the array: the gates of a row are one Metal1 bar over their top contacts, the rows' bars
# joined by one Metal2 line (VBH) in a wider gap at the array's centre. Under each row a channel of
# eight Metal3 tracks (TS D4 D3 D2 D1 D0 TON VDD, one per drain net and the sources) takes every
# finger's drain and source by a Metal2 stub and Via2; the same eight tracks in every channel, so every
# finger sees the same wiring. The channels are joined by eight Metal2 lines at the array's right end;
# row 3's channel runs on into the switch block as its first eight tracks.
#
# Switch block: a row of PMOS (bit switches XS4..XS0, XSEN, XHP, the logic's PMOS, n-well taps) and a
# row of NMOS (XHN, the logic's NMOS, substrate taps). Each row has a channel of Metal3 tracks for its
# gates (above the PMOS, below the NMOS) and one for its sources and drains (between the rows); Metal2
# stubs, the nets shared between channels joined by Metal4 lines at the block's right end.
# VBH: the array's Metal2 line up to a Metal4 line over the array, to the hold switch's Metal4 line on
# the right and to C_R's top plate (TopMetal1) on the left. C_R's bottom plate (Metal5) and the NMOS
# sources: a Metal3 VSS rail along the bottom edge.
# Labels: on metal in the top cell; ports made in the schematic's order. T4..T0 are ports of the
# schematic that no device uses: each is a labelled piece of Metal3 alone.

set out build/layout/ra_trim.gds
set magdir build/layout/ra_trim_mag   ;# the generated device cells, read back for their contacts

# ---- dimensions (um) ---------------------------------------------------------------------
set px    1.4       ;# finger pitch in a row (the 1.03 um active of a finger + 0.37)
set gapc  0.8       ;# extra gap at the array's centre, for the VBH line
set py    4.4       ;# row pitch: the finger and its channel
set tp    0.45      ;# track pitch (Metal3 0.2 wide)
set t0    0.75      ;# first track below the row's centre
set anets {TS D4 D3 D2 D1 D0 TON VDD}      ;# the array's tracks, top to bottom
array set dnet {F TS 4 D4 3 D3 2 D2 1 D1 0 D0 K TON}
set xjoin 22.6      ;# first of the array's joining lines

# ---- helpers -----------------------------------------------------------------------------
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y a} {
    set h [expr {$a / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# vias (0.2 um squares in Magic, cut 0.19 um): the lower metal long in x, the upper long in y, or
# as told; metals first, the via last
proc v1 {x y} {
    r m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    r m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    sq via1 $x $y 0.2
}
# Via1 on a gate's Metal1 bridge: Metal1 0.26 um wide (the bridge's width), 0.05 um beyond the cut in y
proc v1g {x y} {
    r m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    r m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    sq via1 $x $y 0.2
}
proc v2 {x y} {
    r m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    r m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    sq via2 $x $y 0.2
}
proc v3 {x y} {
    r m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    r m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    sq via3 $x $y 0.2
}
# a vertical Metal2 stub from y1 to a track at y2, with its Via2
proc stub {x y1 y2} {
    r m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    v2 $x $y2
}
proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# A device cell from the kit's generator; its contacts are read back from the saved cell:
# dev(NAME,sd) the source/drain contacts' centres left to right, dev(NAME,gt) and dev(NAME,gb) the top
# and bottom gate contacts' centres.
proc gen {name type w l nf} {
    # PMOS: gate contacts on top only; NMOS: at the bottom only (the unused ones were Metal1 islands
    # under the minimum area)
    global magdir dev
    load $name
    set p [sg13g2::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p viagate 0      ;# gate contacts on Metal1 only: the straps add their own Via1
    dict set p doports 0
    # a long gate's contact over its middle third: over the full length its Metal1 came within 0.15 um
    # of the source's and drain's (M1.b)
    if {$l >= 1.0} { dict set p polycov 30 }
    dict set p topc [expr {$type eq "sg13_lv_pmos"}]
    dict set p botc [expr {$type eq "sg13_lv_nmos"}]
    set p [sg13g2::${type}_check $p]
    sg13g2::${type}_draw $p
    save $magdir/$name
    set f [open $magdir/$name.mag]
    set scale 0.01
    set layer ""
    set sd {}
    set gt {}
    set gb {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set xc [expr {($x1 + $x2) * $scale / 2}]
            set yc [expr {($y1 + $y2) * $scale / 2}]
            if {$layer in {pdiffc ndiffc}} { lappend sd [list $xc $yc] }
            if {$layer eq "polycont"} {
                if {$yc > 0} { lappend gt [list $xc $yc] } else { lappend gb [list $xc $yc] }
            }
        }
    }
    close $f
    set dev($name,sd) [lsort -real -index 0 $sd]
    set dev($name,w) $w
    set dev($name,gt) [lsort -real -index 0 $gt]
    set dev($name,gb) [lsort -real -index 0 $gb]
}
# Metal1 of a narrow device's source and drain contacts lengthened away from its gate contacts
# (s = -1 down, +1 up) to the minimum area
proc sdm1 {name x y s} {
    global dev
    if {$dev($name,w) >= 1.0} return
    foreach c $dev($name,sd) {
        lassign $c cx cy
        r m1 [expr {$x + $cx - 0.15}] [expr {$y + $cy}] [expr {$x + $cx + 0.15}] [expr {$y + $cy + $s * 0.3}]
    }
}
proc place {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
    select clear
}

# a device cell left from an earlier run would be loaded and drawn over
file delete -force $magdir
file mkdir $magdir
file mkdir [file dirname $out]
addpath $magdir

# ---- device cells --------------------------------------------------------------------------
gen ra_trim_fing sg13_lv_pmos 0.35 0.35 1    ;# the finger (tail, bits, KC, dummies)
gen ra_trim_s4   sg13_lv_pmos 4    0.13 2    ;# XS4: 8u in two fingers
gen ra_trim_s3   sg13_lv_pmos 4    0.13 1
gen ra_trim_s2   sg13_lv_pmos 2    0.13 1
gen ra_trim_s1   sg13_lv_pmos 1    0.13 1
gen ra_trim_s0   sg13_lv_pmos 0.5  0.13 1
gen ra_trim_sen  sg13_lv_pmos 6    0.13 4    ;# XSEN: 24u in four fingers
gen ra_trim_p03  sg13_lv_pmos 0.3  0.13 1
gen ra_trim_hp   sg13_lv_pmos 0.5  0.13 2    ;# XHP: 1u in two fingers, VBH the shared drain
gen ra_trim_p15  sg13_lv_pmos 0.15 0.13 1
gen ra_trim_plg  sg13_lv_pmos 0.15 1    1    ;# the slow inverters' 1u-long PMOS
gen ra_trim_hn   sg13_lv_nmos 0.5  0.13 2    ;# XHN: 1u in two fingers, VBH the shared drain
gen ra_trim_n15  sg13_lv_nmos 0.15 0.13 1
gen ra_trim_n06  sg13_lv_nmos 0.6  0.13 1
gen ra_trim_nlg  sg13_lv_nmos 0.15 1    1

load ra_trim_cr
set p [sg13g2::cap_cmim_defaults]
dict set p w 36.5
dict set p l 36.5
dict set p wmax 36.5          ;# the generator's default caps a side at 30 um
dict set p lmax 36.5
dict set p doports 0
set p [sg13g2::cap_cmim_check $p]
sg13g2::cap_cmim_draw $p

load ra_trim
# ================================ finger array ===============================================
proc colx {a} {
    global px gapc
    return [expr {$a * $px + ($a >= 7 ? $gapc : 0.0)}]
}
set xl [expr {[colx 0] - 2 * $px}]            ;# left tap
set xr [expr {[colx 13] + 2 * $px}]           ;# right tap
set xcen [expr {([colx 6] + [colx 7]) / 2}]   ;# the VBH line
set xtrk0 [expr {$xl - 0.3}]
set fg [lindex $dev(ra_trim_fing,gt) 0 1]     ;# the finger's top gate contact, y
lassign $dev(ra_trim_fing,sd) cd cs           ;# its left and right contacts
set cdx [lindex $cd 0]
set csx [lindex $cs 0]
set nrow [llength $fingers]
# the n-well of the whole array
r nwell [expr {$xl - 0.9}] -1.0 [expr {$xr + 0.9}] [expr {($nrow - 1) * $py + 1.0}]

proc trk {r k} {
    global py t0 tp
    return [expr {$r * $py - $t0 - $k * $tp}]
}
for {set r 0} {$r < $nrow} {incr r} {
    set y [expr {$r * $py}]
    set row [lindex $fingers [expr {$nrow - 1 - $r}]]
    # tracks; row 3's run on into the switch block
    set xend [expr {$r == 3 ? 0 : $xjoin + 0.5 * 7 + 0.3}]
    for {set k 0} {$k < 8} {incr k} {
        set yt [trk $r $k]
        if {$r != 3} { r m3 $xtrk0 [expr {$yt - 0.1}] $xend [expr {$yt + 0.1}] }
    }
    # fingers
    for {set a 0} {$a < 14} {incr a} {
        set x [colx $a]
        place ra_trim_fing $x $y
        sdm1 ra_trim_fing $x $y -1
        set n $dnet([lindex $row $a])
        if {$n eq "TON"} {
            stub [expr {$x + $cdx}] $y [trk $r 6]
            stub [expr {$x + $csx}] $y [trk $r 6]
        } else {
            stub [expr {$x + $cdx}] $y [trk $r [lsearch $anets $n]]
            stub [expr {$x + $csx}] $y [trk $r 7]
        }
    }
    # the gate bar
    r m1 [colx 0] [expr {$y + $fg - 0.105}] [colx 13] [expr {$y + $fg + 0.105}]
    v1 $xcen [expr {$y + $fg}]
    # dummies: gate to the right contact on Metal1, both contacts to VDD
    foreach x [list [expr {[colx 0] - $px}] [expr {[colx 13] + $px}]] {
        place ra_trim_fing $x $y
        sdm1 ra_trim_fing $x $y -1
        r m1 [expr {$x + $csx - 0.15}] $y [expr {$x + $csx + 0.15}] [expr {$y + $fg + 0.105}]
        r m1 [expr {$x - 0.2}] [expr {$y + $fg - 0.105}] [expr {$x + $csx}] [expr {$y + $fg + 0.105}]
        stub [expr {$x + $cdx}] $y [trk $r 7]
        stub [expr {$x + $csx}] $y [trk $r 7]
    }
    # n-well taps beyond the dummies
    foreach x [list $xl $xr] {
        sq nsc $x $y 0.3
        r nsd [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
        r m1 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] $y
        v1 $x [expr {$y - 0.45}]
        stub $x [expr {$y - 0.45}] [trk $r 7]
    }
}
# the channels joined at the right end (Metal2), one line per track net
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$xjoin + 0.5 * $k}]
    r m2 [expr {$x - 0.1}] [expr {[trk 0 $k] - 0.145}] [expr {$x + 0.1}] [expr {[trk [expr {$nrow - 1}] $k] + 0.145}]
    for {set r 0} {$r < $nrow} {incr r} { v2 $x [trk $r $k] }
}
# the VBH line: rows' bars up to the Metal4 line over the array
set yvbh [expr {($nrow - 1) * $py + 1.6}]
r m2 [expr {$xcen - 0.1}] [expr {$fg - 0.145}] [expr {$xcen + 0.1}] $yvbh
r m3 [expr {$xcen - 0.3}] [expr {$yvbh - 0.15}] [expr {$xcen + 0.3}] [expr {$yvbh + 0.15}]
v2 $xcen $yvbh
v3 $xcen $yvbh

# ================================ switch block ===============================================
set xb 27.5                                  ;# block's left edge (tracks start here)
# channel track lists, first at the given y, then every tp away from the rows
set ysp [trk 3 0]                            ;# PMOS sources/drains: row 3's channel and on down
set spn [concat $anets {TAIL VB VBH E1 EDD TONB B1 EBD HCB HC}]
set snn {VB VBH E1 EDD TONB NX TON B1 EBD HCB NZ HC VSS}
set gpn {T4B T3B T2B T1B T0B TONB HCB EN E1 EDD ENB B1 EBD}
set gnn {HC EN E1 EDD TONB ENB B1 EBD HCB}
set ysn [expr {$ysp - [llength $spn] * $tp - 0.15}]   ;# top of the NMOS channel
set yp  [expr {$ysp + 3.75}]                 ;# PMOS row centre
set ygp [expr {$yp + 4.1}]                   ;# first (lowest) PMOS gate track
set yn  [expr {$ysn - [llength $snn] * $tp - 1.0}]    ;# NMOS row centre
set ygn [expr {$yn - 1.2}]                   ;# first (highest) NMOS gate track
proc ty {ch net} {
    global ysp ysn ygp ygn tp spn snn gpn gnn
    switch $ch {
        sp { return [expr {$ysp - [lsearch $spn $net] * $tp}] }
        sn { return [expr {$ysn - [lsearch $snn $net] * $tp}] }
        gp { return [expr {$ygp + [lsearch $gpn $net] * $tp}] }
        gn { return [expr {$ygn - [lsearch $gnn $net] * $tp}] }
    }
}

# devices: cell, contact nets left to right, gate net ("" for a tap)
set prow {
    {ra_trim_s4  {D4 TS D4} T4B}
    {ra_trim_s3  {D3 TS} T3B}
    {ra_trim_s2  {D2 TS} T2B}
    {ra_trim_s1  {D1 TS} T1B}
    {ra_trim_s0  {D0 TS} T0B}
    {ntap VDD ""}
    {ra_trim_sen {TS TAIL TS TAIL TS} TONB}
    {ra_trim_hp  {VB VBH VB} HCB}
    {ra_trim_p03 {E1 VDD} EN}
    {ra_trim_plg {EDD VDD} E1}
    {ra_trim_p03 {TONB VDD} EN}
    {ra_trim_p03 {VDD TONB} EDD}
    {ntap VDD ""}
    {ra_trim_p03 {TON VDD} TONB}
    {ra_trim_p03 {B1 VDD} ENB}
    {ra_trim_plg {EBD VDD} B1}
    {ra_trim_p03 {HCB VDD} ENB}
    {ra_trim_p03 {VDD HCB} EBD}
    {ra_trim_p03 {HC VDD} HCB}
    {ntap VDD ""}
}
set nrowl {
    {ptap VSS ""}
    {ra_trim_hn  {VB VBH VB} HC}
    {ra_trim_n15 {E1 VSS} EN}
    {ra_trim_nlg {EDD VSS} E1}
    {ra_trim_n06 {TONB NX} EN}
    {ra_trim_n06 {NX VSS} EDD}
    {ra_trim_n15 {TON VSS} TONB}
    {ptap VSS ""}
    {ra_trim_n15 {B1 VSS} ENB}
    {ra_trim_nlg {EBD VSS} B1}
    {ra_trim_n06 {HCB NZ} ENB}
    {ra_trim_n06 {NZ VSS} EBD}
    {ra_trim_n15 {HC VSS} HCB}
    {ptap VSS ""}
}
# place a row: contacts of neighbouring devices 1.2 um apart
proc devrow {list y side} {
    global xb dev
    set x [expr {$xb + 1.0}]
    set xmin 1e9
    set xmax -1e9
    foreach d $list {
        lassign $d cell nets gnet
        if {$cell in {ntap ptap}} {
            if {$cell eq "ntap"} {
                sq nsc $x $y 0.3
                r nsd [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
            } else {
                sq psc $x $y 0.3
                r psd [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
            }
            set s [expr {$side eq "sp" ? -1 : 1}]   ;# the Via1 beside the tap, towards its track
            r m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $s * 0.6}]
            v1 $x [expr {$y + $s * 0.45}]
            stub $x [expr {$y + $s * 0.45}] [ty $side $nets]
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, $x + 0.6)}]
            set x [expr {$x + 1.2}]
            continue
        }
        set c0 [lindex $dev($cell,sd) 0 0]
        set ox [expr {$x - $c0}]                ;# cell origin: first contact at x
        place $cell $ox $y
        sdm1 $cell $ox $y [expr {$side eq "sp" ? -1 : 1}]
        foreach c $dev($cell,sd) n $nets {
            stub [expr {$ox + [lindex $c 0]}] [expr {$y + [lindex $c 1]}] [ty $side $n]
        }
        if {$side eq "sp"} {
            foreach g $dev($cell,gt) {
                set gx [expr {$ox + [lindex $g 0]}]
                set gy [expr {$y + [lindex $g 1] + 0.2}]
                r m1 [expr {$gx - 0.13}] [expr {$gy - 0.2}] [expr {$gx + 0.13}] $gy
                v1g $gx $gy
                stub $gx $gy [ty gp $gnet]
            }
        } else {
            foreach g $dev($cell,gb) {
                set gx [expr {$ox + [lindex $g 0]}]
                set gy [expr {$y + [lindex $g 1] - 0.2}]
                r m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.2}]
                v1g $gx $gy
                stub $gx $gy [ty gn $gnet]
                # a wide device's gate contact sits close to the first track: the stub runs on
                # past it to Metal2's minimum area
                if {$gy - [ty gn $gnet] < 0.75} {
                    r m2 [expr {$gx - 0.1}] [expr {$gy - 0.75}] [expr {$gx + 0.1}] $gy
                }
            }
        }
        set xmin [expr {min($xmin, $ox + [lindex $dev($cell,sd) 0 0])}]
        set x [expr {$ox + [lindex $dev($cell,sd) end 0] + 1.2}]
        set xmax [expr {max($xmax, $x)}]
    }
    return $xmax
}
set xpe [devrow $prow $yp sp]
set xne [devrow $nrowl $yn sn]
set xbe [expr {max($xpe, $xne)}]
# n-well of the PMOS row
r nwell [expr {$xb + 0.1}] [expr {$yp - 3.9}] [expr {$xpe + 0.4}] [expr {$yp + 3.9}]

# Metal4 lines at the block's right end, one per net that more than one channel (or the array) has
set m4n {VBH VB TONB HCB E1 EDD B1 EBD EN ENB HC TON VSS}
set xm4 [expr {$xbe + 0.5}]
array set m4x {}
foreach n $m4n { set m4x($n) $xm4; set xm4 [expr {$xm4 + 0.5}] }
set xte [expr {$xm4}]                        ;# tracks end here
# tracks
foreach {ch names} [list sp $spn sn $snn gp $gpn gn $gnn] {
    foreach n $names {
        set y [ty $ch $n]
        set x0 [expr {$ch eq "sp" && $n in $anets ? $xtrk0 : $xb}]
        set x1 [expr {[info exists m4x($n)] ? $m4x($n) + 0.15 : $xbe}]
        r m3 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
    }
}
# the VSS rail along the bottom edge, from C_R to the block
set yvss [expr {[ty gn HCB] - 1.2}]
set xcr [expr {-4.0 - 18.85}]                ;# C_R's centre (Metal5 plate 37.7 um, 4 um from the taps)
r m3 [expr {$xcr - 2.0}] [expr {$yvss - 0.3}] [expr {$m4x(VSS) + 0.15}] [expr {$yvss + 0.3}]
# the Metal4 lines and their Via3
foreach n $m4n {
    set ys {}
    foreach {ch names} [list sp $spn sn $snn gp $gpn gn $gnn] {
        if {$n in $names} { lappend ys [ty $ch $n] }
    }
    if {$n eq "VBH"} { lappend ys $yvbh }
    if {$n eq "VSS"} { lappend ys $yvss }
    set x $m4x($n)
    r m4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    foreach y $ys { if {$y != $yvbh} { v3 $x $y } }
}
# VBH over the array: Metal4 from C_R's stack to the hold switch's line
set xst -2.4
r m4 $xst [expr {$yvbh - 0.15}] [expr {$m4x(VBH) + 0.1}] [expr {$yvbh + 0.15}]

# ================================ C_R ========================================================
set ycr [expr {$yvss + 1.5 + 18.85}]        ;# the plate's bottom edge 1.5 um over the VSS rail
place ra_trim_cr $xcr $ycr
# top plate (PLUS, VBH): Metal4 -> Metal5 -> TopVia1 -> TopMetal1 strap onto the plate
r m4 [expr {$xst - 0.5}] [expr {$yvbh - 0.5}] [expr {$xst + 0.5}] [expr {$yvbh + 0.5}]
r m5 [expr {$xst - 1.0}] [expr {$yvbh - 1.0}] [expr {$xst + 1.0}] [expr {$yvbh + 1.0}]
sq via4 $xst $yvbh 0.6
r m6 [expr {$xcr + 12.0}] [expr {$yvbh - 1.0}] [expr {$xst + 1.0}] [expr {$yvbh + 1.0}]
sq via5 $xst $yvbh 1.2
# bottom plate (MINUS, VSS): a Metal5 tab below the plate, down to the VSS rail
set ytab [expr {$ycr - 18.85}]
r m5 [expr {$xcr - 1.5}] [expr {$yvss - 0.3}] [expr {$xcr + 1.5}] $ytab
r m4 [expr {$xcr - 1.5}] [expr {$yvss - 0.3}] [expr {$xcr + 1.5}] [expr {$yvss + 0.3}]
foreach dx {-1.0 0.0 1.0} {
    sq via4 [expr {$xcr + $dx}] $yvss 0.4
    sq via3 [expr {$xcr + $dx}] $yvss 0.4
}

# ================================ labels ====================================================
# T4 T4B T3 T3B T2 T2B T1 T1B T0 T0B EN ENB VB TAIL VDD VSS
set n 1
set xlab [expr {$xb + 0.2}]
foreach name {T4 T4B T3 T3B T2 T2B T1 T1B T0 T0B EN ENB VB TAIL VDD VSS} {
    switch -glob $name {
        T? {
            set x [expr {$xb + 1.0 * $n}]
            set y [expr {[ty gp EBD] + 1.0}]
            sq m3 $x $y 0.4
            pin $name m3 $x $y $n
        }
        T?B { pin $name m3 $xlab [ty gp $name] $n }
        EN - ENB { pin $name m3 $xlab [ty gp $name] $n }
        VB - TAIL { pin $name m3 $xlab [ty sp $name] $n }
        VDD { pin VDD m3 [expr {$xtrk0 + 0.2}] [trk 0 7] $n }
        VSS { pin VSS m3 [expr {$xcr + 3.0}] $yvss $n }
    }
    incr n
}
# the held gate, named (not a port) so that its extracted net keeps the name VBH
box values [um [expr {$xst + 1.0}]] [um $yvbh] [um [expr {$xst + 1.0}]] [um $yvbh]
label VBH c m4

select top cell
gds write $out
puts "ra_trim: [box width] x [box height] um written to $out"
quit -noprompt
