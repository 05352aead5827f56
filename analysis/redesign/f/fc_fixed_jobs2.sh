# fc study: trim scan at C1 9.630 pF, C2 3.025 pF (code A's C1 / C2), plain schematic tt 1.8 V, RS2 650 and 900
cd /work/main
for n in fc_r650w fc_r900; do
  for t in -50 -46 -42 -38 -34 -30 -26; do
    analysis/redesign/f/fc_fixed.sh $n T$(echo $t | tr -d -) ${t}e-6 9.63048106582e-12 3.02494088208e-12
  done
done
