kind = "models"

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "power_down"
figure = "idle.pd_current_ua"
max = 10
unit = "uA"
corners = ["ff_hot"]
