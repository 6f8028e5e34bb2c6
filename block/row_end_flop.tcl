# Left to the placer, a flop ended a row only now and then (DR21), so this
# hook fixes one against the right core edge before placement. The platform's
# tapcell puts no tap at a row's start and its last tap wherever the pitch
# ends, so we take the lowest row whose last tap leaves a flop's width free.
set master_name ifl_sdfq_1
set block [ord::get_db_block]

# FLOP
set names {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq $master_name} {
    lappend names [$inst getName]
  }
}
if {[llength $names] == 0} {
  error "row end flop: the block has no $master_name"
}
set flop [$block findInst [lindex [lsort -dictionary $names] 0]]
set width [[$flop getMaster] getWidth]

# ROW
set rows {}
foreach row [$block getRows] {
  lappend rows [list [[$row getBBox] yMin] [$row getName] $row]
}
set chosen NULL
foreach entry [lsort -integer -index 0 [lsort -index 1 $rows]] {
  set row [lindex $entry 2]
  set box [$row getBBox]
  set last [$box xMin]
  foreach inst [$block getInsts] {
    set bounds [$inst getBBox]
    if {[$inst isPlaced] && [$bounds yMin] < [$box yMax] && [$bounds yMax] > [$box yMin]
        && [$bounds xMax] > $last} {
      set last [$bounds xMax]
    }
  }
  if {[$box xMax] - $last >= $width} {
    set chosen $row
    break
  }
}
if {$chosen eq "NULL"} {
  error "row end flop: no row has [expr {$width / double([$block getDbUnitsPerMicron])}] um free after its last tap"
}

# PLACE
# OpenDB names DEF's FIXED status FIRM.
set box [$chosen getBBox]
$flop setOrient [$chosen getOrient]
$flop setLocation [expr {[$box xMax] - $width}] [$box yMin]
$flop setPlacementStatus FIRM
puts "row end flop: [$flop getName] fixed at the right end of [$chosen getName],\
  [$flop getOrient] at [expr {[$box xMax] - $width}] [$box yMin]"
