# ============================================================================
# droq_core.tcl : oscillator core layout, Magic batch script
# ============================================================================

set output build/layout/droq_core.gds

drc off
snap internal

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

proc snap5 {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return "[format %.3f [snap5 $value]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 on a metal1 pad, metal2 drawn by the caller
proc via1_pad {x y {pad_x 0.26} {pad_y 0.32}} {
    rect metal1 [expr {$x - $pad_x / 2}] [expr {$y - $pad_y / 2}] \
                [expr {$x + $pad_x / 2}] [expr {$y + $pad_y / 2}]
    square via1 $x $y 0.26
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

set made {}

proc cell_name {kind w l} {
    return "droq_${kind}_w[string map {. p} $w]_l[string map {. p} $l]"
}

proc device_cell {kind w l} {
    global made
    set name [cell_name $kind $w $l]
    if {[lsearch -exact $made $name] < 0} {
        load $name
        set generator [dict get {n nfet_01v8 p pfet_01v8 c cap_mim_m3_1} $kind]
        set parameters [sky130::sky130_fd_pr__${generator}_defaults]
        dict set parameters w $w
        dict set parameters l $l
        # A full top-plate contact puts metal4 over the whole bottom plate,
        # which extraction reads as 0.1 pF more per unit and the oscillator
        # as 5 % lower frequency. A contact strip of a tenth keeps 14 fF.
        if {$kind eq "c"} {
            dict set parameters ccov 10
        }
        if {$kind ne "c"} {
            dict set parameters nf 1
            dict set parameters guard 1
            # gate contacted below only; a lone upper bar is under the metal1 area rule
            dict set parameters topc 0
        }
        sky130::sky130_fd_pr__${generator}_draw $parameters
        lappend made $name
    }
    return $name
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# One CDTA by role. Each entry: name, kind, W, L, drain, gate, source, body.
# Rows run from the centre line outward.
set cdta_rows {
    n1 {
        {ma1  n 3.55 1.5 x    z    sm   vss}
        {ma2  n 3.55 1.5 xb   vr   sm   vss}
        {mc1  n 4   1    p    z    sc   vss}
        {mc2  n 4   1    n    vr   sc   vss}
        {ml1  n 2   4    n    z    sl   vss}
        {ml2  n 2   4    p    vr   sl   vss}
        {mdn1 n 4   1    zdc  gm   vss  vss}
        {mzn  n 4   1    zc   gm   vss  vss}
        {mnd  n 4   1    gm   gm   vss  vss}
        {mon1 n 4   1    zoc  gm   vss  vss}
        {mon2 n 4   1    zoc  gm   vss  vss}
        {mdn2 n 4   1    zdc  gm   vss  vss}
        {mzc  n 8   0.5  z    vr   zc   vss}
        {moc1 n 8   0.5  zo   vr   zoc  vss}
        {moc2 n 8   0.5  zo   vr   zoc  vss}
        {mdc1 n 8   0.5  zd   vr   zdc  vss}
        {mdc2 n 8   0.5  zd   vr   zdc  vss}
        {mp3  n 1   2    gp   ibf  vss  vss}
        {mn3  n 1   2    gn   ibf  vss  vss}
        {mfn  n 1   2    fb   ibf  vss  vss}
        {mofm n 1   0.15 gm   pd   vss  vss}
        {mpdn n 0.5 0.15 pdb  pd   vss  vss}
    }
    p2 {
        {mk   p 20  0.35 z    ready vr  vdd}
        {mp2  p 8   1    gp   vss  p    p}
        {mn2  p 8   1    gn   vss  n    n}
        {mpdp p 1   0.35 pdb  pd   vdd  vdd}
        {mofp p 1   0.35 gp   pdb  vdd  vdd}
        {mofn p 1   0.35 gn   pdb  vdd  vdd}
        {mfu  p 1   0.35 fb   pdb  vdd  vdd}
        {mfd  p 4   4    fb   fb   vdd  vdd}
        {mfp  p 4   4    p    fb   vdd  vdd}
        {mfq  p 4   4    n    fb   vdd  vdd}
    }
    p1 {
        {mnx1 p 30  1    vdd  gn   vdd  vdd}
        {mnx2 p 30  1    vdd  gn   vdd  vdd}
        {mn1  p 30  1    n    gn   vdd  vdd}
        {mnc  p 30  1    gm   gn   vdd  vdd}
        {mnx3 p 30  1    vdd  gn   vdd  vdd}
        {mnx4 p 30  1    vdd  gn   vdd  vdd}
        {mp1  p 30  1    p    gp   vdd  vdd}
        {mzp  p 30  1    z    gp   vdd  vdd}
        {mop1 p 30  1    zo   gp   vdd  vdd}
        {mdp1 p 30  1    zd   gp   vdd  vdd}
        {mop2 p 30  1    zo   gp   vdd  vdd}
        {mdp2 p 30  1    zd   gp   vdd  vdd}
    }
}

# CDTA1 drives CDTA2 directly, CDTA2 returns crossed
set cdta_nets(1) {p x2b n x2 z z1 zo iout_i zd zd_i x x1 xb x1b}
set cdta_nets(2) {p x1 n x1b z z2 zo iout_q zd zd_q x x2 xb x2b}
set shared_nets {vdd vss vr ibf ibc pd ready}
set internal_nets {pdb gp gn gm zc zoc zdc sm sl sc fb}

proc net_of {cdta role} {
    global cdta_nets shared_nets internal_nets
    if {[lsearch -exact $shared_nets $role] >= 0} { return $role }
    if {[lsearch -exact $internal_nets $role] >= 0} { return "cdta${cdta}_$role" }
    return [dict get $cdta_nets($cdta) $role]
}

proc cdta_row {cdta row} {
    global cdta_rows
    set devices {}
    foreach entry [dict get $cdta_rows $row] {
        lassign $entry name kind w l drain gate source body
        set terminals {}
        foreach role [list $drain $gate $source $body] {
            lappend terminals [net_of $cdta $role]
        }
        lappend devices [concat [list "x${cdta}_$name" $kind $w $l] $terminals]
    }
    return $devices
}

# I_F mirror: the diode pair at the centre, the main tails of the two CDTAs
# in A B B A A B order mirrored about it, so both share its centroid, the
# loss tails and dummies at the ends. The I_C mirror likewise.
proc unit {name drain gate} { return [list $name n 2 2 $drain $gate vss vss] }
set dummy_f [list xdf n 2 2 vss vss vss vss]
set ibf_row [list $dummy_f \
    [unit x1_mlt cdta1_sl ibf] [unit x1_mat1 cdta1_sm ibf] [unit x2_mat1 cdta2_sm ibf] \
    [unit x2_mat2 cdta2_sm ibf] [unit x1_mat2 cdta1_sm ibf] [unit x1_mat3 cdta1_sm ibf] \
    [unit x2_mat3 cdta2_sm ibf] [unit xmf1 ibf ibf] [unit xmf2 ibf ibf] \
    [unit x2_mat4 cdta2_sm ibf] [unit x1_mat4 cdta1_sm ibf] [unit x1_mat5 cdta1_sm ibf] \
    [unit x2_mat5 cdta2_sm ibf] [unit x2_mat6 cdta2_sm ibf] [unit x1_mat6 cdta1_sm ibf] \
    [unit x2_mlt cdta2_sl ibf] $dummy_f]
set ibc_row [list \
    [list xmfo n 1 0.15 ibf pd vss vss] $dummy_f \
    [unit x1_mct cdta1_sc ibc] [unit xmc1 ibc ibc] [unit x2_mct cdta2_sc ibc] \
    $dummy_f [list xmco n 1 0.15 ibc pd vss vss]]

# spines, left to right: CDTA1's own nets, the core's, CDTA2's mirrored
set spine_order {}
foreach net $internal_nets { lappend spine_order "cdta1_$net" }
lappend spine_order zd_i iout_i z1 x1 x1b kick ready vr vdd vss ibf ibc pd x2b x2 z2 iout_q zd_q
foreach net [lreverse $internal_nets] { lappend spine_order "cdta2_$net" }

# ----------------------------------------------------------------------------
# Dimensions
# ----------------------------------------------------------------------------

set spine_pitch  1.0
set spine_width  0.4
set track_pitch  0.8
set track_width  0.4
set stub_width   0.28
set gate_reach   0.45
set spine_half   [expr {[llength $spine_order] * $spine_pitch / 2.0}]
set half_start   [expr {$spine_half + 3.0}]
set row_gap      2.0

set index 0
foreach net $spine_order {
    set spine_x($net) [expr {-$spine_half + ($index + 0.5) * $spine_pitch}]
    incr index
}

# half extents of a generated transistor about its origin
proc half_x {l} { return [expr {$l / 2.0 + 0.98}] }
proc half_y {kind w} { return [expr {$w / 2.0 + ($kind eq "p" ? 1.095 : 1.05)}] }
proc device_gap {kind} { return [expr {$kind eq "p" ? 1.4 : 1.0}] }

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

foreach cdta {1 2} {
    foreach row {n1 p2 p1} {
        foreach device [cdta_row $cdta $row] {
            device_cell [lindex $device 1] [lindex $device 2] [lindex $device 3]
        }
    }
}
foreach device [concat $ibf_row $ibc_row] {
    device_cell [lindex $device 1] [lindex $device 2] [lindex $device 3]
}
device_cell c 33.84 33.84
device_cell c 34.8 34.8
device_cell c 5.1 5.1

load droq_core
box 0 0 0 0

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# pins(net) collects {x y_from} of every stub that must reach the net's
# track in the channel being built
proc place_device {device x_centre row_top mirror} {
    global gate_reach stub_width
    upvar 1 pins pins
    lassign $device name kind w l drain gate source body
    set y [expr {$row_top - [half_y $kind $w]}]
    set sign [expr {$mirror ? -1 : 1}]
    getcell [cell_name $kind $w $l] child 0 0 parent [um $x_centre] [um $y]

    # source and drain: vias at the top of the strips
    set x_sd [expr {$l / 2.0 + 0.145}]
    set y_sd [expr {$y + $w / 2.0 - 0.16}]
    foreach {net side} [list $source -1 $drain 1] {
        set x [expr {$x_centre + $sign * $side * $x_sd}]
        via1_pad $x $y_sd
        lappend pins($net) [list $x [expr {$y_sd - 0.16}]]
    }

    # gate: via on the lower contact bar, metal2 out to the side
    set y_gate [expr {$y - $w / 2.0 - ($kind eq "p" ? 0.34 : 0.295)}]
    set x_gate [expr {$x_centre - $sign * ([half_x $l] + $gate_reach)}]
    via1_pad $x_centre $y_gate 0.32 0.26
    rect metal2 [expr {$x_centre + $sign * 0.16}] [expr {$y_gate - $stub_width / 2}] \
                [expr {$x_gate - $sign * $stub_width / 2}] [expr {$y_gate + $stub_width / 2}]
    lappend pins($gate) [list $x_gate [expr {$y_gate - $stub_width / 2}]]

    # body: contact on the guard ring's side
    set x_body [expr {$x_centre + $sign * ($l / 2.0 + 0.715)}]
    rect locali [expr {$x_body - 0.115}] [expr {$y_sd - 0.145}] \
                [expr {$x_body + 0.115}] [expr {$y_sd + 0.145}]
    square viali $x_body $y_sd 0.17
    via1_pad $x_body $y_sd 0.26 0.4
    lappend pins($body) [list $x_body [expr {$y_sd - 0.16}]]
}

proc device_extent {device} {
    global gate_reach stub_width
    lassign $device name kind w l
    return [list [half_x $l] [expr {[half_x $l] + $gate_reach + $stub_width}] [device_gap $kind]]
}

# One side of a row, from x_start outward in the direction sign
proc place_side {devices x_start sign row_top} {
    upvar 1 pins pins
    set cursor $x_start
    foreach device $devices {
        lassign [device_extent $device] half outer gap
        # the gate stub lies on the outer side of each device
        set x_centre [expr {$cursor + $sign * $half}]
        place_device $device $x_centre $row_top [expr {$sign > 0}]
        set cursor [expr {$x_centre + $sign * ($outer + $gap)}]
    }
    return $cursor
}

proc row_height {devices} {
    set height 0
    foreach device $devices {
        lassign $device name kind w
        set height [expr {max($height, 2 * [half_y $kind $w])}]
    }
    return $height
}

# Each terminal rises on metal2 to its net's metal3 track in the channel
# above its row, and every track meets its net's metal4 spine at the centre.
proc channel {channel_bottom} {
    global spine_x track_pitch track_width stub_width spine_order
    upvar 1 pins pins
    upvar 1 spine_reach spine_reach
    set nets {}
    foreach net $spine_order {
        if {[info exists pins($net)]} { lappend nets $net }
    }
    foreach net [array names pins] {
        if {[lsearch -exact $spine_order $net] < 0} { error "net $net has no spine" }
    }
    set track_y [expr {$channel_bottom + 0.8}]
    foreach net $nets {
        set x_low $spine_x($net)
        set x_high $spine_x($net)
        foreach pin $pins($net) {
            lassign $pin x y_from
            rect metal2 [expr {$x - $stub_width / 2}] $y_from \
                        [expr {$x + $stub_width / 2}] [expr {$track_y + 0.2}]
            square via2 $x $track_y 0.28
            set x_low [expr {min($x_low, $x)}]
            set x_high [expr {max($x_high, $x)}]
        }
        rect metal3 [expr {$x_low - 0.4}] [expr {$track_y - $track_width / 2}] \
                    [expr {$x_high + 0.4}] [expr {$track_y + $track_width / 2}]
        square via3 $spine_x($net) $track_y 0.32
        lappend spine_reach($net) $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }
    array unset pins
    return [expr {$track_y + 0.6}]
}

# a centred row: left part normal, right part mirrored, the middle device
# of an odd row normal
proc centred_row {devices row_top} {
    upvar 1 pins pins
    set count [llength $devices]
    set half [expr {$count / 2}]
    set left [lreverse [lrange $devices 0 [expr {$half - 1}]]]
    if {$count % 2} {
        set middle [lindex $devices $half]
        set right [lrange $devices [expr {$half + 1}] end]
        lassign [device_extent $middle] inner outer gap
        place_device $middle 0 $row_top 0
        place_side $left [expr {-$outer - $gap}] -1 $row_top
        place_side $right [expr {$inner + $gap}] 1 $row_top
    } else {
        set right [lrange $devices $half end]
        place_side $left -0.5 -1 $row_top
        place_side $right 0.5 1 $row_top
    }
}

set y 0.0
foreach devices [list $ibc_row $ibf_row] {
    set height [row_height $devices]
    centred_row $devices [expr {$y + $height}]
    set y [channel [expr {$y + $height}]]
    set y [expr {$y + $row_gap}]
}
foreach row {n1 p2 p1} {
    set height [expr {max([row_height [cdta_row 1 $row]], [row_height [cdta_row 2 $row]])}]
    place_side [cdta_row 1 $row] [expr {-$half_start}] -1 [expr {$y + $height}]
    place_side [cdta_row 2 $row] $half_start 1 [expr {$y + $height}]
    set y [channel [expr {$y + $height}]]
    set y [expr {$y + $row_gap}]
}
set top $y

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# z capacitors interleaved A B B A | B A A B about the centre line, so C1 and
# C2 share one centroid; the vr decoupling and the kick capacitor below.
# Tabs of the upper row end on the upper tracks, those of the lower row on
# the lower tracks, so no two tabs meet.
set cap_pitch_gap 4.5
set upper_tracks {z1 z2 vss}
set lower_tracks {vss vr kick z1}
set z_size 33.84
set vr_size 34.8
set kick_size 5.1

set upper_centre [expr {-2.0 - $z_size / 2.0 - 0.2}]
set upper_track_top [expr {$upper_centre - $z_size / 2.0 - 2.5}]
set index 0
foreach net $upper_tracks {
    set cap_track($net,upper) [expr {$upper_track_top - $index * $track_pitch}]
    incr index
}
set lower_track_top [expr {$upper_track_top - $index * $track_pitch - 0.6}]
set index 0
foreach net $lower_tracks {
    set cap_track($net,lower) [expr {$lower_track_top - $index * $track_pitch}]
    incr index
}
set lower_track_bottom [expr {$lower_track_top - ($index - 1) * $track_pitch}]
set lower_centre [expr {$lower_track_bottom - 2.5 - $vr_size / 2.0 - 0.2}]

# cap_tab: a metal4 tab from one plate to its track, via3 there
proc cap_tab {x_low x_high y_plate y_track direction} {
    rect metal4 $x_low $y_plate $x_high [expr {$y_track + $direction * 0.2}]
    square via3 [expr {($x_low + $x_high) / 2}] $y_track 0.32
}

proc place_cap {size x y top bottom group} {
    global cap_track
    upvar 1 cap_reach cap_reach
    getcell [cell_name c $size $size] child 0 0 parent [um $x] [um $y]
    set half [expr {$size / 2.0}]
    set direction [expr {$group eq "upper" ? -1 : 1}]
    # top plate at its middle, bottom plate at its metal4 strip
    set x_top [expr {$x - 0.73}]
    cap_tab [expr {$x_top - 0.5}] [expr {$x_top + 0.5}] \
            [expr {$y + $direction * ($half - 0.6)}] \
            $cap_track($top,$group) $direction
    cap_tab [expr {$x + $half + 0.43}] [expr {$x + $half + 0.91}] \
            [expr {$y + $direction * ($half - 0.6)}] \
            $cap_track($bottom,$group) $direction
    lappend cap_reach($top,$group) [expr {$x_top - 0.5}] [expr {$x_top + 0.5}]
    lappend cap_reach($bottom,$group) [expr {$x + $half + 0.43}] [expr {$x + $half + 0.91}]
}

set z_pitch [expr {$z_size + 1.86 + $cap_pitch_gap}]
set left_z {z1 z2 z2 z1}
set right_z {z2 z1 z1 z2}
for {set index 0} {$index < 4} {incr index} {
    set offset [expr {$half_start + $z_size / 2.0 + 0.93 + (3 - $index) * $z_pitch}]
    place_cap $z_size [expr {-$offset}] $upper_centre [lindex $left_z $index] vss upper
    set offset [expr {$half_start + $z_size / 2.0 + 0.93 + $index * $z_pitch}]
    place_cap $z_size $offset $upper_centre [lindex $right_z $index] vss upper
}

set vr_pitch [expr {$vr_size + 1.86 + $cap_pitch_gap}]
for {set index 0} {$index < 4} {incr index} {
    set offset [expr {$half_start + $vr_size / 2.0 + 0.93 + $index * $vr_pitch}]
    place_cap $vr_size [expr {-$offset}] $lower_centre vr vss lower
    place_cap $vr_size $offset $lower_centre vr vss lower
}
set offset [expr {$half_start + 4 * $vr_pitch + $kick_size / 2.0 + 0.93}]
place_cap $kick_size [expr {-$offset}] [expr {$lower_track_bottom - 2.5 - $kick_size / 2.0 - 0.2}] \
    kick z1 lower

# capacitor tracks, each out to its spine
foreach key [array names cap_reach] {
    lassign [split $key ,] net group
    set x_low $spine_x($net)
    set x_high $spine_x($net)
    foreach x $cap_reach($key) {
        set x_low [expr {min($x_low, $x)}]
        set x_high [expr {max($x_high, $x)}]
    }
    set y_track $cap_track($net,$group)
    rect metal3 [expr {$x_low - 0.4}] [expr {$y_track - $track_width / 2}] \
                [expr {$x_high + 0.4}] [expr {$y_track + $track_width / 2}]
    square via3 $spine_x($net) $y_track 0.32
    lappend spine_reach($net) $y_track
}

# ----------------------------------------------------------------------------
# Spines and ports
# ----------------------------------------------------------------------------

set ports {vdd vss iout_i iout_q zd_i zd_q vr ibf ibc pd ready kick}
foreach net $spine_order {
    if {![info exists spine_reach($net)]} { error "net $net has no track" }
    set y_low [tcl::mathfunc::min {*}$spine_reach($net)]
    set y_high [tcl::mathfunc::max {*}$spine_reach($net)]
    set x $spine_x($net)
    if {[lsearch -exact $ports $net] >= 0} { set y_high [expr {max($y_high, $top)}] }
    rect metal4 [expr {$x - $spine_width / 2}] [expr {$y_low - 0.5}] \
                [expr {$x + $spine_width / 2}] [expr {$y_high + 0.5}]
}

set index 1
foreach net $ports {
    set x $spine_x($net)
    box [um [expr {$x - $spine_width / 2}]] [um [expr {$top - 0.2}]] \
        [um [expr {$x + $spine_width / 2}]] [um [expr {$top + 0.2}]]
    label $net c metal4
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
puts "wrote $output"
quit -noprompt
