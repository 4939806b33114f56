kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vctrl_lo = 0.25, vctrl_hi = 0.8}

[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 46
max = 54

[[spec]]
name = "supply"
figure = "supply.df_pct"
max = 4

[[spec]]
name = "supply_stretch"
figure = "supply.df_pct"
max = 2
stretch = true
