# Per-bit delays in ps of the bench and of OpenSTA, and the ratios of bench over OpenSTA that must come
# out or the failure they must give, within a tolerance of 20 %

[[case]]
name = "figures_of_the_good_cases"
bench = { rise = 113.5537, fall = 93.33265, mean = 103.443175 }
sta = { rise = 128.95, fall = 106.885, mean = 117.9175 }
ratios = { rise = 0.8806026, fall = 0.8732062, mean = 0.8772504 }

[[case]]
name = "rise_just_inside_above"
bench = { rise = 119.0, fall = 100.0, mean = 100.0 }
sta = { rise = 100.0, fall = 100.0, mean = 100.0 }
ratios = { rise = 1.19, fall = 1.0, mean = 1.0 }

[[case]]
name = "rise_just_past_above"
bench = { rise = 121.0, fall = 100.0, mean = 100.0 }
sta = { rise = 100.0, fall = 100.0, mean = 100.0 }
says = "rise: bench 121.00 ps and OpenSTA 100.00 ps differ by more than 20%"

[[case]]
name = "fall_just_inside_below"
bench = { rise = 100.0, fall = 81.0, mean = 100.0 }
sta = { rise = 100.0, fall = 100.0, mean = 100.0 }
ratios = { rise = 1.0, fall = 0.81, mean = 1.0 }

[[case]]
name = "fall_just_past_below"
bench = { rise = 100.0, fall = 79.0, mean = 100.0 }
sta = { rise = 100.0, fall = 100.0, mean = 100.0 }
says = "fall: bench 79.00 ps and OpenSTA 100.00 ps differ by more than 20%"

[[case]]
name = "mean_just_past_above"
bench = { rise = 100.0, fall = 100.0, mean = 121.0 }
sta = { rise = 100.0, fall = 100.0, mean = 100.0 }
says = "mean: bench 121.00 ps and OpenSTA 100.00 ps differ by more than 20%"

[[case]]
name = "bench_nan"
bench = { rise = nan, fall = 100.0, mean = 100.0 }
sta = { rise = 100.0, fall = 100.0, mean = 100.0 }
says = "rise: bench nan ps and OpenSTA 100.00 ps differ by more than 20%"
