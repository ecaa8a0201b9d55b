# Worst setup and hold slack of the routed sequencer at both corners, with the flow's extraction
set results $::env(RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(SEQUENCER_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set worst 1.0e9
foreach corner {slow fast} {
  foreach check {max min} {
    set slack [sta::worst_slack -corner $corner -$check]
    puts "slack $corner $check [format %.3f $slack] ns"
    if {$slack < $worst} {
      set worst $slack
    }
  }
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
puts "worst_slack_ns = [format %.3f $worst]"
