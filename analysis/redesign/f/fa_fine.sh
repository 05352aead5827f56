#!/bin/bash
# Study F part fa: study E's finer methods (analysis/redesign/e/fine.py ac + tran on Sparse, 1 us kick with
# the junctions' series R removed; ana.py) at one code of a variant copy; two ngspice at a time on cores 2,3.
#   analysis/redesign/f/fa_fine.sh TAG VARIANT COND BAND TRIM C1 C2   -> build/fa_runs/fine/TAG_{ac,tran}
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
TAG=$1; V=$REPO/build/study_d/$2/repo; COND=$3; B=$4; T=$5; C1=$6; C2=$7
O=$REPO/build/fa_runs/fine; mkdir -p $O
cd $REPO
for bench in ac tran; do
  PYTHONPATH=$V taskset -c 2,3 .venv/bin/python analysis/redesign/e/fine.py $V --cond $COND --band $B --trim=$T \
    --c1 $C1 --c2 $C2 --out $O/${TAG}_$bench --bench $bench --solver sparse --tstop 1e-6 > $O/${TAG}_$bench.log 2>&1 &
done
wait
for bench in ac tran; do
  PYTHONPATH=$V:. taskset -c 2,3 .venv/bin/python analysis/redesign/e/ana.py $O/${TAG}_$bench --what $bench > $O/${TAG}_$bench.ana 2>&1
done
echo done $TAG
