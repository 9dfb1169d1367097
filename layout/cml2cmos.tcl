# cml2cmos layout; the ckb half (x > 0) mirrors the ck half about x = 0

load cml2cmos -silent
box 0 0 1um 1um
set grid [lindex [box values] 2]

# drawing helpers, in um; devices are placed by their centre, caps by the centre of the plate

proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Vias carry the one-sided metal overhang the rules want, on metal1 along y unless told.
proc via1 {x y {m1 v}} {
    if {$m1 eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square metal3 $x $y 0.33
    square via2 $x $y 0.28
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    square metal4 $x $y 0.33
    square via3 $x $y 0.32
}

proc tie {x y} {
    square metal1 $x $y 0.35
    square mcon $x $y 0.17
}

proc place {name model x y flip args} {
    global grid
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0 / $grid}]] [um [expr {$y - ($y2 - $y1) / 2.0 / $grid}]]
    if {$flip} {sideways}
    select clear
}

proc nfet {name x y w l nf {flip 0} args} {
    place $name sky130_fd_pr__nfet_01v8 $x $y $flip w $w l $l nf $nf guard 1 {*}$args
}

proc pfet {name x y w l nf {flip 0} args} {
    place $name sky130_fd_pr__pfet_01v8 $x $y $flip w $w l $l nf $nf guard 1 {*}$args
}

