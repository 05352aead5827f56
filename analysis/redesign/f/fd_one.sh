#!/bin/bash
# Study F part fd (two-state damping): z6d (today's tree) with extra sch_par view edits, maps at CONDS on
# cores 2,3, no Monte Carlo (mc.py is run separately, by hand, only where the map holds; commands in fd_damp.md).
#   analysis/redesign/f/fd_one.sh NAME "EXTRA VIEW EDITS" "CONDS" ["EXTRA variant.py ARGS"]
# = fz_one.sh: variant.py NAME <z6d's arguments> EXTRA_VARIANT_ARGS (a later --set wins); srf_attr.py's apply of
#   "rins:XCC3_1:in__cc3_top:500&EXTRA" on the copy's sch_par view; MARGIN_MIN_RE_OHM = -8 in the copy;
#   analysis/redesign/e/srf_maps_more.sh NAME CONDS (each space-separated group one stream)
VARGS="${4:-}" CORES=${CORES:-2,3} exec "$(dirname "$0")/fz_one.sh" "$1" "$2" "$3"
