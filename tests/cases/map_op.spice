* map_op: the operating point of gyrator_core at one code (the middle of the trim range, and after
* the map the middle target's band and trim), every node voltage printed (sim/gyrator_core/maps.py
* turns them into `.nodeset` lines for every later deck of the condition).  Why: inside a control loop each `ac` / `tran` solves its operating point again,
* and from the previous state this netlist's Newton iteration fails and falls back to gmin
* stepping at every point (slow), which at ss 1.8 V once landed on the core's second DC state
* (Idd 0.75 mA instead of 3.4 mA, "singular matrix" at xdut.g9).  The fresh first solve
* converges directly; seeded with it, every later solve near that code does too.
${HEADER}
IAC 0 in dc 0 ac 1
.control
${CODE}
op
${IDD}
print all
.endc
.end
