# Bit column layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gw_bitcol.tcl
# Writes build/layout/gw_bitcol.gds.

# Devices sit in rows. Gates reach a channel of metal2 tracks above their row,
# sources and drains a channel below it, each by a metal1 stub. Nets that
# leave a channel climb to metal3 spines. Signal spines run over a terminal
# of their own net, and the supply spines on the left of the column.

set track_pitch 0.56
set track_width 0.30
set track_gap 0.70
set spine_pitch 0.80
set spine_width 0.40
set device_gap 0.60
set channel_clearance 0.45
set row_gap 0.50

set ports {wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
    pre_b iso iso_b wen din sae dout vdda vdd vss vpw}

# geometry helpers
# This must not be called snap: that would replace Magic's own snap command,
# which the device generators call, and every generated device would be lost.
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc centred_box {x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    box [on_grid [expr {$x - $half_width}]]um [on_grid [expr {$y - $half_height}]]um \
        [on_grid [expr {$x + $half_width}]]um [on_grid [expr {$y + $half_height}]]um
}

proc via1_at {x y} {
    centred_box $x $y 0.26 0.26
    paint via1
}

proc via2_at {x y} {
    centred_box $x $y 0.28 0.28
    sky130::via2_draw
}

proc mcon_at {x y} {
    centred_box $x $y 0.17 0.17
    sky130::mcon_draw vert
}

# Draw one tap of the given contact and diffusion types, with metal1 over it.
proc tap_at {contact diffusion x y} {
    centred_box $x $y 0.17 0.42
    paint $contact
    centred_box $x $y 0.17 0.58
    paint li
    centred_box $x $y 0.17 0.66
    paint $diffusion
    mcon_at $x $y
}

# device terminals, relative to the lower-left corner of a generated device
proc device_offset {type} {
    if {$type eq "pfet"} {return 0.18}
    return 0.0
}

proc device_width {type length} {
    if {$type eq "pfet"} {return [expr {0.94 + $length}]}
    return [expr {0.58 + $length}]
}

proc gate_pad_centre {type width} {
    set offset [device_offset $type]
    set diffusion_top [expr {$offset + 0.13 + $width}]
    if {$type eq "pfet"} {return [expr {$diffusion_top + 0.32}]}
    return [expr {$diffusion_top + 0.275}]
}

proc device_top {type width} {
    return [expr {[gate_pad_centre $type $width] + 0.15}]
}

proc m1_pad {x y} {
    centred_box $x $y 0.26 0.40
    paint m1
}

# Rows
# A row is a list of entries:
#   fet NAME TYPE W L GATE SOURCE DRAIN   a generated device, body from its well
#   ptap NET, ntap NET                     a tap, wired down to NET
#   link NET                               a metal1 strap joining NET in both channels
#   spine NET                              room for the spine of NET
#   tracks lower|upper NETS                a fixed order of tracks in a channel
#   tie NET X                              an existing li line at X tied to NET below the row

# Walk one row and return its stubs (channel net x y), with y above the row
# base. With draw set, also place its devices and taps.
proc row_stubs {row_name entries {draw 0} {base 0.0} {x 0.0}} {
    global device_gap
    set stubs {}
    foreach entry $entries {
        switch [lindex $entry 0] {
            fet {
                lassign $entry kind name type width length gate source drain
                if {$draw} {
                    box [on_grid $x]um [on_grid $base]um [on_grid $x]um [on_grid $base]um
                    magic::gencell sky130::sky130_fd_pr__${type}_01v8 ${row_name}_$name \
                        w $width l $length nf 1 m 1 guard 0 topc 1 botc 0
                }
                set offset [device_offset $type]
                set diffusion_bottom [expr {$offset + 0.13}]
                lappend stubs [list lower $source [expr {$x + $offset + 0.145}] $diffusion_bottom]
                lappend stubs [list lower $drain [expr {$x + $offset + 0.435 + $length}] $diffusion_bottom]
                lappend stubs [list upper $gate [expr {$x + $offset + 0.29 + $length / 2.0}] \
                    [gate_pad_centre $type $width]]
                set x [expr {$x + [device_width $type $length] + $device_gap}]
            }
            ptap - ntap {
                set net [lindex $entry 1]
                set tap_x [expr {$x + 0.3}]
                if {$draw} {
                    if {[lindex $entry 0] eq "ptap"} {
                        tap_at psc psd $tap_x [expr {$base + 0.5}]
                    } else {
                        tap_at nsc nsd $tap_x [expr {$base + 0.5}]
                    }
                }
                lappend stubs [list lower $net $tap_x 0.5]
                set x [expr {$x + 0.6 + $device_gap}]
            }
            link - spine {
                lappend stubs [list [lindex $entry 0] [lindex $entry 1] [expr {$x + 0.3}] 0]
                set x [expr {$x + 0.6 + $device_gap}]
            }
            tie {
                lappend stubs [list tie [lindex $entry 1] [lindex $entry 2] 0]
            }
        }
    }
    return $stubs
}

