* cesro_replica as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists, sized again to a third of the new delay cell and its legs put behind their own bus filter on top of commit 5b884ed, and the switch across that filter added on top of commit 43fed0a, its inverter output named here
**.subckt cesro_replica vref vbp vbpr bus vbt g1 g2 g4 fast fast_b track vbtail vdd vss
*.iopin vdd
*.iopin vss
*.ipin vbpr
*.ipin bus
*.ipin g1
*.ipin g2
*.ipin g4
*.ipin vbt
*.ipin vref
*.ipin vbtail
*.ipin fast
*.ipin fast_b
*.opin vbp
*.ipin track
XM3 low vbpr vdd vdd sg13_lv_pmos w=9.75u l=0.48u ng=1 m=1
XM5 low low vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=1
XR1 vdd low vss rppd w=1u l=47.6u m=1 b=0
XM1 low vdd net1 vss sg13_lv_nmos w=24u l=0.25u ng=4 m=1
XMF[5] net1 rbus net2[5] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMF[4] net1 rbus net2[4] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMF[3] net1 rbus net2[3] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMF[2] net1 rbus net2[2] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMF[1] net1 rbus net2[1] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMF[0] net1 rbus net2[0] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XRB bus rbus vss rhigh w=0.5u l=168.5u m=1 b=19
XCB rbus vss cap_cmim w=25.8u l=25.8u m=1
XSF[5] net2[5] vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSF[4] net2[4] vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSF[3] net2[3] vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSF[2] net2[2] vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSF[1] net2[1] vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSF[0] net2[0] vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XML10 net1 rbus net3 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XSL10 net3 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XML2[1] net1 rbus net4[1] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XML2[0] net1 rbus net4[0] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XSL2[1] net4[1] g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSL2[0] net4[0] g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XML4[3] net1 rbus net5[3] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XML4[2] net1 rbus net5[2] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XML4[1] net1 rbus net5[1] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XML4[0] net1 rbus net5[0] vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XSL4[3] net5[3] g4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSL4[2] net5[2] g4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSL4[1] net5[1] g4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSL4[0] net5[0] g4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMT net1 vbt net6 vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XST net6 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XA3 mirror mirror vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 m=1
XA1 mirror low net8 vss sg13_lv_nmos w=42u l=0.75u ng=6 m=1
XA4 net7 net7 vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 m=1
XA2 net7 vref net8 vss sg13_lv_nmos w=42u l=0.75u ng=6 m=1
XA9 net8 vbtail vss vss sg13_lv_nmos w=26u l=1u ng=13 m=1
XA6 net9 net7 vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 m=1
XA7 net9 net9 vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1
XA5 net10 mirror vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 m=1
XA8 net10 net9 vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1
XRF net10 vbp vss rhigh w=0.5u l=168.5u m=1 b=19
XBN net10 fast vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XBP net10 fast_b vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCF[3] vdd vbp cap_cmim w=57.7u l=57.7u m=1
XCF[2] vdd vbp cap_cmim w=57.7u l=57.7u m=1
XCF[1] vdd vbp cap_cmim w=57.7u l=57.7u m=1
XCF[0] vdd vbp cap_cmim w=57.7u l=57.7u m=1
XSB bus track rbus vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XDB rbus track_b rbus vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XHP track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XHN track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
**.ends
.end
