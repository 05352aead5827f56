#!/bin/bash
# Study E (exploration): the Monte Carlo of a variant copy with its 60 nH nominal trim shifted by DT uA (a copy
# of maps_tt_1p62.json with the point's trim moved; mc.py's no-mismatch self-check then fails by construction
# once the shift moves C1 / C2 off the map's, and the seed verdicts are read from its log).
#   analysis/redesign/e/mc_trim.sh NAME DT CORES
REPO=$(cd "$(dirname "$0")/../../.." && pwd)   # the repository holding this script
NAME=$1; DT=$2; CORES=$3
R=$REPO/build/study_d/$NAME/repo
cd $R || exit 1
python3 - "$DT" <<'PY'
import json, sys
m = json.load(open('build/maps_tt_1p62.json'))
m['conditions']['tt 1.62 V']['targets']['60']['point']['trim'] += float(sys.argv[1]) * 1e-6
json.dump(m, open(f'build/maps_tt_1p62_dt{sys.argv[1]}.json', 'w'))
PY
cp build/fig_tt_1p62.json build/fig_dt$DT.json
PYTHONPATH=$PWD taskset -c $CORES .venv/bin/python sim/gyrator_core/mc.py --netlist build/gyrator_core/gyrator_core.sch_par.spice \
  --maps build/maps_tt_1p62_dt$DT.json --view sch_par --figures build/fig_dt$DT.json --out $PWD/build/mc_dt$DT \
  > build/mc_dt$DT.log 2>&1
grep -E "mc_pass_seeds|^solved" build/mc_dt$DT.log
