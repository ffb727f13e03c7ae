# vdl_line: Vernier delay line, drawn from the kit's device generators (analog/vdl_line.spice)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vdl_line.tcl
# units um; writes build/layout/*.mag and build/vdl_line.gds

set out [file normalize build]
file mkdir $out/layout
cd $out/layout
snap internal
drc off

# drawing helpers
proc f {v} { return [format %.3f $v] }
proc bx {x1 y1 x2 y2} { box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um }
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# vias centred on (x, y), with the kit's own surrounds
proc v1 {x y} { bx [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw }
proc v2 {x y} { bx [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw }
proc v3 {x y} { bx [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw }
proc v12 {x y} { v1 $x $y; v2 $x $y }
# m3 column from y1 to y2 at x
proc col {x y1 y2} { rect m3 [expr {$x-0.19}] [expr {min($y1,$y2)-0.165}] [expr {$x+0.19}] [expr {max($y1,$y2)+0.165}] }
# m4 rail, 0.8 wide
proc rail {y x1 x2 {hw 0.4}} { rect m4 $x1 [expr {$y-$hw}] $x2 [expr {$y+$hw}] }
proc lab {name layer x y} { bx [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; label $name c $layer }
# a port's place, labelled in port order at the end
proc pin {name layer x y} { global pin; if {![info exists pin($name)]} { set pin($name) [list $layer $x $y] } }

# devices
# generator geometry, centred on (x, y): strips at pitch p, pads at w/2 + 0.32 (p) or 0.275 (n),
# guard ring at w/2 + 0.83 (p) or 0.785 (n); split strips (half) put even strips' metal low and odd
# strips' high, so that the drain and source columns barely face each other
set half {viasrc -40 viadrn +40}
proc pitch {l} { if {$l < 0.26} { return 0.48 } else { return [expr {$l + 0.29}] } }
proc sx {x l nf i} { expr {$x + ($i - $nf/2.0)*[pitch $l]} }
proc gx {x l nf j} { expr {$x + ($j - ($nf-1)/2.0)*[pitch $l]} }
proc dev {name type x y w l nf args} {
    if {[string match *pfet* $type]} { set ring {viagt 100} } else { set ring {viagb 100} }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 {*}$ring {*}$args
    select cell $name
    set b [box values]
    set hw [expr {[magic::i2u [expr {[lindex $b 2]-[lindex $b 0]}]]/2.0}]
    set hh [expr {[magic::i2u [expr {[lindex $b 3]-[lindex $b 1]}]]/2.0}]
    move to [f [expr {$x-$hw}]]um [f [expr {$y-$hh}]]um
    select clear
    return $hw
}
# m2 bar joining strips i0, i0+2, ... at height y
proc sd {x l nf i0 y {x2 {}}} {
    set xs {}
    for {set i $i0} {$i <= $nf} {incr i 2} { lappend xs [sx $x $l $nf $i] }
    if {$x2 ne {}} { lappend xs $x2 }
    set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$a-0.13}] [expr {$y-0.13}] [expr {$b+0.13}] [expr {$y+0.13}]
    for {set i $i0} {$i <= $nf} {incr i 2} { v1 [sx $x $l $nf $i] $y }
}
# m1 bar over the gate contacts at height y (all fingers), stretched to x2
proc gbar {x l nf y {x2 {}}} {
    set hp [expr {max(0.145, $l/2.0-0.02)}]
    set a [expr {[gx $x $l $nf 0]-$hp}]; set b [expr {[gx $x $l $nf [expr {$nf-1}]]+$hp}]
    if {$x2 ne {}} { set a [expr {min($a,$x2-0.18)}]; set b [expr {max($b,$x2+0.18)}] }
    rect m1 $a [expr {$y-0.115}] $b [expr {$y+0.115}]
}

# delay cell: 27 um pitch, nmos row at y = 0, pmos row at y = 10.1; 6 um fingers in the starving
# pair and the output pmos, 4.8 um in the pull-down
set yp 10.1
set ytap 5.0
set yvdd [expr {$yp+4.5}]; set yvbp [expr {$yp+5.7}]
set yvss -4.55; set yvbn -5.75
set cw 27.0

proc cell {name buf} {
    global yp ytap yvdd yvbp yvss yvbn cw half
    load $name -silent
    # pmos row: starving pmos 180/30, reset pmos 3, output pmos 36/6
    dev msp2 pfet_01v8 8.74 $yp 6 0.15 30 {*}$half
    dev mp1 pfet_01v8 19.23 $yp 3 0.15 1 {*}$half
    dev mp2 pfet_01v8 23.96 $yp 6 0.15 6 viasrc +40 viadrn -40
    # nmos row: starving nmos 72/12 (not in the buffer), lvt 14.4/3 pull-down, lvt 3 output
    if {!$buf} { dev msn1 nfet_01v8 12.56 0 6 0.15 12 {*}$half }
    dev mn1 nfet_01v8_lvt 19.23 0 4.8 0.15 3 {*}$half
    dev mn2 nfet_01v8_lvt 23.96 0 3 0.15 1 {*}$half

    # rails across the cell, abutting the next
    rail $yvbp 0 $cw; rail $yvdd 0 $cw; rail $yvss 0 $cw; rail $yvbn 0 $cw

    # p2: starving pmos drain to output pmos source
    sd 8.74 0.15 30 1 [expr {$yp+1.2}]
    sd 23.96 0.15 6 0 [expr {$yp+1.2}] 8.74
    # vdd: starving pmos source and pmos rings
    sd 8.74 0.15 30 0 [expr {$yp-1.5}]
    foreach x {2.5 7.3 12.1} {
        v2 $x [expr {$yp-1.5}]; v12 $x [expr {$yp+3.83}]; col $x [expr {$yp-1.5}] $yvdd; v3 $x $yvdd
    }
    sd 19.23 0.15 1 0 [expr {$yp-0.6}]
    v2 18.99 [expr {$yp-0.6}]; v12 18.99 [expr {$yp+2.33}]; col 18.99 [expr {$yp-0.6}] $yvdd; v3 18.99 $yvdd
    v12 24.5 [expr {$yp+3.83}]; col 24.5 [expr {$yp+3.83}] $yvdd; v3 24.5 $yvdd
    # starving pmos gate: vbp, or bufbp in the buffer (strap above the rails)
    gbar 8.74 0.15 30 [expr {$yp+3.32}]; gbar 8.74 0.15 30 [expr {$yp-3.32}]
    set ytop [expr {$buf ? $yvbp+1.2 : $yvbp}]
    foreach x {4.9 9.7 14.5} {
        v12 $x [expr {$yp-3.32}]; v12 $x [expr {$yp+3.32}]; col $x [expr {$yp-3.32}] $ytop; v3 $x $ytop
    }
    if {$buf} { rail $ytop 4.5 14.9 }

    # in: reset pmos gate (bottom contact) and pull-down gate
    gbar 19.23 0.15 1 [expr {$yp-1.82}]; gbar 19.23 0.15 1 [expr {$yp+1.82}] 19.43
    gbar 19.23 0.15 3 2.675; gbar 19.23 0.15 3 -2.675
    foreach y [list [expr {$yp-1.82}] 2.675 -2.675] { v12 19.23 $y }
    col 19.23 [expr {$yp-1.82}] -2.675
    v3 19.23 $ytap; rail $ytap 0 19.43 0.2

    # a: reset pmos drain, pull-down drain, output gates
    sd 19.23 0.15 1 1 [expr {$yp+0.6}] 22.0
    sd 19.23 0.15 3 0 -1.1 22.0
    gbar 23.96 0.15 6 [expr {$yp+3.32}] 22.0; gbar 23.96 0.15 6 [expr {$yp-3.32}] 22.0
    gbar 23.96 0.15 1 1.775 22.0; gbar 23.96 0.15 1 -1.775 24.16
    foreach y [list [expr {$yp+3.32}] [expr {$yp-3.32}] 1.775] { v12 22.0 $y }
    foreach y [list [expr {$yp+0.6}] -1.1] { v2 22.0 $y }
    col 22.0 [expr {$yp+3.32}] -1.1

    # out: output drains to the next cell's input
    sd 23.96 0.15 6 1 [expr {$yp-1.5}]
    sd 23.96 0.15 1 1 0.6 23.96
    v2 23.96 [expr {$yp-1.5}]; v2 23.96 0.6; col 23.96 [expr {$yp-1.5}] 0.6
    v3 23.96 $ytap; rail $ytap 23.76 $cw 0.2

    # n1 and vss
    if {!$buf} {
        sd 12.56 0.15 12 1 1.1
        sd 19.23 0.15 3 1 1.1 12.56
        sd 12.56 0.15 12 0 -1.1
        foreach x {12.32 15.2} {
            v2 $x -1.1; v12 $x -3.785; col $x -1.1 $yvss; v3 $x $yvss
        }
        # vbn: starving nmos gate
        gbar 12.56 0.15 12 3.275; gbar 12.56 0.15 12 -3.275
        foreach x {10.4 14.24} {
            v12 $x 3.275; v12 $x -3.275; col $x 3.275 $yvbn; v3 $x $yvbn
        }
    } else {
        # buffer: pull-down source on vss
        sd 19.23 0.15 3 1 1.1 15.0
        v2 15.0 1.1; col 15.0 1.1 $yvss; v3 15.0 $yvss
    }
    v12 18.4 -3.185; col 18.4 -3.185 $yvss; v3 18.4 $yvss
    sd 23.96 0.15 1 0 -0.6 23.3
    v2 23.3 -0.6; v12 23.3 -2.285; col 23.3 -0.6 $yvss; v3 23.3 $yvss
    save $name
}

cell vdl_cell 0
cell vdl_buf 1

# top: buffer, 12 cells, bias at the left, DAC rows below
load vdl_line -silent
getcell vdl_buf child 0 0 parent 0 0
for {set k 0} {$k < 12} {incr k} {
    getcell vdl_cell child 0 0 parent [f [expr {$cw*($k+1)}]]um 0
}
set xr [expr {13*$cw}]
set xl -14.0
rail $yvbp $xl 0; rail $yvdd $xl 0; rail $yvss $xl 0; rail $yvbn $xl 0

# mirror: nmos diode 2.4, mirror nmos 2.4, pmos diode 6/2, gate caps 4x4
dev mdn nfet_01v8 -5.5 0 2.4 0.15 1
dev mnm nfet_01v8 -2.5 0 2.4 0.15 1
dev mcn nfet_01v8 -10.5 0 4 4 1
dev mdp pfet_01v8 -3.0 $yp 3 0.15 2
dev mcp pfet_01v8 -9.0 $yp 4 4 1
# vss: sources, cap, rings
foreach x {-5.74 -2.74} {
    v12 $x -0.5; v12 $x -1.985; col $x -0.5 $yvss; v3 $x $yvss
}
foreach x {-12.645 -8.355} {
    v12 $x -1.0; v12 $x -2.785; col $x -1.0 $yvss; v3 $x $yvss
}
# vbn: diode drain and gates
sd -5.5 0.15 1 1 0.5 -4.3
rect m1 -5.645 -1.59 -2.355 -1.36
gbar -5.5 0.15 1 1.475 -5.3; gbar -2.5 0.15 1 1.475 -2.3
v12 -4.3 -1.475; v2 -4.3 0.5; col -4.3 0.5 $yvbn; v3 -4.3 $yvbn
gbar -10.5 4 1 -2.275
v12 -10.5 -2.275; col -10.5 -2.275 $yvbn; v3 -10.5 $yvbn
# vbp: mirror drain, pmos diode, cap
sd -2.5 0.15 1 1 0.5 -1.6
sd -3.0 0.15 2 1 [expr {$yp-1.0}] -1.6
gbar -3.0 0.15 2 [expr {$yp+1.82}] -1.6; gbar -3.0 0.15 2 [expr {$yp-1.82}] -1.6
foreach y [list [expr {$yp+1.82}] [expr {$yp-1.82}]] { v12 -1.6 $y }
foreach y [list 0.5 [expr {$yp-1.0}]] { v2 -1.6 $y }
col -1.6 0.5 $yvbp; v3 -1.6 $yvbp
gbar -9.0 4 1 [expr {$yp+2.32}]
v12 -9.0 [expr {$yp+2.32}]; col -9.0 [expr {$yp+2.32}] $yvbp; v3 -9.0 $yvbp
# vdd: pmos diode sources, cap, rings
sd -3.0 0.15 2 0 [expr {$yp+1.0}]
foreach x {-3.48 -2.52} {
    v2 $x [expr {$yp+1.0}]; v12 $x [expr {$yp+2.33}]; col $x [expr {$yp+1.0}] $yvdd; v3 $x $yvdd
}
foreach x {-11.145 -6.855} {
    v12 $x [expr {$yp+1.0}]; v12 $x [expr {$yp+2.83}]; col $x [expr {$yp+1.0}] $yvdd; v3 $x $yvdd
}

# DAC: pmos legs at L = 20 um, 3.36 um fingers (3.36 um = 8 units of 0.42 um), four rows
# row: list of {name w nf gate}; rows at 7 um pitch, each with a vdd strap over the rings'
# tops and a vbn strap under the devices, joined by spines at the ends
set rows {
    {{r7 3.36 12 ds7} {mk 3.36 2 vss} {f4 3.36 2 ds4}}
    {{r8a 3.36 12 ds8} {f5 3.36 4 ds5}}
    {{r8b 3.36 12 ds8} {f3 3.36 1 ds3} {f2 1.68 1 ds2} {f1 0.84 1 ds1} {f0 0.42 1 ds0}}
    {{f6 3.36 8 ds6}}
}
set xvdd -0.5; set xvbn [expr {$xr-6.0}]
set yrow -9.9
set ylow 0
foreach row $rows {
    set ys [expr {$yrow+2.51}]; set yb [expr {$yrow-2.51}]
    rail $ys [expr {$xvdd-0.2}] [expr {$xvbn+0.2}]; rail $yb [expr {$xvdd-0.2}] [expr {$xvbn+0.2}]
    v3 $xvdd $ys; v3 $xvbn $yb
    set x 0.5
    foreach d $row {
        lassign $d name w nf g
        set hw [expr {$nf/2.0*20.29 + 0.57 + 0.265}]
        set xc [expr {$x + $hw}]
        dev $name pfet_01v8 $xc $yrow $w 20 $nf
        set t [expr {$nf > 1 ? 0.9 : 0.0}]
        set yr [expr {$w/2.0 + 0.83}]
        # sources to vdd, drains to vbn
        sd $xc 20 $nf 0 [expr {$yrow+$t}]
        sd $xc 20 $nf 1 [expr {$yrow-$t}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [sx $xc 20 $nf $i]
            if {$i % 2 == 0} {
                v2 $xs [expr {$yrow+$t}]; v12 $xs [expr {$yrow+$yr}]
                col $xs [expr {$yrow+$t}] $ys; v3 $xs $ys
            } else {
                v2 $xs [expr {$yrow-$t}]; col $xs [expr {$yrow-$t}] $yb; v3 $xs $yb
            }
        }
        # gate: code bit, labelled on its contact bar
        set yg [expr {$yrow + $w/2.0 + 0.32}]
        gbar $xc 20 $nf $yg
        set gxs [expr {[gx $xc 20 $nf 0] + 5.0}]
        set gate($name) [list $gxs $yg]
        if {$g ne "vss"} { pin $g m1 [expr {$gxs + 2.0}] $yg }
        set x [expr {$xc + $hw + 1.4}]
    }
    set ylow $yb
    set yrow [expr {$yrow - 7.0}]
}
col $xvdd $ylow $yvdd; v3 $xvdd $yvdd
col $xvbn $ylow $yvbn; v3 $xvbn $yvbn
# range bit 8 in two rows, gates joined
lassign $gate(r8a) xa ya; lassign $gate(r8b) xb yb
v12 $xa $ya; v12 $xb $yb; col $xa $yb $ya
# keep-alive leg: gate on vss
lassign $gate(mk) xa ya
v12 $xa $ya; col $xa $ya $yvss; v3 $xa $yvss

# ports on metal, in the schematic's order
pin in m4 0.3 $ytap
pin out m4 [expr {$xr-0.3}] $ytap
for {set k 0} {$k < 12} {incr k} { pin tap$k m4 [expr {$cw*($k+1)+0.3}] $ytap }
pin vbp m4 [expr {$xl+0.5}] $yvbp
pin bufbp m4 5.0 [expr {$yvbp+1.2}]
pin vdd m4 [expr {$xl+0.5}] $yvdd
pin vss m4 [expr {$xl+0.5}] $yvss
set ports {in out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 vbp bufbp vdd vss}
set n 1
foreach p $ports {
    lassign $pin($p) layer x y
    lab $p $layer $x $y
    port make $n
    incr n
}
select top cell
writeall force
gds write $out/vdl_line.gds
quit -noprompt
