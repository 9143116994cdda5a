# HELPERS

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    box ${left}um [expr {min($y1, $y2)}]um ${right}um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Horizontal metal1 track, ending 0.2 um past its outer contacts
proc track {y x1 x2} {
    rect metal1 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.13}]
}

proc column {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Drop from a metal3 bus to a metal1 track
proc drop {x bus track} {
    via2 $x $bus
    via1 $x $track
    column metal2 $x [expr {min($bus, $track) - 0.19}] [expr {max($bus, $track) + 0.19}] 0.19
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# DEVICES

# Every device has one finger and one gate contact, on the side facing the
# channel between the rows. The generator moves the diffusion away from that
# contact (0.18 um on a pfet, 0.155 um on an nfet), so the origin is set from
# the diffusion edge at the channel.
proc device {type name w x {l 0.15}} {
    global pfet_edge nfet_edge generated
    if {[string match pfet* $type]} {
        set y [expr {$pfet_edge + $w / 2.0 - 0.18}]
        set contacts {topc 0 botc 1}
    } else {
        set y [expr {$nfet_edge - $w / 2.0 + 0.155}]
        set contacts {topc 1 botc 0}
    }
    set key $type/$w/$l
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 {*}$contacts
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    getcell $generated($key) child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# A drain goes up to metal2 over its stripe, and a source runs on in metal1
# to its rail. The via is wider than the generator's stripe, so metal1 and
# metal2 are both drawn past its ends to meet the enclosure rules.
proc strap {x y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    column metal1 $x [expr {$low - 0.05}] [expr {$high + 0.05}]
    column metal2 $x [expr {$low - 0.09}] [expr {$high + 0.09}]
}

proc pfet_drain {x w} {
    global pfet_edge
    strap $x [expr {$pfet_edge + 0.05}] [expr {$pfet_edge + $w - 0.05}]
}

proc nfet_drain {x w} {
    global nfet_edge
    strap $x [expr {$nfet_edge - 0.05}] [expr {$nfet_edge - $w + 0.05}]
}

proc pfet_source {x w} {
    global pfet_edge vdd_rail
    column metal1 $x [expr {$pfet_edge + $w - 0.1}] [expr {[lindex $vdd_rail 0] + 0.1}] 0.115
}

proc nfet_source {x w} {
    global nfet_edge vss_rail
    column metal1 $x [expr {$nfet_edge - $w + 0.1}] [expr {[lindex $vss_rail 1] - 0.1}] 0.115
}

proc gate_column {x {bottom ""} {top ""}} {
    global gate_top gate_bottom
    if {$bottom eq ""} {set bottom $gate_bottom}
    if {$top eq ""} {set top $gate_top}
    column locali $x $bottom $top 0.085
}

# The generator's metal1 on a gate contact is under the minimum area, so it
# is widened even where the gate is wired in local interconnect.
proc pfet_pad {x} {
    global pfet_edge
    rect metal1 [expr {$x - 0.2}] [expr {$pfet_edge - 0.435}] [expr {$x + 0.2}] [expr {$pfet_edge - 0.205}]
}

proc nfet_pad {x} {
    global nfet_edge
    rect metal1 [expr {$x - 0.2}] [expr {$nfet_edge + 0.16}] [expr {$x + 0.2}] [expr {$nfet_edge + 0.39}]
}

proc gate_pads {x} {
    pfet_pad $x
    nfet_pad $x
}

# FLOOR PLAN

load alfpump_clkdrv
units microns
snap internal

set edge 17.0                ;# half width
set pfet_edge 1.5            ;# pfet diffusions start here
set nfet_edge -1.5           ;# nfet diffusions end here
set vdd_rail {4.3 5.1}
set vss_rail {-3.35 -2.55}
set split 1.75               ;# second inverter and pass gate either side of the axis
set t1 0.75                  ;# PHA, PHD, KICKB
set t2 0.25                  ;# PHB, GATE
set t3 -0.25                 ;# pass gate pfet tie, ARMED, PD
set t4 -0.75                 ;# PH, pass gate nfet tie, PDB
set gate_top 1.2             ;# gate columns reach into the gate contacts
set gate_bottom -1.2

# Metal3 buses over the channel, clear of the kick outputs
set kickb_bus 0.75
set armed_bus 0.05
set pdb_bus -0.75
set bus_end 9.8

# STAGES
# Source and drain stripes sit 0.22 um either side of the gate. An inverter
# has its source on the side of sign.

proc inverter {name x sign {wp 0.84} {wn 0.42}} {
    device pfet_01v8 ${name}p $wp $x
    device nfet_01v8 ${name}n $wn $x
    set source [expr {$x + $sign * 0.22}]
    set drain [expr {$x - $sign * 0.22}]
    pfet_source $source $wp
    nfet_source $source $wn
    pfet_drain $drain $wp
    nfet_drain $drain $wn
    column metal2 $drain [expr {$::nfet_edge - 0.37}] [expr {$::pfet_edge + 0.79}]
    gate_column $x
    gate_pads $x
}

# Leg B is drawn at sign 1 and leg A at sign -1, so the two are mirror images
# down to the wire from the split. Going outwards: the NAND predriver, the
# plate output stage, the kick pull-up pair with the slow pull-down under it,
# and the kick reset.

proc leg {name sign} {
    global t1 t2 t3 t4 pfet_edge nfet_edge edge kickb_bus armed_bus pdb_bus
    set at {}
    foreach {key u} {in 3 armed 4 inner 5 outer 6 gate 11 reset 15} {
        dict set at $key [expr {$sign * $u}]
    }
    proc u {offset} "expr {$sign * \$offset}"

    # NAND predriver
    # XMNP has its source outwards, next to the drain of XMND, so that the
    # series node is a short metal1 bridge.
    set in [dict get $at in]
    set armed [dict get $at armed]
    device pfet_01v8 ${name}pp 0.84 $in
    device nfet_01v8 ${name}np 0.84 $in
    device pfet_01v8 ${name}pd 0.42 $armed
    device nfet_01v8 ${name}nd 0.84 $armed
    set gate [u 2.78]
    pfet_drain $gate 0.84
    nfet_drain $gate 0.84
    column metal2 $gate [expr {$nfet_edge - 0.37}] [expr {$pfet_edge + 0.79}]
    pfet_source [u 3.22] 0.84
    pfet_drain [u 3.78] 0.42
    column metal2 [u 3.78] [expr {$t2 - 0.22}] [expr {$pfet_edge + 0.37}]
    via1 [u 3.78] $t2
    pfet_source [u 4.22] 0.42
    nfet_source [u 4.22] 0.84
    rect metal1 [u 3.105] [expr {$nfet_edge - 0.1}] [u 3.895] [expr {$nfet_edge - 0.36}]
    gate_column $in
    gate_pads $in
    gate_column $armed
    gate_pads $armed

    # input from the split
    set from [expr {$sign * ($::split + 0.22)}]
    track $t1 $from $in
    via1 $from $t1
    mcon $in $t1

    # ARMED
    track $t3 [u 3.3] $armed
    mcon $armed $t3
    drop [u 3.3] $armed_bus $t3

    # output stage, drains facing
    foreach suffix {1 2} key {inner outer} side {-1 1} {
        set finger [dict get $at $key]
        device pfet_01v8_hvt ${name}po$suffix 2.5 $finger
        device nfet_01v8 ${name}no$suffix 0.6 $finger  ;# the slow plate fall
        pfet_source [expr {$finger + $side * $sign * 0.22}] 2.5
        nfet_source [expr {$finger + $side * $sign * 0.22}] 0.6
        pfet_drain [expr {$finger - $side * $sign * 0.22}] 2.5
        nfet_drain [expr {$finger - $side * $sign * 0.22}] 0.6
        gate_column $finger
        gate_pads $finger
        mcon $finger $t2
    }
    rect metal2 [dict get $at inner] [expr {$nfet_edge - 0.95}] [dict get $at outer] [expr {$pfet_edge + 2.45}]

    # plate output, metal3 over the nfet row to the cell side
    foreach u {5.3 5.7} {
        via2 [u $u] [expr {$nfet_edge - 0.6}]
    }
    rect metal3 [dict get $at inner] [expr {$nfet_edge - 0.15}] [expr {$sign * $edge}] [expr {$nfet_edge - 0.95}]

    # kick pull-up, KICKB fingers then GATE fingers
    # Neighbouring GATE fingers face each other across their KICK stripes, so
    # that KICK leaves each pair on one wide metal2 strap.
    foreach u {7 8 9 10} supply {6.78 8.22 8.78 10.22} middle {7.22 7.78 9.22 9.78} {
        device pfet_01v8 ${name}pk1$u 2 [u $u]
        pfet_source [u $supply] 2
        pfet_drain [u $middle] 2
        column metal2 [u $middle] [expr {$pfet_edge + 1.0}] [expr {$pfet_edge + 2.5}]
        gate_column [u $u] [expr {$t1 - 0.085}]
        pfet_pad [u $u]
        mcon [u $u] $t1
    }
    foreach u {11 12 13 14} middle {10.78 12.22 12.78 14.22} kick {11.22 11.78 13.22 13.78} {
        device pfet_01v8 ${name}pk2$u 2 [u $u]
        pfet_drain [u $middle] 2
        column metal2 [u $middle] [expr {$pfet_edge + 1.0}] [expr {$pfet_edge + 2.5}]
        pfet_drain [u $kick] 2
        gate_column [u $u] [expr {$t2 - 0.085}]
        pfet_pad [u $u]
        mcon [u $u] $t2
    }
    rect metal2 [u 7.09] [expr {$pfet_edge + 2.2}] [u 14.35] [expr {$pfet_edge + 2.5}]
    track $t1 [u 7] [u 10]
    drop [u 7.5] $kickb_bus $t1

    # GATE
    track $t2 $gate [u 14]
    via1 $gate $t2

    # slow kick pull-down, XMKN1 under the first GATE finger, XMKS under the KICKB fingers
    device nfet_01v8 ${name}nk1 0.42 [dict get $at gate]
    device nfet_01v8 ${name}nks 0.42 [u 8.5] 3
    gate_column [dict get $at gate]
    nfet_pad [dict get $at gate]
    nfet_drain [u 11.22] 0.42
    column metal2 [u 11.22] [expr {$nfet_edge - 0.5}] [expr {$t3 + 0.1}]
    rect metal1 [u 10.03] [expr {$nfet_edge - 0.1}] [u 10.895] [expr {$nfet_edge - 0.34}]
    nfet_source [u 6.855] 0.42
    column metal1 [u 8.5] [expr {$nfet_edge + 0.2}] $t4 0.15

    # kick reset on PDB
    set reset [dict get $at reset]
    device pfet_01v8 ${name}pku 0.42 $reset
    pfet_drain [u 14.78] 0.42
    column metal2 [u 14.78] [expr {$t3 + 0.1}] [expr {$pfet_edge + 0.37}]
    pfet_source [u 15.22] 0.42
    gate_column $reset [expr {$t4 - 0.085}]
    pfet_pad $reset
    mcon $reset $t4
    track $t4 [u 8.5] $reset
    drop [u 9.5] $pdb_bus $t4

    # KICK, one wide strap in the channel and out on metal3
    rect metal2 [u 11.09] [expr {$t3 - 0.2}] [u 11.91] [expr {$pfet_edge + 1.55}]
    rect metal2 [u 13.09] [expr {$t3 - 0.2}] [u 13.91] [expr {$pfet_edge + 1.55}]
    rect metal2 [u 11.09] [expr {$t3 - 0.2}] [u 14.91] [expr {$t3 + 0.6}]
    foreach u {11.5 12.5 13.5 14.5} {
        via2 [u $u] [expr {$t3 + 0.2}]
    }
    rect metal3 [u 11.09] [expr {$t3 - 0.2}] [expr {$sign * $edge}] [expr {$t3 + 0.6}]
}

# RAILS AND TAPS

set tap [expr {$edge - 0.2}]
set cut [expr {$edge - 0.4}]
rect nwell -$edge 0.95 $edge [lindex $vdd_rail 1]
rect nsubdiff -$tap 4.5 $tap 4.9
rect nsc -$cut 4.615 $cut 4.785
rect psubdiff -$tap -3.15 $tap -2.75
rect psc -$cut -3.035 $cut -2.865
rect locali [expr {0.1 - $tap}] 4.535 [expr {$tap - 0.1}] 4.865
rect locali [expr {0.1 - $tap}] -3.115 [expr {$tap - 0.1}] -2.785
rect mcon -$cut 4.615 $cut 4.785
rect mcon -$cut -3.035 $cut -2.865
rect metal1 -$edge [lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]
rect metal1 -$edge [lindex $vss_rail 0] $edge [lindex $vss_rail 1]

# PHASE SPLIT
# The first inverter sits on the axis. The second inverter (PHA) and the pass
# gate (PHD) sit at mirrored places, each with its output on the outer side.

inverter inv1 0 -1
inverter inv2 -$split 1

set inner [expr {$split - 0.22}]
set outer [expr {$split + 0.22}]
device pfet_01v8 passp 0.84 $split
device nfet_01v8 passn 0.42 $split
gate_pads $split
foreach x [list $inner $outer] {
    pfet_drain $x 0.84
    nfet_drain $x 0.42
    column metal2 $x [expr {$nfet_edge - 0.37}] [expr {$pfet_edge + 0.79}]
}

# PHB
track $t2 -$split $inner
mcon -$split $t2
via1 0.22 $t2
via1 $inner $t2

# PH from the bottom side
track $t4 -0.75 0
via1 -0.75 $t4
mcon 0 $t4
column metal2 -0.75 [lindex $vss_rail 0] [expr {$t4 + 0.23}]

# Pass gate ties. The pfet gate goes down to VSS and the nfet gate up to VDD,
# each on its own track and its own piece of gate column. Both drops stay
# between the first inverter and the pass gate, so that neither PHA nor PHD
# crosses them.
column locali $split [expr {$t3 - 0.085}] $gate_top 0.085
column locali $split $gate_bottom [expr {$t4 + 0.085}] 0.085
set tie_vss 0.66
set tie_vdd 1.1
set vss_via [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
set vdd_via [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
track $t3 $tie_vss $split
mcon $split $t3
via1 $tie_vss $t3
via1 $tie_vss $vss_via
column metal2 $tie_vss [expr {$vss_via - 0.23}] [expr {$t3 + 0.23}]
track $t4 $tie_vdd $split
mcon $split $t4
via1 $tie_vdd $t4
via1 $tie_vdd $vdd_via
column metal2 $tie_vdd [expr {$t4 - 0.23}] [expr {$vdd_via + 0.23}]

# PLATE DRIVERS

leg legb 1
leg lega -1

# POWER-DOWN INVERTER
# Beyond the kick reset of leg B, feeding PDB straight onto that leg's track

set pd 16.0
inverter pdinv $pd -1 0.42 0.42
via1 [expr {$pd + 0.22}] $t4
track $t4 15 [expr {$pd + 0.22}]
mcon $pd $t3
track $t3 $pd [expr {$edge - 0.2}]

# BUSES

rect metal3 -$bus_end [expr {$kickb_bus - 0.2}] $bus_end [expr {$kickb_bus + 0.2}]
rect metal3 -$bus_end [expr {$armed_bus - 0.2}] $bus_end [expr {$armed_bus + 0.2}]
rect metal3 -$bus_end [expr {$pdb_bus - 0.2}] $bus_end [expr {$pdb_bus + 0.2}]

# PORTS

set plate_low [expr {$nfet_edge - 0.95}]
set plate_high [expr {$nfet_edge - 0.15}]
set kick_low [expr {$t3 - 0.2}]
set kick_high [expr {$t3 + 0.6}]
port_label VDD metal1 -$edge [lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]
port_label VSS metal1 -$edge [lindex $vss_rail 0] $edge [lindex $vss_rail 1]
port_label PH metal2 -0.88 [lindex $vss_rail 0] -0.62 [expr {[lindex $vss_rail 0] + 0.26}]
port_label PD metal1 [expr {$edge - 0.26}] [expr {$t3 - 0.13}] $edge [expr {$t3 + 0.13}]
port_label ARMED metal3 -0.5 [expr {$armed_bus - 0.2}] 0.5 [expr {$armed_bus + 0.2}]
port_label KICKB metal3 -0.5 [expr {$kickb_bus - 0.2}] 0.5 [expr {$kickb_bus + 0.2}]
port_label BA metal3 -$edge $plate_low [expr {0.4 - $edge}] $plate_high
port_label BB metal3 [expr {$edge - 0.4}] $plate_low $edge $plate_high
port_label KA metal3 -$edge $kick_low [expr {0.4 - $edge}] $kick_high
port_label KB metal3 [expr {$edge - 0.4}] $kick_low $edge $kick_high

# OUTPUT

file mkdir build/gds
gds write build/gds/alfpump_clkdrv.gds
quit -noprompt
