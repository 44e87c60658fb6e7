# The AQR pixel at the sizes of its size table: the sense loop as one cluster at the VA pin, and the rest in two
# bands of devices with three routing channels.
source [file join $vanq::home sizing tables.tcl]
set sizes [sizing::sizes [vanq::kit]]

# NETS
# Terminals of each drawn device; Nand1's devices take the size of their size-table line.
set nets {
    inv1_n {D SENSE G VA S VSS}
    m4 {D VA G RESET S VSS}
    m11 {D VA G SENSE S VSS}
    m1 {D VA G VA S X}
    m2 {D VSS G SENSE S X}
    inv2_n {D OUT G SENSE S VSS}
    inv3_n {D DLYB G DLY S VSS}
    nand1_na {D W G DLYB S VSS}
    nand1_nb {D RESET G RSTN S W}
    inv1_p {D SENSE G VA S VDD}
    m3 {D VA G SENSE S VDD}
    m10 {D Z G SENSE S VDD}
    m9 {D DLY G DLYB S Z}
    m12 {D SENSE G DLYB S U}
    m13 {D U G VA S VDD}
    m14 {D SENSE G RSTN S U}
    m15 {D Z G DLY S VDD}
    inv2_p {D OUT G SENSE S VDD}
    inv3_p {D DLYB G DLY S VDD}
    nand1_pa {D RESET G DLYB S VDD}
    nand1_pb {D RESET G RSTN S VDD}
}

# Left to right. A list of nets is a gap holding one link lane for each, from the channel below the band to
# the one above it.
set n_band {{RESET} nand1_na {DLYB} nand1_nb inv3_n}
set p_band {m10 {SENSE RSTN} m15 {DLYB} inv3_p m9 {VDD DLY} nand1_pb nand1_pa}

# The sense loop, left to right. Each row puts a net at one place on every device, counted outwards from the row:
# region tracks (below the NMOS, above the mirrored PMOS) and gate tracks between the rows.
set cluster_n {m4 m11 m1 m2 inv2_n inv1_n}
set cluster_p {m3 inv1_p m13 m12 m14 inv2_p}
set region_places {
    n {VSS 0 X 0 VA 1 SENSE 1 OUT 2}
    p {VDD 0 U 1 SENSE 2 VA 3 OUT 3}
}
set gate_places {
    n {RESET 0 SENSE 1 VA 2}
    p {VA 0 SENSE 1 DLYB 2 RSTN 3}
}

# MEASURES
set via [vanq::rule via1.size]
set riser [expr {2 * [vanq::most [vanq::half [vanq::rule m1.width]] [expr {$via / 2.0 + [vanq::rule via1.m1_enclosure]}]]}]
set track [expr {2 * [vanq::half [vanq::most [vanq::rule m2.width] $via]]}]
set clear [expr {$riser + [vanq::rule m1.space]}]  ;# risers closer than this collide
set spacing [vanq::most [vanq::rule diff.space] [vanq::rule poly.space] [vanq::rule m1.space] [vanq::rule m2.space]]
if {[vanq::has_rule local.space]} { set spacing [vanq::most $spacing [vanq::rule local.space]] }
set spacing [vanq::up $spacing]
set first [vanq::lane {0 0 0 0} right 0]
set pitch [expr {[vanq::lane {0 0 0 0} right 1] - $first}]

proc size {name} {
    global sizes
    regsub {^(nand1_[pn])[ab]$} $name {\1} line
    set size [sizing::device $sizes $line]
    set fingers [dict get $size fingers]
    list [string index [dict get $size type] 0] [vanq::on_grid [expr {[dict get $size w] / $fingers}]] [dict get $size l] $fingers \
        [expr {[dict get $size type] eq "nmos_lvt" ? "low" : "standard"}]
}

proc draw {name origin args} {
    lassign [size $name] type w l fingers threshold
    set options [list -type $type -w $w -l $l -fingers $fingers -origin $origin {*}$args]
    if {$threshold eq "low"} { lappend options -threshold low }
    vanq::device $name {*}$options
}

