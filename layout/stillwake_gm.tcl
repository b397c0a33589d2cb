# stillwake_gm layout, drawn in Magic from the device table below

# Devices: W is the total width in um over nf fingers
set devices {
    MFP  pfet_01v8      40    1    10  FP    VBP  VDDA
    MFN  pfet_01v8      40    1    10  FN    VBP  VDDA
    MCP  pfet_01v8      8     0.5  2   OUTP  VCP  FP
    MCN  pfet_01v8      8     0.5  2   OUTN  VCP  FN
    MNP  nfet_01v8      4     0.5  1   OUTP  VCN  SP
    MNN  nfet_01v8      4     0.5  1   OUTN  VCN  SN
    MSP  nfet_01v8      2.25  0.5  3   SP    CMC  VSSA
    MSN  nfet_01v8      2.25  0.5  3   SN    CMC  VSSA
    MFSP nfet_01v8      20    1    2   SP    VBN  VSSA
    MFSN nfet_01v8      20    1    2   SN    VBN  VSSA
    M1   nfet_01v8_lvt  4.4   2    2   FN    INP  S1
    M2   nfet_01v8_lvt  4.4   2    2   FP    INN  S1
    M3   nfet_01v8_lvt  2.64  2    2   FP    INP  S2
    M4   nfet_01v8_lvt  2.64  2    2   FN    INN  S2
    MT1  nfet_01v8      100   1    10  S1    VBN  VSSA
    MT2  nfet_01v8      30    1    3   S2    VBN  VSSA
}

# Regions from the bottom up, each in its own guard ring. A row holds one or more groups:
# centroid mirrors a half about the middle, cross takes two rows point-symmetrically, and
# split puts the devices side by side.
set regions {
    {nfet VSSA {
        {{centroid MT1 MT2}}
        {{centroid M1 M2}}
        {{centroid M3 M4}}}}
    {pfet VDDA {
        {{cross MFP MFN}}
        {{split MCP MCN}}}}
    {nfet VSSA {
        {{centroid MFSP MFSN}}
        {{split MNP MNN} {centroid MSP MSN}}}}
}

# Trunk order on each side, from the edge inwards. Each net on the left has its twin on the right
set channels {
    left  {VSSA FP INP S1 OUTP SP VBN VBP}
    right {VDDA FN INN S2 OUTN SN CMC VCP VCN}
}

set ports {INP INN OUTP OUTN CMC VBN VBP VCP VCN VDDA VSSA}
set cell stillwake_gm
set gds_path build/layout/$cell.gds

snap internal
drc off

# Dimensions in um, the first two from the PDK generator rules
set gate_to_contact [dict get $sky130::ruleset gate_to_diffcont]
set diff_end [expr {[dict get $sky130::ruleset contact_size] / 2 + [dict get $sky130::ruleset diff_surround]}]
set diff_break 0.6
set track_pitch 0.6
set track_width 0.3
set trunk_pitch 0.7
set trunk_width 0.4
set stripe_width 0.26
set ring_margin 0.8
set region_gap 1.2
set well_overlap 0.4
set column_clearance 1.2

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Magic's via boxes hold the minimum enclosure. The wider enclosure runs along the wire, so
# that no metal pokes out of a track or stripe.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

foreach {name model width length fingers drain gate source} $devices {
    dict set device $name [dict create model $model w [grid [expr {double($width) / $fingers}]] \
        l $length nf $fingers drain $drain gate $gate source $source]
}

proc field {name key} {
    global device
    if {![dict exists $device $name]} {error "device $name is not in the table"}
    return [dict get $device $name $key]
}

# Finger order

proc multiset_orders {counts} {
    set orders {}
    set any 0
    dict for {name count} $counts {
        if {$count == 0} continue
        set any 1
        foreach rest [multiset_orders [dict incr counts $name -1]] {
            lappend orders [linsert $rest 0 $name]
        }
        dict incr counts $name
    }
    if {!$any} {return [list {}]}
    return $orders
}

# Longest run of one device, then the sum of squared runs
proc run_score {order} {
    set longest 0
    set squares 0
    set run 0
    set previous ""
    foreach name [concat $order [list ""]] {
        if {$name eq $previous} {
            incr run
        } else {
            if {$run > $longest} {set longest $run}
            incr squares [expr {$run * $run}]
            set run 1
        }
        set previous $name
    }
    return [list $longest $squares]
}

