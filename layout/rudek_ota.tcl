# ============================================================================
# rudek_ota.tcl    OTA layout: common-centroid pair, unit sinks, load array
# ============================================================================

load rudek_ota -silent
units microns
snap internal
box 0 0 0 0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
set pins    {}
set chans   {}
set xright  0.0
set pitch   0.6
set centre  {}

# The output chopper's axis: both choppers, C1, the R1/R2 heads on the outputs
# and the output spines line up on it.
set axis    80.0

# Track order in every channel, from the bottom
set rank {ck1 ck2 vdd vbp vbpc vbnc vbx vbl iota ct cmfb cmslow cmd vref itail vss
    cm gp gn fp fn dp dn da db qa qb outp outn}

proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [snap5 $x0] [snap5 $y0] [snap5 $x1] [snap5 $y1]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc widen {x} {
    global xright
    if {$x > $xright} { set xright $x }
}

# A pin is a Metal2 point (Metal1 with m1 set) that runs up or down to its
# net's track in channel chan. A Metal1 pin gets pads on both metals that hold
# the via's endcaps.
proc pin {net x y chan {m1 0}} {
    global pins
    if {$m1} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
        via via1 $x $y
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    lappend pins [list $net [snap5 $x] [snap5 $y] $chan]
}

# Kit PCell centred on (cx, cy); with both gate rows drawn the PCells are
# symmetric about their origin.
proc device {inst type cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $inst {*}$args
    select cell $inst
    lassign [box values] x0 y0 x1 y1
    move to [snap5 [expr {$cx - ($x1 - $x0) / 2.0}]] [snap5 [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
    widen [expr {$cx + ($x1 - $x0) / 2.0}]
    return [expr {($x1 - $x0) / 2.0}]
}

# MOS of nf fingers w by l, its diffusion columns on the nets of strips from
# left to right. The gate pin sits on the top gate bar over finger 0, or for
# short gates out at the left or right end of the bar, clear of the columns.
# A dummy shorts every column and the gates on Metal1 to the net of strips.
proc mos {inst type cx cy w l nf strips gate chan {side top}} {
    global centre
    dict set centre $inst $cx
    set half [device $inst $type $cx $cy w $w l $l nf $nf guard 0 \
        conn_gates 1 viagate 0 topc 1 botc 1]
    set step [expr {$l + 0.38}]
    set ybar [expr {$cy + $w / 2.0 + 0.22}]
    if {$gate eq "dummy"} {
        set reach [expr {$nf * $step / 2.0 + 0.15}]
        rect metal1 [expr {$cx - $reach}] [expr {$cy - $w / 2.0 - 0.3}] \
            [expr {$cx + $reach}] [expr {$cy + $w / 2.0 + 0.3}]
        pin $strips [expr {$cx - $nf * $step / 2.0}] $cy $chan
        return $half
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $step}]
        pin [lindex $strips $k] $x $cy $chan
    }
    # the lone bottom bar of a short gate is below Metal1's least area
    if {$side ne "top"} {
        set ylow [expr {$cy - $w / 2.0 - 0.22}]
        rect metal1 [expr {$cx - 0.35}] [expr {$ylow - 0.08}] [expr {$cx + 0.35}] [expr {$ylow + 0.08}]
    }
    switch $side {
        top {
            pin $gate [expr {$cx + (0.5 - $nf / 2.0) * $step}] $ybar $chan 1
        }
        left {
            set xg [expr {$cx - $nf * $step / 2.0 - 0.75}]
            rect metal1 [expr {$xg - 0.15}] [expr {$ybar - 0.08}] $cx [expr {$ybar + 0.08}]
            rect metal1 [expr {$xg - 0.15}] [expr {$ybar - 0.15}] [expr {$xg + 0.15}] [expr {$ybar + 0.15}]
            pin $gate $xg $ybar $chan 1
        }
        right {
            set xg [expr {$cx + $nf * $step / 2.0 + 0.75}]
            rect metal1 $cx [expr {$ybar - 0.08}] [expr {$xg + 0.15}] [expr {$ybar + 0.08}]
            rect metal1 [expr {$xg - 0.15}] [expr {$ybar - 0.15}] [expr {$xg + 0.15}] [expr {$ybar + 0.15}]
            pin $gate $xg $ybar $chan 1
        }
    }
    return $half
}

