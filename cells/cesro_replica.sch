v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Replica bias} -1120 -460 0 0 0.5 0.5 {}
T {Replica half cell} -840 -380 0 0 0.3 0.3 {}
T {Amplifier} -280 -380 0 0 0.3 0.3 {}
T {vbp filter} 400 -380 0 0 0.3 0.3 {}
T {Tail legs as in the delay cell} -1060 500 0 0 0.3 0.3 {}
T {M1, M3, M5, R1 and the legs copy one side of a delay cell at a third
of its width, finger for finger, with R1 three times as long.
M1 sits at vdd, so the whole tail flows into low.} -840 -460 0 0 0.2 0.2 {}
T {The unit and tune switches are held on, so the replica runs whatever en does
and vbp is ready when the ring starts.
RB, CB: from en to en_d, while the tails' turn-on dips the bus, the legs
see the bus only through 10 us, so the dip does not reach vbp, which the
slow loop would hold off its settled value for microseconds.
CB: 1 pF, holds the legs' gates over that window} -1060 540 0 0 0.2 0.2 {}
T {Leg switch} -1560 120 0 0 0.3 0.3 {}
T {SB: shorts RB while track is high, that is except from en to en_d,
so the legs follow a range change as the bus does, and sit on the bus
as the ring's tails do. track falls as en rises, before the tails
switch on. Long for its lower threshold, so that the legs
follow within 500 ns at ss_cold
DB: half of SB on the inverted track, takes back
the charge that SB leaves on CB as it opens
HP, HN: minimum inverter} -1560 530 0 0 0.2 0.2 {}
T {Half the current of the first amplifier: the filter inside
the loop keeps its noise off vbp at 1 MHz.
A1, A2: gm 1.1 mS at 65 uA, long for Vgs,
the tail keeps 48 mV at ss_cold
A3 to A6: wide for the output range
A7, A8: wide, vbp reaches 0.14 V
A9: 13 copies of the vbtail device} -280 520 0 0 0.2 0.2 {}
T {The filter sits inside the loop, so gate leakage
drops across RF alike for every load.
RF: 10 Mohm, loop unity gain 2.8 to 48 kHz,
0.01 to 0.02 of the gain left at 1 MHz at typical
BN, BP: short RF until en_d, a fast loop for the start
CF: 20 pF from four, no gate leakage on vbp} 400 200 0 0 0.2 0.2 {}
N -1120 -300 920 -300 {lab=vdd}
N -1120 460 340 460 {lab=vss}
N -840 -200 -760 -200 {lab=vbpr}
N -720 -230 -720 -300 {lab=vdd}
N -720 -200 -700 -200 {lab=vdd}
N -700 -200 -700 -300 {lab=vdd}
N -620 -230 -620 -300 {lab=vdd}
N -620 -200 -600 -200 {lab=vdd}
N -600 -200 -600 -300 {lab=vdd}
N -620 -170 -620 -140 {lab=low}
N -660 -200 -660 -140 {lab=low}
N -540 -230 -540 -300 {lab=vdd}
N -540 -170 -540 -140 {lab=low}
N -720 -170 -720 70 {lab=low}
N -720 -140 -320 -140 {lab=low}
N -320 -140 -320 100 {lab=low}
N -320 100 -280 100 {lab=low}
N -720 130 -720 220 {lab=tail}
N -1040 220 -400 220 {lab=tail}
N -1040 250 -1040 220 {lab=tail}
N -1040 310 -1040 350 {}
N -1040 410 -1040 460 {lab=vss}
N -1040 280 -1020 280 {lab=vss}
N -1040 380 -1020 380 {lab=vss}
N -1020 280 -1020 460 {lab=vss}
N -1080 280 -1100 280 {lab=rbus}
N -1100 280 -1140 280 {lab=rbus}
N -1140 280 -1180 280 {lab=rbus}
N -1180 280 -1260 280 {lab=rbus}
N -1260 280 -1300 280 {lab=rbus}
N -1300 250 -1300 280 {lab=rbus}
N -1300 280 -1300 360 {lab=rbus}
N -1300 420 -1260 420 {lab=rbus}
N -1260 420 -1260 280 {lab=rbus}
N -1300 220 -1280 220 {lab=vss}
N -1300 390 -1280 390 {lab=vss}
N -1560 220 -1480 220 {lab=track}
N -1480 220 -1340 220 {lab=track}
N -1480 220 -1480 340 {lab=track}
N -1480 340 -1480 440 {lab=track}
N -1440 370 -1440 390 {}
N -1440 390 -1440 410 {}
N -1440 390 -1340 390 {}
N -1440 310 -1440 290 {lab=vdd}
N -1440 340 -1420 340 {lab=vdd}
N -1440 470 -1440 490 {lab=vss}
N -1440 440 -1420 440 {lab=vss}
N -1140 250 -1140 280 {lab=rbus}
N -1560 190 -1300 190 {lab=bus}
N -1300 190 -1140 190 {lab=bus}
N -1180 340 -1180 360 {lab=vss}
N -1080 380 -1100 380 {lab=vdd}
N -880 250 -880 220 {lab=tail}
N -880 310 -880 350 {}
N -880 410 -880 460 {lab=vss}
N -880 280 -860 280 {lab=vss}
N -880 380 -860 380 {lab=vss}
N -860 280 -860 460 {lab=vss}
N -920 280 -940 280 {lab=rbus}
N -920 380 -940 380 {lab=g1}
N -720 250 -720 220 {lab=tail}
N -720 310 -720 350 {}
N -720 410 -720 460 {lab=vss}
N -720 280 -700 280 {lab=vss}
N -720 380 -700 380 {lab=vss}
N -700 280 -700 460 {lab=vss}
N -760 280 -780 280 {lab=rbus}
N -760 380 -780 380 {lab=g2}
N -560 250 -560 220 {lab=tail}
N -560 310 -560 350 {}
N -560 410 -560 460 {lab=vss}
N -560 280 -540 280 {lab=vss}
N -560 380 -540 380 {lab=vss}
N -540 280 -540 460 {lab=vss}
N -600 280 -620 280 {lab=rbus}
N -600 380 -620 380 {lab=g4}
N -400 250 -400 220 {lab=tail}
N -400 310 -400 350 {}
N -400 410 -400 460 {lab=vss}
N -400 280 -380 280 {lab=vss}
N -400 380 -380 380 {lab=vss}
N -380 280 -380 460 {lab=vss}
N -440 280 -460 280 {lab=vbt}
N -440 380 -460 380 {lab=vdd}
N -240 -230 -240 -300 {lab=vdd}
N -240 -200 -220 -200 {lab=vdd}
N -220 -200 -220 -300 {lab=vdd}
N -280 -200 -280 -120 {lab=mirror}
N -280 -120 -240 -120 {lab=mirror}
N -240 -170 -240 70 {lab=mirror}
N -60 -230 -60 -300 {lab=vdd}
N -60 -200 -80 -200 {lab=vdd}
N -80 -200 -80 -300 {lab=vdd}
N -20 -200 -20 -120 {lab=diode}
N -20 -120 -60 -120 {lab=diode}
N -60 -170 -60 70 {lab=diode}
N -20 100 40 100 {lab=vref}
N -240 130 -240 160 {lab=common}
N -60 130 -60 160 {lab=common}
N -240 160 -60 160 {lab=common}
N -180 160 -180 190 {lab=common}
N -300 220 -220 220 {lab=vbtail}
N -180 250 -180 460 {lab=vss}
N -180 220 -160 220 {lab=vss}
N -160 220 -160 460 {lab=vss}
N -20 -200 120 -200 {lab=diode}
N 160 -230 160 -300 {lab=vdd}
N 160 -200 180 -200 {lab=vdd}
N 180 -200 180 -300 {lab=vdd}
N 160 -170 160 70 {lab=sink}
N 160 130 160 460 {lab=vss}
N 160 100 180 100 {lab=vss}
N 180 100 180 460 {lab=vss}
N 120 100 120 40 {lab=sink}
N 120 40 160 40 {lab=sink}
N 160 40 280 40 {lab=sink}
N 280 40 280 100 {lab=sink}
N 320 -230 320 -300 {lab=vdd}
N 320 -200 340 -200 {lab=vdd}
N 340 -200 340 -300 {lab=vdd}
N 320 130 320 460 {lab=vss}
N 320 100 340 100 {lab=vss}
N 340 100 340 460 {lab=vss}
N 320 -170 320 70 {lab=amp}
N 320 -40 800 -40 {lab=amp}
N 400 10 400 -40 {lab=amp}
N 400 70 400 120 {lab=vbp}
N 600 10 600 -40 {lab=amp}
N 600 70 600 120 {lab=vbp}
N 800 10 800 -40 {lab=amp}
N 800 70 800 120 {lab=vbp}
N 400 120 1000 120 {lab=vbp}
N 920 -130 920 -300 {lab=vdd}
N 920 -70 920 120 {lab=vbp}
C {iopin.sym} -1120 -300 0 1 {name=p12 lab=vdd}
C {iopin.sym} -1120 460 0 1 {name=p13 lab=vss}
C {ipin.sym} -840 -200 0 0 {name=p3 lab=vbpr}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -200 0 0 {name=M3 l=0.48u w=9.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -200 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -540 -200 0 0 {name=R1 value=12.4k w=1u l=47.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 100 0 0 {name=M1 l=0.25u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -760 100 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -720 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -320 -140 0 1 {name=l14 lab=low}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 280 0 0 {name=MF[5:0] l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -1560 190 0 0 {name=p4 lab=bus}
C {sg13g2_pr/rhigh.sym} -1140 220 0 0 {name=RB value=10M w=0.5u l=168.5u model=rhigh body=vss spiceprefix=X b=19 m=1}
C {sg13g2_pr/cap_cmim.sym} -1180 310 0 0 {name=CB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} -1180 360 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -1100 280 0 0 {name=l21 lab=rbus}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 380 0 0 {name=SF[5:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 380 0 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 280 0 0 {name=ML10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -940 280 0 0 {name=l4 lab=rbus}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 380 0 0 {name=SL10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -940 380 0 0 {name=p6 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 280 0 0 {name=ML2[1:0] l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 280 0 0 {name=l5 lab=rbus}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 380 0 0 {name=SL2[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -780 380 0 0 {name=p7 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 280 0 0 {name=ML4[3:0] l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 280 0 0 {name=l6 lab=rbus}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 380 0 0 {name=SL4[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -620 380 0 0 {name=p8 lab=g4}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 280 0 0 {name=MT l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -460 280 0 0 {name=p5 lab=vbt}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 380 0 0 {name=ST l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 380 0 0 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -200 0 0 {name=A3 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 100 0 0 {name=A1 l=0.75u w=42u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -200 0 1 {name=A4 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 100 0 1 {name=A2 l=0.75u w=42u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 100 0 0 {name=l9 lab=vss}
C {ipin.sym} 40 100 2 0 {name=p1 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 220 0 0 {name=A9 l=1u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -300 220 0 0 {name=p11 lab=vbtail}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -200 0 0 {name=A6 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 0 0 {name=A7 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=A5 l=0.3u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} -280 -200 0 0 {name=l11 lab=mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=A8 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 40 0 0 {name=RF value=10M w=0.5u l=168.5u model=rhigh body=vss spiceprefix=X b=19 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 40 0 0 {name=BN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 560 40 0 0 {name=p9 lab=fast}
C {lab_pin.sym} 600 40 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 40 2 1 {name=BP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {ipin.sym} 760 40 0 0 {name=p10 lab=fast_b}
C {lab_pin.sym} 800 40 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 920 -100 0 0 {name=CF[3:0] model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {opin.sym} 1000 120 0 0 {name=p2 lab=vbp}
C {ipin.sym} -1560 220 0 0 {name=p14 lab=track}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 220 0 0 {name=SB l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 220 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 390 0 0 {name=DB l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 390 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1460 340 0 0 {name=HP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1440 290 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -1420 340 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1460 440 0 0 {name=HN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1440 490 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -1420 440 0 1 {name=l35 lab=vss}
