#!/bin/bash
# fe study: maps at one condition of a variant copy (plain schematic + R6, gyrator_core.sch_fe.spice, or sch_par
# with its two hand edits), one ngspice worker, cores 6,7: fc_maps.sh with the fe prefix.
#   analysis/redesign/f/fe_maps.sh NAME VIEW COND   -> the copy's build/fe_<VIEW>_<cond>.{json,log}, fefig_*, fe_sp/
PFX=fe exec "$(dirname "$0")/fc_maps.sh" "$@"