# Devices left to right from x0 at height yc, gap between outlines; a side
# gate pin widens its own side only, so mirrored items sit mirrored.
# Each item: inst type w l nf strips gate ?side?
proc mosrow {items x0 yc chan gap} {
    set x $x0
    foreach item $items {
        lassign $item inst type w l nf strips gate side
        if {$side eq ""} { set side top }
        set base [expr {$nf * ($l + 0.38) / 2.0 + 0.5}]
        set cx [expr {$x + $base + ($side eq "left" ? 0.95 : 0.0)}]
        set half [mos $inst $type $cx $yc $w $l $nf $strips $gate $chan $side]
        set x [expr {$cx + max($half, $base) + ($side eq "right" ? 0.95 : 0.0) + $gap}]
    }
    return $x
}

# Tap strip from x0 to x1 at height y (ntap in a well, ptap on the
# substrate), pinned at its left end.
proc tap {kind x0 x1 y net chan} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set cont nsc
    } else {
        set diff psubdiff
        set cont psc
    }
    rect $diff $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect $cont [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y - 0.08}] [expr {$x1 - 0.02}] [expr {$y + 0.08}]
    pin $net [expr {$x0 + 0.25}] $y $chan 1
}

# Channel from base upward. Rows pin up into the channel above them, the load
# array and the capacitors pin down into theirs. Each named net gets a Metal3
# track, in rank order; jumpers (j_*) share tracks where their spans leave
# room. Nets in two or more channels meet later on Metal4 spines.
proc channel {name base} {
    global chans pins pitch rank
    set spans {}
    foreach p $pins {
        lassign $p net x y chan
        if {$chan ne $name} { continue }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    # named nets first, clocks lowest and the outputs highest, then jumpers
    set named {}
    set order {}
    dict for {net span} $spans {
        lassign $span lo hi
        if {[string match j_* $net]} {
            lappend order [list $net $lo $hi]
        } else {
            set r [lsearch $rank $net]
            if {$r < 0} { set r [llength $rank] }
            lappend named [list $net $r]
        }
    }
    set order [lsort -real -index 1 $order]
    set ends {}
    set tracks {}
    foreach item [lsort -integer -index 1 $named] {
        lappend ends 1e9
        dict set tracks [lindex $item 0] [snap5 [expr {$base + 0.35 + ([llength $ends] - 1) * $pitch}]]
    }
    foreach item $order {
        lassign $item net lo hi
        set slot -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] < $lo - 0.8} { set slot $t; break }
        }
        if {$slot < 0} {
            lappend ends $hi
            set slot [expr {[llength $ends] - 1}]
        } else {
            lset ends $slot $hi
        }
        dict set tracks $net [snap5 [expr {$base + 0.35 + $slot * $pitch}]]
    }
    dict set chans $name $tracks
    return [expr {$base + 0.35 + [llength $ends] * $pitch + 0.25}]
}

# Height of a row of devices up to wmax wide, on the channel top ytop
proc rowcentre {ytop wmax} { return [expr {$ytop + 1.6 + $wmax / 2.0}] }
proc rowtop {yc wmax} { return [expr {$yc + $wmax / 2.0 + 0.7}] }

# ----------------------------------------------------------------------------
# Row N1: folding sinks, CMFB sinks and diodes in 1.5/3 units
# ----------------------------------------------------------------------------
# M3 and M4 alternate in pairs of units about the centre, M5 and M6 mirror
# each other about it.
set x0    2.0
set yc    [rowcentre 0.0 1.5]
set unit  {sg13_lv_nmos 1.5 3}
set sinks [list \
    [list DN1 {*}$unit 2 vss dummy] \
    [list M24 {*}$unit 1 {vss cmfb} cmfb] \
    [list M35 {*}$unit 1 {vss vbl} vbl] \
    [list M5  {*}$unit 2 {vss fp vss} cmfb]]
