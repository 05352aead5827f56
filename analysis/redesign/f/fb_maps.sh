#!/bin/bash
# Study F (fb): the maps (sim/gyrator_core/maps.py of the fb copy, with or without the stability-aware trim
# rule of fb_rule.diff) at one condition on a netlist of the copy.
#   fb_maps.sh TAG NETLIST VIEW COND [FB_STAB]     (VIEW: schematic | pex_c; FB_STAB 1 = rule on (default), 0 = off)
# outputs build/fb/maps_<TAG>_<cond>.{json,log}, figures build/fb/fig_<TAG>_<cond>.json, runs build/fb/maps_sp/<TAG>
set -u
R=/work/main/build/study_d/fb_z6d/repo
TAG=$1; NL=$2; VIEW=$3; COND=$4; STAB=${5:-1}
C=${COND/\//_}; C=${C/./p}
cd $R && FB_STAB=$STAB PYTHONPATH=$PWD taskset -c 4,5 .venv/bin/python sim/gyrator_core/maps.py --netlist $NL \
  --view $VIEW --only $COND --run-root $R/build/fb/maps_sp/$TAG --figures $R/build/fb/fig_${TAG}_$C.json \
  --out $R/build/fb/maps_${TAG}_$C.json > $R/build/fb/maps_${TAG}_$C.log 2>&1
echo "done $TAG $COND rc=$?"
