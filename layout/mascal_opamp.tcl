# MASCAL op-amp layout
# Run from the project's root by `make layout`; writes build/layout/mascal_opamp.gds.

# Sizes that may still move while the corners close on the schematic
set mn5_nf 44    ;# MN5's fingers of 2 um
set rz_l 21      ;# RZ's length, um
set cc_side 42   ;# side of each of Cc's 16 MIM units, um

set cell mascal_opamp
set parked 0
cellname create $cell
load $cell
units internal
snap internal

# Draw in um on Magic's 5 nm grid
proc um {v} { expr {round($v * 200)} }
proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
proc pad {layers x y h} {
    foreach layer $layers { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
}
proc via1 {x y} { pad {m1 m2} $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad {m2 m3} $x $y 0.2; pad via2 $x $y 0.14 }
proc via3 {x y} { pad {m3 m4} $x $y 0.21; pad via3 $x $y 0.16 }
proc um_box {} { lmap v [box values] { expr {$v / 200.0} } }

# Measure the paint of some layers inside an area of the cell being edited
proc extent {layers x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    select area $layers
    set b [lmap v [select bbox] { expr {$v / 200.0} }]
    select clear
    return $b
}

# Make a kit device and strap its fingers inside its own cell (the generator leaves them apart, and
# Magic merges the fingers of a cell only when they meet there); note where its terminals are,
# relative to its box's lower left with the gate up
proc device {name kind w l nf tie} {
    lassign [split $nf x] nf rows
    if {$rows eq ""} { set rows 1 }
    box 0 0 0 0
    if {[string match r* $kind]} {
        set model sky130_fd_pr__res_high_po_[string range $kind 1 end]
        magic::gencell sky130::$model $name w $w l $l nx $nf snake [expr {$nf > 1}] guard 1 viagl 100
    } elseif {$kind eq "mim"} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax 50 lmax 50
    } else {
        set model [dict get {pfet pfet_01v8 lvt pfet_01v8_lvt nfet nfet_01v8 nlvt nfet_01v8_lvt} $kind]
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m $rows \
            guard 1 topc 1 botc 0 viagl 100
    }
    # Park it apart until it is placed: the generator refuses a copy on top of another
    select cell $name
    move to [um [expr {-2000 - 100 * [incr ::parked]}]] 0
    select clear
    set def [instance list celldef $name]
    set ::def($name) $def
    if {[info exists ::tied($def)]} {
        if {$::tied($def) != $tie} { error "$name shares its cell with a device tied otherwise" }
        return
    }
    set ::tied($def) $tie
    load $def
    select top cell
    lassign [um_box] left bottom right top
    select clear
    set g [dict create width [expr {$right - $left}] height [expr {$top - $bottom}]]
    set rx [expr {$left + 0.265}]
    if {[string match r* $kind]} {
        # Resistor: put metal on both heads (the narrow ones have none)
        foreach {end y0 y1} [list top [expr {($bottom + $top) / 2}] [expr {$top - 0.6}] \
                bottom [expr {$bottom + 0.6}] [expr {($bottom + $top) / 2}]] {
            lassign [extent xpc,locali [expr {$left + 0.8}] $y0 [expr {$right - 0.8}] $y1] x0 hy0 x1 hy1
            set xc [expr {($x0 + $x1) / 2}]
            rect m1 $x0 $hy0 $x1 $hy1
            rect viali [expr {$xc - 0.085}] [expr {$hy0 + 0.1}] [expr {$xc + 0.085}] [expr {$hy1 - 0.1}]
            dict set g $end [list [expr {$xc - $left}] [expr {($hy0 + $hy1) / 2 - $bottom}]]
        }
        dict set g ring [list [expr {$rx - $left}] 0.5]
    } elseif {$kind ne "mim"} {
        lassign [extent pdiff,ndiff,pdiffc,ndiffc,pfet,nfet,pfetlvt,nfetlvt $left $bottom $right $top] dl db dr dt
        lassign [extent poly $left $bottom $right $top] pl pb pr pt
        set pitch [expr {($dr - $dl - 0.29) / $nf}]
        set cols {}
        for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$dl + 0.145 + $k * $pitch}] }
        set mids [lmap c [lrange $cols 0 end-1] { expr {$c + $pitch / 2} }]
        set gy [expr {$pt - 0.165}]
        set twice [expr {$nf > 1 && $l < 0.26}]
        if {$nf > 1} {
            # Rows of fingers (m), each with its gate contacts joined on metal 1 and its drains (inner
            # columns) and sources strapped on two metal 2 bars; short gates alternate their contacts
            # top and bottom, joined on metal 3 past the last column, where the via clears the columns
            set step [expr {$rows > 1 ? ($dt - $db - $w) / ($rows - 1) : 0}]
            set ia 0
            set ib [expr {$pitch >= 0.75 ? 1 : 2}]
            set xg [expr {[lindex $cols end] + ($twice ? 0.45 : -0.165)}]
            for {set r 0} {$r < $rows} {incr r} {
                set lift [expr {$r * $step}]
                set gates [list [expr {$gy - ($rows - 1 - $r) * $step}]]
                if {$twice} { lappend gates [expr {$pb + 0.165}] }
                foreach y $gates {
                    rect m1 [expr {[lindex $cols 0] + 0.165}] [expr {$y - 0.115}] [expr {$xg + ($twice ? 0.16 : 0)}] [expr {$y + 0.115}]
                }
                if {$twice} {
                    foreach y $gates { via1 $xg $y; via2 $xg $y }
                    rect m3 [expr {$xg - 0.15}] [lindex $gates 1] [expr {$xg + 0.15}] $gy
                }
                set bars [list [expr {$db + $lift + 0.3}] [expr {$db + $lift + 0.9}]]
                foreach y $bars first {1 0} {
                    set xs {}
                    for {set k $first} {$k <= $nf} {incr k 2} { lappend xs [lindex $cols $k] }
                    if {$first == 0 && $tie} { lappend xs $rx }
                    foreach x $xs { via1 $x $y }
                    set x0 [tcl::mathfunc::min [lindex $cols 0] {*}$xs]
                    set x1 [tcl::mathfunc::max [lindex $cols end] {*}$xs]
                    rect m2 [expr {$x0 - 0.16}] [expr {$y - 0.16}] [expr {$x1 + 0.16}] [expr {$y + 0.16}]
                }
                # Join the rows on metal 3: drains, sources (unless tied through the ring) and gates
                if {$rows > 1} {
                    via2 [lindex $mids $ia] [lindex $bars 0]
                    if {!$tie} { via2 [lindex $mids $ib] [lindex $bars 1] }
                    via1 [lindex $mids end] [lindex $gates 0]
                    via2 [lindex $mids end] [lindex $gates 0]
                }
            }
            if {$rows > 1} {
                set links [list $ia [expr {$db + 0.3}] [expr {$db + $lift + 0.3}] end [expr {$gy - $lift}] $gy]
                if {!$tie} { lappend links $ib [expr {$db + 0.9}] [expr {$db + $lift + 0.9}] }
                foreach {i y0 y1} $links {
                    set x [lindex $mids $i]
                    rect m3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
                }
            }
            set bars [list [expr {$db + 0.3}] [expr {$db + 0.9}]]
            dict set g D [list [expr {[lindex $mids $ia] - $left}] [expr {[lindex $bars 0] - $bottom}] m3]
            dict set g S [list [expr {[lindex $mids $ib] - $left}] [expr {[lindex $bars 1] - $bottom}] m3]
        } else {
            if {$tie} {
                set y [expr {($db + $dt) / 2}]
                rect m1 [expr {$rx - 0.115}] [expr {$y - 0.115}] [lindex $cols 0] [expr {$y + 0.115}]
            }
            dict set g S [list [expr {[lindex $cols 0] - $left}] [expr {$db - $bottom}] m1]
            dict set g D [list [expr {[lindex $cols 1] - $left}] [expr {$db - $bottom}] m1]
        }
        dict set g G [list [expr {[lindex $mids [expr {$nf / 2}]] - $left}] [expr {$gy - $bottom}]]
        dict set g mids [lmap m $mids { expr {$m - $left} }]
        dict set g gy [expr {$gy - $bottom}]
        dict set g ring [list [expr {$rx - $left}] 0.5]
        dict set g top [expr {$top - $bottom}]
    }
    set ::geo($def) $g
    load $::cell
}
proc geo {name key} { dict get $::geo($::def($name)) $key }

