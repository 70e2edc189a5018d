# chodroop_slice layout: one row of devices under one wiring channel
#
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/chodroop_slice.tcl
# Devices come from the kit's generators with the sizes and nets of the leaf netlists in build/.
# Every terminal drops a metal2 stub to a metal3 track of its own net in the channel above the row.

set out build/layout
file delete -force $out
file mkdir $out
cd $out

# units: um in, 5 nm magic units out
proc u {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# leaf netlists

proc read_cell {file} {
    set text [read [open $file]]
    regsub -all {\n\+} $text { } text
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> p]} { set ports $p }
        if {![regexp {^X} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set params [dict create m 1]
        set nets {}
        set model {}
        foreach f [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(.*)$} $f -> k v]} {
                dict set params [string tolower $k] $v
            } elseif {$model eq ""} {
                if {[string match sky130_fd_pr__* $f]} { set model $f } else { lappend nets $f }
            }
        }
        lappend devices [list [lindex $fields 0] $model $nets $params]
    }
    return [list $ports $devices]
}

# slice instances: leaf cell, prefix, nets on its ports
set instances {
    chodroop_pre1  xpre1         {VIN TAP TREF_HI TREF_LO TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL PH1 RST1_B VBIAS XP XN AVDD AVSS}
    chodroop_pre2  xpre2         {XP XN PH2 RST2_B YPD YND AVDD AVSS}
    chodroop_latch xlatch_direct {YPD YND LCLK THERM_DIRECT QBD AVDD AVSS}
    chodroop_pre2i xpre2i        {XP XN XPU XNU PH2 RST2_B YPI YNI AVDD AVSS}
    chodroop_latch xlatch_interp {YPI YNI LCLK_I THERM_INTERP QBI AVDD AVSS}
}

# flat device table: name -> {model nets W L m}
set devices [dict create]
foreach {cell prefix nets} $instances {
    lassign [read_cell ../$cell.spice] ports cell_devices
    set map [dict create]
    foreach p $ports n $nets { dict set map $p $n }
    foreach d $cell_devices {
        lassign $d name model dnets params
        set flat {}
        foreach n $dnets {
            if {[dict exists $map $n]} { lappend flat [dict get $map $n] } else { lappend flat ${prefix}_$n }
        }
        set w [dict get $params w]
        set l [dict get $params l]
        dict set devices ${prefix}.$name [list $model $flat $w $l [dict get $params m]]
    }
}

# row placement
#
# A unit is one generated cell: model W L nf, a gate net for each finger and a net for each
# stripe. Units of one gate net get a strap over their top gate pads and one via past the
# last stripe; units with a gate net for each finger get a via over each pad.

set row {}
set placed [dict create]

proc unit {model w l gates stripes} {
    lappend ::row [list $model $w $l $gates $stripes]
}

proc gap {um} { lappend ::row [list gap $um] }

# one netlist device as it stands: fingers for long channels, single cells for 0.15 um
proc device {name} {
    lassign [dict get $::devices $name] model nets w l m
    dict set ::placed $name 1
    if {[string match *cap_mim* $model]} {
        lappend ::caps [list $name $w $l [lindex $nets 0] [lindex $nets 1]]
        return
    }
    lassign $nets d g s
    if {$l >= 0.35 || $m == 1} {
        set stripes {}
        for {set k 0} {$k <= $m} {incr k} { lappend stripes [expr {$k % 2 ? $d : $s}] }
        unit $model $w $l [lrepeat $m $g] $stripes
    } else {
        for {set k 0} {$k < $m} {incr k} { unit $model $w $l [list $g] [list $s $d] }
    }
}

# shorted dummy beside a matched row
proc dummy {model w l} { unit $model $w $l [list AVSS] [list AVSS AVSS] }

# common-centroid pair, each device split in two: A B B A
proc pair {a b} {
    lassign [dict get $::devices $a] model nets_a w l
    lassign [dict get $::devices $b] - nets_b
    dict set ::placed $a 1
    dict set ::placed $b 1
    set half [expr {$w / 2.0}]
    dummy $model $half $l
    foreach n [list $nets_a $nets_b $nets_b $nets_a] flip {0 1 0 1} {
        lassign $n d g s
        if {$flip} { unit $model $half $l [list $g] [list $d $s] } else { unit $model $half $l [list $g] [list $s $d] }
    }
    dummy $model $half $l
}

