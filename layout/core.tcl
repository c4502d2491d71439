# ============================================================================
# core.tcl  Ustra drawn core from the kit's device generators
# ============================================================================

# output folder, emptied of earlier cells
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um. X mirrors about the stage axis (x = 0) while flip is
# -1, so each half is written once, as the p half on the left of the axis.

set flip 1
set serial 0

proc grid {value} {format %.3f [expr {round($value / 0.005) * 0.005}]}
proc X {x} {expr {$::flip * $x}}

proc rect {layers x1 y1 x2 y2} {
    set xa [X $x1]
    set xb [X $x2]
    if {$xa > $xb} {lassign [list $xb $xa] xa xb}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [grid $xa]um [grid $y1]um [grid $xb]um [grid $y2]um
    foreach layer $layers {paint $layer}
}

# via stack from metal level low to high
proc stack {low high x1 y1 x2 y2} {
    set metals {locali metal1 metal2 metal3 metal4 metal5}
    set vias   {mcon via1 via2 via3 via4}
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level == 5 ? 0.21 : 0.06}]
        rect [lindex $metals $level] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $vias $level] $x1 $y1 $x2 $y2
    }
}

# via1 where a strap crosses a bar
proc junction {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# net label on a patch of metal, a port when numbered
proc tag {name layer x y {port 0}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$port} {port make $port}
    set ::label([cellname list self],$name) [list [grid [X $x]] [grid $y] $layer]
}

