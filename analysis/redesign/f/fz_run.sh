#!/bin/bash
# Study F part fz: a z6d variant (fz_one.sh, VARGS / view edits) with its maps at tt 1.62 V, the Monte Carlo
# there on sch_par (mc.py of HEAD: the code-range term), then the maps at the other conditions.
#   VARGS="..." CORES=a,b analysis/redesign/f/fz_run.sh NAME "EXTRA VIEW EDITS" "OTHER CONDS"
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
NAME=$1; EXTRA=$2; MORE=$3
"$REPO/analysis/redesign/f/fz_one.sh" "$NAME" "$EXTRA" "tt/1.62" || exit 1
R=$REPO/build/study_d/$NAME/repo
cd $R && cp build/fig_tt_1p62.json build/fig_mc.json
PYTHONPATH=$PWD taskset -c $CORES .venv/bin/python sim/gyrator_core/mc.py --netlist build/gyrator_core/gyrator_core.sch_par.spice \
  --maps build/maps_tt_1p62.json --view sch_par --figures build/fig_mc.json --out $PWD/build/mc > build/mc.log 2>&1
grep mc_pass_seeds build/mc.log
[ -n "$MORE" ] && CORES=$CORES "$REPO/analysis/redesign/e/srf_maps_more.sh" "$NAME" "$MORE"
