cd build/layout
drc off
load ota

# Every row is a line of kit devices with their gates up and their sources and drains down. Each
# net gets one metal2 track in the channel above (gates) or below (sources and drains), and a net
# that leaves the row runs on a metal3 spine in the field beside its column. Even strips of a
# device take its first net, odd strips the second.

set ports {vdd vss inp inm cup cum outp outm cmfb vbn vcn vcp vbp vbtrim trim0 trim1 trim2 trim3
    trim4 round}
set pitch 0.7 ;# track pitch, metal2 0.32 wide

proc q {v} {expr {round($v * 200.0) / 200.0}}

proc paint_box {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via {layer x y} {
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tag {net layer x y} {
    global ports labelled
    if {$net ni $ports || [info exists labelled($net)]} return
    set labelled($net) 1
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $net c $layer
}

proc shift {dx dy} {
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [q [expr {abs($dx)}]]um}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [q [expr {abs($dy)}]]um}
}

# DEVICE
# places one kit device with its diffusion's lower left corner at x y and returns the strip
# centres, the gate centres and the top of the gate contacts
proc device {inst model l w nf x y} {
    global geometry
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf guard 0 topc 1 botc 0
    select cell $inst
    set placed [box values]
    set def [instance list celldef]
    if {![info exists geometry($def)]} {
        set diff [expr {[string match n* $model] ? "ndiff" : "pdiff"}]
        load $def
        select top cell
        set g [list [box values]]
        foreach layer [list $diff ${diff}c metal1] {
            select clear
            select area $layer
            lappend g [select bbox]
        }
        set geometry($def) $g
        load ota
        select cell $inst
    }
    lassign $geometry($def) cell diff contact metal
    set ox [expr {([lindex $placed 0] - [lindex $cell 0]) * 0.005}]
    set oy [expr {([lindex $placed 1] - [lindex $cell 1]) * 0.005}]
    set dx [expr {$x - $ox - [lindex $diff 0] * 0.005}]
    set dy [expr {$y - $oy - [lindex $diff 1] * 0.005}]
    shift $dx $dy
    set x0 [expr {([lindex $contact 0] + 17) * 0.005 + $ox + $dx}]
    set x1 [expr {([lindex $contact 2] - 17) * 0.005 + $ox + $dx}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [q [expr {$x0 + ($x1 - $x0) * $i / $nf}]]
        if {$i > 0} {lappend gates [q [expr {$x0 + ($x1 - $x0) * ($i - 0.5) / $nf}]]}
    }
    set width [expr {([lindex $diff 2] - [lindex $diff 0]) * 0.005}]
    set top [expr {[lindex $metal 3] * 0.005 + $oy + $dy}]
    return [list $strips $gates $top $width]
}

