#!/bin/bash
# Study F part fd: the Monte Carlo runs of fd_damp.md re-run with HEAD 84b23af's mc.py (a seed counts only
# at a C1 / C2 inside the maps' code ranges), copied into the fd_r450 / fd_r250 copies (old file kept as
# mc.py.old_144eef6).  One mc.py at a time, 2 workers, cores 2,3.  Outputs *_v2 beside the first runs.
REPO=$(cd "$(dirname "$0")/../../.." && pwd)
run() {  # COPY NETLIST MAPS VIEW FIGSRC TAG [--extra]
  cd $REPO/build/study_d/$1/repo
  cp build/$5 build/fig_$6.json
  echo "$6 start $(date +%H:%M:%S)"
  PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/mc.py $7 --netlist $2 --maps $PWD/build/$3 --view $4 \
    --figures $PWD/build/fig_$6.json --out $PWD/build/$6 > build/$6.log 2>&1
  echo "$6 end $(date +%H:%M:%S): $(grep -E 'mc_pass_seeds|mc_extra_seeds_pass' build/$6.log | sed 's/.*: //')"
}
G=build/gyrator_core
run fd_r450 $G/gyrator_core.sch_par.spice maps_tt_1p62.json sch_par fig_tt_1p62.json mc_v2
run fd_r450 $REPO/build/study_d/fd_r450/repo/$G/gyrator_core.sch_fd450.spice maps_sch450_tt_1p62.json schematic fig_sch450_tt_1p62.json mc_sch450_v2
run fd_r250 $G/gyrator_core.sch_par.spice maps_tt_1p62.json sch_par fig_tt_1p62.json mc_v2
run fd_r450 $REPO/build/study_d/fd_r450/repo/$G/gyrator_core.sch_fd500.spice maps_sch500_tt_1p62.json schematic fig_sch500_tt_1p62.json mc_sch500_v2
run fd_r450 $REPO/build/study_d/fd_r450/repo/$G/gyrator_core.sch_fd250.spice maps_sch250_tt_1p62.json schematic fig_sch250_tt_1p62.json mc_sch250_v2
run fd_r450 $G/gyrator_core.sch_par.spice maps_tt_1p62.json sch_par fig_tt_1p62.json mcx_v2 --extra
run fd_r450 $REPO/build/study_d/fd_r450/repo/$G/gyrator_core.sch_fd450.spice maps_sch450_tt_1p62.json schematic fig_sch450_tt_1p62.json mcx_sch450_v2 --extra
