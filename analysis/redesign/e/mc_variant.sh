#!/bin/bash
# Study E (exploration): a variant (../d/variant.py ARGS) with hand edits of its sch_par view (srf_attr.py
# apply; "-" for none), the maps' 50-ohm margin target MARG ohm (mapsolve.MARGIN_MIN_RE_OHM, edited in the
# copy only), maps at CONDS and the Monte Carlo (mc.py, seeds 1..40, tt_mm) at tt 1.62 V, on cores CORES.
#   analysis/redesign/e/mc_variant.sh NAME "VARIANT.PY ARGS" "EDITS" MARG CORES [CONDS]
REPO=$(cd "$(dirname "$0")/../../.." && pwd)   # the repository holding this script
NAME=$1; ARGS=$2; EDITS=$3; MARG=$4; CORES=$5; CONDS=${6:-tt/1.62}
cd $REPO
PYTHONPATH=. taskset -c $CORES .venv/bin/python analysis/redesign/d/variant.py $NAME $ARGS > /dev/null || exit 1
R=$REPO/build/study_d/$NAME/repo; V=build/gyrator_core/gyrator_core.sch_par.spice
cd $R
if [ "$EDITS" != "-" ]; then
  SRF_ATTR=$REPO/analysis/redesign/e/srf_attr.py PYTHONPATH=. .venv/bin/python - "$EDITS" <<'PY'
import os, sys
from pathlib import Path
src = open(os.environ['SRF_ATTR']).read().split('\ndef main')[0]
g = {}
exec(compile(src, 'srf_attr', 'exec'), g)
v = Path('build/gyrator_core/gyrator_core.sch_par.spice')
v.write_text(g['apply'](v.read_text(), sys.argv[1]) + f"\n* study E hand edits: {sys.argv[1]}\n")
PY
fi
sed -i "s/^MARGIN_MIN_RE_OHM = .*/MARGIN_MIN_RE_OHM = $MARG/" sim/gyrator_core/mapsolve.py
CORES=$CORES "$REPO/analysis/redesign/e/srf_maps_more.sh" "$NAME" "$CONDS" > /dev/null
if [ -f build/maps_tt_1p62.json ]; then
  cp build/fig_tt_1p62.json build/fig_mc.json
  PYTHONPATH=$PWD taskset -c $CORES .venv/bin/python sim/gyrator_core/mc.py --netlist $V --maps build/maps_tt_1p62.json \
    --view sch_par --figures build/fig_mc.json --out $PWD/build/mc > build/mc.log 2>&1
  grep mc_pass_seeds build/mc.log
fi
