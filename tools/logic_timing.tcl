# logic_timing.tcl: OpenSTA on hatch_ctrl mapped to sky130_fd_sc_hd at the corner of LIB.
# Run by `make logic-timing`, which synthesises the netlist first (Yosys, as the logic bench).
# Environment: LIB (the liberty file), NETLIST (the mapped Verilog), OUT (the report).
# REF_CK at 100 MHz; pclk at 36.5 MHz (the logic bench's), asynchronous to it: the crossings
# go through two-flop synchronisers or are quasi-static, so the two clocks are not timed
# against each other. q comes from the TDC's retiming flops on the REF_CK fall: its input
# delay is half a period plus the flop's clock to q on the TDC's retiming-clock driver at ss,
# 1.71 V, 125 C, 0.797 ns after REF_CK's 50 % fall (q falling; rising 0.754 ns, the clock's rise
# 0.424 ns), and q's edge 0.266 ns 20-80 % (tools/retime_clk_q.spice, its run by
# tools/retime_clk_q.py at c7d52b4; the design review, DR-41, read ~0.84 ns). The logic takes q
# in the half cycle after the fall (tdc_count's groups of eight, registered at the rise): the
# q paths are those from q to the registers and from the counts' registers (n8_r, dth_r) on.
# The outputs go to the analog
# blocks as static controls or at the next edge: not constrained here. The reset's release
# (recovery) is left to the layout's buffered reset tree: not timed here.
# Wire load: the library's default (Small). Clocks ideal (no tree), 0.1 ns of uncertainty.
# Each path is named by the nets on its registers' outputs (the mapped cells are numbered).
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design hatch_ctrl
create_clock -name ref_ck -period 10.0 [get_ports ref_ck]
create_clock -name pclk -period 27.4 [get_ports pclk]
set_clock_groups -asynchronous -group {ref_ck} -group {pclk}
set_clock_uncertainty 0.1 [all_clocks]
set_input_delay 5.80 -clock ref_ck [get_ports q*]
set_input_transition 0.1 [all_inputs]
set_input_transition 0.27 [get_ports q*]
set_load 0.01 [all_outputs]
set_false_path -from [get_ports rst_n]
set_false_path -to [get_pins -hierarchical */RESET_B]
set_false_path -to [get_pins -hierarchical */SET_B]

proc q_net {pin} {
  # the net on the output of the register (or the port) that a path starts or ends at
  if {[get_ports -quiet [get_full_name $pin]] != ""} { return [get_full_name $pin] }
  set inst [get_cells -quiet -of_objects $pin]
  if {$inst == ""} { return [get_full_name $pin] }
  foreach p [get_pins -of_objects $inst] {
    if {[get_property $p direction] == "output"} {
      return [get_full_name [get_nets -of_objects $p]]
    }
  }
  return [get_full_name $pin]
}

proc q_stage_regs {} {
  # the registers of q's counts and of its conversion's dither (hatch_ctrl's n8_r, dth_r)
  set cells {}
  foreach net [get_nets -quiet {n8_r* dth_r*}] {
    foreach p [get_pins -quiet -of_objects $net] {
      if {[get_property $p direction] == "output"} { lappend cells [get_cells -of_objects $p] }
    }
  }
  if {[llength $cells] != 18} { error "found [llength $cells] registers of n8_r and dth_r, not 18" }
  return $cells
}

set out [open $::env(OUT) w]
foreach {label from to} [list \
    reg_to_reg [all_registers -clock ref_ck -clock_pins] [all_registers -clock ref_ck -data_pins] \
    q_to_reg   [get_ports q*]                            [all_registers -clock ref_ck -data_pins] \
    q_stage    [q_stage_regs]                            [all_registers -clock ref_ck -data_pins]] {
  set paths [find_timing_paths -path_delay max -from $from -to $to -group_path_count 400 -endpoint_path_count 1 -sort_by_slack]
  set i 0
  foreach path $paths {
    set sp [get_property $path startpoint]
    set ep [get_property $path endpoint]
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    puts $out [format "%s %d: %s -> %s  arrival %.3f ns  slack %.3f ns" $label $i \
      [q_net $sp] [q_net $ep] $arrival [get_property $path slack]]
    incr i
  }
}
close $out
report_checks -path_delay max -from [all_registers -clock ref_ck -clock_pins] -to [all_registers -clock ref_ck -data_pins] -fields {net fanout} -digits 3 >> $::env(OUT)
report_checks -path_delay max -from [get_ports q*] -fields {net fanout} -digits 3 >> $::env(OUT)
report_checks -path_delay max -from [q_stage_regs] -fields {net fanout} -digits 3 >> $::env(OUT)