set caps {}

# P1 trim array, one shared diffusion of 128 fingers
#
# Fingers pair on a drain, so a pair belongs to one side. The left half holds half of each of
# bits 1 to 5 on both sides, FA with A1 and B0 with B1; the right half mirrors it with the sides
# swapped, so each bit's centroid sits at the middle and A and B see the same neighbours.
proc trim_array {} {
    set gate [dict create]
    foreach n {FA FB} { dict set gate $n [lindex [dict get $::devices xpre1.XM$n] 1 1] }
    foreach k {0 1 2 3 4 5} {
        foreach s {A B} { dict set gate $k$s [lindex [dict get $::devices xpre1.XM$k$s] 1 1] }
    }
    set order {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 1}
    set left {}
    foreach k $order {
        foreach s {A B} {
            if {$k == 1} {
                set fingers [expr {$s eq "A" ? {FA 1A} : {0B 1B}}]
            } else {
                set fingers [list $k$s $k$s]
            }
            lappend left [list $s $fingers]
        }
    }
    set right {}
    foreach p [lreverse $left] {
        lassign $p s fingers
        set other [expr {$s eq "A" ? "B" : "A"}]
        set mirrored {}
        foreach f [lreverse $fingers] {
            switch $f { FA {set f FB} 0B {set f 0A} default {set f [string map [list $s $other] $f]} }
            lappend mirrored $f
        }
        lappend right [list $other $mirrored]
    }
    set drain [dict create A xpre1_DPT B xpre1_DNT]
    set gates {}
    set stripes [list xpre1_ST]
    foreach p [concat $left $right] {
        lassign $p s fingers
        foreach f $fingers { lappend gates [dict get $gate $f] }
        lappend stripes [dict get $drain $s] xpre1_ST
    }
    dummy sky130_fd_pr__nfet_01v8_lvt 0.42 0.5
    unit sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 $gates $stripes
    dummy sky130_fd_pr__nfet_01v8_lvt 0.42 0.5
}

# A P2 pair in one diffusion, a gate net for each finger, in the order given as
# {device reversed} items: the fingers are common-centroid when the list is a palindrome.
proc shared_pair {prefix order} {
    set gates {}
    set stripes {}
    foreach item $order {
        lassign $item name reversed
        lassign [dict get $::devices $prefix.$name] model nets w l
        dict set ::placed $prefix.$name 1
        lassign $nets d g s
        if {$reversed} { lassign [list $s $d] d s }
        if {[llength $stripes] == 0} { lappend stripes $d } elseif {[lindex $stripes end] ne $d} { error "$prefix.$name breaks the shared diffusion" }
        lappend gates $g
        lappend stripes $s
    }
    # every device is two fingers
    set w [expr {$w / 2.0}]
    dummy $model $w $l
    unit $model $w $l $gates $stripes
    dummy $model $w $l
}

# the rest of a block: NMOS first, then PMOS
proc rest {prefix} {
    foreach kind {nfet pfet} {
        if {$kind eq "pfet"} { gap 2.0 }
        foreach name [dict keys $::devices $prefix.*] {
            if {[dict exists $::placed $name]} continue
            set model [lindex [dict get $::devices $name] 0]
            if {[string match *cap_mim* $model]} { device $name; continue }
            if {[string match *${kind}* $model]} { device $name }
        }
        gap 2.0
    }
}

