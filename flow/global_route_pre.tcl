# Antennas are repaired in global routing with diodes only and against a stricter ratio.
# Jumpers follow the global route, which detailed routing need not keep, and every antenna
# round after detailed routing costs a pin access and a reroute.
rename repair_antennas kosrin_repair_antennas
proc repair_antennas {args} {
  kosrin_repair_antennas {*}$args -diode_only -ratio_margin $::env(KOSRIN_ANTENNA_MARGIN)
}
