# Supply drop at the devices (issue 7 target: < 5 mV at full current)

Measured on an R+C extraction that keeps the resistance of vdd and vss (every other net's left out,
Magic `extresist ignore`; 103k resistors), tt 1.8 V, band 2, trim -19 uA, Idd 3.44 mA: the lowest
vdd sub-node at a device terminal and the highest vss one, per device.

| device (terminal on the rail) | drop |
|---|---|
| MP2 / MPI sources (pfet 5 um fingers, vdd) | 16.9 mV |
| M6 source (nfet 20 um fingers, vss) | 15.4 mV |
| MPIB / MRB sources (vdd) | 13.2 mV |
| M3 drain (vss) | 11.9 mV |
| M7 source (vss) | 10.3 mV |
| M1 source (vss) | 9.4 mV |
| MTP, MTN, M5 drain | 6.8 - 8.2 mV |
| MOS capacitors | < 3.5 mV |

| # | what was tried | worst drop |
|---|---|---|
| 1 | block rings 0.8 um met1 with met3 rails (3 um) over their bottom bands, met3 trunks (6 um) on the left (vss) and right (vdd) edges, source ties as met2 bars with via1 + via2 at the band | 16.9 mV |

Not met.  Most of the drop sits between the rail and the fingers: the thin met1 source strap under
each device (0.29 um, tens of squares), one via1 per tie bar, the li columns of long fingers (M6's
20 um).  What is left to try: a met2 source strap over the fingers with a via1 on every source
column, via2 from it straight to a met3 rail over the device row (not only at the ring band), and
M6's fingers contacted from both ends.
