# Every timing repair of the flow gets an iteration limit, so a path that sizing and buffering
# cannot mend ends the repair within about a minute instead of stalling the run.
if {[info procs stock_repair_timing_helper] eq ""} {
  rename repair_timing_helper stock_repair_timing_helper
  proc repair_timing_helper {args} {
    stock_repair_timing_helper -max_iterations $::env(ROCPET_REPAIR_ITERATIONS) {*}$args
  }
}
