# HELPERS

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    box ${left}um [expr {min($y1, $y2)}]um ${right}um [expr {max($y1, $y2)}]um
    paint $layer
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tap ring centred on a line: diffusion, contacts and local interconnect
proc tap_ring {diff contact x1 y1 x2 y2} {
    ring $diff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}] 0.41
    ring $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}] 0.17
    ring locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}] 0.33
}

proc via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via2 $x1 $y1 $x2 $y2
}

proc via3 {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal4 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via3 $x1 $y1 $x2 $y2
}

proc mcon {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
}

# The generator puts the lower left corner of the ring's centre line at the box
proc device {type name x y w nf half_width half_height} {
    box [expr {$x - $half_width}]um [expr {$y - $half_height}]um \
        [expr {$x - $half_width}]um [expr {$y - $half_height}]um
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l 0.5 nf $nf guard 1
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Metal straps over the w um fingers of a switch centred at x, y. Finger stripes
# sit 0.79 um apart, and the source stripes include both outer ones.
# Sources are joined on metal2 over the upper half, drains over the lower
# half, and the gates along the bottom contacts on metal1. Where the body is
# the source, tied also joins the outer sources to the ring.
proc straps {x y w nf ring side tied} {
    set half [expr {$nf * 0.395}]
    set reach [expr {$w / 2.0 - 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $half + 0.79 * $k}]
        if {$k % 2} {
            via1 [expr {$xs - 0.13}] [expr {$y - $reach}] [expr {$xs + 0.13}] [expr {$y - 0.6}]
        } else {
            via1 [expr {$xs - 0.13}] [expr {$y + 0.6}] [expr {$xs + 0.13}] [expr {$y + $reach}]
        }
    }
    set outer [expr {$half + 0.32}]
    rect metal2 [expr {$x - $outer}] [expr {$y + 0.5}] [expr {$x + $outer}] [expr {$y + $reach + 0.1}]
    rect metal2 [expr {$x - $outer}] [expr {$y - $reach - 0.1}] [expr {$x + $outer}] [expr {$y - 0.5}]
    set gate [expr {$y - $w / 2.0}]
    rect metal1 [expr {$x - $half + 0.165}] [expr {$gate - 0.5}] [expr {$x + $half - 0.165}] [expr {$gate - 0.17}]

    # outer sources to the body ring
    if {$tied} {
        foreach s {-1 1} {
            set xs [expr {$x + $s * $half}]
            set xr [expr {$x + $s * $ring}]
            rect metal1 $xs [expr {$y - 0.2}] [expr {$xr + $s * 0.145}] [expr {$y + 0.2}]
            mcon [expr {$xr - 0.085}] [expr {$y - 0.085}] [expr {$xr + 0.085}] [expr {$y + 0.085}]
        }
    }

    # drain pad
    set inner [expr {$half - 0.1}]
    via2 [expr {$x + $side * 0.25}] [expr {$y - $reach + 0.05}] [expr {$x + $side * $inner}] [expr {$y - 0.65}]
    via3 [expr {$x - $side * 0.25}] [expr {$y - $reach + 0.05}] [expr {$x - $side * $inner}] [expr {$y - 0.65}]
    rect metal3 [expr {$x - $half}] [expr {$y - $reach - 0.05}] [expr {$x + $half}] [expr {$y - 0.55}]

    # source pad
    via2 [expr {$x - $inner}] [expr {$y + 0.65}] [expr {$x + $inner}] [expr {$y + $reach - 0.05}]
}

# CELL

load alfpump_doubler
snap internal
box 0 0 0 0

