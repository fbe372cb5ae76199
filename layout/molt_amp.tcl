# MOLT amplifier layout

# Device sizes
# name: type, total width (um), length (um), fingers, as in spice/molt_amp.sp
# and spice/molt_trim_dac.sp
array set size {
    xmbias   {nmos 10   4    5}
    xmtail   {nmos 6    4    3}
    xm1      {nmos 10   3    2}
    xm2      {nmos 10   3    2}
    xm3      {pmos 20   2    2}
    xm4      {pmos 20   2    2}
    xmen6    {pmos 8    0.13 1}
    xm6      {pmos 64   0.5  8}
    xmc7     {nmos 8    1    4}
    xm7      {nmos 16   1    8}
    xmen7    {nmos 8    0.13 4}
    xmenr    {pmos 1    0.13 1}
    xmr      {pmos 8    0.5  1}
    xmrl     {nmos 0.5  2    1}
    xmrc     {nmos 8    1    4}
    xmrn     {nmos 2    1    1}
    xmenrn   {nmos 1    0.13 1}
    xbypass  {nmos 1    0.13 1}
    xccyn    {nmos 2    0.13 1}
    xccyp    {pmos 4    0.13 1}
    xpkyn    {nmos 0.5  0.13 1}
    xpkyp    {pmos 0.5  0.13 1}
    xmpark   {pmos 6.6  2    1}
    xmparkn  {nmos 1    4    1}
    xmpbias  {pmos 2.4  3    1}
    xmpbiasn {nmos 1    4    1}
    xmcasp   {pmos 1.2  3    1}
    xmcasn   {nmos 0.5  10   1}
    xmcasl   {nmos 2    1    1}
    xeqp     {pmos 1    0.5  1}
    xmen8    {pmos 2    0.13 1}
    xm8      {pmos 16   0.5  2}
    xmc8     {pmos 2    0.5  1}
    xmc9     {nmos 2    1    1}
    xm9      {nmos 4    1    2}
    xmen9    {nmos 2    0.13 1}
    xmbias_p {pmos 35   4    70}
    xunit    {pmos 0.5  4    1}
    xsw      {pmos 0.3  0.13 1}
}

# Filter resistor and capacitors
# The six 480 um segments of xrf1 to xrf6 are drawn as bars of rf_bar um in
# series, and LVS merges them back into one chain from rep to sink.
set rf_width 0.5
set rf_length [expr {6 * 480.0}]
set rf_bar 60.0
set cap_side 51.6

# Layout pitches
set pitch 0.5
set gap 1.0
set out_dir [pwd]

# Grid and box helpers
proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Read back a generated cell
# The generators give no geometry back, so the contact and poly rectangles are
# taken from the saved .mag file, in um about the cell's origin.
proc read_cell {cell} {
    global out_dir
    set file [open [file join $out_dir $cell.mag]]
    set text [read $file]
    close $file
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} {
        set unit [expr {0.01 * $a / $b}]
    }
    set layer ""
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                           [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $found
}

proc by_x {a b} {
    return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : ([lindex $a 0] > [lindex $b 0] ? 1 : 0)}]
}

proc extent {found layers} {
    set box {}
    foreach layer $layers {
        if {![dict exists $found $layer]} continue
        foreach r [dict get $found $layer] {
            if {$box eq ""} { set box $r; continue }
            lassign $box a b c d
            lassign $r e f g h
            set box [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
        }
    }
    return $box
}

# Make one transistor cell
# Gate contacts are drawn below the fingers only, so every source and drain is
# reached from above and every gate from below.
proc mos_cell {key fingers} {
    global size geometry
    lassign $size($key) type width length total
    set finger [expr {double($width) / $total}]
    set cell [string map {. p} "${type}_w${finger}_l${length}_f${fingers}"]
    if {[info exists geometry($cell)]} { return $cell }
    load $cell -silent
    box values 0 0 0 0
    set params [list w $finger l $length nf $fingers guard 0 topc 0 botc 1 \
                    viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 1]
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] $params]
    save $cell
    set found [read_cell $cell]
    set strips [lsort -command by_x [dict get $found [string index $type 0]diffc]]
    set gates [lsort -command by_x [dict get $found polycont]]
    set body [extent $found [list ${type} [string index $type 0]diff poly polycont metal1 [string index $type 0]diffc]]
    if {[llength $strips] != $fingers + 1 || [llength $gates] != $fingers} {
        error "$cell: expected [expr {$fingers + 1}] contact columns and $fingers gate contacts"
    }
    set geometry($cell) [dict create type $type strips $strips gates $gates body $body]
    return $cell
}

