# tank_caps drawn with Magic's sky130A device generators, at the sizes of cells/tank_caps.spice
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tank_caps.tcl OUTDIR

set out [lindex $argv end]
file mkdir $out
cd $out

# ---- helpers ----
# Coordinates are in um. We draw the outp half at x < 0 as the mirror image of the outn half
# (side -1 and +1): a side's devices are placed by getcell, flipped on the outp side, and its
# wires go through the same procedures with x multiplied by the side. The bank switches, the
# band inverters, Rt of the vb generator and Cf sit on the axis.

proc g {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
  set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
  set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
  box ${xa}um ${ya}um ${xb}um ${yb}um
  paint $layer
}

# a rectangle on one side: u is the distance from the axis
proc srect {s layer u1 y1 u2 y2} { rect $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2 }

# a via of one kind centred at (x, y), with its metal pads
proc via {kind x y} {
  set x [g $x]; set y [g $y]
  switch $kind {
    mcon { rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
           rect metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}] }
    v1   { rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
           rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
           rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
    v3   { rect metal3 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
           rect metal4 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
           rect via3 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}] }
    v2   { rect metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
           rect metal3 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
           rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
    v4   { rect metal4 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
           rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
           rect via4 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}] }
  }
}
proc svia {s kind u y} { via $kind [expr {$s * $u}] $y }

# m1 up to m3
proc via13 {x y} { via v1 $x $y; via v2 $x $y }

# a generated device, its origin at (x, y)
proc dev {type x y orient args} {
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
  load tank_caps
  box 0 0 0 0
  getcell $cell $orient child 0 0 parent ${x}um ${y}um
}
# the same on one side, flipped on the outp side
proc sdev {s type u y args} {
  if {$s > 0} { dev $type $u $y 0 {*}$args } else { dev $type [expr {-$u}] $y h {*}$args }
}

# ---- device geometry (unrotated, origin at the centre, as the generators draw it) ----

# strip pitch: L + 0.33 where gate contacts alternate (nf > 1 and L < 0.3 here), else L + 0.29
proc pitch {l nf} { if {$nf > 1 && $l < 0.3} { return [expr {$l + 0.33}] } { return [expr {$l + 0.29}] } }
# x of source/drain strip k (0..nf), x of gate j (0..nf-1)
proc sdx {l nf k} { expr {($k - $nf / 2.0) * [pitch $l $nf]} }
proc gx {l nf j} { expr {($j + 0.5 - $nf / 2.0) * [pitch $l $nf]} }
# guard ring centre lines
proc ringx {l nf} { expr {[sdx $l $nf $nf] + 0.57} }
proc ringy {w pmos} { expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)} }
# gate contact row, and whether gate j has it on top (1), bottom (-1) or both (0)
proc gy {w pmos} { expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)} }
proc gside {l nf j} { if {$nf > 1 && $l < 0.3} { return [expr {$j % 2 ? 1 : -1}] } { return 0 } }
# resistor terminal centre (y) for length L
proc rty {l} { expr {$l / 2.0 + 1.0} }

# ---- cell ----

cellname create tank_caps
load tank_caps
snap internal

# ---- bank ----
# Bit b: 2^b unit MIMs a side (bit 0 a 6.04 um unit), a switch of 2^b x W=15.6 between the
# sides, an inverter and two res_high_po that hold the switch's nodes at vdd when it is off.
# The units sit in columns (inner to outer) from u = 9 at a 9.2 by 7.7 um pitch, which keeps
# each plate 1.34 um from its neighbour's MIM (capm.11). Their bottom plates are joined on m2
# below them, each through a via2 beside its MIM on the plate's wide side.

set px 9.2
set py 7.7
set bank_u0 9.0
set col0 [expr {$bank_u0 + 3.98}]
set bus 3.4
set rres 6.0
set edge_vss 67.0
set edge_vdd 68.5

# units: list of {column row} for each bit, rows counted from the band's switch row
set units(4) {{0 -1} {1 -1} {2 -1} {3 -1} {0 0} {1 0} {2 0} {3 0} {0 1} {1 1} {2 1} {3 1} {0 2} {1 2} {2 2} {3 2}}
set units(3) {{0 0} {1 0} {2 0} {3 0} {0 1} {1 1} {2 1} {3 1}}
set units(2) {{0 0} {1 0} {2 0} {3 0}}
set units(1) {{0 0} {1 0}}
set units(0) {{0 0}}

