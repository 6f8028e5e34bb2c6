set gds [file normalize $::env(GDS)]
set cell $::env(CELL)
set ports $::env(PORTS)
set out [file normalize $::env(OUT)]
set flat imprintflops_flat

# Magic reports a missing file, cell or port without raising a Tcl error, so
# each is looked up before it is used.
proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

proc port_names {} {
    set names {}
    set index [port first]
    while {$index ne "" && $index != -1} {
        lappend names [port $index name]
        set index [port $index next]
    }
    return $names
}

# READ
if {![file readable $gds]} {
    fail "cannot read $gds"
}
if {[llength $ports] == 0} {
    fail "no ports given"
}
file delete $out
file mkdir [file dirname $out]
cd [file dirname $out]
gds read $gds
if {$cell ni [cellname list allcells]} {
    fail "$gds has no cell $cell"
}

# FLATTEN
load $cell
flatten $flat
load $flat
select top cell

# PORTS
# Every label becomes a port first. The stated ports are then numbered in the
# stated order above all others, and the rest are removed, so that a label on
# an inner net or on a marker layer names a net and is no port.
port makeall
set found [port_names]
foreach name $ports {
    if {$name ni $found} {
        fail "$cell has no label $name (labels: $found)"
    }
}
set offset [expr {[llength $found] + [llength $ports] + 1}]
foreach name $found {
    if {$name ni $ports} {
        port $name remove
    }
}
foreach name $ports {
    port $name index [incr offset]
}
set number 0
foreach name $ports {
    port $name index [incr number]
}

# EXTRACT
# Every coupling and area capacitance is kept, however small.
extract do local
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $flat.spice

# WRITE
set in [open $flat.spice]
set lines [split [read $in] \n]
close $in
set netlist [list "* $cell, extracted from $gds by imprintflops/magic/extract.tcl"]
set devices 0
set subcircuit 0
foreach line $lines {
    if {[regexp {^\.subckt\s+\S+\s*(.*)$} $line -> written]} {
        if {$written ne $ports} {
            fail "Magic wrote the ports '$written', not '$ports'"
        }
        lappend netlist ".subckt $cell $ports"
        incr subcircuit
    } elseif {[regexp {^\.ends} $line]} {
        lappend netlist ".ends $cell"
    } elseif {[regexp {^X} $line]} {
        lappend netlist $line
        incr devices
    } elseif {[regexp {^C} $line]} {
        # Magic ends a capacitor to a floating substrate with a comment, which
        # goes so that every capacitor line reads alike.
        regsub {\s+\$?\s*\*\*FLOATING\s*$} $line {} line
        lappend netlist $line
    }
}
if {$subcircuit != 1 || $devices == 0} {
    fail "Magic wrote $subcircuit subcircuits and $devices devices for $cell"
}
set handle [open $out w]
puts $handle [join $netlist \n]
close $handle
file delete $flat.spice $flat.ext

quit -noprompt