proc row_height {entries} {
    set height 0.8
    foreach entry $entries {
        if {[lindex $entry 0] eq "fet"} {
            lassign $entry kind name type width
            set height [expr {max($height, [device_top $type $width])}]
        }
    }
    return $height
}

proc row_right {stubs} {
    set right 0.0
    foreach stub $stubs {
        set right [expr {max($right, [lindex $stub 2])}]
    }
    return $right
}

# column contents
set cell_rows {}
for {set i 0} {$i < 16} {incr i} {
    lappend cell_rows [list cell$i [list \
        [list fet pu0 pfet 0.42 0.5 qb$i vdda q$i] \
        [list fet pu1 pfet 0.42 0.5 q$i vdda qb$i] \
        [list link q$i] \
        [list link qb$i] \
        [list fet ax0 nfet 0.42 0.15 wl$i bl q$i] \
        [list fet pd0 nfet 0.84 0.15 qb$i vss q$i] \
        [list fet pd1 nfet 0.84 0.15 q$i vss qb$i] \
        [list fet ax1 nfet 0.42 0.15 wl$i qb$i blb] \
        [list ptap vpw]]]
}

# Each periphery row is a mirror image of itself with sa and sab (and the
# nets that follow them) exchanged, so that both sides of the sense
# amplifier carry the same wiring. The first layout, routed without this,
# had an offset near 100 mV from unequal coupling to sae and the tail.
# Dummies have every terminal on a rail, so LVS drops them, and the spare
# PMOS in column_p stands opposite invp.
set periphery_rows {
    {dout_n {
        {ptap vss}
        {fet san nfet 0.42 0.15 sa vss sa_low}
        {fet resetn1 nfet 0.84 0.15 sa_low vss resetm}
        {fet resetn0 nfet 0.84 0.15 sae resetm reset_b}
        {fet databn1 nfet 0.84 0.15 data vss databm}
        {fet databn0 nfet 0.84 0.15 reset_b databm data_b}
        {fet outn nfet 0.65 0.15 data_b vss dout}
        {fet datan0 nfet 0.84 0.15 set_b data datam}
        {fet datan1 nfet 0.84 0.15 data_b datam vss}
        {fet setn0 nfet 0.84 0.15 sae set_b setm}
        {fet setn1 nfet 0.84 0.15 sab_low setm vss}
        {fet sabn nfet 0.42 0.15 sab sab_low vss}
        {ptap vss}}}
    {dout_p {
        {ntap vdd}
        {fet sap pfet 0.42 0.15 sa vdd sa_low}
        {fet resetp1 pfet 0.42 0.15 sa_low vdd reset_b}
        {fet resetp0 pfet 0.42 0.15 sae vdd reset_b}
        {fet databp1 pfet 0.84 0.15 data vdd data_b}
        {fet databp0 pfet 0.84 0.15 reset_b vdd data_b}
        {fet outp pfet 1.3 0.15 data_b vdd dout}
        {fet datap0 pfet 0.84 0.15 set_b data vdd}
        {fet datap1 pfet 0.84 0.15 data_b data vdd}
        {fet setp0 pfet 0.42 0.15 sae set_b vdd}
        {fet setp1 pfet 0.42 0.15 sab_low set_b vdd}
        {fet sabp pfet 0.42 0.15 sab sab_low vdd}
        {ntap vdd}}}
    {sense_n {
        {ptap vss}
        {spine sa}
        {fet dummy0 nfet 0.75 0.4 vss vss vss}
        {fet pair0a nfet 0.75 0.4 sab tail sa}
        {fet pair1a nfet 0.75 0.4 sa tail sab}
        {fet tail0 nfet 1.0 0.3 sae tail vss}
        {spine sae}
        {fet tail1 nfet 1.0 0.3 sae vss tail}
        {fet pair0b nfet 0.75 0.4 sab sa tail}
        {fet pair1b nfet 0.75 0.4 sa sab tail}
        {fet dummy1 nfet 0.75 0.4 vss vss vss}
        {spine sab}
        {ptap vss}
        {tracks lower {sab sa vss tail}}
        {tracks upper {sae vss sa sab}}}}
    {column_n {
        {ptap vss}
        {fet ison0 nfet 0.84 0.15 iso sa bl}
        {fet en0 nfet 0.5 0.15 wen bl mid0}
        {fet data0 nfet 1.0 0.15 din_b mid0 vss}
        {fet invn nfet 0.42 0.15 din vss din_b}
        {fet data1 nfet 1.0 0.15 din vss mid1}
        {fet en1 nfet 0.5 0.15 wen mid1 blb}
        {fet ison1 nfet 0.84 0.15 iso blb sab}
        {ptap vss}}}
    {column_p {
        {ntap vdd}
        {fet balance pfet 0.84 0.15 vdd vdd vdd}
        {fet load0 pfet 0.6 0.4 sab sa vdd}
        {fet isop0 pfet 0.84 0.15 iso_b sa bl}
        {fet pre0 pfet 0.84 0.15 pre_b vdda bl}
        {fet eq pfet 0.84 0.15 pre_b bl blb}
        {fet pre1 pfet 0.84 0.15 pre_b blb vdda}
        {fet isop1 pfet 0.84 0.15 iso_b blb sab}
        {fet load1 pfet 0.6 0.4 sa vdd sab}
        {fet invp pfet 0.84 0.15 din vdd din_b}
        {ntap vdd}}}
}