set k 0
foreach side {A B B A A B B A A B B A A B B A A B} {
    if {$side eq "A"} {
        lappend sinks [list M3_$k {*}$unit 2 {vss fp vss} cmslow]
    } else {
        lappend sinks [list M4_$k {*}$unit 2 {vss fn vss} cmslow]
    }
    incr k
}
lappend sinks [list M6  {*}$unit 2 {vss fn vss} cmfb]
lappend sinks [list M34 {*}$unit 1 {cmfb vss} vbl]
lappend sinks [list DN2 {*}$unit 2 vss dummy]
set xend [mosrow $sinks $x0 $yc c1 0.6]
tap p [expr {$x0 - 1.2}] $xend [expr {$yc - 1.75}] vss c1
set ytop [channel c1 [rowtop $yc 1.5]]

# ----------------------------------------------------------------------------
# Row N2: NMOS cascodes about the output chopper, bias diodes
# ----------------------------------------------------------------------------
set yc [rowcentre $ytop 4]
set bias {
    {M26 sg13_lv_nmos 4 4 1 {vss iota} iota}
    {M27 sg13_lv_nmos 2 4 1 {vss vbp}  iota}
    {M29 sg13_lv_nmos 1 4 1 {vss vbpc} iota}
    {M33 sg13_lv_nmos 1 1 1 {vss vbx}  vbnc}
    {M32 sg13_lv_nmos 1 2 1 {vbx vbnc} vbnc}
}
mosrow $bias $x0 $yc c2 0.8
set cascodes {
    {M19 sg13_lv_nmos 4 2    8 {fp dp fp dp fp dp fp dp fp} vbnc}
    {M7  sg13_lv_nmos 4 0.13 1 {dp outn} ck1 left}
    {M9  sg13_lv_nmos 4 0.13 1 {dp outp} ck2 left}
    {M10 sg13_lv_nmos 4 0.13 1 {outn dn} ck2 right}
    {M8  sg13_lv_nmos 4 0.13 1 {outp dn} ck1 right}
    {M20 sg13_lv_nmos 4 2    8 {fn dn fn dn fn dn fn dn fn} vbnc}
}
# group starts here and in row P2 put the quads on the axis (checked at the end)
set xend [mosrow $cascodes [expr {$axis - 26.96}] $yc c2 0.8]
tap p [expr {$x0 - 1.2}] $xend [expr {$yc - 3.0}] vss c2
set ytop [channel c2 [rowtop $yc 4]]

# ----------------------------------------------------------------------------
# Row P1: input pair ABBA in its own well on itail; CMFB pair on ct
# ----------------------------------------------------------------------------
set yc [rowcentre $ytop 5]
set pair {
    {DP1 sg13_lv_pmos 5 1 1 itail dummy}
    {M1a sg13_lv_pmos 5 1 3 {fp itail fp itail} gp}
    {M2a sg13_lv_pmos 5 1 3 {fn itail fn itail} gn}
    {M2b sg13_lv_pmos 5 1 3 {itail fn itail fn} gn}
    {M1b sg13_lv_pmos 5 1 3 {itail fp itail fp} gp}
    {DP2 sg13_lv_pmos 5 1 1 itail dummy}
}
set xp [expr {$x0 + 10.0}]
set xend [mosrow $pair $xp $yc c3 0.6]
set ytap [expr {$yc - 3.5}]
tap n [expr {$xp - 1.2}] $xend $ytap itail c3
rect nwell [expr {$xp - 1.6}] [expr {$ytap - 0.5}] [expr {$xend + 0.4}] [expr {$yc + 3.2}]

