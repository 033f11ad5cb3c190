mobile-downmix function with the drawn core: power-up, conversion gain and supply power
.include ../build/netlist/bias.spice
.include ../build/netlist/rfin.spice
.include ../build/netlist/loin.spice
.include ../build/netlist/sfbuf.spice
.include ../build/netlist/servo.spice
.include ../spice/downmix.spice
.include power_up.inc
.end
