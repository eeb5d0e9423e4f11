* trim bench netlist that lacks the clock buffer
.subckt comparator INP INN REFP REFN CLK VTRIMP VTRIMN VBN VBP VBPC OUT OUTB VDD VSS
.ends comparator
.subckt trim_dac B3 B2 B1 B0 HALF VTRIMP VTRIMN VREFP VREFN VDD VSS
.ends trim_dac
.subckt quantizer_ladder VREFP VREFN T5 T6 T7 VCM T9 T10 T11 VSS
.ends quantizer_ladder
.subckt quantizer_bias IBIAS VBP VBPC VCM VDD VSS
.ends quantizer_bias
.subckt bias VREFP VREFN IB_OTA1 IB_OTA2 IB_QUANT VBP VBPC VBN VBNC VBPE VBPCE VBNE VBNCE VDD VSS
.ends bias
