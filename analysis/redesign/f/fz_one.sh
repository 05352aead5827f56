#!/bin/bash
# Study F part fz (the two-state damping element): fd_one.sh with the cores as a variable -- z6d (today's tree)
# with extra sch_par view edits, maps at CONDS on cores $CORES (default 0,1), no Monte Carlo.
#   [VARGS="--set codes.c1_max=16e-12 ..."] analysis/redesign/f/fz_one.sh NAME "EXTRA VIEW EDITS" "CONDS"
#   (VARGS: more variant.py arguments after z6d's; a later --set of the same field wins)
# = variant.py NAME <z6d's arguments>; srf_attr.py apply "rins:XCC3_1:in__cc3_top:500&EXTRA" on the copy's
#   sch_par view; MARGIN_MIN_RE_OHM = -8 in the copy; analysis/redesign/e/srf_maps_more.sh NAME CONDS
#   (each space-separated group one stream: at most two ngspice processes at a time)
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
NAME=$1; EXTRA=$2; CONDS=$3
Z6D="--set M6.nf=24 --set codes.c1_max=12e-12 --set codes.bands=[2] --tau 1.2e-9 --set M3.model=pfet_01v8 --set M3.l=0.18 --set M3.w=72 --set M3.nf=18 --set CC3.value=1e-12 --set RS2.ohm=650 --set codes.c2_max=8e-12 --bias vg3.value=0.14"
EDITS="rins:XCC3_1:in__cc3_top:500"; [ -n "$EXTRA" ] && EDITS="$EDITS&$EXTRA"
cd $REPO
PYTHONPATH=. taskset -c ${CORES:-0,1} .venv/bin/python analysis/redesign/d/variant.py $NAME $Z6D $VARGS > /dev/null || exit 1
R=$REPO/build/study_d/$NAME/repo
cd $R
PYTHONPATH=. .venv/bin/python "$REPO/analysis/redesign/f/view_edit.py" "$EDITS" "study E hand edits"
sed -i "s/^MARGIN_MIN_RE_OHM = .*/MARGIN_MIN_RE_OHM = -8/" sim/gyrator_core/mapsolve.py
[ -n "$CONDS" ] && CORES=${CORES:-0,1} "$REPO/analysis/redesign/e/srf_maps_more.sh" "$NAME" "$CONDS"
