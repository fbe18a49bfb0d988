patch = "seqsim_x_sample_matches.patch"
test = "tests/test_seqsim.py::test_mid_rail_sample_is_a_miss"
reason = "*a mid-rail (x) Q sample (* V at VDD * V, between 10 % and 90 %) is not a miss against the model's *"
what = "erla.seqsim counts a mid-rail (x) Q sample of the capture test as a match"
