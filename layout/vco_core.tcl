# SIZES
set tail_w 2.0          ;# per finger
set tail_l 0.5
set tail_nf 8           ;# fingers a row
set tail_rows 4         ;# even, so that a substrate tie lies under the pair
set pair_w 1.5          ;# per finger, two fingers a device
set pair_l 0.2
set load_w 2.0          ;# per finger
set load_l 0.13
set load_nf 4           ;# fingers a device
set contact_cover 40    ;# % of pair and load fingers under contacts, to cut stripe-to-stripe capacitance

# FLOORPLAN
set gds_out [expr {[info exists env(VCO_GDS)] ? $env(VCO_GDS) : "vco_core.gds"}]
set pitch 10.0          ;# stage to stage
set dummy_width 3.0
set inp_x 3.0           ;# Metal3 risers, relative to the stage centre
set inn_x -3.6
set outp_x 3.6
set outn_x -3.0

# HELPERS
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[snap $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Single via of the given level, with square pads on both metals
proc via {level x y} {
    set lower [lindex {- m1 m2 m3 m4} $level]
    set upper [lindex {- m2 m3 m4 m5} $level]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect [lindex {- via1 via2 via3 via4} $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to Metal3; the Metal2 landing is widened to its minimum area (M2.d)
proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hline {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Make a generator cell once, and return its name for getcell
proc device {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args viasrc 0 viadrn 0 viagate 0
    select cell scratch
    set def [instance list celldef]
    delete
    return $def
}

proc place {def x y} {
    getcell $def child 0 0 parent [um $x] [um $y]
}

# Metal1 stripe of a source or drain gets Via1 at the end facing y_end and a Metal2 run to y_end.
# The via stays short so that neighbouring Metal2 straps of other nets do not run side by side.
proc strap {x y_center w y_end {cover 100}} {
    set half [expr {($w - 0.14) * $cover / 200.0 - 0.05}]
    set via_length [expr {min(0.5, $half)}]
    if {$y_end > $y_center} {
        set y1 [expr {$y_center + $half - $via_length}]
        rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y_center + $half}]
        rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.06}] [expr {$x + 0.1}] $y_end
    } else {
        set y2 [expr {$y_center - $half + $via_length}]
        rect via1 [expr {$x - 0.1}] [expr {$y_center - $half}] [expr {$x + 0.1}] $y2
        rect m2 [expr {$x - 0.1}] $y_end [expr {$x + 0.1}] [expr {$y2 + 0.06}]
    }
}

