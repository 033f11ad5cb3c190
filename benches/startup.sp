mobile-downmix startup: bias settling after a supply ramp, with every block that the bias feeds
.include ../spice/downmix.spice
.include startup.inc
.end
