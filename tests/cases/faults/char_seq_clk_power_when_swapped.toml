patch = "char_seq_clk_power_when_swapped.patch"
test = "tests/test_indep_seq.py::test_skewed_variant_agrees"
reason = "*skew  BAD CLK internal_power when D&Q rise_power @figure (0.0966)*"
what = "erla.char.seq labels the CLK internal_power runs of D = 0 as D&Q and of D = 1 as !D&!Q"