set yband 0.0
set rails {}
set m5low 0.0
set trunk_x {0 2.5 1 0.75 2 0.0 3 -0.75 4 -2.5}

foreach b {4 3 2 1 0} {
  set mult [expr {1 << $b}]
  set xs_w [expr {$b == 0 ? 7.65 : 7.8}]
  set nf $mult
  set ring [ringx 0.15 $nf]
  set hdev [expr {2 * ($ring + 0.085)}]
  set rowmin 0; set rowmax 0
  foreach cr $units($b) { set rowmin [expr {min($rowmin, [lindex $cr 1])}]; set rowmax [expr {max($rowmax, [lindex $cr 1])}] }
  set below [expr {max(14.3, -$rowmin * $py + 3.25 + 0.5)}]
  set yc [expr {$yband + $below}]
  set above [expr {max(0.2 + $hdev, $rowmax * $py + 3.25) + 0.5}]
  if {$b == 4} { set m5low [expr {$yc + $rowmin * $py - 3.25}] }
  set ycb($b) $yc

  # switch: two devices of nf = 2^b, turned so that their strips run along x; the upper one has
  # its even strips on outp's node, the lower one on outn's, so each node gets the same strips
  set yu [expr {$yc + 0.2 + $hdev / 2.0}]
  set yd [expr {$yc - 0.2 - $hdev / 2.0}]
  dev nfet_01v8 0 $yu 270 w $xs_w l 0.15 nf $nf guard 1
  dev nfet_01v8 0 $yd 270 w $xs_w l 0.15 nf $nf guard 1
  set top [gy $xs_w 0]
  set sminp 1e9; set smaxp -1e9; set sminn 1e9; set smaxn -1e9
  foreach {ydev first} [list $yu -1 $yd 1] {
    for {set k 0} {$k <= $nf} {incr k} {
      set ys [expr {$ydev + [sdx 0.15 $nf $k]}]
      set s [expr {($k % 2 == 0) ? $first : -$first}]
      via v1 [expr {$s * $bus}] $ys
      if {$s < 0} { set sminp [expr {min($sminp, $ys)}]; set smaxp [expr {max($smaxp, $ys)}] } \
      else { set sminn [expr {min($sminn, $ys)}]; set smaxn [expr {max($smaxn, $ys)}] }
    }
    # gates: the turned device has its top contacts on the left
    for {set j 0} {$j < $nf} {incr j} {
      set yg [expr {$ydev + [gx 0.15 $nf $j]}]
      set gs [gside 0.15 $nf $j]
      if {$gs >= 0} { rect metal1 [expr {-$top - 0.115}] [expr {$yg - 0.145}] [expr {-$top + 0.115}] [expr {$yg + 0.145}] }
      if {$gs <= 0} { rect metal1 [expr {$top - 0.115}] [expr {$yg - 0.145}] [expr {$top + 0.115}] [expr {$yg + 0.145}] }
    }
  }
  # buses and the gate frame
  rect metal2 [expr {-$bus - 0.16}] [expr {min($sminp, $yc)}] [expr {-$bus + 0.16}] [expr {max($smaxp, $yc)}]
  rect metal2 [expr {$bus - 0.16}] [expr {min($sminn, $yc)}] [expr {$bus + 0.16}] [expr {max($smaxn, $yc)}]
  set ygate [expr {$yc - 9.2}]
  set ytopg [expr {$yu + [gx 0.15 $nf [expr {$nf - 1}]]}]
  foreach sx {-1 1} {
    rect metal1 [expr {$sx * $top - 0.115}] [expr {$ygate - 0.115}] [expr {$sx * $top + 0.115}] [expr {$ytopg + 0.145}]
  }
  rect metal1 [expr {-$top - 0.115}] [expr {$ygate - 0.115}] [expr {$top + 0.115}] [expr {$ygate + 0.115}]

  # band trunk (m3) from the gate frame down to the cell's bottom edge
  set tx [dict get $trunk_x $b]
  via13 $tx $ygate
  rect metal3 [expr {$tx - 0.21}] -2.0 [expr {$tx + 0.21}] $ygate
  set trunk($b) $tx

  # inverter: pfet on the left, nfet on the right, gates up to the frame
  set yi [expr {$yc - 11.0}]
  dev pfet_01v8 -1.5 $yi 0 w 0.84 l 0.15 nf 1 guard 1 botc 0
  dev nfet_01v8 1.5 $yi 0 w 0.42 l 0.15 nf 1 guard 1 botc 0
  # (with no bottom contact the generators shift the pfet down by 0.18 and the nfet by 0.155)
  rect metal1 -1.615 [expr {$yi + 0.445}] -1.385 $ygate
  rect metal1 1.385 [expr {$yi + 0.215}] 1.615 $ygate
  # drains to bb (m1 across, m2 out to the resistors)
  set ybb [expr {$yi - 0.15}]
  rect metal1 -1.28 [expr {$ybb - 0.115}] 1.28 [expr {$ybb + 0.115}]
  via v1 0 $ybb
  rect metal2 [expr {-$rres}] [expr {$ybb - 0.16}] $rres [expr {$ybb + 0.16}]
  # sources and guard rings to the rails
  set yvdd [expr {$yi - 2.0}]
  set yvss [expr {$yi - 2.6}]
  rect metal1 -1.835 [expr {$yi - 0.3}] -1.605 $yvdd
  via mcon -2.29 [expr {$yi - 0.25}]
  rect metal1 -2.435 [expr {$yi - 0.395}] -1.605 [expr {$yi - 0.105}]
  via v1 -1.72 $yvdd
  rect metal1 1.605 [expr {$yi - 0.1}] 1.835 $yvss
  via mcon 2.29 [expr {$yi - 0.25}]
  rect metal1 1.605 [expr {$yi - 0.395}] 2.435 [expr {$yi - 0.105}]
  via v1 1.72 $yvss
  lappend rails $yvdd $yvss

  foreach s {-1 1} {
    # bb to x through the hold resistor
    set yr [expr {$yi + [rty 9]}]
    sdev $s res_high_po_0p35 $rres $yr l 9 guard 1
    svia $s v1 $rres $ybb
    svia $s v1 $rres $yc
    # x from the bus over the resistor to the bank
    set ulast 0
    foreach cr $units($b) { set ulast [expr {max($ulast, $col0 + [lindex $cr 0] * $px + 2.9)}] }
    srect $s metal2 $bus [expr {$yc - 0.16}] [expr {$ulast + 0.19}] [expr {$yc + 0.16}]
    # rails out to the edge trunks
    srect $s metal2 0 [expr {$yvdd - 0.2}] $edge_vdd [expr {$yvdd + 0.2}]
    srect $s metal2 0 [expr {$yvss - 0.2}] $edge_vss [expr {$yvss + 0.2}]
    svia $s v2 $edge_vdd $yvdd
    svia $s v2 $edge_vss $yvss

    # units, their bottom plates joined on m3, their top plates up to m5
    foreach cr $units($b) {
      lassign $cr c r
      set ux [expr {$col0 + $c * $px}]
      set uy [expr {$yc + $r * $py}]
      if {$b == 0} { set wu 6.04 } { set wu 6.1 }
      sdev $s cap_mim_m3_1 $ux $uy w $wu l $wu
      svia $s v2 [expr {$ux + 2.9}] $uy
      if {$r != 0} { srect $s metal2 [expr {$ux + 2.74}] $yc [expr {$ux + 3.06}] $uy }
      # top plate up to m5 through a tab above the MIM: a via4 may not sit on the MIM contact
      set mimtop [expr {$uy + $wu / 2.0 - 0.2}]
      srect $s metal4 [expr {$ux - 1.53}] $mimtop [expr {$ux + 0.07}] [expr {$mimtop + 1.3}]
      svia $s v4 [expr {$ux - 0.73}] [expr {$mimtop + 0.65}]
    }
  }
  set yband [expr {$yc + $above + 0.8}]
}
set bank_top $yband

