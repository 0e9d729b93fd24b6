# pt_core layout: the cell array with its dummy ring, and sixteen columns below it

set out build/layout
file mkdir $out
cd $out
# a cell left from an earlier run would be read back and painted over
file delete {*}[glob -nocomplain *.mag]
units microns
snap internal
drc off
crashbackups stop

# device sizes, W and L in um; XDP, XDN, XXP, XXN, XINP and XINN are each drawn as
# two halves placed common-centroid, so their entries give the half
array set size {
    cell        {0.42 0.15}
    load        {1 1}
    cross       {0.7 1}
    precharge   {0.5 0.15}
    footer      {2 0.15}
    foot_switch {1 0.15}
    clock_inv   {0.42 0.15}
    clock_fall  {1 0.15}
    clock_rise  {0.84 0.15}
    clock_p     {2 0.15}
    input       {2 0.5}
    tail        {2 0.15}
    latch_n     {2 0.3}
    latch_p     {1 0.15}
    reset       {0.42 0.15}
    logic_p     {0.84 0.15}
    logic_n     {0.42 0.15}
    buffer_p    {1.68 0.15}
    buffer_n    {0.84 0.15}
    hold_p      {1.68 0.15}
    hold_n      {0.84 0.15}
}

# grid
set pitch 0.6       ;# metal2 track pitch
set track 0.32      ;# metal2 track width
set stub 0.23       ;# metal1 stub width
set spine 0.34      ;# metal3 spine width
set gap 0.6         ;# diffusion gap between neighbouring devices

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Magic draws a via as its cut with the minimum enclosure, and writes the cut to GDS
proc via1 {x y} {
    centred m1 $x $y 0.26 0.32
    centred m2 $x $y 0.32 0.26
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred m2 $x $y 0.37 0.28
    centred m3 $x $y $::spine 0.34
    centred via2 $x $y 0.28 0.28
}

proc mcon {x y} {
    centred m1 $x $y 0.23 0.29
    centred li $x $y 0.17 0.33
    centred mcon $x $y 0.17 0.17
}

