# ============================================================================
# rudek_trim.tcl    Trim DAC layout: unit array, constant-gm core
# ============================================================================
load rudek_trim -silent
units microns
snap internal
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load rudek_trim
box 0 0 0 0

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Devices sit in rows. Each pin runs on Metal2 to its net's Metal3 track in a
# channel next to its row; nets in more than one channel join on Metal4 spines.
set pins  {}
set chans {}

proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [snap5 $x0] [snap5 $y0] [snap5 $x1] [snap5 $y1]
    paint $layer
}

proc via {layer x y} {
    set x [snap5 $x]
    set y [snap5 $y]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A pin is a point with Metal2 (or Metal1 with m1 set) that rises or falls to
# its net's track in channel chan.
proc pin {net x y chan {m1 0}} {
    global pins
    set x [snap5 $x]
    set y [snap5 $y]
    if {$m1} { via via1 $x $y }
    lappend pins [list $net $x $y $chan]
}

# Pin on a narrow Metal1 bar, padded to the via's enclosure
proc padpin {net x y chan} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}]
    pin $net $x $y $chan 1
}

# Kit PCell centred on (cx, cy); the PCells are symmetric about their origin
# when both gate contact rows are drawn.
proc device {inst type cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $inst {*}$args
    select cell $inst
    lassign [box values] x0 y0 x1 y1
    move to [snap5 [expr {$cx - ($x1 - $x0) / 2.0}]] [snap5 [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
    return [list [expr {($x1 - $x0) / 2.0}] [expr {($y1 - $y0) / 2.0}]]
}

# MOS with nf fingers of w by l: even diffusion columns on net d, odd on s,
# gate pin on the top gate bar over finger 0, guard corner pin on net b.
proc mos {inst type cx cy w l nf d g s b chan {guard 1}} {
    set half [device $inst $type $cx $cy w $w l $l nf $nf guard $guard \
        conn_gates 1 viagate 0 topc 1 botc 1]
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        pin [expr {$k % 2 ? $s : $d}] $x $cy $chan
    }
    set xg [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set yg [expr {$cy + $w / 2.0 + 0.22}]
    padpin $g $xg $yg $chan

    # contacts on narrow fingers fall short of the Metal1 area rule
    if {$w < 0.6} {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$x - 0.23}] [expr {$cy - 0.105}] [expr {$x + 0.23}] [expr {$cy + 0.105}]
        }
    }
    if {$guard} {
        set hx [expr {$nf * $pitch / 2.0 + 0.51}]
        set hy [expr {$w / 2.0 + 0.59}]
        set xb [expr {$cx - $hx}]
        set yb [expr {$cy + $hy}]
        rect metal1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
        pin $b $xb $yb $chan 1
    }
    return $half
}

# Place a row of MOS devices left to right from x0, centred at height yc.
# Each item: inst type w l nf d g s b; gap between outlines.
proc mosrow {items x0 yc chan gap} {
    set x $x0
    foreach item $items {
        lassign $item inst type w l nf d g s b
        set cx [expr {$x + $nf * ($l + 0.38) / 2.0 + 1.2}]
        set half [mos $inst $type $cx $yc $w $l $nf $d $g $s $b $chan]
        set x [expr {$cx + [lindex $half 0] + $gap}]
    }
    return $x
}

# N-well tap strip from x0 to x1 at height y, pin at its left end.
proc ntap {x0 x1 y net chan} {
    rect nsubdiff $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect nsc [expr {$x0 + 0.07}] [expr {$y - 0.08}] [expr {$x1 - 0.07}] [expr {$y + 0.08}]
    padpin $net [expr {$x0 + 0.3}] $y $chan
}

# Channel: one track for each net pinned into it so far, 0.6 um apart from
# base upward; returns its top.
proc channel {name base} {
    global chans pins
    set nets {}
    foreach p $pins {
        lassign $p net x y chan
        if {$chan eq $name && $net ni $nets} { lappend nets $net }
    }
    set y [expr {$base + 0.35}]
    set tracks {}
    foreach net $nets {
        lappend tracks $net [snap5 $y]
        set y [expr {$y + 0.6}]
    }
    dict set chans $name $tracks
    return [expr {$y + 0.25}]
}

