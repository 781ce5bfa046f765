# fantail_ota layout, drawn with the kit's Magic device generators

# sizes: model, W and L in um, fingers
set size {
    M1     {pfet_01v8      200   0.5  100}
    M2     {pfet_01v8_lvt  540   0.5   54}
    M3     {pfet_01v8_lvt  540   0.5   54}
    M4     {nfet_01v8      224   1.5  112}
    M5     {nfet_01v8      224   1.5  112}
    M6     {nfet_01v8_lvt  240   0.75  24}
    M7     {nfet_01v8_lvt  240   0.75  24}
    M8     {pfet_01v8_lvt 1024   0.5   64}
    M9     {pfet_01v8_lvt 1024   0.5   64}
    M10    {pfet_01v8      192   1     96}
    M11    {pfet_01v8      384   1    192}
    M12    {pfet_01v8      192   1     96}
    M13    {pfet_01v8      384   1    192}
    bn.M1  {pfet_01v8       37.5 0.5    5}
    bn.M2  {pfet_01v8       60   0.75  12}
    bn.M3  {pfet_01v8       60   0.75  12}
    bn.M4  {nfet_01v8        4   1.5    2}
    bn.M5  {nfet_01v8        4   1.5    2}
    bn.C1  {cap_mim_m3_1     2   2      1}
    bp.M1  {nfet_01v8       52.5 1      7}
    bp.M2  {nfet_01v8       96   0.75  12}
    bp.M3  {nfet_01v8       96   0.75  12}
    bp.M4  {pfet_01v8_lvt  144   1     18}
    bp.M5  {pfet_01v8_lvt  144   1     18}
}
set dummy_fingers 2

# netlist: drain gate source bulk, or a capacitor's top and bottom plates
set core {
    M1  {tail  vbp_tail vdd  vdd}
    M2  {xn_n  inp      tail tail}
    M3  {xn_p  inn      tail tail}
    M4  {xn_p  vbn      vss  vss}
    M5  {xn_n  vbn      vss  vss}
    M6  {outp  gn_p     xn_p vss}
    M7  {outn  gn_n     xn_n vss}
    M8  {outp  gp_p     xp_p vwell}
    M9  {outn  gp_n     xp_n vwell}
    M10 {xp_p  vbp      vdd  vdd}
    M11 {xp_p  cmfb     vdd  vdd}
    M12 {xp_n  vbp      vdd  vdd}
    M13 {xp_n  cmfb     vdd  vdd}
}
set booster(bn) {
    M1 {tail   bias   vdd  vdd}
    M2 {mirror ref    tail tail}
    M3 {out    sense  tail tail}
    M4 {mirror mirror vss  vss}
    M5 {out    mirror vss  vss}
    C1 {out    vss}
}
set booster(bp) {
    M1 {tail   bias   vss  vss}
    M2 {mirror ref    tail vss}
    M3 {out    sense  tail vss}
    M4 {mirror mirror vdd  vdd}
    M5 {out    mirror vdd  vdd}
}
# instance, cell, sense, ref, out, bias
set boosters {
    bnp bn xn_p vref_n gn_p vbn_boost
    bnn bn xn_n vref_n gn_n vbn_boost
    bpp bp xp_p vref_p gp_p vbp_boost
    bpn bp xp_n vref_p gp_n vbp_boost
}
set ports {vdd vss inp inn outp outn cmfb vbp_tail vbn vbp vref_n vref_p vbn_boost vbp_boost vwell}

