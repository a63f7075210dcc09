"""Reading ngspice raw files into plain numpy arrays."""

import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    """A raw file, or a vector in it, can't be used."""


def _bare(name):
    if name[:2] in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


class Plot:
    """One plot of a raw file, with vectors looked up by name regardless of case."""

    def __init__(self, path, name, vectors, kinds):
        self.path = Path(path)
        self.name = name
        self.vectors = vectors
        self.kinds = kinds

    def names(self):
        """Vector names, with node voltages given bare (inp rather than v(inp))."""
        return [_bare(name) for name in self.vectors]

    def key(self, name):
        wanted = name.strip().lower()
        bare = _bare(wanted)
        for candidate in (wanted, bare, f"v({bare})", f"i({bare})"):
            if candidate in self.vectors:
                return candidate
        return None

    def has(self, name):
        return self.key(name) is not None

    def vector(self, name):
        key = self.key(name)
        if key is None:
            raise RawFileError(f"{self.path.name}: no vector '{name}' in plot '{self.name}'")
        return self.vectors[key]

    def real(self, name):
        return np.real(self.vector(name))

    def scale(self):
        for name in ("frequency", "time"):
            if name in self.vectors:
                return np.real(self.vectors[name])
        return np.real(self.vectors[next(iter(self.vectors))])

    def power_density(self, name):
        """Noise density in V^2/Hz, whether ngspice wrote V/sqrt(Hz) or, under sqrnoise, V^2/Hz."""
        values = self.real(name)
        if "^2" in self.kinds[self.key(name)]:
            return values
        return values**2


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"raw file {path} not found")

    # spicelib logs at debug level per plot, and raises several exception types
    logging.getLogger("spicelib").setLevel(logging.WARNING)
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
        plots = []
        for plot in raw.plots:
            vectors = {}
            kinds = {}
            for trace_name in plot.get_trace_names():
                trace = plot.get_trace(trace_name)
                vectors[trace_name.lower()] = np.asarray(trace.get_wave())
                kinds[trace_name.lower()] = str(getattr(trace, "whattype", ""))
            plots.append(Plot(path, plot.get_plot_name(), vectors, kinds))
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: not a readable raw file ({error})") from error

    if not plots:
        raise RawFileError(f"{path}: holds no plot")
    for plot in plots:
        lengths = {len(values) for values in plot.vectors.values()}
        if not plot.vectors or lengths == {0}:
            raise RawFileError(f"{path}: plot '{plot.name}' holds no data")
        if len(lengths) != 1:
            raise RawFileError(f"{path}: plot '{plot.name}' has vectors of unequal length")
    return plots


def read_plot(path, needed):
    """The first plot of the file that holds every vector in needed."""
    plots = read_plots(path)
    for plot in plots:
        if all(plot.has(name) for name in needed):
            return plot
    first = plots[0]
    missing = [name for name in needed if not first.has(name)]
    raise RawFileError(
        f"{Path(path).name}: no plot holds {', '.join(missing)} "
        f"(plot '{first.name}' has {', '.join(first.names())})"
    )