# PINS
# A pin is a riser in a channel: its net, its x, the side it comes from and the height it starts at.
set pins {C0 {} C1 {} C2 {}}
set links {}

proc pin {channel net x side start} {
    global pins
    dict lappend pins $channel [list $net $x $side $start]
}

# Region nets of a device go down to the channel below its band, gate nets up to the one above, VSS to the ring.
set to_ring {}
proc device_pins {result below above} {
    global nets to_ring
    set terminals [dict get $result terminals]
    set map [dict get $nets [dict get $result name]]
    dict for {net xs} [dict get $result columns] {
        set name [dict get $map $net]
        lassign [vanq::centre [dict get $terminals $net]] - y
        if {$name eq "VSS"} {
            lappend to_ring [list [lindex $xs 0] $y]
        } else {
            pin $below $name [lindex $xs 0] above $y
        }
    }
    foreach gate [dict get $result gates] x [dict get $result gate_centres] {
        if {$gate eq ""} { continue }
        lassign [vanq::centre [dict get $terminals $gate]] - y
        pin $above [dict get $map $gate] $x below $y
        break
    }
}

# A band from x, its devices at height y, with a lane for each link in its gaps. Returns the devices and the
# least x of a lane right of the band.
proc band {items x y below above} {
    global spacing links nets first pitch
    set placed {}
    set free [expr {$x + $first}]
    foreach item $items {
        if {![dict exists $nets $item]} {
            foreach net $item {
                lappend links [list $net $free $below [expr {$net eq "VDD" ? "rail" : $above}]]
                set x [expr {$free + $first}]
                set free [expr {$free + $pitch}]
            }
            continue
        }
        set probe [vanq::measure { draw $item {0 0} }]
        set result [draw $item [list [vanq::on_grid [expr {$x - [lindex $probe 0]}]] $y]]
        device_pins $result $below $above
        set box [dict get $result bbox]
        set x [expr {[lindex $box 2] + $spacing}]
        set free [vanq::lane $box right 0]
        lappend placed $result
    }
    list $placed $free
}

# CHANNELS
# Each net of a channel takes one bus. A riser from above must end above any riser from below that it would
# meet, so buses are stacked in the order that these pairs set.
proc order {channel} {
    global pins links clear
    set list [dict get $pins $channel]
    set crossing {}
    foreach link $links {
        lassign $link net x below above
        if {$below eq $channel} { lappend list [list $net $x above ""] }
        if {$above eq $channel} { lappend list [list $net $x below ""] }
        if {$above eq "rail" && [lsearch {C0 C1 C2} $channel] > [lsearch {C0 C1 C2} $below]} { lappend crossing [list $net $x] }
    }
    foreach pass $crossing {
        lassign $pass net x
        foreach pin $list {
            if {[lindex $pin 0] ne $net && abs([lindex $pin 1] - $x) < $clear - 1e-6} {
                error "aqr_pixel: the $net link at x $x crosses a riser of [lindex $pin 0] in $channel"
            }
        }
    }
    set names {}
    foreach pin $list { if {[lindex $pin 0] ni $names} { lappend names [lindex $pin 0] } }
    set after [dict create]
    foreach net $names { dict set after $net {} }
    foreach a $list {
        foreach b $list {
            lassign $a net_a x_a side_a
            lassign $b net_b x_b side_b
            if {$net_a eq $net_b || abs($x_a - $x_b) >= $clear - 1e-6} { continue }
            if {$side_a eq $side_b} { error "aqr_pixel: risers of $net_a and $net_b meet in $channel at x $x_a and $x_b" }
            if {$side_a eq "below"} { dict lappend after $net_a $net_b }
        }
    }
    set stacked {}
    while {[llength $stacked] < [llength $names]} {
        set ready ""
        foreach net $names {
            if {$net in $stacked} { continue }
            set waiting 0
            dict for {lower uppers} $after {
                if {$lower ni $stacked && $net in $uppers} { set waiting 1 }
            }
            if {!$waiting} { set ready $net; break }
        }
        if {$ready eq ""} { error "aqr_pixel: the buses of $channel cannot be stacked: [dict filter $after script {k v} { expr {$k ni $stacked} }]" }
        lappend stacked $ready
    }
    list $stacked $list
}

