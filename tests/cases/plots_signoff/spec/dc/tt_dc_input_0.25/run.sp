* dc testbench deck, as far as the plots read it
.param vdd=1.8
.param dc_input=0.25
.end
