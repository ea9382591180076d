# wc_core: the drawn core of weighcorner, from the kit's device generators (make layout).
# Rows of devices, bottom to top. Under each row a channel of metal2 tracks takes its sources and drains, above
# it a channel takes its gates; each terminal reaches its net's track by a stub, and a metal3 spine a net, over
# the rows, joins the channels. Writes build/layout/wc_core.mag, .gds and .spice (Magic's own extraction).

# ---- devices ------------------------------------------------------------------------------------------------
# row, unit, count, type (n, p: nfet_01v8, pfet_01v8; r: res_high_po; c: cap_mim_m3_1), W, L, nf (W is the
# total width, as in the schematic), nets: drain gate source body (r: end end body; c: top bottom)
set devices {
    ln   M1     48  n  0.42  0.5   1   VOUT   VOUT   V1     VSSA
    ln   M4     48  n  0.42  0.5   1   V2     V3     VSSA   VSSA
    lw   SWA     1  n  4     0.5   1   S2A    VDDA   VSSA   VSSA
    lw   M2A     1  n  2.56  20    1   V1     VOUT   S2A    VSSA
    lw   M3      1  n  2.2   7.5   1   VOUT   VOUT   V2     VSSA
    lw   M2B     1  n  4.72  19    1   V1     VOUT   S2B    VSSA
    lw   SWB     1  n  4     0.5   1   S2B    RANGEB VSSA   VSSA
    lw   M6      1  n  18.6  1     1   V3     V3     VSSA   VSSA
    lw   M5      1  n  252   0.5   36  VOUT   VOUT   V3     VSSA
    lc   RIN     1  n  0.42  0.5   1   RANGEB RANGE  VSSA   VSSA
    lc   HV1     1  n  0.42  0.5   1   VDDA   HOLD   V1     VSSA
    lc   HV2     1  n  0.42  0.5   1   V2     HOLD   VSSA   VSSA
    lc   REL     1  n  2     0.5   1   V1     REL    V2     VSSA
    lc   FIN     1  n  0.42  1     1   FB     FORCE  VSSA   VSSA
    lc   RN1     1  n  0.5   20    1   REL    FB     RN1    VSSA
    lc   RN2     1  n  0.5   20    1   RN1    FB     RN2    VSSA
    lc   RN3     1  n  0.5   20    1   RN2    FB     RN3    VSSA
    lc   RN4     1  n  0.5   20    1   RN3    FB     VSSA   VSSA
    on   MBD     1  n  1     4     1   G      G      VSSA   VSSA
    on   MBK     8  n  1     4     1   PB     G      S      VSSA
    on   MBR1    1  n  1     12    1   S      G2     SR     VSSA
    on   MBR2    1  n  1     12    1   SR     G2     VSSA   VSSA
    on   MBG1    1  n  4     2     1   G2     G2     G2B    VSSA
    on   MBG2    1  n  4     2     1   G2B    G2B    VSSA   VSSA
    on   MAD     1  n  4     1     1   GA     GA     VSSA   VSSA
    on   MAK     8  n  4     1     1   PA     GA     SA     VSSA
    on   MAS2    1  n  4     1     1   XA     GA     VSSA   VSSA
    on   MAS3    1  n  0.42  1     1   PA     XA     VSSA   VSSA
    on   MASD    1  n  0.42  1     1   XA     PD     VSSA   VSSA
    on   MVN     1  n  1     1     1   PDB    PD     VSSA   VSSA
    on   MSN     1  n  1     1     1   SU     G2     VSSA   VSSA
    on   MSD     1  n  0.42  1     1   SU     PD     VSSA   VSSA
    on   MSI     1  n  0.42  10    1   PB     SU     VSSA   VSSA
    on   MG2D    1  n  1     1     1   G2     PD     VSSA   VSSA
    on   MNS     1  n  4     1     1   NS     PDB    VSSA   VSSA
    on   M2N     2  n  10    0.5   1   VOUT   N1     VSSA   VSSA
    on   MN1F    1  n  1     1     1   N1     FORCE  VSSA   VSSA
    om   MM1     2  n  2     8     1   NM     NM     NS     VSSA
    om   MM2     2  n  2     8     1   N1     NM     NS     VSSA
    op   MIP     2  p  15    2     1   N1     V2     TAIL   TAIL
    op   MIN     2  p  15    2     1   NM     V1     TAIL   TAIL
    pp   MPB     1  p  4     1     1   PB     PB     VDDA   VDDA
    pp   MPG     1  p  4     1     1   G      PB     VDDA   VDDA
    pp   MPS     1  p  4     1     1   G2     PB     VDDA   VDDA
    pp   MO      1  p  220   1     55  VOUT   PB     VDDA   VDDA
    pp   MPA     1  p  4     1     1   PA     PA     VDDA   VDDA
    pp   MPAG    1  p  4     1     1   GA     PA     VDDA   VDDA
    pp   MT      1  p  24    1     6   TAIL   PA     VDDA   VDDA
    pp   MAS1    1  p  0.42  4     1   XA     PB     VDDA   VDDA
    pp   MVP     1  p  1     1     1   PDB    PD     VDDA   VDDA
    pp   MSP1    1  p  0.42  1     1   SUA    PD     VDDA   VDDA
    pp   MSP2    1  p  0.42  4     1   SU     G2     SUA    VDDA
    pp   MPBU    1  p  1     1     1   PB     PDB    VDDA   VDDA
    pp   MPAU    1  p  1     1     1   PA     PDB    VDDA   VDDA
    pp   MN1U    1  p  1     1     1   N1     PDB    VDDA   VDDA
    pp   RIP     1  p  0.42  0.5   1   RANGEB RANGE  VDDA   VDDA
    pp   FIP     1  p  0.42  1     1   FB     FORCE  VDDA   VDDA
    pp   RP      1  p  1     1     1   REL    FB     VDDA   VDDA
    rr   RA      1  r  0.35  135   1   SA     VSSA   VSSA   -
    rz   RZ      1  r  0.35  60    1   N1     NZ     VSSA   -
    cc   CC      1  c  15    15    1   NZ     VOUT   -      -
    cc   CREL    1  c  10    10    1   REL    VSSA   -      -
    cc   CFF     1  c  9     9     1   V3     VOUT   -      -
    cc   C1      1  c  8     8     1   N1     VSSA   -      -
}