proc better {score reference} {
    foreach a $score b $reference {
        if {$a < $b} {return 1}
        if {$a > $b} {return 0}
    }
    return 0
}

# Of all orders of a group, keep the one with the fewest diffusion breaks, then the shortest runs
proc group_orders {style names bulk} {
    set counts {}
    set middle {}
    foreach name $names {
        set count [field $name nf]
        if {$style eq "cross" && $count % 2} {error "$name has an odd finger count, so it can't be crossed"}
        dict set counts $name [expr {$count / 2}]
        if {$count % 2} {lappend middle $name}
    }
    if {$style eq "split"} {
        set order {}
        foreach name $names {
            lappend order {*}[lrepeat [field $name nf] $name]
        }
        return [list $order]
    }
    set best ""
    foreach half [multiset_orders $counts] {
        if {$style eq "cross"} {
            set order $half
        } else {
            set order [concat [lreverse $half] $middle $half]
        }
        set score [concat [lindex [orient [with_dummies $order] $bulk] 0] [run_score $order]]
        if {$best eq "" || [better $score $best_score]} {
            set best $order
            set best_score $score
        }
    }
    if {$style eq "cross"} {return [list $best [lreverse $best]]}
    return [list $best]
}

proc with_dummies {order} {
    return [concat [list dummy:[lindex $order 0]] $order [list dummy:[lindex $order end]]]
}

# Orient each finger so that neighbours share a diffusion wherever their nets allow. A dummy
# has every terminal on the bulk, so that LVS drops it.
proc finger_ends {name bulk} {
    if {[string match dummy:* $name]} {return [list [list $bulk $bulk]]}
    set drain [field $name drain]
    set source [field $name source]
    return [list [list $drain $source] [list $source $drain]]
}

proc orient {order bulk} {
    set cost {}
    set back {}
    set previous {}
    set all_ends {}
    foreach name $order {
        set ends [finger_ends $name $bulk]
        set new_cost {}
        set choice {}
        foreach end $ends {
            if {$previous eq {}} {
                lappend new_cost 0
                lappend choice 0
                continue
            }
            set best 1e9
            set from 0
            set k 0
            foreach p $previous c $cost {
                set total [expr {$c + ([lindex $p 1] eq [lindex $end 0] ? 0 : 1)}]
                if {$total < $best} {
                    set best $total
                    set from $k
                }
                incr k
            }
            lappend new_cost $best
            lappend choice $from
        }
        set cost $new_cost
        lappend back $choice
        lappend all_ends $ends
        set previous $ends
    }
    set least [tcl::mathfunc::min {*}$cost]
    set k [lsearch -exact $cost $least]
    set picks {}
    for {set i [expr {[llength $order] - 1}]} {$i >= 0} {incr i -1} {
        set picks [linsert $picks 0 $k]
        set k [lindex $back $i $k]
    }
    set fingers {}
    foreach name $order k $picks ends $all_ends {
        set real [lindex [split $name :] end]
        set gate [expr {[string match dummy:* $name] ? $bulk : [field $real gate]}]
        lappend fingers [list $real $gate {*}[lindex $ends $k]]
    }
    return [list [expr {int($least)}] $fingers]
}

