# iq_integrator layout from the kit's generators, run by `make layout` in build/layout

# device sizes: type, w, l, fingers
# The generator takes w a finger, so the boost (w=24 nf=6 in the schematic) is six
# fingers of 4 um.
set sizes {
    copy     {nfet 3.5  3   1}
    lcopy    {nfet 0.96 3   1}
    fcopy    {nfet 2.63 3   1}
    follower {nfet 3    1   1}
    kcasc    {nfet 12   1   1}
    lcasc    {nfet 0.86 1   1}
    fcasc    {nfet 2.15 1   1}
    clamp    {nfet 0.5  0.5 1}
    source   {pfet 4    2   1}
    boost    {pfet 4    2   6}
    image    {pfet 8    2   1}
    limage   {pfet 1.1  4   1}
    fimage   {pfet 2.15 2   1}
    cmoff    {pfet 0.5  0.5 1}
}
set mim_side 35.5

# grid
set ring_gap 0.6
set track_pitch 0.6
set trunk_pitch 0.8
set g_trunk_pitch 2.0
set mim_gap 4.0

# G rows: dummy, k, k, f, shunt, cm, l, k, k, dummy; the n half is the mirror image
proc grow {half kcopies lcopy} {
    set knet nk_[string range $kcopies end-1 end]
    set lnet nl_[string range $lcopy end-1 end]
    set row [list \
        [list dummy copy vss vss] \
        [list ${kcopies}_0 copy vss $knet] \
        [list ${kcopies}_1 copy vss $knet] \
        [list xfcopy_$half fcopy vss nf_$half] \
        [list xshunt_$half copy vss x_$half] \
        [list xcmcopy_$half copy vss ncm_$half] \
        [list $lcopy lcopy vss $lnet] \
        [list ${kcopies}_2 copy vss $knet] \
        [list ${kcopies}_3 copy vss $knet] \
        [list dummy copy vss vss]]
    if {[string index $half 1] eq "n"} {
        set mirrored {}
        foreach device [lreverse $row] {
            lassign $device name size left right
            lappend mirrored [list $name $size $right $left]
        }
        set row $mirrored
    }
    return [list g_$half $row]
}

# rows from the bottom, in two stacks side by side: gate net, then devices as
# name, size, left net, right net
set rows(n) [list \
    [list pd [list \
        {xclamp_ip clamp vss g_ip} {xclamp_qp clamp vss g_qp} \
        {xclamp_qn clamp g_qn vss} {xclamp_in clamp g_in vss}]] \
    [grow ip xkcopy_qn xlcopy_in] \
    [grow qp xkcopy_ip xlcopy_qn] \
    [grow qn xkcopy_in xlcopy_qp] \
    [grow in xkcopy_qp xlcopy_ip] \
    [list vcasc [list \
        {dummy follower vss vss} \
        {xfollower_ip follower x_ip g_ip} {xcmcasc_ip follower ncm_ip cm_i} \
        {xfollower_qp follower x_qp g_qp} {xcmcasc_qp follower ncm_qp cm_q} \
        {xcmcasc_qn follower cm_q ncm_qn} {xfollower_qn follower g_qn x_qn} \
        {xcmcasc_in follower cm_i ncm_in} {xfollower_in follower g_in x_in} \
        {dummy follower vss vss}]] \
    [list vcasc [list \
        {xkcasc_ip kcasc nk_ip g_ip} {xfcasc_ip fcasc nf_ip lf_ip} {xlcasc_ip lcasc nl_ip g_ip} \
        {xkcasc_qp kcasc nk_qp g_qp} {xfcasc_qp fcasc nf_qp lf_qp} {xlcasc_qp lcasc nl_qp g_qp} \
        {xlcasc_qn lcasc g_qn nl_qn} {xfcasc_qn fcasc lf_qn nf_qn} {xkcasc_qn kcasc g_qn nk_qn} \
        {xlcasc_in lcasc g_in nl_in} {xfcasc_in fcasc lf_in nf_in} {xkcasc_in kcasc g_in nk_in}]]]
