include = "tests/cases/results/limits.toml"
name = "channel"

[[spec]]
name = "disc_hold"
about = "time from a firing to the removal of the hysteresis"
figure = "disc.hold_ns"
unit = "ns"
min = 25
max = 40

[[spec]]
name = "disc_offset"
about = "spread of the untrimmed trip point"
figure = "offset.trip_pe"
max = 5
samples = 10
statistic = "sigma"

[[spec]]
name = "cancellation_mismatch"
about = "the same ratio in every sample of a fixed-seed mismatch run"
figure = "cancel.ratio"
max = 0.5
samples = 3
