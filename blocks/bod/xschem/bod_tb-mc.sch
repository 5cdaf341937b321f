v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value="pwl(0 0 5e-05 1.8 0.0001 1.8 0.000789655 1.4 0.0012 1.4)"}
C {lab_pin.sym} 0 -30 0 0 {name=l_vvdd_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l_vvdd_1 sig_type=std_logic lab=0}
C {vsource.sym} 160 0 0 0 {name=vvss value="dc 0"}
C {lab_pin.sym} 160 -30 0 0 {name=l_vvss_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l_vvss_1 sig_type=std_logic lab=0}
C {vsource.sym} 320 0 0 0 {name=vvref value="dc \{vref\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l_vvref_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 30 0 0 {name=l_vvref_1 sig_type=std_logic lab=0}
C {bod.sym} 480 0 0 0 {name=x0}
C {lab_pin.sym} 380 0 0 0 {name=l_x0_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 580 0 0 0 {name=l_x0_1 sig_type=std_logic lab=o0}
C {lab_pin.sym} 480 -80 0 0 {name=l_x0_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 80 0 0 {name=l_x0_3 sig_type=std_logic lab=vss}
C {capa.sym} 640 0 0 0 {name=cl0 value=\{cl\} m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_cl0_0 sig_type=std_logic lab=o0}
C {lab_pin.sym} 640 30 0 0 {name=l_cl0_1 sig_type=std_logic lab=0}
C {bod.sym} 800 0 0 0 {name=x1}
C {lab_pin.sym} 700 0 0 0 {name=l_x1_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 900 0 0 0 {name=l_x1_1 sig_type=std_logic lab=o1}
C {lab_pin.sym} 800 -80 0 0 {name=l_x1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 80 0 0 {name=l_x1_3 sig_type=std_logic lab=vss}
C {capa.sym} 960 0 0 0 {name=cl1 value=\{cl\} m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l_cl1_0 sig_type=std_logic lab=o1}
C {lab_pin.sym} 960 30 0 0 {name=l_cl1_1 sig_type=std_logic lab=0}
C {bod.sym} 1120 0 0 0 {name=x2}
C {lab_pin.sym} 1020 0 0 0 {name=l_x2_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 0 0 0 {name=l_x2_1 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1120 -80 0 0 {name=l_x2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 80 0 0 {name=l_x2_3 sig_type=std_logic lab=vss}
C {capa.sym} 1280 0 0 0 {name=cl2 value=\{cl\} m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l_cl2_0 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1280 30 0 0 {name=l_cl2_1 sig_type=std_logic lab=0}
C {bod.sym} 1440 0 0 0 {name=x3}
C {lab_pin.sym} 1340 0 0 0 {name=l_x3_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1540 0 0 0 {name=l_x3_1 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1440 -80 0 0 {name=l_x3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 80 0 0 {name=l_x3_3 sig_type=std_logic lab=vss}
C {capa.sym} 1600 0 0 0 {name=cl3 value=\{cl\} m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l_cl3_0 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1600 30 0 0 {name=l_cl3_1 sig_type=std_logic lab=0}
C {bod.sym} 1760 0 0 0 {name=x4}
C {lab_pin.sym} 1660 0 0 0 {name=l_x4_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1860 0 0 0 {name=l_x4_1 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1760 -80 0 0 {name=l_x4_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 80 0 0 {name=l_x4_3 sig_type=std_logic lab=vss}
C {capa.sym} 1920 0 0 0 {name=cl4 value=\{cl\} m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l_cl4_0 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1920 30 0 0 {name=l_cl4_1 sig_type=std_logic lab=0}
C {bod.sym} 2080 0 0 0 {name=x5}
C {lab_pin.sym} 1980 0 0 0 {name=l_x5_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2180 0 0 0 {name=l_x5_1 sig_type=std_logic lab=o5}
C {lab_pin.sym} 2080 -80 0 0 {name=l_x5_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 80 0 0 {name=l_x5_3 sig_type=std_logic lab=vss}
C {capa.sym} 2240 0 0 0 {name=cl5 value=\{cl\} m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l_cl5_0 sig_type=std_logic lab=o5}
C {lab_pin.sym} 2240 30 0 0 {name=l_cl5_1 sig_type=std_logic lab=0}
C {bod.sym} 2400 0 0 0 {name=x6}
C {lab_pin.sym} 2300 0 0 0 {name=l_x6_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2500 0 0 0 {name=l_x6_1 sig_type=std_logic lab=o6}
C {lab_pin.sym} 2400 -80 0 0 {name=l_x6_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 80 0 0 {name=l_x6_3 sig_type=std_logic lab=vss}
C {capa.sym} 2560 0 0 0 {name=cl6 value=\{cl\} m=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l_cl6_0 sig_type=std_logic lab=o6}
C {lab_pin.sym} 2560 30 0 0 {name=l_cl6_1 sig_type=std_logic lab=0}
C {bod.sym} 2720 0 0 0 {name=x7}
C {lab_pin.sym} 2620 0 0 0 {name=l_x7_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2820 0 0 0 {name=l_x7_1 sig_type=std_logic lab=o7}
C {lab_pin.sym} 2720 -80 0 0 {name=l_x7_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 80 0 0 {name=l_x7_3 sig_type=std_logic lab=vss}
C {capa.sym} 2880 0 0 0 {name=cl7 value=\{cl\} m=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l_cl7_0 sig_type=std_logic lab=o7}
C {lab_pin.sym} 2880 30 0 0 {name=l_cl7_1 sig_type=std_logic lab=0}
C {bod.sym} 3040 0 0 0 {name=x8}
C {lab_pin.sym} 2940 0 0 0 {name=l_x8_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3140 0 0 0 {name=l_x8_1 sig_type=std_logic lab=o8}
C {lab_pin.sym} 3040 -80 0 0 {name=l_x8_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 80 0 0 {name=l_x8_3 sig_type=std_logic lab=vss}
C {capa.sym} 3200 0 0 0 {name=cl8 value=\{cl\} m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l_cl8_0 sig_type=std_logic lab=o8}
C {lab_pin.sym} 3200 30 0 0 {name=l_cl8_1 sig_type=std_logic lab=0}
C {bod.sym} 3360 0 0 0 {name=x9}
C {lab_pin.sym} 3260 0 0 0 {name=l_x9_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3460 0 0 0 {name=l_x9_1 sig_type=std_logic lab=o9}
C {lab_pin.sym} 3360 -80 0 0 {name=l_x9_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3360 80 0 0 {name=l_x9_3 sig_type=std_logic lab=vss}
C {capa.sym} 3520 0 0 0 {name=cl9 value=\{cl\} m=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l_cl9_0 sig_type=std_logic lab=o9}
C {lab_pin.sym} 3520 30 0 0 {name=l_cl9_1 sig_type=std_logic lab=0}
C {bod.sym} 3680 0 0 0 {name=x10}
C {lab_pin.sym} 3580 0 0 0 {name=l_x10_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3780 0 0 0 {name=l_x10_1 sig_type=std_logic lab=o10}
C {lab_pin.sym} 3680 -80 0 0 {name=l_x10_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 80 0 0 {name=l_x10_3 sig_type=std_logic lab=vss}
C {capa.sym} 3840 0 0 0 {name=cl10 value=\{cl\} m=1}
C {lab_pin.sym} 3840 -30 0 0 {name=l_cl10_0 sig_type=std_logic lab=o10}
C {lab_pin.sym} 3840 30 0 0 {name=l_cl10_1 sig_type=std_logic lab=0}
C {bod.sym} 4000 0 0 0 {name=x11}
C {lab_pin.sym} 3900 0 0 0 {name=l_x11_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4100 0 0 0 {name=l_x11_1 sig_type=std_logic lab=o11}
C {lab_pin.sym} 4000 -80 0 0 {name=l_x11_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 80 0 0 {name=l_x11_3 sig_type=std_logic lab=vss}
C {capa.sym} 4160 0 0 0 {name=cl11 value=\{cl\} m=1}
C {lab_pin.sym} 4160 -30 0 0 {name=l_cl11_0 sig_type=std_logic lab=o11}
C {lab_pin.sym} 4160 30 0 0 {name=l_cl11_1 sig_type=std_logic lab=0}
C {bod.sym} 4320 0 0 0 {name=x12}
C {lab_pin.sym} 4220 0 0 0 {name=l_x12_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4420 0 0 0 {name=l_x12_1 sig_type=std_logic lab=o12}
C {lab_pin.sym} 4320 -80 0 0 {name=l_x12_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 80 0 0 {name=l_x12_3 sig_type=std_logic lab=vss}
C {capa.sym} 4480 0 0 0 {name=cl12 value=\{cl\} m=1}
C {lab_pin.sym} 4480 -30 0 0 {name=l_cl12_0 sig_type=std_logic lab=o12}
C {lab_pin.sym} 4480 30 0 0 {name=l_cl12_1 sig_type=std_logic lab=0}
C {bod.sym} 4640 0 0 0 {name=x13}
C {lab_pin.sym} 4540 0 0 0 {name=l_x13_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4740 0 0 0 {name=l_x13_1 sig_type=std_logic lab=o13}
C {lab_pin.sym} 4640 -80 0 0 {name=l_x13_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4640 80 0 0 {name=l_x13_3 sig_type=std_logic lab=vss}
C {capa.sym} 4800 0 0 0 {name=cl13 value=\{cl\} m=1}
C {lab_pin.sym} 4800 -30 0 0 {name=l_cl13_0 sig_type=std_logic lab=o13}
C {lab_pin.sym} 4800 30 0 0 {name=l_cl13_1 sig_type=std_logic lab=0}
C {bod.sym} 4960 0 0 0 {name=x14}
C {lab_pin.sym} 4860 0 0 0 {name=l_x14_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5060 0 0 0 {name=l_x14_1 sig_type=std_logic lab=o14}
C {lab_pin.sym} 4960 -80 0 0 {name=l_x14_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4960 80 0 0 {name=l_x14_3 sig_type=std_logic lab=vss}
C {capa.sym} 5120 0 0 0 {name=cl14 value=\{cl\} m=1}
C {lab_pin.sym} 5120 -30 0 0 {name=l_cl14_0 sig_type=std_logic lab=o14}
C {lab_pin.sym} 5120 30 0 0 {name=l_cl14_1 sig_type=std_logic lab=0}
C {bod.sym} 5280 0 0 0 {name=x15}
C {lab_pin.sym} 5180 0 0 0 {name=l_x15_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5380 0 0 0 {name=l_x15_1 sig_type=std_logic lab=o15}
C {lab_pin.sym} 5280 -80 0 0 {name=l_x15_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5280 80 0 0 {name=l_x15_3 sig_type=std_logic lab=vss}
C {capa.sym} 5440 0 0 0 {name=cl15 value=\{cl\} m=1}
C {lab_pin.sym} 5440 -30 0 0 {name=l_cl15_0 sig_type=std_logic lab=o15}
C {lab_pin.sym} 5440 30 0 0 {name=l_cl15_1 sig_type=std_logic lab=0}
C {bod.sym} 5600 0 0 0 {name=x16}
C {lab_pin.sym} 5500 0 0 0 {name=l_x16_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5700 0 0 0 {name=l_x16_1 sig_type=std_logic lab=o16}
C {lab_pin.sym} 5600 -80 0 0 {name=l_x16_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5600 80 0 0 {name=l_x16_3 sig_type=std_logic lab=vss}
C {capa.sym} 5760 0 0 0 {name=cl16 value=\{cl\} m=1}
C {lab_pin.sym} 5760 -30 0 0 {name=l_cl16_0 sig_type=std_logic lab=o16}
C {lab_pin.sym} 5760 30 0 0 {name=l_cl16_1 sig_type=std_logic lab=0}
C {bod.sym} 5920 0 0 0 {name=x17}
C {lab_pin.sym} 5820 0 0 0 {name=l_x17_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 6020 0 0 0 {name=l_x17_1 sig_type=std_logic lab=o17}
C {lab_pin.sym} 5920 -80 0 0 {name=l_x17_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5920 80 0 0 {name=l_x17_3 sig_type=std_logic lab=vss}
C {capa.sym} 6080 0 0 0 {name=cl17 value=\{cl\} m=1}
C {lab_pin.sym} 6080 -30 0 0 {name=l_cl17_0 sig_type=std_logic lab=o17}
C {lab_pin.sym} 6080 30 0 0 {name=l_cl17_1 sig_type=std_logic lab=0}
C {bod.sym} 6240 0 0 0 {name=x18}
C {lab_pin.sym} 6140 0 0 0 {name=l_x18_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 6340 0 0 0 {name=l_x18_1 sig_type=std_logic lab=o18}
C {lab_pin.sym} 6240 -80 0 0 {name=l_x18_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6240 80 0 0 {name=l_x18_3 sig_type=std_logic lab=vss}
C {capa.sym} 6400 0 0 0 {name=cl18 value=\{cl\} m=1}
C {lab_pin.sym} 6400 -30 0 0 {name=l_cl18_0 sig_type=std_logic lab=o18}
C {lab_pin.sym} 6400 30 0 0 {name=l_cl18_1 sig_type=std_logic lab=0}
C {bod.sym} 6560 0 0 0 {name=x19}
C {lab_pin.sym} 6460 0 0 0 {name=l_x19_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 6660 0 0 0 {name=l_x19_1 sig_type=std_logic lab=o19}
C {lab_pin.sym} 6560 -80 0 0 {name=l_x19_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6560 80 0 0 {name=l_x19_3 sig_type=std_logic lab=vss}
C {capa.sym} 6720 0 0 0 {name=cl19 value=\{cl\} m=1}
C {lab_pin.sym} 6720 -30 0 0 {name=l_cl19_0 sig_type=std_logic lab=o19}
C {lab_pin.sym} 6720 30 0 0 {name=l_cl19_1 sig_type=std_logic lab=0}
C {bod.sym} 6880 0 0 0 {name=x20}
C {lab_pin.sym} 6780 0 0 0 {name=l_x20_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 6980 0 0 0 {name=l_x20_1 sig_type=std_logic lab=o20}
C {lab_pin.sym} 6880 -80 0 0 {name=l_x20_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6880 80 0 0 {name=l_x20_3 sig_type=std_logic lab=vss}
C {capa.sym} 7040 0 0 0 {name=cl20 value=\{cl\} m=1}
C {lab_pin.sym} 7040 -30 0 0 {name=l_cl20_0 sig_type=std_logic lab=o20}
C {lab_pin.sym} 7040 30 0 0 {name=l_cl20_1 sig_type=std_logic lab=0}
C {bod.sym} 7200 0 0 0 {name=x21}
C {lab_pin.sym} 7100 0 0 0 {name=l_x21_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7300 0 0 0 {name=l_x21_1 sig_type=std_logic lab=o21}
C {lab_pin.sym} 7200 -80 0 0 {name=l_x21_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7200 80 0 0 {name=l_x21_3 sig_type=std_logic lab=vss}
C {capa.sym} 7360 0 0 0 {name=cl21 value=\{cl\} m=1}
C {lab_pin.sym} 7360 -30 0 0 {name=l_cl21_0 sig_type=std_logic lab=o21}
C {lab_pin.sym} 7360 30 0 0 {name=l_cl21_1 sig_type=std_logic lab=0}
C {bod.sym} 7520 0 0 0 {name=x22}
C {lab_pin.sym} 7420 0 0 0 {name=l_x22_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7620 0 0 0 {name=l_x22_1 sig_type=std_logic lab=o22}
C {lab_pin.sym} 7520 -80 0 0 {name=l_x22_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7520 80 0 0 {name=l_x22_3 sig_type=std_logic lab=vss}
C {capa.sym} 7680 0 0 0 {name=cl22 value=\{cl\} m=1}
C {lab_pin.sym} 7680 -30 0 0 {name=l_cl22_0 sig_type=std_logic lab=o22}
C {lab_pin.sym} 7680 30 0 0 {name=l_cl22_1 sig_type=std_logic lab=0}
C {bod.sym} 7840 0 0 0 {name=x23}
C {lab_pin.sym} 7740 0 0 0 {name=l_x23_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 7940 0 0 0 {name=l_x23_1 sig_type=std_logic lab=o23}
C {lab_pin.sym} 7840 -80 0 0 {name=l_x23_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7840 80 0 0 {name=l_x23_3 sig_type=std_logic lab=vss}
C {capa.sym} 8000 0 0 0 {name=cl23 value=\{cl\} m=1}
C {lab_pin.sym} 8000 -30 0 0 {name=l_cl23_0 sig_type=std_logic lab=o23}
C {lab_pin.sym} 8000 30 0 0 {name=l_cl23_1 sig_type=std_logic lab=0}
C {bod.sym} 8160 0 0 0 {name=x24}
C {lab_pin.sym} 8060 0 0 0 {name=l_x24_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 8260 0 0 0 {name=l_x24_1 sig_type=std_logic lab=o24}
C {lab_pin.sym} 8160 -80 0 0 {name=l_x24_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8160 80 0 0 {name=l_x24_3 sig_type=std_logic lab=vss}
C {capa.sym} 8320 0 0 0 {name=cl24 value=\{cl\} m=1}
C {lab_pin.sym} 8320 -30 0 0 {name=l_cl24_0 sig_type=std_logic lab=o24}
C {lab_pin.sym} 8320 30 0 0 {name=l_cl24_1 sig_type=std_logic lab=0}
C {bod.sym} 8480 0 0 0 {name=x25}
C {lab_pin.sym} 8380 0 0 0 {name=l_x25_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 8580 0 0 0 {name=l_x25_1 sig_type=std_logic lab=o25}
C {lab_pin.sym} 8480 -80 0 0 {name=l_x25_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8480 80 0 0 {name=l_x25_3 sig_type=std_logic lab=vss}
C {capa.sym} 8640 0 0 0 {name=cl25 value=\{cl\} m=1}
C {lab_pin.sym} 8640 -30 0 0 {name=l_cl25_0 sig_type=std_logic lab=o25}
C {lab_pin.sym} 8640 30 0 0 {name=l_cl25_1 sig_type=std_logic lab=0}
C {bod.sym} 8800 0 0 0 {name=x26}
C {lab_pin.sym} 8700 0 0 0 {name=l_x26_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 8900 0 0 0 {name=l_x26_1 sig_type=std_logic lab=o26}
C {lab_pin.sym} 8800 -80 0 0 {name=l_x26_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8800 80 0 0 {name=l_x26_3 sig_type=std_logic lab=vss}
C {capa.sym} 8960 0 0 0 {name=cl26 value=\{cl\} m=1}
C {lab_pin.sym} 8960 -30 0 0 {name=l_cl26_0 sig_type=std_logic lab=o26}
C {lab_pin.sym} 8960 30 0 0 {name=l_cl26_1 sig_type=std_logic lab=0}
C {bod.sym} 9120 0 0 0 {name=x27}
C {lab_pin.sym} 9020 0 0 0 {name=l_x27_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 9220 0 0 0 {name=l_x27_1 sig_type=std_logic lab=o27}
C {lab_pin.sym} 9120 -80 0 0 {name=l_x27_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9120 80 0 0 {name=l_x27_3 sig_type=std_logic lab=vss}
C {capa.sym} 9280 0 0 0 {name=cl27 value=\{cl\} m=1}
C {lab_pin.sym} 9280 -30 0 0 {name=l_cl27_0 sig_type=std_logic lab=o27}
C {lab_pin.sym} 9280 30 0 0 {name=l_cl27_1 sig_type=std_logic lab=0}
C {bod.sym} 9440 0 0 0 {name=x28}
C {lab_pin.sym} 9340 0 0 0 {name=l_x28_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 9540 0 0 0 {name=l_x28_1 sig_type=std_logic lab=o28}
C {lab_pin.sym} 9440 -80 0 0 {name=l_x28_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9440 80 0 0 {name=l_x28_3 sig_type=std_logic lab=vss}
C {capa.sym} 9600 0 0 0 {name=cl28 value=\{cl\} m=1}
C {lab_pin.sym} 9600 -30 0 0 {name=l_cl28_0 sig_type=std_logic lab=o28}
C {lab_pin.sym} 9600 30 0 0 {name=l_cl28_1 sig_type=std_logic lab=0}
C {bod.sym} 9760 0 0 0 {name=x29}
C {lab_pin.sym} 9660 0 0 0 {name=l_x29_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 9860 0 0 0 {name=l_x29_1 sig_type=std_logic lab=o29}
C {lab_pin.sym} 9760 -80 0 0 {name=l_x29_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9760 80 0 0 {name=l_x29_3 sig_type=std_logic lab=vss}
C {capa.sym} 9920 0 0 0 {name=cl29 value=\{cl\} m=1}
C {lab_pin.sym} 9920 -30 0 0 {name=l_cl29_0 sig_type=std_logic lab=o29}
C {lab_pin.sym} 9920 30 0 0 {name=l_cl29_1 sig_type=std_logic lab=0}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value="* bod_tb-mc: 30 copies on the mismatch library share one slow ramp down
* (from the nominal supply to vdd_low): each copy's falling trip is vdd
* where its out crosses vdd/2. Mean, sigma and the largest distance from
* 1.55 V. Each copy's trip is the supply at its crossing (meas find
* v(vdd) at the crossing time): a copy that trips after the ramp has ended
* (at vdd_low) reads the supply there, not a point on the ramp's line past
* its end.
* A copy that never trips keeps 0 V in tr, preset only to tell whether its
* meas set it (a trip read off the committed spec's ramp lies above 1.1 V
* up to the run's end), and in mc.dat; then the three figures are the
* token no_event (tcl/bench.tcl), a failed measurement that fails their
* rows.
* Gear integration: under the default trapezoidal rule one copy of the
* monitor re-sized with both resistor heads counted (fs 125 C) left its ref
* node at -5.16 kV from the power-up on, a false solution of the kit's
* xhigh_po model, whose voltage coefficients turn its resistance negative
* at kilovolts; the copy never tripped. With method=gear every copy trips
* (ngspice 45 on that deck).
.control
option method=gear
tran 1u 1.2m
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
* vector() counts 0, 1, 2...: zeroed, so a copy that never trips reads 0 V.
let tr = vector(30) * 0
let dq0 = v(o0) - 0.5*v(vdd)
let tq0 = 0
meas tran tq0 when dq0=0 fall=1 from=100u
if tq0 > 0
meas tran vq0 find v(vdd) at=tq0
let tr[0] = vq0
end
let dq1 = v(o1) - 0.5*v(vdd)
let tq1 = 0
meas tran tq1 when dq1=0 fall=1 from=100u
if tq1 > 0
meas tran vq1 find v(vdd) at=tq1
let tr[1] = vq1
end
let dq2 = v(o2) - 0.5*v(vdd)
let tq2 = 0
meas tran tq2 when dq2=0 fall=1 from=100u
if tq2 > 0
meas tran vq2 find v(vdd) at=tq2
let tr[2] = vq2
end
let dq3 = v(o3) - 0.5*v(vdd)
let tq3 = 0
meas tran tq3 when dq3=0 fall=1 from=100u
if tq3 > 0
meas tran vq3 find v(vdd) at=tq3
let tr[3] = vq3
end
let dq4 = v(o4) - 0.5*v(vdd)
let tq4 = 0
meas tran tq4 when dq4=0 fall=1 from=100u
if tq4 > 0
meas tran vq4 find v(vdd) at=tq4
let tr[4] = vq4
end
let dq5 = v(o5) - 0.5*v(vdd)
let tq5 = 0
meas tran tq5 when dq5=0 fall=1 from=100u
if tq5 > 0
meas tran vq5 find v(vdd) at=tq5
let tr[5] = vq5
end
let dq6 = v(o6) - 0.5*v(vdd)
let tq6 = 0
meas tran tq6 when dq6=0 fall=1 from=100u
if tq6 > 0
meas tran vq6 find v(vdd) at=tq6
let tr[6] = vq6
end
let dq7 = v(o7) - 0.5*v(vdd)
let tq7 = 0
meas tran tq7 when dq7=0 fall=1 from=100u
if tq7 > 0
meas tran vq7 find v(vdd) at=tq7
let tr[7] = vq7
end
let dq8 = v(o8) - 0.5*v(vdd)
let tq8 = 0
meas tran tq8 when dq8=0 fall=1 from=100u
if tq8 > 0
meas tran vq8 find v(vdd) at=tq8
let tr[8] = vq8
end
let dq9 = v(o9) - 0.5*v(vdd)
let tq9 = 0
meas tran tq9 when dq9=0 fall=1 from=100u
if tq9 > 0
meas tran vq9 find v(vdd) at=tq9
let tr[9] = vq9
end
let dq10 = v(o10) - 0.5*v(vdd)
let tq10 = 0
meas tran tq10 when dq10=0 fall=1 from=100u
if tq10 > 0
meas tran vq10 find v(vdd) at=tq10
let tr[10] = vq10
end
let dq11 = v(o11) - 0.5*v(vdd)
let tq11 = 0
meas tran tq11 when dq11=0 fall=1 from=100u
if tq11 > 0
meas tran vq11 find v(vdd) at=tq11
let tr[11] = vq11
end
let dq12 = v(o12) - 0.5*v(vdd)
let tq12 = 0
meas tran tq12 when dq12=0 fall=1 from=100u
if tq12 > 0
meas tran vq12 find v(vdd) at=tq12
let tr[12] = vq12
end
let dq13 = v(o13) - 0.5*v(vdd)
let tq13 = 0
meas tran tq13 when dq13=0 fall=1 from=100u
if tq13 > 0
meas tran vq13 find v(vdd) at=tq13
let tr[13] = vq13
end
let dq14 = v(o14) - 0.5*v(vdd)
let tq14 = 0
meas tran tq14 when dq14=0 fall=1 from=100u
if tq14 > 0
meas tran vq14 find v(vdd) at=tq14
let tr[14] = vq14
end
let dq15 = v(o15) - 0.5*v(vdd)
let tq15 = 0
meas tran tq15 when dq15=0 fall=1 from=100u
if tq15 > 0
meas tran vq15 find v(vdd) at=tq15
let tr[15] = vq15
end
let dq16 = v(o16) - 0.5*v(vdd)
let tq16 = 0
meas tran tq16 when dq16=0 fall=1 from=100u
if tq16 > 0
meas tran vq16 find v(vdd) at=tq16
let tr[16] = vq16
end
let dq17 = v(o17) - 0.5*v(vdd)
let tq17 = 0
meas tran tq17 when dq17=0 fall=1 from=100u
if tq17 > 0
meas tran vq17 find v(vdd) at=tq17
let tr[17] = vq17
end
let dq18 = v(o18) - 0.5*v(vdd)
let tq18 = 0
meas tran tq18 when dq18=0 fall=1 from=100u
if tq18 > 0
meas tran vq18 find v(vdd) at=tq18
let tr[18] = vq18
end
let dq19 = v(o19) - 0.5*v(vdd)
let tq19 = 0
meas tran tq19 when dq19=0 fall=1 from=100u
if tq19 > 0
meas tran vq19 find v(vdd) at=tq19
let tr[19] = vq19
end
let dq20 = v(o20) - 0.5*v(vdd)
let tq20 = 0
meas tran tq20 when dq20=0 fall=1 from=100u
if tq20 > 0
meas tran vq20 find v(vdd) at=tq20
let tr[20] = vq20
end
let dq21 = v(o21) - 0.5*v(vdd)
let tq21 = 0
meas tran tq21 when dq21=0 fall=1 from=100u
if tq21 > 0
meas tran vq21 find v(vdd) at=tq21
let tr[21] = vq21
end
let dq22 = v(o22) - 0.5*v(vdd)
let tq22 = 0
meas tran tq22 when dq22=0 fall=1 from=100u
if tq22 > 0
meas tran vq22 find v(vdd) at=tq22
let tr[22] = vq22
end
let dq23 = v(o23) - 0.5*v(vdd)
let tq23 = 0
meas tran tq23 when dq23=0 fall=1 from=100u
if tq23 > 0
meas tran vq23 find v(vdd) at=tq23
let tr[23] = vq23
end
let dq24 = v(o24) - 0.5*v(vdd)
let tq24 = 0
meas tran tq24 when dq24=0 fall=1 from=100u
if tq24 > 0
meas tran vq24 find v(vdd) at=tq24
let tr[24] = vq24
end
let dq25 = v(o25) - 0.5*v(vdd)
let tq25 = 0
meas tran tq25 when dq25=0 fall=1 from=100u
if tq25 > 0
meas tran vq25 find v(vdd) at=tq25
let tr[25] = vq25
end
let dq26 = v(o26) - 0.5*v(vdd)
let tq26 = 0
meas tran tq26 when dq26=0 fall=1 from=100u
if tq26 > 0
meas tran vq26 find v(vdd) at=tq26
let tr[26] = vq26
end
let dq27 = v(o27) - 0.5*v(vdd)
let tq27 = 0
meas tran tq27 when dq27=0 fall=1 from=100u
if tq27 > 0
meas tran vq27 find v(vdd) at=tq27
let tr[27] = vq27
end
let dq28 = v(o28) - 0.5*v(vdd)
let tq28 = 0
meas tran tq28 when dq28=0 fall=1 from=100u
if tq28 > 0
meas tran vq28 find v(vdd) at=tq28
let tr[28] = vq28
end
let dq29 = v(o29) - 0.5*v(vdd)
let tq29 = 0
meas tran tq29 when dq29=0 fall=1 from=100u
if tq29 > 0
meas tran vq29 find v(vdd) at=tq29
let tr[29] = vq29
end
if vecmin(tr) > 0
  let m = mean(tr)
  let s = sqrt(mean((tr-m)^2)*30/(30-1))
  let w = vecmax(abs(tr - 1.55))
  echo trip_mean_v $&m > results.txt
  echo trip_sigma_v $&s >> results.txt
  echo trip_worst_v $&w >> results.txt
else
  echo trip_mean_v no_event > results.txt
  echo trip_sigma_v no_event >> results.txt
  echo trip_worst_v no_event >> results.txt
end
echo * falling trips (V), one per copy > mc.dat
let k = 0
while k < 30
  let x = tr[k]
  echo $&x >> mc.dat
  let k = k + 1
end
echo adpole_done > done.flag
.endc
"}
