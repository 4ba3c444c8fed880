# ============================================================================
# rudek_inj.tcl    Injector layout: common-centroid MIM array, side switches
# ============================================================================

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------
# Each row holds one side, and the row order is mirrored about the middle, so
# both sides share the array's centroid. At a 10.2 um pitch the top-plate
# straps of neighbouring rows, which belong to opposite sides, stay more than
# 8 um apart: dp and dn do not load each other.
set cellname  rudek_inj
set cols      40
set rows      20
set pitch     10.2
set half      [expr {$rows / 2}]
set colmid    [expr {$cols / 2}]
set xmid      [expr {($cols - 1) * $pitch / 2.0}]

set botmhalf  4.2
set padhalf   1.02
set islandgap 0.6
set margin    1.0

proc side_of_row {row} {
    global rows half
    set mirror [expr {$row < $half ? $row : $rows - 1 - $row}]
    return [expr {($mirror % 2) == (($half - 1) % 2) ? "p" : "n"}]
}

# unit kinds: pinj ninj pdiv ndiv dummy; three fill dummies per side
# complete the rows of 40
proc unit_kind {row col} {
    global rows cols half colmid
    if {$row < 0 || $row >= $rows || $col < 0 || $col >= $cols} {return dummy}
    set c0 [expr {$colmid - 1}]
    set c1 $colmid
    if {$col == $c0 || $col == $c1} {
        if {$row == $half - 1 || $row == $half} {return pinj}
        if {$row == $half - 2 || $row == $half + 1} {return ninj}
    }
    foreach fill [list [list [expr {$half - 1}] 0] [list $half [expr {$cols - 1}]] \
                      [list [expr {$half - 1}] [expr {$c0 - 2}]] \
                      [list [expr {$half - 2}] 0] [list [expr {$half + 1}] [expr {$cols - 1}]] \
                      [list [expr {$half + 1}] [expr {$c1 + 2}]]] {
        if {$row == [lindex $fill 0] && $col == [lindex $fill 1]} {return dummy}
    }
    return [side_of_row $row]div
}

proc bottom_net {row col} {
    switch [unit_kind $row $col] {
        pinj    {return ap}
        ninj    {return an}
        default {return vref}
    }
}

# ----------------------------------------------------------------------------
# Drawing helpers, all in um
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {type x y {size 0.29}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# copy of DEF with its own origin at X Y
proc place {def name x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

load $cellname -silent
snap internal
units microns

# unit capacitor with a small Vmim patch in the middle
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit0 w 7.2 l 7.2 ccov 30
set unitdef [instance list celldef unit0]
select cell unit0
delete
load $unitdef
tech unlock *
foreach ysign {1 -1} {
    set ya [expr {$ysign * $padhalf}]
    set yb [expr {$ysign * 3.5}]
    box values -3.5um [expr {min($ya, $yb)}]um 3.5um [expr {max($ya, $yb)}]um
    erase mimcc
    erase m6
    box values -3.6um [expr {min($ya, $ysign * 3.6)}]um 3.6um [expr {max($ya, $ysign * 3.6)}]um
    paint mimcap
}
save $unitdef
load $cellname

# switches: gate contact on top only, bulk through the separate substrate ties
foreach {key width} {sw3 0.3 sw5 0.5} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos gen_$key w $width l 0.13 nf 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    set swdef($key) [instance list celldef gen_$key]
    select cell gen_$key
    delete
}

# ----------------------------------------------------------------------------
# Unit array with its dummy ring
# ----------------------------------------------------------------------------
proc unit_x {col} {global pitch; return [expr {$col * $pitch}]}
proc unit_y {row} {global pitch; return [expr {$row * $pitch}]}

for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $cols} {incr col} {
        place $unitdef u_${row}_$col [unit_x $col] [unit_y $row]
    }
}