# Rows of transistors
# An item is {key fingers strip-nets gate-nets}; one gate net joins all gates.
set rows {}
proc row {type items} {
    global rows
    lappend rows [dict create type $type items $items]
}

# bias, tail and input pair
# xm1 and xm2 share one diffusion as A B B A around the tail, with dummies.
row nmos {
    {xm1      1 {vss vss} vss}
    {xm1      4 {x tail y tail x} {inn inp inp inn}}
    {xm1      1 {vss vss} vss}
    {xmtail   3 {tail vss tail vss} ibias}
    {xmbias   5 {ibias vss ibias vss ibias vss} ibias}
    {xmpbiasn 1 {pbias vss} ibias}
    {xmparkn  1 {park vss} ibias}
    {xmcasn   1 {cas low} cas}
    {xmcasl   1 {low vss} low}
}

# sink with its replica, cascodes and switches
# xmrn sits between the two halves of xm7, and xmrc between the halves of xmc7.
row nmos {
    {xccyn    1 {ccy y} calb}
    {xpkyn    1 {ccy park} cal}
    {xm7      1 {vss vss} vss}
    {xm7      4 {d7 s7 d7 s7 d7} sink}
    {xmrn     1 {drep srn} rep}
    {xm7      4 {d7 s7 d7 s7 d7} sink}
    {xm7      1 {vss vss} vss}
    {xmc7     1 {vss vss} vss}
    {xmc7     2 {pgate d7 pgate} cas}
    {xmrc     2 {rep drep rep} cas}
    {xmrc     2 {rep drep rep} cas}
    {xmc7     2 {pgate d7 pgate} cas}
    {xmc7     1 {vss vss} vss}
    {xmen7    4 {s7 vss s7 vss s7} calb}
    {xmenrn   1 {srn vss} vdd}
    {xmrl     1 {top rep} top}
    {xbypass  1 {rep sink} cal}
    {xmc9     1 {cmp d9} cas}
    {xm9      2 {d9 s9 d9} sink}
    {xmen9    1 {s9 vss} cal}
}

# mirror load, output and comparator stages
row pmos {
    {xm3      1 {vdd vdd} vdd}
    {xm3      4 {x vdd y vdd x} x}
    {xm3      1 {vdd vdd} vdd}
    {xccyp    1 {ccy y} cal}
    {xpkyp    1 {ccy park} calb}
    {xmpark   1 {park vdd} park}
    {xeqp     1 {cmp y} eqb}
    {xmr      1 {top sr} x}
    {xmenr    1 {sr vdd} vss}
    {xm6      8 {pgate s6 pgate s6 pgate s6 pgate s6 pgate} y}
    {xmen6    1 {s6 vdd} cal}
    {xm8      2 {d8 s8 d8} y}
    {xmen8    1 {s8 vdd} calb}
    {xmc8     1 {cmp d8} low}
    {xmpbias  1 {pbias vdd} pbias}
    {xmcasp   1 {cas vdd} pbias}
}

# DAC steering switches
set items {}
for {set bit 0} {$bit < 7} {incr bit} {
    lappend items [list xsw 1 [list x n$bit] tb$bit] [list xsw 1 [list y n$bit] t$bit]
}
lappend items {xsw 1 {y nh} calb} {xsw 1 {vss nh} cal}
row pmos $items