# block order, left to right: P1's code drivers, trim array, tails, P1's core with its phase and
# selector logic and the P2 pairs beside it, so that XP/XN, the gate nodes and the local clocks
# stay short, then the P2s and latches
set logic_n {XMCALN XMSER1N XMSER2N XMSHN1N XMSHN2N XMSERBN XMSERDN XMSHNBN XMSHNDN XMTIEN XMENN1 XMENN2 XMPH1DN XMPH1N}
set logic_p {XMPH1P XMPH1DP XMENP1 XMENP2 XMTIEP XMSHNDP XMSHNBP XMSHN2P XMSHN1P XMSERDP XMSERBP XMSER2P XMSER1P XMCALP XMPBD}
set core_n {XMSERN XMSHNN XMREFN XMTAILSW XMEQTN}
set core_p {XMSERP XMSHNP XMREFP XMEQTP XMPUP XMPUN XMCMP XMCMN XMISOP XMISON XMRSTP XMRSTN XMEQX}
# claimed here, placed below after the code drivers
foreach n [concat $logic_n $logic_p $core_n $core_p XMCASP XMCASN XMTRIMT XMTAIL XMBIAS XMPBN XMIN XMREF XCBIAS XMFA XMFB] { dict set placed xpre1.$n 1 }
foreach k {0 1 2 3 4 5} { dict set placed xpre1.XM${k}A 1; dict set placed xpre1.XM${k}B 1 }
foreach k {0 1 2 3 4 5} {
    foreach kind {nfet pfet} {
        foreach name [dict keys $devices xpre1.XM${k}*] {
            if {![dict exists $placed $name] && [string match *${kind}* [lindex [dict get $devices $name] 0]]} { device $name }
        }
        gap 2.0
    }
}
rest xpre1
trim_array
gap 1.0
foreach n {XMTRIMT XMTAIL XMBIAS XMPBN XCBIAS} { device xpre1.$n }
gap 1.0
foreach n $logic_n { device xpre1.$n }
gap 2.0
foreach n $logic_p { device xpre1.$n }
gap 2.0
foreach n $core_n { device xpre1.$n }
pair xpre1.XMIN xpre1.XMREF
foreach n {XMCASP XMCASN} { device xpre1.$n }
gap 2.0
foreach n $core_p { device xpre1.$n }
gap 2.0
shared_pair xpre2 {{XM1 0} {XM2 1} {XM2 0} {XM1 1}}
shared_pair xpre2i {{XM1 0} {XM2 1} {XM4 0} {XM3 1} {XM3 0} {XM4 1} {XM2 0} {XM1 1}}
gap 1.0
rest xpre2
rest xpre2i
pair xlatch_direct.XM1 xlatch_direct.XM2
gap 1.0
rest xlatch_direct
pair xlatch_interp.XM1 xlatch_interp.XM2
gap 1.0
rest xlatch_interp

# drawing

load chodroop_slice -force
snap internal
set stubs {}
set x 2.0
set tap_y 0.0
set base [expr {$tap_y + 0.2 + 0.6}]
set groups {}
set group_kind ""
set index 0
set top 0.0

proc group_close {} {
    if {$::group_kind ne ""} { lappend ::groups [list $::group_kind $::group_start $::group_end] }
    set ::group_kind ""
}

foreach item $::row {
    if {[lindex $item 0] eq "gap"} {
        group_close
        set x [expr {$x + [lindex $item 1]}]
        continue
    }
    lassign $item model w l gates stripes
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    if {$kind ne $group_kind} {
        group_close
        set x [expr {$x + 2.0}]
        set group_kind $kind
        set group_start [expr {$x - 0.6}]
    }
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    # generator cell, its centre placed so that the first stripe lands on x
    set name u[incr index]
    set cx [expr {$x + $nf * $pitch / 2.0}]
    set cy [expr {$base + $w / 2.0}]
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 topc 1 botc 1
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    move [expr {[u $cx] - ($bx1 + $bx2) / 2}] [expr {[u $cy] - ($by1 + $by2) / 2}]
    select clear

    set pad_offset [expr {$kind eq "p" ? 0.235 : 0.19}]
    set pad_y [expr {$base + $w + $pad_offset + 0.085}]
    set top [expr {max($top, $pad_y + 0.3)}]

    # source and drain stripes
    set k 0
    foreach net $stripes {
        set sx [expr {$x + $k * $pitch}]
        via1 $sx $cy
        lappend stubs [list $net $sx $cy]
        incr k
    }
    set last [expr {$x + $nf * $pitch}]

    # bottom gate pads are left unused, widened to the metal1 minimum area
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + ($k + 0.5) * $pitch}]
        set by [expr {$base - $pad_offset - 0.085}]
        rect metal1 [expr {$gx - 0.2}] [expr {$by - 0.115}] [expr {$gx + 0.2}] [expr {$by + 0.115}]
    }

    # gates
    if {[llength [lsort -unique $gates]] == 1} {
        set gx [expr {$last + 0.45}]
        rect metal1 [expr {$x + $pitch / 2.0 - 0.1}] [expr {$pad_y - 0.115}] [expr {$gx + 0.13}] [expr {$pad_y + 0.115}]
        via1 $gx $pad_y
        lappend stubs [list [lindex $gates 0] $gx $pad_y]
        set x [expr {$gx + 0.45}]
    } else {
        set k 0
        foreach net $gates {
            set gx [expr {$x + ($k + 0.5) * $pitch}]
            via1 $gx [expr {$pad_y + 0.1}]
            lappend stubs [list $net $gx [expr {$pad_y + 0.1}]]
            incr k
        }
        set x [expr {$last + 0.85}]
    }
    set group_end [expr {$x + 0.2}]
}
group_close
set row_end [expr {$x + 2.0}]

