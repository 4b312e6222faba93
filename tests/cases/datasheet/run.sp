* run at ss, 1.62 V, 0 C, res high, cap high
.include /pdk/libs.tech/combined/corners/ss.spice
.temp 0