# floor plan: rows from the top, groups from the left
# A group is one guard ring around a row of units, with the ring's net and the channel that
# the ring drops to (a capacitor's group has no ring). A device named more than once is split
# into that many parallel units, and a dummy is a unit whose terminals are all on the ring's net.
# A flipped group sends each strap to the other channel, so that two facing rows share the
# tracks of their drains. A mirrored group is drawn as the mirror image of its copy on the
# other side of the axis, each unit and its drops reflected.
set groups {
    src1      {vdd      up   {dummy M10 M12 M11 M13 M13 M11 M12 M10 dummy}}
    src2      {vdd      down {dummy M12 M10 M13 M11 M11 M13 M10 M12 dummy} flip}
    src3      {vdd      up   {dummy M10 M12 M11 M13 M13 M11 M12 M10 dummy}}
    src4      {vdd      down {dummy M12 M10 M13 M11 M11 M13 M10 M12 dummy} flip}
    src5      {vdd      up   {dummy M10 M12 M11 M13 M13 M11 M12 M10 dummy}}
    bpp_in    {vss      down {dummy bpp.M2 bpp.M3 bpp.M3 bpp.M2 dummy}}
    pcas_top  {vwell    down {dummy M8 M9 M9 M8 dummy}}
    bpn_in    {vss      down {dummy bpn.M2 bpn.M3 bpn.M3 bpn.M2 dummy} mirror}
    bpp_tail  {vss      up   {bpp.M1}}
    pcas_low  {vwell    up   {dummy M9 M8 M8 M9 dummy} flip}
    bpn_tail  {vss      up   {bpn.M1} mirror}
    bpp_m1    {vdd      down {dummy bpp.M4 bpp.M5 bpp.M5 bpp.M4 dummy}}
    bpn_m1    {vdd      down {dummy bpn.M4 bpn.M5 bpn.M5 bpn.M4 dummy} mirror}
    bpp_m2    {vdd      up   {dummy bpp.M5 bpp.M4 bpp.M4 bpp.M5 dummy} flip}
    bpn_m2    {vdd      up   {dummy bpn.M5 bpn.M4 bpn.M4 bpn.M5 dummy} flip mirror}
    bpp_m3    {vdd      up   {dummy bpp.M4 bpp.M5 bpp.M5 bpp.M4 dummy} flip}
    bpn_m3    {vdd      up   {dummy bpn.M4 bpn.M5 bpn.M5 bpn.M4 dummy} flip mirror}
    bnp_cap   {-        -    {bnp.C1}}
    bnp_in    {bnp.tail down {dummy bnp.M2 bnp.M3 bnp.M3 bnp.M2 dummy}}
    ncas_top  {vss      down {dummy M6 M7 M7 M6 dummy}}
    bnn_in    {bnn.tail down {dummy bnn.M2 bnn.M3 bnn.M3 bnn.M2 dummy} mirror}
    bnn_cap   {-        -    {bnn.C1} mirror}
    bnp_n     {vss      up   {dummy bnp.M4 bnp.M5 bnp.M5 bnp.M4 dummy}}
    bnp_tail  {vdd      up   {bnp.M1}}
    ncas_low  {vss      up   {dummy M7 M6 M6 M7 dummy} flip}
    bnn_tail  {vdd      up   {bnn.M1} mirror}
    bnn_n     {vss      up   {dummy bnn.M4 bnn.M5 bnn.M5 bnn.M4 dummy} mirror}
    sink1     {vss      up   {dummy M4 M5 M5 M4 dummy}}
    sink2     {vss      down {dummy M5 M4 M4 M5 dummy} flip}
    sink3     {vss      up   {dummy M4 M5 M5 M4 dummy}}
    pair      {tail     down {dummy M2 M3 M3 M2 dummy}}
    tail      {vdd      down {dummy M1 M1 dummy}}
}
set rows {
    {src1}
    {src2}
    {src3}
    {src4}
    {src5}
    {bpp_in pcas_top bpn_in}
    {bpp_tail pcas_low bpn_tail}
    {bpp_m1 bpn_m1}
    {bpp_m2 bpn_m2}
    {bpp_m3 bpn_m3}
    {bnp_cap bnp_in ncas_top bnn_in bnn_cap}
    {bnp_n bnp_tail ncas_low bnn_tail bnn_n}
    {sink1}
    {sink2}
    {sink3}
    {pair}
    {tail}
}

