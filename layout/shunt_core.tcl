# shunt_core: shunt amplifier and sense node, drawn with the kit's generators (run by make layout)

# kit and generators
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A/libs.tech/magic]} {
    puts stderr "shunt_core.tcl: no sky130A kit under PDK_ROOT; set PDK_ROOT to the folder that holds sky130A"
    exit 1
}
set generators {nfet_g5v0d10v5 pfet_g5v0d10v5 cap_mim_m3_1 res_high_po_0p35 res_high_po_1p41}
foreach name $generators {
    if {[info commands ::sky130::sky130_fd_pr__${name}_draw] == ""} {
        puts stderr "shunt_core.tcl: the kit's generator sky130::sky130_fd_pr__${name}_draw is missing;\
                start magic with the sky130A.magicrc of the kit"
        exit 1
    }
}
foreach name {mvdeep_nwell_draw} {
    if {[info commands ::sky130::$name] == ""} {
        puts stderr "shunt_core.tcl: the kit's procedure sky130::$name is missing"
        exit 1
    }
}
set outdir build/layout

# sizes of shunt_amp, per finger (the schematic gives totals and the reasons)
set pair_w 2.0;  set pair_l 4.0          ;# M1, M2: W 4 L 4 each as two halves, degenerated pair
set tail_w 5.0;  set tail_l 2.0;  set tail_nf 2   ;# M3: tail, two units, 20 uA
set fold_w 21.0; set fold_l 7.0          ;# M4, M5: fold sources, W 84 L 7 each in four fingers (LU.3)
set fcas_w 10.0; set fcas_l 1.0          ;# M6, M7: fold cascodes, W 20 each as two halves
set nmir_w 4.0;  set nmir_l 3.0          ;# M9, M11, M13, M19A-F: one-finger units, low gm/I
set ncas_w 14.0; set ncas_l 1.0          ;# M8, M10, M12: low-voltage cascodes, W 28
set ncas_nf 2;   set out_nf 12           ;# M18 and M17: output cascodes, twelve fingers for gm
set pmir_w 8.0;  set pmir_l 3.0          ;# M14, M16A-F: one-finger units, low gm/I
set pcas_w 28.0; set pcas_l 1.0          ;# M15 (W 56, as dense as M17) and M17 (W 336)
set pcas_nf 2
set vpf_w 2.5;   set vpf_l 4.0           ;# M20: VPF about VIN - 1.7 V
set vpfs_w 2.5;  set vpfs_l 2.0          ;# M21: half unit, 5 uA
set vpc_w 1.0;   set vpc_l 6.0           ;# M22: VPC about VIN - 1.35 V
set vpcs_w 1.0;  set vpcs_l 2.0          ;# M23: 2 uA, VPC pole near 0.5 MHz
set vnc_w 1.0;   set vnc_l 4.0           ;# M24: VNC about 1.15 V
set vncs_w 5.0;  set vncs_l 2.0          ;# M25: half unit, 5 uA
set cc_side 28.0                         ;# C1 to C4: Cc/2 = 3.2 pF as two units each
set sga_side 30.0                        ;# C7 to C11: about 9 pF on SGA
set vpc_side 27.0                        ;# C5, C6: VPC filter
set rdeg_w 0.35; set rdeg_l 26.0         ;# R1, R2: 25 kohm degeneration

# sizes of sense
set r3_w 1.41;   set r3_l 9.65;  set r3_count 4    ;# R3: 4 x 2.5 kohm, wide for matching
set rb_w 1.41;   set rb_l 4.5            ;# RB: 1.5 kohm, lifts the cascode gates by Vdsat
set scas_w 10.0; set scas_l 1.0          ;# MCI1-2, MCO1-2: fold cascodes, wide for a low gate
set sunit_w 8.0; set sunit_l 4.0         ;# MDI1-4, MDO1-4: fold units, L 4 for 0.7% at 40 uA

