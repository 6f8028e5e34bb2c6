# The final database with the wire of one net taken out
read_db $::env(EDIT_INPUT)
set net [[ord::get_db_block] findNet $::env(EDIT_NET)]
if {$net eq "NULL" || [$net getWire] eq "NULL"} {
    error "no routed net $::env(EDIT_NET)"
}
odb::dbWire_destroy [$net getWire]
write_db $::env(EDIT_OUTPUT)
