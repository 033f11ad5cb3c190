mobile-downmix startup with the drawn bias: bias settling after a supply ramp, with every block that the bias feeds
.include ../build/netlist/core.spice
.include ../build/netlist/rfin.spice
.include ../build/netlist/loin.spice
.include ../build/netlist/sfbuf.spice
.include ../build/netlist/servo.spice
.include ../spice/downmix.spice
.include startup.inc
.end