# ---- rows, bottom to top ---------------------------------------------------------------------------------------
# row, order (as: as listed; mix: like units interleaved, AB BA AB ... for equal counts), dummies at each end
# (1: a finger of the end unit, every terminal on the row's body net), most units in one row (0: no limit)
set rows {
    ln   mix  1  100
    lw   as   1  0
    lc   as   1  0
    on   as   1  0
    om   mix  1  0
    op   mix  1  0
    pp   as   1  0
    rr   as   0  0
    rz   as   0  0
    cc   as   0  0
}
set ports {VOUT V1 V2 RANGE PD HOLD FORCE VDDA VSSA}
set out build/layout

# ---- pitches (um) ------------------------------------------------------------------------------------------------
set gap_mos   0.3     ;# between units' outlines in a row
set gap_r     2.0     ;# between resistors
set gap_c     4.0     ;# between MIM capacitors
set tap_every 12.0    ;# a substrate or well tap at least this often along a row (latch-up: 15 um)
set finger_run 10.0   ;# longest run of fingers drawn as one generator call
set tap_h     1.0     ;# least tap height; taps are as tall as their row's diffusion
set tr_pitch  0.8     ;# metal2 tracks
set tr_w      0.4     ;# covers the via pads
set st_w      {m1 0.23 m4 0.4}   ;# stubs (metal1: the width of the kit's contact stripes)
set ch_clear  0.6     ;# channel to devices
set ch_clear_c 2.0    ;# channel to MIM capacitors (bottom plate to other metal3: 1.34 um)
set sp_pitch  1.0     ;# metal3 spines
set sp_w      0.4