set rows(p) [list \
    [list vbp [list \
        {dummy source vdd vdd} \
        {xsource_ip source vdd g_ip} {xsource_qp source vdd g_qp} \
        {xsource_qn source g_qn vdd} {xsource_in source g_in vdd} \
        {dummy source vdd vdd}]] \
    [list vbst [list \
        {xboost_ip boost vdd g_ip} {xboost_qp boost vdd g_qp} \
        {xboost_qn boost vdd g_qn} {xboost_in boost vdd g_in}]] \
    [list cm_i [list \
        {dummy fimage vdd vdd} \
        {xfimage_ip fimage vdd lf_ip} {xlimage_ip limage vdd g_ip} \
        {xkimage_qp_0 image vdd g_qp} {xkimage_qn_0 image vdd g_qn} \
        {xcmdiode_i image vdd cm_i} \
        {xkimage_qn_1 image g_qn vdd} {xkimage_qp_1 image g_qp vdd} \
        {xlimage_in limage g_in vdd} {xfimage_in fimage lf_in vdd} \
        {dummy fimage vdd vdd}]] \
    [list cm_q [list \
        {dummy fimage vdd vdd} \
        {xfimage_qp fimage vdd lf_qp} {xlimage_qp limage vdd g_qp} \
        {xkimage_ip_0 image vdd g_ip} {xkimage_in_0 image vdd g_in} \
        {xcmdiode_q image vdd cm_q} \
        {xkimage_in_1 image g_in vdd} {xkimage_ip_1 image g_ip vdd} \
        {xlimage_qn limage g_qn vdd} {xfimage_qn fimage lf_qn vdd} \
        {dummy fimage vdd vdd}]] \
    [list pdb [list {xcmoff_i cmoff vdd cm_i} {xcmoff_q cmoff cm_q vdd}]]]

# MIM array, top row first: ip, in, qp, qn as a Latin square
set mim_rows {
    {ip in qp qn}
    {qp qn ip in}
    {qn qp in ip}
    {in ip qn qp}
}

# trunks beside each stack, inner first; the nets that both stacks use have a trunk on
# each side of the gap between them, joined above the rows
set trunks(n,left) {x_qp x_qn x_ip x_in ncm_qp ncm_qn ncm_ip ncm_in nk_qp nk_qn nk_ip nk_in nl_qp nl_qn nl_ip nl_in nf_qp nf_qn nf_ip nf_in vcasc pd}
set trunks(n,right) {vss g_qp g_qn g_ip g_in cm_i cm_q lf_qp lf_qn lf_ip lf_in}
set trunks(p,left) {g_in g_ip g_qn g_qp cm_q cm_i lf_in lf_ip lf_qn lf_qp}
set trunks(p,right) {vdd vbp vbst pdb}
set shared {cm_i cm_q lf_qp lf_qn lf_ip lf_in}
set ports {vdd vss g_ip g_in g_qp g_qn lf_ip lf_in lf_qp lf_qn vbp vbst vcasc pd pdb}

# painting; not named snap, because the kit's generators call Magic's own snap
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.19; square m3 $x $y 0.19; square via2 $x $y 0.14 }
proc tab {x1 y1 x2 y2} { rect m4 $x1 $y1 $x2 $y2 }
proc via3 {x y} { square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16 }

# device footprint from the generator's own geometry, gate contact on top only
proc footprint {size} {
    global sizes
    lassign [dict get $sizes $size] type w l nf
    set pitch [expr {$l + 0.29}]
    set half_width [expr {$nf * $pitch / 2.0 + 0.57}]
    if {$type eq "nfet"} {
        set half_height [expr {$w / 2.0 + 0.63}]
        set strip_low [expr {-$w / 2.0 - 0.155}]
        set pad_low [expr {$w / 2.0 + 0.005}]
    } else {
        set half_height [expr {$w / 2.0 + 0.655}]
        set strip_low [expr {-$w / 2.0 - 0.18}]
        set pad_low [expr {$w / 2.0 + 0.025}]
    }
    return [dict create type $type w $w l $l nf $nf pitch $pitch half_width $half_width \
        half_height $half_height strip_low $strip_low pad_low $pad_low]
}

proc place {name size x y} {
    set f [footprint $size]
    set type sky130_fd_pr__[dict get $f type]_01v8
    set parameters [dict create w [dict get $f w] l [dict get $f l] nf [dict get $f nf] \
        guard 1 topc 1 botc 0 viagl 100]
    set p [magic::gencell_defaults $type sky130 $parameters]
    set p [sky130::${type}_check $p]
    set cell [magic::gencell_makecell sky130::$type {*}$p]
    getcell $cell child 0 0 parent ${x}um ${y}um
    if {$name ne "dummy"} { identify $name }
}

