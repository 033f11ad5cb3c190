v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -260 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} 60 60 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} 60 -160 0 0 {name=p3 lab=in sim_pinnumber=3}
C {devices/opin.sym} 560 -100 0 0 {name=p4 lab=out sim_pinnumber=4}
C {devices/ipin.sym} 60 -40 0 0 {name=p5 lab=vb_sf sim_pinnumber=5}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MF
L=0.3
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {follower, 150 ua; large for its flicker} 232 -128 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MS
L=0.5
W=60
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {sink, 15x the reference} 232 -8 0 0 0.2 0.2 {}
N 60 -260 220 -260 {lab=vdd}
N 220 -260 220 -190 {lab=vdd}
N 60 60 220 60 {lab=vss}
N 220 -10 220 60 {lab=vss}
N 60 -160 120 -160 {lab=in}
N 120 -160 180 -160 {lab=in}
N 60 -40 180 -40 {lab=vb_sf}
N 220 -130 220 -100 {lab=out}
N 220 -100 220 -70 {lab=out}
N 220 -100 440 -100 {lab=out}
N 440 -100 560 -100 {lab=out}
N 220 -160 240 -160 {lab=vss}
C {devices/lab_pin.sym} 240 -160 0 1 {name=l1 sig_type=std_logic lab=vss}
N 220 -40 240 -40 {lab=vss}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l2 sig_type=std_logic lab=vss}
