patch = "seqsim_hold_d_kept.patch"
test = "tests/test_seqsim.py::test_hold_d_opposite_in_every_window"
reason = "*hold window clk_high_1 (stores 1): D = 1 from * ns, then *; D must stand at the opposite value 0 until * ns*"
what = "erla.seqsim's hold transient keeps D at the stored value in the hold windows instead of the opposite value"