# Tie the ring of the deep n-well to vdd below the first cell.
set ring_x -1.53
lset cell_rows 0 1 [linsert [lindex $cell_rows 0 1] 0 [list tie vdd $ring_x]]

# Centre the periphery rows between the bitline spines of the first cell,
# so that the two sides of the sense amplifier see the same wiring.
proc stub_span {stubs} {
    set xs [lmap stub $stubs {lindex $stub 2}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

set cell_plan [row_stubs cell0 [lindex $cell_rows 0 1]]
set bitline_x [lmap net {bl blb} {
    lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $cell_plan lower] $net] 2
}]
set centre [expr {([lindex $bitline_x 0] + [lindex $bitline_x 1]) / 2.0}]

set offsets {}
foreach row $periphery_rows {
    lassign $row name entries
    lassign [stub_span [row_stubs $name $entries]] low high
    dict set offsets $name [expr {$centre - ($low + $high) / 2.0}]
}

# Collect where every net meets each channel.
set rows [concat $periphery_rows $cell_rows]
set plan {}
set uses {}
foreach row $rows {
    lassign $row name entries
    set offset [expr {[dict exists $offsets $name] ? [dict get $offsets $name] : 0.0}]
    set stubs [row_stubs $name $entries 0 0.0 $offset]
    dict set plan $name $stubs
    foreach stub $stubs {
        lassign $stub channel net x
        set channels [expr {$channel eq "link" ? {lower upper} : $channel in {tie spine} ? "lower" : $channel}]
        foreach side $channels {
            dict lappend uses $net [list $name $side $x]
        }
    }
}

# Find the nets that leave their channel. Each cell keeps q and qb on its
# own straps, and the word lines end at pads.
set spine_nets {}
dict for {net net_uses} $uses {
    set channels [lsort -unique [lmap use $net_uses {lrange $use 0 1}]]
    set rows_used [lsort -unique [lmap use $net_uses {lindex $use 0}]]
    if {[regexp {^qb?[0-9]+$} $net] && [llength $rows_used] == 1} continue
    if {[llength $channels] > 1 || ($net in $ports && ![regexp {^wl} $net])} {
        lappend spine_nets $net
    }
}

# Run each signal spine straight over a terminal of its own, so that its
# tracks stay short. The bitlines take the access drains of the first cell.
proc spine_clear {x} {
    global spines spine_pitch
    dict for {net other} $spines {
        if {abs($x - $other) < $spine_pitch} {return 0}
    }
    return 1
}

# The supplies and the controls that reach both sides of the column run on the left.
set left_nets {vdd vss vdda vpw iso iso_b pre_b wen din}
set spines {}
dict for {name stubs} $plan {
    foreach stub $stubs {
        if {[lindex $stub 0] eq "spine"} {
            dict set spines [lindex $stub 1] [lindex $stub 2]
        }
    }
}
set ordered [concat {bl blb sa sab} [lmap net $spine_nets {
    expr {$net in {bl blb sa sab} || $net in $left_nets ? [continue] : $net}}]]
