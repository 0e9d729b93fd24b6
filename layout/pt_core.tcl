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

# device sizes, W and L in um; XDP, XDN, XXP, XXN, XINP and XINN are each drawn as two
# halves placed common-centroid, and the local clock, footer and tail as two halves at
# mirrored places, so their entries give the half
array set size {
    cell        {0.42 0.15}
    load        {1 1}
    cross       {0.7 1}
    precharge   {0.5 0.15}
    footer      {1 0.15}
    foot_switch {0.5 0.15}
    clock_fall  {0.5 0.15}
    clock_rise  {0.42 0.15}
    clock_p     {1 0.15}
    input       {2 0.5}
    tail        {1 0.15}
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
set track 0.26      ;# metal2 track width
set stub 0.23       ;# metal1 stub width
set spine 0.34      ;# metal3 spine width
set gap 0.45        ;# diffusion gap between neighbouring devices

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

# one generated device per model, size and gate side, with its terminals read back from the .mag
proc device {model w l {gates down}} {
    set name [string map {. p} "[string range $model 14 end]_w${w}_l${l}"]
    if {$gates eq "up"} {append name _up}
    if {[info exists ::shape($name)]} {return $name}
    load $name
    # the generators read the box in internal units
    units internal
    box values 0 0 0 0
    set parameters [dict merge [sky130::${model}_defaults] [list w $w l $l guard 0 topc [expr {$gates eq "up"}] botc [expr {$gates ne "up"}]]]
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
        gate_x [expr {($gx1 + $gx2) / 2}] gate_y [expr {($gy1 + $gy2) / 2}] gate_low [expr {$gy1 - 0.06}] gate_high [expr {$gy2 + 0.06}] \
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

# The column is a stack of device rows with a channel of horizontal metal2 tracks between
# each two. A row sends its gates to the channel on one side and its sources and drains to
# the other, so that facing rows share a channel: the NOR latch's NMOS and PMOS their gates,
# the StrongARM's PMOS and latch NMOS their gates, its NMOS rows their drains. A flipped
# device turns the other way, which keeps CLK in one channel. A terminal reaches its track
# on a straight metal1 stub, a track runs only as far as its stubs and spine, and a net on
# more than one track gets a metal3 spine placed where it adds least track. Starred nets run
# the whole width of the tile and join the neighbouring columns.
#
# Pairs stay mirrored. Each row is symmetric about the axis, so the local clock, footer and
# tail come in halves and the input pair is interdigitated, which makes X1 and X2 mirror
# images. OUT1 and OUT2, X1 and X2, SET and RESET get spines at mirrored offsets, and in
# each channel the two members run on one level each side of the axis or side by side
# between quiet tracks. A clock or an output beside only one of them showed up as a 30 to
# 40 mV offset in the extracted core. SAE and PREB each cross the core on one track only,
# since every full-width track adds to the sequencer's load.
set p8 sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt
set n8 sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt

# From the bottom: channel, row, channel ... channel. A row is its type, tap net, gate side
# and devices {label model size west gate east ?flip?}.
set stack [list \
    [list channel {SA_OUT *VSS HOLDI HOLD HOLDB}] \
    [list row hold_nmos n VSS up [list \
        [list XB2N $n8 buffer_n SA_OUT HOLDI VSS] \
        [list XB1N $n8 hold_n VSS HOLD HOLDI] \
        [list XS1N $n8 hold_n HOLD RESET VSS] \
        [list XS2N $n8 hold_n VSS HOLDB HOLD] \
        [list XR2N $n8 hold_n HOLDB HOLD VSS] \
        [list XR1N $n8 hold_n VSS SET HOLDB]]] \
    [list channel {HOLDI HOLD HOLDB RESET SET}] \
    [list row hold_pmos p VDD down [list \
        [list XB2P $p8 buffer_p SA_OUT HOLDI VDDV] \
        [list XB1P $p8 hold_p VDDV HOLD HOLDI] \
        [list XS1P $p8 hold_p VDDV RESET S1] \
        [list XS2P $p8 hold_p S1 HOLDB HOLD] \
        [list XR2P $p8 hold_p HOLDB HOLD R1] \
        [list XR1P $p8 hold_p R1 SET VDDV]]] \
    [list channel {S1 R1 HOLDB HOLD HOLDI SA_OUT *VDD *VDDV SAEB SET|RESET X1|X2 OUT1|OUT2}] \
    [list row latch_pmos p VDD up [list \
        [list XSLP $p8 clock_p CLK SAEB VDDV flip] \
        [list XSBP $p8 clock_fall VDDV SAE SAEB] \
        [list XRX1 $p8 reset X1 CLK VDDV] \
        [list XRO1 $p8 reset OUT1 CLK VDDV] \
        [list XI1P $p8 logic_p SET OUT1 VDDV] \
        [list XLP1 $p8 latch_p OUT1 OUT2 VDDV] \
        [list XLP2 $p8 latch_p VDDV OUT1 OUT2] \
        [list XI2P $p8 logic_p VDDV OUT2 RESET] \
        [list XRO2 $p8 reset VDDV CLK OUT2] \
        [list XRX2 $p8 reset VDDV CLK X2] \
        [list XSBP $p8 clock_fall SAEB SAE VDDV] \
        [list XSLP $p8 clock_p VDDV SAEB CLK flip]]] \
    [list channel {*VDDV CLK *VSS OUT1 OUT2 *VDDV *SAE SAEB}] \
    [list row latch_nmos n VSS down [list \
        [list XSLN $n8 clock_fall CLK SAEB VSS flip] \
        [list XSBN $n8 clock_rise VSS SAE SAEB] \
        [list XFS $n8 foot_switch VSS SAEB FOOT] \
        [list XTAIL $n8 tail TAIL CLK VSS] \
        [list XI1N $n8 logic_n SET OUT1 VSS] \
        [list XLN1 $n8 latch_n OUT1 OUT2 X1] \
        [list XLN2 $n8 latch_n X2 OUT1 OUT2] \
        [list XI2N $n8 logic_n VSS OUT2 RESET] \
        [list XTAIL $n8 tail VSS CLK TAIL] \
        [list XFS $n8 foot_switch FOOT SAEB VSS] \
        [list XSBN $n8 clock_rise SAEB SAE VSS] \
        [list XSLN $n8 clock_fall VSS SAEB CLK flip]]] \
    [list channel {*VSS SAEB SET|RESET OUT1|OUT2 *VDDV X1 X2 *VSS TAIL FOOT CS}] \
    [list row input_nmos n VSS up [list \
        [list XFP $n8 footer FOOT PREB CS] \
        [list XINP $nl input X1 BLN TAIL] \
        [list XINN $nl input X2 BLP TAIL] \
        [list XINP $nl input TAIL BLN X1] \
        [list XINN $nl input TAIL BLP X2] \
        [list XFP $n8 footer CS PREB FOOT]]] \
    [list channel {PREB *VSS BLN BLP *VDDV}] \
    [list row cross_pmos p VDD up [list \
        [list XXP $pl cross VDDV BLN BLP] \
        [list XXN $pl cross BLN BLP VDDV] \
        [list XXN $pl cross VDDV BLP BLN] \
        [list XXP $pl cross BLP BLN VDDV]]] \
    [list channel {*VDDV BLP BLN *VDD *PREB}] \
    [list row load_pmos p VDD down [list \
        [list XPP $p8 precharge VDDV PREB BLP] \
        [list XDP $pl load VDDV BLP BLP] \
        [list XDN $pl load VDDV BLN BLN] \
        [list XPE $p8 precharge BLP PREB BLN] \
        [list XDN $pl load BLN BLN VDDV] \
        [list XDP $pl load BLP BLP VDDV] \
        [list XPN $p8 precharge BLN PREB VDDV]]] \
    [list channel {*VDDV BLP BLN *VDD}] \
]

# Mirrored pairs, and nets that get a spine each side of the axis: the clocks and PREB because
# they switch, the supplies because a lone quiet spine shields one member of a pair only.
# The supplies' spines keep to the tile's sides, outside most tracks.
set pairs {OUT1 OUT2 X1 X2 SET RESET BLP BLN}
set twins {CLK SAEB PREB VDD VDDV VSS}
set supply_spines {VDD 0.45 VSS 1.15 VDDV 1.85}
set fixed_spines [list BLP -$bitline CS 0 BLN $bitline]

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

proc overlaps {a1 a2 b1 b2 margin} {
    expr {$a1 < $b2 + $margin && $b1 < $a2 + $margin}
}

proc column {cell width} {
    global stack pitch track stub spine pairs twins fixed_spines supply_spines
    set axis [expr {$width / 2.0}]

    # vertical positions
    set y 0
    foreach item $stack index [lsearch -all $stack *] {
        if {[lindex $item 0] eq "channel"} {
            set nets [lindex $item 1]
            foreach level $nets position [lsearch -all $nets *] {
              # the two members of a pair may share a level, one each side of the axis
              foreach net [split $level |] {
                set bare [string trimleft $net *]
                set track_center [expr {$y + 0.3 + $position * $pitch}]
                lappend all_y($bare) $track_center
                # a quiet net may run on two tracks of a channel, as a shield each side of a pair
                if {[info exists track_y($index,$bare)]} {
                    lappend extra($index,$bare) $track_center
                    continue
                }
                set track_y($index,$bare) $track_center
                lappend net_tracks($bare) $index
                if {[string index $net 0] eq "*"} {set star($index,$bare) 1}
              }
            }
            set y [expr {$y + [llength $nets] * $pitch}]
            continue
        }
        lassign $item - row_name type tap_net gates devices
        set reach 0
        set tallest 0
        set back 0
        foreach device $devices {
            lassign $device label model kind west gate east flip
            lassign $::size($kind) w l
            if {$flip eq "flip"} {
                # a flipped device turns its gate to the row's other side
                set name [device $model $w $l [expr {$gates eq "up" ? "down" : "up"}]]
                if {$gates eq "up"} {
                    set reach [expr {max($reach, [get $name top] - [get $name bottom])}]
                    set back [expr {max($back, [get $name bottom] - [get $name gate_low])}]
                } else {
                    set tallest [expr {max($tallest, [get $name gate_high] - [get $name bottom])}]
                }
                continue
            }
            set name [device $model $w $l $gates]
            set tallest [expr {max($tallest, [get $name top] - [get $name bottom])}]
            if {$gates eq "up"} {
                set reach [expr {max($reach, [get $name gate_high] - [get $name bottom])}]
            } else {
                set reach [expr {max($reach, [get $name bottom] - [get $name gate_low])}]
            }
        }
        if {$gates eq "up"} {
            set base($index) [expr {$y + 0.5 + $back}]
            set tap($index) [expr {$base($index) + $reach + 0.705}]
            set well($index) [list [expr {$base($index) - 0.6}] [expr {$tap($index) + 0.45}]]
            set y [expr {$tap($index) + 0.45}]
        } else {
            set tap($index) [expr {$y + 0.45}]
            set base($index) [expr {$tap($index) + 0.705 + $reach}]
            set well($index) [list [expr {$tap($index) - 0.45}] [expr {$base($index) + $tallest + 0.6}]]
            set y [expr {$base($index) + $tallest + 0.5}]
        }
    }
    set height $y

    # devices and their stubs
    load $cell
    set wires {}
    foreach item $stack index [lsearch -all $stack *] {
        if {[lindex $item 0] ne "row"} continue
        lassign $item - row_name type tap_net gates devices
        set below [expr {$index - 1}]
        set above [expr {$index + 1}]
        lassign [expr {$gates eq "up" ? [list $above $below] : [list $below $above]}] gate_channel drain_channel
        set x [expr {$axis - [row_width $devices] / 2.0}]
        foreach device $devices {
            lassign $device label model kind west gate east flip
            lassign $::size($kind) w l
            set device_gates $gates
            set device_gate_channel $gate_channel
            set device_drain_channel $drain_channel
            if {$flip eq "flip"} {
                set device_gates [expr {$gates eq "up" ? "down" : "up"}]
                lassign [list $drain_channel $gate_channel] device_gate_channel device_drain_channel
            }
            set name [device $model $w $l $device_gates]
            set origin_x [expr {$x - [get $name left]}]
            set origin_y [expr {$base($index) - [get $name bottom]}]
            place $cell $name $origin_x $origin_y
            load $cell
            set contact_y [expr {$origin_y + ([get $name sd_low] + [get $name sd_high]) / 2}]
            set terminals [list \
                $west [expr {$origin_x + [get $name west]}] $contact_y $device_drain_channel \
                $east [expr {$origin_x + [get $name east]}] $contact_y $device_drain_channel \
                $gate [expr {$origin_x + [get $name gate_x]}] [expr {$origin_y + [get $name gate_y]}] $device_gate_channel]
            foreach {net terminal_x terminal_y channel} $terminals {
                if {![info exists track_y($channel,$net)]} {
                    error "$label: no $net track in the channel beside $row_name"
                }
                set target $track_y($channel,$net)
                if {[info exists extra($channel,$net)]} {
                    set target [lindex [lsort -command [list nearer $terminal_y] [list $target {*}$extra($channel,$net)]] 0]
                }
                set low [expr {min($terminal_y, $target - 0.16)}]
                set high [expr {max($terminal_y, $target + 0.16)}]
                rect m1 [expr {$terminal_x - $stub / 2}] $low [expr {$terminal_x + $stub / 2}] $high
                via1 $terminal_x $target
                lappend stubs($channel,$net) $terminal_x
                lappend wires [list $net $terminal_x $low $high $label]
            }
            set x [expr {$x + [get $name right] - [get $name left] + $::gap}]
        }

        # body tap, tied at the tile's left edge to the nearest track of its net
        if {$type eq "p"} {
            tap_strip nsd nsc $tap($index) $width 0.25
            rect nwell 0 [lindex $well($index) 0] $width [lindex $well($index) 1]
        } else {
            tap_strip psd psc $tap($index) $width 0.25
        }
        set targets {}
        foreach channel [list $below $above] {
            if {[info exists track_y($channel,$tap_net)]} {lappend targets $track_y($channel,$tap_net)}
        }
        if {![llength $targets]} {error "$row_name: no $tap_net track beside its tap"}
        set target [lindex [lsort -command [list nearer $tap($index)] $targets] 0]
        mcon 0.4 $tap($index)
        rect m1 [expr {0.4 - $stub / 2}] [expr {min($tap($index), $target - 0.16)}] [expr {0.4 + $stub / 2}] [expr {max($tap($index), $target + 0.16)}]
        via1 0.4 $target
    }

    # stubs of different nets must not meet
    load $cell
    set clashes {}
    foreach a $wires {
        foreach b $wires {
            lassign $a net_a x_a low_a high_a label_a
            lassign $b net_b x_b low_b high_b label_b
            if {abs($x_a - $x_b) >= 0.4 || ![overlaps $low_a $high_a $low_b $high_b 0.14]} continue
            if {$net_a ne $net_b} {
                lappend clashes "$label_a ($net_a) and $label_b ($net_b)"
            } elseif {$x_a < $x_b} {
                # close stubs of one net are joined, to leave no notch between them
                rect m1 [expr {$x_a - $stub / 2}] [expr {max($low_a, $low_b)}] [expr {$x_b + $stub / 2}] [expr {min($high_a, $high_b)}]
            }
        }
    }
    if {[llength $clashes]} {error "metal1 stubs meet: [join $clashes {, }]"}

    # spines: fixed ones first, then pairs and twins, then the rest
    set spines {}
    foreach {net offset} $fixed_spines {
        set ys $all_y($net)
        set spine_x($net) [expr {$axis + $offset}]
        lappend spines [list [expr {$axis + $offset}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] $height]
    }
    foreach {net inset} $supply_spines {
        set ys $all_y($net)
        foreach x [list $inset [expr {$width - $inset}]] {
            lappend spine_x($net) $x
            lappend spines [list $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
        }
    }
    set order {}
    foreach {first second} $pairs {
        if {$first ni [dict keys $fixed_spines]} {lappend order [list $first $second]}
    }
    foreach net $twins {
        if {![dict exists $supply_spines $net]} {lappend order [list $net $net]}
    }
    foreach net [lsort [array names net_tracks]] {
        if {$net in $pairs || $net in $twins || [dict exists $fixed_spines $net]} continue
        lappend order [list $net]
    }
    set candidates {}
    for {set step [expr {-int(($axis - 0.5) / 0.35)}]} {$step <= int(($axis - 0.5) / 0.35)} {incr step} {
        lappend candidates [expr {$axis + $step * 0.35}]
    }
    foreach group $order {
        set net [lindex $group 0]
        set channels [lsort -unique $net_tracks($net)]
        if {[llength $channels] < 2} continue
        set ys $all_y($net)
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set best {}
        foreach x $candidates {
            set places [list $x]
            if {[llength $group] == 2} {
                set mirror [expr {2 * $axis - $x}]
                if {abs($mirror - $x) < 0.64} continue
                lappend places $mirror
            }
            # a spine beside another couples to it over their common length
            set free 1
            set cost 0
            foreach place $places {
                foreach other $spines {
                    lassign $other other_x other_low other_high
                    if {![overlaps $low $high $other_low $other_high 0.35]} continue
                    set distance [expr {abs($place - $other_x)}]
                    if {$distance < 0.64} {set free 0}
                    set common [expr {min($high, $other_high) - max($low, $other_low)}]
                    set cost [expr {$cost + max(0, $common) * max(0, 1.4 - $distance)}]
                }
            }
            if {!$free} continue
            foreach member $group place $places {
                foreach channel $channels {
                    if {[info exists star($channel,$member)]} {
                        set cost [expr {$cost - 0.001 * abs($place - $axis)}]
                        continue
                    }
                    set xs [side_of $stubs($channel,$member) $place $axis [expr {$member in $::twins}]]
                    if {![llength $xs]} continue
                    set cost [expr {$cost + max(0, [tcl::mathfunc::min {*}$xs] - $place, $place - [tcl::mathfunc::max {*}$xs]) + 0.01 * abs($place - [tcl::mathfunc::max {*}$xs] / 2 - [tcl::mathfunc::min {*}$xs] / 2)}]
                }
            }
            if {![llength $best] || $cost < [lindex $best 0]} {set best [list $cost $places]}
        }
        if {![llength $best]} {error "no room for the spine of $group"}
        foreach member $group place [lindex $best 1] {
            lappend spine_x($member) $place
            lappend spines [list $place $low $high]
        }
    }

    # tracks
    foreach key [array names track_y] {
        lassign [split $key ,] channel net
        if {[info exists star($key)]} {
            set span($key) [list 0 $width]
            continue
        }
        if {![info exists stubs($key)]} {error "$net has a track but no stub in channel $channel"}
        set xs $stubs($key)
        if {[info exists spine_x($net)]} {lappend xs {*}$spine_x($net)}
        set span($key) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]

        # A twin's track is cut at the axis, each half reaching its own spine, except in the
        # channel with most of its stubs, which joins the two.
        if {$net ni $twins || ![info exists spine_x($net)]} continue
        set join {}
        foreach other [lsort -unique $net_tracks($net)] {
            if {[info exists star($other,$net)]} {
                set join star
                break
            }
            if {![llength $join] || [llength $stubs($other,$net)] > [llength $stubs($join,$net)]} {
                set join $other
            }
        }
        if {$channel == $join} continue
        set halves {}
        foreach place $spine_x($net) {
            set xs [side_of $stubs($key) $place $axis 1]
            if {![llength $xs]} continue
            lappend xs $place
            lappend halves [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
        }
        set span($key) [lindex $halves 0]
        if {[llength $halves] > 1} {set half($key) [lindex $halves 1]}
    }
    foreach {first second} $pairs {
        foreach channel [lsort -unique $net_tracks($first)] {
            if {![info exists span($channel,$second)]} continue
            lassign $span($channel,$first) left_a right_a
            lassign $span($channel,$second) left_b right_b
            set left [expr {min($left_a, 2 * $axis - $right_b)}]
            set right [expr {max($right_a, 2 * $axis - $left_b)}]
            set span($channel,$first) [list $left $right]
            set span($channel,$second) [list [expr {2 * $axis - $right}] [expr {2 * $axis - $left}]]
            if {$track_y($channel,$first) == $track_y($channel,$second) && $right > $axis - 0.07 && $left < $axis + 0.07} {
                error "$first and $second share a level in channel $channel but cross the axis"
            }
        }
    }
    foreach key [array names span] {
        lassign $span($key) left right
        set y $track_y($key)
        rect m2 $left [expr {$y - $track / 2}] $right [expr {$y + $track / 2}]
        lassign [split $key ,] channel net
        set ::column_track($net) [list [expr {($left + $right) / 2}] $y]
        if {[info exists star($key)]} {set ::global_track($net) $y}
        if {[info exists extra($key)]} {
            foreach y $extra($key) {rect m2 $left [expr {$y - $track / 2}] $right [expr {$y + $track / 2}]}
        }
        if {[info exists half($key)]} {
            lassign $half($key) left right
            rect m2 $left [expr {$y - $track / 2}] $right [expr {$y + $track / 2}]
        }
    }

    # spines, with a via at each of their tracks; the bitlines and source line run on to the array
    foreach net [array names spine_x] {
        set ys [lsort -real $all_y($net)]
        set high [expr {[dict exists $fixed_spines $net] ? $height : [lindex $ys end] + 0.2}]
        foreach x $spine_x($net) {
            rect m3 [expr {$x - $spine / 2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $spine / 2}] $high
            foreach y $ys {via2 $x $y}
        }
    }
    return $height
}

# the stubs on the same side of the axis as a twin's spine, or all of them
proc side_of {xs place axis twin} {
    if {!$twin} {return $xs}
    set side {}
    foreach x $xs {
        if {($x - $axis) * ($place - $axis) > 0} {lappend side $x}
    }
    return $side
}

proc nearer {origin a b} {
    expr {abs($a - $origin) < abs($b - $origin) ? -1 : 1}
}

# ---------------------------------------------------------------- core

proc tile_width {} {
    set widest 0
    foreach item $::stack {
        if {[lindex $item 0] eq "row"} {
            set widest [expr {max($widest, [row_width [lindex $item 5]])}]
        }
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
    lassign $column_track(SA_OUT) x y
    port_label SA$index [expr {($index + 1) * $width + $x}] $y
}

select top cell
puts "pt_core: [box width] x [box height] um"
cellname delete (UNNAMED)
gds write pt_core
writeall force
quit -noprompt