# ---- varactors, coupling caps and biasing ----

set ys [expr {$bank_top + 2.5}]
set yv [expr {$ys + 11.26}]
set yb [expr {$ys + 6.26}]
set yc0 [expr {$yv + 4.6}]

# Rt on the axis, from the vdd rail (42.03 um above the vss rail, clear of the coupling caps'
# bars) down to vs
set yvt [expr {$ys + 42.03}]
set c1 [expr {$yvt - [rty 13]}]
dev res_high_po_0p35 0 $c1 0 l 13 guard 1
via v1 0 $yvt
set yvm [expr {$c1 - [rty 13]}]

# vb generator in the free corner above bank bit 0 on the outn side: the diodes Md1 and Md2
# (wells on their sources) and Rb in two legs. vs comes down the axis on m3 and across on m2
# just below the vss rail; vb goes back on m3 under the varactors to the vb wire.
set yvsl [expr {$ys - 1.5}]
via13 0 $yvm
rect metal3 -0.21 $yvsl 0.21 $yvm
via v2 0 $yvsl
set yd0 108.5
set ud1 45.0
set ud2 49.0
set wd 5.0
set ygc [expr {$wd / 2.0 + 0.32}]
foreach u [list $ud1 $ud2] {
  dev pfet_01v8 $u $yd0 0 w $wd l 0.15 nf 1 guard 1
  # well tie to the source strip
  via mcon [expr {$u - 0.79}] $yd0
  rect metal1 [expr {$u - 0.935}] [expr {$yd0 - 0.145}] [expr {$u - 0.105}] [expr {$yd0 + 0.145}]
  # gate (top contact) to the drain strip
  set ygt [expr {$yd0 + $ygc}]
  rect metal1 [expr {$u - 0.1}] [expr {$ygt - 0.115}] [expr {$u + 0.335}] [expr {$ygt + 0.115}]
  rect metal1 [expr {$u + 0.105}] [expr {$ygt - 1.0}] [expr {$u + 0.335}] [expr {$ygt + 0.115}]
  # the bottom gate contact's metal, grown to the minimum area
  rect metal1 [expr {$u - 0.145}] [expr {$yd0 - $ygc - 0.35}] [expr {$u + 0.145}] [expr {$yd0 - $ygc + 0.115}]
}
# vs to Md1's source and well
rect metal2 -0.16 [expr {$yvsl - 0.16}] [expr {$ud1 - 0.79 + 0.16}] [expr {$yvsl + 0.16}]
rect metal2 [expr {$ud1 - 0.79 - 0.16}] $yd0 [expr {$ud1 - 0.79 + 0.16}] $yvsl
via v1 [expr {$ud1 - 0.79}] $yd0
# vd: Md1's drain to Md2's source
set yvd [expr {$yd0 - 1.5}]
via v1 [expr {$ud1 + 0.22}] $yvd
via v1 [expr {$ud2 - 0.22}] $yvd
rect metal2 [expr {$ud1 + 0.22}] [expr {$yvd - 0.16}] [expr {$ud2 - 0.22}] [expr {$yvd + 0.16}]
# Rb: two legs of 10 um, vb at the first leg's top, vss at the second's
set rleg {53.0 55.5}
set yrb0 [expr {$yd0 - [rty 10]}]
set yrb1 [expr {$yd0 + [rty 10]}]
foreach u $rleg { dev res_high_po_0p35 $u $yd0 0 l 10 guard 1 }
rect metal1 [lindex $rleg 0] [expr {$yrb0 - 0.125}] [lindex $rleg 1] [expr {$yrb0 + 0.125}]
via v1 [lindex $rleg 1] $yrb1
rect metal2 [expr {[lindex $rleg 1] - 0.16}] $yrb1 [expr {[lindex $rleg 1] + 0.16}] $ys
# vb: Md2's drain, the first leg and, on m3, the vb wire at u = 4.4
set yvb2 [expr {$bank_top - 0.5}]
set yvb3 [expr {$ys + 2.0}]
set ydr [expr {$yd0 + 1.0}]
set udr [expr {$ud2 + 0.22}]
via v1 $udr $ydr
rect metal2 [expr {$udr - 0.16}] $ydr [expr {$udr + 0.16}] $yvb2
via v2 $udr $yvb2
rect metal3 [expr {$udr - 0.21}] $yvb2 [expr {$udr + 0.21}] $yvb3
rect metal3 4.4 [expr {$yvb3 - 0.21}] [expr {$udr + 0.21}] [expr {$yvb3 + 0.21}]
via v2 4.4 $yvb3
rect metal2 4.24 $yvb3 4.56 $yb
via v1 [lindex $rleg 0] $yrb1
rect metal2 $udr [expr {$yrb1 - 0.16}] [lindex $rleg 0] [expr {$yrb1 + 0.16}]

