"""Reader (and, for tests, writer) of ngspice raw files: binary or ASCII, real or complex.

Only the first plot is read. A file whose data is shorter than its header says is refused.
"""
import numpy as np

from .common import MeasureError


def read_raw(path):
    """Return {name: array} of the first plot, names lower-case as ngspice writes them."""
    try:
        data = open(path, "rb").read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    pos = 0
    header = {}
    names = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                nvar = int(header["no. variables"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: no variable count before the variables")
            for _ in range(nvar):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise MeasureError(f"{path}: variable list cut short")
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 2:
                    raise MeasureError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    try:
        npts = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point count")
    flags = header.get("flags", "real").lower()
    cplx = "complex" in flags
    nvar = len(names)
    if nvar == 0 or npts <= 0:
        raise MeasureError(f"{path}: empty plot")
    if key == "binary":
        width = 2 if cplx else 1
        need = npts * nvar * width * 8
        body = data[pos:pos + need]
        if len(body) < need:
            raise MeasureError(f"{path}: truncated: {len(body)} of {need} data bytes")
        arr = np.frombuffer(body, dtype="<f8").reshape(npts, nvar * width)
        if cplx:
            arr = arr[:, 0::2] + 1j * arr[:, 1::2]
    else:
        arr = _read_ascii(path, data[pos:].decode("latin-1"), npts, nvar, cplx)
    if not np.all(np.isfinite(arr)):
        raise MeasureError(f"{path}: data holds non-finite values")
    return {n: np.array(arr[:, i]) for i, n in enumerate(names)}


def _read_ascii(path, text, npts, nvar, cplx):
    tokens = text.split()
    out = np.empty((npts, nvar), dtype=complex if cplx else float)
    k = 0
    try:
        for p in range(npts):
            if int(tokens[k]) != p:
                raise MeasureError(f"{path}: point {p} misnumbered")
            k += 1
            for v in range(nvar):
                tok = tokens[k]
                k += 1
                if cplx:
                    re, im = tok.split(",")
                    out[p, v] = complex(float(re), float(im))
                else:
                    out[p, v] = float(tok)
    except IndexError:
        raise MeasureError(f"{path}: truncated at point {p} of {npts}")
    except ValueError as e:
        raise MeasureError(f"{path}: bad value: {e}")
    return out


def write_raw(path, vectors, title="synthetic", plotname="Transient Analysis"):
    """Write a real binary raw file as ngspice does; vectors: {name: array}, scale first."""
    names = list(vectors)
    cols = [np.asarray(vectors[n], dtype="<f8") for n in names]
    npts = len(cols[0])
    if any(len(c) != npts for c in cols):
        raise ValueError("vectors differ in length")
    kinds = ["time" if i == 0 else ("current" if n.startswith("i(") else "voltage")
             for i, n in enumerate(names)]
    head = [f"Title: {title}", "Date: synthetic", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    head += [f"\t{i}\t{n}\t{k}" for i, (n, k) in enumerate(zip(names, kinds))]
    head.append("Binary:")
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        f.write(np.column_stack(cols).astype("<f8").tobytes())
