patch = "vmin_d_quarter_period.patch"
test = "tests/test_ffbench.py::test_case_vmin_point[dfrbp_slow_300]"
reason = "*dfrbp_slow_300: wrong samples at 0.3 V: *"
what = "erla.ffbench.vmin moves D a quarter period before each capture edge, not at the clock's falling edge (SPEC S-7)"
