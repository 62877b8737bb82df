# Routed trim register: worst setup and hold slack at each library corner
set results $::env(TRIM_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(TRIM_SLOW_LIB)
read_liberty -corner fast $::env(TRIM_FAST_LIB)
read_db $results/6_final.odb

# the design's own constraints and derate, on the extracted parasitics
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# worst_slack_scene gives seconds
foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
    puts [format "worst_slack corner=%s check=%s ns=%.4f" $corner $check [expr {$slack * 1e9}]]
  }
}