# ----------------------------------------------------------------------------
# Row 1: kit inverters and current switches
# ----------------------------------------------------------------------------
set inverters {
    {t0_n t0} {t0_p t0_n} {t1_n t1} {t1_p t1_n} {t2_n t2} {t2_p t2_n}
    {t3_n t3} {t3_p t3_n} {t4_n t4} {t4_p t4_n} {half_n half} {half_p half_n}
    {kick wake}
}
set x 0.0
foreach pair $inverters {
    lassign $pair out in
    box $x 0 $x 0
    getcell sg13g2_inv_1
    pin $in  [expr {$x + 0.4675}] 1.685 c1 1
    pin $out [expr {$x + 0.97}]   2.0   c1 1
    set x [expr {$x + 1.44}]
}

# rails out past the last cell to their pins
rect metal1 $x 3.56 [expr {$x + 1.2}] 4.0
rect metal1 $x -0.22 [expr {$x + 1.8}] 0.22
pin vdd [expr {$x + 0.9}] 3.78 c1 1
pin vss [expr {$x + 1.55}] 0.0 c1 1

# Switches beside the array: MSWB always on, each bit's pair steers its
# current into the tail or dumps it to vss.
set switches {
    {MSWB   sg13_lv_pmos 1 0.5 48 itail vss    xb    vdd}
    {MON4   sg13_lv_pmos 1 0.5 16 itail t4_n   xt4   vdd}
    {MDUMP4 sg13_lv_pmos 1 0.5 16 vss   t4_p   xt4   vdd}
    {MON3   sg13_lv_pmos 1 0.5 8  itail t3_n   xt3   vdd}
    {MDUMP3 sg13_lv_pmos 1 0.5 8  vss   t3_p   xt3   vdd}
    {MON2   sg13_lv_pmos 1 0.5 4  itail t2_n   xt2   vdd}
    {MDUMP2 sg13_lv_pmos 1 0.5 4  vss   t2_p   xt2   vdd}
    {MON1   sg13_lv_pmos 1 0.5 2  itail t1_n   xt1   vdd}
    {MDUMP1 sg13_lv_pmos 1 0.5 2  vss   t1_p   xt1   vdd}
    {MON0   sg13_lv_pmos 1 0.5 1  itail t0_n   xt0   vdd}
    {MDUMP0 sg13_lv_pmos 1 0.5 1  vss   t0_p   xt0   vdd}
    {MONH   sg13_lv_pmos 1 0.5 1  itail half_n xhalf vdd}
    {MDUMPH sg13_lv_pmos 1 0.5 1  vss   half_p xhalf vdd}
}
set swx0 [expr {$x + 4.0}]
set sx $swx0
foreach item $switches {
    lassign $item inst type w l nf d g s b
    set hw [expr {$nf * 0.88 / 2.0 + 0.6}]
    set cx [expr {$sx + $hw}]
    mos $inst $type $cx 2.0 $w $l $nf $d $g $s $b c1 0
    set sx [expr {$cx + $hw + 0.8}]
}

# one well under all switches, tapped along its top
rect nwell [expr {$swx0 - 0.6}] 0.6 [expr {$sx}] 4.4
ntap [expr {$swx0 - 0.2}] [expr {$sx - 0.4}] 3.8 vdd c1

set ytop [channel c1 4.6]

# ----------------------------------------------------------------------------
# Unit array: 9 by 9 units of 1/8 in common centroid, dummy ring, diode
# ----------------------------------------------------------------------------
set ux    9.4
set uy    7.6
set ax0   14.0
set ay0   [expr {$ytop + 1.2}]

