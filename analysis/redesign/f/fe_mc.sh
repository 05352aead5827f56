#!/bin/bash
# fe study: mc.py (seeds 1..40, tt_mm, 1.62 V; the 60 nH point of the copy's tt 1.62 V maps) on one view of a
# variant copy, pinned to cores 6,7, WORKERS ngspice processes (default 1).
#   analysis/redesign/f/fe_mc.sh NAME par|sch [WORKERS]
# par: --view sch_par on gyrator_core.sch_par.spice with build/fe_par_tt_1p62.json;
# sch: --view schematic on gyrator_core.sch_fe.spice with build/fe_sch_tt_1p62.json.
# outputs in the copy's build/: fe_mc_<VIEW>.log, fefig_mc_<VIEW>.json, fe_mc_<VIEW>/ (mc_dev.json)
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
NAME=$1; VW=$2; W=${3:-1}
R=$REPO/build/study_d/$NAME/repo; cd $R
if [ $VW = sch ]; then NL=build/gyrator_core/gyrator_core.sch_fe.spice; KEY=schematic
else NL=build/gyrator_core/gyrator_core.sch_par.spice; KEY=sch_par; fi
cp build/fefig_${VW}_tt_1p62.json build/fefig_mc_$VW.json
echo "start mc $NAME $VW $(date -u +%H:%M:%S)"
PYTHONPATH=$PWD taskset -c 6,7 .venv/bin/python sim/gyrator_core/mc.py --netlist $NL --maps build/fe_${VW}_tt_1p62.json \
  --view $KEY --figures build/fefig_mc_$VW.json --out $PWD/build/fe_mc_$VW --workers $W > build/fe_mc_$VW.log 2>&1
echo "done mc $NAME $VW rc=$? $(date -u +%H:%M:%S)"; grep -h "mc_pass_seeds\|^pass:" build/fe_mc_$VW.log