# unit orders, one drain net a unit, and diffusion columns by hand (A B B A A B B A)
set nmir_units {NN NN NN S2 S1 S3 NN NN NN}
set pmir_units {NP NP NP P3 NP NP NP}
set fold_columns {D1 VIN D2 VIN D1 VIN D2 VIN D1}
set sense_columns {SI VSS SO VSS SI VSS SO VSS SI}

# pitch of the wiring
set track_pitch 0.7
set trunk_pitch 1.0
set device_gap 3.0
set channel_margin 1.2
set mim_clearance 1.5                    ;# capm to unrelated metal3, 1.34 um

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# metal1 pad up to metal3
proc stack13 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal2 track down from metal3
proc via23 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via34 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
}

# li guard ring corner to metal3
proc ring_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    stack13 $x $y
}

# One cell for each generator and parameter set, with its half width and height. The generators
# draw about the cell's origin. magic::gencell is not used because its short name hash gave two
# different parameter sets one cell here.
set device_cells [dict create]
proc device_cell {gen params} {
    set key [list $gen $params]
    if {![dict exists $::device_cells $key]} {
        set name sky130_fd_pr__${gen}_[dict size $::device_cells]
        set parameters [magic::gencell_defaults sky130_fd_pr__$gen sky130 [dict create {*}$params]]
        cellname create $name
        pushstack $name
        sky130::sky130_fd_pr__${gen}_draw $parameters
        select top cell
        lassign [box values] x1 y1 x2 y2
        select clear
        popstack
        dict set ::device_cells $key [list $name [magic::i2u [expr {max(-$x1, $x2)}]] \
                [magic::i2u [expr {max(-$y1, $y2)}]]]
    }
    return [dict get $::device_cells $key]
}