# DAC unit array
# 198 active units (127 binary, the half step and the 70 bias fingers) sit in
# 11 rows of 18 in point-symmetric pairs, ordered by distance from the centre.
# Pair i of the binary groups goes to bit 6 minus its count of trailing zeros,
# so every group is spread evenly over the radius and centred. The bias fingers
# take the outer pairs, and a ring of dummy units surrounds the array.
set dac_rows 11
set dac_cols 18
set pairs {}
for {set r 0} {$r < $dac_rows} {incr r} {
    for {set c 0} {$c < $dac_cols} {incr c} {
        set twin_r [expr {$dac_rows - 1 - $r}]
        set twin_c [expr {$dac_cols - 1 - $c}]
        if {$r * $dac_cols + $c < $twin_r * $dac_cols + $twin_c} {
            set dr [expr {$r - ($dac_rows - 1) / 2.0}]
            set dc [expr {$c - ($dac_cols - 1) / 2.0}]
            lappend pairs [list [expr {$dr * $dr + $dc * $dc}] [expr {atan2($dr, $dc)}] $r $c $twin_r $twin_c]
        }
    }
}
set pairs [lsort -real -index 1 $pairs]
set pairs [lsort -real -index 0 $pairs]
array set dac_net {}
set index 0
foreach pair $pairs {
    lassign $pair distance angle r c twin_r twin_c
    if {$index == 0} {
        set dac_net($r,$c) n0
        set dac_net($twin_r,$twin_c) nh
    } elseif {$index < 64} {
        set zeros 0
        while {($index >> $zeros) % 2 == 0} { incr zeros }
        set dac_net($r,$c) n[expr {6 - $zeros}]
        set dac_net($twin_r,$twin_c) n[expr {6 - $zeros}]
    } else {
        set dac_net($r,$c) tbias
        set dac_net($twin_r,$twin_c) tbias
    }
    incr index
}
set count [dict create]
foreach key [array names dac_net] { dict incr count $dac_net($key) }
puts "DAC units per net: $count"

set dummy_row {}
for {set c -1} {$c <= $dac_cols} {incr c} { lappend dummy_row {xunit 1 {vdd vdd} vdd} }
row pmos $dummy_row
for {set r 0} {$r < $dac_rows} {incr r} {
    set items [list {xunit 1 {vdd vdd} vdd}]
    for {set c 0} {$c < $dac_cols} {incr c} {
        lappend items [list xunit 1 [list $dac_net($r,$c) vdd] tbias]
    }
    lappend items {xunit 1 {vdd vdd} vdd}
    row pmos $items
}
row pmos $dummy_row

# Start the top cell
load molt_amp -silent
set nets {}
proc use_net {net} {
    global nets
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
}

# Make the device cells and place them in x
set row_data {}
foreach row $rows {
    set x 1.5
    set placed {}
    set top 0.0
    foreach item [dict get $row items] {
        lassign $item key fingers strip_nets gate_nets
        set cell [mos_cell $key $fingers]
        load molt_amp -silent
        lassign [dict get $geometry($cell) body] bx1 by1 bx2 by2
        set origin_x [snap [expr {$x - $bx1}]]
        set pc_bottom [lindex [lindex [dict get $geometry($cell) gates] 0] 1]
        set origin_y [snap [expr {0.6 - $pc_bottom}]]
        foreach s [dict get $geometry($cell) strips] {
            set top [expr {max($top, $origin_y + max([lindex $s 3], [lindex $s 1] + 0.36))}]
        }
        set top [expr {max($top, $origin_y + $by2)}]
        lappend placed [list $cell $origin_x $origin_y $strip_nets $gate_nets]
        foreach net [concat $strip_nets $gate_nets] { use_net $net }
        set x [expr {$origin_x + $bx2 + $gap}]
    }
    lappend row_data [dict create type [dict get $row type] placed $placed width $x device_top $top]
}
# eq reaches no device in the schematic, but it is a port and needs its label
foreach net {vdd vss rep sink ccy pgate eq} { use_net $net }

# Trunk positions
# Every net has a vertical Metal4 trunk left of the rows, and the supplies are
# wider. The high-impedance nets take the trunks nearest the rows and a free
# track on each side in the channels, to keep their wiring capacitance low.
set quiet {x y pgate cmp inp inn ccy sink}
set trunk_x [dict create]
set trunk_w [dict create]
set cursor 0.0
set order [concat $quiet [lsort [lmap net $nets {expr {$net in [concat $quiet vdd vss] ? [continue] : $net}}]] vdd vss]
foreach net $order {
    set w [expr {$net in {vdd vss} ? 2.0 : 0.2}]
    dict set trunk_w $net $w
    dict set trunk_x $net [expr {$cursor - $w / 2.0}]
    set cursor [expr {$cursor - $w - 0.3}]
}
set x_rows 2.0
puts "Trunk area [expr {-$cursor}] um wide for [llength $nets] nets"

