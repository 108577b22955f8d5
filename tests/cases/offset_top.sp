* cells of the enumeration test
.include "offset_netlist.sp"
.include "offset_netlist.sp"
