# Waveform files from ngspice

import math

import numpy as np


class WaveformError(ValueError):
    pass


def _open(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise WaveformError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"{path}:{line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}:{line}: {text} is not finite")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=()):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    A name that appears twice in a row is a complex vector (real and
    imaginary columns). The scale comes first. Every name in names must
    be present.
    """
    lines = [(number, line.split()) for number, line in enumerate(_open(path).splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty")

    # header
    header_line, header = lines[0]
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no vector names (wr_vecnames not set)")
    columns = []
    index = 0
    while index < len(header):
        if index + 1 < len(header) and header[index + 1] == header[index]:
            columns.append((header[index], index, index + 1))
            index += 2
        else:
            columns.append((header[index], index, None))
            index += 1
    labels = [name for name, _, _ in columns]
    if len(set(labels)) != len(labels):
        raise WaveformError(f"{path}: repeated vector names {labels} (wr_singlescale not set?)")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        rows.append([_number(field, path, number) for field in fields])
    if not rows:
        raise WaveformError(f"{path}: no rows")
    table = np.array(rows)

    vectors = {}
    for name, real, imaginary in columns:
        vectors[name] = table[:, real] if imaginary is None else table[:, real] + 1j * table[:, imaginary]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} (has {', '.join(labels)})")
    return vectors


def read_raw(path):
    """Plots of an ASCII raw file, as a list of (plot name, vectors)."""
    text = _open(path)
    if "Binary:" in text[:100000]:
        raise WaveformError(f"{path}: binary raw file (set filetype=ascii)")
    lines = text.splitlines()
    plots = []
    position = 0

    # skip to each plot's header
    while position < len(lines):
        if not lines[position].startswith("Title:"):
            if lines[position].strip():
                raise WaveformError(f"{path}:{position + 1}: expected 'Title:'")
            position += 1
            continue
        fields = {}
        while position < len(lines) and not lines[position].startswith("Variables:"):
            key, _, value = lines[position].partition(":")
            fields[key.strip()] = value.strip()
            position += 1
        try:
            plot_name = fields["Plotname"]
            is_complex = "complex" in fields["Flags"]
            variable_count = int(fields["No. Variables"])
            point_count = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise WaveformError(f"{path}: plot header incomplete near line {position}") from None

        # variable names
        position += 1
        names = []
        for _ in range(variable_count):
            if position >= len(lines):
                raise WaveformError(f"{path}: variable list cut short")
            parts = lines[position].split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise WaveformError(f"{path}:{position + 1}: bad variable line")
            names.append(parts[1])
            position += 1
        if position >= len(lines) or not lines[position].startswith("Values:"):
            raise WaveformError(f"{path}:{position + 1}: expected 'Values:'")
        position += 1

        # values, one point after another
        table = np.zeros((point_count, variable_count), dtype=complex if is_complex else float)
        for point in range(point_count):
            for variable in range(variable_count):
                while position < len(lines) and not lines[position].strip():
                    position += 1
                if position >= len(lines):
                    raise WaveformError(f"{path}: values cut short in plot '{plot_name}'")
                parts = lines[position].split()
                if variable == 0:
                    if len(parts) != 2 or parts[0] != str(point):
                        raise WaveformError(f"{path}:{position + 1}: expected point {point}")
                    parts = parts[1:]
                if len(parts) != 1:
                    raise WaveformError(f"{path}:{position + 1}: bad value line")
                if is_complex:
                    real, _, imaginary = parts[0].partition(",")
                    table[point, variable] = complex(_number(real, path, position + 1),
                                                     _number(imaginary, path, position + 1))
                else:
                    table[point, variable] = _number(parts[0], path, position + 1)
                position += 1
        plots.append((plot_name, {name: table[:, column] for column, name in enumerate(names)}))

    if not plots:
        raise WaveformError(f"{path}: no plot")
    return plots


def read_plot(path, plot_name, names=()):
    """The one plot of that name in an ASCII raw file."""
    found = [vectors for name, vectors in read_raw(path) if name == plot_name]
    if len(found) != 1:
        raise WaveformError(f"{path}: {len(found)} plots named '{plot_name}'")
    vectors = found[0]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")
    return vectors


def check_sampling(path, time, window, longest_step, tolerance=0.01):
    """Fail unless the scale spans the window and no step is too long."""
    span = time[-1] - time[0]
    if abs(span - window) > tolerance * window:
        raise WaveformError(f"{path}: window is {span * 1e9:.2f} ns, not {window * 1e9:.0f} ns")
    longest = max(time[1:] - time[:-1])
    if longest > longest_step:
        raise WaveformError(f"{path}: time step of {longest * 1e12:.4g} ps is too coarse, "
                            f"longer than {longest_step * 1e12:.4g} ps")