# one generated device per model and size, with its terminals read back from the .mag
proc device {model w l} {
    set name [string map {. p} "[string range $model 14 end]_w${w}_l${l}"]
    if {[info exists ::shape($name)]} {return $name}
    load $name
    # the generators read the box in internal units
    units internal
    box values 0 0 0 0
    set parameters [dict merge [sky130::${model}_defaults] [list w $w l $l guard 0 topc 0 botc 1]]
    sky130::${model}_draw $parameters
    units microns
    select top cell
    set bbox [box values]
    select clear
    save $name

    set layer ""
    set contacts {}
    set gate {}
    set fd [open $name.mag]
    foreach line [split [read $fd] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set r [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        switch -glob $layer {
            ?diffc {lappend contacts $r}
            polycont {set gate $r}
        }
    }
    close $fd
    set contacts [lsort -real -index 0 $contacts]
    lassign [lindex $contacts 0] wx1 wy1 wx2 wy2
    lassign [lindex $contacts end] ex1 ey1 ex2 ey2
    lassign $gate gx1 gy1 gx2 gy2
    set ::shape($name) [dict create \
        bbox $bbox \
        west [expr {($wx1 + $wx2) / 2}] east [expr {($ex1 + $ex2) / 2}] \
        sd_low $wy1 sd_high $wy2 \
        gate_x [expr {($gx1 + $gx2) / 2}] gate_y [expr {($gy1 + $gy2) / 2}] gate_low [expr {$gy1 - 0.06}] \
        left [expr {$wx1 - 0.06}] right [expr {$ex2 + 0.06}] \
        bottom [expr {$wy1 - 0.06}] top [expr {$wy2 + 0.06}]]
    return $name
}

# getcell puts a cell's bounding box at the box, so offset it to put the origin at x y
proc place {cell name x y} {
    if {![info exists ::shape($name)]} {
        load $name
        select top cell
        set ::shape($name) [dict create bbox [box values]]
        select clear
    }
    load $cell
    lassign [dict get $::shape($name) bbox] x1 y1
    box values [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    getcell $name
}

proc get {name key} {dict get $::shape($name) $key}

# ---------------------------------------------------------------- cell pair

set cell_half 0.6    ;# device centre from the cell's axis
set bitline 1.0      ;# bitline spine from the cell's axis

# variant cell is a bit; end is a row-end dummy (XDL, XDR), whose gates and drains go to
# the tap and whose three lines join on metal2, so the end columns carry VSS; corner is
# an end that also ties the dummy rows' lines (XDT, XDB) to VSS
proc cell_pair {cell width variant} {
    global size cell_half bitline pitch track stub
    lassign $size(cell) w l
    set name [device sky130_fd_pr__nfet_01v8 $w $l]
    load $cell
    set axis [expr {$width / 2.0}]

    # row lines, GN below GP
    set gn_y 0.3
    set gp_y [expr {$gn_y + $pitch}]
    rect m2 0 [expr {$gn_y - $track / 2}] $width [expr {$gn_y + $track / 2}]
    rect m2 0 [expr {$gp_y - $track / 2}] $width [expr {$gp_y + $track / 2}]

    # substrate tap
    set tap_y [expr {$gp_y + 0.75}]
    tap_strip psd psc $tap_y $width

    # devices: MP drains west to BLP, MN drains east to BLN, sources meet on the axis
    set base [expr {$tap_y + 0.21 + 0.5 + [get $name bottom] - [get $name gate_low]}]
    set origin_y [expr {$base - [get $name bottom]}]
    set jog [expr {$origin_y + [get $name top] + 0.5}]
    foreach side {-1 1} track_y [list $gp_y $gn_y] {
        set x [expr {$axis + $side * $cell_half}]
        place $cell $name $x $origin_y
        load $cell
        set drain [expr {$x + $side * [get $name east]}]
        set source [expr {$x - $side * [get $name east]}]
        set gate_x [expr {$x + [get $name gate_x]}]
        set gate_y [expr {$origin_y + [get $name gate_y]}]
        set contact_y [expr {$origin_y + ([get $name sd_low] + [get $name sd_high]) / 2}]

        # gate stubs reach the lower line on both sides so the pair stays mirror-symmetric
        centred m1 $gate_x [expr {($gate_y + $gn_y - 0.16) / 2}] $stub [expr {$gate_y - $gn_y + 0.16}]
        if {$variant eq "cell"} {
            via1 $gate_x $track_y
        } else {
            mcon $gate_x $tap_y
            rect m1 [expr {min($drain, $gate_x + $side * 0.05)}] $gate_y [expr {max($drain, $gate_x + $side * 0.05)}] $contact_y
            centred m1 $drain $contact_y $stub 0.3
        }

        rect m1 [expr {$drain - $stub / 2}] $contact_y [expr {$drain + $stub / 2}] $jog
        set bitline_x [expr {$axis + $side * $bitline}]
        rect m1 [expr {min($drain, $bitline_x)}] [expr {$jog - 0.16}] [expr {max($drain, $bitline_x)}] [expr {$jog + 0.16}]
        via1 $bitline_x $jog
        via2 $bitline_x $jog
        rect m1 [expr {$source - $stub / 2}] $contact_y [expr {$source + $stub / 2}] $jog
        rect m1 [expr {min($source, $axis)}] [expr {$jog - 0.16}] [expr {max($source, $axis)}] [expr {$jog + 0.16}]
    }
    via1 $axis $jog
    via2 $axis $jog
    if {$variant ne "cell"} {
        rect m2 [expr {$axis - $bitline}] [expr {$jog - 0.14}] [expr {$axis + $bitline}] [expr {$jog + 0.14}]
    }
    if {$variant eq "corner"} {
        via2 [expr {$axis - $bitline}] $gp_y
        via2 [expr {$axis + $bitline}] $gn_y
    }

    # bitlines and source line
    set height [expr {$jog + 0.5}]
    foreach x [list [expr {$axis - $bitline}] $axis [expr {$axis + $bitline}]] {
        rect m3 [expr {$x - $::spine / 2}] 0 [expr {$x + $::spine / 2}] $height
    }
    return [list $height $gp_y $gn_y]
}

proc tap_strip {diffusion contact y width {inset 0}} {
    rect $diffusion $inset [expr {$y - 0.205}] [expr {$width - $inset}] [expr {$y + 0.205}]
    rect li $inset [expr {$y - 0.085}] [expr {$width - $inset}] [expr {$y + 0.085}]
    for {set x [expr {$inset + 0.3}]} {$x < $width - $inset - 0.3} {set x [expr {$x + 0.6}]} {
        centred $contact $x $y 0.17 0.17
    }
}

# ---------------------------------------------------------------- column

# Each device row has a channel of horizontal metal2 tracks below it for the gates and
# one above it for sources and drains. A terminal reaches its net's track on a straight
# metal1 stub, and nets that span channels run on vertical metal3 spines.

# Each row: device type, tap net, devices as {label model size west gate east} (label - leaves
# that device's room empty),
# gate tracks from the bottom, source and drain tracks from the bottom. Starred nets
# run the whole width of the tile and join the neighbouring columns.
# Track and spine order keeps the pairs mirrored: OUT1 and OUT2, X1 and X2, and the
# bitlines see the same neighbours, because a clock or an output next to only one of
# them showed up as a 30 to 40 mV offset in the extracted core. The set-reset latch and
# its buffer have a PMOS row of their own above their NMOS, device over device, since
# the latch nets routed across the whole tile delayed SA past its sample at ss. The local
# clock inverters sit together beside their spines: routed across the tile, SAEB and CLK
# reset the StrongARM so late at ss that the reset kicked the next read's bitlines above VDD.
# For the same reason SAEB, CLK and SAE, which switch against each other, have quiet tracks
# between them, and SAE and PREB each cross the core on one track only, since each
# full-width track adds about 50 fF to the sequencer's load.
set p8 sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt
set n8 sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt

set rows [list \
    [list sense_nmos n VSS [list \
        [list XS1N $n8 hold_n HOLD RESET VSS] \
        [list XS2N $n8 hold_n VSS HOLDB HOLD] \
        [list XI1N $n8 logic_n SET OUT1 VSS] \
        [list XB1N $n8 hold_n HOLDI HOLD VSS] \
        [list XB2N $n8 buffer_n VSS HOLDI SA_OUT] \
        [list XI2N $n8 logic_n VSS OUT2 RESET] \
        [list XR1N $n8 hold_n VSS SET HOLDB] \
        [list XR2N $n8 hold_n HOLDB HOLD VSS]] \
        {SET OUT1 OUT2 RESET HOLD HOLDB HOLDI} \
        {*VSS SET RESET HOLD HOLDB HOLDI SA_OUT}] \
    [list output_pmos p VDD [list \
        [list XS1P $p8 hold_p VDDV RESET S1] \
        [list XS2P $p8 hold_p S1 HOLDB HOLD] \
        [list XI1P $p8 logic_p SET OUT1 VDDV] \
        [list XB1P $p8 hold_p VDDV HOLD HOLDI] \
        [list XB2P $p8 buffer_p SA_OUT HOLDI VDDV] \
        [list XI2P $p8 logic_p VDDV OUT2 RESET] \
        [list XR1P $p8 hold_p R1 SET VDDV] \
        [list XR2P $p8 hold_p HOLDB HOLD R1]] \
        {SET OUT1 OUT2 RESET HOLD HOLDB HOLDI} \
        {*VDD *VDDV S1 HOLD SET HOLDI SA_OUT RESET R1 HOLDB}] \
    [list latch_pmos p VDD [list \
        [list - $p8 clock_inv] \
        [list XRX1 $p8 reset X1 CLK VDDV] \
        [list XRO1 $p8 reset OUT1 CLK VDDV] \
        [list XLP1 $p8 latch_p VDDV OUT2 OUT1] \
        [list XLP2 $p8 latch_p OUT2 OUT1 VDDV] \
        [list XRO2 $p8 reset VDDV CLK OUT2] \
        [list XRX2 $p8 reset VDDV CLK X2] \
        [list XSBP $p8 clock_fall SAEB SAE VDDV] \
        [list XSLP $p8 clock_p CLK SAEB VDDV]] \
        {SAE *VDD SAEB *VDDV OUT1 CLK OUT2} \
        {SAEB *VDD CLK *VDDV X1 OUT1 OUT2 X2}] \
    [list input_nmos n VSS [list \
        [list XFS $n8 foot_switch VSS SAEB FOOT] \
        [list XFP $n8 footer FOOT PREB CS] \
        [list XLN1 $n8 latch_n OUT1 OUT2 X1] \
        [list XINP $nl input X1 BLN TAIL] \
        [list XINN $nl input X2 BLP TAIL] \
        [list XTAIL $n8 tail TAIL CLK VSS] \
        [list XINN $nl input TAIL BLP X2] \
        [list XINP $nl input TAIL BLN X1] \
        [list XLN2 $n8 latch_n X2 OUT1 OUT2] \
        [list XSBN $n8 clock_rise SAEB SAE VSS] \
        [list XSLN $n8 clock_fall CLK SAEB VSS]] \
        {*SAE *VSS SAEB *PREB CLK *VDDV OUT1 BLN BLP OUT2} \
        {CS CLK FOOT SAEB *VSS X1 OUT1 TAIL OUT2 X2}] \
    [list load_pmos p VDD [list \
        [list XPP $p8 precharge VDDV PREB BLP] \
        [list XDP $pl load VDDV BLP BLP] \
        [list XDN $pl load VDDV BLN BLN] \
        [list XXP $pl cross VDDV BLN BLP] \
        [list XXN $pl cross VDDV BLP BLN] \
        [list XPE $p8 precharge BLP PREB BLN] \
        [list XXN $pl cross BLN BLP VDDV] \
        [list XXP $pl cross BLP BLN VDDV] \
        [list XDN $pl load BLN BLN VDDV] \
        [list XDP $pl load BLP BLP VDDV] \
        [list XPN $p8 precharge BLN PREB VDDV]] \
        {BLP *VDDV PREB *VDD BLN} \
        {*VDD BLP *VDDV BLN *VSS}] \
]

# Spines of the mirrored pairs sit at mirrored offsets from the axis, the rest near the tile's sides.
set spines_axis [list BLP -$bitline CS 0 BLN $bitline X1 -2.0 X2 2.0 OUT1 -2.8 OUT2 2.8 SET -3.6 RESET 3.6 HOLD -4.4 HOLDB 4.4 HOLDI 0 SA_OUT 1.0]
set spines_left {VDD VDDV PREB SAE}
set spines_right {SAEB VSS CLK}

proc row_width {devices} {
    global size gap
    set total 0
    foreach device $devices {
        lassign $device label model kind
        lassign $size($kind) w l
        set name [device $model $w $l]
        set total [expr {$total + [get $name right] - [get $name left] + $gap}]
    }
    return [expr {$total - $gap}]
}

proc column {cell width} {
    global rows pitch track stub spine spines_axis spines_left spines_right spine_x
    set axis [expr {$width / 2.0}]
    foreach {net offset} $spines_axis {
        set spine_x($net) [expr {$axis + $offset}]
    }
    foreach net $spines_left {
        set spine_x($net) [expr {1.0 + 0.8 * [lsearch $spines_left $net]}]
    }
    foreach net $spines_right {
        set spine_x($net) [expr {$width - 1.0 - 0.8 * [lsearch $spines_right $net]}]
    }

    set y 0
    foreach row $rows {
        lassign $row row_name type tap_net devices lower upper
        set stubs [dict create]

        # lower channel and tap
        foreach net $lower index [lsearch -all $lower *] {
            set track_y($row_name,lower,[string trimleft $net *]) [expr {$y + 0.3 + $index * $pitch}]
        }
        set tap_y [expr {$y + [llength $lower] * $pitch + 0.45}]
        set lowest 0
        foreach device $devices {
            lassign $device label model kind
            lassign $::size($kind) w l
            set name [device $model $w $l]
            set lowest [expr {max($lowest, [get $name bottom] - [get $name gate_low])}]
        }
        set base [expr {$tap_y + 0.205 + 0.5 + $lowest}]
        set tallest 0
        foreach device $devices {
            lassign $device label model kind
            lassign $::size($kind) w l
            set tallest [expr {max($tallest, [get [device $model $w $l] top] - [get [device $model $w $l] bottom])}]
        }
        set upper_y [expr {$base + $tallest + 0.5}]
        foreach net $upper index [lsearch -all $upper *] {
            set track_y($row_name,upper,[string trimleft $net *]) [expr {$upper_y + 0.3 + $index * $pitch}]
        }
        set top [expr {$upper_y + [llength $upper] * $pitch + 0.8}]

        # devices, centred in the tile
        load $cell
        set x [expr {$axis - [row_width $devices] / 2.0}]
        foreach device $devices {
            lassign $device label model kind west gate east
            lassign $::size($kind) w l
            set name [device $model $w $l]
            if {$label eq "-"} {
                set x [expr {$x + [get $name right] - [get $name left] + $::gap}]
                continue
            }
            set origin_x [expr {$x - [get $name left]}]
            set origin_y [expr {$base - [get $name bottom]}]
            place $cell $name $origin_x $origin_y
            load $cell
            set contact_y [expr {$origin_y + ([get $name sd_low] + [get $name sd_high]) / 2}]
            foreach net [list $west $east] side {west east} {
                set terminal_x [expr {$origin_x + [get $name $side]}]
                set target $track_y($row_name,upper,$net)
                rect m1 [expr {$terminal_x - $stub / 2}] $contact_y [expr {$terminal_x + $stub / 2}] [expr {$target + 0.16}]
                via1 $terminal_x $target
                dict lappend stubs upper,$net $terminal_x
            }
            set gate_x [expr {$origin_x + [get $name gate_x]}]
            set gate_y [expr {$origin_y + [get $name gate_y]}]
            set target $track_y($row_name,lower,$gate)
            rect m1 [expr {$gate_x - $stub / 2}] [expr {$target - 0.16}] [expr {$gate_x + $stub / 2}] $gate_y
            via1 $gate_x $target
            dict lappend stubs lower,$gate $gate_x
            set x [expr {$x + [get $name right] - [get $name left] + $::gap}]
        }

        # body tap, tied up to its track at the tile's left edge
        if {$type eq "p"} {
            tap_strip nsd nsc $tap_y $width 0.25
            rect nwell 0 [expr {$tap_y - 0.45}] $width [expr {$base + $tallest + 0.6}]
        } else {
            tap_strip psd psc $tap_y $width 0.25
        }
        set target $track_y($row_name,upper,$tap_net)
        mcon 0.4 $tap_y
        rect m1 [expr {0.4 - $stub / 2}] $tap_y [expr {0.4 + $stub / 2}] [expr {$target + 0.16}]
        via1 0.4 $target

        # tracks
        foreach channel {lower upper} {
            foreach net [set $channel] {
                set bare [string trimleft $net *]
                set track_center $track_y($row_name,$channel,$bare)
                lappend net_tracks($bare) $track_center
                if {[string index $net 0] eq "*"} {
                    set left 0
                    set right $width
                } else {
                    set xs [expr {[dict exists $stubs $channel,$bare] ? [dict get $stubs $channel,$bare] : {}}]
                    if {[info exists spine_x($bare)]} {lappend xs $spine_x($bare)}
                    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
                    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
                }
                rect m2 $left [expr {$track_center - $track / 2}] $right [expr {$track_center + $track / 2}]
                set ::column_track($bare) $track_center
                if {[string index $net 0] eq "*"} {set ::global_track($bare) $track_center}
            }
        }
        set y $top
    }

    # spines, with a via at each of their tracks; the bitlines and source line run on to the array
    foreach net [array names net_tracks] {
        if {![info exists spine_x($net)]} continue
        set ys [lsort -real $net_tracks($net)]
        if {[llength $ys] < 2 && $net ni {BLP BLN CS}} continue
        set high [expr {$net in {BLP BLN CS} ? $y : [lindex $ys end] + 0.2}]
        rect m3 [expr {$spine_x($net) - $spine / 2}] [expr {[lindex $ys 0] - 0.2}] [expr {$spine_x($net) + $spine / 2}] $high
        foreach track_center $ys {
            via2 $spine_x($net) $track_center
        }
    }
    return $y
}

# ---------------------------------------------------------------- core

proc tile_width {} {
    global rows
    set widest 0
    foreach row $rows {
        set widest [expr {max($widest, [row_width [lindex $row 3]])}]
    }
    return [expr {ceil(($widest + 2.2) / 0.46) * 0.46}]
}

set width [tile_width]
lassign [cell_pair pt_cell $width cell] cell_height gp_y gn_y
cell_pair pt_cell_end $width end
cell_pair pt_cell_corner $width corner
set column_height [column pt_column $width]

for {set index 0} {$index < 16} {incr index} {
    place pt_core pt_column [expr {($index + 1) * $width}] 0
}
for {set row 0} {$row < 18} {incr row} {
    set y [expr {$column_height + $row * $cell_height}]
    for {set index 0} {$index < 18} {incr index} {
        set edge [expr {$index == 0 || $index == 17}]
        set dummy_row [expr {$row == 0 || $row == 17}]
        set cell [expr {$edge ? ($dummy_row ? "pt_cell_corner" : "pt_cell_end") : "pt_cell"}]
        place pt_core $cell [expr {$index * $width}] $y
    }
}

# end columns of the array tie down to the column's VSS track
load pt_core
set vss_y $global_track(VSS)
rect m2 0 [expr {$vss_y - $track / 2}] [expr {18 * $width}] [expr {$vss_y + $track / 2}]
foreach edge [list 0 [expr {17 * $width}]] {
    foreach offset [list -$bitline 0 $bitline] {
        set x [expr {$edge + $width / 2.0 + $offset}]
        rect m3 [expr {$x - $spine / 2}] [expr {$vss_y - 0.2}] [expr {$x + $spine / 2}] $column_height
        via2 $x $vss_y
    }
}

# ports, on metal2
# each label sits on a patch of the core's own metal, which the extractor needs
proc port_label {name x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c m2
    port make
}
# Rows count upward from the dummy row XDB at the bottom, so word 0 sits at the top as in the schematic.
for {set word 0} {$word < 16} {incr word} {
    set y [expr {$column_height + (16 - $word) * $cell_height}]
    port_label GP$word 0.3 [expr {$y + $gp_y}]
    port_label GN$word 0.3 [expr {$y + $gn_y}]
}
foreach net {PREB SAE VDDV VDD VSS} {
    port_label $net [expr {$width + 0.2}] $global_track($net)
}
for {set index 0} {$index < 16} {incr index} {
    port_label SA$index [expr {($index + 1) * $width + $spine_x(SA_OUT)}] $column_track(SA_OUT)
}

select top cell
puts "pt_core: [box width] x [box height] um"
cellname delete (UNNAMED)
gds write pt_core
writeall force
quit -noprompt
