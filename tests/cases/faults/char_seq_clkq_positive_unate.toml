patch = "char_seq_clkq_positive_unate.patch"
test = "tests/test_char_seq.py::test_assembled_clock_arc_is_non_unate_like_the_kit"
reason = "*CLK->Q timing_sense positive_unate, the kit's sg13g2_dfrbpq_1 CLK->Q arc is non_unate*"
what = "erla.char.seq writes the CLK->Q arc's timing_sense as positive_unate"
