# Pin access runs once, in global routing, which keeps its access points in the database,
# so the first detailed route skips it. Diodes from an antenna round after it have no access
# points yet, and a second route without pin access stops on them, so later rounds compute it.
rename detailed_route kosrin_detailed_route
proc detailed_route {args} {
  if {![info exists ::kosrin_routed]} {
    set ::kosrin_routed 1
    lappend args -no_pin_access
  }
  kosrin_detailed_route {*}$args
}