# terminals waiting for their tracks: stack,channel -> list of {net x y0}, y0 being
# where the metal1 stub or riser leaves the device
array set terminals {}
proc terminal {stack channel net x y0} {
    global terminals
    lappend terminals($stack,$channel) [list $net $x $y0]
}

# rows
set supply(nfet) vss
set supply(pfet) vdd
foreach stack {n p} {
    set row_heights($stack) {}
    set row_widths($stack) {}
    foreach row $rows($stack) {
        lassign $row gate devices
        set height 0
        set width 0
        foreach device $devices {
            set f [footprint [lindex $device 1]]
            set height [expr {max($height, 2 * [dict get $f half_height])}]
            set width [expr {$width + 2 * [dict get $f half_width] + $ring_gap}]
        }
        lappend row_heights($stack) $height
        lappend row_widths($stack) [expr {$width - $ring_gap}]
    }
    set stack_width($stack) [tcl::mathfunc::max {*}$row_widths($stack)]
}

# tracks of each channel: the gate of the row below first, then the row above's drains and sources
foreach stack {n p} {
    set row_count($stack) [llength $rows($stack)]
    for {set channel 0} {$channel <= $row_count($stack)} {incr channel} {
        set nets {}
        if {$channel > 0} { lappend nets gate:[lindex $rows($stack) [expr {$channel - 1}] 0] }
        if {$channel < $row_count($stack)} {
            set devices [lindex $rows($stack) $channel 1]
            set type [dict get [footprint [lindex $devices 0 1]] type]
            lappend nets $supply($type)
            foreach device $devices {
                foreach net [lrange $device 2 3] {
                    if {$net ni $nets} { lappend nets $net }
                }
            }
        }
        set tracks($stack,$channel) $nets
    }
}

load iq_integrator

# across: left trunks, n stack, the gap's trunks, p stack, right trunks
proc pitch_after {net} {
    global trunk_pitch g_trunk_pitch
    if {[string match g_* $net]} { return $g_trunk_pitch }
    if {$net eq "vss"} { return 1.5 }
    return $trunk_pitch
}
set x 0.0
foreach net $trunks(n,left) { set x [expr {$x + [pitch_after $net]}] }
set stack_left(n) [expr {$x + 0.4}]
set x [expr {$stack_left(n) + $stack_width(n) + 1.2}]
foreach net $trunks(n,right) {
    set trunk_x(n:$net) $x
    set x [expr {$x + [pitch_after $net]}]
}
foreach net [lreverse $trunks(p,left)] {
    set trunk_x(p:$net) $x
    set x [expr {$x + [pitch_after $net]}]
}
set stack_left(p) [expr {$x + 0.4}]
set x [expr {$stack_left(p) + $stack_width(p) + 1.2}]
foreach net $trunks(p,right) {
    set trunk_x(p:$net) $x
    set x [expr {$x + [pitch_after $net]}]
}
set block_width $x
set x [expr {$stack_left(n) - 1.2}]
foreach net $trunks(n,left) {
    set trunk_x(n:$net) $x
    set x [expr {$x - [pitch_after $net]}]
}

# centre the block under the array
set shift [expr {-$block_width / 2.0}]
foreach key [array names trunk_x] { set trunk_x($key) [expr {$trunk_x($key) + $shift}] }
foreach stack {n p} { set stack_left($stack) [expr {$stack_left($stack) + $shift}] }

# vertical stack
set port_y 0.0
set block_top 0.0
foreach stack {n p} {
    set y [expr {$port_y + 1.0}]
    for {set channel 0} {$channel <= $row_count($stack)} {incr channel} {
        set channel_low($stack,$channel) $y
        set y [expr {$y + 0.5 + $track_pitch * [llength $tracks($stack,$channel)]}]
        if {$channel < $row_count($stack)} {
            set row_low($stack,$channel) $y
            set y [expr {$y + [lindex $row_heights($stack) $channel] + 0.3}]
        }
    }
    set block_top [expr {max($block_top, $y)}]
}
proc track_y {key net} {
    global tracks channel_low track_pitch
    set index [lsearch -exact $tracks($key) $net]
    return [expr {$channel_low($key) + 0.5 + $track_pitch * $index}]
}

