mobile-downmix servo loop with the drawn servo: loop gain of the zero-IF servo with the quad held static
.include ../build/netlist/core.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/rfin.spice
.include ../build/netlist/loin.spice
.include ../build/netlist/sfbuf.spice
.include ../spice/downmix.spice
.include servo_loop.inc
.end
