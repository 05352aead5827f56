#!/bin/bash
# Study F part fd: fine.py ac + tran (Sparse, 1 us kick) and ana.py at one code of a netlist in an fd copy;
# two ngspice at a time on cores 2,3.  NETLIST "-" = the copy's sch_par view (fine.py), else fd_fine.py --view.
#   [OUT=DIR] [CORES=a,b] analysis/redesign/f/fd_fine.sh TAG COPY NETLIST COND BAND TRIM C1 C2
#   -> DIR/TAG_{ac,tran} (default build/fd_runs/fine; fa_fine.sh: build/fa_runs/fine)
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
TAG=$1; V=$REPO/build/study_d/$2/repo; NL=$3; COND=$4; B=$5; T=$6; C1=$7; C2=$8
O=${OUT:-$REPO/build/fd_runs/fine}; mkdir -p $O; CORES=${CORES:-2,3}
cd $REPO
if [ "$NL" = "-" ]; then S="analysis/redesign/e/fine.py"; VIEW=""; else S="analysis/redesign/f/fd_fine.py"; VIEW="--view $NL"; fi
for bench in ac tran; do
  PYTHONPATH=$V taskset -c $CORES .venv/bin/python $S $V $VIEW --cond $COND --band $B --trim=$T \
    --c1 $C1 --c2 $C2 --out $O/${TAG}_$bench --bench $bench --solver sparse --tstop 1e-6 > $O/${TAG}_$bench.log 2>&1 &
done
wait
for bench in ac tran; do
  PYTHONPATH=$V:. taskset -c $CORES .venv/bin/python analysis/redesign/e/ana.py $O/${TAG}_$bench --what $bench > $O/${TAG}_$bench.ana 2>&1
done
echo done $TAG