# wiring: the channel that each drain, gate and source strap drops to, by device or by
# group and device
set drops {
    M1  {up   down down}
    M2  {up   down down}
    M3  {up   down down}
    M4  {down up   up}
    M5  {down up   up}
    M6  {up   down down}
    M7  {up   down down}
    M8  {down down up}
    M9  {down down up}
    M10 {down up   up}
    M11 {down up   up}
    M12 {down up   up}
    M13 {down up   up}
    bn.M1 {up   up   up}
    bn.M2 {down down down}
    bn.M3 {down down down}
    bn.M4 {up   up   up}
    bn.M5 {up   up   up}
    bn.C1 {down down}
    bp.M1 {up   up   up}
    bp.M2 {down down down}
    bp.M3 {down up   down}
    bp.M4 {down down down}
    bp.M5 {down down down}
}

# drains (d) and sources (s) whose columns stay on local interconnect, and gate contacts
# below the device (b), away from a drain strap that must stay light
set light {
    M2 db   M3 db   M4 dsb   M5 dsb   M6 ds   M7 ds   M8 ds   M9 ds
    M10 dsb   M11 dsb   M12 dsb   M13 dsb
}

# tracks of each channel from the top, where a braced pair of nets shares one track
set channels {
    {vdd vbp cmfb}
    {xp_p {} xp_n}
    {vdd vbp cmfb}
    {xp_p {} xp_n}
    {vdd vbp cmfb}
    {xp_p {} xp_n}
    {vref_p {bpp.mirror bpn.mirror} vss {bpp.tail bpn.tail} gp_p gp_n outp outn vwell vbp_boost}
    {xp_p {} xp_n}
    {vdd {bpp.mirror bpn.mirror} {gp_p gp_n}}
    {vdd {bpp.mirror bpn.mirror} {gp_p gp_n}}
    {outp outn}
    {xn_p {} xn_n {} vref_n {bnp.tail bnn.tail} {} gn_p {bnp.mirror bnn.mirror} gn_n {} vbn_boost vss vdd}
    {outp outn vss vbn}
    {xn_p {} xn_n}
    {vss vbn}
    {xn_p {} xn_n}
    {tail inp inn}
    {vdd vbp_tail}
}

# Metal 3 joins a net's tracks in every channel, by links through the rows near a given x or
# by spines down one or both sides
set spines {
    xp_p -5   xp_n 5   xn_p -5   xn_n 5   outp -5   outn 5
    gp_p -40   gp_n 40   bpp.mirror -40   bpn.mirror 40
    vbp -10   cmfb 10   vbn 0   vss both   vdd both
}

# rules and pitches, in um
set unit_gap 0.4
set unit_margin 0.2
set unit_min_width 2.6
set pin_pitch 0.8
set strap 0.5
set ring_clear 0.7
set group_gap 2.4
set track_pitch 0.8
set track_width 0.3
set supply_width 0.5
set channel_margin 0.5
set pad 0.44
set m3_space 0.35
set spine_pitch 1.6
set spine_width 1.0

proc grid {x} { expr {round($x * 200.0) / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y half} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal lo to metal hi, with a pad on every metal between
proc stack {x y lo hi} {
    set cut {0 via1 via2 via3}
    set half {0 0.13 0.14 0.16}
    if {$lo == 1} { rect m1 [expr {$x - 0.22}] [expr {$y - 0.16}] [expr {$x + 0.22}] [expr {$y + 0.16}] }
    for {set k $lo} {$k < $hi} {incr k} {
        square [lindex $cut $k] $x $y [lindex $half $k]
        if {$k > $lo} { square m$k $x $y [expr {$::pad / 2}] }
    }
    square m$hi $x $y [expr {$::pad / 2}]
}

# devices
proc split_units {key count} {
    set fingers [lindex [dict get $::device $key] 3]
    if {$fingers < $count} { error "$key: $fingers fingers in $count units" }
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        lappend units [expr {($fingers * ($k + 1)) / $count - ($fingers * $k) / $count}]
    }
    return $units
}

