# ------------------------------------------------------------------------
# haapole_core.tcl  layout of the drawn filter core
# ------------------------------------------------------------------------
# Device sizes and nets are read from spice/haapole_core.spice, so a size
# change in the netlists needs no edit here. Placement is written below.

set root [pwd]
set magdir [file join $root build layout mag]
set gds_path [file join $root build layout haapole_core.gds]

# The old GDS goes first, so that a run that stops early leaves none behind
file delete -force $magdir $gds_path
file mkdir $magdir
cd $magdir

# ------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------

proc spice_read {path {lib {}}} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set cell ""
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $tok 0]]
        if {$key eq "" || [string index $key 0] eq "*"} continue
        if {$key eq ".include"} {
            set lib [spice_read [file join [file dirname $path] [lindex $tok 1]] $lib]
        } elseif {$key eq ".subckt"} {
            set cell [lindex $tok 1]
            set ports {}
            set params {}
            foreach t [lrange $tok 2 end] {
                if {[regexp {^(\w+)=(.*)$} $t -> k v]} {
                    dict set params $k $v
                } elseif {$t ne "params:"} {
                    lappend ports $t
                }
            }
            dict set lib $cell [dict create ports $ports params $params elements {}]
        } elseif {$key eq ".ends"} {
            set cell ""
        } elseif {$cell ne ""} {
            dict with lib $cell {lappend elements $tok}
        }
    }
    return $lib
}

