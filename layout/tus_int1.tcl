# PATHS
set root [expr {[info exists env(TUS_ROOT)] ? $env(TUS_ROOT) : "."}]
set gdsout [expr {[info exists env(TUS_GDS)] ? $env(TUS_GDS) : "$root/build/gds/tus_int1.gds"}]
set top tus_int1

# NETLIST READING

proc spice_lines {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        # xschem writes its subcircuit lines as comments
        regsub {^\*\*\.(subckt|ends)} $line {.\1} line
        regsub {^\*\+ } $line {+ } line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s*\$.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set name ""
        foreach line [spice_lines $path] {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set name [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] < 0} {lappend ports $word}
                    }
                    dict set subckts $name ports $ports
                    dict set subckts $name elements {}
                }
                .ends { set name "" }
                .* {}
                default {
                    if {$name ne ""} {
                        set elements [dict get $subckts $name elements]
                        dict set subckts $name elements [linsert $elements end $words]
                    }
                }
            }
        }
    }
    return $subckts
}

# microns from a SPICE value (5.6u, 5.6e-6)
proc microns {value} {
    set value [string tolower $value]
    if {[regexp {^([-+0-9.e]+)u$} $value -> number]} {return [expr {double($number)}]}
    if {[regexp {^([-+0-9.e]+)n$} $value -> number]} {return [expr {$number / 1000.0}]}
    return [expr {$value * 1e6}]
}

# Leaf devices of a subcircuit, flat: {name model nets params}
proc flatten {subckts name prefix netmap} {
    set devices {}
    foreach words [dict get $subckts $name elements] {
        set positional {}
        set params [dict create]
        foreach word $words {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend positional $word
            }
        }
        set instance $prefix[lindex $positional 0]
        set model [lindex $positional end]
        set nets {}
        foreach net [lrange $positional 1 end-1] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } elseif {$net eq "0"} {
                lappend nets vss
            } else {
                lappend nets $prefix$net
            }
        }
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets {dict set inner $port $net}
            lappend devices {*}[flatten $subckts $model ${instance}_ $inner]
        } else {
            lappend devices [list $instance $model $nets $params]
        }
    }
    return $devices
}

