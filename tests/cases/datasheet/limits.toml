# Small limits file for the datasheet's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}

[[spec]]
name = "sine_err"
figure = "sine.err_pct"
min = -3.0
max = 3.0
unit = "%"
at = {fin = [200e3, 2e6], arms = 0.2}
about = "sine at 200 mV rms, 200 kHz and 2 MHz"

[[spec]]
name = "sine_err_mismatch"
figure = "sine.err_pct"
min = -3.0
max = 3.0
unit = "%"
at = {fin = 200e3, arms = 0.2}
samples = 2
about = "the same, every sample of a mismatch run"

[[spec]]
name = "conformance"
figure = "sine.err_pct"
min = -2.0
max = 2.0
unit = "%"
at = {fin = 500e3, arms = [0.025, 0.2]}
corners = ["tt"]
reason = "typical only"
about = "sine from 25 to 500 mV rms at 500 kHz"

[[spec]]
name = "function_corners"
figure = "sine.err_pct"
min = -3.0
max = 3.0
unit = "%"
at = {fin = 500e3, arms = 0.2}
about = "sine at 200 mV rms and 500 kHz, every corner"

[[spec]]
name = "crest3_vs_sine"
figure = "wave.dev_pct"
min = -1.5
max = 1.5
unit = "%"
at = {shape = 3}
about = "crest factor 3 against a sine"

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_us"
max = 60
unit = "us"
about = "power-down to ready"

[[spec]]
name = "model_agreement"
figure = "model.agree_pct"
min = -1.0
max = 1.0
unit = "%"
about = "model against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL"
about = "failed checks of the sequencer bench"
