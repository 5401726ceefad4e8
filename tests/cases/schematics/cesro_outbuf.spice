* cesro_outbuf as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists
**.subckt cesro_outbuf a y vdd vss
*.ipin a
*.opin y
*.iopin vdd
*.iopin vss
XM1 mid a vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 m=1
XM2 mid a vss vss sg13_lv_nmos w=3u l=0.26u ng=1 m=1
XM3 y mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XM4 y mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=1
**.ends
.end
