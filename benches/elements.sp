mobile-downmix elements: the core's passive values and the bias resistor at the corner, for the datasheet

.param vdd=1.8

* supply, unused by the passives but set by every corner
vsupply vdd 0 {vdd}
rsupply vdd 0 1meg

* capacitors at 1 MHz, sized as in cells/core.sch
vcc cc 0 dc 0 ac 1
xcc cc 0 sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 MF=2 m=2
vcdeg cdeg 0 dc 0 ac 1
xcdeg cdeg 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
vcl cl 0 dc 0 ac 1
xcl cl 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1

* resistors at their operating drops
vrdeg rdeg 0 dc 0.05
xrdeg rdeg 0 0 sky130_fd_pr__res_high_po_5p73 L=1.7 mult=1 m=1
vrl rl 0 dc 0.42
xrl rl 0 0 sky130_fd_pr__res_high_po_2p85 L=17.1 mult=1 m=1
vrb rb 0 dc 0.079
xrb rb 0 0 sky130_fd_pr__res_high_po_2p85 L=68 mult=1 m=1

.control
set num_threads=1
op
let rdeg_ohm = 0.05 / abs(i(vrdeg))
let rl_ohm = 0.42 / abs(i(vrl))
let rb_ohm = 0.079 / abs(i(vrb))
print rdeg_ohm rl_ohm rb_ohm
* kept as a variable, which the ac plot sees
set rdeg = $&rdeg_ohm
ac lin 1 1e6 1e6
let cc_ff = 1e15 * abs(i(vcc)) / (2 * pi * 1e6)
let cdeg_ff = 1e15 * abs(i(vcdeg)) / (2 * pi * 1e6)
let cl_ff = 1e15 * abs(i(vcl)) / (2 * pi * 1e6)
let zero_mhz = 1e-6 / (2 * pi * $rdeg * 1e-15 * (cdeg_ff + 2 * cc_ff))
print cc_ff cdeg_ff cl_ff zero_mhz
.endc
.end
