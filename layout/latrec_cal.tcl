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

# Every channel names its nets bottom to top, one track each.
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

proc capacitor_array {below above side x y rows {mode split}} {
    global capacitor_gap
    set body [expr {$side + 0.4}]
    set pitch [expr {$body + $capacitor_gap}]
    set count [llength $rows]
    set r 0
    foreach units $rows {
        set yr [expr {$y + $r * $pitch}]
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
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
            if {$inner} {
                set xjog [expr {$xc - 0.58}]
                set ymid [expr {$yr + $body / 2.0}]
                rect metal4 [expr {$xjog - 0.3}] [expr {$ymid - 0.3}] [expr {$xc + 0.8}] [expr {$ymid + 0.3}]
                add_terminal $channel $net $xjog $ymid metal4
            } elseif {$down} {
                add_terminal $channel $net [expr {$xc + $body / 2.0}] [expr {$yr + 0.4}] metal4
            } else {
                add_terminal $channel $net [expr {$xc + $body / 2.0}] [expr {$yr + $body - 0.4}] metal4
            }
            incr c
        }
        incr r
    }
    set ytop [expr {$y + ($count - 1) * $pitch + $body}]
    for {set c 0} {$c < [llength [lindex $rows 0]]} {incr c} {
        set xs [expr {$x + $c * $pitch + $body + 1.2}]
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

# A band is a set of rows side by side under one channel; returns the bottom of the
# next band.
proc band {name y nets} {
    global band_heights channel_margin
    set base [expr {$y + [dict get $band_heights $name] + $channel_margin}]
    set top [channel $name $base $nets]
    return [expr {$top + $channel_margin}]
}

# BUSES
set bus_nets {VSS VCTL PB IB READY SEL4X NRDY NSEL VAC HOFFA HOFFS HONA HONS
    TAO TAN NO1 NN1 FOFF FON TVO TVN SO1 SO2 SN1 SN2 DO1 DO2 DN1 DN2}
set index 0
foreach net $bus_nets {
    bus $net [expr {2.0 + $index * $bus_pitch}]
    incr index
}
set row_left [expr {2.0 + [llength $bus_nets] * $bus_pitch + 1.5}]

# OUTPUT MIRRORS
proc output_mirrors {channel x y} {
    set w 8
    set l 1
    set units {}
    foreach {side gate unit out switch switch_gate} {off DO1 OF1X IOFF MOFS NSEL on DN1 ON3X ION MONS SEL4X} {
        set prefix [expr {$side eq "off" ? "XMOF" : "XMON"}]
        lappend units [list ${prefix}D1 n $w $l VSS VSS VSS]
        foreach {index net} [list 3 $unit 4 $unit 5 $unit 1 $out 2 $out 6 $unit 7 $unit 8 $unit] {
            lappend units [list $prefix$index n $w $l $gate VSS $net]
        }
        lappend units [list ${prefix}D2 n $w $l VSS VSS VSS]
        lappend units [list X$switch n $w 0.5 $switch_gate $unit $out]
    }
    return [row $channel $x $y 0.8 $units]
}

# SAMPLING PAIRS
proc sampling_pairs {channel x y} {
    set units {{XMSD1 n 4 0.5 VSS VSS VSS}}
    set offa {XMSOA n 4 0.5 POFF VAC HOFFA}
    set offs {XMSOS n 4 0.5 POFF VSS HOFFS}
    set ona {XMSNA n 4 0.5 PON VAC HONA}
    set ons {XMSNS n 4 0.5 PON VSS HONS}
    foreach unit [list $offa $offs $offs $offa $ona $ons $ons $ona] {
        lappend units $unit
    }
    lappend units {XMSD2 n 4 0.5 VSS VSS VSS}
    return [row $channel $x $y 0.8 $units]
}

# CONTROL INVERTERS, NMOS HALF
proc control_inverters {channel x y} {
    set units {
        {XMNIR n 0.5 0.5 READY VSS NRDY}
        {XMNIS n 0.5 0.5 SEL4X VSS NSEL}
    }
    return [row $channel $x $y 0.8 $units]
}

# CONVERTER MIRRORS AND BIAS
proc converter_mirrors {channel x y} {
    set l 1
    set units {}
    foreach {side d1 d2} {off DO1 DO2 on DN1 DN2} {
        set tag [expr {$side eq "off" ? "O" : "N"}]
        set diode2 [list XMNV${tag}2 n 4 $l $d2 VSS $d2]
        set mirror3 [list XMNV${tag}3 n 4.6 $l $d2 VSS $d1]
        set diode1 [list XMNV${tag}1 n 4 $l $d1 VSS $d1]
        lappend units [list XMNV${tag}D1 n 4 $l VSS VSS VSS]
        foreach unit [list $diode2 $mirror3 $diode1 $diode1 $mirror3 $diode2] {
            lappend units $unit
        }
        lappend units [list XMNV${tag}D2 n 4 $l VSS VSS VSS]
    }
    set bias {
        {XMNBD1 n 2 2 VSS VSS VSS}
        {XMNB n 2 2 IB VSS IB}
        {XMNBP n 2 2 IB VSS PB}
        {XMNB n 2 2 IB VSS IB}
        {XMNBD2 n 2 2 VSS VSS VSS}
    }
    return [row $channel $x $y 0.8 [concat $units $bias]]
}

# CONVERTER PAIRS
proc converter_pairs {channel x y} {
    global pmos_gap
    set w 10
    set l 1
    set units {{XMPVD1 p 10 1 VCTL VCTL VCTL}}
    foreach {side reference input s1 s2 d1 d2} {off VSS FOFF SO1 SO2 DO1 DO2 on VSS FON SN1 SN2 DN1 DN2} {
        set tag [expr {$side eq "off" ? "O" : "N"}]
        set first [list XMPV${tag}1 p $w $l $reference $s1 $d1]
        set second [list XMPV${tag}2 p $w $l $input $s2 $d2]
        lappend units $first $second $second $first
    }
    lappend units {XMPVD2 p 10 1 VCTL VCTL VCTL}
    return [row $channel $x $y $pmos_gap $units]
}

# CONVERTER RESISTORS
# Each resistor is four 20 um bars in series, joined alternately at their lower and
# upper ends, so that both of its ends come out at the top. The two resistors of a
# side are interleaved ABBAABBA to share a centre; a joint between neighbouring bars
# is on metal1 and one that spans other bars on metal2. The resistors hang from the
# channel above them, whose base is given.
proc converter_resistors {channel x base} {
    global channel_margin
    set length 20
    set height [expr {$length + 5.29}]
    set pitch 2.5
    set y [expr {$base - $channel_margin - $height}]
    set ytop [expr {$y + $height - 1.65}]
    set ylow [expr {$y + 1.65}]
    set resistors {
        {XRO1 TVO SO1 {0 3 4 7}}
        {XRO2 TVO SO2 {1 2 5 6}}
        {XRN1 TVN SN1 {8 11 12 15}}
        {XRN2 TVN SN2 {9 10 13 14}}
    }
    foreach resistor $resistors {
        lassign $resistor name upper lower bars
        set xs {}
        set k 1
        foreach bar $bars {
            set xb [expr {$x + $bar * $pitch}]
            resistor ${name}_$k $length $xb $y
            lappend xs [expr {$xb + 0.74}]
            incr k
        }
        for {set k 1} {$k < 4} {incr k} {
            set x1 [lindex $xs [expr {$k - 1}]]
            set x2 [lindex $xs $k]
            set yjoint [expr {$k == 2 ? $ytop : $ylow}]
            if {[lindex $bars $k] - [lindex $bars [expr {$k - 1}]] == 1} {
                rect metal1 [expr {$x1 - 0.14}] [expr {$yjoint - 0.15}] [expr {$x2 + 0.14}] [expr {$yjoint + 0.15}]
            } else {
                rect metal2 [expr {$x1 - 0.19}] [expr {$yjoint - 0.19}] [expr {$x2 + 0.19}] [expr {$yjoint + 0.19}]
                square via1 $x1 $yjoint 0.32
                square via1 $x2 $yjoint 0.32
            }
        }
        add_terminal $channel $upper [lindex $xs 0] $ytop metal2
        add_terminal $channel $lower [lindex $xs 3] $ytop metal2
    }
    return [expr {$x + 16 * $pitch}]
}

# INTEGRATOR MIRRORS
proc integrator_mirrors {channel x y} {
    set w 10
    set l 4
    set units {{XMNID1 n 10 4 VSS VSS VSS}}
    foreach {tag diode out} {O NO1 FOFF N NN1 FON} {
        set first [list XMN${tag}1 n $w $l $diode VSS $diode]
        set second [list XMN${tag}2 n $w $l $diode VSS $out]
        lappend units $first $second $second $first
    }
    lappend units {XMNID2 n 10 4 VSS VSS VSS}
    lappend units {XMRO n 1 0.5 NRDY VSS FOFF} {XMRN n 1 0.5 NRDY VSS FON}
    return [row $channel $x $y 0.8 $units]
}

# INTEGRATOR INPUT PAIRS
proc integrator_pairs {channel x y} {
    global pmos_gap
    set w 2
    set l 4
    set units {{XMPID1 p 2 4 TAO TAO TAO}}
    foreach {tag tail gate1 gate2 diode out} {O TAO HOFFA HOFFS NO1 FOFF N TAN HONS HONA NN1 FON} {
        set first [list XMP${tag}1 p $w $l $gate1 $tail $diode]
        set second [list XMP${tag}2 p $w $l $gate2 $tail $out]
        lappend units $first $second $second $first
    }
    lappend units {XMPID2 p 2 4 TAN TAN TAN}
    return [row $channel $x $y $pmos_gap $units]
}

# BIAS MIRROR AND CONTROL INVERTERS, PMOS HALF
proc bias_pmos {channel x y} {
    global pmos_gap
    set diode {XMPB p 10 1 PB VCTL PB}
    set off {XMPTO p 10 1 PB VCTL TVO}
    set on {XMPTN p 10 1 PB VCTL TVN}
    set units [list {XMPBD1 p 10 1 VCTL VCTL VCTL}]
    foreach unit [list $diode $off $on $on $off $diode $diode $off $on $on $off $diode] {
        lappend units $unit
    }
    lappend units {XMPBD2 p 10 1 VCTL VCTL VCTL}
    lappend units {XMPAO p 3.2 1 PB VCTL TAO} {XMPAN p 1 2.5 PB VCTL TAN}
    lappend units {XMPIR p 1 0.5 READY VCTL NRDY} {XMPIS p 1 0.5 SEL4X VCTL NSEL}
    return [row $channel $x $y $pmos_gap $units]
}

# HOLD ARRAY
# Four 7 um units of each hold capacitor in two rows, placed so that all four devices
# share the centre of the array.
proc hold_array {below above x y} {
    set names {A XCOA HOFFA B XCOS HOFFS C XCNA HONA D XCNS HONS}
    set pattern {{A B C D D C B A} {D C B A A B C D}}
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
    return [capacitor_array $below $above 7 $x $y $rows]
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
set y 2.5
set x [output_mirrors mirrors $row_left $y]
set x [sampling_pairs mirrors $x $y]
control_inverters mirrors $x $y
set y [band mirrors $y {VSS DO1 DN1 OF1X IOFF ON3X ION VAC HOFFA HOFFS HONA HONS NRDY NSEL SEL4X READY POFF PON}]

set xright [expr {[converter_mirrors converter_mirrors $row_left $y] + 1.0}]
set y [band converter_mirrors $y {VSS DO1 DO2 DN1 DN2 IB PB}]

converter_pairs converter $row_left $y
set converter_nets {VCTL VSS FOFF FON TVO TVN SO1 SO2 SN1 SN2 DO1 DO2 DN1 DN2}
set base [expr {$y + [dict get $band_heights converter] + $channel_margin}]
converter_resistors converter $xright $base
set y [band converter $y $converter_nets]

# The filter capacitors stand right of the integrator and bias rows: the on filter
# wired down to the converter channel, the off filter up to the top channel.
set filter_y [expr {$y - $channel_margin + $capacitor_margin}]
set filter_top [lindex [capacitor_array converter {} 16 [expr {$xright + 2.0}] $filter_y \
    {{{XCFN_1 FON} {XCFN_2 FON}} {{XCFN_3 FON} {XCFN_4 FON}}} down] 1]

integrator_mirrors integrator_mirrors $row_left $y
set y [band integrator_mirrors $y {VSS NO1 FOFF NN1 FON NRDY}]

integrator_pairs integrator_pairs $row_left $y
set y [band integrator_pairs $y {TAO TAN HOFFA HOFFS HONA HONS NO1 FOFF NN1 FON}]

bias_pmos bias $row_left $y
set y [band bias $y {VSS VCTL PB TVO TVN TAO TAN NRDY NSEL READY SEL4X HOFFA HOFFS HONA HONS}]

# The hold array sits on the bias channel.
set capacitor_y [expr {$y - $channel_margin + $capacitor_margin}]
lassign [hold_array bias top $row_left $capacitor_y] hold_right hold_top
set off_filter_x [expr {max($hold_right, $xright + 2.0)}]
set off_filter_top [lindex [capacitor_array {} top 27 $off_filter_x \
    [expr {$filter_top + $capacitor_margin}] {{{XCFO FOFF}}} up] 1]
set base [expr {max($hold_top, $off_filter_top) + $capacitor_margin}]
set y [expr {[channel top $base {VSS HOFFA HOFFS HONA HONS FOFF}] + $capacitor_margin}]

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
