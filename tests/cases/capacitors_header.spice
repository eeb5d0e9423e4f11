* capacitors_header.spice  corner parameters for the capacitance test
.param vdd=1.8
.param vrefp=1.4
.param vrefn=0.4
