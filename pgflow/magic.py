"""Magic script pieces shared by the DRC, LVS-extraction and PEX runners."""

#: Read the GDS, refuse a missing top cell (Magic would silently create an empty one and report
#: it clean), load it and print its box; %(gds)s and %(top)s are filled by the caller.
LOAD_CELL_TCL = r"""
gds read {%(gds)s}
if {[lsearch -exact [cellname list allcells] {%(top)s}] < 0} {
    puts "PG_NOCELL"
    quit -noprompt
}
load {%(top)s}
select top cell
puts "PG_BOX [box values]"
"""
