# Two corners of a rise-time run, for the rise time tests

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "ramp"
figure = "ramp.i_peak_ma"
max = 1.0
unit = "mA"

[[spec]]
name = "rise_ramp"
figure = "ramp.i_peak_ma"
unit = "mA"
stretch = true
at = {ramp_time = [5e-9, 7e-9, 10e-9]}

[[spec]]
name = "rise_ramp_edge"
figure = "ramp.rise_ns"
unit = "ns"
stretch = true
at = {ramp_time = [5e-9, 7e-9, 10e-9]}

[[spec]]
name = "rise_step"
figure = "ramp.i_peak_ma"
unit = "mA"
stretch = true
at = {ramp_time = 1e-10, source_res = [7, 10, 14, 20]}

[[spec]]
name = "rise_step_edge"
figure = "ramp.rise_ns"
unit = "ns"
stretch = true
at = {ramp_time = 1e-10, source_res = [7, 10, 14, 20]}
