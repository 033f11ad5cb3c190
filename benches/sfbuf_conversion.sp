mobile-downmix conversion with the followers drawn: gain at 915 MHz and 1.5 GHz from the operating point
.include ../build/netlist/core.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/rfin.spice
.include ../build/netlist/loin.spice
.include ../build/netlist/servo.spice
.include ../spice/downmix.spice
.include conversion.inc
.end
