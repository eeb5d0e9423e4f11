* trim bench netlist that lacks the ladder and bias cells
.subckt comparator INP INN REFP REFN CLK VTRIMP VTRIMN VBN VBP VBPC OUT OUTB VDD VSS
.ends comparator
.subckt trim_dac B3 B2 B1 B0 HALF VTRIMP VTRIMN VREFP VREFN VDD VSS
.ends trim_dac
