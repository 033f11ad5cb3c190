v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 180 -400 0 0 {name=p1 lab=rf_p sim_pinnumber=1}
C {devices/iopin.sym} 180 -100 0 0 {name=p2 lab=rf_n sim_pinnumber=2}
C {devices/ipin.sym} 40 -270 0 0 {name=p3 lab=match sim_pinnumber=3}
C {devices/iopin.sym} 40 -20 0 1 {name=p4 lab=vss sim_pinnumber=4}
C {devices/lab_pin.sym} 40 -270 0 1 {name=l17 sig_type=std_logic lab=match}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 180 -350 0 0 {name=Rt_p[5:0]
L=3.75
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {48 ohm in six units, so that the body outweighs the heads} 195 -368 0 0 0.2 0.2 {}
T {units, not mult: ngspice drops m on the kit's resistor} 195 -348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -270 0 0 {name=Msw
L=0.15
W=110
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {110 um lvt, r_on under 10 ohm at 1.3 v of drive} 215 -238 0 0 0.2 0.2 {}
T {odd fingers, equal diffusion on both pins} 215 -218 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 180 -180 2 1 {name=Rt_n[5:0]
L=3.75
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {matched to rt_p} 195 -168 0 0 0.2 0.2 {}
N 180 -400 180 -380 {lab=rf_p}
N 180 -320 180 -310 {lab=term_p}
N 180 -310 180 -300 {lab=term_p}
C {devices/lab_wire.sym} 180 -310 0 0 {name=l11 sig_type=std_logic lab=term_p}
N 180 -240 180 -225 {lab=term_n}
N 180 -225 180 -210 {lab=term_n}
C {devices/lab_wire.sym} 180 -225 0 0 {name=l12 sig_type=std_logic lab=term_n}
N 180 -150 180 -100 {lab=rf_n}
N 140 -270 120 -270 {lab=match}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l7 sig_type=std_logic lab=match}
N 180 -270 200 -270 {lab=vss}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l8 sig_type=std_logic lab=vss}
N 160 -350 140 -350 {lab=vss}
C {devices/lab_pin.sym} 140 -350 0 0 {name=l9 sig_type=std_logic lab=vss}
N 160 -180 140 -180 {lab=vss}
C {devices/lab_pin.sym} 140 -180 0 0 {name=l10 sig_type=std_logic lab=vss}
