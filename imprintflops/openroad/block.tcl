# DATABASE
if {[file extension $::env(BLOCK_DATABASE)] eq ".odb"} {
    read_db $::env(BLOCK_DATABASE)
} else {
    read_lef $::env(BLOCK_TECH_LEF)
    foreach lef [split $::env(BLOCK_LEFS) \n] {
        read_lef $lef
    }
    read_def $::env(BLOCK_DATABASE)
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
    error "the database holds no block"
}

# ROUTING CHECK
# The checker files its markers under a category of this name. A category
# that is there before the check would count markers of an earlier run, and
# one that is missing after it means the check did not run.
set name imprintflops_block
if {[$block findMarkerCategory $name] ne "NULL"} {
    error "the database already holds a marker category $name"
}
drt::check_drc -output_file $::env(BLOCK_REPORT) -marker_name $name
set category [$block findMarkerCategory $name]
if {$category eq "NULL"} {
    error "check_drc left no marker category $name"
}

# INSTANCES
set counts [dict create]
set masters [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    dict set masters [$master getName] $master
}

# REPORT
puts "block: design [$block getName]"
puts "block: units [$block getDbUnitsPerMicron]"
foreach {area rect} [list die [$block getDieArea] core [$block getCoreArea]] {
    puts "block: $area [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]"
}
dict for {name count} $counts {
    set master [dict get $masters $name]
    puts "block: master $name $count [$master getWidth] [$master getHeight] [$master getType]"
}
foreach row [$block getRows] {
    set box [$row getBBox]
    puts "block: row [$row getName] [[$row getSite] getName] [$row getOrient]\
        [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
puts "block: instances [llength [$block getInsts]]"
foreach inst [$block getInsts] {
    set box [$inst getBBox]
    puts "block: instance [$inst getName] [[$inst getMaster] getName] [$inst getPlacementStatus]\
        [$inst getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

# SIGNAL NETS
# After global routing a net has guides but no wire, so a routing-stage
# database reads as wholly unrouted.
set signals {}
foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} {
        lappend signals $net
    }
}
puts "block: nets [llength $signals]"
foreach net $signals {
    set wire [expr {[$net getWire] eq "NULL" ? "none" : "wire"}]
    puts "block: net [$net getName] [$net getSigType] $wire"
}
puts "block: markers [$category getMarkerCount]"
puts "block: done"