# Substrate or well tie with its Metal1 rail and Metal2 bar
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect m1 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect via1 [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# VERTICAL PLAN
set tail_pitch [expr {$tail_l + 0.38}]
set pair_pitch [expr {$pair_l + 0.38}]
set load_pitch [expr {$load_l + 0.38}]
set contact_shift 0.095   ;# diffusion centre of a cell with gate contacts on one side only
set vbn_x [expr {-($tail_nf / 2.0 + 1) * $tail_pitch}]
set diode_x [expr {2 * $load_nf * $load_pitch + 0.52}]
if {$diode_x + 0.3 > $pitch / 2.0 || -$vbn_x + 0.4 > $pitch / 2.0} {
    error "the tail or load rows no longer fit the stage pitch of $pitch um"
}

proc bar_y {b} { global tail_w; return [expr {$b * ($tail_w + 1.6)}] }
proc row_y {r} { global tail_w; return [expr {[bar_y $r] + $tail_w / 2.0 + 0.8}] }
set top_bar_y [bar_y $tail_rows]
set pair_y [expr {$top_bar_y + $pair_w / 2.0 + 1.25}]
set pair_tail_y [expr {$pair_y - $pair_w / 2.0 - 0.4}]
set pair_bridge_y [expr {$pair_y + $pair_w / 2.0 + 0.7}]
set out_y [expr {$pair_y + $pair_w / 2.0 + 1.45}]
set load_y [expr {$out_y + $load_w / 2.0 + 1.1}]
set vdd_y [expr {$load_y + $load_w / 2.0 + 1.1}]    ;# rail kept 0.6 um from the diode gate bars
set cell_top [expr {$vdd_y + 0.6}]
set nwell_bottom [expr {$load_y - $load_w / 2.0 - 0.31}]
set vbp_pad_y [expr {$load_y - $load_w / 2.0 - 0.28}]

# Lower and upper edge of the gate bar above or below a device row
proc gate_bar {y w side} {
    if {$side eq "top"} {
        return [list [expr {$y + $w / 2.0 + 0.12}] [expr {$y + $w / 2.0 + 0.32}]]
    }
    return [list [expr {$y - $w / 2.0 - 0.32}] [expr {$y - $w / 2.0 - 0.12}]]
}

# DEVICE CELLS
load scratch_devices
set tail_cell [device sg13_lv_nmos w $tail_w l $tail_l nf $tail_nf conn_gates 1]
set pair_top_cell [device sg13_lv_nmos w $pair_w l $pair_l nf 1 topc 1 botc 0 diffcov $contact_cover]
set pair_bottom_cell [device sg13_lv_nmos w $pair_w l $pair_l nf 1 topc 0 botc 1 diffcov $contact_cover]
set diode_cell [device sg13_lv_pmos w $load_w l $load_l nf 1 topc 1 botc 0 diffcov $contact_cover]
set bias_cell [device sg13_lv_pmos w $load_w l $load_l nf 1 topc 0 botc 1 diffcov $contact_cover]
set tail_dummy_cell [device sg13_lv_nmos w $tail_w l $tail_l nf 2 conn_gates 1]
set pair_dummy_cell [device sg13_lv_nmos w $pair_w l $pair_l nf 2 conn_gates 1]
set load_dummy_cell [device sg13_lv_pmos w $load_w l $load_l nf 2 conn_gates 1]

# RAILS AND WELL
proc rails {x1 x2} {
    global tail_rows vdd_y nwell_bottom cell_top
    for {set b 0} {$b <= $tail_rows} {incr b 2} { tie p $x1 $x2 [bar_y $b] }
    rect nwell $x1 $nwell_bottom $x2 $cell_top
    tie n $x1 $x2 $vdd_y
}

# STAGE
load vco_delay
set half_pitch [expr {$pitch / 2.0}]
rails -$half_pitch $half_pitch

# Tail rows: even stripes to vss, odd stripes to the tail bars
set tail_edge [expr {$tail_nf / 2.0 * $tail_pitch}]
for {set r 0} {$r < $tail_rows} {incr r} {
    set y [row_y $r]
    place $tail_cell 0 $y
    if {$r % 2 == 0} { set vss_end [bar_y $r]; set tail_end [bar_y [expr {$r + 1}]] } else {
        set vss_end [bar_y [expr {$r + 1}]]; set tail_end [bar_y $r] }
    for {set k 0} {$k <= $tail_nf} {incr k} {
        set x [expr {($k - $tail_nf / 2.0) * $tail_pitch}]
        strap $x $y $tail_w [expr {$k % 2 == 0 ? $vss_end : $tail_end}]
    }
    lassign [gate_bar $y $tail_w bottom] g1 g2
    rect m1 [expr {$vbn_x - 0.15}] $g1 [expr {0.3 - $tail_edge}] $g2
    stack $vbn_x [expr {($g1 + $g2) / 2.0}]
}
vline m3 $vbn_x [lindex [gate_bar [row_y 0] $tail_w bottom] 0] [lindex [gate_bar [row_y [expr {$tail_rows - 1}]] $tail_w bottom] 1]
for {set b 1} {$b < $tail_rows} {incr b 2} {
    hline m2 [bar_y $b] [expr {-$tail_edge}] $tail_edge 0.15
    via 2 0 [bar_y $b]
}
vline m3 0 [bar_y 1] $pair_tail_y

# The substrate ties alone would join the vss bars, and LVS wants them joined in metal
vline m3 [expr {-$vbn_x}] [bar_y 0] [bar_y $tail_rows]
for {set b 0} {$b <= $tail_rows} {incr b 2} { via 2 [expr {-$vbn_x}] [bar_y $b] }

# Pair, common centroid A B B A with the tail on the shared sources
foreach {x cell} [list [expr {-1.5 * $pair_pitch}] $pair_top_cell [expr {-0.5 * $pair_pitch}] $pair_bottom_cell \
                      [expr {0.5 * $pair_pitch}] $pair_bottom_cell [expr {1.5 * $pair_pitch}] $pair_top_cell] {
    set shift [expr {$cell eq $pair_top_cell ? $contact_shift : -$contact_shift}]
    place $cell $x [expr {$pair_y + $shift}]
}
set s0 [expr {-2 * $pair_pitch}]
set s4 [expr {2 * $pair_pitch}]
strap $s0 $pair_y $pair_w [expr {$out_y + 0.15}] $contact_cover
strap [expr {-$pair_pitch}] $pair_y $pair_w [expr {$pair_tail_y - 0.15}] $contact_cover
strap 0 $pair_y $pair_w [expr {$out_y + 0.15}] $contact_cover
strap $pair_pitch $pair_y $pair_w [expr {$pair_tail_y - 0.15}] $contact_cover
strap $s4 $pair_y $pair_w [expr {$pair_bridge_y + 0.15}] $contact_cover
hline m2 $pair_tail_y [expr {-$pair_pitch}] $pair_pitch 0.15
via 2 0 $pair_tail_y
via 2 $s0 $pair_bridge_y
via 2 $s4 $pair_bridge_y
hline m3 $pair_bridge_y $s0 $s4

lassign [gate_bar $pair_y $pair_w top] g1 g2
rect m1 [expr {-1.5 * $pair_pitch - 0.13}] $g1 [expr {$inp_x + 0.15}] $g2
stack $inp_x [expr {($g1 + $g2) / 2.0}]
lassign [gate_bar $pair_y $pair_w bottom] g1 g2
rect m1 [expr {$inn_x - 0.15}] $g1 [expr {0.5 * $pair_pitch + 0.13}] $g2
stack $inn_x [expr {($g1 + $g2) / 2.0}]

# Loads: diode and biased fingers alternate, so each drain stripe is shared by one of each
set side_fingers [expr {2 * $load_nf}]
set load_fingers [expr {2 * $side_fingers}]
set diode_left {}
set diode_right {}
set bias_xs {}
for {set i 0} {$i < $load_fingers} {incr i} {
    set x [expr {($i - ($load_fingers - 1) / 2.0) * $load_pitch}]
    set left [expr {$i < $side_fingers}]
    set diode [expr {$left ? ($i % 2 == 0) : ($i % 2 == 1)}]
    if {$diode} {
        place $diode_cell $x [expr {$load_y + $contact_shift}]
        if {$left} { lappend diode_left $x } else { lappend diode_right $x }
    } else {
        place $bias_cell $x [expr {$load_y - $contact_shift}]
        lappend bias_xs $x
    }
}
for {set k 0} {$k <= $load_fingers} {incr k} {
    set x [expr {($k - $side_fingers) * $load_pitch}]
    strap $x $load_y $load_w [expr {$k % 2 == 0 ? $vdd_y : $out_y - 0.15}] $contact_cover
}
set out_edge [expr {$diode_x + 0.15}]
rect m2 -$out_edge [expr {$out_y - 0.15}] [expr {-$load_pitch + 0.1}] [expr {$out_y + 0.15}]
rect m2 -0.1 [expr {$out_y - 0.15}] $out_edge [expr {$out_y + 0.15}]

lassign [gate_bar $load_y $load_w top] g1 g2
rect m1 -$out_edge $g1 [expr {[lindex $diode_left end] + 0.13}] $g2
rect m1 [expr {[lindex $diode_right 0] - 0.13}] $g1 $out_edge $g2
foreach x [list -$diode_x $diode_x] {
    rect m1 [expr {$x - 0.1}] $out_y [expr {$x + 0.1}] $g2
    via 1 $x $out_y
}
lassign [gate_bar $load_y $load_w bottom] g1 g2
rect m1 [expr {[lindex $bias_xs 0] - 0.13}] $g1 [expr {[lindex $bias_xs end] + 0.13}] $g2
rect m1 -0.15 [expr {$vbp_pad_y - 0.17}] 0.15 $g2
via 1 0 $vbp_pad_y
via 2 0 $vbp_pad_y
rect m2 -0.15 [expr {$vbp_pad_y - 0.35}] 0.15 [expr {$vbp_pad_y + 0.15}]
via 2 $outp_x $out_y
via 2 $outn_x $out_y

# DUMMY COLUMN
load vco_dummy
set half_dummy [expr {$dummy_width / 2.0}]
rails -$half_dummy $half_dummy
for {set r 0} {$r < $tail_rows} {incr r} {
    set y [row_y $r]
    place $tail_dummy_cell 0 $y
    set side [expr {$r % 2 == 0 ? "bottom" : "top"}]
    set rail [bar_y [expr {$r % 2 == 0 ? $r : $r + 1}]]
    for {set k 0} {$k <= 2} {incr k} { strap [expr {($k - 1) * $tail_pitch}] $y $tail_w $rail }
    lassign [gate_bar $y $tail_w $side] g1 g2
    rect m1 -0.3 [expr {min($g1, $rail)}] 0.3 [expr {max($g2, $rail)}]
}
place $pair_dummy_cell 0 $pair_y
for {set k 0} {$k <= 2} {incr k} { strap [expr {($k - 1) * $pair_pitch}] $pair_y $pair_w $top_bar_y }
lassign [gate_bar $pair_y $pair_w bottom] g1 g2
rect m1 -0.3 $top_bar_y 0.3 $g2
place $load_dummy_cell 0 $load_y
for {set k 0} {$k <= 2} {incr k} { strap [expr {($k - 1) * $load_pitch}] $load_y $load_w $vdd_y }
lassign [gate_bar $load_y $load_w top] g1 g2
rect m1 -0.3 $g1 0.3 $vdd_y

# CORE
load vco_core
set stage_x {}
for {set k 0} {$k < 5} {incr k} { lappend stage_x [expr {$dummy_width + ($k + 0.5) * $pitch}] }
set row_end [expr {2 * $dummy_width + 5 * $pitch}]
getcell vco_dummy child 0 0 parent [um [expr {$dummy_width / 2.0}]] 0um
foreach x $stage_x { getcell vco_delay child 0 0 parent [um $x] 0um }
getcell vco_dummy child 0 0 parent [um [expr {$row_end - $dummy_width / 2.0}]] 0um
lassign $stage_x replica stage1 stage2 stage3 stage4

# The well runs past both row ends to enclose the well tie (NW.e)
rect nwell -0.5 $nwell_bottom [expr {$row_end + 0.5}] $cell_top

# Metal4 tracks: vbp over the loads, the stage-to-stage pair on both sides of the output bars, the return
# pair below the input pair. The p track runs above the bars, because below them it passed within 0.1 um of
# the next stage's outn bar and bridge, and that coupling is inverting.
set inp_y [expr {$pair_y + $pair_w / 2.0 + 0.22}]
set inn_y [expr {$pair_y - $pair_w / 2.0 - 0.22}]
set track_y [list [expr {$vbp_pad_y + 0.6}] [expr {$out_y + 0.6}] [expr {$out_y - 1.2}] [expr {$inn_y - 0.8}] [expr {$inn_y - 1.6}]]
proc track {i} { global track_y; return [lindex $track_y $i] }
proc riser {x y_from track_index} {
    vline m3 $x $y_from [track $track_index]
    via 3 $x [track $track_index]
}

hline m4 [track 0] 0 $row_end
foreach x $stage_x { riser $x $vbp_pad_y 0 }
set vbn_y [bar_y 2]
hline m4 $vbn_y 0 $row_end
foreach x $stage_x { via 3 [expr {$x + $vbn_x}] $vbn_y }

# Replica: inp to vdd, inn to vbp, outn is rep
riser [expr {$replica + $inn_x}] $inn_y 0
vline m3 [expr {$replica + $inp_x}] $inp_y $vdd_y
via 2 [expr {$replica + $inp_x}] $vdd_y
vline m3 [expr {$replica + $outn_x}] $out_y $cell_top
vline m3 [expr {$replica + $outp_x}] $out_y [expr {$out_y + 0.5}]

# Stage to stage, equal lengths on both sides
foreach from [list $stage1 $stage2 $stage3] to [list $stage2 $stage3 $stage4] {
    riser [expr {$from + $outp_x}] $out_y 1
    riser [expr {$to + $inp_x}] $inp_y 1
    hline m4 [track 1] [expr {$from + $outp_x}] [expr {$to + $inp_x}]
    riser [expr {$from + $outn_x}] $out_y 2
    riser [expr {$to + $inn_x}] $inn_y 2
    hline m4 [track 2] [expr {$from + $outn_x}] [expr {$to + $inn_x}]
}

# Return from stage 4 to stage 1, twisted once halfway; the twist is the ring's inversion
set twist [expr {($stage2 + $stage3) / 2.0}]
set jog_p [expr {$twist - 0.3}]
set jog_n [expr {$twist + 0.5}]
set land_n [expr {$twist - 1.1}]
riser [expr {$stage4 + $outp_x}] $out_y 3
hline m4 [track 3] [expr {$stage4 + $outp_x}] $jog_p
vline m4 $jog_p [track 3] [track 4]
hline m4 [track 4] $jog_p [expr {$stage1 + $inn_x}]
riser [expr {$stage1 + $inn_x}] $inn_y 4

riser [expr {$stage4 + $outn_x}] $out_y 4
hline m4 [track 4] [expr {$stage4 + $outn_x}] $jog_n
via 4 $jog_n [track 4]
vline m5 $jog_n [track 4] [track 3]
hline m5 [track 3] $jog_n $land_n
via 4 $land_n [track 3]
hline m4 [track 3] $land_n [expr {$stage1 + $inp_x}]
riser [expr {$stage1 + $inp_x}] $inp_y 3

# PORTS
proc pin {name index layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make $index
}
set middle [expr {$row_end / 2.0}]
pin vdd 1 m2 $middle $vdd_y
pin vss 2 m2 $middle [bar_y 0]
pin vbp 3 m4 0.3 [track 0]
pin vbn 4 m4 0.3 $vbn_y
pin rep 5 m3 [expr {$replica + $outn_x}] $cell_top
set index 6
foreach from [list $stage1 $stage2 $stage3] phase {0 1 2} {
    pin ph${phase}p $index m4 [expr {$from + $outp_x + 0.6}] [track 1]; incr index
    pin ph${phase}n $index m4 [expr {$from + $outn_x + 0.6}] [track 2]; incr index
}
pin ph3p 12 m4 [expr {$stage4 + $outp_x - 0.6}] [track 3]
pin ph3n 13 m4 [expr {$stage4 + $outn_x - 0.6}] [track 4]

# OUTPUT
select top cell
gds write $gds_out
quit -noprompt
