v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -1100 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/lab_pin.sym} -300 -1100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -300 -1060 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/lab_pin.sym} -300 -1060 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -300 -1020 0 0 {name=p3 lab=if_p sim_pinnumber=3}
C {devices/lab_pin.sym} -300 -1020 0 1 {name=l3 sig_type=std_logic lab=if_p}
C {devices/ipin.sym} -300 -980 0 0 {name=p4 lab=if_n sim_pinnumber=4}
C {devices/lab_pin.sym} -300 -980 0 1 {name=l4 sig_type=std_logic lab=if_n}
C {devices/iopin.sym} -300 -940 0 1 {name=p5 lab=out_p sim_pinnumber=5}
C {devices/lab_pin.sym} -300 -940 0 0 {name=l5 sig_type=std_logic lab=out_p}
C {devices/iopin.sym} -300 -900 0 1 {name=p6 lab=out_n sim_pinnumber=6}
C {devices/lab_pin.sym} -300 -900 0 0 {name=l6 sig_type=std_logic lab=out_n}
C {devices/ipin.sym} -300 -860 0 0 {name=p7 lab=vb_sf sim_pinnumber=7}
C {devices/lab_pin.sym} -300 -860 0 1 {name=l7 sig_type=std_logic lab=vb_sf}
C {devices/ipin.sym} -300 -820 0 0 {name=p8 lab=zif sim_pinnumber=8}
C {devices/lab_pin.sym} -300 -820 0 1 {name=l8 sig_type=std_logic lab=zif}
T {zif gate} 0 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MPinv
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
T {zif_b inverter, minimum size} 32 -968 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l10 sig_type=std_logic lab=zif}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l11 sig_type=std_logic lab=zif_b}
N 20 -1000 40 -1000 {lab=vdd}
C {devices/lab_pin.sym} 40 -1000 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MNinv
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
T {inverter pull-down} 32 -768 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l13 sig_type=std_logic lab=zif_b}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l14 sig_type=std_logic lab=zif}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l15 sig_type=std_logic lab=vss}
N 20 -800 40 -800 {lab=vss}
C {devices/lab_pin.sym} 40 -800 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 -1000 0 0 {name=MPpass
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
T {pass gate, pfet half} 282 -968 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -1030 0 1 {name=l17 sig_type=std_logic lab=vb_sf}
C {devices/lab_pin.sym} 230 -1000 0 0 {name=l18 sig_type=std_logic lab=zif_b}
C {devices/lab_pin.sym} 270 -970 0 1 {name=l19 sig_type=std_logic lab=vb_servo}
N 270 -1000 290 -1000 {lab=vdd}
C {devices/lab_pin.sym} 290 -1000 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 -800 0 0 {name=MNpass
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
T {passes vb_sf with zif high} 282 -768 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 270 -830 0 1 {name=l21 sig_type=std_logic lab=vb_servo}
C {devices/lab_pin.sym} 230 -800 0 0 {name=l22 sig_type=std_logic lab=zif}
C {devices/lab_pin.sym} 270 -770 0 1 {name=l23 sig_type=std_logic lab=vb_sf}
N 270 -800 290 -800 {lab=vss}
C {devices/lab_pin.sym} 290 -800 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -800 0 0 {name=MNoff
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
T {every current off with zif low} 532 -768 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -830 0 1 {name=l25 sig_type=std_logic lab=vb_servo}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l26 sig_type=std_logic lab=zif_b}
C {devices/lab_pin.sym} 520 -770 0 1 {name=l27 sig_type=std_logic lab=vss}
N 520 -800 540 -800 {lab=vss}
C {devices/lab_pin.sym} 540 -800 0 1 {name=l28 sig_type=std_logic lab=vss}
T {references} 750 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -1000 0 0 {name=MPdiode
L=4
W=2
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
T {pmos reference for three copies} 782 -968 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 770 -1030 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -1000 0 0 {name=l30 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 770 -970 0 1 {name=l31 sig_type=std_logic lab=bias_p}
N 770 -1000 790 -1000 {lab=vdd}
C {devices/lab_pin.sym} 790 -1000 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 -800 0 0 {name=MNbias
L=0.5
W=0.42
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
T {1.1 ua, a tenth of the sink reference} 782 -768 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 770 -830 0 1 {name=l33 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 730 -800 0 0 {name=l34 sig_type=std_logic lab=vb_servo}
C {devices/lab_pin.sym} 770 -770 0 1 {name=l35 sig_type=std_logic lab=vss}
N 770 -800 790 -800 {lab=vss}
C {devices/lab_pin.sym} 790 -800 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1000 0 0 {name=MPcascode
L=4
W=2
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
T {1.1 ua to the cascode bias} 1032 -968 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l38 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l39 sig_type=std_logic lab=cascode}
N 1020 -1000 1040 -1000 {lab=vdd}
C {devices/lab_pin.sym} 1040 -1000 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MNcascode
L=4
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
T {denser than the cascodes, so the mirror keeps about 0.18 v} 1032 -768 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l41 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l42 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1020 -800 1040 -800 {lab=vss}
C {devices/lab_pin.sym} 1040 -800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {gm1, integrator} 1250 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -1000 0 0 {name=MPtail
L=4
W=1.5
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
T {0.8 ua tail, sets f_hp near 25 khz} 1282 -968 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 -1030 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 -1000 0 0 {name=l46 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 1270 -970 0 1 {name=l47 sig_type=std_logic lab=common}
N 1270 -1000 1290 -1000 {lab=vdd}
C {devices/lab_pin.sym} 1290 -1000 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -800 0 0 {name=MP1a
L=20
W=30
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
T {1200 um2 in two units on a common centroid:} 1282 -768 0 0 0.2 0.2 {}
T {the kit's lvt pmos mismatches about 12 mv um} 1282 -748 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 -830 0 1 {name=l49 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1230 -800 0 0 {name=l50 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1270 -770 0 1 {name=l51 sig_type=std_logic lab=middle_p}
N 1270 -800 1290 -800 {lab=vdd}
C {devices/lab_pin.sym} 1290 -800 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -600 0 0 {name=MP1ca
L=1
W=150
nf=10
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
T {self-cascode, 100x the w/l of mp1:} 1282 -568 0 0 0.2 0.2 {}
T {the kit's pmos saturates near 36 v of early voltage} 1282 -548 0 0 0.2 0.2 {}
T {two units of ten fingers, interleaved with mp2c} 1282 -528 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 -630 0 1 {name=l53 sig_type=std_logic lab=middle_p}
C {devices/lab_pin.sym} 1230 -600 0 0 {name=l54 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1270 -570 0 1 {name=l55 sig_type=std_logic lab=mirror}
N 1270 -600 1290 -600 {lab=vdd}
C {devices/lab_pin.sym} 1290 -600 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -800 0 0 {name=MP2a
L=20
W=30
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
T {matched to mp1} 1682 -768 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 -830 0 1 {name=l57 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1630 -800 0 0 {name=l58 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1670 -770 0 1 {name=l59 sig_type=std_logic lab=middle_n}
N 1670 -800 1690 -800 {lab=vdd}
C {devices/lab_pin.sym} 1690 -800 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -600 0 0 {name=MP2ca
L=1
W=150
nf=10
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
T {matched to mp1c} 1682 -568 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 -630 0 1 {name=l61 sig_type=std_logic lab=middle_n}
C {devices/lab_pin.sym} 1630 -600 0 0 {name=l62 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1670 -570 0 1 {name=l63 sig_type=std_logic lab=integrator}
N 1670 -600 1690 -600 {lab=vdd}
C {devices/lab_pin.sym} 1690 -600 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -400 0 0 {name=MN3
L=1
W=8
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
T {mirror cascode} 1282 -368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 -430 0 1 {name=l65 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1230 -400 0 0 {name=l66 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1270 -370 0 1 {name=l67 sig_type=std_logic lab=foot_p}
N 1270 -400 1290 -400 {lab=vss}
C {devices/lab_pin.sym} 1290 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -200 0 0 {name=MN1a
L=20
W=8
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
T {mirror, 320 um2 in two units on a common centroid,} 1282 -168 0 0 0.2 0.2 {}
T {moderate inversion} 1282 -148 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l69 sig_type=std_logic lab=foot_p}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l70 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1270 -200 1290 -200 {lab=vss}
C {devices/lab_pin.sym} 1290 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -400 0 0 {name=MN4
L=1
W=8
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
T {matched to mn3} 1682 -368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 -430 0 1 {name=l73 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 1630 -400 0 0 {name=l74 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1670 -370 0 1 {name=l75 sig_type=std_logic lab=foot_n}
N 1670 -400 1690 -400 {lab=vss}
C {devices/lab_pin.sym} 1690 -400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -200 0 0 {name=MN2a
L=20
W=8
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
T {matched to mn1} 1682 -168 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 -230 0 1 {name=l77 sig_type=std_logic lab=foot_n}
C {devices/lab_pin.sym} 1630 -200 0 0 {name=l78 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1670 -170 0 1 {name=l79 sig_type=std_logic lab=vss}
N 1670 -200 1690 -200 {lab=vss}
C {devices/lab_pin.sym} 1690 -200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -400 0 0 {name=MNreset
L=1
W=0.42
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
T {holds the integrator at vss with zif low;} 1982 -368 0 0 0.2 0.2 {}
T {l = 1 um keeps its leakage off r_o1} 1982 -348 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1970 -430 0 1 {name=l81 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 1930 -400 0 0 {name=l82 sig_type=std_logic lab=zif_b}
C {devices/lab_pin.sym} 1970 -370 0 1 {name=l83 sig_type=std_logic lab=vss}
N 1970 -400 1990 -400 {lab=vss}
C {devices/lab_pin.sym} 1990 -400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 -200 0 0 {name=CI1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
T {c_i, 5.1 pf in three, top on the integrator} 1982 -168 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1950 -230 0 1 {name=l85 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 1950 -170 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -200 0 0 {name=CI2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2150 -230 0 1 {name=l87 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 2150 -170 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -200 0 0 {name=CI3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2350 -230 0 1 {name=l89 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 2350 -170 0 1 {name=l90 sig_type=std_logic lab=vss}
T {level shift} 2300 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -1000 0 0 {name=MPsource
L=4
W=2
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
T {1.1 ua} 2332 -968 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l92 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l93 sig_type=std_logic lab=shifted}
N 2320 -1000 2340 -1000 {lab=vdd}
C {devices/lab_pin.sym} 2340 -1000 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -800 0 0 {name=MPshift
L=1
W=40
nf=4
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
T {lifts the integrator by a pmos vsg, so that its} 2332 -768 0 0 0.2 0.2 {}
T {rest sits just above the ifs' common mode} 2332 -748 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -830 0 1 {name=l95 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 2280 -800 0 0 {name=l96 sig_type=std_logic lab=integrator}
C {devices/lab_pin.sym} 2320 -770 0 1 {name=l97 sig_type=std_logic lab=vss}
N 2320 -800 2340 -800 {lab=vdd}
C {devices/lab_pin.sym} 2340 -800 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {gm2, correction pair} 2650 -1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2650 -800 0 0 {name=MCp
L=1
W=5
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
T {lvt against mcn's nfet_01v8, so that the} 2682 -768 0 0 0.2 0.2 {}
T {shifted gate rests about 0.1 v below common} 2682 -748 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 -830 0 1 {name=l99 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2630 -800 0 0 {name=l100 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 2670 -770 0 1 {name=l101 sig_type=std_logic lab=source_p}
N 2670 -800 2690 -800 {lab=vss}
C {devices/lab_pin.sym} 2690 -800 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3050 -800 0 0 {name=MCn
L=1
W=10
nf=2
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
T {gate on gm1's tail node, which carries} 3082 -768 0 0 0.2 0.2 {}
T {the ifs' common mode and no difference} 3082 -748 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3070 -830 0 1 {name=l103 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 3030 -800 0 0 {name=l104 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 3070 -770 0 1 {name=l105 sig_type=std_logic lab=source_n}
N 3070 -800 3090 -800 {lab=vss}
C {devices/lab_pin.sym} 3090 -800 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2670 -600 0 0 {name=Rp
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {6.5 kohm, gm2 near 80 us for 30 mv of range} 2685 -568 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2670 -630 0 1 {name=l107 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 2670 -570 0 1 {name=l108 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2650 -600 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3070 -600 0 0 {name=Rn
L=6
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {matched to rp} 3085 -568 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3070 -630 0 1 {name=l110 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 3070 -570 0 1 {name=l111 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3050 -600 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -400 0 0 {name=MNtail
L=0.5
W=9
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
T {i_c 25 ua, 2.25x the sink reference} 2882 -368 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2870 -430 0 1 {name=l113 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2830 -400 0 0 {name=l114 sig_type=std_logic lab=vb_servo}
C {devices/lab_pin.sym} 2870 -370 0 1 {name=l115 sig_type=std_logic lab=vss}
N 2870 -400 2890 -400 {lab=vss}
C {devices/lab_pin.sym} 2890 -400 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3850 -800 0 0 {name=Rsense_p
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kohm: hides gm1's 2.7 pf from the if pin,} 3865 -768 0 0 0.2 0.2 {}
T {a pole near 0.6 mhz in the loop} 3865 -748 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3850 -830 0 1 {name=l125 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 3850 -770 0 1 {name=l126 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 3830 -800 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4150 -800 0 0 {name=Rsense_n
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {matched to rsense_p} 4165 -768 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4150 -830 0 1 {name=l128 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 4150 -770 0 1 {name=l129 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 4130 -800 0 0 {name=l130 sig_type=std_logic lab=vss}
T {second units and dummies} 1250 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 200 0 0 {name=MP1b
L=20
W=30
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
T {second unit of mp1} 1282 232 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 170 0 1 {name=l131 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l132 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1270 230 0 1 {name=l133 sig_type=std_logic lab=middle_p}
N 1270 200 1290 200 {lab=vdd}
C {devices/lab_pin.sym} 1290 200 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 200 0 0 {name=MP2b
L=20
W=30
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
T {second unit of mp2} 1682 232 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 170 0 1 {name=l135 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1630 200 0 0 {name=l136 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1670 230 0 1 {name=l137 sig_type=std_logic lab=middle_n}
N 1670 200 1690 200 {lab=vdd}
C {devices/lab_pin.sym} 1690 200 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 400 0 0 {name=MP1cb
L=1
W=150
nf=10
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
T {second unit of mp1c} 1282 432 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 370 0 1 {name=l139 sig_type=std_logic lab=middle_p}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l140 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1270 430 0 1 {name=l141 sig_type=std_logic lab=mirror}
N 1270 400 1290 400 {lab=vdd}
C {devices/lab_pin.sym} 1290 400 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 400 0 0 {name=MP2cb
L=1
W=150
nf=10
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
T {second unit of mp2c} 1682 432 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 370 0 1 {name=l143 sig_type=std_logic lab=middle_n}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l144 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1670 430 0 1 {name=l145 sig_type=std_logic lab=integrator}
N 1670 400 1690 400 {lab=vdd}
C {devices/lab_pin.sym} 1690 400 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=MN1b
L=20
W=8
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
T {second unit of mn1} 1282 632 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1270 570 0 1 {name=l147 sig_type=std_logic lab=foot_p}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l148 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1270 630 0 1 {name=l149 sig_type=std_logic lab=vss}
N 1270 600 1290 600 {lab=vss}
C {devices/lab_pin.sym} 1290 600 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 600 0 0 {name=MN2b
L=20
W=8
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
T {second unit of mn2} 1682 632 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1670 570 0 1 {name=l151 sig_type=std_logic lab=foot_n}
C {devices/lab_pin.sym} 1630 600 0 0 {name=l152 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1670 630 0 1 {name=l153 sig_type=std_logic lab=vss}
N 1670 600 1690 600 {lab=vss}
C {devices/lab_pin.sym} 1690 600 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 200 0 0 {name=MDP1
L=1
W=60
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
T {the pair's end dummies, two fingers} 2082 232 0 0 0.2 0.2 {}
T {of its 30 um, on vdd} 2082 252 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2070 170 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2030 200 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2070 230 0 1 {name=l157 sig_type=std_logic lab=vdd}
N 2070 200 2090 200 {lab=vdd}
C {devices/lab_pin.sym} 2090 200 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 200 0 0 {name=MDP2
L=1
W=60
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
C {devices/lab_pin.sym} 2470 170 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2430 200 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2470 230 0 1 {name=l161 sig_type=std_logic lab=vdd}
N 2470 200 2490 200 {lab=vdd}
C {devices/lab_pin.sym} 2490 200 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 400 0 0 {name=MDP3
L=1
W=30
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
T {the cascodes' end dummies, on vdd} 2082 432 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2070 370 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2030 400 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2070 430 0 1 {name=l165 sig_type=std_logic lab=vdd}
N 2070 400 2090 400 {lab=vdd}
C {devices/lab_pin.sym} 2090 400 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 400 0 0 {name=MDP4
L=1
W=30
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
C {devices/lab_pin.sym} 2470 370 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2430 400 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2470 430 0 1 {name=l169 sig_type=std_logic lab=vdd}
N 2470 400 2490 400 {lab=vdd}
C {devices/lab_pin.sym} 2490 400 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2050 600 0 0 {name=MDN1
L=1
W=16
nf=2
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
T {the mirror's end dummies, on vss} 2082 632 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2070 570 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2030 600 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2070 630 0 1 {name=l173 sig_type=std_logic lab=vss}
N 2070 600 2090 600 {lab=vss}
C {devices/lab_pin.sym} 2090 600 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2450 600 0 0 {name=MDN2
L=1
W=16
nf=2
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
C {devices/lab_pin.sym} 2470 570 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2430 600 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2470 630 0 1 {name=l177 sig_type=std_logic lab=vss}
N 2470 600 2490 600 {lab=vss}
C {devices/lab_pin.sym} 2490 600 0 1 {name=l178 sig_type=std_logic lab=vss}
