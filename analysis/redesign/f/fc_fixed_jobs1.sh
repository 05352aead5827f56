cd /work/main
for n in fc_r650w fc_r700c24 fc_r740c24 fc_r775 fc_r900 fc_r1300; do
  [ -f build/study_d/fc_fixed/${n}_A/ana_ac.json ] || analysis/redesign/f/fc_fixed.sh $n A -5.46288994731e-05 9.63048106582e-12 3.02494088208e-12
  analysis/redesign/f/fc_fixed.sh $n B -2.02217388533e-05 1.19634878068e-11 3.3978616209e-12
  analysis/redesign/f/fc_fixed.sh $n C -2.33504345278e-05 1.482224196e-11 4.95902604704e-12
done
