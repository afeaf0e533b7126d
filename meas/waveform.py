"""Reading ngspice wrdata dumps and coherent tone and DC measurements."""

import io
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ngspice prints 9 significant digits, so late time stamps carry a few 1e-16 s
# of rounding. The step check allows 1 % of a step plus that print resolution.
STEP_TOLERANCE = 0.01
PRINT_RESOLUTION = 1e-8
COHERENCE_TOLERANCE = 1e-6


class MeasurementError(Exception):
    def __init__(self, source, cause):
        self.source = source
        self.cause = cause
        super().__init__(f"{source}: {cause}" if source else cause)


@dataclass
class Waveform:
    path: Path
    names: list
    data: np.ndarray
    time0: float
    step: float

    def column(self, name):
        return self.data[:, self.names.index(name)]

    def window(self, start, length):
        """Index of the first sample at or after start, and the sample count."""
        if not length > 0:
            raise MeasurementError(self.path, f"window length {length:g} s is not positive")
        count = round(length / self.step)
        if count < 1 or abs(length / self.step - count) > STEP_TOLERANCE:
            raise MeasurementError(
                self.path,
                f"window {length:g} s is not a whole number of {self.step:g} s steps",
            )

        if not math.isfinite(start):
            raise MeasurementError(self.path, f"window start {start} is not a number")
        position = (start - self.time0) / self.step
        if position < -STEP_TOLERANCE:
            raise MeasurementError(
                self.path,
                f"window starts at {start:g} s, before the first sample at {self.time0:g} s",
            )
        first = max(0, math.ceil(position - STEP_TOLERANCE))

        last_time = self.time0 + (len(self.data) - 1) * self.step
        end = start + length
        if last_time < end - STEP_TOLERANCE * self.step:
            raise MeasurementError(
                self.path,
                f"truncated, data ends at {last_time:g} s before the window end at {end:g} s",
            )
        return first, count


def signoff_dir(option):
    """Folder from --dir, else from SIGNOFF_DIR."""
    folder = option or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError(None, "no input folder, give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(folder, "input folder does not exist")
    return folder


def _first_bad_line(lines, width):
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return number, f"has {len(fields)} fields, the header names {width}"
        for field in fields:
            try:
                float(field)
            except ValueError:
                return number, f"value '{field}' is not a number"
    return None, "cannot be parsed"


def load(path, names, scale="time"):
    """Load a wrdata file and check it holds the named columns on a uniform step."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(path, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(path, f"cannot read file ({error})") from None

    header, _, body = text.partition("\n")
    columns = header.split()
    if not columns or columns[0] != scale:
        raise MeasurementError(path, f"header line does not start with '{scale}'")
    for name in names:
        if name not in columns:
            raise MeasurementError(path, f"column '{name}' missing from header {columns}")
        if columns.count(name) > 1:
            raise MeasurementError(path, f"column '{name}' appears more than once")

    if not body.strip():
        raise MeasurementError(path, "no data rows")

    # parse fast, then rescan line by line only to name the bad line
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2)
    except ValueError:
        number, cause = _first_bad_line(body.splitlines(), len(columns))
        where = f"line {number} " if number else ""
        raise MeasurementError(path, f"{where}{cause}") from None
    if len(data) < 2:
        raise MeasurementError(path, "fewer than two samples")
    if data.shape[1] != len(columns):
        raise MeasurementError(
            path, f"{data.shape[1]} data columns, the header names {len(columns)}"
        )

    finite = np.isfinite(data)
    if not finite.all():
        row, col = np.argwhere(~finite)[0]
        raise MeasurementError(
            path, f"line {row + 2} column '{columns[col]}' is not finite ({data[row, col]})"
        )

    time = data[:, 0]
    time0 = time[0]
    step = (time[-1] - time0) / (len(time) - 1)
    if not step > 0:
        raise MeasurementError(path, f"{scale} does not increase")
    grid = time0 + step * np.arange(len(time))
    deviation = np.abs(time - grid)
    limit = STEP_TOLERANCE * step + PRINT_RESOLUTION * np.abs(time).max()
    if deviation.max() > limit:
        row = int(np.argmax(deviation > limit))
        raise MeasurementError(
            path, f"time step is not uniform near line {row + 2} (t = {time[row]:g} s)"
        )

    return Waveform(path=path, names=columns, data=data, time0=time0, step=step)


def check_coherent(frequency, window, source=None):
    periods = frequency * window
    if abs(periods - round(periods)) > COHERENCE_TOLERANCE:
        raise MeasurementError(
            source,
            f"{frequency:g} Hz is not coherent with the {window:g} s window "
            f"({periods:.6f} periods)",
        )


def tone(wave, name, frequency, start, window):
    """Complex peak phasor of a column at one frequency, phase referred to t = 0."""
    check_coherent(frequency, window, wave.path)
    first, count = wave.window(start, window)
    values = wave.column(name)[first:first + count]
    time = wave.time0 + wave.step * np.arange(first, first + count)
    return 2.0 / count * np.sum(values * np.exp(-2j * np.pi * frequency * time))


def tone_amplitude(wave, name, frequency, start, window):
    return abs(tone(wave, name, frequency, start, window))


def cycle_mean(wave, name, frequency, start, cycles):
    """Mean of a column over a whole number of periods of frequency."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(None, f"cycle count {cycles} is not a positive integer")
    first, count = wave.window(start, cycles / frequency)
    return float(np.mean(wave.column(name)[first:first + count]))


def db20(ratio):
    return 20.0 * math.log10(ratio)


def fail(tool, error):
    print(f"{tool}: {error}", file=sys.stderr)
    return 2
