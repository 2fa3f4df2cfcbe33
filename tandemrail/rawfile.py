"""Strict reader of ngspice raw files (binary "Binary:" and ASCII "Values:").

ngspice writes one or more plots into a raw file, each a text header followed by its data:

    Title: ...            Date: ...            Plotname: Transient Analysis
    Flags: real           (or complex, for AC)
    No. Variables: N      No. Points: P        (Command: / Option: / Dimensions: lines may appear)
    Variables:
    <tab>0<tab>time<tab>time
    <tab>1<tab>v(xdut.out)<tab>voltage
    ...
    Binary:               then P records of N little-endian doubles (2 N for complex: re, im)
    Values:               or, in ASCII, per point its index and then N values ("re,im" if complex)

Both the batch writer (`ngspice -b -r file deck`; ASCII when SPICE_ASCIIRAWFILE is set) and the
interactive `write` command (with `set filetype=ascii|binary`) use this layout; both name node
voltages v(node) and source currents i(source), lower-case. The reader keeps the names as written,
lower-cased.

Strictness: the reader never returns partial data. It raises RawFileError for a header it does not
recognise (unknown or missing field, a non-integer count, variable lines out of order, a duplicate
name), for data that ends before "No. Points" records are complete (a truncated file or a record
cut in the middle), for bytes left over after the last record that do not start another plot, for a
value that does not parse, for any non-finite value (NaN or inf) in any vector, and, in a transient
plot, for a time vector that is not strictly increasing (a repeated time point included).
`read_raw` also raises when a requested vector is not in the file, and `read` (every transient that
a bench reads) when the time vector ends before the deck's stop time (`check_stop`): a transient
that stopped early is refused, whatever else it holds.

An ASCII file must end its last value with a line end: a file cut right after a digit may still
parse as numbers, so a missing final line end is taken as truncation. The blank line that the
`write` command puts after each point is not data, and a file that lacks only that is complete.
The whole file is read into memory.

In AC plots ngspice writes the frequency as a complex pair whose imaginary half is not initialised
(seen as denormal garbage in ngspice-45 files), so the scale of a complex plot is taken as the real
half alone and its imaginary half is not checked.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = ["RawFileError", "RawPlot", "read_plots", "read_raw", "read", "check_stop",
           "first_node_voltages"]


class RawFileError(ValueError):
    """A raw file that cannot be read completely and unambiguously."""


# Header fields that ngspice writes; any other line in a header is taken as garbling.
_HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points", "Dimensions",
                "Command", "Option", "Offset")
_REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


@dataclass
class RawPlot:
    """One plot of a raw file. `data` maps each lower-case name to its vector, scale included."""

    title: str
    date: str
    plotname: str
    is_complex: bool
    names: list[str]
    types: list[str]
    data: dict[str, np.ndarray] = field(repr=False)

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.names[0]]


def _fail(path: Path, msg: str) -> RawFileError:
    return RawFileError(f"{path}: {msg}")


def _read_line(buf: bytes, pos: int, path: Path) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise _fail(path, f"header cut short at byte {pos}: no end of line")
    try:
        line = buf[pos:end].decode("ascii")
    except UnicodeDecodeError as exc:
        raise _fail(path, f"garbled header at byte {pos}: non-ASCII text ({exc.reason})") from None
    return line.rstrip("\r"), end + 1


def _parse_header(buf: bytes, pos: int, path: Path, nplot: int):
    """Parse one plot header from `pos`; return (fields, names, types, data_kind, data_pos)."""
    fields: dict[str, str] = {}
    while True:
        line, pos = _read_line(buf, pos, path)
        if line.strip() == "":
            if not fields:
                continue
            raise _fail(path, f"plot {nplot}: blank line inside the header")
        if line.strip() == "Variables:":
            break
        if ":" not in line:
            raise _fail(path, f"plot {nplot}: garbled header line {line[:60]!r}")
        key, value = line.split(":", 1)
        key = key.strip()
        if key not in _HEADER_KEYS:
            raise _fail(path, f"plot {nplot}: unrecognised header line {line[:60]!r}")
        if key in fields and key not in ("Command", "Option"):
            raise _fail(path, f"plot {nplot}: header field {key!r} given twice")
        fields[key] = value.strip()
    missing = [k for k in _REQUIRED_KEYS if k not in fields]
    if missing:
        raise _fail(path, f"plot {nplot}: header lacks {', '.join(missing)}")
    try:
        nvars = int(fields["No. Variables"])
        npoints = int(fields["No. Points"])
    except ValueError:
        raise _fail(path, f"plot {nplot}: garbled count: No. Variables = "
                          f"{fields['No. Variables']!r}, "
                          f"No. Points = {fields['No. Points']!r}") from None
    if nvars < 1:
        raise _fail(path, f"plot {nplot}: No. Variables = {nvars}")
    if npoints < 0:
        raise _fail(path, f"plot {nplot}: No. Points = {npoints}")
    flags = fields["Flags"].lower().split()
    kinds = [f for f in flags if f in ("real", "complex")]
    if len(kinds) != 1 or any(f not in ("real", "complex", "padded") for f in flags):
        raise _fail(path, f"plot {nplot}: unsupported Flags {fields['Flags']!r}")
    names: list[str] = []
    types: list[str] = []
    for k in range(nvars):
        line, pos = _read_line(buf, pos, path)
        parts = line.split()
        if len(parts) < 3:
            raise _fail(path, f"plot {nplot}: garbled variable line {k}: {line[:60]!r}")
        if parts[0] != str(k):
            raise _fail(path, f"plot {nplot}: variable line {k} is numbered {parts[0]!r}")
        name = parts[1].lower()
        if name in names:
            raise _fail(path, f"plot {nplot}: variable {name!r} named twice")
        names.append(name)
        types.append(parts[2].lower())
    line, pos = _read_line(buf, pos, path)
    kind = line.strip()
    if kind not in ("Binary:", "Values:"):
        raise _fail(path, f"plot {nplot}: expected 'Binary:' or 'Values:' after {nvars} variables, "
                          f"found {line[:60]!r} (No. Variables wrong or header garbled)")
    return fields, names, types, kind, pos, nvars, npoints, kinds[0] == "complex"


def _is_plot_start(buf: bytes, pos: int) -> bool:
    return buf.startswith(b"Title:", pos) or buf.startswith(b"Plotname:", pos)


def _read_binary(buf, pos, path, nplot, nvars, npoints, is_complex):
    width = 2 * nvars if is_complex else nvars
    need = npoints * width * 8
    have = len(buf) - pos
    if have < need:
        whole = have // (width * 8)
        raise _fail(path, f"plot {nplot}: truncated: No. Points says {npoints} records of "
                          f"{width * 8} bytes, the file holds {have} bytes ({whole} whole records"
                          f"{', the last one cut' if have % (width * 8) else ''})")
    arr = np.frombuffer(buf, dtype="<f8", count=npoints * width, offset=pos).reshape(npoints, width)
    end = pos + need
    if end < len(buf) and not _is_plot_start(buf, end):
        raise _fail(path, f"plot {nplot}: {len(buf) - end} bytes after the {npoints} records that "
                          "No. Points announces do not start another plot (wrong count or garbled)")
    if is_complex:
        cols = arr[:, 0::2] + 1j * arr[:, 1::2]
    else:
        cols = arr
    return cols, end


def _read_ascii(buf, pos, path, nplot, nvars, npoints, is_complex):
    nxt = buf.find(b"\nTitle:", pos - 1)
    end = len(buf) if nxt < 0 else nxt + 1
    block = buf[pos:end]
    if npoints > 0 and not block.endswith(b"\n"):
        raise _fail(path, f"plot {nplot}: truncated: the values end in the middle of a line")
    try:
        tokens = block.decode("ascii").split()
    except UnicodeDecodeError:
        raise _fail(path, f"plot {nplot}: garbled values: non-ASCII bytes") from None
    per = nvars + 1
    if len(tokens) < npoints * per:
        raise _fail(path, f"plot {nplot}: truncated: No. Points says {npoints} points of {nvars} "
                          f"values, the file holds {len(tokens) // per} whole points")
    if len(tokens) > npoints * per:
        raise _fail(path, f"plot {nplot}: {len(tokens) - npoints * per} values more than the "
                          f"{npoints} points No. Points announces (wrong count or garbled)")
    grid = np.array(tokens, dtype=object).reshape(npoints, per) if npoints else \
        np.empty((0, per), dtype=object)
    idx = grid[:, 0]
    if list(idx) != [str(k) for k in range(npoints)]:
        bad = next(k for k in range(npoints) if idx[k] != str(k))
        raise _fail(path, f"plot {nplot}: point {bad} is numbered {idx[bad]!r}: values out of step")
    vals = grid[:, 1:].ravel()
    try:
        if is_complex:
            pairs = [v.split(",") for v in vals]
            if any(len(p) != 2 for p in pairs):
                raise ValueError("a complex value is not 're,im'")
            re = np.array([p[0] for p in pairs], dtype=float)
            im = np.array([p[1] for p in pairs], dtype=float)
            cols = (re + 1j * im).reshape(npoints, nvars)
        else:
            cols = np.array(vals, dtype=float).reshape(npoints, nvars)
    except ValueError as exc:
        raise _fail(path, f"plot {nplot}: garbled value ({exc})") from None
    return cols, end


def read_plots(path: str | Path) -> list[RawPlot]:
    """Read every plot of an ngspice raw file, binary or ASCII, checking it strictly."""
    path = Path(path)
    try:
        buf = path.read_bytes()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot be read ({exc.strerror})") from None
    if not buf.strip():
        raise _fail(path, "empty file")
    plots: list[RawPlot] = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        nplot = len(plots)
        fields, names, types, kind, pos, nvars, npoints, is_complex = _parse_header(buf, pos, path,
                                                                                    nplot)
        reader = _read_binary if kind == "Binary:" else _read_ascii
        cols, pos = reader(buf, pos, path, nplot, nvars, npoints, is_complex)
        data: dict[str, np.ndarray] = {}
        for k, name in enumerate(names):
            vec = np.array(cols[:, k])
            if is_complex and k == 0:
                vec = vec.real.copy()     # the scale's imaginary half is not initialised by ngspice
            bad = ~np.isfinite(vec)
            if bad.any():
                first = int(np.argmax(bad))
                raise _fail(path, f"plot {nplot} ({fields['Plotname']}): vector {name!r} has "
                                  f"{int(bad.sum())} non-finite values, the first at point {first}")
            data[name] = vec
        plot = RawPlot(title=fields.get("Title", ""), date=fields.get("Date", ""),
                       plotname=fields["Plotname"], is_complex=is_complex, names=names,
                       types=types, data=data)
        if plot.plotname.lower().startswith("transient"):
            _check_time(plot, path, nplot)
        plots.append(plot)
    return plots


def _check_time(plot: RawPlot, path: Path, nplot: int) -> None:
    if plot.names[0] != "time" or plot.types[0] != "time" or plot.is_complex:
        raise _fail(path, f"plot {nplot}: a transient plot must start with a real 'time' vector, "
                          f"found {plot.names[0]!r} of type {plot.types[0]!r}")
    t = plot.data["time"]
    if t.size < 2:
        raise _fail(path, f"plot {nplot}: a transient plot with {t.size} points")
    step = np.diff(t)
    if (step <= 0).any():
        k = int(np.argmax(step <= 0))
        raise _fail(path, f"plot {nplot}: time is not strictly increasing at point {k + 1} "
                          f"({t[k]!r} then {t[k + 1]!r})")


_ANALYSES = {"tran": "transient analysis", "ac": "ac analysis", "dc": "dc transfer characteristic",
             "op": "operating point", "noise": "noise"}


STOP_FRACTION = 0.01    # a transient's last time point may fall short of the deck's stop time by
                        # this fraction of its last step (the simulator lands on the stop time
                        # itself: 3.27442e-07 s in a deck's `tran` line read back as 3.27442e-07)


def check_stop(t, t_stop: float, where: str = "transient") -> None:
    """Raise RawFileError unless the time vector t reaches t_stop (s, the stop time as the deck's
    `tran` line writes it) within STOP_FRACTION of its last step: a transient that ended early
    (ngspice stopped before its stop time and still wrote what it had) is refused."""
    t = np.asarray(t, dtype=float)
    if not (isinstance(t_stop, (int, float, np.floating)) and np.isfinite(t_stop) and t_stop > 0):
        raise RawFileError(f"{where}: the deck's stop time {t_stop!r} is not a positive number")
    if t.size < 2:
        raise RawFileError(f"{where}: a transient of {t.size} points cannot reach its stop time")
    last_step = float(t[-1] - t[-2])
    if t[-1] < t_stop - STOP_FRACTION * last_step:
        raise RawFileError(f"{where}: the transient ends at {t[-1]:.6g} s, before its stop time "
                           f"{t_stop:.6g} s (short by {(t_stop - t[-1]) / last_step:.3g} of its "
                           f"last step of {last_step:.3g} s)")


def read_raw(path: str | Path, names: list[str] | tuple[str, ...] | None = None,
             analysis: str = "tran", t_stop: float | None = None
             ) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Return (scale, vectors) of the one plot of `analysis` in an ngspice raw file.

    analysis: "tran" (scale = time, vectors real), "ac" (scale = frequency, vectors complex), or
    "dc", "op", "noise". names: the vectors wanted (case-insensitive, e.g. "v(xdut.out)", "i(vdd)");
    None returns every vector but the scale. A name that is not in the plot raises RawFileError, as
    does a file with no plot or several plots of that analysis. t_stop (a transient only): the
    deck's stop time, which the time vector must reach (`check_stop`).
    """
    path = Path(path)
    if analysis not in _ANALYSES:
        raise ValueError(f"unknown analysis {analysis!r}: one of {sorted(_ANALYSES)}")
    if t_stop is not None and analysis != "tran":
        raise ValueError(f"a stop time is a transient's, not an {analysis!r} analysis'")
    plots = read_plots(path)
    want = _ANALYSES[analysis]
    found = [p for p in plots if p.plotname.lower().startswith(want)]
    if len(found) != 1:
        raise _fail(path, f"{len(found)} plots of analysis {analysis!r} (plots: "
                          f"{[p.plotname for p in plots]}); exactly one is needed")
    plot = found[0]
    if names is None:
        keys = plot.names[1:]
    else:
        keys = [n.lower() for n in names]
        missing = [n for n in keys if n not in plot.data]
        if missing:
            raise _fail(path, f"vectors {missing} are not in plot {plot.plotname!r}; it holds "
                              f"{plot.names}")
    if t_stop is not None:
        check_stop(plot.scale, t_stop, f"{path}: plot {plot.plotname!r}")
    return plot.scale, {k: plot.data[k] for k in keys}


def read(path: str | Path, names: list[str] | tuple[str, ...] | None = None, *, t_stop: float
         ) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """(time, vectors) of the one transient plot of a raw file, its time reaching the deck's stop
    time t_stop (s, as its `tran` line writes it; `check_stop`): read_raw(path, names, "tran",
    t_stop)."""
    return read_raw(path, names, "tran", t_stop)


def first_node_voltages(path: str | Path) -> dict[str, float]:
    """Every node voltage at the first point of the raw file's last plot (node name -> V, the
    v(...) wrapper removed; device vectors and internal nodes left out): the operating point
    of a deck whose transient starts from it, for a .nodeset of the next deck."""
    plot = read_plots(path)[-1]
    return {n[2:-1] if n.startswith("v(") else n: float(plot.data[n.lower()][0])
            for n, kind in zip(plot.names, plot.types)
            if kind == "voltage" and not n.startswith("m.") and "#" not in n}
