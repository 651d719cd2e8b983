#!/usr/bin/env bash
# Model header for a plain ngspice run at one of the project's corners, for benches run outside signoff.
set -euo pipefail
corner=${1:?usage: corner_header.sh tt|ss|ff}
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
case $corner in
  tt|tt_025C_1v80) process=tt; rescap=res_typical__cap_typical; temp=25; vdd=1.8 ;;
  ss|ss_125C_1v71) process=ss; rescap=res_high__cap_high; temp=125; vdd=1.71 ;;
  ff|ff_n40C_1v89) process=ff; rescap=res_low__cap_low; temp=-40; vdd=1.89 ;;
  *) echo "corner_header.sh: unknown corner $corner" >&2; exit 2 ;;
esac
[ -f "$lib/sky130.lib.spice" ] || { echo "corner_header.sh: no kit models under $lib" >&2; exit 2; }

resistance=nom; capacitance=nom
case $rescap in res_high*) resistance=high; capacitance=high ;; res_low*) resistance=low; capacitance=low ;; esac
cat <<HEADER
* corner $corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $lib/continuous/parameters_fet_$process.spice
.include $lib/continuous/parameters_res_$resistance.spice
.include $lib/continuous/parameters_cap_$capacitance.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$process.spice
.include $lib/corners/$process/specialized_cells.spice
.include $lib/rescap/$rescap.spice
.include $lib/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
HEADER
