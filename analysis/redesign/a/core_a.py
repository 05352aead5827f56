"""Strategy A sizes of the issue-6 study core (same topology as analysis/redesign/core.py).

What changed against analysis/redesign/core.py (README.md in this folder says why):
- the gm split of analysis/core_model.py's exploration: gm1 = gm2 small (M1/M2 at 300 uA), gm3 about
  gm2 / 2 (M3 at 150 uA), gm5 = gm6 = gm9 large (700 uA) so that the C2 term of eq. 5 can beat the
  static Rloss; Zin scales as 1/gm7 (band 2 doubles gm7);
- fewer, narrower fingers on v1/v2/v3 (M1, M2, M3, M5, MP2), long L only on M2 and on M6 = M9 (gds);
- the port unloaded: MPI carries only I7, M3 smaller (CC3 divides against a smaller Cgs3), CC3 1 pF.
"""
from __future__ import annotations

import copy

from analysis.redesign.core import NFET_L, PFET_L, fet_line, replica  # noqa: F401  (reuse)

FETS = {
    "M1":   (NFET_L, "v1", "g1", "vss", "vss", 8.0, 0.15, 2),
    "M2":   (NFET_L, "v2", "vb2", "v1", "v1", 12.0, 0.3, 2),
    "M3":   (PFET_L, "vss", "g3", "v2", "v2", 20.0, 0.35, 4),
    "M5":   (NFET_L, "vdd", "vdd", "v3", "v3", 20.0, 0.15, 4),
    "M6":   (NFET_L, "v4", "g6", "vss", "vss", 50.0, 0.3, 10),
    "M9":   (NFET_L, "v3", "g9", "v4", "v4", 50.0, 0.3, 10),
    "M4":   (NFET_L, "in", "v2", "e", "e", 50.0, 0.15, 10),
    "M7":   (NFET_L, "e", "v4", "vss", "vss", 50.0, 0.15, 10),
    "M4B":  (NFET_L, "in", "v2", "eb", "eb", 50.0, 0.15, 10),
    "M7B":  (NFET_L, "eb", "v4", "swn", "vss", 50.0, 0.15, 10),
    "MSW":  (NFET_L, "swn", "band", "vss", "vss", 60.0, 0.15, 12),
    "MP2":  (PFET_L, "v2", "vbp", "vdd", "vdd", 40.0, 0.35, 4),
    "MPI":  (PFET_L, "in", "vbp", "vdd", "vdd", 90.0, 0.35, 9),
    "MPIB": (PFET_L, "in", "vbp", "pswn", "vdd", 90.0, 0.35, 9),
    "MPSW": (PFET_L, "pswn", "bandn", "vdd", "vdd", 60.0, 0.35, 6),
    "MTN":  (NFET_L, "v3", "vtn", "vss", "vss", 2.0, 1.0, 1),
    "MTP":  (PFET_L, "v3", "vtp", "vdd", "vdd", 2.0, 1.0, 1),
}
PASSIVES = {
    "CC1": ("g1", "v3", 2e-12),
    "CC6": ("g6", "v1", 2e-12),
    "CC3": ("in", "g3", 1e-12),
    "RB1": ("vbn1", "g1", 200e3),
    "RB6": ("vbn6", "g6", 200e3),
    "RB3": ("vg3", "g3", 200e3),
    "CC9": ("g9", "v2", 2e-12),
    "RT9": ("in", "g9", 300e3),
    "RU9": ("vdd", "g9", 200e3),
}
BIAS = {
    "I1": 300e-6,
    "I6": 700e-6,
    "IMP2": 450e-6,
    "V1_LEVEL": 0.30,
    "VG3": 0.40,
}


def sizes_copy() -> tuple[dict, dict, dict]:
    return copy.deepcopy(FETS), copy.deepcopy(PASSIVES), copy.deepcopy(BIAS)
