v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.7 W=492.44 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.7 W=492.44 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_M2_0 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -30 0 0 {name=l_M2_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l_M2_3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=4 W=46.48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_M3_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l_M3_1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 30 0 0 {name=l_M3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_M3_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=4 W=46.48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_M4_0 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l_M4_1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 30 0 0 {name=l_M4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_M4_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=1 W=51.3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_M5_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l_M5_1 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 30 0 0 {name=l_M5_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_M5_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.7 W=819.52 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l_M6_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l_M6_1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 -30 0 0 {name=l_M6_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l_M6_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.7 W=63.04 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_M7_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=l_M7_1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M7_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l_M7_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.7 W=630.4 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l_M8_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l_M8_1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 -30 0 0 {name=l_M8_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l_M8_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 0 0 0 {name=Rz L=1.47 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 30 0 0 {name=l_Rz_0 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1600 -30 0 0 {name=l_Rz_1 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1580 0 0 0 {name=l_Rz_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cc model=cap_mim_m3_1 W=26.73 L=26.73 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l_Cc_0 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1800 30 0 0 {name=l_Cc_1 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MD1 L=0.7 W=18.94 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l_MD1_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=l_MD1_1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 -30 0 0 {name=l_MD1_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 0 0 0 {name=l_MD1_3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MD2 L=4 W=11.62 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l_MD2_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l_MD2_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 30 0 0 {name=l_MD2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l_MD2_3 sig_type=std_logic lab=vss}
C {ipin.sym} 0 200 0 0 {name=p_inp lab=inp}
C {ipin.sym} 0 240 0 0 {name=p_inn lab=inn}
C {opin.sym} 0 280 0 0 {name=p_out lab=out}
C {iopin.sym} 0 320 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 360 0 0 {name=p_vss lab=vss}
C {iopin.sym} 0 400 0 0 {name=p_ibias lab=ibias}
