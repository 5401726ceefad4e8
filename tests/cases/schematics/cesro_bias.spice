* cesro_bias as typed out by the draw scripts of commit ab0a6db and netlisted by make netlists, its vref branch redrawn on top of commit e18d70d
**.subckt cesro_bias iref range bypass refill plate vbn_raw bus vref vbtail vdd vss
*.ipin iref
*.ipin range
*.ipin bypass
*.ipin refill
*.ipin plate
*.opin vbn_raw
*.opin bus
*.opin vref
*.opin vbtail
*.iopin vdd
*.iopin vss
XR1 iref iref_gate vss rppd w=1u l=15u m=1 b=0
XM1 iref_gate iref iref_mid vss sg13_lv_nmos w=24u l=0.5u ng=12 m=1
XM2 iref_mid iref_gate vss vss sg13_lv_nmos w=12u l=1u ng=12 m=1
XM3 pgate iref pgate_mid vss sg13_lv_nmos w=24u l=0.5u ng=12 m=1
XM4 pgate_mid iref_gate vss vss sg13_lv_nmos w=12u l=1u ng=12 m=1
XM5 vref_raw iref vref_mid vss sg13_lv_nmos w=24u l=0.5u ng=12 m=1
XM6 vref_mid iref_gate vss vss sg13_lv_nmos w=12u l=1u ng=12 m=1
XM7 pgate pgate vdd vdd sg13_lv_pmos w=50u l=2u ng=25 m=1
XM8 vbn_raw pgate vdd vdd sg13_lv_pmos w=144u l=2u ng=72 m=1
XM9 vbtail_raw pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=5 m=1
XM10 vbn_raw vbn_raw diode_s0 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM11 diode_s0 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM12 vbn_raw vbn_raw diode_s1 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM13 diode_s1 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM14 vbn_raw vbn_raw diode_s2 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM15 diode_s2 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM16 vbn_raw vbn_raw diode_s3 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM17 diode_s3 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM18 vbn_raw vbn_raw diode_s4 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM19 diode_s4 range_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM20 vbn_raw vbn_raw diode_s5 vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM21 diode_s5 range_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM22 range_b range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM23 range_b range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRBUS vbn_raw bus vss rppd w=0.5u l=96.6u m=1 b=9
XCBUS0 bus plate_node cap_cmim w=70.7u l=70.7u m=1
XCBUS1 bus plate_node cap_cmim w=70.7u l=70.7u m=1
XCBUS2 bus plate_node cap_cmim w=70.7u l=70.7u m=1
XCBUS3 bus plate_node cap_cmim w=70.7u l=70.7u m=1
XMPLATE plate_node plate vss vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1
XM24 plate_b plate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM25 plate_b plate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMDUMMY plate_node plate_b plate_node vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMBYPASS vbn_raw bypass bus vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
XMREFILL vbn_raw refill bus vss sg13_lv_nmos w=12u l=0.3u ng=2 m=1
XMTAIL vbtail_raw vbtail_raw vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XRTAIL vbtail_raw vbtail vss rhigh w=0.5u l=168.5u m=1 b=3
XCTAIL0 vbtail vss cap_cmim w=40.8u l=40.8u m=1
XCTAIL1 vbtail vss cap_cmim w=40.8u l=40.8u m=1
XR2 vdd vref_raw vss rppd w=1u l=47.73u m=1 b=0
XR3 vref_raw vref vss rppd w=1u l=131u m=1 b=3
XM26 vdd vref vdd vdd sg13_lv_pmos w=170u l=10u ng=17 m=1
**.ends
.end
