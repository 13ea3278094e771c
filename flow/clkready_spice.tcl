# clkready as a SPICE subcircuit of kit cells
# yosys -c flow/clkready_spice.tcl, from the project's root (make build/logic/clkready.sp)
yosys -import
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lib $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic
file mkdir $out

# Kit cells as blackboxes in their SPICE pin order
# write_spice lists a cell's pins in its module's order; the kit's .subckt lines give inputs,
# then VGND VNB VPB VPWR, then outputs, some continued on a '+' line.
set spice [open $kit/spice/sky130_fd_sc_hd.spice]
set subckts {}
set continued 0
while {[gets $spice line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(.*)$} $line -> rest]} {
    lappend subckts $rest
    set continued 1
  } elseif {$continued && [regexp {^\+\s*(.*)$} $line -> rest]} {
    lset subckts end "[lindex $subckts end] $rest"
  } else {
    set continued 0
  }
}
close $spice
set blackboxes [open $out/kit_cells.v w]
set inputs {}
foreach subckt $subckts {
  set direction input
  set ports {}
  foreach pin [lrange $subckt 1 end] {
    if {$pin in {VGND VNB VPB VPWR}} {
      lappend ports "inout $pin"
      set direction output
    } else {
      lappend ports "$direction $pin"
      if {$direction eq "input"} {lappend inputs $pin}
    }
  }
  puts $blackboxes "(* blackbox *) module [lindex $subckt 0] ([join $ports {, }]); endmodule"
}
close $blackboxes
read_verilog -lib $out/kit_cells.v

# Synthesis, the gate latch kept as drawn in the RTL
read_slang -D SYNTHESIS rtl/clkready.sv
synth -top clkready -flatten

# Mapping to the kit at tt, without the cells that the stock flow leaves out
set skip {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
dfflibmap -liberty $lib {*}$skip
opt
abc -liberty $lib {*}$skip
# split vectors so that no alias is left for write_spice's 0 V jumpers
splitnets -ports
opt_clean -purge

# Constants
# Through the kit's conb_1, as the stock flow's synthesis ties them, so that this run holds the
# cells that the routed design holds (the flow's TIEHI/TIELO); a tie also keeps gates off the rails.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Clock root
# The routed flow's clock tree drives the flops from CKRAW through clkbuf_16 roots; this netlist
# has no tree, so one clkbuf_16 takes every pin that was on CKRAW. The squarer then drives 7.4 fF,
# not the 46 fF of 24 flops, the latch and the gate's AND.
yosys cd clkready
add -wire clock 1
# every kit input pin on CKRAW to the root's output
foreach pin [lsort -unique $inputs] {
  foreach cell [split [tee -q -s result.string select -list w:CKRAW %co:+\[$pin\] t:sky130_fd_sc_hd__* %i] "\n"] {
    if {$cell eq ""} continue
    connect -port [lindex [split $cell /] end] $pin clock
  }
}
# the root itself
connect -set clock CKRAW
insbuf -buf sky130_fd_sc_hd__clkbuf_16 A X
yosys cd

# Ports RDY_SEL0..3, VDD and VSS
yosys cd clkready
foreach bit {0 1 2 3} {
  yosys rename RDY_SEL\[$bit\] RDY_SEL$bit
}
add -inout VDD 1
add -inout VSS 1
foreach cell [split [tee -q -s result.string select -list t:sky130_fd_sc_hd__*] "\n"] {
  if {$cell eq ""} continue
  set name [lindex [split $cell /] end]
  connect -port $name VPWR VDD
  connect -port $name VPB VDD
  connect -port $name VGND VSS
  connect -port $name VNB VSS
}
yosys cd
# a subcircuit, not a top-level netlist
setattr -mod -unset top clkready

# Checks and netlist
check -assert -mapped
stat
write_spice build/logic/clkready.sp
