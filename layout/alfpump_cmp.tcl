# HELPERS

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc mcon {x y} {
    square locali $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square mcon $x $y 0.085
}

proc via1 {x y {half_width 0.16}} {
    rect metal1 [expr {$x - $half_width}] [expr {$y - 0.16}] [expr {$x + $half_width}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - $half_width}] [expr {$y - 0.16}] [expr {$x + $half_width}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.17
    square via2 $x $y 0.14
}

# The generator puts the lower left corner of the cell's bounding box at the box, and that
# corner depends on the device. The device is moved afterwards so that its own origin,
# the centre of the channel, lands on x y.
proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name nf 1 guard 0 viagate 0 {*}$args
    select cell $name
    set def [instance list celldef]
    load $def
    select top cell
    set own [select bbox]
    load alfpump_cmp
    select cell $name
    set x0 [expr {-[lindex $own 0]}]
    set y0 [expr {-[lindex $own 1]}]
    box values $x0 $y0 $x0 $y0
    move to ${x}um ${y}um
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# CELL

load alfpump_cmp
snap internal
box 0 0 0 0

set left -3.8
set right 3.8

set yt 1.2           ;# tail
set ya 3.55          ;# input pair
set yl 6.35          ;# latch NMOS
set yo [expr {$yl + 0.05}]    ;# output NMOS
set yp [expr {$yl + 2.05}]    ;# PMOS row
set top [expr {$yp + 1.15}]

set xa 2.1           ;# INP halves
set xb 0.7           ;# INN halves
set xl 1.5           ;# latch columns
set xo 2.6           ;# output columns
set xr 0.5           ;# reset PMOS

# DEVICES

device nfet XMT 0 $yt w 0.42 l 0.5 topc 0 botc 1

# Input pair in ABBA order, INP outside
device nfet XMINP_1 -$xa $ya w 1.5 l 0.5 topc 0 botc 1
device nfet XMINN_1 -$xb $ya w 1.5 l 0.5 topc 0 botc 1
device nfet XMINN_2  $xb $ya w 1.5 l 0.5 topc 0 botc 1
device nfet XMINP_2  $xa $ya w 1.5 l 0.5 topc 0 botc 1

device nfet XMLNP -$xl $yl w 0.6 l 0.2 topc 1 botc 0
device nfet XMLNN  $xl $yl w 0.6 l 0.2 topc 1 botc 0
device nfet XMBNP -$xo $yo w 0.42 l 0.15 topc 1 botc 0
device nfet XMBNN  $xo $yo w 0.42 l 0.15 topc 1 botc 0

# Reset PMOS side by side on the axis
device pfet XMBPP -$xo $yp w 0.42 l 0.15 topc 0 botc 1
device pfet XMLPP -$xl $yp w 0.42 l 0.15 topc 0 botc 1
device pfet XMRLP -$xr $yp w 0.42 l 0.15 topc 0 botc 1
device pfet XMRLN  $xr $yp w 0.42 l 0.15 topc 0 botc 1
device pfet XMLPN  $xl $yp w 0.42 l 0.15 topc 0 botc 1
device pfet XMBPN  $xo $yp w 0.42 l 0.15 topc 0 botc 1

# RAILS, TAPS AND WELL

set xtap 3.5
rect metal1 $left 0 $right 0.35
rect metal1 $left [expr {$top - 0.55}] $right $top

# One substrate ring under and beside the NMOS group, tied to VSS along the bottom.
# The contacts stop short of the ends and corners, where the tap must reach 0.12 um past them.
set yring [expr {$yl + 0.35}]
rect psubdiff -$xtap 0.115 $xtap 0.285
rect locali -$xtap 0.115 $xtap 0.285
rect psubdiffcont -3.2 0.115 3.2 0.285
foreach side {-1 1} {
    set x [expr {$side * $xtap}]
    rect psubdiff [expr {$x - 0.085}] 0.115 [expr {$x + 0.085}] $yring
    rect locali [expr {$x - 0.085}] 0.115 [expr {$x + 0.085}] $yring
    rect psubdiffcont [expr {$x - 0.085}] 0.5 [expr {$x + 0.085}] [expr {$yring - 0.15}]
}
for {set x -3.2} {$x < 3.3} {set x [expr {$x + 0.8}]} { mcon $x 0.2 }

