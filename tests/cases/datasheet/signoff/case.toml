include = "signoff/case.limits.toml"

[[spec]]
name = "charge_current_5ma"
about = "Charge current at 5 mA"
figure = "rx.charge_ma"
min = 4.75
max = 5.25
