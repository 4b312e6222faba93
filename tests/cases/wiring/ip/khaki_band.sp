* khaki_band of two blocks, for the wiring tests

.subckt khaki_band in out vdd vss
xfront in vo2 vb vdd vss front
xback vo2 out vb vdd vss back
.ends khaki_band