# The MIM generator puts its bottom-plate via strip 1.66 um past one side of the plate;
# turned a quarter clockwise, the strip lies below the plate.
proc mim {name x y w l flip {turn 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    if {$turn} {
        clockwise 90
        move to [um [expr {$x - $w / 2.0 - 0.2}]] [um [expr {$y - $l / 2.0 - 1.66}]]
    } else {
        set left [expr {$flip ? 1.66 : 0.2}]
        move to [um [expr {$x - $w / 2.0 - $left}]] [um [expr {$y - $l / 2.0 - 0.2}]]
    }
    if {$flip} {sideways}
    select clear
}

# One inverter-chain transistor: sources to the rail with the guard ring tied on the way,
# drains on a via row, and the gate contacts on the near side joined to the gate line at xg.
# Fingers with interleaved gate contacts are closed round the outer side at xo. When xo is xg
# the near contact is on the inner finger, so the near bar stops short of the drain line, and
# the caller closes the bars.
proc chain_fet {x y w nf s dir rail xg xo ring} {
    switch $nf {
        1 {set sources [list [expr {-0.22 * $s}]]; set drains [list [expr {0.22 * $s}]]}
        2 {set sources {-0.48 0.48}; set drains {0}}
        4 {set sources {-0.96 0 0.96}; set drains {-0.48 0.48}}
    }
    set ys [expr {$y + $dir * ($w / 2.0 - 0.3)}]
    set yd [expr {$y - $dir * ($w / 2.0 - 0.3)}]
    foreach c $sources {via1 [expr {$x + $c}] $ys}
    foreach c $drains {via1 [expr {$x + $c}] $yd}
    if {$nf > 1} {
        hwire metal2 $ys [expr {$x + [lindex $sources 0]}] [expr {$x + [lindex $sources end]}] 0.26
        hwire metal2 $yd [expr {$x + [lindex $drains 0]}] [expr {$x + [lindex $drains end]}] 0.26
    }
    set xs [expr {$x - $s * abs([lindex $sources 0])}]
    vwire metal2 $xs $ys $rail 0.26
    set yr [expr {$y + $dir * ($w / 2.0 + $ring)}]
    tie $xs $yr
    via1 $xs $yr

    set near [expr {$y - $dir * ($w / 2.0 + 0.275)}]
    set far [expr {$y + $dir * ($w / 2.0 + 0.275)}]
    if {$nf == 1} {
        hwire metal1 $near [expr {$xg - $s * 0.15}] [expr {$x + $s * 0.145}] 0.23
    } else {
        set half [expr {($nf - 1) * 0.24 + 0.145}]
        if {$xo == $xg} {
            hwire metal1 $near [expr {$xg - $s * 0.15}] [expr {$x - $s * 0.24}] 0.23
            hwire metal1 $far [expr {$xg - $s * 0.15}] [expr {$x + $s * 0.24}] 0.23
        } else {
            hwire metal1 $near [expr {$xg - $s * 0.15}] [expr {$xo + $s * 0.15}] 0.23
            hwire metal1 $far [expr {$x - $s * $half}] [expr {$xo + $s * 0.15}] 0.23
            vwire metal1 $xo [expr {min($near, $far) - 0.115}] [expr {max($near, $far) + 0.115}]
        }
    }
}

# rows and tracks
set yrail 93.8
set yvss 67.0
set yvbn 66.2
set yck 65.5
set yfa 38.6
set yref 37.9
set ybias 37.2
set yvdd 36.5
set ygnd 35.8
set yarray 51.8
set ntop 72.2
set pbottom 73.7
set yjog 72.95

# capacitor bank on one metal3 sheet, which is vss
rect metal3 -28.2 0.2 28.2 35.0
mim XCr 0 29.8 10 10 0

# Resistor array: Rba, dummy, Rfa1..5, Rr1..5, Rfb5..1, dummy, Rbb.
# The dummies keep the bias feeds off the clock end of the filters.
place XR sky130_fd_pr__res_high_po_0p35 0 $yarray 0 l 19 nx 19 guard 1
proc stripe {i} {return [expr {($i - 9) * 0.83}]}
set rbot [expr {$yarray - 11.55}]
set rtop [expr {$yarray + 11.55}]
set ringbot [expr {$yarray - 12.145}]
set ringtop [expr {$yarray + 12.145}]
foreach {i j} {2 3 4 5 6 7 8 9 10 11 13 14 15 16} {
    hwire metal1 41.25 [expr {[stripe $i] - 0.125}] [expr {[stripe $j] + 0.125}]
}
foreach {i j} {3 4 5 6 7 8 9 10 12 13 14 15} {
    hwire metal1 62.35 [expr {[stripe $i] - 0.125}] [expr {[stripe $j] + 0.125}]
}
foreach {i y} [list 6 $yvdd 12 $yvdd 8 $yref] {
    vwire metal1 [stripe $i] [expr {$y - 0.15}] $rbot
    via1 [stripe $i] $y
}
foreach i {1 17} {
    vwire metal1 [stripe $i] $rtop $ringtop
    tie [stripe $i] $ringtop
    vwire metal1 [stripe $i] $ringbot $rbot
    tie [stripe $i] $ringbot
}

# Rr5 goes up to the vss track and ties the guard ring on its way.
vwire metal1 [stripe 11] $rtop [expr {$yvss + 0.15}]
via1 [stripe 11] $yvss
square mcon [stripe 11] $ringtop 0.17
foreach x {-4.15 4.15} {
    tie $x $ringbot
    vwire metal1 $x [expr {$ygnd - 0.15}] $ringbot
    via1 $x $ygnd
}

# tracks across the block
hwire metal2 $yrail -26.5 26.5 1.0
hwire metal2 $yvss -26.5 26.5 0.5
hwire metal2 $yvbn -21.2 21.2
hwire metal2 $yref -9.45 9.45
hwire metal2 $yvdd -24.2 24.2
hwire metal2 $ygnd -26.2 26.2

# pre-amplifier: tail, input pair, load pair
nfet XMtail 0 71.0 5 0.5 4
foreach x {-1.58 0 1.58} {
    via1 $x 69.5
    vwire metal2 $x $yvss 69.5
}
hwire metal2 69.5 -1.58 1.58
foreach x {-0.79 0.79} {via1 $x 72.5}
hwire metal2 72.5 -0.79 0.79
vwire metal2 0 72.5 78.0
hwire metal1 68.225 -1.415 1.415 0.23
vwire metal1 0 [expr {$yvbn - 0.15}] 68.34
via1 0 $yvbn
foreach x {-1.0 1.0} {
    tie $x 67.715
    vwire metal1 $x $yvss 67.715
    via1 $x $yvss
}
place XRload sky130_fd_pr__res_high_po_0p35 0 89.0 0 l 2.1 nx 2 guard 1
hwire metal2 78.0 -1.82 1.82

# ck half (s = -1) and ckb half (s = 1)
foreach s {-1 1} side {a b} port {ck ckb} in {inp inn} {
    set flip [expr {$s > 0}]

    # input device, drain to its load and the coupling cap's top plate
    nfet XMi$side [expr {$s * 1.6}] 80.0 8 0.15 1 $flip
    via1 [expr {$s * 1.82}] 78.0
    via1 [expr {$s * 1.38}] 83.7
    vwire metal2 [expr {$s * 1.38}] 83.7 86.9
    hwire metal2 86.9 [expr {$s * 1.38}] [expr {$s * 0.415}]
    via1 [expr {$s * 0.415}] 86.9
    vwire metal1 [expr {$s * 0.415}] 91.0 [expr {$yrail + 0.3}]
    via1 [expr {$s * 0.415}] $yrail
    rect metal1 [expr {$s * 1.4}] 84.16 [expr {$s * 1.8}] 84.39
    rect metal1 [expr {$s * 1.455}] 75.61 [expr {$s * 3.4}] 75.84
    square metal1 [expr {$s * 3.2}] 75.725 0.4
    box [um [expr {$s * 3.2}]] [um 75.725] [um [expr {$s * 3.2}]] [um 75.725]
    label $in FreeSans 0.1um 0 0 0 c metal1

    # substrate of the pair and the loads through li bridges to the tail's ring
    rect locali [expr {$s * 1.5}] 74.2 [expr {$s * 1.7}] 75.3
    rect locali [expr {$s * 0.88}] 84.7 [expr {$s * 1.08}] 85.4

    # Coupling cap between its input device and the first inverter, strip side down, bottom plate
    # onto the first gate line. The bottom plate is ina, so it is kept off the inverters' drains
    # (ina to xa is multiplied by the first inverter's gain), off the input device (tail and inp)
    # and away from its partner across the centre line.
    mim XCc$side [expr {$s * 6.3}] 78.2 5.2 5.2 $flip 1
    via2 [expr {$s * 8.74}] 74.8
    via1 [expr {$s * 8.84}] 74.0
    rect metal2 [expr {$s * 8.64}] 73.9 [expr {$s * 8.94}] 74.9
    via2 [expr {$s * 1.38}] 85.0
    rect metal3 [expr {$s * 1.1}] 84.7 [expr {$s * 1.66}] 86.0
    via3 [expr {$s * 1.38}] 85.7
    rect metal4 [expr {$s * 1.2}] 80.0 [expr {$s * 1.8}] 86.0
    rect metal4 [expr {$s * 1.2}] 80.0 [expr {$s * 4.4}] 80.6

    # inverter chain: nmos tops and pmos bottoms in line to keep x and y short
    set rfeed [stripe [expr {9 + $s * 9}]]
    set previous {}
    foreach {k cx wn nfn wp nfp gap} {1 10.1 1.5 2 3.5 2 1.26  2 12.6 2.5 1 6 1 1.0  3 16.2 2.5 2 5 4 1.93} {
        set x [expr {$s * $cx}]
        set xg [expr {$s * ($cx - $gap)}]
        set yn [expr {$ntop - $wn / 2.0 - 0.785}]
        set yp [expr {$pbottom + $wp / 2.0 + 0.83}]
        if {$k == 1} {
            # Metal1 covers only the via end of each diffusion strip, which takes about 0.8 fF
            # of strip-to-strip coupling off xa. The bare li adds some tens of ohms, so only this
            # small stage does it. P1 is turned the other way from N1 to put its lower gate
            # contact on the inner finger.
            nfet XN$k$side $x $yn $wn 0.15 $nfn $flip viadrn +25 viasrc -25
            pfet XP$k$side $x $yp $wp 0.15 $nfp [expr {!$flip}] viadrn -25 viasrc +25
            set xon $xg
            set xop $xg
            set ringn 0.785
            set ringp 0.83
        } else {
            # Single fingers get no far gate contact, which would only load xa. The generator
            # then pulls the ring in on that side and centres it, so the device is placed off
            # centre to keep its diffusion in the row.
            if {$nfn == 1} {
                nfet XN$k$side $x [expr {$yn + 0.155}] $wn 0.15 1 $flip botc 0
                set ringn 0.475
            } else {
                nfet XN$k$side $x $yn $wn 0.15 $nfn $flip
                set ringn 0.785
            }
            if {$nfp == 1} {
                pfet XP$k$side $x [expr {$yp - 0.18}] $wp 0.15 1 $flip topc 0
                set ringp 0.475
            } else {
                pfet XP$k$side $x $yp $wp 0.15 $nfp $flip
                set ringp 0.83
            }
            set xon [expr {$s * ($cx + 1.45)}]
            set xop [expr {$s * ($cx + 1.93)}]
        }
        chain_fet $x $yn $wn $nfn $s -1 $yvss $xg $xon $ringn
        chain_fet $x $yp $wp $nfp $s 1 $yrail $xg $xop $ringp
        if {$k == 1} {
            vwire metal1 $xg 66.45 [expr {$pbottom + 0.67}]
            hwire metal1 66.6 [expr {$xg - $s * 0.15}] [expr {$rfeed + $s * 0.15}]

            # P1's upper gate bar is taken up by vias into a tab on the coupling cap's bottom plate,
            # which saves 4 um of gate line beside the pmos ring.
            set ytop [expr {$yp + $wp / 2.0 + 0.275}]
            via1 [expr {$s * 9.14}] $ytop h
            via2 [expr {$s * 9.14}] $ytop
            rect metal3 [expr {$s * 9.0}] [expr {$ytop - 0.25}] [expr {$s * 9.35}] [expr {$ytop + 0.25}]
        } else {
            vwire metal1 $xg [expr {$ntop - 0.625}] [expr {$pbottom + 0.67}]
        }
        set xd [expr {$nfn == 1 ? $s * ($cx + 0.22) : $x}]
        vwire metal2 $xd [expr {$ntop - 1.085}] [expr {$pbottom + 1.13}] 0.26
        if {$previous ne ""} {
            hwire metal2 $yjog $previous $xg 0.26
            via1 $xg $yjog
        }
        set previous $xd
    }
    rect nwell [expr {$s * 8.785}] [expr {$pbottom - 0.265}] [expr {$s * 17.995}] 81.625
    set xport [expr {$s * 32.0}]
    hwire metal2 $yjog $previous $xport 0.3
    box [um [expr {$xport - $s * 0.2}]] [um $yjog] [um [expr {$xport - $s * 0.2}]] [um $yjog]
    label $port FreeSans 0.1um 0 0 0 c metal2

    # chain output down to its filter resistor
    vwire metal1 [expr {$s * 19.3}] [expr {$yck - 0.15}] [expr {$yjog + 0.15}]
    via1 [expr {$s * 19.3}] $yck
    via1 [expr {$s * 19.3}] $yjog
    set rclk [stripe [expr {9 + $s * 7}]]
    hwire metal2 $yck $rclk [expr {$s * 19.45}]
    vwire metal1 $rclk $rtop [expr {$yck + 0.15}]
    via1 $rclk $yck

    # Bias feed: the end stripe goes straight up to the first gate line, crossing the ck track
    # once, and its bottom goes to the integrator. Every fF on ina costs duty-loop margin at ss_cold.
    vwire metal1 $rfeed $rtop 66.75
    vwire metal1 $rfeed [expr {$ybias - 0.15}] $rbot
    via1 $rfeed $ybias
    hwire metal2 $ybias [expr {$rfeed - $s * 0.15}] [expr {$s * 30.65}]

    # filter node fa/fb
    vwire metal1 $rclk [expr {$yfa - 0.15}] $rbot
    via1 $rclk $yfa

    # duty integrator: matched input pair (x1 takes fa, x2 ref), mirror load, tail at xt
    set x1 [expr {$s * 16.52}]
    set x2 [expr {$s * 11.8}]
    set xt [expr {$s * 21.0}]
    nfet XM1$side $x1 46.5 6 1 2 $flip
    nfet XM2$side $x2 46.5 6 1 2 $flip
    nfet XMt$side $xt 44.7 0.5 0.5 1 $flip
    pfet XM3$side $x1 56.5 5 1 2 $flip
    pfet XM4$side $x2 56.5 5 1 2 $flip
    rect nwell [expr {$x2 - $s * 2.125}] 52.905 [expr {$x1 + $s * 2.125}] 60.095

    foreach x [list $x1 $x2] {
        foreach c {-1.29 1.29} {
            via1 [expr {$x + $c}] 44.7
            via1 [expr {$x + $c}] 58.0
        }
        via1 $x 48.3
        via1 $x 55.0
        vwire metal2 $x 48.3 55.0 0.26
        tie $x 42.715
        vwire metal1 $x [expr {$ygnd - 0.15}] 42.715
        via1 $x $ygnd
        tie $x 59.83
        via1 $x 59.83
        vwire metal2 $x 58.0 59.83 0.26
    }
    hwire metal2 44.7 [expr {$xt - $s * 0.395}] [expr {$x2 - $s * 1.29}] 0.26
    hwire metal2 58.0 [expr {$x2 - $s * 1.29}] [expr {$s * 24.2}] 0.26
    via2 [expr {$s * 24.0}] 58.0

    # pair gates: fa outward, ref inward
    set xfa [expr {$x1 + $s * 2.68}]
    set xref [expr {$x2 - $s * 2.5}]
    rect metal1 [expr {$x1 - $s * 1.125}] 49.66 [expr {$xfa + $s * 0.15}] 49.89
    vwire metal1 $xfa [expr {$yfa - 0.15}] 49.89
    via1 $xfa $yfa
    hwire metal2 $yfa [expr {$rclk - $s * 0.15}] [expr {$xfa + $s * 0.15}]
    rect metal1 [expr {$x2 + $s * 1.125}] 49.66 [expr {$xref - $s * 0.15}] 49.89
    vwire metal1 $xref [expr {$yref - 0.15}] 49.89
    via1 $xref $yref

    # output node biasa/biasb down to the bias track
    set xbias [expr {$x2 - $s * 3.1}]
    hwire metal2 48.3 $x2 [expr {$xbias - $s * 0.15}] 0.26
    via1 $xbias 48.3
    vwire metal1 $xbias [expr {$ybias - 0.15}] 48.3
    via1 $xbias $ybias

    # Mirror gates on the diode drain. The bar is as tall as the via, which sits
    # 0.145 um under the drain column: a lower bar left notches the spacing rule flags.
    rect metal1 [expr {$x2 - $s * 1.125}] 53.595 [expr {$x1 + $s * 1.125}] 53.855
    via1 $x1 53.725 h

    # tail device: drain to the pair sources, source and ring to vss, gate up to vbn
    set xsource [expr {$xt + $s * 1.4}]
    via1 [expr {$xt - $s * 0.395}] 44.7
    via1 [expr {$xt + $s * 0.395}] 44.7
    hwire metal2 44.7 [expr {$xt + $s * 0.395}] $xsource 0.26
    square mcon [expr {$xt + $s * 0.965}] 44.7 0.17
    hwire metal1 44.7 [expr {$xt + $s * 0.79}] [expr {$xsource + $s * 0.15}] 0.35
    via1 $xsource 44.7
    vwire metal1 $xsource [expr {$ygnd - 0.15}] 44.7
    via1 $xsource $ygnd
    vwire metal1 $xt 45.11 45.83
    via1 $xt 45.7
    via2 $xt 46.3
    rect metal2 [expr {$xt - 0.19}] 45.5 [expr {$xt + 0.19}] 46.5
    vwire metal3 $xt 46.3 $yvbn 0.4
    via2 $xt $yvbn

    # supplies: vdd and vss columns on metal3 at the block edges
    vwire metal3 [expr {$s * 24.0}] [expr {$yvdd - 0.2}] [expr {$yrail + 0.5}] 1.0
    via2 [expr {$s * 24.0}] $yvdd
    via2 [expr {$s * 24.0}] $yrail
    vwire metal3 [expr {$s * 26.0}] 34.0 [expr {$yvss + 0.25}] 1.0
    via2 [expr {$s * 26.0}] $ygnd
    via2 [expr {$s * 26.0}] $yvss

    # integrator and filter caps on the sheet, top plates up to their tracks
    mim XCi$side [expr {$s * 13.0}] 11.4 22 22 $flip
    mim XCf$side [expr {$s * 14.0}] 29.8 10 10 $flip
    mim XCr$side [expr {$s * 24.5}] 31.3 7 7 $flip
    foreach {xc yt} [list 14.2 $yfa 22.5 $ybias] {
        vwire metal4 [expr {$s * $xc}] 34.0 [expr {$yt + 0.3}] 0.6
        via3 [expr {$s * $xc}] $yt
        rect metal3 [expr {$s * $xc}] [expr {$yt - 0.25}] [expr {$s * ($xc - 1.0)}] [expr {$yt + 0.25}]
        via2 [expr {$s * ($xc - 0.7)}] $yt
    }

    # zero resistor beside the bank, za/zb from the big cap's top plate
    set xz [expr {$s * 30.5}]
    place XRz$side sky130_fd_pr__res_high_po_0p35 $xz 8.0 $flip l 2.1 nx 1 guard 1
    vwire metal1 $xz 10.0 [expr {$ybias + 0.15}]
    via1 $xz $ybias
    via1 $xz 5.3
    rect metal2 [expr {$xz - 0.19}] 5.1 [expr {$xz + 0.19}] 6.2
    via2 $xz 6.0
    rect metal3 [expr {$xz - 0.3}] 5.8 [expr {$xz + 0.3}] 6.9
    via3 $xz 6.6
    rect metal4 [expr {$s * 23.5}] 6.3 [expr {$xz + $s * 0.3}] 6.9
    tie [expr {$s * 29.76}] 8.0
    hwire metal1 8.0 [expr {$s * 29.76}] [expr {$s * 28.95}]
    via1 [expr {$s * 29.1}] 8.0 h
    hwire metal2 8.0 [expr {$s * 29.1}] [expr {$s * 28.4}]
    via2 [expr {$s * 28.5}] 8.0
    rect metal3 [expr {$s * 28.8}] 7.7 [expr {$s * 28.2}] 8.3
}

# reference cap top plate to the ref track
vwire metal4 1.5 34.0 [expr {$yref + 0.3}] 0.6
via3 1.5 $yref
rect metal3 1.5 [expr {$yref - 0.25}] 2.5 [expr {$yref + 0.25}]
via2 2.2 $yref

# supply and bias ports
box [um 0] [um $yrail] [um 0] [um $yrail]
label vdd FreeSans 0.1um 0 0 0 c metal2
box [um 0] [um $yvss] [um 0] [um $yvss]
label vss FreeSans 0.1um 0 0 0 c metal2
box [um 3.0] [um $yvbn] [um 3.0] [um $yvbn]
label vbn FreeSans 0.1um 0 0 0 c metal2

select top cell
port makeall
file mkdir build/gds
gds write build/gds/cml2cmos.gds
quit -noprompt
