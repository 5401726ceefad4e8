* cesro_ctrl as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists
**.subckt cesro_ctrl en code0 code1 code2 on0 on1 on2 on4 g1 g2 g4 hold en_d bypass refill plate vdd vss
*.ipin en
*.ipin code0
*.ipin code1
*.ipin code2
*.opin on0
*.opin on1
*.opin on2
*.opin on4
*.opin g1
*.opin g2
*.opin g4
*.opin hold
*.opin en_d
*.opin bypass
*.opin refill
*.opin plate
*.iopin vdd
*.iopin vss
XM1 en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 en_buf en_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 en_buf en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM5 hold en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 hold en_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1 en_buf delay_rc vss rppd w=0.5u l=62u m=1 b=3
XM7 vss delay_rc vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XM8 vdd delay_rc vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XM9 delay_rc en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM10 delay_y delay_rc vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 m=1
XM11 delay_y delay_rc vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM12 en_d delay_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM13 en_d delay_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM14 en_d_b en_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM15 en_d_b en_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM16 plate_n1 en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM17 plate_n1 en_d_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM18 plate_n1 en_buf plate_n1_nand0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM19 plate_n1_nand0 en_d_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM20 plate_n2 plate_n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM21 plate_n2 plate_n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM22 plate plate_n2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM23 plate plate_n2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM24 bypass_d1 en_d_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM25 bypass_d1 en_d_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM26 bypass_d2 bypass_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM27 bypass_d2 bypass_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM28 bypass_d3 bypass_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM29 bypass_d3 bypass_d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM30 bypass bypass_d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM31 bypass bypass_d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM32 switch_d1 en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM33 switch_d1 en_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR2 switch_d1 switch_rc vss rppd w=0.5u l=100u m=1 b=0
XM34 vss switch_rc vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XM35 switch_d2 switch_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM36 switch_d2 switch_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM37 switch_d3 switch_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM38 switch_d3 switch_d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM39 switch_d4 switch_d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM40 switch_d4 switch_d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM41 switch_d5 switch_d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM42 switch_d5 switch_d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM43 switch_d6 switch_d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM44 switch_d6 switch_d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM45 on0_b switch_d6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM46 on0_b switch_d6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM47 on0 on0_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM48 on0 on0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM49 refill switch_d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM50 refill switch_d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM51 on1_b switch_d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM52 on1_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM53 on1_b switch_d6 on1_b_nand0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM54 on1_b_nand0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM55 on1 on1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM56 on1 on1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM57 on2_b switch_d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM58 on2_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM59 on2_b switch_d6 on2_b_nand0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM60 on2_b_nand0 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM61 on2 on2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM62 on2 on2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM63 on4_b switch_d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM64 on4_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM65 on4_b switch_d6 on4_b_nand0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM66 on4_b_nand0 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM67 on4 on4_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM68 on4 on4_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM69 g1_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM70 g1_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM71 g1 g1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM72 g1 g1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM73 g2_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM74 g2_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM75 g2 g2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM76 g2 g2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM77 g4_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM78 g4_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM79 g4 g4_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM80 g4 g4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
**.ends
.end
