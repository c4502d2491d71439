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

# generator device centred on (x, y), returning its guard ring's centre line
proc device {kind name x y turn args} {
    # gencell edits an instance of the same name in any loaded cell, so every
    # instance name gets a serial number
    set name ${name}_[incr ::serial]
    box 0 0 0 0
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
set trunk     -148.0
set channel   -152.0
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
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$row + 0.25}]
    rect via3 [expr {$x - 0.1}] [expr {$row - 0.1}] [expr {$x + 0.1}] [expr {$row + 0.1}]
    rect metal4 [expr {$x - 0.2}] [expr {$row - 0.25}] [expr {$x + 0.2}] [expr {$row + 0.25}]
}

# metal4 run from the channel at x to the east end at (x_end, y), joined to
# the channel vertical by via3
proc feed {x y x_end} {
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] $x_end [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# lead on metal2 from a stage's bias terminal at (x, y) west past the stage's
# outer vss strap, then up to metal4 outside the stage
proc stage_lead {x y} {
    rect metal2 -92.4 [expr {$y - 0.4}] $x [expr {$y + 0.4}]
    rect via2 -92.1 [expr {$y - 0.1}] -91.9 [expr {$y + 0.1}]
    rect metal3 -97.0 [expr {$y - 0.3}] -91.7 [expr {$y + 0.3}]
    rect via3 -96.7 [expr {$y - 0.1}] -96.5 [expr {$y + 0.1}]
}

proc assembly {} {
    global main_y aux_y top_y replica_x replica_y trunk channel supply_x
    load ustra_core
    put ustra_driver  xdrv     0 0
    put ustra_main    xmain    0 $main_y
    put ustra_aux     xaux     0 $aux_y
    put ustra_replica xreplica $replica_x $replica_y
    load ustra_core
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

        # pa collectors of both stages to one strap, out on the north edge
        foreach y0 [list $main_y $aux_y] {
            rect {metal3 metal4} -104.0 [expr {$y0 + 101.1}] -80.0 [expr {$y0 + 108.7}]
            rect via3 -103.6 [expr {$y0 + 101.5}] -94.4 [expr {$y0 + 108.3}]
            rect via4 -103.6 [expr {$y0 + 101.5}] -94.4 [expr {$y0 + 108.3}]
        }
        rect metal5 -104.0 [expr {$main_y + 101.1}] -94.0 $top_y
        tag pa_$side metal5 -99.0 [expr {$top_y - 1.0}] $pa_port

    }
    set ::flip 1

    # west vss trunk
    rect metal5 $trunk 0 [expr {$trunk + 12.0}] $top_y
    tag vss metal5 [expr {$trunk + 6.0}] 0.5 10
    tag vss metal5 [expr {$trunk + 6.0}] [expr {$top_y - 1.0}]

    # driver vdd rail east to the supply bank's vdd strap
    rect metal4 40.0 133.0 93.4 134.6
    rect via4 40.4 133.2 51.6 134.4
    rect via4 91.0 133.2 93.0 134.4
    rect metal5 90.5 132.9 [expr {$supply_x + 12.0}] 134.7

    # vss bands over the driver and main vss buses, out to both trunks
    set east [expr {$supply_x + 12.0}]
    rect metal4 $trunk 34.9 $east 37.0
    rect via3 -59.5 35.1 59.5 36.8
    rect via4 [expr {$trunk + 0.4}] 35.3 [expr {$trunk + 11.6}] 36.6
    set y [expr {$main_y + 73.3}]
    rect metal4 $trunk $y $east [expr {$y + 3.4}]
    rect via3 -93.0 [expr {$y + 0.2}] 93.0 [expr {$y + 3.2}]
    rect via4 [expr {$trunk + 0.4}] [expr {$y + 0.4}] [expr {$trunk + 11.6}] [expr {$y + 3.0}]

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
    foreach y [list 40.8 57.3 119.05] {rect via3 -60.7 [expr {$y - 0.1}] -60.5 [expr {$y + 0.1}]}
    rect metal2 -62.5 0 -56.0 1.0
    stack 2 4 -62.3 0.2 -61.7 0.8
    rect metal4 -62.5 0 -61.5 6.6
    foreach y0 [list $main_y $aux_y] {
        stage_lead -1.8 [expr {$y0 + 52.0}]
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
        [list vg_main   [expr {$main_y + 52.0}]  -96.4] \
        [list vcas_aux  [expr {$aux_y + 31.3}]   -96.4] \
        [list vg_aux    [expr {$aux_y + 52.0}]   -96.4]

    # bias generator west of the channel, its vdd rail on the north edge
    set nets {vg_drv vtail vcas_drv load_on vg_main vcas_main vg_aux vcas_aux
              drive_foot cascode_main_source cascode_drive_source cascode_aux_source}
    set bias_east [expr {$channel - 1.5 * [llength $nets] - 3.0}]
    if {[llength [info procs bias]]} {
        load ustra_bias
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        set bias_x [expr {$bias_east - $bx2 * 0.005}]
        set bias_y [expr {$top_y - $by2 * 0.005}]
        put ustra_bias xbias $bias_x $bias_y
        load ustra_core
    }

    # channel, one metal3 vertical a net, metal4 runs east to each load and
    # west to the bias generator's pad
    set x [expr {$channel - 1.0}]
    foreach net $nets {
        set ys {}
        foreach feed $feeds {
            lassign $feed name y x_end
            if {$name ne $net} continue
            rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] $x_end [expr {$y + 0.3}]
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend ys $y
        }
        if {[info exists ::pin(ustra_bias,$net)]} {
            lassign $::pin(ustra_bias,$net) px1 py1 px2 py2
            set y [expr {$bias_y + ($py1 + $py2) / 2.0}]
            rect metal4 [expr {$bias_x + $px1}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend ys $y
        }
        set ys [lsort -real $ys]
        rect metal3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
        set x [expr {$x - 1.5}]
    }

    # north vdd line, down to the supply bank on metal5
    rect metal4 [expr {$bias_east - 1.0}] [expr {$top_y - 3.0}] 122.0 $top_y
    rect via4 111.0 [expr {$top_y - 2.6}] 121.0 [expr {$top_y - 0.4}]
    rect metal5 110.0 320.0 [expr {$supply_x + 2.0}] $top_y
    tag vdd metal4 -60.0 [expr {$top_y - 1.5}] 8

    # supply bank, its west straps the east vss trunk and the vdd feed
    if {[llength [info procs supply]]} {
        put ustra_supply xsupply $supply_x 0
        tag vss metal4 [expr {$supply_x + 6.0}] 0.5
    }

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
    supply
    assembly
    writeall force
}]} {
    puts stderr "core.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
