import logging
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

BINARY_MARK = b"Binary:\n"


class RawFileError(Exception):
    pass


def other_spelling(name):
    """Return ngspice's other name for a vector, or None."""
    if name == "time":
        return None
    match = re.fullmatch(r"i\((.+)\)", name)
    if match:
        return f"{match.group(1)}#branch"
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        return f"i({match.group(1)})"
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        return match.group(1)
    if "(" not in name:
        return f"v({name})"
    return None


def _binary_tail_intact(path, plot):
    # the last binary plot's data runs to the end of the file, so this also
    # catches a point count in the header that is short of the data
    record = 8 * plot.nVariables
    if "complex" in plot.get_raw_property("Flags").lower():
        record *= 2
    start = path.stat().st_size - plot.nPoints * record
    if start < len(BINARY_MARK):
        return False
    with open(path, "rb") as stream:
        stream.seek(start - len(BINARY_MARK))
        return stream.read(len(BINARY_MARK)) == BINARY_MARK


def _transient_plot(path):
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = list(raw.plots)
        names = [plot.get_plot_name().lower() for plot in plots]
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error

    transients = [plot for plot, name in zip(plots, names) if name.startswith("transient")]
    if not transients:
        raise RawFileError(f"{path}: no complete transient analysis in the raw file")
    if len(transients) > 1:
        raise RawFileError(f"{path}: {len(transients)} transient analyses in one raw file")
    plot = transients[0]
    if plot.raw_type == "binary:" and plot is plots[-1] and not _binary_tail_intact(path, plot):
        raise RawFileError(f"{path}: binary data does not match the header's point count")
    return plot


def read_transient(path, wanted=None):
    """Return time and a dict of vectors from an ngspice raw file's transient.

    Names are lower case. A branch current is found both as 'vname#branch'
    and as 'i(vname)', a node voltage both as 'v(node)' and as 'node'. With
    wanted, only those vectors are read and each must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    plot = _transient_plot(path)

    try:
        file_names = list(plot.get_trace_names())
    except Exception as error:
        raise RawFileError(f"{path}: unreadable variable list ({error})") from error
    if not file_names or file_names[0].lower() != "time":
        raise RawFileError(f"{path}: the transient has no time axis")
    by_name = {}
    for name in file_names[1:]:
        by_name.setdefault(name.lower(), name)
    for name in list(by_name):
        alias = other_spelling(name)
        if alias is not None:
            by_name.setdefault(alias, by_name[name])

    if wanted is None:
        wanted = list(by_name)
    else:
        wanted = [name.lower() for name in wanted]
        missing = [name for name in wanted if name not in by_name]
        if missing:
            raise RawFileError(f"{path}: no vector {', '.join(missing)} in the raw file")

    # take .data rather than get_wave(), which returns abs() of a time axis
    # and so would hide a garbled sign
    try:
        plot.read_trace_data(sorted({by_name[name] for name in wanted}))
        time = np.asarray(plot.get_trace(file_names[0]).data, dtype=float)
        loaded = {}
        arrays = {}
        for name in wanted:
            file_name = by_name[name]
            if file_name not in loaded:
                data = np.asarray(plot.get_trace(file_name).data)
                if np.iscomplexobj(data):
                    raise RawFileError(f"{path}: vector {name} is complex")
                loaded[file_name] = data.astype(float)
            arrays[name] = loaded[file_name]
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: truncated or unreadable data ({error})") from error

    if time.size != plot.nPoints:
        raise RawFileError(f"{path}: {time.size} points where the header says {plot.nPoints}")
    if time.size < 2:
        raise RawFileError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: time is not finite")
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time is not monotonic")
    for name, data in arrays.items():
        if data.shape != time.shape:
            raise RawFileError(f"{path}: vector {name} has {data.size} points, time has {time.size}")
        if not np.all(np.isfinite(data)):
            raise RawFileError(f"{path}: vector {name} is not finite")
    return time, arrays