# Terminals of each row
# up: sources, drains and the tap, reached from the channel above the row
# down: gates, reached from the channel below the row
set terminals {}
foreach data $row_data {
    set up {}
    set down {}
    foreach p [dict get $data placed] {
        lassign $p cell ox oy strip_nets gate_nets
        set ox [expr {$ox + $x_rows}]
        set strips [dict get $geometry($cell) strips]
        foreach s $strips net $strip_nets {
            lassign $s x1 y1 x2 y2
            set pad_top [expr {max($y2, $y1 + 0.36)}]
            lappend up [list $net [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + $y1}] [expr {$oy + $pad_top}]]
        }
        set gates [dict get $geometry($cell) gates]
        if {[llength $gate_nets] == 1} {
            set middle [lindex $gates [expr {[llength $gates] / 2}]]
            lappend down [list $gate_nets [expr {$ox + ([lindex $middle 0] + [lindex $middle 2]) / 2.0}] \
                              [expr {$oy + [lindex $middle 3]}] [expr {$ox + [lindex [lindex $gates 0] 0]}] \
                              [expr {$ox + [lindex [lindex $gates end] 2]}] [expr {$oy + [lindex $middle 1]}]]
        } else {
            foreach g $gates net $gate_nets {
                lassign $g x1 y1 x2 y2
                lappend down [list $net [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + $y2}] \
                                  [expr {$ox + $x1}] [expr {$ox + $x2}] [expr {$oy + $y1}]]
            }
        }
    }
    lappend terminals [dict create up $up down $down]
}

# Vertical stack of channels and rows
proc unique_nets {list} {
    set found {}
    foreach t $list {
        if {[lindex $t 0] ni $found} { lappend found [lindex $t 0] }
    }
    return $found
}

set y 0.0
set row_y {}
set channels {}
set count [llength $row_data]
for {set k 0} {$k <= $count} {incr k} {
    set lower {}
    set upper {}
    if {$k > 0} {
        set lower [unique_nets [concat [dict get [lindex $terminals [expr {$k - 1}]] up] \
                                    [list [list [expr {[dict get [lindex $row_data [expr {$k - 1}]] type] eq "nmos" ? "vss" : "vdd"}]]]]]
    }
    if {$k < $count} {
        set upper [unique_nets [dict get [lindex $terminals $k] down]]
    }
    set tracks [dict create]
    set t [expr {$y + 0.6}]
    foreach half {lower upper} {
        foreach net [set $half] {
            if {$net in $quiet} {
                set t [expr {$t + $pitch}]
                dict set tracks $half,$net $t
                set t [expr {$t + 2 * $pitch}]
            } else {
                dict set tracks $half,$net $t
                set t [expr {$t + $pitch}]
            }
        }
        set t [expr {$t + 0.6}]
    }
    set t [expr {$t - 0.6}]
    lappend channels $tracks
    set y [expr {$t + 0.6}]
    if {$k < $count} {
        lappend row_y $y
        set data [lindex $row_data $k]
        set y [snap [expr {$y + [dict get $data device_top] + 2.0}]]
    }
}

# Via and wire helpers
set trunk_span [dict create]
proc trunk_touch {net y} {
    global trunk_span
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] lo hi
        dict set trunk_span $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set trunk_span $net [list $y $y]
    }
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set track_ends [dict create]
proc track_reach {key x} {
    global track_ends
    if {![dict exists $track_ends $key] || [dict get $track_ends $key] < $x} {
        dict set track_ends $key $x
    }
}