# Parameters are made doubles, because Tcl divides two integers to an
# integer (268/kin gave 26 for 26.8).
proc param_eval {__params __value} {
    dict for {__key __number} $__params {set $__key [expr {double($__number)}]}
    set value [string trim $__value "{}"]
    regsub -all {\m([A-Za-z_]\w*)\M(?!\s*\()} $value {$\1} value
    if {[catch {expr double($value)} r]} {error "cannot evaluate $__value"}
    return $r
}

# Flattens one subcircuit instance into {name model nets w l}. Wire
# estimates are dropped and 0 V probes are merged into their first net.
proc flatten {lib cell nets overrides {prefix ""}} {
    set params [dict merge [dict get $lib $cell params] $overrides]
    set map {}
    foreach port [dict get $lib $cell ports] net $nets {dict set map $port $net}
    set out {}
    set alias {}
    foreach tok [dict get $lib $cell elements] {
        set name $prefix[lindex $tok 0]
        set kind [string tolower [string index $name [string length $prefix]]]
        if {$kind eq "c"} continue
        set terms {}
        set args {}
        foreach t [lrange $tok 1 end] {
            if {[regexp {^(\w+)=(.*)$} $t -> k v]} {dict set args $k $v} else {lappend terms $t}
        }
        set mapped {}
        foreach t $terms {
            if {[dict exists $map $t]} {lappend mapped [dict get $map $t]} else {lappend mapped $prefix$t}
        }
        if {$kind eq "v"} {
            lappend alias [lindex $mapped 1] [lindex $mapped 0]
            continue
        }
        set model [lindex $terms [expr {[llength $mapped] - 1}]]
        set mapped [lrange $mapped 0 end-1]
        if {[dict exists $lib $model]} {
            set sub {}
            dict for {k v} $args {dict set sub $k [param_eval $params $v]}
            lappend out {*}[flatten $lib $model $mapped $sub $name.]
        } elseif {[string match *diode* $model]} {
            continue
        } else {
            set w [expr {[dict exists $args w] ? [param_eval $params [dict get $args w]] : 0}]
            set l [expr {[dict exists $args l] ? [param_eval $params [dict get $args l]] : 0}]
            lappend out [list $name $model $mapped $w $l]
        }
    }
    set result {}
    foreach dev $out {
        lassign $dev name model nets w l
        set nets [string map $alias $nets]
        lappend result [list $name $model $nets $w $l]
    }
    return $result
}

proc instance_of {lib cell inst} {
    foreach tok [dict get $lib $cell elements] {
        if {[lindex $tok 0] ne $inst} continue
        set terms {}
        set args {}
        foreach t [lrange $tok 1 end] {
            if {[regexp {^(\w+)=(.*)$} $t -> k v]} {dict set args $k $v} else {lappend terms $t}
        }
        return [list [lrange $terms 0 end-1] [lindex $terms end] $args]
    }
    error "no instance $inst in $cell"
}

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------
# All coordinates are in um and kept on the 5 nm grid.

proc g {x} {return [expr {round($x * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box [g [expr {$x - $half}]]um [g [expr {$y - $half}]]um \
        [g [expr {$x + $half}]]um [g [expr {$y + $half}]]um
    sky130::via${kind}_draw
}

# Reads the rectangles of a generated cell back from its .mag file.
proc geom {def} {
    writeall force $def
    set f [open $def.mag]
    set layer ""
    set rects {}
    set unit 0.01
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {set unit [expr {0.01 * $num / $den}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && $layer ne "checkpaint"} {
            dict lappend rects $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $f
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# One generated cell per distinct device, reused by every copy.
set defs {}
proc devdef {type args} {
    global defs here
    set key [list $type {*}$args]
    if {[dict exists $defs $key]} {return [dict get $defs $key]}
    load scratch
    box 0 0 0 0
    set inst probe[dict size $defs]
    magic::gencell sky130::$type $inst {*}$args
    set def [lindex [instance list celldef $inst] 0]
    set rects [geom $def]
    set all {}
    dict for {layer list} $rects {lappend all {*}$list}
    set entry [dict create name $def rects $rects bounds [bounds $all]]
    dict set defs $key $entry
    load $here
    return $entry
}

proc place {def x y} {
    getcell [dict get $def name] child 0 0 parent [g $x]um [g $y]um
}

# ------------------------------------------------------------------------
# Leaf cell builder
# ------------------------------------------------------------------------
# A leaf is a row of devices, gates aligned on y = 0, above a channel of
# metal2 tracks, one per net. Every terminal drops to its track on metal3.
# MIM units sit below the channel and rise to it.

set pitch 0.8

proc mos_unit {type w l nf nets} {
    global cur
    lassign $nets d g s
    set pmos [string match *pfet* $type]
    set def [devdef $type w [g $w] l $l nf $nf guard 0 topc 0 botc 1]
    set rects [dict get $def rects]
    set diffc [dict get $rects [expr {$pmos ? "pdiffc" : "ndiffc"}]]
    set polyc [dict get $rects polycont]
    lassign [bounds $polyc] px1 py1 px2 py2
    lassign [dict get $def bounds] bx1 by1 bx2 by2
    set gy [expr {($py1 + $py2) / 2.0}]
    set width [expr {max($bx2 - $bx1 + 1.0, 2.8)}]
    set xc [expr {[dict get $cur x] + $width / 2.0}]
    set ox [expr {$xc - ($bx1 + $bx2) / 2.0}]
    set oy [expr {-$gy}]
    place $def $ox $oy
    lassign [bounds $diffc] dx1 dy1 dx2 dy2
    set top [expr {$dy2 + $oy}]
    set ys [expr {$top + 0.5}]
    set yd [expr {$top + 1.2}]
    set xs [expr {$xc - 0.8}]
    set xd $xc
    set xg [expr {$xc + 0.8}]

    # source and drain straps
    set cols [lsort -real -index 0 $diffc]
    set sx [list $xs]
    set dxs [list $xd]
    set i 0
    foreach c $cols {
        lassign $c a b cc dd
        set x [expr {($a + $cc) / 2.0 + $ox}]
        set y [expr {$i % 2 ? $yd : $ys}]
        rect metal1 [expr {$x - 0.115}] [expr {$dd + $oy - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.13}]
        via 1 $x $y
        if {$i % 2} {lappend dxs $x} else {lappend sx $x}
        incr i
    }
    rect metal2 [tcl::mathfunc::min {*}$sx] [expr {$ys - 0.18}] [tcl::mathfunc::max {*}$sx] [expr {$ys + 0.18}]
    rect metal2 [tcl::mathfunc::min {*}$dxs] [expr {$yd - 0.18}] [tcl::mathfunc::max {*}$dxs] [expr {$yd + 0.18}]
    via 2 $xs $ys
    via 2 $xd $yd

    # gate bar
    rect metal1 [expr {$px1 + $ox + 0.04}] -0.115 [expr {max($px2 + $ox - 0.04, $xg)}] 0.115
    via 1 $xg 0
    via 2 $xg 0

    drop $xs $ys $s
    drop $xd $yd $d
    drop $xg 0 $g
    dict set cur top [expr {max([dict get $cur top], $yd + 0.5, $by2 + $oy)}]
    dict set cur bottom [expr {min([dict get $cur bottom], $by1 + $oy)}]
    advance [g [expr {$width + 0.6}]]
}

proc res_unit {l nx nets} {
    global cur
    set def [devdef sky130_fd_pr__res_high_po_0p35 w 0.35 l [g [expr {$l / $nx}]] nx $nx snake 1 guard 0]
    lassign [dict get $def bounds] bx1 by1 bx2 by2
    set ox [expr {[dict get $cur x] + 2.0 - $bx1}]
    set oy [expr {1.5 - $by1}]
    place $def $ox $oy
    set rects [dict get $def rects]
    set ends [lsort -real -index 1 [lsort -real -index 0 [dict get $rects xpolycontact]]]

    # A single segment has one end on top, so each end steps aside on
    # metal1 to keep the two drops apart.
    set step [expr {$nx == 1 ? 0.9 : 0}]
    set side -1
    foreach c $ends net [lrange $nets 0 1] {
        lassign $c a b cc dd
        set x [expr {($a + $cc) / 2.0 + $ox}]
        set y [expr {($b + $dd) / 2.0 + $oy}]
        set xv [expr {$x + $side * $step}]
        set side 1
        rect locali [expr {$a + $ox}] [expr {$b + $oy}] [expr {$cc + $ox}] [expr {$dd + $oy}]
        if {![dict exists $rects viali]} {
            box [g [expr {$x - 0.085}]]um [g [expr {$y - 0.5}]]um [g [expr {$x + 0.085}]]um [g [expr {$y + 0.5}]]um
            sky130::mcon_draw
        }
        rect metal1 [expr {min($x, $xv) - 0.115}] [expr {$y - 0.13}] [expr {max($x, $xv) + 0.115}] [expr {$y + 0.13}]
        via 1 $xv $y
        via 2 $xv $y
        drop $xv $y $net
    }
    dict set cur top [expr {max([dict get $cur top], $by2 + $oy)}]
    advance [g [expr {$bx2 - $bx1 + 4.0}]]
}

proc tap_unit {net pwell} {
    global cur
    set x [expr {[dict get $cur x] + 1.0}]
    dict lappend cur taps $x
    set diff [expr {$pwell ? "psd" : "nsd"}]
    set cont [expr {$pwell ? "psc" : "nsc"}]
    rect $diff [expr {$x - 0.25}] 0.9 [expr {$x + 0.25}] 2.7
    rect $cont [expr {$x - 0.085}] 1.0 [expr {$x + 0.085}] 2.6
    rect locali [expr {$x - 0.085}] 0.92 [expr {$x + 0.085}] 2.68
    box [g [expr {$x - 0.085}]]um 1.2um [g [expr {$x + 0.085}]]um 2.4um
    sky130::mcon_draw
    via 1 $x 1.8
    via 2 $x 1.8
    drop $x 1.8 $net
    dict set cur top [expr {max([dict get $cur top], 3.2)}]
    advance 2.6
}

proc advance {dx} {
    global cur
    dict set cur x [g [expr {[dict get $cur x] + $dx}]]
}

# Tap rows under the gates and over the straps keep every diffusion
# within the 15 um latch-up distance. The group's tap unit joins them.
proc tap_strips {well x1 x2 top} {
    global cur
    set pwell [expr {$well eq "vss"}]
    set diff [expr {$pwell ? "psd" : "nsd"}]
    set cont [expr {$pwell ? "psc" : "nsc"}]
    set ytop [expr {$top + 0.8}]
    foreach y [list -1.5 $ytop] {
        rect $diff [expr {$x1 - 0.3}] [expr {$y - 0.25}] [expr {$x2 - 0.3}] [expr {$y + 0.25}]
        rect $cont [expr {$x1 - 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
        rect locali [expr {$x1 - 0.18}] [expr {$y - 0.085}] [expr {$x2 - 0.42}] [expr {$y + 0.085}]
    }
    foreach x [dict get $cur taps] {
        if {$x > $x1 && $x < $x2} {
            rect $diff [expr {$x - 0.25}] -1.5 [expr {$x + 0.25}] $ytop
            rect locali [expr {$x - 0.085}] -1.5 [expr {$x + 0.085}] $ytop
        }
    }
    dict set cur top [expr {$ytop + 0.25}]
    dict set cur bottom [expr {min([dict get $cur bottom], -1.75)}]
}

# A terminal that drops to its track, or rises to it when y < 0
proc drop {x y net} {
    global cur
    dict lappend cur drops [list $x $y $net]
}

proc cap_unit {w l top bottom} {
    global cur
    set def [devdef sky130_fd_pr__cap_mim_m3_1 w [g $w] l [g $l]]
    set rects [dict get $def rects]
    lassign [bounds [dict get $rects metal3]] mx1 my1 mx2 my2
    lassign [bounds [dict get $rects mimcap]] cx1 cy1 cx2 cy2

    # slide right until both columns are clear of the device drops
    for {set try 0} {$try < 400} {incr try} {
        set ox [expr {[dict get $cur capx] - $mx1}]
        set xt [free_x [expr {$cx1 + $ox + 1.0}] [expr {($cx1 + $cx2) / 2.0 + $ox}]]
        set xb [free_x [expr {$mx1 + $ox - 4.5}] [expr {$mx1 + $ox - 1.5}]]
        if {$xt ne "" && $xb ne ""} break
        dict set cur capx [expr {[dict get $cur capx] + 0.5}]
    }
    set oy [expr {[dict get $cur capy] - $my2}]
    place $def $ox $oy
    set yv [expr {$my2 + $oy + 2.0}]
    rect metal4 [expr {$xt - 0.5}] [expr {($cy1 + $cy2) / 2.0 + $oy}] [expr {$xt + 0.5}] [expr {$yv + 0.2}]
    via 3 $xt $yv
    dict lappend cur rises [list $xt $yv $top]

    # The bottom plate leaves through a tab on its left, because metal3
    # must keep 1.34 um from the MIM edge.
    rect metal3 [expr {$xb - 0.15}] [expr {$my2 + $oy - 3.0}] [expr {$mx1 + $ox + 0.1}] [expr {$my2 + $oy - 2.0}]
    dict lappend cur rises [list $xb [expr {$my2 + $oy - 3.0}] $bottom]
    dict set cur capx [g [expr {$mx2 + $ox + 6.5}]]
    dict set cur capbottom [expr {min([dict get $cur capbottom], $my1 + $oy)}]
}

# Lowest x in [lo, hi] that keeps a metal3 pitch from every vertical
proc free_x {lo hi} {
    global cur pitch
    set taken {}
    foreach d [concat [dict get $cur drops] [dict get $cur rises]] {lappend taken [lindex $d 0]}
    for {set x $lo} {$x <= $hi} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach t $taken {
            if {abs($t - $x) < $pitch + 0.05} {set ok 0; break}
        }
        if {$ok} {return [g $x]}
    }
    return ""
}

proc split_fingers {w fmax k} {
    set nf [expr {max(1, int(ceil($w / $fmax - 1e-6)))}]
    set nf [expr {int(ceil(double($nf) / $k)) * $k}]
    return $nf
}

# groups: {well {units}}, well "vss" for NMOS, "-" for resistors,
# otherwise the n-well net. A unit is an instance, NAME:K for 1/K of it,
# dummy:NAME for one shorted finger, or tap.
proc leaf {cell devices ports groups caplist opts} {
    global cur pitch
    set fmax [dict get $opts fmax]
    set rseg [dict get $opts rseg]
    set table {}
    foreach d $devices {dict set table [lindex $d 0] $d}
    global here
    set placed {}
    set here $cell
    load $cell
    set cur [dict create x 3.0 top 0 bottom 0 drops {} rises {} taps {} capx 6.5 capy 0 capbottom 0]

    # device row
    foreach group $groups {
        lassign $group well units
        set x0 [dict get $cur x]
        set top0 [dict get $cur top]
        dict set cur top 0
        foreach unit $units {
            if {$unit eq "tap"} {
                tap_unit $well [expr {$well eq "vss"}]
                continue
            }
            set share 1
            set dummy 0
            if {[regexp {^dummy:(.*)$} $unit -> unit]} {set dummy 1}
            regexp {^(.*):(\d+)$} $unit -> unit share
            lassign [dict get $table $unit] name model nets w l
            if {[string match *res_high_po* $model]} {
                set nx [expr {$l < 6.0 ? 1 : max(2, 2 * int(ceil($l / (2.0 * $rseg))))}]
                res_unit $l $nx $nets
                dict set placed $name 1
                continue
            }
            set nf [split_fingers $w $fmax $share]
            set fw [expr {$w / $nf}]
            if {$dummy} {
                mos_unit $model $fw $l 1 [list $well $well $well]
                continue
            }
            if {[lindex $nets 3] ne $well} {error "$cell $name: bulk [lindex $nets 3] placed in $well"}
            mos_unit $model $fw $l [expr {$nf / $share}] $nets
            dict incr placed $name
        }
        if {$well ne "-"} {tap_strips $well $x0 [dict get $cur x] [dict get $cur top]}
        if {$well ne "vss" && $well ne "-"} {
            rect nwell [expr {$x0 - 0.5}] [expr {[dict get $cur bottom] - 0.4}] \
                [expr {[dict get $cur x] - 0.1}] [expr {[dict get $cur top] + 0.3}]
        }
        dict set cur top [expr {max($top0, [dict get $cur top])}]
        advance 3
    }
    set rowbottom [dict get $cur bottom]

    # channel
    set nets $ports
    foreach d [dict get $cur drops] {
        if {[lsearch -exact $nets [lindex $d 2]] < 0} {lappend nets [lindex $d 2]}
    }
    foreach c $caplist {
        lassign [dict get $table [lindex $c 0]] name model cnets
        foreach n $cnets {if {[lsearch -exact $nets $n] < 0} {lappend nets $n}}
    }
    set ytop [expr {$rowbottom - 2.0}]
    set track {}
    set i 0
    foreach n $nets {
        dict set track $n [expr {$ytop - $i * $pitch}]
        incr i
    }
    set ybottom [expr {$ytop - ($i - 1) * $pitch}]

    # MIM units
    dict set cur capy [expr {$ybottom - 3.0}]
    foreach c $caplist {
        lassign $c inst count
        lassign [dict get $table $inst] name model cnets w l
        set side [expr {sqrt($w * $l / $count)}]
        cap_unit $side $side {*}$cnets
        dict set placed $name 1
    }

    # verticals and tracks
    set ends {}
    foreach d [concat [dict get $cur drops] [dict get $cur rises]] {
        lassign $d x y n
        set yt [dict get $track $n]
        rect metal3 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
        via 2 $x $yt
        dict lappend ends $n $x
    }
    set portys {}
    foreach n $nets {
        set xs [expr {[dict exists $ends $n] ? [dict get $ends $n] : {}}]
        set x1 [expr {[lsearch -exact $ports $n] >= 0 ? 0 : [tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] + 0.2 : 1.0}]
        set yt [dict get $track $n]
        rect metal2 $x1 [expr {$yt - 0.2}] $x2 [expr {$yt + 0.2}]
        if {[lsearch -exact $ports $n] >= 0} {dict set portys $n $yt}
    }

    foreach d $devices {
        set name [lindex $d 0]
        if {![dict exists $placed $name]} {error "$cell: $name is not placed"}
    }
    set width [expr {max([dict get $cur x], [dict get $cur capx])}]
    set bottom [expr {min($ybottom - 1.0, [dict get $cur capbottom] - 1.0)}]
    return [dict create ports $portys bounds [list 0 $bottom $width [expr {[dict get $cur top] + 1.0}]]]
}

# ------------------------------------------------------------------------
# Assembly of a level from its children
# ------------------------------------------------------------------------
# Children are stacked on the right of a spine column, one metal3 spine per
# net; parent ports leave on metal2 stubs below the stack.

proc assemble {cell ports children} {
    global pitch built here
    set here $cell
    load $cell
    set nets $ports
    set uses {}
    foreach child $children {
        lassign $child sub map
        dict for {p n} $map {dict lappend uses $n $p}
    }
    dict for {n list} $uses {
        if {[lsearch -exact $nets $n] < 0 && [llength $list] > 1} {lappend nets $n}
    }
    set xc [expr {[llength $nets] * $pitch + 4.0}]
    set spine {}
    set i 0
    foreach n $nets {
        dict set spine $n [expr {1.5 + $i * $pitch}]
        incr i
    }
    set ys {}
    set y 0
    set right 0
    foreach child $children {
        lassign $child sub map
        lassign [dict get $built $sub bounds] x1 y1 x2 y2
        set oy [expr {$y - $y1}]
        getcell $sub child 0 0 parent [g $xc]um [g $oy]um
        dict for {p n} $map {
            if {[lsearch -exact $nets $n] < 0} continue
            set py [expr {[dict get $built $sub ports $p] + $oy}]
            set x [dict get $spine $n]
            rect metal2 [expr {$x - 0.2}] [expr {$py - 0.2}] [expr {$xc + 0.5}] [expr {$py + 0.2}]
            via 2 $x $py
            dict lappend ys $n $py
        }
        set y [expr {$y + $y2 - $y1 + 12.0}]
        set right [expr {max($right, $xc + $x2)}]
    }
    set portys {}
    set i 0
    foreach n $ports {
        set py [expr {-3.0 - $i * $pitch}]
        set x [dict get $spine $n]
        rect metal2 0 [expr {$py - 0.2}] [expr {$x + 0.2}] [expr {$py + 0.2}]
        via 2 $x $py
        dict lappend ys $n $py
        dict set portys $n $py
        incr i
    }
    dict for {n list} $ys {
        set x [dict get $spine $n]
        rect metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$list] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$list]
    }
    dict set built $cell [dict create ports $portys \
        bounds [list 0 [expr {-4.0 - [llength $ports] * $pitch}] $right [expr {$y - 12.0}]]]
}

# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------

set lib [spice_read [file join $root spice haapole_core.spice]]

proc leaf_devices {lib parent inst} {
    lassign [instance_of $lib $parent $inst] nets model args
    if {$model eq "ta2"} {
        lassign [instance_of $lib ta2 xta] nets model args
    }
    set ports [dict get $lib $model ports]
    return [list $ports [flatten $lib $model $ports $args]]
}

proc child_map {lib parent inst child} {
    global built
    lassign [instance_of $lib $parent $inst] nets model args
    set map {}
    foreach p [dict get $lib $model ports] n $nets {dict set map $p $n}
    return [list $child $map]
}

# ------------------------------------------------------------------------
# DDCC
# ------------------------------------------------------------------------
# The input wells follow ABBA (wp, wn, wn, wp), each half with its own
# pseudo-resistors and tap. The loads and the PPF pair are interdigitated
# with a dummy at each end. The well release timer and its logic take a
# group of their own on each rail.

set ddcc_groups {
    {vss {xen1 xen3 xsb xsc xsd1 xsd2 xswn xrsw xb0a xb0b xb1 xb2 xmcb xmca tap}}
    {vss {xtsnk xt1n xt2n xt3n xjna xjnb tap}}
    {vss {dummy:xm5 xm5:2 xm6:2 xm7:2 xm8:2 xm8:2 xm7:2 xm6:2 xm5:2 dummy:xm5 tap}}
    {vss {xm10 xm10c xm11 xm11c tap}}
    {vdd {xen2 xen4 xsp xsr xsg xswp xp0 xmcp xm12 xm9 xhdr tap}}
    {vdd {xtpre xt1p xt2p xt3p xjpa xjpb tap}}
    {vcm {xrep tap}}
    {wp  {xm1:2 xrp1.xm1 xrp1.xm2 xrp2.xm1 xspp tap}}
    {wn  {xm2:2 xrn1.xm1 xrn1.xm2 xrn2.xm1 xspn tap}}
    {wn  {xm2:2 xrn2.xm2 xrn3.xm1 xrn3.xm2 xjn tap}}
    {wp  {xm1:2 xrp2.xm2 xrp3.xm1 xrp3.xm2 xjp tap}}
    {-   {xrz}}
}

# CB units alternate between the two wells along the row
proc ddcc_caps {lib units} {
    set order {}
    for {set i 0} {$i < $units} {incr i} {
        set set {xcp1 xcn1 xcp2 xcn2 xcp3 xcn3}
        if {$i % 2} {set set [lreverse $set]}
        foreach c $set {lappend order [list $c $units]}
    }
    return [linsert $order 0 {xcc 1} {xtcap 1}]
}

# ------------------------------------------------------------------------
# TA
# ------------------------------------------------------------------------
# inp and inn wells follow ABBA as well. The mirror devices are
# interdigitated with a dummy at each end.

set ta_groups {
    {vss {xenn xonn xbpass xbgnd xgpass xgnass xdpoff xdnoff xapoff xanoff xnsw xclmpn xset1 xset2 xset3 xset4 xsink1 xsink2 tap}}
    {vss {dummy:xdiop xdiop:2 xmirp:2 xmirp:2 xdiop:2 xdion:2 xmirn:2 xmirn:2 xdion:2 dummy:xdion tap}}
    {vdd {xenp xonp xgpoff xgnoff xqsw xclmpp tap}}
    {vdd {dummy:xdpm xdpm:2 xmpo:2 xmpo:2 xdpm:2 dummy:xdpm tap}}
    {inp {xrepp:2 xpairp:2 xinj tap}}
    {inn {xrepn:2 xpairn:2 tap}}
    {inn {xrepn:2 xpairn:2 tap}}
    {inp {xrepp:2 xpairp:2 tap}}
    {-   {xrlinp xrlinn xrdp xrmp xrdn xrmn xrdpm xrmpo}}
}

# ------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------

set built {}

foreach {cell parent inst rseg} {
    ddcc1 ddta1 xddcc 40
    ta1   ddta1 xta   80
    taneg ddta1 xneg  100
    ddcc2 ddta2 xddcc 40
    ta2   ddta2 xta   80
} {
    lassign [leaf_devices $lib $parent $inst] ports devices
    if {[string match ddcc* $cell]} {
        set cb [lindex [lsearch -inline -index 0 $devices xcp1] 3]
        set units [expr {int(ceil($cb * $cb / 900.0))}]
        set units [expr {max(2, $units)}]
        dict set built $cell [leaf $cell $devices $ports $ddcc_groups [ddcc_caps $lib $units] \
            [dict create fmax 20 rseg $rseg]]
    } else {
        dict set built $cell [leaf $cell $devices $ports $ta_groups {} \
            [dict create fmax 20 rseg $rseg]]
    }
}

assemble ddta1 [dict get $lib ddta1 ports] [list \
    [child_map $lib ddta1 xddcc ddcc1] [child_map $lib ddta1 xta ta1] [child_map $lib ddta1 xneg taneg]]
assemble ddta2 [dict get $lib ddta2 ports] [list \
    [child_map $lib ddta2 xddcc ddcc2] [child_map $lib ddta2 xta ta2]]
assemble haapole_core [dict get $lib haapole_core ports] [list \
    [child_map $lib haapole_core xddta1 ddta1] [child_map $lib haapole_core xddta2 ddta2]]

# ------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------

load haapole_core
set index 1
dict for {n y} [dict get $built haapole_core ports] {
    box 0um [g [expr {$y - 0.2}]]um 1um [g [expr {$y + 0.2}]]um
    label $n c metal2
    port make $index
    incr index
}
lassign [dict get $built haapole_core bounds] x1 y1 x2 y2
puts "haapole_core bounds: [format %.1f [expr {$x2 - $x1}]] x [format %.1f [expr {$y2 - $y1}]] um"

cellname delete scratch
gds write $gds_path
quit -noprompt