set xc [expr {$xend + 6.0}]
set cmpair {
    {M22 sg13_lv_pmos 4 1 1 {vss ct}   cm}
    {M23 sg13_lv_pmos 4 1 1 {ct cmfb}  vref}
}
set xend [mosrow $cmpair $xc $yc c3 0.6]
tap n [expr {$xc - 1.2}] $xend $ytap ct c3
rect nwell [expr {$xc - 1.6}] [expr {$ytap - 0.5}] [expr {$xend + 0.4}] [expr {$yc + 3.2}]
set ytop [channel c3 [rowtop $yc 5]]

# ----------------------------------------------------------------------------
# Row P2: PMOS sources in 1/4 units, cascodes about the chopper, bias
# ----------------------------------------------------------------------------
set yc [rowcentre $ytop 8]
set sources {
    {DP3 sg13_lv_pmos 1 4 1 vdd dummy}
    {M21a sg13_lv_pmos 1 4 1 {vdd ct}  vbp}
    {M11a sg13_lv_pmos 1 4 1 {vdd da}  vbp}
    {M12a sg13_lv_pmos 1 4 1 {vdd db}  vbp}
    {M28  sg13_lv_pmos 1 4 1 {vdd vbp} vbp}
    {M25  sg13_lv_pmos 1 4 1 {vbx vdd} vbp}
    {M12b sg13_lv_pmos 1 4 1 {db vdd}  vbp}
    {M11b sg13_lv_pmos 1 4 1 {da vdd}  vbp}
    {M21b sg13_lv_pmos 1 4 1 {ct vdd}  vbp}
    {DP4 sg13_lv_pmos 1 4 1 vdd dummy}
}
set xend [mosrow $sources $x0 $yc c4 0.6]
set chopper {
    {M17 sg13_lv_pmos 8 4    2 {qa outp qa} vbpc}
    {M13 sg13_lv_pmos 1 0.13 1 {da qa} ck2 left}
    {M15 sg13_lv_pmos 1 0.13 1 {da qb} ck1 left}
    {M16 sg13_lv_pmos 1 0.13 1 {qa db} ck1 right}
    {M14 sg13_lv_pmos 1 0.13 1 {qb db} ck2 right}
    {M18 sg13_lv_pmos 8 4    2 {qb outn qb} vbpc}
}
set xend [mosrow $chopper [expr {max($xend + 0.4, $axis - 16.68)}] $yc c4 0.8]
set pbias {
    {M30 sg13_lv_pmos 0.7 20 1 {vdd vbpc} vbpc}
    {M31 sg13_lv_pmos 1   8  1 {vdd vbnc} vbp}
    {M36 sg13_lv_pmos 1   8  1 {vdd vbl}  vbp}
}
set xend [mosrow $pbias [expr {$xend + 1.0}] $yc c4 0.8]
set ytap [expr {$yc - 5.0}]
tap n [expr {$x0 - 1.2}] $xend $ytap vdd c4
rect nwell [expr {$x0 - 1.6}] [expr {$ytap - 0.5}] [expr {$xend + 0.4}] [expr {$yc + 4.8}]
set ytop [channel c4 [rowtop $yc 8]]

# ----------------------------------------------------------------------------
# Load array: 116 rhigh units of 0.5 x 24.143 between dummies
# ----------------------------------------------------------------------------
# R4 at the left, then R1 and R2 interleaved with their output heads on the
# axis, then R6 and R7 interleaved. Each chain is a snake whose heads meet on
# Metal3 jumpers above and below the array. The lower heads' pins take their
# height once channel c5 below them is known.
set rpitch 1.3
set rx0    [expr {$axis - 44.5 * $rpitch}]
set rhead  12.35
set heads  {}

proc unit {pos} {
    global rx0 rpitch
    return [expr {$rx0 + $pos * $rpitch}]
}

# chain of elements at positions, from net start to net end
proc chain {name positions start end} {
    global heads
    set n [llength $positions]
    for {set j 0} {$j < $n} {incr j} {
        set lo [expr {$j == 0 ? $start : "j_${name}_$j"}]
        set hi [expr {$j == $n - 1 ? $end : "j_${name}_[expr {$j + 1}]"}]
        if {$j % 2 == 0} {
            lappend heads [list [lindex $positions $j] $lo $hi]
        } else {
            lappend heads [list [lindex $positions $j] $hi $lo]
        }
    }
}