set ytap [expr {$top - 0.335}]
rect nwell $left [expr {$yp - 0.53}] $right $top
rect nsubdiff -$xtap [expr {$ytap - 0.085}] $xtap [expr {$ytap + 0.085}]
rect locali -$xtap [expr {$ytap - 0.085}] $xtap [expr {$ytap + 0.085}]
rect nsubdiffcont -3.2 [expr {$ytap - 0.085}] 3.2 [expr {$ytap + 0.085}]
for {set x -3.2} {$x < 3.3} {set x [expr {$x + 0.8}]} { mcon $x $ytap }

# TAIL
# EV comes up the axis into the gate pad. Its via1 sits below the pad, clear of the
# source and drain strips, so the source reaches the rail round the left.

set ytb 1.8
hwire metal1 -0.395 -1.0 [expr {$yt + 0.155}] 0.23
vwire metal1 -1.0 0.2 [expr {$yt + 0.155}] 0.23
vwire metal1 0.395 [expr {$yt + 0.365}] $ytb 0.23
set yevt [expr {$yt - 0.55}]
mcon 0 [expr {$yt - 0.33}]
vwire metal1 0 $yevt [expr {$yt - 0.33}] 0.23
via1 0 $yevt
via2 0 $yevt

# INPUT PAIR
# Tail strips down to one bar under the pair, drain strips up to the drain bars.

hwire metal1 -2.61 2.61 $ytb 0.17
foreach x {-2.495 -0.305 0.305 2.495} {
    vwire metal1 $x $ytb [expr {$ya - 0.595}] 0.23
}

# Gates down to the input tracks, INN above INP
set ypad [expr {$ya - 0.87}]
set yinp 2.2
set yinn 2.66
foreach x [list -$xb $xb] {
    mcon $x $ypad
    via1 $x $yinn 0.13
}
foreach x [list -$xa $xa] {
    mcon $x $ypad
    vwire metal1 $x $yinp $ypad 0.23
    via1 $x $yinp 0.13
}
hwire metal2 [expr {-$xb - 0.13}] $right $yinn 0.14
hwire metal2 $left [expr {$xa + 0.13}] $yinp 0.14

# Drains
# The drain strips of neighbouring A and B halves face each other, so each drain has its
# own tail strip on one side and the other drain on the other. XMLNP sits straight on the
# left drainp strip and XMLNN reaches drainn through the upper bar. The latch row is kept
# 0.3 um higher than the bars need, because with drainn right under the drain of XMLNP
# latchp took 0.1 fF more from drainn than latchn took from drainp, and the offset moved
# by about 1 mV.
set ydp 4.6
set ydn 5.1
set ytopd [expr {$ya + 0.905}]
foreach x {-1.705 1.705} {
    vwire metal1 $x $ytopd $ydp 0.23
    via1 $x $ydp
}
hwire metal2 -1.705 1.705 $ydp 0.14
foreach x {-1.095 1.095} {
    vwire metal1 $x $ytopd $ydn 0.23
    via1 $x $ydn
}
hwire metal2 -1.095 1.745 $ydn 0.14
rect metal1 -1.86 $ytopd -1.59 [expr {$yl - 0.455}]
vwire metal1 1.745 $ydn [expr {$yl - 0.455}] 0.23
via1 1.745 $ydn

# LATCH
# Each column is an inverter: gates joined on local interconnect, drains on metal1.
# The cross tracks run on metal2 between the NMOS and PMOS rows.

