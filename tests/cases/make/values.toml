# values given to make hbm, ramp and selftest, with what signoff sim gets

# taken, with the number in the unit that --at sets
[[taken]]
name = "kv"
text = ["3", "0.5", "8", "2kV", " 4 kv"]
value = [3, 0.5, 8, 2, 4]

[[taken]]
name = "temp"
text = ["27", "-40", "125", "85C", "+0.5"]
value = [27, -40, 125, 85, 0.5]

[[taken]]
name = "vdd"
text = ["2.7", "5.5", "3.3V", "5"]
value = [2.7, 5.5, 3.3, 5]

[[taken]]
name = "trise"
text = ["500ns", "1us", "0.5u", "10us", "1e-6", "1ms", "10n", "2US"]
value = [5e-7, 1e-6, 5e-7, 1e-5, 1e-6, 1e-3, 1e-8, 2e-6]

# refused, out of range or garbled
[[refused]]
name = "kv"
text = ["abc", "0", "-2", "8.5", "3000", "", "nan", "inf", "2 kV extra", "2_0"]

[[refused]]
name = "temp"
text = ["300", "-41", "hot", "", "27K", "1e3"]

[[refused]]
name = "vdd"
text = ["9", "2.6", "0", "-5.5", "5.5mV", "high"]

[[refused]]
name = "trise"
text = ["fast", "0", "-1us", "5ns", "2ms", "1megs", "1 s", "us", ""]
