#!/bin/bash
# Study F part fz: the plain schematic with R ohm between CC6 and v1 (sch_add.py "rs:XCC6:2:R" on z6d's plain
# netlist) in the copy fz_pw500 (codes c1_max = c2_max = 16 pF): maps at tt 1.62 V and the Monte Carlo there.
#   analysis/redesign/f/fz_pwr.sh R CORES
R=$1; CORES=$2
cd /work/main/build/study_d/fz_pw500/repo
NL=$PWD/build/gyrator_core/gyrator_core.sch_fd$R.spice
PYTHONPATH=$PWD taskset -c $CORES .venv/bin/python sim/gyrator_core/maps.py --netlist $NL --view schematic --only tt/1.62 --run-root $PWD/build/fz_sp/r${R}_tt_1p62 --figures $PWD/build/fzfig_r${R}_tt_1p62.json --out $PWD/build/fz_r${R}_tt_1p62.json > build/fz_r${R}_tt_1p62.log 2>&1
cp build/fzfig_r${R}_tt_1p62.json build/fzfig_r${R}_mc.json
PYTHONPATH=$PWD taskset -c $CORES .venv/bin/python sim/gyrator_core/mc.py --netlist $NL --maps $PWD/build/fz_r${R}_tt_1p62.json --view schematic --figures $PWD/build/fzfig_r${R}_mc.json --out $PWD/build/fz_r${R}_mc > build/fz_r${R}_mc.log 2>&1
grep mc_pass_seeds build/fz_r${R}_mc.log
