# ------------------------------------------------------------------------------
# synth_trimdec.tcl  Synthesise the trim decoder to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set top     unaref_trimdec
set rtl     [expr {$argc > 0 ? [lindex $argv 0] : "rtl/unaref_trimdec.sv"}]
set out_dir [expr {$argc > 1 ? [lindex $argv 1] : "build/trimdec"}]

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set pdk      [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set lib_dir  $pdk_root/$pdk/libs.ref/sky130_fd_sc_hd
set ol_dir   $pdk_root/$pdk/libs.tech/openlane/sky130_fd_sc_hd
set liberty  $lib_dir/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set spice    $lib_dir/spice/sky130_fd_sc_hd.spice

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Excluded cells
# ------------------------------------------------------------------------------

# The liberty carries no dont_use flags, so the kit's OpenLane lists stand in
# for them. Cells without a transistor netlist are dropped as well, because
# the decoder is checked in ngspice.
set dont_use {}
foreach list_file [list $ol_dir/no_synth.cells $ol_dir/drc_exclude.cells] {
    foreach cell [read_text $list_file] {
        lappend dont_use $cell
    }
}

set spice_cells {}
foreach {match cell} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read_text $spice]] {
    dict set spice_cells $cell 1
}
foreach {match cell} [regexp -all -inline {cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} [read_text $liberty]] {
    if {![dict exists $spice_cells $cell]} {
        lappend dont_use $cell
    }
}

set dont_use_args {}
foreach cell [lsort -unique $dont_use] {
    lappend dont_use_args -dont_use $cell
}

# ------------------------------------------------------------------------------
# Elaborate and map
# ------------------------------------------------------------------------------

read_slang $rtl --top $top
hierarchy -check -top $top
synth -flatten -top $top

# Purely combinational
select -assert-none {t:$_DFF*} {t:$_DFFE*} {t:$_SDFF*} {t:$_DLATCH*} {t:$_SR*}

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# ------------------------------------------------------------------------------
# Checks and outputs
# ------------------------------------------------------------------------------

# Cell views give check and write_json the pin directions.
read_liberty -lib -overwrite $liberty
hierarchy -top $top
check -assert -noinit -mapped
stat -liberty $liberty

# Outputs keep a .part suffix until the proof below has passed.
file mkdir $out_dir
select $top
write_verilog -noattr -noexpr -nodec -selected $out_dir/$top.v.part
write_json -selected $out_dir/$top.json.part

# ------------------------------------------------------------------------------
# Equivalence of gates and RTL
# ------------------------------------------------------------------------------

design -reset
read_slang $rtl --top $top
renames $top gold
read_liberty -ignore_miss_func -ignore_miss_dir $liberty
read_verilog $out_dir/$top.v.part
renames $top gate
flatten gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports miter

file rename -force $out_dir/$top.v.part $out_dir/$top.v
file rename -force $out_dir/$top.json.part $out_dir/$top.json
