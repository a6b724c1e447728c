* input match
.subckt match_in rfin base vss
xcblock rfin base cap_cmim w=20u l=20u
.ends match_in
