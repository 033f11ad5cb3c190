v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=lo_p sim_pinnumber=1}
C {devices/ipin.sym} 0 -100 0 0 {name=p2 lab=lo_n sim_pinnumber=2}
C {devices/opin.sym} 820 -400 0 0 {name=p3 lab=lo_gp sim_pinnumber=3}
C {devices/opin.sym} 820 -100 0 0 {name=p4 lab=lo_gn sim_pinnumber=4}
C {devices/ipin.sym} 0 -250 0 0 {name=p5 lab=vb_lo sim_pinnumber=5}
C {devices/iopin.sym} 0 -20 0 1 {name=p6 lab=vss sim_pinnumber=6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 1 0 {name=Clo_p model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pf against 2 quad gates} 240 -288 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 1 0 {name=Clo_n model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matched to clo_p} 240 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -325 0 0 {name=Rlo_p
L=18
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {9 kohm, rc near 10 ns} 495 -293 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -175 2 1 {name=Rlo_n
L=18
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {matched to rlo_p} 495 -143 0 0 0.2 0.2 {}
N 0 -400 270 -400 {lab=lo_p}
N 0 -100 270 -100 {lab=lo_n}
N 330 -400 480 -400 {lab=lo_gp}
N 480 -400 700 -400 {lab=lo_gp}
N 700 -400 820 -400 {lab=lo_gp}
N 330 -100 480 -100 {lab=lo_gn}
N 480 -100 700 -100 {lab=lo_gn}
N 700 -100 820 -100 {lab=lo_gn}
N 480 -355 480 -400 {lab=lo_gp}
N 480 -145 480 -100 {lab=lo_gn}
N 0 -250 480 -250 {lab=vb_lo}
N 480 -295 480 -250 {lab=vb_lo}
N 480 -205 480 -250 {lab=vb_lo}
N 460 -325 440 -325 {lab=vss}
C {devices/lab_pin.sym} 440 -325 0 0 {name=l1 sig_type=std_logic lab=vss}
N 460 -175 440 -175 {lab=vss}
C {devices/lab_pin.sym} 440 -175 0 0 {name=l2 sig_type=std_logic lab=vss}
