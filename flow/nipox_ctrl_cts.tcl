# No clock tree may be built, because EN and core_on reach the latches through the simulated
# cells. The clock is deleted before CTS and the constraints are read again after it.
if {[llength [all_clocks]] > 0} {
  delete_clock [all_clocks]
} else {
  read_sdc $::env(NIPOX_SDC)
}