# ---- geometry helpers --------------------------------------------------------------------------------------------
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc boxum {x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}
proc paintum {layer x1 y1 x2 y2} {
    boxum $x1 $y1 $x2 $y2
    paint $layer
}

# rectangles of a saved cell by layer, in um
proc magrects {path} {
    set f [open $path]
    set scale 0.01
    set layer ""
    set out [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend out $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                         [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $f
    return $out
}

# connected pieces of one layer: {xc yc x1 y1 x2 y2}, sorted by x, then y
proc pieces {rects layer} {
    if {![dict exists $rects $layer]} { return {} }
    set groups [merge [dict get $rects $layer]]
    while {[llength [set again [merge $groups]]] < [llength $groups]} { set groups $again }
    set out {}
    foreach g $groups {
        lassign $g x1 y1 x2 y2
        lappend out [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $out]]
}
proc merge {rs} {
    set groups {}
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        set keep {}
        foreach g $groups {
            lassign $g a b c d
            if {$x1 <= $c && $a <= $x2 && $y1 <= $d && $b <= $y2} {
                set x1 [expr {min($a, $x1)}]; set y1 [expr {min($b, $y1)}]
                set x2 [expr {max($c, $x2)}]; set y2 [expr {max($d, $y2)}]
            } else {
                lappend keep $g
            }
        }
        set groups [lappend keep [list $x1 $y1 $x2 $y2]]
    }
    return $groups
}

proc outline {rects} {
    set bb {}
    dict for {layer rs} $rects {
        if {$layer eq "checkpaint"} { continue }
        foreach r $rs {
            if {$bb eq {}} { set bb $r; continue }
            lassign $bb a b c d
            lassign $r x1 y1 x2 y2
            set bb [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return $bb
}

file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.ext wc_core.gds wc_core.spice] { file delete $f }

# ---- device cells --------------------------------------------------------------------------------------------------
# One cell per geometry, drawn by the kit's generator and read back: outline and terminal places (cell um).
set cells [dict create]
proc devcell {type w l nf} {
    global cells
    set w [format %g $w]
    set l [format %g $l]
    set name [string map {. p} "wc_${type}_w${w}_l${l}_nf${nf}"]
    if {[dict exists $cells $name]} { return $name }
    load $name -quiet
    box values 0 0 0 0
    switch $type {
        n { sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
                [list w [expr {$w / double($nf)}] l $l nf $nf guard 0 topc 1 botc 0]] }
        p { sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
                [list w [expr {$w / double($nf)}] l $l nf $nf guard 0 topc 1 botc 0]] }
        r { sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
                [list w $w l $l guard 0]] }
        c { sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
                [list w $w l $l]] }
    }
    save $name
    set rects [magrects $name.mag]
    set bb [outline $rects]
    switch $type {
        n - p {
            # contact columns alternate drain, source, drain ...; one gate contact a finger, on top
            set sd [pieces $rects [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]]
            set gates [pieces $rects polycont]
            if {[llength $sd] != $nf + 1 || [llength $gates] != $nf} {
                error "$name: [llength $sd] diffusion columns and [llength $gates] gate contacts for nf $nf"
            }
            set term {}
            set i 0
            foreach c $sd {
                lappend term [list [expr {$i % 2 == 0 ? 0 : 2}] [lindex $c 0] [lindex $c 1] m1 dn]
                incr i
            }
            foreach g $gates { lappend term [list 1 [lindex $g 0] [lindex $g 1] m1 up] }
        }
        r {
            # placed turned by 90 degrees (x, y -> y, -x): ends left and right
            set ends [pieces $rects xpolycontact]
            set ends [lsort -real -index 1 $ends]
            lassign $bb x1 y1 x2 y2
            set bb [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
            set term {}
            set i 0
            foreach e $ends {
                lappend term [list $i [lindex $e 1] [expr {-[lindex $e 0]}] m1 dn]
                incr i
            }
        }
        c {
            # top plate on metal4 over the contact, bottom plate through its via3 strip; both led down on metal4
            set top [lindex [pieces $rects mimcapcontact] 0]
            set bot [lindex [pieces $rects via3] 0]
            set term [list [list 0 [lindex $top 0] [lindex $top 1] m4 dn] \
                           [list 1 [lindex $bot 0] [lindex $bot 1] m4 dn]]
        }
    }
    dict set cells $name [dict create type $type bbox $bb term $term]
    return $name
}

