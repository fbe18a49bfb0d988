patch = "drc_no_feol.patch"
test = "tests/test_signoff.py::test_case_drc_feol[gatpoly_space_under]"
reason = "*rules of the kit's decks did not run, so it is no verdict: feol: 50 of 50 *"
what = "erla.drc runs the kit's run_drc.py with --no_feol (every front-end rule of the main deck off)"
