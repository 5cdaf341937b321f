v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=73.6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=2 W=73.6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_M2_0 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 0 0 0 {name=l_M2_1 sig_type=std_logic lab=tap}
C {lab_pin.sym} 220 -30 0 0 {name=l_M2_2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l_M2_3 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=4 W=91.2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_M3_0 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l_M3_1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 30 0 0 {name=l_M3_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_M3_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=4 W=91.2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_M4_0 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l_M4_1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 30 0 0 {name=l_M4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_M4_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.5 W=22.8 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_M5_0 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 0 0 0 {name=l_M5_1 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 30 0 0 {name=l_M5_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_M5_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6 L=2 W=5.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l_M6_0 sig_type=std_logic lab=s}
C {lab_pin.sym} 980 0 0 0 {name=l_M6_1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -30 0 0 {name=l_M6_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l_M6_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=2 W=2.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_M7_0 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1180 0 0 0 {name=l_M7_1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M7_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l_M7_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8 L=2 W=5.24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l_M8_0 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l_M8_1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 -30 0 0 {name=l_M8_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l_M8_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MN9_0 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1580 0 0 0 {name=l_MN9_1 sig_type=std_logic lab=s}
C {lab_pin.sym} 1620 30 0 0 {name=l_MN9_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l_MN9_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l_MP9_0 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP9_1 sig_type=std_logic lab=s}
C {lab_pin.sym} 1820 -30 0 0 {name=l_MP9_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l_MP9_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_MN10_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 0 0 0 {name=l_MN10_1 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 30 0 0 {name=l_MN10_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l_MN10_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l_MP10_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 0 0 0 {name=l_MP10_1 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2220 -30 0 0 {name=l_MP10_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l_MP10_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l_MN11_0 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2380 0 0 0 {name=l_MN11_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 2420 30 0 0 {name=l_MN11_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l_MN11_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MP11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l_MP11_0 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2580 0 0 0 {name=l_MP11_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 -30 0 0 {name=l_MP11_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l_MP11_3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2800 0 0 0 {name=Rtop L=1061.9 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 30 0 0 {name=l_Rtop_0 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2800 -30 0 0 {name=l_Rtop_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l_Rtop_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3000 0 0 0 {name=Rbot L=156.64 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 30 0 0 {name=l_Rbot_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 -30 0 0 {name=l_Rbot_1 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2980 0 0 0 {name=l_Rbot_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3200 0 0 0 {name=Rin L=6.74 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 30 0 0 {name=l_Rin_0 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3200 -30 0 0 {name=l_Rin_1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3180 0 0 0 {name=l_Rin_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 3400 0 0 0 {name=Rh L=1859.65 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 30 0 0 {name=l_Rh_0 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3400 -30 0 0 {name=l_Rh_1 sig_type=std_logic lab=fb}
C {lab_pin.sym} 3380 0 0 0 {name=l_Rh_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 0 0 0 {name=Rb L=263.24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 30 0 0 {name=l_Rb_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 -30 0 0 {name=l_Rb_1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3580 0 0 0 {name=l_Rb_2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3800 0 0 0 {name=Rs L=394.85 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 30 0 0 {name=l_Rs_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 -30 0 0 {name=l_Rs_1 sig_type=std_logic lab=s}
C {lab_pin.sym} 3780 0 0 0 {name=l_Rs_2 sig_type=std_logic lab=vss}
C {ipin.sym} 0 200 0 0 {name=p_vref lab=vref}
C {opin.sym} 0 240 0 0 {name=p_out lab=out}
C {iopin.sym} 0 280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p_vss lab=vss}