# substrate (psd) or well (nsd) tap: diffusion, contact, li, mcon and metal1 in one column
proc tapcell {kind h} {
    global cells
    set h [format %g $h]
    set name [string map {. p} "wc_tap_${kind}_h$h"]
    if {[dict exists $cells $name]} { return $name }
    load $name -quiet
    paintum [expr {$kind eq "p" ? "psd" : "nsd"}] -0.205 0 0.205 $h
    paintum [expr {$kind eq "p" ? "psc" : "nsc"}] -0.085 0.12 0.085 [expr {$h - 0.12}]
    paintum li -0.085 0.04 0.085 [expr {$h - 0.04}]
    boxum -0.085 0.21 0.085 [expr {$h - 0.21}]
    sky130::mcon_draw vert
    save $name
    dict set cells $name [dict create type t bbox [outline [magrects $name.mag]] \
        term [list [list 0 0.0 [expr {$h / 2.0}] m1 dn]]]
    return $name
}

# ---- units of each row ----------------------------------------------------------------------------------------------
set unitdefs [dict create]
set rowunits [dict create]
foreach {row unit count type w l nf n0 n1 n2 n3} $devices {
    dict set unitdefs $unit [list $type $w $l $nf [list $n0 $n1 $n2] $n3]
    dict lappend rowunits $row [list $unit $count]
}

proc order {kind units} {
    set seq {}
    if {$kind eq "as"} {
        foreach u $units { lassign $u name n; for {set i 0} {$i < $n} {incr i} { lappend seq $name } }
        return $seq
    }
    set counts [lmap u $units {lindex $u 1}]
    if {[llength [lsort -unique $counts]] == 1} {
        # equal counts: blocks of one of each, every other block reversed (AB BA AB BA ...)
        set names [lmap u $units {lindex $u 0}]
        for {set i 0} {$i < [lindex $counts 0]} {incr i} {
            lappend seq {*}[expr {$i % 2 ? [lreverse $names] : $names}]
        }
        return $seq
    }
    # unequal counts: each place goes to the unit furthest behind its share
    set total [tcl::mathop::+ {*}$counts]
    set placed [lrepeat [llength $units] 0]
    for {set k 1} {$k <= $total} {incr k} {
        set best -1
        set lag -1e9
        foreach u $units i [lsearch -all $units *] {
            set d [expr {[lindex $u 1] * $k / double($total) - [lindex $placed $i]}]
            if {[lindex $placed $i] < [lindex $u 1] && $d > $lag} { set lag $d; set best $i }
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lappend seq [lindex $units $best 0]
    }
    return $seq
}

# ---- placement ------------------------------------------------------------------------------------------------------
# a placed item: cell, x and y of its origin, nets by terminal index
set placed {}
set tracks [dict create]   ;# channel -> net -> y
set stubs {}               ;# {channel net x y layer}
set y 0.0
set xmax 0.0
set nwells {}

proc rowpieces {row kind maxn} {
    global rowunits
    set seq [order $kind [dict get $rowunits $row]]
    if {$maxn <= 0 || [llength $seq] <= $maxn} { return [list $seq] }
    set out {}
    for {set i 0} {$i < [llength $seq]} {incr i $maxn} { lappend out [lrange $seq $i [expr {$i + $maxn - 1}]] }
    return $out
}

# fingers of a device in runs of at most finger_run, so that taps can stand between them
proc runs {type l nf} {
    global finger_run
    if {$type ni {n p}} { return [list $nf] }
    set most [expr {max(1, int($finger_run / ($l + 0.29)))}]
    set n [expr {($nf + $most - 1) / $most}]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$nf / $n + ($i < $nf % $n ? 1 : 0)}] }
    return $out
}

