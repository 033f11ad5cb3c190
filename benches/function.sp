mobile-downmix function: power-up, conversion gain and supply power
.include ../spice/downmix.spice
.include power_up.inc
.end
