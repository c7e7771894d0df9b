include = "tests/cases/crossings_rows_base.toml"

[[spec]]
name = "kick"
figure = "dmkick.dm_zeta"
min = 0.1

[[spec]]
name = "loss"
figure = "outloss.outnet_loss_db"
max = 1.3
unit = "dB"
stretch = true
