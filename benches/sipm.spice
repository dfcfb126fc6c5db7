* bench sipm, 40,000 cells lumped
* The deck places the train's current source from cathode to cell, alongside cd. It carries the
* summed current of every fired cell, which is exact at the anode by superposition, but node cell
* then sits hundreds of volts from the anode and must never be read as a physical voltage.

.subckt ct_sipm cathode anode cell

* fired-cell branch
cd cathode cell 14.6f
rq cell anode 500k
cq cell anode 1f

* the other 39,999 cells
cdrest cathode rest {14.6f*39999}
rqrest rest anode {500k/39999}
cqrest rest anode {1f*39999}

cgrid cathode anode 36p

.ends ct_sipm
