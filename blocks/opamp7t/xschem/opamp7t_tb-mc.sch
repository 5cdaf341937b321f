v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value="dc \{vdd\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l_vvdd_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l_vvdd_1 sig_type=std_logic lab=0}
C {vsource.sym} 160 0 0 0 {name=vvss value="dc 0"}
C {lab_pin.sym} 160 -30 0 0 {name=l_vvss_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l_vvss_1 sig_type=std_logic lab=0}
C {vsource.sym} 320 0 0 0 {name=vin value="dc \{vcm\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l_vin_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l_vin_1 sig_type=std_logic lab=0}
C {isource.sym} 480 0 0 0 {name=iib0 value="dc \{ibias\}"}
C {lab_pin.sym} 480 -30 0 0 {name=l_iib0_0 sig_type=std_logic lab=ib0}
C {lab_pin.sym} 480 30 0 0 {name=l_iib0_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 640 0 0 0 {name=x0}
C {lab_pin.sym} 540 -40 0 0 {name=l_x0_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 40 0 0 {name=l_x0_1 sig_type=std_logic lab=o0}
C {lab_pin.sym} 740 0 0 0 {name=l_x0_2 sig_type=std_logic lab=o0}
C {lab_pin.sym} 640 -80 0 0 {name=l_x0_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 80 0 0 {name=l_x0_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 80 0 0 {name=l_x0_5 sig_type=std_logic lab=ib0}
C {capa.sym} 800 0 0 0 {name=cl0 value=\{cl\} m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l_cl0_0 sig_type=std_logic lab=o0}
C {lab_pin.sym} 800 30 0 0 {name=l_cl0_1 sig_type=std_logic lab=0}
C {isource.sym} 960 0 0 0 {name=iib1 value="dc \{ibias\}"}
C {lab_pin.sym} 960 -30 0 0 {name=l_iib1_0 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 960 30 0 0 {name=l_iib1_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 1120 0 0 0 {name=x1}
C {lab_pin.sym} 1020 -40 0 0 {name=l_x1_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 40 0 0 {name=l_x1_1 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 0 0 0 {name=l_x1_2 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1120 -80 0 0 {name=l_x1_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 80 0 0 {name=l_x1_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 80 0 0 {name=l_x1_5 sig_type=std_logic lab=ib1}
C {capa.sym} 1280 0 0 0 {name=cl1 value=\{cl\} m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l_cl1_0 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 30 0 0 {name=l_cl1_1 sig_type=std_logic lab=0}
C {isource.sym} 1440 0 0 0 {name=iib2 value="dc \{ibias\}"}
C {lab_pin.sym} 1440 -30 0 0 {name=l_iib2_0 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1440 30 0 0 {name=l_iib2_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 1600 0 0 0 {name=x2}
C {lab_pin.sym} 1500 -40 0 0 {name=l_x2_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1500 40 0 0 {name=l_x2_1 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1700 0 0 0 {name=l_x2_2 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1600 -80 0 0 {name=l_x2_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 80 0 0 {name=l_x2_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 80 0 0 {name=l_x2_5 sig_type=std_logic lab=ib2}
C {capa.sym} 1760 0 0 0 {name=cl2 value=\{cl\} m=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l_cl2_0 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1760 30 0 0 {name=l_cl2_1 sig_type=std_logic lab=0}
C {isource.sym} 1920 0 0 0 {name=iib3 value="dc \{ibias\}"}
C {lab_pin.sym} 1920 -30 0 0 {name=l_iib3_0 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1920 30 0 0 {name=l_iib3_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 2080 0 0 0 {name=x3}
C {lab_pin.sym} 1980 -40 0 0 {name=l_x3_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1980 40 0 0 {name=l_x3_1 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2180 0 0 0 {name=l_x3_2 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2080 -80 0 0 {name=l_x3_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 80 0 0 {name=l_x3_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 80 0 0 {name=l_x3_5 sig_type=std_logic lab=ib3}
C {capa.sym} 2240 0 0 0 {name=cl3 value=\{cl\} m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l_cl3_0 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2240 30 0 0 {name=l_cl3_1 sig_type=std_logic lab=0}
C {isource.sym} 2400 0 0 0 {name=iib4 value="dc \{ibias\}"}
C {lab_pin.sym} 2400 -30 0 0 {name=l_iib4_0 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 2400 30 0 0 {name=l_iib4_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 2560 0 0 0 {name=x4}
C {lab_pin.sym} 2460 -40 0 0 {name=l_x4_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2460 40 0 0 {name=l_x4_1 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2660 0 0 0 {name=l_x4_2 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2560 -80 0 0 {name=l_x4_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 80 0 0 {name=l_x4_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 80 0 0 {name=l_x4_5 sig_type=std_logic lab=ib4}
C {capa.sym} 2720 0 0 0 {name=cl4 value=\{cl\} m=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l_cl4_0 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2720 30 0 0 {name=l_cl4_1 sig_type=std_logic lab=0}
C {isource.sym} 2880 0 0 0 {name=iib5 value="dc \{ibias\}"}
C {lab_pin.sym} 2880 -30 0 0 {name=l_iib5_0 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 2880 30 0 0 {name=l_iib5_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 3040 0 0 0 {name=x5}
C {lab_pin.sym} 2940 -40 0 0 {name=l_x5_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2940 40 0 0 {name=l_x5_1 sig_type=std_logic lab=o5}
C {lab_pin.sym} 3140 0 0 0 {name=l_x5_2 sig_type=std_logic lab=o5}
C {lab_pin.sym} 3040 -80 0 0 {name=l_x5_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 80 0 0 {name=l_x5_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 80 0 0 {name=l_x5_5 sig_type=std_logic lab=ib5}
C {capa.sym} 3200 0 0 0 {name=cl5 value=\{cl\} m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l_cl5_0 sig_type=std_logic lab=o5}
C {lab_pin.sym} 3200 30 0 0 {name=l_cl5_1 sig_type=std_logic lab=0}
C {isource.sym} 3360 0 0 0 {name=iib6 value="dc \{ibias\}"}
C {lab_pin.sym} 3360 -30 0 0 {name=l_iib6_0 sig_type=std_logic lab=ib6}
C {lab_pin.sym} 3360 30 0 0 {name=l_iib6_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 3520 0 0 0 {name=x6}
C {lab_pin.sym} 3420 -40 0 0 {name=l_x6_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3420 40 0 0 {name=l_x6_1 sig_type=std_logic lab=o6}
C {lab_pin.sym} 3620 0 0 0 {name=l_x6_2 sig_type=std_logic lab=o6}
C {lab_pin.sym} 3520 -80 0 0 {name=l_x6_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 80 0 0 {name=l_x6_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3560 80 0 0 {name=l_x6_5 sig_type=std_logic lab=ib6}
C {capa.sym} 3680 0 0 0 {name=cl6 value=\{cl\} m=1}
C {lab_pin.sym} 3680 -30 0 0 {name=l_cl6_0 sig_type=std_logic lab=o6}
C {lab_pin.sym} 3680 30 0 0 {name=l_cl6_1 sig_type=std_logic lab=0}
C {isource.sym} 3840 0 0 0 {name=iib7 value="dc \{ibias\}"}
C {lab_pin.sym} 3840 -30 0 0 {name=l_iib7_0 sig_type=std_logic lab=ib7}
C {lab_pin.sym} 3840 30 0 0 {name=l_iib7_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 4000 0 0 0 {name=x7}
C {lab_pin.sym} 3900 -40 0 0 {name=l_x7_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3900 40 0 0 {name=l_x7_1 sig_type=std_logic lab=o7}
C {lab_pin.sym} 4100 0 0 0 {name=l_x7_2 sig_type=std_logic lab=o7}
C {lab_pin.sym} 4000 -80 0 0 {name=l_x7_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3960 80 0 0 {name=l_x7_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4040 80 0 0 {name=l_x7_5 sig_type=std_logic lab=ib7}
C {capa.sym} 4160 0 0 0 {name=cl7 value=\{cl\} m=1}
C {lab_pin.sym} 4160 -30 0 0 {name=l_cl7_0 sig_type=std_logic lab=o7}
C {lab_pin.sym} 4160 30 0 0 {name=l_cl7_1 sig_type=std_logic lab=0}
C {isource.sym} 4320 0 0 0 {name=iib8 value="dc \{ibias\}"}
C {lab_pin.sym} 4320 -30 0 0 {name=l_iib8_0 sig_type=std_logic lab=ib8}
C {lab_pin.sym} 4320 30 0 0 {name=l_iib8_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 4480 0 0 0 {name=x8}
C {lab_pin.sym} 4380 -40 0 0 {name=l_x8_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 4380 40 0 0 {name=l_x8_1 sig_type=std_logic lab=o8}
C {lab_pin.sym} 4580 0 0 0 {name=l_x8_2 sig_type=std_logic lab=o8}
C {lab_pin.sym} 4480 -80 0 0 {name=l_x8_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 80 0 0 {name=l_x8_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 80 0 0 {name=l_x8_5 sig_type=std_logic lab=ib8}
C {capa.sym} 4640 0 0 0 {name=cl8 value=\{cl\} m=1}
C {lab_pin.sym} 4640 -30 0 0 {name=l_cl8_0 sig_type=std_logic lab=o8}
C {lab_pin.sym} 4640 30 0 0 {name=l_cl8_1 sig_type=std_logic lab=0}
C {isource.sym} 4800 0 0 0 {name=iib9 value="dc \{ibias\}"}
C {lab_pin.sym} 4800 -30 0 0 {name=l_iib9_0 sig_type=std_logic lab=ib9}
C {lab_pin.sym} 4800 30 0 0 {name=l_iib9_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 4960 0 0 0 {name=x9}
C {lab_pin.sym} 4860 -40 0 0 {name=l_x9_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 4860 40 0 0 {name=l_x9_1 sig_type=std_logic lab=o9}
C {lab_pin.sym} 5060 0 0 0 {name=l_x9_2 sig_type=std_logic lab=o9}
C {lab_pin.sym} 4960 -80 0 0 {name=l_x9_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4920 80 0 0 {name=l_x9_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5000 80 0 0 {name=l_x9_5 sig_type=std_logic lab=ib9}
C {capa.sym} 5120 0 0 0 {name=cl9 value=\{cl\} m=1}
C {lab_pin.sym} 5120 -30 0 0 {name=l_cl9_0 sig_type=std_logic lab=o9}
C {lab_pin.sym} 5120 30 0 0 {name=l_cl9_1 sig_type=std_logic lab=0}
C {isource.sym} 5280 0 0 0 {name=iib10 value="dc \{ibias\}"}
C {lab_pin.sym} 5280 -30 0 0 {name=l_iib10_0 sig_type=std_logic lab=ib10}
C {lab_pin.sym} 5280 30 0 0 {name=l_iib10_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 5440 0 0 0 {name=x10}
C {lab_pin.sym} 5340 -40 0 0 {name=l_x10_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 5340 40 0 0 {name=l_x10_1 sig_type=std_logic lab=o10}
C {lab_pin.sym} 5540 0 0 0 {name=l_x10_2 sig_type=std_logic lab=o10}
C {lab_pin.sym} 5440 -80 0 0 {name=l_x10_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5400 80 0 0 {name=l_x10_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5480 80 0 0 {name=l_x10_5 sig_type=std_logic lab=ib10}
C {capa.sym} 5600 0 0 0 {name=cl10 value=\{cl\} m=1}
C {lab_pin.sym} 5600 -30 0 0 {name=l_cl10_0 sig_type=std_logic lab=o10}
C {lab_pin.sym} 5600 30 0 0 {name=l_cl10_1 sig_type=std_logic lab=0}
C {isource.sym} 5760 0 0 0 {name=iib11 value="dc \{ibias\}"}
C {lab_pin.sym} 5760 -30 0 0 {name=l_iib11_0 sig_type=std_logic lab=ib11}
C {lab_pin.sym} 5760 30 0 0 {name=l_iib11_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 5920 0 0 0 {name=x11}
C {lab_pin.sym} 5820 -40 0 0 {name=l_x11_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 5820 40 0 0 {name=l_x11_1 sig_type=std_logic lab=o11}
C {lab_pin.sym} 6020 0 0 0 {name=l_x11_2 sig_type=std_logic lab=o11}
C {lab_pin.sym} 5920 -80 0 0 {name=l_x11_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5880 80 0 0 {name=l_x11_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5960 80 0 0 {name=l_x11_5 sig_type=std_logic lab=ib11}
C {capa.sym} 6080 0 0 0 {name=cl11 value=\{cl\} m=1}
C {lab_pin.sym} 6080 -30 0 0 {name=l_cl11_0 sig_type=std_logic lab=o11}
C {lab_pin.sym} 6080 30 0 0 {name=l_cl11_1 sig_type=std_logic lab=0}
C {isource.sym} 6240 0 0 0 {name=iib12 value="dc \{ibias\}"}
C {lab_pin.sym} 6240 -30 0 0 {name=l_iib12_0 sig_type=std_logic lab=ib12}
C {lab_pin.sym} 6240 30 0 0 {name=l_iib12_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 6400 0 0 0 {name=x12}
C {lab_pin.sym} 6300 -40 0 0 {name=l_x12_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 6300 40 0 0 {name=l_x12_1 sig_type=std_logic lab=o12}
C {lab_pin.sym} 6500 0 0 0 {name=l_x12_2 sig_type=std_logic lab=o12}
C {lab_pin.sym} 6400 -80 0 0 {name=l_x12_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6360 80 0 0 {name=l_x12_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6440 80 0 0 {name=l_x12_5 sig_type=std_logic lab=ib12}
C {capa.sym} 6560 0 0 0 {name=cl12 value=\{cl\} m=1}
C {lab_pin.sym} 6560 -30 0 0 {name=l_cl12_0 sig_type=std_logic lab=o12}
C {lab_pin.sym} 6560 30 0 0 {name=l_cl12_1 sig_type=std_logic lab=0}
C {isource.sym} 6720 0 0 0 {name=iib13 value="dc \{ibias\}"}
C {lab_pin.sym} 6720 -30 0 0 {name=l_iib13_0 sig_type=std_logic lab=ib13}
C {lab_pin.sym} 6720 30 0 0 {name=l_iib13_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 6880 0 0 0 {name=x13}
C {lab_pin.sym} 6780 -40 0 0 {name=l_x13_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 6780 40 0 0 {name=l_x13_1 sig_type=std_logic lab=o13}
C {lab_pin.sym} 6980 0 0 0 {name=l_x13_2 sig_type=std_logic lab=o13}
C {lab_pin.sym} 6880 -80 0 0 {name=l_x13_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6840 80 0 0 {name=l_x13_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6920 80 0 0 {name=l_x13_5 sig_type=std_logic lab=ib13}
C {capa.sym} 7040 0 0 0 {name=cl13 value=\{cl\} m=1}
C {lab_pin.sym} 7040 -30 0 0 {name=l_cl13_0 sig_type=std_logic lab=o13}
C {lab_pin.sym} 7040 30 0 0 {name=l_cl13_1 sig_type=std_logic lab=0}
C {isource.sym} 7200 0 0 0 {name=iib14 value="dc \{ibias\}"}
C {lab_pin.sym} 7200 -30 0 0 {name=l_iib14_0 sig_type=std_logic lab=ib14}
C {lab_pin.sym} 7200 30 0 0 {name=l_iib14_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 7360 0 0 0 {name=x14}
C {lab_pin.sym} 7260 -40 0 0 {name=l_x14_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 7260 40 0 0 {name=l_x14_1 sig_type=std_logic lab=o14}
C {lab_pin.sym} 7460 0 0 0 {name=l_x14_2 sig_type=std_logic lab=o14}
C {lab_pin.sym} 7360 -80 0 0 {name=l_x14_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7320 80 0 0 {name=l_x14_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7400 80 0 0 {name=l_x14_5 sig_type=std_logic lab=ib14}
C {capa.sym} 7520 0 0 0 {name=cl14 value=\{cl\} m=1}
C {lab_pin.sym} 7520 -30 0 0 {name=l_cl14_0 sig_type=std_logic lab=o14}
C {lab_pin.sym} 7520 30 0 0 {name=l_cl14_1 sig_type=std_logic lab=0}
C {isource.sym} 7680 0 0 0 {name=iib15 value="dc \{ibias\}"}
C {lab_pin.sym} 7680 -30 0 0 {name=l_iib15_0 sig_type=std_logic lab=ib15}
C {lab_pin.sym} 7680 30 0 0 {name=l_iib15_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 7840 0 0 0 {name=x15}
C {lab_pin.sym} 7740 -40 0 0 {name=l_x15_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 7740 40 0 0 {name=l_x15_1 sig_type=std_logic lab=o15}
C {lab_pin.sym} 7940 0 0 0 {name=l_x15_2 sig_type=std_logic lab=o15}
C {lab_pin.sym} 7840 -80 0 0 {name=l_x15_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7800 80 0 0 {name=l_x15_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7880 80 0 0 {name=l_x15_5 sig_type=std_logic lab=ib15}
C {capa.sym} 8000 0 0 0 {name=cl15 value=\{cl\} m=1}
C {lab_pin.sym} 8000 -30 0 0 {name=l_cl15_0 sig_type=std_logic lab=o15}
C {lab_pin.sym} 8000 30 0 0 {name=l_cl15_1 sig_type=std_logic lab=0}
C {isource.sym} 8160 0 0 0 {name=iib16 value="dc \{ibias\}"}
C {lab_pin.sym} 8160 -30 0 0 {name=l_iib16_0 sig_type=std_logic lab=ib16}
C {lab_pin.sym} 8160 30 0 0 {name=l_iib16_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 8320 0 0 0 {name=x16}
C {lab_pin.sym} 8220 -40 0 0 {name=l_x16_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 8220 40 0 0 {name=l_x16_1 sig_type=std_logic lab=o16}
C {lab_pin.sym} 8420 0 0 0 {name=l_x16_2 sig_type=std_logic lab=o16}
C {lab_pin.sym} 8320 -80 0 0 {name=l_x16_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8280 80 0 0 {name=l_x16_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8360 80 0 0 {name=l_x16_5 sig_type=std_logic lab=ib16}
C {capa.sym} 8480 0 0 0 {name=cl16 value=\{cl\} m=1}
C {lab_pin.sym} 8480 -30 0 0 {name=l_cl16_0 sig_type=std_logic lab=o16}
C {lab_pin.sym} 8480 30 0 0 {name=l_cl16_1 sig_type=std_logic lab=0}
C {isource.sym} 8640 0 0 0 {name=iib17 value="dc \{ibias\}"}
C {lab_pin.sym} 8640 -30 0 0 {name=l_iib17_0 sig_type=std_logic lab=ib17}
C {lab_pin.sym} 8640 30 0 0 {name=l_iib17_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 8800 0 0 0 {name=x17}
C {lab_pin.sym} 8700 -40 0 0 {name=l_x17_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 8700 40 0 0 {name=l_x17_1 sig_type=std_logic lab=o17}
C {lab_pin.sym} 8900 0 0 0 {name=l_x17_2 sig_type=std_logic lab=o17}
C {lab_pin.sym} 8800 -80 0 0 {name=l_x17_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8760 80 0 0 {name=l_x17_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8840 80 0 0 {name=l_x17_5 sig_type=std_logic lab=ib17}
C {capa.sym} 8960 0 0 0 {name=cl17 value=\{cl\} m=1}
C {lab_pin.sym} 8960 -30 0 0 {name=l_cl17_0 sig_type=std_logic lab=o17}
C {lab_pin.sym} 8960 30 0 0 {name=l_cl17_1 sig_type=std_logic lab=0}
C {isource.sym} 9120 0 0 0 {name=iib18 value="dc \{ibias\}"}
C {lab_pin.sym} 9120 -30 0 0 {name=l_iib18_0 sig_type=std_logic lab=ib18}
C {lab_pin.sym} 9120 30 0 0 {name=l_iib18_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 9280 0 0 0 {name=x18}
C {lab_pin.sym} 9180 -40 0 0 {name=l_x18_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 9180 40 0 0 {name=l_x18_1 sig_type=std_logic lab=o18}
C {lab_pin.sym} 9380 0 0 0 {name=l_x18_2 sig_type=std_logic lab=o18}
C {lab_pin.sym} 9280 -80 0 0 {name=l_x18_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9240 80 0 0 {name=l_x18_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9320 80 0 0 {name=l_x18_5 sig_type=std_logic lab=ib18}
C {capa.sym} 9440 0 0 0 {name=cl18 value=\{cl\} m=1}
C {lab_pin.sym} 9440 -30 0 0 {name=l_cl18_0 sig_type=std_logic lab=o18}
C {lab_pin.sym} 9440 30 0 0 {name=l_cl18_1 sig_type=std_logic lab=0}
C {isource.sym} 9600 0 0 0 {name=iib19 value="dc \{ibias\}"}
C {lab_pin.sym} 9600 -30 0 0 {name=l_iib19_0 sig_type=std_logic lab=ib19}
C {lab_pin.sym} 9600 30 0 0 {name=l_iib19_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 9760 0 0 0 {name=x19}
C {lab_pin.sym} 9660 -40 0 0 {name=l_x19_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 9660 40 0 0 {name=l_x19_1 sig_type=std_logic lab=o19}
C {lab_pin.sym} 9860 0 0 0 {name=l_x19_2 sig_type=std_logic lab=o19}
C {lab_pin.sym} 9760 -80 0 0 {name=l_x19_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9720 80 0 0 {name=l_x19_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9800 80 0 0 {name=l_x19_5 sig_type=std_logic lab=ib19}
C {capa.sym} 9920 0 0 0 {name=cl19 value=\{cl\} m=1}
C {lab_pin.sym} 9920 -30 0 0 {name=l_cl19_0 sig_type=std_logic lab=o19}
C {lab_pin.sym} 9920 30 0 0 {name=l_cl19_1 sig_type=std_logic lab=0}
C {isource.sym} 10080 0 0 0 {name=iib20 value="dc \{ibias\}"}
C {lab_pin.sym} 10080 -30 0 0 {name=l_iib20_0 sig_type=std_logic lab=ib20}
C {lab_pin.sym} 10080 30 0 0 {name=l_iib20_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 10240 0 0 0 {name=x20}
C {lab_pin.sym} 10140 -40 0 0 {name=l_x20_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 10140 40 0 0 {name=l_x20_1 sig_type=std_logic lab=o20}
C {lab_pin.sym} 10340 0 0 0 {name=l_x20_2 sig_type=std_logic lab=o20}
C {lab_pin.sym} 10240 -80 0 0 {name=l_x20_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10200 80 0 0 {name=l_x20_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10280 80 0 0 {name=l_x20_5 sig_type=std_logic lab=ib20}
C {capa.sym} 10400 0 0 0 {name=cl20 value=\{cl\} m=1}
C {lab_pin.sym} 10400 -30 0 0 {name=l_cl20_0 sig_type=std_logic lab=o20}
C {lab_pin.sym} 10400 30 0 0 {name=l_cl20_1 sig_type=std_logic lab=0}
C {isource.sym} 10560 0 0 0 {name=iib21 value="dc \{ibias\}"}
C {lab_pin.sym} 10560 -30 0 0 {name=l_iib21_0 sig_type=std_logic lab=ib21}
C {lab_pin.sym} 10560 30 0 0 {name=l_iib21_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 10720 0 0 0 {name=x21}
C {lab_pin.sym} 10620 -40 0 0 {name=l_x21_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 10620 40 0 0 {name=l_x21_1 sig_type=std_logic lab=o21}
C {lab_pin.sym} 10820 0 0 0 {name=l_x21_2 sig_type=std_logic lab=o21}
C {lab_pin.sym} 10720 -80 0 0 {name=l_x21_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10680 80 0 0 {name=l_x21_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10760 80 0 0 {name=l_x21_5 sig_type=std_logic lab=ib21}
C {capa.sym} 10880 0 0 0 {name=cl21 value=\{cl\} m=1}
C {lab_pin.sym} 10880 -30 0 0 {name=l_cl21_0 sig_type=std_logic lab=o21}
C {lab_pin.sym} 10880 30 0 0 {name=l_cl21_1 sig_type=std_logic lab=0}
C {isource.sym} 11040 0 0 0 {name=iib22 value="dc \{ibias\}"}
C {lab_pin.sym} 11040 -30 0 0 {name=l_iib22_0 sig_type=std_logic lab=ib22}
C {lab_pin.sym} 11040 30 0 0 {name=l_iib22_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 11200 0 0 0 {name=x22}
C {lab_pin.sym} 11100 -40 0 0 {name=l_x22_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 11100 40 0 0 {name=l_x22_1 sig_type=std_logic lab=o22}
C {lab_pin.sym} 11300 0 0 0 {name=l_x22_2 sig_type=std_logic lab=o22}
C {lab_pin.sym} 11200 -80 0 0 {name=l_x22_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11160 80 0 0 {name=l_x22_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11240 80 0 0 {name=l_x22_5 sig_type=std_logic lab=ib22}
C {capa.sym} 11360 0 0 0 {name=cl22 value=\{cl\} m=1}
C {lab_pin.sym} 11360 -30 0 0 {name=l_cl22_0 sig_type=std_logic lab=o22}
C {lab_pin.sym} 11360 30 0 0 {name=l_cl22_1 sig_type=std_logic lab=0}
C {isource.sym} 11520 0 0 0 {name=iib23 value="dc \{ibias\}"}
C {lab_pin.sym} 11520 -30 0 0 {name=l_iib23_0 sig_type=std_logic lab=ib23}
C {lab_pin.sym} 11520 30 0 0 {name=l_iib23_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 11680 0 0 0 {name=x23}
C {lab_pin.sym} 11580 -40 0 0 {name=l_x23_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 11580 40 0 0 {name=l_x23_1 sig_type=std_logic lab=o23}
C {lab_pin.sym} 11780 0 0 0 {name=l_x23_2 sig_type=std_logic lab=o23}
C {lab_pin.sym} 11680 -80 0 0 {name=l_x23_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11640 80 0 0 {name=l_x23_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11720 80 0 0 {name=l_x23_5 sig_type=std_logic lab=ib23}
C {capa.sym} 11840 0 0 0 {name=cl23 value=\{cl\} m=1}
C {lab_pin.sym} 11840 -30 0 0 {name=l_cl23_0 sig_type=std_logic lab=o23}
C {lab_pin.sym} 11840 30 0 0 {name=l_cl23_1 sig_type=std_logic lab=0}
C {isource.sym} 12000 0 0 0 {name=iib24 value="dc \{ibias\}"}
C {lab_pin.sym} 12000 -30 0 0 {name=l_iib24_0 sig_type=std_logic lab=ib24}
C {lab_pin.sym} 12000 30 0 0 {name=l_iib24_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 12160 0 0 0 {name=x24}
C {lab_pin.sym} 12060 -40 0 0 {name=l_x24_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 12060 40 0 0 {name=l_x24_1 sig_type=std_logic lab=o24}
C {lab_pin.sym} 12260 0 0 0 {name=l_x24_2 sig_type=std_logic lab=o24}
C {lab_pin.sym} 12160 -80 0 0 {name=l_x24_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 12120 80 0 0 {name=l_x24_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12200 80 0 0 {name=l_x24_5 sig_type=std_logic lab=ib24}
C {capa.sym} 12320 0 0 0 {name=cl24 value=\{cl\} m=1}
C {lab_pin.sym} 12320 -30 0 0 {name=l_cl24_0 sig_type=std_logic lab=o24}
C {lab_pin.sym} 12320 30 0 0 {name=l_cl24_1 sig_type=std_logic lab=0}
C {isource.sym} 12480 0 0 0 {name=iib25 value="dc \{ibias\}"}
C {lab_pin.sym} 12480 -30 0 0 {name=l_iib25_0 sig_type=std_logic lab=ib25}
C {lab_pin.sym} 12480 30 0 0 {name=l_iib25_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 12640 0 0 0 {name=x25}
C {lab_pin.sym} 12540 -40 0 0 {name=l_x25_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 12540 40 0 0 {name=l_x25_1 sig_type=std_logic lab=o25}
C {lab_pin.sym} 12740 0 0 0 {name=l_x25_2 sig_type=std_logic lab=o25}
C {lab_pin.sym} 12640 -80 0 0 {name=l_x25_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 12600 80 0 0 {name=l_x25_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12680 80 0 0 {name=l_x25_5 sig_type=std_logic lab=ib25}
C {capa.sym} 12800 0 0 0 {name=cl25 value=\{cl\} m=1}
C {lab_pin.sym} 12800 -30 0 0 {name=l_cl25_0 sig_type=std_logic lab=o25}
C {lab_pin.sym} 12800 30 0 0 {name=l_cl25_1 sig_type=std_logic lab=0}
C {isource.sym} 12960 0 0 0 {name=iib26 value="dc \{ibias\}"}
C {lab_pin.sym} 12960 -30 0 0 {name=l_iib26_0 sig_type=std_logic lab=ib26}
C {lab_pin.sym} 12960 30 0 0 {name=l_iib26_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 13120 0 0 0 {name=x26}
C {lab_pin.sym} 13020 -40 0 0 {name=l_x26_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 13020 40 0 0 {name=l_x26_1 sig_type=std_logic lab=o26}
C {lab_pin.sym} 13220 0 0 0 {name=l_x26_2 sig_type=std_logic lab=o26}
C {lab_pin.sym} 13120 -80 0 0 {name=l_x26_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 13080 80 0 0 {name=l_x26_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 13160 80 0 0 {name=l_x26_5 sig_type=std_logic lab=ib26}
C {capa.sym} 13280 0 0 0 {name=cl26 value=\{cl\} m=1}
C {lab_pin.sym} 13280 -30 0 0 {name=l_cl26_0 sig_type=std_logic lab=o26}
C {lab_pin.sym} 13280 30 0 0 {name=l_cl26_1 sig_type=std_logic lab=0}
C {isource.sym} 13440 0 0 0 {name=iib27 value="dc \{ibias\}"}
C {lab_pin.sym} 13440 -30 0 0 {name=l_iib27_0 sig_type=std_logic lab=ib27}
C {lab_pin.sym} 13440 30 0 0 {name=l_iib27_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 13600 0 0 0 {name=x27}
C {lab_pin.sym} 13500 -40 0 0 {name=l_x27_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 13500 40 0 0 {name=l_x27_1 sig_type=std_logic lab=o27}
C {lab_pin.sym} 13700 0 0 0 {name=l_x27_2 sig_type=std_logic lab=o27}
C {lab_pin.sym} 13600 -80 0 0 {name=l_x27_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 13560 80 0 0 {name=l_x27_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 13640 80 0 0 {name=l_x27_5 sig_type=std_logic lab=ib27}
C {capa.sym} 13760 0 0 0 {name=cl27 value=\{cl\} m=1}
C {lab_pin.sym} 13760 -30 0 0 {name=l_cl27_0 sig_type=std_logic lab=o27}
C {lab_pin.sym} 13760 30 0 0 {name=l_cl27_1 sig_type=std_logic lab=0}
C {isource.sym} 13920 0 0 0 {name=iib28 value="dc \{ibias\}"}
C {lab_pin.sym} 13920 -30 0 0 {name=l_iib28_0 sig_type=std_logic lab=ib28}
C {lab_pin.sym} 13920 30 0 0 {name=l_iib28_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 14080 0 0 0 {name=x28}
C {lab_pin.sym} 13980 -40 0 0 {name=l_x28_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 13980 40 0 0 {name=l_x28_1 sig_type=std_logic lab=o28}
C {lab_pin.sym} 14180 0 0 0 {name=l_x28_2 sig_type=std_logic lab=o28}
C {lab_pin.sym} 14080 -80 0 0 {name=l_x28_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 14040 80 0 0 {name=l_x28_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 14120 80 0 0 {name=l_x28_5 sig_type=std_logic lab=ib28}
C {capa.sym} 14240 0 0 0 {name=cl28 value=\{cl\} m=1}
C {lab_pin.sym} 14240 -30 0 0 {name=l_cl28_0 sig_type=std_logic lab=o28}
C {lab_pin.sym} 14240 30 0 0 {name=l_cl28_1 sig_type=std_logic lab=0}
C {isource.sym} 14400 0 0 0 {name=iib29 value="dc \{ibias\}"}
C {lab_pin.sym} 14400 -30 0 0 {name=l_iib29_0 sig_type=std_logic lab=ib29}
C {lab_pin.sym} 14400 30 0 0 {name=l_iib29_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 14560 0 0 0 {name=x29}
C {lab_pin.sym} 14460 -40 0 0 {name=l_x29_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 14460 40 0 0 {name=l_x29_1 sig_type=std_logic lab=o29}
C {lab_pin.sym} 14660 0 0 0 {name=l_x29_2 sig_type=std_logic lab=o29}
C {lab_pin.sym} 14560 -80 0 0 {name=l_x29_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 14520 80 0 0 {name=l_x29_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 14600 80 0 0 {name=l_x29_5 sig_type=std_logic lab=ib29}
C {capa.sym} 14720 0 0 0 {name=cl29 value=\{cl\} m=1}
C {lab_pin.sym} 14720 -30 0 0 {name=l_cl29_0 sig_type=std_logic lab=o29}
C {lab_pin.sym} 14720 30 0 0 {name=l_cl29_1 sig_type=std_logic lab=0}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value=".nodeset v(x0.tail)=1.5 v(x0.n1)=0.8 v(x0.n2)=0.8 v(o0)=0.4
.nodeset v(x1.tail)=1.5 v(x1.n1)=0.8 v(x1.n2)=0.8 v(o1)=0.4
.nodeset v(x2.tail)=1.5 v(x2.n1)=0.8 v(x2.n2)=0.8 v(o2)=0.4
.nodeset v(x3.tail)=1.5 v(x3.n1)=0.8 v(x3.n2)=0.8 v(o3)=0.4
.nodeset v(x4.tail)=1.5 v(x4.n1)=0.8 v(x4.n2)=0.8 v(o4)=0.4
.nodeset v(x5.tail)=1.5 v(x5.n1)=0.8 v(x5.n2)=0.8 v(o5)=0.4
.nodeset v(x6.tail)=1.5 v(x6.n1)=0.8 v(x6.n2)=0.8 v(o6)=0.4
.nodeset v(x7.tail)=1.5 v(x7.n1)=0.8 v(x7.n2)=0.8 v(o7)=0.4
.nodeset v(x8.tail)=1.5 v(x8.n1)=0.8 v(x8.n2)=0.8 v(o8)=0.4
.nodeset v(x9.tail)=1.5 v(x9.n1)=0.8 v(x9.n2)=0.8 v(o9)=0.4
.nodeset v(x10.tail)=1.5 v(x10.n1)=0.8 v(x10.n2)=0.8 v(o10)=0.4
.nodeset v(x11.tail)=1.5 v(x11.n1)=0.8 v(x11.n2)=0.8 v(o11)=0.4
.nodeset v(x12.tail)=1.5 v(x12.n1)=0.8 v(x12.n2)=0.8 v(o12)=0.4
.nodeset v(x13.tail)=1.5 v(x13.n1)=0.8 v(x13.n2)=0.8 v(o13)=0.4
.nodeset v(x14.tail)=1.5 v(x14.n1)=0.8 v(x14.n2)=0.8 v(o14)=0.4
.nodeset v(x15.tail)=1.5 v(x15.n1)=0.8 v(x15.n2)=0.8 v(o15)=0.4
.nodeset v(x16.tail)=1.5 v(x16.n1)=0.8 v(x16.n2)=0.8 v(o16)=0.4
.nodeset v(x17.tail)=1.5 v(x17.n1)=0.8 v(x17.n2)=0.8 v(o17)=0.4
.nodeset v(x18.tail)=1.5 v(x18.n1)=0.8 v(x18.n2)=0.8 v(o18)=0.4
.nodeset v(x19.tail)=1.5 v(x19.n1)=0.8 v(x19.n2)=0.8 v(o19)=0.4
.nodeset v(x20.tail)=1.5 v(x20.n1)=0.8 v(x20.n2)=0.8 v(o20)=0.4
.nodeset v(x21.tail)=1.5 v(x21.n1)=0.8 v(x21.n2)=0.8 v(o21)=0.4
.nodeset v(x22.tail)=1.5 v(x22.n1)=0.8 v(x22.n2)=0.8 v(o22)=0.4
.nodeset v(x23.tail)=1.5 v(x23.n1)=0.8 v(x23.n2)=0.8 v(o23)=0.4
.nodeset v(x24.tail)=1.5 v(x24.n1)=0.8 v(x24.n2)=0.8 v(o24)=0.4
.nodeset v(x25.tail)=1.5 v(x25.n1)=0.8 v(x25.n2)=0.8 v(o25)=0.4
.nodeset v(x26.tail)=1.5 v(x26.n1)=0.8 v(x26.n2)=0.8 v(o26)=0.4
.nodeset v(x27.tail)=1.5 v(x27.n1)=0.8 v(x27.n2)=0.8 v(o27)=0.4
.nodeset v(x28.tail)=1.5 v(x28.n1)=0.8 v(x28.n2)=0.8 v(o28)=0.4
.nodeset v(x29.tail)=1.5 v(x29.n1)=0.8 v(x29.n2)=0.8 v(o29)=0.4
* opamp7t_tb-mc: 30 copies of the follower in one netlist; the mismatch
* library draws each copy's devices independently (fixed seed), so one op
* point gives 30 offsets: v(out_k) - v(inp).
.control
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
let os = vector(30)
let os[0] = v(o0) - v(inp)
let os[1] = v(o1) - v(inp)
let os[2] = v(o2) - v(inp)
let os[3] = v(o3) - v(inp)
let os[4] = v(o4) - v(inp)
let os[5] = v(o5) - v(inp)
let os[6] = v(o6) - v(inp)
let os[7] = v(o7) - v(inp)
let os[8] = v(o8) - v(inp)
let os[9] = v(o9) - v(inp)
let os[10] = v(o10) - v(inp)
let os[11] = v(o11) - v(inp)
let os[12] = v(o12) - v(inp)
let os[13] = v(o13) - v(inp)
let os[14] = v(o14) - v(inp)
let os[15] = v(o15) - v(inp)
let os[16] = v(o16) - v(inp)
let os[17] = v(o17) - v(inp)
let os[18] = v(o18) - v(inp)
let os[19] = v(o19) - v(inp)
let os[20] = v(o20) - v(inp)
let os[21] = v(o21) - v(inp)
let os[22] = v(o22) - v(inp)
let os[23] = v(o23) - v(inp)
let os[24] = v(o24) - v(inp)
let os[25] = v(o25) - v(inp)
let os[26] = v(o26) - v(inp)
let os[27] = v(o27) - v(inp)
let os[28] = v(o28) - v(inp)
let os[29] = v(o29) - v(inp)
let m = mean(os)
let s = sqrt(mean((os-m)^2)*30/(30-1))
echo offset_mean_v $&m > results.txt
echo offset_sigma_v $&s >> results.txt
echo * offsets (V), one per copy > mc.dat
let k = 0
while k < 30
  let x = os[k]
  echo $&x >> mc.dat
  let k = k + 1
end
echo adpole_done > done.flag
.endc
"}
