[[spec]]
name = "strobe_rails"
figure = "control.strobe_swing"
min = 0.9
max = 1.1

[[spec]]
name = "write_end"
figure = "control.end_margin_ns"
min = 0.25
unit = "ns"

[[spec]]
name = "control_reads"
figure = "control.read_errors"
max = 0

[[spec]]
name = "access"
figure = "cycle.access_ns"
max = 3.5
