# The flow's gate-level controller as a SPICE subcircuit of kit cells, rx_ctl_gates, with the
# pins of spice/rx_ctl.spice in the same order
# yosys -p "tcl flow/ctl_gates.tcl NETLIST KIT_SPICE OUT"
lassign $argv netlist kit_spice out
set scratch [file rootname $out]

# Kit cells as blackboxes, their ports in the order of the kit's SPICE subcircuits, because
# write_spice connects by that order and the kit's Verilog and Liberty list them otherwise
set source [open $kit_spice]
set text [string map {"\n+" " "} [read $source]]
close $source
set boxes [open $scratch.cells.v w]
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.+)$} $line -> name ports]} {
        set ports [join [regexp -all -inline {\S+} $ports] ", "]
        puts $boxes "module $name ($ports);\n    inout $ports;\nendmodule"
    }
}
close $boxes

# the flow's module under a shell with the cosim pin order and the supplies
set shell [open $scratch.shell.v w]
puts $shell {module rx_ctl_gates (clk, por_n, en, ld, awake, sleep, valid, vdd, vss);
    input clk, por_n, en, ld;
    output awake, sleep, valid;
    inout vdd, vss;
    rx_ctl core (.clk(clk), .por_n(por_n), .en(en), .ld(ld), .awake(awake), .sleep(sleep),
        .valid(valid));
endmodule}
close $shell

# The flow writes its final netlist without fill, tap and decap cells, so only logic and the
# conb_1 ties remain.
yosys read_verilog -lib $scratch.cells.v
yosys read_verilog $netlist $scratch.shell.v
yosys hierarchy -check -top rx_ctl_gates
yosys flatten -separator _
yosys hierarchy -top rx_ctl_gates
yosys opt_clean -purge

# every kit cell on vdd and vss, wells with their rails
yosys cd rx_ctl_gates
set cells [yosys tee -q -s result.string select -list t:sky130_fd_sc_hd__*]
foreach cell $cells {
    set cell [lindex [split $cell /] end]
    yosys connect -port $cell VPWR vdd
    yosys connect -port $cell VPB vdd
    yosys connect -port $cell VGND vss
    yosys connect -port $cell VNB vss
}
yosys cd

# a subcircuit rather than a flat top level
yosys setattr -mod -unset top rx_ctl_gates
yosys write_spice -pos vdd -neg vss $out
