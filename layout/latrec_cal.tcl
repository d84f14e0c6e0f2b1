set out build/layout
file mkdir $out

cellname create latrec_cal
load latrec_cal
snap internal
drc off

# WIRING RULES
set track_pitch 0.75
set track_width 0.44
set bus_pitch 0.9
set bus_width 0.6
set stub_width 0.32
set channel_margin 1.0
set pmos_gap 3.0
set capacitor_margin 2.0

# GEOMETRY HELPERS
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc put_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# TERMINALS, TRACKS AND BUSES
# Every terminal goes straight to a metal3 track in the channel next to its row, on
# metal2 from a source or drain, metal1 from a gate and metal4 from a capacitor. Nets
# that reach more than one channel meet on metal4 buses in a column at the left.
set terminals [dict create]
set tracks [dict create]
set buses [dict create]

proc add_terminal {channel net x y layer} {
    global terminals
    dict lappend terminals $channel [list $net $x $y $layer]
}

# Every channel names its nets bottom to top, one track each. A dash leaves a track
# free.
proc channel {name base nets} {
    global tracks track_pitch
    set index 0
    foreach net $nets {
        dict set tracks $name $net [expr {$base + $index * $track_pitch}]
        incr index
    }
    return [expr {$base + [llength $nets] * $track_pitch}]
}

proc bus {net x} {
    global buses
    dict set buses $net [list $x {}]
}

# Stubs from the terminals to their tracks. Where two terminals of one net land on
# a track less than 1 um apart, their via2 squares are merged into one, so that the
# cuts keep their spacing, and metal4 straps are joined.
set spans [dict create]

proc route_channel {name} {
    global terminals tracks spans stub_width
    set half [expr {$stub_width / 2.0}]
    set landings [dict create]
    set straps [dict create]
    foreach terminal [dict get $terminals $name] {
        lassign $terminal net x y layer
        if {![dict exists $tracks $name $net]} {
            error "net $net has no track in channel $name"
        }
        set ytrack [dict get $tracks $name $net]
        switch $layer {
            metal2 {
                rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $ytrack
                square via1 $x $y 0.32
                square via2 $x $ytrack 0.38
                dict lappend landings $net $x
            }
            metal1 {
                rect metal1 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $ytrack
                square via1 $x $ytrack 0.32
                square via2 $x $ytrack 0.38
                dict lappend landings $net $x
            }
            metal4 {
                rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ytrack
                square via3 $x $ytrack 0.4
                dict lappend straps $net $x
            }
        }
        dict lappend spans $net [list $name $x]
    }
    dict for {net xs} $landings {
        set ytrack [dict get $tracks $name $net]
        set xs [lsort -real $xs]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set x1 [lindex $xs [expr {$i - 1}]]
            set x2 [lindex $xs $i]
            if {$x2 - $x1 < 1.0} {
                rect via2 [expr {$x1 - 0.19}] [expr {$ytrack - 0.19}] [expr {$x2 + 0.19}] [expr {$ytrack + 0.19}]
            }
        }
    }
    dict for {net xs} $straps {
        set ytrack [dict get $tracks $name $net]
        set xs [lsort -real $xs]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set x1 [lindex $xs [expr {$i - 1}]]
            set x2 [lindex $xs $i]
            if {$x2 - $x1 < 1.0} {
                rect metal4 $x1 [expr {$ytrack - 0.3}] $x2 [expr {$ytrack + 0.3}]
            }
        }
    }
}

