# The stock step scripts named in TUTLA_FLOW_STEPS share this session, so the Liberty of both corners is read once.
# Every stock step script removes the variables of the other stages, so each step starts again from the variables
# the session began with.
array set session [array get ::env]

proc step {script} {
  foreach name [array names ::env] {
    if {![info exists ::session($name)]} {
      unset ::env($name)
    }
  }
  array set ::env [array get ::session]
  uplevel #0 [list source $::env(SCRIPTS_DIR)/$script.tcl]
}

foreach script $::env(TUTLA_FLOW_STEPS) {
  step $script
}
