"""DELIBERATE TEST BUG (a planted fault, tests/test_flow_schpar.py): a copy of the flow's sch_par_x view
(pgflow/schpar.py, the layout as drawn) with ONE net's resistance removed -- every `RP_<net>_<k>`
resistor of the net deleted and each of its terminal nodes (`<net>__<device>_<role>`, the star centre
`<net>__x`) merged into the net itself -- as a reduction that lost a net's resistors would write it.
sim/gyrator_core/view_check.py must find the copy in disagreement with the R+C view.

NET: v3, M5's source (a common-gate source), M9's drain, the trim devices, RS2 and CC1's bottom plate:
its resistance in the landed layout moves Rloss by several ohms at the 60 nH code."""
from __future__ import annotations

import re

NET = "v3"


def plant(text: str, net: str = NET) -> str:
    rp = re.compile(rf"^RP_{re.escape(net)}_\d+ .*\n", re.M | re.I)
    n = len(rp.findall(text))
    if n == 0:
        raise RuntimeError(f"no RP_{net}_* resistor in the view: the fault would be a no-op")
    out = rp.sub("", text)
    node = re.compile(rf"(?<![\w#.]){re.escape(net)}__\w+", re.I)
    if not node.search(out):
        raise RuntimeError(f"no {net}__* node in the view")
    out = node.sub(net, out)
    return f"* DELIBERATE TEST BUG (tests/cases/sch_par_x_no_r.py): {n} resistors of net {net} removed\n" + out
