# Two corners of a 5 V rise-time run, for the rise time tests

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 4.5
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 5.5
temp = 85

[[spec]]
name = "ramp5v"
figure = "ramp5v.i_peak_ma"
max = 1.0
unit = "mA"

[[spec]]
name = "rise_ramp"
figure = "ramp5v.i_peak_ma"
unit = "mA"
stretch = true
at = {ramp_time = [5e-9, 7e-9, 10e-9]}

[[spec]]
name = "rise_ramp_edge"
figure = "ramp5v.rise_ns"
unit = "ns"
stretch = true
at = {ramp_time = [5e-9, 7e-9, 10e-9]}

[[spec]]
name = "rise_step"
figure = "ramp5v.i_peak_ma"
unit = "mA"
stretch = true
at = {ramp_time = 1e-10, source_res = [20, 30, 50, 70]}

[[spec]]
name = "rise_step_edge"
figure = "ramp5v.rise_ns"
unit = "ns"
stretch = true
at = {ramp_time = 1e-10, source_res = [20, 30, 50, 70]}
