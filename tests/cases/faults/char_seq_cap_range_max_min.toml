patch = "char_seq_cap_range_max_min.patch"
test = "tests/test_char_seq.py::test_assembled_capacitance_ranges_are_min_max"
reason = "*AssertionError: CLK rise_capacitance_range (*) is not (min, max) of its runs*"
what = "erla.char.seq writes the pins' rise/fall_capacitance_range as (max, min)"
