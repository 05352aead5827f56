#!/bin/bash
# fc study: maps at one condition of a variant copy, one ngspice worker, pinned to cores 6,7.
#   [PFX=fe] analysis/redesign/f/fc_maps.sh NAME VIEW COND     VIEW: sch (plain schematic, gyrator_core.sch_$PFX.spice,
#   --view schematic) or par (sch_par with its hand edit, --view pex_c); COND e.g. tt/1.8
# outputs in the copy's build/: $PFX_<VIEW>_<cond>.{json,log}, $PFXfig_<VIEW>_<cond>.json, runs $PFX_sp/<VIEW>_<cond>
# (PFX: fc by default; fe_maps.sh runs this with PFX=fe)
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
NAME=$1; VW=$2; COND=$3; P=${PFX:-fc}
R=$REPO/build/study_d/$NAME/repo
C=${COND/\//_}; C=${C/./p}
if [ $VW = sch ]; then NL=$R/build/gyrator_core/gyrator_core.sch_$P.spice; KEY=schematic
else NL=$R/build/gyrator_core/gyrator_core.sch_par.spice; KEY=pex_c; fi
echo "start $NAME $VW $COND $(date -u +%H:%M:%S)"
cd $R && PYTHONPATH=$PWD taskset -c 6,7 .venv/bin/python sim/gyrator_core/maps.py --netlist $NL --view $KEY \
  --only $COND --workers 1 --run-root $R/build/${P}_sp/${VW}_$C --figures $R/build/${P}fig_${VW}_$C.json \
  --out $R/build/${P}_${VW}_$C.json > $R/build/${P}_${VW}_$C.log 2>&1
echo "done $NAME $VW $COND rc=$? $(date -u +%H:%M:%S)"
