#!/bin/bash
# fc study: the plain schematic's port at FIXED codes (fc_fine.py ac bench, Sparse solver, then study E's
# ana.py pole fits), to separate what RS2 does at a fixed trim from what it does by moving the maps' trim.
#   analysis/redesign/f/fc_fixed.sh NAME TAG TRIM C1 C2 [COND]   -> build/study_d/fc_fixed/NAME_TAG/
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
NAME=$1; TAG=$2; TRIM=$3; C1=$4; C2=$5; COND=${6:-tt/1.8}
R=$REPO/build/study_d/$NAME/repo; O=$REPO/build/study_d/fc_fixed/${NAME}_$TAG
mkdir -p $O
cd $REPO
OPENBLAS_NUM_THREADS=1 PYTHONPATH=$R taskset -c 6,7 .venv/bin/python analysis/redesign/f/fc_fine.py $R --cond $COND \
  --band 2 --trim=$TRIM --c1=$C1 --c2=$C2 --out $O --bench ac --solver sparse \
  --view $R/build/gyrator_core/gyrator_core.sch_fc.spice > $O/fine.log 2>&1
OPENBLAS_NUM_THREADS=1 PYTHONPATH=$R:$REPO taskset -c 6,7 .venv/bin/python analysis/redesign/e/ana.py $O --dense > $O/ana.log 2>&1
echo "done $NAME $TAG rc=$? $(date -u +%H:%M:%S)"
