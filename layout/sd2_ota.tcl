# ============================================================================
# sd2_ota.tcl  layout of the input OTA with its CMFB
# ============================================================================

# Every unit is its own cell use, named <instance>__<unit>. Devices sit in
# rows with their source and drain wires on Metal2 tracks below the row and
# their gate wires on tracks above it. Tracks reach Metal3 trunks in one
# channel on the right, where the ports are labelled.

set root   [pwd]
set out    build/layout
set top    sd2_ota
set source circuits/sd2_ota.sp

file mkdir $out
foreach old [glob -nocomplain $out/*.mag] {file delete $old}
cd $out
drc off
snap internal
units microns

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

proc microns {value} {
    return [expr {double([string trimright $value u])}]
}

set inst [dict create]
set ports {}
set file [open $root/$source]
foreach line [split [read $file] \n] {
    set line [lindex [split $line \$] 0]
    if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
        set ports $names
        continue
    }
    if {![regexp {^X} $line]} continue
    set fields [regexp -all -inline {\S+} $line]
    set params [dict create m 1]
    foreach field $fields {
        if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {dict set params $key $value}
    }
    set name [lindex $fields 0]
    set at [lsearch -regexp $fields {^(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)$}]
    set model [lindex $fields $at]
    set nets [lrange $fields 1 [expr {$model eq "cap_cmim" ? 2 : 3}]]
    dict set inst $name [dict create model $model nets $nets \
        w [microns [dict get $params w]] l [microns [dict get $params l]] \
        m [dict get $params m]]
}
close $file

# ----------------------------------------------------------------------------
# Unit cells from the kit's generators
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
            set params [list w $w l $l m 1 nf 1 guard 0 topc 1 botc 0 \
                viasrc 0 viadrn 0 viagate 0]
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
    return $name
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paintbox {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc paintsquare {layer x y size} {
    set half [expr {$size / 2.0}]
    paintbox $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc placeunit {cell id x y {orient 0}} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $id
    select clear
}

# substrate or well tie along a row, on Metal1
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {lassign {psd psc} diff cont} else {lassign {nsd nsc} diff cont}
    paintbox $diff $x1 $y1 $x2 $y2
    paintbox m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    paintbox $cont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Unit lists
# ----------------------------------------------------------------------------

set count [dict create]
set dummies 0

proc unit {name} {
    global inst count
    set index [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
    dict set count $name [expr {$index + 1}]
    set device [dict get $inst $name]
    return [list ${name}__$index [dict get $device model] [dict get $device w] \
        [dict get $device l] [dict get $device nets]]
}

proc dummy {like net} {
    global inst dummies
    set device [dict get $inst $like]
    set id DUMMY__$dummies
    incr dummies
    return [list $id [dict get $device model] [dict get $device w] \
        [dict get $device l] [list $net $net $net]]
}

# nd units of first interleaved with ns of second, spread evenly
proc interleave {first second} {
    global inst
    set nd [dict get $inst $first m]
    set ns [dict get $inst $second m]
    set total [expr {$nd + $ns}]
    set units {}
    for {set i 0} {$i < $total} {incr i} {
        set before [expr {int(floor(double($i) * $ns / $total + 0.5))}]
        set after  [expr {int(floor(double($i + 1) * $ns / $total + 0.5))}]
        lappend units [unit [expr {$after > $before ? $second : $first}]]
    }
    return $units
}

# groups of one TAT pair (D S D) alternating between the two halves
proc alternate {pd ps nd ns groups {start p}} {
    set units {}
    for {set g 0} {$g < $groups} {incr g} {
        set side [expr {($g % 2 == 0) == ($start eq "p") ? "p" : "n"}]
        if {$side eq "p"} {lassign [list $pd $ps] d s} else {lassign [list $nd $ns] d s}
        lappend units [unit $d] [unit $s] [unit $d]
    }
    return $units
}

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------

# Each row: kind (n, p, r), unit pitch (0 packs by bounding box), units.
set rows {}

# long resistors, turned to lie along the row
lappend rows [list r 0 [list [unit XRM1] [unit XRM2]] 90]
lappend rows [list r 0 [list [unit XRB] [unit XRC] [unit XRF] [unit XRN] [unit XRR]] 90]

set short {}
foreach name {XR2P_1 XR2P_2 XR2P_3 XR2N_1 XR2N_2 XR2N_3 XR5P XR5N XRG} {
    lappend short [unit $name]
}
lappend rows [list r 0 $short 0]

# bias mirrors and the tail
set bias [concat [interleave XMBD XMBS] [interleave XMB1D XMB1S] \
    [interleave XMB3D XMB3S] [interleave XMB6D XMB6S] [interleave XMB10D XMB10S] \
    [interleave XMB11D XMB11S] [interleave XMB8D XMB8S]]
lappend rows [list n 1.1 $bias 0]
lappend rows [list n 1.1 [interleave XMTD XMTS] 0]

# next unused slices of a sliced TAT, one a letter of order (P or N half)
proc slices {device order} {
    global count
    set row {}
    foreach side $order {
        set slice 1
        while {[dict exists $count ${device}${side}D_$slice]} {incr slice}
        set row [concat $row [interleave ${device}${side}D_$slice ${device}${side}S_$slice]]
    }
    return $row
}

# input pair, common centroid over two rows, dummies at the ends
set pair {}
foreach sides {{P N N P P N N P} {N P P N N P P N}} {
    set row [concat [list [dummy XM1PD_1 vss]] [slices XM1 $sides]]
    lappend row [dummy XM1PD_1 vss]
    lappend pair $row
}
lappend rows [list n 1.1 [lindex $pair 0] 0 ring]
lappend rows [list n 1.1 [lindex $pair 1] 0 ring]

# sinks, slices of the two halves alternating
foreach order {{P N P N P N P N P N} {N P N P N P N P N P}} {
    lappend rows [list n 1.1 [slices XM5 $order] 0]
}

# NMOS cascodes
lappend rows [list n 1.1 [alternate XM4PD XM4PS XM4ND XM4NS 16 p] 0]
lappend rows [list n 1.1 [alternate XM4PD XM4PS XM4ND XM4NS 16 n] 0]

# CMFB switches
set nswitch {}
set pswitch {}
foreach side {P N} {
    foreach sw {A B C D} {
        lappend nswitch [unit XS$sw${side}N]
        lappend pswitch [unit XS$sw${side}P]
    }
}
lappend rows [list n 1.2 $nswitch 0]
lappend rows [list p 1.2 $pswitch 0]

# PMOS cascodes
foreach start {p n p} {
    lappend rows [list p 1.1 [alternate XM3PD XM3PS XM3ND XM3NS 16 $start] 0]
}

# folding sources, two slices of each half a row
foreach order {{P N P N} {N P N P} {P N P N}} {
    lappend rows [list p 1.1 [slices XM2 $order] 0]
}

# PMOS bias
lappend rows [list p 1.1 [concat [interleave XMB2D XMB2S] [interleave XMB4D XMB4S] \
    [interleave XMB9D XMB9S] [interleave XMB5D XMB5S] [interleave XMB7D XMB7S]] 0]

# ----------------------------------------------------------------------------
# Geometry of a row
# ----------------------------------------------------------------------------

set pitch  0.6
set rowgap 0.8

# terminal directions: sources and drains down, gates up
proc terminals {model nets} {
    switch -glob $model {
        sg13_lv_* {return [list [list D [lindex $nets 0] down] [list G [lindex $nets 1] up] \
                               [list S [lindex $nets 2] down]]}
        rppd      {return [list [list R1 [lindex $nets 0] up] [list R2 [lindex $nets 1] down]]}
    }
}

# bounding box and terminal offsets of a cell as placed, turned or not
proc placed {cell orient} {
    global cells
    lassign [dict get $cells $cell bbox] x1 y1 x2 y2
    set terms [dict get $cells $cell terms]
    if {$orient == 90} {
        set turned [dict create]
        dict for {label xy} $terms {
            lassign $xy x y
            dict set turned $label [list $y [expr {-$x}]]
        }
        return [list [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] $turned]
    }
    return [list [list $x1 $y1 $x2 $y2] $terms]
}

# first pass: x of every unit, tracks and heights
set plans {}
set tracks [dict create]
set width 0
foreach row $rows {
    lassign $row kind unitpitch units orient ring
    set x 0.0
    set placed {}
    set down {}
    set up {}
    set height 0
    foreach u $units {
        lassign $u id model w l nets
        set cell [unitcell $model $w $l]
        lassign [placed $cell $orient] bbox terms
        lassign $bbox x1 y1 x2 y2
        if {$unitpitch > 0} {
            set ox [expr {$x + $unitpitch / 2.0}]
            set x [expr {$x + $unitpitch}]
        } else {
            set ox [expr {$x - $x1}]
            set x [expr {$x + $x2 - $x1 + 0.8}]
        }
        set height [expr {max($height, $y2 - $y1)}]
        lappend placed [list $id $cell $ox $y1 $terms [terminals $model $nets]]
        foreach t [terminals $model $nets] {
            lassign $t label net dir
            if {$dir eq "down" && $net ni $down} {lappend down $net}
            if {$dir eq "up" && $net ni $up} {lappend up $net}
        }
    }
    foreach net [concat $down $up] {dict incr tracks $net}
    if {$kind ne "r"} {dict incr tracks [expr {$kind eq "n" ? "vss" : "vdd"}]}
    set width [expr {max($width, $x)}]
    lappend plans [list $kind $placed $down $up $height $x $orient $ring]
}

# ----------------------------------------------------------------------------
# CMFB capacitors
# ----------------------------------------------------------------------------

set capcell [unitcell cap_cmim 3.1 3.1]
set cappitch 5.3
set caprow   6.3
set capsets  {XC1P XC1N XC2P XC2N XCM}
foreach name $capsets {
    foreach net [dict get $inst $name nets] {dict incr tracks $net 2}
}
set width [expr {max($width, 10 * $cappitch)}]

# ----------------------------------------------------------------------------
# Nets that need a trunk
# ----------------------------------------------------------------------------

set trunk [dict create]
dict for {net n} $tracks {
    if {$n > 1 || $net in $ports} {dict set trunk $net {}}
}
foreach net $ports {
    if {![dict exists $trunk $net]} {error "port $net has no wiring"}
}
set landings [dict create]
set wires {}

# Metal2 track between its own ends, or kept until its trunk is placed
proc track {net x1 x2 y} {
    global trunk landings wires
    if {[dict exists $trunk $net]} {
        lappend wires [list $net $x1 $y]
        dict lappend landings $net $y
    } else {
        paintbox m2 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
        box [ongrid $x1]um [ongrid $y]um [ongrid $x1]um [ongrid $y]um
        label $net c m2
    }
}

# ----------------------------------------------------------------------------
# Second pass: draw the rows
# ----------------------------------------------------------------------------

load $top
box 0 0 0 0
set y 0.0
set last r
set ringbottom {}
foreach plan $plans {
    lassign $plan kind placed down up height rowwidth orient ring
    if {$kind ne $last} {set y [expr {$y + 1.5}]}
    set last $kind
    set xa -0.8
    set xb [expr {$rowwidth + 0.8}]

    # guard ring: open its bottom side below the first row
    if {$ring ne "" && $ringbottom eq ""} {
        set ringbottom $y
        tie n $xa $y $xb [expr {$y + 0.36}]
        set y [expr {$y + 0.8}]
    }
    set bottom $y

    # tracks below, devices, tracks above
    set downy [dict create]
    foreach net $down {
        dict set downy $net [expr {$y + 0.3}]
        set y [expr {$y + $pitch}]
    }
    set base [expr {$y + 0.5}]
    set y [expr {$base + $height + 0.5}]
    set upy [dict create]
    foreach net $up {
        dict set upy $net [expr {$y + 0.15}]
        set y [expr {$y + $pitch}]
    }

    # units and their stubs
    set span [dict create]
    foreach p $placed {
        lassign $p id cell ox y1 terms conns
        set oy [expr {$base - $y1}]
        placeunit $cell $id $ox $oy $orient
        foreach c $conns {
            lassign $c label net dir
            lassign [dict get $terms $label] tx ty
            set tx [expr {$ox + $tx}]
            set ty [expr {$oy + $ty}]
            if {$dir eq "down"} {
                set wy [dict get $downy $net]
                paintbox m1 [expr {$tx - 0.13}] [expr {$wy - 0.15}] [expr {$tx + 0.13}] $ty
            } else {
                set wy [dict get $upy $net]
                paintbox m1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$wy + 0.15}]
            }
            paintsquare via1 $tx $wy 0.2
            set key "$net $wy"
            if {[dict exists $span $key]} {
                lassign [dict get $span $key] lo hi
                dict set span $key [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
            } else {
                dict set span $key [list $tx $tx]
            }
        }
    }
    dict for {key ends} $span {
        lassign $key net wy
        track $net {*}$ends $wy
    }

    # substrate or well tie on top, then the well
    if {$kind ne "r"} {
        set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
        set tiey [expr {$y + 0.4}]
        tie $kind $xa [expr {$tiey - 0.18}] $xb [expr {$tiey + 0.18}]
        for {set vx [expr {$xa + 0.5}]} {$vx < $xb - 0.3} {set vx [expr {$vx + 5.0}]} {
            paintsquare via1 $vx $tiey 0.2
        }
        track $supply [expr {$xa + 0.4}] $xb $tiey
        set y [expr {$tiey + 0.6}]
    }
    if {$kind eq "p"} {
        paintbox nwell [expr {$xa - 0.6}] [expr {$bottom - 0.5}] [expr {$xb + 0.6}] [expr {$y + 0.5}]
    }

    # guard ring sides, closed by the tie of the last ring row
    if {$ring ne ""} {
        set ringtop [expr {$tiey + 0.18}]
        tie n $xa $ringbottom [expr {$xa + 0.36}] $ringtop
        tie n [expr {$xb - 0.36}] $ringbottom $xb $ringtop
    }
    set y [expr {$y + $rowgap}]
}

# ----------------------------------------------------------------------------
# Capacitor rows: bottom plates joined on Metal5, top plates on TopMetal1
# ----------------------------------------------------------------------------

set y [expr {$y + 2.0}]
set capwires {}
foreach name $capsets {
    lassign [dict get $inst $name nets] topnet botnet
    set center [expr {$y + 2.15}]
    set n [dict get $inst $name m]
    for {set i 0} {$i < $n} {incr i} {
        placeunit $capcell ${name}__$i [expr {2.15 + $i * $cappitch}] $center
    }

    set by [expr {$center - 1.65}]
    set ty [expr {$center + 0.5}]
    lappend capwires [list $botnet $topnet $center]
    dict lappend landings $botnet $by
    dict lappend landings $topnet $ty

    set y [expr {$y + $caprow}]
}

# ----------------------------------------------------------------------------
# Trunks, packed into columns by their extent
# ----------------------------------------------------------------------------

set spans {}
dict for {net -} $trunk {
    set ys [lsort -real [dict get $landings $net]]
    set lo [expr {[lindex $ys 0] - 0.8}]
    set hi [expr {max([lindex $ys end], $lo + 1.8) + 0.15}]
    lappend spans [list $net $lo $hi]
}
set channel [expr {$width + 2.0}]
set columns {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net lo hi
    set column 0
    while {$column < [llength $columns] && [lindex $columns $column] > $lo - 1.0} {incr column}
    if {$column == [llength $columns]} {lappend columns $hi} else {lset columns $column $hi}
    set tx [expr {$channel + $column * 0.6}]
    dict set trunk $net $tx
    paintbox m3 [expr {$tx - 0.15}] $lo [expr {$tx + 0.15}] $hi
    box [ongrid $tx]um [ongrid [expr {$lo + 0.3}]]um [ongrid $tx]um [ongrid [expr {$lo + 0.3}]]um
    label $net c m3
    set order [lsearch $ports $net]
    if {$order >= 0} {
        select area label
        port make [expr {$order + 1}]
        select clear
    }
}

# tracks to their trunks
foreach wire $wires {
    lassign $wire net x1 y
    set tx [dict get $trunk $net]
    paintbox m2 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$tx + 0.15}] [expr {$y + 0.15}]
    paintsquare via2 $tx $y 0.2
}

# capacitor plates to their trunks
foreach wire $capwires {
    lassign $wire botnet topnet center
    set tx [dict get $trunk $botnet]
    set by [expr {$center - 1.65}]
    paintbox m5 0 [expr {$center - 2.15}] [expr {$tx + 0.5}] [expr {$center - 1.15}]
    paintsquare m4 $tx $by 0.5
    paintsquare via4 $tx $by 0.2
    paintsquare via3 $tx $by 0.2

    set tx [dict get $trunk $topnet]
    set ty [expr {$center + 0.5}]
    paintbox m6 2.15 [expr {$center - 0.3}] [expr {$tx + 0.85}] [expr {$center + 1.35}]
    paintsquare m5 $tx $ty 0.9
    paintsquare m4 $tx $ty 0.5
    paintsquare via5 $tx $ty 0.62
    paintsquare via4 $tx $ty 0.2
    paintsquare via3 $tx $ty 0.2
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "sd2_ota bounding box: [box values]"
save $top
gds write $top
quit -noprompt