# Draw rows, stubs and taps
load molt_amp -silent
set k 0
foreach data $row_data term $terminals base $row_y {
    set type [dict get $data type]
    set below [lindex $channels $k]
    set above [lindex $channels [expr {$k + 1}]]

    # place the devices
    foreach p [dict get $data placed] {
        lassign $p cell ox oy
        box values [snap [expr {$ox + $x_rows}]]um [snap [expr {$oy + $base}]]um \
                   [snap [expr {$ox + $x_rows}]]um [snap [expr {$oy + $base}]]um
        getcell $cell child 0 0
    }

    # sources and drains up to the channel above
    foreach t [dict get $term up] {
        lassign $t net x y1 pad_top
        set y1 [expr {$y1 + $base}]
        set pad_top [expr {$pad_top + $base}]
        set track [dict get $above lower,$net]
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $pad_top
        set via_y [expr {$pad_top - 0.15}]
        via via1 $x $via_y
        rect metal2 [expr {$x - 0.1}] [expr {$via_y - 0.15}] [expr {$x + 0.1}] [expr {$track + 0.15}]
        via via2 $x $track
        track_reach [expr {$k + 1}],lower,$net $x
    }

    # gates down to the channel below
    foreach t [dict get $term down] {
        lassign $t net x pc_top bar_x1 bar_x2 pc_bottom
        set pc_top [expr {$pc_top + $base}]
        set pc_bottom [expr {$pc_bottom + $base}]
        set track [dict get $below upper,$net]
        rect metal1 [expr {$bar_x1 - 0.05}] $pc_bottom [expr {$bar_x2 + 0.05}] $pc_top
        rect metal1 [expr {$x - 0.15}] [expr {$pc_top - 0.32}] [expr {$x + 0.15}] $pc_top
        set via_y [expr {$pc_top - 0.13}]
        via via1 $x $via_y
        rect metal2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$via_y + 0.15}]
        via via2 $x $track
        track_reach $k,upper,$net $x
    }

    # tap strip above the devices
    set x1 $x_rows
    set x2 [expr {$x_rows + [dict get $data width]}]
    set tap_y [expr {$base + [dict get $data device_top] + 0.6}]
    if {$type eq "nmos"} {
        set supply vss
        rect psd $x1 $tap_y $x2 [expr {$tap_y + 0.6}]
        rect psc [expr {$x1 + 0.1}] [expr {$tap_y + 0.15}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.45}]
    } else {
        set supply vdd
        rect nwell [expr {$x1 - 0.6}] $base [expr {$x2 + 0.6}] [expr {$tap_y + 1.0}]
        rect nsd $x1 $tap_y $x2 [expr {$tap_y + 0.6}]
        rect nsc [expr {$x1 + 0.1}] [expr {$tap_y + 0.15}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.45}]
    }
    set x [expr {$x1 + 0.4}]
    set track [dict get $above lower,$supply]
    via via1 $x [expr {$tap_y + 0.3}]
    rect metal2 [expr {$x - 0.1}] [expr {$tap_y + 0.15}] [expr {$x + 0.1}] [expr {$track + 0.15}]
    via via2 $x $track
    track_reach [expr {$k + 1}],lower,$supply $x
    incr k
}

# Draw the channel tracks
set k 0
foreach tracks $channels {
    dict for {key track} $tracks {
        set net [lindex [split $key ,] 1]
        if {![dict exists $track_ends $k,$key]} continue
        set x_end [dict get $track_ends $k,$key]
        set x_trunk [dict get $trunk_x $net]
        rect metal3 [expr {$x_trunk - 0.15}] [expr {$track - 0.1}] [expr {$x_end + 0.15}] [expr {$track + 0.1}]
        via via3 $x_trunk $track
        trunk_touch $net $track
    }
    incr k
}

# Right-hand column
# The filter resistor and the two capacitors stand right of the rows, and reach
# their trunks in Metal5, which nothing else uses below the capacitors.
set widest 0.0
foreach data $row_data { set widest [expr {max($widest, [dict get $data width])}] }
set column_x [expr {$x_rows + $widest + 5.0}]

# Metal5 line from x to a trunk
proc metal5_line {net x y} {
    global trunk_x
    set x_trunk [dict get $trunk_x $net]
    rect metal5 [expr {$x_trunk - 0.3}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    via via4 $x_trunk $y
    trunk_touch $net $y
}

# Filter resistor bars in series
set bars [expr {int(round($rf_length / $rf_bar))}]
load rf_bars -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $rf_width l $rf_bar nx $bars bar 0 guard 0 vias 0 doports 1]]
save rf_bars
set found [read_cell rf_bars]
set heads [lsort -command by_x [dict get $found polycont]]
lassign [extent $found {poly ppolyres polycont}] rx1 ry1 rx2 ry2
load molt_amp -silent
set res_x [snap [expr {$column_x - $rx1}]]
set res_y [snap [expr {[lindex $row_y 0] - $ry1}]]
box values ${res_x}um ${res_y}um ${res_x}um ${res_y}um
getcell rf_bars child 0 0
set tops {}
set bottoms {}
foreach h $heads {
    if {[lindex $h 1] > 0} { lappend tops $h } else { lappend bottoms $h }
}

