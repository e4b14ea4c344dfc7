# ----------------------------------------------------------------------------
# sweep.py  linear sweeps as the decks ask for them
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from meas import MeasurementError


@dataclass(frozen=True)
class Sweep:
    """A linear sweep as the deck asks for it: start, stop, point count."""
    start:  float
    stop:   float
    points: int

    def frequencies(self):
        return np.linspace(self.start, self.stop, self.points)

    def index_of(self, frequency):
        grid = self.frequencies()
        index = int(np.argmin(np.abs(grid - frequency)))
        if abs(grid[index] - frequency) > self.tolerance():
            raise MeasurementError(f"{frequency:.6g} Hz is not a point of the sweep")
        return index

    def tolerance(self):
        # ngspice writes seven significant digits
        return 1e-6 * max(abs(self.start), abs(self.stop))
