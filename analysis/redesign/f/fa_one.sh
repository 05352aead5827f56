#!/bin/bash
# Study F part fa: one single change of z6d (today's tree) on sch_par at ss 1.62 V and ff 1.8 V.
#   analysis/redesign/f/fa_one.sh TAG "EXTRA variant.py ARGS" "VIEW EDITS"
# = analysis/redesign/e/mc_variant.sh fa_TAG "<z6d's arguments> EXTRA" "EDITS" -8 2,3 "ss/1.62 ff/1.8"
# (two streams, one maps process each: two ngspice at a time on cores 2,3; no tt 1.62 V map, so no MC)
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
Z6D="--set M6.nf=24 --set codes.c1_max=12e-12 --set codes.bands=[2] --tau 1.2e-9 --set M3.model=pfet_01v8 --set M3.l=0.18 --set M3.w=72 --set M3.nf=18 --set CC3.value=1e-12 --set RS2.ohm=650 --set codes.c2_max=8e-12 --bias vg3.value=0.14"
cd $REPO && analysis/redesign/e/mc_variant.sh fa_$1 "$Z6D $2" "$3" -8 2,3 "ss/1.62 ff/1.8"
.venv/bin/python analysis/redesign/e/srf_summary.py fa_$1
