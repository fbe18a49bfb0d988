patch = "char_seq_mpw_lesser.patch"
test = "tests/test_char_seq.py::test_min_pulse_width_is_the_worse_capture[mpw_high-1_needs_more]"
reason = "*mpw_high: min_pulse_width 0.25* ns with capturing 1 needing 0.300 ns and 0 needing 0.250 ns: not the worse (larger) of the two*"
what = "erla.char.seq takes min_pulse_width as the lesser of capturing 0 and 1"
