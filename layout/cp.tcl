# ----------------------------------------------------------------------------
# cp.tcl       layout of the drain-switched charge pump
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
set out        build/layout
set grid       0.005
set pitch      2.3      ;# unit columns of the source arrays
set track      0.5      ;# bus pitch in a channel
set trunk      0.8      ;# trunk pitch in the left field
set gap        0.5      ;# between devices of a misc row
set ports      {vdd vss ibias up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl}

# source arrays: shared node, units, leg with its gate and drain, enable with
# its gate
set upArray {
  pe5   32   XMPL5 pbias vy   XMPE5 icpb5
  pe4   16   XMPL4 pbias vy   XMPE4 icpb4
  pe3   8    XMPL3 pbias vy   XMPE3 icpb3
  pe2   4    XMPL2 pbias vy   XMPE2 icpb2
  pe1   2    XMPL1 pbias vy   XMPE1 icpb1
  pe0   1    XMPL0 pbias vy   XMPE0 icpb0
  qps   8    XMQP  pctl  qy   XMQE  vss
  dps   2    XMB8  pctl  dy   XMB7  vss
}
set dnArray {
  ne5   32   XMNL5 vbn   vx   XMNE5 icp5
  ne4   16   XMNL4 vbn   vx   XMNE4 icp4
  ne3   8    XMNL3 vbn   vx   XMNE3 icp3
  ne2   4    XMNL2 vbn   vx   XMNE2 icp2
  ne1   2    XMNL1 vbn   vx   XMNE1 icp1
  ne0   1    XMNL0 vbn   vx   XMNE0 icp0
  qns   8    XMQN  vbn   qx   XMQF  vdd
  rs    8    XMRF  vbn   r    XMRE  vdd
}

# misc rows, gates up: name, device, w, l, gate, left, right
# Pairs are split in two units each and drawn ABBA.
set nmosRow {
  XMNB   nfet_01v8      4     1     nbias  vss    nbias
  XMNT1  nfet_01v8      4     1     nbias  vss    ntail
  XMNT2  nfet_01v8      2     1     nbias  vss    rtail
  XMA1a  nfet_01v8      2     1     vdiv   rtail  vbn
  XMA2a  nfet_01v8      2     1     r      rtail  ra
  XMA2b  nfet_01v8      2     1     r      rtail  ra
  XMA1b  nfet_01v8      2     1     vdiv   rtail  vbn
  XMB1a  nfet_01v8      2     1     vctrl  ntail  pctl
  XMB2a  nfet_01v8      2     1     vrep   ntail  vdd
  XMB2b  nfet_01v8      2     1     vrep   ntail  vdd
  XMB1b  nfet_01v8      2     1     vctrl  ntail  pctl
  XMB5a  nfet_01v8      1     1     pm     vss    pm
  XMB6a  nfet_01v8      1     1     pm     vss    pctl
  XMB6b  nfet_01v8      1     1     pm     vss    pctl
  XMB5b  nfet_01v8      1     1     pm     vss    pm
  XMQD   nfet_01v8      1.5   0.15  vdd    qx     vrep
  XMIN0  nfet_01v8      0.42  0.15  icp0   vss    icpb0
  XMIN1  nfet_01v8      0.42  0.15  icp1   vss    icpb1
  XMIN2  nfet_01v8      0.42  0.15  icp2   vss    icpb2
  XMIN3  nfet_01v8      0.42  0.15  icp3   vss    icpb3
  XMIN4  nfet_01v8      0.42  0.15  icp4   vss    icpb4
  XMIN5  nfet_01v8      0.42  0.15  icp5   vss    icpb5
}
set pmosRow {
  XMPB   pfet_01v8      8     1     ibias  vdd    ibias
  XMPT1  pfet_01v8      8     1     ibias  vdd    nbias
  XMPT2  pfet_01v8      8     1     ibias  vdd    ptail
  XMA3a  pfet_01v8      1     1     ra     vdd    ra
  XMA4a  pfet_01v8      1     1     ra     vdd    vbn
  XMA4b  pfet_01v8      1     1     ra     vdd    vbn
  XMA3b  pfet_01v8      1     1     ra     vdd    ra
  XMB3a  pfet_01v8_lvt  2     1     vrep   ptail  pm
  XMB4a  pfet_01v8_lvt  2     1     vctrl  ptail  vss
  XMB4b  pfet_01v8_lvt  2     1     vctrl  ptail  vss
  XMB3b  pfet_01v8_lvt  2     1     vrep   ptail  pm
  XMQU   pfet_01v8      5     0.3   vss    vrep   qy
  XMB9   pfet_01v8      1.25  0.3   vss    dy     pctl
  XMIP0  pfet_01v8      0.84  0.15  icp0   vdd    icpb0
  XMIP1  pfet_01v8      0.84  0.15  icp1   vdd    icpb1
  XMIP2  pfet_01v8      0.84  0.15  icp2   vdd    icpb2
  XMIP3  pfet_01v8      0.84  0.15  icp3   vdd    icpb3
  XMIP4  pfet_01v8      0.84  0.15  icp4   vdd    icpb4
  XMIP5  pfet_01v8      0.84  0.15  icp5   vdd    icpb5
}

