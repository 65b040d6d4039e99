# Limits for the plot tests

kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[corner]]
name = "ss_hot"
vdd = 1.08

[[spec]]
name = "conversion_gain"
figure = "rx_tran.gain_20m_db"
min = 26
unit = "dB"

[[spec]]
name = "s11_6g0"
figure = "rx_s11.s11_6g0_db"
max = -8
unit = "dB"
about = "S11 at 6.0 GHz, every corner"

[[spec]]
name = "s11_5g2"
figure = "rx_s11.s11_5g2_db"
max = -5
unit = "dB"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "s11_6g8"
figure = "rx_s11.s11_6g8_db"
max = -4
unit = "dB"
corners = ["tt", "ss_hot"]
