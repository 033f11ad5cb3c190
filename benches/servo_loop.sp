mobile-downmix servo loop: loop gain of the zero-IF servo with the quad held static
.include ../spice/downmix.spice
.include servo_loop.inc
.end
