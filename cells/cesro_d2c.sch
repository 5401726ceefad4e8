v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Differential to CMOS converter} -920 -700 0 0 0.5 0.5 {}
T {Controls} -880 -620 0 0 0.3 0.3 {}
T {Chain to outp} 120 -620 0 0 0.3 0.3 {}
T {Chain to outn} 120 180 0 0 0.3 0.3 {}
T {enb = not en
off = en nand en_d
settle = en and not en_d
settle_b = not settle
Minimum logic} -880 260 0 0 0.2 0.2 {}
T {outp rises as inn falls through its mean, outn as inp does.
C1, C2: 96 fF, pass about half the ring swing to g
R1, R2: self-bias, settles in about 40 ns after en_d
M13, M14, M26, M27: open the self-bias path while en is low
M15, M16, M28, M29: self-biased at the trip point, which cancels its offset
M17, M30: hold g low while en is low
M18, M19, M31, M32: short g to x until en_d, a fast start
M20, M33: long, its offset is divided by the first gain
M21, M34: 1.8 um2, its threshold against the slow rise of x sets the edge
M22, M35: stacked pull-up of the output NOR
M23, M36: stacked pull-up, wide for a matched rising edge
M24, M37: output NOR, drives the buffer
M25, M38: holds the output low while disabled} 1580 -500 0 0 0.2 0.2 {}
N -920 -520 1320 -520 {lab=vdd}
N -920 200 1440 200 {lab=vss}
N -920 -20 -840 -20 {lab=en}
N -840 -80 -840 60 {lab=en}
N -800 -110 -800 -520 {lab=vdd}
N -800 -80 -780 -80 {lab=vdd}
N -780 -80 -780 -520 {lab=vdd}
N -800 90 -800 200 {lab=vss}
N -800 60 -780 60 {lab=vss}
N -780 60 -780 200 {lab=vss}
N -800 -50 -800 30 {lab=enb}
N -800 -20 -760 -20 {lab=enb}
N -620 -230 -620 -520 {lab=vdd}
N -620 -200 -600 -200 {lab=vdd}
N -600 -200 -600 -520 {lab=vdd}
N -520 -230 -520 -520 {lab=vdd}
N -520 -200 -500 -200 {lab=vdd}
N -500 -200 -500 -520 {lab=vdd}
N -660 -200 -660 -60 {lab=en}
N -620 -170 -620 -140 {lab=off}
N -520 -170 -520 -140 {lab=off}
N -620 -140 -460 -140 {lab=off}
N -620 -140 -620 -90 {lab=off}
N -620 -30 -620 30 {lab=off_nand0}
N -700 60 -660 60 {lab=en_d}
N -620 90 -620 200 {lab=vss}
N -620 60 -600 60 {lab=vss}
N -600 60 -600 200 {lab=vss}
N -380 -230 -380 -520 {lab=vdd}
N -380 -200 -360 -200 {lab=vdd}
N -360 -200 -360 -520 {lab=vdd}
N -380 -170 -380 -110 {lab=settle_nor0}
N -380 -50 -380 30 {lab=settle}
N -380 0 -220 0 {lab=settle}
N -280 0 -280 30 {lab=settle}
N -380 90 -380 200 {lab=vss}
N -380 60 -360 60 {lab=vss}
N -360 60 -360 200 {lab=vss}
N -280 90 -280 200 {lab=vss}
N -280 60 -260 60 {lab=vss}
N -260 60 -260 200 {lab=vss}
N -220 -80 -220 60 {lab=settle}
N -180 -110 -180 -520 {lab=vdd}
N -180 -80 -160 -80 {lab=vdd}
N -160 -80 -160 -520 {lab=vdd}
N -180 90 -180 200 {lab=vss}
N -180 60 -160 60 {lab=vss}
N -160 60 -160 200 {lab=vss}
N -180 -50 -180 30 {lab=settle_b}
N -180 -20 -140 -20 {lab=settle_b}
C {iopin.sym} -920 -520 0 1 {name=p7 lab=vdd}
C {iopin.sym} -920 200 0 1 {name=p8 lab=vss}
C {ipin.sym} -920 -20 0 0 {name=p5 lab=en}
C {ipin.sym} -700 60 0 0 {name=p6 lab=en_d}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -80 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -760 -20 0 1 {name=l1 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -660 -200 0 0 {name=l2 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -200 0 0 {name=l3 lab=en_d}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -60 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 60 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -140 0 1 {name=l5 lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -200 0 0 {name=l6 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -80 0 0 {name=l7 lab=en_d}
C {lab_pin.sym} -380 -80 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 60 0 0 {name=l9 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 60 0 0 {name=l10 lab=en_d}
C {lab_pin.sym} -220 0 0 0 {name=l11 lab=settle}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -20 0 1 {name=l12 lab=settle_b}
N 80 -20 150 -20 {lab=inn}
N 210 -20 780 -20 {lab=g_p}
N 320 30 320 -20 {lab=g_p}
N 320 90 320 200 {lab=vss}
N 320 60 340 60 {lab=vss}
N 340 60 340 200 {lab=vss}
N 400 -20 400 -440 {lab=g_p}
N 400 -440 420 -440 {lab=g_p}
N 480 -440 660 -440 {lab=r_p}
N 540 -440 540 -410 {lab=r_p}
N 660 -440 660 -410 {lab=r_p}
N 540 -350 540 -320 {lab=x_p}
N 660 -350 660 -320 {lab=x_p}
N 540 -320 900 -320 {lab=x_p}
N 400 -270 660 -270 {lab=g_p}
N 540 -270 540 -240 {lab=g_p}
N 660 -270 660 -240 {lab=g_p}
N 540 -180 540 -150 {lab=x_p}
N 660 -180 660 -150 {lab=x_p}
N 540 -150 900 -150 {lab=x_p}
N 900 -320 900 -20 {lab=x_p}
N 780 -80 780 60 {lab=g_p}
N 820 -50 820 30 {lab=x_p}
N 820 -20 1000 -20 {lab=x_p}
N 820 90 820 200 {lab=vss}
N 820 60 840 60 {lab=vss}
N 840 60 840 200 {lab=vss}
N 1000 -80 1000 60 {lab=x_p}
N 1040 -50 1040 30 {lab=y_p}
N 1040 -20 1180 -20 {lab=y_p}
N 1040 -110 1040 -520 {lab=vdd}
N 1040 -80 1060 -80 {lab=vdd}
N 1060 -80 1060 -520 {lab=vdd}
N 1040 90 1040 200 {lab=vss}
N 1040 60 1060 60 {lab=vss}
N 1060 60 1060 200 {lab=vss}
N 1300 -230 1300 -520 {lab=vdd}
N 1300 -200 1320 -200 {lab=vdd}
N 1320 -200 1320 -520 {lab=vdd}
N 1300 -170 1300 -110 {lab=m_p}
N 1180 -80 1180 60 {lab=y_p}
N 1180 -80 1260 -80 {lab=y_p}
N 1180 60 1260 60 {lab=y_p}
N 1300 -50 1300 30 {lab=outp}
N 1300 90 1300 200 {lab=vss}
N 1300 60 1320 60 {lab=vss}
N 1320 60 1320 200 {lab=vss}
N 1420 90 1420 200 {lab=vss}
N 1420 60 1440 60 {lab=vss}
N 1440 60 1440 200 {lab=vss}
N 1300 0 1520 0 {lab=outp}
N 1420 0 1420 30 {lab=outp}
C {ipin.sym} 80 -20 0 0 {name=p2 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 180 -20 3 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=enb}
C {sg13g2_pr/rhigh.sym} 450 -440 3 0 {name=R1 value=178k w=0.5u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -380 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -380 0 0 {name=l14 lab=en}
C {lab_pin.sym} 540 -380 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -380 2 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -380 0 1 {name=l16 lab=enb}
C {lab_pin.sym} 660 -380 0 0 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -210 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -210 0 0 {name=l18 lab=settle}
C {lab_pin.sym} 540 -210 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -210 2 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -210 0 1 {name=l20 lab=settle_b}
C {lab_pin.sym} 660 -210 0 0 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=M15 l=0.4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 820 -80 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M16 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -80 0 0 {name=M20 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 60 0 0 {name=M21 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=M22 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -200 0 0 {name=l24 lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -80 0 0 {name=M23 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 60 0 0 {name=l26 lab=off}
C {opin.sym} 1520 0 0 0 {name=p3 lab=outp}
N 80 780 150 780 {lab=inp}
N 210 780 780 780 {lab=g_n}
N 320 830 320 780 {lab=g_n}
N 320 890 320 1000 {lab=vss}
N 320 860 340 860 {lab=vss}
N 340 860 340 1000 {lab=vss}
N 400 780 400 360 {lab=g_n}
N 400 360 420 360 {lab=g_n}
N 480 360 660 360 {lab=r_n}
N 540 360 540 390 {lab=r_n}
N 660 360 660 390 {lab=r_n}
N 540 450 540 480 {lab=x_n}
N 660 450 660 480 {lab=x_n}
N 540 480 900 480 {lab=x_n}
N 400 530 660 530 {lab=g_n}
N 540 530 540 560 {lab=g_n}
N 660 530 660 560 {lab=g_n}
N 540 620 540 650 {lab=x_n}
N 660 620 660 650 {lab=x_n}
N 540 650 900 650 {lab=x_n}
N 900 480 900 780 {lab=x_n}
N 780 720 780 860 {lab=g_n}
N 820 750 820 830 {lab=x_n}
N 820 780 1000 780 {lab=x_n}
N 820 890 820 1000 {lab=vss}
N 820 860 840 860 {lab=vss}
N 840 860 840 1000 {lab=vss}
N 1000 720 1000 860 {lab=x_n}
N 1040 750 1040 830 {lab=y_n}
N 1040 780 1180 780 {lab=y_n}
N 1040 690 1040 280 {lab=vdd}
N 1040 720 1060 720 {lab=vdd}
N 1060 720 1060 280 {lab=vdd}
N 1040 890 1040 1000 {lab=vss}
N 1040 860 1060 860 {lab=vss}
N 1060 860 1060 1000 {lab=vss}
N 1300 570 1300 280 {lab=vdd}
N 1300 600 1320 600 {lab=vdd}
N 1320 600 1320 280 {lab=vdd}
N 1300 630 1300 690 {lab=m_n}
N 1180 720 1180 860 {lab=y_n}
N 1180 720 1260 720 {lab=y_n}
N 1180 860 1260 860 {lab=y_n}
N 1300 750 1300 830 {lab=outn}
N 1300 890 1300 1000 {lab=vss}
N 1300 860 1320 860 {lab=vss}
N 1320 860 1320 1000 {lab=vss}
N 1420 890 1420 1000 {lab=vss}
N 1420 860 1440 860 {lab=vss}
N 1440 860 1440 1000 {lab=vss}
N 1300 800 1520 800 {lab=outn}
N 1420 800 1420 830 {lab=outn}
C {ipin.sym} 80 780 0 0 {name=p1 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 180 780 3 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 860 0 0 {name=l33 lab=enb}
C {sg13g2_pr/rhigh.sym} 450 360 3 0 {name=R2 value=178k w=0.5u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 420 0 0 {name=l34 lab=en}
C {lab_pin.sym} 540 420 0 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 420 2 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 420 0 1 {name=l36 lab=enb}
C {lab_pin.sym} 660 420 0 0 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 590 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 590 0 0 {name=l38 lab=settle}
C {lab_pin.sym} 540 590 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 590 2 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 590 0 1 {name=l40 lab=settle_b}
C {lab_pin.sym} 660 590 0 0 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=M28 l=0.4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 820 720 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=M29 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 720 0 0 {name=M33 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 860 0 0 {name=M34 l=0.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=M35 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 600 0 0 {name=l44 lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=M36 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 720 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 860 0 0 {name=M37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 860 0 0 {name=l46 lab=off}
C {opin.sym} 1520 800 0 0 {name=p4 lab=outn}
N 80 280 1320 280 {lab=vdd}
N 80 1000 1440 1000 {lab=vss}
C {lab_pin.sym} 80 280 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 80 1000 0 0 {name=l51 lab=vss}
