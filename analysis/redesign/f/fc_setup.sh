#!/bin/bash
# fc study: a z6d variant with RS2 = OHM, codes.c1_max = C1MAX, codes.c2_max = C2MAX (variant.py on cores
# 6,7), the sch_par hand edit "rins:XCC3_1:in__cc3_top:500" (no ccs: pgflow/parasitics.py models the MiM
# plate), the maps' margin target -8 ohm in the copy, and the plain-schematic netlist
# build/gyrator_core/gyrator_core.sch_fc.spice (fc_sch.py: tau / C2 branch + 500 ohm on CC3's port side).
#   analysis/redesign/f/fc_setup.sh NAME OHM C1MAX C2MAX [MARG]
set -e
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
NAME=$1; OHM=$2; C1MAX=$3; C2MAX=$4; MARG=${5:--8}
ARGS="--set M6.nf=24 --set codes.c1_max=$C1MAX --set codes.bands=[2] --tau 1.2e-9 --set M3.model=pfet_01v8 --set M3.l=0.18 --set M3.w=72 --set M3.nf=18 --set CC3.value=1e-12 --set RS2.ohm=$OHM --set codes.c2_max=$C2MAX --bias vg3.value=0.14"
cd $REPO
echo "variant.py $NAME $ARGS"
PYTHONPATH=. taskset -c 6,7 .venv/bin/python analysis/redesign/d/variant.py $NAME $ARGS
R=$REPO/build/study_d/$NAME/repo
cd $R
cp build/gyrator_core/gyrator_core.sch_par.spice build/gyrator_core/gyrator_core.sch_par.spice.model
PYTHONPATH=. .venv/bin/python "$REPO/analysis/redesign/f/view_edit.py" "rins:XCC3_1:in__cc3_top:500" "study E hand edits"
sed -i "s/^MARGIN_MIN_RE_OHM = .*/MARGIN_MIN_RE_OHM = $MARG/" sim/gyrator_core/mapsolve.py
grep -n "^MARGIN_MIN_RE_OHM" sim/gyrator_core/mapsolve.py
$REPO/.venv/bin/python $REPO/analysis/redesign/f/fc_sch.py build/gyrator_core/gyrator_core.sch.spice build/gyrator_core/gyrator_core.sch_fc.spice
grep -n -A6 "^codes" design/gyrator_core.yaml | head -8; grep -n "RS2\|RC2T\|RINS" build/gyrator_core/gyrator_core.sch_fc.spice build/gyrator_core/gyrator_core.sch_par.spice
