* cesro_d2c as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists
**.subckt cesro_d2c inp inn outp outn en en_d vdd vss
*.ipin inp
*.ipin inn
*.opin outp
*.opin outn
*.ipin en
*.ipin en_d
*.iopin vdd
*.iopin vss
XM1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 off en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM4 off en_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM5 off en off_nand0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM6 off_nand0 en_d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM7 settle_nor0 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8 settle en_d settle_nor0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 settle enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM10 settle en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM11 settle_b settle vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM12 settle_b settle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XC1 inn g_p cap_cmim w=8u l=8u m=1
XR1 g_p r_p vss rhigh w=0.5u l=60u m=1 b=0
XM13 r_p en x_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM14 r_p enb x_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM15 x_p g_p vdd vdd sg13_lv_pmos w=12u l=0.4u ng=1 m=1
XM16 x_p g_p vss vss sg13_lv_nmos w=3u l=0.4u ng=1 m=1
XM17 g_p enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM18 g_p settle x_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM19 g_p settle_b x_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM20 y_p x_p vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
XM21 y_p x_p vss vss sg13_lv_nmos w=3u l=0.6u ng=1 m=1
XM22 m_p off vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
XM23 outp y_p m_p vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
XM24 outp y_p vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM25 outp off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC2 inp g_n cap_cmim w=8u l=8u m=1
XR2 g_n r_n vss rhigh w=0.5u l=60u m=1 b=0
XM26 r_n en x_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM27 r_n enb x_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM28 x_n g_n vdd vdd sg13_lv_pmos w=12u l=0.4u ng=1 m=1
XM29 x_n g_n vss vss sg13_lv_nmos w=3u l=0.4u ng=1 m=1
XM30 g_n enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM31 g_n settle x_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM32 g_n settle_b x_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM33 y_n x_n vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1
XM34 y_n x_n vss vss sg13_lv_nmos w=3u l=0.6u ng=1 m=1
XM35 m_n off vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
XM36 outn y_n m_n vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
XM37 outn y_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM38 outn off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
**.ends
.end
