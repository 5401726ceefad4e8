* cesro_delay as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists
**.subckt cesro_delay inp inn outp outn vbp bus vbt on0 on1 on2 on4 hold_p hold_n vdd vss
*.ipin inp
*.ipin inn
*.opin outp
*.opin outn
*.ipin vbp
*.ipin bus
*.ipin vbt
*.ipin on0
*.ipin on1
*.ipin on2
*.ipin on4
*.ipin hold_p
*.ipin hold_n
*.iopin vdd
*.iopin vss
XM1 outn inp tail vss sg13_lv_nmos w=48u l=0.25u ng=8 m=1
XM2 outp inn tail vss sg13_lv_nmos w=48u l=0.25u ng=8 m=1
XM3 outp vbp vdd vdd sg13_lv_pmos w=13u l=0.32u ng=2 m=1
XM4 outn vbp vdd vdd sg13_lv_pmos w=13u l=0.32u ng=2 m=1
XM5 outp outp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XM6 outn outn vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XR1 vdd outp vss rppd w=1u l=23.8u m=1 b=0
XR2 vdd outn vss rppd w=1u l=23.8u m=1 b=0
XM7 outp hold_p vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM8 outn hold_n vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM9 vss outp vss vss sg13_lv_nmos w=6.7u l=2u ng=4 m=1
XM10 vss outn vss vss sg13_lv_nmos w=6.7u l=2u ng=4 m=1
XMF0 tail bus sf0 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF0 sf0 on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF1 tail bus sf1 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF1 sf1 on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF2 tail bus sf2 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF2 sf2 on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF3 tail bus sf3 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF3 sf3 on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF4 tail bus sf4 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF4 sf4 on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF5 tail bus sf5 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF5 sf5 on0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML10 tail bus sl10 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL10 sl10 on1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML20 tail bus sl20 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL20 sl20 on2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML21 tail bus sl21 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL21 sl21 on2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML40 tail bus sl40 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL40 sl40 on4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML41 tail bus sl41 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL41 sl41 on4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML42 tail bus sl42 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL42 sl42 on4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML43 tail bus sl43 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL43 sl43 on4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT tail vbt st vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XST st on0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
**.ends
.end
