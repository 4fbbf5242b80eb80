"""ngspice raw files into numpy arrays.

Reads what ngspice writes with `write` (filetype binary or ascii) or with
`ngspice -b -r FILE`: one or more plots, each a header

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real            (or complex)
    No. Variables: 4
    No. Points: 46
    Variables:
        0   time    time
        1   v(out)  voltage
        ...
    Binary:                (or Values:)

followed by the data: points x variables little-endian doubles (two per
value, real then imaginary, when complex), or in ASCII one point per block,
"index<TAB>value" then one "<TAB>value" line per further variable, complex
values written "re,im".

Names are lower-cased. Aliases are added where they do not collide with a
name in the file: `x#branch` <-> `i(x)`, and `v(x)` <-> `x` for voltages.
A complex scale vector (the AC frequency) whose imaginary part is zero is
returned real.

Anything short of a whole plot fails: fewer data bytes or values than
"No. Points" x "No. Variables", a header field missing, no points at all
(ngspice leaves "No. Points: 0" in a run that was killed), or bytes after the
last plot that are not another plot.
"""

import numpy as np

from .errors import MeasError

_REQUIRED = ("plotname", "flags", "no. variables", "no. points")
_WS = b" \t\r\n"


class RawPlot(dict):
    """One plot of a raw file: a dict of lower-case vector name -> array.

    Also carries `title`, `plotname`, `flags`, `names` (the file's own names,
    lower-case, in file order) and `types` (name -> ngspice type).
    """

    def __init__(self, title, plotname, flags, names, types):
        super().__init__()
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types


def _line(buf, pos, path):
    """The text line starting at pos (without its end) and the position after it."""
    end = buf.find(b"\n", pos)
    if end < 0:
        raise MeasError(f"{path}: header ends before its data marker (truncated file)")
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _header(buf, pos, path):
    """Parse one plot header from pos; return (fields, variables, binary, data_pos)."""
    fields = {}
    variables = []
    line, pos = _line(buf, pos, path)
    if not line.startswith("Title:"):
        raise MeasError(f"{path}: not an ngspice raw plot at byte {pos - len(line) - 1} "
                        f"(starts {line[:30]!r})")
    fields["title"] = line[6:].strip()
    in_vars = False
    while True:
        line, pos = _line(buf, pos, path)
        key = line.strip().lower()
        if key in ("binary:", "values:"):
            return fields, variables, key == "binary:", pos
        if in_vars and line[:1] in (" ", "\t"):
            parts = line.split()
            if len(parts) < 3:
                raise MeasError(f"{path}: bad variable line {line!r}")
            if parts[0] != str(len(variables)):
                raise MeasError(f"{path}: variable index {parts[0]} out of order")
            variables.append((parts[1].lower(), parts[2].lower()))
            continue
        in_vars = False
        if key == "variables:":
            in_vars = True
            continue
        if ":" not in line:
            raise MeasError(f"{path}: unexpected header line {line!r}")
        k, v = line.split(":", 1)
        fields[k.strip().lower()] = v.strip()


def _count(fields, key, path):
    try:
        return int(fields[key].split()[0])
    except (IndexError, ValueError):
        raise MeasError(f"{path}: bad '{key}' field {fields[key]!r}") from None


def _ascii_block(buf, pos, npts, nvars, cplx, path):
    """Values of an ASCII plot; return (array npts x nvars, position after it)."""
    nxt = buf.find(b"\nTitle:", pos)
    end = len(buf) if nxt < 0 else nxt + 1
    block = buf[pos:end]
    if nxt < 0 and not block.rstrip(b" \t").endswith(b"\n"):
        raise MeasError(f"{path}: ASCII data ends inside a line (truncated file)")
    tokens = block.split()
    want = npts * (nvars + 1)
    if len(tokens) < want:
        raise MeasError(f"{path}: {len(tokens) // (nvars + 1)} of {npts} points "
                        f"in the file (truncated)")
    if len(tokens) > want:
        raise MeasError(f"{path}: more values than 'No. Points' x 'No. Variables'")
    rows = [tokens[i:i + nvars + 1] for i in range(0, want, nvars + 1)]
    try:
        if [int(r[0]) for r in rows] != list(range(npts)):
            raise MeasError(f"{path}: ASCII point indices out of order")
        if cplx:
            data = np.empty((npts, nvars), dtype=complex)
            for i, r in enumerate(rows):
                for j, tok in enumerate(r[1:]):
                    re, im = tok.split(b",")
                    data[i, j] = complex(float(re), float(im))
        else:
            data = np.array([[float(x) for x in r[1:]] for r in rows], dtype=float)
    except ValueError as e:
        raise MeasError(f"{path}: unreadable ASCII value ({e})") from None
    return data, end


