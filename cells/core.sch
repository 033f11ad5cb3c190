v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -860 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} 0 -170 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} 0 -400 0 0 {name=p3 lab=g_p sim_pinnumber=3}
C {devices/ipin.sym} 0 -440 0 0 {name=p4 lab=g_n sim_pinnumber=4}
C {devices/ipin.sym} 0 -580 0 0 {name=p5 lab=lo_gp sim_pinnumber=5}
C {devices/ipin.sym} 0 -620 0 0 {name=p6 lab=lo_gn sim_pinnumber=6}
C {devices/opin.sym} 1540 -680 0 0 {name=p7 lab=out_p sim_pinnumber=7}
C {devices/opin.sym} 1540 -720 0 0 {name=p8 lab=out_n sim_pinnumber=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -780 2 1 {name=CL1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {0.59 pf, pole near 100 mhz} 115 -748 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 -780 2 1 {name=RL1
L=17.1
model=res_high_po_2p85
spiceprefix=X
mult=1}
T {2.1 kohm, 2.85 um wide} 335 -748 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 -780 2 1 {name=RL2
L=17.1
model=res_high_po_2p85
spiceprefix=X
mult=1}
T {matched to rl1} 1115 -748 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -780 2 1 {name=CL2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {matched to cl1} 1375 -748 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -580 0 0 {name=M3
L=0.26
W=40
nf=4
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
T {lvt, headroom at 1.62 v; short l, steeper lo} 232 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -580 0 0 {name=M4
L=0.26
W=40
nf=4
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
T {quad, same as m3} 572 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -580 0 0 {name=M5
L=0.26
W=40
nf=4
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
T {quad, same as m3} 932 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -580 0 0 {name=M6
L=0.26
W=40
nf=4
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
T {quad, same as m3} 1272 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 370 -400 0 0 {name=M1
L=0.15
W=240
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
T {6 um fingers for gate resistance, ic near 0.3} 402 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1070 -400 0 0 {name=M2
L=0.15
W=240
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
T {matched to m1} 1102 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -360 0 0 {name=Cc2 model=cap_mim_m3_1 W=24.3 L=24.3 MF=2 spiceprefix=X}
T {matched to cc1} 675 -328 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -360 0 0 {name=Cc1 model=cap_mim_m3_1 W=24.3 L=24.3 MF=2 spiceprefix=X}
T {2.4 pf, two units, sets the noise} 895 -328 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 -240 2 1 {name=Rdeg1
L=1.7
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {170 ohm, gm rdeg near 0.7} 265 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -240 0 0 {name=Cdeg1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {0.25 pf, bottom on vss, cc carries the rf} 535 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 990 -240 2 1 {name=Rdeg2
L=1.7
model=res_high_po_5p73
spiceprefix=X
mult=1}
T {matched to rdeg1} 1005 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -240 0 0 {name=Cdeg2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {matched to cdeg1} 1275 -208 0 0 0.2 0.2 {}
N 0 -860 100 -860 {lab=vdd}
N 100 -860 320 -860 {lab=vdd}
N 320 -860 1100 -860 {lab=vdd}
N 1100 -860 1360 -860 {lab=vdd}
N 100 -810 100 -860 {lab=vdd}
N 320 -810 320 -860 {lab=vdd}
N 1100 -810 1100 -860 {lab=vdd}
N 1360 -810 1360 -860 {lab=vdd}
N 0 -170 250 -170 {lab=vss}
N 250 -170 520 -170 {lab=vss}
N 520 -170 990 -170 {lab=vss}
N 990 -170 1260 -170 {lab=vss}
N 250 -210 250 -170 {lab=vss}
N 520 -210 520 -170 {lab=vss}
N 990 -210 990 -170 {lab=vss}
N 1260 -210 1260 -170 {lab=vss}
N 100 -680 220 -680 {lab=out_p}
N 220 -680 320 -680 {lab=out_p}
N 320 -680 920 -680 {lab=out_p}
N 920 -680 1540 -680 {lab=out_p}
N 100 -750 100 -680 {lab=out_p}
N 220 -610 220 -680 {lab=out_p}
N 320 -750 320 -680 {lab=out_p}
N 920 -610 920 -680 {lab=out_p}
N 560 -720 1100 -720 {lab=out_n}
N 1100 -720 1260 -720 {lab=out_n}
N 1260 -720 1360 -720 {lab=out_n}
N 1360 -720 1540 -720 {lab=out_n}
N 560 -610 560 -720 {lab=out_n}
N 1100 -750 1100 -720 {lab=out_n}
N 1260 -610 1260 -720 {lab=out_n}
N 1360 -750 1360 -720 {lab=out_n}
N 220 -550 220 -500 {lab=d1}
N 220 -500 390 -500 {lab=d1}
N 390 -500 560 -500 {lab=d1}
N 560 -500 560 -550 {lab=d1}
N 390 -430 390 -500 {lab=d1}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l1 sig_type=std_logic lab=d1}
N 920 -550 920 -500 {lab=d2}
N 920 -500 1090 -500 {lab=d2}
N 1090 -500 1260 -500 {lab=d2}
N 1260 -500 1260 -550 {lab=d2}
N 1090 -430 1090 -500 {lab=d2}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l2 sig_type=std_logic lab=d2}
N 250 -270 250 -300 {lab=s1}
N 250 -300 390 -300 {lab=s1}
N 390 -300 520 -300 {lab=s1}
N 520 -300 660 -300 {lab=s1}
N 660 -300 660 -330 {lab=s1}
N 390 -370 390 -300 {lab=s1}
N 520 -270 520 -300 {lab=s1}
C {devices/lab_pin.sym} 250 -300 0 0 {name=l3 sig_type=std_logic lab=s1}
N 880 -330 880 -300 {lab=s2}
N 880 -300 990 -300 {lab=s2}
N 990 -300 1090 -300 {lab=s2}
N 1090 -300 1260 -300 {lab=s2}
N 990 -270 990 -300 {lab=s2}
N 1090 -370 1090 -300 {lab=s2}
N 1260 -270 1260 -300 {lab=s2}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l4 sig_type=std_logic lab=s2}
N 0 -400 350 -400 {lab=g_p}
N 0 -580 180 -580 {lab=lo_gp}
N 520 -580 480 -580 {lab=lo_gn}
C {devices/lab_pin.sym} 480 -580 0 0 {name=l5 sig_type=std_logic lab=lo_gn}
N 880 -580 840 -580 {lab=lo_gn}
C {devices/lab_pin.sym} 840 -580 0 0 {name=l6 sig_type=std_logic lab=lo_gn}
N 1220 -580 1180 -580 {lab=lo_gp}
C {devices/lab_pin.sym} 1180 -580 0 0 {name=l7 sig_type=std_logic lab=lo_gp}
N 1050 -400 1010 -400 {lab=g_n}
C {devices/lab_pin.sym} 1010 -400 0 0 {name=l8 sig_type=std_logic lab=g_n}
N 660 -390 660 -410 {lab=g_n}
C {devices/lab_pin.sym} 660 -410 0 0 {name=l9 sig_type=std_logic lab=g_n}
N 880 -390 880 -410 {lab=g_p}
C {devices/lab_pin.sym} 880 -410 0 0 {name=l10 sig_type=std_logic lab=g_p}
N 390 -400 410 -400 {lab=vss}
C {devices/lab_pin.sym} 410 -400 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1090 -400 1110 -400 {lab=vss}
C {devices/lab_pin.sym} 1110 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
N 220 -580 240 -580 {lab=vss}
C {devices/lab_pin.sym} 240 -580 0 1 {name=l13 sig_type=std_logic lab=vss}
N 560 -580 580 -580 {lab=vss}
C {devices/lab_pin.sym} 580 -580 0 1 {name=l14 sig_type=std_logic lab=vss}
N 920 -580 940 -580 {lab=vss}
C {devices/lab_pin.sym} 940 -580 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1260 -580 1280 -580 {lab=vss}
C {devices/lab_pin.sym} 1280 -580 0 1 {name=l16 sig_type=std_logic lab=vss}
N 300 -780 280 -780 {lab=vss}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l17 sig_type=std_logic lab=vss}
N 1080 -780 1060 -780 {lab=vss}
C {devices/lab_pin.sym} 1060 -780 0 0 {name=l18 sig_type=std_logic lab=vss}
N 230 -240 210 -240 {lab=vss}
C {devices/lab_pin.sym} 210 -240 0 0 {name=l19 sig_type=std_logic lab=vss}
N 970 -240 950 -240 {lab=vss}
C {devices/lab_pin.sym} 950 -240 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MD1
L=0.15
W=48
nf=8
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {m1's eight dummy fingers, on vss} 332 -28 0 0 0.2 0.2 {}
N 320 -90 320 -110 {lab=s1}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l21 sig_type=std_logic lab=s1}
N 280 -60 260 -60 {lab=vss}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l22 sig_type=std_logic lab=vss}
N 320 -60 340 -60 {lab=vss}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l23 sig_type=std_logic lab=vss}
N 320 -30 320 -10 {lab=vss}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -60 0 0 {name=MD2
L=0.15
W=48
nf=8
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {m2's, the same} 612 -28 0 0 0.2 0.2 {}
N 600 -90 600 -110 {lab=s2}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l25 sig_type=std_logic lab=s2}
N 560 -60 540 -60 {lab=vss}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l26 sig_type=std_logic lab=vss}
N 600 -60 620 -60 {lab=vss}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l27 sig_type=std_logic lab=vss}
N 600 -30 600 -10 {lab=vss}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -60 0 0 {name=MD3
L=0.26
W=20
nf=2
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {quad's two dummy fingers on d1's island} 932 -28 0 0 0.2 0.2 {}
N 920 -90 920 -110 {lab=d1}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l29 sig_type=std_logic lab=d1}
N 880 -60 860 -60 {lab=vss}
C {devices/lab_pin.sym} 860 -60 0 0 {name=l30 sig_type=std_logic lab=vss}
N 920 -60 940 -60 {lab=vss}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l31 sig_type=std_logic lab=vss}
N 920 -30 920 -10 {lab=vss}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -60 0 0 {name=MD4
L=0.26
W=20
nf=2
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {the same on d2's island} 1212 -28 0 0 0.2 0.2 {}
N 1200 -90 1200 -110 {lab=d2}
C {devices/lab_pin.sym} 1200 -110 0 0 {name=l33 sig_type=std_logic lab=d2}
N 1160 -60 1140 -60 {lab=vss}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l34 sig_type=std_logic lab=vss}
N 1200 -60 1220 -60 {lab=vss}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1200 -30 1200 -10 {lab=vss}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l36 sig_type=std_logic lab=vss}
