# bpcell: rows of devices (gate contact up) over channels of metal2 tracks, trunks on metal3 at the right.
# Each device reaches its channel by metal1 stubs: source and drain down, gate up into the channel above.
# Run from build/layout by `make layout`: writes bpcell.mag and bpcell.gds there.
set cell bpcell
# drawn afresh: an old bpcell.mag would be loaded under the new one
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

# rows top to bottom: {well {model w l source gate drain} ...}; a dummy's gate "-" is tied to its source
# A diode MD beside its copy MY (Y's cascode after them); rect- diode MRD among its eight w copies MRW;
# short dummies at the ends
set pd {pfet_01v8_lvt 8 1 VDD - VDD}
set mrw {pfet_01v8_lvt 7.91 8 VDD ND A}
set rows [list [list p [list $pd {pfet_01v8_lvt 8 8 VDD nb nb} {pfet_01v8_lvt 8 8 VDD nb ny} $pd {pfet_01v8_lvt 2 0.5 ny VBPC Y}]]]
lappend rows [list p [list $pd $mrw $mrw $mrw $mrw {pfet_01v8_lvt 8 8 VDD ND ND} $mrw $mrw $mrw $mrw $pd]]
# short devices next to the sense node: the replica's flip MPR/MPG, the comparator's loads and second
# stage, SIGN's p half, the inverter's supply MPS, VO's capacitor MCO, and the inverter's p half last
lappend rows [list p {{pfet_01v8 1 4 VDD PR PR} {pfet_01v8 1 4 VDD PR RG} {pfet_01v8_lvt 2 1 VDD c1 c1}
    {pfet_01v8_lvt 2 1 VDD c1 c2} {pfet_01v8_lvt 2 1 VDD c2 c3} {pfet_01v8 0.84 0.15 VDD c3 SIGN}
    {pfet_01v8 0.42 4 VDD VBP vi} {pfet_01v8 2 1 VDD VO VDD} {pfet_01v8_lvt 0.42 0.5 vi XIN VO}}]
# the reservoir MCD, cascodes, the comparator (tail, pair, second stage's source, SIGN's n half), then the
# sense node's devices: the trip copy's cascode, the inverter's n half, the replica follower and the n
# follower; wide devices in parallel parts
lappend rows [list n [concat {{nfet_01v8 3 4 VSS vi VSS}} [lrepeat 4 {nfet_01v8 3.955 1 na VBNC A}] {{nfet_01v8 2 1 ne0 VBNC EIN}
    {nfet_01v8 1 1 A VDD nb} {nfet_01v8 2 1 VSS VBN ct} {nfet_01v8 0.42 0.25 ct RG c1} {nfet_01v8 0.42 0.25 ct VO c2}
    {nfet_01v8 1 1 VSS VBN c3} {nfet_01v8 0.42 0.15 VSS c3 SIGN} {nfet_01v8 2 1 nx VBNC XIN}
    {nfet_01v8 0.42 0.5 VSS XIN VO}} [lrepeat 3 {nfet_01v8_lvt 4 0.35 XIN RG RG}] {{nfet_01v8_lvt 0.6 0.35 XIN VO ND}}]]
# p follower in its own n-well on VO (its gate), under the n follower
lappend rows [list x {{pfet_01v8_lvt 2 0.35 XIN VO VSS}}]
# E_c mirror, all L 16 on EIN: ME0 (diode) and MX (trip copy) crossed at the centre with two dummies, one
# W 2 device each like the eight w units MA round them (W 1 halves put MA's copy 15 % high: narrow-width
# V_T), the replica's stacks at the ends (MEF to PR, MEG to XIN: their upper halves in the top row, near
# the sense node), short dummies
set nd {nfet_01v8 2 1 VSS - VSS}
set ma {nfet_01v8 1.9775 16 VSS EIN na}
set me {nfet_01v8 2 16 VSS EIN ne0}
set mx {nfet_01v8 2 16 VSS EIN nx}
lappend rows [list n [list $nd {nfet_01v8 0.5 16 pf1 EIN PR} $ma $ma {nfet_01v8 0.5 16 pg1 EIN XIN} $nd]]
set dx {nfet_01v8 2 16 VSS - VSS}
lappend rows [list n [list $nd $ma $me $dx $ma $nd]]
lappend rows [list n [list $nd $ma $dx $mx $ma $nd]]
lappend rows [list n [list $nd {nfet_01v8 0.5 16 VSS EIN pf1} $ma $ma {nfet_01v8 0.5 16 VSS EIN pg1} $nd]]
# the standing sink on ND (upper half in the middle of the first row, lower half under it) among its eight
# w copies into A, uppers over lowers
set wu {nfet_01v8 0.5 16 ps2 EIN A}
set wl {nfet_01v8 0.5 16 VSS EIN ps2}
lappend rows [list n [list $nd $wu $wu {nfet_01v8 0.5 16 ps1 EIN ND} $wu $wu $nd]]
lappend rows [list n [list $nd $wl $wl {nfet_01v8 0.5 16 VSS EIN ps1} $wl $wl $nd]]
lappend rows [list n [list $nd $wu $wu $wu $wu $nd]]
lappend rows [list n [list $nd $wl $wl $wl $wl $nd]]
# wells: {ring diffusion, its contact, body net, nwell or not}
array set well {p {nsubdiff nsc VDD 1} n {psubdiff psc VSS 0} x {nsubdiff nsc VO 1}}
set ports {VDD VSS XIN EIN Y SIGN VBN VBNC VBP VBPC}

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
# the sense node, the followers' gate, the replica and the comparator's nodes: never on neighbouring
# tracks or trunks (a quiet net, or an empty place, between two of them)
set sens {XIN VO RG c1 c2 c3 SIGN}
proc order {nets} {
    global sens
    set s {}; set q {}
    foreach n $nets { if {[lsearch $sens $n] >= 0} { lappend s $n } else { lappend q $n } }
    set o {}
    foreach n $s {
        if {[llength $o] && [lsearch $sens [lindex $o end]] >= 0} {
            if {[llength $q]} { lappend o [lindex $q 0]; set q [lrange $q 1 end] } else { lappend o "" }
        }
        lappend o $n
    }
    return [concat $o $q]
}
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
    foreach n [order [uniq $upper]] { if {$n ne ""} { lappend tracks $n $yt u }; set yt [expr {$yt - $pitch}] }
    set ygap [expr {$yt + $pitch - 0.3}]
    set yt [expr {$yt - $gap - 0.1}]
    foreach n [order [uniq $lower]] { if {$n ne ""} { lappend tracks $n $yt l }; set yt [expr {$yt - $pitch}] }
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
set want {}
foreach net [concat $ports [dict keys $count]] {
    if {[lsearch $want $net] >= 0} continue
    if {[lsearch $ports $net] < 0 && [llength [dict get $count $net]] < 2} continue
    lappend want $net
}
set k 0
foreach net [order $want] {
    if {$net ne ""} { dict set trunk $net [expr {$xbus + 1.0 * $k}] }
    incr k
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
