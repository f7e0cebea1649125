include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "pre_time"
figure = "pre.time_ns"
max = 45
unit = "ns"
about = "Precharge time, worst tap (transistors, project row)"
