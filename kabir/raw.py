"""ngspice raw files: reader and writer.

An ngspice raw file holds one or more plots. Each plot is a text header

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real            (or complex)
    No. Variables: N
    No. Points: P
    Variables:
            0   time    time
            1   v(bb0p) voltage
            ...
    Binary:                (or Values:)

followed by the data. Binary data are P rows of N little-endian float64 values
(two float64, real and imaginary, per value in a complex plot). ASCII data are P
blocks, each the point index and then N values (``re,im`` in a complex plot).

`read_raw` returns one plot as a dict of numpy arrays keyed by the lower-cased
vector name; a node voltage ``v(name)`` (or a current-typed vector ``i(name)``, as
ngspice writes a `let` vector of current) is also given under ``name``.
"""

from __future__ import annotations

import datetime
import itertools
import os
import re

import numpy as np

__all__ = ["RawError", "read_raw", "write_raw"]

_REQUIRED = ("No. Variables", "No. Points", "Variables", "Flags")
_TOKEN = re.compile(rb"\S+")


class RawError(ValueError):
    """A raw file that is missing, empty, garbled, truncated or not usable."""


def _fail(path, msg):
    raise RawError(f"{path}: {msg}")


def _read_line(data: bytes, pos: int):
    """One header line (without its newline) and the position after it."""
    end = data.find(b"\n", pos)
    if end < 0:
        return data[pos:], len(data)
    return data[pos:end], end + 1