def _plot(buf, pos, path, keep_duplicates=False):
    """Parse the plot starting at pos; return (RawPlot, position after it)."""
    fields, variables, binary, pos = _header(buf, pos, path)
    missing = [k for k in _REQUIRED if k not in fields]
    if missing:
        raise MeasError(f"{path}: header lacks {', '.join(missing)}")
    nvars = _count(fields, "no. variables", path)
    npts = _count(fields, "no. points", path)
    if nvars < 1 or len(variables) != nvars:
        raise MeasError(f"{path}: 'No. Variables: {nvars}' but {len(variables)} listed")
    if npts < 1:
        raise MeasError(f"{path}: plot '{fields['plotname']}' has no points")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        cplx = True
    elif "real" in flags:
        cplx = False
    else:
        raise MeasError(f"{path}: unknown Flags {fields['flags']!r}")

    if binary:
        width = 2 if cplx else 1
        nbytes = npts * nvars * width * 8
        if len(buf) - pos < nbytes:
            got = (len(buf) - pos) // (nvars * width * 8)
            raise MeasError(f"{path}: {len(buf) - pos} of {nbytes} data bytes "
                            f"({got} of {npts} points; truncated)")
        flat = np.frombuffer(buf, dtype="<f8", count=npts * nvars * width, offset=pos)
        if cplx:
            flat = flat[0::2] + 1j * flat[1::2]
        data = flat.reshape(npts, nvars).copy()
        pos += nbytes
    else:
        data, pos = _ascii_block(buf, pos, npts, nvars, cplx, path)

    names = [n for n, _ in variables]
    plot = RawPlot(fields["title"], fields["plotname"], fields["flags"], names,
                   dict(variables))
    for j, (name, _) in enumerate(variables):
        col = data[:, j]
        if j == 0 and cplx and np.all(col.imag == 0):
            col = col.real.copy()
        if name in plot:
            if np.array_equal(plot[name], col):
                continue
            if not keep_duplicates:
                raise MeasError(f"{path}: vector {name} appears twice with different data")
            k = 2
            while f"{name}#{k}" in plot:
                k += 1
            name = f"{name}#{k}"
        plot[name] = col
    for name, typ in variables:
        for alias in _aliases(name, typ):
            if alias not in plot:
                plot[alias] = plot[name]
    return plot, pos


def _aliases(name, typ):
    if name.endswith("#branch"):
        yield f"i({name[:-7]})"
    elif name.startswith("i(") and name.endswith(")"):
        yield f"{name[2:-1]}#branch"
    elif name.startswith("v(") and name.endswith(")") and "," not in name:
        yield name[2:-1]
    elif typ == "voltage" and "(" not in name:
        yield f"v({name})"


def read_raw_all(path, keep_duplicates=False):
    """Every plot of an ngspice raw file, in file order, as a list of RawPlot.

    A name that appears twice with different data is an error, unless
    keep_duplicates: then the later ones are kept as NAME#2, NAME#3 (ngspice
    names two noise generators of one PSP device alike).
    """
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as e:
        raise MeasError(f"{path}: cannot read ({e.strerror})") from None
    plots = []
    pos = 0
    while True:
        while pos < len(buf) and buf[pos] in _WS:
            pos += 1
        if pos >= len(buf):
            break
        plot, pos = _plot(buf, pos, path, keep_duplicates)
        plots.append(plot)
    if not plots:
        raise MeasError(f"{path}: empty raw file")
    return plots


def read_raw(path, plot=-1, keep_duplicates=False):
    """One plot of an ngspice raw file as a RawPlot (a dict name -> array).

    plot: an index into the file's plots (default -1, the last), or a string
    matched case-insensitively against the plot names (the last plot whose
    name contains it, e.g. "noise spectral").
    """
    plots = read_raw_all(path, keep_duplicates)
    if isinstance(plot, str):
        hits = [p for p in plots if plot.lower() in p.plotname.lower()]
        if not hits:
            raise MeasError(f"{path}: no plot named like {plot!r} "
                            f"(has {[p.plotname for p in plots]})")
        return hits[-1]
    try:
        return plots[plot]
    except IndexError:
        raise MeasError(f"{path}: plot {plot} of {len(plots)}") from None


def require(data, names):
    """The vectors `names` of a plot, or MeasError naming every one missing.

    names: one name or a list. Returns the array (one name) or a list of arrays
    in the order asked. A vector holding NaN or inf is refused as well.
    """
    single = isinstance(names, str)
    wanted = [names] if single else list(names)
    missing = [n for n in wanted if n.lower() not in data]
    if missing:
        have = sorted(data)
        raise MeasError(f"missing vector(s) {', '.join(missing)}; "
                        f"the plot has {', '.join(have[:40])}")
    out = [data[n.lower()] for n in wanted]
    for n, a in zip(wanted, out):
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise MeasError(f"vector {n} is empty or holds NaN/inf")
    return out[0] if single else out
