* the channel's behavioural model; the deck defines the six .model cards
.subckt coast_tick_model in hit vss dly=2 en=1 thr=32
nconveyor in iout vss ct_conveyor_model
nmean iout in vss ct_mean_model
ndled iout sum vss ct_dled_model code={dly} enable={en}
ntia sum vo vbl vss ct_tia_model
ndac sum vss ct_dac_model code={thr}
ndisc vo vbl hit vss ct_disc_model
.ends coast_tick_model
