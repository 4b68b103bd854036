read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops]} {
  error "unconstrained endpoints, unclocked registers or loops"
}

# a corner with no timed path reads as a huge slack
set slack [worst_slack -$::env(CHECK)]
if {abs($slack) > 1e3} {
  error "no path timed for $::env(FIGURE)"
}
set out [open $::env(FIGURES) w]
puts $out [format "%s = %.4f" $::env(FIGURE) $slack]
close $out
