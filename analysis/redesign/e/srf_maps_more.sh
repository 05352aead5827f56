#!/bin/bash
# Study E: more conditions of an existing variant copy (no re-copy): srf_maps_more.sh NAME "c1,c2 c3,c4"
# (each space-separated group one stream; cores: $CORES, default 4,5)
REPO=$(cd "$(dirname "$0")/../../.." && pwd)   # the repository holding this script
NAME=$1; CONDS=$2
R=$REPO/build/study_d/$NAME/repo
V=$R/build/gyrator_core/gyrator_core.sch_par.spice
cd $R
run_stream() {
  for cond in $(echo $1 | tr ',' ' '); do
    t=$(echo $cond | tr '/' '_' | tr '.' 'p')
    PYTHONPATH=. taskset -c ${CORES:-4,5} .venv/bin/python sim/gyrator_core/maps.py --netlist $V --view pex_c --only $cond \
      --run-root $R/build/maps_sp/$t --figures $R/build/fig_$t.json --out $R/build/maps_$t.json > $R/build/maps_$t.log 2>&1 || true
  done
}
for s in $CONDS; do run_stream $s & done
wait
cd $REPO && .venv/bin/python analysis/redesign/e/srf_summary.py $NAME
