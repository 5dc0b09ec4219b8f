# Per-bit delays in ps of the bench and of OpenSTA, each in the order given, and the slower launch that
# both must name or the failure they must give

# unequal rise and fall, the slower given first and last
[[case]]
name = "rise_slower_given_first"
bench = [["rise", 113.5537], ["fall", 93.33265]]
sta = [["rise", 128.95], ["fall", 106.885]]
answer = "rise"

[[case]]
name = "rise_slower_given_last"
bench = [["fall", 93.33265], ["rise", 113.5537]]
sta = [["fall", 106.885], ["rise", 128.95]]
answer = "rise"

[[case]]
name = "fall_slower_given_first"
bench = [["fall", 113.5537], ["rise", 93.33265]]
sta = [["fall", 128.95], ["rise", 106.885]]
answer = "fall"

[[case]]
name = "fall_slower_given_last"
bench = [["rise", 93.33265], ["fall", 113.5537]]
sta = [["rise", 106.885], ["fall", 128.95]]
answer = "fall"

[[case]]
name = "mean_passed_over"
bench = [["rise", 113.5537], ["fall", 93.33265], ["mean", 200.0]]
sta = [["mean", 200.0], ["rise", 128.95], ["fall", 106.885]]
answer = "rise"

# exchanged edges
[[case]]
name = "bench_rise_sta_fall"
bench = [["rise", 113.5537], ["fall", 93.33265]]
sta = [["rise", 106.885], ["fall", 128.95]]
says = "disagree on the slower launch, the rise in the bench and the fall in OpenSTA"

[[case]]
name = "bench_fall_sta_rise"
bench = [["rise", 93.33265], ["fall", 113.5537]]
sta = [["rise", 128.95], ["fall", 106.885]]
says = "disagree on the slower launch, the fall in the bench and the rise in OpenSTA"

# equal rise and fall have no slower launch
[[case]]
name = "bench_equal"
bench = [["rise", 103.443175], ["fall", 103.443175]]
sta = [["rise", 128.95], ["fall", 106.885]]
says = "rise 103.443 and fall 103.443 ps a bit lie within 0.01 ps, so neither launch is the slower"

[[case]]
name = "sta_equal"
bench = [["rise", 113.5537], ["fall", 93.33265]]
sta = [["rise", 117.92], ["fall", 117.92]]
says = "rise 117.920 and fall 117.920 ps a bit lie within 0.01 ps, so neither launch is the slower"

# just past and just inside the 0.01 ps step, in both orders
[[case]]
name = "rise_just_past_step"
bench = [["rise", 100.011], ["fall", 100.0]]
sta = [["rise", 100.011], ["fall", 100.0]]
answer = "rise"

[[case]]
name = "fall_just_past_step"
bench = [["rise", 100.0], ["fall", 100.011]]
sta = [["rise", 100.0], ["fall", 100.011]]
answer = "fall"

[[case]]
name = "rise_just_inside_step"
bench = [["rise", 100.009], ["fall", 100.0]]
sta = [["rise", 113.5537], ["fall", 93.33265]]
says = "rise 100.009 and fall 100.000 ps a bit lie within 0.01 ps"

[[case]]
name = "fall_just_inside_step"
bench = [["rise", 113.5537], ["fall", 93.33265]]
sta = [["rise", 100.0], ["fall", 100.009]]
says = "rise 100.000 and fall 100.009 ps a bit lie within 0.01 ps"

# garbled input
[[case]]
name = "bench_nan"
bench = [["rise", nan], ["fall", 93.33265]]
sta = [["rise", 128.95], ["fall", 106.885]]
says = "are not all finite"

[[case]]
name = "sta_one_launch"
bench = [["rise", 113.5537], ["fall", 93.33265]]
sta = [["rise", 128.95]]
says = "delays given for ['rise'], not one each of ('rise', 'fall')"