# taps and wells under each group, with a stub from the rail to its supply
foreach g $groups {
    lassign $g kind x1 x2
    set rail [expr {$kind eq "p" ? "AVDD" : "AVSS"}]
    set x0 [expr {$x1 - 0.6}]
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 0.5}] [expr {$tap_y - 0.4}] [expr {$x2 + 0.4}] [expr {$top + 0.1}]
        rect nsubdiff [expr {$x0 - 0.12}] $tap_y [expr {$x2 + 0.12}] [expr {$tap_y + 0.17}]
        rect nsubdiffcont $x0 $tap_y $x2 [expr {$tap_y + 0.17}]
    } else {
        rect psubdiff [expr {$x0 - 0.12}] $tap_y [expr {$x2 + 0.12}] [expr {$tap_y + 0.17}]
        rect psubdiffcont $x0 $tap_y $x2 [expr {$tap_y + 0.17}]
    }
    rect locali [expr {$x0 - 0.08}] $tap_y [expr {$x2 + 0.08}] [expr {$tap_y + 0.17}]
    rect viali $x0 $tap_y $x2 [expr {$tap_y + 0.17}]
    rect metal1 [expr {$x0 - 0.06}] [expr {$tap_y - 0.03}] [expr {$x2 + 0.06}] [expr {$tap_y + 0.2}]
    set rx [expr {$x0 - 0.3}]
    rect metal1 [expr {$rx - 0.13}] [expr {$tap_y - 0.03}] $x0 [expr {$tap_y + 0.2}]
    via1 $rx [expr {$tap_y + 0.085}]
    lappend stubs [list $rail $rx [expr {$tap_y + 0.085}]]
}

