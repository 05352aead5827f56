#!/bin/bash
# Study E: a variant of study D's tool with optional hand edits of its sch_par view, then full maps at
# the six conditions (two ngspice streams on cores 4,5).
#   analysis/redesign/e/srf_run_variant.sh NAME "VARIANT.PY ARGS" "EDITS (srf_attr.py mods joined by &, or -)" [CONDS]
REPO=$(cd "$(dirname "$0")/../../.." && pwd)   # the repository holding this script
set -e
NAME=$1; ARGS=$2; EDITS=$3; CONDS=${4:-"tt/1.8,ss/1.62,ff/1.8 tt/1.62,ss/1.8,ff/1.62"}
cd $REPO
PYTHONPATH=. taskset -c 4,5 .venv/bin/python analysis/redesign/d/variant.py $NAME $ARGS
R=$REPO/build/study_d/$NAME/repo
V=$R/build/gyrator_core/gyrator_core.sch_par.spice
if [ "$EDITS" != "-" ]; then
  cd $R && SRF_ATTR=$REPO/analysis/redesign/e/srf_attr.py PYTHONPATH=. .venv/bin/python - "$EDITS" <<'PY'
import sys
from pathlib import Path
src = open(__import__('os').environ['SRF_ATTR']).read().split('\ndef main')[0]
g = {}
exec(compile(src, 'srf_attr', 'exec'), g)
v = Path('build/gyrator_core/gyrator_core.sch_par.spice')
Path(str(v) + '.model').write_text(v.read_text())
v.write_text(g['apply'](v.read_text(), sys.argv[1]) + f"\n* study E hand edits: {sys.argv[1]}\n")
print('edited', v, sys.argv[1])
PY
fi
exec "$REPO/analysis/redesign/e/srf_maps_more.sh" "$NAME" "$CONDS"