# Bus heights from the bottom of a channel; returns the heights and the channel's top.
# The via landings on metal 1 of neighbouring buses keep the metal 1 space as well.
proc stack {nets bottom} {
    global track
    set space [vanq::rule m2.space]
    set landing [expr {[vanq::rule via1.size] / 2.0 + [vanq::rule via1.m1_enclosure_end]}]
    set y $bottom
    set heights {}
    set last ""
    foreach net $nets {
        set half [expr {$track / 2.0}]
        set centre [expr {$y + $space + $half}]
        if {$last eq ""} {
            set centre [vanq::most $centre [expr {$bottom + [vanq::rule m1.space] + $landing}]]
        } else {
            set centre [vanq::most $centre [expr {$last + 2 * $landing + [vanq::rule m1.space]}]]
        }
        set last [vanq::up $centre]
        dict set heights $net $last
        set y [expr {$last + $half}]
    }
    list $heights [vanq::up [vanq::most [expr {$y + $space}] [expr {$last + $landing + [vanq::rule m1.space]}]]]
}

# Wire drawn for each net, in um of metal 1 and metal 2, for the build log.
set lengths [dict create]
proc measured {net layer length} {
    global lengths
    if {![dict exists $lengths $net $layer]} { dict set lengths $net $layer 0.0 }
    dict set lengths $net $layer [expr {[dict get $lengths $net $layer] + abs($length)}]
}

# Risers, vias and one bus a net, each bus reaching out to any x given for it in reach. Returns the buses.
proc route {heights list {reach {}}} {
    global riser clear track
    set spans $reach
    set vias {}
    foreach pin $list {
        lassign $pin net x side start
        dict lappend spans $net $x
        set y [dict get $heights $net]
        if {$start ne ""} {
            vanq::wire m1 [list $x $start $x $y] -width $riser
            measured $net m1 [expr {$y - $start}]
        }
        # Two risers of one net too close for two vias share the first via.
        set near ""
        foreach other $vias {
            lassign $other other_net other_x
            if {$other_net eq $net && abs($other_x - $x) < $clear - 1e-6} { set near $other_x }
        }
        if {$near eq ""} {
            vanq::via $x $y
            lappend vias [list $net $x]
        } else {
            set landing [expr {[vanq::rule via1.size] / 2.0 + [vanq::rule via1.m1_enclosure_end]}]
            vanq::rect m1 [expr {min($near, $x) - $riser / 2.0}] [expr {$y - $landing}] \
                [expr {max($near, $x) + $riser / 2.0}] [expr {$y + $landing}]
        }
    }
    set buses [dict create]
    dict for {net xs} $spans {
        set y [dict get $heights $net]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        dict set buses $net [vanq::bounds [vanq::wire m2 [list $left $y $right $y] -width $track]]
        measured $net m2 [expr {$right - $left}]
    }
    return $buses
}

# A link runs on metal 1 from its bus in one channel to its bus in the next.
proc link_wires {heights} {
    global links riser
    foreach link $links {
        lassign $link net x below above
        if {$above eq "rail"} { continue }
        vanq::wire m1 [list $x [dict get $heights $below $net] $x [dict get $heights $above $net]] -width $riser
        measured $net m1 [expr {[dict get $heights $above $net] - [dict get $heights $below $net]}]
    }
}

proc channel_names {channel} {
    global pins links
    set names [lmap pin [dict get $pins $channel] { lindex $pin 0 }]
    foreach link $links {
        if {$channel in [lrange $link 2 3]} { lappend names [lindex $link 0] }
    }
    lsort -unique $names
}

# A metal 2 track reaching a lane at x, with a via there.
proc to_lane {box x} {
    vanq::reach m2 $box $x
    lassign [vanq::centre $box] - y
    vanq::via $x $y
    return $y
}

