# Tyrlux comparator layout, run by "make layout" (magic -dnull -noconsole, sky130A rc file)

file mkdir build/layout
cd build/layout
set devices {}

# Each P row sits on its vdda tap rail with gate contacts on top and each N row hangs
# under its vssa rail with gate contacts underneath, so a P/N pair shares one gate
# channel. The block is mirrored about x = 0, with rp and the p trim on the left.

# one kit device; x y is the centre of its diffusion, side is where its gate contacts go
proc device {name model w l nf x y side} {
    lappend ::devices [list $name $model $w $l $nf $x $y $side]
}

# source/drain and gate contact centres, read back from the generated cell (units of 5 nm)
proc contacts {cell} {
    set file [open $cell.mag]
    set section ""
    set gates {}
    set strips {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\w+) >>} $line -> section]} continue
        if {[lindex $line 0] ne "rect"} continue
        lassign [lrange $line 1 4] x0 y0 x1 y1
        switch $section {
            polycont {lappend gates [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]}
            ndiffc - pdiffc {lappend strips [list [expr {($x0 + $x1) / 400.0}] [expr {$y0 / 200.0}] [expr {$y1 / 200.0}]]}
        }
    }
    close $file
    return [list [lsort -real -index 0 $gates] [lsort -real -index 0 $strips]]
}

# the generator moves the box into each new cell, so every cell is made before the top cell is loaded
proc place_devices {} {
    set cells {}
    foreach d $::devices {
        lassign $d name model w l nf x y side
        set top [expr {$side eq "top"}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]]
        load $cell
        save $cell
        lappend cells $cell
    }
    cellname create tyrlux_comparator
    load tyrlux_comparator
    box values 0 0 0 0
    foreach d $::devices cell $cells {
        lassign $d name model w l nf x y side
        lassign [contacts $cell] gates strips
        set first [lindex $strips 0]
        set centre [expr {([lindex $first 1] + [lindex $first 2]) / 2.0}]
        set dx [expr {$x - ([lindex $strips 0 0] + [lindex $strips end 0]) / 2.0}]
        set dy [expr {$y - $centre}]
        box position ${dx}um ${dy}um
        getcell $cell child 0 0
        identify $name
        # m1 of a strip reaches 60 nm past its contacts
        set ::strip($name) {}
        foreach s $strips {
            lassign $s sx sy0 sy1
            lappend ::strip($name) [list [expr {$sx + $dx}] [expr {$sy0 + $dy - 0.06}] [expr {$sy1 + $dy + 0.06}]]
        }
        set ::gate($name) {}
        foreach g $gates {
            lappend ::gate($name) [list [expr {[lindex $g 0] + $dx}] [expr {[lindex $g 1] + $dy}]]
        }
    }
}

# terminal accessors: strip i (0 = leftmost) and gate contact i
proc sx {name i} { lindex $::strip($name) $i 0 }
proc sbot {name i} { lindex $::strip($name) $i 1 }
proc stop {name i} { lindex $::strip($name) $i 2 }
proc gx {name {i 0}} { lindex $::gate($name) $i 0 }
proc gy {name {i 0}} { lindex $::gate($name) $i 1 }

# drawing primitives, um
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc hwire {layer width x0 x1 y} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer width x y0 y1} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# via1 with its pads stretched vertically, which suits the vertical strips
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# tap rails: diffusion, contacts, li and an m1 rail 0.48 um high
proc tap_rail {kind x0 x1 y} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    rect $cont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
}

proc rail {x0 x1 y} {
    hwire m1 0.48 $x0 $x1 $y
}