set unit 27.0                          ;# flying capacitor unit
set xc [expr {$unit + 3.46}]           ;# capacitor arrays, 2 um apart on the axis
set yc [expr {$unit + 3.6}]
set ybus [expr {$yc + $unit + 2.0}]    ;# top-plate straps, 3.74 um high
set yta [expr {$ybus + 0.44}]          ;# TA gate track
set ytb [expr {$ybus + 2.44}]          ;# TB gate track
set yd [expr {$ybus + 11.24}]          ;# switch row
set yw [expr {$yd + 0.85}]             ;# on the ring contact pitch of the transfer switches
set rail [expr {$yd + 9.5}]
set top [expr {$yd + 11.5}]
set xn 2.8                             ;# charge switches, either side of the axis
set xp 17.29                           ;# transfer switches, n-well 4.97 um from the deep n-well
set xw 22.975                          ;# well switches, sharing the transfer switch ring side
set xk 32.58                           ;# kick capacitors
set xkick 26.08                        ;# KA and KB feeds
set xrail 22.0                         ;# VOUT and VSS rails

# CAPACITORS
# Each 5.9 pF capacitor is four 27 um units (the generator stops at 30 um),
# and CB is CA mirrored about the axis.

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCA w $unit l $unit nx 2 ny 2
set capcell [instance list celldef XCA]
select cell XCA
delete
getcell $capcell child 0 0 parent [expr {-$xc}]um ${yc}um
identify XCA
select clear
getcell $capcell h child 0 0 parent ${xc}um ${yc}um
identify XCB
select clear

# Edges of the generator's array, from its centre
set plate [expr {$unit + 1.0}]         ;# bottom plates, top and bottom
set outer [expr {$unit + 2.46}]        ;# bottom plates, sides
set cover [expr {$unit + 2.065}]       ;# top-plate metal4, sides

foreach s {-1 1} {
    set x [expr {$s * $xc}]

    # bottom plate to the edge
    rect metal3 [expr {$x - 0.6}] [expr {$yc - $plate}] [expr {$x + 0.6}] [expr {$yc + $plate}]
    rect metal3 [expr {$x - $outer}] [expr {$yc - 0.6}] [expr {$x + $outer}] [expr {$yc + 0.6}]
    rect metal3 [expr {$x - 2.5}] 0 [expr {$x + 2.5}] [expr {$yc - $plate + 0.03}]

    # top plates into the strap
    foreach {a b} [list [expr {-$cover}] -2.455 0.995 [expr {$unit + 0.605}]] {
        rect metal4 [expr {$x - $s * $a}] [expr {$yc + $unit + 1.17}] [expr {$x - $s * $b}] [expr {$ybus + 0.1}]
    }
    rect metal4 [expr {$x + $s * $cover}] $ybus [expr {$s * 0.5}] [expr {$ybus + 3.74}]
}

# SWITCHES

device nfet XMNA [expr {-$xn}] $yd 4 4 2.25 2.965
device nfet XMNB $xn $yd 4 4 2.25 2.965
device pfet XMPA [expr {-$xp}] $yd 5 10 4.62 3.51
device pfet XMPB $xp $yd 5 10 4.62 3.51

# The transfer switches' sources stay off their rings, which carry the switched wells
foreach s {-1 1} {
    straps [expr {$s * $xn}] $yd 4 4 2.25 $s 1
    straps [expr {$s * $xp}] $yd 5 10 4.62 $s 0
}

# DEEP N-WELL
# Isolated p-well for the charge switches, with its n-well ring, all on VDD

rect dnwell -7.23 [expr {$yd - 5.64}] 7.23 [expr {$yd + 5.64}]
ring nwell -7.63 [expr {$yd - 6.04}] 7.63 [expr {$yd + 6.04}] 1.43
rect pwell -6.2 [expr {$yd - 4.61}] 6.2 [expr {$yd + 4.61}]
tap_ring mvnsubdiff mvnsubdiffcont -6.915 [expr {$yd - 5.325}] 6.915 [expr {$yd + 5.325}]

# WELL SWITCHES
# Each well switch ring shares its inner side with the transfer switch ring, so
# the two sit in one n-well. The well switch is raised 0.85 um so that the
# contacts of the shared side coincide.

device pfet XMWA [expr {-$xw}] $yw 1 1 1.065 1.51
device pfet XMWB $xw $yw 1 1 1.065 1.51

