#!/bin/sh
# Study E: the least damped modes of a variant at its maps' check points (+ the C2-max code), Sparse ac bench.
#   sh analysis/redesign/e/zeta.sh NAME   (cores 6, 7; inside the repository)
REPO=$(cd "$(dirname "$0")/../../.." && pwd)   # the repository holding this script
set -e
N=$1
R=$REPO/build/study_d/$N/repo
O=$REPO/build/study_e_stab/zeta/$N
mkdir -p $O
.venv/bin/python analysis/redesign/e/points.py $O/points.json $R/build/maps_*.json --rmax
NS=""
for d in $R/build/maps_sp/*/*/op_seed; do
  c=$(basename $(dirname $d)); cond=$(echo $c | sed 's/_/\//; s/p/./')
  NS="$NS --nodeset $cond=$d/op_seed.stdout"
done
OPENBLAS_NUM_THREADS=1 PYTHONPATH=. taskset -c 6,7 .venv/bin/python analysis/redesign/e/batch.py $R $O/points.json $O --benches ac:sparse --fine-args="--npd-dense 20 --dense 1e6,1e8" $NS > $O/batch.log 2>&1
OPENBLAS_NUM_THREADS=1 PYTHONPATH=$R:. taskset -c 6,7 .venv/bin/python analysis/redesign/e/summary.py $O > $O/summary.md
