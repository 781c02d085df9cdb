# LNA S-parameters from .ac against .sp

import math
import os
import re
import sys

# Keep numpy's BLAS on one thread. It starts one for each core on import.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

try:
    import numpy
    import skrf
except ImportError as missing:
    print(f"sparam_ac: cannot import {missing.name}; .ci/setup installs scikit-rf into build/rf", file=sys.stderr)
    sys.exit(1)

BAND = (2.4e9, 5.4e9)
Z0 = 50.0
PORT_COLUMNS = ("v(in)", "v(out)", "i(vin)", "i(vout)")
SP_COLUMNS = {(0, 0): "s11", (1, 0): "s21", (0, 1): "s12", (1, 1): "s22"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class BadInput(Exception):
    pass


def fail(reason):
    print(f"sparam_ac: {reason}", file=sys.stderr)
    sys.exit(1)


# Read a wrdata table with vector names, one scale column and the real
# and imaginary columns of each complex vector under its name twice
def table(path, names):
    if not os.path.isfile(path):
        raise BadInput(f"no file {path}")
    with open(path) as channel:
        lines = [(number, line.split()) for number, line in enumerate(channel, 1) if line.strip()]
    if len(lines) < 2:
        raise BadInput(f"{path} has no rows")
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "frequency" or len(header) % 2 == 0:
        raise BadInput(f"{path} does not start with a frequency column and pairs of columns")
    columns = {}
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1] or header[index] in columns:
            raise BadInput(f"{path} has no real and imaginary pair under '{header[index]}'")
        columns[header[index]] = index
    for name in names:
        if name not in columns:
            raise BadInput(f"{path} has no column {name}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise BadInput(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        for field in fields:
            if not NUMBER.match(field):
                raise BadInput(f"{path} line {number} has '{field}' for a number")
        rows.append([float(field) for field in fields])
    data = numpy.array(rows)
    vectors = {name: data[:, columns[name]] + 1j * data[:, columns[name] + 1] for name in names}
    return data[:, 0], vectors


# Check that two tables share one frequency grid that spans the band
def same_points(frequency, other, path):
    if len(other) != len(frequency):
        raise BadInput(f"{path} has {len(other)} frequencies, not {len(frequency)}")
    for mine, theirs in zip(frequency, other):
        if abs(mine - theirs) > 1e-7 * abs(mine):
            raise BadInput(f"{path} has {theirs:.9g} Hz where sparam_sp.txt has {mine:.9g} Hz")


# Build both S matrices over the band, from .ac through Z and from .sp
def load(folder):
    frequency, sp = table(os.path.join(folder, "sparam_sp.txt"), SP_COLUMNS.values())
    if abs(frequency[0] - BAND[0]) > 1e-7 * BAND[0] or abs(frequency[-1] - BAND[1]) > 1e-7 * BAND[1]:
        raise BadInput(f"sparam_sp.txt runs from {frequency[0]:.9g} to {frequency[-1]:.9g} Hz, not over the band")
    runs = []
    for port in (1, 2):
        path = os.path.join(folder, f"sparam_port{port}.txt")
        points, vectors = table(path, PORT_COLUMNS)
        same_points(frequency, points, path)
        runs.append(vectors)

    # Take currents into the cell, the negative of each source's branch current
    voltage = numpy.zeros((len(frequency), 2, 2), complex)
    current = numpy.zeros((len(frequency), 2, 2), complex)
    for column, run in enumerate(runs):
        voltage[:, 0, column] = run["v(in)"]
        voltage[:, 1, column] = run["v(out)"]
        current[:, 0, column] = -run["i(vin)"]
        current[:, 1, column] = -run["i(vout)"]
    if numpy.any(numpy.abs(numpy.linalg.det(current)) == 0):
        raise BadInput("the two .ac runs do not give independent port currents")
    impedance = voltage @ numpy.linalg.inv(current)
    network = skrf.Network.from_z(impedance, frequency=skrf.Frequency.from_f(frequency, unit="hz"), z0=Z0)

    s_sp = numpy.zeros((len(frequency), 2, 2), complex)
    for (row, column), name in SP_COLUMNS.items():
        s_sp[:, row, column] = sp[name]
    return frequency, network.s, s_sp


# Worst error of the four S-parameters over the band: the magnitude error
# in dB or, where larger, the vector error as 20 log10(1 + |Sac - Ssp| / |Ssp|)
def worst_error(frequency, s_ac, s_sp):
    worst = (-1.0, None, None)
    for (row, column), name in SP_COLUMNS.items():
        for index, point in enumerate(frequency):
            reference = abs(s_sp[index, row, column])
            computed = abs(s_ac[index, row, column])
            if reference == 0 or computed == 0:
                raise BadInput(f"{name} is zero at {point:.9g} Hz")
            magnitude = abs(20 * math.log10(computed / reference))
            vector = 20 * math.log10(1 + abs(s_ac[index, row, column] - s_sp[index, row, column]) / reference)
            error = max(magnitude, vector)
            if not math.isfinite(error):
                raise BadInput(f"{name} has no finite error at {point:.9g} Hz")
            if error > worst[0]:
                worst = (error, name, point)
    return worst


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if folder == "":
        fail("no run folder given and SIGNOFF_DIR is not set")
    try:
        frequency, s_ac, s_sp = load(folder)
        error, name, point = worst_error(frequency, s_ac, s_sp)
    except BadInput as error:
        fail(str(error))
    except Exception as error:
        fail(f"{type(error).__name__}: {error}")
    print(f"sparam_ac: worst {name} at {point / 1e9:.4g} GHz", file=sys.stderr)
    print(f"ac_error_db = {error:.10g}")


if __name__ == "__main__":
    main()