# Bottom plates: the units on VREF merge into one Metal5 sheet; the C_inj
# islands keep 0.6 um from it.
set cellhalf [expr {$pitch / 2.0}]
for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $cols} {incr col} {
        set x   [unit_x $col]
        set y   [unit_y $row]
        set net [bottom_net $row $col]
        set reach {}
        foreach {dr dc} {0 -1 0 1 -1 0 1 0} {
            set r2 [expr {$row + $dr}]
            set c2 [expr {$col + $dc}]
            if {$r2 < -1 || $r2 > $rows || $c2 < -1 || $c2 > $cols} {
                lappend reach [expr {$cellhalf + $margin}]
            } elseif {[bottom_net $r2 $c2] eq $net} {
                lappend reach $cellhalf
            } elseif {$net eq "vref"} {
                lappend reach $cellhalf
            } else {
                lappend reach [expr {$cellhalf - $islandgap}]
            }
        }
        lassign $reach west east south north
        set x1 [expr {$x - $west}]
        set x2 [expr {$x + $east}]
        set y1 [expr {$y - $south}]
        set y2 [expr {$y + $north}]
        rect m5 $x1 $y1 $x2 [expr {$y - $botmhalf}]
        rect m5 $x1 [expr {$y + $botmhalf}] $x2 $y2
        rect m5 $x1 $y1 [expr {$x - $botmhalf}] $y2
        rect m5 [expr {$x + $botmhalf}] $y1 $x2 $y2
    }
}