# channel: first-fit tracks over each net's extent, the output pairs first and next to the
# row, the supplies over the whole row at the top with AVSS last for the caps
set span [dict create]
proc reach {net x} {
    if {[dict exists $::span $net]} {
        lassign [dict get $::span $net] a b
        dict set ::span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set ::span $net [list $x $x]
    }
}
foreach s $stubs { reach [lindex $s 0] [lindex $s 1] }
set cap_x 4.0
set cap_at [dict create]
foreach c $caps {
    lassign $c name w l top_net
    lassign [dict get $span $top_net] a b
    set cx [expr {max($cap_x, ($a + $b) / 2.0 - $w / 2.0)}]
    dict set cap_at $name $cx
    reach $top_net [expr {$cx + 0.2 + $w / 2.0}]
    set cap_x [expr {$cx + $w + 4.0}]
}
set pairs {XP XN YPD YND YPI YNI xpre1_DP xpre1_DN xpre1_GIN xpre1_GREF xpre1_DPT xpre1_DNT}
foreach {a b} $pairs {
    lassign [dict get $span $a] a1 a2
    lassign [dict get $span $b] b1 b2
    set both [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
    dict set span $a $both
    dict set span $b $both
}
# Each pair takes two adjacent tracks of equal length, with the track on either side left empty
# over its extent, so both nodes see the same neighbours.
set used [dict create]
proc taken {k a b} {
    if {![dict exists $::used $k]} { return 0 }
    foreach {ua ub} [dict get $::used $k] {
        if {$a < $ub + 1.0 && $b > $ua - 1.0} { return 1 }
    }
    return 0
}
proc first_fit {a b height} {
    set k 0
    while 1 {
        set clear 1
        for {set h 0} {$h < $height} {incr h} { if {[taken [expr {$k + $h}] $a $b]} { set clear 0; break } }
        if {$clear} { break }
        incr k
    }
    for {set h 0} {$h < $height} {incr h} { dict lappend ::used [expr {$k + $h}] $a $b }
    return $k
}
set track_of [dict create]
foreach {a b} $pairs {
    lassign [dict get $span $a] x1 x2
    set k [first_fit $x1 $x2 4]
    dict set track_of $a [expr {$k + 1}]
    dict set track_of $b [expr {$k + 2}]
}
foreach item [lsort -real -index 1 [lmap {n e} $span {list $n [lindex $e 0]}]] {
    set net [lindex $item 0]
    if {[dict exists $track_of $net] || $net in {AVDD AVSS}} continue
    lassign [dict get $span $net] x1 x2
    dict set track_of $net [first_fit $x1 $x2 1]
}
set tracks [dict size $used]
dict set track_of AVDD $tracks
dict set track_of AVSS [expr {$tracks + 1}]
dict set span AVDD [list 1.0 [expr {$row_end - 1.0}]]
dict set span AVSS [list 1.0 [expr {$row_end - 1.0}]]
set track_pitch 1.0
set channel [expr {$top + 1.0}]
set track [dict create]
dict for {net k} $track_of { dict set track $net [expr {$channel + $k * $track_pitch}] }
set cap_y [expr {$channel + ($tracks + 2) * $track_pitch + 1.0}]

foreach s $stubs {
    lassign $s net sx sy
    set ty [dict get $track $net]
    rect metal2 [expr {$sx - 0.07}] $sy [expr {$sx + 0.07}] $ty
    via2 $sx $ty
}

# caps above the channel, top plates down on metal4, bottom plates on metal3 to AVSS
foreach c $caps {
    lassign $c name w l top_net bottom_net
    set cx [dict get $cap_at $name]
    set cname cap[incr index]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $cname w $w l $l
    select cell $cname
    lassign [box values] bx1 by1 bx2 by2
    set width [expr {($bx2 - $bx1) / 200.0}]
    move [expr {[u $cx] - $bx1}] [expr {[u $cap_y] - $by1}]
    select clear
    set plate_x [expr {$cx + 0.2 + $w / 2.0}]
    set ty [dict get $track $top_net]
    rect metal4 [expr {$plate_x - 0.2}] [expr {$ty - 0.2}] [expr {$plate_x + 0.2}] [expr {$cap_y + 0.5}]
    via3 $plate_x $ty
    set ay [dict get $track AVSS]
    set bx [expr {$cx + $width - 0.5}]
    rect metal3 [expr {$bx - 0.3}] [expr {$ay - 0.15}] [expr {$bx + 0.3}] [expr {$cap_y + 0.2}]
}

# tracks, with the ports labelled on their left ends
set ports {VIN TAP TREF_HI TREF_LO TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL VBIAS
    XPU XNU XP XN PH1 RST1_B PH2 RST2_B LCLK LCLK_I THERM_DIRECT THERM_INTERP AVDD AVSS}
dict for {net ends} $span {
    lassign $ends a b
    set ty [dict get $track $net]
    set width 0.2
    rect metal3 [expr {$a - 0.2}] [expr {$ty - $width}] [expr {$b + 0.2}] [expr {$ty + $width}]
    set n [lsearch -exact $ports $net]
    if {$n >= 0} {
        box values [u [expr {$a - 0.2}]] [u [expr {$ty - 0.15}]] [u [expr {$a + 0.1}]] [u [expr {$ty + 0.15}]]
        label $net c metal3
        port make [expr {$n + 1}]
    }
}

select top cell
puts "slice: [expr {$row_end}] um wide, [llength $stubs] stubs, [expr {$tracks + 2}] tracks, [llength $caps] caps"
drc catchup
drc check
puts "slice: magic drc [drc list count total]"
writeall force
gds write chodroop_slice.gds
quit -noprompt
