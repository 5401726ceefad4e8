* cesro_delay as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists, sized again to 1.5 times on top of commit 5b884ed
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
XM1 outn inp tail vss sg13_lv_nmos w=72u l=0.25u ng=12 m=1
XM2 outp inn tail vss sg13_lv_nmos w=72u l=0.25u ng=12 m=1
XM4 outn vbp vdd vdd sg13_lv_pmos w=29.25u l=0.48u ng=3 m=1
XM3 outp vbp vdd vdd sg13_lv_pmos w=29.25u l=0.48u ng=3 m=1
XM6 outn outn vdd vdd sg13_lv_pmos w=6u l=0.3u ng=3 m=1
XM5 outp outp vdd vdd sg13_lv_pmos w=6u l=0.3u ng=3 m=1
XR2 vdd outn vss rppd w=1u l=15.87u m=1 b=0
XR1 vdd outp vss rppd w=1u l=15.87u m=1 b=0
XM8 outn hold_n vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM7 outp hold_p vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM10 vss outn vss vss sg13_lv_nmos w=10.4u l=2u ng=4 m=1
XM9 vss outp vss vss sg13_lv_nmos w=10.4u l=2u ng=4 m=1
XMF[5] tail bus net1[5] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XMF[4] tail bus net1[4] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XMF[3] tail bus net1[3] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XMF[2] tail bus net1[2] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XMF[1] tail bus net1[1] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XMF[0] tail bus net1[0] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XSF[5] net1[5] on0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSF[4] net1[4] on0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSF[3] net1[3] on0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSF[2] net1[2] on0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSF[1] net1[1] on0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSF[0] net1[0] on0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XML10 tail bus net2 vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XSL10 net2 on1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XML2[1] tail bus net3[1] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XML2[0] tail bus net3[0] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XSL2[1] net3[1] on2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSL2[0] net3[0] on2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XML4[3] tail bus net4[3] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XML4[2] tail bus net4[2] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XML4[1] tail bus net4[1] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XML4[0] tail bus net4[0] vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XSL4[3] net4[3] on4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSL4[2] net4[2] on4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSL4[1] net4[1] on4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XSL4[0] net4[0] on4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMT tail vbt net5 vss sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XST net5 on0 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1
**.ends
.end