# devices, stubs and gate risers
set well_rows {}
foreach stack {n p} {
    for {set index 0} {$index < $row_count($stack)} {incr index} {
        lassign [lindex $rows($stack) $index] gate devices
        set width [lindex $row_widths($stack) $index]
        set x [expr {$stack_left($stack) + ($stack_width($stack) - $width) / 2.0}]
        set y0 $row_low($stack,$index)
        set well_left $x
        foreach device $devices {
            lassign $device name size left right
            set f [footprint $size]
            dict with f {}
            set xc [expr {$x + $half_width}]
            set yc [expr {$y0 + $half_height}]
            place $name $size $xc $yc

            # guard ring to its supply
            set ring_x [expr {$xc - $half_width}]
            rect m1 [expr {$ring_x - 0.16}] [expr {$y0 + 0.3}] [expr {$ring_x + 0.16}] [expr {$y0 - 0.1}]
            terminal $stack $index $supply($type) $ring_x [expr {$y0 - 0.1}]

            # drains and sources, alternating across fingers
            for {set strip 0} {$strip <= $nf} {incr strip} {
                set sx [expr {$xc - $nf * $pitch / 2.0 + $strip * $pitch}]
                set net [expr {$strip % 2 == 0 ? $left : $right}]
                set top [expr {$yc + $strip_low + 0.1}]
                rect m1 [expr {$sx - 0.16}] $top [expr {$sx + 0.16}] [expr {$y0 - 0.1}]
                terminal $stack $index $net $sx [expr {$y0 - 0.1}]
            }

            set pad_x [expr {$nf * $pitch / 2.0 - 0.165}]
            if {$name eq "dummy"} {
                # gate to the left strip, so the dummy is shorted on its supply
                set sx [expr {$xc - $nf * $pitch / 2.0}]
                rect m1 [expr {$sx - 0.115}] [expr {$yc + $pad_low - 0.4}] [expr {$xc - $pad_x + 0.3}] [expr {$yc + $pad_low + 0.23}]
            } else {
                if {$nf > 1} {
                    rect m1 [expr {$xc - $pad_x}] [expr {$yc + $pad_low}] [expr {$xc + $pad_x}] [expr {$yc + $pad_low + 0.23}]
                }
                set riser_x [expr {$nf % 2 == 0 ? $xc + $pitch / 2.0 : $xc}]
                set pad_top [expr {$yc + $pad_low + 0.23}]
                rect m1 [expr {$riser_x - 0.16}] [expr {$pad_top - 0.2}] [expr {$riser_x + 0.16}] [expr {$pad_top + 0.1}]
                terminal $stack [expr {$index + 1}] gate:$gate $riser_x $pad_top
            }
            set x [expr {$x + 2 * $half_width + $ring_gap}]
        }
        if {$type eq "pfet"} {
            lappend well_rows [list $well_left $y0 [expr {$x - $ring_gap}] [expr {$y0 + [lindex $row_heights($stack) $index]}]]
        }
    }
}

# one n-well over every p-channel row and the channels between them
set well_left 1e9; set well_right -1e9; set well_low 1e9; set well_high -1e9
foreach well $well_rows {
    lassign $well x1 y1 x2 y2
    set well_left [expr {min($well_left, $x1)}]
    set well_right [expr {max($well_right, $x2)}]
    set well_low [expr {min($well_low, $y1)}]
    set well_high [expr {max($well_high, $y2)}]
}
rect nwell [expr {$well_left - 0.3}] [expr {$well_low - 0.3}] [expr {$well_right + 0.3}] [expr {$well_high + 0.3}]

# MIM array above the block: bottom plates form one metal3 sheet
set unit_pitch [expr {$mim_side + $mim_gap}]
set array_side [expr {4 * $mim_side + 3 * $mim_gap}]
set level_pitch 2.0
set y [expr {$block_top + 1.0}]
foreach net $shared {
    set join_y($net) $y
    set y [expr {$y + 1.0}]
}
set transition_low [expr {$y + 1.0}]
set drop_y [expr {$transition_low + 4 * $level_pitch + 0.5}]
set sheet_low [expr {$drop_y + 1.75}]
set capm_low [expr {$sheet_low + 0.2}]
set capm_left [expr {-$array_side / 2.0}]
set sheet_left [expr {$capm_left - 0.2}]
set sheet_right [expr {-$sheet_left}]
set sheet_high [expr {$capm_low + $array_side + 0.2}]