# resistors as series segments: name, device, segment l, segments, ends
set resistors {
  XRD1   res_high_po_0p35  25     4   vdd   vdiv
  XRD2   res_high_po_0p35  26.45  4   vdiv  vss
  XRF    res_high_po_0p35  25     2   pctl  pbias
  XRR    res_high_po_2p85  21.3   14  vdd   r
}

# switches at the inner end of each leg row: name, device, w, l, gate, left, right
set upSwitches {
  XMDU0  pfet_01v8      5     0.3   up     vctrl  vctrl
  XMSU0  pfet_01v8      5     0.3   upb    vctrl  vy
  XMSU1  pfet_01v8      5     0.3   upb    vctrl  vy
  XMSU2  pfet_01v8      5     0.3   upb    vctrl  vy
  XMSU3  pfet_01v8      5     0.3   upb    vctrl  vy
  XMDU1  pfet_01v8      5     0.3   up     vctrl  vctrl
}
set dnSwitches {
  XMDD0  nfet_01v8      1.5   0.15  dnb    vctrl  vctrl
  XMSD0  nfet_01v8      1.5   0.15  dn     vctrl  vx
  XMSD1  nfet_01v8      1.5   0.15  dn     vctrl  vx
  XMSD2  nfet_01v8      1.5   0.15  dn     vctrl  vx
  XMSD3  nfet_01v8      1.5   0.15  dn     vctrl  vx
  XMDD1  nfet_01v8      1.5   0.15  dnb    vctrl  vctrl
}

