* output match
.subckt match_out in rfout vcc vss
xchoke vcc in coil l=1n
xcblock in rfout cap_cmim w=20u l=20u
.ends match_out
