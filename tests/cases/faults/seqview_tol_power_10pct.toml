patch = "seqview_tol_power_10pct.patch"
test = "tests/test_indep_seq.py::test_tolerances_are_specs"
reason = "*seqview.TOL_POWER 0.1 is wider than SPEC S-6.5's 0.05 (within 5 %)*"
what = "erla.indep.seqview's power tolerance TOL_POWER raised from 0.05 to 0.10"
