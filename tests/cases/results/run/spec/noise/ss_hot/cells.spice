* The cells of bench noise
.subckt ct_tia sum vo vdd vss
.ends ct_tia
