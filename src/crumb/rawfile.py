"""One-plot ngspice raw files"""

from pathlib import Path

import numpy as np
from spicelib import RawRead

UNREADABLE = "not a readable ngspice raw file"


def read_plot(path, vectors, error, complex_values=False):
    """Return {vector: array} of a raw file that holds exactly one plot, every value finite.

    Names match in either case, because ngspice may write them so. Every failure raises error.
    """
    path = Path(path)
    if not path.is_file():
        raise error("raw file missing")

    # Any failure inside the reader means the file cannot be trusted, whatever its kind.
    try:
        raw = RawRead(str(path), verbose=False, dialect="ngspice")
        plots = raw.get_nr_plots()
        names = raw.get_trace_names() if plots else []
    except Exception as failure:
        raise error(f"{UNREADABLE} ({failure})") from None
    if plots == 0:
        raise error(f"{UNREADABLE} (no plot found)")
    if plots > 1:
        raise error(f"{plots} plots, not exactly one")

    by_name = {}
    for name in names:
        if name.lower() in by_name:
            raise error(f"vector {name} written twice")
        by_name[name.lower()] = name
    waves = {}
    for vector in vectors:
        if vector not in by_name:
            raise error(f"vector {vector} missing (the file has {', '.join(names)})")
        try:
            wave = raw.get_wave(by_name[vector])
            waves[vector] = np.asarray(wave, dtype=complex) if complex_values else np.asarray(wave)
        except Exception as failure:
            raise error(f"{UNREADABLE} ({failure})") from None
        if not complex_values and np.iscomplexobj(waves[vector]):
            raise error(f"vector {vector} is complex, not a transient waveform")

    # check every value
    for vector, wave in waves.items():
        bad = np.flatnonzero(~np.isfinite(wave))
        if bad.size:
            raise error(f"{vector} point {bad[0]} is {wave[bad[0]]}, not a finite number")
    return waves