# G lines along the array's sides, outside the sheet's keep-out
set side_x(g_qp) [expr {$sheet_left - 1.8}]
set side_x(g_qn) [expr {$sheet_left - 1.8 - $g_trunk_pitch}]
set side_x(g_ip) [expr {$sheet_right + 1.8}]
set side_x(g_in) [expr {$sheet_right + 1.8 + $g_trunk_pitch}]

# tracks: every terminal onto its track, every track onto its own stack's trunk
foreach key [lsort [array names terminals]] {
    set stack [lindex [split $key ,] 0]
    foreach net $tracks($key) {
        set trunk_net $stack:[expr {[string match gate:* $net] ? [string range $net 5 end] : $net}]
        set ty [track_y $key $net]
        set xs [list $trunk_x($trunk_net)]
        foreach terminal $terminals($key) {
            lassign $terminal tnet tx ty0
            if {$tnet ne $net} continue
            lappend xs $tx
            rect m1 [expr {$tx - 0.16}] $ty0 [expr {$tx + 0.16}] $ty
            via1 $tx $ty
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$ty - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$ty + 0.16}]
        via2 $trunk_x($trunk_net) $ty
        lappend trunk_ys($trunk_net) $ty
    }
}

# trunks, each port at the lower end of its first trunk
foreach key [lsort [array names trunk_ys]] {
    lassign [split $key :] stack net
    set x $trunk_x($key)
    set low [tcl::mathfunc::min {*}$trunk_ys($key)]
    set high [tcl::mathfunc::max {*}$trunk_ys($key)]
    if {$net in $ports && ![info exists labelled($net)]} {
        set labelled($net) 1
        set low $port_y
        via2 $x $port_y
        square m2 $x $port_y 0.3
        box values [grid [expr {$x - 0.3}]]um [grid [expr {$port_y - 0.3}]]um \
            [grid [expr {$x + 0.3}]]um [grid [expr {$port_y + 0.3}]]um
        label $net c m2
    }
    if {$net eq "vss"} { set high $sheet_low }
    if {$net in $shared} { set high $join_y($net) }
    set width [expr {$net eq "vss" ? 1.0 : 0.4}]
    rect m3 [expr {$x - $width / 2}] [expr {$low - 0.19}] [expr {$x + $width / 2}] [expr {$high + 0.19}]
    set trunk_low($key) $low
}

# shared nets joined across the gap between the stacks
foreach net $shared {
    set y $join_y($net)
    via3 $trunk_x(n:$net) $y
    via3 $trunk_x(p:$net) $y
    tab [expr {$trunk_x(n:$net) - 0.25}] [expr {$y - 0.25}] [expr {$trunk_x(p:$net) + 0.25}] [expr {$y + 0.25}]
}

# MIM units; the right half is mirrored so that no bottom-plate strip faces the right edge
# The generator clamps w and l to 30 um unless wmax and lmax say otherwise.
set p [magic::gencell_defaults sky130_fd_pr__cap_mim_m3_1 sky130 \
    [dict create w $mim_side l $mim_side wmax 40 lmax 40]]
set p [sky130::sky130_fd_pr__cap_mim_m3_1_check $p]
array set unit_count {ip 0 in 0 qp 0 qn 0}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set half [lindex $mim_rows $row $column]
        set cx [expr {$capm_left + $mim_side / 2.0 + $column * $unit_pitch}]
        set cy [expr {$capm_low + $array_side - $mim_side / 2.0 - $row * $unit_pitch}]
        set unit_x($row,$column) $cx
        set unit_y($row,$column) $cy
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
        if {$column < 2} {
            getcell $cell child 0 0 parent [grid [expr {$cx + 0.73}]]um [grid $cy]um
        } else {
            getcell $cell 0h child 0 0 parent [grid [expr {$cx - 0.73}]]um [grid $cy]um
        }
        identify xcap_${half}_$unit_count($half)
        incr unit_count($half)
    }
}
rect m3 $sheet_left $sheet_low $sheet_right $sheet_high