set y1 [expr {$yl + 0.8}]
set y2 [expr {$yl + 1.3}]
foreach side {-1 1} {
    set xc [expr {$side * $xl}]
    set xd [expr {$side * ($xl - 0.25)}]
    set xland [expr {$side * ($xl + 0.4)}]

    vwire locali $xc [expr {$yl + 0.42}] [expr {$yp - 0.35}] 0.17
    hwire locali $xc $xland $y2 0.17
    mcon $xland $y2
    via1 $xland $y2

    rect metal1 [expr {min($side * 1.14, $side * 1.395)}] [expr {$yl + 0.145}] \
        [expr {max($side * 1.14, $side * 1.395)}] [expr {$yp - 0.03}]
    via1 $xd $y1

    # reset drain to the latch PMOS drain
    set xrd [expr {$side * ($xr + 0.22)}]
    rect metal1 [expr {min($xd, $xrd) - 0.115}] [expr {$yp - 0.25}] \
        [expr {max($xd, $xrd) + 0.115}] [expr {$yp + 0.1}]

    # PMOS sources up to VDD
    foreach x [list [expr {$xo + 0.22}] [expr {$xl + 0.22}] [expr {$xr - 0.22}]] {
        vwire metal1 [expr {$side * $x}] [expr {$yp + 0.39}] [expr {$top - 0.55}] 0.23
    }

    # OUTPUT INVERTER
    set xc [expr {$side * $xo}]
    set xd [expr {$side * ($xo - 0.22)}]
    set xland [expr {$side * ($xo + 0.4)}]
    vwire locali $xc [expr {$yo + 0.33}] [expr {$yp - 0.35}] 0.17
    hwire locali $xc $xland $y1 0.17
    mcon $xland $y1
    via1 $xland $y1
    vwire metal1 $xd [expr {$yo + 0.055}] [expr {$yp - 0.03}] 0.23
    hwire metal1 $xd [expr {$side * $right}] $y2 0.23

    # NMOS source to the ring
    set xs [expr {$side * ($xo + 0.22)}]
    hwire locali $xs [expr {$side * $xtap}] [expr {$yo - 0.155}] 0.17
}

# Cross tracks
# The tracks change rows at the axis, so that each latch node spends half its length
# next to the NMOS row and half next to the nwell. Kept in one row, the upper node carried
# 0.12 fF more to the rails and the offset moved by about 1 mV. Both nodes change layer
# at the crossing, latchp on metal1 and latchn on metal3, so each carries one pair of vias.
hwire metal2 -[expr {$xo + 0.4}] -0.45 $y1 0.14
via1 -0.45 $y1
hwire metal1 -0.45 0.07 $y1 0.14
vwire metal1 0 [expr {$y1 - 0.07}] [expr {$y2 + 0.07}] 0.14
hwire metal1 -0.07 0.45 $y2 0.14
via1 0.45 $y2
hwire metal2 0.45 [expr {$xl + 0.4}] $y2 0.14

hwire metal2 -[expr {$xl + 0.4}] -0.45 $y2 0.14
via2 -0.45 $y2
hwire metal3 -0.45 0.17 $y2 0.34
vwire metal3 0 [expr {$y1 - 0.17}] [expr {$y2 + 0.17}] 0.34
hwire metal3 -0.17 0.45 $y1 0.34
via2 0.45 $y1
hwire metal2 0.45 [expr {$xo + 0.4}] $y1 0.14

# EV
# Reset gates joined on local interconnect, taken down the axis under the cross tracks
# to the metal3 line from the tail.

set yevr [expr {$yl - 0.05}]
hwire locali -$xr $xr [expr {$yp - 0.35}] 0.17
vwire locali 0 $yevr [expr {$yp - 0.35}] 0.17
mcon 0 $yevr
via1 0 $yevr
via2 0 $yevr
vwire metal3 0 0 [expr {$yevr + 0.17}] 0.3

# PORTS

port_label VSS metal1 -0.5 0 0.5 0.3
port_label VDD metal1 -0.5 [expr {$top - 0.3}] 0.5 $top
port_label EV metal3 -0.15 0 0.15 0.3
port_label INP metal2 $left [expr {$yinp - 0.07}] [expr {$left + 0.3}] [expr {$yinp + 0.07}]
port_label INN metal2 [expr {$right - 0.3}] [expr {$yinn - 0.07}] $right [expr {$yinn + 0.07}]
port_label OUTP metal1 $left [expr {$y2 - 0.115}] [expr {$left + 0.3}] [expr {$y2 + 0.115}]
port_label OUTN metal1 [expr {$right - 0.3}] [expr {$y2 - 0.115}] $right [expr {$y2 + 0.115}]

# WRITE

select top cell
file mkdir build/gds
gds write build/gds/alfpump_cmp.gds
quit -noprompt
