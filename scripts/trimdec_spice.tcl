# ------------------------------------------------------------------------------
# trimdec_spice.tcl  Gate netlist of the decoder to a SPICE subcircuit
# ------------------------------------------------------------------------------

yosys -import

if {$argc != 3} {
    error "usage: trimdec_spice.tcl GATE_NETLIST KIT_SPICE OUTPUT"
}
set top     unaref_trimdec
set gates   [lindex $argv 0]
set cells   [lindex $argv 1]
set output  [lindex $argv 2]
set scratch $output.cells

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# The gate netlist has no supply pins, so every cell gets the four of the
# kit's cells here, and the subcircuit ends in vdd and vss.
read_verilog $gates
hierarchy -top $top
setattr -mod -unset top $top
add -inout vdd 1 $top
add -inout vss 1 $top

select -write $scratch $top/c:*
set instances [split [string trim [read_text $scratch]] "\n"]
file delete $scratch
if {[llength $instances] == 0} {
    error "no cells in $gates"
}
foreach instance $instances {
    set name [lindex [split $instance /] 1]
    connect -port $name VPWR vdd
    connect -port $name VPB vdd
    connect -port $name VGND vss
    connect -port $name VNB vss
}

# ------------------------------------------------------------------------------
# Cell pin order
# ------------------------------------------------------------------------------

# write_spice connects cells by position, and Yosys cannot read the kit's
# SPICE, so each cell is declared to it with the pins of its .subckt line.
set library [regsub -all {\n\+} [read_text $cells] " "]
set pins {}
foreach {line cell fields} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $library] {
    dict set pins $cell [regexp -all -inline {\S+} [regsub -all {\S+=\S+} $fields ""]]
}

foreach cell [dict keys $pins] {
    set declarations {}
    set position 0
    foreach pin [dict get $pins $cell] {
        lappend declarations "io@[incr position]:\\$pin"
    }
    hierarchy -generate $cell {*}$declarations
}
hierarchy -check -top $top
setattr -mod -unset top $top

# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

write_spice -neg vss -pos vdd $output.part

# A kit pin left open comes out as an _NC net, and a net joined to another as
# a jumper source. Neither belongs in the decoder.
set netlist [read_text $output.part]
if {[regexp -line {^X.*\s_NC\d+\s} $netlist line]} {
    file delete $output.part
    error "unconnected cell pin in $gates: $line"
}
if {[regexp -line -nocase {^V\S*\s.*$} $netlist line]} {
    file delete $output.part
    error "jumper between nets in $gates: $line"
}
file rename -force $output.part $output
