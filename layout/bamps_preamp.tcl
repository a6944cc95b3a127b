# BAMPS preamplifier layout

# Gamma mirror unit (M5, M6, M7 and the dummies)
set unit_w 1.0
set unit_l 0.5

set npn_gds [expr {[info exists env(NPN_GDS)] ? $env(NPN_GDS) : "build/gds/bamps_npn.gds"}]
set out_gds [expr {[info exists env(OUT_GDS)] ? $env(OUT_GDS) : "build/gds/bamps_preamp.gds"}]

# ---------------------------------------------------------------------------
# Drawing helpers (um)

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1,$x2) - 0.15}] [expr {$y - $w/2}] [expr {max($x1,$x2) + 0.15}] [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y1,$y2) - 0.15}] [expr {$x + $w/2}] [expr {max($y1,$y2) + 0.15}]
}

# Vias are collected and painted after the wires, so that no wire paints over a cut.
# The metals inside a stack get 0.4 um pads: a lone 0.3 um pad is under the minimum area.
set vias {}
set pads {}
proc via {x y from to} {
    set names {1 via1 2 via2 3 via3 4 via4}
    for {set level $from} {$level < $to} {incr level} {
        lappend ::vias [list [dict get $names $level] $x $y]
        if {$level > $from} { lappend ::pads [list metal$level $x $y 0.2 0.2] }
    }
}

# Via stack Metal1 to Metal3 on a guard ring beside a source strip: its Metal2 pad is kept
# 0.3 um wide, so it clears the strip's via by 0.21 um, and is made tall instead.
proc ring_via {x y} {
    lappend ::vias [list via1 $x $y] [list via2 $x $y]
    lappend ::pads [list metal2 $x $y 0.15 0.25]
}