# a row's units as items {cell nets}, in groups of block units
proc grouped {piece block type body} {
    global unitdefs
    set groups {}
    set group {}
    foreach u $piece {
        lassign [dict get $unitdefs $u] t w l nf nets b
        if {$t ne $type || ($t in {n p} && $b ne $body)} { error "a row mixes types or bodies at $u" }
        foreach k [runs $t $l $nf] {
            lappend group [list [devcell $t [expr {$w * $k / double($nf)}] $l $k] $nets]
            if {$block == 1} { lappend groups $group; set group {} }
        }
        if {[llength $group] >= $block} { lappend groups $group; set group {} }
    }
    if {$group ne {}} { lappend groups $group }
    return $groups
}
proc groupwidth {group} {
    global cells gap_mos
    set gw 0.0
    foreach it $group {
        lassign [dict get $cells [lindex $it 0] bbox] bx1 by1 bx2 by2
        set gw [expr {$gw + $bx2 - $bx1 + $gap_mos}]
    }
    return $gw
}

set chan 0
foreach {row kind dummies maxn} $rows {
    foreach piece [rowpieces $row $kind $maxn] {
        set first [dict get $unitdefs [lindex $piece 0]]
        set type [lindex $first 0]
        set body [lindex $first 5]
        # the row's items in groups (a tap may stand only between groups): in a mixed row of equal counts one
        # group is a block of two of each unit (ABBA), so that every block sees the same neighbours
        set block 1
        if {$kind eq "mix" && [llength [lsort -unique [lmap u [dict get $rowunits $row] {lindex $u 1}]]] == 1} {
            set block [expr {2 * [llength [dict get $rowunits $row]]}]
        }
        set groups [grouped $piece $block $type $body]
        if {$block > 1 && [tcl::mathfunc::max {*}[lmap g $groups {groupwidth $g}]] > 2 * $tap_every} {
            # blocks too wide for the latch-up rule (a block's middle more than tap_every from its taps): a tap
            # may stand between any two units
            set groups [grouped $piece 1 $type $body]
        }
        if {$dummies} {
            set dum {}
            foreach end [list [lindex $piece 0] [lindex $piece end]] {
                lassign [dict get $unitdefs $end] t w l nf
                lappend dum [list [list [devcell $t [expr {$w / double($nf)}] $l 1] [list $body $body $body]]]
            }
            set groups [list [lindex $dum 0] {*}$groups [lindex $dum 1]]
        }
        set items [concat {*}$groups]
        set gap [dict get [list n $gap_mos p $gap_mos r $gap_r c $gap_c] $type]
        set h $tap_h
        foreach it $items {
            lassign [dict get $cells [lindex $it 0] bbox] bx1 by1 bx2 by2
            set h [expr {max($h, [q [expr {$by2 - $by1 - 1.0}]])}]
        }
        # x placement, taps at the ends and at least every tap_every
        set x 0.0
        set lasttap -1e9
        set row_items {}
        foreach group $groups {
            if {$type in {n p} && $x + [groupwidth $group] - $lasttap > $tap_every} {
                set tc [tapcell [expr {$type eq "n" ? "p" : "n"}] $h]
                lappend row_items [list $tc [list $body] $x]
                set lasttap $x
                set bb [dict get $cells $tc bbox]
                set x [expr {$x + [lindex $bb 2] - [lindex $bb 0] + $gap}]
            }
            foreach it $group {
                lappend row_items [list {*}$it $x]
                set bb [dict get $cells [lindex $it 0] bbox]
                set x [expr {$x + [lindex $bb 2] - [lindex $bb 0] + $gap}]
            }
        }
        if {$type in {n p}} {
            set tc [tapcell [expr {$type eq "n" ? "p" : "n"}] $h]
            lappend row_items [list $tc [list $body] $x]
            set bb [dict get $cells $tc bbox]
            set x [expr {$x + [lindex $bb 2] - [lindex $bb 0]}]
        }
        set xmax [expr {max($xmax, $x)}]
        set ntap [llength [lsearch -all -glob $row_items wc_tap_*]]
        set ndum [expr {$dummies ? 2 : 0}]
        puts [format "row %s: %d items (%d taps, %d dummies), %.1f um wide" $row [llength $row_items] $ntap $ndum $x]
        # nets of the two channels
        set dn {}
        set up {}
        foreach it $row_items {
            lassign $it cell nets
            foreach t [dict get $cells $cell term] {
                lassign $t i tx ty layer side
                set net [lindex $nets $i]
                if {$side eq "dn"} { if {$net ni $dn} { lappend dn $net } } else { if {$net ni $up} { lappend up $net } }
            }
        }
        # channel below: sources and drains
        set cdn "$row.$chan.dn"
        set k 0
        foreach net $dn { dict set tracks $cdn $net [expr {$y + $ch_clear + $k * $tr_pitch}]; incr k }
        set clear [expr {$type eq "c" ? $ch_clear_c : $ch_clear}]
        set base [expr {$y + $clear + ($k > 0 ? $ch_clear + ($k - 1) * $tr_pitch : 0)}]
        # devices, bottoms on the row's base
        set top $base
        foreach it $row_items {
            lassign $it cell nets x0
            lassign [dict get $cells $cell bbox] bx1 by1 bx2 by2
            set ox [expr {$x0 - $bx1}]
            set oy [expr {$base - $by1}]
            lappend placed [list $cell $ox $oy]
            set top [expr {max($top, $oy + $by2)}]
            foreach t [dict get $cells $cell term] {
                lassign $t i tx ty layer side
                set ch [expr {$side eq "dn" ? $cdn : "$row.$chan.up"}]
                lappend stubs [list $ch [lindex $nets $i] [expr {$ox + $tx}] [expr {$oy + $ty}] $layer]
            }
        }
        if {$type eq "p"} {
            lappend nwells [list -0.3 [expr {$base - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]]
        }
        # channel above: gates
        set cup "$row.$chan.up"
        set k 0
        foreach net $up { dict set tracks $cup $net [expr {$top + $ch_clear + $k * $tr_pitch}]; incr k }
        set y [expr {$top + ($k > 0 ? 2 * $ch_clear + ($k - 1) * $tr_pitch : $ch_clear)}]
        incr chan
    }
}

# ---- spines: nets in two channels or more, and the ports -------------------------------------------------------------
# A metal3 spine runs over the rows near the middle of its net's terminals, on a grid of sp_pitch. Two spines share
# a place only with their spans sp_pitch apart, and none crosses another net's via stack under a capacitor.
set use [dict create]
dict for {ch nets} $tracks { dict for {net ty} $nets { dict lappend use $net $ty } }
set stacks {}
foreach st $stubs {
    lassign $st ch net x ty layer
    if {$layer eq "m4"} { lappend stacks [list $net $x [dict get $tracks $ch $net]] }
}
proc median {xs} {
    set xs [lsort -real $xs]
    return [lindex $xs [expr {[llength $xs] / 2}]]
}
proc spine_free {net x y1 y2} {
    global spans stacks sp_pitch
    foreach sp $spans {
        lassign $sp sx sy1 sy2
        if {abs($sx - $x) < 0.01 && $y1 < $sy2 + $sp_pitch && $sy1 < $y2 + $sp_pitch} { return 0 }
    }
    foreach st $stacks {
        lassign $st snet sx sy
        if {$snet ne $net && abs($sx - $x) < 0.8 && $sy > $y1 - 0.8 && $sy < $y2 + 0.8} { return 0 }
    }
    return 1
}
set spines [dict create]
set spans {}
set wanted {}
foreach net [dict keys $use] {
    if {[llength [dict get $use $net]] > 1 || $net in $ports} {
        set xs {}
        foreach st $stubs { if {[lindex $st 1] eq $net} { lappend xs [lindex $st 2] } }
        lappend wanted [list $net [llength $xs] [median $xs]]
    }
}
foreach w [lsort -integer -decreasing -index 1 $wanted] {
    lassign $w net n xm
    set ys [dict get $use $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.3, $y1 + 1.2)}]
    set x0 [expr {round($xm / $sp_pitch) * $sp_pitch}]
    for {set d 0} {$d < 1000} {incr d} {
        set x [expr {$x0 + ($d % 2 ? ($d + 1) / 2 : -$d / 2) * $sp_pitch}]
        if {$x >= 0 && [spine_free $net $x $y1 $y2]} { break }
    }
    dict set spines $net [list $x $y1 $y2]
    lappend spans [list $x $y1 $y2]
}
foreach p $ports { if {![dict exists $spines $p]} { error "port $p has no terminal" } }

