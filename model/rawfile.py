"""Reading an ngspice raw file of a real analysis (binary or ASCII) into {name: array}."""
import numpy as np


class RawError(ValueError):
    pass


def read(path, names=None):
    """{lower-case name: array} of the vectors in names (every vector if None). Raises RawError
    on a missing file or vector, or a garbled or truncated file."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise RawError(f"cannot read {path}: {e}")
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise RawError(f"{path}: no Binary: or Values: section")
    head = data[:at].decode("latin-1").splitlines()
    try:
        nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        flags = next((l for l in head if l.startswith("Flags:")), "Flags: real")
        first = head.index("Variables:") + 1
        vars_ = [head[first + k].split()[1].lower() for k in range(nvar)]
    except (StopIteration, ValueError, IndexError) as e:
        raise RawError(f"{path}: garbled header ({e})")
    if "complex" in flags:
        raise RawError(f"{path}: a complex analysis, not a real one")
    body = data[at + len(marker):]
    if binary:
        if len(body) < 8 * nvar * npts:
            raise RawError(f"{path}: truncated ({len(body)} bytes for {nvar} x {npts} values)")
        values = np.frombuffer(body[:8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    else:
        words = body.decode("latin-1").split()
        try:
            nums = [float(w) for k, w in enumerate(words) if k % (nvar + 1) != 0]
        except ValueError as e:
            raise RawError(f"{path}: garbled value ({e})")
        if len(nums) < nvar * npts:
            raise RawError(f"{path}: truncated")
        values = np.array(nums[:nvar * npts]).reshape(npts, nvar)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    table = {n: values[:, k] for k, n in enumerate(vars_)}
    if names is None:
        return table
    missing = [n for n in names if n.lower() not in table]
    if missing:
        raise RawError(f"{path}: no vector {', '.join(missing)}")
    return {n.lower(): table[n.lower()] for n in names}