foreach net $ordered {
    if {[dict exists $spines $net]} continue
    set places {}
    foreach use [dict get $uses $net] {
        lassign $use name side x
        if {$net in {bl blb} && $name ne "cell0"} continue
        if {$side eq "lower"} {lappend places $x}
    }
    foreach use [dict get $uses $net] {
        if {[lindex $use 1] eq "upper" && $net ni {bl blb}} {lappend places [lindex $use 2]}
    }
    foreach x $places {
        if {[spine_clear $x]} {
            dict set spines $net $x
            break
        }
    }
}

# Put those, and any net left without a place, on the left.
set spine_x -3.0
foreach net $spine_nets {
    if {[dict exists $spines $net]} continue
    dict set spines $net $spine_x
    set spine_x [expr {$spine_x - $spine_pitch}]
}
set pad_x [expr {$spine_x - 0.4}]

# Find the extent of every track, out to its spine or its port pad.
set extents {}
dict for {net net_uses} $uses {
    foreach use $net_uses {
        lassign $use name side x
        set key [list $name $side $net]
        if {![dict exists $extents $key]} {
            if {[dict exists $spines $net]} {
                set x_spine [dict get $spines $net]
                dict set extents $key [list $x_spine $x_spine]
            } elseif {$net in $ports} {
                dict set extents $key [list $pad_x $pad_x]
            } else {
                dict set extents $key [list $x $x]
            }
        }
        lassign [dict get $extents $key] low high
        dict set extents $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# Give the nets of a fixed order their own tracks, counted from the bottom
# of the lower channel and from the devices up in the upper one. Other nets
# share tracks where they do not overlap, leftmost first.
proc assign_slots {name side entries} {
    global extents track_gap
    set order {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "tracks" && [lindex $entry 1] eq $side} {
            set order [lindex $entry 2]
        }
    }
    set spans {}
    dict for {key extent} $extents {
        lassign $key row channel net
        if {$row eq $name && $channel eq $side && $net ni $order} {
            lappend spans [list $net {*}$extent]
        }
    }
    set slot_ends [lmap net $order {expr {1e9}}]
    set slots {}
    foreach net $order {
        dict set slots $net [lsearch $order $net]
    }
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set chosen -1
        for {set slot 0} {$slot < [llength $slot_ends]} {incr slot} {
            if {$low - [lindex $slot_ends $slot] >= $track_gap} {
                set chosen $slot
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $slot_ends]
            lappend slot_ends $high
        } else {
            lset slot_ends $chosen $high
        }
        dict set slots $net $chosen
    }
    return [list $slots [llength $slot_ends]]
}

# Stack the rows from the bottom: periphery, then the array.
set y 0.0
set placed {}
foreach row $rows {
    lassign $row name entries
    if {$name eq "cell0"} {
        set y [expr {$y + 6.5}]
        set array_bottom $y
    }
    lassign [assign_slots $name lower $entries] lower_slots lower_count
    lassign [assign_slots $name upper $entries] upper_slots upper_count
    set lower_tracks [dict map {net slot} $lower_slots {expr {$y + 0.3 + $slot * $track_pitch}}]
    set base [expr {$y + 0.3 + ($lower_count - 1) * $track_pitch + 0.15 + $channel_clearance}]
    set upper_bottom [expr {$base + [row_height $entries] + $channel_clearance}]
    set upper_tracks [dict map {net slot} $upper_slots {expr {$upper_bottom + $slot * $track_pitch}}]
    lappend placed [list $name $entries $base $lower_tracks $upper_tracks]
    set y [expr {$upper_bottom + ($upper_count - 1) * $track_pitch + 0.15 + $row_gap}]
}
set array_top $y

load gw_bitcol -silent
tech unlock *

# Place every row.
set array_right 0.0
foreach row $placed {
    lassign $row name entries base
    row_stubs $name $entries 1 $base [expr {[dict exists $offsets $name] ? [dict get $offsets $name] : 0.0}]
    if {[string match cell* $name]} {
        set array_right [expr {max($array_right, [row_right [dict get $plan $name]])}]
    }
}

# Cover each row of periphery PMOS with one n-well.
foreach row $placed {
    lassign $row name entries base
    if {![string match *_p $name]} continue
    set top 1.0
    foreach entry $entries {
        if {[lindex $entry 0] eq "fet"} {
            lassign $entry kind device type width length
            set top [expr {max($top, $width + 0.81)}]
        }
    }
    lassign [stub_span [dict get $plan $name]] left right
    rect nwell [expr {$left - 0.7}] [expr {$base - 0.2}] [expr {$right + 0.7}] [expr {$base + $top}]
}