def _parse_plot(path, data: bytes, pos: int):
    """Parse one plot starting at byte `pos`; return (vectors, position after it)."""
    header = {}
    names: list[str] = []
    nvars = npoints = None
    while True:
        if pos >= len(data):
            _fail(path, "garbled header: no 'Binary:' or 'Values:' line")
        raw_line, pos = _read_line(data, pos)
        try:
            line = raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            _fail(path, "garbled header: non-text bytes before 'Binary:'/'Values:'")
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        if not sep:
            _fail(path, f"garbled header line {line[:60]!r}")
        key = key.strip()
        value = value.strip()
        if key in ("Binary", "Values"):
            missing = [k for k in _REQUIRED if k not in header]
            if missing:
                _fail(path, f"garbled header: missing {', '.join(missing)}")
            fmt = key
            break
        header[key] = value
        if key == "No. Variables":
            nvars = _header_int(path, key, value)
        elif key == "No. Points":
            npoints = _header_int(path, key, value)
        elif key == "Variables":
            if nvars is None:
                _fail(path, "garbled header: 'Variables:' before 'No. Variables:'")
            if value:  # one-line form "Variables: 0 time time" is not ngspice's
                _fail(path, "garbled header: text after 'Variables:'")
            for i in range(nvars):
                if pos >= len(data):
                    _fail(path, f"garbled header: {i} of {nvars} variable lines")
                vline, pos = _read_line(data, pos)
                fields = vline.decode("ascii", "replace").split()
                if len(fields) < 3 or fields[0] != str(i):
                    _fail(path, f"garbled variable line {i}: {vline[:60]!r}")
                names.append(fields[1].lower())
    flags = header["Flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        _fail(path, f"garbled header: unknown Flags {header['Flags']!r}")
    if nvars < 1:
        _fail(path, "garbled header: No. Variables < 1")
    if fmt == "Binary":
        width = 2 if is_complex else 1
        nbytes = 8 * width * nvars * npoints
        chunk = data[pos : pos + nbytes]
        if len(chunk) < nbytes:
            _fail(
                path,
                f"truncated data: {len(chunk)} of {nbytes} bytes "
                f"({npoints} points x {nvars} variables)",
            )
        arr = np.frombuffer(chunk, dtype="<f8").reshape(npoints, nvars * width)
        if is_complex:
            arr = arr[:, 0::2] + 1j * arr[:, 1::2]
        pos += nbytes
    else:
        arr, pos = _parse_ascii(path, data, pos, nvars, npoints, is_complex)
    if not np.all(np.isfinite(arr)):
        bad = np.argwhere(~np.isfinite(arr))[0]
        _fail(path, f"non-finite data (NaN or inf) in {names[bad[1]]!r} at point {bad[0]}")
    plot = {}
    for i, name in enumerate(names):
        col = np.array(arr[:, i])
        if is_complex and i == 0 and np.all(col.imag == 0):
            col = col.real.copy()
        plot[name] = col
    if "time" in plot:
        t = np.real(plot["time"])
        if t.size > 1 and np.any(np.diff(t) < 0):
            i = int(np.argmax(np.diff(t) < 0))
            _fail(path, f"non-monotonic time at point {i + 1} ({t[i + 1]:g} s after {t[i]:g} s)")
    for name in list(plot):
        m = re.fullmatch(r"[vi]\(([^(),]+)\)", name)
        if m and m.group(1) not in plot:
            plot[m.group(1)] = plot[name]
    return plot, pos


def _header_int(path, key, value):
    try:
        n = int(value)
    except ValueError:
        _fail(path, f"garbled header: {key} {value!r} is not a number")
    if n < 0:
        _fail(path, f"garbled header: {key} {n} is negative")
    return n


def _parse_ascii(path, data, pos, nvars, npoints, is_complex):
    """ASCII 'Values:' data; returns (array [npoints, nvars], end position)."""
    need = npoints * (nvars + 1)
    matches = list(itertools.islice(_TOKEN.finditer(data, pos), need))
    if len(matches) < need:
        _fail(path, f"truncated data: {len(matches)} of {need} ASCII fields ({npoints} points)")
    tokens = np.array([m.group() for m in matches], dtype=object).reshape(npoints, nvars + 1)
    for p, tok in enumerate(tokens[:, 0]):
        if tok != str(p).encode():
            _fail(path, f"garbled data: expected point index {p}, found {tok[:20]!r}")
    arr = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    for p in range(npoints):
        for v in range(nvars):
            tok = tokens[p, v + 1].decode("ascii", "replace")
            try:
                if is_complex:
                    re_s, _, im_s = tok.partition(",")
                    arr[p, v] = complex(float(re_s), float(im_s or 0.0))
                else:
                    arr[p, v] = float(tok)
            except ValueError:
                _fail(path, f"garbled data: {tok[:30]!r} at point {p}, variable {v}")
    end = matches[-1].end() if matches else pos
    return arr, end


def read_raw(path, plot: int = -1) -> dict[str, np.ndarray]:
    """Read an ngspice raw file (binary or ASCII, real or complex).

    Returns the plot `plot` (default the last one: ngspice `write` stores one plot,
    and a batch `-r` file lists its analyses in run order) as {name: array}, names
    lower-cased, each ``v(name)`` and ``i(name)`` also under ``name``.

    Raises RawError (a ValueError) naming the file for: a missing or empty file, a
    garbled header, truncated data, non-finite data and decreasing time.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such raw file")
    with open(path, "rb") as f:
        data = f.read()
    if not data.strip():
        _fail(path, "empty raw file")
    plots = []
    pos = 0
    while pos < len(data) and data[pos:].strip():
        while data[pos : pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
        p, pos = _parse_plot(path, data, pos)
        plots.append(p)
    try:
        return plots[plot]
    except IndexError:
        _fail(path, f"plot {plot} requested, file holds {len(plots)}")


def _var_type(name: str) -> str:
    n = name.lower()
    if n == "time":
        return "time"
    if n == "frequency":
        return "frequency"
    if n.startswith("i(") or n.endswith("#branch"):
        return "current"
    return "voltage"


def write_raw(path, vectors: dict, binary: bool = True, title: str = "kabir raw") -> None:
    """Write vectors as an ngspice raw file (the first vector is the scale).

    The layout is ngspice's own: Title, Date, Plotname, Flags, No. Variables,
    No. Points, Variables (index, name, type), then Binary: with little-endian
    float64 rows, or Values: with one indexed block per point.
    """
    names = list(vectors)
    if not names:
        raise ValueError("write_raw: no vectors")
    cols = [np.asarray(vectors[n]) for n in names]
    npoints = len(cols[0])
    for n, c in zip(names, cols):
        if c.ndim != 1 or len(c) != npoints:
            raise ValueError(f"write_raw: vector {n!r} is not 1-D of length {npoints}")
    is_complex = any(np.iscomplexobj(c) for c in cols)
    date = datetime.datetime(2000, 1, 1).strftime("%a %b %d %H:%M:%S  %Y")
    lines = [
        f"Title: {title}",
        f"Date: {date}",
        "Plotname: Transient Analysis" if names[0].lower() == "time" else "Plotname: AC Analysis",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {npoints}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{n}\t{_var_type(n)}" for i, n in enumerate(names)]
    if is_complex:
        arr = np.column_stack([c.astype(complex) for c in cols])
    else:
        arr = np.column_stack([c.astype(float) for c in cols])
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
            if is_complex:
                out = np.empty((npoints, 2 * len(names)), dtype="<f8")
                out[:, 0::2] = arr.real
                out[:, 1::2] = arr.imag
            else:
                out = arr.astype("<f8")
            f.write(np.ascontiguousarray(out).tobytes())
        else:
            body = ["Values:"]
            for p in range(npoints):
                vals = [
                    f"{v.real:.15e},{v.imag:.15e}" if is_complex else f"{v:.15e}"
                    for v in arr[p]
                ]
                body.append(f" {p}\t{vals[0]}")
                body += [f"\t{v}" for v in vals[1:]]
                body.append("")
            f.write(("\n".join(lines + body) + "\n").encode("ascii"))