# Tracks, then buses for the nets that reach more than one channel
proc draw_tracks_and_buses {} {
    global spans tracks buses track_width bus_width
    set hw [expr {$track_width / 2.0}]
    dict for {net entries} $spans {
        set channels [dict create]
        foreach entry $entries {
            lassign $entry channel x
            dict lappend channels $channel $x
        }
        set bused [expr {[dict exists $buses $net] &&
            ([dict size $channels] > 1 || [llength [lindex [dict get $buses $net] 1]] > 0)}]
        if {!$bused && [dict size $channels] > 1} {
            error "net $net spans channels but has no bus"
        }
        dict for {channel xs} $channels {
            set ytrack [dict get $tracks $channel $net]
            if {$bused} {
                lassign [dict get $buses $net] xbus ys
                lappend xs $xbus
                dict set buses $net [list $xbus [concat $ys $ytrack]]
                square via3 $xbus $ytrack 0.4
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.22}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.22}]
            rect metal3 $x1 [expr {$ytrack - $hw}] $x2 [expr {$ytrack + $hw}]
        }
    }
    set hw [expr {$bus_width / 2.0}]
    dict for {net entry} $buses {
        lassign $entry x ys
        if {[llength $ys] < 2} {
            continue
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect metal4 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
    }
}

# DEVICES
# A transistor is drawn with nf=1 and its own ring. The generator puts the cell's
# lower left corner at the box, source and drain on vertical metal1 stripes 0.67 um
# in from its sides, and a gate contact strip 0.69 um below its top.
proc transistor {name kind w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    set device [expr {$kind eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 m 1 guard 1
    set width [expr {$l + 1.63}]
    set height [expr {$w + ($kind eq "n" ? 1.93 : 2.02)}]
    return [list $width $height]
}

# A row is a list of {name kind w l gate source drain}, wired to the channel above
# it. Every PMOS unit has its ring tied to its source by a strip of local
# interconnect. PMOS neighbours of one width and body abut and share a ring side,
# and other neighbours are set gap apart because the NMOS tip implants would come too
# close. Units of one device get numbered instance names.
# The gate via of a 0.5 um device cannot sit beside its source and drain stubs, so
# every channel lists such a gate's net above the nets of its source and drain.
set unit_count [dict create]
set band_heights [dict create]

proc row {channel x y gap units} {
    global unit_count band_heights
    set previous {}
    foreach unit $units {
        lassign $unit name kind w l gate source drain
        if {$previous ne ""} {
            lassign $previous kind_before w_before source_before
            if {$kind ne "p" || $kind_before ne "p" || $w != $w_before || $source ne $source_before} {
                set x [expr {$x + $gap}]
            }
        }
        set previous [list $kind $w $source]
        dict incr unit_count $name
        set instance ${name}_[dict get $unit_count $name]
        lassign [transistor $instance $kind $w $l $x $y] width height
        if {![dict exists $band_heights $channel] || [dict get $band_heights $channel] < $height} {
            dict set band_heights $channel $height
        }
        set middle [expr {$y + $height / 2.0}]
        if {$kind eq "p"} {
            rect locali [expr {$x - 0.05}] [expr {$middle - 0.15}] [expr {$x + 0.72}] [expr {$middle + 0.15}]
        }
        add_terminal $channel $source [expr {$x + 0.67}] $middle metal2
        add_terminal $channel $drain [expr {$x + $width - 0.67}] $middle metal2
        add_terminal $channel $gate [expr {$x + $width / 2.0}] [expr {$y + $height - 0.69}] metal1
        set x [expr {$x + $width}]
    }
    return [expr {$x + $gap}]
}

# An array of MIM units, given as rows of {instance net} from the bottom. Each unit
# has its top plate on metal4 over the body and a metal4 strap on the right side of
# its bottom plate, and the straps of a column form one VSS line. In a split array
# the lower half of the rows is wired to the channel below and the upper half to the
# channel above; an array can also be wired all down or all up. Rows that are not
# at the edge facing their channel leave through the gap left of their column.
set capacitor_gap 3.0

proc capacitor_array {below above size x y rows {mode split}} {
    global capacitor_gap
    lassign $size w l
    if {$l eq ""} {
        set l $w
    }
    set width [expr {$w + 0.4}]
    set body [expr {$l + 0.4}]
    set pitch [expr {$width + $capacitor_gap}]
    set row_pitch [expr {$body + $capacitor_gap}]
    set count [llength $rows]
    set r 0
    foreach units $rows {
        set yr [expr {$y + $r * $row_pitch}]
        switch $mode {
            split {set down [expr {2 * $r < $count}]}
            down {set down 1}
            up {set down 0}
        }
        set channel [expr {$down ? $below : $above}]
        set inner [expr {$down ? $r > 0 : $r < $count - 1}]
        set c 0
        foreach unit $units {
            lassign $unit name net
            set xc [expr {$x + $c * $pitch}]
            box [um $xc] [um $yr] [um $xc] [um $yr]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
            if {$inner} {
                set xjog [expr {$xc - 0.58}]
                set ymid [expr {$yr + $body / 2.0}]
                rect metal4 [expr {$xjog - 0.3}] [expr {$ymid - 0.3}] [expr {$xc + 0.8}] [expr {$ymid + 0.3}]
                add_terminal $channel $net $xjog $ymid metal4
            } elseif {$down} {
                add_terminal $channel $net [expr {$xc + $width / 2.0}] [expr {$yr + 0.4}] metal4
            } else {
                add_terminal $channel $net [expr {$xc + $width / 2.0}] [expr {$yr + $body - 0.4}] metal4
            }
            incr c
        }
        incr r
    }
    set ytop [expr {$y + ($count - 1) * $row_pitch + $body}]
    for {set c 0} {$c < [llength [lindex $rows 0]]} {incr c} {
        set xs [expr {$x + $c * $pitch + $width + 1.2}]
        rect metal4 [expr {$xs - 0.24}] [expr {$y + 0.06}] [expr {$xs + 0.24}] [expr {$ytop - 0.06}]
        if {$mode ne "up"} {
            add_terminal $below VSS $xs [expr {$y + 0.06}] metal4
        }
        if {$mode eq "up" || ($mode eq "split" && $count > 1)} {
            add_terminal $above VSS $xs [expr {$ytop - 0.06}] metal4
        }
    }
    return [list [expr {$x + [llength [lindex $rows 0]] * $pitch}] $ytop]
}

# A high-resistance poly bar of length l with its ring; terminals 1.65 um inside its ends.
proc resistor {name l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l
    return [list 1.48 [expr {$l + 5.29}]]
}

# A bank of resistors hangs from the channel above it, whose base is given. Each
# resistor is an even number of bars in series, given by their places in the bank and
# joined alternately at their lower and upper ends, so that both of its ends come out
# at the top. A joint between neighbouring bars is on metal1 and one that spans other
# bars on metal2. Matched resistors are interleaved ABBA so that they share a centre.
proc resistor_bank {channel x base resistors} {
    global channel_margin
    set pitch 2.5
    set top [expr {$base - $channel_margin}]
    set ytop [expr {$top - 1.65}]
    set count 0
    foreach resistor $resistors {
        lassign $resistor name length upper lower bars
        set y [expr {$top - $length - 5.29}]
        set ylow [expr {$y + 1.65}]
        set xs {}
        set k 1
        foreach bar $bars {
            set xb [expr {$x + $bar * $pitch}]
            resistor ${name}_$k $length $xb $y
            lappend xs [expr {$xb + 0.74}]
            set count [expr {max($count, $bar + 1)}]
            incr k
        }
        for {set k 1} {$k < [llength $bars]} {incr k} {
            set x1 [lindex $xs [expr {$k - 1}]]
            set x2 [lindex $xs $k]
            set yjoint [expr {$k % 2 == 0 ? $ytop : $ylow}]
            if {abs([lindex $bars $k] - [lindex $bars [expr {$k - 1}]]) == 1} {
                rect metal1 [expr {$x1 - 0.14}] [expr {$yjoint - 0.15}] [expr {$x2 + 0.14}] [expr {$yjoint + 0.15}]
            } else {
                rect metal2 [expr {$x1 - 0.19}] [expr {$yjoint - 0.19}] [expr {$x2 + 0.19}] [expr {$yjoint + 0.19}]
                square via1 $x1 $yjoint 0.32
                square via1 $x2 $yjoint 0.32
            }
        }
        add_terminal $channel $upper [lindex $xs 0] $ytop metal2
        add_terminal $channel $lower [lindex $xs end] $ytop metal2
    }
    return [expr {$x + $count * $pitch}]
}

# Bars of an interleaved pair from place first on: the first resistor takes the outer
# bar of every group of four.
proc interleaved {first bars} {
    set a {}
    set b {}
    for {set i 0} {$i < $bars} {incr i 2} {
        set group [expr {$first + 2 * $i}]
        lappend a $group [expr {$group + 3}]
        lappend b [expr {$group + 1}] [expr {$group + 2}]
    }
    return [list $a $b]
}

# A band is a set of rows side by side under one channel; returns the bottom of the
# next band.
proc band {name y nets} {
    global band_heights channel_margin
    set base [expr {$y + [dict get $band_heights $name] + $channel_margin}]
    set top [channel $name $base $nets]
    return [expr {$top + $channel_margin}]
}

# BUSES
# The hold nets take the buses nearest the rows, to keep their tracks short, with a
# free place on either side of each.
set bus_nets {VSS VCTL PB SEL4X NRDY NSEL FOFF FON MOY MNY FOX FOY FNX FNY
    LOX LOY LNX LNY VCAS SOX SOY SNX SNY VREF TVO TVN SVOF SVOR SVNF SVNR DOF DON
    - HOFFA - HOFFS - HONA - HONS}
set index 0
foreach net $bus_nets {
    bus $net [expr {2.0 + $index * $bus_pitch}]
    incr index
}
set row_left [expr {2.0 + [llength $bus_nets] * $bus_pitch + 1.5}]

# OUTPUT MIRRORS
# The off converter's diode is two 8 um halves in the middle of its mirror, and the on
# converter's one 8 um unit. The off diode's second half passes through a switch that
# SEL4X closes, so that 1X, with that half open, doubles the current of each off mirror
# unit. Each order lists the units from the left: a number for a mirror unit, D for the
# diode (half) that is always on, H for the switched half.
proc output_mirrors {channel x y} {
    set w 8
    set l 1
    set units {}
    foreach {prefix diode half gate tap order unit out switch switch_gate} {
        XMOF XMNDO XMNDP DOF DOP {3 4 5 H 1 2 D 6 7 8} OF1X IOFF XMOFS NSEL
        XMON XMNDN - DON - {3 4 5 1 D 2 6 7 8} ON3X ION XMONS SEL4X
    } {
        lappend units [list ${prefix}D1 n $w $l VSS VSS VSS]
        foreach place $order {
            switch -- $place {
                D {lappend units [list $diode n $w $l $gate VSS $gate]}
                H {lappend units [list $half n $w $l $gate VSS $tap]}
                default {
                    set drain [expr {$place <= 2 ? $out : $unit}]
                    lappend units [list ${prefix}$place n $w $l $gate VSS $drain]
                }
            }
        }
        lappend units [list ${prefix}D2 n $w $l VSS VSS VSS]
        lappend units [list $switch n $w 0.5 $switch_gate $unit $out]
        if {$half ne "-"} {
            lappend units [list XMDPS n $w 0.5 SEL4X $tap $gate]
        }
    }
    return [row $channel $x $y 0.8 $units]
}

# SAMPLING T-SWITCHES AND INVERTERS
# Each series switch is two 6 um units. The active and reference paths of a pair
# share a centre, with their clamps in the middle. The clamp gate inverters stand at
# the row ends next to their pairs, since the wiring of POFF, PON and their inverses
# slows the acquisition.
proc samplers {channel x y} {
    global pmos_gap
    set units {{XMNIR n 0.5 0.5 READY VSS NRDY} {XMNIF n 1 0.5 POFF VSS POFFB}
        {XMSD1 n 6 0.5 VSS VSS VSS}}
    foreach {tag gate clamp active reference} {O POFF POFFB MOA MOS N PON PONB MNA MNS} {
        set hold_active [expr {$tag eq "O" ? "HOFFA" : "HONA"}]
        set hold_reference [expr {$tag eq "O" ? "HOFFS" : "HONS"}]
        set a1 [list XMS${tag}A1 n 6 0.5 $gate VAC $active]
        set a2 [list XMS${tag}A2 n 6 0.5 $gate $active $hold_active]
        set s1 [list XMS${tag}S1 n 6 0.5 $gate VSS $reference]
        set s2 [list XMS${tag}S2 n 6 0.5 $gate $reference $hold_reference]
        set a3 [list XMS${tag}A3 n 2 0.5 $clamp $active VSS]
        set s3 [list XMS${tag}S3 n 2 0.5 $clamp $reference VSS]
        foreach unit [list $a1 $a2 $s1 $s2 $a3 $s3 $s2 $s1 $a2 $a1] {
            lappend units $unit
        }
    }
    lappend units {XMSD2 n 6 0.5 VSS VSS VSS} {XMNIN n 1 0.5 PON VSS PONB} {XMNIS n 0.5 0.5 SEL4X VSS NSEL}
    set x [row $channel $x $y $pmos_gap {{XMPIR p 1 0.5 READY VCTL NRDY} {XMPIF p 2 0.5 POFF VCTL POFFB}}]
    set x [row $channel $x $y 0.8 $units]
    return [row $channel [expr {$x + $pmos_gap}] $y $pmos_gap {{XMPIN p 2 0.5 PON VCTL PONB} {XMPIS p 1 0.5 SEL4X VCTL NSEL}}]
}

# BIAS MIRROR, FOLDING SOURCES AND CASCODES
proc bias_nmos {channel x y} {
    set units {
        {XMNBD1 n 2 2 VSS VSS VSS} {XMNB n 2 2 IB VSS IB}
        {XMSOX n 2.1 2 IB VSS FOX} {XMSNX n 2.1 2 IB VSS FNX} {XMNBP n 2 2 IB VSS PB}
        {XMSNY n 2.1 2 IB VSS FNY} {XMSOY n 2.1 2 IB VSS FOY}
        {XMNB n 2 2 IB VSS IB} {XMNBD2 n 2 2 VSS VSS VSS}
        {XMCD1 n 4 1 VSS VSS VSS}
    }
    foreach tag {O N} {
        set first [list XMC${tag}X n 4 1 VCAS F${tag}X L${tag}X]
        set second [list XMC${tag}Y n 4 1 VCAS F${tag}Y L${tag}Y]
        lappend units $first $second $second $first
    }
    lappend units {XMCD2 n 4 1 VSS VSS VSS} {XMNCB n 1 1 VCAS VSS VCAS}
    return [row $channel $x $y 0.8 $units]
}

# INTEGRATOR OUTPUT MIRRORS AND RESETS
proc integrator_mirrors {channel x y} {
    set units {{XMIMD1 n 4 4 VSS VSS VSS}}
    foreach {tag middle out} {O MOY FOFF N MNY FON} {
        set diode [list XMD${tag}Y n 4 4 $middle VSS $middle]
        set mirror [list XMF${tag}Y n 4 4 $middle VSS $out]
        lappend units $diode $mirror $mirror $diode
    }
    lappend units {XMIMD2 n 4 4 VSS VSS VSS}
    lappend units {XMRO n 1 0.5 NRDY VSS FOFF} {XMRN n 1 0.5 NRDY VSS FON}
    return [row $channel $x $y 0.8 $units]
}

# REFERENCE AND CONVERTER RESISTORS
proc converter_resistors {channel x base} {
    lassign [interleaved 2 2] reference_1 reference_2
    lassign [interleaved 6 2] off_input off_reference
    lassign [interleaved 10 2] on_input on_reference
    set resistors [list \
        {XRCD1 35.5 VSS VSS {0 1}} \
        [list XRRF1 35.5 VREF VRM $reference_1] \
        [list XRRF2 35.5 VRM VSS $reference_2] \
        [list XRVOF 17.5 TVO SVOF $off_input] \
        [list XRVOR 17.5 TVO SVOR $off_reference] \
        [list XRVNF 17.5 TVN SVNF $on_input] \
        [list XRVNR 17.5 TVN SVNR $on_reference] \
        {XRCD2 17.5 VSS VSS {14 15}}]
    return [resistor_bank $channel $x $base $resistors]
}

# DEGENERATION RESISTORS
proc degeneration_resistors {channel x base} {
    lassign [interleaved 2 4] off_x off_y
    lassign [interleaved 10 8] on_x on_y
    set resistors [list \
        {XRDD1 42.5 VSS VSS {0 1}} \
        [list XROX 42.5 SOX SOM $off_x] \
        [list XROY 42.5 SOM SOY $off_y] \
        [list XRNX 41.625 SNX SNM $on_x] \
        [list XRNY 41.625 SNM SNY $on_y] \
        {XRDD2 41.625 VSS VSS {26 27}}]
    return [resistor_bank $channel $x $base $resistors]
}

# INTEGRATOR INPUT PAIRS
proc integrator_pairs {channel x y} {
    global pmos_gap
    set units {{XMIPD1 p 2 2 VCTL VCTL VCTL}}
    foreach {tag x_gate y_gate} {O HOFFS HOFFA N HONA HONS} {
        set first [list XMI${tag}X p 2 2 $x_gate S${tag}X F${tag}X]
        set second [list XMI${tag}Y p 2 2 $y_gate S${tag}Y F${tag}Y]
        lappend units $first $second $second $first
    }
    lappend units {XMIPD2 p 2 2 VCTL VCTL VCTL}
    return [row $channel $x $y $pmos_gap $units]
}

# CONVERTER PAIRS
proc converter_pairs {channel x y} {
    global pmos_gap
    set units {{XMPVD1 p 10 1 VCTL VCTL VCTL}}
    foreach {tag input drain} {O FOFF DOF N FON DON} {
        set reference [list XMV${tag}R p 10 1 VREF SV${tag}R VSS]
        set active [list XMV${tag}F p 10 1 $input SV${tag}F $drain]
        lappend units $reference $active $active $reference
    }
    lappend units {XMPVD2 p 10 1 VCTL VCTL VCTL}
    return [row $channel $x $y $pmos_gap $units]
}

# INTEGRATOR LOADS
# The diode loads are two 12 um units a side, and each output device is two units of
# half its width.
proc integrator_loads {channel x y} {
    global pmos_gap
    set units {}
    foreach {tag output_w out} {O 6 FOFF N 7 FON} {
        set unit_w [expr {$output_w / 2.0}]
        set load_x [list XML${tag}X p 12 4 L${tag}X VCTL L${tag}X]
        set load_y [list XML${tag}Y p 12 4 L${tag}Y VCTL L${tag}Y]
        set out_x [list XMO${tag}X p $unit_w 4 L${tag}X VCTL $out]
        set out_y [list XMO${tag}Y p $unit_w 4 L${tag}Y VCTL M${tag}Y]
        lappend units [list XML${tag}D1 p 12 4 VCTL VCTL VCTL]
        foreach unit [list $load_x $load_y $out_x $out_y $out_y $out_x $load_y $load_x] {
            lappend units $unit
        }
        lappend units [list XML${tag}D2 p 12 4 VCTL VCTL VCTL]
    }
    return [row $channel $x $y $pmos_gap $units]
}

# BIAS PMOS
# Every source is split into 5 um units, and the row is mirrored about its middle. The
# on converter's second tail (M), which 1X switches in, stands next to its first, with
# its switch past the end dummy.
proc bias_pmos {channel x y} {
    global pmos_gap
    set names {B {XMPB PB} O {XMPTO TVO} N {XMPTN TVN} M {XMPTM TVM} R {XMPRF VREF} C {XMPCB VCAS}
        OX {XMPOX SOX} OY {XMPOY SOY} NX {XMPNX SNX} NY {XMPNY SNY}}
    set half {B O N M OX NY R C NX OY M N O B}
    set units {{XMPBD1 p 5 2 VCTL VCTL VCTL}}
    foreach tag [concat $half [lreverse $half]] {
        lassign [dict get $names $tag] name drain
        lappend units [list $name p 5 2 PB VCTL $drain]
    }
    lappend units {XMPBD2 p 5 2 VCTL VCTL VCTL}
    lappend units {XMPTS p 5 0.5 SEL4X TVM TVN}
    return [row $channel $x $y $pmos_gap $units]
}

# HOLD ARRAY
# Two 14 x 7 um units of each hold capacitor, one in each row, placed so that all four
# devices share the centre of the array, and all wired down to the sampler channel.
# Fewer and longer units than squares of 7 um keep less edge capacitance on the holds.
proc hold_array {below x y} {
    set names {A XCOA HOFFA B XCOS HOFFS C XCNA HONA D XCNS HONS}
    set pattern {{A B C D} {D C B A}}
    set rows {}
    set count [dict create]
    foreach letters $pattern {
        set units {}
        foreach letter $letters {
            set index [lsearch $names $letter]
            set name [lindex $names [expr {$index + 1}]]
            dict incr count $name
            lappend units [list ${name}_[dict get $count $name] [lindex $names [expr {$index + 2}]]]
        }
        lappend rows $units
    }
    return [capacitor_array $below {} {14 7} $x $y $rows down]
}

# GUARD RING
# A substrate tap ring around the block, tied to the VSS bus through a via stack at
# the bus foot.
proc guard_ring {x1 y1 x2 y2} {
    set width 0.5
    rect mvpsc $x1 $y1 $x2 [expr {$y1 + $width}]
    rect mvpsc $x1 [expr {$y2 - $width}] $x2 $y2
    rect mvpsc $x1 $y1 [expr {$x1 + $width}] $y2
    rect mvpsc [expr {$x2 - $width}] $y1 $x2 $y2
}

proc tie_to_ring {net ring_y} {
    global buses
    lassign [dict get $buses $net] x ys
    set y [expr {$ring_y + 0.25}]
    dict set buses $net [list $x [concat $ys $y]]
    square mcon $x $y 0.34
    square metal1 $x $y 0.44
    square via1 $x $y 0.32
    square metal2 $x $y 0.5
    square via2 $x $y 0.38
    square metal3 $x $y 0.6
    square via3 $x $y 0.4
}

# LABELS
# A net is labelled on its bus where it has one, else on its first track.
proc label_net {net} {
    global buses tracks
    if {[dict exists $buses $net]} {
        lassign [dict get $buses $net] x ys
        if {[llength $ys] >= 2} {
            put_label $net metal4 $x [tcl::mathfunc::min {*}$ys]
            return
        }
    }
    dict for {channel nets} $tracks {
        if {[dict exists $nets $net]} {
            global terminals
            foreach terminal [dict get $terminals $channel] {
                if {[lindex $terminal 0] eq $net} {
                    put_label $net metal3 [lindex $terminal 1] [dict get $nets $net]
                    return
                }
            }
        }
    }
    error "net $net is not drawn"
}

# FLOORPLAN
# The lower three bands are the narrowest, and the reference and converter resistors
# hang at their right from the integrator mirrors' channel.
set y 2.5
set lower_right [output_mirrors mirrors $row_left $y]
set y [band mirrors $y {VSS DOF DOP DON OF1X IOFF ON3X ION NSEL SEL4X}]

set lower_right [expr {max($lower_right, [bias_nmos bias_nmos $row_left $y])}]
set y [band bias_nmos $y {VSS IB PB FOX FOY FNX FNY LOX LOY LNX LNY VCAS}]

set lower_right [expr {max($lower_right, [integrator_mirrors integrator_mirrors $row_left $y])}]
set base [expr {$y + [dict get $band_heights integrator_mirrors] + $channel_margin}]
converter_resistors integrator_mirrors [expr {$lower_right + 1.0}] $base
set y [band integrator_mirrors $y {VSS MOY MNY FOFF FON NRDY VREF VRM TVO SVOF SVOR
    TVN SVNF SVNR}]

integrator_loads loads $row_left $y
set y [band loads $y {VCTL LOX LOY LNX LNY FOFF MOY FON MNY}]

bias_pmos bias $row_left $y
set y [band bias $y {VCTL PB TVO TVN TVM VREF SOX SOY SNX SNY VCAS SEL4X}]

# The degeneration resistors and the filter capacitors share a band, the capacitors
# wired up to its channel.
dict set band_heights resistors [expr {42.5 + 5.29}]   ;# longest bar and its ends
set base [expr {$y + [dict get $band_heights resistors] + $channel_margin}]
set x [expr {[degeneration_resistors resistors $row_left $base] + 2.0}]
set filter_y [expr {$y - $channel_margin + $capacitor_margin}]
set x [lindex [capacitor_array {} resistors 27 $x $filter_y {{{XCFO FOFF}}} up] 0]
capacitor_array {} resistors 22 $x $filter_y {{{XCFN FON}}} up
set y [band resistors $y {VSS SOX SOM SOY SNX SNM SNY FOFF FON}]

# The samplers, the hold array and the integrator pairs are stacked, so that the hold
# nets stay short. Free tracks beside the hold nets and the switch gates cut the
# coupling that slows the acquisition.
samplers samplers $row_left $y
set y [band samplers $y {VSS VCTL VAC MOA MOS MNA MNS HOFFA HOFFS HONA HONS - POFFB PONB
    - POFF - PON - NRDY NSEL READY SEL4X}]

set capacitor_y [expr {$y - $channel_margin + $capacitor_margin}]
lassign [hold_array samplers $row_left $capacitor_y] hold_right hold_top
set y [expr {$hold_top + $capacitor_margin}]

set x [integrator_pairs pairs $row_left $y]
converter_pairs pairs $x $y
set y [band pairs $y {VSS VCTL - HOFFA - HOFFS - HONA - HONS - SOX SOY SNX SNY
    FOX FOY FNX FNY VREF FOFF FON DOF DON SVOF SVOR SVNF SVNR}]

dict for {name nets} $tracks {
    route_channel $name
}

# RING, BUSES AND LABELS
# Box values are in internal units of 5 nm.
select top cell
set right [lindex [box values] 2]
set ring_left 0.0
set ring_bottom 0.5
set ring_right [expr {$right * 0.005 + 2.0}]
set ring_top [expr {$y - 1.0}]
guard_ring $ring_left $ring_bottom $ring_right $ring_top
tie_to_ring VSS $ring_bottom
draw_tracks_and_buses

foreach net {VAC VSS VCTL IB SEL4X READY PON POFF ION IOFF HOFFA HOFFS HONA HONS FOFF FON} {
    label_net $net
}

select top cell
puts "size [format %.2f [expr {$ring_right - $ring_left}]] x [format %.2f [expr {$ring_top - $ring_bottom}]] um"
gds write $out/latrec_cal.gds
quit -noprompt