# Deep n-well around the cell p-well, with the cell PMOS in an n-well strip on its left side
set well_left [expr {$ring_x + 0.03}]
set well_bottom [expr {$array_bottom - 0.3}]
set well_right [expr {$array_right + 1.8}]
set well_top [expr {$array_top + 0.3}]
box [on_grid $well_left]um [on_grid $well_bottom]um [on_grid $well_right]um [on_grid $well_top]um
sky130::deep_nwell_draw
set strip_right [expr {2 * ([device_width pfet 0.5] + $device_gap) - $device_gap}]
rect nwell $well_left $well_bottom $strip_right $well_top

# Draw the stubs from every terminal to its track.
set labels {}
set label_nets {bl blb sa sab}
for {set i 0} {$i < 16} {incr i} {lappend label_nets q$i qb$i}

foreach row $placed {
    lassign $row name entries base lower_tracks upper_tracks
    foreach stub [dict get $plan $name] {
        lassign $stub channel net x y_from
        set y_from [expr {$base + $y_from}]
        switch $channel {
            lower - upper {
                set tracks [expr {$channel eq "lower" ? $lower_tracks : $upper_tracks}]
                set y_track [dict get $tracks $net]
                if {$y_track < $y_from} {
                    rect m1 [expr {$x - 0.13}] [expr {$y_track - 0.18}] [expr {$x + 0.13}] $y_from
                } else {
                    rect m1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y_track + 0.18}]
                }
                via1_at $x $y_track
                if {$net in $label_nets && ![dict exists $labels $net]} {
                    dict set labels $net [list $x [expr {($y_track + $y_from) / 2.0}]]
                }
            }
            link {
                set y_low [dict get $lower_tracks $net]
                set y_high [dict get $upper_tracks $net]
                rect m1 [expr {$x - 0.13}] [expr {$y_low - 0.18}] [expr {$x + 0.13}] [expr {$y_high + 0.18}]
                via1_at $x $y_low
                via1_at $x $y_high
                dict set labels $net [list $x [expr {($y_low + $y_high) / 2.0}]]
            }
            tie {
                set y_track [dict get $lower_tracks $net]
                mcon_at $x $y_track
                m1_pad $x $y_track
                via1_at $x $y_track
            }
        }
    }
}

# Draw the metal2 tracks, each ending at its spine or its port pad.
set spine_ends {}
foreach row $placed {
    lassign $row name entries base lower_tracks upper_tracks
    foreach side {lower upper} tracks [list $lower_tracks $upper_tracks] {
        dict for {net y_track} $tracks {
            lassign [dict get $extents [list $name $side $net]] low high
            if {[dict exists $spines $net]} {
                via2_at [dict get $spines $net] $y_track
                dict lappend spine_ends $net $y_track
            } elseif {$net in $ports} {
                via1_at $pad_x $y_track
                rect m1 [expr {$pad_x - 0.8}] [expr {$y_track - 0.13}] [expr {$pad_x + 0.18}] [expr {$y_track + 0.13}]
                dict set labels $net [list [expr {$pad_x - 0.5}] $y_track]
            }
            rect m2 [expr {$low - 0.2}] [expr {$y_track - $track_width / 2}] \
                [expr {$high + 0.2}] [expr {$y_track + $track_width / 2}]
        }
    }
}

# Draw the metal3 spines, with a metal1 pad at the foot of each port.
set pad_y -1.5
dict for {net x_spine} $spines {
    set ends [dict get $spine_ends $net]
    set top [tcl::mathfunc::max {*}$ends]
    set bottom [tcl::mathfunc::min {*}$ends]
    if {$net in $ports} {
        set bottom $pad_y
        via2_at $x_spine $pad_y
        via1_at $x_spine $pad_y
        rect m1 [expr {$x_spine - 0.13}] [expr {$pad_y - 0.8}] [expr {$x_spine + 0.13}] [expr {$pad_y + 0.18}]
        dict set labels $net [list $x_spine [expr {$pad_y - 0.5}]]
    }
    rect m3 [expr {$x_spine - $spine_width / 2}] [expr {$bottom - 0.3}] \
        [expr {$x_spine + $spine_width / 2}] [expr {$top + 0.3}]
}

# Label the ports in the order of the schematic, then the probed nets.
set index 1
foreach net $ports {
    lassign [dict get $labels $net] x y
    centred_box $x $y 0.1 0.1
    label $net c metal1
    port make $index
    incr index
}
foreach net $label_nets {
    lassign [dict get $labels $net] x y
    centred_box $x $y 0.1 0.1
    label $net c metal1
}

# Write the layout.
select top cell
puts [format "gw_bitcol: %.2f um x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
file mkdir build/layout
gds write build/layout/gw_bitcol.gds
quit -noprompt
