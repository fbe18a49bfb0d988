"""Graders print their score table and JSON report path after the test summary."""
from erla import grade
from erla.spec import build_dir


def pytest_terminal_summary(terminalreporter):
    for rep in grade.LAST_REPORTS:
        terminalreporter.write_line("")
        terminalreporter.write_line(rep.table())
        terminalreporter.write_line(f"JSON report: {build_dir() / 'grade'}")
