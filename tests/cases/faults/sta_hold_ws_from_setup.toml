patch = "sta_hold_ws_from_setup.patch"
test = "tests/test_block.py::test_sta_script_reads_each_slack_from_its_analysis"
reason = "*AssertionError: tt: hold_ws * ns from sta.tcl, the hold analysis (report_worst_slack -min) gives * ns*"
what = "block/erla_block/sta.tcl prints hold_ws from the setup analysis (worst_slack_cmd max)"
