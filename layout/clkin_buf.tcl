# clkin_buf layout: I receiver on the left, Q receiver mirrored on the right

load clkin_buf
units microns

# drawing helpers, x mirrored by the current side
set side 1

proc rect {layer x1 y1 x2 y2} {
    global side
    if {$side < 0} {
        set t $x1
        set x1 [expr {-$x2}]
        set x2 [expr {-$t}]
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layers via x y w h} {
    foreach layer $layers {
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    set c [dict get {via1 0.13 via2 0.14 via3 0.16} $via]
    rect $via [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# The generator puts the cell's corner at the box, so the instance is moved
# afterwards to put its centre at x y.
proc place {model name x y flip args} {
    global side
    box 0um 0um 0um 0um
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    if {$flip != ($side < 0)} {
        sideways
    }
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$side * $x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
}

proc tag {name layer x y} {
    global side
    set x [expr {$side * $x}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# floorplan
set xd 9.0
set xc 20.05
set yt 4.6
set yp 12.2
set yj 17.2
set yr 22.0
set yrc 30.0
set ycd 17.75
set ycu 24.85
set top 35.5
set spine [expr {$xd + 5.0}]

# Offsets inside a device (0.79 and 0.48 column pitch, pads at 2.66 to 2.89,
# rings at 4.52, 1.53, 2.82 and 3.43) are where the generators draw them.
proc half {sign inner_in outer_in inner_out outer_out} {
    global side xd xc yt yp yj yr yrc ycd ycu top spine
    set side $sign
    set suffix [expr {$sign < 0 ? "i" : "q"}]

    # devices
    place sky130_fd_pr__nfet_01v8 xmt$suffix $xd $yt 0 w 5 l 0.5 nf 10 guard 1
    place sky130_fd_pr__nfet_01v8 xmp$suffix $xd $yp 0 w 5 l 0.15 nf 4 guard 1
    place sky130_fd_pr__res_high_po_1p41 xra$suffix [expr {$xd - 1.55}] $yr 0 l 1.8
    place sky130_fd_pr__res_high_po_1p41 xrb$suffix [expr {$xd + 1.55}] $yr 0 l 1.8
    place sky130_fd_pr__res_high_po_5p73 xrc$suffix $xd $yrc 0 l 2.2
    place sky130_fd_pr__cap_mim_m3_1 xcu$suffix $xc $ycu 0 w 5.25 l 5.25
    place sky130_fd_pr__cap_mim_m3_1 xcd$suffix $xc $ycd 1 w 5.25 l 5.25

    # tail gate, both rows of contacts tied on the centre side
    foreach y [list [expr {$yt + 2.66}] [expr {$yt - 2.89}]] {
        rect metal1 3.6 $y [expr {$xd + 3.785}] [expr {$y + 0.23}]
    }
    rect metal1 3.6 [expr {$yt - 2.89}] 3.9 [expr {$yt + 2.89}]

    # tail sources down to vss, drains up to the pair
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {$xd - 3.95 + 0.79 * $k}]
        if {$k % 2 == 0} {
            rect via1 [expr {$x - 0.13}] [expr {$yt - 2.0}] [expr {$x + 0.13}] [expr {$yt - 0.5}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$yt + 0.5}] [expr {$x + 0.13}] [expr {$yt + 2.0}]
        }
    }
    rect metal2 [expr {$xd - 4.1}] 0.3 [expr {$xd + 4.1}] [expr {$yt - 0.5}]
    rect via1 [expr {$xd - 4.0}] 0.45 [expr {$xd + 4.0}] 1.05
    rect metal2 [expr {$xd - 4.1}] [expr {$yt + 0.5}] [expr {$xd + 4.1}] [expr {$yt + 2.0}]
    rect metal2 [expr {$xd - 0.3}] [expr {$yt + 0.5}] [expr {$xd + 0.3}] [expr {$yp - 0.8}]

    # pair sources
    foreach dx {-0.96 0 0.96} {
        set x [expr {$xd + $dx}]
        rect via1 [expr {$x - 0.13}] [expr {$yp - 2.2}] [expr {$x + 0.13}] [expr {$yp - 0.8}]
    }
    rect metal2 [expr {$xd - 1.2}] [expr {$yp - 2.2}] [expr {$xd + 1.2}] [expr {$yp - 0.8}]

    # pair gates: inner device on fingers 1 and 2, outer on 3 and 4
    # Fingers at L 0.15 get one gate contact each, alternately at the bottom
    # and the top, so every gate loops round its side of the pair on metal2.
    foreach {dx dy way} {-0.24 1 -1 -0.72 -1 -1 0.72 1 1 0.24 -1 1} {
        set x [expr {$xd + $dx}]
        set edge [expr {$yp + $dy * 2.66}]
        set far [expr {$yp + $dy * 4.05}]
        set mid [expr {$yp + $dy * 3.75}]
        rect metal1 [expr {$x - 0.145}] [expr {min($edge, $far)}] [expr {$x + 0.145}] [expr {max($edge, $far)}]
        set outer [expr {$xd + $way * 2.2}]
        rect metal1 [expr {min($x - 0.145, $outer)}] [expr {min($mid, $far)}] [expr {max($x + 0.145, $outer)}] [expr {max($mid, $far)}]
        pad {metal1 metal2} via1 [expr {$xd + $way * 2.0}] [expr {$yp + $dy * 3.83}] 0.44 0.44
    }
    foreach way {-1 1} {
        set x [expr {$xd + $way * 2.0}]
        rect metal2 [expr {$x - 0.15}] [expr {$yp - 4.6 - 0.15}] [expr {$x + 0.15}] [expr {$yp + 4.05}]
    }

    # inputs from the bottom edge
    rect metal2 2.3 0 2.6 [expr {$yp - 4.45}]
    rect metal2 2.3 [expr {$yp - 4.75}] [expr {$xd - 1.85}] [expr {$yp - 4.45}]
    rect metal2 [expr {$xd + 6.0}] 0 [expr {$xd + 6.3}] [expr {$yp - 4.45}]
    rect metal2 [expr {$xd + 1.85}] [expr {$yp - 4.75}] [expr {$xd + 6.3}] [expr {$yp - 4.45}]
    tag $inner_in metal2 2.45 0.2
    tag $outer_in metal2 [expr {$xd + 6.15}] 0.2

    # drains up to the loads and out to the top edge
    foreach way {-1 1} {
        set x [expr {$xd + $way * 0.48}]
        set out [expr {$xd + $way * 1.55}]
        rect via1 [expr {$x - 0.13}] [expr {$yp + 0.8}] [expr {$x + 0.13}] [expr {$yp + 2.2}]
        rect metal2 [expr {$x - 0.15}] [expr {$yp + 0.8}] [expr {$x + 0.15}] [expr {$yj + 0.15}]
        rect metal2 [expr {min($x, $out) - 0.15}] [expr {$yj - 0.15}] [expr {max($x, $out) + 0.15}] [expr {$yj + 0.15}]
        rect metal2 [expr {$out - 0.15}] [expr {$yj - 0.15}] [expr {$out + 0.15}] $top
        rect via1 [expr {$out - 0.13}] [expr {$yr - 2.5}] [expr {$out + 0.13}] [expr {$yr - 1.3}]
    }
    tag $inner_out metal2 [expr {$xd - 1.55}] [expr {$top - 0.2}]
    tag $outer_out metal2 [expr {$xd + 1.55}] [expr {$top - 0.2}]

    # common node and vdd
    rect metal1 [expr {$xd - 2.2}] [expr {$yr + 1.5}] [expr {$xd + 2.2}] [expr {$yrc - 2.5}]
    rect metal1 [expr {$xd - 2.5}] [expr {$yrc + 1.5}] [expr {$xd + 2.5}] [expr {$top - 1.2}]

    # edge caps, the two facing opposite ways
    set left [expr {$xc - 3.555}]
    pad {metal2 metal3} via2 [expr {$xd - 1.55}] $ycd 0.48 0.48
    rect metal3 [expr {$xd - 1.55}] [expr {$ycd - 0.2}] $left [expr {$ycd + 0.2}]
    pad {metal2 metal3} via2 [expr {$xd + 1.55}] $ycu 0.48 0.48
    rect metal3 [expr {$xd + 1.55}] [expr {$ycu - 0.2}] $left [expr {$ycu + 0.2}]
    # The jumpers leave each top plate through its narrow capm margin rather
    # than along its side, so the plate area stays as drawn.
    rect metal4 [expr {$xc - 3.16}] [expr {$ycd + 2.0}] [expr {$xc - 2.76}] [expr {$ycu - 2.0}]
    rect metal4 [expr {$xc + 2.76}] [expr {$ycd + 2.0}] [expr {$xc + 3.16}] [expr {$ycu - 2.0}]

    # substrate ties from every guard ring to the vss spine
    rect metal1 $spine 0 [expr {$spine + 0.5}] [expr {$yrc + 0.3}]
    foreach {ring y h} [list [expr {$xd + 4.52}] $yt 3.0 [expr {$xd + 1.53}] $yp 3.0 \
            [expr {$xd + 2.82}] $yr 3.2 [expr {$xd + 3.43}] $yrc 3.4] {
        rect mcon [expr {$ring - 0.085}] [expr {$y - $h}] [expr {$ring + 0.085}] [expr {$y + $h}]
        rect metal1 [expr {$ring - 0.145}] [expr {$y - $h - 0.05}] [expr {$ring + 0.145}] [expr {$y + $h + 0.05}]
        rect metal1 $ring [expr {$y - 0.2}] $spine [expr {$y + 0.2}]
    }
    rect metal1 [expr {$xd + 4.375}] 0 [expr {$xd + 4.665}] $yt
    rect locali [expr {$xd - 0.3}] [expr {$yr - 0.5}] [expr {$xd + 0.3}] [expr {$yr + 0.5}]
    rect mcon [expr {$xd - 3.95}] [expr {$yt - 3.37}] [expr {$xd + 3.95}] [expr {$yt - 3.2}]
}

half -1 ck0 ck180 in ip
half 1 ck90 ck270 qn qp
set side 1

# rails and the shared bias
rect metal1 -[expr {$spine + 0.5}] 0 [expr {$spine + 0.5}] [expr {$yt - 3.1}]
rect metal1 -[expr {$xd + 3.0}] [expr {$top - 1.2}] [expr {$xd + 3.0}] $top
rect metal1 -3.9 [expr {$yt - 0.15}] 3.9 [expr {$yt + 0.15}]
pad {metal1 metal2} via1 0 $yt 0.44 0.44
rect metal2 -0.15 0 0.15 $yt
tag vbn metal2 0 0.2
tag vss metal1 0 0.7
tag vdd metal1 0 [expr {$top - 0.6}]

select top cell
port makeall
file mkdir build/gds
gds write build/gds/clkin_buf.gds
quit -noprompt
