set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sequencer

# mapping
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys opt -purge
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# A port-to-port assign has no SPICE form, so a port that shares its net with
# another gets its own buffer cell.
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean
yosys check -assert
yosys tee -o $out/cells.txt stat -liberty $liberty
yosys write_verilog -noattr $out/sequencer.v

# SPICE netlist
# The Liberty cells carry no supply pins. They are replaced by modules that
# take their pin order from the kit's own subcircuits, and the supplies are
# then added as global inputs so that every instance ends with VDD VSS.
yosys delete =A:blackbox
set stubs [open $out/cells.v w]
set spice [open $kit/spice/sg13g2_stdcell.spice r]
set seen {}
while {[gets $spice line] >= 0} {
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} continue
    if {[lsearch -exact $seen $cell] >= 0} continue
    lappend seen $cell
    set signals {}
    foreach pin $pins {
        if {$pin ne "VDD" && $pin ne "VSS"} { lappend signals $pin }
    }
    if {[lrange $pins end-1 end] ne {VDD VSS}} {
        error "$cell does not end with VDD VSS"
    }
    puts $stubs "module $cell ([join $signals {, }]);"
    foreach pin $signals { puts $stubs "  inout $pin;" }
    # a body keeps the module from being read as a black box, which add skips
    puts $stubs "  wire unused;\nendmodule"
}
close $spice
close $stubs

yosys read_verilog $out/cells.v
yosys add -global_input VDD 1 *
yosys add -global_input VSS 1 *
yosys setattr -mod -set blackbox 1 =sg13g2_*
yosys cd sequencer
yosys rename VDD vddd
yosys rename VSS vss
yosys cd ..
# write_spice gives the top module no .subckt wrapper
yosys setattr -mod -unset top sequencer
yosys write_spice -neg vss -pos vddd $out/sequencer.spice
