#!/bin/bash
# fc study: maps at one condition of a variant copy, one ngspice worker, pinned to cores 6,7.
#   analysis/redesign/f/fc_maps.sh NAME VIEW COND     VIEW: sch (plain schematic, gyrator_core.sch_fc.spice,
#   --view schematic) or par (sch_par with its hand edit, --view pex_c); COND e.g. tt/1.8
# outputs in the copy's build/: fc_<VIEW>_<cond>.{json,log}, fcfig_<VIEW>_<cond>.json, runs fc_sp/<VIEW>_<cond>
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
NAME=$1; VW=$2; COND=$3
R=$REPO/build/study_d/$NAME/repo
C=${COND/\//_}; C=${C/./p}
if [ $VW = sch ]; then NL=$R/build/gyrator_core/gyrator_core.sch_fc.spice; KEY=schematic
else NL=$R/build/gyrator_core/gyrator_core.sch_par.spice; KEY=pex_c; fi
cd $R && PYTHONPATH=$PWD taskset -c 6,7 .venv/bin/python sim/gyrator_core/maps.py --netlist $NL --view $KEY \
  --only $COND --workers 1 --run-root $R/build/fc_sp/${VW}_$C --figures $R/build/fcfig_${VW}_$C.json \
  --out $R/build/fc_${VW}_$C.json > $R/build/fc_${VW}_$C.log 2>&1
echo "done $NAME $VW $COND rc=$? $(date -u +%H:%M:%S)"
