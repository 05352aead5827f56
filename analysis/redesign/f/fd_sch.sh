#!/bin/bash
# Study F part fd: maps on a plain-schematic netlist inside the fd copy (sch_maps.sh of study E, on cores 2,3).
#   analysis/redesign/f/fd_sch.sh COPY TAG NETLIST COND[,COND..]   (conditions run one after another)
# outputs build/maps_<TAG>_<cond>.{json,log}, figures build/fig_<TAG>_<cond>.json, runs build/maps_sp/<TAG>_<cond>
set -u
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
COPY=$1; TAG=$2; NL=$3
R=$REPO/build/study_d/$COPY/repo
cd $R
for COND in $(echo $4 | tr ',' ' '); do
  C=${COND/\//_}; C=${C/./p}
  PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/maps.py --netlist $NL \
    --view schematic --only $COND --run-root $R/build/maps_sp/${TAG}_$C --figures $R/build/fig_${TAG}_$C.json \
    --out $R/build/maps_${TAG}_$C.json > $R/build/maps_${TAG}_$C.log 2>&1
  echo "done $TAG $COND rc=$? $(date +%H:%M:%S)"
done
