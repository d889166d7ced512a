kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85

[[spec]]
name = "fwhm"
figure = "shutter.fwhm_ns"
max = 1.0
unit = "ns"
about = "FWHM of the shutter response"

[[spec]]
name = "match"
figure = "shutter.match_ps"
min = -10
max = 10
unit = "ps"
samples = 3
about = "delay match with mismatch"

[[spec]]
name = "wake"
figure = "wake.wake_us"
max = 1.0
unit = "us"
corners = ["slow"]
about = "wake-up"

[[spec]]
name = "range"
figure = "model.dr_db"
min = 60
unit = "dB"
about = "dynamic range"
