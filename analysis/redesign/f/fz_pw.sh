#!/bin/bash
# Study F part fz: the plain schematic with 500 ohm between CC6 and v1 (fd's sch_fd500 netlist) in a copy of fd_r450 with
# codes c1_max = c2_max = 16 pF (sed on its design yaml), HEAD's maps.py / mc.py: maps at tt 1.62 V and the Monte Carlo there.
# (the plain netlist touched after the yaml edit: maps refuse a netlist older than the design yaml; the codes are not in the netlist)
cd /work/main/build/study_d/fz_pw500/repo
NL=$PWD/build/gyrator_core/gyrator_core.sch_fd500.spice
PYTHONPATH=$PWD taskset -c 0,1 .venv/bin/python sim/gyrator_core/maps.py --netlist $NL --view schematic --only tt/1.62 --run-root $PWD/build/fz_sp/tt_1p62 --figures $PWD/build/fzfig_tt_1p62.json --out $PWD/build/fz_tt_1p62.json > build/fz_tt_1p62.log 2>&1
cp build/fzfig_tt_1p62.json build/fzfig_mc.json
PYTHONPATH=$PWD taskset -c 0,1 .venv/bin/python sim/gyrator_core/mc.py --netlist $NL --maps $PWD/build/fz_tt_1p62.json --view schematic --figures $PWD/build/fzfig_mc.json --out $PWD/build/fz_mc > build/fz_mc.log 2>&1
grep mc_pass_seeds build/fz_mc.log