# top plates to the G trunks
set plate [expr {$mim_side / 2.0 - 0.195}]

# top row: up to its line over the array, nested so that no line crosses a trunk
array set top_level {ip 0 qp 1 in 2 qn 3}
for {set column 0} {$column < 4} {incr column} {
    set half [lindex $mim_rows 0 $column]
    set x $unit_x(0,$column)
    set ly [expr {$sheet_high + 1.8 + $top_level($half) * $level_pitch}]
    tab [expr {$x - 0.5}] [expr {$unit_y(0,$column) + $plate - 1.0}] [expr {$x + 0.5}] [expr {$ly + 0.25}]
    via3 $x $ly
    set tx $side_x(g_$half)
    rect m3 [expr {min($x, $tx) - 0.2}] [expr {$ly - 0.2}] [expr {max($x, $tx) + 0.2}] [expr {$ly + 0.2}]
    lappend side_ys(g_$half) $ly
}

# side units straight out, inner units through the gaps between rows
foreach row {1 2} {
    foreach column {0 3} {
        set half [lindex $mim_rows $row $column]
        set x $unit_x($row,$column)
        set y $unit_y($row,$column)
        set tx $side_x(g_$half)
        set edge [expr {$column == 0 ? $x - $plate + 1.0 : $x + $plate - 1.0}]
        tab $edge [expr {$y - 0.5}] $tx [expr {$y + 0.5}]
        via3 $tx $y
        lappend side_ys(g_$half) $y
    }
    foreach column {1 2} {
        set half [lindex $mim_rows $row $column]
        set x $unit_x($row,$column)
        set y $unit_y($row,$column)
        set tx $side_x(g_$half)
        if {$row == 1} {
            set gy [expr {$y + $mim_side / 2.0 + $mim_gap / 2.0}]
            tab [expr {$x - 0.5}] [expr {$y + $plate - 1.0}] [expr {$x + 0.5}] [expr {$gy + 0.3}]
        } else {
            set gy [expr {$y - $mim_side / 2.0 - $mim_gap / 2.0}]
            tab [expr {$x - 0.5}] [expr {$y - $plate + 1.0}] [expr {$x + 0.5}] [expr {$gy - 0.3}]
        }
        tab $x [expr {$gy - 0.3}] $tx [expr {$gy + 0.3}]
        via3 $tx $gy
        lappend side_ys(g_$half) $gy
    }
}

# bottom row: down past the sheet's keep-out to one metal4 line a G node, which
# joins the side line, the bottom unit and the trunk beside the rows
array set bottom_level {in 0 ip 1 qn 2 qp 3}
foreach half {ip in qp qn} {
    set ly [expr {$transition_low + $bottom_level($half) * $level_pitch}]
    set xs [list $side_x(g_$half) $trunk_x(n:g_$half) $trunk_x(p:g_$half)]
    for {set column 0} {$column < 4} {incr column} {
        if {[lindex $mim_rows 3 $column] ne $half} continue
        set x $unit_x(3,$column)
        tab [expr {$x - 0.5}] [expr {$unit_y(3,$column) - $plate + 1.0}] [expr {$x + 0.5}] [expr {$drop_y - 0.25}]
        via3 $x $drop_y
        rect m3 [expr {$x - 0.2}] $drop_y [expr {$x + 0.2}] $ly
        lappend xs $x
    }
    foreach x $xs { via3 $x $ly }
    tab [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ly - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ly + 0.25}]

    set x $side_x(g_$half)
    rect m3 [expr {$x - 0.2}] [expr {$ly - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$side_ys(g_$half)] + 0.2}]
    foreach stack {n p} {
        set x $trunk_x($stack:g_$half)
        rect m3 [expr {$x - 0.2}] [expr {$trunk_low($stack:g_$half) - 0.19}] [expr {$x + 0.2}] [expr {$ly + 0.2}]
    }
}

# checks
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "iq_integrator: DRC errors (Magic, full) $errors"
set bbox [box values]
puts "iq_integrator: bounding box $bbox (internal units)"

writeall force
gds write iq_integrator.gds
quit -noprompt
