* cesro_tune as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists
**.subckt cesro_tune vtune_p vtune_n vbtail en range vbt vdd vss
*.ipin vtune_p
*.ipin vtune_n
*.ipin vbtail
*.ipin en
*.ipin range
*.opin vbt
*.iopin vdd
*.iopin vss
XM1 load_p vtune_p source_p vss sg13_lv_nmos w=40u l=4u ng=8 m=1
XM2 load_n vtune_n source_n vss sg13_lv_nmos w=40u l=4u ng=8 m=1
XM3 source_p vbtail vss vss sg13_lv_nmos w=6.8u l=1u ng=4 m=1
XM4 source_n vbtail vss vss sg13_lv_nmos w=6.8u l=1u ng=4 m=1
XR1 source_p middle_p vss rppd w=1u l=15u m=1 b=0
XR2 middle_p middle_n vss rhigh w=1u l=10u m=1 b=0
XR3 middle_n source_n vss rppd w=1u l=15u m=1 b=0
XM5 load_p load_p vdd vdd sg13_lv_pmos w=32u l=2u ng=8 m=1
XM6 load_n load_n vdd vdd sg13_lv_pmos w=32u l=2u ng=8 m=1
XM7 vbt load_p vdd vdd sg13_lv_pmos w=112u l=2u ng=28 m=1
XM8 sink load_n vdd vdd sg13_lv_pmos w=40u l=2u ng=10 m=1
XM9 sink sink vss vss sg13_lv_nmos w=12u l=0.5u ng=6 m=1
XM10 vbt sink vss vss sg13_lv_nmos w=12u l=0.5u ng=6 m=1
XM11 vbt vbt vss vss sg13_lv_nmos w=12u l=0.5u ng=6 m=1
XM12 vbt_high load_p vdd vdd sg13_lv_pmos w=20u l=2u ng=5 m=1
XM13 sink_high load_n vdd vdd sg13_lv_pmos w=20u l=2u ng=5 m=1
XM14 vbt range_b vbt_high vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM15 sink range_b sink_high vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM16 range_b range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM17 range_b range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM18 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM19 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM20 vbt en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM21 load_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM22 load_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
**.ends
.end
