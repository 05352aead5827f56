#!/bin/bash
# SCHEMATIC.md: maps at one condition on a hybrid / edited netlist inside an h8 copy.
#   sch_maps.sh CORES TAG NETLIST COND[@COPY]   (e.g. tt/1.8, or ss/1.8@h8_c16: run in build/study_d/h8_c16/repo)
# outputs build/h8_<TAG>_<cond>.{json,log}, figures build/h8fig_<TAG>_<cond>.json, runs build/h8_sp/<TAG>
set -u
REPO=$(cd "$(dirname "$0")/../../.." && pwd)   # the repository holding this script
CORES=$1; TAG=$2; NL=$3; COND=${4%@*}
COPY=h8_z6d; [[ "$4" == *@* ]] && COPY=${4#*@}
R=$REPO/build/study_d/$COPY/repo
C=${COND/\//_}; C=${C/./p}
cd $R && PYTHONPATH=$PWD taskset -c $CORES .venv/bin/python sim/gyrator_core/maps.py --netlist $NL \
  --view schematic --only $COND --run-root $R/build/h8_sp/$TAG --figures $R/build/h8fig_${TAG}_$C.json \
  --out $R/build/h8_${TAG}_$C.json > $R/build/h8_${TAG}_$C.log 2>&1
echo "done $TAG $COND $COPY rc=$?"
