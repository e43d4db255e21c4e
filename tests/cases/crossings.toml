include = "signoff/modulator.toml"

# supply and temperature crossings of the fast process

[[corner]]
name = "ff_low_hot"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {fclk = 2.56e6, vcm = 0.6, vrefp = 0.9, vrefn = 0.3}

[[corner]]
name = "ff_high_cold"
process = "ff"
vdd = 1.32
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {fclk = 2.56e6, vcm = 0.6, vrefp = 0.9, vrefn = 0.3}

# passives against transistors
# slow devices keep the low supply, where headroom is least; fast devices keep
# the high supply of ff_hot and also take the low supply when hot, where the
# bias currents set by wcs resistors are lowest

[[corner]]
name = "ss_bcs_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {fclk = 2.56e6, vcm = 0.6, vrefp = 0.9, vrefn = 0.3}

[[corner]]
name = "ss_bcs_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {fclk = 2.56e6, vcm = 0.6, vrefp = 0.9, vrefn = 0.3}

[[corner]]
name = "ff_wcs_cold"
process = "ff"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {fclk = 2.56e6, vcm = 0.6, vrefp = 0.9, vrefn = 0.3}

[[corner]]
name = "ff_wcs_hot"
process = "ff"
vdd = 1.32
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {fclk = 2.56e6, vcm = 0.6, vrefp = 0.9, vrefn = 0.3}

[[corner]]
name = "ff_wcs_low_hot"
process = "ff"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {fclk = 2.56e6, vcm = 0.6, vrefp = 0.9, vrefn = 0.3}

# the trim bench names each shift after the modulator input common mode, which
# moves the first OTA input common mode the other way

[[spec]]
name = "offset_trimmed_cm_low"
figure = "ota1_trim.offset_cm_lo_mv"
min = -1
max = 1
unit = "mV"
samples = 16
about = "Input offset after trim, first OTA input common mode at VCMI1 + 20 mV"

[[spec]]
name = "offset_trimmed_cm_high"
figure = "ota1_trim.offset_cm_hi_mv"
min = -1
max = 1
unit = "mV"
samples = 16
about = "Input offset after trim, first OTA input common mode at VCMI1 - 20 mV"
