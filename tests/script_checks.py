# ----------------------------------------------------------------------------
# script_checks.py  shared checks on a script's finished run
# ----------------------------------------------------------------------------

def figures(result):
    """The 'name = value' lines of a run that exited 0, as floats."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def one_line_error(result):
    """The stderr of a run that failed with one line, no traceback and no figures."""
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert result.stdout == ""
    return result.stderr