# ROW
# units: {instance model l w nf gate first second}; nets named in order take the first tracks in
# that order. Returns the top of the row.
proc row {column x y units {order {}}} {
    global spine pitch rise
    set type [string index [lindex $units 0 1] 0]
    set power [expr {$type eq "n" ? "vss" : "vdd"}]
    set below [list $power]
    set above {}
    foreach u $units {
        lassign $u inst model l w nf gate a b
        foreach net [list $a $b] {if {$net ni $below} {lappend below $net}}
        if {$gate ni $above} {lappend above $gate}
    }
    set below [concat [lmap n $order {expr {$n in $below ? $n : [continue]}}] \
        [lmap n $below {expr {$n in $order ? [continue] : $n}}]]
    set above [concat [lmap n $order {expr {$n in $above ? $n : [continue]}}] \
        [lmap n $above {expr {$n in $order ? [continue] : $n}}]]
    set level 0
    foreach net $below {
        set track(b,$net) [expr {$y + 0.4 + $level * $pitch}]
        set reach(b,$net) {}
        incr level
    }
    set tap [expr {$y + 0.16 + $level * $pitch}]
    set bottom [expr {$tap + 0.85}]

    # devices and their strips
    set xr $x
    set top 0
    set placed {}
    foreach u $units {
        lassign $u inst model l w nf gate a b
        lassign [device $inst $model $l $w $nf $xr $bottom] strips gates pad width
        set i 0
        foreach s $strips {
            set net [expr {$i % 2 ? $b : $a}]
            paint_box metal1 [expr {$s - 0.13}] [expr {$track(b,$net) - 0.16}] [expr {$s + 0.13}] \
                [expr {$bottom + 0.1}]
            via via1 $s $track(b,$net)
            lappend reach(b,$net) $s
            incr i
        }
        lappend placed [list $gate [lindex $gates 0] [lindex $gates end] $pad]
        if {$pad > $top} {set top $pad}
        set xr [expr {$xr + $width + 0.5}]
    }
    set xr [expr {$xr - 0.5}]

    # gates, above a second tap that keeps the far ends of wide fingers within reach of a tap
    set crown [expr {$top + 0.3}]
    set level 0
    foreach net $above {
        set track(a,$net) [expr {$crown + 1.0 + $level * $pitch}]
        set reach(a,$net) {}
        incr level
    }
    foreach p $placed {
        lassign $p net g0 g1 pad
        set c [q [expr {($g0 + $g1) / 2}]]
        paint_box metal1 [expr {$g0 - 0.1}] [expr {$pad - 0.23}] [expr {$g1 + 0.1}] $pad
        paint_box metal1 [expr {$c - 0.13}] [expr {$pad - 0.1}] [expr {$c + 0.13}] \
            [expr {$track(a,$net) + 0.16}]
        via via1 $c $track(a,$net)
        lappend reach(a,$net) $c
    }

    # body tap, tied to the power track at the spine's end of the row
    set stub [expr {$column eq "left" ? $xr + 0.6 : $x - 0.6}]
    set t0 [expr {$x - 1.0}]
    set t1 [expr {$xr + 1.0}]
    set sub [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    foreach t [list $tap $crown] {
        paint_box $sub $t0 $t $t1 [expr {$t + 0.5}]
        paint_box ${sub}cont [expr {$t0 + 0.12}] [expr {$t + 0.165}] [expr {$t1 - 0.12}] [expr {$t + 0.335}]
        paint_box locali [expr {$t0 + 0.04}] [expr {$t + 0.165}] [expr {$t1 - 0.04}] [expr {$t + 0.335}]
    }
    paint_box locali [expr {$stub - 0.2}] [expr {$tap + 0.165}] [expr {$stub + 0.2}] [expr {$crown + 0.335}]
    paint_box viali [expr {$stub - 0.085}] [expr {$tap + 0.165}] [expr {$stub + 0.085}] [expr {$tap + 0.335}]
    paint_box metal1 [expr {$stub - 0.13}] [expr {$track(b,$power) - 0.16}] [expr {$stub + 0.13}] \
        [expr {$tap + 0.395}]
    via via1 $stub $track(b,$power)
    lappend reach(b,$power) $stub

    # tracks, each carried to its spine if it has one
    set fields [expr {$column eq "left" ? "left" : "right dac"}]
    foreach key [concat [lmap n $below {list b $n}] [lmap n $above {list a $n}]] {
        lassign $key side net
        set key $side,$net
        set lo [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.2}]
        foreach f $fields {
            if {![info exists spine($f,$net)]} continue
            set sx $spine($f,$net)
            set lo [expr {min($lo, $sx - 0.3)}]
            set hi [expr {max($hi, $sx + 0.3)}]
            via via2 $sx $track($key)
            lappend rise($f,$net) $track($key)
        }
        paint_box metal2 $lo [expr {$track($key) - 0.16}] $hi [expr {$track($key) + 0.16}]
        tag $net metal2 [expr {$lo + 0.3}] $track($key)
    }

    set ytop [expr {$crown + 0.16 + 0.8 + [llength $above] * $pitch}]
    if {$type eq "p"} {paint_box nwell [expr {$t0 - 0.3}] $y [expr {$t1 + 0.3}] $ytop}
    return $ytop
}

# spines: one column of metal3 for each net that leaves a row, 0.8 um apart
proc field {column x nets} {
    global spine
    foreach net $nets {
        set spine($column,$net) $x
        set x [expr {$x + 0.8}]
    }
}

