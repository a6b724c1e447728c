* intercell match
.subckt match_inter in out vcc vss
xchoke vcc in coil l=1n
xcblock in out cap_cmim w=20u l=20u
.ends match_inter
