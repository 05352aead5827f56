#!/bin/bash
# fc study: run jobs one after another (one stream; two streams at most).  Jobs:
#   NAME:VIEW:COND          maps (fc_maps.sh)
#   NAME:flat:VIEW:COND     the map step only (fc_mapflat.py), output build/fc_flat_<VIEW>_<cond>.txt in the copy
D=$(cd "$(dirname "$0")" && pwd); REPO=$(cd "$D/../../.." && pwd)
for j in "$@"; do
  IFS=: read -r n a b c <<< "$j"
  if [ "$a" = flat ]; then
    R=$REPO/build/study_d/$n/repo; C=${c/\//_}; C=${C/./p}
    if [ $b = sch ]; then NL=build/gyrator_core/gyrator_core.sch_fc.spice; else NL=build/gyrator_core/gyrator_core.sch_par.spice; fi
    (cd $R && PYTHONPATH=$PWD taskset -c 6,7 .venv/bin/python $D/fc_mapflat.py $NL $c build/fc_sp/flat_${b}_$C > build/fc_flat_${b}_$C.txt 2>&1)
    echo "done $n flat $b $c rc=$? $(date -u +%H:%M:%S)"
  else
    "$D/fc_maps.sh" "$n" "$a" "$b"
  fi
done