# ---- draw --------------------------------------------------------------------------------------------------------------
load wc_core -quiet
box values 0 0 0 0
foreach p $placed {
    lassign $p cell ox oy
    if {[dict get $cells $cell type] eq "r"} {
        getcell $cell 90 child 0 0 parent [q $ox]um [q $oy]um
    } else {
        getcell $cell child 0 0 parent [q $ox]um [q $oy]um
    }
}
foreach w $nwells { paintum nwell {*}$w }

# stubs and their vias
foreach s $stubs {
    lassign $s ch net x ty layer
    set hw [expr {[dict get $st_w $layer] / 2.0}]
    set yt [dict get $tracks $ch $net]
    if {$yt < $ty} { paintum $layer [expr {$x - $hw}] [expr {$yt - 0.2}] [expr {$x + $hw}] $ty } \
    else            { paintum $layer [expr {$x - $hw}] $ty [expr {$x + $hw}] [expr {$yt + 0.2}] }
    if {$layer eq "m1"} {
        boxum [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
        sky130::via1_draw
    } else {
        paintum m4 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
        paintum m3 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
        boxum [expr {$x - 0.16}] [expr {$yt - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}]
        sky130::via3_draw
        boxum [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
        sky130::via2_draw
    }
}

# tracks, from their first terminal to their spine or last terminal
set th [expr {$tr_w / 2.0}]
dict for {ch nets} $tracks {
    dict for {net yt} $nets {
        set xs {}
        foreach s $stubs { if {[lindex $s 0] eq $ch && [lindex $s 1] eq $net} { lappend xs [lindex $s 2] } }
        if {[dict exists $spines $net]} {
            set xsp [lindex [dict get $spines $net] 0]
            lappend xs $xsp
            boxum [expr {$xsp - 0.14}] [expr {$yt - 0.14}] [expr {$xsp + 0.14}] [expr {$yt + 0.14}]
            sky130::via2_draw
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        paintum m2 $x1 [expr {$yt - $th}] $x2 [expr {$yt + $th}]
    }
}

# spines, and the ports labelled on them
set sh [expr {$sp_w / 2.0}]
dict for {net sp} $spines {
    lassign $sp xs y1 y2
    paintum m3 [expr {$xs - $sh}] $y1 [expr {$xs + $sh}] $y2
    if {$net in $ports} {
        boxum [expr {$xs - $sh}] $y1 [expr {$xs + $sh}] [expr {$y1 + 0.6}]
        label $net c metal3
        port make
    }
}

# ---- write ------------------------------------------------------------------------------------------------------------------
select top cell
puts "wc_core: [llength $placed] cells placed, [dict size $spines] spines, outline [lmap v [box values] {format %.2f [magic::i2u $v]}] um"
save wc_core
gds write wc_core
extract all
ext2spice lvs
ext2spice -o wc_core.spice
quit -noprompt