# One-finger cells from the PDK generator, gate contact on top
proc finger_cell {model w l} {
    global finger_cells
    set name [string map {. p} "gm_${model}_${w}_${l}"]
    if {[info exists finger_cells($name)]} {return $name}
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
    sky130::sky130_fd_pr__${model}_draw $parameters
    set scale [cif scale out]
    box values -50um -50um 50um 50um
    select area [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
    set diff_box [select bbox]
    select clear
    box values -50um -50um 50um 50um
    select area m1
    set metal_box [select bbox]
    select clear
    set finger_cells($name) [dict create \
        diff_bottom [expr {[lindex $diff_box 1] * $scale}] \
        pad_top [expr {[lindex $metal_box 3] * $scale}]]
    return $name
}

# Rows as finger lists, with dummies at the ends of each group
set region_rows {}
foreach region $regions {
    lassign $region kind bulk rows
    set expanded {}
    foreach row $rows {
        set lines {{}}
        foreach group $row {
            set orders [group_orders [lindex $group 0] [lrange $group 1 end] $bulk]
            while {[llength $lines] < [llength $orders]} {lappend lines {}}
            set i 0
            foreach order $orders {
                lset lines $i [concat [lindex $lines $i] [with_dummies $order]]
                incr i
            }
        }
        foreach line $lines {
            lassign [orient $line $bulk] breaks fingers
            puts "row: [regsub -all {dummy:\S+} $line dummy], $breaks breaks"
            lappend expanded $fingers
        }
    }
    lappend region_rows [list $kind $bulk $expanded]
}

# Draft cell with the fingers as instances, flattened at the end
cellname create ${cell}_draft
set tracks {}
set rings {}
set core_half 0
set y [expr {$ring_margin + 0.5}]

foreach region $region_rows {
    lassign $region kind bulk rows
    set region_bottom $y

    foreach fingers $rows {
        # Contacts and gates along the row, diffusion broken where nets or sizes differ
        set x 0.0
        set contacts {}
        set gates {}
        set previous ""
        foreach finger $fingers {
            lassign $finger name gate left right
            set l [field $name l]
            set w [field $name w]
            set model [field $name model]
            set here [list $model $w $l]
            if {$previous eq ""} {
                lappend contacts [list $x $left]
            } elseif {[lindex $previous 0] ne $left || [lrange $previous 1 end] ne $here} {
                set x [expr {$x + $diff_break}]
                lappend contacts [list $x $left]
            }
            lappend gates [list [expr {$x + $l / 2.0 + $gate_to_contact}] $gate [finger_cell $model $w $l]]
            set x [expr {$x + $l + 2 * $gate_to_contact}]
            lappend contacts [list $x $right]
            set previous [concat [list $right] $here]
        }
        set shift [expr {-$x / 2.0}]
        set core_half [expr {max($core_half, $x / 2.0 + $diff_end)}]

        set diff_nets {}
        foreach contact $contacts {
            if {[lsearch -exact $diff_nets [lindex $contact 1]] < 0} {lappend diff_nets [lindex $contact 1]}
        }
        set gate_nets {}
        foreach gate $gates {
            if {[lsearch -exact $gate_nets [lindex $gate 1]] < 0} {lappend gate_nets [lindex $gate 1]}
        }

        # Fingers
        load ${cell}_draft
        set diff_bottom [expr {$y + [llength $diff_nets] * $track_pitch + 0.3}]
        set pad_top $diff_bottom
        foreach gate $gates {
            lassign $gate gate_x net name
            set origin_y [expr {$diff_bottom - [dict get $finger_cells($name) diff_bottom]}]
            box values 0 0 0 0
            getcell $name child 0 0 parent [grid [expr {$gate_x + $shift}]]um [grid $origin_y]um
            set pad_top [expr {max($pad_top, $origin_y + [dict get $finger_cells($name) pad_top])}]
        }

        # Source and drain tracks below the row
        set track_y {}
        set i 0
        foreach net $diff_nets {
            dict set track_y $net [expr {$y + $track_pitch / 2.0 + $i * $track_pitch}]
            incr i
        }
        set points {}
        foreach contact $contacts {
            lassign $contact cx net
            set cx [expr {$cx + $shift}]
            set ty [dict get $track_y $net]
            rect m1 [expr {$cx - $stripe_width / 2}] [expr {$ty - 0.18}] \
                [expr {$cx + $stripe_width / 2}] [expr {$diff_bottom + 0.2}]
            via1 $cx $ty
            dict lappend points $net $cx
        }
        foreach net $diff_nets {
            lappend tracks [list $net [dict get $track_y $net] [dict get $points $net]]
        }

        # Gate tracks above the pads
        set gate_y {}
        set i 0
        foreach net $gate_nets {
            dict set gate_y $net [expr {$pad_top + 0.35 + $track_width / 2.0 + $i * $track_pitch}]
            incr i
        }
        set points {}
        foreach gate $gates {
            lassign $gate gate_x net name
            set gx [expr {$gate_x + $shift}]
            set pad_y [expr {$diff_bottom - [dict get $finger_cells($name) diff_bottom] \
                + [dict get $finger_cells($name) pad_top] - 0.1}]
            set ty [dict get $gate_y $net]
            rect m1 [expr {$gx - $stripe_width / 2}] $pad_y [expr {$gx + $stripe_width / 2}] [expr {$ty + 0.18}]
            via1 $gx $ty
            dict lappend points $net $gx
        }
        foreach net $gate_nets {
            lappend tracks [list $net [dict get $gate_y $net] [dict get $points $net]]
        }
        set y [expr {$pad_top + 0.35 + [llength $gate_nets] * $track_pitch + 0.3}]
    }

    lappend rings [list $kind $bulk $region_bottom $y]
    set y [expr {$y + 2 * $ring_margin + $region_gap + ($kind eq "pfet" ? $well_overlap : 0)}]
}

# Guard rings, tapped to the bulk where its tracks cross them
set ring_half [expr {$core_half + $ring_margin}]
set index 0
foreach ring $rings {
    lassign $ring kind bulk bottom top
    set width [expr {2 * $ring_half}]
    set height [expr {$top - $bottom + 2 * $ring_margin}]
    set name gm_ring_$index
    incr index
    cellname create $name
    load $name
    box values 0 0 0 0
    if {$kind eq "pfet"} {
        set taps {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set taps {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $taps {full_metal 1 viagl 100 viagr 100}]
    if {$kind eq "pfet"} {
        set edge [expr {0.085 + $well_overlap}]
        rect nwell [expr {-$width / 2 - $edge}] [expr {-$height / 2 - $edge}] \
            [expr {$width / 2 + $edge}] [expr {$height / 2 + $edge}]
    }
    load ${cell}_draft
    box values 0 0 0 0
    getcell $name child 0 0 parent 0um [grid [expr {($top + $bottom) / 2.0}]]um
    set side [expr {[lsearch -exact [dict get $channels left] $bulk] >= 0 ? -$ring_half : $ring_half}]
    set i 0
    foreach track $tracks {
        lassign $track net ty xs
        if {$net eq $bulk && $ty > $bottom && $ty < $top} {
            via1 $side $ty
            lset tracks $i [list $net $ty [concat $xs $side]]
        }
        incr i
    }
}

# Trunks on metal 3, packed into columns from the ring inwards where their spans allow
set spans {}
foreach track $tracks {
    lassign $track net ty
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
    } else {
        dict set spans $net [list $ty $ty]
    }
}
set trunk_x {}
foreach {side nets} $channels {
    set sign [expr {$side eq "left" ? -1 : 1}]
    set columns {}
    foreach net $nets {
        if {![dict exists $spans $net]} continue
        lassign [dict get $spans $net] low high
        set column 0
        while {1} {
            set free 1
            foreach taken [expr {[dict exists $columns $column] ? [dict get $columns $column] : {}}] {
                if {$low < [lindex $taken 1] + $column_clearance && $high > [lindex $taken 0] - $column_clearance} {
                    set free 0
                }
            }
            if {$free} break
            incr column
        }
        dict lappend columns $column [list $low $high]
        dict set trunk_x $net [expr {$sign * ($ring_half - 0.6 - $column * $trunk_pitch)}]
    }
}
foreach net [dict keys $spans] {
    if {![dict exists $trunk_x $net]} {error "net $net has no place in the channel table"}
}

foreach track $tracks {
    lassign $track net ty xs
    set tx [dict get $trunk_x $net]
    set low [tcl::mathfunc::min $tx {*}$xs]
    set high [tcl::mathfunc::max $tx {*}$xs]
    rect m2 [expr {$low - 0.24}] [expr {$ty - $track_width / 2}] [expr {$high + 0.24}] [expr {$ty + $track_width / 2}]
    via2 $tx $ty
}
dict for {net span} $spans {
    lassign $span low high
    set middle [expr {($low + $high) / 2.0}]
    set low [expr {min($low - 0.25, $middle - 0.6)}]
    set high [expr {max($high + 0.25, $middle + 0.6)}]
    set tx [dict get $trunk_x $net]
    rect m3 [expr {$tx - $trunk_width / 2}] $low [expr {$tx + $trunk_width / 2}] $high
}

# Flatten, label the ports on their trunks, write GDS
flatten $cell
load $cell
set index 1
foreach net $ports {
    if {![dict exists $spans $net]} {error "port $net is not connected"}
    lassign [dict get $spans $net] low high
    set tx [dict get $trunk_x $net]
    set middle [expr {($low + $high) / 2.0}]
    box values [grid [expr {$tx - $trunk_width / 2}]]um [grid [expr {$middle - 0.2}]]um \
        [grid [expr {$tx + $trunk_width / 2}]]um [grid [expr {$middle + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