# KICK CAPACITORS
# Top plate towards the well, as the mirror of each other

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCKB w 12 l 12
set kickcell [instance list celldef XCKB]
select cell XCKB
delete
getcell $kickcell h child 0 0 parent [expr {-$xk}]um ${yd}um
identify XCKA
select clear
getcell $kickcell child 0 0 parent ${xk}um ${yd}um
identify XCKB
select clear

foreach s {-1 1} {
    set x [expr {$s * $xw}]
    set xr [expr {$s * ($xw + 1.065)}]

    # drain to the ring, and the ring up to the kick capacitor top plate
    rect metal1 [expr {$x + $s * 0.28}] [expr {$yw - 0.2}] $xr [expr {$yw + 0.2}]
    mcon [expr {$xr - 0.085}] [expr {$yw - 0.3}] [expr {$xr + 0.085}] [expr {$yw + 0.3}]
    via1 [expr {$xr - 0.13}] [expr {$yw - 0.2}] [expr {$xr + 0.13}] [expr {$yw + 0.2}]
    via2 [expr {$xr - 0.2}] [expr {$yw - 0.2}] [expr {$xr + 0.2}] [expr {$yw + 0.2}]
    via3 [expr {$xr - 0.2}] [expr {$yw - 0.2}] [expr {$xr + 0.2}] [expr {$yw + 0.2}]
    rect metal4 $xr [expr {$yw - 0.5}] [expr {$s * ($xk - 5.5)}] [expr {$yw + 0.5}]

    # source onto the transfer switch source strap
    set xs [expr {$x - $s * 0.395}]
    via1 [expr {$xs - 0.13}] [expr {$yw - 0.2}] [expr {$xs + 0.13}] [expr {$yw + 0.2}]
    rect metal2 $xs [expr {$yw - 0.26}] [expr {$s * ($xp + 3.0)}] [expr {$yw + 0.26}]

    # gate down to the bottom plate
    set yg [expr {$yw - 2.6}]
    rect metal1 [expr {$x - 0.23}] [expr {$yg - 0.3}] [expr {$x + 0.23}] [expr {$yw - 0.8}]
    via1 [expr {$x - 0.13}] [expr {$yg - 0.2}] [expr {$x + 0.13}] [expr {$yg + 0.2}]
    via2 [expr {$x - 0.2}] [expr {$yg - 0.2}] [expr {$x + 0.2}] [expr {$yg + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$yc + $plate - 0.26}] [expr {$x + 0.3}] [expr {$yg + 0.26}]

    # kick feed under the flying capacitor to the bottom edge
    # The port stub ends 1.4 um below the flying capacitor, because a MIM plate
    # needs 1.2 um to unrelated metal3 (1.34 um in Magic's rules).
    set xf [expr {$s * $xkick}]
    rect metal3 [expr {$xf - 0.5}] [expr {$yd - 7.1}] [expr {$xf + 0.5}] [expr {$yd - 5.9}]
    via2 [expr {$xf - 0.2}] [expr {$yd - 7.0}] [expr {$xf + 0.2}] [expr {$yd - 6.6}]
    rect metal2 [expr {$xf - 0.3}] 0.35 [expr {$xf + 0.3}] [expr {$yd - 6.6}]
    via2 [expr {$xf - 0.2}] 0.35 [expr {$xf + 0.2}] 0.75
    rect metal3 [expr {$xf - 0.5}] 0 [expr {$xf + 0.5}] 1.2
}

# GROUND RINGS
# A grounded p+ ring around each transfer switch n-well, well switch included

foreach s {-1 1} {
    set inner [expr {$s * ($xp - 5.9)}]
    set outer [expr {$s * ($xw + 1.065 + 1.28)}]
    tap_ring mvpsubdiff mvpsubdiffcont [expr {min($inner, $outer)}] [expr {$yd - 4.79}] \
        [expr {max($inner, $outer)}] [expr {$yd + 4.79}]
}

# TOP PLATES AND GATES
# Each drain drops to its own strap on metal4. The cross-coupled gates take
# the opposite top plate from a metal2 track under the straps.

