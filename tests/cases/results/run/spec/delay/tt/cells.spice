* The cells of bench delay
.subckt ct_tia sum vo vdd vss
.ends ct_tia
.SUBCKT ct_dled iin sum vdd vss
.ends ct_dled