# SENSE LOOP
# Both rows at the height of their tallest device, so each net's tracks line up and join into one wire. A and SENSE
# join their levels on a lane at each end of the cluster: A at the left, where the VA pin is, and SENSE at the right.
# RESET, DLYB and RSTN leave on lanes right of SENSE for the middle channel, and so does SENSE.
proc places {row side name} {
    global nets region_places gate_places
    set map [dict get $nets $name]
    set given [dict get [expr {$side eq "region" ? $region_places : $gate_places}] $row]
    set result {}
    foreach terminal [expr {$side eq "region" ? {S D} : {G}}] {
        set net [dict get $map $terminal]
        if {$net ni {VSS VDD}} { dict set result $terminal [dict get $given $net] }
    }
    # A supply takes the nearest place that the device's other net leaves free, since it leaves by its own drop.
    foreach terminal [expr {$side eq "region" ? {S D} : {G}}] {
        if {[dict get $map $terminal] ni {VSS VDD}} { continue }
        set place 0
        while {$place in [dict values $result]} { incr place }
        dict set result $terminal $place
    }
    return $result
}

proc cluster_row {row names x y flip} {
    global spacing
    set height [vanq::most {*}[lmap name $names { lindex [size $name] 1 }]]
    set placed {}
    set last ""
    foreach name $names {
        set options [list -flip $flip -height $height -region_tracks [places $row region $name] -gate_tracks [places $row gate $name]]
        set probe [vanq::measure { set shape [draw $name {0 0} {*}$options] }]
        set keep [dict get $shape keepout]
        if {$last ne ""} {
            set x [vanq::most [expr {[lindex $last 2] + $spacing}] [expr {[lindex $last 2] + [lindex $probe 0] - [lindex $keep 0]}]]
        }
        set result [draw $name [list [vanq::on_grid [expr {$x - [lindex $probe 0]}]] $y] {*}$options]
        set last [dict get $result keepout]
        lappend placed $result
    }
    return $placed
}

# Tracks of one net on one side of a row, each device's in a list.
proc tracks_of {placed net} {
    global nets
    set boxes {}
    foreach device $placed {
        dict for {terminal box} [dict get $device terminals] {
            if {[dict get $nets [dict get $device name] $terminal] eq $net} { lappend boxes $box }
        }
    }
    return $boxes
}

# Joins the tracks of a net at one height in a row into one wire reaching x, if given, with a via there. Returns
# the wires, and stops where a wire would meet another net's track.
proc join_tracks {placed net {x ""}} {
    global nets
    set levels [dict create]
    foreach box [tracks_of $placed $net] { dict lappend levels [lindex $box 1] $box }
    set space [vanq::rule m2.space]
    set wires {}
    dict for {level group} $levels {
        set wire [vanq::bounds $group]
        if {$x ne ""} {
            lassign $wire x0 y0 x1 y1
            set wire [list [expr {min($x0, $x)}] $y0 [expr {max($x1, $x)}] $y1]
        }
        foreach device $placed {
            dict for {terminal box} [dict get $device terminals] {
                set other [dict get $nets [dict get $device name] $terminal]
                if {$other eq $net} { continue }
                if {[lindex $box 0] < [lindex $wire 2] + $space && [lindex $wire 0] < [lindex $box 2] + $space
                        && [lindex $box 1] < [lindex $wire 3] + $space && [lindex $wire 1] < [lindex $box 3] + $space} {
                    error "aqr_pixel: the $net wire of the cluster meets the $other track of [dict get $device name]"
                }
            }
        }
        vanq::rect m2 {*}$wire
        if {$x ne ""} { vanq::via $x [lindex [vanq::centre $wire] 1] }
        lappend wires $wire
    }
    return $wires
}