# place an instance with its lower left corner on (x, y), turned by 90 degrees on request
proc generate {inst gen params x y {turn 0}} {
    lassign [device_cell $gen $params] name half_x half_y
    if {$turn} { lassign [list $half_y $half_x] half_x half_y }
    if {$::row_height > 2 * $half_y} { set y [expr {$y + $::row_height - 2 * $half_y}] }
    set cx [grid [expr {$x + $half_x}]]
    set cy [grid [expr {$y + $half_y}]]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    set placed [getcell $name [expr {$turn ? 90 : 0}] child 0 0]
    select cell $placed
    identify $inst
    select clear
    return [list [expr {$cx - $half_x}] [expr {$cy - $half_y}] [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
}

# pins of the row being drawn: net, x, y, layer of the riser
set pins {}
proc pin {net x y {layer m3}} {
    lappend ::pins [list $net [grid $x] [grid $y] $layer]
}

set cursor 0.0
set row_base 0.0
set row_top 0.0
proc advance {bbox} {
    set ::cursor [expr {[lindex $bbox 2] + $::device_gap}]
    if {[lindex $bbox 3] > $::row_top} { set ::row_top [lindex $bbox 3] }
}

# A MOS device of nf fingers whose diffusion columns and gates are wired by net, left to right.
# The guard ring goes to ring_net. Every pin rises from the top edge of the device.
proc mos {inst type w l columns gates ring_net} {
    set nf [llength $gates]
    if {[llength $columns] != $nf + 1} { error "$inst: $nf gates need [expr {$nf + 1}] columns" }
    set bbox [generate $inst ${type}_g5v0d10v5 [list w $w l $l nf $nf m 1] $::cursor $::row_base]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set sd_y [expr {$cy + max($w / 2.0 - 0.5, 0.0)}]
    if {$type == "pfet"} { set pad 0.205; set inset 0.39 } else { set pad 0.16; set inset 0.245 }
    set gate_y [expr {$cy + $w / 2.0 + $pad + 0.13}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        set net [lindex $columns $k]
        stack13 $x $sd_y
        pin $net $x $sd_y
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
        set net [lindex $gates $k]
        stack13 $x $gate_y
        pin $net $x $gate_y
    }
    set tx [expr {$x2 - $inset - 0.085}]
    set ty [expr {$y2 - $inset - 0.085}]
    ring_tap $tx $ty
    pin $ring_net $tx $ty
    advance $bbox
    return $bbox
}

# res_high_po turned on its side, so that both heads rise from the top
proc resistor {inst gen w l ends} {
    set bbox [generate $inst $gen [list w $w l $l] $::cursor $::row_base 1]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set head [expr {$l / 2.0 + 1.0}]
    foreach sign {-1 1} net $ends {
        set x [expr {$cx + $sign * $head}]
        stack13 $x $cy
        pin $net $x $cy
    }
    set tx [expr {$cx + $l / 2.0 + 2.645}]
    set ty [expr {$cy + $w / 2.0 + 0.565}]
    ring_tap $tx $ty
    pin VSS $tx $ty
    advance $bbox
    return $bbox
}

# MIM unit at the end of a row: top plate and bottom plate both rise on metal4
proc mim {inst side top bottom} {
    set ::row_has_mim 1
    set bbox [generate $inst cap_mim_m3_1 [list w $side l $side] $::cursor $::row_base]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set top_x [expr {$cx - 2.0}]
    set bottom_x [expr {$cx + $side / 2.0 + 0.67}]
    set edge [expr {$cy + $side / 2.0 - 0.6}]
    pin $top $top_x $edge m4
    pin $bottom $bottom_x $edge m4
    advance $bbox
    return $bbox
}

# Each row brings its pins straight up on metal3 into the channel above it, where every net of
# the row has one metal2 track. Nets that reach more than one channel meet on a metal3 trunk in
# the spine at the left edge.
set tracks {}
proc channel {base} {
    if {$::row_has_mim} { set base [expr {$base + $::mim_clearance}] }
    set nets {}
    foreach p $::pins {
        set net [lindex $p 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set k 0
    foreach net $nets {
        set y($net) [grid [expr {$base + $::channel_margin + $k * $::track_pitch}]]
        set xmin($net) 1e9
        set xmax($net) -1e9
        incr k
    }
    foreach p $::pins {
        lassign $p net x py layer
        set ty $y($net)
        if {$layer == "m4"} {
            rect m4 [expr {$x - 0.2}] [expr {min($py, $ty)}] [expr {$x + 0.2}] [expr {max($py, $ty)}]
            via34 $x $ty
        } else {
            rect m3 [expr {$x - 0.165}] [expr {min($py, $ty)}] [expr {$x + 0.165}] [expr {max($py, $ty)}]
        }
        via23 $x $ty
        if {$x < $xmin($net)} { set xmin($net) $x }
        if {$x > $xmax($net)} { set xmax($net) $x }
    }
    foreach net $nets {
        lappend ::tracks [list $net $y($net) $xmin($net) $xmax($net)]
    }
    set ::pins {}
    return [expr {$base + 2 * $::channel_margin + ($k - 1) * $::track_pitch}]
}

# a row of the given height aligns its devices to its top, next to the channel
proc new_row {base {height 0.0}} {
    set ::row_base $base
    set ::row_height $height
    set ::row_top $base
    set ::row_has_mim 0
    set ::cursor 0.0
}

load shunt_core -silent
snap internal

# degeneration, with the upper Cc/2 pair (bottom plates on VIN) at the end of the row
new_row 0.0 [expr {$cc_side + 0.5}]
resistor R1 res_high_po_0p35 $rdeg_w $rdeg_l {T T1}
resistor R2 res_high_po_0p35 $rdeg_w $rdeg_l {T T2}
foreach inst {C1 C2} { mim $inst $cc_side NP VIN }
set top [channel $row_top]

# bias legs, the lower Cc/2 pair and one VPC capacitor
new_row [expr {$top + 1.0}] [expr {max($cc_side, $vpc_side) + 0.5}]
mos M3 nfet $tail_w $tail_l {T VSS T} [lrepeat $tail_nf NB] VSS
mos M21 nfet $vpfs_w $vpfs_l {VPF VSS} {NB} VSS
mos M23 nfet $vpcs_w $vpcs_l {VPC VSS} {NB} VSS
mos M24 nfet $vnc_w $vnc_l {VNC VSS} {VNC} VSS
foreach inst {C3 C4} { mim $inst $cc_side NN VIN }
mim C5 $vpc_side VPC VSS
set top [channel $row_top]

# input pair in its own p-well at T, A B B A, then one SGA capacitor
set dnwell_margin 3.2
new_row [expr {$top + 1.5 + $dnwell_margin}] [expr {$sga_side + 0.5 - $dnwell_margin}]
set cursor $dnwell_margin
set first [mos M1A nfet $pair_w $pair_l {D1 T1} {X} T]
mos M2A nfet $pair_w $pair_l {D2 T2} {VOFS} T
mos M2B nfet $pair_w $pair_l {T2 D2} {VOFS} T
set last [mos M1B nfet $pair_w $pair_l {T1 D1} {X} T]
box [grid [expr {[lindex $first 0] - 2.8}]]um [grid [expr {[lindex $first 1] - 2.8}]]um \
    [grid [expr {[lindex $last 2] + 2.8}]]um [grid [expr {[lindex $last 3] + 2.8}]]um
set well [box values]
sky130::mvdeep_nwell_draw
set well_tx [expr {[magic::i2u [lindex $well 2]] + 0.03}]
set well_ty [expr {[magic::i2u [lindex $well 3]] + 0.03}]
ring_tap [expr {$well_tx - 0.6}] $well_ty
pin VIN [expr {$well_tx - 0.6}] $well_ty
set row_top [expr {$well_ty + 1.2}]
set cursor [expr {$well_tx + 3.0}]
mim C7 $sga_side SGA VSS
set top [channel $row_top]

# one-finger mirror units side by side, a dummy at each end
proc unit_row {prefix type w l units gate_of rail} {
    mos ${prefix}D0 $type $w $l [list $rail $rail] [list $rail] $rail
    set k 0
    foreach drain $units {
        incr k
        mos $prefix$k $type $w $l [list $drain $rail] [list [dict get $gate_of $drain]] $rail
    }
    mos ${prefix}D[incr k] $type $w $l [list $rail $rail] [list $rail] $rail
}

# NMOS mirror: M19 units on both sides of M11, M9 and M13
new_row [expr {$top + 1.0}] [expr {$sga_side + 0.5}]
unit_row MN nfet $nmir_w $nmir_l $nmir_units {S1 NG1 S2 NG2 S3 NG2 NN NG1} VSS
mim C6 $vpc_side VPC VSS
set top [channel $row_top]

# NMOS cascodes
proc alternate {a b count} {
    set list {}
    for {set k 0} {$k <= $count} {incr k} { lappend list [expr {$k % 2 ? $b : $a}] }
    return $list
}
new_row [expr {$top + 1.0}] [expr {$sga_side + 0.5}]
mos M8 nfet $ncas_w $ncas_l [alternate NG1 S1 $ncas_nf] [lrepeat $ncas_nf VNC] VSS
mos M10 nfet $ncas_w $ncas_l [alternate NG2 S2 $ncas_nf] [lrepeat $ncas_nf VNC] VSS
mos M12 nfet $ncas_w $ncas_l [alternate PG2 S3 $ncas_nf] [lrepeat $ncas_nf VNC] VSS
mos M18 nfet $ncas_w $ncas_l [alternate SGA NN $out_nf] [lrepeat $out_nf VNC] VSS
mim C8 $sga_side SGA VSS
mim C9 $sga_side SGA VSS
set top [channel $row_top]

# fold sources M4 and M5 on one diffusion, A B B A, then the fold cascodes M6 and M7 as halves
new_row [expr {$top + 2.0}] [expr {$sga_side + 0.5}]
mos M45 pfet $fold_w $fold_l $fold_columns [lrepeat [expr {[llength $fold_columns] - 1}] PB] VIN
mos M6A pfet $fcas_w $fcas_l {NG1 D1} {VPF} VIN
mos M7A pfet $fcas_w $fcas_l {NG2 D2} {VPF} VIN
mos M7B pfet $fcas_w $fcas_l {D2 NG2} {VPF} VIN
mos M6B pfet $fcas_w $fcas_l {D1 NG1} {VPF} VIN
mos M20 pfet $vpf_w $vpf_l {VPF VIN} {VPF} VIN
mos M22 pfet $vpc_w $vpc_l {VPC VIN} {VPC} VIN
mos M25 pfet $vncs_w $vncs_l {VNC VIN} {PB} VIN
set top [channel $row_top]

# PMOS mirror M14 amid M16A-F, then the cascodes M15 and M17
new_row [expr {$top + 2.0}] [expr {$sga_side + 0.5}]
unit_row MP pfet $pmir_w $pmir_l $pmir_units {P3 PG2 NP PG2} VIN
mos M15 pfet $pcas_w $pcas_l [alternate PG2 P3 $pcas_nf] [lrepeat $pcas_nf VPC] VIN
mos M17 pfet $pcas_w $pcas_l [alternate SGA NP $out_nf] [lrepeat $out_nf VPC] VIN
set top [channel $row_top]

# sense: R3 segments in a line, RB and one SGA capacitor
new_row [expr {$top + 2.0}] [expr {$sga_side + 0.5}]
set previous VIN
for {set k 1} {$k <= $r3_count} {incr k} {
    set next [expr {$k == $r3_count ? "X" : "R3$k"}]
    resistor R3S$k res_high_po_1p41 $r3_w $r3_l [list $previous $next]
    set previous $next
}
resistor RB res_high_po_1p41 $rb_w $rb_l {RG RP}
mim C10 $sga_side SGA VSS
set top [channel $row_top]

# sense fold: units on one diffusion with a dummy at each end, cascodes A B B A, one SGA capacitor
new_row [expr {$top + 1.0}] [expr {$sga_side + 0.5}]
mos MDD1 nfet $sunit_w $sunit_l {VSS VSS} {VSS} VSS
mos MD nfet $sunit_w $sunit_l $sense_columns [lrepeat [expr {[llength $sense_columns] - 1}] RG] VSS
mos MDD2 nfet $sunit_w $sunit_l {VSS VSS} {VSS} VSS
mos MCI1 nfet $scas_w $scas_l {RG SI} {RP} VSS
mos MCO1 nfet $scas_w $scas_l {X SO} {RP} VSS
mos MCO2 nfet $scas_w $scas_l {SO X} {RP} VSS
mos MCI2 nfet $scas_w $scas_l {SI RG} {RP} VSS
mim C11 $sga_side SGA VSS
set top [channel $row_top]

# spine: one metal3 trunk for each net that reaches two channels or leaves the cell
set ports {VIN VSS VOFS X SGA NB PB RP}
set nets {}
foreach t $tracks {
    set net [lindex $t 0]
    if {![info exists count($net)]} { set count($net) 0; lappend nets $net }
    incr count($net)
}
set spine_x [expr {-2.0}]
set k 0
foreach net $nets {
    if {$count($net) < 2 && [lsearch -exact $ports $net] < 0} { continue }
    set trunk($net) [grid [expr {$spine_x - $k * $trunk_pitch}]]
    incr k
}
foreach t $tracks {
    lassign $t net y x1 x2
    if {[info exists trunk($net)]} {
        set x1 $trunk($net)
        via23 $x1 $y
        if {![info exists low($net)] || $y < $low($net)} { set low($net) $y }
        if {![info exists high($net)] || $y > $high($net)} { set high($net) $y }
    }
    rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.19}] [expr {$x2 + 0.3}] [expr {$y + 0.19}]
}
foreach net [array names trunk] {
    set x $trunk($net)
    set y1 [expr {$low($net) - 0.3}]
    set y2 [expr {max($high($net) + 0.3, $y1 + 2.0)}]
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    if {[lsearch -exact $ports $net] >= 0} {
        box [grid [expr {$x - 0.2}]]um [grid $y1]um [grid [expr {$x + 0.2}]]um [grid $y2]um
        label $net c m3
        port make
    }
}

# output
select top cell
file mkdir $outdir
gds write $outdir/shunt_core.gds
puts "shunt_core: [llength [cellname list children shunt_core]] device cells, written to $outdir/shunt_core.gds"
quit -noprompt
