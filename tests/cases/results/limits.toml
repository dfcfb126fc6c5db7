kind = "models"
kit = "sky130"

[[spec]]
name = "delay_lowest"
about = "delay at code 0"
figure = "delay.d0_ns"
unit = "ns"
max = 0.25

[[spec]]
name = "delay_highest"
about = "delay at code 3"
figure = "delay.d3_ns"
unit = "ns"
min = 0.45

[[spec]]
name = "noise"
about = "output noise to 1 GHz over the peak transimpedance"
figure = "noise.in_rms_ua"
unit = "uA"
max = 3
corners = ["ss_hot"]
reason = "stated at the slow corner"

[[spec]]
name = "model_agreement"
about = "model against transistors on the cancellation ratio"
figure = "model.agree_pct"
unit = "%"
max = 15
