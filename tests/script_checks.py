# ----------------------------------------------------------------------------
# script_checks.py  shared checks and inputs of the script tests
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


def write_sweep(path, freq, s):
    """A wrdata file of S_i_j vectors, real and imaginary columns, from S matrices."""
    ports = s.shape[1]
    names = [f"S_{i + 1}_{j + 1}" for i in range(ports) for j in range(ports)]
    with open(path, "w") as handle:
        handle.write("frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for index, hz in enumerate(freq):
            values = []
            for i in range(ports):
                for j in range(ports):
                    values += [s[index, i, j].real, s[index, i, j].imag]
            handle.write(f"{hz:.8e} " + " ".join(f"{value:.8e}" for value in values) + "\n")
