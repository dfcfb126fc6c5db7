* extracted
.subckt ct_dled iin sum vdd vss
.ends ct_dled
