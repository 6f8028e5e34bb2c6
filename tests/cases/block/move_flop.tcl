# The final database with the fixed flop given another status and moved
# sideways by a step in database units
read_db $::env(EDIT_INPUT)
set flops {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "ifl_sdfq_1" && [$inst getPlacementStatus] eq "FIRM"} {
        lappend flops $inst
    }
}
if {[llength $flops] != 1} {
    error "[llength $flops] fixed flops, not one"
}
set flop [lindex $flops 0]
set location [$flop getLocation]
# OpenDB moves no FIRM instance
$flop setPlacementStatus PLACED
$flop setLocation [expr {[lindex $location 0] + $::env(EDIT_STEP)}] [lindex $location 1]
$flop setPlacementStatus $::env(EDIT_STATUS)
write_db $::env(EDIT_OUTPUT)
