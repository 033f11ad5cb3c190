mobile-downmix conversion: gain at 915 MHz and 1.5 GHz from the operating point
.include ../spice/downmix.spice
.include conversion.inc
.end
