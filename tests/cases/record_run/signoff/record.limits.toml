# record test limits
kind = "models"

[[spec]]
name = "zt_h"
figure = "ac_h.zt_db"
min = 46
unit = "dBohm"

[[spec]]
name = "offset_h"
figure = "offset_h.vos_mv"
min = -15
max = 15
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "offset_l"
figure = "offset_l.vos_mv"
min = -15
max = 15
unit = "mV"
samples = 30
statistic = "3sigma"