foreach s {-1 1} {
    foreach {x half} [list [expr {$s * $xn}] 1.58 [expr {$s * $xp}] 3.95] {
        rect metal4 [expr {$x - $half}] [expr {$ybus + 2.74}] [expr {$x + $half}] [expr {$yd - 0.55}]
    }
}

# gate tracks up to their straps
rect metal2 -6.2 $yta [expr {$xp + 0.6}] [expr {$yta + 1.0}]
rect metal2 [expr {-$xp - 0.6}] $ytb 6.2 [expr {$ytb + 1.0}]
foreach {x y} [list -6.0 $yta 4.4 $ytb] {
    via2 $x [expr {$y + 0.25}] [expr {$x + 0.5}] [expr {$y + 0.75}]
    via3 [expr {$x + 1.1}] [expr {$y + 0.2}] [expr {$x + 1.6}] [expr {$y + 0.8}]
    rect metal3 $x [expr {$y + 0.15}] [expr {$x + 1.6}] [expr {$y + 0.85}]
}

# gates down to the tracks
foreach {x y w} [list [expr {-$xn}] $ytb 4 [expr {-$xp}] $ytb 5 $xn $yta 4 $xp $yta 5] {
    rect metal1 [expr {$x - 0.25}] [expr {$y + 0.3}] [expr {$x + 0.25}] [expr {$yd - $w / 2.0 - 0.3}]
    via1 [expr {$x - 0.2}] [expr {$y + 0.35}] [expr {$x + 0.2}] [expr {$y + 0.65}]
}

# SUPPLIES

# VDD rail
rect metal3 -8.0 [expr {$yd + 5.0}] 8.0 [expr {$yd + 8.5}]
foreach s {-1 1} {
    rect metal3 [expr {$s * $xn - 1.58}] [expr {$yd + 0.55}] [expr {$s * $xn + 1.58}] [expr {$yd + 5.0}]
}
foreach x {-5.5 0 5.5} {
    set y [expr {$yd + 5.325}]
    mcon [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
    via1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    via2 [expr {$x - 0.3}] [expr {$y - 0.14}] [expr {$x + 0.3}] [expr {$y + 0.14}]
}
via3 -1.5 [expr {$yd + 6.0}] 1.5 [expr {$yd + 8.0}]
rect metal4 -2.0 [expr {$yd + 5.5}] 2.0 $top

# VOUT rail
rect metal3 [expr {-$xrail}] $rail $xrail $top
foreach s {-1 1} {
    rect metal3 [expr {$s * $xp - 3.95}] [expr {$yd + 0.55}] [expr {$s * $xp + 3.95}] $rail
}

# VSS rail
rect metal2 [expr {-$xrail}] $rail $xrail $top
foreach s {-1 1} {
    foreach dx {-4.0 4.0} {
        set x [expr {$s * $xp + $dx}]
        set y [expr {$yd + 4.79}]
        mcon [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
        via1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $rail
    }
}

# PORTS
# BA, BB, KA and KB on the side facing the clock drivers

port_label VDD metal4 -2.0 [expr {$top - 0.5}] 2.0 $top
port_label VSS metal2 [expr {-$xrail}] [expr {$top - 0.5}] [expr {2.0 - $xrail}] $top
port_label VOUT metal3 [expr {$xrail - 2.0}] [expr {$top - 0.5}] $xrail $top
port_label BA metal3 [expr {-$xc - 2.5}] 0 [expr {-$xc + 2.5}] 0.5
port_label BB metal3 [expr {$xc - 2.5}] 0 [expr {$xc + 2.5}] 0.5
port_label KA metal3 [expr {-$xkick - 0.5}] 0 [expr {-$xkick + 0.5}] 0.5
port_label KB metal3 [expr {$xkick - 0.5}] 0 [expr {$xkick + 0.5}] 0.5

# WRITE

select top cell
file mkdir build/gds
gds write build/gds/alfpump_doubler.gds
quit -noprompt