# Pairs of units point-symmetric about the centre go to the bit furthest
# behind its share, so every bit spreads from the centre to the edge.
set slots {}
for {set r 1} {$r <= 9} {incr r} {
    for {set c 1} {$c <= 9} {incr c} {
        if {$r * 10 + $c < 55} {
            lappend slots [list [expr {($r - 5) ** 2 + ($c - 5) ** 2}] $r $c]
        }
    }
}
set slots [lsort -integer -index 0 $slots]
set want  {xt4 8 xt3 4 xt2 2 xt1 1 xh 1 xb 24}
set given {xt4 0 xt3 0 xt2 0 xt1 0 xh 0 xb 0}
set unit  [dict create 5,5 xt0]
foreach slot $slots {
    lassign $slot d r c
    set best ""
    set lag 2.0
    foreach {bit n} $want {
        set share [expr {double([dict get $given $bit]) / $n}]
        if {$share < $lag} { set lag $share; set best $bit }
    }
    dict incr given $best
    set mr [expr {10 - $r}]
    set mc [expr {10 - $c}]
    if {$best eq "xh"} {
        dict set unit $r,$c h0
        dict set unit $mr,$mc h1
    } else {
        dict set unit $r,$c $best
        dict set unit $mr,$mc $best
    }
}

# R_b beside the array, across its middle rows: the two chains interleaved
# ABBA between dummies, so each chain's centroid sits in the middle
set rlen  46.7
set rend  [expr {$rlen / 2.0 + 0.28}]
set ryc   [expr {$ay0 + 1.0 + 5 * $uy}]
set rtop  0
set rbot  0
for {set r 0} {$r <= 10} {incr r} {
    set base [expr {$ay0 + 1.0 + $r * $uy + 2.0}]
    if {$base < $ryc - $rend - 1.0} { set rbot $r }
    if {$base > $ryc + $rend + 0.6 && !$rtop} { set rtop $r }
}
set resistors {
    {RBD1 vss vss}
    {RB1  rbl vdd}
    {RB3  rbr vdd}
    {RB4  rbr rs}
    {RB2  rbl rs}
    {RBD2 vss vss}
}
set rx [expr {$ax0 + 10 * $ux + 9.0}]
foreach item $resistors {
    lassign $item inst top bottom
    device $inst rhigh $rx $ryc w 0.5 l $rlen bar 0 guard 1
    pin $top    $rx [expr {$ryc + $rend}] a$rtop
    pin $bottom $rx [expr {$ryc - $rend}] a$rbot
    set rx [expr {$rx + 1.62}]
}
set xb [expr {$rx - 1.62 + 0.81}]
set yb [expr {$ryc + $rlen / 2.0 + 0.99}]
rect metal1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
pin vss $xb $yb a$rtop 1

for {set r 0} {$r <= 10} {incr r} {
    set cy [expr {$ay0 + 1.0 + $r * $uy}]
    for {set c 0} {$c <= 10} {incr c} {
        set cx [expr {$ax0 + $c * $ux}]
        set inst U${r}_$c
        device $inst sg13_lv_pmos $cx $cy w 1 l 8 nf 1 guard 0 conn_gates 1 viagate 0 topc 1 botc 1
        if {![dict exists $unit $r,$c]} {
            # dummy: gate, drain and source shorted to vdd
            rect metal1 [expr {$cx - 4.29}] [expr {$cy - 0.825}] [expr {$cx + 4.29}] [expr {$cy + 0.825}]
            pin vdd [expr {$cx + 4.19}] $cy a$r
            continue
        }
        set bit [dict get $unit $r,$c]
        switch $bit {
            h0      { set left xhm;   set right vdd }
            h1      { set left xhalf; set right xhm }
            default { set left $bit;  set right vdd }
        }
        pin $left  [expr {$cx - 4.19}] $cy a$r
        pin $right [expr {$cx + 4.19}] $cy a$r
        padpin pd $cx [expr {$cy + 0.72}] a$r
    }
    # diode on the centre row, outside the dummy column
    if {$r == 5} {
        set dx [expr {$ax0 - $ux}]
        device MDIODE sg13_lv_pmos $dx $cy w 2.92 l 8 nf 1 guard 0 conn_gates 1 viagate 0 topc 1 botc 1
        pin pd  [expr {$dx - 4.19}] $cy a$r
        pin vdd [expr {$dx + 4.19}] $cy a$r
        padpin pd $dx [expr {$cy + 1.46 + 0.22}] a$r
    }
    # a tie in every gap keeps each unit within the latch-up distance
    if {$r == 5} {
        ntap [expr {$ax0 - 4.6}] [expr {$ax0 + 10 * $ux + 4.6}] [expr {$cy + 1.6}] vdd a$r
    } else {
        ntap [expr {$ax0 - $ux - 4.6}] [expr {$ax0 + 10 * $ux + 4.6}] [expr {$cy + 1.6}] vdd a$r
    }
    set ytop [channel a$r [expr {$cy + 2.0}]]
}
rect nwell [expr {$ax0 - $ux - 5.0}] [expr {$ay0 + 1.0 - 2.6}] \
    [expr {$ax0 + 10 * $ux + 5.0}] [expr {$ay0 + 1.0 + 10 * $uy + 2.1}]