# join neighbouring bars, bottoms then tops in turn
for {set i 0} {$i < $bars - 1} {incr i} {
    set ends [expr {$i % 2 == 0 ? $bottoms : $tops}]
    lassign [lindex $ends $i] ax1 ay1 ax2 ay2
    lassign [lindex $ends [expr {$i + 1}]] bx1 by1 bx2 by2
    rect metal1 [expr {$res_x + $ax1 - 0.05}] [expr {$res_y + $ay1}] [expr {$res_x + $bx2 + 0.05}] [expr {$res_y + $ay2}]
}

# chain ends up to Metal5, rep first
set wire_y [expr {$res_y + $ry2 + 1.5}]
foreach net {rep sink} end [list [lindex $tops 0] [lindex $tops end]] {
    lassign $end ex1 ey1 ex2 ey2
    set x [expr {$res_x + ($ex1 + $ex2) / 2.0}]
    set top [expr {$res_y + $ey2}]
    rect metal1 [expr {$x - 0.15}] [expr {$res_y + $ey1}] [expr {$x + 0.15}] [expr {$top + 0.2}]
    via via1 $x [expr {$top + 0.05}]
    rect metal2 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$wire_y + 0.2}]
    via via2 $x $wire_y
    rect metal3 [expr {$x - 0.2}] [expr {$wire_y - 0.2}] [expr {$x + 0.2}] [expr {$wire_y + 0.2}]
    via via3 $x $wire_y
    rect metal4 [expr {$x - 0.2}] [expr {$wire_y - 0.2}] [expr {$x + 0.2}] [expr {$wire_y + 0.2}]
    via via4 $x $wire_y
    metal5_line $net [expr {$x + 0.3}] $wire_y
    set wire_y [expr {$wire_y + 1.5}]
}

# MIM capacitors above the resistor
load cap_mim -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_side l $cap_side doports 1]]
save cap_mim
set found [read_cell cap_mim]
lassign [extent $found {metal5}] cx1 cy1 cx2 cy2
lassign [extent $found {mimcapcontact}] tx1 ty1 tx2 ty2
load molt_amp -silent
set cap_x [snap [expr {$column_x + 4.0 - $cx1}]]
set cap_y [snap [expr {$wire_y + 4.0 - $cy1}]]
foreach {top bottom} {ccy pgate sink vss} {
    box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
    getcell cap_mim child 0 0
    set left [expr {$cap_x + $cx1}]

    # top plate out to the left in TopMetal1, down through TopVia1
    set y [expr {$cap_y + 10.0}]
    set x [expr {$left - 2.0}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$cap_x + $tx1 + 3.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    metal5_line $top $x $y

    # bottom plate straight out to the left
    set y [expr {$cap_y - 10.0}]
    metal5_line $bottom [expr {$left + 1.0}] $y

    set cap_y [snap [expr {$cap_y + ($cy2 - $cy1) + 4.0}]]
}

# Draw the trunks and label every net on them
foreach net $nets {
    if {![dict exists $trunk_span $net]} { trunk_touch $net 0.0 }
}
dict for {net span} $trunk_span {
    lassign $span lo hi
    set x [dict get $trunk_x $net]
    set w [dict get $trunk_w $net]
    rect metal4 [expr {$x - $w / 2.0}] [expr {$lo - 0.6}] [expr {$x + $w / 2.0}] [expr {$hi + 0.6}]
    box values [snap [expr {$x - 0.1}]]um [snap $lo]um [snap [expr {$x + 0.1}]]um [snap [expr {$lo + 0.2}]]um
    label $net c metal4
}

# Write the layout
select top cell
puts "CELL BOX [box values]"
save molt_amp
gds write molt_amp_magic.gds
puts "LAYOUT WRITTEN"
quit -noprompt
