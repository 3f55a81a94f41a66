#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# header.sh  Model header for one kit corner
# ------------------------------------------------------------------------------
# usage: header.sh PROCESS TEMP VDD [RESCAP]   RESCAP is typical, high or low
set -euo pipefail
process=${1:?process}; temp=${2:?temp}; vdd=${3:?vdd}; rescap=${4:-}
if [ -z "$rescap" ]; then
  case $process in ss) rescap=high ;; ff) rescap=low ;; *) rescap=typical ;; esac
fi
lib=$PDK_ROOT/sky130A/libs.tech/combined
case $rescap in
  typical) res=nom; cap=nom; rc=res_typical__cap_typical ;;
  high)    res=high; cap=high; rc=res_high__cap_high ;;
  low)     res=low; cap=low; rc=res_low__cap_low ;;
  *) echo "header.sh: unknown rescap $rescap" >&2; exit 2 ;;
esac
# ps2nw junction multipliers, as libs.tech/ngspice/corners/PROCESS/nonfet.spice
case $process in
  tt) aj=0.98286; pj=0.98954 ;;
  ss) aj=1.1178;  pj=1.0401 ;;
  ff) aj=0.84794; pj=0.93896 ;;
  fs) aj=1.1756;  pj=1.0618 ;;
  sf) aj=0.79012; pj=0.91728 ;;
  *) echo "header.sh: unknown process $process" >&2; exit 2 ;;
esac
cat <<HDR
* $process, $vdd V, $temp C, res and cap $rescap
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $lib/continuous/parameters_fet_$process.spice
.include $lib/continuous/parameters_res_$res.spice
.include $lib/continuous/parameters_cap_$cap.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$process.spice
.include $lib/corners/$process/specialized_cells.spice
.include $lib/rescap/$rc.spice
.include $lib/rescap/${rc}__lin.spice
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult=$aj
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult=$pj
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
.option num_threads=1
.temp $temp
.param vdd=$vdd
HDR
