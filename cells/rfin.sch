v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=rf_p sim_pinnumber=1}
C {devices/ipin.sym} 0 -100 0 0 {name=p2 lab=rf_n sim_pinnumber=2}
C {devices/opin.sym} 820 -400 0 0 {name=p3 lab=g_p sim_pinnumber=3}
C {devices/opin.sym} 820 -100 0 0 {name=p4 lab=g_n sim_pinnumber=4}
C {devices/ipin.sym} 400 -250 0 0 {name=p5 lab=vb_rf sim_pinnumber=5}
C {devices/iopin.sym} 0 -20 0 1 {name=p6 lab=vss sim_pinnumber=7}
C {devices/ipin.sym} 0 40 0 0 {name=p7 lab=match sim_pinnumber=6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 3 0 {name=Cin_p model=cap_mim_m3_1 W=29.5 L=29.5 MF=4 spiceprefix=X}
T {7 pf, alpha near 0.9} 240 -288 0 0 0.2 0.2 {}
T {four units of 29.5 um, the mim is drawn at most 30 um a side} 240 -268 0 0 0.2 0.2 {}
T {bottom plate on the gate, where its substrate capacitance costs s11 less} 240 -248 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 3 0 {name=Cin_n model=cap_mim_m3_1 W=29.5 L=29.5 MF=4 spiceprefix=X}
T {matched to cin_p} 240 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -325 0 0 {name=Rb_p
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {9.5 kohm, halved for wake} 495 -293 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -175 2 1 {name=Rb_n
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {matched to rb_p} 495 -143 0 0 0.2 0.2 {}
N 0 -400 80 -400 {lab=rf_p}
N 80 -400 180 -400 {lab=rf_p}
N 180 -400 270 -400 {lab=rf_p}
N 0 -100 80 -100 {lab=rf_n}
N 80 -100 180 -100 {lab=rf_n}
N 180 -100 270 -100 {lab=rf_n}
N 330 -400 480 -400 {lab=g_p}
N 480 -400 650 -400 {lab=g_p}
N 650 -400 820 -400 {lab=g_p}
N 330 -100 480 -100 {lab=g_n}
N 480 -100 650 -100 {lab=g_n}
N 650 -100 820 -100 {lab=g_n}
N 480 -355 480 -400 {lab=g_p}
N 480 -145 480 -100 {lab=g_n}
N 400 -250 480 -250 {lab=vb_rf}
N 480 -295 480 -250 {lab=vb_rf}
N 480 -205 480 -250 {lab=vb_rf}
N 460 -325 440 -325 {lab=vss}
C {devices/lab_pin.sym} 440 -325 0 0 {name=l1 sig_type=std_logic lab=vss}
N 460 -175 440 -175 {lab=vss}
C {devices/lab_pin.sym} 440 -175 0 0 {name=l2 sig_type=std_logic lab=vss}
C {termination.sym} 180 -250 0 0 {name=xtermination}
N 140 -250 120 -250 {lab=match}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l7 sig_type=std_logic lab=match}
N 220 -250 240 -250 {lab=vss}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l8 sig_type=std_logic lab=vss}
