# ----------------------------------------------------------------------------
# loop_logic.tcl : yosys synthesis of the logic to sg13g2_stdcell
# ----------------------------------------------------------------------------

# Called from the project root by synth/logic.mk, which sets LOGIC_OUT,
# LOGIC_TOP, LOGIC_RTL and LOGIC_PARAMS. The joined modulator_logic gets no
# SPICE netlist, because it serves the gate-level reset test only.

set stdcell  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty  $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kitspice $stdcell/spice/sg13g2_stdcell.spice
set out      $::env(LOGIC_OUT)
set top      $::env(LOGIC_TOP)
set sources  $::env(LOGIC_RTL)
set here     [file dirname [info script]]

set overrides {}
if {[info exists ::env(LOGIC_PARAMS)]} {
    foreach p $::env(LOGIC_PARAMS) { lappend overrides -G $p }
}

# ----------------------------------------------------------------- read ---

yosys read_liberty -lib $liberty
yosys read_slang {*}$overrides --top $top {*}$sources
yosys hierarchy -check -top $top

# ---------------------------------------------------------------- flops ---

# Flops go to library cells before any opt_merge, which would fold the DAC
# copies of q0 into the chain (keep attributes do not stop it).
yosys proc
yosys flatten
yosys opt_expr
yosys opt_clean
yosys opt_dff -nodffe -nosdff
yosys techmap
yosys opt_expr
yosys opt_clean
yosys techmap -map $here/dfrbpq_map.v
yosys techmap

# ---------------------------------------------------------------- gates ---

yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Internal names are dropped, so that every port is driven directly and
# write_spice needs no jumper sources.
yosys splitnets
yosys rename -hide w:* x:* %d
yosys opt_clean -purge
yosys rename -enumerate -pattern n%

yosys select -assert-none {t:$*}
yosys select -assert-none t:* t:sg13g2_* %d
yosys tee -o $out/$top.stat stat -liberty $liberty

yosys write_verilog -noattr -noexpr $out/$top.v

if {$top eq "modulator_logic"} { return }

# ---------------------------------------------------------- SPICE netlist ---

# write_spice takes each cell's pin order from the module it knows. The
# Liberty cells lack the supply pins, so they are swapped for blackboxes
# with the kit's SPICE pin order and the supplies are wired as constants.
set netlist [open $out/$top.v r]
set used [lsort -unique [regexp -all -inline -line {^\s*sg13g2_\w+} [read $netlist]]]
close $netlist
set used [lmap m $used { string trim $m }]

set kit [open $kitspice r]
set ports [dict create]
while {[gets $kit line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set ports $name [regexp -all -inline {\S+} $pins]
    }
}
close $kit

set bb [open $out/${top}_blackbox.v w]
foreach cell $used {
    if {![dict exists $ports $cell]} { error "no kit subcircuit for $cell" }
    set pins [dict get $ports $cell]
    puts $bb "(* blackbox *)"
    puts $bb "module $cell ([join $pins {, }]);"
    foreach pin $pins { puts $bb "    inout $pin;" }
    puts $bb "endmodule"
}
close $bb

yosys read_verilog -lib -overwrite $out/${top}_blackbox.v

yosys add -inout VDD 1
yosys add -inout VSS 1
foreach inst [split [string trim [yosys tee -q -s result.string select -list {t:sg13g2_*}]] "\n"] {
    set name [lindex [split $inst /] 1]
    yosys connect -port $name VDD 1'1
    yosys connect -port $name VSS 1'0
}

# write_spice leaves the top module flat unless it loses its top mark
yosys setattr -mod -unset top $top
yosys write_spice -pos VDD -neg VSS $out/$top.sp