# ----------------------------------------------------------------------------
# Constant-gm core, PMOS: MREF1 between the halves of MREF2
# ----------------------------------------------------------------------------
set yc [expr {$ytop + 8.0}]
set core {
    {MPC2A  sg13_lv_pmos 10 4 4 nb   vpc  xr2  xr2}
    {MREF2A sg13_lv_pmos 10 4 4 xr2  pg   rs   rs}
    {MREF1  sg13_lv_pmos 10 4 2 pg   pg   vdd  vdd}
    {MREF2B sg13_lv_pmos 10 4 4 xr2  pg   rs   rs}
    {MPC2B  sg13_lv_pmos 10 4 4 nb   vpc  xr2  xr2}
    {MSENSE sg13_lv_pmos 5  4 1 wake pg   vdd  vdd}
    {MPNB   sg13_lv_pmos 10 4 1 vnc  pg   vdd  vdd}
}
mosrow $core 2.0 $yc p1 2.6
set ytop [channel p1 [expr {$yc + 6.4}]]

set yc [expr {$ytop + 7.0}]
set bias {
    {MIOTA  sg13_lv_pmos 9   4  6 xio   pg  vdd vdd}
    {MICOMP sg13_lv_pmos 9   4  3 xic   pg  vdd vdd}
    {MPCI   sg13_lv_pmos 10  1  4 iota  vpc xio xio}
    {MPCC   sg13_lv_pmos 10  1  2 icomp vpc xic xic}
    {MPPB   sg13_lv_pmos 0.5 20 1 vpc   vpc vdd vdd}
    {MNNB   sg13_lv_nmos 0.5 30 1 vnc   vnc  vss vss}
    {MKICK  sg13_lv_nmos 0.3 2  1 pg    kick vss vss}
    {MKICK2 sg13_lv_nmos 0.3 2  1 vpc   kick vss vss}
}
set bx [mosrow $bias 2.0 $yc p2 2.6]

# wake-up capacitor: top plate up through a via stack beside it
set capx [expr {$bx + 5.0}]
device CWAKE cap_cmim $capx $yc w 7 l 7
set sx [expr {$capx + 6.4}]
rect metal6 $capx [expr {$yc - 1.5}] [expr {$sx + 1.5}] [expr {$yc + 1.5}]
rect via5 [expr {$sx - 0.82}] [expr {$yc - 0.82}] [expr {$sx + 0.82}] [expr {$yc + 0.82}]
rect via4 [expr {$sx - 0.3}] [expr {$yc - 0.3}] [expr {$sx + 0.3}] [expr {$yc + 0.3}]
rect via3 [expr {$sx - 0.2}] [expr {$yc - 0.2}] [expr {$sx + 0.2}] [expr {$yc + 0.2}]
rect via2 [expr {$sx - 0.1}] [expr {$yc - 0.1}] [expr {$sx + 0.1}] [expr {$yc + 0.1}]
pin wake $sx $yc p2
set keepout [list [list [expr {$sx - 0.3}] [expr {$sx + 0.3}]]]