# MIM capacitors: name, side, top plate, bottom plate
set mims {
  XCBN1  30   vbn    vss
  XCBN2  30   vbn    vss
  XCQ    30   vrep   vss
  XCPB1  30   pbias  vdd
  XCPB2  30   pbias  vdd
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
proc q {v} { global grid; return [format %.3f [expr {round($v / $grid) * $grid}]] }

proc rect {layer x1 y1 x2 y2} {
  box values [q $x1] [q $y1] [q $x2] [q $y2]
  paint $layer
}

proc via1 {x y} {
  rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
  rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
  rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
  rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# one device cell for each size, placed by its origin
proc devcell {gen params} {
  global cells
  set key "$gen $params"
  if {![info exists cells($key)]} {
    box position 0 0
    set inst [magic::gencell_create $gen sky130 $params]
    # the first call in a new layout returns no instance
    if {$inst eq ""} { set inst [magic::gencell_create $gen sky130 $params] }
    set cells($key) [instance list celldef $inst]
    select clear
    select cell $inst
    delete
  }
  return $cells($key)
}

proc place {name cell x y} {
  select clear
  getcell $cell child 0 0 parent [q $x] [q $y]
  identify $name
}

# a terminal to be joined to its bus: channel, net, x, y, layer
proc pin {channel net x y {layer m1}} {
  global pins
  # the array draws these itself
  if {$channel eq "direct"} return
  lappend pins($channel) [list $net $x $y $layer]
}

# single-finger MOS unit centred on its diffusion at (x, y)
proc mos {name gen w l gate left right x y gateSide gateChannel sdChannel} {
  set isP [string match p* $gen]
  set shift [expr {$isP ? 0.18 : 0.155}]
  set pad   [expr {$w / 2.0 + ($isP ? 0.32 : 0.275)}]
  if {$gateSide eq "up"} {
    set cell [devcell sky130_fd_pr__$gen [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
    place $name $cell $x [expr {$y + $shift}]
    pin $gateChannel $gate $x [expr {$y + $pad}]
  } else {
    set cell [devcell sky130_fd_pr__$gen [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]]
    place $name $cell $x [expr {$y - $shift}]
    pin $gateChannel $gate $x [expr {$y - $pad}]
  }
  set sd [expr {$l / 2.0 + 0.145}]
  pin [route $left $sdChannel]  $left  [expr {$x - $sd}] $y [layer $left]
  pin [route $right $sdChannel] $right [expr {$x + $sd}] $y [layer $right]
}

# channel of a net's source and drain pins, the given one unless set apart
proc route {net default} {
  global routes
  if {[info exists routes($net)]} { return $routes($net) }
  return $default
}

# A pin that leaves a leg past its gate contact rises to metal3 at once.
proc layer {net} {
  global risers
  if {[info exists risers($net)]} { return m3up }
  return m1
}

# bus channel: first track y, direction away from its row, nets in order
# ("-" leaves a track empty) and the net of its tap strip
proc channel {name y0 dir nets {tap ""}} {
  global channels track
  if {$tap ne ""} { lappend nets $tap }
  set channels($name) [list $y0 $dir $nets $tap]
  return [expr {$y0 + $dir * $track * ([llength $nets] - 1)}]
}

proc channelNets {name} {
  global channels
  return [lindex $channels($name) 2]
}

proc trackY {name net} {
  global channels track
  lassign $channels($name) y0 dir nets
  set i [lsearch -exact $nets $net]
  if {$i < 0} { error "net $net has no track in channel $name" }
  return [expr {$y0 + $dir * $track * $i}]
}

# tap strip under a channel's outer track
proc tap {kind x1 x2 y} {
  if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
  rect $diff $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
  rect li [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
  rect m1 [expr {$x1+0.2}] [expr {$y-0.16}] [expr {$x2-0.2}] [expr {$y+0.16}]
  rect $cont [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
  rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
  rect m2 [expr {$x1+0.2}] [expr {$y-0.15}] [expr {$x2-0.2}] [expr {$y+0.15}]
  for {set x [expr {$x1+0.6}]} {$x < $x2 - 0.5} {set x [expr {$x+3.0}]} { via1 $x $y }
}

# misc row, gates up: its buses, the rail's tap strip at each side
proc miscRow {row rail kind name bottom} {
  global track gap x0
  set gates {}; set sds {}; set widths {}
  foreach {unit gen w l gate left right} $row {
    lappend gates $gate; lappend sds $left $right; lappend widths $w
  }
  set gates [lsearch -all -inline -not -exact [lsort -unique $gates] $rail]
  set sds [lsearch -all -inline -not -exact [lsort -unique $sds] $rail]
  set half [expr {[tcl::mathfunc::max {*}$widths] / 2.0}]
  set rowY [expr {$bottom + $track * [llength $sds] + 0.7 + $half}]
  channel ${name}SD [expr {$rowY - $half - 0.7}] -1 $sds $rail
  set top [channel ${name}Gate [expr {$rowY + $half + 0.9}] 1 $gates $rail]
  set x $x0
  foreach {unit gen w l gate left right} $row {
    set h [expr {$l / 2.0 + ($kind eq "n" ? 0.47 : 0.415)}]
    set x [expr {$x + $h}]
    mos $unit $gen $w $l $gate $left $right $x $rowY up ${name}Gate ${name}SD
    set x [expr {$x + $h + $gap}]
  }
  tap $kind [expr {$x0 - 0.5}] $x $bottom
  tap $kind [expr {$x0 - 0.5}] $x $top
  return [list $x $top]
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
drc off
units microns
load cp
file mkdir $out
array set pins {}
array set channels {}

# trunk field: a metal3 trunk for each port and each net on two channels
set trunkNets [lsort -unique [concat $ports {
  nbias vdiv r vbn ra qy pctl vrep qx pm dy pbias
  icpb0 icpb1 icpb2 icpb3 icpb4 icpb5}]]
set i 0
foreach net $trunkNets {
  set trunkX($net) [expr {1.0 + $trunk * $i}]
  incr i
}
set x0 [expr {$trunkX([lindex $trunkNets end]) + 3.0}]

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
set x $x0
foreach {name side top bottom} $mims {
  set cell [devcell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
  set cx [expr {$x + 16.0}]
  place $name $cell $cx 15.2
  pin base $top    [expr {$cx - 8.0}]  29.8 m4
  pin base $bottom [expr {$cx + 15.67}] 30.2 m4
  set x [expr {$cx + 18.0}]
}
# the resistors' ends come down to this channel too
set y [channel base 32.5 1 {vbn vrep pbias vss vdd vdiv pctl r}]
set baseTop $y

# ----------------------------------------------------------------------------
# Misc rows
# ----------------------------------------------------------------------------
lassign [miscRow $pmosRow vdd n pmos [expr {$y + 2.5}]] pmosEnd top
rect nwell [expr {$x0 - 1.5}] [expr {$y + 1.5}] [expr {$pmosEnd + 1.0}] [expr {$top + 1.0}]
lassign [miscRow $nmosRow vss p nmos [expr {$top + 3.0}]] nmosEnd top
set y [expr {$top + 1.0}]

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# beside the misc rows, both ends of every chain at the bottom
set padY [expr {$baseTop + 2.0}]
set x [expr {max($pmosEnd, $nmosEnd) + 3.0}]
set resTop $padY
foreach {name gen l count first last} $resistors {
  set step [expr {$gen eq "res_high_po_2p85" ? 4.0 : 2.0}]
  set cell [devcell sky130_fd_pr__$gen [list l $l guard 0]]
  set topY [expr {$padY + $l + 1.995}]
  set resTop [expr {max($resTop, $topY + 1.3)}]
  set x [expr {$x + $step / 2.0}]
  for {set k 0} {$k < $count} {incr k} {
    place ${name}_$k $cell $x [expr {$padY + $l / 2.0 + 0.9975}]
    if {$k == 0} { pin base $first $x $padY }
    if {$k == $count - 1} { pin base $last $x $padY }
    if {$k < $count - 1} {
      set joinY [expr {$k % 2 ? $padY : $topY}]
      rect m1 [expr {$x-0.125}] [expr {$joinY-0.15}] [expr {$x+$step+0.125}] [expr {$joinY+0.15}]
    }
    set x [expr {$x + $step}]
  }
  set x [expr {$x + 1.0}]
}
set y [expr {max($y, $resTop + 1.5)}]

# ----------------------------------------------------------------------------
# Source arrays
# ----------------------------------------------------------------------------
# Each half of an array spreads every group evenly over its reach, and the
# right half is the left one mirrored, so every group shares the array's
# centre.  The leg groups of eight units reach over the inner half only, and
# groups of four units or fewer sit next to the centre, so that their buses
# stay short.
proc centroid {array} {
  set half {}; set inner {}; set middle {}
  foreach {net units leg legGate drain enable enableGate} $array {
    set n [expr {$units / 2}]
    set reach [expr {$units == 8 && [string match {[pn]e*} $net] ? 0.5 : 1.0}]
    for {set k 0} {$k < $n} {incr k} {
      set item [list [expr {1.0 - $reach + $reach * ($k + 0.5) / $n}] $net]
      if {$units > 4} { lappend half $item } else { lappend inner $item }
    }
    if {$units % 2} { lappend middle $net }
  }
  set order {}
  foreach item [concat [lsort -real -index 0 $half] [lsort -real -index 0 $inner]] {
    lappend order [lindex $item 1]
  }
  return [concat dummy $order $middle [lreverse $order] dummy]
}

proc arrayRow {array switches legGen legW legY legSide enableGen enableW enableY enableSide legChannel sdChannel enableChannel rail} {
  global pitch x0
  set first [lindex [channelNets $legChannel] 0]
  foreach {net n leg legGate drain enable enableGate} $array {
    set group($net) [list $leg $legGate $drain $enable $enableGate]
    set count($net) 0
    set units($net) $n
  }
  set x [expr {$x0 + 1.5}]

  # Switches come first, next to the trunks of their gates, and share the
  # legs' drain bus with their diffusion edge on the legs' one.
  set sign [expr {$legSide eq "up" ? 1 : -1}]
  foreach {name gen w l gate left right} $switches {
    set y [expr {$legY + $sign * ($w - $legW) / 2.0}]
    mos $name $gen $w $l $gate $left $right $x $y $legSide $legChannel $sdChannel
    set x [expr {$x + $pitch}]
  }

  set dummies 0
  foreach net [centroid $array] {
    if {$net eq "dummy"} {
      pin $legChannel $rail [expr {$x - 0.645}] $legY m3up
      set leg [list ${legChannel}_dummy$dummies $rail $rail $rail]
      set enable [list ${enableChannel}_dummy$dummies $rail $rail $rail]
      incr dummies
    } else {
      lassign $group($net) leg legGate drain enable enableGate
      set k $count($net); incr count($net)
      set leg [list ${leg}_$k $legGate $net $drain]
      set enable [list ${enable}_$k $enableGate $rail $net]
    }
    lassign $leg name gate left right
    mos $name $legGen $legW 1 $gate $left $right $x $legY $legSide $legChannel $sdChannel
    lassign $enable name gate left right
    mos $name $enableGen $enableW 0.15 $gate $left $right [expr {$x - 0.865}] $enableY $enableSide $enableChannel $sdChannel
    if {$net ne "dummy"} {
      set sx [expr {$x - 0.645}]
      rect m1 [expr {$sx-0.07}] [expr {min($legY, $enableY)}] [expr {$sx+0.07}] [expr {max($legY, $enableY)}]
      # The bus nearest the legs is reached on metal2, as no bus lies between.
      if {$units($net) > 1} {
        pin $legChannel $net $sx $legY [expr {$net eq $first ? "m2up" : "m3up"}]
      }
    }
    set x [expr {$x + $pitch}]
  }

  return $x
}

# Buses keep 0.7 um from a diffusion and 0.6 um from a gate contact, except
# the rail and drain buses between enables and legs, which sit as close as
# their vias allow.

# The shared node of a unit joins its enable and leg with a short straight
# stub across the rail and drain buses, and rises from the leg to its own bus
# beyond the legs, where the buses of the disabled legs' nodes are kept apart.
# The replica drains leave the legs that way too.
foreach {net channel} {qy upGate dy upGate r dnGate qx dnGate} {
  set routes($net) $channel
  set risers($net) 1
}
foreach net {pe0 pe1 pe2 pe3 pe4 pe5 qps dps ne0 ne1 ne2 ne3 ne4 ne5 qns rs} {
  set routes($net) direct
}

# DN array: legs below, enables above
set cBottom [expr {$y + 2.0}]
set gates {ne5 - - vbn - - ne4 - - - ne3 - - qns - rs - ne2 - ne1 - r qx - dn dnb}
channel dnGate [expr {$cBottom + $track * [llength $gates]}] -1 $gates vss
set legY [expr {$cBottom + $track * [llength $gates] + 1.085}]
set shared {vss - vctrl vx}
set sharedTop [expr {$legY + 0.75 + $track * ([llength $shared] - 1)}]
channel dnShared $sharedTop -1 $shared
set enableY [expr {$sharedTop + 0.5}]
set top [channel dnEnable [expr {$enableY + 1.085}] 1 {icp0 icp1 icp2 icp3 icp4 icp5 vdd} vss]
set dnEnd [arrayRow $dnArray $dnSwitches nfet_01v8 0.42 $legY down nfet_01v8 0.42 $enableY up dnGate dnShared dnEnable vss]
tap p [expr {$x0 - 0.5}] $dnEnd [trackY dnGate vss]
tap p [expr {$x0 - 0.5}] $dnEnd [trackY dnEnable vss]

set y [expr {$top + 1.5}]

# UP array: enables below, legs above
set aBottom [expr {$y + 1.5}]
set gateTop [expr {$aBottom + $track * 7}]
channel upEnable $gateTop -1 {icpb0 icpb1 icpb2 icpb3 icpb4 icpb5 vss} vdd
set enableY [expr {$gateTop + 1.34}]
set shared {vdd - vctrl vy}
set sharedBottom [expr {$enableY + 0.5}]
channel upShared $sharedBottom 1 $shared
set legY [expr {$sharedBottom + $track * ([llength $shared] - 1) + 0.75}]
set gates {pe5 - - pbias - - pe4 - - - pe3 - - qps - pe2 - pe1 - dps - pctl - qy dy - upb up}
set top [channel upGate [expr {$legY + 1.17}] 1 $gates vdd]
if {[trackY upGate upb] < $legY + 5.67} { error "switch gate buses overlap the UP switches" }
set upEnd [arrayRow $upArray $upSwitches pfet_01v8 0.5 $legY up pfet_01v8 0.84 $enableY down upGate upShared upEnable vdd]
tap n [expr {$x0 - 0.5}] $upEnd [trackY upEnable vdd]
tap n [expr {$x0 - 0.5}] $upEnd [trackY upGate vdd]
rect nwell [expr {$x0 - 1.5}] [expr {$aBottom - 1.0}] [expr {$upEnd + 1.0}] [expr {$top + 1.0}]

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The enables' rail buses stop at the arrays' ends, where the dummies lift
# them to the tap strips, so they do not run beside vctrl.
set local {{upShared vdd} {dnShared vss}}

# stub from each pin to its track, one bus per net and channel
# Stubs and buses of the legs' nodes and drains and of the leg gates are drawn
# at minimum width for less coupling where they cross.  Only the drain buses
# carry current, the pump's, and only during a pulse.
set thin {pe1 pe2 pe3 pe4 pe5 ne1 ne2 ne3 ne4 ne5 vy vx pbias pctl vbn}
set thinBuses {pe1 pe2 pe3 pe4 pe5 qps dps ne1 ne2 ne3 ne4 ne5 qns rs vy vx pbias pctl vbn}
# A stub that ends on a tap strip lands on its metal1, which has its own vias.
foreach name [array names pins] {
  array unset span
  lassign $channels($name) y0 dir nets tap
  foreach p $pins($name) {
    lassign $p net x py layer
    set ty [trackY $name $net]
    set y1 [expr {min($py, $ty)}]; set y2 [expr {max($py, $ty)}]
    switch $layer {
      m1 {
        set w [expr {[lsearch -exact $thin $net] < 0 ? 0.13 : 0.07}]
        rect m1 [expr {$x-$w}] $y1 [expr {$x+$w}] $y2
        if {$net ne $tap} { via1 $x $ty }
      }
      m3 { rect m3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2; via2 $x $ty }
      m2up {
        rect m2 [expr {$x-0.07}] $y1 [expr {$x+0.07}] $y2
        via1 $x $py
      }
      m3up {
        rect m3 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
        via1 $x $py; via2 $x $py; via2 $x $ty
      }
      m4 { rect m4 [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2; via3 $x $ty; via2 $x $ty }
    }
    lappend span($net) $x
  }
  foreach net $nets {
    if {$net eq "-"} continue
    if {![info exists span($net)]} { set span($net) {} }
    set xs $span($net)
    if {$net eq $tap} { lappend xs [expr {$x0 - 0.5}] }
    set joined [expr {[info exists trunkX($net)] && [lsearch -exact $local "$name $net"] < 0}]
    if {$joined} { lappend xs $trunkX($net) }
    set xs [lsort -real $xs]
    set ty [trackY $name $net]
    set w [expr {[lsearch -exact $thinBuses $net] < 0 ? 0.15 : 0.07}]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty-$w}] [expr {[lindex $xs end] + 0.2}] [expr {$ty+$w}]
    if {$joined} {
      via2 $trunkX($net) $ty
      lappend trunkYs($net) $ty
    }
  }
}

foreach net $trunkNets {
  if {![info exists trunkYs($net)]} { error "net $net reaches no channel" }
  set ys [lsort -real $trunkYs($net)]
  set x $trunkX($net)
  rect m3 [expr {$x-0.2}] [expr {[lindex $ys 0]-0.25}] [expr {$x+0.2}] [expr {[lindex $ys end]+0.25}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
foreach net $ports {
  set x $trunkX($net)
  set ys [lsort -real $trunkYs($net)]
  set ly [lindex $ys end]
  box values [q [expr {$x-0.2}]] [q [expr {$ly-0.2}]] [q [expr {$x+0.2}]] [q [expr {$ly+0.2}]]
  label $net c m3
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "cp: [box values]"
gds write $out/cp.gds
quit -noprompt