# one contact of the given via layer centred on (x, y), large enough for a cut
proc via {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# generator device centred on (x, y), returning its guard ring's centre line
proc device {kind name x y turn args} {
    # gencell edits an instance of the same name in any loaded cell, so every
    # instance name gets a serial number
    set name ${name}_[incr ::serial]
    box 0 0 0 0
    # The generator names its cell by a short hash of the parameters and
    # draws into a cell of that name if one exists. Two devices whose hashes
    # collide would share one cell, so a spare key moves the hash.
    set spare 0
    while {1} {
        set wanted [magic::gencell_defaults $kind sky130 [dict create {*}$args]]
        set wanted [dict merge [sky130::${kind}_defaults] $wanted]
        catch {set wanted [sky130::${kind}_check $wanted]}
        set cell ${kind}_[magic::get_gencell_hash $wanted]
        if {[cellname list exists $cell] eq "0" || [cellname list property $cell parameters] eq $wanted} break
        lappend args spare [incr spare]
    }
    magic::gencell sky130::$kind $name {*}$args
    select cell $name
    if {$turn == 90} {clockwise 90}
    if {$turn == -90} {clockwise 270}
    if {$::flip < 0} {sideways}
    lassign [instance list abutment $name] x1 y1 x2 y2
    set dx [grid [expr {[X $x] - ($x1 + $x2) * 0.0025}]]
    set dy [grid [expr {$y - ($y1 + $y2) * 0.0025}]]
    move e ${dx}um
    move n ${dy}um
    select clear
    lassign [instance list abutment $name] x1 y1 x2 y2
    set xa [X [expr {$x1 * 0.005}]]
    set xb [X [expr {$x2 * 0.005}]]
    if {$xa > $xb} {lassign [list $xb $xa] xa xb}
    return [list $xa [expr {$y1 * 0.005}] $xb [expr {$y2 * 0.005}]]
}

# ----------------------------------------------------------------------------
# Finger arrays
# ----------------------------------------------------------------------------
# Drains (even contacts) land on metal1 in the upper part of each finger and
# sources (odd contacts) in the lower part, so their straps never run side by
# side, and each goes on metal2 to its own end of the array. The cascodes'
# contacts cover half the finger, which halves the drain-to-source coupling
# of the contact strips.

proc pitch {l nf} {expr {$l < 0.26 && $nf > 1 ? 0.48 : $l + 0.29}}

# guard ring above the finger centre
proc ring_half {kind finger} {
    set margin [dict get {nfet_01v8 0.785 nfet_g5v0d10v5 0.965 pfet_g5v0d10v5 1.01} $kind]
    expr {$finger / 2.0 + $margin}
}

proc mos {kind name x y w l nf cover args} {
    set finger [expr {double($w) / $nf}]
    set ::mos($name) [list $x $y $finger $l $nf $cover]
    if {$cover < 100} {
        set contacts [list diffcov $cover viadrn 0 viasrc 0]
    } else {
        set contacts [list viadrn -45 viasrc +45]
    }
    device $kind $name $x $y 0 w $finger l $l nf $nf viagate 100 {*}$contacts {*}$args
}

# contact x positions of one parity (0 drains, 1 sources)
proc contacts {name parity} {
    lassign $::mos($name) x y wf l nf
    set places {}
    for {set i $parity} {$i <= $nf} {incr i 2} {
        lappend places [expr {$x + ($i - $nf / 2.0) * [pitch $l $nf]}]
    }
    return $places
}

# straps from the drains (parity 0) or sources (parity 1) to the level reach,
# widened past the finger end
proc straps {name parity reach {wide 0.3}} {
    lassign $::mos($name) x y wf l nf cover
    set cdw [expr {$wf - 0.12}]
    if {$cover < 100} {
        set low  0.1
        set high [expr {$cdw * $cover / 200.0 - 0.02}]
    } else {
        set high [expr {($cdw - 0.17) / 2.0}]
        set low  [expr {$high - 0.45 * $cdw}]
    }
    if {$parity == 0} {
        lassign [list [expr {$y + $low}] [expr {$y + $high}]] low high
    } else {
        lassign [list [expr {$y - $high}] [expr {$y - $low}]] low high
    }
    set side [expr {$reach > $y ? 1 : -1}]
    set out [expr {$y + $side * ($wf / 2.0 + 0.6)}]
    foreach cx [contacts $name $parity] {
        if {$cover < 100} {
            rect mcon [expr {$cx - 0.085}] $low [expr {$cx + 0.085}] $high
        }
        rect metal1 [expr {$cx - 0.16}] [expr {$low - 0.06}] [expr {$cx + 0.16}] [expr {$high + 0.06}]
        rect via1 [expr {$cx - 0.13}] $low [expr {$cx + 0.13}] $high
        set start [expr {$side > 0 ? $low - 0.04 : $high + 0.04}]
        rect metal2 [expr {$cx - 0.15}] $start [expr {$cx + 0.15}] $reach
        rect metal2 [expr {$cx - $wide / 2.0}] $out [expr {$cx + $wide / 2.0}] $reach
    }
}

# gate bar over the top (side 1) or bottom (side -1) poly contacts
proc gatebar {name side x1 x2 {rise 0.275}} {
    lassign $::mos($name) x y wf l nf
    set yc [expr {$y + $side * ($wf / 2.0 + $rise)}]
    rect metal1 $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
    return $yc
}

# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
# A MIM unit is placed by the centre of its plate. The bottom plate (metal3)
# reaches 0.2 um past the plate, and 1.66 um on the side of its metal4
# contact strip, which no top-plate strap may cross.

proc mim {name x y size {turn 0}} {
    device sky130_fd_pr__cap_mim_m3_1 $name $x $y $turn w $size l $size
}

proc poly_resistor {name x y width l {count 1}} {
    set kind sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    device $kind $name $x $y 0 w $width l $l nx $count
}

# resistor terminal pad above (1) or below (-1)
proc resistor_end {y l side} {expr {$y + $side * ($l / 2.0 + 1.0)}}

# ----------------------------------------------------------------------------
# Power stages, ustra_main and ustra_aux
# ----------------------------------------------------------------------------
# Rows from the bottom: vss rail, dampers, cascode-gate decoupling, the vcas_l
# and drv buses, DC blocks, vss bus, common-source pair, cascode pair and the
# pa collectors. The cascode gate runs down the stage axis.

proc power_stage {cell vg vcas dc_block} {
    load $cell
    set ::flip 1

    set edge      -94.5
    set decap     28.3
    set unit      [expr {$decap + 3.3}]
    set damper_y  5.0
    set decap_y   [expr {$damper_y + 4.0 + $decap / 2.0 + 0.2}]
    set vcas_bus  [expr {$decap_y + $decap / 2.0 + 0.8}]
    set drv_bus   [expr {$vcas_bus + 2.5}]
    set block_y   [expr {$drv_bus + 4.0 + $dc_block / 2.0}]
    set g_strip   [expr {$block_y + $dc_block / 2.0 + 1.2}]
    set vss_bus   [expr {$g_strip + 1.0}]
    set cs_half   [ring_half nfet_01v8 4]
    set cg_half   [ring_half nfet_g5v0d10v5 10]
    set cs_y      [expr {$vss_bus + 4.0 + 0.8 + $cs_half}]
    set d_bus     [expr {$cs_y + $cs_half + 0.8}]
    set cg_y      [expr {$d_bus + 3.0 + 0.8 + $cg_half}]
    set pa_bus    [expr {$cg_y + $cg_half + 1.0}]
    set ::cs_row  $cs_y

    # vss rails and straps
    rect {metal1 metal2} $edge 0 [expr {-$edge}] 1.5
    rect {metal2 metal3} $edge $vss_bus [expr {-$edge}] [expr {$vss_bus + 4.0}]
    for {set x [expr {$edge + 0.5}]} {$x < -$edge - 1} {set x [expr {$x + 4.0}]} {
        rect via2 $x [expr {$vss_bus + 0.3}] [expr {$x + 2.5}] [expr {$vss_bus + 3.7}]
    }
    tag vss metal3 [expr {$edge + 3}] [expr {$vss_bus + 2.0}] 7

    # cascode-gate decoupling, shared by both sides
    foreach cx [list [expr {-$unit / 2.0}] [expr {$unit / 2.0}]] number {1 2} {
        mim xccas$number $cx $decap_y $decap
        rect metal4 [expr {$cx - 4}] [expr {$decap_y + 10}] [expr {$cx + 4}] [expr {$vcas_bus + 1.5}]
    }
    set decap_left  [expr {-$unit / 2.0 - $decap / 2.0 - 0.2}]
    set decap_right [expr {$unit / 2.0 + $decap / 2.0 + 1.6}]
    rect metal3 $decap_left [expr {$decap_y - $decap / 2.0 - 0.2}] $decap_right [expr {$decap_y + $decap / 2.0 + 0.2}]
    rect metal4 $decap_left $vcas_bus [expr {$decap_right + 6}] [expr {$vcas_bus + 1.5}]

    # dampers, lower pads to the vss rail
    set damper [poly_resistor xrcd 0 $damper_y 5.73 0.51 5]
    set pad_low  [resistor_end $damper_y 0.51 -1]
    set pad_high [resistor_end $damper_y 0.51 1]
    set dx1 [expr {[lindex $damper 0] + 0.3}]
    set dx2 [expr {[lindex $damper 2] - 0.3}]
    rect metal1 $dx1 [expr {$pad_high - 0.8}] $dx2 [expr {$pad_high + 0.8}]
    rect metal1 $dx1 0 $dx2 [expr {$pad_low + 0.8}]
    for {set x [expr {$dx1 + 1}]} {$x < $dx2 - 1} {set x [expr {$x + 6.2}]} {
        stack 1 3 $x [expr {$pad_high - 0.5}] [expr {$x + 1.5}] [expr {$pad_high + 0.5}]
    }
    rect metal3 $dx1 [expr {$pad_high - 0.6}] $dx2 [expr {$decap_y - $decap / 2.0 - 0.1}]
    tag cas_rc metal1 [expr {$dx1 + 0.5}] $pad_high

    # cascode-gate feed resistor
    set rcas_x [expr {$decap_right + 4}]
    set rcas_y [expr {$vcas_bus - 5.0}]
    poly_resistor xrcas $rcas_x $rcas_y 0.35 2.0
    rect metal1 [expr {$rcas_x - 0.2}] [resistor_end $rcas_y 2.0 1] [expr {$rcas_x + 0.2}] [expr {$vcas_bus + 1.2}]
    stack 1 4 [expr {$rcas_x - 0.2}] [expr {$vcas_bus + 0.3}] [expr {$rcas_x + 0.2}] [expr {$vcas_bus + 1.2}]
    tag $vcas metal1 $rcas_x [resistor_end $rcas_y 2.0 -1] 6

    # cascode gate up the axis
    rect metal1 -0.25 [expr {$vcas_bus + 0.3}] 0.25 [expr {$cg_y + 5.0 + 0.39}]
    stack 1 4 -0.25 [expr {$vcas_bus + 0.3}] 0.25 [expr {$vcas_bus + 1.2}]
    tag vcas_l metal1 0 [expr {$d_bus + 1.5}]

    foreach side {p n} sign {1 -1} pa_port {3 4} drv_port {1 2} {
        set ::flip $sign

        # DC blocks, top plates to the drv bus, bottom plates joined as g
        set spacing [expr {$dc_block + 3.0}]
        for {set i 0} {$i < 3} {incr i} {
            set cx [expr {-5.0 - $dc_block / 2.0 - $i * $spacing}]
            mim xcin_${side}[expr {$i + 1}] $cx $block_y $dc_block
            rect metal4 [expr {$cx - 3}] [expr {$drv_bus + 1.0}] [expr {$cx + 3}] [expr {$block_y - $dc_block / 2.0 + 3}]
        }
        set row_left [expr {-5.0 - 3 * $spacing + 2.5}]
        rect metal3 $row_left [expr {$block_y - $dc_block / 2.0 - 0.2}] -3.2 $g_strip
        rect metal4 $row_left $drv_bus -3.2 [expr {$drv_bus + 2}]
        tag drv_$side metal4 [expr {$row_left + 5}] [expr {$drv_bus + 1}] $drv_port

        # gate bias resistor in the axis gap
        set rg_y [expr {$block_y - 2}]
        poly_resistor xrg_$side -1.6 $rg_y 0.35 5.6
        set rg_top [resistor_end $rg_y 5.6 1]
        set rg_low [resistor_end $rg_y 5.6 -1]
        rect metal1 -1.8 $rg_top -1.4 [expr {$g_strip - 0.3}]
        rect metal1 -3.8 [expr {$g_strip - 0.8}] -1.4 [expr {$g_strip - 0.3}]
        stack 1 3 -3.8 [expr {$g_strip - 0.8}] -3.4 [expr {$g_strip - 0.3}]
        stack 1 2 -1.8 [expr {$rg_low - 0.4}] -1.4 [expr {$rg_low + 0.4}]
        rect metal2 -1.8 [expr {$rg_low - 0.4}] 0 [expr {$rg_low + 0.4}]

        # common-source array, sources down to the vss bus
        set cs xcs_$side
        set ring [mos sky130_fd_pr__nfet_01v8 $cs -43 $cs_y 192 0.15 48 100 viagb 100]
        lassign $ring rx1 ry1 rx2 ry2
        straps $cs 1 [expr {$vss_bus + 1.0}] 0.5
        foreach cx [contacts $cs 1] {junction $cx $ry1}
        straps $cs 0 [expr {$d_bus + 1.5}] 0.5
        set g_x [expr {$rx2 + 0.8}]
        set top_bar [gatebar $cs 1 [expr {$rx1 + 0.5}] [expr {$g_x + 0.4}]]
        gatebar $cs -1 [expr {$rx1 + 0.5}] [expr {$g_x + 0.4}]
        rect metal1 $g_x [expr {$g_strip - 0.8}] [expr {$g_x + 0.4}] [expr {$top_bar + 0.115}]
        stack 1 3 $g_x [expr {$g_strip - 0.8}] [expr {$g_x + 0.4}] [expr {$g_strip - 0.3}]
        tag g_$side metal1 [expr {$g_x + 0.2}] [expr {$vss_bus - 0.2}]

        # cascode array, sources down to the d bus, drains up to the pa bus
        set cg xcg_$side
        set ring [mos sky130_fd_pr__nfet_g5v0d10v5 $cg -43 $cg_y 960 0.5 96 50 viagl 100]
        lassign $ring kx1 ky1 kx2 ky2
        straps $cg 1 [expr {$d_bus + 1.5}] 1.0
        straps $cg 0 [expr {$pa_bus + 7.8}] 1.0
        rect metal2 [expr {$kx1 + 0.4}] $d_bus [expr {$kx2 - 0.4}] [expr {$d_bus + 3.0}]
        tag d_$side metal2 -43 [expr {$d_bus + 1.5}]
        gatebar $cg 1 [expr {$kx1 + 0.4}] 0
        gatebar $cg -1 [expr {$kx1 + 0.4}] 0

        # pa collector, 8 um of metal3 and metal4 for the 50 mA drain peak
        rect {metal3 metal4} [expr {$kx1 + 0.2}] $pa_bus [expr {$kx2 - 0.2}] [expr {$pa_bus + 8.0}]
        foreach cx [contacts $cg 0] {
            rect via2 [expr {$cx - 0.36}] [expr {$pa_bus + 0.2}] [expr {$cx + 0.36}] [expr {$pa_bus + 7.6}]
        }
        for {set x [expr {$kx1 + 0.6}]} {$x + 3.0 < $kx2 - 0.5} {set x [expr {$x + 4.0}]} {
            rect via3 $x [expr {$pa_bus + 0.4}] [expr {$x + 3.0}] [expr {$pa_bus + 7.6}]
        }
        tag pa_$side metal4 -43 [expr {$pa_bus + 4.0}] $pa_port

        # outer vss strap, tying the cascode guard ring
        rect {metal1 metal2} $edge 0 [expr {$edge + 1.5}] $cg_y
        rect metal1 $edge [expr {$cg_y - 1}] [expr {$kx1 + 0.1}] $cg_y
        rect via1 [expr {$edge + 0.3}] [expr {$vss_bus + 0.3}] [expr {$edge + 1.2}] [expr {$vss_bus + 3.7}]
        rect via1 [expr {$edge + 0.3}] 0.3 [expr {$edge + 1.2}] 1.2
    }
    set ::flip 1
    tag $vg metal2 0 [resistor_end [expr {$block_y - 2}] 5.6 -1] 5
}

# ----------------------------------------------------------------------------
# Driver, ustra_driver
# ----------------------------------------------------------------------------
# Rows from the bottom: vg_drv bridge, input row (DC block, termination and
# its midpoint capacitor), vss bus, tail, common-source pair, cascode pair and
# drv collectors, then the switched load: DC block, load resistor and nMOS
# switch. The cascode-gate decoupling sits on the axis between the cascodes,
# and each keeper runs up the outer side to its switch node.

proc driver {} {
    load ustra_driver
    set ::flip 1

    set edge    -60.0
    set in_y    18.7
    set lv_half [ring_half nfet_01v8 4]
    set cg_half [ring_half nfet_g5v0d10v5 12]
    set sw_half [ring_half nfet_g5v0d10v5 10]
    set vss_y   [expr {$in_y + 16.0}]
    set tail_y  [expr {$vss_y + 2.5 + 0.8 + $lv_half}]
    set tail_bus [expr {$tail_y + $lv_half + 0.8}]
    set cs_y    [expr {$tail_bus + 2.0 + 0.8 + $lv_half}]
    set d_bus   [expr {$cs_y + $lv_half + 0.8}]
    set cg_y    [expr {$d_bus + 2.0 + 0.8 + $cg_half}]
    set drv_bus [expr {$cg_y + $cg_half + 1.0}]
    # the block's bottom-plate contact strip faces the drv collector
    set block_y [expr {$drv_bus + 5.0 + 1.0 + 1.66 + 15.0}]
    set load_l  1.80
    set rl_y    [expr {$block_y + 15.0 + 2.5 + [resistor_end 0 $load_l 1]}]
    set rl_low  [resistor_end $rl_y $load_l -1]
    set sw_bus  [resistor_end $rl_y $load_l 1]
    set sw_y    [expr {$rl_y + $load_l / 2.0 + 2.65 + 1.5 + $sw_half}]
    set top     [expr {$sw_y + $sw_half + 1.0}]
    set keep_l  45
    set keep_y  [expr {$sw_bus - 1.0 - $keep_l / 2.0}]
    set keep_low [resistor_end $keep_y $keep_l -1]
    set rcd_y   [expr {$cg_y - 2.0}]
    set rcas_y  [expr {$cg_y - 4.0}]
    set ccas_y  [expr {$rcd_y + 13.65}]

    # vss bus, top rail and outer straps
    rect {metal2 metal3} $edge $vss_y [expr {-$edge}] [expr {$vss_y + 2.5}]
    for {set x [expr {$edge + 0.5}]} {$x < -$edge - 1} {set x [expr {$x + 4.0}]} {
        rect via2 $x [expr {$vss_y + 0.3}] [expr {$x + 2.5}] [expr {$vss_y + 2.2}]
    }
    set inner -33.0
    rect {metal1 metal2} $inner $top [expr {-$inner}] [expr {$top + 1.0}]
    tag vss metal3 [expr {$edge + 3}] [expr {$vss_y + 1.25}] 10

    # termination midpoint capacitor, bottom plate to the vss bus
    mim xct 0 $in_y 30 90
    rect metal3 -15.2 [expr {$in_y - 15.2}] 15.2 [expr {$vss_y + 0.5}]

    # tail, drains up to the tail bus, sources down to the vss bus
    set ring [mos sky130_fd_pr__nfet_01v8 xtail 0 $tail_y 192 0.5 48 100 viagb 100 viagt 100]
    lassign $ring tx1 ty1 tx2 ty2
    straps xtail 1 [expr {$vss_y + 1.0}]
    foreach cx [contacts xtail 1] {junction $cx $ty1}
    straps xtail 0 [expr {$tail_bus + 1.0}]
    rect metal2 -26.2 $tail_bus 26.2 [expr {$tail_bus + 2.0}]
    tag tail metal2 0 [expr {$tail_bus + 1.0}]
    set vtail_x [expr {$tx1 - 1.2}]
    set bar_top [gatebar xtail 1 $vtail_x [expr {-$vtail_x}]]
    set bar_low [gatebar xtail -1 $vtail_x [expr {-$vtail_x}]]
    rect metal1 $vtail_x [expr {$bar_low - 0.115}] [expr {$vtail_x + 0.4}] [expr {$bar_top + 0.115}]
    rect metal1 [expr {-$vtail_x - 0.4}] [expr {$bar_low - 0.115}] [expr {-$vtail_x}] [expr {$bar_top + 0.115}]
    tag vtail metal1 [expr {$vtail_x + 0.2}] $tail_y 6

    # cascode-gate decoupling on the axis
    set rcd [poly_resistor xrcd 0 $rcd_y 5.73 0.78 2]
    set rcd_high [resistor_end $rcd_y 0.78 1]
    set rcd_low  [resistor_end $rcd_y 0.78 -1]
    rect metal1 [expr {[lindex $rcd 0] + 0.3}] [expr {$rcd_high - 0.5}] [expr {[lindex $rcd 2] - 0.3}] [expr {$rcd_high + 0.5}]
    rect metal1 [expr {[lindex $rcd 0] + 0.3}] [expr {$rcd_low - 0.5}] [expr {[lindex $rcd 2] - 0.3}] [expr {$rcd_low + 0.5}]
    stack 1 3 -5 [expr {$rcd_high - 0.35}] 5 [expr {$rcd_high + 0.35}]
    mim xccas 0 $ccas_y 20 90
    rect metal3 -5.06 [expr {$rcd_high - 0.41}] 5.06 [expr {$ccas_y - 11}]
    tag cas_rc metal1 [expr {[lindex $rcd 0] + 0.5}] $rcd_high
    rect metal1 -1.0 [expr {$ty2 - 0.1}] 1.0 $rcd_low
    poly_resistor xrcas -9 $rcas_y 0.35 2.0
    tag vcas_drv metal1 -9 [resistor_end $rcas_y 2.0 -1] 7

    foreach side {p n} sign {1 -1} rfin_port {1 2} drv_port {3 4} {
        set ::flip $sign

        # DC block, termination halves and gate bias resistor
        set rt [poly_resistor xrt_$side -23.3 $in_y 5.73 0.51 2]
        lassign $rt rx1 ry1 rx2 ry2
        set rt_high [resistor_end $in_y 0.51 1]
        set rt_low  [resistor_end $in_y 0.51 -1]
        rect metal1 [expr {$rx1 + 0.3}] [expr {$rt_high - 0.5}] [expr {$rx2 - 0.3}] [expr {$rt_high + 0.5}]
        rect metal1 [expr {$rx1 + 0.3}] [expr {$rt_low - 0.5}] [expr {$rx2 - 0.3}] [expr {$rt_low + 0.5}]
        stack 1 4 [expr {$rx1 + 0.6}] [expr {$rt_high - 0.35}] [expr {$rx2 - 0.6}] [expr {$rt_high + 0.35}]
        stack 1 4 [expr {$rx1 + 0.6}] [expr {$rt_low - 0.35}] [expr {$rx2 - 0.6}] [expr {$rt_low + 0.35}]
        rect metal4 [expr {$rx2 - 1.0}] [expr {$rt_high - 0.41}] -12 [expr {$rt_high + 0.41}]
        mim xcin_$side -42.1 $in_y 20 90
        rect metal4 -34 [expr {$rt_low - 0.41}] [expr {$rx1 + 1.0}] [expr {$rt_low + 0.41}]
        tag rfin_$side metal4 [expr {$rx1 - 0.5}] $rt_low $rfin_port
        set g_strip [expr {$in_y + 11.5}]
        rect metal3 -50 [expr {$in_y + 9}] -34 [expr {$g_strip + 1.0}]
        rect metal3 -57.5 $g_strip -26.3 [expr {$g_strip + 1.0}]
        set rg_y [expr {$g_strip + 0.5 - 5.5}]
        poly_resistor xrg_$side -56 $rg_y 0.35 9.0
        stack 1 3 -56.2 [expr {[resistor_end $rg_y 9.0 1] - 0.3}] -55.8 [expr {[resistor_end $rg_y 9.0 1] + 0.3}]
        rect metal1 -56.2 0.3 -55.8 [resistor_end $rg_y 9.0 -1]
        stack 1 2 -56.2 0.3 -55.8 0.7
        rect metal2 -56.2 0 0 1.0

        # common-source array, sources to the tail bus, drains to the d bus
        set cs xcs_$side
        set ring [mos sky130_fd_pr__nfet_01v8 $cs -22 $cs_y 64 0.15 16 100 viagr 100]
        lassign $ring cx1 cy1 cx2 cy2
        straps $cs 1 [expr {$tail_bus + 1.0}]
        straps $cs 0 [expr {$d_bus + 1.0}]
        set g_x [expr {$cx1 - 1.0}]
        set top_bar [gatebar $cs 1 $g_x [expr {$cx2 - 0.4}]]
        gatebar $cs -1 $g_x [expr {$cx2 - 0.4}]
        rect metal1 $g_x [expr {$g_strip + 0.1}] [expr {$g_x + 0.4}] [expr {$top_bar + 0.115}]
        stack 1 3 $g_x [expr {$g_strip + 0.2}] [expr {$g_x + 0.4}] [expr {$g_strip + 0.8}]
        tag g_$side metal1 [expr {$g_x + 0.2}] [expr {$vss_y - 1.0}]
        rect metal1 $cx2 [expr {$cs_y - 0.5}] 0 [expr {$cs_y + 0.5}]

        # cascode array, sources to the d bus, drains to the drv bus
        set cg xcg_$side
        set ring [mos sky130_fd_pr__nfet_g5v0d10v5 $cg -22 $cg_y 192 0.5 16 50 viagl 100]
        lassign $ring kx1 ky1 kx2 ky2
        straps $cg 1 [expr {$d_bus + 1.0}]
        straps $cg 0 [expr {$drv_bus + 4.8}]
        rect metal2 [expr {$kx1 + 0.4}] $d_bus [expr {$kx2 - 0.4}] [expr {$d_bus + 2.0}]
        tag d_$side metal2 -22 [expr {$d_bus + 1.0}]

        # cascode gate to the decoupling capacitor on the axis
        gatebar $cg 1 [expr {$kx1 + 0.4}] -13.3
        gatebar $cg -1 [expr {$kx1 + 0.4}] -13.3
        rect metal1 -13.7 [expr {$rcas_y + 2.0 - 0.3}] -13.3 [expr {$ccas_y + 0.3}]
        stack 1 4 -13.7 [expr {$ccas_y - 0.3}] -13.3 [expr {$ccas_y + 0.3}]
        rect metal4 -13.7 [expr {$ccas_y - 0.5}] -9 [expr {$ccas_y + 0.5}]

        # drv collector on metal3 and metal4
        rect {metal3 metal4} [expr {$kx1 + 0.2}] $drv_bus [expr {$kx2 - 0.2}] [expr {$drv_bus + 5.0}]
        foreach cx [contacts $cg 0] {
            rect via2 [expr {$cx - 0.14}] [expr {$drv_bus + 0.2}] [expr {$cx + 0.14}] [expr {$drv_bus + 4.6}]
        }
        for {set x [expr {$kx1 + 0.6}]} {$x + 3.0 < $kx2 - 0.5} {set x [expr {$x + 4.0}]} {
            rect via3 $x [expr {$drv_bus + 0.4}] [expr {$x + 3.0}] [expr {$drv_bus + 4.6}]
        }
        tag drv_$side metal4 -22 [expr {$drv_bus + 2.5}] $drv_port

        # vss straps, tying the cascode guard ring and reaching the top rail
        rect {metal1 metal2} $edge $vss_y [expr {$edge + 1.5}] [expr {$cg_y + 0.5}]
        rect {metal1 metal2} $inner [expr {$cg_y - 0.5}] [expr {$inner + 1.5}] [expr {$top + 1.0}]
        rect metal1 $edge [expr {$cg_y - 0.5}] [expr {$kx1 + 0.1}] [expr {$cg_y + 0.5}]
        rect via1 [expr {$edge + 0.3}] [expr {$vss_y + 0.3}] [expr {$edge + 1.2}] [expr {$vss_y + 2.2}]
        rect via1 [expr {$inner + 0.3}] [expr {$top + 0.2}] [expr {$inner + 1.2}] [expr {$top + 0.8}]

        # DC block, bottom plate on the drv collector
        mim xcl_$side -27.5 $block_y 30 90
        rect metal3 [expr {$kx1 + 0.2}] [expr {$drv_bus + 4.0}] [expr {$kx2 - 0.2}] [expr {$block_y - 15.3}]

        # top plate up to the load resistor, whose far end is the switch node
        rect metal4 -23.5 [expr {$block_y + 10}] -20.5 [expr {$rl_low + 0.5}]
        tag load_$side metal4 -22 [expr {$block_y + 15.5}]
        poly_resistor xrl_$side -22 $rl_y 2.85 $load_l
        stack 1 4 -23 [expr {$rl_low - 0.35}] -21 [expr {$rl_low + 0.35}]
        stack 1 2 -23 [expr {$sw_bus - 0.35}] -21 [expr {$sw_bus + 0.35}]

        # nMOS switch, switch node down to the sw bus, sources up to the top rail
        set sw xsw_$side
        set ring [mos sky130_fd_pr__nfet_g5v0d10v5 $sw -22 $sw_y 40 0.5 4 100 viagl 100]
        lassign $ring px1 py1 px2 py2
        straps $sw 1 $sw_bus
        straps $sw 0 [expr {$top + 0.5}]
        rect metal2 [expr {$px1 + 0.4}] [expr {$sw_bus - 0.4}] [expr {$px2 - 0.4}] [expr {$sw_bus + 0.4}]
        tag sw_$side metal2 -22 $sw_bus
        rect metal1 $inner [expr {$sw_y - 0.5}] [expr {$px1 + 0.1}] [expr {$sw_y + 0.5}]

        # load_on gate bars meet on the axis
        gatebar $sw 1 [expr {$px1 + 0.4}] 0
        gatebar $sw -1 [expr {$px1 + 0.4}] 0

        # keeper, sw end over to the sw bus on metal3, vdd end up on metal5
        poly_resistor xrk_$side -50 $keep_y 0.35 $keep_l
        stack 1 3 -50.2 [expr {$sw_bus - 0.3}] -49.8 [expr {$sw_bus + 0.3}]
        set landing [expr {$px1 + 0.6}]
        rect metal3 -50.26 [expr {$sw_bus - 0.36}] [expr {$landing + 0.66}] [expr {$sw_bus + 0.36}]
        stack 2 3 $landing [expr {$sw_bus - 0.3}] [expr {$landing + 0.6}] [expr {$sw_bus + 0.3}]
        stack 1 5 -50.6 [expr {$keep_low - 0.9}] -49.4 [expr {$keep_low + 0.3}]
        rect metal5 -50.81 [expr {$keep_low - 1.11}] -49.19 [expr {$top + 3.5}]
    }
    set ::flip 1
    tag vg_drv metal2 -40 0.5 5
    tag vcas_l metal1 -13.5 [expr {$cg_y}]
    rect metal1 -13.7 [expr {[resistor_end $rcas_y 2.0 1] - 0.3}] -9 [expr {[resistor_end $rcas_y 2.0 1] + 0.3}]
    tag load_on metal1 0 [expr {$sw_y - 5.0 - 0.275}] 8
    rect metal5 -52 [expr {$top + 1.5}] 52 [expr {$top + 3.5}]
    tag vdd metal5 0 [expr {$top + 2.5}] 9
}

# ----------------------------------------------------------------------------
# Replica, ustra_replica
# ----------------------------------------------------------------------------
# One row, fingers upright as in the main array, holds the cascode replicas,
# the main-array unit finger between shorted dummies, and the driver diode,
# copy and tail fingers. Drains go up and sources down on metal2, and a
# diode's gate takes its drain where the strap crosses the gate bar. The unit
# finger and its dummies are separate one-finger devices without rings,
# because a shared diffusion would hang a dummy on the finger's drain. The
# rings beside them tie their substrate.

# one device of the row in its own guard ring, drains and sources strapped
proc single {kind name x w l nf top bottom} {
    set ring [mos $kind $name $x 0 $w $l $nf 100 viagb 100]
    if {$top ne ""} {straps $name 0 $top}
    if {$bottom ne ""} {straps $name 1 $bottom}
    return $ring
}

proc replica {} {
    load ustra_replica
    set ::flip 1
    set top   5.4
    set low  -5.4
    set rail -6.5

    rect {metal1 metal2} -2 -8.0 36 $rail
    for {set x -1.7} {$x < 35} {set x [expr {$x + 3.0}]} {
        rect via1 $x -7.7 [expr {$x + 1.5}] -6.8
    }
    tag vss metal2 -1 -7.25 1

    # cascode replicas, each a diode
    set port 6
    foreach name {xcascode_main xcascode_drive xcascode_aux} x {0 5 10} w {6 2 6} nf {1 1 3} \
            gate {vcas_main vcas_drv vcas_aux} source {cascode_main_source cascode_drive_source cascode_aux_source} {
        set ring [single sky130_fd_pr__nfet_g5v0d10v5 $name $x $w 0.5 $nf $top $low]
        lassign $ring rx1 ry1 rx2 ry2
        set drains [contacts $name 0]
        set sources [contacts $name 1]
        set bar [gatebar $name 1 [expr {[lindex $drains 0] - 0.2}] [expr {[lindex $sources end] - 0.2}]]
        gatebar $name -1 [expr {[lindex $drains 0] + 0.2}] [expr {[lindex $sources end] - 0.2}]
        foreach cx $drains {junction $cx $bar}
        rect metal2 [expr {[lindex $drains 0] - 0.15}] [expr {$top - 0.8}] [expr {[lindex $drains end] + 0.15}] $top
        rect metal2 [expr {[lindex $sources 0] - 0.15}] $low [expr {[lindex $sources end] + 0.15}] [expr {$low + 0.8}]
        tag $gate metal2 [lindex $drains 0] [expr {$top - 0.4}] $port
        tag $source metal2 [lindex $sources 0] [expr {$low + 0.4}] [expr {$port + 1}]
        rect metal1 [expr {$rx1 + 0.1}] $rail [expr {$rx1 + 0.5}] $ry1
        incr port 2
    }

    # main-array unit finger between dummies shorted to vss
    foreach name {xdummy1 xdummy2 xmain xdummy3 xdummy4} x {14.8 15.9 17.0 18.1 19.2} {
        mos sky130_fd_pr__nfet_01v8 $name $x 0 4 0.15 1 100 guard 0
        straps $name 1 $rail
        if {$name eq "xmain"} {
            straps $name 0 $top
            set bar [gatebar $name 1 [expr {$x - 0.42}] [expr {$x + 0.15}]]
            junction [expr {$x - 0.22}] $bar
            gatebar $name -1 [expr {$x - 0.2}] [expr {$x + 0.2}]
            tag vg_main metal2 [expr {$x - 0.22}] [expr {$top - 0.4}] 2
        } else {
            straps $name 0 $rail
            set bar [gatebar $name -1 [expr {$x - 0.15}] [expr {$x + 0.42}]]
            junction [expr {$x + 0.22}] $bar
            gatebar $name 1 [expr {$x - 0.2}] [expr {$x + 0.2}]
        }
    }

    # driver diode and copy, and the tail finger
    set diode [single sky130_fd_pr__nfet_01v8 xdriver_diode 24 4 0.15 1 $top $low]
    set copy  [single sky130_fd_pr__nfet_01v8 xdriver_copy 29 4 0.15 1 $top $low]
    set tail  [single sky130_fd_pr__nfet_01v8 xtail 34 4 0.5 1 "" $rail]
    straps xtail 0 $low
    lassign [contacts xdriver_diode 0] diode_drain
    lassign [contacts xdriver_diode 1] diode_source
    lassign [contacts xdriver_copy 0] copy_drain
    lassign [contacts xdriver_copy 1] copy_source
    lassign [contacts xtail 0] tail_drain
    foreach name {xdriver_diode xdriver_copy} x {24 29} {
        gatebar $name -1 [expr {$x - 0.2}] [expr {$x + 0.2}]
    }
    gatebar xtail -1 33.75 34.25
    set bar [gatebar xdriver_diode 1 [expr {$diode_drain - 0.2}] 29.15]
    junction $diode_drain $bar
    tag vg_drv metal1 26.5 $bar 4
    tag drive_foot metal2 $diode_source [expr {$low + 0.4}] 5
    rect metal2 [expr {$copy_source - 0.15}] $low [expr {$tail_drain + 0.15}] [expr {$low + 0.8}]
    tag tail_drain metal2 31.5 [expr {$low + 0.4}]

    # vtail reaches the tail gate beside the finger, clear of its drain strap
    set reach 34.5
    set bar [gatebar xtail 1 33.75 [expr {$reach + 0.15}]]
    junction $reach $bar
    rect metal2 [expr {$copy_drain - 0.15}] [expr {$top - 0.8}] [expr {$reach + 0.15}] $top
    rect metal2 [expr {$reach - 0.15}] [expr {$bar - 0.2}] [expr {$reach + 0.15}] $top
    tag vtail metal2 $copy_drain [expr {$top - 0.4}] 3

    foreach ring [list $diode $copy $tail] {
        lassign $ring rx1 ry1 rx2 ry2
        rect metal1 [expr {$rx1 + 0.1}] $rail [expr {$rx1 + 0.5}] $ry1
    }
}

# ----------------------------------------------------------------------------
# Bias generator, ustra_bias
# ----------------------------------------------------------------------------
# The cell is drawn lying down and turned a quarter turn counter-clockwise at
# the end. Here x runs from the south (vss) edge to the north (vdd) edge and
# y from the east edge, where the outputs leave, to the west edge. From the
# bottom: output pads, two rows of decoupling over one vss plate with the
# resistors lying under it, channel A, the nMOS row, channel B, pMOS row P1
# (level shifter pull-ups, range switches, mirror_main family, peak pair),
# the vdd bus, pMOS row P2 (mirror_cascode family) and channel D.
#
# A channel holds one metal3 track a net. A row below a channel reaches its
# tracks on metal2 and a row above on metal4, channels are joined by metal4
# links, and the outputs go down to their capacitors and pads on metal5.

# contact k and finger k of an array, counted from the left
proc contact {name k} {
    lassign $::mos($name) x y finger l nf
    if {$k eq "end"} {set k $nf}
    expr {$x + ($k - $nf / 2.0) * [pitch $l $nf]}
}

proc finger {name k} {
    lassign $::mos($name) x y finger l nf
    if {$k eq "end"} {set k [expr {$nf - 1}]}
    expr {$x + ($k + 0.5 - $nf / 2.0) * [pitch $l $nf]}
}

# Metal2 strap from contact k to the level reach. Even contacts take their
# via in the upper half of the finger and odd ones in the lower half, as the
# generator puts them.
proc strap {name k reach} {
    lassign $::mos($name) x y width
    set cdw [expr {$width - 0.12}]
    if {$cdw < 0.7} {
        set low  [expr {$y - 0.13}]
        set high [expr {$y + 0.13}]
    } else {
        set high [expr {($cdw - 0.17) / 2.0}]
        set low  [expr {$high - 0.45 * $cdw}]
        if {$k % 2} {
            lassign [list [expr {$y - $high}] [expr {$y - $low}]] low high
        } else {
            lassign [list [expr {$y + $low}] [expr {$y + $high}]] low high
        }
    }
    set cx [contact $name $k]
    set grow [expr {$cdw < 0.7 ? 0.03 : 0.06}]
    rect metal1 [expr {$cx - 0.16}] [expr {$low - $grow}] [expr {$cx + 0.16}] [expr {$high + $grow}]
    rect via1 [expr {$cx - 0.13}] $low [expr {$cx + 0.13}] $high
    set start [expr {$reach > $y ? $low - 0.06 : $high + 0.06}]
    rect metal2 [expr {$cx - 0.15}] $start [expr {$cx + 0.15}] $reach
    return $cx
}

# metal1 strip over the poly contacts above (side 1) or below (-1) the
# fingers, as tall as a junction on it
proc gate_strip {name side x1 x2} {
    lassign $::mos($name) x y width
    set edge [expr {$y + $side * $width / 2.0}]
    rect metal1 $x1 [expr {$edge + $side * 0.115}] $x2 [expr {$edge + $side * 0.435}]
    expr {$edge + $side * 0.275}
}

# straps of several contacts joined on metal2 at reach
proc terminal {name indices reach} {
    set places [lmap k $indices {strap $name $k $reach}]
    set x1 [tcl::mathfunc::min {*}$places]
    set x2 [tcl::mathfunc::max {*}$places]
    rect metal2 [expr {$x1 - 0.15}] [expr {$reach - 0.15}] [expr {$x2 + 0.15}] [expr {$reach + 0.15}]
    return $places
}

# junctions where straps of the given contacts cross the level y
proc ties {name indices y} {
    foreach k $indices {junction [contact $name $k] $y}
}

# indices from first to last in steps
proc span {first last {step 1}} {
    set list {}
    for {set k $first} {$k <= $last} {incr k $step} {lappend list $k}
    return $list
}

# Member of a row whose ring starts at left. The fingers of a row line up at
# edge by their tops (align 1) or bottoms (align -1). Rings of neighbours stay
# 0.7 um apart, because the generator's tap contacts and HV implants of two
# overlapping rings collide, while pMOS wells still merge. Returns where the
# next ring starts; a gate leaves a row in the middle of such a gap.
proc member {kind name left edge align w l nf args} {
    set half [expr {$nf * [pitch $l $nf] / 2.0 + 0.67}]
    set x [expr {$left + $half}]
    set y [expr {$edge - $align * double($w) / $nf / 2.0}]
    set ::kind($name) $kind
    mos sky130_fd_pr__$kind $name $x $y $w $l $nf 100 {*}$args
    return [expr {$x + $half + 0.7}]
}

# vss source contact k of an nMOS, down to the vss track of channel A
proc sink {name k} {
    set y [expr {[ring_line $name -1] - 0.4}]
    tap A vss [strap $name $k $y] $y low
}

# dummy with both contacts on vss (an nMOS, no bus) or on its row's bus (a
# pMOS), and its gate tied to them
proc shorted_dummy {name side ring bus} {
    foreach k {0 1} {
        if {$bus eq ""} {sink $name $k} else {strap $name $k $bus}
    }
    set bar [gate_strip $name $side [expr {[contact $name 0] - 0.16}] [expr {[contact $name 1] + 0.16}]]
    ties $name {0 1} $bar
    ties $name {0 1} $ring
}

# ring line below (-1) or above (1) a member
proc ring_line {name side} {
    lassign $::mos($name) x y width
    set margin [expr {[string match nfet* $::kind($name)] ? 0.965 : 1.01}]
    expr {$y + $side * ($width / 2.0 + $margin)}
}

# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------
# A tap brings a net to a channel from below on metal2 (low), from above on
# metal4 (high), or only claims its track (pass). Tracks are packed left edge
# first.

proc tap {channel net x {from 0} {side pass}} {
    lappend ::taps($channel) [list $net $x $from $side]
}

proc route {channel base} {
    set spans [dict create]
    foreach item $::taps($channel) {
        lassign $item net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order [lsort -real -index 1 [lmap {net limits} $spans {list $net [lindex $limits 0]}]]
    set ends {}
    foreach item $order {
        lassign $item net
        lassign [dict get $spans $net] low high
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] > $low - 1.4} {incr level}
        if {$level == [llength $ends]} {lappend ends $high} else {lset ends $level $high}
        set y [expr {$base + 0.8 * $level}]
        set ::track($channel,$net) $y
        rect metal3 [expr {$low - 0.5}] [expr {$y - 0.22}] [expr {$high + 0.5}] [expr {$y + 0.22}]
        if {![info exists ::named($net)]} {
            tag $net metal3 [expr {$low - 0.3}] $y
            set ::named($net) 1
        }
    }
    foreach item $::taps($channel) {
        lassign $item net x from side
        set y $::track($channel,$net)
        if {$side eq "low"} {
            rect metal2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $y
            stack 2 3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        } elseif {$side eq "high"} {
            claim $net $x $y $from
            rect metal4 [expr {$x - 0.22}] $y [expr {$x + 0.22}] $from
            stack 3 4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
    return [expr {$base + 0.8 * ([llength $ends] - 1)}]
}

# metal4 column of a net, checked against the others before it is drawn
proc claim {net x y1 y2 {half 0.22}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach item $::columns {
        lassign $item other ox oy1 oy2 ohalf
        set gap [expr {abs($x - $ox) - $half - $ohalf}]
        if {$gap < 0.3 && ($other ne $net || $gap > 0) && $y1 < $oy2 + 0.3 && $y2 > $oy1 - 0.3} {
            error "metal4 of $net at x $x comes within 0.3 um of $other at x $ox"
        }
    }
    lappend ::columns [list $net $x $y1 $y2 $half]
}

# metal4 link between the tracks of a net in two channels
proc link {net lower upper x} {
    tap $lower $net $x
    tap $upper $net $x
    lappend ::links [list $net $lower $upper $x]
}

proc draw_links {} {
    foreach item $::links {
        lassign $item net lower upper x
        set y1 $::track($lower,$net)
        set y2 $::track($upper,$net)
        claim $net $x $y1 $y2
        rect metal4 [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2
        foreach y [list $y1 $y2] {
            stack 3 4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

# Metal5 from a track down over the net's capacitors, ending on a pad at the
# lower edge (east), the upper edge (west) or on the last capacitor (none).
proc trunk {net channel x {pad east}} {
    tap $channel $net $x
    lappend ::trunks [list $net $channel $x $pad]
}

proc draw_trunks {top} {
    foreach item $::trunks {
        lassign $item net channel x pad
        set y $::track($channel,$net)
        claim $net $x [expr {$y - 0.66}] [expr {$y + 0.66}] 0.66
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal4 [expr {$x - 0.66}] [expr {$y - 0.66}] [expr {$x + 0.66}] [expr {$y + 0.66}]
        rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        set end [expr {$y - 0.81}]
        foreach cap $::caps {
            lassign $cap other cx cy size
            if {$other eq $net && abs($x - $cx) < $size / 2.0 - 0.8} {
                rect via4 [expr {$x - 0.6}] [expr {$cy - $size / 2.0 + 0.8}] [expr {$x + 0.6}] [expr {$cy + $size / 2.0 - 0.8}]
                set end [expr {min($end, $cy - $size / 2.0 + 0.59)}]
            }
        }
        # metal5 stops 3 um short of the edge, where only the pad is
        if {$pad eq "west"} {
            rect metal4 [expr {$x - 1.0}] [expr {$top - 4.6}] [expr {$x + 1.0}] $top
            rect via4 [expr {$x - 0.6}] [expr {$top - 4.45}] [expr {$x + 0.6}] [expr {$top - 3.25}]
            rect metal5 [expr {$x - 0.81}] [expr {$y - 0.81}] [expr {$x + 0.81}] [expr {$top - 3.04}]
            set ::pads($net) [list [expr {$x - 1.0}] [expr {$top - 4.6}] [expr {$x + 1.0}] $top]
            continue
        }
        if {$pad eq "east"} {
            rect metal4 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 4.6
            rect via4 [expr {$x - 0.6}] 3.25 [expr {$x + 0.6}] 4.45
            set end 3.04
            set ::pads($net) [list [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 4.6]
        }
        rect metal5 [expr {$x - 0.81}] $end [expr {$x + 0.81}] [expr {$y + 0.81}]
    }
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# A resistor lies along x under the capacitor plate, as count units of length
# l in one generator instance with the units joined at their east heads. A
# resistor of one unit keeps a free head at each end; one of two units has
# both on its west end, one above the other. Returns each end's {x y}.

proc lying {name x y width l count} {
    set kind sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    set pitch [dict get {0.69 1.17 1.41 1.89 2.85 3.33} $width]
    device $kind $name $x $y 90 w $width l $l nx $count viagb 100
    set head [expr {$l / 2.0 + 1.08}]
    set west [expr {$x - $head}]
    set east [expr {$x + $head}]
    if {$count == 1} {
        return [list [list $west $y] [list $east $y]]
    }
    set cover [expr {$width / 2.0 - 0.05}]
    rect metal1 [expr {$east - 0.5}] [expr {$y - $pitch / 2.0 - $cover}] [expr {$east + 0.5}] [expr {$y + $pitch / 2.0 + $cover}]
    return [list [list [expr {$west + 0.7}] [expr {$y + $pitch / 2.0}]] [list [expr {$west - 0.7}] [expr {$y - $pitch / 2.0}]]]
}

# ring half height and half length of a lying resistor
proc lying_size {width l count} {
    set pitch [dict get {0.69 1.17 1.41 1.89 2.85 3.33} $width]
    list [expr {$count * $pitch / 2.0 + 0.325}] [expr {$l / 2.0 + 2.645}]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc bias {} {
    load ustra_bias
    set ::flip 1
    set ::taps(A) {}
    set ::taps(B) {}
    set ::taps(D) {}
    set ::links {}
    set ::trunks {}
    set ::caps {}
    set ::columns {}
    array unset ::named
    array unset ::pads

    # Heights from the bottom. Channel A keeps 1.2 um from the capacitor
    # plate, and each channel holds the tracks that its neighbours leave
    # room for; the build stops if routing needs more.
    set width   335.0
    set sheet   66.9
    set base_a  68.4
    set n_edge  95.6
    set base_b  97.8
    set p1_edge 112.3
    set p2_edge 144.5
    set base_d  147.5
    set top     157.2
    set left    8.0
    set n_ring_top [expr {$n_edge + 0.965}]
    set n_join     [expr {$n_ring_top + 0.5}]
    set p1_ring    [expr {$p1_edge - 1.01}]
    set p1_join    [expr {$p1_ring - 0.5}]
    set p1_join2   [expr {$p1_ring - 1.2}]
    set p2_ring    [expr {$p2_edge + 1.01}]
    set p2_join    [expr {$p2_ring + 0.5}]
    set p2_join2   [expr {$p2_ring + 1.2}]

    # rails
    rect metal4 0 0 3.5 $top
    rect metal4 [expr {$width - 3.5}] 0 $width $top
    tag vss metal4 1.75 [expr {$top / 2.0}] 3
    tag vdd metal4 [expr {$width - 1.75}] [expr {$top / 2.0}] 1
    set ::pads(vss) [list 0 0 3.5 $top]
    set ::pads(vdd) [list [expr {$width - 3.5}] 0 $width $top]

    # ------------------------------------------------------------------------
    # Decoupling over one vss plate
    # ------------------------------------------------------------------------
    set columns {
        {vg_drv vg_drv} {vg_drv vcas_drv} {vtail vtail} {vtail vtail} {vg_drv vtail}
        {vg_drv vcas_main} {vg_main vg_main} {vg_main vg_main} {vg_main vg_aux} {vcas_aux {}}
    }
    set column 0
    foreach pair $columns {
        set cx [expr {20.1 + 32.5 * $column}]
        foreach net $pair cy {20.2 51.7} {
            if {$net eq ""} continue
            set size [expr {$net in {vg_drv vtail vg_main} ? 30 : 27}]
            mim xc${net}_[llength [lsearch -all -index 0 $::caps $net]] $cx $cy $size
            lappend ::caps [list $net $cx $cy $size]
        }
        incr column
    }
    rect metal3 0.3 5.0 329.4 $sheet
    rect via3 0.6 5.5 3.0 [expr {$sheet - 0.5}]

    # ------------------------------------------------------------------------
    # nMOS row
    # ------------------------------------------------------------------------
    # Fingers line up by their tops. Drains go up to channel B and sources
    # down to channel A. Gates take a strip over the upper contacts and leave
    # for channel B in the gap beside the device.
    set x $left

    # level shifter and inverter pull-downs, then the small switches
    foreach name {xshift_pull xhigh_pull_down xlow_pull_down xload_pull_down xaux_ground xaux_connect xcascode_aux_short} \
            w {2 1 1 2 4 4 4} gate {range shift_out high_range low_range low_range high_range low_range} \
            drain {shift_out high_range low_range load_on vg_aux vg_main cascode_aux_foot} \
            source {vss vss vss vss vss aux_top cascode_aux_bypass} {
        set gate_x [expr {$x - 0.35}]
        set x [member nfet_g5v0d10v5 $name $x $n_edge 1 $w 0.5 1 viagb 100]
        lassign [terminal $name 0 $n_join] dx
        tap B $drain $dx $n_join low
        set bar [gate_strip $name 1 [expr {$gate_x - 0.16}] [expr {[finger $name 0] + 0.2}]]
        stack 1 2 [expr {$gate_x - 0.13}] [expr {$bar - 0.13}] [expr {$gate_x + 0.13}] [expr {$bar + 0.13}]
        tap B $gate $gate_x $bar low
        if {$source eq "vss"} {
            sink $name 1
            ties $name 1 [ring_line $name -1]
        } else {
            set join [expr {[ring_line $name -1] - 0.5}]
            lassign [terminal $name 1 $join] sx
            stack 2 4 [expr {$sx - 0.16}] [expr {$join - 0.3}] [expr {$sx + 0.16}] [expr {$join + 0.3}]
            tap A $source $sx $join high
        }
        if {$name eq "xaux_ground"} {
            set gate_x [expr {$x - 0.35}]
            set x [member nfet_g5v0d10v5 xfoot_switch $x $n_edge 1 10 0.5 2 viagb 100]
            terminal xfoot_switch {0 2} $n_join
            tap B foot_low [contact xfoot_switch 0] $n_join low
            set bar [gate_strip xfoot_switch 1 [expr {$gate_x - 0.16}] [expr {[finger xfoot_switch 1] + 0.2}]]
            stack 1 2 [expr {$gate_x - 0.13}] [expr {$bar - 0.13}] [expr {$gate_x + 0.13}] [expr {$bar + 0.13}]
            tap B high_range $gate_x $bar low
            sink xfoot_switch 1
            ties xfoot_switch 1 [ring_line xfoot_switch -1]
        }
    }

    # cascode stacks, each a diode over its trim
    foreach name {xcascode_main_foot xcascode_drive_foot xcascode_aux_foot} w {75 180 240} l {1 1 0.5} nf {4 9 12} \
            net {cascode_main_source cascode_drive_source cascode_aux_foot} \
            source {cascode_main_trim cascode_drive_trim vss} {
        set x [member nfet_g5v0d10v5 $name $x $n_edge 1 $w $l $nf viagb 100]
        set drains [span 0 $nf 2]
        set sources [span 1 $nf 2]
        terminal $name $drains $n_join
        set bar [gate_strip $name 1 [expr {[contact $name 0] - 0.16}] [expr {[contact $name end] + 0.16}]]
        ties $name $drains $bar
        tap B $net [contact $name [lindex $drains 1]] $n_join low
        if {$source eq "vss"} {
            foreach k $sources {
                sink $name $k
            }
            ties $name $sources [ring_line $name -1]
        } else {
            set join [expr {[ring_line $name -1] - 0.5}]
            terminal $name $sources $join
            set sx [contact $name [lindex $sources 0]]
            stack 2 4 [expr {$sx - 0.16}] [expr {$join - 0.3}] [expr {$sx + 0.16}] [expr {$join + 0.3}]
            tap A $source $sx $join high
        }
    }

    # Reference group: XMreference and its copies XMcopy_main and
    # XMcopy_cascode, which set the peaking share of mirror_main and the
    # current into the second peaking stage. L 2 um, one row between shorted
    # dummies.
    set group [list {xdummy_ref1 dummy 10 1} {xreference reference_gate 20 2} \
        {xcopy_main mirror_main 28.8 2} {xcopy_cascode cascode_peak 18 2} {xdummy_ref2 dummy 9 1}]
    foreach item $group {
        lassign $item name drain w nf
        set start($name) $x
        set x [member nfet_g5v0d10v5 $name $x $n_edge 1 $w 2 $nf viagb 100]
        set low_ring [ring_line $name -1]
        if {$drain eq "dummy"} {
            shorted_dummy $name -1 $low_ring ""
            continue
        }
        terminal $name {0 2} $n_join
        tap B $drain [contact $name 0] $n_join low
        sink $name 1
        ties $name 1 $low_ring
    }
    set gate_x [expr {$start(xreference) - 0.35}]
    set bar [gate_strip xreference 1 [expr {$gate_x - 0.16}] [expr {[finger xreference 1] + 0.2}]]
    stack 1 2 [expr {$gate_x - 0.13}] [expr {$bar - 0.13}] [expr {$gate_x + 0.13}] [expr {$bar + 0.13}]
    tap B reference_top $gate_x $bar low
    set gate_x [expr {$start(xcopy_main) - 0.35}]
    set bar [gate_strip xcopy_main 1 [expr {$gate_x - 0.16}] [expr {[finger xcopy_cascode 1] + 0.2}]]
    stack 1 2 [expr {$gate_x - 0.13}] [expr {$bar - 0.13}] [expr {$gate_x + 0.13}] [expr {$bar + 0.13}]
    tap B reference_gate $gate_x $bar low

    # XMcascode_reference and its twelvefold copy XMcascode_copy, which sets
    # mirror_cascode, L 4 um, one row between shorted dummies. The diode's
    # drains take the shared strip.
    set group [list {xdummy_cas1 dummy 4 1} {xcascode_reference cascode_reference 4 1} \
        {xcascode_copy mirror_cascode 48 6} {xdummy_cas2 dummy 8 1}]
    foreach item $group {
        lassign $item name drain w nf
        set x [member nfet_g5v0d10v5 $name $x $n_edge 1 $w 4 $nf viagb 100]
        set low_ring [ring_line $name -1]
        set drains [span 0 $nf 2]
        set sources [span 1 $nf 2]
        if {$drain eq "dummy"} {
            shorted_dummy $name -1 $low_ring ""
            continue
        }
        terminal $name $drains $n_join
        tap B $drain [contact $name 0] $n_join low
        foreach k $sources {
            sink $name $k
        }
        ties $name $sources $low_ring
    }
    set bar [gate_strip xcascode_reference 1 [expr {[contact xcascode_reference 0] - 0.16}] [expr {[finger xcascode_copy end] + 0.2}]]
    ties xcascode_reference 0 $bar

    # ------------------------------------------------------------------------
    # Resistors under the decoupling
    # ------------------------------------------------------------------------
    # Every end rises on metal2 east of the nMOS row to its channel, vss ends
    # and ring ties to the vss track of channel A, since no via2 may sit
    # under a capacitor. An end must not pass under the landing of another
    # row's end, so each resistor moves east until its ends are clear of
    # those above.
    link vss A B [expr {$x + 0.3}]
    set east_of_n [expr {$x + 1.5}]
    set taken {}
    set row_top [expr {$sheet - 1.2}]
    foreach row {
        {{xrplain 0.69 180.15 2 mirror_main vss}}
        {{xrreference 0.69 120.79 2 reference_top vdd}}
        {{xrcascode_peak 1.41 85.5 1 peak_top cascode_peak} {xrpeaking 1.41 20.47 1 reference_top reference_gate}}
        {{xraux_lower 1.41 59.9 1 vg_aux ladder_foot} {xraux_upper 1.41 32.3 1 aux_top vg_aux} {xrcascode_aux_bypass 1.41 6.03 1 cascode_aux_bypass vss}}
        {{xrladder_foot 2.85 48 1 ladder_foot vss} {xrfoot_low 2.85 36.7 1 foot_low vss} {xrfoot_high 2.85 12.5 1 foot_low drive_foot}}
        {{xrcascode_main_trim 2.85 2.25 1 cascode_main_trim vss} {xrcascode_drive_trim 2.85 3.13 1 cascode_drive_trim vss}
         {xrcascode_aux_trim 2.85 0.51 1 cascode_aux_foot cascode_aux_source}}
    } {
        set half 0
        foreach item $row {
            lassign $item name w l count
            set half [expr {max($half, [lindex [lying_size $w $l $count] 0])}]
        }
        set y [expr {$row_top - $half}]
        set x $east_of_n
        set landed {}
        foreach item $row {
            lassign $item name w l count net1 net2
            lassign [lying_size $w $l $count] rise reach
            while {1} {
                set cx [expr {$x + $reach}]
                set west [expr {$cx - $l / 2.0 - 1.08}]
                if {$count == 2} {
                    set heads [list [expr {$west - 0.7}] [expr {$west + 0.7}] [expr {$cx - $reach}]]
                } else {
                    set heads [list $west [expr {$cx + $l / 2.0 + 1.08}] [expr {$cx - $reach}]]
                }
                set free 1
                foreach hx $heads {
                    foreach other $taken {if {abs($hx - $other) < 1.0} {set free 0}}
                }
                if {$free} break
                set x [expr {$x + 0.5}]
            }
            set ends [lying $name $cx $y $w $l $count]
            foreach end $ends net [list $net1 $net2] {
                lassign $end ex ey
                lappend landed $ex
                stack 1 2 [expr {$ex - 0.13}] [expr {$ey - 0.2}] [expr {$ex + 0.13}] [expr {$ey + 0.2}]
                set channel [expr {$net in {reference_top reference_gate mirror_main peak_top cascode_peak vg_aux ladder_foot foot_low cascode_aux_foot} ? "B" : "A"}]
                tap $channel $net $ex $ey low
            }
            # ring tie at the west end
            set tx [expr {$cx - $reach}]
            stack 1 2 [expr {$tx - 0.13}] [expr {$y - 0.2}] [expr {$tx + 0.13}] [expr {$y + 0.2}]
            tap A vss $tx $y low
            lappend landed $tx
            set x [expr {$cx + $reach + 1.0}]
        }
        set taken [concat $taken $landed]
        set row_top [expr {$y - $half - 1.2}]
    }
    tap A vdd [expr {$width - 1.75}]
    tap A vss 1.75

    # ------------------------------------------------------------------------
    # pMOS row P1
    # ------------------------------------------------------------------------
    # Fingers line up by their bottoms. Drains go down to channel B and vdd
    # sources up to the vdd bus. Gates take a strip under the lower contacts.
    set bus_low  [expr {$p1_edge + 10.0 + 1.01 + 0.6}]
    set bus_high [expr {$bus_low + 2.4}]
    set x $left

    # level shifter load, gate on vss
    set gate_x [expr {$x - 0.35}]
    set x [member pfet_g5v0d10v5 xshift_load $x $p1_edge -1 0.42 20 1 viagt 100 viasrc 100 viadrn 100]
    strap xshift_load 0 $bus_low
    ties xshift_load 0 [ring_line xshift_load 1]
    set dx [strap xshift_load 1 $p1_join]
    stack 2 4 [expr {$dx - 0.16}] [expr {$p1_join - 0.3}] [expr {$dx + 0.16}] [expr {$p1_join + 0.3}]
    tap B shift_out $dx $p1_join high
    # a thin strip, clear of the full contacts of the narrow finger
    set bar [expr {$p1_edge - 0.32}]
    rect metal1 [expr {$gate_x - 0.16}] [expr {$bar - 0.115}] [expr {[finger xshift_load 0] + 0.2}] [expr {$bar + 0.115}]
    stack 1 4 [expr {$gate_x - 0.16}] [expr {$bar - 0.3}] [expr {$gate_x + 0.16}] [expr {$bar + 0.3}]
    tap B vss $gate_x $bar high

    # inverter pull-ups
    foreach name {xhigh_pull_up xlow_pull_up xload_pull_up} w {2 2 4} \
            gate {shift_out high_range low_range} drain {high_range low_range load_on} {
        set gate_x [expr {$x - 0.35}]
        set x [member pfet_g5v0d10v5 $name $x $p1_edge -1 $w 0.5 1 viagt 100]
        strap $name 0 $bus_low
        ties $name 0 [ring_line $name 1]
        set dx [strap $name 1 $p1_join]
        stack 2 4 [expr {$dx - 0.16}] [expr {$p1_join - 0.3}] [expr {$dx + 0.16}] [expr {$p1_join + 0.3}]
        tap B $drain $dx $p1_join high
        if {$name ne "xload_pull_up"} {
            set bar [gate_strip $name -1 [expr {$gate_x - 0.16}] [expr {[finger $name 0] + 0.2}]]
            stack 1 4 [expr {$gate_x - 0.16}] [expr {$bar - 0.3}] [expr {$gate_x + 0.16}] [expr {$bar + 0.3}]
            tap B $gate $gate_x $bar high
        } else {
            set range_gate $gate_x
        }
    }

    # range switches, sharing the low_range bar with the load_on pull-up
    foreach name {xmain_switch xtail_switch xdrive_switch} drain {vg_main vtail vg_drv} \
            source {main_boost tail_boost drive_boost} {
        set x [member pfet_g5v0d10v5 $name $x $p1_edge -1 10 0.5 2 viagt 100]
        foreach k {0 1 2} net [list $source $drain $source] {
            set cx [strap $name $k $p1_join]
            stack 2 4 [expr {$cx - 0.16}] [expr {$p1_join - 0.3}] [expr {$cx + 0.16}] [expr {$p1_join + 0.3}]
            tap B $net $cx $p1_join high
        }
    }
    set bar [gate_strip xload_pull_up -1 [expr {$range_gate - 0.16}] [expr {[finger xdrive_switch 1] + 0.2}]]
    stack 1 4 [expr {$range_gate - 0.16}] [expr {$bar - 0.3}] [expr {$range_gate + 0.16}] [expr {$bar + 0.3}]
    tap B low_range $range_gate $bar high

    # mirror_main family: the diode XMmirror_main and the five copies whose
    # widths set the main, tail and driver feeds, L 1 um, on one gate strip,
    # in one row between shorted dummies
    set family {
        {xdummy_main1 dummy       5.0   1}
        {xmirror_main mirror_main 20    4}
        {xmain_low    vg_main     15.6  3}
        {xmain_high   main_boost  82.46 14}
        {xtail_high   tail_boost  68.4  12}
        {xdrive_low   vg_drv      33.18 6}
        {xdrive_high  drive_boost 102.42 18}
        {xdummy_main2 dummy       5.69  1}
    }
    foreach item $family {
        lassign $item name drain w nf
        set x [member pfet_g5v0d10v5 $name $x $p1_edge -1 $w 1 $nf viagt 100]
        set top_ring [ring_line $name 1]
        set sources [span 0 $nf 2]
        set drains [span 1 $nf 2]
        if {$drain eq "dummy"} {
            shorted_dummy $name 1 $top_ring $bus_low
            continue
        }
        foreach k $sources {strap $name $k $bus_low}
        ties $name $sources $top_ring
        terminal $name $drains $p1_join
        set dx [contact $name [lindex $drains [expr {[llength $drains] / 2}]]]
        stack 2 4 [expr {$dx - 0.16}] [expr {$p1_join - 0.3}] [expr {$dx + 0.16}] [expr {$p1_join + 0.3}]
        tap B $drain $dx $p1_join high
    }
    set bar [gate_strip xmirror_main -1 [expr {[finger xmirror_main 0] - 0.2}] [expr {[finger xdrive_high end] + 0.2}]]
    ties xmirror_main {1 3} $bar

    # Peak pair: XMpeak (a) and XMpeak_copy (b) share one diffusion with a
    # dummy finger at each end. Drain contacts run a b b a a b b a, so both
    # devices have their centroid at the array's centre. Each gate is picked
    # up finger by finger on metal3, a below and b above.
    set x [member pfet_g5v0d10v5 xpeak $x $p1_edge -1 180 4 18 viagt 100]
    set top_ring [ring_line xpeak 1]
    set sources [span 1 17 2]
    foreach k [concat $sources 0 18] {strap xpeak $k $bus_low}
    ties xpeak [concat $sources 0 18] $top_ring
    set low_pads  [expr {$p1_edge - 0.47}]
    set high_pads [expr {$p1_edge + 10.0 + 0.47}]
    foreach k {0 17} c {0 18} {
        set bar [gate_strip xpeak 1 [expr {min([finger xpeak $k], [contact xpeak $c]) - 0.16}] \
            [expr {max([finger xpeak $k], [contact xpeak $c]) + 0.16}]]
        junction [contact xpeak $c] $bar
    }
    foreach fingers {{1 2 7 8 9 10 15 16} {3 4 5 6 11 12 13 14}} y [list $low_pads $high_pads] side {-1 1} {
        foreach k $fingers {
            set fx [finger xpeak $k]
            set edge [expr {$side > 0 ? $p1_edge + 10.0 : $p1_edge}]
            rect metal1 [expr {$fx - 0.3}] [expr {$edge + $side * 0.2}] [expr {$fx + 0.3}] [expr {$y + $side * 0.25}]
            rect via1 [expr {$fx - 0.13}] [expr {$y - 0.13}] [expr {$fx + 0.13}] [expr {$y + 0.13}]
            stack 2 3 [expr {$fx - 0.14}] [expr {$y - 0.14}] [expr {$fx + 0.14}] [expr {$y + 0.14}]
        }
    }
    set a_drop [contact xpeak 2]
    set gate_drop [expr {[contact xpeak 18] + 1.2}]
    rect metal3 [expr {[finger xpeak 1] - 0.2}] [expr {$low_pads - 0.25}] [expr {$gate_drop + 0.2}] [expr {$low_pads + 0.25}]
    rect metal3 [expr {$a_drop - 0.2}] [expr {$high_pads - 0.25}] [expr {[finger xpeak 14] + 0.2}] [expr {$high_pads + 0.25}]
    foreach k {4 6 12 14} {
        set cx [strap xpeak $k $p1_join]
        stack 2 3 [expr {$cx - 0.14}] [expr {$p1_join - 0.14}] [expr {$cx + 0.14}] [expr {$p1_join + 0.14}]
    }
    rect metal3 [expr {[contact xpeak 4] - 0.2}] [expr {$p1_join - 0.22}] [expr {[contact xpeak 14] + 0.2}] [expr {$p1_join + 0.22}]
    set b_drop [contact xpeak 9]
    stack 3 4 [expr {$b_drop - 0.16}] [expr {$p1_join - 0.16}] [expr {$b_drop + 0.16}] [expr {$p1_join + 0.16}]
    tap B cascode_reference $b_drop $p1_join high
    terminal xpeak {2 8 10 16} $p1_join2
    stack 2 4 [expr {$a_drop - 0.16}] [expr {$p1_join2 - 0.3}] [expr {$a_drop + 0.16}] [expr {$p1_join2 + 0.3}]
    tap B peak_top $a_drop $p1_join2 high
    claim peak_top $a_drop $p1_join2 $high_pads
    rect metal4 [expr {$a_drop - 0.22}] $p1_join2 [expr {$a_drop + 0.22}] $high_pads
    stack 3 4 [expr {$a_drop - 0.16}] [expr {$high_pads - 0.16}] [expr {$a_drop + 0.16}] [expr {$high_pads + 0.16}]
    stack 3 4 [expr {$gate_drop - 0.16}] [expr {$low_pads - 0.16}] [expr {$gate_drop + 0.16}] [expr {$low_pads + 0.16}]
    tap B cascode_peak $gate_drop $low_pads high

    # ------------------------------------------------------------------------
    # vdd bus between P1 and P2
    # ------------------------------------------------------------------------
    rect metal2 $left $bus_low [expr {$width - 0.5}] $bus_high
    stack 2 4 [expr {$width - 3.2}] [expr {$bus_low + 0.3}] [expr {$width - 0.8}] [expr {$bus_high - 0.3}]

    # ------------------------------------------------------------------------
    # pMOS row P2
    # ------------------------------------------------------------------------
    # mirror_cascode family: the diode XMmirror_cascode and the seven copies
    # that feed the cascode gates, the low-range tail and the three feet, L
    # 2 um, on one gate strip, in one row between shorted dummies. Fingers
    # line up by their tops, drains go up to channel D and vdd sources down
    # to the bus.
    # XMfoot_main (a) and XMladder_foot (b) share one diffusion with drain
    # contacts a b a b ... a, centred on the same finger.
    set x $left
    set family {
        {xdummy_cas3       dummy                16.52 1}
        {xtail_low         vtail                66.08 4}
        {xcascode_drive    vcas_drv             62.4  26}
        {xfoot_pair        pair                 80    20}
        {xmirror_cascode   mirror_cascode       24    8}
        {xfoot_drive       cascode_drive_source 60    12}
        {xcascode_main     vcas_main            100.24 14}
        {xcascode_aux      vcas_aux             106.8 24}
        {xdummy_cas4       dummy                4.45  1}
    }
    foreach item $family {
        lassign $item name drain w nf
        set x [member pfet_g5v0d10v5 $name $x $p2_edge 1 $w 2 $nf viagb 100]
        set low_ring [ring_line $name -1]
        set drains [span 0 $nf 2]
        set sources [span 1 $nf 2]
        if {$drain eq "dummy"} {
            shorted_dummy $name -1 $low_ring $bus_high
            continue
        }
        foreach k $sources {strap $name $k $bus_high}
        ties $name $sources $low_ring
        if {$drain eq "pair"} {
            set a_drains [span 0 20 4]
            set b_drains [span 2 18 4]
            terminal $name $a_drains $p2_join2
            tap D cascode_main_source [contact $name 8] $p2_join2 low
            foreach k $b_drains {
                set cx [strap $name $k $p2_join]
                stack 2 3 [expr {$cx - 0.14}] [expr {$p2_join - 0.14}] [expr {$cx + 0.14}] [expr {$p2_join + 0.14}]
            }
            rect metal3 [expr {[contact $name 2] - 0.2}] [expr {$p2_join - 0.22}] [expr {[contact $name 18] + 0.2}] [expr {$p2_join + 0.22}]
            set bx [contact $name 11]
            stack 3 4 [expr {$bx - 0.16}] [expr {$p2_join - 0.16}] [expr {$bx + 0.16}] [expr {$p2_join + 0.16}]
            tap D ladder_foot $bx $p2_join high
            continue
        }
        terminal $name $drains $p2_join
        tap D $drain [contact $name [lindex $drains [expr {[llength $drains] / 2}]]] $p2_join low
    }
    set bar [gate_strip xtail_low 1 [expr {[finger xtail_low 0] - 0.2}] [expr {[finger xcascode_aux end] + 0.2}]]
    ties xmirror_cascode [span 0 8 2] $bar

    # ------------------------------------------------------------------------
    # Links, outputs and routing
    # ------------------------------------------------------------------------
    foreach net {vtail mirror_cascode cascode_main_source cascode_drive_source ladder_foot} x {12.0 13.5 15.0 16.5 18.0} {
        link $net B D $x
    }
    foreach item {
        {vg_drv B 10.0 east} {vg_drv B 46.0 none} {vg_drv B 145.0 none} {vg_drv B 177.0 none}
        {vcas_drv D 58.0 east} {load_on B 25.5 east}
        {vtail D 80.0 east} {vtail D 120.0 none} {vtail D 156.0 none}
        {vg_main B 217.0 east} {vg_main B 245.0 none} {vg_main B 273.0 none}
        {vcas_main D 190.0 east} {drive_foot A 126.0 east} {cascode_drive_source D 138.0 east}
        {cascode_aux_source A 168.0 east} {cascode_main_source D 200.0 east}
        {vg_aux B 287.0 east} {vcas_aux D 312.0 east} {range B 21.5 west}
    } {
        trunk {*}$item
    }

    set end_a [route A $base_a]
    set end_b [route B $base_b]
    set end_d [route D $base_d]
    if {$end_a > $n_edge - 22.37 || $end_b > $p1_edge - 3.09 || $end_d > $top - 5.56} {
        error "ustra_bias needs more room for its tracks: A $end_a, B $end_b, D $end_d"
    }
    draw_links
    draw_trunks $top
    set y $::track(A,vdd)
    stack 3 4 [expr {$width - 1.91}] [expr {$y - 0.16}] [expr {$width - 1.59}] [expr {$y + 0.16}]
    set y $::track(A,vss)
    stack 3 4 1.59 [expr {$y - 0.16}] 1.91 [expr {$y + 0.16}]

    # vccd has no device inside, only its pad
    rect metal4 39.0 [expr {$top - 4.6}] 41.0 $top
    set ::pads(vccd) [list 39.0 [expr {$top - 4.6}] 41.0 $top]

    # ports in the order of the schematic
    set number 1
    foreach net {vdd vccd vss range vg_drv vtail vcas_drv vg_main vcas_main vg_aux vcas_aux load_on
            drive_foot cascode_main_source cascode_drive_source cascode_aux_source} {
        lassign $::pads($net) x1 y1 x2 y2
        if {$net ni {vdd vss}} {
            tag $net metal4 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $number
        }
        incr number
    }

    # ------------------------------------------------------------------------
    # Quarter turn
    # ------------------------------------------------------------------------
    select top cell
    unexpand
    box 0 0 ${width}um ${top}um
    select area
    clockwise 270
    select clear
    select top cell
    expand
    lassign [box values] bx1 by1 bx2 by2
    if {$bx1 != 0 || $by1 != 0} {error "ustra_bias turned to ($bx1, $by1)"}
    foreach net [array names ::pads] {
        lassign $::pads($net) x1 y1 x2 y2
        set ::pin(ustra_bias,$net) [list [expr {$top - $y2}] $x1 [expr {$top - $y1}] $x2 metal4]
    }
}

# ----------------------------------------------------------------------------
# Supply bank, ustra_supply
# ----------------------------------------------------------------------------
# Five columns of MIM units, damped and plain rows in turn, east of the vss
# strap (metal3 and metal4) and the vdd strap (metal5) on the west edge. Twelve
# rows of 30 um plates would not fit the 365 um of the stage stack. vdd comes
# down from a metal5 sheet over the whole bank onto every top plate. A plain
# row's bottom plates are joined by one metal3 sheet that runs into the strap.
# Each damper sits under its own plate: the near end goes on metal2 to a via2
# in the bottom plate's contact margin, the far end and the guard ring on a
# metal2 ribbon under the row that runs into the strap.

proc supply {} {
    load ustra_supply
    set ::flip 1

    set strap   12.0
    set first   28.5
    set pitch   33.2
    set base    16.0
    set rise    32.5
    set rows    10
    set columns 5
    set plate   30
    set units   24
    set east    [expr {$first + ($columns - 1) * $pitch + $plate / 2.0 + 1.66}]
    set height  [expr {2 * $base + ($rows - 1) * $rise}]

    # straps and the vdd sheet
    rect {metal3 metal4} 0 0 $strap $height
    rect via3 0.5 0.5 [expr {$strap - 0.5}] [expr {$height - 0.5}]
    rect metal5 0 0 $east $height
    tag vdd metal5 [expr {$strap / 2.0}] [expr {$height / 2.0}] 1
    tag vss metal4 [expr {$strap / 2.0}] [expr {$height / 2.0}] 2
    set ::pin(ustra_supply,vdd) [list 0 0 $strap [grid $height] metal5]
    set ::pin(ustra_supply,vss) [list 0 0 $strap [grid $height] metal4]

    set placed(damped) 0
    set placed(plain)  0
    for {set row 0} {$row < $rows} {incr row} {
        set kind [expr {$row % 2 ? "plain" : "damped"}]
        set cy [expr {$base + $row * $rise}]
        set row_end $strap

        for {set column 0} {$column < $columns && $placed($kind) < $units} {incr column} {
            incr placed($kind)
            set cx [expr {$first + $column * $pitch}]
            mim xc$kind $cx $cy $plate
            rect via4 [expr {$cx - 14.4}] [expr {$cy - 14.4}] [expr {$cx + 14.4}] [expr {$cy + 14.4}]
            set row_end [expr {$cx + $plate / 2.0 + 1.66}]
            if {$kind eq "plain"} continue

            # damper, near end up to the bottom plate
            set rx [expr {$cx + 10.5}]
            set ry [expr {$cy - 1.0}]
            poly_resistor xrdamp $rx $ry 5.73 0.51
            rect via1 [expr {$rx - 2.6}] [expr {$ry + 0.4}] [expr {$rx + 2.6}] [expr {$ry + 2.1}]
            rect metal2 [expr {$rx - 2.7}] [expr {$ry + 0.3}] [expr {$cx + 16.54}] [expr {$ry + 2.2}]
            rect via2 [expr {$cx + 15.95}] [expr {$ry + 0.4}] [expr {$cx + 16.45}] [expr {$ry + 2.1}]

            # far end and guard ring down to the ribbon
            rect via1 [expr {$rx - 2.6}] [expr {$ry - 2.1}] [expr {$rx + 2.6}] [expr {$ry - 0.4}]
            stack 0 1 [expr {$rx - 2.5}] [expr {$ry - 2.985}] [expr {$rx + 2.5}] [expr {$ry - 2.815}]
            rect metal1 [expr {$rx - 2.5}] [expr {$ry - 3.0}] [expr {$rx + 2.5}] [expr {$ry - 2.0}]
            set row_end [expr {$rx + 2.7}]
        }

        if {$kind eq "plain"} {
            rect metal3 0 [expr {$cy - 15.2}] $row_end [expr {$cy + 15.2}]
        } else {
            rect metal2 0 [expr {$cy - 14.0}] $row_end [expr {$cy - 1.3}]
            rect via2 0.5 [expr {$cy - 13.6}] [expr {$strap - 0.5}] [expr {$cy - 1.7}]
        }
    }
}

# ----------------------------------------------------------------------------
# Assembly, ustra_core
# ----------------------------------------------------------------------------
# Driver, main stage and auxiliary stage stand on one axis (x = 0). The
# replica stands west of the main stage, level with its common-source array.
# Further west are a vss trunk, a routing channel and the bias generator;
# the supply bank lies to the east, where its vss strap is the east trunk. The
# interstage coil attaches on the south edge (drv_p, drv_n), the combining
# transformer on the north edge (pa_p, pa_n). Channel verticals run on
# metal3 and horizontals on metal4; drv, pa, vss and vss_aux straps use metal5.

set main_y    138.0
set aux_y     250.0
set top_y     362.3
set replica_x -131.5
set replica_y [expr {$main_y + 82.8}]
set trunk     -156.0
set trunk_w   20.0
set channel   -160.0
set supply_x  124.0

# place a cell with its own origin at (x, y) under the instance name given
proc put {cell name x y} {
    load $cell
    select top cell
    lassign [box values] lx1 ly1
    load ustra_core
    box 0 0 0 0
    set instance [getcell $cell]
    select cell $instance
    lassign [instance list abutment $instance] x1 y1
    move e [grid [expr {$x - ($x1 - $lx1) * 0.005}]]um
    move n [grid [expr {$y - ($y1 - $ly1) * 0.005}]]um
    identify $name
    select clear
}

# position of a labelled net of a placed cell
proc net_x {cell net x0} {expr {$x0 + [lindex $::label($cell,$net) 0]}}
proc net_y {cell net y0} {expr {$y0 + [lindex $::label($cell,$net) 1]}}

# via2 at a replica port, and a metal3 riser to its fan-out row
proc riser {x y row} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$row + 0.2}]
    via via3 $x $row
    rect metal4 [expr {$x - 0.3}] [expr {$row - 0.3}] [expr {$x + 0.3}] [expr {$row + 0.3}]
}

# lead on metal2 from a stage's bias terminal at (x, y) west past the stage's
# outer vss strap, then up to metal4 outside the stage
proc stage_lead {x y} {
    rect metal2 -92.4 [expr {$y - 0.4}] $x [expr {$y + 0.4}]
    via via2 -92.0 $y
    rect metal3 -97.0 [expr {$y - 0.3}] -91.7 [expr {$y + 0.3}]
    via via3 -96.6 $y
}

proc assembly {} {
    global main_y aux_y top_y replica_x replica_y trunk trunk_w channel supply_x
    load ustra_core
    put ustra_driver  xdrv     0 0
    put ustra_main    xmain    0 $main_y
    put ustra_aux     xaux     0 $aux_y
    put ustra_replica xreplica $replica_x $replica_y
    put ustra_supply  xsupply  $supply_x 0
    set supply_east [expr {$supply_x + [lindex $::pin(ustra_supply,vss) 2]}]
    set ::flip 1

    # auxiliary substrate, apart from vss
    rect isosub -96.5 [expr {$aux_y - 2.0}] 96.5 [expr {$aux_y + 110.9}]

    foreach side {p n} sign {1 -1} drv_port {3 4} pa_port {5 6} rfin_port {1 2} {
        set ::flip $sign

        # drv strap from the south edge past the driver collector to the
        # main and auxiliary drv buses
        rect metal4 -88.0 71.6 -25.0 76.0
        rect metal5 -88.0 0 -82.5 [expr {$aux_y + 42.8}]
        rect via4 -87.6 72.0 -82.9 75.6
        foreach y0 [list $main_y $aux_y] {
            rect via4 -87.6 [expr {$y0 + 41.0}] -82.9 [expr {$y0 + 42.6}]
        }
        tag drv_$side metal5 -85.25 0.5 $drv_port

        # input on the south edge
        rect metal4 -30.7 0 -29.9 17.8
        tag rfin_$side metal4 -30.3 0.5 $rfin_port

        # pa collectors of both stages to one strap, out on the north edge,
        # on metal3 alone where they pass the collectors' east end
        foreach y0 [list $main_y $aux_y] {
            rect metal3 -116.0 [expr {$y0 + 101.1}] -80.0 [expr {$y0 + 108.7}]
            rect metal4 -116.0 [expr {$y0 + 101.1}] -105.0 [expr {$y0 + 108.7}]
            rect via3 -115.6 [expr {$y0 + 101.5}] -106.4 [expr {$y0 + 108.3}]
            rect via4 -115.6 [expr {$y0 + 101.5}] -106.4 [expr {$y0 + 108.3}]
        }
        rect metal5 -116.0 [expr {$main_y + 101.1}] -106.0 $top_y
        tag pa_$side metal5 -111.0 [expr {$top_y - 1.0}] $pa_port

        # The drv strap crosses the main pa run on its way to the auxiliary
        # stage. The stage's gain would multiply their coupling, which
        # detuned the interstage by 3 %, so a vss plate on metal4 lies
        # between them, tied to the cascode guard-ring strap below.
        set y [expr {$main_y + 101.1}]
        rect metal4 -89.5 [expr {$y - 0.6}] -81.9 [expr {$y + 8.2}]
        rect metal4 -90.2 [expr {$main_y + 93.0}] -88.8 [expr {$y - 0.6}]
        stack 1 4 -90.1 [expr {$main_y + 93.1}] -88.9 [expr {$main_y + 93.7}]

    }
    set ::flip 1

    # west vss trunk
    set trunk_east [expr {$trunk + $trunk_w}]
    rect metal5 $trunk 0 $trunk_east $top_y
    tag vss metal5 [expr {$trunk + $trunk_w / 2.0}] 0.5 10
    tag vss metal5 [expr {$trunk + $trunk_w / 2.0}] [expr {$top_y - 1.0}]

    # driver vdd rail east to the supply bank's vdd strap
    rect metal4 40.0 133.0 93.4 134.6
    rect via4 40.4 133.2 51.6 134.4
    rect via4 91.0 133.2 93.0 134.4
    rect metal5 90.5 132.9 $supply_east 134.7

    # vss bands over the driver and main vss buses, out to both trunks
    rect metal4 $trunk 34.9 $supply_east 37.0
    rect via3 -59.5 35.1 59.5 36.8
    rect via4 [expr {$trunk + 0.4}] 35.3 [expr {$trunk_east - 0.4}] 36.6
    set y [expr {$main_y + 73.3}]
    rect metal4 $trunk $y $supply_east [expr {$y + 3.4}]
    rect via3 -93.0 [expr {$y + 0.2}] 93.0 [expr {$y + 3.2}]

    # The main stage returns its source current along the band to the west
    # trunk and to the supply bank's vss strap. Outside the drv straps the
    # band doubles on 10 um of metal5, so that it carries the peak current.
    foreach {x1 x2} [list $trunk -89.6 89.6 [expr {$supply_x - 1.6}]] {
        rect metal5 $x1 [expr {$y - 3.0}] $x2 [expr {$y + 7.0}]
        rect via4 [expr {$x1 + 0.4}] [expr {$y + 0.4}] [expr {$x2 - 0.4}] [expr {$y + 3.0}]
    }

    # replica vss rail up to the main vss band
    set y [expr {$replica_y - 7.25}]
    rect metal3 [expr {$replica_x - 1.5}] [expr {$y - 0.55}] [expr {$replica_x + 35.5}] [expr {$y + 0.55}]
    rect via2 [expr {$replica_x - 1.3}] [expr {$y - 0.35}] [expr {$replica_x + 35.3}] [expr {$y + 0.35}]
    rect via3 [expr {$replica_x - 1.3}] [expr {$y - 0.35}] [expr {$replica_x + 35.3}] [expr {$y + 0.35}]

    # vss_aux band over the auxiliary vss bus, out on the axis to the north edge
    set y [expr {$aux_y + 73.3}]
    rect metal4 -93.0 $y 93.0 [expr {$y + 3.4}]
    rect via3 -93.0 [expr {$y + 0.2}] 93.0 [expr {$y + 3.2}]
    rect metal5 -3.0 $y 3.0 $top_y
    rect via4 -2.6 [expr {$y + 0.4}] 2.6 [expr {$y + 3.0}]
    tag vss_aux metal5 0 [expr {$top_y - 1.0}] 11

    # bias leads of the driver and both power stages
    stack 1 3 -20.73 40.45 -20.33 41.15
    rect metal3 -61.0 40.5 -20.33 41.1
    stack 1 3 -9.2 56.95 -8.8 57.65
    rect metal3 -61.0 57.0 -8.8 57.6
    rect metal1 -0.2 118.75 0.2 119.35
    stack 1 3 -0.2 118.8 0.2 119.3
    rect metal3 -61.0 118.75 -0.2 119.35
    foreach y [list 40.8 57.3 119.05] {via via3 -60.6 $y}
    rect metal2 -62.5 0 -56.0 1.0
    stack 2 4 -62.3 0.2 -61.7 0.8
    rect metal4 -62.5 0 -61.5 6.6
    # The gate-bias lead of each power stage runs down the axis and west
    # below the DC blocks, because under their bottom plates it added 13 fF
    # from each gate to vg_main.
    foreach y0 [list $main_y $aux_y] {
        rect metal2 -0.3 [expr {$y0 + 40.0}] 0.3 [expr {$y0 + 52.4}]
        stage_lead 0.3 [expr {$y0 + 40.3}]
        stack 1 2 35.35 [expr {$y0 + 30.9}] 35.75 [expr {$y0 + 31.7}]
        stage_lead 35.75 [expr {$y0 + 31.3}]
    }

    # replica ports, each up on metal3 to its own fan-out row
    set feeds {}
    set row [expr {$main_y + 89.5}]
    foreach net {cascode_main_source vcas_main cascode_drive_source vcas_drv cascode_aux_source
                 vcas_aux vg_main drive_foot vg_drv vtail} {
        set x [net_x ustra_replica $net $replica_x]
        set y [net_y ustra_replica $net $replica_y]
        if {$net eq "vg_drv"} {
            stack 1 2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        riser $x $y $row
        lappend feeds [list $net $row [expr {$x + 0.2}]]
        set row [expr {$row + 1.0}]
    }

    # bias feeds of the stages: net, height and east end of each run
    lappend feeds \
        [list vg_drv    6.0                      -61.5] \
        [list vtail     40.8                     -60.4] \
        [list vcas_drv  57.3                     -60.4] \
        [list load_on   119.05                   -60.4] \
        [list vcas_main [expr {$main_y + 31.3}]  -96.4] \
        [list vg_main   [expr {$main_y + 40.3}]  -96.4] \
        [list vcas_aux  [expr {$aux_y + 31.3}]   -96.4] \
        [list vg_aux    [expr {$aux_y + 40.3}]   -96.4]

    # bias generator west of the channel, its vdd rail on the north edge
    set nets {vg_drv vtail vcas_drv load_on vg_main vcas_main vg_aux vcas_aux
              drive_foot cascode_main_source cascode_drive_source cascode_aux_source}
    set bias_east [expr {$channel - 1.5 * [llength $nets] - 3.0}]
    load ustra_bias
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set bias_x [expr {$bias_east - $bx2 * 0.005}]
    set bias_y [expr {$top_y - $by2 * 0.005}]
    put ustra_bias xbias $bias_x $bias_y

    # range and vccd on the west edge, vss rail to the trunk
    foreach net {range vccd} port {7 9} {
        lassign $::pin(ustra_bias,$net) px1 py1 px2 py2
        tag $net metal4 [expr {$bias_x + ($px1 + $px2) / 2.0}] [expr {$bias_y + ($py1 + $py2) / 2.0}] $port
    }
    lassign $::pin(ustra_bias,vss) px1 py1 px2 py2
    rect metal4 [expr {$bias_x + $px2 - 2.0}] [expr {$bias_y + $py1}] $trunk_east [expr {$bias_y + $py2}]
    rect via4 [expr {$trunk + 0.4}] [expr {$bias_y + $py1 + 0.4}] [expr {$trunk_east - 0.4}] [expr {$bias_y + $py2 - 0.4}]

    # channel, one metal3 vertical a net, metal4 runs east to each load and
    # west to the bias generator's pad
    set x [expr {$channel - 1.0}]
    foreach net $nets {
        set ys {}
        foreach feed $feeds {
            lassign $feed name y x_end
            if {$name ne $net} continue
            rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] $x_end [expr {$y + 0.3}]
            via via3 $x $y
            lappend ys $y
        }
        lassign $::pin(ustra_bias,$net) px1 py1 px2 py2
        set y [expr {$bias_y + ($py1 + $py2) / 2.0}]
        rect metal4 [expr {$bias_x + $px1}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via via3 $x $y
        lappend ys $y
        set ys [lsort -real $ys]
        rect metal3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
        set x [expr {$x - 1.5}]
    }

    # north vdd line, down to the supply bank on metal5
    rect metal4 [expr {$bias_east - 1.0}] [expr {$top_y - 3.0}] 122.0 $top_y
    rect via4 118.4 [expr {$top_y - 2.6}] 121.6 [expr {$top_y - 0.4}]
    rect metal5 118.0 320.0 [expr {$supply_x + 2.0}] $top_y
    tag vdd metal4 -60.0 [expr {$top_y - 1.5}] 8

    # vss pin on the supply bank's strap, the east trunk
    tag vss metal4 [expr {($supply_x + $supply_east) / 2.0}] 0.5

    # abstract for the integrator, every shape but the pins hidden
    select top cell
    property LEFclass BLOCK
    lef write ustra_core.lef -hide
    gds write ustra_core.gds
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# Magic ends with status 0 after a script error, so errors end it here.

if {[catch {
    power_stage ustra_main vg_main vcas_main 26
    power_stage ustra_aux vg_aux vcas_aux 26
    driver
    replica
    bias
    supply
    assembly
    writeall force
}]} {
    puts stderr "core.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
