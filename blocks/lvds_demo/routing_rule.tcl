# The routing rule for the pad-to-pad LVDS pair (issue 14, docs/routing_rule.md), in
# OpenROAD's terms.  The demonstrator sources this file before PDN generation (PRE_PDN_TCL,
# written by blocks/lvds_demo/demo.py; the grid then keeps off the pair) and calls lp_route_pair between its two
# linkpad_lvds_tap cells; blocks/lvds_demo/demo.py's `pair` step checks the result in the
# final database (linkpad/verify/pair_rule.py).
#
# Measured rule: TopMetal2, 3 um wide (tests/cases/shield_study.toml [point]), the pair at
# the minimum space TM2.b = 2.0 um, a grounded TopMetal2 shield of the same width at TM2.b
# on each side of the pair, tied to ground at the driver (near) end only.
#
# OpenROAD's router inserts no shields, so the rule is drawn as pre-routed special wiring:
# the pair's nets become special (the global and detailed routers leave them alone) and the
# shields are wires of the ground net.  For a flow that lets the router draw the pair itself
# (no shield), the non-default rules below carry the width and spacing:
#   assign_ndr -ndr lvds_pair -net <P net> ; assign_ndr -ndr lvds_pair -net <N net>

# width: study width; spacing: TM2.b (2.0 um) to the pair's partner and to the shield
proc lp_create_ndrs {} {
  create_ndr -name lvds_pair -width {TopMetal2 3.0} -spacing {TopMetal2 2.0}
  # The spacing alternative on the same tracks (no shield): every neighbour 2 x TM2.b + 3.0 um
  # = 7.0 um away.  In the study it loses to the shield at 5 % P/G noise at every length (K < 1).
  create_ndr -name lvds_pair_spaced -width {TopMetal2 3.0} -spacing {TopMetal2 7.0}
}

# The pin shapes of `inst` on `layer` that reach its core edge (the top of the cell in its
# own frame), in die coordinates (dbu): a list of {x0 x1 edge_y dir net sigtype pin},
# sorted by x0.  dir: +1 when the die's inside is above the edge (R0, MY: a SOUTH row),
# -1 when it is below (MX, R180: a NORTH row).  Ring rows along N/S only.
proc lp_pair_pins {inst layer} {
  set m [$inst getMaster]
  set W [$m getWidth]
  set H [$m getHeight]
  set o [$inst getOrient]
  set bb [$inst getBBox]
  set x0 [$bb xMin]
  set y0 [$bb yMin]
  set out {}
  foreach mt [$m getMTerms] {
    set it [$inst findITerm [$mt getName]]
    set net [$it getNet]
    if {$net eq "NULL"} continue
    foreach mp [$mt getMPins] {
      foreach g [$mp getGeometry] {
        if {[$g getTechLayer] eq "NULL" || [[$g getTechLayer] getName] ne $layer} continue
        if {[$g yMax] != $H} continue
        switch $o {
          R0 - MX { set X0 [expr {$x0 + [$g xMin]}]; set X1 [expr {$x0 + [$g xMax]}] }
          MY - R180 { set X0 [expr {$x0 + $W - [$g xMax]}]; set X1 [expr {$x0 + $W - [$g xMin]}] }
          default { error "lp_pair_pins: [$inst getName] has orientation $o (N/S ring rows only)" }
        }
        if {$o eq "R0" || $o eq "MY"} { set Y [expr {$y0 + $H}]; set dir 1 } else { set Y $y0; set dir -1 }
        lappend out [list $X0 $X1 $Y $dir $net [$mt getSigType] [$mt getName]]
      }
    }
  }
  return [lsort -integer -index 0 $out]
}