proc span {first count step} {
    set out {}
    for {set k 0} {$k < $count} {incr k} { lappend out [expr {$first + $k * $step}] }
    return $out
}

chain r4 [span 2  42 1] cmslow cmfb
chain r1 [span 44 21 2] outp   cm
chain r2 [span 45 21 2] outn   cm
chain r6 [span 86 16 2] cm     cmd
chain r7 [span 87 16 2] cmd    vss
foreach pos {0 1 118 119} { lappend heads [list $pos vss vss] }

# heads: position, lower net, upper net
foreach item $heads {
    lassign $item pos lower upper
    pin $lower [unit $pos] 0.0 c5
}
set ytop [channel c5 $ytop]
set yr   [expr {$ytop + 0.2 + $rhead + 0.3}]
set moved {}
foreach p $pins {
    lassign $p net x y chan
    if {$chan eq "c5"} { set y [snap5 [expr {$yr - $rhead}]] }
    lappend moved [list $net $x $y $chan]
}
set pins $moved
foreach item $heads {
    lassign $item pos lower upper
    device R$pos rhigh [unit $pos] $yr w 0.5 l 24.143 bar 0 guard 0
    pin $upper [unit $pos] [expr {$yr + $rhead}] c6
}
set xend [unit 119]
tap p [expr {$rx0 - 1.5}] [expr {$xend + 1.5}] [expr {$yr + $rhead + 1.0}] vss c6
set ytop [channel c6 [expr {$yr + $rhead + 1.4}]]

