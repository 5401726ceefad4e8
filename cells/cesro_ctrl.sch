v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Control logic} -100 -320 0 0 0.5 0.5 {}
T {Enable buffers and delay} -60 -225 0 0 0.3 0.3 {}
T {Plate and bypass} -60 195 0 0 0.3 0.3 {}
T {Tail switches} -60 615 0 0 0.3 0.3 {}
T {Code legs} -60 1035 0 0 0.3 0.3 {}
T {Replica legs} -60 1455 0 0 0.3 0.3 {}
T {Minimum logic unless noted} 1400 -280 0 0 0.2 0.2 {}
T {M9 empties the delay node within 1 ns as soon as en falls,
so every rise of en gets its full delay.
R1: 125 kohm, about 34 ns with M7 and M8
M7: about 0.18 pF, full above 0.3 V
M8: about 0.17 pF, full below vdd - 0.4 V
M10: wide, puts the threshold near vdd/2
M11: long, limits current on the slow edge
M5, M6: one hold gate} 1400 -220 0 0 0.2 0.2 {}
T {The plate of the bus capacitor is open from en to en_d.
Its slow fall leaves the channel charge in vss.
M20, M21: drive the plate driver
M22: closes the plate at once
M23: weak, opens the plate over about 1.5 ns
M30, M31: bypass opens after the plate closes} 1400 200 0 0 0.2 0.2 {}
T {The tail switches are held until the plate switch is off.
The refill switch opens with them, once the plate floats,
so its charge leaves the capacitor alone.
R2: 52 kohm, about 3 ns behind the plate
M34: about 50 fF
M45, M46: drive four cells
M47, M48: drive 28 switch gates
M49, M50: one switch gate, high while en is low} 1640 620 0 0 0.2 0.2 {}
T {NAND pull-ups in parallel, pull-downs stacked
M55, M56, M61, M62, M67, M68: drive the leg
switches of four cells} 1400 1040 0 0 0.2 0.2 {}
T {M71, M72, M75, M76, M79, M80: drive the
replica's leg switches} 1400 1460 0 0 0.2 0.2 {}

N -100 -180 1280 -180 {}
N -100 160 1280 160 {}
N -100 240 1220 240 {}
N -100 580 1220 580 {}
N -100 660 1500 660 {}
N -100 1000 1500 1000 {}
N -100 1080 1300 1080 {}
N -100 1420 1300 1420 {}
N -100 1500 1200 1500 {}
N -100 1840 1200 1840 {}
N -100 -20 -20 -20 {}
N 20 -20 80 -20 {}
N 80 -20 140 -20 {}
N 180 -20 200 -20 {}
N 200 -20 220 -20 {}
N 280 -20 700 -20 {}
N 340 60 340 -20 {}
N 380 30 400 30 {}
N 400 30 400 160 {}
N 380 60 400 60 {}
N 380 90 380 160 {}
N 440 -100 440 -20 {}
N 480 -130 480 -180 {}
N 480 -70 500 -70 {}
N 500 -70 500 -180 {}
N 480 -100 500 -100 {}
N 580 30 580 -20 {}
N 580 90 580 160 {}
N 580 60 600 60 {}
N 600 60 600 160 {}
N 740 -20 860 -20 {}
N 900 -20 960 -20 {}
N 960 -20 1020 -20 {}
N 960 -20 960 110 {}
N 1060 -20 1120 -20 {}
N 1200 -20 1220 -20 {}
N 1260 -20 1340 -20 {}
N -60 370 -20 370 {}
N -60 520 -20 520 {}
N 20 370 220 370 {}
N 260 400 380 400 {}
N 420 400 500 400 {}
N 660 400 680 400 {}
N 720 400 840 400 {}
N 880 400 1000 400 {}
N 1040 400 1160 400 {}
N 1200 400 1280 400 {}
N -60 820 -20 820 {}
N 20 820 50 820 {}
N 110 820 280 820 {}
N 160 900 160 820 {}
N 200 870 220 870 {}
N 220 870 220 1000 {}
N 200 900 220 900 {}
N 200 930 200 1000 {}
N 320 820 440 820 {}
N 480 820 600 820 {}
N 640 820 760 820 {}
N 800 820 920 820 {}
N 960 820 1020 820 {}
N 1020 820 1080 820 {}
N 1120 820 1240 820 {}
N 1280 820 1340 820 {}
N 1400 820 1440 820 {}
N 1480 820 1560 820 {}
N -60 1210 -20 1210 {}
N -80 1360 -20 1360 {}
N 20 1210 220 1210 {}
N 260 1240 340 1240 {}
N 440 1210 480 1210 {}
N 420 1360 480 1360 {}
N 520 1210 720 1210 {}
N 760 1240 840 1240 {}
N 940 1210 980 1210 {}
N 920 1360 980 1360 {}
N 1020 1210 1220 1210 {}
N 1260 1240 1340 1240 {}
N -60 1660 -20 1660 {}
N 20 1660 140 1660 {}
N 180 1660 240 1660 {}
N 440 1660 480 1660 {}
N 520 1660 640 1660 {}
N 680 1660 740 1660 {}
N 940 1660 980 1660 {}
N 1020 1660 1140 1660 {}
N 1180 1660 1240 1660 {}
N -20 -80 -20 60 {}
N 20 -50 20 30 {}
N 20 -110 20 -180 {lab=vdd}
N 20 -80 40 -80 {lab=vdd}
N 40 -80 40 -180 {lab=vdd}
N 20 90 20 160 {lab=vss}
N 20 60 40 60 {lab=vss}
N 40 60 40 160 {lab=vss}
N 140 -80 140 60 {}
N 180 -50 180 30 {}
N 180 -110 180 -180 {lab=vdd}
N 180 -80 200 -80 {lab=vdd}
N 200 -80 200 -180 {lab=vdd}
N 180 90 180 160 {lab=vss}
N 180 60 200 60 {lab=vss}
N 200 60 200 160 {lab=vss}
N 700 -80 700 60 {}
N 740 -50 740 30 {}
N 740 -110 740 -180 {lab=vdd}
N 740 -80 760 -80 {lab=vdd}
N 760 -80 760 -180 {lab=vdd}
N 740 90 740 160 {lab=vss}
N 740 60 760 60 {lab=vss}
N 760 60 760 160 {lab=vss}
N 860 -80 860 60 {}
N 900 -50 900 30 {}
N 900 -110 900 -180 {lab=vdd}
N 900 -80 920 -80 {lab=vdd}
N 920 -80 920 -180 {lab=vdd}
N 900 90 900 160 {lab=vss}
N 900 60 920 60 {lab=vss}
N 920 60 920 160 {lab=vss}
N 1020 -80 1020 60 {}
N 1060 -50 1060 30 {}
N 1060 -110 1060 -180 {lab=vdd}
N 1060 -80 1080 -80 {lab=vdd}
N 1080 -80 1080 -180 {lab=vdd}
N 1060 90 1060 160 {lab=vss}
N 1060 60 1080 60 {lab=vss}
N 1080 60 1080 160 {lab=vss}
N 1220 -80 1220 60 {}
N 1260 -50 1260 30 {}
N 1260 -110 1260 -180 {lab=vdd}
N 1260 -80 1280 -80 {lab=vdd}
N 1280 -80 1280 -180 {lab=vdd}
N 1260 90 1260 160 {lab=vss}
N 1260 60 1280 60 {lab=vss}
N 1280 60 1280 160 {lab=vss}
N 20 350 20 390 {}
N 120 350 120 370 {}
N 20 450 20 490 {}
N -20 320 -20 420 {}
N 20 290 20 240 {lab=vdd}
N 20 320 40 320 {lab=vdd}
N 40 320 40 240 {lab=vdd}
N 120 290 120 240 {lab=vdd}
N 120 320 140 320 {lab=vdd}
N 140 320 140 240 {lab=vdd}
N 20 550 20 580 {lab=vss}
N 20 520 40 520 {lab=vss}
N 40 520 40 580 {lab=vss}
N 220 340 220 480 {}
N 260 370 260 450 {}
N 260 310 260 240 {lab=vdd}
N 260 340 280 340 {lab=vdd}
N 280 340 280 240 {lab=vdd}
N 260 510 260 580 {lab=vss}
N 260 480 280 480 {lab=vss}
N 280 480 280 580 {lab=vss}
N 380 340 380 480 {}
N 420 370 420 450 {}
N 420 310 420 240 {lab=vdd}
N 420 340 440 340 {lab=vdd}
N 440 340 440 240 {lab=vdd}
N 420 510 420 580 {lab=vss}
N 420 480 440 480 {lab=vss}
N 440 480 440 580 {lab=vss}
N 680 340 680 480 {}
N 720 370 720 450 {}
N 720 310 720 240 {lab=vdd}
N 720 340 740 340 {lab=vdd}
N 740 340 740 240 {lab=vdd}
N 720 510 720 580 {lab=vss}
N 720 480 740 480 {lab=vss}
N 740 480 740 580 {lab=vss}
N 840 340 840 480 {}
N 880 370 880 450 {}
N 880 310 880 240 {lab=vdd}
N 880 340 900 340 {lab=vdd}
N 900 340 900 240 {lab=vdd}
N 880 510 880 580 {lab=vss}
N 880 480 900 480 {lab=vss}
N 900 480 900 580 {lab=vss}
N 1000 340 1000 480 {}
N 1040 370 1040 450 {}
N 1040 310 1040 240 {lab=vdd}
N 1040 340 1060 340 {lab=vdd}
N 1060 340 1060 240 {lab=vdd}
N 1040 510 1040 580 {lab=vss}
N 1040 480 1060 480 {lab=vss}
N 1060 480 1060 580 {lab=vss}
N 1160 340 1160 480 {}
N 1200 370 1200 450 {}
N 1200 310 1200 240 {lab=vdd}
N 1200 340 1220 340 {lab=vdd}
N 1220 340 1220 240 {lab=vdd}
N 1200 510 1200 580 {lab=vss}
N 1200 480 1220 480 {lab=vss}
N 1220 480 1220 580 {lab=vss}
N -20 760 -20 900 {}
N 20 790 20 870 {}
N 20 730 20 660 {lab=vdd}
N 20 760 40 760 {lab=vdd}
N 40 760 40 660 {lab=vdd}
N 20 930 20 1000 {lab=vss}
N 20 900 40 900 {lab=vss}
N 40 900 40 1000 {lab=vss}
N 280 760 280 900 {}
N 320 790 320 870 {}
N 320 730 320 660 {lab=vdd}
N 320 760 340 760 {lab=vdd}
N 340 760 340 660 {lab=vdd}
N 320 930 320 1000 {lab=vss}
N 320 900 340 900 {lab=vss}
N 340 900 340 1000 {lab=vss}
N 440 760 440 900 {}
N 480 790 480 870 {}
N 480 730 480 660 {lab=vdd}
N 480 760 500 760 {lab=vdd}
N 500 760 500 660 {lab=vdd}
N 480 930 480 1000 {lab=vss}
N 480 900 500 900 {lab=vss}
N 500 900 500 1000 {lab=vss}
N 600 760 600 900 {}
N 640 790 640 870 {}
N 640 730 640 660 {lab=vdd}
N 640 760 660 760 {lab=vdd}
N 660 760 660 660 {lab=vdd}
N 640 930 640 1000 {lab=vss}
N 640 900 660 900 {lab=vss}
N 660 900 660 1000 {lab=vss}
N 760 760 760 900 {}
N 800 790 800 870 {}
N 800 730 800 660 {lab=vdd}
N 800 760 820 760 {lab=vdd}
N 820 760 820 660 {lab=vdd}
N 800 930 800 1000 {lab=vss}
N 800 900 820 900 {lab=vss}
N 820 900 820 1000 {lab=vss}
N 920 760 920 900 {}
N 960 790 960 870 {}
N 960 730 960 660 {lab=vdd}
N 960 760 980 760 {lab=vdd}
N 980 760 980 660 {lab=vdd}
N 960 930 960 1000 {lab=vss}
N 960 900 980 900 {lab=vss}
N 980 900 980 1000 {lab=vss}
N 1080 760 1080 900 {}
N 1120 790 1120 870 {}
N 1120 730 1120 660 {lab=vdd}
N 1120 760 1140 760 {lab=vdd}
N 1140 760 1140 660 {lab=vdd}
N 1120 930 1120 1000 {lab=vss}
N 1120 900 1140 900 {lab=vss}
N 1140 900 1140 1000 {lab=vss}
N 1240 760 1240 900 {}
N 1280 790 1280 870 {}
N 1280 730 1280 660 {lab=vdd}
N 1280 760 1300 760 {lab=vdd}
N 1300 760 1300 660 {lab=vdd}
N 1280 930 1280 1000 {lab=vss}
N 1280 900 1300 900 {lab=vss}
N 1300 900 1300 1000 {lab=vss}
N 1440 760 1440 900 {}
N 1480 790 1480 870 {}
N 1480 730 1480 660 {lab=vdd}
N 1480 760 1500 760 {lab=vdd}
N 1500 760 1500 660 {lab=vdd}
N 1480 930 1480 1000 {lab=vss}
N 1480 900 1500 900 {lab=vss}
N 1500 900 1500 1000 {lab=vss}
N 20 1190 20 1230 {}
N 120 1190 120 1210 {}
N 20 1290 20 1330 {}
N -20 1160 -20 1260 {}
N 20 1130 20 1080 {lab=vdd}
N 20 1160 40 1160 {lab=vdd}
N 40 1160 40 1080 {lab=vdd}
N 120 1130 120 1080 {lab=vdd}
N 120 1160 140 1160 {lab=vdd}
N 140 1160 140 1080 {lab=vdd}
N 20 1390 20 1420 {lab=vss}
N 20 1360 40 1360 {lab=vss}
N 40 1360 40 1420 {lab=vss}
N 220 1180 220 1320 {}
N 260 1210 260 1290 {}
N 260 1150 260 1080 {lab=vdd}
N 260 1180 280 1180 {lab=vdd}
N 280 1180 280 1080 {lab=vdd}
N 260 1350 260 1420 {lab=vss}
N 260 1320 280 1320 {lab=vss}
N 280 1320 280 1420 {lab=vss}
N 520 1190 520 1230 {}
N 620 1190 620 1210 {}
N 520 1290 520 1330 {}
N 480 1160 480 1260 {}
N 520 1130 520 1080 {lab=vdd}
N 520 1160 540 1160 {lab=vdd}
N 540 1160 540 1080 {lab=vdd}
N 620 1130 620 1080 {lab=vdd}
N 620 1160 640 1160 {lab=vdd}
N 640 1160 640 1080 {lab=vdd}
N 520 1390 520 1420 {lab=vss}
N 520 1360 540 1360 {lab=vss}
N 540 1360 540 1420 {lab=vss}
N 720 1180 720 1320 {}
N 760 1210 760 1290 {}
N 760 1150 760 1080 {lab=vdd}
N 760 1180 780 1180 {lab=vdd}
N 780 1180 780 1080 {lab=vdd}
N 760 1350 760 1420 {lab=vss}
N 760 1320 780 1320 {lab=vss}
N 780 1320 780 1420 {lab=vss}
N 1020 1190 1020 1230 {}
N 1120 1190 1120 1210 {}
N 1020 1290 1020 1330 {}
N 980 1160 980 1260 {}
N 1020 1130 1020 1080 {lab=vdd}
N 1020 1160 1040 1160 {lab=vdd}
N 1040 1160 1040 1080 {lab=vdd}
N 1120 1130 1120 1080 {lab=vdd}
N 1120 1160 1140 1160 {lab=vdd}
N 1140 1160 1140 1080 {lab=vdd}
N 1020 1390 1020 1420 {lab=vss}
N 1020 1360 1040 1360 {lab=vss}
N 1040 1360 1040 1420 {lab=vss}
N 1220 1180 1220 1320 {}
N 1260 1210 1260 1290 {}
N 1260 1150 1260 1080 {lab=vdd}
N 1260 1180 1280 1180 {lab=vdd}
N 1280 1180 1280 1080 {lab=vdd}
N 1260 1350 1260 1420 {lab=vss}
N 1260 1320 1280 1320 {lab=vss}
N 1280 1320 1280 1420 {lab=vss}
N -20 1600 -20 1740 {}
N 20 1630 20 1710 {}
N 20 1570 20 1500 {lab=vdd}
N 20 1600 40 1600 {lab=vdd}
N 40 1600 40 1500 {lab=vdd}
N 20 1770 20 1840 {lab=vss}
N 20 1740 40 1740 {lab=vss}
N 40 1740 40 1840 {lab=vss}
N 140 1600 140 1740 {}
N 180 1630 180 1710 {}
N 180 1570 180 1500 {lab=vdd}
N 180 1600 200 1600 {lab=vdd}
N 200 1600 200 1500 {lab=vdd}
N 180 1770 180 1840 {lab=vss}
N 180 1740 200 1740 {lab=vss}
N 200 1740 200 1840 {lab=vss}
N 480 1600 480 1740 {}
N 520 1630 520 1710 {}
N 520 1570 520 1500 {lab=vdd}
N 520 1600 540 1600 {lab=vdd}
N 540 1600 540 1500 {lab=vdd}
N 520 1770 520 1840 {lab=vss}
N 520 1740 540 1740 {lab=vss}
N 540 1740 540 1840 {lab=vss}
N 640 1600 640 1740 {}
N 680 1630 680 1710 {}
N 680 1570 680 1500 {lab=vdd}
N 680 1600 700 1600 {lab=vdd}
N 700 1600 700 1500 {lab=vdd}
N 680 1770 680 1840 {lab=vss}
N 680 1740 700 1740 {lab=vss}
N 700 1740 700 1840 {lab=vss}
N 980 1600 980 1740 {}
N 1020 1630 1020 1710 {}
N 1020 1570 1020 1500 {lab=vdd}
N 1020 1600 1040 1600 {lab=vdd}
N 1040 1600 1040 1500 {lab=vdd}
N 1020 1770 1020 1840 {lab=vss}
N 1020 1740 1040 1740 {lab=vss}
N 1040 1740 1040 1840 {lab=vss}
N 1140 1600 1140 1740 {}
N 1180 1630 1180 1710 {}
N 1180 1570 1180 1500 {lab=vdd}
N 1180 1600 1200 1600 {lab=vdd}
N 1200 1600 1200 1500 {lab=vdd}
N 1180 1770 1180 1840 {lab=vss}
N 1180 1740 1200 1740 {lab=vss}
N 1200 1740 1200 1840 {lab=vss}
C {iopin.sym} -100 -180 0 1 {name=p16 lab=vdd}
C {iopin.sym} -100 160 0 1 {name=p17 lab=vss}
C {lab_pin.sym} -100 240 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} -100 580 0 0 {name=l101 lab=vss}
C {lab_pin.sym} -100 660 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} -100 1000 0 0 {name=l103 lab=vss}
C {lab_pin.sym} -100 1080 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} -100 1420 0 0 {name=l105 lab=vss}
C {lab_pin.sym} -100 1500 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} -100 1840 0 0 {name=l107 lab=vss}
C {ipin.sym} -100 -20 0 0 {name=p1 lab=en}
C {lab_pin.sym} 80 -20 0 0 {name=l1 lab=en_n}
C {lab_pin.sym} 200 -20 0 0 {name=l2 lab=en_buf}
C {sg13g2_pr/rppd.sym} 250 -20 3 0 {name=R1 value=129k w=0.5u l=62u model=rppd body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 60 0 0 {name=l3 lab=en_n}
C {opin.sym} 960 110 1 0 {name=p13 lab=en_d}
C {lab_pin.sym} 1120 -20 0 1 {name=l4 lab=en_d_b}
C {lab_pin.sym} 1200 -20 0 0 {name=l5 lab=en_buf}
C {opin.sym} 1340 -20 0 0 {name=p12 lab=hold}
C {lab_pin.sym} -60 370 0 0 {name=l6 lab=en_buf}
C {lab_pin.sym} -60 520 0 0 {name=l7 lab=en_d_b}
C {opin.sym} 500 400 0 0 {name=p15 lab=plate}
C {lab_pin.sym} 660 400 0 0 {name=l8 lab=en_d_b}
C {opin.sym} 1280 400 0 0 {name=p14 lab=bypass}
C {lab_pin.sym} -60 820 0 0 {name=l9 lab=en_buf}
C {sg13g2_pr/rppd.sym} 80 820 3 0 {name=R2 value=51.5k w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 900 0 0 {name=M34 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 0 {name=l13 lab=switch_d6}
C {opin.sym} 1340 820 0 0 {name=p5 lab=on0}
C {lab_pin.sym} 1400 820 0 0 {name=l12 lab=switch_d6}
C {opin.sym} 1560 820 0 0 {name=p18 lab=refill}
C {lab_pin.sym} -60 1210 0 0 {name=l30 lab=switch_d6}
C {ipin.sym} -80 1360 0 0 {name=p2 lab=code0}
C {opin.sym} 340 1240 0 0 {name=p6 lab=on1}
C {lab_pin.sym} 440 1210 0 0 {name=l31 lab=switch_d6}
C {ipin.sym} 420 1360 0 0 {name=p3 lab=code1}
C {opin.sym} 840 1240 0 0 {name=p7 lab=on2}
C {lab_pin.sym} 940 1210 0 0 {name=l32 lab=switch_d6}
C {ipin.sym} 920 1360 0 0 {name=p4 lab=code2}
C {opin.sym} 1340 1240 0 0 {name=p8 lab=on4}
C {lab_pin.sym} -60 1660 0 0 {name=l40 lab=code0}
C {opin.sym} 240 1660 0 0 {name=p9 lab=g1}
C {lab_pin.sym} 440 1660 0 0 {name=l41 lab=code1}
C {opin.sym} 740 1660 0 0 {name=p10 lab=g2}
C {lab_pin.sym} 940 1660 0 0 {name=l42 lab=code2}
C {opin.sym} 1240 1660 0 0 {name=p11 lab=g4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -80 0 0 {name=M10 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=M11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -80 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -80 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -80 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 60 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 320 0 0 {name=l10 lab=en_d_b}
C {lab_pin.sym} 20 420 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 340 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 480 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M23 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 340 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 340 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 480 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 340 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 480 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 340 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 480 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 760 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 760 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 900 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 760 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 760 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 900 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 760 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 760 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 900 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 760 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 900 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1160 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1160 0 0 {name=l20 lab=code0}
C {lab_pin.sym} 20 1260 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1180 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1320 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1160 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1160 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1260 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1360 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1160 0 0 {name=l22 lab=code1}
C {lab_pin.sym} 520 1260 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1180 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1320 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1160 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1160 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1260 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1360 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1160 0 0 {name=l24 lab=code2}
C {lab_pin.sym} 1020 1260 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1180 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1320 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1600 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1740 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1740 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1600 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1740 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1740 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1600 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1740 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