set n_cluster [cluster_row n $cluster_n 0 0 0]
set n_box [vanq::bounds [lmap device $n_cluster { dict get $device bbox }]]
set probe [vanq::measure { cluster_row p $cluster_p 0 0 1 }]
set p_y [vanq::up [expr {[lindex $n_box 3] + $spacing - [lindex $probe 1]}]]
set p_cluster [cluster_row p $cluster_p 0 $p_y 1]
set cluster_box [vanq::bounds [concat [lmap device $n_cluster { dict get $device bbox }] [lmap device $p_cluster { dict get $device bbox }]]]
set lane_va [vanq::lane $cluster_box left 0]
# Right of the cluster: OUT joins Inv2's drains and holds the pin, and the others go on to the middle channel.
set exits {SENSE RESET DLYB RSTN}
foreach net {OUT SENSE RESET DLYB RSTN} index {0 1 2 3 4} { dict set lane $net [vanq::lane $cluster_box right $index] }
dict set lane VA $lane_va

# Each net's wires in both rows reach its lane, which joins them. Returns the heights of the wires.
set wires [dict create]
proc lane_net {net} {
    global n_cluster p_cluster lane riser wires
    set levels {}
    foreach placed [list $n_cluster $p_cluster] {
        foreach wire [join_tracks $placed $net [dict get $lane $net]] {
            lappend levels [lindex [vanq::centre $wire] 1]
            dict lappend wires $net $wire
        }
    }
    set levels [lsort -real $levels]
    if {[llength $levels] > 1} {
        set x [dict get $lane $net]
        vanq::wire m1 [list $x [lindex $levels 0] $x [lindex $levels end]] -width $riser
        measured $net m1 [expr {[lindex $levels end] - [lindex $levels 0]}]
    }
    return $levels
}
foreach net {X U} {
    join_tracks $n_cluster $net
    join_tracks $p_cluster $net
}
lane_net VA
lane_net OUT
set exit_start [dict create]
foreach net $exits { dict set exit_start $net [lindex [lane_net $net] end] }
set va_pin [lindex [lsort -real -index 1 [dict get $wires VA]] 0]
set out_pin [lindex [lsort -real -index 1 [dict get $wires OUT]] 0]
# The middle channel's buses reach left to the exit lanes, so they stay above the cluster's wires that reach past
# the first of them.
set c1_floor [expr {[lindex [vanq::bounds [concat {*}[lmap net {RESET DLYB RSTN} { dict get $wires $net }]]] 3] + [vanq::rule m2.space]}]

# NMOS sources drop to the ring, PMOS sources rise to the rail.
set to_rail {}
foreach device $n_cluster {
    dict for {terminal xs} [dict get $device columns] {
        if {[dict get $nets [dict get $device name] $terminal] ne "VSS"} { continue }
        lassign [vanq::centre [dict get $device terminals $terminal]] - y
        foreach x $xs { lappend to_ring [list $x $y] }
    }
}
foreach device $p_cluster {
    dict for {terminal xs} [dict get $device columns] {
        if {[dict get $nets [dict get $device name] $terminal] ne "VDD"} { continue }
        lassign [vanq::centre [dict get $device terminals $terminal]] - y
        foreach x $xs { lappend to_rail [list $x $y] }
    }
}

foreach net $exits { pin C1 $net [dict get $lane $net] below [dict get $exit_start $net] }

# NMOS BAND
set left [expr {[dict get $lane RSTN] + $first}]
lassign [band $n_band $left 0 C0 C1] n_placed n_free
set n_top [lindex [vanq::bounds [lmap device $n_placed { dict get $device bbox }]] 3]

# PMOS BAND, PLANNED
set kept [list $pins $links]
set p_box [vanq::measure { lassign [band $p_band $left 0 C1 C2] - p_free }]
set c1_names [channel_names C1]
lassign $kept pins links

