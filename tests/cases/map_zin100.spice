* map_zin100: gyrator_core Zin at f0 over a list of code points, every point in ONE ngspice process
* (sim/gyrator_core/maps.py: the trim x C1 x C2 map, the fixed-trim maps, the C1 refinement and
* the dense C2 line of each final code, i.e. the C2-invariance bench).
* Method: 1 A AC (0 DC) into `in`, return vss; Z(f0) = V(in) / 1 A at f0 = ${F0} Hz.  Each code is
* set with `alter` (C1 per line, C2 by a `foreach` loop over the line's values: the capacitors
* inside XDUT; trim, band: the bias emulation's sources,
* sim/gyrator_core/dut.py code_lines); an operating point with the supply current (core VDD + bias
* VDDB) is printed at every new band / trim.  `destroy all` after each point: ngspice keeps every
* plot, and without it each point gets slower.
${HEADER}
IAC 0 in dc 0 ac 1
.control
${POINTS}
.endc
.end
*@block op
${CODE}
op
${IDD}
destroy all
*@endblock
*@block line
${CODE_C1}
foreach c2v ${C2S}
${CODE_C2}
ac lin 1 ${F0} ${F0}
let zr = real(v(in))
let zi = imag(v(in))
echo PT ${K} $$c2v $$&zr $$&zi
destroy all
end
*@endblock