proc gate_offset {model} {
    if {[string match pfet* $model]} { return 0.32 }
    return 0.275
}

# One generator device in its own cell, with a gate bar on metal 1 and drain and source
# straps on metal 2. Columns alternate drain and source from the left, as the generator draws them.
# A light drain or source keeps its columns on local interconnect and has metal 1 only under its
# strap, because full-height metal 1 columns put most of the wiring load on the fold nodes.
proc unit_cell {model finger length fingers light} {
    set name [string map {. p} "fantail_${model}_w${finger}_l${length}_nf${fingers}$light"]
    if {[info exists ::cell_geometry($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    set reach [expr {min(100, int(ceil(100.0 / $finger)))}]
    set vias {viadrn 100 viasrc 100}
    if {[string match *d* $light]} { dict set vias viadrn -$reach }
    if {[string match *s* $light]} { dict set vias viasrc +$reach }
    set side [expr {[string match *b* $light] ? -1 : 1}]
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $finger l $length nf $fingers guard 0 topc [expr {$side > 0}] botc [expr {$side < 0}]] $vias]
    sky130::sky130_fd_pr__${model}_draw $params

    set pitch [expr {$length + 0.29}]
    set center [expr {-$side * ([gate_offset $model] + 0.035) / 2}]
    set gate [expr {$center + $side * ($finger / 2 + [gate_offset $model])}]
    set width [expr {$fingers * $pitch + 0.29}]
    set footprint [expr {max($width + 2 * $::unit_margin, $::unit_min_width)}]
    set half [expr {$footprint / 2 - 0.1}]
    set outer [expr {$gate + $side * 0.4}]
    set top [expr {$side > 0 ? $outer : $center + $finger / 2 + 0.13}]
    set bottom [expr {$side > 0 ? $center - $finger / 2 - 0.13 : $outer}]

    rect m1 -$half [expr {min($outer, $gate - $side * 0.115)}] $half [expr {max($outer, $gate - $side * 0.115)}]
    set drain_y [expr {$center + $finger / 2 - 0.15 - $::strap / 2}]
    set source_y [expr {$center - $finger / 2 + 0.15 + $::strap / 2}]
    rect m2 -$half [expr {$drain_y - $::strap / 2}] $half [expr {$drain_y + $::strap / 2}]
    rect m2 -$half [expr {$source_y - $::strap / 2}] $half [expr {$source_y + $::strap / 2}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {($column - $fingers / 2.0) * $pitch}]
        set y [expr {$column % 2 ? $source_y : $drain_y}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        square via1 $x $y 0.13
    }
    set reach [expr {$half - 0.22}]
    set ::cell_geometry($name) [dict create footprint $footprint top $top \
        bottom $bottom center $center pins [list \
        [list $drain_y 2 0 -$reach $reach] \
        [list [expr {$gate + $side * 0.2}] 1 -$::pin_pitch -$reach $reach] \
        [list $source_y 2 $::pin_pitch -$reach $reach]]]
    return $name
}

# A MIM capacitor from the generator, its top plate brought out to a metal 3 pin beside the
# bottom plate, so that both plates drop to the channels like any strap. The pin keeps 1.34 um
# from the plates, which the rules ask of unrelated metal 3 near a MIM capacitor.
proc cap_cell {model width length} {
    set name [string map {. p} "fantail_${model}_w${width}_l${length}"]
    if {[info exists ::cell_geometry($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $width l $length]]
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x0 y0 x1 y1

    set pin_x [expr {$x0 - 1.45}]
    set pin_y [expr {$y0 + 0.6}]
    stack $pin_x $pin_y 3 4
    rect m4 $pin_x [expr {$pin_y - 0.22}] [expr {$x0 + 0.7}] [expr {$pin_y + 0.22}]
    set extent [expr {max($x1, 0.22 - $pin_x)}]
    set ::cell_geometry($name) [dict create footprint [expr {2 * ($extent + $::unit_margin)}] \
        top $y1 bottom $y0 center 0 plate [list $x0 $y0 $x1 $y1] pins [list \
        [list $pin_y 3 $pin_x $pin_x $pin_x] \
        [list [expr {$y0 + 0.3}] 3 [expr {$x1 - 0.6}] [expr {$x0 + 1}] [expr {$x1 - 0.3}]]]]
    return $name
}

proc ring_cell {name well width height} {
    load $name -silent
    box values 0 0 0 0
    if {$well eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $types {viagt 100 viagb 100 full_metal 1}]
    sky130::guard_ring $width $height $params
    # the generator marks its ring as a fixed cell boundary, which flattening then repeats
    property FIXED_BBOX {}
    return $name
}

drc off

# device table
set device {}
dict for {key nets} $core {
    dict set device $key [concat [dict get $size $key] $nets]
}
foreach {instance cell sense ref out bias} $boosters {
    set outer [list vdd vdd vss vss sense $sense ref $ref out $out bias $bias]
    dict for {key nets} $booster($cell) {
        set mapped {}
        foreach net $nets {
            lappend mapped [expr {[dict exists $outer $net] ? [dict get $outer $net] : "$instance.$net"}]
        }
        dict set device $instance.$key [concat [dict get $size $cell.$key] $mapped]
        dict set drops $instance.$key [dict get $drops $cell.$key]
    }
}

# units of each group
set count {}
foreach {group spec} $groups {
    foreach key [lindex $spec 2] { if {$key ne "dummy"} { dict incr count $key } }
}
set split {}
dict for {key n} $count { dict set split $key [split_units $key $n] }
foreach {group spec} $groups {
    lassign $spec ring_net ring_dir pattern
    set options [lrange $spec 3 end]
    set reference [lindex [lsearch -inline -not -all $pattern dummy] 0]
    set units {}
    foreach key $pattern {
        if {$key eq "dummy"} {
            lassign [dict get $device $reference] model width length fingers
            set finger [expr {double($width) / $fingers}]
            set nets [list $ring_net $ring_net $ring_net]
            set dirs [list $ring_dir $ring_dir $ring_dir]
            set n $dummy_fingers
        } else {
            lassign [dict get $device $key] model width length fingers drain gate source bulk
            set dirs [dict get $drops [expr {[dict exists $drops $group.$key] ? "$group.$key" : $key}]]
            if {"flip" in $options} { set dirs [string map {up down down up} $dirs] }
            if {[string match cap* $model]} {
                lappend units [list [cap_cell $model $width $length] [list $drain $gate] $dirs]
                continue
            }
            set finger [expr {double($width) / $fingers}]
            set well [expr {[string match pfet* $model] ? $bulk : "vss"}]
            if {$well ne $ring_net} { error "$key: bulk $bulk in the ring of $ring_net" }
            set nets [list $drain $gate $source]
            set n [lindex [dict get $split $key] 0]
            dict set split $key [lrange [dict get $split $key] 1 end]
        }
        if {$finger < 1.5} { error "$key: fingers of $finger um leave no room for two straps" }
        set finger [grid $finger]
        set like [expr {$key eq "dummy" ? $reference : $key}]
        set columns [expr {[dict exists $light $like] ? [dict get $light $like] : ""}]
        lappend units [list [unit_cell $model $finger $length $n $columns] $nets $dirs]
    }
    set well [expr {[string match pfet* $model] ? "n" : "p"}]
    set group_units($group) $units
    set group_info($group) [list $ring_net $ring_dir $well [expr {"mirror" in $options ? -1 : 1}]]
}

# placement
load fantail_ota -silent
set widest 0
set row_widths {}
set channel_y {}
set pins {}
set plates {}

proc channel_height {tracks} {
    expr {2 * $::channel_margin + [llength $tracks] * $::track_pitch}
}

set y 0
for {set row 0} {$row < [llength $rows]} {incr row} {
    lappend channel_y $y
    set y [expr {$y - [channel_height [lindex $channels $row]]}]
    set above 0
    set below 0
    set row_width 0
    foreach group [lindex $rows $row] {
        set width 0
        foreach unit $group_units($group) {
            set geometry $cell_geometry([lindex $unit 0])
            set width [expr {$width + [dict get $geometry footprint] + $unit_gap}]
            set above [expr {max($above, [dict get $geometry top] - [dict get $geometry center])}]
            set below [expr {max($below, [dict get $geometry center] - [dict get $geometry bottom])}]
        }
        set group_width($group) [expr {$width - $unit_gap + 2 * $ring_clear}]
        set row_width [expr {$row_width + $group_width($group) + $group_gap}]
    }
    set row_width [expr {$row_width - $group_gap}]
    set widest [expr {max($widest, $row_width)}]
    lappend row_widths $row_width
    puts "row $row: [format %.1f $row_width] um at y [format %.1f $y]"
    set top $y
    set center [grid [expr {$top - $ring_clear - $above}]]
    set bottom [grid [expr {$center - $below - $ring_clear}]]

    set x [expr {-$row_width / 2}]
    foreach group [lindex $rows $row] {
        lassign $group_info($group) ring_net ring_dir well sign
        set ux [expr {$x + $ring_clear}]
        foreach unit $group_units($group) {
            lassign $unit name nets dirs
            set geometry $cell_geometry($name)
            set footprint [dict get $geometry footprint]
            set cx [grid [expr {$ux + $footprint / 2}]]
            set cy [grid [expr {$center - [dict get $geometry center]}]]
            box values 0 0 0 0
            if {$sign < 0} {
                getcell $name h child 0 0 parent ${cx}um ${cy}um
            } else {
                getcell $name child 0 0 parent ${cx}um ${cy}um
            }
            if {[dict exists $geometry plate]} {
                lassign [dict get $geometry plate] x0 y0 x1 y1
                if {$sign < 0} { lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1 }
                lappend plates [list - [expr {$cx + $x0 - 1}] [expr {$cy + $y0 - 1}] \
                    [expr {$cx + $x1 + 1}] [expr {$cy + $y1 + 1}]]
            }
            set shared [expr {[llength [lsort -unique $nets]] == 1}]
            foreach pin [dict get $geometry pins] net $nets dir $dirs {
                lassign $pin py layer offset low high
                # a dummy's three straps share one drop
                if {$shared} { set offset 0 }
                if {$sign < 0} { lassign [list [expr {-$high}] [expr {-$low}]] low high }
                lappend pins [list $net $dir [expr {$cx + $sign * $offset}] [expr {$cy + $py}] $layer \
                    [expr {$cx + $low}] [expr {$cx + $high}] $row $sign]
            }
            set ux [expr {$ux + $footprint + $unit_gap}]
        }
        if {$ring_net eq "-"} {
            set x [expr {$x + $group_width($group) + $group_gap}]
            continue
        }
        set ring_width [grid $group_width($group)]
        set ring_height [grid [expr {$top - $bottom}]]
        set ring_x [grid [expr {$x + $group_width($group) / 2}]]
        set ring_y [grid [expr {($top + $bottom) / 2}]]
        ring_cell fantail_ring_$group $well $ring_width $ring_height
        load fantail_ota -silent
        box values 0 0 0 0
        getcell fantail_ring_$group child 0 0 parent ${ring_x}um ${ring_y}um
        set edge [expr {$ring_dir eq "up" ? $top : $bottom}]
        set near [expr {$sign > 0 ? $x + 0.35 : $x + $group_width($group) - 0.35}]
        lappend pins [list $ring_net $ring_dir $near $edge 1 \
            [expr {$x + 0.35}] [expr {$x + $group_width($group) - 0.35}] $row $sign]
        set x [expr {$x + $group_width($group) + $group_gap}]
    }
    set y $bottom
}
lappend channel_y $y

# wiring
set metal3 {}
set track_x {}

# Metal 3 of one net may share a column, but must not come nearer than the spacing rule.
proc clear {x y0 y1 net} {
    set x0 [expr {$x - $::pad / 2}]
    set x1 [expr {$x + $::pad / 2}]
    foreach shape $::metal3 {
        lassign $shape other a0 b0 a1 b1
        if {$y1 + $::m3_space <= $b0 || $y0 - $::m3_space >= $b1} continue
        if {$x1 + $::m3_space <= $a0 || $x0 - $::m3_space >= $a1} continue
        if {$other eq $net && abs($x0 - $a0) < 0.001} continue
        return 0
    }
    return 1
}

proc track_y {channel net} {
    set tracks [lindex $::channels $channel]
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        if {[lsearch -exact [lindex $tracks $k] $net] >= 0} {
            return [expr {[lindex $::channel_y $channel] - $::channel_margin - ($k + 0.5) * $::track_pitch}]
        }
    }
    error "$net has no track in channel $channel"
}

# Drops stay on their own strap. One that would come too near another net's metal 3
# goes to the nearest free place along the strap, in steps of 0.1 um.
foreach pin $pins {
    lassign $pin net dir x y layer low high row sign
    set targets {}
    if {$dir in {up both}} { lappend targets $row }
    if {$dir in {down both}} { lappend targets [expr {$row + 1}] }
    foreach channel $targets {
        set ty [track_y $channel $net]
        set y0 [expr {min($y, $ty) - $pad / 2}]
        set y1 [expr {max($y, $ty) + $pad / 2}]
        set placed 0
        set steps [expr {2 * int(($high - $low) / 0.1 + 1)}]
        for {set k 0} {$k <= $steps && !$placed} {incr k} {
            set dx [grid [expr {$x + $sign * ($k % 2 ? 0.1 : -0.1) * (($k + 1) / 2)}]]
            if {$dx < $low - 0.001 || $dx > $high + 0.001} continue
            set placed [clear $dx $y0 $y1 $net]
        }
        if {!$placed} { error "no room for a drop of $net at $x, $y" }
        stack $dx $y $layer 3
        rect m3 [expr {$dx - $pad / 2}] $y0 [expr {$dx + $pad / 2}] $y1
        stack $dx $ty 3 4
        lappend metal3 [list $net [expr {$dx - $pad / 2}] $y0 [expr {$dx + $pad / 2}] $y1]
        dict lappend track_x "$channel $net" $dx
    }
}

# Metal 3 keeps 1.34 um from a MIM capacitor's plates, so they block a wider strip.
set metal3 [concat $metal3 $plates]

# A link joins the tracks of one net in two channels through the free place in the rows
# between that is nearest to its own x.
proc link {net upper lower start} {
    set y0 [expr {[track_y $lower $net] - $::pad / 2}]
    set y1 [expr {[track_y $upper $net] + $::pad / 2}]
    for {set k 0} {$k < 4000} {incr k} {
        set x [grid [expr {$start + ($k % 2 ? 0.1 : -0.1) * (($k + 1) / 2)}]]
        if {![clear $x $y0 $y1 $net]} continue
        rect m3 [expr {$x - $::pad / 2}] $y0 [expr {$x + $::pad / 2}] $y1
        lappend ::metal3 [list $net [expr {$x - $::pad / 2}] $y0 [expr {$x + $::pad / 2}] $y1]
        foreach channel [list $upper $lower] {
            stack $x [track_y $channel $net] 3 4
            dict lappend ::track_x "$channel $net" $x
        }
        return
    }
    error "no room to link $net between channels $upper and $lower"
}

# spines
# A spine beside the rows sits just outside the widest row that it passes, in the first place
# clear of the spines already drawn on that side.
set spine_shapes {}
foreach {net side} $spines {
    set channels_used {}
    for {set channel 0} {$channel < [llength $channels]} {incr channel} {
        if {![catch {track_y $channel $net}]} { lappend channels_used $channel }
    }
    if {[llength $channels_used] < 2} { error "spine $net joins fewer than two channels" }
    if {[string is double $side]} {
        foreach upper [lrange $channels_used 0 end-1] lower [lrange $channels_used 1 end] {
            link $net $upper $lower $side
        }
        continue
    }
    set first [lindex $channels_used 0]
    set last [lindex $channels_used end]
    set edge [expr {[tcl::mathfunc::max {*}[lrange $row_widths [expr {max($first - 1, 0)}] $last]] / 2}]
    set y0 [expr {[track_y $last $net] - $pad / 2}]
    set y1 [expr {[track_y $first $net] + $pad / 2}]
    foreach sign [dict get {left -1 right 1 both {-1 1}} $side] {
        set slot [expr {$edge + $spine_pitch}]
        foreach shape [lsort -real -index 1 $spine_shapes] {
            lassign $shape other_sign other_x other_y0 other_y1
            if {$other_sign != $sign || $y0 - $m3_space >= $other_y1 || $y1 + $m3_space <= $other_y0} continue
            set slot [expr {max($slot, $other_x + $spine_width + $m3_space)}]
        }
        set sx [grid [expr {$sign * $slot}]]
        lappend spine_shapes [list $sign [expr {abs($sx)}] $y0 $y1]
        rect m3 [expr {$sx - $spine_width / 2}] $y0 [expr {$sx + $spine_width / 2}] $y1
        foreach channel $channels_used {
            stack $sx [track_y $channel $net] 3 4
            dict lappend track_x "$channel $net" $sx
        }
    }
}

# tracks
set metal4 {}
dict for {key xs} $track_x {
    lassign $key channel net
    set ty [track_y $channel $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $pad / 2}]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs] + $pad / 2, $x0 + 1.0)}]
    foreach shape $metal4 {
        lassign $shape other a0 a1 y
        if {abs($y - $ty) < 0.001 && $x1 + 0.3 > $a0 && $x0 - 0.3 < $a1} {
            error "$net and $other overlap on their shared track in channel $channel"
        }
    }
    lappend metal4 [list $net $x0 $x1 $ty]
    set half [expr {($net in {vdd vss} ? $supply_width : $track_width) / 2}]
    rect m4 $x0 [expr {$ty - $half}] $x1 [expr {$ty + $half}]
    if {![info exists port_at($net)]} { set port_at($net) [list $x0 $ty] }
}

# labels
set index 0
foreach net $ports {
    if {![info exists port_at($net)]} { error "port $net has no track" }
    lassign $port_at($net) x ty
    box values [grid [expr {$x + 0.1}]]um [grid [expr {$ty - 0.1}]]um \
        [grid [expr {$x + 0.3}]]um [grid [expr {$ty + 0.1}]]um
    label $net c metal4
    port make [incr index]
}

# the inner nets that benches probe, named without ports
foreach net {xn_p xn_n xp_p xp_n gn_p gn_n gp_p gp_n} {
    if {![info exists port_at($net)]} { error "net $net has no track" }
    lassign $port_at($net) x ty
    box values [grid [expr {$x + 0.1}]]um [grid [expr {$ty - 0.1}]]um \
        [grid [expr {$x + 0.3}]]um [grid [expr {$ty + 0.1}]]um
    label $net c metal4
}

# output
file mkdir build/layout
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "fantail_ota: %.1f x %.1f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
gds write build/layout/fantail_ota.gds
quit -noprompt