proc paint_vias {} {
    foreach p $::pads {
        lassign $p type x y hx hy
        rect $type [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    foreach v $::vias {
        lassign $v type x y
        rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc port_label {name layer x y {index 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$index > 0} { port make $index }
}

# Place a generated MOS with its guard ring; (x, y) is the ring's lower-left corner.
# Ring centre line: width nf*(l + 0.38) + 1.02, height w + 1.18.
# Source/drain strip k (Metal2) is centred at x + 0.51 + k*(l + 0.38).
proc mos {type name x y w l nf {strip_pad 0.51}} {
    set extra [expr {$type eq "pmos" ? "botc 1" : ""}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 1 viasrc 70 viadrn 70 {*}$extra
    select top cell
    edit
    set pitch [expr {$l + 0.38}]
    # Grow short lower gate pads down over the ring, to the minimum Metal2 area.
    if {$l < 0.7} {
        for {set k 0} {$k < $nf} {incr k} {
            set xp [expr {$x + 0.81 + $k*$pitch}]
            rect metal2 $xp [expr {$y - 0.3}] [expr {$xp + $l - 0.22}] [expr {$y + 0.515}]
        }
    }
    # Widen the short strips of a narrow single finger outward, to the minimum Metal2 area.
    if {$w < 1.5 && $nf == 1} {
        set half [expr {$w < 1.0 ? 0.17 : 0.345}]
        set yc [expr {$y + ($w + 1.18)/2.0}]
        rect metal2 [expr {$x + 0.61 - $strip_pad}] [expr {$yc - $half}] [expr {$x + 0.61}] [expr {$yc + $half}]
        rect metal2 [expr {$x + 0.41 + $pitch}] [expr {$yc - $half}] [expr {$x + $pitch + 0.41 + $strip_pad}] [expr {$yc + $half}]
    }
    dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        width [expr {$nf*$pitch + 1.02}] height [expr {$w + 1.18}]
}

proc strip_x {dev k} { expr {[dict get $dev x] + 0.51 + $k*[dict get $dev pitch]} }
proc mid_y {dev} { expr {[dict get $dev y] + [dict get $dev height]/2.0} }
proc gate_y {dev} { expr {[dict get $dev y] + [dict get $dev height] - 0.37} }
proc right_x {dev} { expr {[dict get $dev x] + [dict get $dev width]} }

# Join the top gate pads of a device with a Metal2 bar, extended to x_end.
proc gate_bar {dev {x_end ""}} {
    set x1 [expr {[dict get $dev x] + 0.81}]
    set x2 [expr {$x1 + ([dict get $dev nf] - 1)*[dict get $dev pitch] + [dict get $dev l] - 0.22}]
    if {$x_end ne ""} { set x2 [expr {max($x2, $x_end)}] ; set x1 [expr {min($x1, $x_end)}] }
    set y [gate_y $dev]
    rect metal2 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

# Tie a strip's Metal1 to the nearest ring side (sources on the body net).
proc strip_to_ring {dev k} {
    set yc [mid_y $dev]
    set xs [strip_x $dev $k]
    if {$k == 0} {
        rect metal1 [expr {[dict get $dev x]}] [expr {$yc - 0.15}] [expr {$xs - 0.1}] [expr {$yc + 0.15}]
    } else {
        rect metal1 [expr {$xs + 0.1}] [expr {$yc - 0.15}] [right_x $dev] [expr {$yc + 0.15}]
    }
}

# Source/drain bars on Metal3: strips in list ks, at offset dy from the middle.
proc sd_bar {dev ks dy x1 x2} {
    set y [expr {[mid_y $dev] + $dy}]
    hwire metal3 $y $x1 $x2
    foreach k $ks { via [strip_x $dev $k] $y 2 3 }
    return $y
}

proc evens {nf} { set l {} ; for {set k 0} {$k <= $nf} {incr k 2} { lappend l $k } ; return $l }
proc odds {nf} { set l {} ; for {set k 1} {$k <= $nf} {incr k 2} { lappend l $k } ; return $l }

# Horizontal p+ substrate tap (vss)
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 [expr {$y1 + 0.07}] $x2 [expr {$y2 - 0.07}]
}

# ---------------------------------------------------------------------------
# Load the kit's npn13G2 cells read-only, then start the top cell

gds readonly true
gds read $npn_gds
load bamps_preamp
select top cell
edit

# Floorplan: bipolars on the left (x < 26), vss and vdd trunks (Metal4) at x 26.5 and 28.8,
# PMOS column from x 31, tie-downs and the clamp on the right, gamma mirror on top.
set vss_x 26.5
set vdd_x 28.8

# ---------------------------------------------------------------------------
# Place Q1 and Q2 with identical taps above and below
puts "bamps_preamp: placing Q1, Q2, Q3 and their taps"

set npn_x 4.5
set q1_y 5.0
set q2_y 13.4
set q3_y 21.8
getcell bamps_npn_nx10 child 0 0 parent ${npn_x}um ${q1_y}um
getcell bamps_npn_nx10 child 0 0 parent ${npn_x}um ${q2_y}um
getcell bamps_npn_nx2 child 0 0 parent ${npn_x}um ${q3_y}um
select top cell
edit

# Pins of an npn13G2 cell (origin at the first emitter): C Metal1 at y+1.24,
# B Metal1 at y-1.14, E Metal2 bar from y-0.785 to y+0.77.
ptap 1.15 0.80 24.5 1.24
ptap 1.15 9.20 24.5 9.64
ptap 1.15 17.60 24.5 18.04
ptap 1.15 26.00 9.7 26.44

# Extend the taps to the vss trunk
foreach y {1.02 9.42 17.82} {
    rect metal1 24.5 [expr {$y - 0.15}] [expr {$vss_x + 0.5}] [expr {$y + 0.15}]
    via $vss_x $y 1 4
}

# Join the Q3 top tap to the tap below Q3
rect metal1 0.4 17.67 1.2 17.97
rect metal1 0.4 26.07 1.2 26.37
rect metal1 0.4 17.67 0.9 26.37

# Tie Q1's emitter to the vss trunk
rect metal2 22.0 4.6 [expr {$vss_x + 0.5}] 5.4
via $vss_x 5.0 2 4

# Join Q1's collector to Q2's emitter (c1)
foreach x {6.0 12.0 18.0} {
    vwire metal3 $x [expr {$q1_y + 1.24}] [expr {$q2_y - 0.01}]
    via $x [expr {$q1_y + 1.24}] 1 3
    via $x [expr {$q2_y - 0.01}] 2 3
}

# Bring Q1's base (in) out to the left, up a Metal4 column to the in run above the cell.
# in and y are kept apart: each fF between them feeds y's swing back into the input.
set in_x -0.85
set in_run_y 41.0
rect metal1 [expr {$in_x - 0.45}] [expr {$q1_y - 1.26}] 3.6 [expr {$q1_y - 1.02}]
via $in_x [expr {$q1_y - 1.14}] 1 4
vwire metal4 $in_x [expr {$q1_y - 1.14}] $in_run_y

# Bring Q2's base (vcas) out to the left
rect metal1 -0.3 [expr {$q2_y - 1.26}] 3.6 [expr {$q2_y - 1.02}]

# Take Q2's collector (gn) right, and down to the gap between MPL and MPS
set gn_y 13.19
rect metal1 22.0 [expr {$q2_y + 1.02}] 25.5 [expr {$q2_y + 1.46}]
via 25.2 [expr {$q2_y + 1.24}] 1 3
vwire metal3 25.2 [expr {$q2_y + 1.24}] $gn_y

# Join Q2's collector to Q3's base (gn) on a Metal4 column
set q3_col 10.6
rect metal1 3.6 [expr {$q3_y - 1.26}] 11.0 [expr {$q3_y - 1.02}]
via $q3_col [expr {$q3_y - 1.14}] 1 4
via $q3_col [expr {$q2_y + 1.24}] 1 4
vwire metal4 $q3_col [expr {$q2_y + 1.24}] [expr {$q3_y - 1.14}]

# Take Q3's collector (y) up a Metal3 column, clear of Cf, to the y run. Metal3 keeps two
# layers between y and Cf's bottom plate (in) where they cross.
set ytrack_y 33.2
set y_col 7.0
set y_run_y 35.2
rect metal1 3.6 [expr {$q3_y + 1.02}] 11.0 [expr {$q3_y + 1.46}]
via $y_col [expr {$q3_y + 1.24}] 1 3
vwire metal3 $y_col [expr {$q3_y + 1.24}] $y_run_y

# Cover Q3's emitter (vo) with Metal2 of the top cell for its port
rect metal2 4.0 [expr {$q3_y - 0.6}] 7.0 [expr {$q3_y + 0.6}]

# ---------------------------------------------------------------------------
# Place R and Cf beside Q3, near fb
puts "bamps_preamp: placing R and Cf"

set r_x 2.0
set r_y 28.0
box ${r_x}um ${r_y}um ${r_x}um ${r_y}um
magic::gencell sg13g2::rppd RF w 2 l 7.45 bar 0 guard 1
select top cell
edit
set cf_x 12.5
set cf_y 19.5
box ${cf_x}um ${cf_y}um ${cf_x}um ${cf_y}um
magic::gencell sg13g2::cap_cmim CF w 11.55 l 11.55
select top cell
edit

# Tie R's lower end and its ring to the Q3 tap (vss)
rect metal1 3.3 [expr {$r_y - 0.08}] 3.8 [expr {$r_y + 0.7}]
rect metal1 2.2 26.2 2.7 [expr {$r_y + 0.05}]

# Join R's upper end to Cf's top plate (fb) on TopMetal1
set r_top_x 3.56
set r_top_y [expr {$r_y + 8.68}]
via $r_top_x $r_top_y 2 5
rect metal5 [expr {$r_top_x - 0.5}] [expr {$r_top_y - 0.5}] [expr {$r_top_x + 0.5}] [expr {$r_top_y + 0.5}]
rect via5 [expr {$r_top_x - 0.31}] [expr {$r_top_y - 0.31}] [expr {$r_top_x + 0.31}] [expr {$r_top_y + 0.31}]
rect metal6 2.6 35.8 15.1 37.6
rect metal6 13.3 31.0 15.1 37.6

# Join the in column to Cf's bottom plate (Metal5)
rect metal5 [expr {$in_x - 0.15}] 27.6 13.0 28.4
via $in_x 28.0 4 5

# ---------------------------------------------------------------------------
# Place the PMOS column: MPL (two halves of 10 fingers) and MPS
puts "bamps_preamp: placing MPL and MPS"

set col_x 31.0
set mpl_a [mos pmos MPLA $col_x 1.0 4 2 10]
set mpl_b [mos pmos MPLB $col_x 7.4 4 2 10]
set mps [mos pmos MPS $col_x 13.8 4 2 8]

set gn_x 57.15
set vbpf_x 58.15
foreach dev [list $mpl_a $mpl_b $mps] {
    # Join the sources and the ring to the vdd trunk
    set nf [dict get $dev nf]
    set y [sd_bar $dev [evens $nf] -0.6 $vdd_x [strip_x $dev $nf]]
    via $vdd_x $y 3 4
    ring_via $col_x $y
    # Run the gates (vbpf) to their Metal4 column
    gate_bar $dev [expr {$vbpf_x + 0.15}]
    via $vbpf_x [gate_y $dev] 2 4
}

# Join MPL's drains to the gn column
foreach dev [list $mpl_a $mpl_b] {
    set y [sd_bar $dev [odds 10] 0.6 [strip_x $dev 1] $gn_x]
    via $gn_x $y 3 4
}
hwire metal3 $gn_y 25.2 $gn_x
via $gn_x $gn_y 3 4

# ---------------------------------------------------------------------------
# Place the tie-downs, the pd inverter's NMOS and the clamp on the right
puts "bamps_preamp: placing MTG, MIN, MTY and MC"

set mtg [mos nmos MTG 60.0 2.0 1 0.45 1]
set min [mos nmos MIN 63.0 2.5 0.5 0.45 1]
set mty [mos nmos MTY 66.0 2.0 1 0.45 1]
set mc [mos pmos MC 60.0 8.0 5 0.5 8]

set y_x 80.0
set vss_right_x 70.5
set pd_x 69.0
set pdb_x 64.34
set rail_y -0.8

# Tie each NMOS source and ring to the vss rail (Metal5 along the bottom)
foreach dev [list $mtg $min $mty] {
    strip_to_ring $dev 0
    set xr [expr {[dict get $dev x] + 0.925}]
    rect metal1 [expr {$xr - 0.25}] [expr {$rail_y - 0.15}] [expr {$xr + 0.25}] [expr {[dict get $dev y] + 0.05}]
    via $xr $rail_y 1 5
}
rect metal5 [expr {$vss_x - 0.5}] [expr {$rail_y - 0.4}] [expr {$vss_right_x + 0.5}] [expr {$rail_y + 0.4}]
via $vss_x $rail_y 4 5

# Run the NMOS gates (pd) to the pd column, above the rings: a bar across the pads
# would pass 0.155 um from MIN's short strips.
set nmos_gate_y 4.6
foreach dev [list $mtg $min $mty] {
    set x [expr {[dict get $dev x] + 0.81}]
    rect metal2 $x [gate_y $dev] [expr {$x + 0.23}] $nmos_gate_y
}
hwire metal2 $nmos_gate_y [expr {[dict get $mtg x] + 0.925}] $pd_x
via $pd_x $nmos_gate_y 2 4

# Drains: MTG to gn, MIN to pdb, MTY to y
hwire metal3 [mid_y $mtg] $gn_x [strip_x $mtg 1]
via [strip_x $mtg 1] [mid_y $mtg] 2 3
via $gn_x [mid_y $mtg] 3 4
vwire metal4 $gn_x [mid_y $mtg] $gn_y
via [strip_x $min 1] [mid_y $min] 2 5
hwire metal3 [mid_y $mty] [strip_x $mty 1] $y_x
via [strip_x $mty 1] [mid_y $mty] 2 3
via $y_x [mid_y $mty] 3 4

# Clamp MC: sources to vss, drains and its own well ring to y, gate on vk
set y [sd_bar $mc [evens 8] -0.6 [strip_x $mc 0] $vss_right_x]
via $vss_right_x $y 3 4
vwire metal4 $vss_right_x $rail_y $y
via $vss_right_x $rail_y 4 5
set y [sd_bar $mc [odds 8] 0.6 [strip_x $mc 1] $y_x]
ring_via [right_x $mc] $y
via $y_x $y 3 4
gate_bar $mc

# Join MPS's drains to the y column
set y [sd_bar $mps [odds 8] 0.6 [strip_x $mps 1] $y_x]
via $y_x $y 3 4

# Metal4 columns: gn, vbpf, pd, y
vwire metal4 $vbpf_x [gate_y $mpl_a] [gate_y $mps]
vwire metal4 $y_x [mid_y $mty] $ytrack_y

# ---------------------------------------------------------------------------
# Place the pd switches MS5, MS6, MS7 and the inverter's PMOS MIP in one row
puts "bamps_preamp: placing MS5, MS6, MS7 and MIP"

set sw_y 20.4
set ms5 [mos pmos MS5 $col_x $sw_y 2 0.45 10]
set ms6 [mos pmos MS6 41.0 $sw_y 2 2.0 1]
set ms7 [mos pmos MS7 45.2 $sw_y 2 0.45 2]
set sw_vdd_y [expr {[mid_y $ms5] - 0.35}]
set sw_out_y [expr {[mid_y $ms5] + 0.35}]
set mip [mos pmos MIP 48.5 [expr {$sw_vdd_y - 1.09}] 1 0.45 1]

# Join the switch sources, MIP's source and every ring of the row to the vdd trunk
hwire metal3 $sw_vdd_y $vdd_x [strip_x $mip 0]
via $vdd_x $sw_vdd_y 3 4
foreach dev [list $ms5 $ms6 $ms7 $mip] {
    ring_via [dict get $dev x] $sw_vdd_y
}
foreach k [evens 10] { via [strip_x $ms5 $k] $sw_vdd_y 2 3 }
via [strip_x $ms6 0] $sw_vdd_y 2 3
foreach k {0 2} { via [strip_x $ms7 $k] $sw_vdd_y 2 3 }
via [strip_x $mip 0] $sw_vdd_y 2 3

# Fill the NWell notch between MPS and the switch row
rect nwell [expr {$col_x - 0.77}] 19.5 [expr {[right_x $mip] + 0.77}] 20.5

# Switch drains s5, s6, s7 on Metal3 bars, each with a riser to its mirror track.
# They pass the mirror's source risers 0.51 um apart or more: s5 rises under the source strip
# of the first M5 unit, s6 and s7 between the down risers of two units.
set s5_riser [expr {$col_x + 2*$unit_l + 2.29}]
set s6_riser 42.84
set s7_riser 46.615
hwire metal3 $sw_out_y [strip_x $ms5 1] [strip_x $ms5 9]
foreach k [odds 10] { via [strip_x $ms5 $k] $sw_out_y 2 3 }
hwire metal3 $sw_out_y $s6_riser [strip_x $ms6 1]
via [strip_x $ms6 1] $sw_out_y 2 3
hwire metal3 $sw_out_y [strip_x $ms7 1] $s7_riser
via [strip_x $ms7 1] $sw_out_y 2 3

# Run the switch gates and MIP's gate (pd) to the pd column
set pd_y [gate_y $ms5]
rect metal2 [expr {$col_x + 0.81}] [expr {$pd_y - 0.145}] 50.65 [expr {$pd_y + 0.145}]
rect metal2 [expr {[dict get $mip x] + 0.81}] [gate_y $mip] [expr {[dict get $mip x] + 1.04}] $pd_y
via 50.5 $pd_y 2 3
hwire metal3 $pd_y 50.5 $pd_x
via $pd_x $pd_y 3 4
vwire metal4 $pd_x $nmos_gate_y $pd_y

# Join MIP's drain, MIN's drain and MKP's gate (pdb) on Metal5
set pdb_left_x [strip_x $mip 1]
via $pdb_left_x $sw_vdd_y 2 5
hwire metal5 $sw_vdd_y $pdb_left_x $pdb_x
vwire metal5 $pdb_x [mid_y $min] $sw_vdd_y

# ---------------------------------------------------------------------------
# Place the gamma mirror: M5 (10), M6 (5 in series), M7 (two in series, four each) in one
# row, common centroid,
# M6 whole in the middle: its inner nodes stay short, since wire capacitance there delays the
# conveyor loop.
# a dummy at each end. Neighbouring units share their ring.
puts "bamps_preamp: placing the gamma mirror, unit $unit_w/$unit_l um"

set mirror_y 29.4
set unit_pitch [expr {$unit_l + 1.4}]
set pattern {D 5 7A 5 7B 5 7B 5 7A 5 6A 6B 6C 6D 6E 5 7A 5 7B 5 7B 5 7A 5 D}
set units {}
set k 0
# Widen the unit strips by 0.41 um, not 0.51: the rings are shared, and wider pads of
# neighbouring units would stand 0.2 um apart.
foreach role $pattern {
    lappend units [mos pmos MU$k [expr {$col_x + $k*$unit_pitch}] $mirror_y $unit_w $unit_l 1 0.41]
    incr k
}
set mirror_mid [mid_y [lindex $units 0]]
set mirror_right [right_x [lindex $units end]]

# Nets of each unit's left strip (riser up) and right strip (riser down)
set left_net {5 y 7A m7x 7B m7x 6A m6a 6B m6a 6C m6c 6D m6c 6E in}
set right_net {5 s5 7A s7 7B iout 6A s6 6B m6b 6C m6b 6D m6d 6E m6d}

# Tracks on Metal4 below (sources) and above (drains) the row. in has no track: M6E's riser
# climbs straight to the in run.
set in_track_y 36.4
set track_y [dict create iout 23.8 s5 24.6 s7 25.4 s6 26.2 m6b 27.0 m6d 27.8 \
    y $ytrack_y m7x 34.0 m6a 34.8 m6c 35.6 in $in_track_y]
set track_x [dict create s5 [list $s5_riser] s6 [list $s6_riser] s7 [list $s7_riser] \
    y [list 30.05 $y_x] in {} iout {} m7x {} m6a {} m6c {} m6b {} m6d {}]

foreach unit $units role $pattern {
    if {$role eq "D"} {
        # Tie the dummy's drain, source and gate to its ring (vdd)
        strip_to_ring $unit 0
        strip_to_ring $unit 1
        set x [dict get $unit x]
        set y [gate_y $unit]
        rect metal2 [expr {$x + 0.41}] $mirror_mid [expr {$x + 0.61}] $y
        rect metal2 [expr {$x + 0.41}] [expr {$y - 0.15}] [expr {$x + 0.59 + $unit_l}] [expr {$y + 0.15}]
        continue
    }
    foreach side {0 1} nets [list $left_net $right_net] {
        set net [dict get $nets $role]
        set x [strip_x $unit $side]
        set y [dict get $track_y $net]
        vwire metal3 $x $mirror_mid $y
        via $x $mirror_mid 2 3
        via $x $y 3 4
        dict lappend track_x $net $x
    }
}

# Join the gates (y) and lift them to the y track. The risers stand over source strips, whose
# own risers go down: between the strips they would pass 0.14 um from a drain riser.
set first [lindex $units 1]
set last [lindex $units end-1]
rect metal2 [expr {[dict get $first x] + 0.81}] [expr {[gate_y $first] - 0.145}] \
    [expr {[strip_x $last 1] + 0.15}] [expr {[gate_y $first] + 0.145}]
foreach k {1 12 23} {
    set x [strip_x [lindex $units $k] 1]
    vwire metal3 $x [gate_y $first] $ytrack_y
    via $x [gate_y $first] 2 3
    via $x $ytrack_y 3 4
    dict lappend track_x y $x
}

# Draw each track across its risers
dict for {net xs} $track_x {
    set xs [lsort -real $xs]
    hwire metal4 [dict get $track_y $net] [lindex $xs 0] [lindex $xs end]
}

# Switch risers up to their tracks
foreach {net x} [list s5 $s5_riser s6 $s6_riser s7 $s7_riser] {
    vwire metal3 $x $sw_out_y [dict get $track_y $net]
    via $x [dict get $track_y $net] 3 4
}

# Join the mirror ring to the vdd trunk. Its via's pad is joined to the first dummy's strip
# (both vdd), which would otherwise stand 0.05 um from it.
hwire metal3 $mirror_mid $vdd_x $col_x
ring_via $col_x $mirror_mid
rect metal2 [expr {$col_x - 0.15}] [expr {$mirror_mid - 0.25}] [strip_x [lindex $units 0] 0] [expr {$mirror_mid + 0.25}]
via $vdd_x $mirror_mid 3 4

# Carry y under the vdd and vss trunks on Metal3 to the bipolar side
via 30.2 $ytrack_y 3 4
vwire metal3 30.2 $ytrack_y $y_run_y
hwire metal3 $y_run_y $y_col 30.2

# Run in on Metal5 above the cell, from Q1's column to M6E's riser
set x6e [strip_x [lindex $units [lsearch $pattern 6E]] 0]
hwire metal5 $in_run_y $in_x $x6e
via $in_x $in_run_y 4 5
via $x6e $in_track_y 4 5
lappend pads [list metal4 $x6e $in_track_y 0.2 0.2]
vwire metal5 $x6e $in_track_y $in_run_y

# ---------------------------------------------------------------------------
# Place the keeper MKP above the mirror: source to vdd, drain to in, gate on pdb
puts "bamps_preamp: placing MKP and the trunks"

set mkp [mos pmos MKP $col_x 38.2 0.5 20 1]
strip_to_ring $mkp 0
hwire metal3 [mid_y $mkp] $vdd_x $col_x
ring_via $col_x [mid_y $mkp]
via $vdd_x [mid_y $mkp] 3 4
set y [mid_y $mkp]
via [strip_x $mkp 1] $y 2 5
hwire metal5 $y [strip_x $mkp 1] $x6e
via $pdb_left_x [gate_y $mkp] 2 5
vwire metal5 $pdb_left_x $sw_vdd_y [gate_y $mkp]

# ---------------------------------------------------------------------------
# Draw the trunks

vwire metal4 $vss_x [expr {$rail_y - 0.25}] 38.0 1.0
vwire metal4 $vdd_x 0.3 [expr {[mid_y $mkp] + 0.5}] 1.0

puts "bamps_preamp: painting [llength $vias] vias"
paint_vias

# ---------------------------------------------------------------------------
# Label the ports on metal, and the inner nets that benches probe

port_label vdd metal4 $vdd_x 20.0 1
port_label vss metal4 $vss_x 20.0 2
port_label in metal4 $in_x 20.0 3
port_label fb metal6 14.2 34.0 4
port_label vo metal2 5.4 $q3_y 5
port_label iout metal4 [expr {[lindex [lsort -real [dict get $track_x iout]] 0] + 1.0}] [dict get $track_y iout] 6
port_label vbpf metal4 $vbpf_x 10.0 7
port_label vcas metal1 0.0 [expr {$q2_y - 1.14}] 8
port_label vk metal2 [expr {[dict get $mc x] + 2.0}] [gate_y $mc] 9
port_label pd metal4 $pd_x 10.0 10
port_label c1 metal3 6.0 8.0 0
port_label gn metal3 40.0 $gn_y 0
port_label y metal4 50.0 $ytrack_y 0
port_label pdb metal5 55.0 $sw_vdd_y 0

# ---------------------------------------------------------------------------
# Write the GDS

select top cell
puts "bamps_preamp: bounding box [box values]"
gds write $out_gds
puts "bamps_preamp: wrote $out_gds"
quit -noprompt