# STARVED INVERTER
# It stands right of both bands with three lanes on its left: OUT and IN to the middle channel, VHOLD to the top.
foreach device {m5 m6 m7} { set $device [lrange [size $device] 1 3] }
set free [vanq::most $n_free $p_free]
set lane_dly $free
set lane_sense [expr {$free + $pitch}]
set lane_vhold [expr {$free + 2 * $pitch}]
set probe [vanq::measure { vanq::starved starved -starve p -starve_p $m5 -up $m6 -down $m7 }]
set x [vanq::on_grid [expr {$lane_vhold + $first - [lindex $probe 0]}]]
set starved [vanq::starved starved -starve p -starve_p $m5 -up $m6 -down $m7 -origin [list $x 0]]
set rows [dict get $starved rows]
set inner [dict get $starved terminals]
pin C1 DLY $lane_dly below [to_lane [dict get $rows p terminals OUT] $lane_dly]
pin C1 SENSE $lane_sense below [to_lane [dict get $inner IN] $lane_sense]
set vhold_start [to_lane [dict get $inner VP] $lane_vhold]
lappend to_ring [list [lindex [dict get $rows n columns VSS] 0] [lindex [vanq::centre [dict get $inner VSS]] 1]]
lappend c1_names DLY SENSE
set c1_names [lsort -unique $c1_names]

# MIDDLE CHANNEL HEIGHT
lassign [stack $c1_names [vanq::most $n_top $c1_floor]] - c1_top

# PMOS BAND
set p_y [vanq::on_grid [expr {$c1_top - [lindex $p_box 1]}]]
lassign [band $p_band $left $p_y C1 C2] p_placed -
set p_top [lindex [vanq::bounds [lmap device $p_placed { dict get $device bbox }]] 3]
set p_diffusion [vanq::bounds [lmap device [concat $p_placed $p_cluster] { dict get $device diffusion }]]

# M8 OVER THE STARVED INVERTER
lassign [size m8] - w l fingers
set probe [vanq::measure { vanq::moscap m8 -type p -w $w -l $l -fingers $fingers }]
lassign [dict get $starved bbox] s0 - - s3
set origin [list [vanq::on_grid [expr {$s0 - [lindex $probe 0]}]] [vanq::up [expr {$s3 + $spacing - [lindex $probe 1]}]]]
set m8 [vanq::moscap m8 -type p -w $w -l $l -fingers $fingers -origin $origin]
lassign [vanq::centre [dict get $m8 terminals G]] - y
pin C2 DLY [lindex [dict get $m8 gate_centres] 0] below $y
pin C2 VHOLD $lane_vhold below $vhold_start

# MIDDLE CHANNEL
lassign [order C1] c1_stacked c1_list
lassign [stack $c1_stacked [vanq::most $n_top $c1_floor]] c1_heights c1_check
if {$c1_check != $c1_top} { error "aqr_pixel: the middle channel moved from $c1_top to $c1_check" }
set c1_buses [route $c1_heights $c1_list]

# BOTTOM CHANNEL
lassign [order C0] c0_stacked c0_list
set c0_nets [lreverse $c0_stacked]
lassign [stack $c0_nets 0] c0_offsets -
set n_bottom [lindex [vanq::bounds [lmap device $n_placed { dict get $device bbox }]] 1]
set c0_heights [dict map {net y} $c0_offsets { vanq::on_grid [expr {$n_bottom - $y}] }]
set c0_buses [route $c0_heights $c0_list]

# TOP CHANNEL
set c2_bottom [vanq::most $p_top [lindex [dict get $m8 bbox] 3]]
lassign [order C2] c2_stacked c2_list
lassign [stack $c2_stacked $c2_bottom] c2_heights -
set c2_buses [route $c2_heights $c2_list]
link_wires [dict create C0 $c0_heights C1 $c1_heights C2 $c2_heights]

# N-WELL AND VDD
# One well runs from the PMOS band up to the rail across the whole cell, and a second from the starved
# inverter's own well up to it, so every PMOS sits in one well on VDD.
set enclosure [vanq::rule nwell.pdiff_enclosure]
# The rail reaches over the VDD lane right of the starved inverter.
set lane_vdd [vanq::lane [dict get $starved bbox] right 0]
set everything [vanq::bounds [concat [vanq::since 0] [list [vanq::grown [list $lane_vdd 0 $lane_vdd 0] [expr {$riser / 2.0}] 0]]]]
lassign $everything x0 - x1 -
set band_well [list $x0 [expr {[lindex $p_diffusion 1] - $enclosure}] $x1 [expr {[lindex $p_diffusion 3] + $enclosure}]]
set vdd [vanq::rail vdd -type n -strap 1 -length [vanq::on_grid [expr {$x1 - $x0}]] -origin [list $x0 0] \
    -above [dict create bbox $everything well $band_well]]