# Move a device so that its box's lower left is at (x, y), flipped upside down (gate down) and
# sideways as asked; return its box
proc place {name x y {down 0} {mirror 0}} {
    select cell $name
    if {$down} { upsidedown }
    if {$mirror} { sideways }
    move to [um $x] [um $y]
    set b [um_box]
    select clear
    set ::placed($name) [list {*}$b $down $mirror]
    return $b
}

# A point of a placed device, from its position with the gate up
proc at {name dx dy} {
    lassign $::placed($name) left bottom right top down mirror
    list [expr {$mirror ? $right - $dx : $left + $dx}] [expr {$down ? $top - $dy : $bottom + $dy}]
}

# Note a terminal at (x, y) that a stub on layer joins to its net's track in channel
proc hook {channel net x y layer} { lappend ::hooks [list $channel $net $x $y $layer] }

# Name the metal 2 tracks of a channel from its top down, 0.7 um apart; return its bottom
proc channel {name ytop nets} {
    set y [expr {$ytop - 0.5}]
    foreach net $nets {
        if {[info exists ::track($name,$net)]} continue
        set ::track($name,$net) $y
        set y [expr {$y - 0.7}]
    }
    return [expr {$y + 0.2}]
}

# A device's nets toward its gate side and toward its source and drain side
# (spec: name kind w l nf tie D G S [body]; a resistor's G and D are its gate-side and other ends)
proc body {spec} {
    lassign $spec name kind w l nf tie d g s body
    if {$body ne ""} { return $body }
    expr {$kind in {pfet lvt} ? "VDD" : "VSS"}
}
proc sides {specs} {
    set up {}
    set down {}
    foreach spec $specs {
        lassign $spec name kind w l nf tie d g s
        lappend up $g
        lappend down [body $spec] $d
        if {!$tie && ![string match r* $kind]} { lappend down $s }
    }
    list [lsort -unique $up] [lsort -unique $down]
}

