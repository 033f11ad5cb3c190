v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -400 -300 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=en sim_pinnumber=3}
C {devices/opin.sym} 1640 -800 0 0 {name=p3 lab=vb_rf sim_pinnumber=4}
C {devices/opin.sym} 1640 -760 0 0 {name=p4 lab=vb_lo sim_pinnumber=5}
C {devices/opin.sym} 1640 -720 0 0 {name=p5 lab=vb_sf sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -820 0 0 {name=MS2
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {weak pull-up, under 1 ua} -228 -788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 -640 0 0 {name=MS3
L=1
W=50
nf=5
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
T {copies mna, pulls st low} -228 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 -730 0 0 {name=MS1
L=1
W=1
nf=1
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
T {off once running} -48 -665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -820 0 1 {name=MPa
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {mirror, lvt for headroom} 50 -788 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -820 0 0 {name=MPb
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {mirror reference side} 532 -788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -640 0 1 {name=MNa
L=1
W=50
nf=5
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
T {unit device, weak inversion} 30 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -640 0 0 {name=MNb
L=1
W=400
nf=40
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
T {k = 8, body at vss} 532 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 520 -450 2 1 {name=Rb
L=68
model=res_high_po_2p85
spiceprefix=X
mult=1}
T {7.9 kohm sets 10 ua} 535 -418 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -820 0 0 {name=MPrf
L=1
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {40 ua to the rf replica, for wake} 832 -788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -640 0 0 {name=MNrf
L=0.15
W=48
nf=8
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
T {8 fingers of m1, n = 5} 832 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 -450 2 1 {name=Rrf
L=13.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {5 times rdeg} 835 -418 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -820 0 0 {name=MPlo
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 ua to the quad replica} 1132 -788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -640 0 0 {name=MNq
L=0.26
W=10
nf=1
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
T {one finger of a quad device} 1132 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -520 0 0 {name=MNr2
L=0.15
W=12
nf=1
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
T {one m1 finger, pair vds} 1132 -488 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1120 -390 2 1 {name=Rq
L=60
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {20 times rdeg} 1135 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -820 0 0 {name=MPsf
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 ua to the sink reference} 1432 -788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -640 0 0 {name=MNsf
L=0.5
W=4
nf=1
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
T {1/15 of a follower sink} 1432 -608 0 0 0.2 0.2 {}
N -400 -900 -240 -900 {lab=vdd}
N -240 -900 220 -900 {lab=vdd}
N 220 -900 520 -900 {lab=vdd}
N 520 -900 820 -900 {lab=vdd}
N 820 -900 1120 -900 {lab=vdd}
N 1120 -900 1420 -900 {lab=vdd}
C {devices/lab_pin.sym} -240 -850 0 1 {name=l75 sig_type=std_logic lab=st_supply}
N 220 -850 220 -900 {lab=vdd}
N 520 -850 520 -900 {lab=vdd}
N 820 -850 820 -900 {lab=vdd}
N 1120 -850 1120 -900 {lab=vdd}
N 1420 -850 1420 -900 {lab=vdd}
N -400 -300 -240 -300 {lab=vss}
N -240 -300 220 -300 {lab=vss}
N 220 -300 520 -300 {lab=vss}
N 520 -300 820 -300 {lab=vss}
N 820 -300 1120 -300 {lab=vss}
N 1120 -300 1420 -300 {lab=vss}
N -240 -610 -240 -300 {lab=vss}
N 220 -610 220 -300 {lab=vss}
N 520 -420 520 -300 {lab=vss}
N 820 -420 820 -300 {lab=vss}
N 1120 -360 1120 -300 {lab=vss}
N 1420 -610 1420 -300 {lab=vss}
N -240 -790 -240 -730 {lab=st}
N -240 -730 -240 -670 {lab=st}
N -240 -730 -100 -730 {lab=st}
C {devices/lab_pin.sym} -240 -730 0 0 {name=l1 sig_type=std_logic lab=st}
N -280 -820 -320 -820 {lab=vss}
C {devices/lab_pin.sym} -320 -820 0 0 {name=l2 sig_type=std_logic lab=vss}
N -280 -640 -320 -640 {lab=vn}
C {devices/lab_pin.sym} -320 -640 0 0 {name=l3 sig_type=std_logic lab=vn}
N -60 -760 -60 -780 {lab=vp}
C {devices/lab_pin.sym} -60 -780 0 1 {name=l4 sig_type=std_logic lab=vp}
N -60 -700 -60 -680 {lab=vn}
C {devices/lab_pin.sym} -60 -680 0 1 {name=l5 sig_type=std_logic lab=vn}
N 260 -820 460 -820 {lab=vp}
N 460 -820 480 -820 {lab=vp}
N 460 -820 460 -760 {lab=vp}
N 460 -760 520 -760 {lab=vp}
N 520 -790 520 -760 {lab=vp}
N 520 -760 520 -670 {lab=vp}
C {devices/lab_pin.sym} 460 -760 0 0 {name=l6 sig_type=std_logic lab=vp}
N 220 -790 220 -700 {lab=vn}
N 220 -700 220 -670 {lab=vn}
N 220 -700 280 -700 {lab=vn}
N 280 -700 280 -640 {lab=vn}
N 260 -640 280 -640 {lab=vn}
N 280 -640 480 -640 {lab=vn}
C {devices/lab_pin.sym} 280 -700 0 1 {name=l7 sig_type=std_logic lab=vn}
N 520 -610 520 -550 {lab=vr}
N 520 -550 520 -480 {lab=vr}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l8 sig_type=std_logic lab=vr}
N 780 -820 740 -820 {lab=vp}
C {devices/lab_pin.sym} 740 -820 0 0 {name=l9 sig_type=std_logic lab=vp}
N 820 -790 820 -730 {lab=vb_rf}
N 820 -730 820 -670 {lab=vb_rf}
N 820 -730 760 -730 {lab=vb_rf}
N 760 -730 760 -640 {lab=vb_rf}
N 760 -640 780 -640 {lab=vb_rf}
N 820 -730 860 -730 {lab=vb_rf}
C {devices/lab_pin.sym} 860 -730 0 1 {name=l10 sig_type=std_logic lab=vb_rf}
N 1080 -820 1040 -820 {lab=vp}
C {devices/lab_pin.sym} 1040 -820 0 0 {name=l11 sig_type=std_logic lab=vp}
N 1120 -790 1120 -730 {lab=vb_lo}
N 1120 -730 1120 -670 {lab=vb_lo}
N 1120 -730 1060 -730 {lab=vb_lo}
N 1060 -730 1060 -640 {lab=vb_lo}
N 1060 -640 1080 -640 {lab=vb_lo}
N 1120 -730 1160 -730 {lab=vb_lo}
C {devices/lab_pin.sym} 1160 -730 0 1 {name=l12 sig_type=std_logic lab=vb_lo}
N 1380 -820 1340 -820 {lab=vp}
C {devices/lab_pin.sym} 1340 -820 0 0 {name=l13 sig_type=std_logic lab=vp}
N 1420 -790 1420 -730 {lab=vb_sf}
N 1420 -730 1420 -670 {lab=vb_sf}
N 1420 -730 1360 -730 {lab=vb_sf}
N 1360 -730 1360 -640 {lab=vb_sf}
N 1360 -640 1380 -640 {lab=vb_sf}
N 1420 -730 1460 -730 {lab=vb_sf}
C {devices/lab_pin.sym} 1460 -730 0 1 {name=l14 sig_type=std_logic lab=vb_sf}
N 820 -610 820 -550 {lab=srf}
N 820 -550 820 -480 {lab=srf}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l15 sig_type=std_logic lab=srf}
N 1120 -610 1120 -580 {lab=dq}
N 1120 -580 1120 -550 {lab=dq}
N 1120 -580 1060 -580 {lab=dq}
N 1060 -580 1060 -520 {lab=dq}
N 1060 -520 1080 -520 {lab=dq}
C {devices/lab_pin.sym} 1060 -580 0 0 {name=l16 sig_type=std_logic lab=dq}
N 1120 -490 1120 -460 {lab=sq}
N 1120 -460 1120 -420 {lab=sq}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l17 sig_type=std_logic lab=sq}
N -240 -820 -220 -820 {lab=vdd}
C {devices/lab_pin.sym} -220 -820 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 520 -820 540 -820 {lab=vdd}
C {devices/lab_pin.sym} 540 -820 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 820 -820 840 -820 {lab=vdd}
C {devices/lab_pin.sym} 840 -820 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1120 -820 1140 -820 {lab=vdd}
C {devices/lab_pin.sym} 1140 -820 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1420 -820 1440 -820 {lab=vdd}
C {devices/lab_pin.sym} 1440 -820 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 220 -820 200 -820 {lab=vdd}
C {devices/lab_pin.sym} 200 -820 0 0 {name=l23 sig_type=std_logic lab=vdd}
N -240 -640 -220 -640 {lab=vss}
C {devices/lab_pin.sym} -220 -640 0 1 {name=l24 sig_type=std_logic lab=vss}
N -60 -730 -40 -730 {lab=vss}
C {devices/lab_pin.sym} -40 -730 0 1 {name=l25 sig_type=std_logic lab=vss}
N 520 -640 540 -640 {lab=vss}
C {devices/lab_pin.sym} 540 -640 0 1 {name=l26 sig_type=std_logic lab=vss}
N 820 -640 840 -640 {lab=vss}
C {devices/lab_pin.sym} 840 -640 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1120 -640 1140 -640 {lab=vss}
C {devices/lab_pin.sym} 1140 -640 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1120 -520 1140 -520 {lab=vss}
C {devices/lab_pin.sym} 1140 -520 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1420 -640 1440 -640 {lab=vss}
C {devices/lab_pin.sym} 1440 -640 0 1 {name=l30 sig_type=std_logic lab=vss}
N 220 -640 200 -640 {lab=vss}
C {devices/lab_pin.sym} 200 -640 0 0 {name=l31 sig_type=std_logic lab=vss}
N 500 -450 480 -450 {lab=vss}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l32 sig_type=std_logic lab=vss}
N 800 -450 780 -450 {lab=vss}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1100 -390 1080 -390 {lab=vss}
C {devices/lab_pin.sym} 1080 -390 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 -1000 0 1 {name=l38 sig_type=std_logic lab=en}
N -400 -1000 -340 -1000 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -260 -1200 0 0 {name=MPinv
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {en_b inverter, minimum size} -228 -1168 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 -1230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 -1170 0 1 {name=l40 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -280 -1200 0 0 {name=l41 sig_type=std_logic lab=en}
N -240 -1200 -220 -1200 {lab=vdd}
C {devices/lab_pin.sym} -220 -1200 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -260 -1100 0 0 {name=MNinv
L=0.15
W=0.5
nf=1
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
T {inverter pull-down} -228 -1068 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -240 -1130 0 1 {name=l43 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -240 -1070 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -1100 0 0 {name=l45 sig_type=std_logic lab=en}
N -240 -1100 -220 -1100 {lab=vss}
C {devices/lab_pin.sym} -220 -1100 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -60 -1200 0 0 {name=MPstart
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {stops the start-up pull-up} -28 -1168 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -1230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -1170 0 1 {name=l48 sig_type=std_logic lab=st_supply}
C {devices/lab_pin.sym} -80 -1200 0 0 {name=l49 sig_type=std_logic lab=en_b}
N -40 -1200 -20 -1200 {lab=vdd}
C {devices/lab_pin.sym} -20 -1200 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 -1200 0 0 {name=MPdown
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {mirror gate to vdd} 172 -1168 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -1230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 -1170 0 1 {name=l52 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 120 -1200 0 0 {name=l53 sig_type=std_logic lab=en}
N 160 -1200 180 -1200 {lab=vdd}
C {devices/lab_pin.sym} 180 -1200 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -1100 0 0 {name=MNdown_vn
L=0.15
W=1
nf=1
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
T {vn to vss} 372 -1068 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -1130 0 1 {name=l55 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 360 -1070 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -1100 0 0 {name=l57 sig_type=std_logic lab=en_b}
N 360 -1100 380 -1100 {lab=vss}
C {devices/lab_pin.sym} 380 -1100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1100 0 0 {name=MNdown_st
L=0.15
W=1
nf=1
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
T {start-up node to vss} 572 -1068 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -1130 0 1 {name=l59 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 560 -1070 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -1100 0 0 {name=l61 sig_type=std_logic lab=en_b}
N 560 -1100 580 -1100 {lab=vss}
C {devices/lab_pin.sym} 580 -1100 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -1100 0 0 {name=MNdown_rf
L=0.15
W=1
nf=1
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
T {vb_rf to vss} 772 -1068 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 -1130 0 1 {name=l63 sig_type=std_logic lab=vb_rf}
C {devices/lab_pin.sym} 760 -1070 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -1100 0 0 {name=l65 sig_type=std_logic lab=en_b}
N 760 -1100 780 -1100 {lab=vss}
C {devices/lab_pin.sym} 780 -1100 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 -1100 0 0 {name=MNdown_lo
L=0.15
W=1
nf=1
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
T {vb_lo to vss} 972 -1068 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -1130 0 1 {name=l67 sig_type=std_logic lab=vb_lo}
C {devices/lab_pin.sym} 960 -1070 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -1100 0 0 {name=l69 sig_type=std_logic lab=en_b}
N 960 -1100 980 -1100 {lab=vss}
C {devices/lab_pin.sym} 980 -1100 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -1100 0 0 {name=MNdown_sf
L=0.15
W=1
nf=1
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
T {vb_sf to vss} 1172 -1068 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 -1130 0 1 {name=l71 sig_type=std_logic lab=vb_sf}
C {devices/lab_pin.sym} 1160 -1070 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -1100 0 0 {name=l73 sig_type=std_logic lab=en_b}
N 1160 -1100 1180 -1100 {lab=vss}
C {devices/lab_pin.sym} 1180 -1100 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=MDr
L=1
W=200
nf=20
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mnb's twenty dummy fingers, on vss} 1032 -188 0 0 0.2 0.2 {}
N 1020 -250 1020 -270 {lab=vr}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l35 sig_type=std_logic lab=vr}
N 980 -220 960 -220 {lab=vss}
C {devices/lab_pin.sym} 960 -220 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1020 -220 1040 -220 {lab=vss}
C {devices/lab_pin.sym} 1040 -220 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1020 -190 1020 -170 {lab=vss}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=MDn
L=1
W=50
nf=5
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mna's five, the same} 1232 -188 0 0 0.2 0.2 {}
N 1220 -250 1220 -270 {lab=vn}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l77 sig_type=std_logic lab=vn}
N 1180 -220 1160 -220 {lab=vss}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l78 sig_type=std_logic lab=vss}
N 1220 -220 1240 -220 {lab=vss}
C {devices/lab_pin.sym} 1240 -220 0 1 {name=l79 sig_type=std_logic lab=vss}
N 1220 -190 1220 -170 {lab=vss}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -220 0 0 {name=MDp
L=1
W=20
nf=2
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {mpb's two dummy fingers, on vdd} 1432 -188 0 0 0.2 0.2 {}
N 1420 -250 1420 -270 {lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 1380 -220 1360 -220 {lab=vdd}
C {devices/lab_pin.sym} 1360 -220 0 0 {name=l82 sig_type=std_logic lab=vdd}
N 1420 -220 1440 -220 {lab=vdd}
C {devices/lab_pin.sym} 1440 -220 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1420 -190 1420 -170 {lab=vp}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l84 sig_type=std_logic lab=vp}
