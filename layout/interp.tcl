# Phase interpolator, drawn with the PDK device generators (all sizes in um)

load interp
units microns
drc off

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# A cut and its two metals, each metal longer along its own wire (h, v, or s for square)
proc via {type x y {lower v} {upper h}} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    set pads [dict get {via1 {0.13 0.16 0.13 0.16} via2 {0.14 0.185 0.165 0.185} via3 {0.16 0.185 0.165 0.185}} $type]
    foreach layer $layers dir [list $lower $upper] {across along} [list {*}[lrange $pads 0 1] {*}[lrange $pads 2 3]] {
        set hx [expr {$dir eq "v" ? $across : $along}]
        set hy [expr {$dir eq "h" ? $across : $along}]
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Generated device centred on (x, y)
proc device {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    set b [box values]
    move e [um [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]
    move n [um [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    select clear
}

proc nfet {name x y args} {device $name sky130_fd_pr__nfet_01v8 $x $y {*}$args}
proc pfet {name x y args} {device $name sky130_fd_pr__pfet_01v8 $x $y {*}$args}

# Rows of the DAC array: tails, steering pairs, then the local inverters
set y1 0.0
set y2 [expr {$y1 + 4.905}]
set y3 [expr {$y2 + 2.47}]
set y4 [expr {$y3 + 2.8}]
set ybottom -3.3
set pitch 3.16
set columns 18

# Slot order along the row, left to right. The bits that fill first sit next to the
# centre, and every prefix keeps both the I and the Q side within half a unit of it.
set slotbit {8 6 10 4 12 2 14 0 15 1 13 3 11 5 9 7}

# Inverter with its input on a metal1 bar towards side s and its output on a metal2 stub
proc inverter {name x y s bottomtap} {
    nfet ${name}n $x $y w 0.42 l 0.15 topc 1 botc 0 viagb $bottomtap
    pfet ${name}p $x [expr {$y + 2.8}] w 0.84 l 0.15 topc 0 botc 1 viagt 100
    vwire metal1 $x [expr {$y + 0.215}] [expr {$y + 2.355}] 0.29
    set xend [expr {$x + $s * 1.58}]
    rect metal1 [expr {min($x, $xend) - 0.145}] [expr {$y + 1.085}] [expr {max($x, $xend) + 0.115}] [expr {$y + 1.315}]

    set xd [expr {$x + $s * 0.22}]
    via via1 $xd [expr {$y - 0.155}] v v
    via via1 $xd [expr {$y + 2.98}] v v
    vwire metal2 $xd [expr {$y - 0.285}] [expr {$y + 3.11}] 0.26

    set xs [expr {$x - $s * 0.22}]
    rect locali [expr {min($xs, $x - $s * 0.79) - 0.085}] [expr {$y - 0.305}] [expr {max($xs, $x - $s * 0.79) + 0.085}] [expr {$y - 0.005}]
    vwire metal1 $xs [expr {$y + 3.35}] [expr {$y + 3.8}] 0.23
}

proc unit {j cx bit} {
    global y1 y2 y3 y4 ybottom
    nfet tail$j $cx $y1 w 3.75 l 0.5 nf 2 topc 0 botc 1
    nfet mi$j [expr {$cx - 0.79}] $y2 w 2 l 0.15 topc 1 botc 0 viagr 100
    nfet mq$j [expr {$cx + 0.79}] $y2 w 2 l 0.15 topc 1 botc 0
    foreach side {-1 1} {
        rect locali [expr {$cx + $side * 0.705}] [expr {$y1 - 0.5}] [expr {$cx + $side * 1.445}] [expr {$y1 + 0.5}]
    }
    via via1 $cx $y2

    # Dummy column, every terminal on vss
    if {$bit < 0} {
        rect metal1 [expr {$cx - 0.905}] [expr {$y1 - 2.11}] [expr {$cx + 0.905}] [expr {$y1 + 2.03}]
        via via1 $cx $y1
        foreach side {-1 1} {
            set x [expr {$cx + $side * 0.79}]
            rect metal1 [expr {$x - 0.335}] [expr {$y2 - 1.155}] [expr {$x + 0.335}] [expr {$y2 + 1.235}]
            via via1 $x $y2
        }
        return
    }

    # Tail gates on vbn, sources on vss, drain up to the steering pair
    rect metal1 [expr {$cx - 0.625}] [expr {$y1 - 2.14}] [expr {$cx + 0.625}] [expr {$y1 - 1.88}]
    via via1 $cx [expr {$y1 - 2.01}] h h
    via via1 [expr {$cx - 0.79}] $y1
    via via1 [expr {$cx + 0.79}] $y1
    set ybar [expr {$y2 - 2.015}]
    vwire metal1 $cx [expr {$y1 + 2.03}] $ybar 0.23
    hwire metal1 $ybar [expr {$cx - 0.685}] [expr {$cx + 0.685}] 0.23
    vwire metal1 [expr {$cx - 0.57}] [expr {$ybar - 0.115}] [expr {$y2 - 1.155}] 0.23
    vwire metal1 [expr {$cx + 0.57}] [expr {$ybar - 0.115}] [expr {$y2 - 1.155}] 0.23

    # Steering drains
    via via1 [expr {$cx - 1.01}] [expr {$y2 - 0.6}]
    via via1 [expr {$cx + 1.01}] [expr {$y2 + 0.6}]

    # Local inverter above the I switch
    inverter inv$j [expr {$cx - 0.79}] $y3 1 0
    vwire metal1 [expr {$cx - 0.57}] [expr {$y2 + 1.005}] [expr {$y3 - 0.365}] 0.23
    rect metal1 [expr {$cx - 0.935}] [expr {$y2 + 1.005}] [expr {$cx - 0.455}] [expr {$y2 + 1.235}]
    vwire metal1 [expr {$cx + 0.79}] [expr {$y2 + 1.005}] [expr {$y3 + 1.315}] 0.23
    foreach x {-1.19 -0.39} {via via1 [expr {$cx + $x}] [expr {$y4 + 1.075}] h h}

    # Steering bit down to the lower edge on metal3
    via via1 [expr {$cx + 0.79}] $y3 v s
    via via2 [expr {$cx + 0.79}] $y3 s v
    vwire metal3 [expr {$cx + 0.79}] $ybottom [expr {$y3 + 0.2}] 0.4
    pin t$bit metal3 [expr {$cx + 0.79}] [expr {$ybottom + 0.15}]
}

# DAC array, one dummy column at each end
for {set j 0} {$j < $columns} {incr j} {
    set cx [expr {($j - ($columns - 1) / 2.0) * $pitch}]
    if {$j == 0 || $j == $columns - 1} {
        unit $j $cx -1
    } else {
        unit $j $cx [lindex $slotbit [expr {$j - 1}]]
    }
}
set xarray [expr {($columns - 1) / 2.0 * $pitch}]
set xinvfirst [expr {-$xarray + $pitch - 0.79}]
set xinvlast [expr {$xarray - $pitch - 0.79}]
rect nwell [expr {$xinvfirst - 1.055}] [expr {$y4 - 1.34}] [expr {$xinvlast + 1.055}] [expr {$y4 + 1.34}]

# Supply spine positions
set xvss [expr {$xarray + 3.05}]
set xvdd [expr {$xarray + 4.55}]

# Array tracks
hwire metal2 [expr {$y1 - 2.01}] [expr {-$xarray - 0.8}] [expr {$xarray + 0.8}] 0.3
pin vbn metal2 [expr {-$xarray - 0.6}] [expr {$y1 - 2.01}]
hwire metal2 $y1 [expr {-$xvss}] $xvss 0.4
hwire metal2 [expr {$y2 - 0.6}] [expr {-$xarray - 1.3}] [expr {$xarray + 1.3}] 0.5
hwire metal2 $y2 [expr {-$xvss}] $xvss 0.4
hwire metal2 [expr {$y2 + 0.6}] [expr {-$xarray - 1.3}] [expr {$xarray + 1.3}] 0.5
hwire metal2 [expr {$y4 + 1.075}] [expr {-$xvdd}] $xvdd 0.4

# Sign select: inverters, switches, then the four pairs stacked on them
set yinv [expr {$y4 + 3.85}]
set ylevelb [expr {$yinv + 1.2}]
set ylevela [expr {$yinv + 2.98}]
set ysign [expr {$ylevela + 6.0}]
set ypair [expr {$ysign + 10.76}]
set xinv 9.5

inverter sinvi [expr {-$xinv}] $yinv 1 100
inverter sinvq $xinv $yinv -1 100
foreach s {-1 1} {
    set x [expr {$s * $xinv}]
    via via1 $x [expr {$yinv - 0.84}] h h
    hwire metal2 [expr {$yinv - 0.84}] [expr {$s * $xvss}] $x 0.4
    set ytop [expr {$yinv + 2.8 + 1.075}]
    via via1 $x $ytop h s
    via via2 $x $ytop s v
    vwire metal3 $x [expr {$y4 + 1.075 - 0.2}] [expr {$ytop + 0.2}] 0.4
    via via2 $x [expr {$y4 + 1.075}] h v
    via via1 [expr {$x - $s * 1.58}] $ylevelb h h
}

# Sign and pair devices in columns k = 0..7, pair p in columns 2p and 2p+1
for {set k 0} {$k < 8} {incr k} {
    set x [expr {($k - 3.5) * 1.58}]
    set ring {}
    if {$k == 0} {set ring {viagl 100}}
    if {$k == 7} {set ring {viagr 100}}
    nfet sign$k $x $ysign w 10 l 0.15 topc 0 botc 1 {*}$ring
    nfet pair$k $x $ypair w 9 l 0.15 topc 1 botc 0
}

foreach k {0 1 2 3 4 5 6 7} drain {outn outp outp outn outn outp outp outn} gate {1 2 1 2 2 1 2 1} {
    set x [expr {($k - 3.5) * 1.58}]
    set s [expr {$k % 2 == 0 ? 1 : -1}]
    set inner [expr {$x + $s * 0.22}]
    set outer [expr {$x - $s * 0.22}]

    # Pair sources straight down onto the sign switch drains
    vwire metal1 $inner [expr {$ysign + 5.155}] [expr {$ypair - 4.655}] 0.23
    if {$s > 0} {
        rect metal1 [expr {$x + 0.105}] [expr {$ysign + 5.515}] [expr {$x + 1.475}] [expr {$ysign + 5.745}]
    }

    via via1 $outer $ysign
    set level [expr {$k < 2 || $k > 5 ? $ylevela : $ylevelb}]
    vwire metal1 $x [expr {$level - 0.13}] [expr {$ysign - 5.005}] 0.23
    via via1 $x $level

    via via1 $outer [expr {$drain eq "outp" ? $ypair + 0.5 : $ypair - 0.3}]
    set ygate [expr {$ypair + 5.1 + 0.6 * $gate}]
    vwire metal1 $x [expr {$ypair + 4.505}] [expr {$ygate + 0.13}] 0.23
    via via1 $x $ygate
}

foreach s {-1 1} {
    # Sign switch sources and gates
    hwire metal2 $ysign [expr {$s * 0.27}] [expr {$s * 6.05}] 0.6
    hwire metal2 $ylevela [expr {$s * ($xinv - 0.09)}] [expr {$s * 3.82}] 0.26
    hwire metal2 $ylevelb [expr {$s * ($xinv - 1.45)}] [expr {$s * 0.66}] 0.3

    # Pair gates, ip and qp below in and qn
    hwire metal2 [expr {$ypair + 5.7}] [expr {$s * 2.22}] [expr {$s * 5.68}] 0.3
    hwire metal2 [expr {$ypair + 6.3}] [expr {$s * 0.64}] [expr {$s * 4.1}] 0.3

    # Ring tie to vss, which also serves the pair row through the shared ring
    via via1 [expr {$s * 6.32}] [expr {$ysign + 2.0}]
}
hwire metal2 [expr {$ysign + 2.0}] [expr {-$xvss}] $xvss 0.4

# Output tracks, outp 0.8 um longer to make up for its shorter riser
hwire metal2 [expr {$ypair - 0.3}] -5.95 5.95 0.4
hwire metal2 [expr {$ypair + 0.5}] -5.95 6.75 0.4

# side_i and side_q from the array up to the sign switches
foreach x {-2.37 0.79} ylow [list [expr {$y2 - 0.6}] [expr {$y2 + 0.6}]] {
    vwire metal3 $x [expr {$ylow - 0.3}] [expr {$ysign + 0.3}] 0.6
    via via2 $x $ylow h v
    via via2 $x $ysign h v
}

# Loads, resistors at the centre line and caps outside them
set yload [expr {$ypair + 11.05}]
set ytop [expr {$yload + 6.2}]
device rp sky130_fd_pr__res_high_po_2p85 -1.99 $yload l 2.6
device rn sky130_fd_pr__res_high_po_2p85 1.99 $yload l 2.6
device cp sky130_fd_pr__cap_mim_m3_1 -12.5 $yload w 11 l 11
select cell cp
sideways
select clear
device cn sky130_fd_pr__cap_mim_m3_1 12.5 $yload w 11 l 11
hwire metal2 [expr {$yload + 2.3}] [expr {-$xvdd}] $xvdd 0.6
foreach s {-1 1} yout [list [expr {$ypair + 0.5}] [expr {$ypair - 0.3}]] {
    set x [expr {$s * 1.99}]
    via via2 $x $yout h v
    vwire metal3 $x [expr {$yout - 0.2}] [expr {$yload - 2.1}] 0.4
    via via1 $x [expr {$yload - 2.3}] h s
    via via2 $x [expr {$yload - 2.3}] s v
    foreach dx {-0.6 0.6} {via via1 [expr {$x + $dx}] [expr {$yload + 2.3}] h h}

    # Cap top plate over to the resistor
    hwire metal3 [expr {$yload - 2.3}] $x [expr {$s * 4.6}] 0.4
    via via3 [expr {$s * 4.4}] [expr {$yload - 2.3}] h h
    hwire metal4 [expr {$yload - 2.3}] [expr {$s * 4.2}] [expr {$s * 6.6}] 0.4

    # Cap bottom plate to the vss spine
    hwire metal3 $yload [expr {$s * 18.8}] [expr {$s * $xvss}] 2.0
}

# Supply spines
foreach s {-1 1} {
    vwire metal3 [expr {$s * $xvss}] $ybottom $ytop 1.0
    vwire metal3 [expr {$s * $xvdd}] $ybottom $ytop 1.0
    foreach y [list $y1 $y2 [expr {$yinv - 0.84}] [expr {$ysign + 2.0}]] {
        via via2 [expr {$s * $xvss}] $y h v
    }
    foreach y [list [expr {$y4 + 1.075}] [expr {$yload + 2.3}]] {
        via via2 [expr {$s * $xvdd}] $y h v
    }
}

# Ports
pin vdd metal3 [expr {-$xvdd}] 2.0
pin vss metal3 [expr {-$xvss}] 2.0
pin outp metal3 -1.99 [expr {$ypair + 2.0}]
pin outn metal3 1.99 [expr {$ypair + 2.0}]
pin ip metal2 -5.6 [expr {$ypair + 5.7}]
pin qp metal2 5.6 [expr {$ypair + 5.7}]
pin in metal2 -4.0 [expr {$ypair + 6.3}]
pin qn metal2 4.0 [expr {$ypair + 6.3}]
pin si metal2 -7.9 $ylevelb
pin sq metal2 7.9 $ylevelb
select top cell
port makeall

file mkdir build/gds
gds write build/gds/interp.gds
quit -noprompt
