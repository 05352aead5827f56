#!/bin/bash
# fe study (RS2 raised AND a resistor R6 in series with CC6's bottom plate on its v1 side).
#   analysis/redesign/f/fe_setup.sh BASE OHM            a base copy = fc_setup.sh BASE OHM 16e-12 16e-12 (margin -8)
#   analysis/redesign/f/fe_setup.sh NAME BASE R6 [MODS]  cp -a of the base copy, then
#     sch_par : srf_attr.py apply "rins:XCC6_1:v1__cc6_bottom:R6" (R6 between XCC6_1's bottom-plate terminal and
#               its v1 wiring node v1__cc6_bottom; the pre-edit view kept as gyrator_core.sch_par.spice.pre_fe)
#     plain   : sch_add.py "rs:XCC6:2:R6[&MODS]" on the copy's sch_fc.spice -> build/gyrator_core/gyrator_core.sch_fe.spice
#               (MODS: further sch_add.py edits, e.g. study E's K9 node capacitors)
set -e
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
if [ $# = 2 ]; then exec "$REPO/analysis/redesign/f/fc_setup.sh" "$1" "$2" 16e-12 16e-12 -8; fi
NAME=$1; BASE=$2; R6=$3; MODS=${4:-}
S=$REPO/build/study_d/$BASE; D=$REPO/build/study_d/$NAME
rm -rf "$D"; cp -a "$S" "$D"
R=$D/repo; cd $R
rm -rf build/fe_* build/fefig_* build/fc_sp build/fc_*.log build/fc_*.json
V=build/gyrator_core/gyrator_core.sch_par.spice
cp $V $V.pre_fe
PYTHONPATH=. .venv/bin/python "$REPO/analysis/redesign/f/view_edit.py" "rins:XCC6_1:v1__cc6_bottom:$R6" "fe hand edit"
$REPO/.venv/bin/python $REPO/analysis/redesign/e/sch_add.py build/gyrator_core/gyrator_core.sch_fc.spice \
  build/gyrator_core/gyrator_core.sch_fe.spice "rs:XCC6:2:$R6${MODS:+&$MODS}"
grep -n "CC6\|RINS\|RADD\|RS2" $V build/gyrator_core/gyrator_core.sch_fe.spice
grep -n "^MARGIN_MIN_RE_OHM" sim/gyrator_core/mapsolve.py; grep -n -A5 "^codes" design/gyrator_core.yaml | head -6
