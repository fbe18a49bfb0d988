patch = "seqsim_sample_after_edge.patch"
test = "tests/test_seqsim.py::test_samples_lie_inside_their_cycles"
reason = "*SampleTimeError: cycle 0: Q sampled at t = 3.0500 ns, not before the next rising CLK edge at 3.0000 ns*"
what = "erla.seqsim samples Q 50 ps after the next rising CLK edge starts instead of 50 ps before it"
