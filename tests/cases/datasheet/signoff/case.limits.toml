[[spec]]
name = "receive_efficiency"
about = "Receive efficiency at 50 mA"
figure = "rx.efficiency_pct"
min = 80
