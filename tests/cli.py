"""Checks on a finished command-line run of one of the project's modules."""


def printed(result):
    """The NAME = NUMBER lines of a run that exited 0."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, number = line.split(" = ")
        values[name] = float(number)
    return values


def assert_cli_error(result, prog, message):
    """A run that failed with exit 1, no output and one error line naming prog."""
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{prog}: error:"), result.stderr
    assert message in lines[0]
