* test input for girt/spice.py: the cell the divider deck includes, also held by the netlist
.subckt divider_cell a b
rtop a b 1k
.ends
