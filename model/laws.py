import numpy as np


class Curve:
    """A law tabulated from a block run: linear between points, straight on past the ends."""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 5:
            raise ValueError("a law needs at least five matching points")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError("a law holds a value that is not finite")
        order = np.argsort(x)
        x, y = x[order], y[order]
        keep = np.concatenate([[True], np.diff(x) > 0])
        self.x, self.y = x[keep], y[keep]

    def __call__(self, value):
        value = np.asarray(value, dtype=float)
        inside = np.interp(value, self.x, self.y)
        low = self.y[0] + (value - self.x[0]) * (self.y[1] - self.y[0]) / (self.x[1] - self.x[0])
        high = self.y[-1] + (value - self.x[-1]) * (self.y[-1] - self.y[-2]) / (self.x[-1] - self.x[-2])
        return np.where(value < self.x[0], low, np.where(value > self.x[-1], high, inside))

    def slope(self, value, span=None):
        # central difference over a few table steps, so the table's own steps do not show
        if span is None:
            span = 2 * np.median(np.diff(self.x))
        return (self(value + span) - self(value - span)) / (2 * span)

    def inverse(self, target):
        """x at which a rising law reaches target."""
        if not np.all(np.diff(self.y) > 0):
            raise ValueError("the law does not rise everywhere, so it has no inverse")
        if not self.y[0] <= target <= self.y[-1]:
            raise ValueError(f"{target:.4g} lies outside the law's range {self.y[0]:.4g} to {self.y[-1]:.4g}")
        return float(np.interp(target, self.y, self.x))


def square_law(voltage, current, low, high):
    """beta and VT of I = beta (V - VT)^2, fitted to sqrt(I) between two currents."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (current >= low) & (current <= high)
    if inside.sum() < 5:
        raise ValueError("too few points between the fit's currents")
    slope, offset = np.polyfit(voltage[inside], np.sqrt(current[inside]), 1)
    if slope <= 0:
        raise ValueError("the converter's current does not rise with its gate")
    return slope ** 2, -offset / slope


class Response:
    """A block's ac transfer normalised to its low-frequency value, read at any frequency."""

    def __init__(self, frequency, value):
        frequency = np.asarray(frequency, dtype=float)
        value = np.asarray(value, dtype=complex)
        if frequency.shape != value.shape or len(frequency) < 5 or value[0] == 0:
            raise ValueError("an ac response needs matching frequency and value points")
        self.frequency = frequency
        self.gain = value[0]
        normal = value / value[0]
        self.log_magnitude = np.log(np.abs(normal))
        self.phase = np.unwrap(np.angle(normal))

    def __call__(self, frequency, scale=1.0):
        # scale > 1 moves every pole of the block up in frequency by that factor
        where = np.log(np.asarray(frequency, dtype=float) / scale)
        grid = np.log(self.frequency)
        magnitude = np.interp(where, grid, self.log_magnitude)
        phase = np.interp(where, grid, self.phase)
        return np.exp(magnitude + 1j * phase)

    def pole(self, frequency):
        """Frequency of the single pole with the block's lag at frequency."""
        lag = -float(np.angle(self(frequency)))
        return frequency / np.tan(lag) if lag > 0 else float("inf")


class CellLaw:
    """Each cell's one-way output against ix, on a grid of io and vc; between io points it is read at ix/io."""

    KEYS = ("fa", "fb", "fbq", "fc")

    def __init__(self, cells):
        self.io = np.asarray(cells["io"], dtype=float)
        self.vc = np.asarray(cells["vc"], dtype=float)
        if len(self.io) < 2 or len(self.vc) < 2 or np.any(np.diff(self.io) <= 0) or np.any(np.diff(self.vc) <= 0):
            raise ValueError("the cell grid needs two or more rising io and vc points")
        self.ix = [np.asarray(ix, dtype=float) for ix in cells["ix"]]
        if len(self.ix) != len(self.io) or any(np.any(np.diff(ix) <= 0) for ix in self.ix):
            raise ValueError("the cell grid needs a rising ix sweep at every io")
        self.law = {}
        for key in self.KEYS:
            value = np.asarray(cells[key], dtype=float)
            if value.shape != (len(self.io), len(self.vc), len(self.ix[0])) or not np.all(np.isfinite(value)):
                raise ValueError(f"cell law {key} does not fill the grid")
            self.law[key] = value

    @staticmethod
    def _bracket(grid, value):
        index = int(np.clip(np.searchsorted(grid, value) - 1, 0, len(grid) - 2))
        weight = (value - grid[index]) / (grid[index + 1] - grid[index])
        return index, float(np.clip(weight, -0.5, 1.5))

    def __call__(self, key, ix, io, vc):
        i, wi = self._bracket(np.log(self.io), np.log(io))
        j, wj = self._bracket(self.vc, vc)
        ratio = np.asarray(ix, dtype=float) / io
        total = 0.0
        for di, ki in ((0, 1 - wi), (1, wi)):
            grid_io = self.io[i + di]
            for dj, kj in ((0, 1 - wj), (1, wj)):
                total = total + ki * kj * np.interp(ratio * grid_io, self.ix[i + di], self.law[key][i + di, j + dj]) / grid_io
        return io * total

    def slope(self, key, ix, io, vc):
        span = 0.03 * io
        low = max(ix - span, 0.0)
        return float((self(key, ix + span, io, vc) - self(key, low, io, vc)) / (ix + span - low))
