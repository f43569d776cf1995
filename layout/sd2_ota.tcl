# ============================================================================
# sd2_ota.tcl  drawn input OTA, mirrored halves
# ============================================================================

# The P half is drawn left of the centre line (x = 0) and the N half is its
# mirror image. Rows stack from the clock bus at the bottom to the PMOS bias
# at the top. Each row has its source and drain tracks (Metal2) below the
# devices and its gate tracks above, and the tracks land on Metal3 verticals
# whose x is given per net in the table below. C1, C2 and the CMFB switches
# of each half sit in a column outside its outputs.

set top sd2_ota
set out build/layout

file mkdir $out
foreach old [glob -nocomplain $out/*.mag] {file delete $old}
cd $out
drc off
snap internal
units microns

# ----------------------------------------------------------------------------
# Kit device cells
# ----------------------------------------------------------------------------

set cells [dict create]

proc unitcell {model w l} {
    global cells
    set name [string map {. p} "${model}_w${w}_l${l}"]
    if {[dict exists $cells $name]} {return $name}
    load $name
    box 0 0 0 0
    switch $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set params [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
            set labels {D G S}
        }
        rppd {
            set params [list w $w l $l m 1 nx 1 guard 0 bar 0 vias 0]
            set labels {R1 R2}
        }
        cap_cmim {
            set params [list w $w l $l]
            set labels {C1 C2}
        }
    }
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] $params]
    select top cell
    set bbox [box values]
    set terms [dict create]
    foreach label $labels {
        findlabel $label
        dict set terms $label [lrange [box values] 0 1]
    }
    select clear
    save $name
    dict set cells $name [dict create bbox $bbox terms $terms]
    if {[info exists ::top] && [lsearch [cellname list allcells] $::top] >= 0} {load $::top}
    return $name
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paintbox {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc paintsquare {layer x y size} {
    set half [expr {$size / 2.0}]
    paintbox $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc placeunit {cell id x y orient} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $id
    select clear
}

# terminal offset of a placed cell (Magic turns clockwise)
proc turn {xy orient} {
    lassign $xy x y
    switch $orient {
        0   {return [list $x $y]}
        h   {return [list [expr {-$x}] $y]}
        90  {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
    }
}

proc turnbox {bbox orient} {
    lassign $bbox x1 y1 x2 y2
    lassign [turn [list $x1 $y1] $orient] a b
    lassign [turn [list $x2 $y2] $orient] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# substrate (n) or well (p) tie strip on Metal1
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {lassign {psd psc} diff cont} else {lassign {nsd nsc} diff cont}
    paintbox $diff $x1 $y1 $x2 $y2
    paintbox m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    paintbox $cont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Halves
# ----------------------------------------------------------------------------

# % stands for the half in a net name (outp), & in an instance name (XM5PD)
proc half {text side} {
    return [string map [list % $side & [string toupper $side]] $text]
}

proc mirrored {text} {
    return [expr {[string first % $text] >= 0}]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

set count [dict create]

proc unit {name model w l nets {side ""}} {
    global count
    set name [half $name $side]
    set index [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
    dict set count $name [expr {$index + 1}]
    set nets [lmap net $nets {half $net $side}]
    return [list ${name}__$index $model $w $l $nets]
}

proc dummy {model w l net} {
    global count
    set index [expr {[dict exists $count DUMMY] ? [dict get $count DUMMY] : 0}]
    dict set count DUMMY [expr {$index + 1}]
    return [list DUMMY__$index $model $w $l [list $net $net $net]]
}

# one TAT: nd drain-side and ns source-side units spread evenly
proc tat {drain source model w l nd ns dnets snets {side ""}} {
    set total [expr {$nd + $ns}]
    set units {}
    for {set i 0} {$i < $total} {incr i} {
        set before [expr {int(floor(double($i) * $ns / $total + 0.5))}]
        set after  [expr {int(floor(double($i + 1) * $ns / $total + 0.5))}]
        if {$after > $before} {
            lappend units [unit $source $model $w $l $snets $side]
        } else {
            lappend units [unit $drain $model $w $l $dnets $side]
        }
    }
    return $units
}

# ----------------------------------------------------------------------------
# Verticals
# ----------------------------------------------------------------------------

# Metal3 verticals of the P half (the N half's at -x) and of shared nets.
# Nets whose rows never overlap share an x.
set vertical {
    out%    -35.3
    cas%    -35.9    fold%   -35.9
    5%m     -36.5    4%m     -36.5    1%m    -36.5    3%m    -36.5    2%m    -36.5
    sink%   -37.1    in%     -37.1    deg%   -37.1
    c2t%    -41.9
    c2b%    -45.0
    vss     {-37.9 37.9 -43.8 43.8}
    vdd     {-38.7 38.7}
    cmg     {0.0}
    tail    {0.0}
    vcn     {-2.0 2.0}
    vcp     {-2.6 2.6}
    vbp     {-3.2 3.2}
    ibias   {-3.8 3.8}
    vbr     {-4.4 -43.2 43.2}
    vbpr    {5.0}
    vcpr    {5.6}
    vfr     {-6.2}
    vcnr    {-9.8}
    vbrr    {-13.1}
    vcmo    {-42.5 42.5}
    cmfb    {-44.4 44.4}
    p1      {-46.2 46.2}
    p1b     {-46.8 46.8}
    p2      {-47.4 47.4}
    p2b     {-48.0 48.0}
}

set verticalx [dict create]
set halfnets {}
foreach {net xs} $vertical {
    if {[string first % $net] >= 0} {
        lappend halfnets [half $net p] [half $net n]
        dict set verticalx [half $net p] [list $xs]
        dict set verticalx [half $net n] [list [expr {-$xs}]]
    } else {
        dict set verticalx $net $xs
    }
}

set landings [dict create]

proc land {net x y} {
    global landings
    dict lappend landings "$net $x" $y
}

# verticals of a net on one side (l or r) of the centre line
proc verticals {net side} {
    global verticalx
    if {![dict exists $verticalx $net]} {return {}}
    set found {}
    foreach vx [dict get $verticalx $net] {
        if {($side eq "l" && $vx <= 0) || ($side eq "r" && $vx >= 0)} {lappend found $vx}
    }
    return $found
}

# Metal2 track from x1 to x2 at ty, stretched to the given verticals
proc track {net x1 x2 ty xs} {
    foreach vx $xs {
        set x1 [expr {min($x1, $vx)}]
        set x2 [expr {max($x2, $vx)}]
        paintsquare via2 $vx $ty 0.2
        land $net $vx $ty
    }
    paintbox m2 [expr {$x1 - 0.2}] [expr {$ty - 0.15}] [expr {$x2 + 0.2}] [expr {$ty + 0.15}]
}

# nearest vertical of a net to x on that side
proc nearest {net side x} {
    set best {}
    foreach vx [verticals $net $side] {
        if {$best eq "" || abs($vx - $x) < abs($best - $x)} {set best $vx}
    }
    return $best
}

# Track segments of a net from its stubs: one a side for a net of one half
# with a vertical on each side it reaches, else one through the centre.
proc tracks {net ends ty} {
    global halfnets
    set found {}
    set split [expr {$net in $halfnets || [dict size $ends] == 1}]
    set lo 1e9
    set hi -1e9
    dict for {side e} $ends {
        lassign $e a b
        set lo [expr {min($lo, $a)}]
        set hi [expr {max($hi, $b)}]
        set vx [nearest $net $side [expr {$side eq "l" ? $a : $b}]]
        if {$vx eq ""} {set split 0} else {lappend found $side $vx}
    }
    if {$split} {
        dict for {side vx} $found {
            track $net {*}[dict get $ends $side] $ty [list $vx]
        }
        return
    }
    set xs [dict values $found]
    if {$xs eq ""} {
        foreach side {l r} {
            set vx [nearest $net $side [expr {($lo + $hi) / 2.0}]]
            if {$vx ne ""} {lappend xs $vx}
        }
        if {[llength $xs] > 1} {
            set xs [lindex [lsort -command [list closer [expr {($lo + $hi) / 2.0}]] $xs] 0]
        }
    }
    track $net $lo $hi $ty $xs
}

proc closer {x a b} {
    return [expr {abs($a - $x) < abs($b - $x) ? -1 : 1}]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

set y     0.0
set pitch 0.6

proc expand {entry} {
    set nets {}
    foreach net $entry {
        if {[string first % $net] >= 0} {
            lappend nets [half $net p] [half $net n]
        } else {
            lappend nets $net
        }
    }
    return $nets
}

# A row of placed units {unit x orient}, its source and drain tracks below
# (listed bottom up) and its gate tracks above. Nets in one track entry
# share its y and must not overlap.
proc row {kind placed below above {tiekind ""}} {
    global y pitch cells
    set start $y
    set down [dict create]
    set up [dict create]
    foreach entry $below {
        foreach net [expand $entry] {dict set down $net [expr {$y + 0.3}]}
        set y [expr {$y + $pitch}]
    }
    set base [expr {$y + 0.5}]

    set height 0
    set xa 1e9
    set xb -1e9
    foreach p $placed {
        lassign $p u x orient
        lassign $u id model w l nets
        set cell [unitcell $model $w $l]
        lassign [turnbox [dict get $cells $cell bbox] $orient] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        set xa [expr {min($xa, $x + $x1)}]
        set xb [expr {max($xb, $x + $x2)}]
    }
    set y [expr {$base + $height + 0.5}]
    foreach entry $above {
        foreach net [expand $entry] {dict set up $net [expr {$y + 0.15}]}
        set y [expr {$y + $pitch}]
    }

    # units and their stubs
    set span [dict create]
    foreach p $placed {
        lassign $p u x orient
        lassign $u id model w l nets
        set cell [unitcell $model $w $l]
        lassign [turnbox [dict get $cells $cell bbox] $orient] x1 y1 x2 y2
        set oy [expr {$base - $y1}]
        placeunit $cell $id $x $oy $orient
        if {[string match sg13_* $model]} {
            set terms [list D $down G $up S $down]
        } else {
            set terms [list R1 [dict merge $up $down] R2 [dict merge $up $down]]
            set nets [lrange $nets 0 1]
        }
        foreach {label tracks} $terms net $nets {
            if {![dict exists $tracks $net]} {error "$id: no track for $net"}
            lassign [turn [dict get $cells $cell terms $label] $orient] tx ty
            set tx [expr {$x + $tx}]
            set ty [expr {$oy + $ty}]
            set wy [dict get $tracks $net]
            paintbox m1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$wy + ($wy > $ty ? 0.15 : -0.15)}]
            paintsquare via1 $tx $wy 0.2
            set side [expr {$tx < 0 ? "l" : "r"}]
            set key [list $net $wy]
            if {![dict exists $span $key $side]} {
                dict set span $key $side [list $tx $tx]
            } else {
                lassign [dict get $span $key $side] lo hi
                dict set span $key $side [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
            }
        }
    }

    # shared tracks
    foreach entry [concat $below $above] {
        set nets [expand $entry]
        if {[llength $nets] < 2} continue
        set taken {}
        dict for {key ends} $span {
            if {[lindex $key 0] ni $nets} continue
            dict for {side e} $ends {
                lassign $e lo hi
                foreach t $taken {
                    lassign $t a b
                    if {$lo < $b + 0.7 && $hi > $a - 0.7} {error "[lindex $key 0] overlaps on a shared track"}
                }
                lappend taken [list $lo $hi]
            }
        }
    }
    dict for {key ends} $span {
        lassign $key net ty
        tracks $net $ends $ty
    }

    # tie along the top, then the well, a piece a half where the halves
    # stand apart
    set pieces [list [list $xa $xb]]
    set inner [lmap p $placed {expr {abs([lindex $p 1])}}]
    set gap [expr {[tcl::mathfunc::min {*}$inner] - 1.0}]
    if {$gap > 3.0} {set pieces [list [list $xa -$gap] [list $gap $xb]]}
    if {$tiekind ne ""} {
        set supply [expr {$tiekind eq "n" ? "vss" : "vdd"}]
        set tiey [expr {$y + 0.4}]
        foreach piece $pieces {
            lassign $piece a b
            tie $tiekind [expr {$a - 0.4}] [expr {$tiey - 0.18}] [expr {$b + 0.4}] [expr {$tiey + 0.18}]
            for {set vx [expr {$a + 0.5}]} {$vx < $b - 0.3} {set vx [expr {$vx + 3.0}]} {
                paintsquare via1 $vx $tiey 0.2
            }
        }
        if {[llength $pieces] == 1} {
            tracks $supply [dict create l [list $xa 0.0] r [list 0.0 $xb]] $tiey
        } else {
            tracks $supply [dict create l [list $xa $xa]] $tiey
            tracks $supply [dict create r [list $xb $xb]] $tiey
            foreach piece $pieces {
                paintbox m2 [expr {[lindex $piece 0] - 0.2}] [expr {$tiey - 0.15}] [expr {[lindex $piece 1] + 0.2}] [expr {$tiey + 0.15}]
            }
        }
        set y [expr {$tiey + 0.45}]
    }
    if {$kind eq "p"} {
        foreach piece $pieces {
            lassign $piece a b
            paintbox nwell [expr {$a - 1.0}] [expr {$start - 0.4}] [expr {$b + 1.0}] [expr {$y + 0.4}]
        }
    }
    set y [expr {$y + 0.35}]
    return [list $xa $xb $base]
}

# P units from the centre outward at x0, x0 + step ..., N units mirrored
proc halves {punits nunits x0 step} {
    set placed {}
    set i 0
    foreach p $punits n $nunits {
        set x [expr {$x0 + $i * $step}]
        lappend placed [list $p [expr {-$x}] h] [list $n $x 0]
        incr i
    }
    return $placed
}

# units left to right, centred on the centre line
proc across {units step} {
    set n [llength $units]
    set placed {}
    set i 0
    foreach u $units {
        lappend placed [list $u [expr {($i - ($n - 1) / 2.0) * $step}] 0]
        incr i
    }
    return $placed
}

load $top
box 0 0 0 0

# ----------------------------------------------------------------------------
# Clock bus, shielded from the cell by vss
# ----------------------------------------------------------------------------

foreach net {p2b p2 p1b p1 vss vbr cmfb vcmo vss} {
    track $net -48.0 48.0 [expr {$y + 0.3}] [dict get $verticalx $net]
    set y [expr {$y + $pitch}]
}
set y [expr {$y + 0.8}]

# ----------------------------------------------------------------------------
# CMFB switches, under each capacitor column
# ----------------------------------------------------------------------------

proc switches {model w gates side} {
    lassign $gates g1 g2
    set units {}
    foreach sw {A B C D} nets [list "c2t% $g1 vcmo" "c2b% $g1 vbr" "c2t% $g2 out%" "c2b% $g2 cmfb"] {
        lappend units [unit XS${sw}&[expr {$model eq "sg13_lv_nmos" ? "N" : "P"}] $model $w 0.2 $nets $side]
    }
    return $units
}

set colx 40.1
row n [halves [switches sg13_lv_nmos 0.5 {p1 p2} p] [switches sg13_lv_nmos 0.5 {p1 p2} n] $colx 1.2] \
    {vss c2t% c2b% vcmo vbr out% cmfb} {p1 p2} n
set y [expr {$y + 0.7}]
row p [halves [switches sg13_lv_pmos 1 {p1b p2b} p] [switches sg13_lv_pmos 1 {p1b p2b} n] $colx 1.2] \
    {vdd c2t% c2b% vcmo vbr out% cmfb} {p1b p2b} p
set columnbase [expr {$y + 1.0}]

# ----------------------------------------------------------------------------
# Bias resistors and the sink degeneration
# ----------------------------------------------------------------------------

set rows [list \
    [list [unit XRR rppd 1 36 {vbrr vss vss}] 0.0 270] \
    [list [unit XR5& rppd 2 4.0 {sink% vss vss} p] -28.0 90] \
    [list [unit XR5& rppd 2 4.0 {sink% vss vss} n] 28.0 270]]
row r $rows {vss vbrr} {{sinkp sinkn}}
set rows [list \
    [list [unit XRN rppd 1 20 {vcnr vss vss}] -12.0 90] \
    [list [unit XRG rppd 1 1 {cmfb cmg vss}] 12.0 180]]
row r $rows {cmfb vss} {vcnr cmg}

# ----------------------------------------------------------------------------
# NMOS bias
# ----------------------------------------------------------------------------

set units [concat \
    [tat XMB8D  XMB8S  sg13_lv_nmos 2.2  0.13 2 1 {vbr vbr b8m} {b8m vbr vbrr}] \
    [tat XMB11D XMB11S sg13_lv_nmos 1.08 0.13 2 1 {vbr ibias b11m} {b11m ibias vss}] \
    [tat XMBD   XMBS   sg13_lv_nmos 2.0  0.13 2 1 {ibias ibias bm} {bm ibias vss}] \
    [tat XMB1D  XMB1S  sg13_lv_nmos 2.0  0.13 2 1 {vbp ibias b1m} {b1m ibias vss}] \
    [tat XMB3D  XMB3S  sg13_lv_nmos 2.0  0.13 2 1 {vcp ibias b3m} {b3m ibias vss}] \
    [tat XMB6D  XMB6S  sg13_lv_nmos 0.35 0.13 2 1 {vcn vcn b6m} {b6m vcn vcnb}] \
    [tat XMB10D XMB10S sg13_lv_nmos 0.7  0.13 2 1 {vcnb vcn b10m} {b10m vcn vcnr}]]
row n [across $units 1.1] \
    {vss vbrr vcnr vbr ibias vbp {vcp vcnb} vcn {b8m b11m bm b1m b3m b6m b10m}} {vbr ibias vcn} n


# ----------------------------------------------------------------------------
# Sinks and NMOS cascodes
# ----------------------------------------------------------------------------

# TAT groups of one half, one for each slice in slices (# in a name is the
# slice number)
proc groups {drain source slices model w nd ns dnets snets side} {
    set units {}
    foreach k $slices {
        set units [concat $units [tat [string map [list # $k] $drain] [string map [list # $k] $source] \
            $model $w 0.13 $nd $ns $dnets $snets $side]]
    }
    return $units
}

proc sinks {first side} {
    set slices [list $first [incr first] [incr first] [incr first] [incr first]]
    return [groups XM5&D_# XM5&S_# $slices sg13_lv_nmos 2.0 4 2 {cas% cmg 5%m} {5%m cmg sink%} $side]
}

proc cascodes {side} {
    return [groups XM4&D XM4&S {0 1 2 3 4 5 6 7} sg13_lv_nmos 2.0 2 1 {out% vcn 4%m} {4%m vcn cas%} $side]
}

foreach first {1 6} {
    row n [halves [sinks $first p] [sinks $first n] 0.85 1.1] {sink% 5%m cas%} {cmg} n
}
foreach pass {1 2} {
    row n [halves [cascodes p] [cascodes n] 0.85 1.1] {cas% 4%m out%} {vcn} n
}

# tail

set units {}
for {set i 0} {$i < 18} {incr i} {
    lappend units [unit XMTD sg13_lv_nmos 2.0 0.13 {tail ibias tm}]
    lappend units [unit XMTS sg13_lv_nmos 2.0 0.13 {tm ibias vss}]
    lappend units [unit XMTD sg13_lv_nmos 2.0 0.13 {tail ibias tm}]
}
row n [across $units 1.1] {vss tm tail} {ibias} n

# ----------------------------------------------------------------------------
# Input pair, common centroid in its ring
# ----------------------------------------------------------------------------

# Slices of the P (inp) and N (inn) halves, anti-symmetric about the centre
# so that the mirror maps each P slice onto an N slice.
proc slice {half index} {
    if {$half eq "P"} {
        set dnets {foldn inp 1pm}
        set snets {1pm inp tail}
    } else {
        set dnets {foldp inn 1nm}
        set snets {1nm inn tail}
    }
    return [tat XM1${half}D_$index XM1${half}S_$index sg13_lv_nmos 8.0 0.13 3 2 $dnets $snets]
}

set next [dict create P 1 N 1]
set ringbottom [expr {$y + 0.2}]
set y [expr {$y + 1.0}]
foreach order {{P N N P N P P N} {N P P N P N N P}} tracks {
    {tail 1pm 1nm foldn foldp} {tail 1nm 1pm foldp foldn}
} gates {{inp inn} {inn inp}} {
    set units [list [dummy sg13_lv_nmos 8.0 0.13 vss]]
    foreach half $order {
        set units [concat $units [slice $half [dict get $next $half]]]
        dict incr next $half
    }
    lappend units [dummy sg13_lv_nmos 8.0 0.13 vss]
    lassign [row n [across $units 1.1] [concat vss $tracks] [concat $gates vss] n] xa xb
}
set ringtop [expr {$y - 0.8 + 0.0}]
tie n [expr {$xa - 0.76}] $ringbottom [expr {$xb + 0.76}] [expr {$ringbottom + 0.36}]
tie n [expr {$xa - 0.76}] $ringbottom [expr {$xa - 0.4}] [expr {$ringtop - 0.4}]
tie n [expr {$xb + 0.4}] $ringbottom [expr {$xb + 0.76}] [expr {$ringtop - 0.4}]
paintbox m1 [expr {$xa - 0.71}] [expr {$ringbottom + 0.05}] [expr {$xa - 0.3}] [expr {$ringtop - 0.45}]
paintbox m1 [expr {$xb + 0.3}] [expr {$ringbottom + 0.05}] [expr {$xb + 0.71}] [expr {$ringtop - 0.45}]

# ----------------------------------------------------------------------------
# PMOS cascodes and folding sources
# ----------------------------------------------------------------------------

proc pcascodes {side} {
    return [groups XM3&D XM3&S {0 1 2 3 4 5 6 7} sg13_lv_pmos 3.0 2 1 {out% vcp 3%m} {3%m vcp fold%} $side]
}

proc sources {first side} {
    return [groups XM2&D_# XM2&S_# [list $first [incr first]] sg13_lv_pmos 6.0 8 6 {fold% vbp 2%m} {2%m vbp deg%} $side]
}

set y [expr {$y + 0.7}]
foreach pass {1 2 3} {
    row p [halves [pcascodes p] [pcascodes n] 0.85 1.1] {fold% 3%m out%} {vcp} p
}
foreach first {1 3 5} {
    row p [halves [sources $first p] [sources $first n] 0.85 1.1] {deg% 2%m fold%} {vbp} p
}

# ----------------------------------------------------------------------------
# PMOS bias
# ----------------------------------------------------------------------------

set units [concat \
    [tat XMB7D XMB7S sg13_lv_pmos 1.8 0.13 8 6 {vbr vbp b7m} {b7m vbp vfr}] \
    [tat XMB5D XMB5S sg13_lv_pmos 2.0 0.13 4 2 {vcn vbp b5m} {b5m vbp vdd}] \
    [tat XMB2D XMB2S sg13_lv_pmos 2.0 0.13 8 6 {vbp vbp b2m} {b2m vbp vbpr}] \
    [tat XMB4D XMB4S sg13_lv_pmos 0.5 0.13 2 1 {vcp vcp b4m} {b4m vcp vcpb}] \
    [tat XMB9D XMB9S sg13_lv_pmos 3.0 0.13 2 1 {vcpb vcp b9m} {b9m vcp vcpr}]]
row p [across $units 1.1] \
    {{b7m b5m b2m b4m b9m} vcpb vfr vbpr vcpr vbr vcn vcp vbp vdd} {vbp vcp} p

# ----------------------------------------------------------------------------
# Folding resistors and replica resistors
# ----------------------------------------------------------------------------

set y [expr {$y + 0.7}]
set rows [list \
    [list [unit XRF rppd 1 18 {vdd vfr vss}] -20.5 90] \
    [list [unit XRB rppd 1 18 {vdd vbpr vss}] 0.0 270] \
    [list [unit XRC rppd 1 18 {vdd vcpr vss}] 20.5 90]]
foreach k {1 2 3} {
    lappend rows [list [unit XR2P_$k rppd 1 3.0 {vdd degp vss}] [expr {-29.6 - 1.8 * $k}] 0]
    lappend rows [list [unit XR2N_$k rppd 1 3.0 {vdd degn vss}] [expr {29.6 + 1.8 * $k}] 0]
}
row r $rows {{degp degn} vfr vbpr vcpr} {vdd}

# ----------------------------------------------------------------------------
# Capacitor columns
# ----------------------------------------------------------------------------

# Bottom plates of a group are one Metal5 strip that reaches down to its via
# at the net's vertical. Top plates are joined on TopMetal1 and leave on an
# arm to a via stack inside the column, clear of the strip.
set stackx 41.9

proc capgroup {names topnet botnet yfirst sign} {
    global stackx verticalx
    set xc [expr {$sign * 45.0}]
    set ylast [expr {$yfirst + 5.3 * ([llength $names] - 1)}]
    foreach name $names index [lsort -integer [lmap n $names {incr i}]] {
        placeunit [unitcell cap_cmim 3.1 3.1] $name $xc [expr {$yfirst + 5.3 * ($index - 1)}] 0
    }

    set vx [nearest $botnet [expr {$sign < 0 ? "l" : "r"}] $xc]
    set vy [expr {$yfirst - 2.85}]
    paintbox m5 [expr {$xc - 2.15}] [expr {$vy - 0.45}] [expr {$xc + 2.15}] [expr {$ylast + 2.15}]
    paintsquare via4 $vx $vy 0.2
    paintsquare m4 $vx $vy 0.5
    paintsquare via3 $vx $vy 0.2
    land $botnet $vx $vy

    set sx [expr {$sign * $stackx}]
    paintbox m6 [expr {$xc - 0.85}] [expr {$yfirst - 0.85}] [expr {$xc + 0.85}] [expr {$ylast + 0.85}]
    paintbox m6 $xc [expr {$yfirst - 0.85}] [expr {$sx - $sign * 0.75}] [expr {$yfirst + 0.85}]
    paintsquare m5 $sx $yfirst 0.9
    paintsquare via5 $sx $yfirst 0.62
    paintsquare via4 $sx $yfirst 0.2
    paintsquare m4 $sx $yfirst 0.5
    set tx [nearest $topnet [expr {$sign < 0 ? "l" : "r"}] $sx]
    paintbox m4 [expr {min($sx, $tx) - 0.3}] [expr {$yfirst - 0.25}] [expr {max($sx, $tx) + 0.3}] [expr {$yfirst + 0.25}]
    paintsquare via3 $tx $yfirst 0.2
    land $topnet $tx $yfirst
}

foreach side {p n} sign {-1 1} first {0 5} {
    set s [string toupper $side]
    set yc [expr {$columnbase + 3.7}]
    capgroup [list XC2${s}__0] c2t$side c2b$side $yc $sign
    set yc [expr {$yc + 7.3}]
    capgroup [lmap k {0 1 2 3 4 5 6 7 8 9} {string cat XC1${s}__ $k}] out$side cmfb $yc $sign
    set yc [expr {$yc + 9 * 5.3 + 7.3}]
    capgroup [lmap k {0 1 2 3 4} {string cat XCM__ [expr {$first + $k}]}] vcmo vss $yc $sign
}

# ----------------------------------------------------------------------------
# Output common-mode divider, one leg a side
# ----------------------------------------------------------------------------

# Each end leaves on Metal4 to its vertical, over the array's Metal2.
proc resistorend {net x y tx} {
    paintsquare m1 $x $y 0.4
    paintsquare via1 $x $y 0.2
    paintsquare m2 $x $y 0.4
    paintsquare via2 $x $y 0.2
    paintsquare m3 $x $y 0.4
    paintsquare via3 $x $y 0.2
    paintbox m4 [expr {min($x, $tx) - 0.3}] [expr {$y - 0.25}] [expr {max($x, $tx) + 0.3}] [expr {$y + 0.25}]
    paintsquare via3 $tx $y 0.2
    land $net $tx $y
}

set cell [unitcell rppd 0.5 96]
set ym [expr {$columnbase + 50.0}]
placeunit $cell XRM1__0 -40.3 $ym 0
placeunit $cell XRM2__0 40.3 $ym 180
set ends [dict get $cells $cell terms]
lassign [dict get $ends R1] -> r1y
lassign [dict get $ends R2] -> r2y
resistorend vdd  -40.3 [expr {$ym + $r1y}] -38.7
resistorend vcmo -40.3 [expr {$ym + $r2y}] -42.5
resistorend vcmo 40.3 [expr {$ym - $r1y}] 42.5
resistorend vss  40.3 [expr {$ym - $r2y}] 37.9

# ----------------------------------------------------------------------------
# Verticals and ports
# ----------------------------------------------------------------------------

set drawn {}
dict for {key ys} $landings {
    lassign $key net x
    set ys [lsort -real $ys]
    set lo [lindex $ys 0]
    set hi [lindex $ys end]
    if {$lo == $hi} {error "$net has one landing at x = $x"}
    foreach d $drawn {
        lassign $d other ox olo ohi
        if {$other ne $net && abs($ox - $x) < 0.55 && $lo < $ohi + 0.6 && $hi > $olo - 0.6} {
            error "verticals of $net and $other meet at x = $x"
        }
    }
    lappend drawn [list $net $x $lo $hi]
    paintbox m3 [expr {$x - 0.15}] [expr {$lo - 0.15}] [expr {$x + 0.15}] [expr {$hi + 0.15}]
}

set order 0
foreach port {inp inn outp outn ibias p1 p1b p2 p2b vdd vss} {
    incr order
    set x [lindex [dict get $verticalx $port] 0]
    set ys [lsort -real [dict get $landings "$port $x"]]
    set ly [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    box [ongrid $x]um [ongrid $ly]um [ongrid $x]um [ongrid $ly]um
    label $port c m3
    select area label
    port make $order
    select clear
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "sd2_ota bounding box: [box values]"
save $top
gds write $top
quit -noprompt