proc draw_spine {column net {lo ""} {hi ""}} {
    global spine rise
    set x $spine($column,$net)
    set ys [expr {[info exists rise($column,$net)] ? $rise($column,$net) : {}}]
    if {$lo ne ""} {lappend ys $lo}
    if {$hi ne ""} {lappend ys $hi}
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    paint_box metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    tag $net metal3 $x [expr {$y0 + 0.4}]
    return [list $x $y0 $y1]
}

# metal4 strap from one spine to another of the same net
proc strap {net a b y} {
    global spine
    draw_spine $a $net $y
    draw_spine $b $net $y
    set xa $spine($a,$net)
    set xb $spine($b,$net)
    paint_box metal4 [expr {min($xa, $xb) - 0.2}] [expr {$y - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.2}]
    via via3 $xa $y
    via via3 $xb $y
}

# FLOORPLAN
# Core on the left, bottom to top: tail, input quad, NMOS cascode, PMOS cascode, loads. Its field
# (left) runs the inputs and the cascode nodes low and the outputs high, so no output crosses an
# input. The two sides of each pair are kept a spine or a track apart (tail, vss, vdd between),
# because coupling across a pair counts twice in the differential mode. The trim DAC sits to the
# right at the height of the cascode nodes, with its own field (right) next to the core and its
# internal nets in a field (dac) over its unit sources.
field left 47.0 {inp tail inm casp vss casm outm vdd outp loadp loadm}
field right 56.4 {casp casm vss vdd}
field dac 86.0 {trim0 trim1 trim2 trim3 trim4 round tb0 tb1 tb2 tb3 tb4 rb s0 s1 s2 s3 s4 sr vbtrim}

proc units {prefix model l w nf gate a b n} {
    set list {}
    for {set i 0} {$i < $n} {incr i} {lappend list [list ${prefix}_$i $model $l $w $nf $gate $a $b]}
    return $list
}

# TAIL
set y [row left 2.0 0 [units xtail nfet_01v8 1 10 5 vbn vss tail 5]]

# INPUT QUAD
# ABBA over BAAB, each unit a quarter of its device; the dummies at both ends are tied to vss
set lvt {nfet_01v8_lvt 0.3 5 4}
proc quad {tag order} {
    global lvt
    set list [list [list d${tag}l nfet_01v8_lvt 0.3 5 2 vss vss vss]]
    foreach side [split $order ""] {
        set net [expr {$side eq "A" ? "p" : "m"}]
        lappend list [list xm1${net}_$tag[llength $list] {*}$lvt in$net tail cas$net]
    }
    lappend list [list d${tag}r nfet_01v8_lvt 0.3 5 2 vss vss vss]
}
set y [row left 10.0 $y [quad a ABBA] {inp vss inm casp tail casm}]
# the upper quad ends its gate tracks with vss, which shields them from the cascode row's outm track
set y [row left 10.0 $y [quad b BAAB] {inp inm vss casp tail casm}]
set ycas $y

# NMOS CASCODE
# interdigitated so that both sides see the same gradient
set cascode {}
for {set i 0} {$i < 4} {incr i} {
    lappend cascode [list xm3p_$i nfet_01v8 0.8 15 4 vcn casp outm] [list xm3m_$i nfet_01v8 0.8 15 4 vcn casm outp]
}
set y [row left 2.0 $y $cascode {outm casp vss casm outp}]

# PMOS CASCODE AND LOADS
set cascode {}
for {set i 0} {$i < 5} {incr i} {
    lappend cascode [list xm5p_$i pfet_01v8 0.5 10.75 4 vcp loadp outm] [list xm5m_$i pfet_01v8 0.5 10.75 4 vcp loadm outp]
}
set y [row left 2.0 [expr {$y + 1.0}] $cascode {outm loadp vdd loadm outp}]
set load {}
foreach {i net} {0 p 0 m 1 p 1 m b p b m 2 p 2 m} {
    if {$i eq "b"} {
        lappend load [list xm7b$net pfet_01v8 0.5 9.5 6 cmfb vdd load$net]
    } else {
        lappend load [list xm7a${net}_$i pfet_01v8 0.5 9.5 6 vbp vdd load$net]
    }
}
set ytop [row left 2.0 $y $load {loadp vdd loadm}]