# Hook a placed device's terminals: the gate side to one channel, the rest to the other (or all
# to one, the ring then from its gate end); gate and drain stubs between columns i and i + 1 if
# given; the drain left to the caller with own = 1
proc terminals {spec gates drains {i ""} {own 0}} {
    lassign $spec name kind w l nf tie d g s
    set def $::def($name)
    set ring [geo $name ring]
    if {[string match r* $kind]} {
        hook $gates $g {*}[at $name {*}[geo $name top]] m1
        hook $drains $d {*}[at $name {*}[geo $name bottom]] m1
        hook $drains [body $spec] {*}[at $name {*}$ring] m1
        return
    }
    set gpos [geo $name G]
    set dpos [geo $name D]
    if {$i ne ""} {
        set x [lindex [geo $name mids] $i]
        set gpos [list $x [lindex $gpos 1]]
        set dpos [list $x {*}[lrange $dpos 1 end]]
    }
    hook $gates $g {*}[at $name {*}$gpos] m1
    if {$gates eq $drains} {
        set ring [list [lindex $ring 0] [expr {[geo $name top] - 0.5}]]
    }
    hook $drains [body $spec] {*}[at $name {*}$ring] m1
    if {!$own} { hook $drains $d {*}[at $name {*}[lrange $dpos 0 1]] [lindex $dpos 2] }
    if {!$tie} {
        set spos [geo $name S]
        hook $drains $s {*}[at $name {*}[lrange $spos 0 1]] [lindex $spos 2]
    }
}

