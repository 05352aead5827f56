#!/bin/bash
# Study F part fa: study E's finer methods (analysis/redesign/e/fine.py ac + tran on Sparse, 1 us kick with
# the junctions' series R removed; ana.py) at one code of a variant copy's sch_par view; two ngspice at a time on
# cores 2,3: fd_fine.sh with NETLIST "-" and the output folder build/fa_runs/fine.
#   analysis/redesign/f/fa_fine.sh TAG VARIANT COND BAND TRIM C1 C2   -> build/fa_runs/fine/TAG_{ac,tran}
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
TAG=$1; VARIANT=$2; shift 2
OUT=$REPO/build/fa_runs/fine exec "$REPO/analysis/redesign/f/fd_fine.sh" "$TAG" "$VARIANT" - "$@"
