mobile-downmix match: differential input impedance and S11 with the termination switched in
.include ../spice/downmix.spice
.include match.inc
.end