# Place a row of devices from x, tops at ytop, gates up (or down), between its two channels;
# return the row's bottom. With pairs, each second device mirrors the first about the axis x = 0
proc row {name ytop down specs {pairs 0} {x ""}} {
    foreach spec $specs { device {*}[lrange $spec 0 5] }
    lassign [sides $specs] up sd
    if {$down} {
        set y [channel $name.sd $ytop $sd]
    } else {
        set y [channel $name.g $ytop $up]
    }
    set y [expr {$y - 0.3}]
    set height [tcl::mathfunc::max {*}[lmap spec $specs { geo [lindex $spec 0] height }]]
    set bottom [expr {$y - $height}]
    if {$pairs} {
        set xa -0.75
        foreach {a b} $specs {
            set w [geo [lindex $a 0] width]
            set h [geo [lindex $a 0] height]
            place [lindex $a 0] [expr {$xa - $w}] [expr {$y - $h}] $down 0
            place [lindex $b 0] [expr {-$xa}] [expr {$y - $h}] $down 1
            set xa [expr {$xa - $w - 1.5}]
        }
    } else {
        set width 0
        set last ""
        foreach spec $specs {
            set kind [expr {[lindex $spec 1] in {pfet lvt} ? "p" : "n"}]
            if {$last ne "" && $last ne $kind} { set width [expr {$width + 1.5}] }
            set last $kind
            set width [expr {$width + [geo [lindex $spec 0] width]}]
        }
        if {$x eq ""} { set x [expr {-$width / 2}] }
        set last ""
        foreach spec $specs {
            set kind [expr {[lindex $spec 1] in {pfet lvt} ? "p" : "n"}]
            if {$last ne "" && $last ne $kind} { set x [expr {$x + 1.5}] }
            set last $kind
            set n [lindex $spec 0]
            lassign [place $n $x [expr {$y - [geo $n height]}] $down 0] left low x
        }
    }
    foreach spec $specs { terminals $spec $name.g $name.sd }
    set y [expr {$bottom - 0.3}]
    if {$down} {
        set y [channel $name.g $y $up]
    } else {
        set y [channel $name.sd $y $sd]
    }
    return [expr {$y - 1.0}]
}

# Bias, at the top edge: PMOS ratios in 2.5 um fingers, then the NMOS lines and their resistors
set y 0
set y [row biasp $y 0 {
    {MIB pfet 2.5 1 16 1 IB IB VDD} {MBS pfet 2.5 1 4 1 gsn IB VDD} {MBC pfet 2.5 1 4 1 vcn IB VDD}
    {MBN pfet 2.5 1 4 1 gn IB VDD}
    {MKC1 lvt 8 3 1 0 kc1 vcp VDD} {MKC2 lvt 8 3 1 0 kc2 vcp kc1} {MKC3 lvt 8 3 1 0 kc3 vcp kc2}
    {MKC4 lvt 8 3 1 0 vcp vcp kc3}}]
set y [row biasn $y 0 {
    {MSRC nfet 10 2 1 0 gsn vcn xrep} {MSR nfet 10 4 2 0 xrep gsn srep} {MCR nfet 10 2 1 0 vcn vcn xr}
    {MNR nfet 2 2 1 1 gn gn VSS} {MNK nfet 2 2 1 1 vcp gn VSS} {RCR r0p69 0.69 29.37 13 0 VSS xr -}}]

# Tail above the input array: 192 fingers of 2.5 um in three rows of one device
set y [row tail $y 0 {{MTAIL pfet 2.5 1 64x3 1 cs IB VDD}}]

# Input array, common centroid, a dummy at each row end: rows 1 and 4 A B B A ..., rows 2 and 3
# B A A B ...; rows 2 and 4 gates down, so that facing rows share a channel (their stubs apart)
set y [expr {$y - 1.5}]
set ring_top $y
set y [expr {$y - 1.5}]
set patterns {ABBAABBAABBA BAABBAABBAAB BAABBAABBAAB ABBAABBAABBA}
set count(A) 0
set count(B) 0
set y [channel a0 $y {INP INN cs}]
foreach r {0 1 2 3} {
    set down [expr {$r % 2}]
    set units [concat DUMMY[expr {2 * $r + 1}] [split [lindex $patterns $r] ""] DUMMY[expr {2 * $r + 2}]]
    set x {}
    foreach u $units {
        if {$u in {A B}} {
            set name MP$u[incr count($u)]
            set spec [list $name lvt 40 1 4 1 [expr {$u eq "A" ? "TA" : "TB"}] [expr {$u eq "A" ? "INP" : "INN"}] cs cs]
        } else {
            set name $u
            set spec [list $name lvt 40 1 4 1 cs cs cs cs]
        }
        device {*}[lrange $spec 0 5]
        set h [geo $name height]
        if {$x eq ""} { set x [expr {-[llength $units] * [geo $name width] / 2}] }
        lassign [place $name $x [expr {$y - 0.3 - $h}] $down 0] left low x
        set gates [lindex {a0 a2 a2 a4} $r]
        set drains [lindex {a1 a1 a3 a3} $r]
        terminals $spec $gates $drains [expr {$down ? 3 : 0}]
    }
    set y [expr {$low - 0.3}]
    set y [channel a[expr {$r + 1}] $y [expr {$down ? {INP INN cs} : {cs TA TB}}]]
}
set y [expr {$y - 1.5}]
set ring_bottom $y
set y [expr {$y - 2.5}]