# Route the pair and its shields between two tap instances of one ring row: every core-edge
# pin of the near tap on `layer` (P, N and the shields, whatever their order) to the far
# tap's pin of the same net, as nested L's (stub into the die, run along the row, stub back):
# line k (k = 0 nearest the ring) runs at `clear` + k x (width + space) from the ring's edge.
# A supply-net line (the shield) starts on the near tap's pin (its tie) and stops `space`
# short of the far tap's (open there: tied at the near end only).  The pins must be of the
# rule's width and in the order the nesting needs (the far tap mirrored); else an error.
# width, space, clear in um.  damage: "" (the rule), or a damaged copy for the check's test:
# "noshield" (no shield lines), "farTie" (the shield tied at both ends).
proc lp_route_pair {near far width space clear {layer TopMetal2} {damage ""}} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set lay [[[ord::get_db] getTech] findLayer $layer]
  if {$lay eq "NULL"} { error "lp_route_pair: no layer $layer" }
  set w [expr {round($width * $dbu)}]
  set s [expr {round($space * $dbu)}]
  set c [expr {round($clear * $dbu)}]
  set ni [$block findInst $near]
  set fi [$block findInst $far]
  if {$ni eq "NULL" || $fi eq "NULL"} { error "lp_route_pair: no instance $near or $far" }
  set np [lp_pair_pins $ni $layer]
  set fp [lp_pair_pins $fi $layer]
  set n [llength $np]
  if {$n == 0 || $n != [llength $fp]} { error "lp_route_pair: $near has $n core pins on $layer, $far [llength $fp]" }
  set Y [lindex $np 0 2]
  set dir [lindex $np 0 3]
  if {$Y != [lindex $fp 0 2] || $dir != [lindex $fp 0 3]} { error "lp_route_pair: $near and $far are not on one ring row" }
  foreach p [concat $np $fp] {
    if {[lindex $p 1] - [lindex $p 0] != $w} { error "lp_route_pair: pin [lindex $p 6] is [expr {([lindex $p 1] - [lindex $p 0]) / double($dbu)}] um wide, the rule $width um" }
  }
  set east [expr {[lindex $fp 0 0] > [lindex $np end 1]}]
  if {!$east && [lindex $fp end 1] > [lindex $np 0 0]} { error "lp_route_pair: $near and $far overlap" }
  # track k: going east the near tap's east-most pin turns first and arrives west-most
  for {set i 0} {$i < $n} {incr i} {
    set kn [expr {$east ? $n - 1 - $i : $i}]
    set kf [expr {$east ? $i : $n - 1 - $i}]
    set nearpin($kn) [lindex $np $i]
    set farpin($kf) [lindex $fp $i]
  }
  set pair_nets {}
  for {set k 0} {$k < $n} {incr k} {
    set a $nearpin($k)
    set b $farpin($k)
    set net [lindex $a 4]
    if {$net ne [lindex $b 4]} {
      error "lp_route_pair: track $k joins [lindex $a 6] ([$net getName]) to [lindex $b 6] ([[lindex $b 4] getName]): mirror $far"
    }
    set supply [expr {[lindex $a 5] eq "GROUND" || [lindex $a 5] eq "POWER"}]
    if {$supply && $damage eq "noshield"} continue
    if {!$supply} { lappend pair_nets $net }
    set yin [expr {$Y + $dir * ($c + $k * ($w + $s))}]
    set yout [expr {$yin + $dir * $w}]
    if {$supply} {
      # a shield line: the special wire says which pair line it shields (DEF's + SHIELD)
      set kk [expr {$k == 0 ? 1 : $k - 1}]
      set sw [odb::dbSWire_create $net ROUTED [lindex $nearpin($kk) 4]]
    } else {
      set sw [odb::dbSWire_create $net ROUTED]
    }
    set boxes {}
    lappend boxes [list [lindex $a 0] $Y [lindex $a 1] $yout]
    set xa [expr {min([lindex $a 0], [lindex $b 0])}]
    set xb [expr {max([lindex $a 1], [lindex $b 1])}]
    lappend boxes [list $xa $yin $xb $yout]
    set yend $Y
    if {$supply && $damage ne "farTie"} { set yend [expr {$Y + $dir * $s}] }
    lappend boxes [list [lindex $b 0] $yend [lindex $b 1] $yout]
    foreach bx $boxes {
      lassign $bx x1 y1 x2 y2
      odb::dbSBox_create $sw $lay [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] STRIPE
    }
  }
  foreach net [lsort -unique $pair_nets] { $net setSpecial }
  puts "lp_route_pair: $near -> $far, $n lines on $layer ($width um at $space um), nets [lmap x [lsort -unique $pair_nets] {$x getName}]"
}

# The routed pair as the check reads it (linkpad/verify/pair_rule.py): every special-wire box
# of the pair's nets on any layer, every special-wire box of any other net on `layer` within
# `halo` um of them (the shield's lines among them, marked with the net they shield), and the
# core-edge pins of both taps.  Lines: DBU <n>; PIN <end> <net> <sigtype> x0 x1 y dir;
# BOX <net> <layer|VIA> x0 y0 x1 y1 <shielded net|-> (dbu); ROUTED <net> (router wiring).
proc lp_dump_pair {near far layer halo out} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set fh [open $out w]
  puts $fh "DBU $dbu"
  set nets {}
  foreach end {near far} inst [list $near $far] {
    set i [$block findInst $inst]
    if {$i eq "NULL"} { error "lp_dump_pair: no instance $inst" }
    foreach p [lp_pair_pins $i $layer] {
      lassign $p x0 x1 y dir net sig pin
      puts $fh "PIN $end [$net getName] $sig $x0 $x1 $y $dir"
      if {$sig ne "GROUND" && $sig ne "POWER"} { lappend nets $net }
    }
  }
  set nets [lsort -unique $nets]
  set lo ""
  foreach net $nets {
    foreach sw [$net getSWires] {
      foreach b [$sw getWires] {
        if {[$b isVia]} {
          puts $fh "BOX [$net getName] VIA [$b xMin] [$b yMin] [$b xMax] [$b yMax] -"
          continue
        }
        if {$lo eq ""} { set lo [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] }
        set lo [list [expr {min([lindex $lo 0], [$b xMin])}] [expr {min([lindex $lo 1], [$b yMin])}] \
                     [expr {max([lindex $lo 2], [$b xMax])}] [expr {max([lindex $lo 3], [$b yMax])}]]
      }
    }
    # routed (non-special) wiring of the pair's nets, had a router drawn any
    if {[$net getWire] ne "NULL"} { puts $fh "ROUTED [$net getName]" }
  }
  if {$lo eq ""} { close $fh; return }
  set h [expr {round($halo * $dbu)}]
  lassign $lo X0 Y0 X1 Y1
  foreach net [$block getNets] {
    foreach sw [$net getSWires] {
      set sh [$sw getShield]
      set shn [expr {$sh eq "NULL" ? "-" : [$sh getName]}]
      foreach b [$sw getWires] {
        if {[$b isVia]} continue
        if {[[$b getTechLayer] getName] ne $layer && [lsearch -exact $nets $net] < 0} continue
        if {[$b xMax] < $X0 - $h || [$b xMin] > $X1 + $h || [$b yMax] < $Y0 - $h || [$b yMin] > $Y1 + $h} continue
        puts $fh "BOX [$net getName] [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax] $shn"
      }
    }
  }
  close $fh
}
