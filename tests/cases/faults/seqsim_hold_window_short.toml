patch = "seqsim_hold_window_short.patch"
test = "tests/test_seqsim.py::test_hold_windows_last_as_lab2_states"
reason = "*hold window clk_high_1 lasts * µs with CLK stopped high; lab 2 states 2 µs each*"
what = "erla.seqsim's hold windows last 0.3 µs, not the 2 µs each that lab 2's grader states"