# Top plates: a TopVia2 beside each active unit's Vmim patch, east on the p
# side and west on the n side; dummies tie their top plate down to the sheet.
for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $cols} {incr col} {
        set x    [unit_x $col]
        set y    [unit_y $row]
        set kind [unit_kind $row $col]
        switch $kind {
            pinj - pdiv {
                rect m6 [expr {$x - $padhalf}] [expr {$y - $padhalf}] [expr {$x + 3.2}] [expr {$y + $padhalf}]
                rect via6 [expr {$x + 1.3}] [expr {$y - 0.95}] [expr {$x + 3.2}] [expr {$y + 0.95}]
            }
            ninj - ndiv {
                rect m6 [expr {$x - 3.2}] [expr {$y - $padhalf}] [expr {$x + $padhalf}] [expr {$y + $padhalf}]
                rect via6 [expr {$x - 3.2}] [expr {$y - 0.95}] [expr {$x - 1.3}] [expr {$y + 0.95}]
            }
            dummy {
                rect m6 [expr {$x - 5.18}] [expr {$y - $padhalf}] [expr {$x + $padhalf}] [expr {$y + $padhalf}]
                via via5 [expr {$x - 4.55}] $y 0.62
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Plate buses: p rows to the west, n rows to the east, on TopMetal2
# ----------------------------------------------------------------------------
set sheetwest  [expr {[unit_x -1] - $cellhalf - $margin}]
set sheeteast  [expr {[unit_x $cols] + $cellhalf + $margin}]
set sheetsouth [expr {[unit_y -1] - $cellhalf - $margin}]
set buswest    [expr {$sheetwest - 4.0}]
set buseast    [expr {$sheeteast + 4.0}]

set ydev   [expr {$sheetsouth - 14.0}]
set yplate [expr {$ydev - 2.5}]
set ydrive [expr {$ydev - 3.2}]

set prows {}
set nrows {}
for {set row 0} {$row < $rows} {incr row} {
    lappend [side_of_row $row]rows $row
}
foreach row $prows {
    hwire m7 $buswest [expr {[unit_x [expr {$cols - 1}]] + 2.2}] [unit_y $row] 2.0
}
foreach row $nrows {
    hwire m7 [expr {[unit_x 0] - 2.2}] $buseast [unit_y $row] 2.0
}
vwire m7 $buswest $yplate [unit_y [lindex [lsort -integer $prows] end]] 2.0
vwire m7 $buseast $yplate [unit_y [lindex [lsort -integer $nrows] end]] 2.0

# plate bus down to Metal3 beside the switches
foreach x [list $buswest $buseast] {
    via via6 $x $yplate 2.0
    via via5 $x $yplate 0.62
    via via4 $x $yplate
    via m4 $x $yplate 0.6
    via via3 $x $yplate
}

# ----------------------------------------------------------------------------
# Drive plates of C_inj on Metal4 under the sheet
# ----------------------------------------------------------------------------
set ycen   [expr {($half - 0.5) * $pitch}]
set yn1    [unit_y [expr {$half - 2}]]
set yn2    [unit_y [expr {$half + 1}]]
set xap    [unit_x -1]
set xan    [unit_x $cols]
set xnjog  [expr {$xmid + 2.5}]

via via4 $xmid $ycen
hwire m4 $xap $xmid $ycen 0.5
vwire m4 $xap $yplate $ycen 0.5
via via3 $xap $yplate

via via4 $xmid $yn1
via via4 $xmid $yn2
hwire m4 $xmid $xnjog $yn1 0.5
hwire m4 $xmid $xnjog $yn2 0.5
vwire m4 $xnjog $yn1 $yn2 0.5
hwire m4 $xnjog $xan $ycen 0.5
vwire m4 $xan $yplate $ycen 0.5
via via3 $xan $yplate

# ----------------------------------------------------------------------------
# Plate trim: C_inj's share of the plate wiring
# ----------------------------------------------------------------------------
# The straps, pads and buses put about 530 fF (1.7 % of C_node) on each plate,
# nearly all of it to VSS and VREF, which would pull the ratio down by 1.3 %.
# A Metal5 plate of the top net over a Metal4 plate of the drive net gives
# C_inj its hundredth of that load (about 4.3 fF), so the ratio holds at every
# MIM corner. Resize it if the array wiring changes.
set trimwidth  10.0
set trimheight 6.2
set ytrim1     [expr {$ydev + 3.0}]
set ytrim2     [expr {$ytrim1 + $trimheight}]
set ytrim      [expr {($ytrim1 + $ytrim2) / 2.0}]
foreach {xbus xdrive dir} [list $buswest $xap -1 $buseast $xan 1] {
    set xin  [expr {$xbus - $dir * 1.0}]
    set xout [expr {$xbus + $dir * ($trimwidth - 1.0)}]
    rect m5 [expr {min($xin, $xout)}] $ytrim1 [expr {max($xin, $xout)}] $ytrim2
    rect m4 [expr {min($xin, $xout)}] $ytrim1 [expr {max($xin, $xout)}] $ytrim2
    via via6 $xbus $ytrim 2.0
    via via5 $xbus $ytrim 0.62
    hwire m4 $xin $xdrive $ytrim 1.0
}

# ----------------------------------------------------------------------------
# Side blocks: switches and kit cells under each bus
# ----------------------------------------------------------------------------
# Metal3 lines along the bottom, Metal2 drops from every pin. The clock lines
# are the lowest ones, more than 8 um from the plate lines.
set lines {vref vdd vss ramp cal calb ck1 ck2}
set index 0
foreach net $lines {
    set yline($net) [expr {$ydev - 5.0 - 1.5 * $index}]
    incr index
}
set yline(dp)     $yplate
set yline(ap)     $yplate
set yline(drivep) $ydrive
set yline(dn)     $yplate
set yline(an)     $yplate
set yline(driven) $ydrive

proc mirror_x {x} {global xmid; return [expr {2.0 * $xmid - $x}]}

# pin at X Y: Via1 (unless on Metal2 already), then a Metal2 drop to its line,
# or a pad for a port
proc pin {x y net {cut 1}} {
    global yline
    if {$cut} {via via1 $x $y}
    if {[info exists yline($net)]} {
        via m2 $x $y
        vwire m2 $x $y $yline($net) 0.2
        via via2 $x $yline($net)
    } else {
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
        pin_label $net metal2 $x $y
    }
}

# NMOS switch with its generator origin at X on the device row: left and right
# diffusion, gate. The generator puts the channel 95 nm below its origin.
proc switch {name def width x left right gate} {
    global ydev
    place $def $name $x $ydev
    set ybot   [expr {$ydev - 0.095 - $width / 2.0}]
    set ytop   [expr {$ydev - 0.095 + $width / 2.0}]
    set ysd    [expr {$ybot - 0.55}]
    set ygate  [expr {$ytop + 0.4}]
    rect m1 [expr {$x - 0.405}] [expr {$ysd - 0.2}] [expr {$x - 0.105}] $ydev
    rect m1 [expr {$x + 0.105}] [expr {$ysd - 0.2}] [expr {$x + 0.405}] $ydev
    pin [expr {$x - 0.255}] $ysd $left
    pin [expr {$x + 0.255}] $ysd $right
    via via1 $x $ygate
    hwire m2 $x [expr {$x + 0.9}] $ygate 0.29
    pin [expr {$x + 0.9}] $ygate $gate 0
}

# kit cell with its origin at XO; rails reach west to their drops
proc kitcell {def name xo pins} {
    global ydev
    set yo [expr {$ydev - 1.9}]
    place $def $name $xo $yo
    rect m1 [expr {$xo - 1.45}] [expr {$yo - 0.22}] $xo [expr {$yo + 0.22}]
    rect m1 [expr {$xo - 0.85}] [expr {$yo + 3.56}] $xo [expr {$yo + 4.0}]
    pin [expr {$xo - 1.2}] $yo vss
    pin [expr {$xo - 0.6}] [expr {$yo + 3.78}] vdd
    foreach {dx dy net} $pins {
        pin [expr {$xo + $dx}] [expr {$yo + $dy}] $net
    }
}

proc ptap {x} {
    global ydev
    rect psubdiff [expr {$x - 0.6}] [expr {$ydev - 0.6}] [expr {$x + 0.6}] [expr {$ydev + 0.6}]
    rect psubdiffcont [expr {$x - 0.2}] [expr {$ydev - 0.2}] [expr {$x + 0.2}] [expr {$ydev + 0.2}]
    pin $x $ydev vss
}

# p side
ptap                                   [expr {$buswest - 11.0}]
switch xm2  $swdef(sw3) 0.3 [expr {$buswest - 7.7}] gp   dp   cal
switch xm1  $swdef(sw3) 0.3 [expr {$buswest - 3.7}] vref dp   calb
switch xm4  $swdef(sw5) 0.5 [expr {$xap + 4.2}]     ramp ap   drivep
switch xm5  $swdef(sw5) 0.5 [expr {$xap + 8.2}]     ap   vref ck2
kitcell sg13g2_and2_1 x2 [expr {$xap + 11.7}] {0.44 0.68 ck1 0.975 1.65 cal 2.025 2.65 drivep}
kitcell sg13g2_inv_1  x1 [expr {$xap + 16.2}] {0.4675 1.685 cal 0.97 2.6 calb}
hwire m3 [expr {$buswest - 7.7 + 0.255}] $buswest $yplate 0.3
hwire m3 $xap [expr {$xap + 8.2 - 0.255}] $yplate 0.3
hwire m3 [expr {$xap + 4.2 + 0.9}] [expr {$xap + 11.7 + 2.025}] $ydrive 0.3

# n side, placed as the mirror image
ptap                                   [mirror_x [expr {$buswest - 11.0}]]
switch xm7  $swdef(sw3) 0.3 [mirror_x [expr {$buswest - 7.7}]] dn   gn   cal
switch xm6  $swdef(sw3) 0.3 [mirror_x [expr {$buswest - 3.7}]] dn   vref calb
switch xm9  $swdef(sw5) 0.5 [mirror_x [expr {$xap + 4.2}]]     an   ramp driven
switch xm10 $swdef(sw5) 0.5 [mirror_x [expr {$xap + 8.2}]]     vref an   ck1
kitcell sg13g2_and2_1 x3 [expr {[mirror_x [expr {$xap + 11.7}]] - 2.4}] {0.44 0.68 ck2 0.975 1.65 cal 2.025 2.65 driven}
hwire m3 [mirror_x [expr {$buswest - 7.7 + 0.255}]] $buseast $yplate 0.3
hwire m3 $xan [mirror_x [expr {$xap + 8.2 - 0.255}]] $yplate 0.3
hwire m3 [expr {[mirror_x [expr {$xap + 4.2}]] + 0.9}] [expr {[mirror_x [expr {$xap + 11.7}]] - 2.4 + 2.025}] $ydrive 0.3

# ----------------------------------------------------------------------------
# Lines along the bottom, VREF up to the sheet, ports
# ----------------------------------------------------------------------------
set xwest [expr {$buswest - 13.0}]
set xeast [mirror_x $xwest]
foreach net $lines {
    hwire m3 $xwest $xeast $yline($net) 0.5
}
foreach x [list [expr {[unit_x 2] + $cellhalf}] $xmid [expr {[unit_x [expr {$cols - 3}]] + $cellhalf}]] {
    set ytop [expr {[unit_y -1] - 5.3}]
    via via3 $x $yline(vref)
    vwire m4 $x $yline(vref) $ytop 0.5
    via via4 $x $ytop
}
foreach net {vdd vss ramp vref cal ck1 ck2} {
    pin_label $net metal3 [expr {$xwest + 0.5}] $yline($net)
}

save $cellname
gds write $cellname.gds
quit -noprompt
