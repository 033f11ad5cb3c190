mobile-downmix match with the drawn rfin: differential input impedance and S11 with the termination switched in
.include ../build/netlist/core.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/loin.spice
.include ../build/netlist/sfbuf.spice
.include ../build/netlist/servo.spice
.include ../spice/downmix.spice
.include match.inc
.end
