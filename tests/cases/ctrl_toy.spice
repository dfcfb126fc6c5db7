.subckt toy a b y yb vdd vss
x0 vss vss n6 a yb vdd vdd toy_nand2
x1 y vdd yb vss vdd vss toy_inv
x2 n6 vdd b vss vdd vss toy_inv

* wiring
cwn6 n6 vss 1f
.ends toy