# ----------------------------------------------------------------------------
# Capacitors: C2 C4 C1 C5 C3 in mirror about C1, C6 beside
# ----------------------------------------------------------------------------
# Each plate comes down below its capacitor through a via stack to a Metal2
# pin: the bottom plate on a Metal5 tab, the top plate on a TopMetal1 strap.
# Right of the axis the two sides swap, so that C3 and C5 mirror C2 and C4.
set caps {
    {C2 18.2 outp vss}
    {C4 12.8 outp cm}
    {C1 39.8 outp outn}
    {C5 12.8 outn cm}
    {C3 18.2 outn vss}
    {C6 18.2 cmslow vss}
}
proc stack {x y} {
    foreach layer {via2 via3 via4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
set ycap  [expr {$ytop + 3.6 + 5.5}]
set cx    [expr {$axis - 20.5 - 3.0 - 14.0 - 3.0 - 19.4}]
foreach item $caps {
    lassign $item inst side top bottom
    set half [expr {$side / 2.0 + 0.6}]
    set cx   [expr {$cx + $half}]
    set cy   [expr {$ycap + $half}]
    device $inst cap_cmim $cx $cy w $side l $side wmax 40 lmax 40
    set hand [expr {$cx > $axis ? -1.0 : 1.0}]
    set xb [expr {$cx - $hand * $side / 4.0}]
    set yb [expr {$ycap - 2.0}]
    rect metal5 [expr {$xb - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$ycap + 0.1}]
    stack $xb $yb
    pin $bottom $xb $yb c7
    set xt [expr {$cx + $hand * $side / 4.0}]
    set yt [expr {$ycap - 4.0}]
    rect metal6 [expr {$xt - 0.82}] [expr {$yt - 0.82}] [expr {$xt + 0.82}] $cy
    rect metal5 [expr {$xt - 0.6}] [expr {$yt - 0.6}] [expr {$xt + 0.6}] [expr {$yt + 0.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    stack $xt $yt
    pin $top $xt $yt c7
    set cx [expr {$cx + $half + 3.0}]
}
set ytop [channel c7 $ytop]
if {$ytop > $ycap - 5.0} { puts "ROUTE ERROR: capacitor channel too tall" }

# ----------------------------------------------------------------------------
# Stubs, tracks and spines
# ----------------------------------------------------------------------------
set reach {}
foreach p $pins {
    lassign $p net x y chan
    set tracks [dict get $chans $chan]
    if {![dict exists $tracks $net]} {
        puts "ROUTE ERROR: no track for $net in $chan"
        continue
    }
    set ty [dict get $tracks $net]
    if {$ty > $y} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    via via2 $x $ty
    set key $chan/$net
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] lo hi
        dict set reach $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

# stubs closer than 0.42 um in one channel that overlap in height
set stubs {}
foreach p $pins {
    lassign $p net x y chan
    set ty [dict get [dict get $chans $chan] $net]
    lappend stubs [list $chan $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
}
set stubs [lsort -real -index 1 $stubs]
set n [llength $stubs]
for {set a 0} {$a < $n} {incr a} {
    lassign [lindex $stubs $a] ca xa la ha na
    for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
        lassign [lindex $stubs $b] cb xb lb hb nb
        if {$xb - $xa >= 0.42} { break }
        if {$la < $hb + 0.3 && $lb < $ha + 0.3 && !($na eq $nb && abs($xa - $xb) < 0.01)} {
            puts "ROUTE CLASH: $ca $na at $xa and $cb $nb at $xb"
        }
    }
}

# nets in two or more channels get a spine
set count {}
dict for {key span} $reach {
    lassign [split $key /] chan net
    dict lappend count $net $chan
}
set spines [dict create outp [expr {$axis - 0.4}] outn [expr {$axis + 0.4}]]
set spinex [expr {$xright + 3.0}]
set i 0
dict for {net list} $count {
    if {[llength $list] > 1 && ![dict exists $spines $net]} {
        dict set spines $net [expr {$spinex + $i * 0.8}]
        incr i
    }
}
set extent {}
dict for {key span} $reach {
    lassign [split $key /] chan net
    lassign $span lo hi
    set ty [dict get [dict get $chans $chan] $net]
    if {[dict exists $spines $net]} {
        set sx [dict get $spines $net]
        set lo [expr {min($lo, $sx)}]
        set hi [expr {max($hi, $sx)}]
        via via3 $sx $ty
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] ylo yhi
            dict set extent $net [list [expr {min($ylo, $ty)}] [expr {max($yhi, $ty)}]]
        } else {
            dict set extent $net [list $ty $ty]
        }
    }
    if {$hi - $lo < 0.2} { set hi [expr {$lo + 0.2}] }
    rect metal3 [expr {$lo - 0.2}] [expr {$ty - 0.15}] [expr {$hi + 0.2}] [expr {$ty + 0.15}]
}
dict for {net span} $extent {
    lassign $span ylo yhi
    set sx [dict get $spines $net]
    rect metal4 [expr {$sx - 0.15}] [expr {$ylo - 0.2}] [expr {$sx + 0.15}] [expr {$yhi + 0.2}]
}

# ----------------------------------------------------------------------------
# Ports, labelled on their tracks
# ----------------------------------------------------------------------------
set index 1
foreach port {vdd vss gp gn outp outn vref itail iota ck1 ck2} {
    set done 0
    dict for {key span} $reach {
        lassign [split $key /] chan net
        if {$net ne $port || $done} { continue }
        set ty [dict get [dict get $chans $chan] $net]
        set x [lindex $span 0]
        box [snap5 $x] [snap5 [expr {$ty - 0.1}]] [snap5 [expr {$x + 0.1}]] [snap5 [expr {$ty + 0.1}]]
        label $port c metal3
        port make $index
        incr index
        set done 1
    }
    if {!$done} { puts "ROUTE ERROR: port $port has no track" }
}

# the mirrored pairs must straddle the axis
foreach {left right} {M19 M20 M7 M8 M9 M10 M17 M18 M13 M14 M15 M16} {
    set mid [expr {([dict get $centre $left] + [dict get $centre $right]) / 2.0}]
    if {abs($mid - $axis) > 0.01} { puts "AXIS ERROR: $left and $right centre on $mid" }
}

select top cell
save rudek_ota
gds write rudek_ota.gds
quit -noprompt
