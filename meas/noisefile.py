"""Reading ngspice's noise spectra back: the files a `.noise` deck writes with wrdata.

In the noise1 plot, `wrdata FILE v1 v2 ...` writes for each vector a frequency column and a value column, so a
file of n vectors has 2n columns. read() checks what it reads and raises ValueError on anything undecided: a
missing or empty file, a line that is not numbers, a column count other than 2n, frequency columns that differ or
do not rise, a negative or non-finite density. It never returns a silent zero.
"""
import pathlib

import numpy as np


def read(path, n_vectors, what="noise spectrum"):
    """(f, [density per vector]) from a wrdata file of n_vectors real vectors against frequency.

    Densities are as written (onoise_spectrum in V/sqrt(Hz) or A/sqrt(Hz)); square them for a PSD."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ValueError(f"{what}: {path} was not written")
    text = path.read_text(errors="replace")
    rows = []
    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise ValueError(f"{what}: {path} line {k} is not numbers: {line.strip()[:80]!r}") from None
    if not rows:
        raise ValueError(f"{what}: {path} is empty")
    width = {len(r) for r in rows}
    if width != {2 * n_vectors}:
        raise ValueError(f"{what}: {path} has {sorted(width)} columns, {2 * n_vectors} expected "
                         f"({n_vectors} vectors)")
    data = np.asarray(rows, float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{what}: {path} holds a value that is not finite")
    f = data[:, 0]
    for j in range(1, n_vectors):
        if not np.allclose(data[:, 2 * j], f, rtol=1e-9, atol=0.0):
            raise ValueError(f"{what}: {path} column {2 * j + 1} is not the same frequency as column 1")
    if f.size < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError(f"{what}: {path} frequencies do not rise from above zero")
    vals = [data[:, 2 * j + 1] for j in range(n_vectors)]
    for j, v in enumerate(vals):
        if np.any(v < 0):
            raise ValueError(f"{what}: {path} vector {j + 1} has a negative density")
    return f, vals


def at(f, density, f_new):
    """The density interpolated onto f_new, on log-log axes; f_new must lie within f (no extrapolation)."""
    f = np.asarray(f, float)
    f_new = np.asarray(f_new, float)
    if f_new.min() < f[0] * (1 - 1e-9) or f_new.max() > f[-1] * (1 + 1e-9):
        raise ValueError(f"asked {f_new.min():.3g}-{f_new.max():.3g} Hz of a spectrum over {f[0]:.3g}-{f[-1]:.3g} Hz")
    d = np.maximum(np.asarray(density, float), 1e-300)
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(d)))