# bottom plate out on a Metal5 tab to the left
set bx2 [expr {$capx - 5.9}]
rect metal5 [expr {$capx - 4.1}] [expr {$yc - 0.5}] $bx2 [expr {$yc + 0.5}]
rect via4 [expr {$bx2 - 0.2}] [expr {$yc - 0.2}] [expr {$bx2 + 0.4}] [expr {$yc + 0.2}]
rect via3 [expr {$bx2 - 0.2}] [expr {$yc - 0.2}] [expr {$bx2 + 0.2}] [expr {$yc + 0.2}]
rect via2 [expr {$bx2 - 0.1}] [expr {$yc - 0.1}] [expr {$bx2 + 0.1}] [expr {$yc + 0.1}]
pin vss $bx2 $yc p2
lappend keepout [list [expr {$bx2 - 0.2}] [expr {$bx2 + 0.4}]]

set ytop [channel p2 [expr {$yc + 6.4}]]

# ----------------------------------------------------------------------------
# Constant-gm core, NMOS: MREF3, MREF4 and MSINK1 matched
# ----------------------------------------------------------------------------
set yc [expr {$ytop + 4.0}]
set nrow {
    {MREF3  sg13_lv_nmos 4   16 1 xr3 nb   vss vss}
    {MREF4  sg13_lv_nmos 4   16 1 nb  nb   vss vss}
    {MSINK1 sg13_lv_nmos 4   16 1 xs1 nb   vss vss}
    {MNC3   sg13_lv_nmos 4   4  2 pg  vnc  xr3 vss}
    {MNCS1  sg13_lv_nmos 4   4  2 pd  vnc  xs1 vss}
    {MNPB   sg13_lv_nmos 2   16 1 vpc nb   vss vss}
}
mosrow $nrow 2.0 $yc n1 2.6

set ytop [channel n1 [expr {$yc + 3.4}]]

# ----------------------------------------------------------------------------
# Stubs, tracks and spines
# ----------------------------------------------------------------------------
set spines {}
set reach  {}
foreach p $pins {
    lassign $p net x y chan
    set tracks [dict get $chans $chan]
    if {![dict exists $tracks $net]} {
        puts "ROUTE ERROR: no track for $net in $chan"
        continue
    }
    set ty [dict get $tracks $net]
    if {$ty > $y} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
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

# Nets in two or more channels get a spine near the middle of their pins,
# kept 0.8 um apart and clear of the capacitor's via stacks.
set count {}
dict for {key span} $reach {
    lassign [split $key /] chan net
    dict lappend count $net $chan
}
set wanted {}
dict for {net list} $count {
    if {[llength $list] < 2} { continue }
    set sum 0.0
    set n 0
    foreach p $pins {
        if {[lindex $p 0] eq $net} {
            set sum [expr {$sum + [lindex $p 1]}]
            incr n
        }
    }
    lappend wanted [list $net [expr {$sum / $n}]]
}
set last -1e9
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x
    set x [snap5 [expr {max($x, $last + 0.8)}]]
    foreach keep $keepout {
        lassign $keep lo hi
        if {$x > $lo - 0.5 && $x < $hi + 0.5} { set x [snap5 [expr {$hi + 0.5}]] }
    }
    dict set spines $net $x
    set last $x
}

# stub check: closer than 0.42 um in one channel and overlapping in height
set stubs {}
foreach p $pins {
    lassign $p net x y chan
    set ty [dict get [dict get $chans $chan] $net]
    lappend stubs [list $chan $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
}
set n [llength $stubs]
for {set a 0} {$a < $n} {incr a} {
    lassign [lindex $stubs $a] ca xa la ha na
    for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
        lassign [lindex $stubs $b] cb xo lo ho no
        if {$ca eq $cb && abs($xa - $xo) < 0.42 && $la < $ho + 0.3 && $lo < $ha + 0.3
                && !($na eq $no && abs($xa - $xo) < 0.01)} {
            puts "ROUTE CLASH: $ca $na at $xa and $no at $xo"
        }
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
    if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }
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
foreach port {vdd vss t0 t1 t2 t3 t4 half itail iota icomp} {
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
}

select top cell
save rudek_trim
gds write rudek_trim.gds
quit -noprompt