# Guard ring of the array on cs, in the array's well
set ring_x [expr {-7 * [geo MPA1 width] - 1.5}]
rect nwell [expr {$ring_x - 0.6}] [expr {$ring_bottom - 0.6}] [expr {-$ring_x + 0.6}] [expr {$ring_top + 0.6}]
foreach {x0 y0 x1 y1} [list $ring_x $ring_bottom [expr {-$ring_x}] [expr {$ring_bottom + 0.34}] \
        $ring_x [expr {$ring_top - 0.34}] [expr {-$ring_x}] $ring_top \
        $ring_x $ring_bottom [expr {$ring_x + 0.34}] $ring_top \
        [expr {-$ring_x - 0.34}] $ring_bottom [expr {-$ring_x}] $ring_top] {
    rect nsubdiff $x0 $y0 $x1 $y1
    rect locali [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    rect m1 [expr {$x0 + 0.055}] [expr {$y0 + 0.055}] [expr {$x1 - 0.055}] [expr {$y1 - 0.055}]
    # contacts clear of the corners
    set dx [expr {$x1 - $x0 > 1 ? 0.5 : 0.085}]
    set dy [expr {$y1 - $y0 > 1 ? 0.5 : 0.085}]
    rect nsubdiffcont [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
    rect viali [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
}
set ring_right [expr {-$ring_x - 0.17}]

# Folding core as two mirrored halves on the array's axis: NMOS cascodes, sinks in 10 um fingers
# (640 as four devices a side), their resistors, PMOS cascodes and the mirror
set y [row casc $y 0 {{MCA nfet 10 2 4 0 PA vcn TA} {MCB nfet 10 2 4 0 PB vcn TB}} 1]
foreach k {1 2 3 4} {
    set y [row sink$k $y 0 [list [list MSA_$k nfet 10 4 16 0 TA gsn sa] [list MSB_$k nfet 10 4 16 0 TB gsn sb]] 1]
}
set y [row rsink $y 0 {{RSA r2p85 2.85 25 1 0 VSS sa -} {RSB r2p85 2.85 25 1 0 VSS sb -}} 1]

# Sink replica's resistor: 32 units of the sinks' own in series from srep to VSS, in two rows;
# each unit turns the chain, so that its neighbours meet it on one channel
set chain srep
for {set k 1} {$k < 32} {incr k} { lappend chain rsr$k }
lappend chain VSS
foreach half {0 1} {
    set specs {}
    for {set k [expr {16 * $half + 1}]} {$k <= 16 * ($half + 1)} {incr k} {
        set before [lindex $chain [expr {$k - 1}]]
        set after [lindex $chain $k]
        if {$k % 2} {
            lappend specs [list RSR$k r2p85 2.85 25 1 0 $after $before -]
        } else {
            lappend specs [list RSR$k r2p85 2.85 25 1 0 $before $after -]
        }
    }
    set y [row rrep$half $y 0 $specs]
}
# PMOS cascodes: 48 fingers of 8 um at L = 2 (A0 loaded as A1 at ff_hot), in two rows of one device
set y [row pcasc $y 0 {{MKA lvt 8 2 24x2 0 PA vcp ya} {MKB lvt 8 2 24x2 0 PB vcp yb}} 1]
set y [row mirror $y 0 {{MMA lvt 8 3 3 1 ya PB VDD} {MMB lvt 8 3 3 1 yb PB VDD}} 1]

# Miller switch, nulling resistor, equaliser and the inverters of CAL and EQ
set y [row miller $y 0 [list {MSCP lvt 5 0.35 8 0 mz CAL PA} {MEP pfet 2 0.15 1 0 PB eqb PA} \
    {MICP pfet 1 0.15 1 1 calb CAL VDD} {MIEP pfet 1 0.15 1 1 eqb EQ VDD} \
    {MSCN nlvt 5 0.15 8 0 PA calb mz} {MEN nfet 1 0.15 1 0 PA EQ PB} \
    {MICN nfet 0.5 0.15 1 1 calb CAL VSS} {MIEN nfet 0.5 0.15 1 1 eqb EQ VSS} \
    [list RZ r2p85 2.85 $rz_l 1 0 mc mz -]]]
set core_bottom $y

# Right margin: one metal 3 riser a net, joining its tracks; the second stage's nets outermost
set core_right 0
foreach name [array names placed] {
    set core_right [expr {max($core_right, [lindex $placed($name) 2])}]
}
set core_right [expr {max($core_right, $ring_right)}]
set core_left [expr {-$core_right}]

# Second stage beside the sinks, under Cc: MP5 and MN5 (in two devices) gates down, sources tied
# to their guard rings, so that every stub runs down to one channel outside the capacitor (beside
# the last row of sinks, where the margin has no tracks); the drains rise to Cc's bottom plates
set stage_y [expr {[lindex $placed(MSA_4) 1] + 4.0}]
set half [expr {$mn5_nf / 2}]
set stage {}
lappend stage [list MP5 lvt 8 3 15 1 OUT PA VDD] [list MN5_1 nfet 2 2 $half 1 OUT gn VSS] \
    [list MN5_2 nfet 2 2 [expr {$mn5_nf - $half}] 1 OUT gn VSS]
foreach spec $stage { device {*}[lrange $spec 0 5] }
foreach key [array names track] {
    lassign [split $key ,] channel net
    lappend held($net) $channel
}
set outer {VDD VSS PA gn mc}
set x [expr {$core_right + 1.5}]
set risers {}
foreach net [lsort -dictionary [array names held]] {
    if {$net ni $outer && [llength $held($net)] > 1} { lappend risers $net }
}
lappend risers {*}$outer
foreach net $risers {
    set riser($net) $x
    set x [expr {$x + 0.9}]
}
set stage_x [expr {$x + 2.5}]
set y [channel stage [expr {$stage_y}] {VDD VSS PA gn}]
set stage_bottom $y
set x [expr {$stage_x + 1.0}]
set ytop [expr {$stage_y + 0.3}]
set last ""
foreach spec $stage {
    set n [lindex $spec 0]
    set kind [expr {[lindex $spec 1] in {pfet lvt} ? "p" : "n"}]
    if {$last ne "" && $last ne $kind} { set x [expr {$x + 1.5}] }
    set last $kind
    lassign [place $n $x $ytop 1 0] left low x top
    terminals $spec stage stage "" 1
}
set stage_right $x

# Cc: 16 MIM units in four rows over the second stage, bottom plates on one metal 3 sheet (OUT),
# top plates (mc) joined on metal 4 above them
set k 0
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set name CC[incr k]
        device $name mim $cc_side $cc_side 1 0
        set w [geo $name width]
        set h [geo $name height]
        lassign [place $name [expr {$stage_x + $c * $w}] [expr {$stage_y + $r * ($h + 0.6)}]] left low right high
        lappend cols($c) [expr {$left + 0.4 * $w}]
    }
}
set cc_right [expr {$stage_x + 4 * $w}]

# Raise the second stage's drains to the sheet between the capacitor's columns, clear of the MIM layer
foreach spec $stage {
    set n [lindex $spec 0]
    lassign $placed($n) left
    foreach c {1 2 3 4} {
        set x [expr {$stage_x + $c * $w - 0.8}]
        if {$x > $left + 1.0 && $x < $left + [geo $n width] - 1.0} {
            via2 $x [lindex [at $n 0 [lindex [geo $n D] 1]] 1]
        }
    }
}
set cc_top $high
rect m3 $stage_x $stage_y [expr {max($cc_right, $stage_right + 0.5)}] $cc_top
set comb [expr {$cc_top + 1.0}]
foreach c {0 1 2 3} {
    set x [lindex $cols($c) 0]
    rect m4 [expr {$x - 1.0}] [expr {$stage_y + 2.0}] [expr {$x + 1.0}] [expr {$comb + 1.0}]
}
rect m4 [expr {$riser(mc) - 0.21}] $comb $cc_right [expr {$comb + 1.0}]
via3 $riser(mc) [expr {$comb + 0.5}]
set riser_top(mc) [expr {$comb + 0.5}]

# Join each terminal to its net's track
proc span {key x} {
    set ::lo($key) [expr {[info exists ::lo($key)] ? min($::lo($key), $x) : $x}]
    set ::hi($key) [expr {[info exists ::hi($key)] ? max($::hi($key), $x) : $x}]
}
foreach h $hooks {
    lassign $h channel net x yend layer
    set y $track($channel,$net)
    if {$layer eq "m1"} {
        rect m1 [expr {$x - 0.115}] $yend [expr {$x + 0.115}] $y
        via1 $x $y
    } else {
        via2 $x $yend
        rect m3 [expr {$x - 0.15}] $yend [expr {$x + 0.15}] $y
        via2 $x $y
    }
    span $channel,$net $x
}

# Check that no two stubs of different nets come too close
set stubs {}
foreach h $hooks {
    lassign $h channel net x yend layer
    set y $track($channel,$net)
    lappend stubs [list $layer $net $x [expr {min($y, $yend)}] [expr {max($y, $yend)}]]
}
set clash 0
foreach a $stubs {
    lassign $a layer net x y0 y1
    foreach b $stubs {
        lassign $b layer2 net2 x2 y2 y3
        set near [expr {$layer eq "m1" ? 0.42 : 0.7}]
        if {$layer eq $layer2 && $net ne $net2 && abs($x - $x2) < $near && $y0 < $y3 + 0.5 && $y2 < $y1 + 0.5} {
            puts "stubs too close: $a and $b"
            set clash 1
        }
    }
}
if {$clash} { error "stubs of different nets too close" }

# Join a net's tracks on its riser
foreach net {VDD VSS PA gn} { lappend held($net) stage }
foreach net [array names held] {
    set ys [lmap channel $held($net) { set track($channel,$net) }]
    if {[info exists riser_top($net)]} { lappend ys $riser_top($net) }
    if {[llength $ys] < 2} continue
    set x $riser($net)
    rect m3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach channel $held($net) {
        via2 $x $track($channel,$net)
        span $channel,$net $x
    }
}

# TA and TB reach the left edge, toward the trim DAC; the array's cs tracks meet its guard ring
set edge [expr {$core_left - 1.0}]
foreach key [array names track] {
    lassign [split $key ,] channel net
    if {$net in {TA TB}} { span $key $edge }
    if {$net eq "cs" && [string match a* $channel]} {
        span $key $ring_right
        via1 [expr {$ring_right - 0.0}] $track($key)
    }
}

# Draw the tracks
foreach key [array names lo] {
    set y $track($key)
    rect m2 [expr {$lo($key) - 0.16}] [expr {$y - 0.16}] [expr {$hi($key) + 0.16}] [expr {$y + 0.16}]
}

# Label the ports on metal, and the inner nets that benches probe
proc tag {net x y layer} {
    box [um $x] [um [expr {$y - 0.14}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.14}]]
    label $net c $layer
}
foreach net {VDD VSS INP INN IB CAL EQ TA TB PA PB cs gn vcn vcp gsn mz mc ya yb sa sb xrep srep xr calb eqb} {
    set key [lindex [lsort [array names lo *,$net]] 0]
    set x [expr {$net in {TA TB} ? $edge : $lo($key)}]
    tag $net $x $track($key) m2
}
tag OUT [expr {$stage_x + 1.0}] [expr {$cc_top - 1.0}] m3

# Write the GDS
select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
