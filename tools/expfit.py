#!/usr/bin/env python3
# Exponential fit of the element sweeps

import argparse
import math
import os
import sys

import numpy as np

FIT_LOW = 10e-9
FIT_HIGH = 10e-6
TOLERANCE = 0.05
MIN_FIT_POINTS = 5
# Relative slack on the fit limits, so that a point written as 9.9999999e-09 still counts.
EDGE = 1e-6
# span of the datasheet's error table
TABLE_LOW = 1e-9
TABLE_HIGH = 30e-6
# stepped AC currents, as the bench names its files
LEVELS = [("30n", 30e-9), ("100n", 100e-9), ("300n", 300e-9), ("1u", 1e-6), ("3u", 3e-6), ("10u", 10e-6)]
SERIES = [("hbte", "copy"), ("hbte", "r2"), ("bare", "copy"), ("bare", "r2")]


class SweepError(Exception):
    pass


def progress(message):
    print(f"expfit: {message}", file=sys.stderr, flush=True)


def read_table(path, wanted):
    """Read a wrdata file with a header line and return the named columns."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: file not found")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SweepError(f"{path}: file is empty")

    # find columns by name
    header = lines[0]
    columns = []
    for name in wanted:
        matches = [i for i, column in enumerate(header) if column == name or column.endswith(name)]
        if len(matches) != 1:
            raise SweepError(f"{path}: header {' '.join(header)!r} has no single column {name!r}")
        columns.append(matches[0])

    # parse every row
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(fields[i]) for i in columns]
        except ValueError:
            raise SweepError(f"{path}: line {number} is not numeric: {' '.join(fields)!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise SweepError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < MIN_FIT_POINTS:
        raise SweepError(f"{path}: only {len(rows)} data lines")
    data = np.array(rows)
    return [data[:, k] for k in range(len(wanted))]


def check_sweep(path, current, vge):
    """Reject data that a diode sweep cannot produce."""
    if np.any(current <= 0):
        raise SweepError(f"{path}: current is not positive everywhere (sign swapped?)")
    if np.any(np.diff(current) <= 0):
        raise SweepError(f"{path}: current does not rise monotonically")
    if current[0] > FIT_LOW * (1 + EDGE) or current[-1] < FIT_HIGH * (1 - EDGE):
        raise SweepError(
            f"{path}: sweep spans {current[0]:.3g} A to {current[-1]:.3g} A, "
            f"not {FIT_LOW:g} A to {FIT_HIGH:g} A")
    # The loop can pin the gate at the lowest currents, so equal steps are allowed there.
    if np.any(np.diff(vge) < 0):
        raise SweepError(f"{path}: gate-emitter voltage falls while the current rises")


def fit_exponential(current, vge):
    """Least-squares fit of ln I against V_GE over the fit range."""
    inside = (current >= FIT_LOW * (1 - EDGE)) & (current <= FIT_HIGH * (1 + EDGE))
    if inside.sum() < MIN_FIT_POINTS:
        raise SweepError(f"{inside.sum()} points between {FIT_LOW:g} A and {FIT_HIGH:g} A, "
                         f"at least {MIN_FIT_POINTS} needed")
    if np.any(np.diff(vge[inside]) <= 0):
        raise SweepError("gate-emitter voltage is not strictly rising inside the fit range")
    slope, intercept = np.polyfit(vge[inside], np.log(current[inside]), 1)
    if slope <= 0:
        raise SweepError("fitted slope is not positive")
    return slope, intercept, inside


def relative_error(current, vge, slope, intercept):
    return current / np.exp(intercept + slope * vge) - 1


def widest_span(current, error):
    """Widest contiguous run of points within the tolerance, in decades."""
    best = 0.0
    start = None
    for k, good in enumerate(np.abs(error) <= TOLERANCE):
        if good and start is None:
            start = k
        if good:
            best = max(best, math.log10(current[k] / current[start]))
        else:
            start = None
    return best


def analyse_dc(path):
    current, vge = read_table(path, ["current", "_vge"])
    check_sweep(path, current, vge)
    slope, intercept, inside = fit_exponential(current, vge)
    error = relative_error(current, vge, slope, intercept)
    figures = {
        "error_pct": 100 * np.max(np.abs(error[inside])),
        "decades": widest_span(current, error),
        "mv_per_decade": 1e3 * math.log(10) / slope,
    }
    return figures, current, 100 * error


def bandwidth(path, column="_gain"):
    """-3 dB frequency and peaking of the gain against its value at the lowest frequency."""
    frequency, gain = read_table(path, ["frequency", column])
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{path}: frequency is not positive and rising")
    if np.any(gain <= 0):
        raise SweepError(f"{path}: gain magnitude is not positive")
    level = 20 * np.log10(gain / gain[0])
    below = np.nonzero(level < -3.0103)[0]
    if len(below) == 0:
        raise SweepError(f"{path}: gain never falls 3 dB within the sweep")
    k = below[0]
    # interpolate in log frequency
    fraction = (-3.0103 - level[k - 1]) / (level[k] - level[k - 1])
    corner = 10 ** (math.log10(frequency[k - 1]) + fraction * math.log10(frequency[k] / frequency[k - 1]))
    return corner, float(np.max(level))


def load_sweeps(directory):
    """Bandwidth and peaking of every device and load at every stepped current."""
    table = []
    figures = {}
    for suffix, current in LEVELS:
        path = os.path.join(directory, f"element_ac_{suffix}.txt")
        progress(f"reading {path}")
        row = [current]
        for device, load in SERIES:
            corner, peaking = bandwidth(path, f"{device}_{load}_gain")
            figures[f"{device}_bw_{load}_{suffix}_hz"] = corner
            if device == "hbte":
                figures[f"hbte_peaking_{load}_{suffix}_db"] = peaking
            row.append(corner)
        table.append(row)
    return figures, table


def fit_table(curves):
    """Signed error of both devices from their own fits, in %, at the shared sweep points."""
    (hbte_current, hbte_error), (bare_current, bare_error) = curves
    if len(hbte_current) != len(bare_current) or not np.allclose(hbte_current, bare_current, rtol=EDGE, atol=0):
        raise SweepError("the HBTE and loopless sweeps do not share their currents")
    keep = (hbte_current >= TABLE_LOW * (1 - EDGE)) & (hbte_current <= TABLE_HIGH * (1 + EDGE))
    return np.column_stack([hbte_current[keep], hbte_error[keep], bare_error[keep]])


def write_table(path, source, columns, rows):
    with open(path, "w") as handle:
        handle.write(f"# written by tools/expfit.py from {source}\n")
        handle.write(f"# {' '.join(columns)}\n")
        for row in rows:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the element sweeps and print their figures.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder with the sweep files, where the tables are written (default: $SIGNOFF_DIR)")
    for name in ("hbte-dc", "bare-dc", "hbte-ac", "bare-ac"):
        parser.add_argument(f"--{name}", help=f"{name.replace('-', ' ')} file, overrides --dir")
    args = parser.parse_args(argv)

    # locate the files
    if not args.dir:
        print("expfit: no --dir and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    paths = {}
    for name in ("hbte_dc", "bare_dc", "hbte_ac", "bare_ac"):
        given = getattr(args, name)
        paths[name] = given if given is not None else os.path.join(args.dir, f"{name}.txt")

    # compute every figure before printing any
    try:
        figures = {}
        curves = []
        for device in ("hbte", "bare"):
            progress(f"fitting {paths[device + '_dc']}")
            result, current, error = analyse_dc(paths[device + "_dc"])
            curves.append((current, error))
            for key, value in result.items():
                figures[f"{device}_{key}"] = value
            progress(f"reading {paths[device + '_ac']}")
            corner, peaking = bandwidth(paths[device + "_ac"])
            figures[f"{device}_bandwidth_hz"] = corner
            figures[f"{device}_peaking_db"] = peaking
        fit_rows = fit_table(curves)
        stepped, bandwidth_rows = load_sweeps(args.dir)
        figures.update(stepped)
    except SweepError as problem:
        print(f"expfit: {problem}", file=sys.stderr)
        return 1

    # tables for the datasheet
    fit_path = os.path.join(args.dir, "element_fit.txt")
    progress(f"writing {fit_path}")
    write_table(fit_path, f"{os.path.basename(paths['hbte_dc'])} and {os.path.basename(paths['bare_dc'])}",
                ["current_a", "hbte_error_pct", "bare_error_pct"], fit_rows)
    bandwidth_path = os.path.join(args.dir, "element_bandwidth.txt")
    progress(f"writing {bandwidth_path}")
    write_table(bandwidth_path, "element_ac_*.txt",
                ["current_a"] + [f"{device}_{load}_hz" for device, load in SERIES], bandwidth_rows)

    # print the figures
    names = ["hbte_error_pct", "hbte_decades", "bare_error_pct", "bare_decades",
             "hbte_bandwidth_hz", "bare_bandwidth_hz", "hbte_peaking_db", "bare_peaking_db",
             "hbte_mv_per_decade", "bare_mv_per_decade"]
    names += [f"{device}_bw_{load}_{suffix}_hz" for device, load in SERIES for suffix, _ in LEVELS]
    names += [f"hbte_peaking_{load}_{suffix}_db" for load in ("copy", "r2") for suffix, _ in LEVELS]
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
