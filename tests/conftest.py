from collections import defaultdict

seconds_per_file = defaultdict(float)


def pytest_runtest_logreport(report):
    seconds_per_file[report.nodeid.split("::")[0]] += report.duration


def pytest_terminal_summary(terminalreporter):
    terminalreporter.section("time per test file")
    for name, seconds in sorted(seconds_per_file.items(), key=lambda item: -item[1]):
        terminalreporter.write_line(f"{seconds:7.1f} s  {name}")