# port label on metal at x y
proc pin {name layer x y} {
    box position ${x}um ${y}um
    box size 0 0
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Logic gates
#   Two columns 1.2 um apart, B at x0 and A at x0 + 1.2 s (s = -1 mirrors the gate).
#   The series pair runs rail - A - mid - B - Y and the parallel pair sits under the same
#   gate lines. Y leaves on m2 at x0 - 0.22 s; inputs land on m2 in the gate channel,
#   A on its gate line and B on a short jog to x0 + 0.5 s.
set pitch_gate 1.2
set after {}

proc gate {kind name x0 s row wp wn pmodel nmodel {input_via 1}} {
    lassign $::rows($row) ptop nbot
    set columns [expr {$kind eq "inv" ? {b} : {b a}}]
    foreach col $columns {
        set x [expr {$col eq "b" ? $x0 : $x0 + $s * $::pitch_gate}]
        device ${name}_p$col $pmodel $wp 0.15 1 $x [expr {$ptop - $wp / 2.0}] top
        device ${name}_n$col $nmodel $wn 0.15 1 $x [expr {$nbot + $wn / 2.0}] bottom
    }
    lappend ::after [list gate_wires $kind $name $x0 $s $row $input_via]
}

# strip of a device on the -s side (lo) or the +s side (hi)
proc lo {name s} { expr {$s > 0 ? 0 : 1} }
proc hi {name s} { expr {$s > 0 ? 1 : 0} }

proc to_rail {name i y} {
    if {$y < [sbot $name $i]} {
        vwire m1 0.23 [sx $name $i] $y [stop $name $i]
    } else {
        vwire m1 0.23 [sx $name $i] [sbot $name $i] $y
    }
}

proc centre {name} {
    expr {([sbot $name 0] + [stop $name 0]) / 2.0}
}

proc gate_wires {kind name x0 s row input_via} {
    lassign $::rows($row) ptop nbot vdd vss
    set channel [expr {($ptop + $nbot) / 2.0}]
    set xy [expr {$x0 - $s * 0.22}]
    set columns [expr {$kind eq "inv" ? {b} : {b a}}]
    foreach col $columns {
        vwire m1 0.2 [gx ${name}_p$col] [gy ${name}_p$col] [gy ${name}_n$col]
    }
    # input B (or the inverter's input) on a jog, A on its line
    if {$input_via} {
        hwire m1 0.2 $x0 [expr {$x0 + $s * 0.5}] $channel
        via1 [expr {$x0 + $s * 0.5}] $channel
    }
    if {$kind eq "inv"} {
        to_rail ${name}_pb [hi ${name}_pb $s] $vdd
        to_rail ${name}_nb [hi ${name}_nb $s] $vss
        via1 $xy [centre ${name}_pb]
        via1 $xy [centre ${name}_nb]
        vwire m2 0.2 $xy [centre ${name}_pb] [centre ${name}_nb]
        return
    }
    via1 [expr {$x0 + $s * $::pitch_gate}] $channel
    if {$kind eq "nor"} {
        set series p
        set parallel n
        set series_rail $vdd
        set parallel_rail $vss
    } else {
        set series n
        set parallel p
        set series_rail $vss
        set parallel_rail $vdd
    }
    set b ${name}_${series}b
    set a ${name}_${series}a
    to_rail $a [hi $a $s] $series_rail
    hwire m1 0.2 [sx $b [hi $b $s]] [sx $a [lo $a $s]] [centre $b]
    set pb ${name}_${parallel}b
    set pa ${name}_${parallel}a
    to_rail $pb [lo $pb $s] $parallel_rail
    to_rail $pa [hi $pa $s] $parallel_rail
    set ybridge [centre $pb]
    hwire m1 0.32 [sx $pb [hi $pb $s]] [sx $pa [lo $pa $s]] $ybridge
    via1 $xy [centre $b]
    via1 [expr {$x0 + $s * 0.6}] $ybridge
    vwire m2 0.2 $xy [centre $b] $ybridge
    hwire m2 0.2 $xy [expr {$x0 + $s * 0.6}] $ybridge
}

# gate terminals: output x, input A and B points in the channel
proc gate_y {x0 s} { expr {$x0 - $s * 0.22} }
proc gate_a {x0 s} { expr {$x0 + $s * $::pitch_gate} }
proc gate_b {x0 s} { expr {$x0 + $s * 0.5} }
proc channel {row} {
    lassign $::rows($row) ptop nbot
    expr {($ptop + $nbot) / 2.0}
}

# Rows: P diffusion top, N diffusion bottom, vdda rail, vssa rail
set rows(trim)   {1.0 2.6 0.0 3.6}
set rows(core)   {9.4 11.4 7.3 13.45}
set rows(gating) {26.0 27.6 23.5 29.15}
set edge 13.95

# Trim switches: tb = NOR(trim, pwr_dn), bit order from the axis out 3 4 2 1 0
set trim_x {3 -2.8 4 -5.2 2 -7.6 1 -10.0 0 -12.4}
foreach {bit x} $trim_x {
    gate nor tp$bit $x 1 trim 0.42 0.42 pfet_01v8_hvt nfet_01v8
    gate nor tn$bit [expr {-$x}] -1 trim 0.42 0.42 pfet_01v8_hvt nfet_01v8
}

# Trim capacitors: gate on rp or rn, source and drain on tb; bit 4 alone in the lower row
set cap_row(4) {4.2 4.71}
foreach bit {3 2 1 0} { set cap_row($bit) {5.7 6.21} }
set cap_x {4 5.745 3 3.545 2 7.535 1 9.875 0 11.39}
foreach {bit x} $cap_x {
    set y [lindex $cap_row($bit) 1]
    device cp$bit nfet_01v8 0.42 0.26 [expr {1 << $bit}] [expr {-$x}] $y top
    device cn$bit nfet_01v8 0.42 0.26 [expr {1 << $bit}] $x $y top
}

# Latch core, left half drawn for rp (g = -1) and mirrored for rn
foreach {g p n} {-1 p n 1 n p} {
    device lat_p$p pfet_01v8 1.5 0.3 1 [expr {$g * 1.0}] 8.65 top
    device lat_n$p nfet_01v8_lvt 1.5 0.3 1 [expr {$g * 1.0}] 12.15 bottom
    device rst_r$p pfet_01v8 0.6 0.15 1 [expr {$g * 2.2}] 9.1 top
    device rst_d$p pfet_01v8 0.6 0.15 1 [expr {$g * 3.63}] 9.1 top
}

# output buffers: set = INV(rp) on the right, clr = INV(rn) on the left
gate inv buf_n -4.7 1 core 1.26 0.42 pfet_01v8 nfet_01v8 0
gate inv buf_p 4.7 -1 core 1.26 0.42 pfet_01v8 nfet_01v8 0

# Input pair ABBA with dummies, tail in the middle
foreach {name x} {dum_l -4.5 in_p1 -3.0 in_n1 -1.5 in_n2 1.5 in_p2 3.0 dum_r 4.5} {
    device $name nfet_01v8_lvt 4 0.5 1 $x 16.0 top
}
device tail nfet_01v8 1 0.5 1 0 17.5 top

# Clock and enable gating, SR latch and output inverter
gate inv pd -7.78 1 gating 0.42 0.42 pfet_01v8_hvt nfet_01v8
gate nand en -6.18 1 gating 0.42 0.42 pfet_01v8_hvt nfet_01v8
gate nand ck -3.78 1 gating 1 1 pfet_01v8_hvt nfet_01v8
gate inv eni -1.38 1 gating 0.42 0.42 pfet_01v8 nfet_01v8
gate inv phi 0.22 1 gating 2 1 pfet_01v8_hvt nfet_01v8
gate nor sr_set 3.62 1 gating 1.5 0.42 pfet_01v8_hvt nfet_01v8
gate nor sr_clr 6.02 1 gating 1.5 0.42 pfet_01v8_hvt nfet_01v8
gate inv out 8.42 1 gating 1 0.42 pfet_01v8 nfet_01v8

place_devices
foreach command $after { eval $command }

# Wells, taps and supply rails
rect nwell -13.1 -0.385 13.1 1.6
rect nwell -5.4 6.9 5.4 10.0
rect nwell -8.7 23.1 9.4 26.6
tap_rail n -12.9 12.9 0.0
tap_rail p -12.9 12.9 3.6
tap_rail n -5.1 5.1 7.3
tap_rail p -5.1 5.1 13.45
tap_rail n -8.5 9.2 23.5
tap_rail p -8.5 9.2 29.15

# vdda rails end on the left strap and vssa rails on the right one
rail -$edge 13.1 0.0
rail -$edge 5.3 7.3
rail -$edge 9.4 23.5
rail -13.1 $edge 3.6
rail -5.3 $edge 13.45
rail -8.7 $edge 29.15
set strap [expr {$edge - 0.25}]
vwire m1 0.5 -$strap -0.24 23.74
vwire m1 0.5 $strap 3.36 29.39

# Trim wiring: pwr_dn bus in the gate channel, trim inputs from the bottom edge
set trim_channel [channel trim]
hwire m3 0.4 -13.3 12.9 $trim_channel
foreach {bit x} $trim_x {
    foreach {side s} {p 1 n -1} {
        set x0 [expr {$s * $x}]
        via2 [gate_b $x0 $s] $trim_channel
        vwire m2 0.2 [gate_a $x0 $s] -0.6 $trim_channel
        set trim_port($side$bit) [gate_a $x0 $s]
    }
}

# Trim capacitors: source/drain strips joined underneath, gates joined on top
foreach {bit x} $cap_x {
    set bar [lindex $cap_row($bit) 0]
    foreach {side g} {p -1 n 1} {
        set cap c$side$bit
        set last [expr {(1 << $bit)}]
        for {set i 0} {$i <= $last} {incr i} {
            vwire m1 0.23 [sx $cap $i] $bar [stop $cap $i]
        }
        set tb [gate_y [expr {-$g * [dict get $trim_x $bit]}] [expr {-$g}]]
        set x0 [sx $cap 0]
        set x1 [sx $cap $last]
        hwire m1 0.32 [expr {min($x0, $tb)}] [expr {max($x1, $tb)}] $bar
        via1 $tb $bar
        vwire m2 0.2 $tb [centre t${side}${bit}_nb] $bar
    }
}
foreach {side g} {p -1 n 1} {
    foreach row {4 3} {
        set far [expr {$row == 4 ? "c${side}4" : "c${side}0"}]
        set y [gy $far]
        set outer [expr {$g < 0 ? [gx $far 0] : [gx $far end]}]
        hwire m1 0.23 [expr {$g * 0.705}] $outer $y
        via1 [expr {$g * 0.705}] $y
    }
}

# Latch core
#   rp runs on m2 at x = -0.705 from the trim gates up to the latch drains and crosses
#   to the rn-side gate lines on m1 at y = 10.65; rn mirrors it, crossing at 10.2.
#   The two crossings have equal length.
set phi_y [gy rst_rp]
foreach {g p n cross} {-1 p n 10.65 1 n p 10.2} {
    set inner [expr {$g < 0 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    set spine [expr {$g * 0.705}]

    # supplies
    to_rail lat_p$p $outer 7.3
    to_rail rst_r$p $outer 7.3
    to_rail rst_d$p $inner 7.3

    # regeneration node
    vwire m2 0.2 $spine [gy c${p}4] [centre lat_n$p]
    via1 $spine [centre rst_r$p]
    via1 $spine [centre lat_n$p]
    via1 [sx rst_r$p $inner] [centre rst_r$p]
    hwire m2 0.2 [sx rst_r$p $inner] $spine [centre rst_r$p]
    set hop [expr {$g * 0.35}]
    hwire m2 0.32 $spine $hop $cross
    via1 $hop $cross
    hwire m1 0.2 $hop [expr {-$g * 4.7}] $cross
    vwire m1 0.2 [gx lat_p$p] [gy lat_p$p] [gy lat_n$p]

    # di node: reset drain, latch source and the input drains above. Both lines climb
    # to the di_n bar so that di_p and di_n get the same length of wire.
    set di [expr {$g * 3.85}]
    via1 $di [centre rst_d$p]
    vwire m2 0.2 $di [centre rst_d$p] 16.5
    via1 [sx lat_n$p $outer] [centre lat_n$p]
    hwire m2 0.2 $di [sx lat_n$p $outer] [centre lat_n$p]

    # reset gates on the phi bar
    set jog [expr {$g * 2.9}]
    hwire m1 0.2 [gx rst_d$p] $jog $phi_y
    via12 $jog $phi_y
    via12 [gx rst_r$p] $phi_y
}
hwire m3 0.4 -2.9 2.9 $phi_y

# Input pair: tail, di_n and di_p bars over the devices
set tail_y 17.5
set din_y 16.5
set dip_y 15.5
foreach name {in_p1 in_n2} { via1 [sx $name 1] $tail_y }
foreach name {in_n1 in_p2} { via1 [sx $name 0] $tail_y }
via1 [sx tail 1] $tail_y
hwire m2 0.2 [sx in_p1 1] [sx in_p2 0] $tail_y
to_rail tail 0 13.45
via1 [sx in_n1 1] $din_y
via1 [sx in_n2 0] $din_y
hwire m2 0.2 [sx in_p1 0] 3.85 $din_y
via1 [sx in_p1 0] $dip_y
via1 [sx in_p2 1] $dip_y
hwire m2 0.2 -3.85 [sx in_p2 1] $dip_y

# dummies tied to vssa
foreach name {dum_l dum_r} {
    rect m1 [expr {[sx $name 0] - 0.115}] [expr {[stop $name 0] - 0.05}] \
        [expr {[sx $name 1] + 0.115}] [expr {[gy $name] + 0.115}]
    to_rail $name 0 13.45
    to_rail $name 1 13.45
}

# input gates: in_n bar at 19.1 leaves to the right on m3, in_p bar at 19.7 to the left on m2
set in_n_y 19.1
set in_p_y 19.7
foreach name {in_n1 in_n2} {
    via1 [gx $name] [gy $name]
    vwire m2 0.2 [gx $name] [gy $name] $in_n_y
}
hwire m2 0.2 [gx in_n1] [gx in_n2] $in_n_y
via2 [gx in_n2] $in_n_y
hwire m3 0.4 [gx in_n2] $edge $in_n_y
foreach name {in_p1 in_p2} {
    via1 [gx $name] [gy $name]
    vwire m2 0.2 [gx $name] [gy $name] $in_p_y
}
hwire m2 0.2 -$edge [gx in_p2] $in_p_y

# phi: one m3 line on the axis from the phi inverter down to the tail and the reset gates
via12 0 [gy tail]

# Buffer outputs climb to the gating tracks: clr on m3 left of the in_p bar, set past in_n
set clr_x [gate_y -4.7 1]
set set_x [gate_y 4.7 -1]
vwire m2 0.2 $clr_x [centre buf_n_nb] $in_n_y
via2 $clr_x $in_n_y
vwire m3 0.4 $clr_x $in_n_y 20.5
vwire m2 0.2 $set_x [centre buf_p_nb] 20.0
via2 $set_x 20.0

# Gating tracks under the gate row: outputs drop on m3 from 22.9, inputs from the channel
set gating_channel [channel gating]
set drop 22.9
set tracks {
    pd_b  22.3 {pd out} {en a}
    en    22.3 {eni out} {ck a}
    en_b  21.7 {en out} {eni b}
    q_b   21.7 {sr_set out} {sr_clr b out b}
    clk_n 21.1 {ck out} {phi b}
    q     21.1 {sr_clr out} {sr_set b}
    clr   20.5 {} {sr_clr a}
}
proc gating_x {gate pin} {
    set x0 [dict get {pd -7.78 en -6.18 ck -3.78 eni -1.38 phi 0.22 sr_set 3.62 sr_clr 6.02 out 8.42} $gate]
    switch $pin {
        out {gate_y $x0 1}
        a {gate_a $x0 1}
        b {gate_b $x0 1}
    }
}
proc gating_out {gate} {
    set x [gating_x $gate out]
    vwire m2 0.2 $x $::drop [centre ${gate}_pb]
    via2 $x $::drop
    return $x
}
foreach {net y from to} $tracks {
    set xs {}
    if {$from ne ""} {
        set x [gating_out [lindex $from 0]]
        vwire m3 0.4 $x $y $drop
        via2 $x $y
        lappend xs $x
    } else {
        lappend xs $clr_x
        via2 $clr_x $y
    }
    foreach {unit pin} $to {
        set x [gating_x $unit $pin]
        via2 $x $gating_channel
        vwire m3 0.4 $x $y $gating_channel
        via2 $x $y
        lappend xs $x
    }
    hwire m2 0.2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# phi runs straight down the axis; set comes straight up to its NOR
set phi_x [gating_out phi]
vwire m3 0.4 $phi_x $phi_y $drop
via2 [gating_x sr_set a] $gating_channel
vwire m3 0.4 $set_x 20.0 $gating_channel

# gating inputs from the ports
set top 29.8
foreach {unit port} {en cmp_en ck clk} {
    set x [gating_x $unit b]
    via2 $x $gating_channel
    vwire m3 0.4 $x $gating_channel $top
    set port_at($port) [list m3 $x [expr {$top - 0.2}]]
}
set x [gating_x pd b]
via2 $x $gating_channel
vwire m3 0.4 $x $trim_channel $gating_channel
set x [gating_x out out]
vwire m2 0.2 $x [centre out_nb] $top
set port_at(cmp) [list m2 $x [expr {$top - 0.2}]]

# Ports
foreach bit {4 3 2 1 0} {
    pin trim_p$bit m2 $trim_port(p$bit) -0.5
    pin trim_n$bit m2 $trim_port(n$bit) -0.5
}
foreach name {cmp_en clk cmp} {
    lassign $port_at($name) layer x y
    pin $name $layer $x $y
}
pin in_p m2 [expr {0.2 - $edge}] $in_p_y
pin in_n m3 [expr {$edge - 0.2}] $in_n_y
pin pwr_dn m3 -13.1 $trim_channel
pin vdda m1 -$strap 12.0
pin vssa m1 $strap 12.0

cellname delete (UNNAMED)
writeall force
gds write tyrlux_comparator.gds
quit -noprompt
