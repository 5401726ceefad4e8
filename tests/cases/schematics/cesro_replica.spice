* cesro_replica as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists
**.subckt cesro_replica vref vbp vbpr bus vbt g1 g2 g4 fast fast_b vbtail vdd vss
*.ipin vref
*.opin vbp
*.ipin vbpr
*.ipin bus
*.ipin vbt
*.ipin g1
*.ipin g2
*.ipin g4
*.ipin fast
*.ipin fast_b
*.ipin vbtail
*.iopin vdd
*.iopin vss
XM1 low vdd tail vss sg13_lv_nmos w=48u l=0.25u ng=8 m=1
XM3 low vbpr vdd vdd sg13_lv_pmos w=13u l=0.32u ng=2 m=1
XM5 low low vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XR1 vdd low vss rppd w=1u l=23.8u m=1 b=0
XMF0 tail bus sf0 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF0 sf0 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF1 tail bus sf1 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF1 sf1 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF2 tail bus sf2 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF2 sf2 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF3 tail bus sf3 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF3 sf3 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF4 tail bus sf4 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF4 sf4 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMF5 tail bus sf5 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSF5 sf5 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML10 tail bus sl10 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL10 sl10 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML20 tail bus sl20 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL20 sl20 g2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML21 tail bus sl21 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL21 sl21 g2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML40 tail bus sl40 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL40 sl40 g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML41 tail bus sl41 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL41 sl41 g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML42 tail bus sl42 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL42 sl42 g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XML43 tail bus sl43 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XSL43 sl43 g4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT tail vbt st vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XST st vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XA1 mirror low common vss sg13_lv_nmos w=84u l=0.75u ng=12 m=1
XA2 diode vref common vss sg13_lv_nmos w=84u l=0.75u ng=12 m=1
XA3 mirror mirror vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8 m=1
XA4 diode diode vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8 m=1
XA5 amp mirror vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8 m=1
XA6 sink diode vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8 m=1
XA7 sink sink vss vss sg13_lv_nmos w=48u l=0.5u ng=8 m=1
XA8 amp sink vss vss sg13_lv_nmos w=48u l=0.5u ng=8 m=1
XA9 common vbtail vss vss sg13_lv_nmos w=56u l=1u ng=28 m=1
XRF amp vbp vss rhigh w=0.5u l=168.5u m=1 b=19
XBN amp fast vbp vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XBP amp fast_b vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCF0 vdd vbp cap_cmim w=57.7u l=57.7u m=1
XCF1 vdd vbp cap_cmim w=57.7u l=57.7u m=1
XCF2 vdd vbp cap_cmim w=57.7u l=57.7u m=1
XCF3 vdd vbp cap_cmim w=57.7u l=57.7u m=1
**.ends
.end