set well [dict get $vdd well]
lassign [dict get $starved well] w0 w1 w2 -
vanq::rect nwell $w0 $w1 $w2 [lindex $well 1]
set rail [dict get $vdd terminals rail]
lassign [vanq::centre $rail] - rail_y
set y [to_lane [dict get $inner VDD] $lane_vdd]
to_lane [dict get $m8 terminals SD] $lane_vdd
vanq::wire m1 [list $lane_vdd $y $lane_vdd $rail_y] -width $riser
foreach link $links {
    lassign $link net x below above
    if {$above eq "rail"} {
        vanq::wire m1 [list $x [dict get $c1_heights VDD] $x $rail_y] -width $riser
    }
}
foreach rise $to_rail {
    lassign $rise x y
    vanq::wire m1 [list $x $y $x $rail_y] -width $riser
}

# RING
set ring [vanq::ring ring -type p -around [dict create name aqr_pixel bbox [vanq::bounds [vanq::since 0]] well $well]]
# Each drop ends inside the ring's metal, which it must not pass.
set ring_y [expr {[lindex [dict get $ring terminals bottom] 1] + $riser / 2.0}]
foreach drop $to_ring {
    lassign $drop x y
    vanq::wire m1 [list $x $y $x $ring_y] -width $riser
}

# LABELS
vanq::label VA m2 $va_pin
vanq::label VHOLD m2 [dict get $c2_buses VHOLD]
vanq::label RSTN m2 [dict get $c2_buses RSTN]
vanq::label OUT m2 $out_pin
vanq::label VDD m1 $rail
vanq::label VSS m1 [dict get $ring terminals bottom]
foreach net {SENSE DLY DLYB RESET} {
    vanq::label $net m2 [dict get $c1_buses $net]
}

# AREA
# Printed into the build log: the cell, the ring, and each group of devices with its own tracks.
proc area {box} {
    lassign $box x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0)}
}
set devices [dict create starved [dict get $starved bbox] m8 [dict get $m8 bbox]]
foreach device [concat $n_cluster $p_cluster $n_placed $p_placed] { dict set devices [dict get $device name] [dict get $device bbox] }
set cell [dict get $ring bbox]
puts [format "area sense_loop_cluster %.1f um2, with its lanes" [area [list $lane_va [lindex $cluster_box 1] [dict get $lane RSTN] [lindex $cluster_box 3]]]]
puts [format "area cell %.1f um2, %.3f x %.3f um" [area $cell] [expr {[lindex $cell 2] - [lindex $cell 0]}] [expr {[lindex $cell 3] - [lindex $cell 1]}]]
puts [format "area ring %.1f um2" [expr {[area $cell] - [area [dict get $ring inner]]}]]
foreach {group names} {
    sense_and_quench {m1 m2 m3 m4 m11 inv1_n inv1_p}
    starved_inverter_and_m8 {starved m8}
    pull_up {m9 m10 m15}
    sense_pull_up {m12 m13 m14}
    gates {inv2_n inv2_p inv3_n inv3_p nand1_na nand1_nb nand1_pa nand1_pb}
} {
    puts [format "area %s %.1f um2" $group [tcl::mathop::+ {*}[lmap name $names { area [dict get $devices $name] }]]]
}

# WIRE
# Risers, links and buses of each net, without the tracks inside the devices.
foreach net [lsort [dict keys $lengths]] {
    set m1 [expr {[dict exists $lengths $net m1] ? [dict get $lengths $net m1] : 0.0}]
    set m2 [expr {[dict exists $lengths $net m2] ? [dict get $lengths $net m2] : 0.0}]
    puts [format "wire %s m1 %.2f um m2 %.2f um" $net $m1 $m2]
}
