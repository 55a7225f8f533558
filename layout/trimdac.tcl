# trimdac: rows of devices (gate contact up) over channels of metal2 tracks, trunks on metal3 at the right.
# Each device reaches its channel by metal1 stubs: source and drain down, gate up into the channel above.
# Run from build/layout by `make layout`: writes trimdac.mag and trimdac.gds there.
set cell trimdac
# drawn afresh: an old trimdac.mag would be loaded under the new one
file delete -force $cell.mag
load $cell
units microns
snap internal
drc off

proc g {v} { return [expr {round($v * 200) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
proc v1 {x y} {
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    r metal2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# unit: W 1 L 4, each its own device; R pr0 (20), F pf (16), A u4 (4), B u3 (2), C u2 (1),
# Z bit 0 series stack (5), S bit 1 stack (2); every group point-symmetric about the centre but C
set plan {
    {R F R F A R F R F R}
    {F R B R F R A R F R}
    {F Z1 Z2 S1 C Z3 S2 Z4 Z5 F}
    {R F R B R F R A R F}
    {R F R F R A F R F R}
}
array set sd {R {VDD pr0} F {VDD pf} A {VDD u4} B {VDD u3} C {VDD u2}
    Z1 {VDD m01} Z2 {m01 m02} Z3 {m02 m03} Z4 {m03 m04} Z5 {m04 u0} S1 {VDD m1} S2 {m1 u1}}
# rows top to bottom: {well {model w l source gate drain} ...}; a dummy's gate "-" is tied to its source
set pd {pfet_01v8 1 4 VDD - VDD}
set rows [list [list p [lrepeat 12 $pd]]]
foreach line $plan {
    set items [list $pd]
    foreach u $line { lappend items [list pfet_01v8 1 4 [lindex $sd($u) 0] PR [lindex $sd($u) 1]] }
    lappend rows [list p [lappend items $pd]]
}
lappend rows [list p [lrepeat 12 $pd]]
# cascodes (0.42 um of width per unit), then each bit's steering switches beside its inverters
set pr {{pfet_01v8 8.4 2 pr0 VBPC PR} {pfet_01v8 6.72 2 pf VBPC EOUT} {pfet_01v8 1.68 2 u4 VBPC c4}
    {pfet_01v8 0.84 2 u3 VBPC c3} {pfet_01v8 0.42 2 u2 VBPC c2} {pfet_01v8 0.42 2 u1 VBPC c1}
    {pfet_01v8 0.42 2 u0 VBPC c0}}
set nr {}
foreach k {4 3 2 1 0} {
    lappend pr [list pfet_01v8 0.42 0.5 c$k TB$k EOUT] [list pfet_01v8 0.42 0.5 c$k TD$k DUMP] \
        [list pfet_01v8 0.84 0.15 VDD T$k TB$k] [list pfet_01v8 0.84 0.15 VDD TB$k TD$k]
    lappend nr [list nfet_01v8 0.42 0.15 VSS T$k TB$k] [list nfet_01v8 0.42 0.15 VSS TB$k TD$k]
}
lappend rows [list p $pr]
# E_nom flip: MI0 (IE diode) and MI1, each two W 1 fingers, crossed (A B over B A), short dummies at the
# ends, at the right of the rows; the inverters' n halves and the flip's cascodes beside it
set nd {nfet_01v8 1 1 VSS - VSS}
lappend rows [list n [concat $nr {{nfet_01v8 2 1 ni0 VBNC IE} {nfet_01v8 2 1 ni1 VBNC PR}} \
    [list $nd {nfet_01v8 1 16 VSS IE ni0} {nfet_01v8 1 16 VSS IE ni1} $nd]]]
lappend rows [list n [list $nd {nfet_01v8 1 16 VSS IE ni1} {nfet_01v8 1 16 VSS IE ni0} $nd]]
# wells: {ring diffusion, its contact, body net, nwell or not}
array set well {p {nsubdiff nsc VDD 1} n {psubdiff psc VSS 0}}
set ports {VDD VSS IE T4 T3 T2 T1 T0 EOUT DUMP VBN VBNC VBP VBPC}

# kit devices (nf 1, gate contact on top), one cell per size; diffusion centre and gate contact gap
proc device {model w l} {
    global made
    if {![info exists made($model,$w,$l)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model tmp w $w l $l nf 1 guard 0 full_metal 1 topc 1 botc 0
        select cell tmp
        set made($model,$w,$l) [instance list celldef]
        delete
    }
    return $made($model,$w,$l)
}
array set dcen {pfet_01v8 -0.18 pfet_01v8_lvt -0.18 nfet_01v8 -0.155 nfet_01v8_lvt -0.155}
array set ggap {pfet_01v8 0.205 pfet_01v8_lvt 0.205 nfet_01v8 0.16 nfet_01v8_lvt 0.16}

set pitch 0.45
proc uniq {l} { set o {}; foreach n $l { if {$n ne "-" && [lsearch -exact $o $n] < 0} { lappend o $n } }; return $o }
# channel i lies above row i: upper tracks for the sources and drains of row i-1, lower for the gates of
# row i, and a gap between them where a well ends (guard rings)
# rows end on one line at the right, next to the trunks
proc width {items} { set x -0.62; foreach d $items { set x [expr {$x + [lindex $d 2] + 1.2}] }; return $x }
set wmax 0.0
foreach row $rows { set wmax [expr {max($wmax, [width [lindex $row 1]])}] }
set nrow [llength $rows]
set y 0.0
set chan {}
for {set i 0} {$i <= $nrow} {incr i} {
    set upper {}; set lower {}
    if {$i > 0} { foreach d [lindex $rows $i-1 1] { lappend upper [lindex $d 3] [lindex $d 5] } }
    if {$i < $nrow} { foreach d [lindex $rows $i 1] { lappend lower [lindex $d 4] } }
    set gap 0.0
    if {$i == 0 || $i == $nrow} {
        set gap 2.0
    } elseif {[lindex $rows $i-1 0] ne [lindex $rows $i 0]} {
        set gap [expr {[lindex $well([lindex $rows $i-1 0]) 3] && [lindex $well([lindex $rows $i 0]) 3] ? 5.0 : 4.0}]
    }
    set tracks {}
    set yt [expr {$y - 0.5}]
    foreach n [uniq $upper] { lappend tracks $n $yt u; set yt [expr {$yt - $pitch}] }
    set ygap [expr {$yt + $pitch - 0.3}]
    set yt [expr {$yt - $gap - 0.1}]
    foreach n [uniq $lower] { lappend tracks $n $yt l; set yt [expr {$yt - $pitch}] }
    # inside a well, a tap stripe at the channel's bottom, just over the row
    if {$gap == 0} {
        set ygap [expr {$yt + $pitch - 0.75}]
        set yt [expr {$yt - 1.0}]
    }
    lappend chan [list $tracks $ygap $gap]
    set y [expr {$yt + $pitch - 0.5}]
    if {$i == $nrow} break
    # the row, diffusion bottoms on one line
    set h 0.0
    foreach d [lindex $rows $i 1] {
        lassign $d m w l
        set h [expr {max($h, $w + $ggap($m) + 0.23)}]
    }
    set base [expr {$y - 0.3 - $h}]
    set x [expr {$wmax - [width [lindex $rows $i 1]]}]
    lappend lefts $x
    set placed {}
    foreach d [lindex $rows $i 1] {
        lassign $d m w l
        set xc [expr {$x + $l / 2.0 + 0.29}]
        getcell [device $m $w $l] child 0 0 parent [g $xc] [g [expr {$base + $w / 2.0 - $dcen($m)}]]
        lappend placed [list $xc $base $d]
        set x [expr {$xc + $l / 2.0 + 0.91}]
    }
    lappend rowinfo $placed
    set y [expr {$base - 0.5}]
}
set ybot $y

proc ytrack {c net part} {
    foreach {n yt p} [lindex $c 0] { if {$n eq $net && $p eq $part} { return $yt } }
    error "no track for $net"
}
# stubs: source and drain down to the channel below, gate up to the channel above
set ends {}
for {set i 0} {$i < $nrow} {incr i} {
    foreach p [lindex $rowinfo $i] {
        lassign $p xc base d
        lassign $d m w l s gn dn
        set xs [expr {$xc - $l / 2.0 - 0.145}]
        set xd [expr {$xc + $l / 2.0 + 0.145}]
        foreach {net xx} [list $s $xs $dn $xd] {
            set yt [ytrack [lindex $chan $i+1] $net u]
            r metal1 [expr {$xx - 0.115}] $yt [expr {$xx + 0.115}] [expr {$base + 0.1}]
            v1 $xx $yt
            dict lappend ends "$net $yt" $xx
        }
        set gb [expr {$base + $w + $ggap($m)}]
        if {$gn eq "-"} {
            r metal1 [expr {$xs - 0.115}] [expr {$base + $w - 0.1}] [expr {$xs + 0.115}] [expr {$gb + 0.23}]
            r metal1 [expr {$xs - 0.115}] $gb [expr {$xc - $l / 2.0 + 0.1}] [expr {$gb + 0.23}]
        } else {
            set yt [ytrack [lindex $chan $i] $gn l]
            r metal1 [expr {$xc - 0.13}] [expr {$gb + 0.115}] [expr {$xc + 0.13}] $yt
            v1 $xc $yt
            dict lappend ends "$gn $yt" $xc
        }
    }
}

# guard rings on local interconnect round each well's rows, and tap stripes across the channels inside
# (every diffusion within 15 um of a tap); a ring is tied where its body net's tracks cross its right side
set xr [expr {$wmax + 1.0}]
proc regionleft {j} {
    global rows lefts
    set m [lindex $lefts $j]
    for {set k $j} {$k < [llength $rows] && [lindex $rows $k 0] eq [lindex $rows $j 0]} {incr k} {
        set m [expr {min($m, [lindex $lefts $k])}]
    }
    return [expr {$m - 1.5}]
}
set xl [regionleft 0]
proc side {diff cont x1 y1 x2 y2} {
    r $diff [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    r locali [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    r $cont [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}
set ties {}
set top [expr {[lindex $chan 0 1] - [lindex $chan 0 2] + 0.9}]
for {set i 1} {$i <= $nrow} {incr i} {
    lassign [lindex $chan $i] tracks ygap gap
    lassign $well([lindex $rows $i-1 0]) diff cont body nw
    if {$gap == 0} {
        side $diff $cont $xl $ygap $xr $ygap
        continue
    }
    set bot [expr {$ygap - 0.9}]
    foreach {a b c d} [list $xl $bot $xr $bot  $xl $top $xr $top  $xl $bot $xl $top  $xr $bot $xr $top] {
        side $diff $cont $a $b $c $d
    }
    if {$nw} { r nwell [expr {$xl - 0.6}] [expr {$bot - 0.6}] [expr {$xr + 0.6}] [expr {$top + 0.6}] }
    lappend ties $body $bot $top
    set top [expr {$ygap - $gap + 0.9}]
    if {$i < $nrow} { set xl [regionleft $i] }
}
proc tie {x y} {
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    v1 $x $y
}

# trunks: one per net with tracks in two channels, or a port; ports labelled at the cell's bottom edge
set xbus [expr {$xr + 2.0}]
set count {}
dict for {key xs} $ends { dict lappend count [lindex $key 0] [lindex $key 1] }
set trunk {}
foreach net [concat $ports [dict keys $count]] {
    if {[dict exists $trunk $net]} continue
    if {[lsearch $ports $net] < 0 && [llength [dict get $count $net]] < 2} continue
    dict set trunk $net [expr {$xbus + 0.7 * [dict size $trunk]}]
}
dict for {key xs} $ends {
    lassign $key net yt
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    if {[dict exists $trunk $net]} {
        set xb [dict get $trunk $net]
        v2 $xb $yt
    }
    r metal2 $xa [expr {$yt - 0.13}] $xb [expr {$yt + 0.13}]
    foreach {body bot top} $ties { if {$net eq $body && $yt > $bot && $yt < $top} { tie $xr $yt } }
}
dict for {net xt} $trunk {
    set ys [list [expr {$ybot + 1.0}]]
    if {[dict exists $count $net]} { set ys [dict get $count $net] }
    set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {[lsearch $ports $net] >= 0} {
        set ya [expr {$ybot - 0.5}]
        r metal3 [expr {$xt - 0.2}] $ya [expr {$xt + 0.2}] $yb
        box values [g [expr {$xt - 0.2}]] [g $ya] [g [expr {$xt + 0.2}]] [g [expr {$ya + 0.4}]]
        label $net c metal3
        port make
    } else {
        r metal3 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$xt + 0.2}] $yb
    }
}

select top cell
puts "$cell: [box values] um"
save $cell
gds write $cell
quit -noprompt