# R3 from the vctrl port to the varactors' strap (vvar), turned across the axis in the gap
# between bit 0's switch and the vss rail; its vvar end (+x) goes up on m3 to the strap
set yr3 [expr {$ys - 3.5}]
dev res_high_po_0p69 0 $yr3 90 l 2 guard 1
via v1 [expr {-[rty 2]}] $yr3
via13 [rty 2] $yr3
rect metal3 [expr {[rty 2] - 0.21}] $yr3 [expr {[rty 2] + 0.21}] $yv
via v2 [rty 2] $yv

# axis rails: vss below the varactors, vdd above, vb between the hold resistors
rect metal2 [expr {-$edge_vss}] [expr {$ys - 0.2}] $edge_vss [expr {$ys + 0.2}]
rect metal2 [expr {-$edge_vdd}] [expr {$yvt - 0.2}] $edge_vdd [expr {$yvt + 0.2}]
rect metal2 -4.56 [expr {$yb - 0.16}] 4.56 [expr {$yb + 0.16}]

# varactor positions (centres) and their sizes: l w-per-finger nf
set var(a) {21.84 0.15 5.0 50}
set var(b) {38.35 0.18 5.165 6}
set var(c) {47.3 0.35 5.0 12}

foreach s {-1 1} {
  svia $s v2 $edge_vss $ys
  svia $s v2 $edge_vdd $yvt

  # gate and stagger bias resistors: Rg (gate to vss) and Rh (gate to vb)
  sdev $s res_high_po_0p35 2.2 [expr {$yv + 1.0 - [rty 2]}] l 2 guard 1
  sdev $s res_high_po_0p35 4.4 [expr {$yv - 1.0 - [rty 2]}] l 2 guard 1
  svia $s v1 2.2 [expr {$yv + 1.0}]
  srect $s metal1 2.075 $ys 2.325 [expr {$yv + 1.0 - 2 * [rty 2]}]
  svia $s v1 2.2 $ys
  svia $s v1 4.4 [expr {$yv - 1.0}]
  svia $s v1 4.4 $yb

  # varactors: strips on vvar through one m2 strap, gates joined on m3 at the inner end
  foreach k {a b c} {
    lassign $var($k) u l w nf
    sdev $s pfet_01v8 $u $yv l $l w $w nf $nf guard 1
    for {set i 0} {$i <= $nf} {incr i} {
      svia $s v1 [expr {$u + [sdx $l $nf $i]}] $yv
    }
    set rx [ringx $l $nf]
    foreach e {-1 1} {
      svia $s mcon [expr {$u + $e * $rx}] $yv
      svia $s v1 [expr {$u + $e * $rx}] $yv
    }
    set gyy [gy $w 1]
    set g0 [expr {$u + [gx $l $nf 0]}]
    set gn [expr {$u + [gx $l $nf [expr {$nf - 1}]]}]
    foreach e {-1 1} {
      srect $s metal1 [expr {$g0 - 0.145}] [expr {$yv + $e * $gyy - 0.115}] [expr {$gn + 0.145}] [expr {$yv + $e * $gyy + 0.115}]
      svia $s v1 $g0 [expr {$yv + $e * $gyy}]
      svia $s v2 $g0 [expr {$yv + $e * $gyy}]
    }
    srect $s metal3 [expr {$g0 - 0.21}] [expr {$yv - $gyy - 0.21}] [expr {$g0 + 0.21}] [expr {$yc0 - 1.39}]
    set join($k) $g0
  }
  srect $s metal2 0 [expr {$yv - 0.16}] [expr {[lindex $var(c) 0] + [ringx 0.35 12]}] [expr {$yv + 0.16}]

  # gp and gp2 from the bias resistors to the varactor gates
  srect $s metal2 2.2 [expr {$yv + 1.0 - 0.16}] $join(a) [expr {$yv + 1.0 + 0.16}]
  svia $s v2 $join(a) [expr {$yv + 1.0}]
  srect $s metal2 4.4 [expr {$yv - 1.0 - 0.16}] $join(c) [expr {$yv - 1.0 + 0.16}]
  svia $s v2 $join(c) [expr {$yv - 1.0}]

  # coupling caps: Cc over the main varactors, Cd over the staggered one
  set ucc [expr {$bank_u0 + 16.635}]
  set udd [expr {43.45 + 11.26}]
  sdev $s cap_mim_m3_1 $ucc [expr {$yc0 + 15.905}] w 31.41 l 31.41 wmax 32 lmax 32
  sdev $s cap_mim_m3_1 $udd [expr {$yc0 + 10.53}] w 20.66 l 20.66
  # top plates to m5 through tabs below the MIMs
  set ybar [expr {$yc0 - 0.35}]
  foreach uu [list $ucc $udd] {
    srect $s metal4 [expr {$uu - 1.53}] [expr {$yc0 - 1.3}] [expr {$uu + 0.07}] [expr {$yc0 + 0.4}]
    svia $s v4 [expr {$uu - 0.73}] $ybar
  }
  # bottom plates: gp and gp2 on m3 below the caps, up to each cap's via strip on m4
  set yg3 [expr {$yc0 - 1.6}]
  set scc [expr {$ucc + 16.635 - 0.26}]
  set sdd [expr {$udd + 11.26 - 0.26}]
  srect $s metal3 [expr {$join(a) - 0.21}] [expr {$yg3 - 0.21}] [expr {$scc + 0.21}] [expr {$yg3 + 0.21}]
  srect $s metal3 [expr {$join(c) - 0.21}] [expr {$yg3 - 0.21}] [expr {$sdd + 0.21}] [expr {$yg3 + 0.21}]
  foreach uu [list $scc $sdd] {
    svia $s v3 $uu $yg3
    srect $s metal4 [expr {$uu - 0.21}] $yg3 [expr {$uu + 0.21}] [expr {$yc0 + 0.5}]
  }

  # edge trunks (m3)
  srect $s metal3 [expr {$edge_vss - 0.5}] [lindex $rails 1] [expr {$edge_vss + 0.5}] $ys
  srect $s metal3 [expr {$edge_vdd - 0.5}] [lindex $rails 0] [expr {$edge_vdd + 0.5}] $yvt
}

