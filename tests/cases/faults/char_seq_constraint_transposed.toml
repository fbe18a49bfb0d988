patch = "char_seq_constraint_transposed.patch"
test = "tests/test_char_seq.py::test_assembled_constraint_tables_follow_their_template[setup-setup_rising]"
reason = "*setup_rising rise_constraint at (D *, CLK *) = *, the run there gave *"
what = "erla.char.seq writes the setup/hold tables transposed (index_1 and index_2 exchanged)"
