patch = "figures_incap_lib_mean.patch"
test = "tests/test_figures.py::test_case_incap_ratio_in_the_table[regenerated]"
reason = "*erla_inv_1 input cap at the figure point (fF): ratio 1.02*, the case 1.005*"
what = "erla.figures compares ERLA's 49-point Liberty pin capacitance with the kit cell's figure-point value"