# Cf across the tank, above the coupling caps: top plate on outp, bottom plate (its via strip) on outn
set ycf [expr {$yc0 + 33.1 + 11.315}]
set cf 20.35
set cfh [expr {$cf / 2.0}]
dev cap_mim_m3_1 0 $ycf 0 w $cf l $cf
rect metal4 -1.53 [expr {$ycf - $cfh - 1.485}] 0.07 [expr {$ycf - $cfh + 0.2}]
via v4 -0.73 [expr {$ycf - $cfh - 0.485}]
rect metal4 [expr {$cfh + 0.685}] [expr {$ycf - 0.8}] [expr {$cfh + 2.385}] [expr {$ycf + 0.8}]
via v4 [expr {$cfh + 1.585}] $ycf
rect metal5 [expr {$cfh + 0.135}] [expr {$ycf - 1.0}] 13.6 [expr {$ycf + 1.0}]

# ---- outp and outn on m5: a stripe over each bank column, bars to the coupling caps and Cf ----
foreach s {-1 1} {
  for {set c 0} {$c < 4} {incr c} {
    set uc [expr {$col0 + $c * $px - 0.73}]
    set ytop [expr {$c > 0 ? $ybar + 1.0 : ($s > 0 ? $ycf + 1.0 : $ycf - $cfh + 0.515)}]
    srect $s metal5 [expr {$uc - 1.0}] $m5low [expr {$uc + 1.0}] $ytop
  }
  srect $s metal5 [expr {$col0 - 0.73}] [expr {$ybar - 1.0}] [expr {$udd - 0.73 + 0.8}] [expr {$ybar + 1.0}]
}
rect metal5 [expr {-($col0 - 0.73) - 1.0}] [expr {$ycf - $cfh - 1.485}] 0.07 [expr {$ycf - $cfh + 0.515}]

# ---- ports ----
proc port_label {name layer x y idx} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
  port make $idx
}
port_label outp metal5 [expr {-($col0 - 0.73)}] [expr {$m5low + 1.0}] 1
port_label outn metal5 [expr {$col0 - 0.73}] [expr {$m5low + 1.0}] 2
port_label vctrl metal2 [expr {-[rty 2]}] $yr3 3
set i 4
foreach b {4 3 2 1 0} { port_label band$b metal3 $trunk($b) -1.8 $i; incr i }
port_label vb metal2 -3.0 $yb 9
port_label vdd metal3 $edge_vdd [expr {$yvt - 2.0}] 10
port_label vss metal3 $edge_vss [expr {$ys - 2.0}] 11

select top cell
writeall force
gds write tank_caps.gds
puts "tank_caps: [box width] x [box height] (internal units)"
quit -noprompt
