import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

# AC sweeps: (kind, points, start Hz, stop Hz)
SWEEPS = (
    ("dec", 40, 1e3, 1e6),
    ("lin", 1501, 0.0, 1.5e9),
    ("lin", 451, 1.5e9, 6e9),
)

DECK = """\
* channel frequency response for the link model
.include {header}
{includes}
vdd vdd 0 {{vdd}}
vss vss 0 0
vemfp emfp 0 dc 0.6 ac 0.5
vemfn emfn 0 dc 0.6 ac 0.5 180
xtx emfp emfn txp txn bench_tx
xchannel txp txn padp padn {cable}
xpad padp padn vcm vdd vss rx_pad
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{sweeps}
echo response_written
.endc
.end
"""


# ngspice can exit with status 0 after any of these
FATAL = re.compile(r"^\s*error|not available|no such vector|unable to find|unknown subckt|could not find|"
                   r"singular|timestep too small|aborted", re.I | re.M)


class ResponseError(RuntimeError):
    pass


def frequency_response(header, netlists, workdir, sweeps=SWEEPS, cable="twinax10m"):
    """f in Hz and H = V(padp - padn) / V(emfp - emfn) in V/V, from an ngspice AC run of bench_tx, a cable and rx_pad."""
    header = os.path.abspath(header)
    netlists = [os.path.abspath(path) for path in netlists]
    for path in [header] + netlists:
        if not os.path.isfile(path):
            raise ResponseError(f"missing deck input {path}")
    os.makedirs(workdir, exist_ok=True)

    lines = []
    outputs = []
    for index, (kind, points, start, stop) in enumerate(sweeps):
        output = os.path.join(workdir, f"response{index}.txt")
        if os.path.exists(output):
            os.remove(output)
        lines += [
            f"ac {kind} {points} {start:.9g} {stop:.9g}",
            "let h = (v(padp) - v(padn)) / (v(emfp) - v(emfn))",
            f"wrdata {output} real(h) imag(h)",
        ]
        outputs.append((output, kind, points, start, stop))

    deck = os.path.join(workdir, "response.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(
            header=header,
            cable=cable,
            includes="\n".join(f".include {path}" for path in netlists),
            sweeps="\n".join(lines)))

    log = os.path.join(workdir, "response.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=600)
        except FileNotFoundError as error:
            raise ResponseError("ngspice is not on the path") from error
        except subprocess.TimeoutExpired as error:
            raise ResponseError(f"ngspice did not finish, see {log}") from error
    with open(log) as handle:
        text = handle.read()
    fatal = FATAL.search(text)
    if result.returncode != 0 or fatal or "response_written" not in text:
        reason = fatal.group(0).strip() if fatal else "no completion mark"
        raise ResponseError(f"ngspice failed (exit {result.returncode}, {reason}), see {log}")

    frequency = []
    response = []
    for output, kind, points, start, stop in outputs:
        f, h = read_response(output)
        expected = sweep_points(kind, points, start, stop)
        if len(f) != len(expected) or not np.allclose(f, expected, rtol=1e-6, atol=1e-3):
            raise ResponseError(f"{output}: frequencies differ from the requested sweep")
        frequency.append(f)
        response.append(h)
    return merge(np.concatenate(frequency), np.concatenate(response))


def sweep_points(kind, points, start, stop):
    """Frequencies in Hz of an ngspice lin sweep (points in all) or dec sweep (points a decade)."""
    if kind == "lin":
        return np.linspace(start, stop, points)
    decades = np.log10(stop / start)
    count = int(np.floor(decades * points + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / points)


def read_response(path):
    """f in Hz and complex H from a wrdata file with the columns frequency, real(h), imag(h)."""
    if not os.path.isfile(path):
        raise ResponseError(f"missing response file {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or rows[0] != ["frequency", "real(h)", "imag(h)"]:
        raise ResponseError(f"{path}: no frequency, real(h), imag(h) header")
    if len(rows) < 3 or any(len(row) != 3 for row in rows[1:]):
        raise ResponseError(f"{path}: expected two or more rows of three numbers")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise ResponseError(f"{path}: unreadable number ({error})") from error
    if not np.all(np.isfinite(table)):
        raise ResponseError(f"{path}: non-finite value")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def merge(frequency, response):
    order = np.argsort(frequency, kind="stable")
    frequency = frequency[order]
    response = response[order]
    keep = np.concatenate(([True], np.diff(frequency) > 1e-6 * np.maximum(frequency[1:], 1.0)))
    return frequency[keep], response[keep]


# PULSE RESPONSE

@dataclass(frozen=True)
class Pulse:
    """Differential pad voltage for a 1 V differential EMF pulse of one UI, sampled every dt s."""
    ui: float       # s
    dt: float       # s
    start: float    # time of volts[0] after the bit starts at the transmitter, s
    volts: np.ndarray  # V
    delay: float    # bulk delay taken out before interpolation, s

    def at(self, time):
        """Pulse response in V at times in s after the bit starts at the transmitter."""
        position = (np.asarray(time, dtype=float) - self.start) / self.dt
        inside = (position >= 0) & (position <= len(self.volts) - 1)
        index = np.minimum(np.floor(np.where(inside, position, 0)).astype(np.int64), len(self.volts) - 2)
        fraction = np.where(inside, position, 0) - index
        value = self.volts[index] * (1 - fraction) + self.volts[index + 1] * fraction
        return np.where(inside, value, 0.0)

    def peak_time(self):
        return self.start + self.dt * int(np.argmax(self.volts))

    def cursor_range(self, sample_time):
        """First and last k for which the sample at sample_time + k UI can be nonzero."""
        first = int(np.floor((self.start - sample_time) / self.ui))
        last = int(np.ceil((self.start + self.dt * (len(self.volts) - 1) - sample_time) / self.ui))
        return first, last

    def cursors(self, sample_time):
        """k and p(sample_time + k UI) in V over the whole pulse."""
        first, last = self.cursor_range(sample_time)
        k = np.arange(first, last + 1)
        return k, self.at(sample_time + k * self.ui)

    def filtered(self, tau, window):
        """The pulse as held by a hold that tracks for window s with time constant tau s from reset."""
        if tau <= 0 or window <= 0:
            raise ValueError("tracking needs a positive time constant and window")
        # Weight each sample by the exponential integrated over its own dt, cut at the window.
        edges = np.clip((np.arange(int(np.ceil(window / self.dt + 0.5)) + 1) - 0.5) * self.dt, 0.0, window)
        weight = np.exp(-edges[:-1] / tau) - np.exp(-edges[1:] / tau)
        # Unit DC gain on purpose: the realised gain and alpha of the block benches already
        # carry the loss of a flat input over the window, so only the averaging is added here.
        weight /= weight.sum()
        volts = np.convolve(self.volts, weight)
        return Pulse(self.ui, self.dt, self.start, volts, self.delay)


def bulk_delay(frequency, response, band=(50e6, 1e9)):
    """Delay in s from the phase slope of H over band, in Hz."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise ValueError("too few points in the band for the delay fit")
    f = frequency[inside]
    angle = np.angle(response[inside])
    if np.any(np.abs(np.angle(np.exp(1j * np.diff(angle)))) > np.pi / 2):
        raise ValueError("frequency step too coarse for the delay fit")
    phase = np.unwrap(angle)
    slope = np.polyfit(f, phase, 1)[0]
    return -slope / (2 * np.pi)


def edge_spectrum(frequency, ui, edge):
    """Spectrum of a 1 V pulse of one UI with linear edges of edge s (0 to 100 %), starting at t = 0."""
    width = ui * np.sinc(frequency * ui) * np.sinc(frequency * edge)
    return width * np.exp(-1j * np.pi * frequency * (ui + edge))


def pulse_response(f, H, ui, edge, oversample=32, window=10e-6, before=16):
    """Pad response in V to a 1 V differential EMF pulse of one UI with edges of edge s; f in Hz, ui in s."""
    f = np.asarray(f, dtype=float)
    H = np.asarray(H, dtype=complex)
    if f.ndim != 1 or f.shape != H.shape or len(f) < 16:
        raise ValueError("f and H must be matching 1-D arrays")
    if f[0] != 0.0 or np.any(np.diff(f) <= 0):
        raise ValueError("f must rise strictly from 0 Hz")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(H))):
        raise ValueError("non-finite f or H")

    # band limit
    dt = ui / oversample
    if f[-1] < 0.5 / dt and abs(H[-1]) > 1e-2 * np.max(np.abs(H)):
        raise ValueError(f"H is still {abs(H[-1]):.3g} at {f[-1]:.3g} Hz, below the Nyquist "
                         "frequency of the oversampled pulse, so the sweep must go higher")

    # Interpolate with the bulk delay taken out, so that the phase between points is small.
    delay = bulk_delay(f, H)
    count = 1 << int(np.ceil(np.log2(window / dt)))
    grid = np.fft.rfftfreq(count, dt)
    flat = H * np.exp(2j * np.pi * f * delay)
    inside = grid <= f[-1]
    fine = np.zeros(len(grid), dtype=complex)
    fine[inside] = (np.interp(grid[inside], f, flat.real) + 1j * np.interp(grid[inside], f, flat.imag))
    fine *= np.exp(-2j * np.pi * grid * delay)

    volts = np.fft.irfft(fine * edge_spectrum(grid, ui, edge), count) / dt
    peak = int(np.argmax(volts))
    first = max(peak - before * oversample, 0)
    # Keep the AC-coupling tail to the end of the window, short of the wrapped pre-cursor side.
    last = count - before * oversample
    if peak >= last - oversample:
        raise ValueError("pulse peak too late in the window")
    return Pulse(ui, dt, first * dt, volts[first:last].copy(), delay)
