v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -160 -620 0 0 0.5 0.5 {}
T {Reference mirror} -120 -520 0 0 0.3 0.3 {}
T {Swing reference} 380 -520 0 0 0.3 0.3 {}
T {PMOS mirror} 700 -520 0 0 0.3 0.3 {}
T {Unit diode and range} 600 340 0 0 0.3 0.3 {}
T {Bus filter} 1280 -520 0 0 0.3 0.3 {}
T {Fixed mirror and its filter} 2080 -520 0 0 0.3 0.3 {}
T {R1: 4 kohm, about 0.2 V across the cascodes
M1, M3: wide cascodes, low Vgs
M2: iref diode, twelve 1u fingers
M4: 1:1 copy of iref
M5, M6: copies of M1, M2, so the swing current
is iref and matches as well as M2 does
R2: 12.3 kohm, 0.62 V at iref,
as wide as the load resistors
R3: 136 kohm into M26, pole at 55 kHz,
carries only the gate leakage of M26
M26: 17 pF to vdd, inverted at 0.62 V} -120 380 0 0 0.2 0.2 {}
T {M7: 25 fingers at 2 uA, long for
output resistance
M8: 72 fingers, 144 uA, stiff enough
to refill the bus
M9: 5 fingers, 10 uA} 1000 -520 0 0 0.2 0.2 {}
T {MU, SU: unit devices with the same
source switch as a tail unit.
MU[5:4] conduct in the low band only.
M22, M23, M24, M25: minimum logic} 600 380 0 0 0.2 0.2 {}
T {The tail gates sit on the bus for good.
RBUS: 0.5 Mohm, leakage sag 0.3 mV at ff_hot
CBUS: 7.5 pF each, R C^2 of 4.5e-16 with RBUS
MPLATE: about 100 ohm, narrow for its overlap charge
MDUMMY: an eighth of MPLATE, takes its overlap charge
back once plate_b turns it on after MPLATE is off
MBYPASS: refills the gates at ss_cold, 2 fC to the bus
MREFILL: on while en is low only, the bus follows
a range change} 1280 380 0 0 0.2 0.2 {}
T {MTAIL: tune tail device, 10 uA
RTAIL: 2 Mohm, keeps the mirror noise
off the tune tails
CTAIL: 2.5 pF each, corner about 14 kHz} 2080 380 0 0 0.2 0.2 {}
N -160 -420 1960 -420 {lab=vdd}
N -160 300 2400 300 {lab=vss}
N -120 -160 20 -160 {lab=iref}
N 20 -160 20 -130 {lab=iref}
N -40 -160 -40 0 {lab=iref}
N -40 0 -20 0 {lab=iref}
N 20 -70 20 -30 {lab=iref_gate}
N 20 -50 60 -50 {lab=iref_gate}
N 20 30 20 90 {lab=iref_mid}
N 20 150 20 300 {lab=vss}
N 20 120 40 120 {lab=vss}
N 40 120 40 300 {lab=vss}
N 220 -30 220 -80 {lab=pgate}
N 220 30 220 90 {lab=pgate_mid}
N 220 150 220 300 {lab=vss}
N 220 120 240 120 {lab=vss}
N 240 120 240 300 {lab=vss}
N 420 -220 420 -30 {lab=vref_raw}
N 420 30 420 90 {lab=vref_mid}
N 420 150 420 300 {lab=vss}
N 420 120 440 120 {lab=vss}
N 440 120 440 300 {lab=vss}
N 420 -280 420 -420 {lab=vdd}
N 420 -100 450 -100 {lab=vref_raw}
N 510 -100 640 -100 {lab=vref}
N 540 -100 540 -220 {lab=vref}
N 580 -250 580 -420 {lab=vdd}
N 580 -190 600 -190 {lab=vdd}
N 600 -190 600 -420 {lab=vdd}
N 580 -220 600 -220 {lab=vdd}
N 740 -330 740 -420 {lab=vdd}
N 740 -300 760 -300 {lab=vdd}
N 760 -300 760 -420 {lab=vdd}
N 700 -300 700 -240 {lab=pgate}
N 700 -240 740 -240 {lab=pgate}
N 740 -270 740 -200 {lab=pgate}
N 900 -330 900 -420 {lab=vdd}
N 900 -300 920 -300 {lab=vdd}
N 920 -300 920 -420 {lab=vdd}
N 1180 -330 1180 -420 {lab=vdd}
N 1180 -300 1200 -300 {lab=vdd}
N 1200 -300 1200 -420 {lab=vdd}
N 1180 -270 1180 -240 {lab=vbtail_raw}
N 900 -270 900 10 {lab=vbn_raw}
N 860 40 860 -20 {lab=vbn_raw}
N 860 -20 900 -20 {lab=vbn_raw}
N 1060 10 1060 -100 {lab=vbn_raw}
N 1020 40 1020 -20 {lab=vbn_raw}
N 1020 -20 1060 -20 {lab=vbn_raw}
N 900 70 900 110 {}
N 900 170 900 300 {lab=vss}
N 900 40 920 40 {lab=vss}
N 900 140 920 140 {lab=vss}
N 920 40 920 300 {lab=vss}
N 1060 70 1060 110 {}
N 1060 170 1060 300 {lab=vss}
N 1060 40 1080 40 {lab=vss}
N 1060 140 1080 140 {lab=vss}
N 1080 40 1080 300 {lab=vss}
N 600 80 680 80 {lab=range}
N 680 20 680 140 {lab=range}
N 720 50 720 110 {lab=range_b}
N 720 80 780 80 {lab=range_b}
N 720 170 720 300 {lab=vss}
N 720 140 740 140 {lab=vss}
N 740 140 740 300 {lab=vss}
N 1460 -30 1460 -100 {lab=bus}
N 1460 30 1460 110 {lab=plate_node}
N 1460 60 1540 60 {lab=plate_node}
N 1540 30 1540 90 {lab=plate_node}
N 1540 30 1560 30 {lab=plate_node}
N 1540 90 1560 90 {lab=plate_node}
N 1360 140 1420 140 {lab=plate}
N 1460 170 1460 300 {lab=vss}
N 1460 140 1480 140 {lab=vss}
N 1480 140 1480 300 {lab=vss}
N 1920 -50 1920 -420 {lab=vdd}
N 1920 -20 1940 -20 {lab=vdd}
N 1940 -20 1940 -420 {lab=vdd}
N 1880 -20 1880 120 {lab=plate}
N 1920 10 1920 90 {lab=plate_b}
N 1920 50 1980 50 {lab=plate_b}
N 1920 150 1920 300 {lab=vss}
N 1920 120 1940 120 {lab=vss}
N 1940 120 1940 300 {lab=vss}
N 2100 100 2100 40 {lab=vbtail_raw}
N 2100 40 2140 40 {lab=vbtail_raw}
N 2140 70 2140 -40 {lab=vbtail_raw}
N 2140 -40 2160 -40 {lab=vbtail_raw}
N 2220 -40 2400 -40 {lab=vbtail}
N 2300 10 2300 -40 {lab=vbtail}
N 2300 70 2300 300 {lab=vss}
N 2140 130 2140 300 {lab=vss}
N 2140 100 2160 100 {lab=vss}
N 2160 100 2160 300 {lab=vss}
N 900 -100 1280 -100 {lab=vbn_raw}
N 1280 -100 1280 -260 {lab=vbn_raw}
N 1280 -260 1780 -260 {lab=vbn_raw}
N 1240 -100 1240 -140 {lab=vbn_raw}
N 1340 -210 1340 -260 {lab=vbn_raw}
N 1340 -150 1340 -100 {lab=bus}
N 1340 -100 1840 -100 {lab=bus}
N 1580 -210 1580 -260 {lab=vbn_raw}
N 1580 -150 1580 -100 {lab=bus}
N 1780 -210 1780 -260 {lab=vbn_raw}
N 1780 -150 1780 -100 {lab=bus}
C {iopin.sym} -160 -420 0 1 {name=p10 lab=vdd}
C {iopin.sym} -160 300 0 1 {name=p11 lab=vss}
C {ipin.sym} -120 -160 0 0 {name=p1 lab=iref}
C {sg13g2_pr/rppd.sym} 20 -100 0 0 {name=R1 value=3.95k w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -50 0 1 {name=l1 lab=iref_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l3 lab=iref_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=iref}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 220 -80 0 1 {name=l6 lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M4 l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l7 lab=iref_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 420 0 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M6 l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l10 lab=iref_gate}
C {sg13g2_pr/rppd.sym} 420 -250 0 0 {name=R2 value=12.3k w=1u l=47.73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 -100 3 0 {name=R3 value=136k w=1u l=131u model=rppd body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -220 0 0 {name=M26 l=10u w=170u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {opin.sym} 640 -100 0 0 {name=p8 lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=M7 l=2u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -200 0 1 {name=l11 lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=M8 l=2u w=144u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -300 0 0 {name=l12 lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -300 0 0 {name=M9 l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -300 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 1180 -240 0 0 {name=l14 lab=vbtail_raw}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 40 0 0 {name=MU[3:0] l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 140 0 0 {name=SU[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 0 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=MU[5:4] l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 140 0 0 {name=SU[5:4] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 140 0 0 {name=l16 lab=range_b}
C {ipin.sym} 600 80 0 0 {name=p2 lab=range}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 20 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -10 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 20 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 80 0 1 {name=l19 lab=range_b}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=CBUS[3:0] model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 140 0 0 {name=MPLATE l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1360 140 0 0 {name=p5 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 60 0 1 {name=MDUMMY l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 60 0 1 {name=l22 lab=plate_b}
C {lab_pin.sym} 1560 60 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -20 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 50 0 0 {name=l24 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 120 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 50 0 1 {name=l25 lab=plate_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 100 0 0 {name=MTAIL l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -40 0 0 {name=l26 lab=vbtail_raw}
C {sg13g2_pr/rhigh.sym} 2190 -40 3 0 {name=RTAIL value=2M w=0.5u l=168.5u model=rhigh body=vss spiceprefix=X b=3 m=1}
C {sg13g2_pr/cap_cmim.sym} 2300 40 0 0 {name=CTAIL[1:0] model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {opin.sym} 2400 -40 0 0 {name=p9 lab=vbtail}
C {opin.sym} 1240 -140 3 0 {name=p6 lab=vbn_raw}
C {sg13g2_pr/rppd.sym} 1340 -180 0 0 {name=RBUS value=500k w=0.5u l=96.6u model=rppd body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -180 0 0 {name=MBYPASS l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1540 -180 0 0 {name=p3 lab=bypass}
C {lab_pin.sym} 1580 -180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -180 0 0 {name=MREFILL l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1740 -180 0 0 {name=p4 lab=refill}
C {lab_pin.sym} 1780 -180 0 1 {name=l21 lab=vss}
C {opin.sym} 1840 -100 0 0 {name=p7 lab=bus}
