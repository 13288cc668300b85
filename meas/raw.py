"""ngspice raw files, read through spicelib."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    """A raw file that is missing, cut short or unreadable."""


class Plot:
    def __init__(self, name, vectors):
        self.name = name
        self._vectors = vectors

    @property
    def vectors(self):
        return list(self._vectors)

    @property
    def scale(self):
        return self.vectors[0]

    def __getitem__(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise KeyError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.vectors)}") from None

    def __contains__(self, name):
        return name.lower() in self._vectors


class Raw:
    def __init__(self, path, plots):
        self.path = path
        self.plots = plots

    def plot(self, prefix):
        for plot in self.plots:
            if plot.name.lower().startswith(prefix.lower()):
                return plot
        raise RawFileError(f"{self.path}: no plot named '{prefix}...'; it has {', '.join(p.name for p in self.plots)}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    try:
        data = RawRead(path, verbose=False)
        plots = []
        for part in data.plots:
            names = part.get_trace_names()
            vectors = {name.lower(): np.asarray(part.get_wave(name)) for name in names}
            plots.append(Plot(part.get_plot_name(), vectors))
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: {error}") from error
    if not plots:
        raise RawFileError(f"{path}: holds no plot")
    for plot in plots:
        if not plot.vectors or len(plot[plot.scale]) == 0:
            raise RawFileError(f"{path}: plot '{plot.name}' holds no points")
        # spicelib gives an AC sweep's scale as complex numbers
        scale = plot[plot.scale]
        if np.iscomplexobj(scale):
            plot._vectors[plot.scale] = scale.real.copy()
    return Raw(path, plots)