set subckts [read_subckts [list $root/spice/tus_int1.sp {*}[glob $root/build/xschem/*.spice]]]
if {![dict exists $subckts $top]} {error "no subcircuit $top in spice/tus_int1.sp"}
set ports [dict get $subckts $top ports]
set topmap [dict create]
foreach port $ports {dict set topmap $port $port}
set devices [flatten $subckts $top "" $topmap]

# ROLES OF THE NETS

# Differential partners come from the circuit, not from the names: the input pair (two equal
# devices on one common source that is also their body) gives the first partners, and two equal
# devices whose nets differ only by partners, or by nets not yet placed, make those nets partners.
# Of all such pairs the one that adds the fewest new partners is taken first, and a device pairs
# only once.
proc device_key {device} {
    lassign $device name model nets params
    set key $model
    foreach k [lsort [dict keys $params]] {lappend key $k=[dict get $params $k]}
    return $key
}
proc role_partners {devices} {
    set partner [dict create]
    set n [llength $devices]
    set keys {}
    foreach device $devices {lappend keys [device_key $device]}
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[lindex $keys $i] ne [lindex $keys $j]} continue
            if {[lindex [lindex $devices $i] 1] ni {sg13_hv_nmos sg13_hv_pmos}} continue
            lassign [lindex [lindex $devices $i] 2] da ga sa ba
            lassign [lindex [lindex $devices $j] 2] db gb sb bb
            if {$sa eq $sb && $ba eq $sa && $bb eq $sb && $ga ne $gb && $da ne $db} {
                dict set partner $ga $gb; dict set partner $gb $ga
                dict set partner $da $db; dict set partner $db $da
            }
        }
    }
    if {![dict size $partner]} {error "no input pair: no differential partners"}
    set mated {}
    while 1 {
        set best {}
        set bestpair {}
        for {set i 0} {$i < $n} {incr i} {
            if {$i in $mated} continue
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                if {$j in $mated || [lindex $keys $i] ne [lindex $keys $j]} continue
                set anchor 0
                set fresh [dict create]
                set ok 1
                foreach a [lindex [lindex $devices $i] 2] b [lindex [lindex $devices $j] 2] {
                    if {$a eq $b} continue
                    if {[dict exists $partner $a] || [dict exists $partner $b]} {
                        if {[dict exists $partner $a] && [dict get $partner $a] eq $b} {set anchor 1} else {set ok 0; break}
                    } elseif {([dict exists $fresh $a] && [dict get $fresh $a] ne $b)
                              || ([dict exists $fresh $b] && [dict get $fresh $b] ne $a)} {
                        set ok 0; break
                    } else {
                        dict set fresh $a $b; dict set fresh $b $a
                    }
                }
                if {!$ok || !$anchor} continue
                if {![dict size $fresh]} {
                    lappend mated $i $j
                    break
                }
                if {$bestpair eq "" || [dict size $fresh] < [dict size $best]} {
                    set best $fresh
                    set bestpair [list $i $j]
                }
            }
        }
        if {$bestpair eq ""} break
        lappend mated {*}$bestpair
        set partner [dict merge $partner $best]
    }
    return $partner
}
set partner [role_partners $devices]
proc mate {net} {
    global partner
    return [expr {[dict exists $partner $net] ? [dict get $partner $net] : $net}]
}
dict for {a b} $partner {if {[string compare $a $b] < 0} {puts "partners $a $b"}}

# Bias nets: the gate and drain of a diode, on the rail of its source, and any other gate net that
# is no port and has no partner (the CMFB gate), on the rail of the sources it drives. Each is a
# quiet net between tracks of its rail. The diodes' nets carry decoupling capacitors to their rails
# (tus_ota); the CMFB gate does not: it is the common-mode loop's summing node, where a capacitor
# would divide the 0.19 pF a side of Cc and slow that loop.
set rails [dict create]
foreach device $devices {
    lassign $device name model nets params
    if {$model ni {sg13_hv_nmos sg13_hv_pmos}} continue
    lassign $nets d g s b
    if {$d eq $g && $s in {avdd vss}} {dict set rails $g $s}
}
foreach device $devices {
    lassign $device name model nets params
    if {$model ni {sg13_hv_nmos sg13_hv_pmos}} continue
    lassign $nets d g s b
    if {[dict exists $rails $g] || $g in $ports || [dict exists $partner $g]} continue
    if {$s in {avdd vss}} {dict set rails $g $s}
}
dict for {net rail} $rails {puts "bias $net on $rail"}

# GEOMETRY HELPERS

proc snap {value} {return [format %.3f [expr {round($value / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a via cut region of side s centred on (x, y)
proc cut {layer x y {side 0.2}} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ROUTING RULES (um)
set track_width 0.3
set track_pitch 0.62
set trunk_pitch 0.8
set device_gap 1.8

# pins wait for their channel: row -> {x y net layer}
set pins [dict create]
set rows {}

proc pin {row x y net layer {pad {0.15 0.15}}} {
    global pins
    dict lappend pins $row [list $x $y $net $layer $pad]
}

# DEVICE CELLS

set devcells [dict create]
load tus_scratch -silent

proc device_cell {model finger_width length fingers} {
    global devcells
    set key "$model $finger_width $length $fingers"
    if {[dict exists $devcells $key]} {return [dict get $devcells $key]}
    load tus_scratch -silent
    set before [cellname list children tus_scratch]
    box 0 0 0 0
    magic::gencell sg13g2::$model gen[dict size $devcells] w $finger_width l $length nf $fingers guard 0 \
        topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 1
    set cell ""
    foreach child [cellname list children tus_scratch] {
        if {[lsearch $before $child] < 0} {set cell $child}
    }
    if {$cell eq ""} {error "no cell made for $key"}
    load $cell
    select top cell
    set bbox [box values]
    # stripes alternate drain and source from the left; the gate bar lies along the bottom
    set stripes {}
    if {$fingers == 1} {
        findlabel D; lappend stripes [lindex [box values] 0]
        findlabel S; lappend stripes [lindex [box values] 0]
        set stripe_y [lindex [box values] 1]
    } else {
        findlabel D0; set x0 [lindex [box values] 0]; set stripe_y [lindex [box values] 1]
        findlabel S1; set pitch [expr {[lindex [box values] 0] - $x0}]
        for {set i 0} {$i <= $fingers} {incr i} {lappend stripes [expr {$x0 + $i * $pitch}]}
    }
    # the gate bar: along the bottom, under the first finger
    set gate [list [expr {([lindex $stripes 0] + [lindex $stripes 1]) / 2.0}] \
        [expr {$stripe_y - $finger_width / 2.0 - 0.22}]]
    set info [list $cell $bbox $stripes $stripe_y $gate]
    dict set devcells $key $info
    load tus_scratch -silent
    return $info
}

set capcell ""
proc cap_cell {} {
    global capcell
    if {$capcell ne ""} {return $capcell}
    load tus_scratch -silent
    set before [cellname list children tus_scratch]
    box 0 0 0 0
    # guard 0: a guard ring would make it a cap_rfcmim
    magic::gencell sg13g2::cap_cmim gencap w 5.6 l 5.6 nx 1 ny 1 guard 0 doports 1
    foreach child [cellname list children tus_scratch] {
        if {[lsearch $before $child] < 0} {set capcell $child}
    }
    load tus_scratch -silent
    return $capcell
}

proc place {cell x y} {
    global top
    load $top -silent
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# SORTING THE DEVICES

set nmos {}
set pmos [dict create]
set units {}
set decaps {}
foreach device $devices {
    lassign $device name model nets params
    set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    switch -- $model {
        cap_cmim {
            # top plate first: it faces the virtual ground, or is the bias net of a decoupling cap
            lassign $nets tp bp
            if {[dict exists $rails $tp] && [dict get $rails $tp] eq $bp} {
                for {set i 0} {$i < $m} {incr i} {lappend decaps [list $tp $bp]}
            } else {
                for {set i 0} {$i < $m} {incr i} {lappend units [list $tp $bp]}
            }
        }
        sg13_hv_nmos {
            if {[lindex $nets 3] ne "vss"} {error "$name: nmos body must be vss"}
            for {set i 0} {$i < $m} {incr i} {lappend nmos $device}
        }
        sg13_hv_pmos {
            for {set i 0} {$i < $m} {incr i} {dict lappend pmos [lindex $nets 3] $device}
        }
        default {error "$name: no layout for $model"}
    }
}

# quiet nets, shielded from the clocks: top plates, the nets that face a virtual ground or the
# CMFB gate,
set quiet {}
foreach unit $units {
    if {[lindex $unit 0] ne "vss" && [lsearch -exact $quiet [lindex $unit 0]] < 0} {lappend quiet [lindex $unit 0]}
}
# and the bias nets and vcm, the reference. A clock track beside vbref (50 fF from phi2b, no phi2
# beside it to cancel) moved INT1's output common mode by 0.2 V at each phi2 edge and its step
# overshot 11 % at slow_cold; the cascode gates routed among the clocks (29 fF from phi1, 23 fF
# from phi2b) swung 0.8-0.9 V at every edge at slow_cold.
foreach net [concat [dict keys $rails] vcm] {
    if {[lsearch -exact $quiet $net] < 0} {lappend quiet $net}
}
set shielded {}

# COMMON-CENTROID CAPACITOR ARRAY

# Units of each capacitor pair (p and n halves, same count) go into quads of positions mirrored
# about both axes: p on one diagonal, n on the other, so both halves share the array's centre.
# The smallest capacitors take the quads nearest the centre (below: by rows).
set groups [dict create]
foreach unit $units {dict incr groups $unit}
set pairs {}
set done {}
dict for {plates count} $groups {
    if {[lsearch -exact $done $plates] >= 0} continue
    lassign $plates tp bp
    set mate [list [mate $tp] [mate $bp]]
    if {$mate eq $plates || ![dict exists $groups $mate] || [dict get $groups $mate] != $count} {
        error "capacitor $plates has no differential partner"
    }
    lappend pairs [list $count $plates $mate]
    lappend done $plates $mate
}
set pairs [lsort -integer -index 0 $pairs]

set active [llength $units]
set columns 34
set inner_rows [expr {2 * int(ceil($active / (2.0 * $columns)))}]
set array_rows [expr {$inner_rows + 2}]
set array_cols [expr {$columns + 2}]
set centre_r [expr {($inner_rows - 1) / 2.0}]
set centre_c [expr {($columns - 1) / 2.0}]
# Quads fill the middle rows first, whole rows at a time: the branch capacitors, whose right
# plates add every fF of their wiring to the offset gain, then sit in the four middle rows and
# their right plates run in four channels only.
set quads {}
for {set r 0} {$r < $inner_rows / 2} {incr r} {
    for {set c 0} {$c < $columns / 2} {incr c} {
        set d [expr {abs($r - $centre_r) * $columns + abs($c - $centre_c)}]
        lappend quads [list $d $r $c]
    }
}
set quads [lsort -real -decreasing -index 0 $quads]
set quads [lreverse $quads]

# position -> {top bottom}; the leftover of an odd count takes one diagonal pair
set slot [dict create]
set spare {}
set q 0
foreach pair $pairs {
    lassign $pair count p n
    set left $count
    while {$left > 0} {
        lassign [lindex $quads $q] - r c
        incr q
        set rr [expr {$inner_rows - 1 - $r}]
        set cc [expr {$columns - 1 - $c}]
        if {$left >= 2} {
            dict set slot "$r $c" $p;  dict set slot "$rr $cc" $p
            dict set slot "$r $cc" $n; dict set slot "$rr $c" $n
            incr left -2
        } else {
            dict set slot "$r $c" $p;  dict set slot "$rr $cc" $n
            lappend spare "$r $cc" "$rr $c"
            incr left -1
        }
    }
}

# centroid of each capacitor from the array centre, in unit pitches, for the log
set sums [dict create]
dict for {key plates} $slot {
    lassign $key r c
    dict lappend sums $plates [list [expr {$c - $centre_c}] [expr {$r - $centre_r}]]
}
dict for {plates places} $sums {
    set sx 0.0
    set sy 0.0
    foreach place $places {
        set sx [expr {$sx + [lindex $place 0]}]
        set sy [expr {$sy + [lindex $place 1]}]
    }
    set n [llength $places]
    puts [format "centroid %-22s %3d units  dx %+.3f  dy %+.3f" $plates $n [expr {$sx / $n}] [expr {$sy / $n}]]
}

# DECOUPLING CAPACITORS

# on the dummy ring's row next to the transistor rows, one net's units side by side from the
# left, where the bias devices are; the ring keeps a MIM at each of its places
set c 0
foreach plates $decaps {
    if {$c >= $columns} {error "more decoupling units than the ring's row holds"}
    dict set slot "-1 $c" $plates
    incr c
}

# ROWS

# Each row has a channel of horizontal Metal3 tracks below it, one a net. Pins drop to their
# track on Metal2 (transistors) or Metal4 (capacitors); nets that span channels or leave the
# cell meet on Metal4 trunks right of everything.
set channels [dict create]
set y 0.0
set xright 0.0

# one half of each pair of partners, then the nets without one, then the other halves in reverse,
# so that each half sees the same neighbours as its partner
proc mirrored {nets} {
    set first {}
    set last {}
    set lone {}
    foreach net [lsort $nets] {
        set other [mate $net]
        if {$other ne $net && [lsearch -exact $nets $other] >= 0} {
            if {[string compare $net $other] < 0} {
                lappend first $net
                set last [linsert $last 0 $other]
            }
        } else {
            lappend lone $net
        }
    }
    return [concat $first $lone $last]
}
# the same with vss tracks between the halves and the nets without a partner, and after the last
# half: each half then has the same two neighbours as its partner, even at the ends. Without them
# the end of each channel put outp beside vss and outn beside nothing (outp 256 fF to vss, outn
# 418 fF), a common-mode kick came out as a differential one, and v1 jumped 6 mV at phi1's fall.
proc mirrored_shielded {nets} {
    set order [mirrored $nets]
    set halves 0
    foreach net $nets {if {[mate $net] ne $net && [mate $net] in $nets} {incr halves}}
    set halves [expr {$halves / 2}]
    if {!$halves} {return $order}
    set lone [lrange $order $halves end-$halves]
    set out [concat [lrange $order 0 [expr {$halves - 1}]]]
    if {[llength $lone]} {lappend out vss.m1 {*}$lone vss.m2}
    lappend out {*}[lrange $order end-[expr {$halves - 1}] end] vss.m3
    return $out
}

# Quiet nets take the upper tracks in groups: the bias nets, each between tracks of its rail, then,
# each group between vss tracks, the virtual grounds, the right plates that switch onto them, and
# the rest. With avdd beside gp and vss beside gn the
# whole filter's PSRR fell to 35-37 dB, and with the right plates beside the virtual grounds each
# gained a parasitic branch (234-244 fF) that raised the trim step by a fifth. vss.NAME tracks and
# trunks are vss, avdd.NAME avdd: each such track runs to the last trunk of its rail with a via at
# every trunk of that rail it crosses.
set virtual {gp gn}
set plates {rp rn}
foreach net [concat $virtual $plates] {
    if {[lsearch -exact $quiet $net] < 0} {error "$net is not a quiet net"}
}
# The bias nets come first, those on avdd next to the avdd track, each between tracks of its own
# rail: a rail beside a bias net only adds to its decoupling capacitor.
proc quiet_order {nets} {
    global virtual plates rails
    set groups [dict create avdd {} vss {} vg {} rp {} other {}]
    foreach net $nets {
        if {[dict exists $rails $net]} {
            set g [dict get $rails $net]
        } elseif {$net in $virtual} {set g vg} elseif {$net in $plates} {set g rp} else {set g other}
        dict lappend groups $g $net
    }
    set order {}
    dict for {g members} $groups {
        if {![llength $members]} continue
        if {$g in {avdd vss}} {
            set k 0
            foreach net [lsort $members] {lappend order $g.b[incr k] $net}
            lappend order $g.b[incr k]
        } elseif {$g eq "rp"} {
            # every fF on a right plate adds to the offset gain, and one between rp and rn counts
            # twice: each right plate has two empty tracks on either side and a vss track between them
            set k 0
            foreach net [mirrored $members] {
                lappend order vss.rp$k gap.[incr k] gap.[incr k] $net gap.[incr k] gap.[incr k]
            }
        } else {
            lappend order vss.$g {*}[mirrored $members]
        }
    }
    return $order
}
# avdd.NAME tracks and trunks are avdd, as vss.NAME are vss
proc rail_of {net} {
    foreach rail {avdd vss} {
        if {$net eq $rail || [string match $rail.* $net]} {return $rail}
    }
    return ""
}
# a rail's track next to one of the same rail is dropped
proc merged {order} {
    set out {}
    set last ""
    foreach net $order {
        set rail [rail_of $net]
        if {$rail ne "" && $rail eq $last && $net ne $rail} continue
        lappend out $net
        set last $rail
    }
    return $out
}
# gap.N: a track left empty

proc channel {row nets ybase} {
    global channels track_pitch quiet shielded
    set upper {}
    set lower {}
    foreach net [lsort -unique $nets] {
        if {[lsearch -exact $quiet $net] >= 0} {
            lappend upper $net
        } elseif {$net ni {vss avdd}} {
            lappend lower $net
        }
    }
    set supplies {}
    if {[llength $upper]} {
        set order [concat [quiet_order $upper] vss [mirrored_shielded $lower]]
        lappend shielded $row
    } else {
        if {"vss" in $nets} {lappend supplies vss}
        set order [concat $supplies [mirrored_shielded $lower]]
    }
    # avdd, where the row needs it, on the top track beside a vss shield or the row's own vss
    if {"avdd" in $nets} {set order [linsert $order 0 avdd]}
    set order [merged $order]
    set tracks [dict create]
    set ty [expr {$ybase + [llength $order] * $track_pitch}]
    foreach net $order {
        dict set tracks $net $ty
        set ty [expr {$ty - $track_pitch}]
    }
    dict set channels $row $tracks
    return [expr {$ybase + [llength $order] * $track_pitch + 0.6}]
}

# a substrate or well tie column, wired to its net
proc tap {row x yrow model wellnet} {
    global top device_gap
    load $top -silent
    set x0 [expr {$x + 0.5}]
    if {$model eq "sg13_hv_pmos"} {
        set diff nsd; set contact nsc
    } else {
        set diff psd; set contact psc
    }
    rect $diff $x0 $yrow [expr {$x0 + 0.8}] [expr {$yrow + 2.0}]
    rect m1 [expr {$x0 + 0.1}] [expr {$yrow + 0.1}] [expr {$x0 + 0.7}] [expr {$yrow + 1.9}]
    rect $contact [expr {$x0 + 0.15}] [expr {$yrow + 0.15}] [expr {$x0 + 0.65}] [expr {$yrow + 1.85}]
    pin $row [expr {$x0 + 0.4}] [expr {$yrow + 0.4}] $wellnet m1
    return [expr {$x0 + 0.8 + $device_gap}]
}

# The longest piece of one device between taps: a device of many long fingers is cut into pieces
# of whole fingers, each within TIE_DISTANCE_UM of python/layout_rules.py (LU.b, 20 um) of the taps
# that mos_row puts between them (the OTA's folding sinks, 40u/8u in eight fingers).
set piece_um 12.0
proc pieces {items} {
    global piece_um
    set out {}
    foreach item $items {
        set params [lindex $item 3]
        set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
        set l [microns [dict get $params l]]
        if {[dict exists $params parts] || $ng < 2 || $ng * ($l + 1.0) <= $piece_um} {
            lappend out $item
            continue
        }
        # the fewest pieces of equal whole fingers that fit
        for {set parts 2} {$parts <= $ng} {incr parts} {
            if {$ng % $parts == 0 && ($ng / $parts) * ($l + 1.0) <= $piece_um} break
        }
        if {$parts > $ng} {set parts $ng}
        dict set params parts $parts
        dict set params fingers [expr {$ng / $parts}]
        lset item 3 $params
        for {set k 0} {$k < $parts} {incr k} {lappend out $item}
    }
    return $out
}

# items: {name model nets params}; params may carry parts (pieces the device is cut into) and
# fingers (of each piece)
proc mos_row {row items model wellnet} {
    global device_gap y xright top
    set items [pieces $items]
    set nets [list $wellnet]
    foreach item $items {lappend nets {*}[lrange [lindex $item 2] 0 2]}
    set yrow [expr {[channel $row $nets $y] + 0.8}]
    set x 0.0
    set height 2.0
    set since_tap 1e9
    foreach item $items {
        lassign $item name dmodel nets params
        set w [microns [dict get $params w]]
        set l [microns [dict get $params l]]
        set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
        set parts [expr {[dict exists $params parts] ? [dict get $params parts] : 1}]
        set fingers [expr {[dict exists $params fingers] ? [dict get $params fingers] : $ng}]
        set info [device_cell $dmodel [expr {$w / $parts / $fingers}] $l $fingers]
        lassign $info cell bbox stripes stripe_y gate
        set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        if {$since_tap > 14} {
            set x [tap $row $x $yrow $model $wellnet]
            set since_tap 0
        }
        set ox [expr {$x - [lindex $bbox 0]}]
        set oy [expr {$yrow - [lindex $bbox 1]}]
        place $cell $ox $oy
        lassign $nets d g s
        set i 0
        foreach sx $stripes {
            pin $row [expr {$ox + $sx}] [expr {$oy + $stripe_y}] [expr {$i % 2 == 0 ? $d : $s}] m1
            incr i
        }
        # the gate bar is 0.21 high: a flat pad keeps Metal1's area and the via's endcaps
        pin $row [expr {$ox + [lindex $gate 0]}] [expr {$oy + [lindex $gate 1]}] $g m1 {0.25 0.105}
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        set x [expr {$x + $width + $device_gap}]
        set since_tap [expr {$since_tap + $width + $device_gap}]
    }
    set x [tap $row $x $yrow $model $wellnet]
    if {$model eq "sg13_hv_pmos"} {
        load $top -silent
        rect nwell -1.0 [expr {$yrow - 0.8}] [expr {$x - $device_gap + 1.0}] [expr {$yrow + $height + 0.8}]
    }
    set xright [expr {max($xright, $x)}]
    set y [expr {$yrow + $height + 2.0}]
}

# one unit capacitor centred on (cx, cy); pins below it
set cap_pitch 7.4
proc cap_tile {row cx cy topnet bottomnet} {
    global top
    place [cap_cell] $cx $cy
    load $top -silent
    # bottom plate: Metal5 tab down to a Via4
    rect m5 [expr {$cx - 3.4}] [expr {$cy - 4.7}] [expr {$cx - 2.6}] [expr {$cy - 3.4}]
    cut via4 [expr {$cx - 3.0}] [expr {$cy - 4.35}]
    pin $row [expr {$cx - 3.0}] [expr {$cy - 4.35}] $bottomnet m4
    # top plate: TopMetal1 tab out to a TopVia1 on its own Metal5 pad, then Via4
    rect m6 [expr {$cx + 0.96}] [expr {$cy - 5.34}] [expr {$cx + 2.6}] [expr {$cy - 2.6}]
    rect m5 [expr {$cx + 0.96}] [expr {$cy - 5.34}] [expr {$cx + 2.6}] [expr {$cy - 3.7}]
    cut via5 [expr {$cx + 1.78}] [expr {$cy - 4.52}] 0.62
    cut via4 [expr {$cx + 1.78}] [expr {$cy - 4.52}]
    pin $row [expr {$cx + 1.78}] [expr {$cy - 4.52}] $topnet m4
}

proc cap_row {row ar} {
    global y slot array_rows array_cols inner_rows columns cap_pitch xright
    set tiles {}
    set nets {}
    for {set c 0} {$c < $array_cols} {incr c} {
        set key "[expr {$ar - 1}] [expr {$c - 1}]"
        if {[dict exists $slot $key]} {
            set plates [dict get $slot $key]
        } else {
            # dummy: both plates on vss
            set plates {vss vss}
        }
        lappend tiles $plates
        lappend nets {*}$plates
    }
    set yrow [expr {[channel $row $nets $y] + 0.6}]
    set cy [expr {$yrow + 5.34}]
    set c 0
    foreach plates $tiles {
        cap_tile $row [expr {3.4 + $c * $cap_pitch}] $cy {*}$plates
        incr c
    }
    set xright [expr {max($xright, 3.4 + ($array_cols - 1) * $cap_pitch + 3.4)}]
    set y [expr {$cy + 3.4 + 0.6}]
}

# TRANSISTOR ROWS

set nitems {}
foreach device $nmos {lappend nitems $device}
mos_row nmos $nitems sg13_hv_nmos vss

dict for {body group} $pmos {
    set items {}
    lassign $group a b
    set pa [lindex $a 3]
    set pb [lindex $b 3]
    set ng [expr {[dict exists $pa ng] ? [dict get $pa ng] : 1}]
    if {[llength $group] == 2 && [dict get $pa w] eq [dict get $pb w] && [dict get $pa l] eq [dict get $pb l]
        && $ng % 2 == 0} {
        # input pair, common centroid: halves in the order A B B A
        dict set pa parts 2; dict set pa fingers [expr {$ng / 2}]
        dict set pb parts 2; dict set pb fingers [expr {$ng / 2}]
        lset a 3 $pa
        lset b 3 $pb
        set items [list $a $b $b $a]
    } else {
        set items $group
    }
    mos_row pmos_$body $items sg13_hv_pmos $body
}

# CAPACITOR ROWS

set y [expr {$y + 1.0}]
for {set ar 0} {$ar < $array_rows} {incr ar} {
    cap_row cap$ar $ar
}

# STUBS, TRACKS AND TRUNKS

load $top -silent
set spans [dict create]
dict for {row rowpins} $pins {
    set tracks [dict get $channels $row]
    foreach p $rowpins {
        lassign $p px py net layer pad
        lassign $pad m1x m1y
        set ty [dict get $tracks $net]
        if {$layer eq "m1"} {
            rect m2 [expr {$px - 0.1}] [expr {$ty - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
            rect m1 [expr {$px - $m1x}] [expr {$py - $m1y}] [expr {$px + $m1x}] [expr {$py + $m1y}]
            cut via1 $px $py
            cut via2 $px $ty
        } else {
            rect m4 [expr {$px - 0.15}] [expr {$ty - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
            cut via3 $px $ty
        }
        set key "$row $net"
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $px)}] [expr {max($hi, $px)}]]
        } else {
            dict set spans $key [list $px $px]
        }
    }
}

# nets on a trunk: ports, and nets in more than one channel
set reach [dict create]
dict for {key span} $spans {
    lassign $key row net
    dict lappend reach $net $row
}
set trunks {}
dict for {net rowlist} $reach {
    if {[llength $rowlist] > 1 || [lsearch -exact $ports $net] >= 0} {lappend trunks $net}
}
# trunks as the tracks: avdd, the quiet groups between their rails' trunks, the vss trunk, the rest
set quiet_trunks {}
set other_trunks {}
foreach net $trunks {
    if {$net in $quiet} {lappend quiet_trunks $net} elseif {$net ni {avdd vss}} {lappend other_trunks $net}
}
set trunks [merged [concat avdd [quiet_order $quiet_trunks] vss [mirrored_shielded $other_trunks]]]
set trunk_x0 [expr {$xright + 2.0}]
set trunk_x [dict create]
set k 0
foreach net $trunks {
    dict set trunk_x $net [expr {$trunk_x0 + $k * $trunk_pitch}]
    incr k
}
set rail_trunks [dict create avdd {} vss {}]
foreach net $trunks {
    if {[rail_of $net] ne ""} {dict lappend rail_trunks [rail_of $net] $net}
}
set ytop [expr {$y + 2.0}]

# a shield runs from the channel's first pin
set first [dict create]
dict for {key span} $spans {
    lassign $key row net
    if {![dict exists $first $row] || [lindex $span 0] < [dict get $first $row]} {dict set first $row [lindex $span 0]}
}
dict for {row tracks} $channels {
    dict for {net ty} $tracks {
        if {[rail_of $net] ne "" && ![dict exists $spans "$row $net"]} {
            dict set spans "$row $net" [list [dict get $first $row] [dict get $first $row]]
        }
    }
}

set rail_lo [dict create avdd 1e9 vss 1e9]
dict for {key span} $spans {
    lassign $key row net
    lassign $span lo hi
    set ty [dict get [dict get $channels $row] $net]
    set rail [rail_of $net]
    if {$rail ne ""} {
        # every rail track reaches the last trunk of its rail and meets each one on its way
        if {[lsearch -exact $shielded $row] >= 0} {set lo [dict get $first $row]}
        set hi -1e9
        foreach t [dict get $rail_trunks $rail] {
            cut via3 [dict get $trunk_x $t] $ty
            set hi [expr {max($hi, [dict get $trunk_x $t])}]
        }
        dict set rail_lo $rail [expr {min([dict get $rail_lo $rail], $ty)}]
    } elseif {[dict exists $trunk_x $net]} {
        set hi [dict get $trunk_x $net]
        cut via3 $hi $ty
    }
    rect m3 [expr {$lo - 0.3}] [expr {$ty - 0.15}] [expr {$hi + 0.3}] [expr {$ty + 0.15}]
}
foreach net $trunks {
    if {[string match gap.* $net]} continue
    set tx [dict get $trunk_x $net]
    if {[rail_of $net] ne ""} {
        set lo [dict get $rail_lo [rail_of $net]]
        set hi $ytop
    } else {
        set lo 1e9
        set hi -1e9
        foreach row [dict get $reach $net] {
            set ty [dict get [dict get $channels $row] $net]
            set lo [expr {min($lo, $ty)}]
            set hi [expr {max($hi, $ty)}]
        }
        if {[lsearch -exact $ports $net] >= 0} {set hi $ytop}
    }
    rect m4 [expr {$tx - 0.15}] [expr {$lo - 0.3}] [expr {$tx + 0.15}] [expr {$hi + 0.3}]
}

# PORTS

set index 1
foreach net $ports {
    if {![dict exists $trunk_x $net]} {error "port $net reaches no device"}
    set tx [dict get $trunk_x $net]
    box [snap [expr {$tx - 0.15}]]um [snap [expr {$ytop - 0.3}]]um [snap [expr {$tx + 0.15}]]um [snap [expr {$ytop + 0.3}]]um
    label $net c metal4
    port make $index
    incr index
}

# the bias nets that are no ports, labelled on their trunks for the benches' probes
foreach net [dict keys $rails] {
    if {$net in $ports} continue
    if {![dict exists $trunk_x $net]} {error "bias net $net has no trunk"}
    set tx [dict get $trunk_x $net]
    set ty [lindex [lsort -real [lmap row [dict get $reach $net] {dict get [dict get $channels $row] $net}]] 0]
    box [snap [expr {$tx - 0.15}]]um [snap [expr {$ty - 0.15}]]um [snap [expr {$tx + 0.15}]]um [snap [expr {$ty + 0.15}]]um
    label $net c metal4
}

# OUTPUT

load $top -silent
select top cell
puts "tus_int1: [llength $devices] devices, $active capacitor units, [llength $trunks] trunks, box [box values]"
file mkdir [file dirname $gdsout]
gds write $gdsout
quit -noprompt