# TRIM DAC
# inverters, then the switches next to the cascode nodes' field and the inverters' pull-ups,
# then the unit sources (1 um fingers at L=2)
set inverters {}
set pullups {}
set switches {}
foreach k {0 1 2 3 4 r} {
    if {$k eq "r"} {
        set in round
        set out rb
    } else {
        set in trim$k
        set out tb$k
    }
    lappend inverters [list xi${k}n nfet_01v8 0.15 0.42 1 $in vss $out]
    lappend pullups [list xi${k}p pfet_01v8 0.15 0.84 1 $in vdd $out]
}
foreach {k w} {0 0.42 1 0.42 2 0.42 3 0.84 4 1.68} {
    lappend switches [list xw${k}p pfet_01v8 0.15 $w 1 tb$k s$k casp] \
        [list xw${k}m pfet_01v8 0.15 $w 1 trim$k s$k casm]
}
lappend switches [list xwrm pfet_01v8 0.15 0.42 1 rb sr casm] [list xwrd pfet_01v8 0.15 0.42 1 round sr vss]
set y [row right 60.0 [expr {$ycas - 12.0}] $inverters]
set y [row right 60.0 $y [concat $switches $pullups] {casp casm}]
set y [row right 60.0 $y [list \
    [list xs0 pfet_01v8 2 1 1 vbtrim vdd s0] [list xs1 pfet_01v8 2 1 2 vbtrim vdd s1] \
    [list xs2 pfet_01v8 2 1 4 vbtrim vdd s2] [list xs3 pfet_01v8 2 1 8 vbtrim vdd s3] \
    [list xsr pfet_01v8 2 1 1 vbtrim vdd sr]]]
set y [row right 60.0 $y [list [list xs4 pfet_01v8 2 1 16 vbtrim vdd s4]]]

# SPINES
foreach net {inp inm tail casp casm loadp loadm} {draw_spine left $net}
foreach net {trim0 trim1 trim2 trim3 trim4 round tb0 tb1 tb2 tb3 tb4 rb s0 s1 s2 s3 s4 sr vbtrim} {
    draw_spine dac $net
}
set yjoin [expr {$ycas + 1.0}]
foreach net {casp casm vss vdd} {
    strap $net left right $yjoin
    set yjoin [expr {$yjoin + 0.8}]
}

# C_U PAIR
# The outputs run up their spines past the loads to two mirrored MIM units above the field, so
# the summing-node plates face away from each other and from every output wire.
set ycap [expr {$ytop + 2.0}]
draw_spine left vdd "" [expr {$ycap - 0.2}]
foreach {net side} {outm -1 outp 1} {
    set xs $spine(left,$net)
    draw_spine left $net "" [expr {$ycap + 1.0}]
    set inst [expr {$net eq "outp" ? "xcup" : "xcum"}]
    set plate [expr {$net eq "outp" ? "cup" : "cum"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w 3.2 l 3.2
    select cell $inst
    lassign [box values] bx0 by0 bx1 by1
    set wide [expr {($bx1 - $bx0) * 0.005}]
    set x0 [expr {$side > 0 ? $xs + 1.2 : $xs - 1.2 - $wide}]
    shift [expr {$x0 - $bx0 * 0.005}] [expr {$ycap - $by0 * 0.005}]
    if {$side > 0} {sideways}
    paint_box metal3 [expr {min($xs, $x0 + $wide / 2) - 0.2}] [expr {$ycap + 0.6}] \
        [expr {max($xs, $x0 + $wide / 2) + 0.2}] [expr {$ycap + 1.3}]
    # top plate sits on the side away from the bottom plate's contacts
    set xt [expr {$x0 + $wide / 2 + $side * 0.75}]
    paint_box metal4 [expr {$xt - 0.3}] [expr {$ycap + 1.5}] [expr {$xt + 0.3}] [expr {$ycap + 2.1}]
    tag $plate metal4 $xt [expr {$ycap + 1.8}]
}

select top cell
gds write ota.gds
quit -noprompt
